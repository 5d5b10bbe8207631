"""Make sure that the dr bench reads the noise across Cs at the terminals of its MIM units."""

import argparse
import pathlib
import re
import sys

SUBCKT = "kirnoise_integrator"
TOP = "cs_top"
BOTTOM = "cs_bot"
NETS = (TOP, BOTTOM)

# The renamed label nodes keep the double underscore, so they still count as pieces of
# their nets.
LABELS = {TOP: "cs_top__probe_label", BOTTOM: "cs_bot__probe_label"}
PROBES = {TOP: "bprobe_cs_top", BOTTOM: "bprobe_cs_bot"}

MEAN = re.compile(r"^v\s*=\s*\((.+)\)\s*/\s*(\d+)$", re.I)
TERM = re.compile(r"^v\(\s*([^\s(),]+)\s*\)$", re.I)
VOLTAGE = re.compile(r"\bv\(([^()]*)\)", re.I)
CLOSING = {"'": "'", '"': '"', "{": "}", "(": ")"}


class ProbeError(Exception):
    pass


class Statement:
    def __init__(self, first, last, number, text):
        self.first = first
        self.last = last
        self.number = number
        self.words = words(text, number)
        self.name = self.words[0].lower() if self.words else ""


# READING
def words(text, number):
    found = []
    current = ""
    stack = []
    for character in text:
        if stack:
            current += character
            if character == CLOSING[stack[-1]]:
                stack.pop()
            elif stack[-1] not in "'\"" and character in CLOSING:
                stack.append(character)
            continue
        if character.isspace():
            if current:
                found.append(current)
                current = ""
            continue
        # inline comment
        if character == ";" or (character == "$" and not current):
            break
        current += character
        if character in CLOSING:
            stack.append(character)
        elif character in ")}":
            raise ProbeError("line %d: unmatched %s" % (number, character))
    if stack:
        raise ProbeError("line %d: %s opened and never closed" % (number, stack[-1]))
    if current:
        found.append(current)
    return found


# ngspice skips comment and blank lines between a statement and its continuations.
def statements(text):
    lines = text.splitlines()
    found = []
    pending = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#$":
            continue
        if stripped[0] == "+":
            if pending is None:
                raise ProbeError("line %d: a continuation with no statement before it" % (index + 1))
            pending[1] = index
            pending[3] += " " + stripped[1:]
            continue
        if pending is not None:
            found.append(Statement(*pending))
        pending = [index, index, index + 1, stripped]
    if pending is not None:
        found.append(Statement(*pending))
    return found


def subcircuit(text):
    every = statements(text)
    starts = [index for index, statement in enumerate(every)
              if statement.name == ".subckt" and len(statement.words) > 1
              and statement.words[1].lower() == SUBCKT]
    if not starts:
        raise ProbeError("no subckt %s in the netlist" % SUBCKT)
    if len(starts) > 1:
        raise ProbeError("subckt %s appears %d times" % (SUBCKT, len(starts)))
    header = every[starts[0]]
    body = []
    for statement in every[starts[0] + 1:]:
        if statement.name == ".ends":
            return header, body, statement
        if statement.name in (".subckt", ".end", ".include", ".inc", ".lib"):
            raise ProbeError("line %d: %s inside subckt %s, which the check cannot follow"
                             % (statement.number, statement.name, SUBCKT))
        body.append(statement)
    raise ProbeError("subckt %s has no .ends" % SUBCKT)


def ports(header):
    found = []
    for word in header.words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        found.append(word.lower())
    return found


def nodes(statement):
    letter = statement.name[:1]
    if letter == "c":
        if len(statement.words) < 3:
            raise ProbeError("line %d: cannot read capacitor %s" % (statement.number, statement.words[0]))
        return [word.lower() for word in statement.words[1:3]]
    if letter == "x":
        start = next((index for index, word in enumerate(statement.words) if "=" in word),
                     len(statement.words))
        if start < len(statement.words) and statement.words[start].startswith("="):
            start -= 1
        if start < 3:
            raise ProbeError("line %d: cannot read instance %s" % (statement.number, statement.words[0]))
        return [word.lower() for word in statement.words[1:start - 1]]
    return []


def model(statement):
    count = len(nodes(statement))
    return statement.words[count + 1].lower()


# SKY130's MIMs are sky130_fd_pr__cap_mim_m3_1 and _m3_2, SG13G2's is cap_cmim.
def mim(statement):
    return statement.name.startswith("x") and ("cap_mim" in model(statement) or model(statement) == "cap_cmim")


def piece(node, net):
    return node == net or node.startswith(net + "__")


def joins(pair):
    return ((piece(pair[0], TOP) and piece(pair[1], BOTTOM))
            or (piece(pair[0], BOTTOM) and piece(pair[1], TOP)))


def show(statement):
    return "%s %s" % (statement.words[0], " ".join(nodes(statement)))


# A MIM's top plate is its first terminal.
def units(body):
    found = []
    for statement in body:
        if not statement.name.startswith("x") or not mim(statement):
            continue
        pair = nodes(statement)
        if len(pair) != 2:
            raise ProbeError("line %d: MIM %s has %d terminals, not 2"
                             % (statement.number, statement.words[0], len(pair)))
        if piece(pair[0], BOTTOM) and piece(pair[1], TOP):
            raise ProbeError("line %d: %s has its plates reversed, top on %s"
                             % (statement.number, show(statement), pair[1]))
        if joins(pair):
            found.append(statement)
    return found


# CHECK
def direct(body):
    count = 0
    for statement in body:
        if not statement.name.startswith(("c", "x")):
            continue
        if statement.name.startswith("x") and not mim(statement):
            continue
        pair = nodes(statement)
        if not joins(pair):
            continue
        if sorted(pair) != sorted(NETS):
            raise ProbeError("line %d: %s joins pieces of %s and %s, so the bench would not read "
                             "the capacitor's own terminals" % (statement.number, show(statement), TOP, BOTTOM))
        count += 1
    if not count:
        raise ProbeError("no capacitor joins %s and %s in %s" % (TOP, BOTTOM, SUBCKT))
    return "%d %s on %s and %s" % (count, "capacitor sits" if count == 1 else "capacitors sit", TOP, BOTTOM)


def terms(statement):
    if len(statement.words) < 4:
        raise ProbeError("line %d: cannot read probe %s" % (statement.number, statement.words[0]))
    match = MEAN.match(" ".join(statement.words[3:]))
    if not match:
        raise ProbeError("line %d: probe %s is not a mean of node voltages"
                         % (statement.number, statement.words[0]))
    found = []
    for term in match.group(1).split("+"):
        voltage = TERM.match(term.strip())
        if not voltage:
            raise ProbeError("line %d: cannot read %r in probe %s"
                             % (statement.number, term.strip(), statement.words[0]))
        found.append(voltage.group(1).lower())
    if int(match.group(2)) != len(found):
        raise ProbeError("line %d: probe %s divides %d voltages by %s"
                         % (statement.number, statement.words[0], len(found), match.group(2)))
    return found


def probed(body, probes):
    across = units(body)
    if not across:
        raise ProbeError("no MIM unit joins pieces of %s and %s in %s" % (TOP, BOTTOM, SUBCKT))
    # probe sources
    for position, net in enumerate(NETS):
        if len(probes[net]) != 1:
            raise ProbeError("%d probe sources %s, not 1" % (len(probes[net]), PROBES[net]))
        statement = probes[net][0]
        if [word.lower() for word in statement.words[1:3]] != [net, "0"]:
            raise ProbeError("line %d: probe %s drives %s, not %s against 0"
                             % (statement.number, statement.words[0], " ".join(statement.words[1:3]), net))
        listed = sorted(terms(statement))
        expected = sorted(nodes(unit)[position] for unit in across)
        if listed != expected:
            missing = [node for node in expected if node not in listed] or ["none"]
            foreign = [node for node in listed if node not in expected] or ["none"]
            raise ProbeError("line %d: probe %s misses %s and adds %s against the %d MIM units of Cs"
                             % (statement.number, statement.words[0], " ".join(missing),
                                " ".join(foreign), len(across)))

    # nothing else on the plain nodes
    chosen = {probes[net][0] for net in NETS}
    for statement in body:
        if statement in chosen:
            continue
        touched = [word.lower() for word in statement.words[1:] if word.lower() in NETS]
        if touched:
            raise ProbeError("line %d: %s sits on %s, which only the probe sources may drive"
                             % (statement.number, statement.words[0], touched[0]))
    return "the probes read the mean of %d MIM units" % len(across)


def check(text):
    _, body, _ = subcircuit(text)
    units(body)
    probes = {net: [statement for statement in body if statement.name == PROBES[net]] for net in NETS}
    if probes[TOP] or probes[BOTTOM]:
        return probed(body, probes)
    return direct(body)


# REWRITE
def rename(word, old, new, number):
    if word.lower() == old:
        return new

    def voltages(match):
        names = [name.strip() for name in match.group(1).split(",")]
        return "v(%s)" % ", ".join(new if name.lower() == old else name for name in names)

    if not re.search(r"[(={'\"]", word):
        return word
    renamed = VOLTAGE.sub(voltages, word)
    if re.search(r"(?<![\w.])%s(?![\w.])" % old, renamed, re.I):
        raise ProbeError("line %d: cannot rename %s in %r" % (number, old, word))
    return renamed


def parameters(statement):
    count = len(nodes(statement))
    return sorted(word.lower() for word in statement.words[count + 2:])


def rewrite(text):
    header, body, _ = subcircuit(text)
    shared = [net for net in NETS if net in ports(header)]
    if shared:
        raise ProbeError("%s is a port of %s, so the bench would read it outside the probe"
                         % (shared[0], SUBCKT))

    # passing netlist copied
    try:
        note = check(text)
    except ProbeError:
        pass
    else:
        return text, None, note

    # free label names
    for label in LABELS.values():
        if re.search(r"(?<![\w.])%s(?![\w.])" % label, text, re.I):
            raise ProbeError("the netlist already has a node %s" % label)

    # label nodes renamed
    lines = text.splitlines()
    changed = {}
    for statement in body:
        renamed = statement.words[:1]
        for word in statement.words[1:]:
            for net in NETS:
                word = rename(word, net, LABELS[net], statement.number)
            renamed.append(word)
        if renamed != statement.words:
            changed[statement.first] = (statement.last, " ".join(renamed))
    kept = []
    index = 0
    while index < len(lines):
        if index in changed:
            last, line = changed[index]
            kept.append(line)
            index = last + 1
            continue
        kept.append(lines[index])
        index += 1
    renamed_text = "\n".join(kept) + "\n"

    # probes at the mean of the units
    header, body, ends = subcircuit(renamed_text)
    across = units(body)
    if not across:
        raise ProbeError("no MIM unit joins pieces of %s and %s in %s" % (TOP, BOTTOM, SUBCKT))
    sizes = {tuple(parameters(unit)) for unit in across}
    if len(sizes) > 1:
        raise ProbeError("the MIM units of Cs differ (%s), so their mean is not the charge over the capacitance"
                         % "; ".join(" ".join(size) for size in sorted(sizes)))
    probes = ["* probes of Cs at the mean of its unit terminals"]
    for position, net in enumerate(NETS):
        voltages = " + ".join("v(%s)" % nodes(unit)[position] for unit in across)
        probes.append("%s %s 0 v = (%s)/%d" % (PROBES[net].capitalize(), net, voltages, len(across)))
    lines = renamed_text.splitlines()
    result = "\n".join(lines[:ends.first] + probes + lines[ends.first:]) + "\n"

    # copy checked
    check(result)
    return result, len(across), None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        source = pathlib.Path(args.netlist)
        if not source.is_file():
            raise ProbeError("no netlist %s" % source)
        text, count, note = rewrite(source.read_text())
    except ProbeError as error:
        print("capacitor_probe: %s" % error, file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if count is None:
        print("capacitor_probe: %s already, so %s is an unchanged copy" % (note, out))
    else:
        print("capacitor_probe: found %d MIM units across Cs, wrote %s with their mean as %s and %s"
              % (count, out, TOP, BOTTOM))
    return 0


if __name__ == "__main__":
    sys.exit(main())
