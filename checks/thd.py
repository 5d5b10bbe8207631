"""THD of the integrator from the thd_sample lines of a thd bench run.log."""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy

POINTS = 64
RECORDS = (3, 11)
HARMONICS = range(2, 8)
SAMPLE = re.compile(r"^thd_sample\s+([0-9]+)\s+([0-9]+)\s+(\S+)$")
FIGURE = "thd.thd_db"

# A bin outside the fundamental and its harmonics must stay this far below the THD
# limit, so that a start-up residue or the simulator's floor cannot pass as distortion.
MARGIN_DB = 10


class ThdError(Exception):
    pass


# argparse would print its usage and exit with 2. Raise instead, so that a bad command
# line fails like every other input, with one thd line on stderr and exit 1.
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ThdError(message)


def folded(k):
    k %= POINTS
    return POINTS - k if k > POINTS // 2 else k


def harmonic_bins(fundamental):
    bins = [folded(harmonic * fundamental) for harmonic in HARMONICS]
    if len(set(bins)) < len(bins) or 0 in bins or folded(fundamental) in bins:
        raise ThdError("bin %d: harmonics 2 to 7 fold onto bins %s, which collide"
                       % (fundamental, " ".join(str(k) for k in bins)))
    return bins


# Bins 0 and 32 have no mirror image in the real FFT, so only bins 1 to 31 double.
def amplitudes(samples):
    spectrum = numpy.abs(numpy.fft.rfft(samples)) / POINTS
    spectrum[1:POINTS // 2] *= 2
    return spectrum


def largest_other(fundamental, spectrum):
    carrier = folded(fundamental)
    others = spectrum.copy()
    others[[0, carrier] + harmonic_bins(fundamental)] = 0
    largest = int(numpy.argmax(others))
    if others[largest] == 0:
        raise ThdError("bin %d: every bin outside the fundamental and its harmonics is zero"
                       % fundamental)
    return largest, others[largest] / spectrum[carrier]


def check_margin(fundamental, other, level_db, limit_db):
    if level_db > limit_db - MARGIN_DB:
        raise ThdError("bin %d: bin %d at %.2f dBc lies within %d dB of the thd limit of %g dB"
                       % (fundamental, other, level_db, MARGIN_DB, limit_db))


def distortion(fundamental, samples):
    bins = harmonic_bins(fundamental)
    samples = numpy.asarray(samples, dtype=float)
    if samples.shape != (POINTS,):
        raise ThdError("bin %d: %d samples, not %d" % (fundamental, samples.size, POINTS))
    if not numpy.all(numpy.isfinite(samples)):
        raise ThdError("bin %d: a sample is not finite" % fundamental)
    spectrum = amplitudes(samples)

    carrier = folded(fundamental)
    others = spectrum.copy()
    others[[0, carrier]] = 0
    largest = int(numpy.argmax(others))
    if spectrum[carrier] <= others[largest]:
        raise ThdError("bin %d: the fundamental is not the largest bin, bin %d is"
                       % (fundamental, largest))

    levels = [(harmonic, k, spectrum[k] / spectrum[carrier]) for harmonic, k in zip(HARMONICS, bins)]
    power = sum(ratio ** 2 for _, _, ratio in levels)
    if power == 0:
        raise ThdError("bin %d: no power at any harmonic" % fundamental)
    other, ratio = largest_other(fundamental, spectrum)
    return 10 * math.log10(power), spectrum[carrier], levels, (other, 20 * math.log10(ratio))


def number(text, fundamental, index):
    try:
        value = float(text)
    except ValueError:
        raise ThdError("sample %d of bin %d is not a number: %r" % (index, fundamental, text))
    if not math.isfinite(value):
        raise ThdError("sample %d of bin %d is %s" % (index, fundamental, text))
    return value


def records(text):
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("no figures:"):
            raise ThdError("the bench printed '%s'" % line)
        if not line.startswith("thd_sample"):
            continue
        match = SAMPLE.match(line)
        if not match:
            raise ThdError("garbled sample line %r" % line)
        fundamental, index = int(match[1]), int(match[2])
        if fundamental not in RECORDS:
            raise ThdError("a sample for bin %d, which the bench does not run" % fundamental)
        if index >= POINTS:
            raise ThdError("sample index %d of bin %d is past %d" % (index, fundamental, POINTS - 1))
        record = found.setdefault(fundamental, {})
        if index in record:
            raise ThdError("sample %d of bin %d repeated" % (index, fundamental))
        record[index] = number(match[3], fundamental, index)

    for fundamental in RECORDS:
        count = len(found.get(fundamental, {}))
        if count != POINTS:
            raise ThdError("bin %d has %d samples, not %d" % (fundamental, count, POINTS))
    return {fundamental: [found[fundamental][index] for index in range(POINTS)] for fundamental in RECORDS}


def thd_limit(path):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise ThdError("not TOML: %s" % error)

    specs = table.get("spec", [])
    if not isinstance(specs, list):
        raise ThdError("spec is not a list of [[spec]] rows")
    rows = [row for row in specs if isinstance(row, dict) and row.get("figure") == FIGURE]
    if len(rows) != 1:
        raise ThdError("%d [[spec]] rows for %s, not 1" % (len(rows), FIGURE))

    if "max" not in rows[0]:
        raise ThdError("the [[spec]] row for %s has no max" % FIGURE)
    value = rows[0]["max"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ThdError("the max of %s is %r, not a finite number" % (FIGURE, value))
    return float(value)


def report(text, limit_db):
    samples = records(text)
    lines = []
    figures = {}
    others = {}
    for fundamental in RECORDS:
        figures[fundamental], carrier, levels, other = distortion(fundamental, samples[fundamental])
        check_margin(fundamental, *other, limit_db)
        others[fundamental] = other
        lines.append("bin %d: fundamental %.4f V, harmonics in dBc" % (fundamental, carrier))
        for harmonic, k, ratio in levels:
            level = "%8.2f" % (20 * math.log10(ratio)) if ratio > 0 else "    none"
            lines.append("  HD%d at bin %2d %s" % (harmonic, k, level))
        lines.append("bin %d: largest other bin %d at %.2f dBc" % (fundamental, *other))
    lines += ["thd_%d_db = %.6g" % (fundamental, figures[fundamental]) for fundamental in RECORDS]
    lines.append("thd_db = %.6g" % max(figures.values()))
    lines += ["other_%d_dbc = %.6g" % (fundamental, others[fundamental][1]) for fundamental in RECORDS]
    return lines


def main(argv=None):
    parser = Parser(prog="thd.py")
    parser.add_argument("log", nargs="?", type=pathlib.Path)
    parser.add_argument("--limits", required=True, type=pathlib.Path)
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except ThdError as error:
        print("thd: %s" % error, file=sys.stderr)
        return 1

    if arguments.log is not None:
        log = arguments.log
    elif os.environ.get("SIGNOFF_DIR"):
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("thd: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        limit_db = thd_limit(arguments.limits)
    except (ThdError, OSError) as error:
        print("thd: %s: %s" % (arguments.limits, error), file=sys.stderr)
        return 1

    # ngspice copies stray bytes from the deck into its log. Decode them as replacement
    # characters so that only the thd_sample lines decide.
    try:
        lines = report(log.read_text(errors="replace"), limit_db)
    except (ThdError, OSError) as error:
        print("thd: %s: %s" % (log, error), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
