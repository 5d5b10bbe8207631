import math
import tempfile
import unittest

import cells


class OtaAcBench(unittest.TestCase):
    KIT = "sky130"

    def figures(self, **cell):
        with tempfile.TemporaryDirectory() as folder:
            return cells.run_bench("ota_ac.spice", cells.behavioural(**cell), folder, kit=self.KIT)

    def assert_figures(self, gain, poles_hz):
        values = self.figures(gain=gain, poles_hz=poles_hz)
        ugbw, pm = cells.expected(gain, poles_hz)
        self.assertAlmostEqual(values["gain_db"], 20 * math.log10(cells.response(gain, poles_hz, 1.0)[0]), delta=0.01)
        self.assertAlmostEqual(values["ugbw_mhz"], ugbw / 1e6, delta=0.005 * ugbw / 1e6)
        self.assertAlmostEqual(values["pm_deg"], pm, delta=0.3)
        return values

    # NORMAL OPERATION
    def test_two_poles(self):
        values = self.assert_figures(1e4, (1e3, 50e6))
        self.assertAlmostEqual(values["phase_1hz_deg"], -math.degrees(math.atan(1e-3)), delta=0.002)
        self.assertIn("idd_ua", values)

    # PHASE MARGIN LIMITS
    def test_pm_just_above_zero(self):
        self.assert_figures(1e4, (1e3, 5345781.5, 5345781.5))

    def test_pm_just_below_zero(self):
        values = self.figures(gain=1e4, poles_hz=(1e3, 4648482.9, 4648482.9))
        self.assertIn("ugbw_mhz", values)
        self.assertNotIn("pm_deg", values)

    def test_pm_just_below_180(self):
        self.assert_figures(1e4, (-1e3, 4671392.0, 4671392.0))

    def test_pm_just_above_180(self):
        values = self.figures(gain=1e4, poles_hz=(-1e3, 5370926.1, 5370926.1))
        self.assertIn("ugbw_mhz", values)
        self.assertNotIn("pm_deg", values)

    # GAIN MARGIN
    # With p1 far below a pair of poles at p2, the lag reaches 180 deg at p2, where the
    # gain is GBW/(2 p2), so GM = 20 log10(2 p2/GBW).
    def test_gain_margin_of_three_poles(self):
        for p2 in (50e6, 3e6):
            values = self.figures(gain=1e4, poles_hz=(1e3, p2, p2))
            self.assertAlmostEqual(values["gm_db"], 20 * math.log10(2 * p2 / 10e6), delta=0.05)

    def test_two_poles_have_no_gain_margin(self):
        self.assertNotIn("gm_db", self.figures(gain=1e4, poles_hz=(1e3, 50e6)))

    # SANITY CONDITIONS
    def test_offset_just_inside(self):
        for offset in (0.049, -0.049):
            self.assertIn("pm_deg", self.figures(offset_v=offset))

    def test_offset_just_outside(self):
        for offset in (0.051, -0.051):
            self.assertEqual(self.figures(offset_v=offset), {})

    def test_phase_at_1hz_just_inside(self):
        pole = 1 / math.tan(math.radians(44))
        self.assertIn("gain_db", self.figures(poles_hz=(pole, 50e6)))

    def test_phase_at_1hz_just_outside(self):
        pole = 1 / math.tan(math.radians(46))
        self.assertEqual(self.figures(poles_hz=(pole, 50e6)), {})

    def test_inverting_drive(self):
        self.assertEqual(self.figures(gain=-1e4), {})

    # NO CROSSING
    def test_gain_below_0db(self):
        # Below about 25 dB the DC loop cannot hold out within 50 mV of vcm.
        self.assertEqual(self.figures(gain=0.5, poles_hz=(1e6,)), {})

    def test_crossing_beyond_sweep(self):
        values = self.figures(gain=1e4, poles_hz=(10e6,))
        self.assertIn("gain_db", values)
        self.assertNotIn("ugbw_mhz", values)


# SG13G2's deck differs only in its common mode and in the form of its device table, so every
# case above holds for it as well.
class Sg13g2OtaAcBench(OtaAcBench):
    KIT = cells.SG13G2


if __name__ == "__main__":
    unittest.main()
