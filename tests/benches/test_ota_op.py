import math
import tempfile
import unittest

import cells
import plain_run

DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8")
FIGURES = ("id_ua", "gm_us", "gds_us", "gm_id", "margin_mv", "vth_v",
           "cgg_ff", "cgs_ff", "cgd_ff", "cgso_ff", "cgdo_ff", "cjd_ff", "cjs_ff")
NODES = ("vdd", "vcm", "inp", "inn", "out", "ibias", "d1", "o1", "tail", "z", "sink_gate")
LIMITS = cells.ROOT / "signoff/integrator_sky130.limits.toml"
LONE_VOLTS = 0.1
RESISTOR_TOLERANCE = 0.005
GATE_TOLERANCE = 0.02
GATE_HERTZ = 1e6


# MIM model: ca (W + dw)(L + dw), at nominal 2 fF/um2 and 0.15 um, at cap high 2.23 fF/um2 and 0.245 um
def mim_pf(side):
    return {"tt": 2e-3 * (side + 0.15) ** 2, "ss_hot": 2.23e-3 * (side + 0.245) ** 2}


def instance(cell_text, name):
    for line in cell_text.splitlines():
        if line.split()[:1] == [name]:
            return line
    raise AssertionError("the stand-in has no %s" % name)


# LONE RUNS
# These copy the stand-in's own lines, so a change of size or bias there reaches them too.
def lone_resistors(cell_text):
    lines = ["** lone Rz and Rb with %g V across" % LONE_VOLTS, "vground vss 0 0",
             "vrz o1 0 %g" % LONE_VOLTS, "vz z 0 0", "vrb ibias 0 %g" % LONE_VOLTS, "vsink sink_gate 0 0"]
    lines += [instance(cell_text, name) for name in ("XR1", "XR2", "XR3", "XR4", "XR5")]
    lines += [".control", "  op",
              "  let rz_ohm = %g/abs(i(vrz))" % LONE_VOLTS,
              "  let rb_kohm = 1e-3*%g/abs(i(vrb))" % LONE_VOLTS,
              "  echo \"rz_ohm = $&rz_ohm\"",
              "  echo \"rb_kohm = $&rb_kohm\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lone_gates(cell_text):
    lines = ["** lone XM6 and XM7, gate current at %g Hz" % GATE_HERTZ, "vground vss 0 0", "vsupply vdd 0 {vdd}"]
    lines += [instance(cell_text, name) + " ac 1" for name in ("vpg", "vng")]
    lines += [instance(cell_text, name) for name in ("vpd", "vnd", "XM6", "XM7")]
    lines += [".control", "  ac lin 1 %g %g" % (GATE_HERTZ, GATE_HERTZ)]
    for device, source in (("xm6", "vpg"), ("xm7", "vng")):
        lines += ["  let %s_gate_ff = 1e15*abs(imag(i(%s)))/(2*pi*%g)" % (device, source, GATE_HERTZ),
                  "  echo \"%s_gate_ff = $&%s_gate_ff\"" % (device, device)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def lone(deck_text, corner, folder):
    entry = plain_run.corner(corner, LIMITS)
    return plain_run.figures(plain_run.run(plain_run.compose(deck_text, entry), folder))


class OtaOpBench(unittest.TestCase):
    def figures(self, corner="tt", **cell):
        with tempfile.TemporaryDirectory() as folder:
            return cells.run_bench("ota_op.spice", cells.with_devices(**cell), folder, corner)

    def test_every_device_and_node(self):
        values = self.figures()
        for device in DEVICES:
            for figure in FIGURES:
                self.assertIn("%s_%s" % (device, figure), values)
        for node in NODES:
            self.assertIn(node + "_v", values)
        for figure in ("cc_pf", "cb_pf", "rz_ohm", "rb_kohm"):
            self.assertIn(figure, values)

    def test_thresholds_are_magnitudes(self):
        values = self.figures()
        for device in DEVICES:
            self.assertGreater(values[device + "_vth_v"], 0.2)

    def test_capacitances_are_positive(self):
        values = self.figures()
        for device in DEVICES:
            for figure in ("cgg_ff", "cgs_ff", "cgso_ff", "cgdo_ff", "cjd_ff", "cjs_ff"):
                self.assertGreater(values["%s_%s" % (device, figure)], 0, device + "_" + figure)

    def test_sink_gate_carries_no_current(self):
        values = self.figures()
        self.assertAlmostEqual(values["sink_gate_v"], values["ibias_v"], delta=1e-6)

    def test_mim_against_the_model(self):
        for corner in ("tt", "ss_hot"):
            values = self.figures(corner)
            self.assertAlmostEqual(values["cc_pf"], mim_pf(cells.CC_SIDE)[corner], delta=1e-6)
            self.assertAlmostEqual(values["cb_pf"], mim_pf(cells.CB_SIDE)[corner], delta=1e-6)

    def test_resistors_against_a_lone_run(self):
        cell_text = cells.with_devices()
        for corner in ("tt", "ss_hot", "ff_cold"):
            with tempfile.TemporaryDirectory() as folder:
                bench = cells.run_bench("ota_op.spice", cell_text, folder, corner)
                held = lone(lone_resistors(cell_text), corner, folder + "/lone")
            for figure in ("rz_ohm", "rb_kohm"):
                self.assertAlmostEqual(bench[figure] / held[figure], 1, delta=RESISTOR_TOLERANCE,
                                       msg="%s at %s" % (figure, corner))

    def test_gate_capacitance_against_a_lone_run(self):
        cell_text = cells.with_devices()
        with tempfile.TemporaryDirectory() as folder:
            bench = cells.run_bench("ota_op.spice", cell_text, folder)
            held = lone(lone_gates(cell_text), "tt", folder + "/lone")
        for device in ("xm6", "xm7"):
            total = sum(bench["%s_%s" % (device, figure)] for figure in ("cgg_ff", "cgso_ff", "cgdo_ff"))
            self.assertAlmostEqual(held[device + "_gate_ff"] / total, 1, delta=GATE_TOLERANCE, msg=device)

    def test_triode_margin_is_negative(self):
        for device in ("xm5", "xm6"):
            values = self.figures(triode_device=device)
            self.assertLess(values[device + "_margin_mv"], 0)
            self.assertGreater(values["xm1_margin_mv"], 0)
            self.assertGreater(values["xm3_margin_mv"], 0)

    # COMPENSATION
    # The bench's gm_II, k, Rz limit, crossover and zero are formed again here from the
    # gm, capacitances and Rz that it prints, so a swapped term or a factor of 2 shows.
    def check_compensation(self, values):
        cgg7 = sum(values["xm7_" + name] for name in ("cgg_ff", "cgso_ff", "cgdo_ff")) * 1e-15
        cb = values["cb_pf"] * 1e-12
        cc = values["cc_pf"] * 1e-12
        gm1 = (values["xm1_gm_us"] + values["xm2_gm_us"]) / 2 * 1e-6
        k = cb / (cb + cgg7)
        gm_ii = values["xm6_gm_us"] * 1e-6 + k * values["xm7_gm_us"] * 1e-6
        limit = 1 / gm_ii + 1 / (2 * gm1)
        for name, expected in (("k_sink", k), ("gm_ii_us", gm_ii * 1e6), ("rz_limit_ohm", limit),
                               ("gm1_us", gm1 * 1e6),
                               ("crossover_mhz", gm1 / (2 * math.pi * cc) / 1e6),
                               ("rz_margin_ohm", limit - values["rz_ohm"])):
            self.assertAlmostEqual(values[name] / expected, 1, delta=1e-4, msg=name)
        lead = values["rz_ohm"] - 1 / gm_ii
        zero = 1 / (2 * math.pi * cc * abs(lead)) / 1e6
        if lead > 0:
            self.assertAlmostEqual(values["zero_mhz"] / zero, 1, delta=1e-4)
            self.assertNotIn("rhp_zero_mhz", values)
        else:
            self.assertAlmostEqual(values["rhp_zero_mhz"] / zero, 1, delta=1e-4)
            self.assertNotIn("zero_mhz", values)

    def test_right_half_plane_zero(self):
        values = self.figures()
        self.assertIn("rhp_zero_mhz", values)
        self.check_compensation(values)

    def test_left_half_plane_zero_within_the_limit(self):
        values = self.figures(rz_length=40)
        self.assertIn("zero_mhz", values)
        self.assertGreater(values["rz_margin_ohm"], 0)
        self.check_compensation(values)

    def test_rz_past_its_limit(self):
        values = self.figures(rz_length=50)
        self.assertLess(values["rz_margin_ohm"], 0)
        self.check_compensation(values)

    def test_series_device_in_triode(self):
        values = self.figures()
        self.assertGreater(values["xm9_ohm"], 0)

    def test_offset_just_inside(self):
        for offset in (0.049, -0.049):
            self.assertIn("xm1_margin_mv", self.figures(offset_v=offset))

    def test_offset_just_outside(self):
        for offset in (0.051, -0.051):
            self.assertEqual(self.figures(offset_v=offset), {})


# SG13G2
SG13G2_DEVICES = cells.SG13G2_NMOS + cells.SG13G2_PMOS
SG13G2_NODES = NODES + ("rz_mid", "sink", "cascode", "pbias")
SG13G2_LIMITS = cells.KITS[cells.SG13G2]["limits"]
# Rz of the stand-in: 2 um of rppd leaves Rz under 1/gm_II, 6 um puts it between 1/gm_II and
# the limit, and 10 um past the limit.
RZ_INSIDE_UM = 6
RZ_PAST_UM = 10


# cmim_core: ca W L + cp 2 (W + L) with W and L in um, ca 1.5 fF/um2 at cap_typ and 1.1 times
# that at cap_wcs, cp 40 aF/um, times 1 + tc1 dT + tc2 dT^2 with tc1 3.6e-6 and tc2 2e-9 from 27 C.
def cmim_pf(side, corner):
    area = {"tt": 1.5e-15, "ss_hot": 1.1 * 1.5e-15}[corner]
    delta = {"tt": 0, "ss_hot": 125 - 27}[corner]
    return 1e12 * (area * side * side + 40e-18 * 4 * side) * (1 + 3.6e-6 * delta + 2e-9 * delta ** 2)


def lone_resistors_sg13g2(cell_text):
    lines = ["** lone Rz and Rb with %g V across" % LONE_VOLTS, "vground vss 0 0",
             "vrz o1 0 %g" % LONE_VOLTS, "vz z 0 0", "vrb ibias 0 %g" % LONE_VOLTS, "vsink sink_gate 0 0"]
    lines += [instance(cell_text, name) for name in ("XR1", "XR2", "XR3")]
    lines += [".control", "  op",
              "  let rz_ohm = %g/abs(i(vrz))" % LONE_VOLTS,
              "  let rb_kohm = 1e-3*%g/abs(i(vrb))" % LONE_VOLTS,
              "  echo \"rz_ohm = $&rz_ohm\"",
              "  echo \"rb_kohm = $&rb_kohm\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lone_sg13g2(deck_text, corner, folder):
    entry = plain_run.corner(corner, SG13G2_LIMITS)
    return plain_run.figures(plain_run.run(plain_run.compose(deck_text, entry), folder, cells.SG13G2))


class Sg13g2OtaOpBench(OtaOpBench):
    def figures(self, corner="tt", **cell):
        with tempfile.TemporaryDirectory() as folder:
            return cells.run_bench("ota_op.spice", cells.with_devices_sg13g2(**cell), folder, corner, cells.SG13G2)

    def test_every_device_and_node(self):
        values = self.figures()
        for device in SG13G2_DEVICES:
            for figure in FIGURES:
                self.assertIn("%s_%s" % (device, figure), values)
        for node in SG13G2_NODES:
            self.assertIn(node + "_v", values)
        for figure in ("cc_pf", "cb_pf", "rz_ohm", "rb_kohm"):
            self.assertIn(figure, values)

    def test_thresholds_are_magnitudes(self):
        values = self.figures()
        for device in SG13G2_DEVICES:
            self.assertGreater(values[device + "_vth_v"], 0.15)

    # PSP gives cgs and cgd positive, so the bench prints them as they come. cgd is tiny in
    # saturation and is left out here, as on SKY130.
    def test_capacitances_are_positive(self):
        values = self.figures()
        for device in SG13G2_DEVICES:
            for figure in ("cgg_ff", "cgs_ff", "cgso_ff", "cgdo_ff", "cjd_ff", "cjs_ff"):
                self.assertGreater(values["%s_%s" % (device, figure)], 0, device + "_" + figure)

    # The SG13G2 pair draws gate current, but sink_gate holds only Cb and XM7's gate, and a
    # lone gate at 0.29 V draws some pA, a drop of well under a microvolt across Rb.
    def test_sink_gate_carries_no_current(self):
        values = self.figures()
        self.assertAlmostEqual(values["sink_gate_v"], values["ibias_v"], delta=1e-6)

    def test_mim_against_the_model(self):
        for corner in ("tt", "ss_hot"):
            values = self.figures(corner)
            self.assertAlmostEqual(values["cc_pf"], cmim_pf(cells.SG13G2_CC_SIDE, corner), delta=1e-6)
            self.assertAlmostEqual(values["cb_pf"], cmim_pf(cells.SG13G2_CB_SIDE, corner), delta=1e-6)

    def test_resistors_against_a_lone_run(self):
        cell_text = cells.with_devices_sg13g2()
        for corner in ("tt", "ss_hot", "ff_cold"):
            with tempfile.TemporaryDirectory() as folder:
                bench = cells.run_bench("ota_op.spice", cell_text, folder, corner, cells.SG13G2)
                held = lone_sg13g2(lone_resistors_sg13g2(cell_text), corner, folder + "/lone")
            for figure in ("rz_ohm", "rb_kohm"):
                self.assertAlmostEqual(bench[figure] / held[figure], 1, delta=RESISTOR_TOLERANCE,
                                       msg="%s at %s" % (figure, corner))

    def test_gate_capacitance_against_a_lone_run(self):
        cell_text = cells.with_devices_sg13g2()
        with tempfile.TemporaryDirectory() as folder:
            bench = cells.run_bench("ota_op.spice", cell_text, folder, kit=cells.SG13G2)
            held = lone_sg13g2(lone_gates(cell_text), "tt", folder + "/lone")
        for device in ("xm6", "xm7"):
            total = sum(bench["%s_%s" % (device, figure)] for figure in ("cgg_ff", "cgso_ff", "cgdo_ff"))
            self.assertAlmostEqual(held[device + "_gate_ff"] / total, 1, delta=GATE_TOLERANCE, msg=device)
            # cgg alone misses the whole gate by more than the tolerance
            self.assertGreater(held[device + "_gate_ff"] / bench[device + "_cgg_ff"] - 1, 2 * GATE_TOLERANCE)

    def test_triode_margin_is_negative(self):
        for device in ("xm5", "xm6", "xm9"):
            values = self.figures(triode_device=device)
            self.assertLess(values[device + "_margin_mv"], 0)
            self.assertGreater(values["xm1_margin_mv"], 0)
            self.assertGreater(values["xm3_margin_mv"], 0)

    def test_left_half_plane_zero_within_the_limit(self):
        values = self.figures(rz_length=RZ_INSIDE_UM)
        self.assertIn("zero_mhz", values)
        self.assertGreater(values["rz_margin_ohm"], 0)
        self.check_compensation(values)

    def test_rz_past_its_limit(self):
        values = self.figures(rz_length=RZ_PAST_UM)
        self.assertLess(values["rz_margin_ohm"], 0)
        self.check_compensation(values)

    # Rz is all resistor on SG13G2, and XM9 is the sink's cascode, so there is no xm9_ohm.
    def test_series_device_in_triode(self):
        values = self.figures()
        self.assertNotIn("xm9_ohm", values)
        self.assertIn("xm9_margin_mv", values)


if __name__ == "__main__":
    unittest.main()
