#!/usr/bin/env python3
import math
import os
import re
import sys

# one thread a run: numpy's BLAS would otherwise start one a core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy

OUTPUTS = ("ioutp", "ioutn")
SETUP_NAMES = ("period", "samples", "cycles", "start", "glitch_edge")
BEFORE_FROM = 2e-9
BEFORE_TO = 0.1e-9
AFTER = 10e-9


class Failure(Exception):
    pass


# float() also takes nan, inf and underscores
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


def number(word):
    return NUMBER.match(word) is not None and math.isfinite(float(word))


def ns(time):
    return "%.6g" % (time * 1e9)


# wrdata output with wr_singlescale and wr_vecnames; columns are found by name
def read_wave(path):
    if not os.path.isfile(path):
        raise Failure("%s: no such file" % path)
    with open(path, errors="replace") as channel:
        lines = channel.read().rstrip().split("\n")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise Failure("%s: the header starts with '%s', not 'time'" % (path, header[0] if header else ""))
    columns = {}
    for index, word in enumerate(header[1:], 1):
        name = word.lower()
        match = re.match(r"^v\((\w+)\)$", name)
        if match:
            name = match.group(1)
        if name not in OUTPUTS:
            raise Failure("%s: the header names '%s', not one of %s" % (path, word, ", ".join(OUTPUTS)))
        if name in columns:
            raise Failure("%s: the header names %s twice" % (path, name))
        columns[name] = index
    for name in OUTPUTS:
        if name not in columns:
            raise Failure("%s: the header lacks %s" % (path, name))

    rows = []
    for line, text in enumerate(lines[1:], 2):
        words = text.split()
        if len(words) != len(header):
            raise Failure("%s line %d holds %d fields, not %d" % (path, line, len(words), len(header)))
        for word in words:
            if not number(word):
                raise Failure("%s line %d: '%s' is not a number" % (path, line, word))
        row = [float(word) for word in words]
        if rows and row[0] <= rows[-1][0]:
            raise Failure("%s line %d: time %s s does not increase" % (path, line, words[0]))
        rows.append(row)
    if len(rows) < 2:
        raise Failure("%s holds %d rows of data, fewer than two" % (path, len(rows)))

    data = numpy.array(rows)
    return {
        "path": path,
        "time": data[:, 0],
        "vd": data[:, columns["ioutp"]] - data[:, columns["ioutn"]],
    }


# ngspice echo lines, one name and value each
def read_setup(path):
    if not os.path.isfile(path):
        raise Failure("%s: no such file" % path)
    setup = {}
    with open(path, errors="replace") as channel:
        for line, text in enumerate(channel, 1):
            words = text.split()
            if not words:
                continue
            if len(words) != 2:
                raise Failure("%s line %d holds %d fields, not a name and a value" % (path, line, len(words)))
            name, word = words
            if name not in SETUP_NAMES:
                raise Failure("%s line %d: '%s' is not one of %s" % (path, line, name, ", ".join(SETUP_NAMES)))
            if name in setup:
                raise Failure("%s line %d: %s is set twice" % (path, line, name))
            if not number(word):
                raise Failure("%s line %d: '%s' is not a number" % (path, line, word))
            setup[name] = float(word)
    for name in SETUP_NAMES:
        if name not in setup:
            raise Failure("%s: no line sets %s" % (path, name))

    if setup["period"] <= 0:
        raise Failure("%s: period %s s is not positive" % (path, setup["period"]))
    for name in ("samples", "cycles"):
        if setup[name] != math.floor(setup[name]):
            raise Failure("%s: %s %s is not a whole number" % (path, name, setup[name]))
        setup[name] = int(setup[name])
    return setup


# linear between the rows around each time
def value_at(wave, times, what):
    time = wave["time"]
    times = numpy.atleast_1d(numpy.asarray(times, dtype=float))

    # a point meant to fall on the first or last row can miss it by a rounding step
    slack = 1e-9 * (time[-1] - time[0])
    outside = (times < time[0] - slack) | (times > time[-1] + slack)
    if outside.any():
        raise Failure("%s runs from %s to %s ns, and %s at %s ns lies outside"
                      % (wave["path"], ns(time[0]), ns(time[-1]), what, ns(times[outside][0])))
    return numpy.interp(times, time, wave["vd"])


def samples(wave, setup):
    instants = setup["start"] + numpy.arange(setup["samples"]) * setup["period"]
    return value_at(wave, instants, "a sample instant")


def spectrum(record, cycles):
    count = len(record)
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise Failure("the record is not coherent: %d cycles in %d samples, where 0 < M < N/2 and M, N coprime"
                      % (cycles, count))
    magnitude = numpy.abs(numpy.fft.rfft(record))
    spurs = magnitude.copy()
    spurs[[0, cycles]] = 0.0
    largest = 1 + int(numpy.argmax(spurs[1:]))
    if spurs[largest] >= magnitude[cycles]:
        raise Failure("the record is not coherent: bin %d of its spectrum is not below bin %d of the %d cycles"
                      % (largest, cycles, cycles))
    return magnitude, largest


def sfdr_db(record, cycles):
    magnitude, largest = spectrum(record, cycles)
    if magnitude[largest] == 0:
        raise Failure("the record holds no spur above zero, so its SFDR is unbounded")
    return 20 * math.log10(magnitude[cycles] / magnitude[largest])


# the file's rows strictly inside the interval plus both ends
def window(wave, start, end, what):
    time = wave["time"]
    times = numpy.concatenate(([start], time[(time > start) & (time < end)], [end]))
    return times, value_at(wave, times, what)


def trapezoid(times, values):
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2)


# the ideal step jumps at the edge, so each side is integrated against its own level
def glitch_fvs(wave, edge):
    # level before the edge, time-weighted
    times, values = window(wave, edge - BEFORE_FROM, edge - BEFORE_TO, "the level before the edge")
    before = trapezoid(times, values) / (BEFORE_FROM - BEFORE_TO)
    after = value_at(wave, edge + AFTER, "the level 10 ns after the edge")[0]

    area = 0.0
    for start, end, level in ((edge - BEFORE_TO, edge, before), (edge, edge + AFTER, after)):
        times, values = window(wave, start, end, "the glitch window")
        area += trapezoid(times, numpy.abs(values - level))
    return area * 1e15


def measure(folder):
    setup = read_setup(os.path.join(folder, "dynamic_setup.txt"))
    dynamic = read_wave(os.path.join(folder, "dynamic.txt"))
    glitch = read_wave(os.path.join(folder, "glitch.txt"))
    return {
        "sfdr_db": sfdr_db(samples(dynamic, setup), setup["cycles"]),
        "glitch_fvs": glitch_fvs(glitch, setup["glitch_edge"]),
    }


def main(arguments):
    if len(arguments) > 1:
        raise Failure("usage: dynamic.py [FOLDER]")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise Failure("no run folder given, and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise Failure("run folder %s: no such folder" % folder)

    figures = measure(folder)
    print("sfdr_db = %.4f" % figures["sfdr_db"])
    print("glitch_fvs = %.2f" % figures["glitch_fvs"])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print("dynamic: %s" % failure, file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print("dynamic: %s: %s" % (error.filename, error.strerror), file=sys.stderr)
        sys.exit(1)
