"""Wiring capacitance of named nets in an extracted netlist, in fF, as a Markdown table."""

import argparse
import math
import pathlib
import re
import sys

import capacitor_probe

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)

# Magic names the pieces of a net that it extracts with wire resistance after the
# net, such as vdd__label6xt97 or xota_tail__a_10752_2265t29.
PIECE = re.compile(r"^(.+?)__.")

class CouplingError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CouplingError("%s: capacitance %r is not a number" % (where, text))
    number = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number) or number < 0:
        raise CouplingError("%s: capacitance %r is negative or not finite" % (where, text))
    return number


# Anything after the value, such as a multiplier, is refused rather than guessed.
# Magic ends the line of a floating node with **FLOATING, which counts for nothing.
def capacitor(words, where):
    if words[-1] == "**FLOATING":
        words = words[:-1]
    if len(words) != 4:
        raise CouplingError("%s: capacitor line %r is not a name, two nodes and a value"
                            % (where, " ".join(words)))
    return words[1].lower(), words[2].lower(), value(words[3], where)


# signoff extracts a cell flat, so its file holds one subcircuit. An instance of a
# subcircuit of the same file would hide capacitors below it, and is refused.
def read(text, source):
    """The capacitors and every node of the netlist's one subcircuit."""
    try:
        every = capacitor_probe.statements(text)
        headers = [statement for statement in every if statement.name == ".subckt"]
        if len(headers) != 1:
            raise CouplingError("%s: %d subcircuits where signoff extracts one flat cell"
                                % (source, len(headers)))
        cells = {word.lower() for statement in headers for word in statement.words[1:2]}
        capacitors = []
        nodes = set(capacitor_probe.ports(headers[0]))
        for statement in every:
            where = "%s:%d" % (source, statement.number)
            if statement.name.startswith("c"):
                first, second, farads = capacitor(statement.words, where)
                capacitors.append((first, second, farads))
                nodes.update((first, second))
            elif statement.name.startswith("x"):
                if capacitor_probe.model(statement) in cells:
                    raise CouplingError("%s: %s is an instance of a subcircuit of the file"
                                        % (where, statement.words[0]))
                nodes.update(capacitor_probe.nodes(statement))
    except capacitor_probe.ProbeError as error:
        raise CouplingError("%s: %s" % (source, error))
    return capacitors, nodes


def owner(node):
    """The net that a node is a piece of."""
    match = PIECE.match(node)
    return match.group(1) if match else node


def couplings(capacitors, nodes, nets):
    present = {owner(node) for node in nodes}
    for net in nets:
        if net not in present:
            raise CouplingError("net %s is not in the netlist" % net)

    table = {net: {} for net in nets}
    for first, second, farads in capacitors:
        a = owner(first)
        b = owner(second)
        if a == b:
            continue
        for this, other in ((a, b), (b, a)):
            if this in table:
                table[this][other] = table[this].get(other, 0.0) + farads
    return table


def report(table, supplies, count):
    vdd, vss = supplies
    lines = ["| Net | total (fF) | to %s (fF) | to %s (fF) | largest couplings (fF) |" % (vss, vdd),
             "|---|---|---|---|---|"]
    for net, others in table.items():
        total = sum(others.values())
        rest = sorted(((farads, other) for other, farads in others.items() if other not in supplies),
                      key=lambda item: (-item[0], item[1]))
        largest = ", ".join("%s %.2f" % (other, 1e15 * farads) for farads, other in rest[:count])
        lines.append("| %s | %.2f | %.2f | %.2f | %s |" % (
            net, 1e15 * total, 1e15 * others.get(vss, 0.0), 1e15 * others.get(vdd, 0.0), largest or "none"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="couplings", description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--vdd", default="vdd")
    parser.add_argument("--vss", default="vss")
    parser.add_argument("--largest", type=int, default=6, help="couplings listed for each net")
    arguments = parser.parse_args(argv)
    if arguments.largest < 0:
        parser.error("--largest must not be negative")
    try:
        if not arguments.netlist.is_file():
            raise CouplingError("no netlist %s" % arguments.netlist)
        text = arguments.netlist.read_text()
        capacitors, nodes = read(text, arguments.netlist.name)
        supplies = (arguments.vdd, arguments.vss)
        table = couplings(capacitors, nodes, [net.lower() for net in arguments.nets])
    except (CouplingError, OSError, UnicodeDecodeError) as error:
        print("couplings: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(report(table, supplies, arguments.largest)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
