import tempfile
import unittest

import cells
import plain_run

LIMITS = cells.ROOT / "signoff/integrator_sky130.limits.toml"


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

    def test_cold_crossing(self):
        entry = plain_run.corner("ss_cold", LIMITS)
        self.assertEqual((entry["process"], entry["temp"], entry["vdd"]), ("ss", -40, 1.62))

    def test_unknown_corner_fails(self):
        with self.assertRaises(plain_run.RunError):
            plain_run.corner("nocorner", LIMITS)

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


if __name__ == "__main__":
    unittest.main()
