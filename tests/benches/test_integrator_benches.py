import math
import pathlib
import tempfile
import unittest

import cells
import integrators
import plain_run
from integrators import stand_in

# Output centres just inside and just outside the 50 mV condition, in both directions
INSIDE_V = (0.049, -0.049)
OUTSIDE_V = (0.051, -0.051)

# Series resistors of S1 to S4 for the dr and switch stand-ins, all unequal
DR_OHM = (3000, 2000, 1000, 4000)
SWITCH_OHM = (300, 500, 700, 1100)


def figures(deck, cell_text, corner="tt"):
    with tempfile.TemporaryDirectory() as folder:
        return integrators.run_bench(deck, cell_text, folder, corner)


def command(deck, cell_text, *options):
    with tempfile.TemporaryDirectory() as folder:
        return integrators.command(deck, cell_text, folder, *options)


class Supply(unittest.TestCase):
    # idd_ua is the stand-in's own current plus the bench's 10 uA bias
    def test_current(self):
        for idd_a in (50e-6, 200e-6):
            expected = 1e6 * (idd_a + integrators.BIAS_A)
            values, _ = figures("supply.spice", stand_in(idd_a=idd_a))
            self.assertAlmostEqual(values["idd_ua"], expected, delta=0.01 * expected)

    # the loop multiplies the per-cycle error by 1/k, so 49 mV out needs 6.125 mV in
    def test_centre_just_inside(self):
        for centre in INSIDE_V:
            values, _ = figures("supply.spice", stand_in(offset_v=centre * integrators.LOOP_K))
            self.assertIn("idd_ua", values)

    def test_centre_just_outside(self):
        for centre in OUTSIDE_V:
            values, log = figures("supply.spice", stand_in(offset_v=centre * integrators.LOOP_K))
            self.assertEqual(values, {})
            self.assertEqual(len(integrators.reasons(log)), 1)


class Thd(unittest.TestCase):
    POST = ("--post", "python3 checks/thd.py --limits signoff/integrator_sky130.limits.toml")

    # the first-order hand value leaves out the cubic's own gain on the fundamental and the
    # products of the two terms through the loop, about 0.15 dB at these levels, so 0.3 dB
    def test_weak_nonlinearity(self):
        result = command("thd.spice", stand_in(second=0.02, third=0.05), *self.POST)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = plain_run.figures(result.stdout)
        by_bin = {fundamental: integrators.thd_db(fundamental, 0.02, 0.05) for fundamental in (3, 11)}
        self.assertAlmostEqual(values["thd_3_db"], by_bin[3], delta=0.3)
        self.assertAlmostEqual(values["thd_11_db"], by_bin[11], delta=0.3)
        self.assertAlmostEqual(values["thd_db"], max(by_bin.values()), delta=0.3)

    # a cubic alone leaves the centre where the offset puts it
    def test_centre_just_inside(self):
        for centre in INSIDE_V:
            cell = stand_in(third=0.05, offset_v=centre * integrators.LOOP_K)
            result = command("thd.spice", cell, *self.POST)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("thd_db", plain_run.figures(result.stdout))

    def test_centre_just_outside(self):
        for centre in OUTSIDE_V:
            cell = stand_in(third=0.05, offset_v=centre * integrators.LOOP_K)
            result = command("thd.spice", cell, *self.POST)
            self.assertEqual(result.returncode, 1)
            self.assertEqual(result.stdout, "")
            self.assertIn("no figures", result.stderr)


class Settle(unittest.TestCase):
    FAST_GM = 1e-3
    SLOW_GM = 0.05e-3

    # one pole, 0.1% band of the 0.4 V step, timed from p2 rising at 4.05125 us
    def test_fast_output(self):
        values, _ = figures("settle.spice", stand_in(gm=self.FAST_GM))
        expected = integrators.settle_ns(self.FAST_GM)
        for name in ("settle_rise_ns", "settle_fall_ns", "settle_ns"):
            self.assertAlmostEqual(values[name], expected, delta=0.01 * expected)

    # settle_ns takes the worse direction, whichever it is
    def test_worse_direction_in_both_orders(self):
        slow, fast = self.FAST_GM / 2, self.FAST_GM
        for rise_gm, fall_gm, worse in ((slow, fast, "settle_rise_ns"), (fast, slow, "settle_fall_ns")):
            values, _ = figures("settle.spice", stand_in(gm=rise_gm, gm_fall=fall_gm))
            expected = integrators.settle_ns(slow)
            self.assertAlmostEqual(values[worse], expected, delta=0.01 * expected)
            self.assertEqual(values["settle_ns"], values[worse])
            self.assertLess(min(values["settle_rise_ns"], values["settle_fall_ns"]), 0.6 * expected)

    # 432 ns needed against a 400 ns hold, whose last 100 ns must be quiet
    def test_too_slow_for_the_hold(self):
        values, log = figures("settle.spice", stand_in(gm=self.SLOW_GM))
        self.assertEqual(values, {})
        found = integrators.reasons(log)
        self.assertEqual(len(found), 2)
        self.assertTrue(all("still outside its band" in line for line in found))

    def test_hold_parameter(self):
        result = command("settle.spice", stand_in(gm=self.SLOW_GM), "--param", "hold=800n")
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = integrators.settle_ns(self.SLOW_GM)
        self.assertAlmostEqual(plain_run.figures(result.stdout)["settle_ns"], expected, delta=0.01 * expected)


class DynamicRange(unittest.TestCase):
    # the 100x bandwidth limit of the noise integral keeps 99.4% of the power, so 2%
    def test_phase1_noise_is_kt_over_c(self):
        for corner, temp in (("tt", 27), ("ss_hot", 125)):
            values, _ = figures("dr.spice", stand_in(switch_ohm=DR_OHM, conductances=True), corner)
            expected = integrators.kt_over_c_uv(temp)
            self.assertAlmostEqual(values["noise1_uv"], expected, delta=0.02 * expected)

    def test_dr_from_noise(self):
        values, _ = figures("dr.spice", stand_in(switch_ohm=DR_OHM, conductances=True))
        noise = math.hypot(values["noise1_uv"], values["noise2_uv"])
        self.assertAlmostEqual(values["noise_uv"], noise, delta=1e-4 * noise)
        self.assertAlmostEqual(values["dr_db"], 20 * math.log10(0.8 / (2 * math.sqrt(2)) / (1e-6 * noise)),
                               delta=0.001)

    def test_phase1_bandwidth(self):
        values, _ = figures("dr.spice", stand_in(switch_ohm=DR_OHM, conductances=True))
        expected = 1 / (2 * math.pi * (DR_OHM[0] + DR_OHM[2]) * 1e-12) / 1e6
        self.assertAlmostEqual(values["bandwidth1_mhz"], expected, delta=0.01 * expected)

    # no loop here, so the offset is the output centre itself
    def test_centre_just_inside(self):
        for centre in INSIDE_V:
            values, _ = figures("dr.spice", stand_in(switch_ohm=DR_OHM, conductances=True, offset_v=centre))
            self.assertIn("dr_db", values)

    def test_centre_just_outside(self):
        for centre in OUTSIDE_V:
            values, _ = figures("dr.spice", stand_in(switch_ohm=DR_OHM, conductances=True, offset_v=centre))
            self.assertEqual(values, {})

    def test_centre_outside_in_phase2_only(self):
        values, _ = figures("dr.spice", stand_in(switch_ohm=DR_OHM, conductances=True, offset_phase2_v=0.051))
        self.assertEqual(values, {})

    # S1's resistor carries 3/4 of the phase-1 noise and S3's the rest
    def test_noise_split_as_post(self):
        cell = stand_in(switch_ohm=DR_OHM, conductances=True)
        with tempfile.TemporaryDirectory() as folder:
            result = integrators.command("dr.spice", cell, folder, "--post", "python3 benches/noise_split.py")
            table = pathlib.Path(folder, "run", "post.log").read_text().splitlines()[2:-1]
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = {line.split()[0]: line.split() for line in table}
        self.assertEqual(sorted(rows), ["xdut.r1", "xdut.r2", "xdut.r3", "xdut.r4"])
        self.assertEqual(table[0].split()[0], "xdut.r1")
        whole = integrators.kt_over_c_uv(27)
        self.assertAlmostEqual(float(rows["xdut.r1"][3]), whole * math.sqrt(0.75), delta=0.02 * whole)
        self.assertAlmostEqual(float(rows["xdut.r3"][3]), whole * math.sqrt(0.25), delta=0.02 * whole)


class Switch(unittest.TestCase):
    # S1's worst and least are the ends of its range, in either order of slope, and at vcm
    # it is the resistor alone
    def test_resistances(self):
        r1, r2, r3, r4 = SWITCH_OHM
        for slope in (150, -150):
            values, _ = figures("switch.spice", stand_in(switch_ohm=SWITCH_OHM, r1_slope_ohm=slope))
            expected = {"r1_worst_ohm": r1 + 150, "r1_least_ohm": r1 - 150, "r1_delta_ohm": 300,
                        "r1_ohm": r1, "r3_ohm": r3, "r2_ohm": r2, "r4_ohm": r4,
                        "phase1_ohm": r1 + 150 + r3, "phase2_ohm": r2 + r4}
            for name, value in expected.items():
                self.assertAlmostEqual(values[name], value, delta=0.01 * value, msg=name)

    # Rdc across Cf bleeds vout back a little each period, about 0.5% with this stand-in's 1 pF
    def test_step_is_the_per_cycle_error(self):
        for offset in (0.002, -0.002):
            values, _ = figures("switch.spice", stand_in(offset_v=offset))
            self.assertAlmostEqual(values["step_mv"], 1000 * offset, delta=0.01 * abs(1000 * offset))


class CommonMode(unittest.TestCase):
    # The stand-in follows its vcm pin, so a deck whose source or centring condition
    # kept 0.9 V would read 200 mV off centre at vcm = 0.7 V and print no figure.
    LEVELS = ("0.9", "0.7")

    def test_every_deck_takes_vcm_from_its_parameter(self):
        decks = sorted(cells.BENCHES.glob("*.spice"))
        self.assertEqual(len(decks), 11)
        for deck in decks:
            text = deck.read_text()
            self.assertRegex(text, r"(?m)^Vcm vcm 0 \{vcm\}$", deck.name)
            self.assertRegex(text, r"(?m)^\.param vcm=0\.9\b", deck.name)
            self.assertNotRegex(text, r"(?m)^[^*].*[-+] 0\.9\b", deck.name)

    def test_supply_at_two_levels(self):
        for level in self.LEVELS:
            result = command("supply.spice", stand_in(), "--param", "vcm=%s" % level)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = plain_run.figures(result.stdout)
            self.assertAlmostEqual(values["centre_mv"], 0, delta=1)
            self.assertAlmostEqual(values["idd_ua"], 60, delta=0.6)

    def test_supply_centre_just_outside_at_the_other_level(self):
        for centre in OUTSIDE_V:
            cell = stand_in(offset_v=centre * integrators.LOOP_K)
            result = command("supply.spice", cell, "--param", "vcm=0.7")
            self.assertEqual(result.returncode, 1)
            self.assertIn("no figure", result.stderr)

    def test_thd_at_two_levels(self):
        for level in self.LEVELS:
            result = command("thd.spice", stand_in(second=0.02, third=0.05), "--param", "vcm=%s" % level,
                             "--post", "python3 checks/thd.py --limits signoff/integrator_sky130.limits.toml")
            self.assertEqual(result.returncode, 0, result.stderr)
            expected = max(integrators.thd_db(fundamental, 0.02, 0.05) for fundamental in (3, 11))
            self.assertAlmostEqual(plain_run.figures(result.stdout)["thd_db"], expected, delta=0.3)


class PlainRun(unittest.TestCase):
    def assert_fails(self, result):
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("plain_run:", result.stderr)

    def test_garbled_parameter(self):
        for setting in ("hold", "hold=", "1hold=800n", "=800n"):
            self.assert_fails(command("settle.spice", stand_in(), "--param", setting))

    def test_parameter_the_deck_lacks(self):
        self.assert_fails(command("settle.spice", stand_in(), "--param", "holding=800n"))

    def test_failing_post(self):
        self.assert_fails(command("supply.spice", stand_in(), "--post", "python3 -c 'import sys; sys.exit(3)'"))

    def test_figure_from_deck_and_post(self):
        self.assert_fails(command("supply.spice", stand_in(), "--post", "echo 'idd_ua = 1'"))


if __name__ == "__main__":
    unittest.main()
