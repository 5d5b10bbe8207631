"""One bench deck over the crossing grid through plain_run.py, and tables of its figures."""

import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import plain_run

PLAIN_RUN = pathlib.Path(__file__).resolve().with_name("plain_run.py")

# GRID
# The axes follow the kit of the locked limits. SKY130's rescap files give five R and C
# pairs, SG13G2's separate cornerRES.lib and cornerCAP.lib all nine.
PROCESSES = plain_run.PROCESSES
TEMPERATURES = (-40, 27, 125)
SUPPLIES = {"sky130": (1.62, 1.8, 1.98), "ihp-sg13g2": (1.08, 1.2, 1.32)}
PASSIVES = {"sky130": (("nom", "nom"), ("low", "low"), ("high", "high"), ("high", "low"), ("low", "high")),
            "ihp-sg13g2": tuple(itertools.product(("typ", "bcs", "wcs"), repeat=2))}

# The integrator runs with nominal R and C, and at the slow cold point with C high, where
# the input switch's lag is longest.
INTEGRATOR_PROCESSES = ("tt", "ss", "ff")
NOMINAL = {"sky130": ("nom", "nom"), "ihp-sg13g2": ("typ", "typ")}
SLOW_CORNER = {"sky130": "ss_m40_1v62_rhigh_chigh", "ihp-sg13g2": "ss_m40_1v08_rwcs_cwcs"}
WORST_FIGURE = "pm_deg"

# RESULTS FILE
POINT_COLUMNS = ("point", "process", "temp", "vdd", "res", "cap")
STATUS = "status"


class GridError(Exception):
    pass


# argparse would print its usage and exit with 2. Raise instead, so that a bad
# command line fails like every other input, with one grid line on stderr.
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise GridError(message)


def point_name(process, temp, vdd, res, cap):
    degrees = "m%d" % -temp if temp < 0 else "%d" % temp
    centivolts = round(vdd * 100)
    return "%s_%s_%dv%02d_r%s_c%s" % (process, degrees, centivolts // 100, centivolts % 100, res, cap)


def full_points(kit=plain_run.DEFAULT_KIT):
    return [point_name(process, temp, vdd, res, cap)
            for process in PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES[kit]
            for res, cap in PASSIVES[kit]]


# A locked corner at a supply that the grid lacks means that the table above and the
# lock disagree.
def limits_kit(path):
    try:
        kit, corners = plain_run.read_limits(path)
    except (plain_run.RunError, OSError) as error:
        raise GridError(str(error))
    strays = sorted({entry.get("vdd") for entry in corners} - set(SUPPLIES[kit]), key=str)
    if strays:
        raise GridError("%s locks supplies %s, which the %s grid (%s V) lacks"
                        % (path, ", ".join(map(str, strays)), kit, ", ".join("%g" % vdd for vdd in SUPPLIES[kit])))
    return kit


# A point without the figure is worse than any number. Ties go to the earlier point.
def worst_points(results, count):
    header, rows = results
    if WORST_FIGURE not in header:
        raise GridError("the results have no %s column to pick the worst points by" % WORST_FIGURE)
    missing = [row["point"] for row in rows if row[WORST_FIGURE] is None]
    present = sorted((row[WORST_FIGURE], index, row["point"])
                     for index, row in enumerate(rows) if row[WORST_FIGURE] is not None)
    return (missing + [point for _, _, point in present])[:count]


def integrator_points(kit=plain_run.DEFAULT_KIT):
    res, cap = NOMINAL[kit]
    points = [point_name(process, temp, vdd, res, cap)
              for process in INTEGRATOR_PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES[kit]]
    return points + [SLOW_CORNER[kit]]


def listed_points(text, kit=plain_run.DEFAULT_KIT):
    known = set(full_points(kit))
    points = [name.strip() for name in text.split(",")]
    for name in points:
        if name not in known:
            raise GridError("%r is not a point of the %s grid" % (name, kit))
    repeated = sorted({name for name in points if points.count(name) > 1})
    if repeated:
        raise GridError("point %s listed twice" % ", ".join(repeated))
    return points


def chosen_points(choice, worst=(), kit=plain_run.DEFAULT_KIT):
    known = set(full_points(kit))
    for name in worst:
        if name not in known:
            raise GridError("worst point %r is not a point of the %s grid" % (name, kit))
    if choice == "full":
        points = full_points(kit)
    elif choice == "integrator":
        points = integrator_points(kit)
    else:
        points = listed_points(choice, kit)
    return points + [name for name in worst if name not in points]


# READING RESULTS
def number(text, column, point):
    try:
        value = float(text)
    except ValueError:
        raise GridError("%s of %s is not a number: %r" % (column, point, text))
    if not math.isfinite(value):
        raise GridError("%s of %s is %s" % (column, point, text))
    return value


def read_results(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise GridError("cannot read the results: %s" % error)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if not header:
        raise GridError("%s is empty" % path)
    for column in ("point", STATUS):
        if column not in header:
            raise GridError("%s has no %s column" % (path, column))
    if len(set(header)) != len(header):
        raise GridError("%s repeats a column" % path)
    figures = [column for column in header if column not in POINT_COLUMNS and column != STATUS]

    rows = []
    seen = set()
    for line, cells in enumerate(reader, start=2):
        if len(cells) != len(header):
            raise GridError("%s line %d has %d cells for %d columns" % (path, line, len(cells), len(header)))
        row = dict(zip(header, cells))
        point = row["point"]
        if not point or point in seen:
            raise GridError("%s line %d: point %r is empty or repeated" % (path, line, point))
        seen.add(point)
        for figure in figures:
            row[figure] = number(row[figure], figure, point) if row[figure] != "" else None
        rows.append(row)
    if not rows:
        raise GridError("%s has no points" % path)
    return figures, rows


# RUNNING POINTS
def parse_output(stdout):
    found = {}
    for line in stdout.splitlines():
        if not line.strip():
            continue
        match = plain_run.FIGURE.match(line)
        if not match:
            raise GridError("unparsed line %r" % line.strip())
        name, text = match.groups()
        number(text, name, "the point")
        if name in found or name in POINT_COLUMNS or name == STATUS:
            raise GridError("figure %s printed twice or named as a column" % name)
        found[name] = text
    if not found:
        raise GridError("plain_run printed no figure")
    return found


def run_point(point, args, out):
    folder = out / point
    if folder.exists():
        shutil.rmtree(folder)
    command = [sys.executable, str(PLAIN_RUN), args.deck, "--corner", point,
               "--netlist", args.netlist, "--out", str(folder), "--limits", args.limits]
    if args.post:
        command += ["--post", args.post]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    (out / (point + ".txt")).write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        lines = [line.strip() for line in result.stderr.splitlines() if line.strip()]
        first = lines[0] if lines else "plain_run exited with %d and said nothing" % result.returncode
        return {}, "failed: %s" % first
    try:
        return parse_output(result.stdout), "ok"
    except GridError as error:
        return {}, "failed: %s" % error


def write_results(path, points, outcomes, kit=plain_run.DEFAULT_KIT):
    figures = []
    for point in points:
        figures += [name for name in outcomes[point][0] if name not in figures]
    part = path.with_name(path.name + ".part")
    with open(part, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(list(POINT_COLUMNS) + figures + [STATUS])
        for point in points:
            entry = plain_run.grid_point(point, kit)
            values, status = outcomes[point]
            writer.writerow([point, entry["process"], entry["temp"], "%g" % entry["vdd"], entry["res"],
                             entry["cap"]] + [values.get(name, "") for name in figures] + [status])
    part.replace(path)


def run(args):
    worst = ()
    if (args.worst is None) != (args.worst_count is None):
        raise GridError("--worst and --worst-count go together")
    kit = limits_kit(args.limits)
    if args.worst is not None:
        worst = worst_points(read_results(args.worst), args.worst_count)
    points = chosen_points(args.points, worst, kit)
    for path in (args.deck, args.netlist):
        if not pathlib.Path(path).is_file():
            raise GridError("no file %s" % path)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.csv"
    results.unlink(missing_ok=True)

    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_point, point, args, out): point for point in points}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            point = futures[future]
            outcomes[point] = future.result()
            print("%d of %d %s %s" % (done, len(points), point, outcomes[point][1]), flush=True)

    write_results(results, points, outcomes, kit)
    failed = [point for point in points if outcomes[point][1] != "ok"]
    print("%d points, %d failed, results in %s" % (len(points), len(failed), results))
    return 1 if failed else 0


# TABLES
SHOWN_NAMES = 5
SPEC = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*):(least|greatest)(?::(.+))?$")
SPEC_FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*\.[A-Za-z_][A-Za-z0-9_]*$")


# A limit is a number or a figure of the limits file, as pm_deg:least:ota_ac.pm_deg,
# so that a locked limit is written in one place only.
def locked_limit(figure, extreme, limits):
    if limits is None:
        raise GridError("limit %s needs --limits" % figure)
    try:
        with open(limits, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GridError("cannot read the limits: %s" % error)
    rows = [row for row in specs if isinstance(row, dict) and row.get("figure") == figure]
    if len(rows) != 1:
        raise GridError("%d [[spec]] rows for %s in %s, not 1" % (len(rows), figure, limits))
    key = "min" if extreme == "least" else "max"
    value = rows[0].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GridError("%s has no %s in %s, which a %s row needs" % (figure, key, limits, extreme))
    return float(value)


def figure_spec(text, limits=None):
    match = SPEC.match(text)
    if not match:
        raise GridError("a figure reads NAME:least or NAME:greatest with an optional :LIMIT, not %r" % text)
    name, extreme, limit = match.groups()
    if name in POINT_COLUMNS or name == STATUS:
        raise GridError("%s is a column of the point, not a figure" % name)
    if limit is None:
        return name, extreme, None
    if SPEC_FIGURE.match(limit):
        return name, extreme, locked_limit(limit, extreme, limits)
    return name, extreme, number(limit, "the limit", name)


def listing(names):
    if not names:
        return "%d" % len(names)
    shown = ", ".join(names[:SHOWN_NAMES])
    if len(names) > SHOWN_NAMES:
        shown += " and %d more" % (len(names) - SHOWN_NAMES)
    return "%d (%s)" % (len(names), shown)


def table_row(rows, name, extreme, limit):
    present = [(row[name], row["point"]) for row in rows if row.get(name) is not None]
    missing = [row["point"] for row in rows if row.get(name) is None]
    if present:
        pick = min if extreme == "least" else max
        value, point = pick(present, key=lambda item: item[0])
        cells = ["%g" % value, point]
    else:
        cells = ["none", ""]
    if limit is None:
        limit_cells = ["", ""]
    elif extreme == "least":
        limit_cells = ["at least %g" % limit, listing([point for value, point in present if value < limit])]
    else:
        limit_cells = ["at most %g" % limit, listing([point for value, point in present if value > limit])]
    return [name, extreme] + cells + ["%d" % len(rows), listing(missing)] + limit_cells


def table(results, specs):
    _, rows = results
    lines = ["| figure | extreme | value | at | points | missing | limit | beyond |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        lines.append("| %s |" % " | ".join(table_row(rows, *spec)))
    failed = [row["point"] for row in rows if row[STATUS] != "ok"]
    if failed:
        lines += ["", "%s of %d points failed, see the status column." % (listing(failed), len(rows))]
    return lines


# COMMAND LINE
def positive_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError("a count must be a whole number, not %r" % text)
    if count < 1:
        raise argparse.ArgumentTypeError("a count must be at least 1, not %d" % count)
    return count


def main(argv=None):
    parser = Parser(prog="grid.py")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    running = commands.add_parser("run")
    running.add_argument("deck")
    running.add_argument("--netlist", required=True)
    running.add_argument("--points", required=True, metavar="full|integrator|POINT,POINT,...")
    running.add_argument("--worst", metavar="RESULTS")
    running.add_argument("--worst-count", type=positive_count, metavar="N")
    running.add_argument("--post", metavar="COMMAND")
    running.add_argument("--out", required=True)
    running.add_argument("--jobs", type=positive_count, required=True, metavar="N")
    running.add_argument("--limits", default=str(plain_run.LIMITS), metavar="FILE")

    tabling = commands.add_parser("table")
    tabling.add_argument("results")
    tabling.add_argument("--figure", action="append", required=True, metavar="NAME:least|greatest[:LIMIT]")
    tabling.add_argument("--limits", default=str(plain_run.LIMITS), metavar="FILE")

    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        if args.command == "run":
            return run(args)
        specs = [figure_spec(text, args.limits) for text in args.figure]
        print("\n".join(table(read_results(args.results), specs)))
        return 0
    except (GridError, OSError) as error:
        print("grid: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
