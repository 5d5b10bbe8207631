"""Write a copy of a netlist with some instance parameters changed, for a sizing trial.

    python3 benches/sky130/trial.py NETLIST --subckt kirnoise_ota --set XM6:W=110,L=1,nf=22 --out FILE

The copy is run like the netlist it came from, with plain_run.py --netlist FILE.
Instance names repeat between subcircuits, so only the named subcircuit changes.
"""

import argparse
import pathlib
import re
import sys

SETTING = re.compile(r"^([A-Za-z][A-Za-z0-9_]*):(.+)$")
PAIR = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)=([0-9.eE+-]+)$")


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
            changes.setdefault(instance, {})[found.group(1)] = found.group(2)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--set", action="append", required=True, dest="settings")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        source = pathlib.Path(args.netlist)
        if not source.is_file():
            raise TrialError("no netlist %s" % source)
        text = apply(source.read_text(), parse(args.settings), args.subckt)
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
