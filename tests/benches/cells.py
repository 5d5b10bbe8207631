"""Stand-in kirnoise_ota cells with a known response, for the bench tests."""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches/sky130"
SCRIPTS = ROOT / "benches"
sys.path.insert(0, str(SCRIPTS))

# Each kit's committed decks, locked limits and the common mode its decks set.
KITS = {
    "sky130": {"benches": BENCHES, "limits": ROOT / "signoff/integrator_sky130.limits.toml", "vcm": 0.9},
    "ihp-sg13g2": {"benches": ROOT / "benches/sg13g2", "limits": ROOT / "signoff/integrator_sg13g2.limits.toml",
                   "vcm": 0.55},
}
SG13G2 = "ihp-sg13g2"

PORTS = ".subckt kirnoise_ota vdd vss ibias inp inn out"
CC_SIDE = 10.0
CB_SIDE = 7.0


def behavioural(gain=1e4, poles_hz=(1e3, 50e6), offset_v=0.0):
    """Gain times one real pole per entry; a negative entry is a right-half-plane pole."""
    lines = [PORTS, "rload vdd vss 10k", "rbias ibias vss 70k",
             "voffset sense inp dc %.9g" % offset_v,
             "g0 vss n0 sense inn %.9g" % (abs(gain) * 1e-6),
             "r0 n0 vss 1e6"]
    previous = "n0"
    for index, pole in enumerate(poles_hz, start=1):
        node = "n%d" % index
        capacitance = 1 / (2 * math.pi * 1e6 * abs(pole))
        if pole > 0:
            lines += ["g%d vss %s %s vss 1e-6" % (index, node, previous), "r%d %s vss 1e6" % (index, node)]
        else:
            lines += ["g%d %s vss %s vss 1e-6" % (index, node, previous), "r%d %s vss -1e6" % (index, node)]
        lines.append("c%d %s vss %.9g" % (index, node, capacitance))
        previous = node
    lines += ["eout out vss %s vss %d" % (previous, 1 if gain > 0 else -1), ".ends"]
    return "\n".join(lines) + "\n"


def with_devices(offset_v=0.0, triode_device="xm5", pfet_gate_v=0.95, rz_length=4.5):
    """The behavioural core plus XM1 to XM8 held by their own sources, one of them in triode.

    Rz, Cc, Rb and Cb sit on the inner nodes as in the OTA. z and sink_gate have no DC path
    but their resistors, so a test current drawn from either flows through Rz or Rb alone.
    """
    body = behavioural(offset_v=offset_v).splitlines()[:-1]
    body += ["vng ng vss 0.75", "vnd nd vss 0.9", "vnt nt vss 0.05",
             "vpg vdd pg %.9g" % pfet_gate_v, "vpd vdd pd 0.9", "vpt vdd pt 0.05"]
    body += ["r%s %s vss 1meg" % (node, node) for node in ("d1", "tail")]
    body += ["vo1 o1 vss 0",
             "XR1 o1 z vss sky130_fd_pr__res_high_po_1p41 L=%.9g" % rz_length,
             "XC1 z out sky130_fd_pr__cap_mim_m3_1 W=%.9g L=%.9g" % (CC_SIDE, CC_SIDE),
             "XC2 sink_gate o1 sky130_fd_pr__cap_mim_m3_1 W=%.9g L=%.9g" % (CB_SIDE, CB_SIDE)]
    chain = ("ibias", "rb1", "rb2", "rb3", "sink_gate")
    for number, (low, high) in enumerate(zip(chain, chain[1:]), start=2):
        body.append("XR%d %s %s vss sky130_fd_pr__res_xhigh_po_0p35 L=20" % (number, high, low))
    for name in ("xm1", "xm2", "xm5", "xm7", "xm8"):
        drain = "nt" if name == triode_device else "nd"
        body.append("%s %s ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1" % (name.upper(), drain))
    # XM9 sits apart from Rz with both channel ends at 0.9 V, so that rz_ohm stays the
    # resistor's alone and xm9_ohm is a triode channel at zero drain voltage.
    body += ["vnine nine vss 0.9", "XM9 nine vdd nine vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1"]
    for name in ("xm3", "xm4", "xm6"):
        drain = "pt" if name == triode_device else "pd"
        body.append("%s %s pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2" % (name.upper(), drain))
    return "\n".join(body + [".ends"]) + "\n"


def swing(top=0.6, bottom=0.6, gain=1e4, poles_hz=(1e3,), offset_v=0.0, xm6_gate_v=0.95):
    """The behavioural core with an output that saturates within top and bottom of 0.9 V.

    The small-signal gain at level L is gain (1 - ((L - 0.9)/a)^2), a being top above 0.9 V
    and bottom below. XM6 and XM7 hang on out, so their drain voltages follow the level.
    """
    body = behavioural(gain=gain, poles_hz=poles_hz, offset_v=offset_v).splitlines()[:-2]
    last = "n%d" % len(poles_hz)
    sign = "+" if gain > 0 else "-"
    body.append("bout out vss v = 0.9 %s (v(%s) > 0.9 ? %.9g*tanh((v(%s) - 0.9)/%.9g) : %.9g*tanh((v(%s) - 0.9)/%.9g))"
                % (sign, last, top, last, top, bottom, last, bottom))
    body += ["vng ng vss 0.75", "vpg vdd pg %.9g" % xm6_gate_v,
             "XM7 out ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1",
             "XM6 out pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2"]
    return "\n".join(body + [".ends"]) + "\n"


def swing_gain_db(gain, top, bottom, level, centre=0.9):
    scale = top if level > centre else bottom
    return 20 * math.log10(abs(gain) * (1 - ((level - centre) / scale) ** 2))


# SG13G2 STAND-INS
# The same behavioural core with SG13G2's kit devices, whose names the SG13G2 decks read.
SG13G2_NMOS = ("xm1", "xm2", "xm5", "xm7", "xm8", "xm9", "xm10", "xm13")
SG13G2_PMOS = ("xm3", "xm4", "xm6", "xm14", "xm11", "xm12")
SG13G2_CC_SIDE = 20.0
SG13G2_CB_SIDE = 14.0
SG13G2_CENTRE = 0.55


def with_sink(offset_v=0.0, gate_v=0.35):
    """The behavioural core plus an SG13G2 XM7 held by its own sources, for the offset deck."""
    body = behavioural(offset_v=offset_v).splitlines()[:-1]
    body += ["vsg sg vss %.9g" % gate_v, "vsd sd vss 0.3", "XM7 sd sg vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1"]
    return "\n".join(body + [".ends"]) + "\n"


def with_devices_sg13g2(offset_v=0.0, triode_device="xm5", pfet_gate_v=0.6, rz_length=2.0):
    """The behavioural core plus XM1 to XM14 of SG13G2 held by their own sources, one in triode.

    Rz (XR1 rsil and XR2 rppd in series), Cc, Rb (XR3 rhigh) and Cb sit on the inner nodes as
    in the OTA. z and sink_gate have no DC path but their resistors, so a test current drawn
    from either flows through Rz or Rb alone.
    """
    body = behavioural(offset_v=offset_v).splitlines()[:-1]
    body += ["vng ng vss 0.45", "vnd nd vss 0.6", "vnt nt vss 0.03",
             "vpg vdd pg %.9g" % pfet_gate_v, "vpd vdd pd 0.6", "vpt vdd pt 0.03"]
    body += ["r%s %s vss 1meg" % (node, node) for node in ("d1", "tail", "sink", "cascode", "pbias", "stack")]
    body += ["vo1 o1 vss 0",
             "XR1 o1 rz_mid vss rsil w=0.5u l=2u m=1 b=0",
             "XR2 rz_mid z vss rppd w=0.5u l=%.9gu m=1 b=0" % rz_length,
             "XC1 z out cap_cmim w=%.9gu l=%.9gu m=1" % (SG13G2_CC_SIDE, SG13G2_CC_SIDE),
             "XC2 sink_gate o1 cap_cmim w=%.9gu l=%.9gu m=1" % (SG13G2_CB_SIDE, SG13G2_CB_SIDE),
             "XR3 ibias sink_gate vss rhigh w=0.5u l=24u m=1 b=0"]
    for name in SG13G2_NMOS:
        drain = "nt" if name == triode_device else "nd"
        body.append("%s %s ng vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1" % (name.upper(), drain))
    for name in SG13G2_PMOS:
        drain = "pt" if name == triode_device else "pd"
        body.append("%s %s pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1" % (name.upper(), drain))
    return "\n".join(body + [".ends"]) + "\n"


def swing_sg13g2(top=0.35, bottom=0.35, gain=1e4, poles_hz=(1e3,), offset_v=0.0, xm6_gate_v=0.6, xm9_gate_v=0.55):
    """swing() about SG13G2's vcm of 0.55 V, with XM6, XM7 and the cascodes XM9 and XM14 on out."""
    body = behavioural(gain=gain, poles_hz=poles_hz, offset_v=offset_v).splitlines()[:-2]
    last = "n%d" % len(poles_hz)
    sign = "+" if gain > 0 else "-"
    centre = SG13G2_CENTRE
    body.append("bout out vss v = %g %s (v(%s) > %g ? %.9g*tanh((v(%s) - %g)/%.9g) : %.9g*tanh((v(%s) - %g)/%.9g))"
                % (centre, sign, last, centre, top, last, centre, top, bottom, last, centre, bottom))
    body += ["vng ng vss 0.4", "vcg cg vss %.9g" % xm9_gate_v, "vpg vdd pg %.9g" % xm6_gate_v,
             "XM7 out ng vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1",
             "XM9 out cg vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1",
             "XM6 out pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1",
             "XM14 out pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1"]
    return "\n".join(body + [".ends"]) + "\n"


def response(gain, poles_hz, frequency):
    magnitude = abs(gain)
    lag = 0.0
    for pole in poles_hz:
        ratio = frequency / abs(pole)
        magnitude /= math.hypot(1, ratio)
        lag += math.degrees(math.atan(ratio)) * (1 if pole > 0 else -1)
    return magnitude, lag


def expected(gain, poles_hz):
    """UGBW in Hz and PM in degrees as the bench defines them (lag taken from 1 Hz)."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if response(gain, poles_hz, middle)[0] > 1:
            low = middle
        else:
            high = middle
    ugbw = math.sqrt(low * high)
    lag = response(gain, poles_hz, ugbw)[1] - response(gain, poles_hz, 1.0)[1]
    return ugbw, 180 - lag


def write_cell(cell_text, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "cell.spice"
    cell.write_text(cell_text)
    return cell


def run_log(deck, cell_text, folder, corner="tt", kit="sky130"):
    import plain_run

    cell = write_cell(cell_text, folder)
    entry = plain_run.corner(corner, KITS[kit]["limits"])
    text = plain_run.compose((KITS[kit]["benches"] / deck).read_text(), entry, cell)
    return plain_run.run(text, pathlib.Path(folder) / "run", kit)


def run_bench(deck, cell_text, folder, corner="tt", kit="sky130"):
    import plain_run

    return plain_run.figures(run_log(deck, cell_text, folder, corner, kit))
