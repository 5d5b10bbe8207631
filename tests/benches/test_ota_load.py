import cmath
import contextlib
import io
import math
import os
import pathlib
import tempfile
import unittest

import cells
import plain_run

DECK = "ota_load.spice"

# Bench elements as ota_load.sch sets them
FEEDBACK_F = 2e-12
SAMPLING_F = 2e-12
SWITCH_OHM = 1000
# SG13G2's ota_load.sch: S4 and S2 at tt, 660 and 260 ohm
SG13G2_SWITCH_OHM = 920
NEXT_STAGE_F = 0.2e-12
DC_PATH_H = 1e15
FOLLOWER_F = 2.5e-12
STEP_LOAD_F = 1e-12
WINDOW_S = 300e-9

# Tolerances against the hand values
PM_DEG = 0.1
GM_DB = 0.05
OVERSHOOT_PCT = 0.2
SETTLE_FRACTION = 0.01


def stand_in(gain=1e4, poles_hz=(1e3, 50e6), input_f=0.0, output_ohm=0.0, offset_v=0.0, step_gains=(1.0, 1.0),
             vcm=0.9, leak_s=0.0):
    """cells.behavioural with a capacitance from inn to vss and a resistance in series with out.

    While inp lies more than 5 mV above vcm the first stage's gain is multiplied by step_gains[0],
    and while it lies more than 5 mV below by step_gains[1], so that each step of the bench sees
    its own linear amplifier. leak_s puts a conductance from inn to vss, as the gate current of
    SG13G2's input pair does.
    """
    lines = cells.behavioural(gain=gain, poles_hz=poles_hz, offset_v=offset_v).splitlines()[:-2]
    if tuple(step_gains) != (1.0, 1.0):
        stage = next(number for number, line in enumerate(lines) if line.startswith("g0 "))
        lines[stage] = ("b0 vss n0 i = %.9g*(v(inp) > %.9g ? %.9g : (v(inp) < %.9g ? %.9g : 1))*v(sense, inn)"
                        % (gain * 1e-6, vcm + 0.005, step_gains[0], vcm - 0.005, step_gains[1]))
    if leak_s:
        lines.append("rleak inn vss %.9g" % (1 / leak_s))
    last = "n%d" % len(poles_hz)
    if output_ohm:
        lines += ["eout core vss %s vss 1" % last, "rout core out %.9g" % output_ohm]
    else:
        lines.append("eout out vss %s vss 1" % last)
    if input_f:
        lines.append("cin inn vss %.9g" % input_f)
    return "\n".join(lines + [".ends"]) + "\n"


# HAND LOOP GAINS
# Each loop gain is A(f) times v(inn) over the stand-in's output source, with the
# network and the input capacitance in place. That source is the only controlled
# source in the loop, so this is the loop gain that Tian's method finds at inn.
def amplifier(gain, poles_hz, frequency):
    value = complex(gain)
    for pole in poles_hz:
        value /= 1 + 1j * frequency / pole
    return value


def load_network(frequency, input_f, output_ohm, switch_ohm=SWITCH_OHM, leak_s=0.0):
    s = 2j * math.pi * frequency
    feedback = s * FEEDBACK_F + 1 / (s * DC_PATH_H)
    to_ground = 1 / (switch_ohm + 1 / (s * SAMPLING_F)) + s * input_f + leak_s
    divider = feedback / (feedback + to_ground)
    if not output_ohm:
        return divider
    out = 1 / (1 + output_ohm * (s * NEXT_STAGE_F + feedback * (1 - divider)))
    return out * divider


def follower_network(frequency, input_f, output_ohm):
    return 1 / (1 + 2j * math.pi * frequency * output_ohm * (FOLLOWER_F + input_f))


def lag_and_gain(gain, poles_hz, network, frequency, from_1hz=True):
    """Lag in degrees and |T| of the loop gain at frequency.

    The SKY130 deck takes the lag from the phase at 1 Hz, the SG13G2 deck from 0 deg.
    """
    def phase(at):
        return (math.degrees(cmath.phase(network(at)))
                - sum(math.degrees(math.atan(at / pole)) for pole in poles_hz))
    loop = amplifier(gain, poles_hz, frequency) * network(frequency)
    return (phase(1.0) if from_1hz else 0.0) - phase(frequency), abs(loop)


def first(condition, gain, poles_hz, network, from_1hz=True):
    """The lowest frequency in 1 Hz to 10 GHz where condition(lag, |T|) turns true, or None."""
    points = [10 ** (index / 400) for index in range(0, 4001)]
    for low, high in zip(points, points[1:]):
        if condition(*lag_and_gain(gain, poles_hz, network, high, from_1hz)):
            for _ in range(60):
                middle = math.sqrt(low * high)
                if condition(*lag_and_gain(gain, poles_hz, network, middle, from_1hz)):
                    high = middle
                else:
                    low = middle
            return math.sqrt(low * high)
    return None


def margins(gain, poles_hz, network, from_1hz=True):
    """PM in degrees and GM in dB as the bench defines them, GM None when the lag stays below 180 deg."""
    crossing = first(lambda lag, size: size < 1, gain, poles_hz, network, from_1hz)
    pm = 180 - lag_and_gain(gain, poles_hz, network, crossing, from_1hz)[0]
    turn = first(lambda lag, size: lag >= 180, gain, poles_hz, network, from_1hz)
    if turn is None:
        return pm, None
    return pm, -20 * math.log10(lag_and_gain(gain, poles_hz, network, turn, from_1hz)[1])


# HAND STEP
# One pole at p1 and the load pole p2 = 1/(2 pi R C) give the follower
# A p1 p2/(s^2 + (p1 + p2) s + (1 + A) p1 p2).
def second_order(gain, pole_hz, output_ohm, load_f):
    first_pole = 2 * math.pi * pole_hz
    load_pole = 1 / (output_ohm * load_f)
    natural = math.sqrt((1 + gain) * first_pole * load_pole)
    return (first_pole + load_pole) / (2 * natural), natural


def overshoot_pct(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def settle_ns(damping, natural, band=0.01):
    ringing = natural * math.sqrt(1 - damping ** 2)

    def error(time):
        decay = math.exp(-damping * natural * time)
        return abs(decay * (math.cos(ringing * time) + damping / math.sqrt(1 - damping ** 2) * math.sin(ringing * time)))

    step = 1e-11
    index = int(WINDOW_S / step)
    while error(index * step) < band:
        index -= 1
    low, high = index * step, (index + 1) * step
    for _ in range(50):
        middle = (low + high) / 2
        if error(middle) >= band:
            low = middle
        else:
            high = middle
    return 1e9 * low


class OtaLoadBench(unittest.TestCase):
    KIT = "sky130"
    SWITCH_OHM = SWITCH_OHM
    FROM_1HZ = True

    def stand_in(self, *args, **kwargs):
        return stand_in(*args, vcm=cells.KITS[self.KIT]["vcm"], **kwargs)

    def load_margins(self, gain, poles_hz, input_f=0.0, output_ohm=0.0, leak_s=0.0):
        return margins(gain, poles_hz, lambda at: load_network(at, input_f, output_ohm, self.SWITCH_OHM, leak_s),
                       self.FROM_1HZ)

    def follower_margins(self, gain, poles_hz, input_f=0.0, output_ohm=0.0):
        return margins(gain, poles_hz, lambda at: follower_network(at, input_f, output_ohm), self.FROM_1HZ)

    def run_load(self, cell_text):
        with tempfile.TemporaryDirectory() as folder:
            values = cells.run_bench(DECK, cell_text, folder, kit=self.KIT)
            log = (pathlib.Path(folder) / "run/run.log").read_text()
        return values, log

    def assert_margins(self, values, gain, poles_hz, input_f=0.0, output_ohm=0.0, leak_s=0.0):
        load_pm, load_gm = self.load_margins(gain, poles_hz, input_f, output_ohm, leak_s)
        follower_pm, follower_gm = self.follower_margins(gain, poles_hz, input_f, output_ohm)
        self.assertAlmostEqual(values["load_pm_deg"], load_pm, delta=PM_DEG)
        self.assertAlmostEqual(values["pm25_deg"], follower_pm, delta=PM_DEG)
        if load_gm is None:
            self.assertNotIn("load_gm_db", values)
        else:
            self.assertAlmostEqual(values["load_gm_db"], load_gm, delta=GM_DB)
        if follower_gm is None:
            self.assertNotIn("gm25_db", values)
        else:
            self.assertAlmostEqual(values["gm25_db"], follower_gm, delta=GM_DB)
        return load_pm, follower_pm

    # MARGINS
    # Two poles never lag 180 deg, and the network's zero from the switch
    # resistance only leads, so neither loop has a gain margin.
    def test_two_poles_no_gain_margin(self):
        values, log = self.run_load(self.stand_in(1e4, (1e3, 50e6)))
        self.assert_margins(values, 1e4, (1e3, 50e6))
        self.assertIn("no load_gm_db: the lag stays below 180 deg up to 10 GHz", log)
        self.assertIn("no gm25_db: the lag stays below 180 deg up to 10 GHz", log)

    def test_input_capacitance_and_output_resistance(self):
        poles = (1e3, 15e6, 100e6)
        values, _ = self.run_load(self.stand_in(1e4, poles, input_f=2e-12, output_ohm=5e3))
        load_pm, follower_pm = self.assert_margins(values, 1e4, poles, input_f=2e-12, output_ohm=5e3)
        self.assertIn("load_gm_db", values)
        self.assertIn("gm25_db", values)

        # The bench must see the input capacitance, which moves both margins far past the tolerance.
        unloaded_pm = self.load_margins(1e4, poles, 0.0, 5e3)[0]
        unloaded_follower_pm = self.follower_margins(1e4, poles, 0.0, 5e3)[0]
        self.assertGreater(abs(load_pm - unloaded_pm), 10 * PM_DEG)
        self.assertGreater(abs(follower_pm - unloaded_follower_pm), 10 * PM_DEG)

    # With p1 far below the pair at p2, the follower lags 180 deg at p2, where
    # |T| = GBW/(2 p2), so GM = 20 log10(2 p2/GBW) = 20 dB for GBW = 10 MHz.
    def test_gain_margin_of_three_poles(self):
        values, _ = self.run_load(self.stand_in(1e4, (1e3, 50e6, 50e6)))
        self.assertAlmostEqual(values["gm25_db"], 20 * math.log10(2 * 50e6 / 10e6), delta=GM_DB)
        self.assert_margins(values, 1e4, (1e3, 50e6, 50e6))

    # FOLLOWER STEP
    # R = 15.9 kohm into 1 pF puts the load pole at 10 MHz, equal to the
    # GBW, which gives a damping of 0.5 and 16.3% overshoot.
    def step_case(self, step_gains):
        output_ohm = 1 / (2 * math.pi * 10e6 * STEP_LOAD_F)
        values, log = self.run_load(self.stand_in(1e4, (1e3,), output_ohm=output_ohm, step_gains=step_gains))
        overshoots, settles = [], []
        for factor in step_gains:
            damping, natural = second_order(1e4 * factor, 1e3, output_ohm, STEP_LOAD_F)
            overshoots.append(overshoot_pct(damping))
            settles.append(settle_ns(damping, natural))
        return values, log, overshoots, settles

    def test_second_order_step(self):
        values, _, overshoots, settles = self.step_case((1.0, 1.0))
        self.assertAlmostEqual(overshoots[0], 16.3, delta=0.05)
        self.assertAlmostEqual(values["step_overshoot_pct"], overshoots[0], delta=OVERSHOOT_PCT)
        self.assertAlmostEqual(values["step_settle_ns"], settles[0], delta=SETTLE_FRACTION * settles[0])

    # Twice the gain gives a damping of 0.354 and 30.5% overshoot, but its
    # ringing leaves the 1% band 10 ns sooner, so each figure takes its own worse direction.
    def test_worse_direction_in_both_orders(self):
        for step_gains in ((1.0, 2.0), (2.0, 1.0)):
            values, _, overshoots, settles = self.step_case(step_gains)
            faster = step_gains.index(2.0)
            self.assertGreater(overshoots[faster], overshoots[1 - faster] + 10)
            self.assertLess(settles[faster], settles[1 - faster] - 5 * SETTLE_FRACTION * settles[1 - faster])
            self.assertAlmostEqual(values["step_overshoot_pct"], overshoots[faster], delta=OVERSHOOT_PCT)
            self.assertAlmostEqual(values["step_settle_ns"], settles[1 - faster],
                                   delta=SETTLE_FRACTION * settles[1 - faster])

    # SANITY CONDITIONS
    def test_dc_point_100mv_off(self):
        for offset in (0.1, -0.1):
            values, log = self.run_load(self.stand_in(offset_v=offset))
            self.assertEqual(values, {})
            self.assertIn("no figures: out sits", log)

    # plain_run reads the corners from a path under the repository root, so the
    # command runs there.
    def test_garbled_netlist_fails(self):
        for cell_text in (".subckt other_cell vdd vss ibias inp inn out\nrload vdd vss 10k\n.ends\n",
                          self.stand_in().replace(".ends\n", "")):
            with tempfile.TemporaryDirectory() as folder:
                cell = cells.write_cell(cell_text, folder)
                arguments = [str(cells.KITS[self.KIT]["benches"] / DECK), "--corner", "tt", "--netlist", str(cell),
                             "--out", str(pathlib.Path(folder) / "run"), "--limits", str(cells.KITS[self.KIT]["limits"])]
                message = io.StringIO()
                start = os.getcwd()
                os.chdir(cells.ROOT)
                try:
                    with contextlib.redirect_stderr(message), contextlib.redirect_stdout(io.StringIO()):
                        code = plain_run.main(arguments)
                finally:
                    os.chdir(start)
                self.assertEqual(code, 1)
                self.assertIn("plain_run: ngspice", message.getvalue())



# SG13G2
# The SG13G2 deck takes the lag from 0 deg and judges each loop's sign where |T| peaks, since
# the gate current of its input pair leads the phase-2 loop by up to 90 deg at 1 Hz.
# 2e-10 S leads the stand-in's phase-2 loop by about 80 deg at 1 Hz, as the OTA's gate current
# leads it at tt.
GATE_LEAK_S = 2e-10


class Sg13g2OtaLoadBench(OtaLoadBench):
    KIT = cells.SG13G2
    SWITCH_OHM = SG13G2_SWITCH_OHM
    FROM_1HZ = False

    def test_gate_leakage(self):
        poles = (1e3, 15e6, 100e6)
        values, log = self.run_load(self.stand_in(1e4, poles, leak_s=GATE_LEAK_S))
        load_pm, _ = self.assert_margins(values, 1e4, poles, leak_s=GATE_LEAK_S)
        # The 1 Hz phase of the phase-2 loop is far past 45 deg, and a lag taken from it
        # would read the PM that far too low.
        low = float(log.split("load loop at 1 Hz: ")[1].split(" dB, ")[1].split(" deg")[0])
        self.assertGreater(low, 60)
        from_1hz = margins(1e4, poles, lambda at: load_network(at, 0.0, 0.0, self.SWITCH_OHM, GATE_LEAK_S))[0]
        self.assertGreater(abs(load_pm - from_1hz), 10 * PM_DEG)

    # Without leakage |T| peaks at 1 Hz, so the sign is judged there. One pole placed for a
    # 1 Hz lag of 44 deg passes and one for 46 deg leaves both loops without margins.
    def test_phase_at_the_peak_just_inside(self):
        pole = 1 / math.tan(math.radians(44))
        values, log = self.run_load(self.stand_in(1e4, (pole, 50e6)))
        self.assertIn("load_pm_deg", values)
        self.assertIn("pm25_deg", values)

    def test_phase_at_the_peak_just_outside(self):
        pole = 1 / math.tan(math.radians(46))
        values, log = self.run_load(self.stand_in(1e4, (pole, 50e6)))
        for name in ("load_pm_deg", "load_gm_db", "pm25_deg", "gm25_db"):
            self.assertNotIn(name, values)
        self.assertIn("no load_pm_deg and no load_gm_db: the phase where the loop gain peaks", log)
        self.assertIn("no pm25_deg and no gm25_db: the phase where the loop gain peaks", log)


if __name__ == "__main__":
    unittest.main()
