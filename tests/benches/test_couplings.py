import pathlib
import subprocess
import sys
import tempfile
import unittest

import cells

SCRIPT = cells.SCRIPTS / "couplings.py"

# vg in two pieces, as Magic names them with wire resistance. Its hand sum is
# 100 + 8 + 10 + 1.5 + 2 + 0.75 = 122.25 fF, of which 11.5 fF to vss and 2 fF
# to vdd. The capacitor between its own pieces counts for nothing, and vgx is
# another net.
FLAT = """* kirnoise_integrator, extracted by Magic
.subckt kirnoise_integrator vdd vss vout
X0 vg__label3xt1 p2 cs_top vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X1 vg vout sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 vg vout 1.0e-13
Cw1 cs_top vg 8f
Cw2 vg vss 0.01p
Cw3 vss vg__label3xt1 1.5e-15
Cw4 vg__label3xt1 vdd__label6xn13 2e-15
Cw5 vg vg__label3xt1 7e-15
Cw6 vgx vss 40e-15
Cw7 cs_top vss 3e-15 **FLOATING
Cw8 vg xota_tail__a_10752_2265t29 0.5f
Cw9 xota_tail__a_10464_1677n151 vg__label3xt1 0.25f
.ends kirnoise_integrator
"""


def run(text=None, arguments=("vg",), path=None):
    with tempfile.TemporaryDirectory() as folder:
        netlist = pathlib.Path(folder) / "extracted.spice"
        if text is not None:
            netlist.write_text(text)
        return subprocess.run([sys.executable, str(SCRIPT), str(path or netlist)] + list(arguments),
                              capture_output=True, text=True)


def rows(output):
    """The table's rows by net as (total, to vss, to vdd, [(net, fF), ...])."""
    found = {}
    for line in output.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        couplings = [] if cells[4] == "none" else [
            (part.rsplit(" ", 1)[0], float(part.rsplit(" ", 1)[1])) for part in cells[4].split(", ")]
        found[cells[0]] = (float(cells[1]), float(cells[2]), float(cells[3]), couplings)
    return found


def pair(first, second):
    """vg with couplings of 3 fF to first and 5 fF to second, each written in another order."""
    return (".subckt top vss\nC1 vg %s 3f\nC2 %s vg 5f\nC3 vg vss 1f\n.ends\n" % (first, second))


class Table(unittest.TestCase):
    def table(self, text, arguments=("vg",)):
        result = run(text, arguments)
        self.assertEqual(result.returncode, 0, result.stderr)
        return rows(result.stdout)

    # NORMAL OPERATION
    def test_hand_sum(self):
        total, vss, vdd, couplings = self.table(FLAT)["vg"]
        self.assertAlmostEqual(total, 122.25, places=2)
        self.assertAlmostEqual(vss, 11.5, places=2)
        self.assertAlmostEqual(vdd, 2.0, places=2)
        self.assertEqual(couplings, [("vout", 100.0), ("cs_top", 8.0), ("xota_tail", 0.75)])

    def test_several_nets(self):
        table = self.table(FLAT, ("vg", "cs_top"))
        self.assertEqual(list(table), ["vg", "cs_top"])
        self.assertAlmostEqual(table["cs_top"][0], 11.0, places=2)
        self.assertAlmostEqual(table["cs_top"][1], 3.0, places=2)

    # LARGEST COUPLING IN BOTH ORDERS
    def test_largest_second(self):
        self.assertEqual(self.table(pair("vout", "cs_top"))["vg"][3], [("cs_top", 5.0), ("vout", 3.0)])

    def test_largest_first(self):
        self.assertEqual(self.table(pair("cs_top", "vout"))["vg"][3], [("vout", 5.0), ("cs_top", 3.0)])

    def test_one_listed(self):
        for first, second in (("vout", "cs_top"), ("cs_top", "vout")):
            found = self.table(pair(first, second), ("vg", "--largest", "1"))["vg"][3]
            self.assertEqual(found, [(second, 5.0)])

    # NAMES IN ANY CASE
    def test_case_of_names(self):
        total, vss, vdd, couplings = self.table(FLAT.replace("Cw0 vg vout", "Cw0 VG vout"), ("Vg",))["vg"]
        self.assertAlmostEqual(total, 122.25, places=2)

    # ONE FLAT CELL
    # An instance of a cell of the same file would hide the capacitors below it.
    def test_instance_of_a_cell_of_the_file(self):
        text = (".subckt gate a b vss\nC1 a b 2f\n.ends\n"
                ".subckt top vg cs_top vss\nxs4 cs_top vg vss gate\nC9 vg vss 3f\n.ends\n")
        result = run(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("2 subcircuits", result.stderr)
        result = run(".subckt top vg cs_top vss\nxs4 cs_top vg vss top\nC9 vg vss 3f\n.ends\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("xs4 is an instance of a subcircuit of the file", result.stderr)

    # MISSING OR GARBLED INPUT
    def test_missing_net(self):
        result = run(FLAT, ("vg", "cs_bot"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cs_bot is not in the netlist", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_part_of_a_name(self):
        result = run(FLAT, ("v",))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("v is not in the netlist", result.stderr)

    def test_garbled_value(self):
        result = run(FLAT.replace("Cw1 cs_top vg 8f", "Cw1 cs_top vg 8x"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("extracted.spice:6", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_line_without_value(self):
        result = run(FLAT.replace("Cw1 cs_top vg 8f", "Cw1 cs_top vg"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a name, two nodes and a value", result.stderr)

    def test_line_with_multiplier(self):
        result = run(FLAT.replace("Cw1 cs_top vg 8f", "Cw1 cs_top vg 8f m=2"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("extracted.spice:6", result.stderr)

    def test_negative_value(self):
        result = run(FLAT.replace("Cw1 cs_top vg 8f", "Cw1 cs_top vg -8f"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("negative", result.stderr)

    def test_missing_file(self):
        result = run(path="/nonexistent/extracted.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no netlist", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_no_cell(self):
        result = run("C1 vg x 1f\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("0 subcircuits", result.stderr)

    def test_unclosed_quote(self):
        result = run(FLAT.replace("Cw1 cs_top vg 8f", "Cw1 cs_top vg '8f"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
