import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import trial  # noqa: E402

NETLIST = """** two cells with the same instance names
.subckt kirnoise_tgate a b clk
XM1 a clk b vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=4 mult=1 m=1
.ends
.subckt kirnoise_ota vdd vss out
XM1 d1 inn tail vss sky130_fd_pr__nfet_01v8 L=1.5 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=1 m=1
XC2 sink_gate o1 sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=3 m=3
.ends
"""


def line_of(text, subckt, instance):
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            inside = words[1] == subckt
        elif inside and words and words[0] == instance:
            return line
    raise AssertionError("%s not in %s" % (instance, subckt))


class TrialTest(unittest.TestCase):
    def test_named_cell_only(self):
        text = trial.apply(NETLIST, trial.parse(["XM1:W=160,nf=16"]), "kirnoise_ota")
        self.assertIn(" W=160 nf=16 ", line_of(text, "kirnoise_ota", "XM1"))
        self.assertIn(" W=24 nf=4 ", line_of(text, "kirnoise_tgate", "XM1"))

    def test_other_cell_only(self):
        text = trial.apply(NETLIST, trial.parse(["XM1:W=30"]), "kirnoise_tgate")
        self.assertIn(" W=30 ", line_of(text, "kirnoise_tgate", "XM1"))
        self.assertIn(" W=120 ", line_of(text, "kirnoise_ota", "XM1"))

    def test_continuation_joined(self):
        text = trial.apply(NETLIST, trial.parse(["XM1:L=2"]), "kirnoise_ota")
        line = line_of(text, "kirnoise_ota", "XM1")
        self.assertIn(" L=2 ", line)
        self.assertIn("nrd='0.29 / W'", line)

    def test_mf_moves_m(self):
        text = trial.apply(NETLIST, trial.parse(["XC2:MF=2"]), "kirnoise_ota")
        self.assertIn(" MF=2 m=2", line_of(text, "kirnoise_ota", "XC2"))

    def test_l_does_not_touch_nrd(self):
        text = trial.apply(NETLIST, trial.parse(["XM1:W=100"]), "kirnoise_ota")
        line = line_of(text, "kirnoise_ota", "XM1")
        self.assertIn(" W=100 ", line)
        self.assertIn("W/nf * 0.29", line)

    def test_unknown_instance_fails(self):
        with self.assertRaisesRegex(trial.TrialError, "no instance XM9"):
            trial.apply(NETLIST, trial.parse(["XM9:W=1"]), "kirnoise_ota")

    def test_unknown_parameter_fails(self):
        with self.assertRaisesRegex(trial.TrialError, "no parameter Q"):
            trial.apply(NETLIST, trial.parse(["XM1:Q=1"]), "kirnoise_ota")

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(trial.TrialError, "no subcircuit nokit"):
            trial.apply(NETLIST, trial.parse(["XM1:W=1"]), "nokit")

    def test_scale_suffix_kept(self):
        netlist = ".subckt kirnoise_ota vdd vss\nXM6 out o1 vdd vdd sg13_lv_pmos w=176u l=0.75u ng=22 m=1\n.ends\n"
        text = trial.apply(netlist, trial.parse(["XM6:w=192u,l=0.5u,ng=24"]), "kirnoise_ota")
        self.assertIn(" w=192u l=0.5u ng=24 m=1", line_of(text, "kirnoise_ota", "XM6"))

    def test_garbled_settings_fail(self):
        for setting in ("XM1W=1", "XM1:W=", "XM1:W=abc", "XM1:W=1,", "XM1:W=1.2.3", "XM1:W=1x", "XM1:W=u"):
            with self.subTest(setting=setting):
                with self.assertRaises(trial.TrialError):
                    trial.parse([setting])

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            stderr = io.StringIO()
            with contextlib.redirect_stderr(stderr):
                code = trial.main([str(pathlib.Path(folder) / "none.spice"), "--subckt", "kirnoise_ota",
                                   "--set", "XM1:W=1", "--out", str(pathlib.Path(folder) / "out.spice")])
            self.assertEqual(code, 1)
            self.assertIn("no netlist", stderr.getvalue())
            self.assertFalse((pathlib.Path(folder) / "out.spice").exists())

    def test_written(self):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "in.spice"
            source.write_text(NETLIST)
            out = pathlib.Path(folder) / "trial/out.spice"
            with contextlib.redirect_stdout(io.StringIO()):
                code = trial.main([str(source), "--subckt", "kirnoise_ota", "--set", "XM1:W=140",
                                   "--set", "XC2:MF=4", "--out", str(out)])
            self.assertEqual(code, 0)
            text = out.read_text()
            self.assertIn(" W=140 ", line_of(text, "kirnoise_ota", "XM1"))
            self.assertIn(" MF=4 m=4", line_of(text, "kirnoise_ota", "XC2"))


EXTRACTED = """* kirnoise_ota, extracted
.subckt kirnoise_ota vdd vss out
X0 out__a1 d1__b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
R0 out__a1 out 12.5
C0 out vss 1.5f
.ends kirnoise_ota
"""


class CellTest(unittest.TestCase):
    def test_cell_swapped(self):
        text = trial.replace(NETLIST, "kirnoise_ota", EXTRACTED)
        self.assertIn("R0 out__a1 out 12.5", text)
        self.assertNotIn("XC2 sink_gate", text)
        self.assertIn(" W=24 nf=4 ", line_of(text, "kirnoise_tgate", "XM1"))
        self.assertEqual(text.count(".subckt kirnoise_ota"), 1)

    def test_ports_must_agree(self):
        other = EXTRACTED.replace("vdd vss out", "vdd out vss", 1)
        with self.assertRaisesRegex(trial.TrialError, "ports of kirnoise_ota differ"):
            trial.replace(NETLIST, "kirnoise_ota", other)

    def test_cell_missing_from_other(self):
        with self.assertRaisesRegex(trial.TrialError, "no subcircuit kirnoise_ota in the cell's netlist"):
            trial.replace(NETLIST, "kirnoise_ota", EXTRACTED.replace("kirnoise_ota", "nokit_ota"))

    def test_cell_without_ends(self):
        with self.assertRaisesRegex(trial.TrialError, "has no .ends"):
            trial.replace(NETLIST, "kirnoise_ota", EXTRACTED.replace(".ends kirnoise_ota", ""))

    def test_cell_twice(self):
        with self.assertRaisesRegex(trial.TrialError, "twice"):
            trial.replace(NETLIST, "kirnoise_ota", EXTRACTED + EXTRACTED)

    def test_nothing_to_change(self):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "in.spice"
            source.write_text(NETLIST)
            stderr = io.StringIO()
            with contextlib.redirect_stderr(stderr):
                code = trial.main([str(source), "--subckt", "kirnoise_ota", "--out", str(pathlib.Path(folder) / "out.spice")])
            self.assertEqual(code, 1)
            self.assertIn("nothing to change", stderr.getvalue())

    def test_missing_cell_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "in.spice"
            source.write_text(NETLIST)
            stderr = io.StringIO()
            with contextlib.redirect_stderr(stderr):
                code = trial.main([str(source), "--subckt", "kirnoise_ota", "--cell", str(pathlib.Path(folder) / "none.spice"),
                                   "--out", str(pathlib.Path(folder) / "out.spice")])
            self.assertEqual(code, 1)
            self.assertIn("no netlist", stderr.getvalue())


if __name__ == "__main__":
    unittest.main()
