"""Write a copy of a netlist with some instance parameters changed, for a sizing trial.

    python3 benches/trial.py NETLIST --subckt kirnoise_ota --set XM6:W=110,L=1,nf=22 --out FILE

The copy is run like the netlist it came from, with plain_run.py --netlist FILE.
Instance names repeat between subcircuits, so only the named subcircuit changes.
--cell OTHER puts the named subcircuit of OTHER, an extracted netlist for example, in
place of the netlist's own.
"""

import argparse
import pathlib
import re
import sys

SETTING = re.compile(r"^([A-Za-z][A-Za-z0-9_]*):(.+)$")
# SG13G2's netlists carry SPICE scale suffixes, as w=120u.
PAIR = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)=([0-9.eE+-]+)(f|p|n|u|m|k|meg|g|t)?$", re.I)


class TrialError(Exception):
    pass


def parse(settings):
    changes = {}
    for setting in settings:
        match = SETTING.match(setting)
        if not match:
            raise TrialError("cannot read setting '%s' (INSTANCE:NAME=VALUE,...)" % setting)
        instance = match.group(1).upper()
        for pair in match.group(2).split(","):
            found = PAIR.match(pair)
            if not found:
                raise TrialError("cannot read '%s' in setting '%s'" % (pair, setting))
            try:
                float(found.group(2))
            except ValueError:
                raise TrialError("'%s' in setting '%s' is not a number" % (found.group(2), setting))
            changes.setdefault(instance, {})[found.group(1)] = found.group(2) + (found.group(3) or "")
    return changes


# A kit capacitor's MF comes netlisted twice, as MF and m, and both must move.
def apply(text, changes, subckt):
    lines = text.replace("\n+", " ").splitlines()
    pending = {instance: set(values) for instance, values in changes.items()}
    result = []
    inside = False
    seen = False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            seen = seen or inside
        elif first == ".ends":
            inside = False
        instance = words[0].upper() if words else ""
        if inside and instance in changes:
            for name, value in changes[instance].items():
                names = [name, "m"] if name == "MF" else [name]
                for key in names:
                    pattern = re.compile(r"(?<=\s)%s=\S+" % re.escape(key))
                    if not pattern.search(line):
                        raise TrialError("%s has no parameter %s" % (words[0], key))
                    line = pattern.sub("%s=%s" % (key, value), line)
                pending[instance].discard(name)
        result.append(line)
    if not seen:
        raise TrialError("no subcircuit %s in the netlist" % subckt)
    missing = sorted(instance for instance, names in pending.items() if names)
    if missing:
        raise TrialError("no instance %s in %s" % (", ".join(missing), subckt))
    return "\n".join(result) + "\n"


def block(text, subckt, source):
    lines = text.splitlines()
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            if start is not None:
                raise TrialError("%s holds subcircuit %s twice" % (source, subckt))
            start = index
        elif words[0].lower() == ".ends" and start is not None and end is None:
            end = index
    if start is None:
        raise TrialError("no subcircuit %s in %s" % (subckt, source))
    if end is None:
        raise TrialError("subcircuit %s in %s has no .ends" % (subckt, source))
    return lines, start, end


# The ports must agree, or the instances of the cell would connect other nets.
def replace(text, subckt, other):
    lines, start, end = block(text, subckt, "the netlist")
    others, first, last = block(other, subckt, "the cell's netlist")
    if lines[start].split()[2:] != others[first].split()[2:]:
        raise TrialError("the ports of %s differ: %s against %s"
                         % (subckt, " ".join(lines[start].split()[2:]), " ".join(others[first].split()[2:])))
    return "\n".join(lines[:start] + others[first:last + 1] + lines[end + 1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--set", action="append", default=[], dest="settings")
    parser.add_argument("--cell", metavar="NETLIST")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        source = pathlib.Path(args.netlist)
        if not source.is_file():
            raise TrialError("no netlist %s" % source)
        if not args.settings and args.cell is None:
            raise TrialError("nothing to change: give --set or --cell")
        text = source.read_text()
        if args.cell is not None:
            cell = pathlib.Path(args.cell)
            if not cell.is_file():
                raise TrialError("no netlist %s" % cell)
            text = replace(text, args.subckt, cell.read_text())
        if args.settings:
            text = apply(text, parse(args.settings), args.subckt)
    except TrialError as error:
        print("trial: %s" % error, file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print("trial: wrote %s" % out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
