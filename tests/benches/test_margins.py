import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import cells
import margins

SCRIPT = cells.SCRIPTS / "margins.py"
CASES = cells.ROOT / "tests/cases"
SG13G2_LIMITS = cells.ROOT / "signoff/integrator_sg13g2.limits.toml"

# The operating point table of tests/cases/sg13g2_show.spice at tt, as ngspice printed it:
# a PSP table of three transistors, XM8 off, and an r3_cmc table of ?????????.
SG13G2_SHOW = (CASES / "sg13g2_show.txt").read_text()
SG13G2_DEVICES = {"n.xdut.xm8.nsg13_lv_n": (1.86214e-10, 0.030673, 0.108322),
                  "n.xdut.xm3.nsg13_lv_p": (2.69136e-05, 1.16933, 0.231166),
                  "n.xdut.xm1.nsg13_lv_n": (2.69134e-05, 0.0306734, 0.24174)}
PSP_TITLE = " PSP103VA: A simulator independent device loaded with OSDI"


def block(devices):
    """A `show m : id gm gds vds vdsat` block as ngspice prints it, for (name, id, vds, vdsat)."""
    lines = [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
             "     device " + " ".join("%21s" % name for name, *_ in devices),
             "      model " + " ".join("%21s" % "xdut:nshort_model" for _ in devices)]
    rows = {"id": [device[1] for device in devices], "gm": [20 * device[1] for device in devices],
            "gds": [0.1 * device[1] for device in devices], "vds": [device[2] for device in devices],
            "vdsat": [device[3] for device in devices]}
    for parameter in margins.PARAMETERS:
        lines.append("%11s " % parameter + " ".join("%21.6g" % value for value in rows[parameter]))
    return "\n".join(lines) + "\n\n"


def log(*blocks):
    return ("operating point of every MOS device\n" + "".join(blocks)
            + "gain_db = 80.8\n")


def least_line(lines):
    return [line for line in lines if line.startswith("least_margin_mv = ")]


class Table(unittest.TestCase):
    # NORMAL OPERATION
    def test_every_device_listed(self):
        text = log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1), ("m.xdut.x2.msky130_fd", 4e-5, 0.5, 0.1)]),
                   block([("m.xdut.x3.msky130_fd", 1e-5, 0.3, 0.1)]))
        lines = margins.report(text)
        for name in ("x1", "x2", "x3"):
            self.assertEqual(len([line for line in lines if ".%s." % name in line and not line.startswith("least")]), 1)
        self.assertEqual(least_line(lines), ["least_margin_mv = 200"])
        self.assertTrue(all("=" not in line for line in lines[:-1]))

    # LEAST MARGIN
    def test_least_in_both_orders(self):
        first = ("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)
        second = ("m.xdut.x2.msky130_fd", 4e-5, 0.25, 0.1)
        for devices in ((first, second), (second, first)):
            lines = margins.report(log(block(list(devices))))
            self.assertEqual(least_line(lines), ["least_margin_mv = 150"])
            self.assertIn("least margin at m.xdut.x2.msky130_fd", lines)

    def test_least_in_both_orders_across_blocks(self):
        first = ("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)
        second = ("m.xdut.x2.msky130_fd", 4e-5, 0.25, 0.1)
        for blocks in ((first, second), (second, first)):
            lines = margins.report(log(*(block([device]) for device in blocks)))
            self.assertEqual(least_line(lines), ["least_margin_mv = 150"])

    def test_triode_margin_is_negative(self):
        lines = margins.report(log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1),
                                          ("m.xdut.x5.msky130_fd", 8e-5, 0.05, 0.09)])))
        self.assertEqual(least_line(lines), ["least_margin_mv = -40"])

    def test_swapped_finger_reads_its_magnitude(self):
        forward = ("m.xdut.x1.msky130_fd", 4e-5, 0.3, 0.1)
        swapped = ("m.xdut.x2.msky130_fd", 4e-5, -0.3, 0.1)
        for devices in ((forward, swapped), (swapped, forward)):
            lines = margins.report(log(block(list(devices))))
            self.assertEqual(least_line(lines), ["least_margin_mv = 200"])

    # OFF DEVICES
    def test_off_dummy_listed_not_counted(self):
        lines = margins.report(log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1),
                                          ("m.xdut.x9.msky130_fd", 2e-9, 0.0, 0.05)])))
        self.assertEqual(least_line(lines), ["least_margin_mv = 300"])
        self.assertTrue([line for line in lines if ".x9." in line and "off, not counted" in line])

    def test_conducting_limit(self):
        for current, counted in ((1.01e-6, True), (0.99e-6, False)):
            lines = margins.report(log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1),
                                              ("m.xdut.x9.msky130_fd", current, 0.15, 0.05)])))
            self.assertEqual(least_line(lines), ["least_margin_mv = %s" % ("100" if counted else "300")])

    def test_only_off_devices_fail(self):
        with self.assertRaises(margins.TableError):
            margins.report(log(block([("m.xdut.x9.msky130_fd", 2e-9, 0.0, 0.05)])))

    # BROKEN INPUT
    def test_no_device_fails(self):
        with self.assertRaises(margins.TableError):
            margins.report(log())

    def test_garbled_number_fails(self):
        text = log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)])).replace("0.4\n", "0,4\n")
        with self.assertRaises(margins.TableError):
            margins.report(text)

    def test_nan_fails(self):
        text = log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)])).replace("0.4\n", "nan\n")
        with self.assertRaises(margins.TableError):
            margins.report(text)

    def test_value_missing_fails(self):
        text = log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1), ("m.xdut.x2.msky130_fd", 4e-5, 0.5, 0.1)]))
        lines = text.splitlines()
        lines = [line.rsplit(None, 1)[0] if line.strip().startswith("vdsat") else line for line in lines]
        with self.assertRaises(margins.TableError):
            margins.report("\n".join(lines))

    def test_row_missing_fails(self):
        text = log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)]))
        text = "\n".join(line for line in text.splitlines() if not line.strip().startswith("vdsat"))
        with self.assertRaises(margins.TableError):
            margins.report(text)

    def test_bench_without_figures_fails(self):
        text = log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)])) + "no figures: out is 60 mV from vcm\n"
        with self.assertRaises(margins.TableError):
            margins.report(text)


class Script(unittest.TestCase):
    def run_script(self, folder, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                              capture_output=True, text=True)

    def test_reads_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "run.log").write_text(log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)])))
            result = self.run_script(folder)
        self.assertEqual(result.returncode, 0)
        self.assertIn("least_margin_mv = 300", result.stdout)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("least_margin_mv", result.stdout)

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)])).replace("0.4\n", "0.4?\n")
            (pathlib.Path(folder) / "run.log").write_text(text)
            result = self.run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_no_signoff_dir_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class OtaAcLog(unittest.TestCase):
    def test_triode_device_in_a_real_run(self):
        for device in ("xm5", "xm6"):
            with tempfile.TemporaryDirectory() as folder:
                values = cells.run_bench("ota_ac.spice", cells.with_devices(triode_device=device, pfet_gate_v=1.2), folder)
                lines = margins.report((pathlib.Path(folder) / "run/run.log").read_text())
            self.assertIn("pm_deg", values)
            # Nine devices, a header and two lines of the least. XM9, Rz's series device,
            # carries no DC current and is the one device left out.
            self.assertEqual(len(lines), 12)
            off = [line for line in lines if "off, not counted" in line]
            self.assertEqual(len(off), 1)
            self.assertIn("xm9", off[0])
            self.assertTrue(float(least_line(lines)[0].split("=")[1]) < 0)
            self.assertIn("least margin at m.xdut.%s.msky130_fd" % device, lines)



# SG13G2
def psp_block(devices, rows=margins.PSP_PARAMETERS, title=PSP_TITLE):
    """A `show n : ids gm gds vds vdss` table of PSP transistors, for (name, ids, vds, vdss)."""
    lines = [title,
             "     device " + " ".join("%21s" % name for name, *_ in devices),
             "      model " + " ".join("%21s" % "xdut.xm1:sg13g2_lv_nm" for _ in devices)]
    values = {"ids": [device[1] for device in devices], "gm": [20 * device[1] for device in devices],
              "gds": [0.1 * device[1] for device in devices], "vds": [device[2] for device in devices],
              "vdss": [device[3] for device in devices]}
    for row, parameter in zip(rows, margins.PSP_PARAMETERS):
        lines.append("%11s " % row + " ".join("%21.6g" % value for value in values[parameter]))
    return "\n".join(lines) + "\n\n"


RESISTOR_TABLE = (" r3_cmc: A simulator independent device loaded with OSDI\n"
                  "     device        n.xdut.xr1.nr1\n      model     xdut.xr1:res_rppd\n"
                  + "".join("%11s             ?????????\n" % row for row in margins.PSP_PARAMETERS) + "\n")


class Sg13g2Table(unittest.TestCase):
    def test_captured_table(self):
        found = {device["name"]: device for device in margins.devices(SG13G2_SHOW)}
        self.assertEqual(sorted(found), sorted(SG13G2_DEVICES))
        for name, (current, vds, vdss) in SG13G2_DEVICES.items():
            self.assertEqual((found[name]["id"], found[name]["vds"], found[name]["vdsat"]), (current, vds, vdss))
        lines = margins.report(SG13G2_SHOW)
        self.assertEqual(least_line(lines), ["least_margin_mv = -211.067"])
        self.assertIn("least margin at n.xdut.xm1.nsg13_lv_n", lines)
        self.assertTrue([line for line in lines if ".xm8." in line and "off, not counted" in line])

    def test_least_in_both_orders(self):
        first = ("n.xdut.xm1.nsg13_lv_n", 4e-5, 0.4, 0.1)
        second = ("n.xdut.xm6.nsg13_lv_p", 4e-5, 0.25, 0.1)
        for devices in ((first, second), (second, first)):
            lines = margins.report(log(psp_block(list(devices))))
            self.assertEqual(least_line(lines), ["least_margin_mv = 150"])
            self.assertIn("least margin at n.xdut.xm6.nsg13_lv_p", lines)

    def test_conducting_limit(self):
        for current, counted in ((1.01e-6, True), (0.99e-6, False)):
            lines = margins.report(log(psp_block([("n.xdut.xm1.nsg13_lv_n", 4e-5, 0.4, 0.1),
                                                  ("n.xdut.xm9.nsg13_lv_n", current, 0.15, 0.05)])))
            self.assertEqual(least_line(lines), ["least_margin_mv = %s" % ("100" if counted else "300")])

    def test_resistor_table_left_out(self):
        text = log(RESISTOR_TABLE + psp_block([("n.xdut.xm1.nsg13_lv_n", 4e-5, 0.4, 0.1)]) + RESISTOR_TABLE)
        self.assertEqual([device["name"] for device in margins.devices(text)], ["n.xdut.xm1.nsg13_lv_n"])
        with self.assertRaises(margins.TableError):
            margins.report(log(RESISTOR_TABLE))

    def test_both_kits_in_one_log(self):
        text = log(block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)]),
                   psp_block([("n.xdut.xm1.nsg13_lv_n", 4e-5, 0.3, 0.1)]))
        self.assertEqual(least_line(margins.report(text)), ["least_margin_mv = 200"])

    # A PSP table read with SKY130's rows, or the reverse, lacks its own rows.
    def test_rows_of_the_other_model_fail(self):
        with self.assertRaises(margins.TableError) as raised:
            margins.report(log(psp_block([("n.xdut.xm1.nsg13_lv_n", 4e-5, 0.4, 0.1)], rows=margins.PARAMETERS)))
        self.assertIn("ids, vdss", str(raised.exception))
        with self.assertRaises(margins.TableError):
            margins.report(log(psp_block([("m.xdut.x1.msky130_fd", 4e-5, 0.4, 0.1)],
                                         title=" BSIM4v5: Berkeley Short Channel IGFET Model-4")))

    def test_row_missing_fails(self):
        text = log(psp_block([("n.xdut.xm1.nsg13_lv_n", 4e-5, 0.4, 0.1)]))
        text = "\n".join(line for line in text.splitlines() if not line.strip().startswith("vdss"))
        with self.assertRaises(margins.TableError):
            margins.report(text)

    def test_unknown_value_in_a_transistor_table_fails(self):
        text = SG13G2_SHOW.replace("0.24174\n", "?????????\n")
        self.assertNotEqual(text, SG13G2_SHOW)
        with self.assertRaises(margins.TableError):
            margins.report(text)

    def test_script_reads_the_captured_log(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "run.log").write_text(SG13G2_SHOW)
            result = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=folder),
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("least_margin_mv = -211.067", result.stdout)

    # The kit on this machine must still print the table that the captured log holds.
    def test_kit_prints_the_captured_table(self):
        import plain_run

        entry = plain_run.corner("tt", SG13G2_LIMITS)
        text = plain_run.compose((CASES / "sg13g2_show.spice").read_text(), entry)
        with tempfile.TemporaryDirectory() as folder:
            log_text = plain_run.run(text, folder, "ihp-sg13g2")
        found = {device["name"]: device for device in margins.devices(log_text)}
        self.assertEqual(sorted(found), sorted(SG13G2_DEVICES))
        for name, (current, vds, vdss) in SG13G2_DEVICES.items():
            self.assertAlmostEqual(found[name]["vds"], vds, delta=1e-6)
            self.assertAlmostEqual(found[name]["vdsat"], vdss, delta=1e-6)
            self.assertAlmostEqual(found[name]["id"] / current, 1, delta=1e-4)


if __name__ == "__main__":
    unittest.main()
