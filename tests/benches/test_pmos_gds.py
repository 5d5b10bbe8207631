import math
import pathlib
import tempfile
import unittest

import cells
import plain_run
import pmos_gds

LIMITS = cells.KITS[cells.SG13G2]["limits"]
AC_DECK = cells.KITS[cells.SG13G2]["benches"] / "ota_ac.spice"
PMOS_PARAMS = "w=8u l=1u ng=2 m=1"
# The stand-in's first stage: g0 of gain 1e4 times 1 uS into r0 of 1 Mohm at n0.
G0_S = 1e-2
R0_S = 1e-6


def row(gds_p, gds_n, drain="o1"):
    return {"nodes": [drain, "d1", "vdd", "vdd"], "id": 5e-5, "vds": 0.5, "gds_p": gds_p, "gds_n": gds_n,
            "r_ohm": pmos_gds.resistance(gds_p, gds_n)}


def entry(corner="tt"):
    return plain_run.corner(corner, LIMITS)


# A behavioural OTA whose first stage works into r0 and an SG13G2 PMOS XM4 at n0, so that its
# gain is g0/(1/r0 + gds4). The PMOS adds some uA to n0, which the loop takes back at the input.
def stand_in(gate_v=0.6):
    body = cells.behavioural().splitlines()[:-1]
    body += ["vpg vdd pg %.9g" % gate_v, "XM4 n0 pg vdd vdd sg13_lv_pmos %s" % PMOS_PARAMS]
    return "\n".join(body + [".ends"]) + "\n"


OP_DECK = """** stand-in operating point as ota_op prints it
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Vin inp vcm dc 0 ac 1
xdut vdd 0 ibias inp inn out kirnoise_ota
Lfb out inn 1G m=1
Cin inn vcm 1 m=1
Cload out 0 1p m=1
.param vcm=0.55
.control
  op
  let id_ua = 1e6*@n.xdut.xm4.nsg13_lv_pmos[ids]
  let gds_us = 1e6*@n.xdut.xm4.nsg13_lv_pmos[gds]
  let n0 = v(xdut.n0)
  let vdd_v = v(vdd)
  echo "xm4_id_ua = $&id_ua"
  echo "xm4_gds_us = $&gds_us"
  echo "n0_v = $&n0"
  echo "vdd_v = $&vdd_v"
.endc
.end
"""


class Reduce(unittest.TestCase):
    def test_resistance(self):
        self.assertAlmostEqual(pmos_gds.resistance(1e-5, 5e-5), 1 / 4e-5)
        self.assertIsNone(pmos_gds.resistance(5e-5, 5e-5))
        self.assertIsNone(pmos_gds.resistance(5.1e-5, 5e-5))

    def test_nothing_to_raise_fails(self):
        with self.assertRaises(pmos_gds.GdsError):
            pmos_gds.check_rows({"xm3": row(6e-5, 5e-5), "xm4": row(5e-5, 5e-5)})
        pmos_gds.check_rows({"xm3": row(6e-5, 5e-5), "xm4": row(4e-5, 5e-5)})

    def test_replica_current_limits(self):
        for ratio in (1.0099, 0.9901):
            pmos_gds.replica_gds({"gds": 1e-5, "id": 5e-5 * ratio, "vds": 0.5}, 5e-5, 0.5)
        for ratio in (1.0101, 0.9899):
            with self.assertRaises(pmos_gds.GdsError):
                pmos_gds.replica_gds({"gds": 1e-5, "id": 5e-5 * ratio, "vds": 0.5}, 5e-5, 0.5)

    def test_replica_voltage_limits(self):
        for offset in (0.00099, -0.00099):
            pmos_gds.replica_gds({"gds": 1e-5, "id": 5e-5, "vds": 0.5 + offset}, 5e-5, 0.5)
        for offset in (0.00101, -0.00101):
            with self.assertRaises(pmos_gds.GdsError):
                pmos_gds.replica_gds({"gds": 1e-5, "id": 5e-5, "vds": 0.5 + offset}, 5e-5, 0.5)

    def test_replica_garbled(self):
        for values in ({"id": 5e-5, "vds": 0.5}, {"gds": 0.0, "id": 5e-5, "vds": 0.5},
                       {"gds": -1e-6, "id": 5e-5, "vds": 0.5}):
            with self.assertRaises(pmos_gds.GdsError):
                pmos_gds.replica_gds(values, 5e-5, 0.5)

    def test_resistor_lines(self):
        rows = {"xm4": row(1e-5, 5e-5, "o1"), "xm6": row(1e-5, 3e-5, "out"), "xm3": row(6e-5, 5e-5, "d1")}
        lines = pmos_gds.resistor_lines(rows, {"o1_v": 0.77, "out_v": 0.55, "d1_v": 0.7, "vdd_v": 1.2})
        self.assertEqual(lines, ["rpmos_xm4 xdut.o1 pmos_hold_xm4 25000", "vpmos_xm4 pmos_hold_xm4 vdd -0.43",
                                 "rpmos_xm6 out pmos_hold_xm6 50000", "vpmos_xm6 pmos_hold_xm6 vdd -0.65"])
        with self.assertRaises(pmos_gds.GdsError):
            pmos_gds.resistor_lines(rows, {"out_v": 0.55, "vdd_v": 1.2})

    # A cascode's resistor runs from its drain to its own source, not to AC ground
    def test_cascode_resistor_across_the_device(self):
        rows = {"xm14": dict(row(2e-5, 1e-4, "out"), nodes=["out", "pbias", "stack", "vdd"])}
        lines = pmos_gds.resistor_lines(rows, {"out_v": 0.55, "stack_v": 0.95, "vdd_v": 1.2})
        self.assertEqual(lines, ["rpmos_xm14 out pmos_hold_xm14 12500", "vpmos_xm14 pmos_hold_xm14 xdut.stack -0.4"])

    def test_lines_before_the_last_end(self):
        text = pmos_gds.with_lines("** deck\nr1 a 0 1\n.control\n.endc\n.end\n", ["r2 b 0 2"])
        self.assertEqual(text, "** deck\nr1 a 0 1\n.control\n.endc\nr2 b 0 2\n.end\n")
        with self.assertRaises(pmos_gds.GdsError):
            pmos_gds.with_lines("** deck\nr1 a 0 1\n", ["r2 b 0 2"])

    def test_operating_point(self):
        device = {"nodes": ["o1", "d1", "vdd", "vdd"], "model": "sg13_lv_pmos", "params": PMOS_PARAMS}
        current, gds, vds = pmos_gds.operating_point("xm4", device, {"xm4_id_ua": 68.3, "xm4_gds_us": 12.1,
                                                                     "o1_v": 0.77, "vdd_v": 1.2})
        self.assertAlmostEqual(current, 68.3e-6)
        self.assertAlmostEqual(gds, 12.1e-6)
        self.assertAlmostEqual(vds, 0.43)
        for missing in ("xm4_gds_us", "o1_v"):
            op = {"xm4_id_ua": 68.3, "xm4_gds_us": 12.1, "o1_v": 0.77, "vdd_v": 1.2}
            del op[missing]
            with self.assertRaises(pmos_gds.GdsError):
                pmos_gds.operating_point("xm4", device, op)

    def test_netlist_without_pmos_fails(self):
        netlist = ".subckt kirnoise_ota vdd vss ibias inp inn out\nXM1 d1 inn tail vss sg13_lv_nmos w=4u l=1u ng=1 m=1\n.ends\n"
        with self.assertRaises(pmos_gds.GdsError):
            pmos_gds.pmos_devices(netlist)


class Replica(unittest.TestCase):
    # The replica's gds against the slope of its own drain current, from runs at the found
    # gate with the drain 10 mV either side.
    def test_gds_against_the_slope(self):
        device = {"nodes": ["o1", "d1", "vdd", "vdd"], "model": "sg13_lv_pmos", "params": PMOS_PARAMS}
        with tempfile.TemporaryDirectory() as folder:
            text = plain_run.compose(pmos_gds.replica_deck("xm4", device, 2e-5, 0.5), entry())
            log = plain_run.run(text, pathlib.Path(folder) / "replica", cells.SG13G2)
            gds = pmos_gds.replica_gds(plain_run.figures(log), 2e-5, 0.5)
            gate = float((pathlib.Path(folder) / "replica/measures.txt").read_text().split("=")[1].split()[0])
            deck = ["** slope", "vdrain d 0 0.5", "vgate g 0 %.9g" % gate,
                    "xn d g 0 0 sg13_lv_nmos %s" % PMOS_PARAMS, ".control",
                    "  op", "  let low = -i(vdrain)", "  alter vdrain dc = 0.51", "  op",
                    "  let slope = (-i(vdrain) - op1.low)/0.01", '  echo "slope = $&slope"', ".endc", ".end"]
            slope = plain_run.figures(plain_run.run(plain_run.compose("\n".join(deck) + "\n", entry()),
                                                    pathlib.Path(folder) / "slope", cells.SG13G2))["slope"]
        self.assertAlmostEqual(gds / slope, 1, delta=0.02)


class Pessimistic(unittest.TestCase):
    def measure(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = cells.write_cell(stand_in(), folder)
            return pmos_gds.measure(netlist, OP_DECK, AC_DECK.read_text(), entry(), pathlib.Path(folder) / "run")

    # The first stage's gain is g0/(1/r0 + gds4), so the pessimistic gain follows from gds_n alone.
    def test_gain_against_hand_values(self):
        rows, figures = self.measure()
        xm4 = rows["xm4"]
        self.assertGreater(xm4["gds_n"], 2 * xm4["gds_p"])
        nominal = 20 * math.log10(G0_S / (R0_S + xm4["gds_p"]))
        pessimistic = 20 * math.log10(G0_S / (R0_S + xm4["gds_n"]))
        self.assertAlmostEqual(figures["gain_db"], nominal, delta=0.05)
        self.assertAlmostEqual(figures["pessimistic_gain_db"], pessimistic, delta=0.05)
        self.assertAlmostEqual(figures["gain_loss_db"], nominal - pessimistic, delta=0.05)

    # The resistor's far end sits at the drain's operating point, so no current is added.
    def test_bias_unchanged(self):
        _, figures = self.measure()
        self.assertAlmostEqual(figures["pessimistic_idd_ua"], figures["idd_ua"], delta=1e-3)


if __name__ == "__main__":
    unittest.main()
