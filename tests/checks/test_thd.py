import cmath
import contextlib
import io
import math
import os
import pathlib
import re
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
SMALL = {2: 0.1e-3, 3: 0.05e-3}
FIGURES = ["other_11_dbc", "other_3_dbc", "thd_11_db", "thd_3_db", "thd_db"]

LIMITS = """
[[spec]]
name = "integrator_thd"
figure = "thd.thd_db"
max = -60
unit = "dB"
"""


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


def with_tones(values, tones):
    """Adds a cosine at each bin of tones, its level in dBc of the fundamental."""
    values = list(values)
    for k, level_dbc in tones.items():
        amplitude = FUNDAMENTAL_V * 10 ** (level_dbc / 20)
        for index in range(thd.POINTS):
            values[index] += amplitude * math.cos(2 * math.pi * k * index / thd.POINTS)
    return values


def residue(start_v):
    return [start_v * 0.875 ** index for index in range(thd.POINTS)]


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
    def run_log(self, text, limits=LIMITS):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.log"
            path.write_text(text)
            limits_path = pathlib.Path(folder) / "limits.toml"
            if limits is not None:
                limits_path.write_text(limits)
            return run_main([str(path), "--limits", str(limits_path)])

    def values(self, text):
        status, out, err = self.run_log(text)
        self.assertEqual(status, 0, err)
        self.assertEqual(sorted(figures(out)), FIGURES)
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
                         out.splitlines()[-5:])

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

    def test_no_limits_option_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.log"
            path.write_text(log(self.good(3), self.good(11)))
            self.assert_fails(run_main([str(path)]))

    # LIMITS FILE
    def test_broken_limits_fail(self):
        row = '[[spec]]\nname = "integrator_thd"\nfigure = "thd.thd_db"\n'
        other = '[[spec]]\nname = "dynamic_range"\nfigure = "dr.dr_db"\nmin = 68\n'
        cases = {
            "missing": None,
            "garbled": row + "max = -60\n[[spec\n",
            "no row": other,
            "no max": row + "min = -60\n",
            "string": row + 'max = "-60"\n',
            "two rows": row + "max = -60\n" + row + "max = -60\n",
            "nan": row + "max = nan\n",
            "infinite": row + "max = -inf\n",
            "boolean": row + "max = true\n",
        }
        for name, limits in cases.items():
            with self.subTest(name):
                self.assert_fails(self.run_log(log(self.good(3), self.good(11)), limits))

    def test_limit_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "limits.toml"
            path.write_text(LIMITS.replace("max = -60", "max = -55.5"))
            self.assertEqual(thd.thd_limit(path), -55.5)

        text = log(lines(3, with_tones(samples(3, SMALL), {5: -67})), lines(11, samples(11, SMALL)))
        self.assert_refused(self.run_log(text), 3, 5, -67)
        status, out, err = self.run_log(text, LIMITS.replace("max = -60", "max = -50"))
        self.assertEqual(status, 0, err)
        self.assert_other(out, 3, 5, -67)

    def test_project_limits(self):
        self.assertEqual(thd.thd_limit(ROOT / "signoff/integrator_sky130.limits.toml"), -60)

    # OTHER BINS
    def assert_refused(self, result, fundamental, k, level_dbc):
        self.assert_fails(result)
        match = re.search(r"bin %d: bin %d at (\S+) dBc" % (fundamental, k), result[2])
        self.assertIsNotNone(match, result[2])
        self.assertAlmostEqual(float(match[1]), level_dbc, delta=0.02)

    # Samples printed to six digits, as ngspice prints them, move a -80 dBc bin by 0.01 dB.
    def assert_other(self, out, fundamental, k, level_dbc):
        prefix = "bin %d: largest other bin %d at " % (fundamental, k)
        found = [line for line in out.splitlines() if line.startswith(prefix)]
        self.assertEqual(len(found), 1, out)
        self.assertAlmostEqual(float(found[0][len(prefix):].split()[0]), level_dbc, delta=0.02)
        self.assertAlmostEqual(figures(out)["other_%d_dbc" % fundamental], level_dbc, delta=0.02)

    def clean_other(self, fundamental):
        return [lines(other, samples(other, SMALL)) for other in thd.RECORDS if other != fundamental]

    def test_decaying_offset(self):
        # A residue of a 0.875^n sums to a (1 - 0.875^64) / (1 - 0.875 exp(-j 2 pi/64)) at
        # bin 1. A start of 160 uV reads only -81.9 dBc there, 12 dB below the refusal line,
        # so the refused residue starts at 1 mV, -66.0 dBc.
        def bin_1_dbc(start_v):
            total = start_v * (1 - 0.875 ** 64) / (1 - 0.875 * cmath.exp(-2j * math.pi / 64))
            return 20 * math.log10(2 * abs(total) / thd.POINTS / FUNDAMENTAL_V)

        self.assertAlmostEqual(bin_1_dbc(160e-6), -81.9, delta=0.05)
        for fundamental in (3, 11):
            clean = samples(fundamental, SMALL)
            others = self.clean_other(fundamental)

            offset = [value + shift for value, shift in zip(clean, residue(1e-3))]
            result = self.run_log(log(lines(fundamental, offset), *others))
            self.assert_refused(result, fundamental, 1, bin_1_dbc(1e-3))

            offset = [value + shift for value, shift in zip(clean, residue(160e-6))]
            status, out, err = self.run_log(log(lines(fundamental, offset), *others))
            self.assertEqual(status, 0, err)
            self.assert_other(out, fundamental, 1, bin_1_dbc(160e-6))

            found = self.values(log(lines(fundamental, clean), *others))
            self.assertAlmostEqual(found["thd_%d_db" % fundamental], expected_db(SMALL), delta=0.01)
            self.assertLess(found["other_%d_dbc" % fundamental], -100)

    def test_each_side_of_the_margin(self):
        for fundamental in (3, 11):
            others = self.clean_other(fundamental)
            for level_dbc in (-69.9, -70.1):
                record = with_tones(samples(fundamental, SMALL), {5: level_dbc})
                result = self.run_log(log(lines(fundamental, record), *others))
                if level_dbc > -70:
                    self.assert_refused(result, fundamental, 5, level_dbc)
                    continue
                status, out, err = result
                self.assertEqual(status, 0, err)
                self.assert_other(out, fundamental, 5, level_dbc)
                self.assertAlmostEqual(figures(out)["thd_%d_db" % fundamental], expected_db(SMALL), delta=0.01)

    def test_exactly_at_the_line_passes(self):
        thd.check_margin(3, 5, -70.0, -60.0)
        with self.assertRaises(thd.ThdError):
            thd.check_margin(3, 5, math.nextafter(-70.0, 0), -60.0)

    def test_largest_other_in_both_orders(self):
        for tones, k, level_dbc in (({5: -80, 7: -85}, 5, -80), ({5: -85, 7: -80}, 7, -80)):
            records = [lines(fundamental, with_tones(samples(fundamental, SMALL), tones))
                       for fundamental in (3, 11)]
            status, out, err = self.run_log(log(*records))
            self.assertEqual(status, 0, err)
            for fundamental in (3, 11):
                self.assert_other(out, fundamental, k, level_dbc)

    def test_bins_1_and_32_seen(self):
        for k in (1, 32):
            records = [lines(fundamental, with_tones(samples(fundamental, SMALL), {k: -75}))
                       for fundamental in (3, 11)]
            status, out, err = self.run_log(log(*records))
            self.assertEqual(status, 0, err)
            for fundamental in (3, 11):
                self.assert_other(out, fundamental, k, -75)

    def test_harmonics_are_not_other_bins(self):
        harmonics = {2: 1e-3, 5: 1e-3}
        status, out, err = self.run_log(log(lines(3, samples(3, harmonics)), lines(11, samples(11, harmonics))))
        self.assertEqual(status, 0, err)
        self.assertLess(figures(out)["other_3_dbc"], -100)
        self.assertLess(figures(out)["other_11_dbc"], -100)

    # LISTED MISS
    # At reltol 1e-3 the extracted block's bin-11 record at tt carried its floor in bin 2,
    # where HD6 folds, at -67.8 dBc, while its largest other bin read -75.6 dBc. Only the
    # bins outside the harmonics show the floor, so this record passes with a wrong THD.
    @unittest.expectedFailure
    def test_floor_on_a_harmonic_bin_refused(self):
        record = with_tones(samples(11, SMALL), {2: -67.8, 1: -75.6})
        result = self.run_log(log(lines(11, record), *self.clean_other(11)))
        self.assert_refused(result, 11, 2, -67.8)


class Script(unittest.TestCase):
    def run_script(self, environment, folder):
        limits = pathlib.Path(folder) / "limits.toml"
        limits.write_text(LIMITS)
        return subprocess.run([sys.executable, str(SCRIPT), "--limits", str(limits)], cwd=ROOT,
                              env=environment, capture_output=True, text=True)

    def test_reads_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            text = log(lines(3, samples(3, {2: 0.4e-3})), lines(11, samples(11, {2: 0.4e-3})))
            (pathlib.Path(folder) / "run.log").write_text(text)
            result = self.run_script(dict(os.environ, SIGNOFF_DIR=folder), folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["thd_db"], -60, delta=0.01)

    def test_no_signoff_dir_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(environment, folder)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith("thd: no log given"))


if __name__ == "__main__":
    unittest.main()
