#!/usr/bin/env python3
"""Offset and gain of each rank-cell input, fitted from the tester's DC sweeps through TBUS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("point", "tm", "a_v", "b_v", "c_v", "tbus_v")
CODES = ("00", "01", "10", "11")
SPACING = 0.03
REFERENCE = 0.6
MINIMUM_POINTS = 3
MINIMUM_SPAN = 0.05
RESOLUTION = 1e-6  # forced levels closer than this are the same

# The inner inputs are read from the bus at the same forced point, under the code that selects them.
INPUTS = {"A": "a_v", "B": "b_v", "C": "c_v", "min_ab": "01", "max_ab": "10", "min_maxab_c": "11"}

# cell, kind, code that puts its output on TBUS, inputs
CELLS = (("LTA1", "min", "01", ("A", "B")),
         ("WTA1", "max", "10", ("A", "B")),
         ("LTA2", "min", "11", ("max_ab", "C")),
         ("WTA2", "max", "00", ("min_ab", "min_maxab_c")))

USAGE = """\
The tester writes one CSV file a sweep. Lines that begin with # may precede the header. The header names
the columns point, tm, a_v, b_v, c_v and tbus_v, in any order, and other columns are ignored. Voltages are
in volts. tm is the code {TM1}{TM0} as two binary digits (00 OUT, 01 min_ab, 10 max_ab, 11 min_maxab_c).

Rows come in blocks of one TM code, in the order 00, 01, 10, 11, each code once. In every block the points
are numbered from 0 up by one, and point k forces the same A, B and C in all four blocks. A file that breaks
this order, a row with a wrong number of fields or a value that is not a number, and a file that does not
end with a line end all stop the script with exit status 1.

Each input is fitted over the points where its cell selects it with the other input at least 30 mV away.
The inputs of LTA2 and WTA2 that are inner nodes are taken as the bus readings of the upstream cells at the
same point. The gain is the slope of the least-squares line of TBUS against the input, and the offset is
that line less the input at the reference input (0.6 V unless given).
"""


class TesterFileError(Exception):
    pass


@dataclass
class Sweep:
    forced: dict
    bus: dict


@dataclass
class Fit:
    cell: str
    input: str
    points: int
    offset: float
    gain: float
    rms: float


# tester files

def read_tester_file(path):
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise TesterFileError(f"{path}: cannot be read ({error.strerror})") from None
    if not raw:
        raise TesterFileError(f"{path}: empty file")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        raise TesterFileError(f"{path}: garbled, not UTF-8 text") from None
    if not text.endswith("\n"):
        raise TesterFileError(f"{path}: truncated, the last line has no line end")

    lines = text.splitlines()
    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines):
        raise TesterFileError(f"{path}: empty file, no header line")

    header = [name.strip().lower() for name in lines[number].split(",")]
    for name in COLUMNS:
        if header.count(name) == 0:
            raise TesterFileError(f"{path}: line {number + 1}: missing column {name}")
        if header.count(name) > 1:
            raise TesterFileError(f"{path}: line {number + 1}: column {name} given twice")
    where = {name: header.index(name) for name in COLUMNS}

    rows = []
    for number in range(number + 1, len(lines)):
        fields = [field.strip() for field in lines[number].split(",")]
        if len(fields) != len(header):
            raise TesterFileError(f"{path}: line {number + 1}: {len(fields)} fields, the header has {len(header)}")
        rows.append((number + 1, *row_values(path, number + 1, fields, where)))
    if not rows:
        raise TesterFileError(f"{path}: empty file, no data rows")
    return sweep_from_rows(path, rows)


def row_values(path, line, fields, where):
    point = fields[where["point"]]
    if not (point.isascii() and point.isdigit()):
        raise TesterFileError(f"{path}: line {line}: garbled point number {point!r}")
    code = fields[where["tm"]]
    if code not in CODES:
        raise TesterFileError(f"{path}: line {line}: unknown TM code {code!r}")
    values = []
    for name in ("a_v", "b_v", "c_v", "tbus_v"):
        try:
            value = float(fields[where[name]])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TesterFileError(f"{path}: line {line}: garbled {name} {fields[where[name]]!r}")
        values.append(value)
    return int(point), code, values


def sweep_from_rows(path, rows):
    blocks = {}
    previous_code = None
    for line, point, code, values in rows:
        if code != previous_code:
            if code in blocks or (previous_code is not None and code < previous_code):
                raise TesterFileError(f"{path}: line {line}: out of order, TM {code} follows TM {previous_code}")
            blocks[code] = []
            previous_code = code
        if point != len(blocks[code]):
            raise TesterFileError(f"{path}: line {line}: out of order, point {point} of TM {code} where point "
                                  f"{len(blocks[code])} is due")
        blocks[code].append((line, values))

    for code in CODES:
        if code not in blocks:
            raise TesterFileError(f"{path}: truncated or incomplete, no rows of TM {code}")
    first = blocks[CODES[0]]
    for code in CODES[1:]:
        if len(blocks[code]) != len(first):
            raise TesterFileError(f"{path}: truncated or incomplete, TM {code} has {len(blocks[code])} points and "
                                  f"TM {CODES[0]} has {len(first)}")
        for (line, values), (_, reference) in zip(blocks[code], first):
            if max(abs(value - forced) for value, forced in zip(values[:3], reference[:3])) > RESOLUTION:
                raise TesterFileError(f"{path}: line {line}: out of order, this point of TM {code} forces other "
                                      f"inputs than the same point of TM {CODES[0]}")

    forced = {name: np.array([values[index] for _, values in first])
              for index, name in enumerate(("a_v", "b_v", "c_v"))}
    bus = {code: np.array([values[3] for _, values in blocks[code]]) for code in CODES}
    return Sweep(forced, bus)


def joined(sweeps):
    forced = {name: np.concatenate([sweep.forced[name] for sweep in sweeps]) for name in ("a_v", "b_v", "c_v")}
    bus = {code: np.concatenate([sweep.bus[code] for sweep in sweeps]) for code in CODES}
    return Sweep(forced, bus)


# fits

def input_values(sweep, name):
    source = INPUTS[name]
    return sweep.forced[source] if source in sweep.forced else sweep.bus[source]


def fit_line(x, y, reference):
    slope, intercept = np.polyfit(x - reference, y, 1)
    residual = y - (intercept + slope * (x - reference))
    return intercept - reference, slope, float(np.sqrt(np.mean(residual ** 2)))


def fit_cells(sweeps, reference=REFERENCE, spacing=SPACING):
    sweep = joined(sweeps)
    fits = []
    for cell, kind, code, (first, second) in CELLS:
        output = sweep.bus[code]
        for own, other in ((first, second), (second, first)):
            x, y = input_values(sweep, own), input_values(sweep, other)
            selected = x <= y - spacing + RESOLUTION if kind == "min" else x >= y + spacing - RESOLUTION
            count = int(selected.sum())
            if count < MINIMUM_POINTS:
                raise TesterFileError(f"{cell} input {own} is selected at {count} points, and a fit needs "
                                      f"{MINIMUM_POINTS}")
            span = float(np.ptp(x[selected]))
            if span < MINIMUM_SPAN:
                raise TesterFileError(f"{cell} input {own} is selected over {1e3 * span:.1f} mV only, and a fit "
                                      f"needs {1e3 * MINIMUM_SPAN:.0f} mV")
            offset, gain, rms = fit_line(x[selected], output[selected], reference)
            fits.append(Fit(cell, own, count, offset, gain, rms))
    return fits


def table(fits, reference):
    lines = [f"Offsets at an input of {reference:.3f} V, gains as the slope of TBUS against the input",
             f"{'cell':<6}{'input':<13}{'points':>7}{'offset_mv':>11}{'gain':>11}{'rms_mv':>9}"]
    for fit in fits:
        lines.append(f"{fit.cell:<6}{fit.input:<13}{fit.points:>7d}{1e3 * fit.offset:>11.4f}{fit.gain:>11.7f}"
                     f"{1e3 * fit.rms:>9.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prodtest.py", description=__doc__, epilog=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("files", nargs="+", type=Path, help="tester CSV files, one a sweep")
    parser.add_argument("--reference", type=float, default=REFERENCE, help="input level of the offset, in V")
    arguments = parser.parse_args(argv)

    try:
        sweeps = [read_tester_file(path) for path in arguments.files]
        fits = fit_cells(sweeps, arguments.reference)
    except TesterFileError as error:
        print(f"prodtest.py: {error}", file=sys.stderr)
        return 1
    print(table(fits, arguments.reference))
    return 0


if __name__ == "__main__":
    sys.exit(main())
