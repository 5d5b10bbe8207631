import contextlib
import csv
import io
import itertools
import os
import pathlib
import tempfile
import unittest
from unittest import mock

import cells
import grid
import plain_run

# Prints vdd_v at every point, gain_db from 1.8 V up, and fails at 1.98 V.
DECK = """** grid stand-in
vsup s 0 {vdd}
.control
  op
  let vdd_v = v(s)
  echo "vdd_v = $&vdd_v"
  if vdd_v > 1.7
    echo "gain_db = 70"
  end
  if vdd_v > 1.9
    let broken = v(nonode)
  end
.endc
.end
"""

# Stands in for plain_run.py, to see the command and environment that each point gets.
FAKE_RUN = """import os
import sys
arguments = sys.argv[1:]
corner = arguments[arguments.index("--corner") + 1]
if corner.startswith("fs"):
    sys.exit(0)
if corner.startswith("sf"):
    sys.exit(3)
print("omp_threads = %s" % os.environ["OMP_NUM_THREADS"])
print("posted = %d" % ("--post" in arguments))
if corner.startswith("ss"):
    print("gain is 70 dB")
"""

SG13G2_LIMITS = cells.ROOT / "signoff/integrator_sg13g2.limits.toml"
SKY130_LIMITS = cells.ROOT / "signoff/integrator_sky130.limits.toml"

# Prints which limits file each point was given.
LIMITS_RUN = """import sys
arguments = sys.argv[1:]
limits = arguments[arguments.index("--limits") + 1]
print("sg13g2_limits = %d" % limits.endswith("integrator_sg13g2.limits.toml"))
"""

LOW = "tt_27_1v62_rnom_cnom"
NOMINAL = "tt_27_1v80_rnom_cnom"
HIGH = "tt_27_1v98_rnom_cnom"


def write_results(folder, figures, rows, name="results.csv"):
    path = pathlib.Path(folder) / name
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(list(grid.POINT_COLUMNS) + figures + ["status"])
        for point, values, *status in rows:
            entry = plain_run.grid_point(point)
            writer.writerow([point, entry["process"], entry["temp"], entry["vdd"], entry["res"], entry["cap"]]
                            + ["" if value is None else value for value in values]
                            + [status[0] if status else "ok"])
    return path


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def call(argv):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = grid.main(argv)
    return code, stdout.getvalue(), stderr.getvalue()


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# POINT LISTS
class Points(unittest.TestCase):
    def test_full_grid(self):
        points = grid.full_points()
        self.assertEqual(len(points), 225)
        self.assertEqual(len(set(points)), 225)
        found = {tuple(plain_run.grid_point(name)[key] for key in ("process", "temp", "vdd", "res", "cap"))
                 for name in points}
        pairs = [("nom", "nom"), ("low", "low"), ("high", "high"), ("high", "low"), ("low", "high")]
        expected = {(process, temp, vdd, res, cap)
                    for process, temp, vdd, (res, cap) in itertools.product(
                        ("tt", "ss", "ff", "sf", "fs"), (-40, 27, 125), (1.62, 1.8, 1.98), pairs)}
        self.assertEqual(found, expected)
        self.assertIn("ff_m40_1v98_rhigh_clow", points)

    def test_integrator_points(self):
        points = grid.integrator_points()
        self.assertEqual(len(points), 28)
        self.assertEqual(len(set(points)), 28)
        self.assertEqual(points[-1], "ss_m40_1v62_rhigh_chigh")
        for name in points[:-1]:
            entry = plain_run.grid_point(name)
            self.assertIn(entry["process"], ("tt", "ss", "ff"))
            self.assertEqual((entry["res"], entry["cap"]), ("nom", "nom"))
        self.assertEqual(len({plain_run.grid_point(name)["temp"] for name in points}), 3)
        self.assertEqual(len({plain_run.grid_point(name)["vdd"] for name in points}), 3)

    def test_worst_added_in_order_of_least_margin_without_duplicates(self):
        rows = [("fs_125_1v98_rlow_chigh", [71.0]), ("ff_125_1v98_rnom_cnom", [58.0]),
                ("sf_m40_1v62_rhigh_chigh", [65.0]), (NOMINAL, [80.0]),
                ("ss_m40_1v62_rhigh_chigh", [59.0]), ("ff_m40_1v98_rlow_clow", [61.0]),
                ("fs_27_1v80_rhigh_clow", [62.0])]
        with tempfile.TemporaryDirectory() as folder:
            worst = grid.worst_points(grid.read_results(write_results(folder, ["pm_deg"], rows)), 5)
        self.assertEqual(worst, ["ff_125_1v98_rnom_cnom", "ss_m40_1v62_rhigh_chigh", "ff_m40_1v98_rlow_clow",
                                 "fs_27_1v80_rhigh_clow", "sf_m40_1v62_rhigh_chigh"])
        points = grid.chosen_points("integrator", worst)
        self.assertEqual(len(points), 31)
        self.assertEqual(len(set(points)), 31)
        self.assertEqual(points[28:], ["ff_m40_1v98_rlow_clow", "fs_27_1v80_rhigh_clow", "sf_m40_1v62_rhigh_chigh"])

    def test_point_without_margin_is_worst(self):
        rows = [("ff_125_1v98_rnom_cnom", [-5.0]), ("sf_125_1v62_rlow_chigh", [None]),
                ("fs_m40_1v62_rlow_clow", [None], "failed: plain_run: ngspice exited with 1")]
        with tempfile.TemporaryDirectory() as folder:
            worst = grid.worst_points(grid.read_results(write_results(folder, ["pm_deg"], rows)), 2)
        self.assertEqual(worst, ["sf_125_1v62_rlow_chigh", "fs_m40_1v62_rlow_clow"])

    def test_worst_tie_goes_to_the_earlier_point(self):
        rows = [("fs_125_1v98_rlow_chigh", [61.0]), ("sf_125_1v62_rlow_chigh", [60.0]),
                ("ff_125_1v98_rnom_cnom", [60.0])]
        with tempfile.TemporaryDirectory() as folder:
            worst = grid.worst_points(grid.read_results(write_results(folder, ["pm_deg"], rows)), 1)
        self.assertEqual(worst, ["sf_125_1v62_rlow_chigh"])

    def test_results_without_margin_column_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            results = grid.read_results(write_results(folder, ["gain_db"], [(NOMINAL, [70.0])]))
        with self.assertRaises(grid.GridError):
            grid.worst_points(results, 5)

    def test_listed_points(self):
        self.assertEqual(grid.chosen_points("%s,%s" % (HIGH, LOW)), [HIGH, LOW])
        self.assertEqual(grid.chosen_points(LOW, [HIGH, LOW]), [LOW, HIGH])
        self.assertEqual(grid.chosen_points("full", [HIGH]), grid.full_points())

    def test_wrong_listed_points_fail(self):
        for text in ("nokit_27_1v80_rnom_cnom", "tt_27_1v80_rnom_clow", "%s,%s" % (LOW, LOW), "%s," % LOW, ""):
            with self.subTest(text=text), self.assertRaises(grid.GridError):
                grid.chosen_points(text)

    def test_worst_point_outside_the_grid_fails(self):
        with self.assertRaises(grid.GridError):
            grid.chosen_points("integrator", ["nokit_27_1v80_rnom_cnom"])

    def test_worst_count_needs_worst_results(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "deck.spice"
            deck.write_text(DECK)
            code, stdout, stderr = call(["run", str(deck), "--netlist", str(deck), "--points", NOMINAL,
                                         "--worst-count", "5", "--out", folder, "--jobs", "1"])
        self.assertEqual(code, 1)
        self.assertIn("--worst", stderr)


# TABLES
class Table(unittest.TestCase):
    def rows(self, values, name="idd_ua"):
        points = grid.full_points()[:len(values)]
        return [{"point": point, name: value, "status": "ok"} for point, value in zip(points, values)]

    def test_least_and_greatest_in_both_orders(self):
        points = grid.full_points()
        for values, least_at, greatest_at in (([3.0, 1.0, 7.0], 1, 2), ([7.0, 1.0, 3.0], 1, 0)):
            rows = self.rows(values)
            with self.subTest(values=values):
                self.assertEqual(grid.table_row(rows, "idd_ua", "least", None)[2:4], ["1", points[least_at]])
                self.assertEqual(grid.table_row(rows, "idd_ua", "greatest", None)[2:4], ["7", points[greatest_at]])

    def test_tie_goes_to_the_first_point(self):
        rows = self.rows([5.0, 2.0, 2.0, 9.0, 9.0])
        self.assertEqual(grid.table_row(rows, "idd_ua", "least", None)[3], rows[1]["point"])
        self.assertEqual(grid.table_row(rows, "idd_ua", "greatest", None)[3], rows[3]["point"])

    def test_least_limit_just_met_and_just_broken(self):
        rows = self.rows([61.0, 60.0, 75.0])
        met = grid.table_row(rows, "idd_ua", "least", 60.0)
        self.assertEqual(met[6:], ["at least 60", "0"])
        broken = grid.table_row(rows, "idd_ua", "least", 60.001)
        self.assertEqual(broken[6:], ["at least 60.001", "1 (%s)" % rows[1]["point"]])

    def test_greatest_limit_just_met_and_just_broken(self):
        rows = self.rows([290.0, 300.0, 120.0])
        met = grid.table_row(rows, "idd_ua", "greatest", 300.0)
        self.assertEqual(met[6:], ["at most 300", "0"])
        broken = grid.table_row(rows, "idd_ua", "greatest", 299.999)
        self.assertEqual(broken[6:], ["at most 299.999", "1 (%s)" % rows[1]["point"]])

    def test_missing_figure_counted(self):
        rows = self.rows([-65.0, None, -70.0])
        row = grid.table_row(rows, "idd_ua", "greatest", -60.0)
        self.assertEqual(row[2:], ["-65", rows[0]["point"], "3", "1 (%s)" % rows[1]["point"], "at most -60", "0"])

    def test_figure_that_no_point_printed(self):
        row = grid.table_row(self.rows([1.0, 2.0]), "k_sink", "least", 0.0)
        self.assertEqual(row[2:6], ["none", "", "2", "2 (%s, %s)" % tuple(grid.full_points()[:2])])

    def test_long_lists_are_cut(self):
        rows = self.rows([1.0] * 8)
        row = grid.table_row(rows, "idd_ua", "least", 2.0)
        self.assertEqual(row[7], "8 (%s and 3 more)" % ", ".join(grid.full_points()[:5]))

    def test_failed_points_listed(self):
        rows = self.rows([1.0, None])
        rows[1]["status"] = "failed: plain_run: ngspice exited with 1"
        lines = grid.table((["idd_ua"], rows), [("idd_ua", "least", None)])
        self.assertEqual(lines[-1], "1 (%s) of 2 points failed, see the status column." % rows[1]["point"])

    def test_limit_from_the_limits_file(self):
        with tempfile.TemporaryDirectory() as folder:
            limits = pathlib.Path(folder) / "limits.toml"
            limits.write_text('[[spec]]\nfigure = "ota_ac.pm_deg"\nmin = 60\n\n'
                              '[[spec]]\nfigure = "supply.idd_ua"\nmax = 300\n')
            self.assertEqual(grid.figure_spec("pm_deg:least:ota_ac.pm_deg", limits), ("pm_deg", "least", 60.0))
            self.assertEqual(grid.figure_spec("idd_ua:greatest:supply.idd_ua", limits),
                             ("idd_ua", "greatest", 300.0))
            for text in ("pm_deg:greatest:ota_ac.pm_deg", "pm_deg:least:ota_ac.gain_db"):
                with self.subTest(text=text), self.assertRaises(grid.GridError):
                    grid.figure_spec(text, limits)
        with self.assertRaises(grid.GridError):
            grid.figure_spec("pm_deg:least:ota_ac.pm_deg")

    def test_locked_limits(self):
        limits = cells.ROOT / "signoff/integrator_sky130.limits.toml"
        self.assertEqual(grid.figure_spec("dr_db:least:dr.dr_db", limits), ("dr_db", "least", 68.0))
        self.assertEqual(grid.figure_spec("thd_11_db:greatest:thd.thd_db", limits), ("thd_11_db", "greatest", -60.0))

    def test_garbled_figure_specs_fail(self):
        for text in ("pm_deg", "pm_deg:lowest", "pm_deg:least:sixty", "pm_deg:least:", "point:least", "status:greatest"):
            with self.subTest(text=text), self.assertRaises(grid.GridError):
                grid.figure_spec(text)


# RESULTS FILES
class ResultsFiles(unittest.TestCase):
    def table(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "results.csv"
            if text is not None:
                path.write_text(text)
            return call(["table", str(path), "--figure", "pm_deg:least:60"])

    def test_table_of_a_file(self):
        code, stdout, stderr = self.table("point,process,temp,vdd,res,cap,pm_deg,status\n"
                                          "%s,tt,27,1.8,nom,nom,61.5,ok\n%s,tt,27,1.62,nom,nom,,ok\n" % (NOMINAL, LOW))
        self.assertEqual(code, 0, stderr)
        lines = stdout.splitlines()
        self.assertEqual(table_cells(lines[0])[0], "figure")
        self.assertEqual(table_cells(lines[2]), ["pm_deg", "least", "61.5", NOMINAL, "2", "1 (%s)" % LOW,
                                                 "at least 60", "0"])

    def test_missing_and_garbled_files_fail(self):
        header = "point,process,temp,vdd,res,cap,pm_deg,status\n"
        cases = {"missing": None, "empty": "", "header only": header,
                 "no point column": "name,process,temp,vdd,res,cap,pm_deg,status\n%s,tt,27,1.8,nom,nom,61,ok\n" % NOMINAL,
                 "no status column": "point,process,temp,vdd,res,cap,pm_deg\n%s,tt,27,1.8,nom,nom,61\n" % NOMINAL,
                 "not a number": header + "%s,tt,27,1.8,nom,nom,61deg,ok\n" % NOMINAL,
                 "not finite": header + "%s,tt,27,1.8,nom,nom,nan,ok\n" % NOMINAL,
                 "short row": header + "%s,tt,27,1.8,nom,nom,61\n" % NOMINAL,
                 "repeated point": header + ("%s,tt,27,1.8,nom,nom,61,ok\n" % NOMINAL) * 2}
        for case, text in cases.items():
            with self.subTest(case=case):
                code, stdout, stderr = self.table(text)
                self.assertEqual(code, 1)
                self.assertEqual(stdout, "")
                self.assertTrue(stderr.startswith("grid: "), stderr)


# RUNS
class Run(unittest.TestCase):
    def test_failed_point_is_kept_and_the_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "deck.spice"
            deck.write_text(DECK)
            netlist = pathlib.Path(folder) / "cell.spice"
            netlist.write_text("* no cell\n")
            out = pathlib.Path(folder) / "out"
            code, stdout, stderr = call(["run", str(deck), "--netlist", str(netlist), "--points",
                                         ",".join((LOW, HIGH, NOMINAL)), "--out", str(out), "--jobs", "2"])
            rows = read_rows(out / "results.csv")
            logs = {point: (out / (point + ".txt")).read_text() for point in (LOW, HIGH, NOMINAL)}
        self.assertEqual(code, 1, stderr)
        self.assertIn("3 points, 1 failed", stdout)
        self.assertEqual([row["point"] for row in rows], [LOW, HIGH, NOMINAL])
        self.assertEqual(list(rows[0]), list(grid.POINT_COLUMNS) + ["vdd_v", "gain_db", "status"])
        self.assertEqual([row["vdd"] for row in rows], ["1.62", "1.98", "1.8"])
        self.assertEqual((rows[0]["vdd_v"], rows[0]["gain_db"], rows[0]["status"]), ("1.62", "", "ok"))
        self.assertEqual((rows[2]["vdd_v"], rows[2]["gain_db"], rows[2]["status"]), ("1.8", "70", "ok"))
        self.assertEqual((rows[1]["vdd_v"], rows[1]["gain_db"]), ("", ""))
        self.assertTrue(rows[1]["status"].startswith("failed: plain_run: ngspice reported"), rows[1]["status"])
        self.assertIn("vdd_v = 1.62", logs[LOW])
        self.assertIn("plain_run: ngspice reported", logs[HIGH])

    def fake_run(self, points, post=None, stale=None):
        with tempfile.TemporaryDirectory() as folder:
            fake = pathlib.Path(folder) / "fake_run.py"
            fake.write_text(FAKE_RUN)
            deck = pathlib.Path(folder) / "deck.spice"
            deck.write_text(DECK)
            out = pathlib.Path(folder) / "out"
            if stale is not None:
                (out / stale).mkdir(parents=True)
                (out / stale / "measures.txt").write_text("turn = 1\n")
            argv = ["run", str(deck), "--netlist", str(deck), "--points", points, "--out", str(out), "--jobs", "2"]
            if post is not None:
                argv += ["--post", post]
            with mock.patch.object(grid, "PLAIN_RUN", fake), mock.patch.dict(os.environ, {"OMP_NUM_THREADS": "4"}):
                code, stdout, stderr = call(argv)
            left = stale is not None and (out / stale / "measures.txt").exists()
            return code, read_rows(out / "results.csv"), left

    def test_one_thread_and_the_post_command(self):
        code, rows, _ = self.fake_run(NOMINAL, post="true")
        self.assertEqual(code, 0)
        self.assertEqual((rows[0]["omp_threads"], rows[0]["posted"], rows[0]["status"]), ("1", "1", "ok"))
        code, rows, _ = self.fake_run(NOMINAL)
        self.assertEqual(rows[0]["posted"], "0")

    def test_unparsed_line_fails_the_point(self):
        code, rows, _ = self.fake_run("ss_27_1v80_rnom_cnom,%s" % NOMINAL)
        self.assertEqual(code, 1)
        self.assertEqual(rows[0]["status"], "failed: unparsed line 'gain is 70 dB'")
        self.assertEqual(rows[0]["omp_threads"], "")
        self.assertEqual(rows[1]["status"], "ok")

    def test_silent_points_fail(self):
        code, rows, _ = self.fake_run("fs_27_1v80_rnom_cnom,sf_27_1v80_rnom_cnom")
        self.assertEqual(code, 1)
        self.assertEqual([row["status"] for row in rows], ["failed: plain_run printed no figure",
                                                           "failed: plain_run exited with 3 and said nothing"])

    def test_stale_point_folder_is_cleared(self):
        code, rows, left = self.fake_run(NOMINAL, stale=NOMINAL)
        self.assertEqual(code, 0)
        self.assertFalse(left)



# KITS
class Sg13g2Points(unittest.TestCase):
    def test_full_grid(self):
        points = grid.full_points("ihp-sg13g2")
        self.assertEqual(len(points), 405)
        self.assertEqual(len(set(points)), 405)
        found = {tuple(plain_run.grid_point(name, "ihp-sg13g2")[key] for key in ("process", "temp", "vdd", "res", "cap"))
                 for name in points}
        expected = set(itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40, 27, 125), (1.08, 1.2, 1.32),
                                         ("typ", "bcs", "wcs"), ("typ", "bcs", "wcs")))
        self.assertEqual(found, expected)
        self.assertIn("ss_m40_1v08_rwcs_cwcs", points)
        self.assertIn("ff_m40_1v32_rwcs_cbcs", points)

    def test_integrator_points(self):
        points = grid.integrator_points("ihp-sg13g2")
        self.assertEqual(len(points), 28)
        self.assertEqual(len(set(points)), 28)
        self.assertEqual(points[-1], "ss_m40_1v08_rwcs_cwcs")
        for name in points[:-1]:
            entry = plain_run.grid_point(name, "ihp-sg13g2")
            self.assertIn(entry["process"], ("tt", "ss", "ff"))
            self.assertEqual((entry["res"], entry["cap"]), ("typ", "typ"))
        self.assertEqual({plain_run.grid_point(name, "ihp-sg13g2")["vdd"] for name in points}, {1.08, 1.2, 1.32})

    def test_sky130_grid_kept(self):
        self.assertEqual(grid.full_points("sky130"), grid.full_points())
        self.assertEqual(grid.integrator_points("sky130")[-1], "ss_m40_1v62_rhigh_chigh")

    def test_points_of_the_other_kit_fail(self):
        for text, kit in (("ss_m40_1v62_rhigh_chigh", "ihp-sg13g2"), ("ss_m40_1v08_rwcs_cwcs", "sky130"),
                          ("ss_m40_1v08_rnom_cnom", "ihp-sg13g2"), ("ss_m40_1v62_rtyp_ctyp", "sky130")):
            with self.subTest(text=text, kit=kit):
                with self.assertRaises(grid.GridError):
                    grid.chosen_points(text, kit=kit)
                with self.assertRaises(grid.GridError):
                    grid.chosen_points("integrator", [text], kit)

    def test_listed_sg13g2_points(self):
        self.assertEqual(grid.chosen_points("ss_m40_1v08_rwcs_cwcs,tt_27_1v20_rtyp_ctyp", kit="ihp-sg13g2"),
                         ["ss_m40_1v08_rwcs_cwcs", "tt_27_1v20_rtyp_ctyp"])


class LimitsKit(unittest.TestCase):
    def limits(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "limits.toml"
        path.write_text(text)
        return path

    def test_locked_limits(self):
        self.assertEqual(grid.limits_kit(SKY130_LIMITS), "sky130")
        self.assertEqual(grid.limits_kit(SG13G2_LIMITS), "ihp-sg13g2")

    def test_missing_kit_key_fails(self):
        with self.assertRaises(grid.GridError) as raised:
            grid.limits_kit(self.limits('kind = "analog"\n'))
        self.assertIn("ihp-sg13g2, sky130", str(raised.exception))

    def test_kit_nokit_fails(self):
        with self.assertRaises(grid.GridError) as raised:
            grid.limits_kit(self.limits('kit = "nokit"\n'))
        self.assertIn("ihp-sg13g2, sky130", str(raised.exception))

    def test_missing_limits_fail(self):
        with self.assertRaises(grid.GridError):
            grid.limits_kit(pathlib.Path(tempfile.gettempdir()) / "nolimits" / "limits.toml")

    # a lock at a supply that the grid lacks, just past the high supply
    def test_locked_supply_just_past_the_grid(self):
        corner = '[[corner]]\nname = "ff_cold"\nprocess = "ff"\nvdd = %s\ntemp = -40\n'
        self.assertEqual(grid.limits_kit(self.limits('kit = "ihp-sg13g2"\n' + corner % "1.32")), "ihp-sg13g2")
        with self.assertRaises(grid.GridError) as raised:
            grid.limits_kit(self.limits('kit = "ihp-sg13g2"\n' + corner % "1.33"))
        self.assertIn("1.33", str(raised.exception))
        with self.assertRaises(grid.GridError):
            grid.limits_kit(self.limits('kit = "sky130"\n' + corner % "1.32"))


class Sg13g2Run(unittest.TestCase):
    def run_grid(self, points, limits, fake=LIMITS_RUN):
        with tempfile.TemporaryDirectory() as folder:
            script = pathlib.Path(folder) / "fake_run.py"
            script.write_text(fake)
            deck = pathlib.Path(folder) / "deck.spice"
            deck.write_text(DECK)
            out = pathlib.Path(folder) / "out"
            argv = ["run", str(deck), "--netlist", str(deck), "--points", points, "--out", str(out), "--jobs", "2"]
            if limits is not None:
                argv += ["--limits", str(limits)]
            with mock.patch.object(grid, "PLAIN_RUN", script):
                code, stdout, stderr = call(argv)
            rows = read_rows(out / "results.csv") if (out / "results.csv").exists() else None
        return code, stderr, rows

    def test_points_get_the_limits(self):
        code, stderr, rows = self.run_grid("ss_m40_1v08_rwcs_cwcs,tt_27_1v20_rbcs_ctyp", SG13G2_LIMITS)
        self.assertEqual(code, 0, stderr)
        self.assertEqual([(row["point"], row["vdd"], row["res"], row["cap"], row["sg13g2_limits"]) for row in rows],
                         [("ss_m40_1v08_rwcs_cwcs", "1.08", "wcs", "wcs", "1"), ("tt_27_1v20_rbcs_ctyp", "1.2", "bcs", "typ", "1")])

    def test_sky130_limits_by_default(self):
        code, stderr, rows = self.run_grid(NOMINAL, None)
        self.assertEqual(code, 0, stderr)
        self.assertEqual(rows[0]["sg13g2_limits"], "0")

    def test_sky130_point_under_sg13g2_limits_fails(self):
        code, stderr, rows = self.run_grid(NOMINAL, SG13G2_LIMITS)
        self.assertEqual(code, 1)
        self.assertIn("not a point of the ihp-sg13g2 grid", stderr)
        self.assertIsNone(rows)

    def test_sg13g2_point_under_sky130_limits_fails(self):
        code, stderr, rows = self.run_grid("ss_m40_1v08_rwcs_cwcs", SKY130_LIMITS)
        self.assertEqual(code, 1)
        self.assertIn("not a point of the sky130 grid", stderr)

    def test_limits_of_kit_nokit_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            limits = pathlib.Path(folder) / "limits.toml"
            limits.write_text('kit = "nokit"\n')
            code, stderr, rows = self.run_grid(NOMINAL, limits)
        self.assertEqual(code, 1)
        self.assertTrue(stderr.startswith("grid: "), stderr)
        self.assertIn("ihp-sg13g2, sky130", stderr)

    # a real SG13G2 point through plain_run, with the deck's supply from the point name
    def test_real_sg13g2_point(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "deck.spice"
            deck.write_text(DECK)
            netlist = pathlib.Path(folder) / "cell.spice"
            netlist.write_text("* no cell\n")
            out = pathlib.Path(folder) / "out"
            code, stdout, stderr = call(["run", str(deck), "--netlist", str(netlist), "--points",
                                         "ss_m40_1v08_rwcs_cwcs", "--out", str(out), "--jobs", "1",
                                         "--limits", str(SG13G2_LIMITS)])
            rows = read_rows(out / "results.csv")
            sent = (out / "ss_m40_1v08_rwcs_cwcs" / "run.sp").read_text()
        self.assertEqual(code, 0, stderr)
        self.assertEqual((rows[0]["vdd_v"], rows[0]["status"]), ("1.08", "ok"))
        self.assertIn("cornerRES.lib res_wcs\n", sent)


if __name__ == "__main__":
    unittest.main()
