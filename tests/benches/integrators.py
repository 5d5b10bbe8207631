"""Stand-in kirnoise_integrator cells with a known response, for the bench tests."""

import math
import pathlib
import re
import subprocess
import sys

import cells
import plain_run

PORTS = ".subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d"
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# The supply, thd and settle decks close the loop with k = 1/8, so the output centre is
# 8 times the per-cycle error. Ibias draws its 10 uA from vdd.
LOOP_K = 0.125
SWING_V = 0.4
BIAS_A = 10e-6


def switch(name, a, b, clock, conductances):
    if conductances:
        return "b%s %s %s i = v(%s, %s)*(v(%s, vss) > 0.9 ? 100 : 1e-12)" % (name, a, b, a, b, clock)
    return "%s %s %s %s vss closed" % (name, a, b, clock)


def stand_in(switch_ohm=(10, 10, 10, 10), r1_slope_ohm=0.0, offset_v=0.0, offset_phase2_v=0.0,
             idd_a=50e-6, gm=3e-3, gm_fall=None, cout=1e-12, gain=1e5, second=0.0, third=0.0,
             conductances=False, capacitance=1e-12):
    """A delaying non-inverting integrator z^-1/(1 - z^-1) on the bench's four phases.

    S1 (p1d) and S3 (p1) sample vin onto Cs against vcm, and S2 (p2d) and S4 (p2) move its
    charge onto Cf, equal to Cs, around a transconductor of gm into cout. switch_ohm gives
    the noisy resistor in series with S1 to S4. S1 gains r1_slope_ohm more at vin = vcm +
    0.4 V, and as much less at vin = vcm - 0.4 V. offset_v is the transconductor's input
    offset and so the per-cycle error at the input. offset_phase2_v adds to it while p2 is
    high. gm_fall, when given, serves a falling output. second and third bend the sampled
    input as x + second x^2 + third x^3, x being vin - vcm.

    ngspice 45 takes an sw switch as open in ac and noise analyses, whatever its control
    voltage. With conductances set, S1 to S4 are B sources of 100 S or 1 pS instead.
    """
    r1, r2, r3, r4 = switch_ohm
    lines = [PORTS, ".model closed sw vt=0.9 vh=0 ron=0.01 roff=1e12",
             "rbias ibias vss 70k noisy=0", "idd vdd vss dc %.9g" % idd_a]

    # SAMPLED INPUT
    sampled = "vin"
    if second or third:
        sampled = "bent"
        lines.append("bbend bent vss v = v(vin) + %.9g*(v(vin) - v(vcm))**2 + %.9g*(v(vin) - v(vcm))**3"
                     % (second, third))

    # SWITCHES
    # The slope of S1 is a source of i(vs1) times a resistance, so that it adds no noise.
    lines += [switch("s1", sampled, "n1", "p1d", conductances), "r1 n1 m1 %.9g" % r1]
    if r1_slope_ohm:
        lines += ["vs1 m1 m1b 0",
                  "bs1 m1b cs_bot v = i(vs1)*%.9g*(v(vin) - v(vcm))/%.9g" % (r1_slope_ohm, SWING_V)]
    else:
        lines.append("vs1 m1 cs_bot 0")
    lines += [switch("s2", "cs_bot", "n2", "p2d", conductances), "r2 n2 vcm %.9g" % r2,
              switch("s3", "cs_top", "n3", "p1", conductances), "r3 n3 vcm %.9g" % r3,
              switch("s4", "cs_top", "n4", "p2", conductances), "r4 n4 vg %.9g" % r4]

    # CAPACITORS
    # With every switch open at the start, the 1 Tohm leak across Cf keeps the operating point
    # near vcm. Its time constant is 1 s.
    lines += ["ccs cs_top cs_bot %.9g" % capacitance, "ccf vg vout %.9g" % capacitance,
              "rleak vg vout 1e12 noisy=0"]

    # TRANSCONDUCTOR
    reference = "v(vcm) + %.9g" % offset_v
    if offset_phase2_v:
        reference += " + %.9g*(v(p2, vss) > 0.9 ? 1 : 0)" % offset_phase2_v
    lines.append("bref ref vss v = %s" % reference)
    if gm_fall is None:
        lines.append("gamp vss vout ref vg %.9g" % gm)
    else:
        lines.append("bamp vss vout i = v(ref, vg) > 0 ? %.9g*v(ref, vg) : %.9g*v(ref, vg)" % (gm, gm_fall))
    lines += ["rout vout vcm %.9g noisy=0" % (gain / gm), "cout vout vss %.9g" % cout, ".ends"]
    return "\n".join(lines) + "\n"


# SG13G2
# SG13G2's S1 sits in the bootstrapped switch xs1, a kirnoise_bootstrap whose inner nodes
# the switch bench writes out. The stand-in keeps S1's switch and resistor beside xs1 and
# holds the inner nodes by sources: gate at a + clk, top at a + vdd, the rest at ground.
# XM1 sits with its channel shorted on top and XM9 on gate, so that the stress post finds
# a gate and a drain on the node gate.
SG13G2_VCM = 0.55
SG13G2_SWING = 0.25
SG13G2_LIMITS = cells.ROOT / "signoff/integrator_sg13g2.limits.toml"
SG13G2_BENCHES = cells.ROOT / "benches/sg13g2"


def bootstrapped(r1_slope_ohm=0.0, **options):
    """stand_in with a stand-in kirnoise_bootstrap xs1 beside S1.

    S1 gains r1_slope_ohm more at vin = vcm + 0.25 V and as much less at vcm - 0.25 V.
    """
    lines = stand_in(r1_slope_ohm=r1_slope_ohm * SWING_V / SG13G2_SWING, **options).splitlines()
    lines.insert(1, "xs1 vdd vss p1d vin cs_bot kirnoise_bootstrap")
    booster = [".subckt kirnoise_bootstrap vdd vss clk a b",
               "bgate gate vss v = v(a) + v(clk)", "btop top vss v = v(a) + v(vdd)"]
    booster += ["r%s %s vss 1meg" % (node, node) for node in ("bottom", "drive", "clk_bar", "late", "pull")]
    booster += ["XM1 top gate top vss sg13_lv_nmos w=1u l=1u ng=1 m=1",
                "XM9 gate vdd gate vss sg13_lv_nmos w=1u l=1u ng=1 m=1", ".ends"]
    return "\n".join(lines + booster) + "\n"


def run_sg13g2(deck, cell_text, folder, corner="tt", params=()):
    """The figures and the log of an SG13G2 deck on a stand-in."""
    cell = cells.write_cell(cell_text, folder)
    entry = plain_run.corner(corner, SG13G2_LIMITS)
    text = plain_run.compose((SG13G2_BENCHES / deck).read_text(), entry, cell, params)
    log = plain_run.run(text, pathlib.Path(folder) / "run", plain_run.kit_of(entry))
    return plain_run.figures(log), log


def command_sg13g2(deck, netlist, folder, *options, corner="tt"):
    """plain_run.py on an SG13G2 deck as a user runs it from the repository root."""
    arguments = [sys.executable, str(cells.SCRIPTS / "plain_run.py"), str(SG13G2_BENCHES / deck),
                 "--limits", str(SG13G2_LIMITS), "--corner", corner, "--netlist", str(netlist),
                 "--out", str(pathlib.Path(folder) / "run")]
    return subprocess.run(arguments + list(options), cwd=cells.ROOT, capture_output=True, text=True)


# HAND VALUES
def kt_over_c_uv(temp, capacitance=1e-12):
    return 1e6 * math.sqrt(BOLTZMANN * (temp + ZERO_CELSIUS) / capacitance)


def settle_ns(gm, capacitance=1e-12, cout=1e-12):
    """Time from p2 rising until vout stays within 0.1% of the step.

    Cs first pulls vout the wrong way by C/(2 cout + C) of the step. The rest is one pole of
    (2 cout + C)/gm, since feedback through Cf takes half of vout to vg.
    """
    tau = (2 * cout + capacitance) / gm
    return 1e9 * tau * math.log(1000 * (2 * cout + 2 * capacitance) / (2 * cout + capacitance))


def loop_gain(theta):
    """|z^-1/(1 - (1 - k) z^-1)| at z = exp(j theta), from the bench input to vout."""
    return 1 / abs(1 - (1 - LOOP_K) * complex(math.cos(theta), -math.sin(theta)))


def thd_db(fundamental, second, third):
    """THD of the stand-in in the bench loop, to first order in second and third.

    The sampled error is vout's change per cycle, 2 SWING_V sin(theta/2) in amplitude. Its
    harmonics reach vout through the loop at their own frequency.
    """
    theta = 2 * math.pi * fundamental / 64
    error = 2 * SWING_V * math.sin(theta / 2)
    harmonic2 = second * error ** 2 / 2 * loop_gain(2 * theta)
    harmonic3 = third * error ** 3 / 4 * loop_gain(3 * theta)
    return 10 * math.log10((harmonic2 ** 2 + harmonic3 ** 2) / SWING_V ** 2)


# RUNS
def run_bench(deck, cell_text, folder, corner="tt"):
    """The figures and the log of the deck on the stand-in."""
    log = cells.run_log(deck, cell_text, folder, corner)
    return plain_run.figures(log), log


def command(deck, cell_text, folder, *options, corner="tt"):
    """plain_run.py as a user runs it from the repository root."""
    cell = cells.write_cell(cell_text, folder)
    arguments = [sys.executable, str(cells.SCRIPTS / "plain_run.py"), str(cells.BENCHES / deck),
                 "--corner", corner, "--netlist", str(cell), "--out", str(pathlib.Path(folder) / "run")]
    return subprocess.run(arguments + list(options), cwd=cells.ROOT, capture_output=True, text=True)


def reasons(log):
    return [line.strip() for line in log.splitlines() if re.match(r"^\s*no figures:", line)]
