import contextlib
import io
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "checks/thd.py"
sys.path.insert(0, str(SCRIPT.parent))

import thd

CENTRE_V = 0.9
FUNDAMENTAL_V = 0.4


def samples(fundamental, harmonics=None, tone=None):
    """64 samples of a coherent sine at bin fundamental with harmonic amplitudes in volts."""
    tone = fundamental if tone is None else tone
    values = []
    for index in range(thd.POINTS):
        phase = 2 * math.pi * index / thd.POINTS
        value = CENTRE_V + FUNDAMENTAL_V * math.sin(tone * phase)
        for harmonic, amplitude in (harmonics or {}).items():
            value += amplitude * math.sin(harmonic * fundamental * phase + 0.3 * harmonic)
        values.append(value)
    return values


def lines(fundamental, values):
    return ["thd_sample %d %d %.6e" % (fundamental, index, value) for index, value in enumerate(values)]


def log(*records):
    text = ["Circuit: kirnoise integrator thd bench", "Doing analysis at TEMP = 27.000000",
            "out_mean = 9.001e-01", "Index   time            v(out)", "0       0.000000e+00    9.0e-01"]
    for record in records:
        text += record
    return "\n".join(text + ["ngspice-42 done"]) + "\n"


def near_limit(total_db):
    """HD2 and HD3 in the proportion 4 to 3, together total_db from the fundamental."""
    total_v = FUNDAMENTAL_V * 10 ** (total_db / 20)
    return {2: 0.8 * total_v, 3: 0.6 * total_v}


def expected_db(harmonics):
    return 10 * math.log10(sum(amplitude ** 2 for amplitude in harmonics.values()) / FUNDAMENTAL_V ** 2)


def figures(output):
    found = {}
    for line in output.splitlines():
        if "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


def run_main(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = thd.main(argv)
    return status, out.getvalue(), err.getvalue()


class Reduction(unittest.TestCase):
    def run_log(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.log"
            path.write_text(text)
            return run_main([str(path)])

    def values(self, text):
        status, out, err = self.run_log(text)
        self.assertEqual(status, 0, err)
        self.assertEqual(sorted(figures(out)), ["thd_11_db", "thd_3_db", "thd_db"])
        return figures(out)

    # NORMAL OPERATION
    def test_each_side_of_the_limit(self):
        for total_db, above in ((-59.9, True), (-60.1, False)):
            harmonics = near_limit(total_db)
            found = self.values(log(lines(3, samples(3, harmonics)), lines(11, samples(11, harmonics))))
            for name in ("thd_3_db", "thd_11_db", "thd_db"):
                self.assertAlmostEqual(found[name], expected_db(harmonics), delta=0.01)
                self.assertEqual(found[name] > -60, above)

    def test_hand_computed(self):
        # 10 log10((0.4e-3^2 + 0.2e-3^2) / 0.4^2) = 10 log10(0.2e-6 / 0.16)
        #   = 10 log10(1.25e-6) = -60 + 0.969 = -59.031 dB.
        # Twice the amplitude of either reads 6 dB off, a factor 2 in power 3 dB.
        harmonics = {2: 0.4e-3, 3: 0.2e-3}
        found = self.values(log(lines(3, samples(3, harmonics)), lines(11, samples(11, harmonics))))
        self.assertAlmostEqual(found["thd_3_db"], -59.031, delta=0.005)
        self.assertAlmostEqual(found["thd_11_db"], -59.031, delta=0.005)

    def test_order_of_harmonic_sizes(self):
        larger_second = {2: 0.4e-3, 3: 0.2e-3}
        larger_third = {2: 0.2e-3, 3: 0.4e-3}
        first = thd.distortion(11, samples(11, larger_second))[0]
        second = thd.distortion(11, samples(11, larger_third))[0]
        self.assertAlmostEqual(first, second, places=9)

    def test_worse_record_in_both_orders(self):
        worse, better = near_limit(-59.9), near_limit(-60.1)
        for three, eleven, name in ((worse, better, "thd_3_db"), (better, worse, "thd_11_db")):
            found = self.values(log(lines(3, samples(3, three)), lines(11, samples(11, eleven))))
            self.assertEqual(found["thd_db"], found[name])
            self.assertEqual(found["thd_db"], max(found["thd_3_db"], found["thd_11_db"]))
            self.assertGreater(found["thd_db"], -60)

    def test_aliased_harmonic_counted(self):
        # 3 x 11 = 33 folds onto bin 31
        self.assertEqual(thd.harmonic_bins(11), [22, 31, 20, 9, 2, 13])
        status, out, err = self.run_log(log(lines(3, samples(3, {2: 0.4e-3})), lines(11, samples(11, {3: 0.4e-3}))))
        self.assertEqual(status, 0, err)
        self.assertAlmostEqual(figures(out)["thd_11_db"], -60, delta=0.01)
        self.assertIn("  HD3 at bin 31   -60.00", out.splitlines())

    def test_plain_lines_have_no_figure(self):
        status, out, err = self.run_log(log(lines(3, samples(3, {2: 0.4e-3})), lines(11, samples(11, {2: 0.4e-3}))))
        self.assertEqual(status, 0, err)
        self.assertIn("bin 3: fundamental 0.4000 V, harmonics in dBc", out.splitlines())
        self.assertEqual([line for line in out.splitlines() if "=" in line],
                         out.splitlines()[-3:])

    # BROKEN INPUT
    def assert_fails(self, result):
        status, out, err = result
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertEqual(len(err.splitlines()), 1)
        self.assertTrue(err.startswith("thd: "))

    def good(self, fundamental):
        return lines(fundamental, samples(fundamental, {2: 0.4e-3}))

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(run_main([str(pathlib.Path(folder) / "run.log")]))

    def test_no_figures_line_fails(self):
        self.assert_fails(self.run_log(log(self.good(3), ["no figures: out is 62 mV from 0.9 V"])))

    def test_missing_record_fails(self):
        self.assert_fails(self.run_log(log(self.good(11))))

    def test_short_record_fails(self):
        self.assert_fails(self.run_log(log(self.good(3)[:-1], self.good(11))))

    def test_repeated_index_fails(self):
        record = self.good(3)
        self.assert_fails(self.run_log(log(record[:-1] + [record[0]], self.good(11))))

    def test_garbled_line_fails(self):
        self.assert_fails(self.run_log(log(self.good(3), ["thd_sample 3 x 0.9"], self.good(11))))

    def test_nan_fails(self):
        record = self.good(11)
        record[5] = "thd_sample 11 5 nan"
        self.assert_fails(self.run_log(log(self.good(3), record)))

    def test_empty_log_fails(self):
        self.assert_fails(self.run_log(""))

    def test_colliding_bins_fail(self):
        for fundamental in (16, 32):
            with self.assertRaises(thd.ThdError):
                thd.distortion(fundamental, samples(fundamental))

    def test_fundamental_not_largest_fails(self):
        garbled = samples(11, {2: 0.4e-3}, tone=5)
        self.assert_fails(self.run_log(log(self.good(3), lines(11, garbled))))


class Script(unittest.TestCase):
    def run_script(self, environment):
        return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def test_reads_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            text = log(lines(3, samples(3, {2: 0.4e-3})), lines(11, samples(11, {2: 0.4e-3})))
            (pathlib.Path(folder) / "run.log").write_text(text)
            result = self.run_script(dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["thd_db"], -60, delta=0.01)

    def test_no_signoff_dir_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = self.run_script(environment)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith("thd: "))


if __name__ == "__main__":
    unittest.main()
