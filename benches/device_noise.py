"""Channel thermal noise of each OTA transistor, measured alone at its OTA operating point.

gamma is the drain noise current density of the model's channel source (the .id vector of
.noise on SKY130, _idid on SG13G2) over 4kT gm. A noisy resistor at the same drain node is reduced the same way and
must give 4kT/R, which catches a wrong unit, factor or temperature in the reduction.
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plain_run  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
FREQUENCY = 1e6
SENSE_OHM = 1.0
CHECK_OHM = 2000.0
CHECK_TOLERANCE = 0.02
GM_TOLERANCE = 0.02
GROUND_NODES = ("vss", "0")
DEVICE = re.compile(r"^(XM\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8|sg13_(?:lv|hv)_[np]mos)\s+(.*)$",
                    re.I)

# SKY130's transistors are BSIM4 devices inside the kit's subcircuit. SG13G2's are PSP 103
# devices loaded with OSDI, n.xn.nsg13_lv_nmos inside XN, which name the drain current ids,
# the channel thermal noise _idid and the flicker noise _flicker.
# PSP 103 has two sources labelled flicker, and ngspice prints both. One is zero on this
# kit, and a let of the name takes the other (test_device_noise holds this on the kit).
FAMILIES = {
    "sky130": {"models": re.compile(r"^sky130_fd_pr__[np]fet_01v8$"), "path": "m.xn.m%s", "current": "id",
               "channel": "onoise.%s.id", "flicker": "onoise.%s.1overf", "whole": "onoise.%s"},
    "ihp-sg13g2": {"models": re.compile(r"^sg13_(lv|hv)_[np]mos$"), "path": "n.xn.n%s", "current": "ids",
                   "channel": "onoise_%s_idid", "flicker": "onoise_%s_flicker", "whole": "onoise_%s"},
}


class NoiseError(Exception):
    pass


def devices(netlist_text):
    joined = re.sub(r"\n\+", " ", netlist_text)
    found = {}
    for line in joined.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name = match.group(1).lower()
            found[name] = {"nodes": [node.lower() for node in match.group(2, 3, 4, 5)],
                           "model": match.group(6).lower(), "params": match.group(7)}
    if not found:
        raise NoiseError("no nfet_01v8, pfet_01v8, sg13_lv_nmos or sg13_lv_pmos instance in the netlist")
    return found


def kit_of(model):
    for kit, family in FAMILIES.items():
        if family["models"].match(model):
            return kit
    raise NoiseError("no kit has a transistor %s" % model)


def node_voltage(node, op):
    if node in GROUND_NODES:
        return 0.0
    key = node + "_v"
    if key not in op:
        raise NoiseError("the operating point has no voltage for node %s" % node)
    return op[key]


def deck(name, device, op):
    drain, gate, source, bulk = (node_voltage(node, op) for node in device["nodes"])
    family = FAMILIES[kit_of(device["model"])]
    path = family["path"] % device["model"]
    lines = [
        "** device_noise %s" % name,
        "vdrain dsupply 0 %.9g" % drain,
        "rsense dsupply d %g noisy=0" % SENSE_OHM,
        "vgate g 0 dc %.9g ac 1" % gate,
        "vsource s 0 %.9g" % source,
        "vbulk b 0 %.9g" % bulk,
        "xn d g s b %s %s" % (device["model"], device["params"]),
        "vcheck dcheck 0 %.9g" % drain,
        "rcheck d dcheck %g" % CHECK_OHM,
        ".control",
        "  op",
        "  let gm = @%s[gm]" % path,
        "  let gds = @%s[gds]" % path,
        "  let id = @%s[%s]" % (path, family["current"]),
        "  setplot const",
        "  let op_gm = op1.gm",
        "  let op_gds = op1.gds",
        "  let op_id = op1.id",
        "  noise v(d) vgate lin 1 %g %g 1" % (FREQUENCY, FREQUENCY),
        "  setplot noise1",
        "  let channel = %s" % (family["channel"] % path),
        "  let flicker = %s" % (family["flicker"] % path),
        "  let whole = %s" % (family["whole"] % path),
        "  let check = onoise_rcheck_thermal",
        '  echo "gm = $&op_gm"',
        '  echo "gds = $&op_gds"',
        '  echo "id = $&op_id"',
        '  echo "channel = $&channel"',
        '  echo "flicker = $&flicker"',
        '  echo "whole = $&whole"',
        '  echo "check = $&check"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reduce(values, temp, ota_gm):
    needed = ("gm", "gds", "id", "channel", "flicker", "whole", "check")
    missing = [name for name in needed if name not in values]
    if missing:
        raise NoiseError("the noise run printed no %s" % ", ".join(missing))
    gm = values["gm"]
    if gm <= 0:
        raise NoiseError("gm is %g" % gm)
    if abs(gm / ota_gm - 1) > GM_TOLERANCE:
        raise NoiseError("gm alone is %g S, in the OTA %g S: the bias was not repeated" % (gm, ota_gm))
    four_kt = 4 * BOLTZMANN * (temp + ZERO_CELSIUS)
    impedance = 1 / (1 / SENSE_OHM + 1 / CHECK_OHM + values["gds"])
    check = (values["check"] / impedance) ** 2 / (four_kt / CHECK_OHM)
    if abs(check - 1) > CHECK_TOLERANCE:
        raise NoiseError("the check resistor reads %.4f of 4kT/R" % check)
    thermal_total = values["whole"] ** 2 - values["flicker"] ** 2
    gamma = (values["channel"] / impedance) ** 2 / (four_kt * gm)
    return {"gm": gm, "id": abs(values["id"]), "gm_id": gm / abs(values["id"]), "gamma": gamma,
            "gamma_textbook": gamma / (2 / 3), "gamma_all_thermal": thermal_total / impedance ** 2 / (four_kt * gm),
            "check": check}


def measure(netlist, op, entry, folder):
    kit = plain_run.kit_of(entry)
    results = {}
    for name, device in sorted(devices(pathlib.Path(netlist).read_text()).items()):
        if kit_of(device["model"]) != kit:
            raise NoiseError("%s is a %s transistor, and the corner is of %s" % (name, device["model"], kit))
        key = name + "_gm_us"
        if key not in op:
            raise NoiseError("the operating point has no %s" % key)
        text = plain_run.compose(deck(name, device, op), entry)
        values = plain_run.figures(plain_run.run(text, pathlib.Path(folder) / name, kit))
        results[name] = dict(reduce(values, entry["temp"], op[key] * 1e-6), model=device["model"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--op-deck", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default=str(plain_run.LIMITS), metavar="FILE")
    args = parser.parse_args(argv)
    try:
        entry = plain_run.corner(args.corner, args.limits)
        op_text = plain_run.compose(pathlib.Path(args.op_deck).read_text(), entry, args.netlist)
        op = plain_run.figures(plain_run.run(op_text, pathlib.Path(args.out) / "op", plain_run.kit_of(entry)))
        results = measure(args.netlist, op, entry, args.out)
    except (NoiseError, plain_run.RunError, OSError) as error:
        print("device_noise: %s" % error, file=sys.stderr)
        return 1
    print("| Device | Model | gm/ID (1/V) | gm (uS) | gamma | gamma / (2/3) | all thermal / 4kT gm | 4kT/R check |")
    print("|---|---|---|---|---|---|---|---|")
    for name, row in results.items():
        print("| %s | %s | %.1f | %.1f | %.3f | %.2f | %.3f | %.4f |"
              % (name.upper(), row["model"].replace("sky130_fd_pr__", ""), row["gm_id"], row["gm"] * 1e6,
                 row["gamma"], row["gamma_textbook"], row["gamma_all_thermal"], row["check"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
