import tempfile
import unittest

import cells


class OffsetBench(unittest.TestCase):
    def figures(self, offset_v):
        with tempfile.TemporaryDirectory() as folder:
            return cells.run_bench("offset.spice", cells.behavioural(offset_v=offset_v), folder)

    def test_offset_is_out_minus_vcm(self):
        for offset in (0.0013, -0.0021):
            expected = 1000 * (offset * 1e4 / (1 + 1e4) - 0.9 / (1 + 1e4))
            self.assertAlmostEqual(self.figures(offset)["vos_mv"], expected, delta=1e-3)

    def test_just_inside_limit(self):
        for offset in (0.099, -0.0989):
            self.assertIn("vos_mv", self.figures(offset))

    def test_just_outside_limit(self):
        for offset in (0.1011, -0.101):
            self.assertEqual(self.figures(offset), {})


if __name__ == "__main__":
    unittest.main()
