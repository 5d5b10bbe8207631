import math
import pathlib
import tempfile
import unittest

import cells
import device_noise
import plain_run

TEMP = 27
FOUR_KT = 4 * device_noise.BOLTZMANN * (TEMP + device_noise.ZERO_CELSIUS)
GM = 1e-3
GDS = 1e-5
NETLIST = """.subckt kirnoise_ota vdd vss ibias inp inn out
XM1 d1 inn tail vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 mult=1 m=1
XR1 z o1 vss sky130_fd_pr__res_high_po_0p69 L=2 mult=1 m=1
.ends
"""


SG13G2_NETLIST = """.subckt kirnoise_ota vdd vss ibias inp inn out
XM1 d1 inn tail vss sg13_lv_nmos w=40u l=1u ng=8 m=1
XM3 d1 d1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XR1 z o1 vss rppd w=0.5e-6 l=2e-6 m=1
.ends
"""
SG13G2_OP = {"d1_v": 0.6, "inn_v": 0.55, "tail_v": 0.2, "vdd_v": 1.2, "xm1_gm_us": 1115, "xm3_gm_us": 724}


def impedance():
    return 1 / (1 / device_noise.SENSE_OHM + 1 / device_noise.CHECK_OHM + GDS)


def printed(gamma=2.0, check=1.0, gm=GM):
    """Figures as the noise deck prints them, for a device of known gamma."""
    channel = math.sqrt(gamma * FOUR_KT * gm) * impedance()
    return {"gm": gm, "gds": GDS, "id": 5e-5, "channel": channel, "flicker": 0.1 * channel,
            "whole": math.sqrt(1.01) * channel,
            "check": math.sqrt(check * FOUR_KT / device_noise.CHECK_OHM) * impedance()}


class Reduce(unittest.TestCase):
    def test_hand_gamma(self):
        row = device_noise.reduce(printed(gamma=2.0), TEMP, GM)
        self.assertAlmostEqual(row["gamma"], 2.0, places=9)
        self.assertAlmostEqual(row["gamma_textbook"], 3.0, places=9)
        self.assertAlmostEqual(row["gm_id"], 20.0, places=9)

    def test_check_resistor_catches_a_factor_of_two(self):
        for check in (2.0, 0.5):
            with self.assertRaises(device_noise.NoiseError):
                device_noise.reduce(printed(check=check), TEMP, GM)

    def test_check_just_inside(self):
        for check in (1.019, 0.981):
            device_noise.reduce(printed(check=check), TEMP, GM)

    def test_check_just_outside(self):
        for check in (1.021, 0.979):
            with self.assertRaises(device_noise.NoiseError):
                device_noise.reduce(printed(check=check), TEMP, GM)

    def test_wrong_temperature_fails(self):
        with self.assertRaises(device_noise.NoiseError):
            device_noise.reduce(printed(), TEMP + 10, GM)

    def test_bias_not_repeated(self):
        for ratio in (1.021, 0.979):
            with self.assertRaises(device_noise.NoiseError):
                device_noise.reduce(printed(gm=GM * ratio), TEMP, GM)
        for ratio in (1.019, 0.981):
            device_noise.reduce(printed(gm=GM * ratio), TEMP, GM)

    def test_missing_figure_fails(self):
        values = printed()
        del values["channel"]
        with self.assertRaises(device_noise.NoiseError):
            device_noise.reduce(values, TEMP, GM)


class Inputs(unittest.TestCase):
    def test_devices_from_netlist(self):
        found = device_noise.devices(NETLIST)
        self.assertEqual(sorted(found), ["xm1", "xm3"])
        self.assertEqual(found["xm1"]["nodes"], ["d1", "inn", "tail", "vss"])
        self.assertIn("nrd='0.29 / W'", found["xm1"]["params"])

    def test_netlist_without_transistors_fails(self):
        with self.assertRaises(device_noise.NoiseError):
            device_noise.devices(".subckt kirnoise_ota a b\nR1 a b 1k\n.ends\n")

    def test_missing_node_voltage_fails(self):
        device = device_noise.devices(NETLIST)["xm1"]
        with self.assertRaises(device_noise.NoiseError):
            device_noise.deck("xm1", device, {"d1_v": 0.6, "inn_v": 0.9})


class Kit(unittest.TestCase):
    def test_kit_nfet_against_its_resistor(self):
        op = {"d1_v": 0.6, "inn_v": 0.9, "tail_v": 0.25, "vdd_v": 1.8, "xm1_gm_us": 0}
        entry = plain_run.corner("tt", cells.ROOT / "signoff/integrator_sky130.limits.toml")
        device = device_noise.devices(NETLIST)["xm1"]
        with tempfile.TemporaryDirectory() as folder:
            text = plain_run.compose(device_noise.deck("xm1", device, op), entry)
            values = plain_run.figures(plain_run.run(text, folder))
        row = device_noise.reduce(values, entry["temp"], values["gm"])
        self.assertAlmostEqual(row["check"], 1.0, delta=0.005)
        # The kit's nfet_01v8 reads 2 to 3.4 times the textbook 2/3 (design review R14).
        self.assertGreater(row["gamma_textbook"], 1.8)
        self.assertLess(row["gamma_textbook"], 3.6)



# SG13G2
class Sg13g2(unittest.TestCase):
    def test_devices_from_netlist(self):
        found = device_noise.devices(SG13G2_NETLIST)
        self.assertEqual(sorted(found), ["xm1", "xm3"])
        self.assertEqual((found["xm1"]["nodes"], found["xm1"]["model"]), (["d1", "inn", "tail", "vss"], "sg13_lv_nmos"))
        self.assertEqual(found["xm3"]["params"], "w=20u l=0.5u ng=4 m=1")

    def test_psp_vector_names(self):
        text = device_noise.deck("xm1", device_noise.devices(SG13G2_NETLIST)["xm1"], SG13G2_OP)
        for line in ("xn d g s b sg13_lv_nmos w=40u l=1u ng=8 m=1", "  let gm = @n.xn.nsg13_lv_nmos[gm]",
                     "  let id = @n.xn.nsg13_lv_nmos[ids]", "  let channel = onoise_n.xn.nsg13_lv_nmos_idid",
                     "  let flicker = onoise_n.xn.nsg13_lv_nmos_flicker", "  let whole = onoise_n.xn.nsg13_lv_nmos"):
            self.assertIn(line + "\n", text)

    def test_sky130_vector_names_kept(self):
        text = device_noise.deck("xm1", device_noise.devices(NETLIST)["xm1"], {"d1_v": 0.6, "inn_v": 0.9, "tail_v": 0.25})
        for line in ("  let id = @m.xn.msky130_fd_pr__nfet_01v8[id]", "  let channel = onoise.m.xn.msky130_fd_pr__nfet_01v8.id",
                     "  let flicker = onoise.m.xn.msky130_fd_pr__nfet_01v8.1overf"):
            self.assertIn(line + "\n", text)

    def test_unknown_model_fails(self):
        with self.assertRaises(device_noise.NoiseError):
            device_noise.kit_of("nokit_nmos")

    def test_transistors_of_the_other_kit_fail(self):
        cases = ((SG13G2_NETLIST, "signoff/integrator_sky130.limits.toml", SG13G2_OP),
                 (NETLIST, "signoff/integrator_sg13g2.limits.toml", {"xm1_gm_us": 1000, "xm3_gm_us": 500}))
        for netlist_text, limits, op in cases:
            entry = plain_run.corner("tt", cells.ROOT / limits)
            with self.subTest(limits=limits), tempfile.TemporaryDirectory() as folder:
                netlist = pathlib.Path(folder) / "cell.spice"
                netlist.write_text(netlist_text)
                with self.assertRaises(device_noise.NoiseError) as raised:
                    device_noise.measure(netlist, op, entry, folder)
                self.assertIn("the corner is of %s" % entry["kit"], str(raised.exception))
                self.assertEqual(list(pathlib.Path(folder).iterdir()), [netlist])

    # PSP 103 prints flicker twice, once as zero. The let must take the other, or flicker
    # would read zero and the all-thermal figure would hold the flicker noise.
    def test_kit_nmos_against_its_resistor(self):
        entry = plain_run.corner("tt", cells.ROOT / "signoff/integrator_sg13g2.limits.toml")
        device = device_noise.devices(SG13G2_NETLIST)["xm1"]
        with tempfile.TemporaryDirectory() as folder:
            text = plain_run.compose(device_noise.deck("xm1", device, SG13G2_OP), entry)
            values = plain_run.figures(plain_run.run(text, folder, "ihp-sg13g2"))
        row = device_noise.reduce(values, entry["temp"], values["gm"])
        self.assertAlmostEqual(row["check"], 1.0, delta=0.005)
        self.assertGreater(values["flicker"], 0.1 * values["channel"])
        self.assertLessEqual(values["channel"] ** 2 + values["flicker"] ** 2, values["whole"] ** 2 * 1.0001)
        # The plan gives 0.8 to 1.0 times the textbook 2/3 for sg13_lv_nmos.
        self.assertGreater(row["gamma_textbook"], 0.8)
        self.assertLess(row["gamma_textbook"], 1.0)


if __name__ == "__main__":
    unittest.main()
