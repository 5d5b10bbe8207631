"""Run a bench deck with plain ngspice at one corner, outside signoff.

The kit is the kit key of the locked limits. On SKY130 the header repeats the kit's corner
section of sky130.lib.spice with the resistor and capacitor corner chosen separately, as the
locked corners need. On SG13G2 it loads the sections of the kit's corner files as signoff
does. Figures are the lines "name = number" that the deck prints.
"""

import argparse
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", ""))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
SG13G2_MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
# A corner written by hand without a kit is taken as one of the default limits' kit.
LIMITS = pathlib.Path("signoff/integrator_sky130.limits.toml")
DEFAULT_KIT = "sky130"

# KITS
# A crossing-grid point is named PROCESS_TEMP_SUPPLY_rRES_cCAP in the kit's own words for
# its passive corners, as ff_m40_1v98_rhigh_clow for ff, -40 C, 1.98 V, R high and C low on
# SKY130, or ss_m40_1v08_rwcs_cwcs on SG13G2, whose wcs is the high R and high C corner.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KITS = {
    "sky130": {"passives": ("nom", "high", "low"), "example": "ff_m40_1v98_rhigh_clow"},
    "ihp-sg13g2": {"passives": ("typ", "bcs", "wcs"), "example": "ss_m40_1v08_rwcs_cwcs"},
}

RESCAP_FILE = {"nom": "typical", "high": "high", "low": "low"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(Error|Fatal|Warning from checkvalid)|failed!\s*$|aborted\s*$", re.M)


class RunError(Exception):
    pass


def known_kits():
    return ", ".join(sorted(KITS))


def kit_of(entry):
    kit = entry.get("kit", DEFAULT_KIT)
    if kit not in KITS:
        raise RunError("unknown kit %s (known kits: %s)" % (kit, known_kits()))
    return kit


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RunError("cannot read %s: %s" % (path, error))
    if "kit" not in limits:
        raise RunError("%s has no kit key (known kits: %s)" % (path, known_kits()))
    kit = limits["kit"]
    if kit not in KITS:
        raise RunError("%s names kit %s (known kits: %s)" % (path, kit, known_kits()))
    return kit, limits.get("corner", [])


def grid_point(name, kit=DEFAULT_KIT):
    words = "|".join(KITS[kit]["passives"])
    pattern = r"^(%s)_(m?)([0-9]+)_([0-9])v([0-9]+)_r(%s)_c(%s)$" % ("|".join(PROCESSES), words, words)
    match = re.match(pattern, name)
    if not match:
        return None
    process, minus, degrees, volts, decimals, res, cap = match.groups()
    return {"name": name, "process": process, "temp": -int(degrees) if minus else int(degrees),
            "vdd": float("%s.%s" % (volts, decimals)), "res": res, "cap": cap, "kit": kit}


def corner(name, limits=LIMITS):
    kit, corners = read_limits(limits)
    point = grid_point(name, kit)
    if point is not None:
        return point
    for entry in corners:
        if entry["name"] == name:
            return dict(entry, kit=kit)
    for other in KITS:
        if other != kit and grid_point(name, other) is not None:
            raise RunError("%s is a grid point of %s, and %s is for %s" % (name, other, limits, kit))
    known = sorted(entry["name"] for entry in corners)
    raise RunError("unknown corner %s (known: %s, or a grid point such as %s)"
                   % (name, ", ".join(known), KITS[kit]["example"]))


# HEADERS
def sky130_models(entry, mismatch):
    process = entry["process"]
    res = entry.get("res", "nom")
    cap = entry.get("cap", "nom")
    if res not in RESCAP_FILE or cap not in RESCAP_FILE:
        raise RunError("res and cap must be nom, high or low, not %s and %s" % (res, cap))
    if not (COMBINED / ("continuous/parameters_fet_%s.spice" % process)).exists():
        raise RunError("no kit process %s under %s" % (process, COMBINED))
    rescap = "res_%s__cap_%s" % (RESCAP_FILE[res], RESCAP_FILE[cap])
    if not (COMBINED / "rescap" / (rescap + ".spice")).exists():
        raise RunError("the kit has no R and C pair %s under %s" % (rescap, COMBINED / "rescap"))
    lines = [".param MC_MM_SWITCH=%d" % (1 if mismatch else 0), ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = ["continuous/parameters_fet_%s.spice" % process,
                "continuous/parameters_res_%s.spice" % res,
                "continuous/parameters_cap_%s.spice" % cap]
    includes += ["continuous/models_%s.spice" % part
                 for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += ["corners/%s.spice" % process, "corners/%s/specialized_cells.spice" % process,
                 "rescap/%s.spice" % rescap, "rescap/%s__lin.spice" % rescap]
    lines += [".include %s" % (COMBINED / path) for path in includes]
    return lines


def sections(path):
    if not path.is_file():
        raise RunError("the kit has no %s" % path)
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".lib":
            found.add(words[1].lower())
    return found


# The same sections as signoff loads for ihp-sg13g2. The diodes have no mismatch
# section and only tt, ss and ff corners.
def sg13g2_models(entry, mismatch):
    process = entry["process"]
    if process not in PROCESSES:
        raise RunError("process must be one of %s, not %s" % (", ".join(PROCESSES), process))
    passives = KITS["ihp-sg13g2"]["passives"]
    parts = {part: entry.get(part, "typ") for part in ("res", "cap", "hbt")}
    for part, value in parts.items():
        if value not in passives:
            raise RunError("%s must be one of %s, not %s" % (part, ", ".join(passives), value))
    end = "_mismatch" if mismatch else ""
    chosen = [("cornerMOSlv.lib", "mos_%s%s" % (process, end)), ("cornerMOShv.lib", "mos_%s%s" % (process, end)),
              ("cornerRES.lib", "res_%s%s" % (parts["res"], end)), ("cornerCAP.lib", "cap_%s%s" % (parts["cap"], end)),
              ("cornerHBT.lib", "hbt_%s%s" % (parts["hbt"], end)),
              ("cornerDIO.lib", "dio_%s" % (process if process in ("ss", "ff") else "tt"))]
    lines = []
    for name, section in chosen:
        path = SG13G2_MODELS / name
        if section not in sections(path):
            raise RunError("the kit's %s has no section %s" % (path, section))
        lines.append(".lib %s %s" % (path, section))
    bondpad = SG13G2_MODELS / "sg13g2_bondpad.lib"
    if not bondpad.is_file():
        raise RunError("the kit has no %s" % bondpad)
    lines.append(".include %s" % bondpad)
    return lines


MODELS = {"sky130": sky130_models, "ihp-sg13g2": sg13g2_models}


def header(entry, seed=1, mismatch=False):
    lines = MODELS[kit_of(entry)](entry, mismatch)
    lines += [".option seed=%d" % seed, ".temp %g" % entry["temp"], ".param vdd=%g" % entry["vdd"]]
    return lines


# A .param given twice takes its last value in ngspice, so overrides go at the end.
def compose(deck_text, entry, netlist=None, params=(), seed=1, mismatch=False):
    lines = deck_text.splitlines()
    if not lines:
        raise RunError("empty deck")
    body = header(entry, seed, mismatch)
    if netlist is not None:
        body.append(".include %s" % pathlib.Path(netlist).resolve())
    overrides = []
    for setting in params:
        name, equals, value = setting.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or not value.strip():
            raise RunError("a parameter must read NAME=VALUE, not %r" % setting)
        if not re.search(r"^\.param\b.*\b%s\s*=" % name, deck_text, re.M | re.I):
            raise RunError("the deck sets no parameter %s" % name)
        overrides.append(".param %s=%s" % (name, value.strip()))
    tail = lines[1:]
    if overrides:
        ends = [index for index, line in enumerate(tail) if line.strip().lower() == ".end"]
        if not ends:
            raise RunError("the deck has no .end line for the parameter overrides")
        tail = tail[:ends[-1]] + overrides + tail[ends[-1]:]
    return "\n".join([lines[0]] + body + tail) + "\n"


# START-UP FILES
# ngspice takes its thread count from num_threads, two when unset, and not from
# OMP_NUM_THREADS.
def sky130_start():
    spinit = (COMBINED / "spinit").read_text()
    return spinit.rstrip("\n") + "\nset num_threads=1\n", {}


# The same start-up file and environment as signoff gives ngspice for ihp-sg13g2.
def sg13g2_start():
    if not SG13G2_OSDI.is_dir():
        raise RunError("the kit has no folder %s" % SG13G2_OSDI)
    models = sorted(SG13G2_OSDI.glob("*.osdi"))
    if not models:
        raise RunError("the kit has no .osdi file in %s" % SG13G2_OSDI)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi %s" % path for path in models]
    return "\n".join(lines) + "\n", {"PDK": "ihp-sg13g2"}


STARTS = {"sky130": sky130_start, "ihp-sg13g2": sg13g2_start}


def run(deck_text, folder, kit=DEFAULT_KIT):
    folder = pathlib.Path(folder)
    if kit not in STARTS:
        raise RunError("unknown kit %s (known kits: %s)" % (kit, known_kits()))
    spiceinit, settings = STARTS[kit]()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", **settings)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RunError("ngspice exited with %d, see %s" % (result.returncode, folder / "run.log"))
    failure = FAILURE.search(log)
    if failure:
        raise RunError("ngspice reported '%s', see %s"
                       % (failure.group(0).strip(), folder / "run.log"))
    return log


# A post script reads the run's folder and netlist as signoff's post scripts do, from
# SIGNOFF_DIR and SIGNOFF_NETLIST.
def post(command, folder, netlist):
    environment = dict(os.environ, SIGNOFF_DIR=str(pathlib.Path(folder).resolve()),
                       SIGNOFF_NETLIST=str(pathlib.Path(netlist).resolve()))
    result = subprocess.run(command, shell=True, env=environment, capture_output=True, text=True)
    (pathlib.Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError("post script %r exited with %d: %s"
                       % (command, result.returncode, result.stderr.strip()))
    return result.stdout


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError("figure %s has no number: %r" % (name, text))
        if not math.isfinite(value):
            raise RunError("figure %s is %s" % (name, text))
        if name in found:
            raise RunError("figure %s printed twice" % name)
        found[name] = value
    return found


def least(values, suffix):
    picked = [(value, name[: -len(suffix)]) for name, value in values.items() if name.endswith(suffix)]
    if not picked:
        raise RunError("no figure ends with %s" % suffix)
    return min(picked)


def measure(deck_text, entry, args, folder, seed=1, mismatch=False):
    text = compose(deck_text, entry, args.netlist, args.param, seed, mismatch)
    values = figures(run(text, folder, kit_of(entry)))
    if args.post:
        more = figures(post(args.post, folder, args.netlist))
        for name in more:
            if name in values:
                raise RunError("figure %s printed by both the deck and the post script" % name)
        values.update(more)
    if not values:
        raise RunError("the deck printed no figure, see %s" % (pathlib.Path(folder) / "run.log"))
    return values


# Ties go to the lowest seed, since the samples arrive in seed order.
def summary(samples):
    if len(samples) < 2:
        raise RunError("a sigma needs at least 2 samples, not %d" % len(samples))
    names = list(samples[0][1])
    for seed, values in samples:
        missing = [name for name in names if name not in values]
        extra = [name for name in values if name not in names]
        if missing or extra:
            raise RunError("seed %d lacks %s and adds %s against seed %d"
                           % (seed, ", ".join(missing) or "nothing", ", ".join(extra) or "nothing",
                              samples[0][0]))
    found = {"samples": len(samples)}
    for name in names:
        column = [(values[name], seed) for seed, values in samples]
        numbers = [item[0] for item in column]
        lowest = min(column, key=lambda item: item[0])
        highest = max(column, key=lambda item: item[0])
        for key, value in (("mean", statistics.fmean(numbers)), ("sigma", statistics.stdev(numbers)),
                           ("least", lowest[0]), ("least_seed", lowest[1]),
                           ("greatest", highest[0]), ("greatest_seed", highest[1])):
            if "%s_%s" % (name, key) in found:
                raise RunError("figure %s_%s is both a figure and a statistic" % (name, key))
            found["%s_%s" % (name, key)] = value
    return found


def sample_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError("the sample count must be a whole number, not %r" % text)
    if count < 2:
        raise argparse.ArgumentTypeError("a sigma needs at least 2 samples, not %d" % count)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--post", metavar="COMMAND")
    parser.add_argument("--samples", type=sample_count, metavar="N")
    parser.add_argument("--limits", default=str(LIMITS), metavar="FILE")
    args = parser.parse_args(argv)
    try:
        entry = corner(args.corner, args.limits)
        deck_text = pathlib.Path(args.deck).read_text()
        if args.samples is None:
            values = measure(deck_text, entry, args, args.out)
        else:
            # Mismatch samples are drawn as signoff draws them, MC_MM_SWITCH=1 with seeds 1 to N.
            samples = []
            for seed in range(1, args.samples + 1):
                folder = pathlib.Path(args.out) / ("seed_%d" % seed)
                try:
                    samples.append((seed, measure(deck_text, entry, args, folder, seed, mismatch=True)))
                except RunError as error:
                    raise RunError("seed %d: %s" % (seed, error))
            values = summary(samples)
    except (RunError, OSError) as error:
        print("plain_run: %s" % error, file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
