import contextlib
import io
import math
import os
import pathlib
import tempfile
import unittest

import cells
import plain_run

LIMITS = cells.ROOT / "signoff/integrator_sky130.limits.toml"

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


if __name__ == "__main__":
    unittest.main()
