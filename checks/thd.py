"""THD of the integrator from the thd_sample lines of a thd bench run.log."""

import math
import os
import pathlib
import re
import sys

import numpy

POINTS = 64
RECORDS = (3, 11)
HARMONICS = range(2, 8)
SAMPLE = re.compile(r"^thd_sample\s+([0-9]+)\s+([0-9]+)\s+(\S+)$")


class ThdError(Exception):
    pass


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
    return 10 * math.log10(power), spectrum[carrier], levels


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


def report(text):
    samples = records(text)
    lines = []
    figures = {}
    for fundamental in RECORDS:
        figures[fundamental], carrier, levels = distortion(fundamental, samples[fundamental])
        lines.append("bin %d: fundamental %.4f V, harmonics in dBc" % (fundamental, carrier))
        for harmonic, k, ratio in levels:
            level = "%8.2f" % (20 * math.log10(ratio)) if ratio > 0 else "    none"
            lines.append("  HD%d at bin %2d %s" % (harmonic, k, level))
    lines += ["thd_%d_db = %.6g" % (fundamental, figures[fundamental]) for fundamental in RECORDS]
    lines.append("thd_db = %.6g" % max(figures.values()))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = pathlib.Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("thd: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # ngspice copies stray bytes from the deck into its log. Decode them as replacement
    # characters so that only the thd_sample lines decide.
    try:
        lines = report(log.read_text(errors="replace"))
    except (ThdError, OSError) as error:
        print("thd: %s: %s" % (log, error), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
