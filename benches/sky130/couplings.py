"""Wiring capacitance of named nets in an extracted netlist, in fF, as a Markdown table."""

import argparse
import math
import pathlib
import re
import sys

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)

# Magic names the pieces of a net that it extracts with wire resistance after the
# net, such as vdd__label6xt97 or xota_tail__a_10752_2265t29.
PIECE = re.compile(r"^(.+?)__.")

# Nodes of the elements other than instances, by their first letter
TERMINALS = {"m": 4, "q": 3, "j": 3, "e": 4, "g": 4}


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


# Magic ends the line of a floating node with **FLOATING.
def statements(text, source):
    """Lines with continuations joined and comments dropped, each with its line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r"\$|\s\*\*", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CouplingError("%s:%d: continuation with no line before it" % (source, number))
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])
    return joined


# Anything after the value, such as a multiplier, is refused rather than guessed.
def capacitor(words, where):
    if len(words) != 4:
        raise CouplingError("%s: capacitor line %r is not a name, two nodes and a value"
                            % (where, " ".join(words)))
    return words[1], words[2], value(words[3], where)


def parse(text, source):
    """The subcircuits and the top-level elements as element lists."""
    subcircuits = {}
    top = {"ports": [], "elements": []}
    current = top
    for number, line in statements(text, source):
        where = "%s:%d" % (source, number)
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CouplingError("%s: .subckt with no name" % where)
            current = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
            subcircuits[words[1]] = current
        elif head == ".ends":
            current = top
        elif head.startswith("c"):
            current["elements"].append(("c", capacitor(words, where)))
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise CouplingError("%s: instance line %r names no subcircuit" % (where, line))
            current["elements"].append(("x", (words[0], nodes[:-1], nodes[-1])))
        elif not head.startswith("."):
            current["elements"].append(("other", words[1:1 + TERMINALS.get(head[0], 2)]))
    return subcircuits, top


def flatten(subcircuits, top, source, cell=None):
    """Every capacitor of the top cell and of the cells below it, and every node."""
    if cell is not None:
        if cell not in subcircuits:
            raise CouplingError("%s: no subcircuit %s" % (source, cell))
        start = subcircuits[cell]
    elif top["elements"]:
        start = top
    else:
        used = {element[2] for each in subcircuits.values()
                for kind, element in each["elements"] if kind == "x"}
        roots = [name for name in subcircuits if name not in used]
        if len(roots) != 1:
            raise CouplingError("%s: the top cell is one of {%s}; name it with --cell"
                                % (source, " ".join(roots)))
        start = subcircuits[roots[0]]

    capacitors = []
    nodes = set()

    def walk(cell, names, prefix, depth):
        if depth > 50:
            raise CouplingError("%s: cells nest more than 50 deep" % source)

        def net(node):
            return names.get(node, prefix + node)

        for kind, element in cell["elements"]:
            if kind == "c":
                first, second, farads = element
                capacitors.append((net(first), net(second), farads))
                nodes.update((net(first), net(second)))
            elif kind == "x" and element[2] in subcircuits:
                instance, connections, model = element
                child = subcircuits[model]
                if len(connections) != len(child["ports"]):
                    raise CouplingError("%s: %s connects %d nodes to %s, which has %d ports"
                                        % (source, instance, len(connections), model, len(child["ports"])))
                inner = {port: net(node) for port, node in zip(child["ports"], connections)}
                walk(child, inner, prefix + instance + "_", depth + 1)
            elif kind == "x":
                nodes.update(net(node) for node in element[1])
            else:
                nodes.update(net(node) for node in element)

    walk(start, {port: port for port in start["ports"]}, "", 0)
    nodes.update(start["ports"])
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
    parser.add_argument("--cell", help="the top subcircuit, where the file holds several")
    parser.add_argument("--largest", type=int, default=6, help="couplings listed for each net")
    arguments = parser.parse_args(argv)
    if arguments.largest < 0:
        parser.error("--largest must not be negative")
    try:
        if not arguments.netlist.is_file():
            raise CouplingError("no netlist %s" % arguments.netlist)
        text = arguments.netlist.read_text()
        capacitors, nodes = flatten(*parse(text, arguments.netlist.name), arguments.netlist.name,
                                    arguments.cell)
        supplies = (arguments.vdd, arguments.vss)
        table = couplings(capacitors, nodes, arguments.nets)
    except (CouplingError, OSError, UnicodeDecodeError) as error:
        print("couplings: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(report(table, supplies, arguments.largest)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
