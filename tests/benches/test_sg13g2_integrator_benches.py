import contextlib
import io
import os
import pathlib
import tempfile
import unittest

import cells
import booster_stress
import integrators
import plain_run
from integrators import bootstrapped

# Output centres just inside and just outside the 50 mV condition, in both directions
INSIDE_V = (0.049, -0.049)
OUTSIDE_V = (0.051, -0.051)

# Series resistors of S1 to S4, all unequal
SWITCH_OHM = (300, 500, 700, 1100)
SLOPE_OHM = 60

INTEGRATOR_DECKS = ("dr", "settle", "supply", "switch", "thd")


def figures(deck, cell_text, params=()):
    with tempfile.TemporaryDirectory() as folder:
        return integrators.run_sg13g2(deck, cell_text, folder, params=params)


class Supply(unittest.TestCase):
    def test_current(self):
        values, _ = figures("supply.spice", bootstrapped(idd_a=120e-6))
        expected = 1e6 * (120e-6 + integrators.BIAS_A)
        self.assertAlmostEqual(values["idd_ua"], expected, delta=0.01 * expected)

    # the loop multiplies the per-cycle error by 1/k, so 49 mV out needs 6.125 mV in
    def test_centre_just_inside(self):
        for centre in INSIDE_V:
            values, _ = figures("supply.spice", bootstrapped(offset_v=centre * integrators.LOOP_K))
            self.assertAlmostEqual(values["centre_mv"], 1000 * centre, delta=0.5)

    def test_centre_just_outside(self):
        for centre in OUTSIDE_V:
            values, log = figures("supply.spice", bootstrapped(offset_v=centre * integrators.LOOP_K))
            self.assertEqual(values, {})
            self.assertEqual(len(integrators.reasons(log)), 1)


class Switch(unittest.TestCase):
    # Five levels keep the ends of the range and vcm. The worst and least are the ends in
    # either order of slope, and delta is their difference.
    def test_delta_in_both_orders(self):
        r1, r2, r3, r4 = SWITCH_OHM
        for slope in (SLOPE_OHM, -SLOPE_OHM):
            cell = bootstrapped(switch_ohm=SWITCH_OHM, r1_slope_ohm=slope)
            values, log = figures("switch.spice", cell, ("levels=5",))
            expected = {"r1_worst_ohm": r1 + SLOPE_OHM, "r1_least_ohm": r1 - SLOPE_OHM,
                        "r1_delta_ohm": 2 * SLOPE_OHM, "r1_ohm": r1, "r3_ohm": r3, "r2_ohm": r2,
                        "r4_ohm": r4, "phase1_ohm": r1 + SLOPE_OHM + r3, "phase2_ohm": r2 + r4}
            for name, value in expected.items():
                self.assertAlmostEqual(values[name], value, delta=0.002 * value, msg=name)
            listed = [float(line.split()[-2]) for line in log.splitlines() if line.strip().startswith("vin - vcm")]
            self.assertEqual(len(listed), 5)
            self.assertEqual(listed, sorted(listed, reverse=slope < 0))

    # gate and top of the stand-in booster reach vin + vdd at the top of the range
    def test_stress_post_on_the_stand_in(self):
        cell = bootstrapped(switch_ohm=SWITCH_OHM)
        with tempfile.TemporaryDirectory() as folder:
            netlist = cells.write_cell(cell, folder)
            result = integrators.command_sg13g2("switch.spice", netlist, folder, "--param", "levels=3",
                                                "--post", "python3 benches/booster_stress.py")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = plain_run.figures(result.stdout)
        top = integrators.SG13G2_VCM + integrators.SG13G2_SWING + 1.2
        for name in ("stress_largest_v", "gate_to_bulk_v", "drain_to_bulk_v", "stress_other_v"):
            self.assertAlmostEqual(values[name], top, delta=1e-3, msg=name)


class Netlists(unittest.TestCase):
    def assert_fails(self, result):
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("plain_run:", result.stderr)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(integrators.command_sg13g2("supply.spice", pathlib.Path(folder, "none.spice"), folder))

    # a subckt without .ends, a netlist cut in half and a line that is no element
    def test_garbled_netlist(self):
        cell = bootstrapped()
        garbled = (cell.replace(".ends\n", "", 1), cell[:len(cell) // 2],
                   cell.replace("xs1 vdd", "this is not a netlist line\nxs1 vdd", 1))
        for text in garbled:
            with tempfile.TemporaryDirectory() as folder:
                netlist = cells.write_cell(text, folder)
                self.assert_fails(integrators.command_sg13g2("supply.spice", netlist, folder))


    # A stray parenthesis in the line of xs1 was meant as a garbled netlist, but ngspice reads
    # parentheses round a node list as legal syntax and runs the bench.
    @unittest.expectedFailure
    def test_stray_parenthesis(self):
        cell = bootstrapped().replace("xs1 vdd vss p1d", "xs1 vdd vss p1d (", 1)
        with tempfile.TemporaryDirectory() as folder:
            netlist = cells.write_cell(cell, folder)
            self.assert_fails(integrators.command_sg13g2("supply.spice", netlist, folder))


class Decks(unittest.TestCase):
    def test_every_deck_takes_vcm_from_its_parameter(self):
        for name in INTEGRATOR_DECKS + ("threshold",):
            text = (integrators.SG13G2_BENCHES / (name + ".spice")).read_text()
            self.assertRegex(text, r"(?m)^Vcm vcm 0 \{vcm\}$", name)
            self.assertRegex(text, r"(?m)^\.param vcm=0\.55\b", name)
            self.assertNotRegex(text, r"(?m)^[^*.\n].*\b0\.55\b", name)
            self.assertRegex(text, r"(?m)^\s*set num_threads=1$", name)

    def test_committed_decks_are_the_built_ones(self):
        for schematic in sorted(integrators.SG13G2_BENCHES.glob("*.sch")):
            self.assertTrue(schematic.with_suffix(".spice").is_file(), schematic.name)


# WRITTEN NETLISTS AND WAVEFORMS
# XM1 and XM9 carry the node gate as gate and as drain. top and drive sit on the
# capacitors only, so their peaks set XC1's and XC2's stress alone.
BENCH = "xdut vdd 0 ibias vcm vin vout p1 p1d p2 p2d kirnoise_integrator\n"
NETLIST = """.subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d
xs1 vdd vss p1d vin cs_bot kirnoise_bootstrap
XC1 cs_top cs_bot cap_cmim w=12.91u l=12.91u m=8
.ends
.subckt kirnoise_bootstrap vdd vss clk a b
XM1 a gate b vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1
XM9 gate vdd discharge vss sg13_lv_nmos w=2u
+ l=0.13u ng=1 m=1
XC1 top bottom cap_cmim w=25.8u l=25.8u m=1
XC2 drive bottom cap_cmim w=5u l=5u m=1
.ends
"""
PMOS = "XM4 top gate vdd top sg13_lv_pmos w=4u l=0.13u ng=1 m=1\n"
NODES = ("vdd", "vin", "p1d", "xdut.cs_bot", "xdut.xs1.gate", "xdut.xs1.top", "xdut.xs1.bottom",
         "xdut.xs1.drive", "xdut.xs1.discharge")


def columns(**peaks):
    """Three time points with every node at 0.5 V and vdd at 1.2 V but at the middle point,
    where each named node (dots written as underscores) takes its given value."""
    found = {"time": [0.0, 1e-9, 2e-9]}
    for node in NODES:
        rest = 1.2 if node == "vdd" else 0.5
        found["v(%s)" % node] = [rest, peaks.get(node.replace(".", "_"), rest), rest]
    return found


def run(low, high, netlist=NETLIST):
    lines = booster_stress.report(netlist, BENCH, [("low", low, "low"), ("high", high, "high")])
    values = plain_run.figures("\n".join(lines))
    largest = [line for line in lines if line.startswith("largest stress:")]
    return values, largest[0]


class Stress(unittest.TestCase):
    # XC1 at 1.5 V and XC2 at 1.6 V, one in each run, in both orders; the rest stays at
    # XM9's 1.2 V from vdd to bulk
    def test_largest_device_in_both_orders(self):
        for top, drive, device, end in ((2.0, 2.1, "XC2", "high"), (2.1, 2.0, "XC1", "low")):
            values, line = run(columns(xdut_xs1_top=top), columns(xdut_xs1_drive=drive))
            self.assertAlmostEqual(values["stress_largest_v"], 1.6)
            self.assertIn(device, line)
            self.assertIn("vin at the %s end" % end, line)

    # gate is XM1's gate and XM9's drain, both with bulk at vss
    def test_gate_to_bulk_in_both_orders(self):
        for low_gate, high_gate, end in ((1.9, 1.7, "low"), (1.7, 2.1, "high")):
            values, line = run(columns(xdut_xs1_gate=low_gate), columns(xdut_xs1_gate=high_gate))
            gate = max(low_gate, high_gate)
            self.assertAlmostEqual(values["gate_to_bulk_v"], gate)
            self.assertAlmostEqual(values["drain_to_bulk_v"], gate)
            self.assertAlmostEqual(values["stress_largest_v"], gate)
            self.assertIn("vin at the %s end" % end, line)

    # the gate's 2.0 V to bulk stays out of stress_other_v, whose largest is XM1's gate
    # to drain at the other end, 1.8 V less 0.2 V
    def test_other_pairs_leave_out_the_gate_to_bulk(self):
        values, _ = run(columns(xdut_xs1_gate=2.0), columns(xdut_xs1_gate=1.8, vin=0.2))
        self.assertAlmostEqual(values["gate_to_bulk_v"], 2.0)
        self.assertAlmostEqual(values["stress_other_v"], 1.6)

    # XM4's bulk is top, so 1.0 V on gate and -0.5 V on top give 1.5 V, above XM1's 1.0 V
    def test_pmos_bulk_from_the_netlist(self):
        netlist = NETLIST.replace("XC1 top", PMOS + "XC1 top")
        values, _ = run(columns(xdut_xs1_gate=1.0, xdut_xs1_top=-0.5), columns(), netlist)
        self.assertAlmostEqual(values["gate_to_bulk_v"], 1.5)

    def test_missing_node(self):
        low = columns()
        del low["v(xdut.xs1.drive)"]
        with self.assertRaisesRegex(booster_stress.StressError, "xdut.xs1.drive"):
            run(low, columns())

    def test_garbled_netlists(self):
        garbled = (NETLIST.replace(".ends\n", "", 1),
                   NETLIST.replace("xs1 vdd vss p1d vin cs_bot kirnoise_bootstrap\n", ""),
                   NETLIST.replace(".subckt kirnoise_bootstrap", ".subckt other_cell"),
                   NETLIST.replace("XM1 a gate b vss", "XM1 a gate b", 1),
                   NETLIST.replace("w=24u", "w=(24u", 1),
                   "+ l=1u\n" + NETLIST)
        for text in garbled:
            with self.assertRaises(booster_stress.StressError):
                run(columns(), columns(), text)

    def test_bench_without_the_instance(self):
        with self.assertRaises(booster_stress.StressError):
            booster_stress.report(NETLIST, BENCH.replace("xdut", "xother"), [("low", columns(), "low")])

    def test_garbled_waveforms(self):
        good = "time v(vdd)\n0 1.2\n1e-9 1.2\n"
        for text in (good.replace("1.2\n1e", "x\n1e"), good.replace("0 1.2", "0 nan"),
                     good.replace("0 1.2", "0"), "time v(vdd)\n0 1.2\n", good.replace("time", "t")):
            with self.assertRaises(booster_stress.StressError):
                booster_stress.waveforms(text, "stress_low.txt")


class StressScript(unittest.TestCase):
    def write(self, folder, netlist=NETLIST, waves=True):
        folder = pathlib.Path(folder)
        (folder / "run.sp").write_text("** bench\n" + BENCH + ".end\n")
        if netlist is not None:
            (folder / "cell.spice").write_text(netlist)
        if waves:
            for name in ("stress_low.txt", "stress_high.txt"):
                wave = columns()
                header = list(wave)
                rows = [" ".join("%g" % wave[key][index] for key in header) for index in range(3)]
                (folder / name).write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
        return folder

    def main(self, folder):
        saved = dict(os.environ)
        os.environ["SIGNOFF_NETLIST"] = str(pathlib.Path(folder) / "cell.spice")
        try:
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                return booster_stress.main([str(folder)])
        finally:
            os.environ.clear()
            os.environ.update(saved)

    def test_good_run(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.main(self.write(folder)), 0)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.main(self.write(folder, netlist=None)), 1)

    def test_garbled_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.main(self.write(folder, netlist="garbage ( here\n")), 1)

    def test_missing_waveforms(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.main(self.write(folder, waves=False)), 1)


class Threshold(unittest.TestCase):
    def test_sums_follow_the_listing(self):
        with tempfile.TemporaryDirectory() as folder:
            entry = plain_run.corner("tt", integrators.SG13G2_LIMITS)
            text = plain_run.compose((integrators.SG13G2_BENCHES / "threshold.spice").read_text(), entry)
            log = plain_run.run(text, pathlib.Path(folder) / "run", "ihp-sg13g2")
        listing = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 4 and words[0] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                listing[(words[0], float(words[1]))] = (float(words[2]), float(words[3]))
        values = plain_run.figures(log)
        self.assertEqual(len(listing), 10)
        nmos, pmos = listing[("sg13_lv_nmos", 0.13)], listing[("sg13_lv_pmos", 0.13)]
        self.assertAlmostEqual(values["regular_vth_sum_v"], nmos[0] + pmos[0], delta=1e-4)
        self.assertAlmostEqual(values["regular_conductance_us"], 10 * (nmos[1] + pmos[1]),
                               delta=1e-3 * values["regular_conductance_us"])
        nmos, pmos = listing[("sg13_lv_nmos", 1.5)], listing[("sg13_lv_pmos", 1.0)]
        self.assertAlmostEqual(values["switch_vth_sum_v"], nmos[0] + pmos[0], delta=1e-4)
        self.assertAlmostEqual(values["switch_conductance_us"], 10 * (nmos[1] + pmos[1]),
                               delta=1e-3 * values["switch_conductance_us"])


if __name__ == "__main__":
    unittest.main()
