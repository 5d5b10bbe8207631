import contextlib
import io
import math
import pathlib
import re
import subprocess
import tempfile
import unittest

import cells
import capacitor_probe

CASES = cells.ROOT / "tests/cases"
SCHEMATIC = (CASES / "capacitor_schematic.spice").read_text()
EXTRACTED_C = (CASES / "capacitor_extracted_c.spice").read_text()
EXTRACTED_RC = (CASES / "capacitor_extracted_rc.spice").read_text()
UNITS = (CASES / "capacitor_units.spice").read_text()
SG13G2_SCHEMATIC = (CASES / "capacitor_schematic_sg13g2.spice").read_text()

RC_TOPS = ["cs_top__label8xt9", "cs_top__label8xt11", "cs_top__label8xt12", "cs_top__label8xt14"]
RC_BOTTOMS = ["cs_bot__label4xt17", "cs_bot__label4xt15", "cs_bot__label4xt14", "cs_bot__label4xt12"]

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.M)


def probed():
    return capacitor_probe.rewrite(EXTRACTED_RC)[0]


def probe_line(text, net):
    return next(line for line in text.splitlines() if line.lower().startswith("bprobe_%s " % net))


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise AssertionError("%r appears %d times" % (old, text.count(old)))
    return text.replace(old, new)


class Check(unittest.TestCase):
    def assert_fails(self, text, *pieces):
        with self.assertRaises(capacitor_probe.ProbeError) as raised:
            capacitor_probe.check(text)
        for piece in pieces:
            self.assertIn(piece, str(raised.exception))

    # THE THREE FORMS
    def test_schematic_passes(self):
        self.assertIn("1 capacitor sits on", capacitor_probe.check(SCHEMATIC))

    def test_capacitance_only_passes(self):
        self.assertIn("3 capacitors sit on", capacitor_probe.check(EXTRACTED_C))

    def test_resistance_form_fails_naming_a_unit(self):
        self.assert_fails(EXTRACTED_RC, "X2 cs_top__label8xt9 cs_bot__label4xt17")

    def test_rewritten_resistance_form_passes(self):
        self.assertEqual(capacitor_probe.check(probed()), "the probes read the mean of 4 MIM units")

    # CAPACITORS ACROSS PIECES
    def test_plate_parasitic_between_pieces_fails(self):
        text = replace_once(EXTRACTED_C, "Cw4 cs_bot vcm", "cw4 cs_bot__a1 CS_TOP__A2")
        self.assert_fails(text, "cw4 cs_bot__a1 cs_top__a2")

    def test_unit_on_one_piece_fails(self):
        text = replace_once(EXTRACTED_C, "X53 cs_top cs_bot", "X53 cs_top cs_bot__t1")
        self.assert_fails(text, "X53 cs_top cs_bot__t1")

    def test_letters_and_nodes_in_any_case(self):
        text = SCHEMATIC.replace("XC1 cs_top cs_bot", "xc1 CS_TOP Cs_Bot")
        self.assertIn("1 capacitor sits on", capacitor_probe.check(text))

    def test_no_capacitor_across_fails(self):
        text = replace_once(SCHEMATIC, "XC1 cs_top cs_bot", "XC1 cs_top vss")
        self.assert_fails(text, "no capacitor joins")

    # a capacitor whose nodes differ only by a prefix is not a piece of the net
    def test_look_alike_net_is_not_a_piece(self):
        text = replace_once(EXTRACTED_C, "Cw4 cs_bot vcm", "Cw4 cs_bottom cs_top_x")
        self.assertIn("3 capacitors sit on", capacitor_probe.check(text))

    # REVERSED PLATES
    def test_reversed_plates_fail(self):
        self.assert_fails(SCHEMATIC.replace("XC1 cs_top cs_bot", "XC1 cs_bot cs_top"), "reversed")
        text = replace_once(EXTRACTED_RC, "X53 cs_top__label8xt11 cs_bot__label4xt15",
                            "X53 cs_bot__label4xt15 cs_top__label8xt11")
        self.assert_fails(text, "X53", "reversed")
        with self.assertRaises(capacitor_probe.ProbeError):
            capacitor_probe.rewrite(text)

    def test_reversed_unit_fails_after_the_rewrite(self):
        text = replace_once(probed(), "X64 cs_top__label8xt12 cs_bot__label4xt14",
                            "X64 cs_bot__label4xt14 cs_top__label8xt12")
        self.assert_fails(text, "X64", "reversed")

    # PROBE SOURCES
    def test_probe_missing_a_unit_fails(self):
        text = probed()
        line = probe_line(text, "cs_top")
        shorter = line.replace(" + v(cs_top__label8xt12)", "").replace(")/4", ")/3")
        self.assert_fails(replace_once(text, line, shorter), "misses cs_top__label8xt12", "adds none")

    def test_probe_with_a_foreign_node_fails(self):
        text = probed()
        line = probe_line(text, "cs_bot")
        longer = line.replace(")/4", " + v(vss))/5")
        self.assert_fails(replace_once(text, line, longer), "misses none", "adds vss")

    def test_probe_with_a_node_swapped_fails(self):
        text = probed()
        line = probe_line(text, "cs_top")
        swapped = line.replace("v(cs_top__label8xt12)", "v(cs_top__label8xn3)")
        self.assert_fails(replace_once(text, line, swapped), "misses cs_top__label8xt12", "adds cs_top__label8xn3")

    def test_probe_with_a_wrong_divisor_fails(self):
        text = probed()
        line = probe_line(text, "cs_top")
        self.assert_fails(replace_once(text, line, line.replace(")/4", ")/8")), "divides 4 voltages by 8")

    def test_one_probe_alone_fails(self):
        text = probed()
        self.assert_fails(replace_once(text, probe_line(text, "cs_bot") + "\n", ""), "bprobe_cs_bot")

    def test_plain_node_driven_by_another_element_fails(self):
        text = replace_once(probed(), "Rw434 cs_bot__probe_label", "Rw434 cs_bot")
        self.assert_fails(text, "Rw434 sits on cs_bot")

    # STRUCTURE
    def test_missing_subckt_fails(self):
        self.assert_fails(SCHEMATIC.replace(".subckt kirnoise_integrator ", ".subckt kirnoise_other "),
                          "no subckt kirnoise_integrator")

    def test_missing_ends_fails(self):
        text = EXTRACTED_C.replace(".ends kirnoise_integrator\n", "")
        self.assert_fails(text, "no .ends")

    def test_ends_of_a_later_cell_does_not_count(self):
        text = SCHEMATIC.replace(".ends\n", "", 1)
        self.assert_fails(text, ".subckt inside")

    def test_subckt_twice_fails(self):
        self.assert_fails(EXTRACTED_C + EXTRACTED_C, "appears 2 times")

    def test_continuation_with_nothing_before_fails(self):
        self.assert_fails("+ cs_top cs_bot 1p\n" + EXTRACTED_C, "line 1", "continuation")

    def test_unclosed_quote_fails(self):
        self.assert_fails(SCHEMATIC.replace("nrd='0.29 / W'", "nrd='0.29 / W"), "line 15", "never closed")

    def test_continued_unit_is_read(self):
        text = replace_once(EXTRACTED_RC, "X2 cs_top__label8xt9 cs_bot__label4xt17 sky130_fd_pr__cap_mim_m3_1",
                            "X2 cs_top__label8xt9\n* a comment between the lines\n+ cs_bot__label4xt17\n"
                            "+ sky130_fd_pr__cap_mim_m3_1")
        self.assert_fails(text, "line 3", "X2 cs_top__label8xt9 cs_bot__label4xt17")
        self.assertIn("4 MIM units", capacitor_probe.check(capacitor_probe.rewrite(text)[0]))


class Sg13g2(unittest.TestCase):
    def test_schematic_passes(self):
        self.assertIn("1 capacitor sits on", capacitor_probe.check(SG13G2_SCHEMATIC))

    # cap_cmim's top plate is its first terminal, PLUS, as on SKY130's MIM.
    def test_reversed_plates_fail(self):
        with self.assertRaises(capacitor_probe.ProbeError) as raised:
            capacitor_probe.check(SG13G2_SCHEMATIC.replace("XC1 cs_top cs_bot", "XC1 cs_bot cs_top"))
        self.assertIn("reversed", str(raised.exception))

    def test_look_alike_model_is_no_mim(self):
        with self.assertRaises(capacitor_probe.ProbeError) as raised:
            capacitor_probe.check(SG13G2_SCHEMATIC.replace("XC1 cs_top cs_bot cap_cmim", "XC1 cs_top cs_bot cap_cmim2"))
        self.assertIn("no capacitor joins", str(raised.exception))


class Rewrite(unittest.TestCase):
    def test_probes_list_every_unit(self):
        text = probed()
        for net, expected in (("cs_top", RC_TOPS), ("cs_bot", RC_BOTTOMS)):
            line = probe_line(text, net)
            self.assertTrue(line.startswith("Bprobe_%s %s 0 v = (" % (net, net)), line)
            self.assertEqual(re.findall(r"v\(([^()]+)\)", line), expected)
            self.assertTrue(line.endswith(")/4"), line)

    def test_label_nodes_renamed(self):
        text = probed()
        self.assertIn("Rw289 cs_top__probe_label cs_top__label8xn3 6.27163\n", text)
        self.assertIn("Rw434 cs_bot__probe_label cs_bot__label4xn1 1079.1\n", text)
        self.assertEqual(len(text.splitlines()), len(EXTRACTED_RC.splitlines()) + 3)

    def test_expression_renamed(self):
        text = replace_once(EXTRACTED_RC, "Rw289 cs_top cs_top__label8xn3 6.27163",
                            "Bsense sense 0 v = 2*v(CS_TOP, cs_bot)")
        line = next(line for line in capacitor_probe.rewrite(text)[0].splitlines() if line.startswith("Bsense"))
        self.assertEqual(line, "Bsense sense 0 v = 2*v(cs_top__probe_label, cs_bot__probe_label)")

    def test_passing_netlist_is_unchanged(self):
        for text in (SCHEMATIC, EXTRACTED_C, probed()):
            result, count, note = capacitor_probe.rewrite(text)
            self.assertEqual(result, text)
            self.assertIsNone(count)

    def test_port_is_refused(self):
        text = EXTRACTED_RC.replace("vdd vss ibias vcm", "vdd vss cs_top ibias vcm")
        with self.assertRaises(capacitor_probe.ProbeError) as raised:
            capacitor_probe.rewrite(text)
        self.assertIn("cs_top is a port", str(raised.exception))

    def test_taken_label_is_refused(self):
        text = EXTRACTED_RC.replace("Rw434 cs_bot cs_bot__label4xn1", "Rw434 cs_bot__probe_label cs_bot__label4xn1")
        with self.assertRaises(capacitor_probe.ProbeError) as raised:
            capacitor_probe.rewrite(text)
        self.assertIn("already has a node cs_bot__probe_label", str(raised.exception))

    def test_unequal_units_are_refused(self):
        text = replace_once(EXTRACTED_RC, "cs_bot__label4xt14 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03",
                            "cs_bot__label4xt14 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=5.5")
        with self.assertRaises(capacitor_probe.ProbeError) as raised:
            capacitor_probe.rewrite(text)
        self.assertIn("differ", str(raised.exception))

    # COMMAND
    def command(self, text):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "in.spice"
            source.write_text(text)
            out = pathlib.Path(folder) / "probe" / "out.spice"
            stdout, stderr = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                code = capacitor_probe.main([str(source), "--out", str(out)])
            written = out.read_text() if out.exists() else None
        return code, stdout.getvalue(), stderr.getvalue(), written

    def test_command_counts_units(self):
        code, stdout, stderr, written = self.command(EXTRACTED_RC)
        self.assertEqual(code, 0, stderr)
        self.assertIn("found 4 MIM units across Cs", stdout)
        self.assertEqual(written, probed())

    def test_command_copies_a_passing_netlist(self):
        code, stdout, stderr, written = self.command(EXTRACTED_C)
        self.assertEqual(code, 0, stderr)
        self.assertIn("unchanged copy", stdout)
        self.assertEqual(written, EXTRACTED_C)

    def test_command_fails_without_writing(self):
        code, stdout, stderr, written = self.command(EXTRACTED_C.replace(".ends kirnoise_integrator\n", ""))
        self.assertEqual((code, stdout, written), (1, "", None))
        self.assertIn("capacitor_probe: subckt kirnoise_integrator has no .ends", stderr)

    def test_command_fails_on_a_missing_netlist(self):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr):
            code = capacitor_probe.main(["/nonexistent/cells.spice", "--out", "/nonexistent/out.spice"])
        self.assertEqual(code, 1)
        self.assertIn("no netlist", stderr.getvalue())


# The label node hangs from the first unit through 5 kohm. The probe reads the mean of the
# two top plates, 4kT (1k + 3k)/4 in power, against 4kT (1k + 5k) at the label.
DECK = """* capacitor probe in ngspice
%s
vtop1 top1 0 dc 0.4 ac 1
vtop2 top2 0 dc 1.0
vbottom bottom 0 dc 0.9
xdut top1 top2 bottom kirnoise_integrator
.control
  set num_threads=1
  op
  let probe_top = v(xdut.cs_top)
  let probe_bottom = v(xdut.cs_bot)
  echo "probe_top = $&probe_top"
  echo "probe_bottom = $&probe_bottom"
  noise v(xdut.cs_top, xdut.cs_bot) vtop1 dec 1 1k 2k
  let across = noise1.onoise_spectrum
  echo "across = $&across"
  noise v(xdut.cs_top__t1) vtop1 dec 1 1k 2k
  let unit = noise3.onoise_spectrum
  echo "unit = $&unit"
  noise v(xdut.cs_bot) vtop1 dec 1 1k 2k
  let bottom = noise5.onoise_spectrum
  echo "bottom = $&bottom"
.endc
.end
"""


def simulate(netlist):
    with tempfile.TemporaryDirectory() as folder:
        pathlib.Path(folder, "probe.sp").write_text(DECK % netlist)
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise AssertionError(result.stdout + result.stderr)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


class Ngspice(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        text, count, _ = capacitor_probe.rewrite(UNITS)
        cls.count = count
        cls.probe = simulate(text)
        cls.label = simulate(UNITS)

    def test_two_units(self):
        self.assertEqual(self.count, 2)

    def test_probe_reads_the_mean(self):
        self.assertAlmostEqual(self.probe["probe_top"], 0.7, delta=1e-6)
        self.assertAlmostEqual(self.probe["probe_bottom"], 0.9, delta=1e-6)
        self.assertAlmostEqual(self.label["probe_top"], 0.4, delta=1e-6)

    # The bottom plates take only what 200 fF couples from the top at 1 kHz, about 1e-6 of
    # it. A noise source in the probe would lift the first ratio and the second.
    def test_probe_adds_no_noise(self):
        self.assertAlmostEqual(self.probe["across"] / self.probe["unit"], 1.0, delta=1e-3)
        self.assertLess(self.probe["bottom"] / self.probe["unit"], 1e-5)

    def test_label_reads_the_wiring(self):
        self.assertAlmostEqual(self.label["across"] / self.label["unit"], math.sqrt(6), delta=1e-3)


if __name__ == "__main__":
    unittest.main()
