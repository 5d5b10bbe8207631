import pathlib
import tempfile
import unittest

import cells
import plain_run


def run(corner):
    with tempfile.TemporaryDirectory() as folder:
        entry = plain_run.corner(corner, cells.ROOT / "signoff/integrator_sky130.limits.toml")
        text = plain_run.compose((cells.BENCHES / "threshold.spice").read_text(), entry)
        log = plain_run.run(text, pathlib.Path(folder) / "run")
    listing = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
            listing[(words[0], float(words[1]))] = (float(words[2]), float(words[3]))
    return plain_run.figures(log), listing


class Threshold(unittest.TestCase):
    # The figures must agree with the per-device listing they summarise
    def test_sums_follow_the_listing(self):
        values, listing = run("tt")
        nfet, pfet = listing[("nfet_01v8", 0.15)], listing[("pfet_01v8", 0.15)]
        self.assertAlmostEqual(values["regular_vth_sum_v"], nfet[0] + pfet[0], delta=1e-4)
        self.assertAlmostEqual(values["regular_conductance_us"], 10 * (nfet[1] + pfet[1]),
                               delta=1e-3 * values["regular_conductance_us"])

    # Thresholds are magnitudes, and the regular pfet's rises with length at vcm
    def test_pfet_threshold_rises_with_length(self):
        _, listing = run("tt")
        lengths = (0.15, 0.5, 1.0, 2.0)
        thresholds = [listing[("pfet_01v8", length)][0] for length in lengths]
        self.assertTrue(all(value > 0 for value in thresholds))
        self.assertEqual(thresholds, sorted(thresholds))

    def test_unknown_corner(self):
        with self.assertRaises(plain_run.RunError):
            run("nocorner")


if __name__ == "__main__":
    unittest.main()
