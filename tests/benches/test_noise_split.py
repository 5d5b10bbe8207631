import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import cells
import capacitor_probe
import noise_split

SCRIPT = cells.SCRIPTS / "noise_split.py"
CASES = cells.ROOT / "tests/cases"
SCHEMATIC = CASES / "capacitor_schematic.spice"
EXTRACTED_RC = CASES / "capacitor_extracted_rc.spice"
MOS_SWITCH = "m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt"
MOS_PAIR = "m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8"
KIT_RESISTOR = "r.xdut.xota.xr1.x0.rbody"

# The two phases of tests/cases/sg13g2_noise.spice at tt, as ngspice printed them, and the
# netlist form of an SG13G2 integrator for the check of the nets across Cs
SG13G2_PHASES = [(CASES / ("sg13g2_noise_phase%d.txt" % phase)).read_text() for phase in (1, 2)]
SG13G2_SCHEMATIC = CASES / "capacitor_schematic_sg13g2.spice"
SG13G2_LIMITS = cells.ROOT / "signoff/integrator_sg13g2.limits.toml"

# uV of thermal, flicker and all in each phase, worked by hand from the phase files. The
# r3_cmc resistor's thermal noise is its body and its two ends, and the PSP transistor's
# all holds its gate parts too.
SG13G2_TABLE = {"xdut.xr1.nr1": [50.01, 0.15, 50.01, 50.35, 0.20, 50.35],
                "xdut.rload": [20.77, 0.00, 20.77, 20.04, 0.00, 20.04],
                "xdut.xm1": [7.65, 0.46, 7.67, 8.97, 0.75, 9.02],
                "xdut.xm3": [3.94, 1.41, 4.59, 5.33, 1.91, 6.20]}

# Device noise in uV, as (total, channel thermal, flicker, drain resistor) for a MOS and
# (total, thermal, flicker) for the kit resistor. Each total is the root sum of its parts.
PHASE1 = {MOS_SWITCH: (30, 28, 10, 4), KIT_RESISTOR: (20, 20, 0)}
PHASE2 = {MOS_PAIR: (40, 30, math.sqrt(700), 0), KIT_RESISTOR: (15, 15, 0)}

# Device power summed over both phases, in uV2, and its share of the 3125 uV2 in all
POWER = {"xdut.xota.xm1": 1600, "xdut.xs1.xm1": 900, "xdut.xota.xr1.x0.rbody": 625}


def lines(devices, total_scale=1.0):
    """A noise_phase file as ngspice prints it, its total scaled in power by total_scale."""
    text = []
    for name, parts in devices.items():
        if name.startswith("m."):
            prefix, suffixes = "onoise_total.", (".id", ".1overf", ".rd")
        else:
            prefix, suffixes = "onoise_total_", ("_thermal", "_1overf")
        text.append("%s%s = %.6e" % (prefix, name, 1e-6 * parts[0]))
        text += ["%s%s%s = %.6e" % (prefix, name, suffix, 1e-6 * part) for suffix, part in zip(suffixes, parts[1:])]
    total = sum(parts[0] ** 2 for parts in devices.values())
    head = ["inoise_total = 3.1e-04", "onoise_total = %.6e" % (1e-6 * math.sqrt(total * total_scale))]
    return "\n".join(head + text + ["variance = %.6e" % (1e-12 * total)]) + "\n"


def write(folder, phase1=None, phase2=None):
    folder = pathlib.Path(folder)
    (folder / "noise_phase1").write_text(lines(PHASE1) if phase1 is None else phase1)
    (folder / "noise_phase2").write_text(lines(PHASE2) if phase2 is None else phase2)


def run(folder=None, argument=None, netlist=SCHEMATIC):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_NETLIST", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    arguments = [sys.executable, str(SCRIPT)] + ([str(argument)] if argument else [])
    return subprocess.run(arguments, cwd=cells.ROOT, env=environment, capture_output=True, text=True)


def rows(output):
    return [line.split() for line in output.splitlines()[2:-1]]


class Table(unittest.TestCase):
    def table(self, phase1=None, phase2=None):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, phase1, phase2)
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout

    # NORMAL OPERATION
    # thermal and flicker add only their own parts, the drain resistor counts in all only
    def test_numbers(self):
        found = {row[0]: [float(cell) for cell in row[1:-1]] + [float(row[-1].rstrip("%"))]
                 for row in rows(self.table())}
        expected = {"xdut.xota.xm1": [0, 0, 0, 30, math.sqrt(700), 40],
                    "xdut.xs1.xm1": [28, 10, 30, 0, 0, 0],
                    "xdut.xota.xr1.x0.rbody": [20, 0, 20, 15, 0, 15]}
        self.assertEqual(sorted(found), sorted(expected))
        for name, cells_uv in expected.items():
            for value, reference in zip(found[name][:-1], cells_uv):
                self.assertAlmostEqual(value, reference, delta=0.01, msg=name)
            self.assertAlmostEqual(found[name][-1], 100 * POWER[name] / 3125, delta=0.05, msg=name)

    def test_totals_line(self):
        last = self.table().splitlines()[-1]
        self.assertIn("totals %.2f uV and %.2f uV" % (math.sqrt(1300), math.sqrt(1825)), last)

    def test_no_figure_printed(self):
        self.assertTrue(all("=" not in line for line in self.table().splitlines()))

    # ORDERING
    def test_largest_share_first(self):
        self.assertEqual([row[0] for row in rows(self.table())],
                         ["xdut.xota.xm1", "xdut.xs1.xm1", "xdut.xota.xr1.x0.rbody"])

    def test_unequal_pair_in_both_orders(self):
        big = {MOS_SWITCH: (30, 28, 10, 4)}
        small = {KIT_RESISTOR: (20, 20, 0)}
        for devices in ({**big, **small}, {**small, **big}):
            output = self.table(phase1=lines(devices), phase2=lines(devices))
            self.assertEqual([row[0] for row in rows(output)], ["xdut.xs1.xm1", "xdut.xota.xr1.x0.rbody"])

    # SUM AGAINST THE TOTAL
    def test_sum_just_inside(self):
        for scale in (1.009, 0.991):
            self.table(phase1=lines(PHASE1, total_scale=scale))


class Failures(unittest.TestCase):
    def assert_fails(self, result):
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("noise_split:", result.stderr)

    def assert_folder_fails(self, phase1=None, phase2=None):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, phase1, phase2)
            self.assert_fails(run(folder))

    # a device left out of the parsing shows as a sum short of the total
    def test_sum_off_by_more_than_one_percent(self):
        for scale in (1.011, 0.989):
            self.assert_folder_fails(phase2=lines(PHASE2, total_scale=scale))

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder)
            pathlib.Path(folder, "noise_phase2").unlink()
            self.assert_fails(run(folder))

    def test_garbled_line(self):
        self.assert_folder_fails(phase1=lines(PHASE1) + "onoise_total_r.xdut.r9 = 1.0e-06 V\n")

    def test_nan(self):
        self.assert_folder_fails(phase2=lines(PHASE2).replace("onoise_total_r.xdut.xota.xr1.x0.rbody = 1.500000e-05",
                                                              "onoise_total_r.xdut.xota.xr1.x0.rbody = nan"))

    def test_repeated_name(self):
        repeated = "onoise_total.%s = %.6e\n" % (MOS_SWITCH, 30e-6)
        self.assert_folder_fails(phase1=lines(PHASE1) + repeated)

    def test_no_total_line(self):
        text = "\n".join(line for line in lines(PHASE1).splitlines() if not line.startswith("onoise_total ="))
        self.assert_folder_fails(phase1=text + "\n")

    def test_no_folder(self):
        self.assert_fails(run())

    # PROBED NETS
    def assert_netlist_fails(self, netlist, reason):
        with tempfile.TemporaryDirectory() as folder:
            write(folder)
            result = run(folder, netlist=netlist)
        self.assert_fails(result)
        self.assertIn(reason, result.stderr)

    def test_no_netlist_variable(self):
        self.assert_netlist_fails(None, "SIGNOFF_NETLIST is not set")

    def test_missing_netlist(self):
        self.assert_netlist_fails(CASES / "capacitor_none.spice", "no netlist")

    def test_wire_resistance_in_front_of_cs(self):
        self.assert_netlist_fails(EXTRACTED_RC, "X2 cs_top__label8xt9 cs_bot__label4xt17")

    def test_probed_copy_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder)
            netlist = pathlib.Path(folder) / "cells.spice"
            netlist.write_text(capacitor_probe.rewrite(EXTRACTED_RC.read_text())[0])
            result = run(folder, netlist=netlist)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("xdut.xota.xm1", result.stdout)

    def test_folder_as_argument(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder)
            result = run(argument=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("xdut.xota.xm1", result.stdout)



# SG13G2
def table_of(output):
    return {row[0]: [float(cell) for cell in row[1:-1]] for row in rows(output)}


class Sg13g2Table(unittest.TestCase):
    def table(self, phase1=None, phase2=None):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, SG13G2_PHASES[0] if phase1 is None else phase1, SG13G2_PHASES[1] if phase2 is None else phase2)
            result = run(folder, netlist=SG13G2_SCHEMATIC)
        return result

    def assert_table(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        found = table_of(result.stdout)
        self.assertEqual(sorted(found), sorted(SG13G2_TABLE))
        for name, cells_uv in SG13G2_TABLE.items():
            for value, reference in zip(found[name], cells_uv):
                self.assertAlmostEqual(value, reference, delta=0.01, msg=name)

    def test_captured_phases(self):
        result = self.table()
        self.assert_table(result)
        self.assertEqual([row[0] for row in rows(result.stdout)], list(SG13G2_TABLE))
        self.assertIn("totals 54.89 uV and 55.28 uV", result.stdout)

    # ngspice's integrated total of an OSDI device is wrong and is not read.
    def test_own_line_of_an_osdi_device_ignored(self):
        line = "onoise_total_n.xdut.xm1.nsg13_lv_nmos = 3.3557277317e-04"
        self.assertIn(line, SG13G2_PHASES[0])
        self.assert_table(self.table(phase1=SG13G2_PHASES[0].replace(line, line.split("=")[0] + "= 1.0e-12")))

    def test_sum_just_inside_and_just_outside(self):
        line = "onoise_total = 5.4885256750e-05"
        self.assertIn(line, SG13G2_PHASES[0])
        for scale, passes in ((1.009, True), (0.991, True), (1.011, False), (0.989, False)):
            text = SG13G2_PHASES[0].replace(line, "onoise_total = %.10e" % (5.4885256750e-05 * math.sqrt(scale)))
            with self.subTest(scale=scale):
                result = self.table(phase1=text)
                self.assertEqual(result.returncode, 0 if passes else 1, result.stderr)

    def test_garbled_resistor_part_fails(self):
        line = "onoise_total_n.xdut.xr1.nr1_body thermal noise = 4.8371046812e-05"
        self.assertIn(line, SG13G2_PHASES[0])
        result = self.table(phase1=SG13G2_PHASES[0].replace(line, line + " V"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("garbled", result.stderr)

    def test_repeated_resistor_part_fails(self):
        line = "onoise_total_n.xdut.xr1.nr1_body thermal noise = 4.8371046812e-05\n"
        result = self.table(phase1=SG13G2_PHASES[0] + line)
        self.assertEqual(result.returncode, 1)
        self.assertIn("repeated", result.stderr)

    def test_repeated_transistor_line_fails(self):
        result = self.table(phase2=SG13G2_PHASES[1] + "onoise_total_n.xdut.xm1.nsg13_lv_nmos = 1.0e-06\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("repeated", result.stderr)

    def test_sky130_integrator_netlist_passes_too(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *SG13G2_PHASES)
            self.assertEqual(run(folder, netlist=SCHEMATIC).returncode, 0)

    # The kit on this machine must still print what the captured files hold.
    def test_kit_prints_the_captured_parts(self):
        import plain_run

        entry = plain_run.corner("tt", SG13G2_LIMITS)
        text = plain_run.compose((CASES / "sg13g2_noise.spice").read_text(), entry)
        with tempfile.TemporaryDirectory() as folder:
            plain_run.run(text, folder, "ihp-sg13g2")
            printed = [pathlib.Path(folder, "noise_phase%d" % phase).read_text() for phase in (1, 2)]
            lines = noise_split.report(folder)
        self.assertEqual([sorted(noise_split.values(phase, "run")) for phase in printed],
                         [sorted(noise_split.values(phase, "case")) for phase in SG13G2_PHASES])
        found = table_of("\n".join(lines) + "\n")
        for name, cells_uv in SG13G2_TABLE.items():
            for value, reference in zip(found[name], cells_uv):
                self.assertAlmostEqual(value, reference, delta=0.01, msg=name)


class Sg13g2Parts(unittest.TestCase):
    FLICKER = "onoise_total_n.xdut.xm1.nsg13_lv_nmos_flicker"

    def found(self, *flickers):
        lines = ["onoise_total = 1.0e-05"] + ["%s = %s" % (self.FLICKER, value) for value in flickers]
        return noise_split.values("\n".join(lines) + "\n", "case")

    # PSP 103 prints its flicker part twice, and the powers add whatever the order.
    def test_flicker_twice_in_both_orders(self):
        self.assertEqual(self.found("0.0e+00", "4.0e-06")[self.FLICKER], 4e-6)
        self.assertEqual(self.found("4.0e-06", "0.0e+00")[self.FLICKER], 4e-6)
        self.assertAlmostEqual(self.found("3.0e-06", "4.0e-06")[self.FLICKER], 5e-6, delta=1e-18)
        self.assertAlmostEqual(self.found("4.0e-06", "3.0e-06")[self.FLICKER], 5e-6, delta=1e-18)

    def test_kinds(self):
        for suffix, kind in (("idid", "thermal"), ("ididedge", "thermal"), ("flicker", "flicker"),
                             ("igig", "other"), ("rgate", "other"), ("body thermal noise", "thermal"),
                             ("end 2 resistance thermal noise", "thermal"), ("body 1/f noise", "flicker"),
                             ("end 1 parasitic shot noise", "other"), ("id", "thermal"), ("1overf", "flicker"),
                             ("thermal", "thermal"), ("rd", "other")):
            with self.subTest(suffix=suffix):
                self.assertEqual(noise_split.kind(suffix), kind)

    def test_labels(self):
        self.assertEqual(noise_split.label("onoise_total_n.xdut.xota.xm1.nsg13_lv_pmos"), "xdut.xota.xm1")
        self.assertEqual(noise_split.label("onoise_total_n.xdut.xota.xr1.nr1"), "xdut.xota.xr1.nr1")
        self.assertEqual(noise_split.label("onoise_total." + MOS_PAIR), "xdut.xota.xm1")


if __name__ == "__main__":
    unittest.main()
