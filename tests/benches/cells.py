"""Stand-in kirnoise_ota cells with a known response, for the bench tests."""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches/sky130"
SCRIPTS = ROOT / "benches"
sys.path.insert(0, str(SCRIPTS))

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


def swing_gain_db(gain, top, bottom, level):
    scale = top if level > 0.9 else bottom
    return 20 * math.log10(abs(gain) * (1 - ((level - 0.9) / scale) ** 2))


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


def run_log(deck, cell_text, folder, corner="tt"):
    import plain_run

    cell = write_cell(cell_text, folder)
    entry = plain_run.corner(corner, ROOT / "signoff/integrator_sky130.limits.toml")
    text = plain_run.compose((BENCHES / deck).read_text(), entry, cell)
    return plain_run.run(text, pathlib.Path(folder) / "run")


def run_bench(deck, cell_text, folder, corner="tt"):
    import plain_run

    return plain_run.figures(run_log(deck, cell_text, folder, corner))
