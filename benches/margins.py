"""gm and Vds - Vdsat of every MOS device from the `show` table in an ota_ac run.log."""

import math
import os
import pathlib
import re
import sys

PARAMETERS = ("id", "gm", "gds", "vds", "vdsat")

# SG13G2's PSP 103 transistors are OSDI devices, which `show n : ids gm gds vds vdss`
# lists under the title "PSP103VA: A simulator independent device loaded with OSDI".
# PSP names the drain current ids and the saturation voltage vdss, and gives ids and vds
# positive on a PMOS too. show cuts every name to 21 characters, as n.xdut.xm1.nsg13_lv_n,
# so a table is told by its title and not by its names.
PSP_PARAMETERS = ("ids", "gm", "gds", "vds", "vdss")
TITLE = re.compile(r"^\s*([A-Za-z][\w.]*): (.*)$")
PSP_TITLE = re.compile(r"^PSP10\d")

# The kit's resistors are OSDI devices as well, under the title "r3_cmc: ...". show
# prints ????????? for the transistor rows that they lack, so their tables are left out.
OSDI_TITLE = "loaded with OSDI"

# An extracted finger whose drain and source the extractor swapped reads a
# negative vds, so the margin is taken on magnitudes.
def margin_mv(device):
    return 1000 * (abs(device["vds"]) - abs(device["vdsat"]))


# Layout dummies are off and leak under 2 nA at 125 C, while the least bias in the
# OTA is 10 uA. Devices below this current are listed but left out of the least margin.
CONDUCTING_A = 1e-6


class TableError(Exception):
    pass


def number(text, name, parameter):
    try:
        value = float(text)
    except ValueError:
        raise TableError("%s of %s is not a number: %r" % (parameter, name, text))
    if not math.isfinite(value):
        raise TableError("%s of %s is %s" % (parameter, name, text))
    return value


def opened(title, names):
    match = TITLE.match(title)
    if match and PSP_TITLE.match(match.group(1)):
        return names, {}, PSP_PARAMETERS
    if match and OSDI_TITLE in match.group(2):
        return names, {}, ()
    return names, {}, PARAMETERS


def close(block, devices):
    names, rows, parameters = block
    missing = [parameter for parameter in parameters if parameter not in rows]
    if missing:
        raise TableError("no %s row for %s" % (", ".join(missing), " ".join(names)))
    for column, name in enumerate(names):
        values = {common: rows[parameter][column] for common, parameter in zip(PARAMETERS, parameters)}
        if values:
            devices.append(dict({"name": name}, **values))


def devices(text):
    found = []
    block = None
    title = ""
    for line in text.splitlines():
        words = line.split()
        if block is not None and not words:
            close(block, found)
            block = None
            continue
        if not words:
            continue
        if words[0] == "device":
            if block is not None:
                close(block, found)
            if len(words) < 2:
                raise TableError("a device row without devices")
            block = opened(title, words[1:])
            continue
        title = line
        if block is None or words[0] not in block[2]:
            continue
        names, rows, _ = block
        if words[0] in rows:
            raise TableError("%s row repeated for %s" % (words[0], " ".join(names)))
        if len(words) - 1 != len(names):
            raise TableError("%s row has %d values for %d devices" % (words[0], len(words) - 1, len(names)))
        rows[words[0]] = [number(value, name, words[0]) for value, name in zip(words[1:], names)]
    if block is not None:
        close(block, found)
    if not found:
        raise TableError("no device in the table")
    return found


def least(table):
    conducting = [(margin_mv(device), device["name"])
                  for device in table if abs(device["id"]) >= CONDUCTING_A]
    if not conducting:
        raise TableError("no device carries %g A or more" % CONDUCTING_A)
    return min(conducting)


def report(text):
    for line in text.splitlines():
        if line.startswith("no figures:"):
            raise TableError("the bench printed '%s'" % line.strip())
    table = devices(text)
    margin, name = least(table)
    lines = ["%-24s %10s %10s %12s" % ("device", "id (uA)", "gm (uS)", "vds-vdsat (mV)")]
    for device in table:
        row = "%-24s %10.3f %10.1f %12.1f" % (device["name"], 1e6 * device["id"], 1e6 * device["gm"],
                                              margin_mv(device))
        if abs(device["id"]) < CONDUCTING_A:
            row += "  off, not counted"
        lines.append(row)
    lines.append("least margin at %s" % name)
    lines.append("least_margin_mv = %.6g" % margin)
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = pathlib.Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("margins: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = report(log.read_text())
    except (TableError, OSError) as error:
        print("margins: %s: %s" % (log, error), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
