"""Voltage stress on the devices of S1's booster, from the waveforms of a switch bench run."""

import itertools
import math
import os
import pathlib
import re
import sys

import capacitor_probe

INTEGRATOR = "kirnoise_integrator"
BOOSTER = "kirnoise_bootstrap"
INSTANCE = "xdut"
GATE = "gate"
RUNS = (("low", "stress_low.txt"), ("high", "stress_high.txt"))
GROUND = ("0", "gnd")
MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
MOS_TERMINALS = ("drain", "gate", "source", "bulk")


class StressError(Exception):
    pass


# NETLIST
def cell(every, name):
    starts = [index for index, statement in enumerate(every)
              if statement.name == ".subckt" and len(statement.words) > 1
              and statement.words[1].lower() == name]
    if not starts:
        raise StressError("no subckt %s in the netlist" % name)
    if len(starts) > 1:
        raise StressError("subckt %s appears %d times" % (name, len(starts)))
    header = every[starts[0]]
    body = []
    for statement in every[starts[0] + 1:]:
        if statement.name == ".ends":
            return capacitor_probe.ports(header), body
        if statement.name in (".subckt", ".end"):
            raise StressError("line %d: %s inside subckt %s" % (statement.number, statement.name, name))
        body.append(statement)
    raise StressError("subckt %s has no .ends" % name)


def plain(words):
    return [word.lower() for word in words if "=" not in word]


# Each element's terminals in netlist order as (role, net). A MOS names its terminals by
# role, any other element by net. Ideal elements never sit in a design, but a stand-in
# cell may hold them, so they count like any other device.
NODE_COUNTS = {"m": 4, "e": 4, "g": 4, "s": 4}
TWO_TERMINALS = "bcdfhilrv"


def terminals(statement):
    words = plain(statement.words)
    kind = statement.name[0]
    if kind == "x":
        if len(words) < 3:
            raise StressError("line %d: %s has no terminals" % (statement.number, statement.name))
        nodes, model = words[1:-1], words[-1]
        if MOS.match(model):
            if len(nodes) != 4:
                raise StressError("line %d: %s has %d terminals, not 4" % (statement.number, statement.name, len(nodes)))
            return list(zip(MOS_TERMINALS, nodes)), True
        return [(node, node) for node in nodes], False
    count = NODE_COUNTS.get(kind, 2 if kind in TWO_TERMINALS else 0)
    if not count or len(words) < count + 1:
        raise StressError("line %d: cannot read the terminals of %s" % (statement.number, statement.name))
    nodes = words[1:count + 1]
    if kind == "m":
        return list(zip(MOS_TERMINALS, nodes)), True
    return [(node, node) for node in nodes], False


def instances(body, model):
    return [statement for statement in body
            if statement.name.startswith("x") and plain(statement.words)[-1:] == [model]]


def devices(netlist_text, bench_text):
    """Each booster device with its terminals as (role, local net, bench node)."""
    try:
        every = capacitor_probe.statements(netlist_text)
        booster_ports, booster_body = cell(every, BOOSTER)
        integrator_ports, integrator_body = cell(every, INTEGRATOR)
        bench = capacitor_probe.statements(bench_text)
    except capacitor_probe.ProbeError as error:
        raise StressError(str(error))

    placed = instances(integrator_body, BOOSTER)
    if len(placed) != 1:
        raise StressError("%s holds %d instances of %s, not 1" % (INTEGRATOR, len(placed), BOOSTER))
    booster = placed[0]
    booster_nets = plain(booster.words)[1:-1]
    if len(booster_nets) != len(booster_ports):
        raise StressError("%s connects %d nets to the %d ports of %s"
                          % (booster.name, len(booster_nets), len(booster_ports), BOOSTER))

    top = [statement for statement in instances(bench, INTEGRATOR) if statement.name == INSTANCE]
    if len(top) != 1:
        raise StressError("the bench holds %d instances %s of %s, not 1" % (len(top), INSTANCE, INTEGRATOR))
    top_nets = plain(top[0].words)[1:-1]
    if len(top_nets) != len(integrator_ports):
        raise StressError("%s connects %d nets to the %d ports of %s"
                          % (INSTANCE, len(top_nets), len(integrator_ports), INTEGRATOR))

    def bench_node(net):
        if net in booster_ports:
            net = booster_nets[booster_ports.index(net)]
            if net in integrator_ports:
                return top_nets[integrator_ports.index(net)]
            return "%s.%s" % (INSTANCE, net)
        return "%s.%s.%s" % (INSTANCE, booster.name, net)

    found = []
    for statement in booster_body:
        if statement.name.startswith("."):
            continue
        roles, is_mos = terminals(statement)
        found.append({"name": statement.name.upper(), "mos": is_mos,
                      "terminals": [(role, net, bench_node(net)) for role, net in roles]})
    if not found:
        raise StressError("subckt %s holds no device" % BOOSTER)
    return found


# WAVEFORMS
def waveforms(text, source):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise StressError("%s: fewer than two time points" % source)
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise StressError("%s: the header does not start with time" % source)
    if len(set(names)) != len(names):
        raise StressError("%s: a vector appears twice in the header" % source)
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise StressError("%s: line %d has %d values for %d vectors" % (source, number, len(fields), len(names)))
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise StressError("%s: line %d: %r is not a number" % (source, number, field))
            if not math.isfinite(value):
                raise StressError("%s: line %d: %s is %s" % (source, number, name, field))
            columns[name].append(value)
    return columns


def voltage(columns, node, source):
    if node in GROUND:
        return [0.0] * len(columns["time"])
    name = "v(%s)" % node
    if name not in columns:
        raise StressError("%s has no waveform of node %s" % (source, node))
    return columns[name]


# STRESS
def largest(first, second, times):
    index = max(range(len(times)), key=lambda at: abs(first[at] - second[at]))
    return abs(first[index] - second[index]), times[index]


def pair_kind(device, first, second):
    """'gate' for the gate to bulk of a MOS gated by the booster's gate node, 'junction' for the
    drain or source to bulk of a MOS whose drain or source is that node, else None."""
    if not device["mos"]:
        return None
    roles = {first[0]: first[1], second[0]: second[1]}
    if "bulk" not in roles:
        return None
    if roles.get("gate") == GATE:
        return "gate"
    if roles.get("drain") == GATE or roles.get("source") == GATE:
        return "junction"
    return None


def stress(found, runs):
    """Every terminal pair of every device with its largest voltage over the runs."""
    pairs = []
    for device in found:
        for first, second in itertools.combinations(device["terminals"], 2):
            if first[1] == second[1]:
                continue
            best = None
            for run, columns, source in runs:
                value, time = largest(voltage(columns, first[2], source), voltage(columns, second[2], source),
                                      columns["time"])
                if best is None or value > best["volts"]:
                    best = {"volts": value, "run": run, "time": time}
            pairs.append(dict(best, device=device["name"], first=first[0], second=second[0],
                              kind=pair_kind(device, first, second)))
    if not pairs:
        raise StressError("no device of %s has two distinct terminals" % BOOSTER)
    return pairs


# kind None picks among the pairs that are neither kind.
def pick(pairs, kind):
    chosen = [pair for pair in pairs if pair["kind"] == kind]
    if not chosen:
        return None
    return max(chosen, key=lambda pair: pair["volts"])


def describe(pair):
    return "%s %s to %s %.4f V, vin at the %s end, %.2f ns" % (
        pair["device"], pair["first"], pair["second"], pair["volts"], pair["run"], 1e9 * pair["time"])


def report(netlist_text, bench_text, runs):
    found = devices(netlist_text, bench_text)
    pairs = stress(found, runs)
    supply = max(max(voltage(columns, "vdd", source)) for _, columns, source in runs)

    lines = ["booster stress, the largest voltage between two terminals of each device"]
    for device in found:
        own = [pair for pair in pairs if pair["device"] == device["name"]]
        if own:
            lines.append("  " + describe(max(own, key=lambda pair: pair["volts"])))
    lines.append("largest vdd in the runs %.4f V" % supply)

    figures = []
    every = max(pairs, key=lambda pair: pair["volts"])
    lines.append("largest stress: " + describe(every))
    figures.append(("stress_largest_v", every["volts"]))

    gate = pick(pairs, "gate")
    if gate is None:
        raise StressError("no MOS of %s has its gate on node %s" % (BOOSTER, GATE))
    lines.append("largest gate to bulk: " + describe(gate))
    figures.append(("gate_to_bulk_v", gate["volts"]))

    junction = pick(pairs, "junction")
    if junction is None:
        raise StressError("no MOS of %s has its drain or source on node %s" % (BOOSTER, GATE))
    lines.append("largest drain or source to bulk on node %s: %s" % (GATE, describe(junction)))
    figures.append(("drain_to_bulk_v", junction["volts"]))

    rest = pick(pairs, None)
    if rest is None:
        raise StressError("every terminal pair of %s is a gate or junction pair of node %s" % (BOOSTER, GATE))
    lines.append("largest of the other pairs: " + describe(rest))
    figures.append(("stress_other_v", rest["volts"]))

    lines += ["%s = %.6g" % figure for figure in figures]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0]) if argv else None
    if folder is None and os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if folder is None:
            raise StressError("no folder given and SIGNOFF_DIR is not set")
        if not netlist:
            raise StressError("SIGNOFF_NETLIST is not set, so the booster's devices are unknown")
        path = pathlib.Path(netlist)
        if not path.is_file():
            raise StressError("no netlist %s" % path)
        bench = folder / "run.sp"
        if not bench.is_file():
            raise StressError("no bench deck %s" % bench)
        runs = []
        for run, name in RUNS:
            source = folder / name
            if not source.is_file():
                raise StressError("no waveform file %s" % source)
            runs.append((run, waveforms(source.read_text(), name), name))
        lines = report(path.read_text(), bench.read_text(), runs)
    except (StressError, OSError) as error:
        print("booster_stress: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
