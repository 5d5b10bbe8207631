import contextlib
import io
import math
import os
import pathlib
import subprocess
import tempfile
import unittest
from unittest import mock

import cells
import plain_run

LIMITS = cells.ROOT / "signoff/integrator_sky130.limits.toml"
SG13G2_LIMITS = cells.ROOT / "signoff/integrator_sg13g2.limits.toml"
CASES = cells.ROOT / "tests/cases"

# The figure square is the seed squared, and draw is one kit-style mismatch draw.
SEEDED = """** seeded stand-in
.param draw = {MC_MM_SWITCH*agauss(0, 1, 1)}
vdraw draw 0 {draw}
vswitch switch 0 {MC_MM_SWITCH}
.control
  op
  let seed = $rndseed
  let square = seed*seed
  let draw = v(draw)
  let switch = v(switch)
  echo "square = $&square"
  echo "draw = $&draw"
  echo "switch = $&switch"
%s
.endc
.end
"""


class Figures(unittest.TestCase):
    def test_lines_with_a_name_and_a_number(self):
        log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain_db = 78.02\n  pm_deg = 6.1e+01\n"
        self.assertEqual(plain_run.figures(log), {"gain_db": 78.02, "pm_deg": 61.0})

    def test_garbled_number_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.figures("gain_db = 78,0\n")

    def test_nan_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.figures("pm_deg = nan\n")

    def test_repeated_name_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.figures("pm_deg = 60\npm_deg = 61\n")

    def test_empty_log(self):
        self.assertEqual(plain_run.figures(""), {})


class Least(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(plain_run.least({"xm1_margin_mv": 5.0, "xm5_margin_mv": 3.0}, "_margin_mv"), (3.0, "xm5"))
        self.assertEqual(plain_run.least({"xm5_margin_mv": 3.0, "xm1_margin_mv": 5.0}, "_margin_mv"), (3.0, "xm5"))

    def test_negative_margin_is_least(self):
        self.assertEqual(plain_run.least({"xm1_margin_mv": 0.5, "xm2_margin_mv": -0.5}, "_margin_mv"), (-0.5, "xm2"))

    def test_no_such_figure_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.least({"xm1_gm_us": 5.0}, "_margin_mv")


class Corners(unittest.TestCase):
    def test_locked_corner(self):
        entry = plain_run.corner("ss_hot", LIMITS)
        self.assertEqual((entry["process"], entry["temp"], entry["vdd"], entry["res"]), ("ss", 125, 1.62, "high"))

    def test_cold_grid_point(self):
        entry = plain_run.corner("ss_m40_1v62_rnom_cnom", LIMITS)
        self.assertEqual((entry["process"], entry["temp"], entry["vdd"]), ("ss", -40, 1.62))

    def test_passives_against_transistors(self):
        fast = "\n".join(plain_run.header(plain_run.corner("ff_27_1v80_rhigh_chigh", LIMITS)))
        slow = "\n".join(plain_run.header(plain_run.corner("ss_27_1v80_rlow_clow", LIMITS)))
        self.assertIn("parameters_fet_ff.spice", fast)
        self.assertIn("rescap/res_high__cap_high.spice", fast)
        self.assertIn("parameters_fet_ss.spice", slow)
        self.assertIn("rescap/res_low__cap_low.spice", slow)
        self.assertIn(".temp 27", slow)

    def test_unknown_corner_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.corner("nocorner", LIMITS)

    def test_grid_point_cold_with_mixed_passives(self):
        entry = plain_run.corner("ff_m40_1v98_rhigh_clow", LIMITS)
        self.assertEqual((entry["process"], entry["temp"], entry["vdd"], entry["res"], entry["cap"]),
                         ("ff", -40, 1.98, "high", "low"))
        self.assertIn("rescap/res_high__cap_low.spice", "\n".join(plain_run.header(entry)))

    def test_grid_point_hot_and_cross_process(self):
        entry = plain_run.corner("sf_125_1v62_rlow_chigh", LIMITS)
        self.assertEqual((entry["process"], entry["temp"], entry["vdd"], entry["res"], entry["cap"]),
                         ("sf", 125, 1.62, "low", "high"))

    def test_pair_that_the_kit_lacks_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.header(plain_run.corner("tt_27_1v80_rnom_clow", LIMITS))

    def test_garbled_grid_points_fail(self):
        for name in ("ff_m40_1v98_rhigh", "xx_27_1v80_rnom_cnom", "tt_27_1.80_rnom_cnom",
                     "tt_27_1v80_rmid_cnom", "tt_-40_1v80_rnom_cnom"):
            with self.subTest(name=name), self.assertRaises(plain_run.RunError):
                plain_run.corner(name, LIMITS)

    def test_unknown_process_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.header({"process": "nokit", "temp": 27, "vdd": 1.8})

    def test_unknown_resistor_corner_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.header({"process": "tt", "temp": 27, "vdd": 1.8, "res": "medium"})

    def test_header_picks_resistor_and_capacitor_files(self):
        text = "\n".join(plain_run.header(plain_run.corner("ff_cold", LIMITS)))
        self.assertIn("parameters_res_low.spice", text)
        self.assertIn("rescap/res_low__cap_low.spice", text)
        self.assertIn(".temp -40", text)


class Run(unittest.TestCase):
    def test_ngspice_error_fails(self):
        deck = "* broken\nv1 a 0 1\n.control\nop\nlet x = v(nonode)\necho \"x = $&x\"\n.endc\n.end\n"
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(plain_run.RunError):
            plain_run.run(deck, folder)

    def test_empty_deck_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.compose("", plain_run.corner("tt", LIMITS))

    def test_header_of_a_mismatch_sample(self):
        text = "\n".join(plain_run.header(plain_run.corner("tt", LIMITS), seed=7, mismatch=True))
        self.assertIn(".param MC_MM_SWITCH=1\n", text)
        self.assertIn(".option seed=7\n", text)
        text = "\n".join(plain_run.header(plain_run.corner("tt", LIMITS)))
        self.assertIn(".param MC_MM_SWITCH=0\n", text)
        self.assertIn(".option seed=1\n", text)


class Post(unittest.TestCase):
    # the netlist is given relative to the root, as on the command line
    def test_netlist_for_the_post_script(self):
        deck = "* one figure\nv1 a 0 1\n.control\n  set num_threads=1\n  op\n  echo \"one = 1\"\n.endc\n.end\n"
        show = "python3 -c 'import os; print(\"netlist\", os.environ[\"SIGNOFF_NETLIST\"])'"
        with tempfile.TemporaryDirectory() as folder:
            pathlib.Path(folder, "deck.spice").write_text(deck)
            netlist = pathlib.Path(folder, "cell.spice")
            netlist.write_text("* no cell\n")
            out = pathlib.Path(folder, "out")
            relative = os.path.relpath(netlist, cells.ROOT)
            stderr = io.StringIO()
            with contextlib.chdir(cells.ROOT), contextlib.redirect_stdout(io.StringIO()), \
                    contextlib.redirect_stderr(stderr):
                code = plain_run.main([str(pathlib.Path(folder, "deck.spice")), "--corner", "tt",
                                       "--netlist", relative, "--out", str(out), "--post", show])
            log = (out / "post.log").read_text()
        self.assertEqual(code, 0, stderr.getvalue())
        self.assertEqual(log, "netlist %s\n" % netlist.resolve())


class Summary(unittest.TestCase):
    def test_mean_and_sigma_by_hand(self):
        values = plain_run.summary([(1, {"vos_mv": 2.0}), (2, {"vos_mv": 4.0}), (3, {"vos_mv": 9.0})])
        self.assertEqual(values["samples"], 3)
        self.assertAlmostEqual(values["vos_mv_mean"], 5.0, places=12)
        self.assertAlmostEqual(values["vos_mv_sigma"], math.sqrt((9 + 1 + 16) / 2), places=12)

    def test_extremes_in_both_orders(self):
        rising = plain_run.summary([(1, {"id_ua": 3.0}), (2, {"id_ua": 1.0}), (3, {"id_ua": 7.0})])
        falling = plain_run.summary([(1, {"id_ua": 7.0}), (2, {"id_ua": 1.0}), (3, {"id_ua": 3.0})])
        self.assertEqual((rising["id_ua_least"], rising["id_ua_least_seed"]), (1.0, 2))
        self.assertEqual((rising["id_ua_greatest"], rising["id_ua_greatest_seed"]), (7.0, 3))
        self.assertEqual((falling["id_ua_least"], falling["id_ua_least_seed"]), (1.0, 2))
        self.assertEqual((falling["id_ua_greatest"], falling["id_ua_greatest_seed"]), (7.0, 1))

    def test_missing_figure_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.summary([(1, {"a": 1.0, "b": 2.0}), (2, {"a": 1.0})])

    def test_added_figure_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.summary([(1, {"a": 1.0}), (2, {"a": 1.0, "b": 2.0})])

    def test_one_sample_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.summary([(1, {"a": 1.0})])


class Samples(unittest.TestCase):
    def sample(self, count, extra=""):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "seeded.spice"
            deck.write_text(SEEDED % extra)
            netlist = pathlib.Path(folder) / "cell.spice"
            netlist.write_text("* no cell\n")
            out = pathlib.Path(folder) / "out"
            stdout, stderr = io.StringIO(), io.StringIO()
            with contextlib.chdir(cells.ROOT), contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                code = plain_run.main([str(deck), "--corner", "tt", "--netlist", str(netlist),
                                       "--out", str(out), "--samples", str(count)])
            decks = {path.parent.name: path.read_text() for path in out.glob("*/run.sp")}
        return code, stdout.getvalue(), stderr.getvalue(), decks

    def test_statistics_of_a_seeded_figure(self):
        code, stdout, stderr, decks = self.sample(4)
        self.assertEqual(code, 0, stderr)
        values = plain_run.figures(stdout)
        self.assertEqual(values["samples"], 4)
        self.assertAlmostEqual(values["square_mean"], (1 + 4 + 9 + 16) / 4, places=9)
        self.assertAlmostEqual(values["square_sigma"], math.sqrt((6.5 ** 2 + 3.5 ** 2 + 1.5 ** 2 + 8.5 ** 2) / 3),
                               places=5)
        self.assertEqual((values["square_least"], values["square_least_seed"]), (1, 1))
        self.assertEqual((values["square_greatest"], values["square_greatest_seed"]), (16, 4))
        self.assertEqual((values["switch_mean"], values["switch_sigma"]), (1, 0))
        self.assertGreater(values["draw_sigma"], 0)
        self.assertEqual(sorted(decks), ["seed_1", "seed_2", "seed_3", "seed_4"])
        for seed in range(1, 5):
            self.assertIn(".option seed=%d\n" % seed, decks["seed_%d" % seed])

    def test_garbled_figure_in_one_sample_fails(self):
        code, stdout, stderr, decks = self.sample(3, "  if seed = 2\n    echo \"gain_db = 61,5\"\n  end")
        self.assertEqual(code, 1)
        self.assertEqual(stdout, "")
        self.assertIn("seed 2", stderr)

    def test_figure_missing_in_one_sample_fails(self):
        code, stdout, stderr, decks = self.sample(3, "  if seed < 3\n    echo \"gain_db = 61.5\"\n  end")
        self.assertEqual(code, 1)
        self.assertEqual(stdout, "")
        self.assertIn("gain_db", stderr)

    def test_bad_counts_are_refused(self):
        for count in ("0", "1", "-3", "2.5", "four", ""):
            with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
                self.sample(count)



# KITS
def limits_file(folder, text):
    path = pathlib.Path(folder) / "limits.toml"
    path.write_text(text)
    return path


CORNER = '\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'


class Kits(unittest.TestCase):
    def test_kit_of_each_locked_limits(self):
        self.assertEqual(plain_run.read_limits(LIMITS)[0], "sky130")
        self.assertEqual(plain_run.read_limits(SG13G2_LIMITS)[0], "ihp-sg13g2")
        self.assertEqual(plain_run.corner("tt", LIMITS)["kit"], "sky130")
        self.assertEqual(plain_run.corner("tt", SG13G2_LIMITS)["kit"], "ihp-sg13g2")

    def test_missing_kit_key_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = limits_file(folder, 'kind = "analog"\n' + CORNER)
            with self.assertRaises(plain_run.RunError) as raised:
                plain_run.corner("tt", path)
        self.assertIn("no kit key", str(raised.exception))
        self.assertIn("ihp-sg13g2, sky130", str(raised.exception))

    def test_kit_nokit_fails_listing_the_known_kits(self):
        with tempfile.TemporaryDirectory() as folder:
            path = limits_file(folder, 'kit = "nokit"\n' + CORNER)
            with self.assertRaises(plain_run.RunError) as raised:
                plain_run.corner("tt", path)
        self.assertIn("nokit", str(raised.exception))
        self.assertIn("ihp-sg13g2, sky130", str(raised.exception))

    def test_garbled_limits_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = limits_file(folder, 'kit = "sky130\n' + CORNER)
            with self.assertRaises(plain_run.RunError):
                plain_run.corner("tt", path)

    def test_entry_of_kit_nokit_fails(self):
        with self.assertRaises(plain_run.RunError) as raised:
            plain_run.header({"kit": "nokit", "process": "tt", "temp": 27, "vdd": 1.2})
        self.assertIn("ihp-sg13g2, sky130", str(raised.exception))
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(plain_run.RunError):
            plain_run.run("* nothing\n.end\n", folder, "nokit")

    def test_command_line_with_kit_nokit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = limits_file(folder, 'kit = "nokit"\n' + CORNER)
            deck = pathlib.Path(folder, "deck.spice")
            deck.write_text("* one figure\n.end\n")
            stdout, stderr = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                code = plain_run.main([str(deck), "--corner", "tt", "--netlist", str(deck),
                                       "--out", str(pathlib.Path(folder, "out")), "--limits", str(path)])
        self.assertEqual(code, 1)
        self.assertEqual(stdout.getvalue(), "")
        self.assertIn("known kits: ihp-sg13g2, sky130", stderr.getvalue())


class Sg13g2Points(unittest.TestCase):
    def test_slow_cold_point(self):
        entry = plain_run.corner("ss_m40_1v08_rwcs_cwcs", SG13G2_LIMITS)
        self.assertEqual((entry["process"], entry["temp"], entry["vdd"], entry["res"], entry["cap"], entry["kit"]),
                         ("ss", -40, 1.08, "wcs", "wcs", "ihp-sg13g2"))

    def test_mixed_passives_at_the_high_supply(self):
        entry = plain_run.corner("fs_125_1v32_rbcs_cwcs", SG13G2_LIMITS)
        self.assertEqual((entry["process"], entry["temp"], entry["vdd"], entry["res"], entry["cap"]),
                         ("fs", 125, 1.32, "bcs", "wcs"))

    def test_sg13g2_point_under_sky130_limits_fails(self):
        with self.assertRaises(plain_run.RunError) as raised:
            plain_run.corner("ss_m40_1v08_rwcs_cwcs", LIMITS)
        self.assertIn("grid point of ihp-sg13g2", str(raised.exception))

    def test_sky130_point_under_sg13g2_limits_fails(self):
        with self.assertRaises(plain_run.RunError) as raised:
            plain_run.corner("ss_m40_1v62_rhigh_chigh", SG13G2_LIMITS)
        self.assertIn("grid point of sky130", str(raised.exception))

    def test_words_of_both_kits_in_one_point_fail(self):
        for name in ("tt_27_1v20_rtyp_chigh", "tt_27_1v20_rnom_cwcs"):
            for limits in (LIMITS, SG13G2_LIMITS):
                with self.subTest(name=name, limits=limits.name), self.assertRaises(plain_run.RunError):
                    plain_run.corner(name, limits)

    def test_garbled_sg13g2_points_fail(self):
        for name in ("ss_m40_1v08_rwcs", "ss_m40_1v08_rwc_cwcs", "ss_m40_1v08_rwcs_cwcs2", "ss_m40_1v08_rtyp_cmax"):
            with self.subTest(name=name), self.assertRaises(plain_run.RunError):
                plain_run.corner(name, SG13G2_LIMITS)


def sg13g2_lines(sections):
    models = plain_run.SG13G2_MODELS
    lines = [".lib %s %s" % (models / name, section) for name, section in sections]
    lines.append(".include %s" % (models / "sg13g2_bondpad.lib"))
    return lines


class Sg13g2Header(unittest.TestCase):
    def test_typical_corner(self):
        expected = sg13g2_lines([("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                                 ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                                 ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")])
        expected += [".option seed=1", ".temp 27", ".param vdd=1.2"]
        self.assertEqual(plain_run.header(plain_run.corner("tt", SG13G2_LIMITS)), expected)

    def test_locked_slow_and_fast_corners(self):
        slow = plain_run.header(plain_run.corner("ss_hot", SG13G2_LIMITS))
        self.assertEqual(slow[:6], sg13g2_lines([("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"),
                                                 ("cornerRES.lib", "res_wcs"), ("cornerCAP.lib", "cap_wcs"),
                                                 ("cornerHBT.lib", "hbt_wcs"), ("cornerDIO.lib", "dio_ss")])[:6])
        self.assertEqual(slow[-2:], [".temp 125", ".param vdd=1.08"])
        fast = plain_run.header(plain_run.corner("ff_cold", SG13G2_LIMITS))
        self.assertIn(".lib %s dio_ff" % (plain_run.SG13G2_MODELS / "cornerDIO.lib"), fast)
        self.assertIn(".lib %s hbt_bcs" % (plain_run.SG13G2_MODELS / "cornerHBT.lib"), fast)
        self.assertEqual(fast[-2:], [".temp -40", ".param vdd=1.32"])

    # the diodes have tt, ss and ff only
    def test_skewed_processes_take_typical_diodes(self):
        for name in ("sf_27_1v20_rtyp_ctyp", "fs_27_1v20_rtyp_ctyp"):
            text = "\n".join(plain_run.header(plain_run.corner(name, SG13G2_LIMITS)))
            self.assertIn("cornerDIO.lib dio_tt\n", text)
            self.assertIn("cornerMOSlv.lib mos_%s\n" % name[:2], text)

    def test_mismatch_sample(self):
        lines = plain_run.header(plain_run.corner("ss_hot", SG13G2_LIMITS), seed=7, mismatch=True)
        expected = sg13g2_lines([("cornerMOSlv.lib", "mos_ss_mismatch"), ("cornerMOShv.lib", "mos_ss_mismatch"),
                                 ("cornerRES.lib", "res_wcs_mismatch"), ("cornerCAP.lib", "cap_wcs_mismatch"),
                                 ("cornerHBT.lib", "hbt_wcs_mismatch"), ("cornerDIO.lib", "dio_ss")])
        self.assertEqual(lines, expected + [".option seed=7", ".temp 125", ".param vdd=1.08"])

    def test_no_sky130_parameters(self):
        self.assertNotIn("MC_MM_SWITCH", "\n".join(plain_run.header(plain_run.corner("tt", SG13G2_LIMITS))))

    def test_wrong_corners_fail(self):
        base = {"kit": "ihp-sg13g2", "process": "tt", "temp": 27, "vdd": 1.2}
        for change in ({"process": "nokit"}, {"res": "high"}, {"cap": "nom"}, {"hbt": "wc"}, {"res": "wcs_mismatch"}):
            with self.subTest(change=change), self.assertRaises(plain_run.RunError):
                plain_run.header(dict(base, **change))

    def kit_copy(self, folder, drop_file=None, drop_section=None):
        models = pathlib.Path(folder) / "models"
        models.mkdir()
        for path in plain_run.SG13G2_MODELS.glob("corner*.lib"):
            if path.name == drop_file:
                continue
            lines = path.read_text(errors="replace").splitlines()
            kept = [line for line in lines if line.split()[:2] != [".LIB", drop_section]]
            (models / path.name).write_text("\n".join(kept) + "\n")
        (models / "sg13g2_bondpad.lib").write_text("* bondpad\n")
        return models

    def test_unknown_corner_section_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            models = self.kit_copy(folder, drop_section="hbt_wcs")
            with mock.patch.object(plain_run, "SG13G2_MODELS", models):
                plain_run.header(plain_run.corner("ss_hot", SG13G2_LIMITS), mismatch=True)
                with self.assertRaises(plain_run.RunError) as raised:
                    plain_run.header(plain_run.corner("ss_hot", SG13G2_LIMITS))
        self.assertIn("cornerHBT.lib has no section hbt_wcs", str(raised.exception))

    def test_missing_corner_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            models = self.kit_copy(folder, drop_file="cornerDIO.lib")
            with mock.patch.object(plain_run, "SG13G2_MODELS", models), \
                    self.assertRaises(plain_run.RunError) as raised:
                plain_run.header(plain_run.corner("tt", SG13G2_LIMITS))
        self.assertIn("cornerDIO.lib", str(raised.exception))

    def test_missing_bondpad_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            models = self.kit_copy(folder)
            (models / "sg13g2_bondpad.lib").unlink()
            with mock.patch.object(plain_run, "SG13G2_MODELS", models), \
                    self.assertRaises(plain_run.RunError) as raised:
                plain_run.header(plain_run.corner("tt", SG13G2_LIMITS))
        self.assertIn("sg13g2_bondpad.lib", str(raised.exception))


class Sg13g2Run(unittest.TestCase):
    def test_start_up_file_and_environment(self):
        seen = {}
        real = subprocess.run

        def recording(*arguments, **options):
            seen.update(options["env"])
            return real(*arguments, **options)

        deck = '* one figure\nv1 a 0 1\n.control\n  op\n  echo "one = 1"\n.endc\n.end\n'
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(plain_run.subprocess, "run", recording):
            log = plain_run.run(deck, folder, "ihp-sg13g2")
            lines = pathlib.Path(folder, ".spiceinit").read_text().splitlines()
        models = sorted(plain_run.SG13G2_OSDI.glob("*.osdi"))
        self.assertTrue(models)
        self.assertEqual(lines, ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
                         + ["osdi %s" % path for path in models])
        self.assertEqual((seen["PDK"], seen["OMP_NUM_THREADS"]), ("ihp-sg13g2", "1"))
        self.assertEqual(plain_run.figures(log), {"one": 1.0})

    def test_missing_or_empty_osdi_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = pathlib.Path(folder, "osdi")
            empty.mkdir()
            for path, reason in ((pathlib.Path(folder, "none"), "no folder"), (empty, "no .osdi file")):
                with self.subTest(reason=reason), mock.patch.object(plain_run, "SG13G2_OSDI", path), \
                        self.assertRaises(plain_run.RunError) as raised:
                    plain_run.run("* nothing\n.end\n", pathlib.Path(folder, "run"), "ihp-sg13g2")
                self.assertIn(reason, str(raised.exception))

    # A PSP transistor at tt through the command line, the way a bench runs.
    def test_single_transistor(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder, "deck.spice")
            deck.write_text('** one sg13_lv_nmos\nvd d 0 {vdd/2}\nvg g 0 0.55\n'
                            'XM1 d g 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1\n.control\n  op\n'
                            '  let id_ua = 1e6*@n.xm1.nsg13_lv_nmos[ids]\n'
                            '  let margin_mv = 1000*(@n.xm1.nsg13_lv_nmos[vds] - @n.xm1.nsg13_lv_nmos[vdss])\n'
                            '  echo "id_ua = $&id_ua"\n  echo "margin_mv = $&margin_mv"\n.endc\n.end\n')
            netlist = pathlib.Path(folder, "cell.spice")
            netlist.write_text("* no cell\n")
            stdout, stderr = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                code = plain_run.main([str(deck), "--corner", "tt", "--netlist", str(netlist),
                                       "--out", str(pathlib.Path(folder, "out")), "--limits", str(SG13G2_LIMITS)])
        self.assertEqual(code, 0, stderr.getvalue())
        values = plain_run.figures(stdout.getvalue())
        self.assertGreater(values["id_ua"], 50)
        self.assertLess(values["id_ua"], 500)
        # vds is 0.6 V and the device saturates at a few hundred mV
        self.assertGreater(values["margin_mv"], 100)
        self.assertLess(values["margin_mv"], 600)

    def test_mismatch_samples_differ(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder, "deck.spice")
            deck.write_text('** one sg13_lv_nmos\nvd d 0 0.6\nvg g 0 0.55\n'
                            'XM1 d g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1\n.control\n  op\n'
                            '  let id_ua = 1e6*@n.xm1.nsg13_lv_nmos[ids]\n  echo "id_ua = $&id_ua"\n.endc\n.end\n')
            netlist = pathlib.Path(folder, "cell.spice")
            netlist.write_text("* no cell\n")
            stdout, stderr = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                code = plain_run.main([str(deck), "--corner", "tt", "--netlist", str(netlist), "--samples", "3",
                                       "--out", str(pathlib.Path(folder, "out")), "--limits", str(SG13G2_LIMITS)])
            first = pathlib.Path(folder, "out/seed_1/run.sp").read_text()
        self.assertEqual(code, 0, stderr.getvalue())
        self.assertIn("mos_tt_mismatch", first)
        self.assertGreater(plain_run.figures(stdout.getvalue())["id_ua_sigma"], 0)


if __name__ == "__main__":
    unittest.main()
