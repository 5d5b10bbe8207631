import math
import pathlib
import re
import tempfile
import unittest

import cells

ROW = re.compile(r"^([0-9.]+) (\S+) (\S+) (\S+)$")
WHERE = re.compile(r"^least gain at (\S+) V, least XM6 margin at (\S+) V, least XM7 margin at (\S+) V$")


class OtaSwingBench(unittest.TestCase):
    def run_swing(self, **cell):
        with tempfile.TemporaryDirectory() as folder:
            values = cells.run_bench("ota_swing.spice", cells.swing(**cell), folder)
            log = (pathlib.Path(folder) / "run/run.log").read_text()
        rows = {}
        where = None
        for line in log.splitlines():
            match = ROW.match(line.strip())
            if match:
                rows[round(float(match.group(1)), 3)] = tuple(float(text) for text in match.groups()[1:])
            match = WHERE.match(line.strip())
            if match:
                where = tuple(float(text) for text in match.groups())
        return values, rows, where

    # NORMAL OPERATION
    def test_gain_against_hand_values(self):
        values, rows, _ = self.run_swing(top=0.6, bottom=0.8)
        self.assertEqual(len(rows), 21)
        for name, level in (("gain_low_db", 0.5), ("gain_vcm_db", 0.9), ("gain_high_db", 1.3)):
            self.assertAlmostEqual(values[name], cells.swing_gain_db(1e4, 0.6, 0.8, level), delta=0.05)
        for level, row in rows.items():
            self.assertAlmostEqual(row[0], cells.swing_gain_db(1e4, 0.6, 0.8, level), delta=0.05)

    # LEAST OVER THE SWING
    def test_least_gain_at_the_top(self):
        values, rows, where = self.run_swing(top=0.6, bottom=1.0)
        self.assertEqual(values["gain_least_db"], values["gain_high_db"])
        self.assertLess(values["gain_high_db"], values["gain_low_db"])
        self.assertAlmostEqual(where[0], 1.3)

    def test_least_gain_at_the_bottom(self):
        values, rows, where = self.run_swing(top=1.0, bottom=0.6)
        self.assertEqual(values["gain_least_db"], values["gain_low_db"])
        self.assertLess(values["gain_low_db"], values["gain_high_db"])
        self.assertAlmostEqual(where[0], 0.5)

    def test_levels_beyond_the_swing_not_counted(self):
        values, rows, where = self.run_swing(top=0.55, bottom=0.55)
        self.assertLess(rows[1.35][0], values["gain_least_db"] - 1)
        self.assertLess(rows[0.45][0], values["gain_least_db"] - 1)
        self.assertLess(rows[1.4][1], values["xm6_margin_least_mv"])
        self.assertLess(rows[0.4][2], values["xm7_margin_least_mv"])

    def test_least_margins_where_they_fall(self):
        values, rows, where = self.run_swing()
        self.assertEqual(where[1:], (1.3, 0.5))
        self.assertAlmostEqual(values["xm6_margin_least_mv"], rows[1.3][1], delta=0.01)
        self.assertAlmostEqual(values["xm7_margin_least_mv"], rows[0.5][2], delta=0.01)
        self.assertLess(rows[1.3][1], rows[1.25][1])
        self.assertLess(rows[0.5][2], rows[0.55][2])

    def test_xm6_in_triode_at_the_top(self):
        values, rows, _ = self.run_swing(xm6_gate_v=1.8)
        self.assertLess(values["xm6_margin_least_mv"], 0)
        self.assertGreater(rows[0.9][1], 0)

    # SANITY CONDITIONS
    def test_offset_just_inside(self):
        for offset in (0.049, -0.049):
            self.assertIn("gain_least_db", self.run_swing(offset_v=offset)[0])

    def test_offset_just_outside(self):
        for offset in (0.051, -0.051):
            self.assertEqual(self.run_swing(offset_v=offset)[0], {})

    def test_level_out_of_reach(self):
        self.assertEqual(self.run_swing(top=0.45)[0], {})

    def test_phase_at_1hz_just_inside(self):
        pole = 1 / math.tan(math.radians(44))
        self.assertIn("gain_least_db", self.run_swing(poles_hz=(pole,))[0])

    def test_phase_at_1hz_just_outside(self):
        pole = 1 / math.tan(math.radians(46))
        self.assertEqual(self.run_swing(poles_hz=(pole,))[0], {})

    def test_inverting_drive(self):
        self.assertEqual(self.run_swing(gain=-1e4)[0], {})


# SG13G2
# Out runs from 0.2 V to 0.9 V in 25 mV steps about vcm = 0.55 V, and the figures cover
# vcm -/+ 0.25 V. Each row adds XM9's margin.
SG13G2_ROW = re.compile(r"^([0-9.]+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
SG13G2_WHERE = re.compile(r"^least gain at (\S+) V, least XM6 margin at (\S+) V, "
                          r"least XM7 margin at (\S+) V, least XM9 margin at (\S+) V, least XM14 margin at (\S+) V$")
LOW, VCM, HIGH = 0.3, 0.55, 0.8


class Sg13g2OtaSwingBench(unittest.TestCase):
    def run_swing(self, **cell):
        with tempfile.TemporaryDirectory() as folder:
            values = cells.run_bench("ota_swing.spice", cells.swing_sg13g2(**cell), folder, kit=cells.SG13G2)
            log = (pathlib.Path(folder) / "run/run.log").read_text()
        rows = {}
        where = None
        for line in log.splitlines():
            match = SG13G2_ROW.match(line.strip())
            if match:
                rows[round(float(match.group(1)), 3)] = tuple(float(text) for text in match.groups()[1:])
            match = SG13G2_WHERE.match(line.strip())
            if match:
                where = tuple(float(text) for text in match.groups())
        return values, rows, where

    def hand_db(self, top, bottom, level):
        return cells.swing_gain_db(1e4, top, bottom, level, cells.SG13G2_CENTRE)

    # NORMAL OPERATION
    def test_gain_against_hand_values(self):
        values, rows, _ = self.run_swing(top=0.45, bottom=0.6)
        self.assertEqual(len(rows), 29)
        self.assertEqual(min(rows), 0.2)
        self.assertEqual(max(rows), 0.9)
        for name, level in (("gain_low_db", LOW), ("gain_vcm_db", VCM), ("gain_high_db", HIGH)):
            self.assertAlmostEqual(values[name], self.hand_db(0.45, 0.6, level), delta=0.05)
        for level, row in rows.items():
            self.assertAlmostEqual(row[0], self.hand_db(0.45, 0.6, level), delta=0.05)

    # LEAST OVER THE SWING
    def test_least_gain_at_the_top(self):
        values, rows, where = self.run_swing(top=0.4, bottom=0.6)
        self.assertEqual(values["gain_least_db"], values["gain_high_db"])
        self.assertLess(values["gain_high_db"], values["gain_low_db"])
        self.assertAlmostEqual(where[0], HIGH)

    def test_least_gain_at_the_bottom(self):
        values, rows, where = self.run_swing(top=0.6, bottom=0.4)
        self.assertEqual(values["gain_least_db"], values["gain_low_db"])
        self.assertLess(values["gain_low_db"], values["gain_high_db"])
        self.assertAlmostEqual(where[0], LOW)

    def test_levels_beyond_the_swing_not_counted(self):
        values, rows, where = self.run_swing(top=0.38, bottom=0.38)
        self.assertLess(rows[0.825][0], values["gain_least_db"] - 1)
        self.assertLess(rows[0.275][0], values["gain_least_db"] - 1)
        self.assertLess(rows[0.9][1], values["xm6_margin_least_mv"])
        self.assertLess(rows[0.2][2], values["xm7_margin_least_mv"])
        self.assertLess(rows[0.2][3], values["xm9_margin_least_mv"])

    def test_least_margins_where_they_fall(self):
        values, rows, where = self.run_swing()
        self.assertEqual(where[1:], (HIGH, LOW, LOW, HIGH))
        self.assertAlmostEqual(values["xm6_margin_least_mv"], rows[HIGH][1], delta=0.01)
        self.assertAlmostEqual(values["xm7_margin_least_mv"], rows[LOW][2], delta=0.01)
        self.assertAlmostEqual(values["xm9_margin_least_mv"], rows[LOW][3], delta=0.01)
        self.assertLess(rows[HIGH][1], rows[HIGH - 0.025][1])
        self.assertLess(rows[LOW][2], rows[LOW + 0.025][2])
        self.assertLess(rows[LOW][3], rows[LOW + 0.025][3])

    def test_xm6_in_triode_at_the_top(self):
        values, rows, _ = self.run_swing(xm6_gate_v=1.2)
        self.assertLess(values["xm6_margin_least_mv"], 0)
        self.assertGreater(rows[0.2][1], 0)

    def test_cascode_in_triode_at_the_bottom(self):
        values, rows, _ = self.run_swing(xm9_gate_v=1.2)
        self.assertLess(values["xm9_margin_least_mv"], 0)
        self.assertGreater(rows[0.9][3], 0)
        self.assertGreater(values["xm7_margin_least_mv"], 0)

    # SANITY CONDITIONS
    def test_offset_just_inside(self):
        for offset in (0.049, -0.049):
            self.assertIn("gain_least_db", self.run_swing(offset_v=offset)[0])

    def test_offset_just_outside(self):
        for offset in (0.051, -0.051):
            self.assertEqual(self.run_swing(offset_v=offset)[0], {})

    def test_level_out_of_reach(self):
        self.assertEqual(self.run_swing(top=0.29)[0], {})

    def test_phase_at_1hz_just_inside(self):
        pole = 1 / math.tan(math.radians(44))
        self.assertIn("gain_least_db", self.run_swing(poles_hz=(pole,))[0])

    def test_phase_at_1hz_just_outside(self):
        pole = 1 / math.tan(math.radians(46))
        self.assertEqual(self.run_swing(poles_hz=(pole,))[0], {})

    def test_inverting_drive(self):
        self.assertEqual(self.run_swing(gain=-1e4)[0], {})


if __name__ == "__main__":
    unittest.main()
