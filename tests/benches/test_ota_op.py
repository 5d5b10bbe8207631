import tempfile
import unittest

import cells

DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8")
FIGURES = ("id_ua", "gm_us", "gds_us", "gm_id", "margin_mv", "vth_v")

# MIM model: ca (W + dw)(L + dw), at nominal 2 fF/um2 and 0.15 um, at cap high 2.23 fF/um2 and 0.245 um
CC_PF = {"tt": 2e-3 * (cells.CC_SIDE + 0.15) ** 2, "ss_hot": 2.23e-3 * (cells.CC_SIDE + 0.245) ** 2}


class OtaOpBench(unittest.TestCase):
    def figures(self, corner="tt", **cell):
        with tempfile.TemporaryDirectory() as folder:
            return cells.run_bench("ota_op.spice", cells.with_devices(**cell), folder, corner)

    def test_every_device_and_node(self):
        values = self.figures()
        for device in DEVICES:
            for figure in FIGURES:
                self.assertIn("%s_%s" % (device, figure), values)
        for node in ("vdd", "vcm", "inp", "inn", "out", "ibias"):
            self.assertIn(node + "_v", values)

    def test_thresholds_are_magnitudes(self):
        values = self.figures()
        for device in DEVICES:
            self.assertGreater(values[device + "_vth_v"], 0.2)

    def test_cc_against_the_model(self):
        for corner, expected in CC_PF.items():
            self.assertAlmostEqual(self.figures(corner)["cc_pf"], expected, delta=1e-6)

    def test_triode_margin_is_negative(self):
        for device in ("xm5", "xm6"):
            values = self.figures(triode_device=device)
            self.assertLess(values[device + "_margin_mv"], 0)
            self.assertGreater(values["xm1_margin_mv"], 0)
            self.assertGreater(values["xm3_margin_mv"], 0)

    def test_offset_just_inside(self):
        for offset in (0.049, -0.049):
            self.assertIn("xm1_margin_mv", self.figures(offset_v=offset))

    def test_offset_just_outside(self):
        for offset in (0.051, -0.051):
            self.assertEqual(self.figures(offset_v=offset), {})


if __name__ == "__main__":
    unittest.main()
