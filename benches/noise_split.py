"""Each device's thermal and flicker share of the noise across Cs, from a dr bench run."""

import math
import os
import pathlib
import re
import sys

import capacitor_probe

PHASES = (1, 2)
TOTAL = "onoise_total"

# SG13G2's devices are OSDI devices, n.PATH.nsg13_lv_nmos for a PSP transistor and
# n.PATH.nr1 for an r3_cmc resistor. OSDI parts carry the model's own labels, which may
# hold spaces, as "body thermal noise".
OSDI = TOTAL + "_n."
LINE = re.compile(r"^\s*(onoise_total_n\.\S+(?: [\w/]+)*|onoise_total\S*)\s*=\s*(\S+)\s*$")

# PSP 103 labels two of its sources flicker, so ngspice prints that part twice. Their
# powers add.
PSP_PART = re.compile(r"^onoise_total_n\.\S+\.nsg13_(lv|hv)_[np]mos_\w+$")

# The sum of the device powers must give the total that ngspice integrated, or a
# device was missed in the parsing.
SUM_TOLERANCE = 0.01


class SplitError(Exception):
    pass


def values(text, source):
    found = {}
    for line in text.splitlines():
        if not line.strip().startswith(TOTAL):
            continue
        match = LINE.match(line)
        if not match:
            raise SplitError("%s: garbled line %r" % (source, line.strip()))
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise SplitError("%s: %s is not a number: %r" % (source, name, number))
        if not math.isfinite(value) or value < 0:
            raise SplitError("%s: %s is %s" % (source, name, number))
        if name in found and not PSP_PART.match(name):
            raise SplitError("%s: %s repeated" % (source, name))
        found[name] = math.hypot(found.get(name, 0.0), value)
    if TOTAL not in found:
        raise SplitError("%s: no %s line" % (source, TOTAL))
    return found


# A part is named after its device with a suffix: .id for channel thermal noise and
# .1overf for flicker on a SKY130 MOS, _thermal and _1overf on a SKY130 resistor's pieces.
# On SG13G2 a PSP transistor has _idid (and _ididedge for its edge device) and _flicker,
# and an r3_cmc resistor _body thermal noise, _end 1 resistance thermal noise and
# _body 1/f noise.
def kind(suffix):
    if suffix in ("id", "idid", "ididedge") or suffix.endswith(("thermal", "thermal noise")):
        return "thermal"
    if suffix.endswith(("1overf", "1/f noise")) or suffix == "flicker":
        return "flicker"
    return "other"


# A netlist extracted with wire resistance lists tens of thousands of parts, so the
# parents are looked up by prefix rather than by a search over every pair.
def parents(name, known):
    return [name[:index] for index, character in enumerate(name)
            if character in "._" and name[:index] in known]


# ngspice 45 prints a wrong integrated total for an OSDI device: its onoise_total line
# repeats the input-referred total of one of its parts. An OSDI device's total is
# therefore the sum of its parts.
def devices(found, source):
    names = [name for name in found if name != TOTAL]
    known = set(names)
    totals = {}
    for name in names:
        if not parents(name, known):
            own = 0.0 if name.startswith(OSDI) else found[name] ** 2
            totals[name] = {"total": own, "thermal": 0.0, "flicker": 0.0}
    for name in names:
        for parent in parents(name, totals):
            power = found[name] ** 2
            part = kind(name[len(parent) + 1:])
            if part != "other":
                totals[parent][part] += power
            if parent.startswith(OSDI):
                totals[parent]["total"] += power
    if not totals:
        raise SplitError("%s: no device lines" % source)

    summed = sum(device["total"] for device in totals.values())
    total = found[TOTAL] ** 2
    if total <= 0 or abs(summed - total) > SUM_TOLERANCE * total:
        raise SplitError("%s: the devices sum to %.4g V2 against a total of %.4g V2"
                         % (source, summed, total))
    return totals, total


def label(name):
    name = name[len(TOTAL):].lstrip("._")
    for prefix in ("m.", "r.", "n."):
        if name.startswith(prefix):
            name = name[len(prefix):]
    name = re.sub(r"\.msky130_fd_pr__\w+$", "", name)
    return re.sub(r"\.nsg13_(lv|hv)_[np]mos$", "", name)


def report(folder):
    phases = {}
    for phase in PHASES:
        path = pathlib.Path(folder) / ("noise_phase%d" % phase)
        phases[phase] = devices(values(path.read_text(), path.name), path.name)
    overall = sum(total for _, total in phases.values())

    rows = {}
    for phase, (totals, _) in phases.items():
        for name, device in totals.items():
            row = rows.setdefault(label(name), {})
            row[phase] = device
    order = sorted(rows, key=lambda name: -sum(device["total"] for device in rows[name].values()))

    lines = ["noise across Cs by device, uV rms, phase 1 then phase 2 (thermal, flicker, all)"]
    lines.append("%-28s %8s %8s %8s   %8s %8s %8s %7s" % ("device", "th 1", "fl 1", "all 1",
                                                         "th 2", "fl 2", "all 2", "share"))
    empty = {"total": 0.0, "thermal": 0.0, "flicker": 0.0}
    for name in order:
        cells = []
        for phase in PHASES:
            device = rows[name].get(phase, empty)
            cells += [1e6 * math.sqrt(device[part]) for part in ("thermal", "flicker", "total")]
        share = 100 * sum(device["total"] for device in rows[name].values()) / overall
        if share < 0.1:
            continue
        lines.append("%-28s %8.2f %8.2f %8.2f   %8.2f %8.2f %8.2f %6.1f%%" % tuple([name] + cells + [share]))
    lines.append("devices under 0.1%% of the power are left out; totals %.2f uV and %.2f uV"
                 % tuple(1e6 * math.sqrt(phases[phase][1]) for phase in PHASES))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = pathlib.Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        print("noise_split: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # On a netlist with wire resistance the plain nodes cs_top and cs_bot sit behind the
    # wiring. The split is refused unless they are Cs's own terminals or its probes.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("noise_split: SIGNOFF_NETLIST is not set, so the nets across Cs cannot be checked",
              file=sys.stderr)
        return 1
    try:
        path = pathlib.Path(netlist)
        if not path.is_file():
            raise SplitError("no netlist %s" % path)
        try:
            capacitor_probe.check(path.read_text())
        except capacitor_probe.ProbeError as error:
            raise SplitError("%s: %s" % (path.name, error))
        lines = report(folder)
    except (SplitError, OSError) as error:
        print("noise_split: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
