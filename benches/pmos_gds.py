"""ota_ac again with each PMOS's output conductance raised to that of an NMOS (R44).

The kit's users report SG13G2's lv PMOS output conductance as unphysically low, and the OTA's
gain leans on it (the loads XM3 and XM4, the second stage XM6). This check gives each PMOS the
gds of an NMOS of the same W, L and fingers that carries the same current at the same drain
voltage, and runs the ota_ac deck again.

1. The ota_op deck gives every device's current and gds and every node voltage.
2. One deck per PMOS holds an NMOS of the PMOS's own parameters, its source and bulk at ground
   and its drain at the PMOS's |vds|, and servoes its gate until it carries the PMOS's current.
   Its gds is the NMOS value.
3. The ota_ac deck runs with a resistor R = 1/(gds_n - gds_p) from each PMOS's drain to its own
   source, in series with a source that holds the PMOS's operating-point Vds. It carries no
   current at the operating point, so the bias stays where it was and only the slope between
   drain and source changes, also for the cascode XM14, whose source is not at AC ground. A
   PMOS whose gds already reaches the NMOS value gets none.

The ota_ac deck prints its figures for both runs, the second with the prefix pessimistic_.
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import device_noise  # noqa: E402
import plain_run  # noqa: E402

# A replica must carry the PMOS's current within this fraction, at its |vds| within this voltage.
CURRENT_TOLERANCE = 0.01
VOLTAGE_TOLERANCE = 1e-3
GATE_SWEEP_V = 1.5
GATE_STEP_V = 1e-3
# The OTA's ports as the ota_ac deck connects them (xdut vdd 0 ibias inp inn out).
PORTS = {"vdd": "vdd", "vss": "0", "ibias": "ibias", "inp": "inp", "inn": "inn", "out": "out"}
# The NMOS that stands for each PMOS model, and its operating-point vectors.
REPLICAS = {
    "sg13_lv_pmos": {"model": "sg13_lv_nmos", "path": "n.xn.nsg13_lv_nmos", "current": "ids"},
}


class GdsError(Exception):
    pass


def pmos_devices(netlist_text):
    try:
        found = device_noise.devices(netlist_text)
    except device_noise.NoiseError as error:
        raise GdsError(str(error))
    pmos = {name: device for name, device in found.items() if device["model"] in REPLICAS}
    if not pmos:
        raise GdsError("no PMOS transistor (%s) in the netlist" % ", ".join(sorted(REPLICAS)))
    return pmos


def voltage(node, op):
    try:
        return device_noise.node_voltage(node, op)
    except device_noise.NoiseError as error:
        raise GdsError(str(error))


def operating_point(name, device, op):
    """The PMOS's current in A, gds in S and |vds| in V from the ota_op figures."""
    for key in ("%s_id_ua" % name, "%s_gds_us" % name):
        if key not in op:
            raise GdsError("the operating point has no %s" % key)
    drain, source = voltage(device["nodes"][0], op), voltage(device["nodes"][2], op)
    return abs(op["%s_id_ua" % name]) * 1e-6, op["%s_gds_us" % name] * 1e-6, abs(source - drain)


def replica_deck(name, device, current, vds):
    """An NMOS of the PMOS's parameters with its drain held at vds, its gate found by a sweep.

    The DC sweep of the gate finds where the drain current reaches the PMOS's, and an op at
    that gate gives the replica's gds. A feedback servo on the gate can also settle with the
    gate far below ground and the junctions carrying the current, which the sweep cannot.
    """
    replica = REPLICAS[device["model"]]
    path = replica["path"]
    lines = [
        "** pmos_gds NMOS replica of %s" % name,
        "vdrain d 0 %.9g" % vds,
        "vgate g 0 0",
        "xn d g 0 0 %s %s" % (replica["model"], device["params"]),
        ".control",
        "  dc vgate 0 %g %g" % (GATE_SWEEP_V, GATE_STEP_V),
        "  let drain_a = -i(vdrain)",
        "  meas dc gate_v when drain_a=%.9g cross=1 >> measures.txt" % current,
        "  alter vgate dc = $&gate_v",
        "  op",
        "  let gds = @%s[gds]" % path,
        "  let id = @%s[%s]" % (path, replica["current"]),
        "  let vds = v(d)",
        '  echo "gds = $&gds"',
        '  echo "id = $&id"',
        '  echo "vds = $&vds"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def replica_gds(values, current, vds):
    missing = [key for key in ("gds", "id", "vds") if key not in values]
    if missing:
        raise GdsError("the replica printed no %s" % ", ".join(missing))
    if abs(abs(values["id"]) / current - 1) > CURRENT_TOLERANCE:
        raise GdsError("the replica carries %g A against %g A" % (abs(values["id"]), current))
    if abs(values["vds"] - vds) > VOLTAGE_TOLERANCE:
        raise GdsError("the replica's drain sits at %g V against %g V" % (values["vds"], vds))
    if values["gds"] <= 0:
        raise GdsError("the replica's gds is %g S" % values["gds"])
    return values["gds"]


def resistance(gds_p, gds_n):
    """The resistor that raises gds_p to gds_n, or None when gds_p already reaches it."""
    if gds_n <= gds_p:
        return None
    return 1 / (gds_n - gds_p)


def check_rows(rows):
    if all(row["r_ohm"] is None for row in rows.values()):
        raise GdsError("no PMOS has a gds below its NMOS replica's, so there is nothing to raise")


def bench_node(node):
    return PORTS.get(node, "xdut.%s" % node)


def resistor_lines(rows, op):
    lines = []
    for name, row in rows.items():
        if row["r_ohm"] is None:
            continue
        drain, source = row["nodes"][0], row["nodes"][2]
        lines += ["rpmos_%s %s pmos_hold_%s %.9g" % (name, bench_node(drain), name, row["r_ohm"]),
                  "vpmos_%s pmos_hold_%s %s %.9g" % (name, name, bench_node(source),
                                                     voltage(drain, op) - voltage(source, op))]
    return lines


def with_lines(deck_text, lines):
    """The deck with element lines before its last .end line."""
    text = deck_text.splitlines()
    ends = [index for index, line in enumerate(text) if line.strip().lower() == ".end"]
    if not ends:
        raise GdsError("the ac deck has no .end line")
    return "\n".join(text[:ends[-1]] + lines + text[ends[-1]:]) + "\n"


def measure(netlist, op_deck, ac_deck, entry, folder):
    kit = plain_run.kit_of(entry)
    folder = pathlib.Path(folder)
    op = plain_run.figures(plain_run.run(plain_run.compose(op_deck, entry, netlist), folder / "op", kit))
    rows = {}
    for name, device in sorted(pmos_devices(pathlib.Path(netlist).read_text()).items()):
        current, gds_p, vds = operating_point(name, device, op)
        text = plain_run.compose(replica_deck(name, device, current, vds), entry)
        values = plain_run.figures(plain_run.run(text, folder / ("replica_" + name), kit))
        gds_n = replica_gds(values, current, vds)
        rows[name] = {"nodes": device["nodes"], "id": current, "vds": vds, "gds_p": gds_p, "gds_n": gds_n,
                      "r_ohm": resistance(gds_p, gds_n)}
    check_rows(rows)
    nominal = plain_run.figures(plain_run.run(plain_run.compose(ac_deck, entry, netlist), folder / "nominal", kit))
    pessimistic_deck = with_lines(ac_deck, resistor_lines(rows, op))
    pessimistic = plain_run.figures(plain_run.run(plain_run.compose(pessimistic_deck, entry, netlist),
                                                  folder / "pessimistic", kit))
    for name, values in (("nominal", nominal), ("pessimistic", pessimistic)):
        if "gain_db" not in values:
            raise GdsError("the %s ota_ac run printed no gain_db, see %s" % (name, folder / name / "run.log"))
    figures = dict(nominal)
    figures.update({"pessimistic_" + key: value for key, value in pessimistic.items()})
    figures["gain_loss_db"] = nominal["gain_db"] - pessimistic["gain_db"]
    return rows, figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--op-deck", required=True)
    parser.add_argument("--ac-deck", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default=str(plain_run.LIMITS), metavar="FILE")
    args = parser.parse_args(argv)
    try:
        entry = plain_run.corner(args.corner, args.limits)
        rows, figures = measure(args.netlist, pathlib.Path(args.op_deck).read_text(),
                                pathlib.Path(args.ac_deck).read_text(), entry, args.out)
    except (GdsError, plain_run.RunError, OSError) as error:
        print("pmos_gds: %s" % error, file=sys.stderr)
        return 1
    print("| Device | ID (uA) | abs(Vds) (V) | gds PMOS (uS) | gds NMOS (uS) | NMOS/PMOS | R (kohm) |")
    print("|---|---|---|---|---|---|---|")
    for name, row in rows.items():
        r_text = "none" if row["r_ohm"] is None else "%.2f" % (row["r_ohm"] / 1e3)
        print("| %s | %.2f | %.3f | %.3f | %.3f | %.2f | %s |"
              % (name.upper(), row["id"] * 1e6, row["vds"], row["gds_p"] * 1e6, row["gds_n"] * 1e6,
                 row["gds_n"] / row["gds_p"], r_text))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
