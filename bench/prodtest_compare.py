#!/usr/bin/env python3
"""Production test lines read through TBUS, against the same fits on each cell's direct output."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, RANGE_MARGIN, column, read_table, say

ROOT = Path(__file__).resolve().parent.parent
PRODTEST = ROOT / "prodtest" / "prodtest.py"
CODES = ("00", "01", "10", "11")
DIRECT = {"00": "v(out)", "01": "v(xvoter.min_ab)", "10": "v(xvoter.max_ab)", "11": "v(xvoter.min_maxab_c)"}
INPUTS = (("LTA1", "A"), ("LTA1", "B"), ("WTA1", "A"), ("WTA1", "B"),
          ("LTA2", "max_ab"), ("LTA2", "C"), ("WTA2", "min_ab"), ("WTA2", "min_maxab_c"))
REFERENCE = 0.6


# tester files

def sweep_numbers(folder):
    found = sorted({int(path.name.split("_")[1]) for path in Path(folder).glob("sweep_*_tm_*.txt")})
    if not found:
        raise MeasureError(f"{folder}: no sweep table")
    return found


def write_tester_files(folder):
    """Writes each sweep as the tester logs it, and the same sweep with each cell's own node in place of
    TBUS. Returns (tester files, direct files, supply)."""
    folder = Path(folder)
    tester, direct, supplies = [], [], []
    for sweep in sweep_numbers(folder):
        bus_rows, direct_rows = ["point,tm,a_v,b_v,c_v,tbus_v"], ["point,tm,a_v,b_v,c_v,tbus_v"]
        for index, code in enumerate(CODES):
            path = folder / f"sweep_{sweep}_tm_{index}.txt"
            table = read_table(path)
            forced = [column(table, f"v(source_{name})", path) for name in "abc"]
            bus, node = column(table, "v(tbus)", path), column(table, DIRECT[code], path)
            supplies.append(column(table, "v(vdd)", path))
            for point in range(len(bus)):
                values = ",".join(f"{value[point]:.8f}" for value in forced)
                bus_rows.append(f"{point},{code},{values},{bus[point]:.8f}")
                direct_rows.append(f"{point},{code},{values},{node[point]:.8f}")
        for rows, name, written in ((bus_rows, "tester", tester), (direct_rows, "direct", direct)):
            path = folder / f"{name}_sweep_{sweep}.csv"
            path.write_text("\n".join(rows) + "\n")
            written.append(path)

    supply = np.concatenate(supplies)
    if np.ptp(supply) > 1e-9:
        raise MeasureError("the supply moves between sweeps")
    return tester, direct, float(supply[0])


# prodtest tables

def run_prodtest(files, reference=REFERENCE):
    result = subprocess.run([sys.executable, str(PRODTEST), "--reference", repr(reference), *map(str, files)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"prodtest.py stopped with status {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def parse_table(text):
    """{(cell, input): (offset in V, gain)} from prodtest.py's table, which must hold every input once."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split()[:1] == ["cell"]]
    if len(headers) != 1:
        raise MeasureError("no table header in prodtest.py's output")
    if lines[headers[0]].split() != ["cell", "input", "points", "offset_mv", "gain", "rms_mv"]:
        raise MeasureError(f"unexpected table header {lines[headers[0]]!r}")

    fits = {}
    for line in lines[headers[0] + 1:]:
        words = line.split()
        if len(words) != 6 or (words[0], words[1]) not in INPUTS:
            raise MeasureError(f"unreadable table row {line!r}")
        if (words[0], words[1]) in fits:
            raise MeasureError(f"{words[0]} input {words[1]} twice in the table")
        try:
            offset, gain = 1e-3 * float(words[3]), float(words[4])
        except ValueError:
            raise MeasureError(f"unreadable table row {line!r}") from None
        if not (np.isfinite(offset) and np.isfinite(gain)):
            raise MeasureError(f"unreadable table row {line!r}")
        fits[(words[0], words[1])] = (offset, gain)
    missing = [f"{cell} {name}" for cell, name in INPUTS if (cell, name) not in fits]
    if missing:
        raise MeasureError(f"no row for {', '.join(missing)} in the table")
    return fits


def line_errors(bus, direct, low, high, reference=REFERENCE):
    """Per input, the largest difference of the two lines between low and high, with its sign."""
    errors = {}
    for key in INPUTS:
        (bus_offset, bus_gain), (direct_offset, direct_gain) = bus[key], direct[key]
        ends = [bus_offset - direct_offset + (bus_gain - direct_gain) * (level - reference) for level in (low, high)]
        errors[key] = max(ends, key=abs)
    return errors


def worst(errors):
    return max(abs(error) for error in errors.values())


def compare(folder):
    tester, direct, supply = write_tester_files(folder)
    tables = {}
    for name, files in (("tester", tester), ("direct", direct)):
        tables[name] = run_prodtest(files)
        (Path(folder) / f"prodtest_{name}.txt").write_text(tables[name])
    bus_fits, direct_fits = parse_table(tables["tester"]), parse_table(tables["direct"])
    errors = line_errors(bus_fits, direct_fits, RANGE_MARGIN, supply - RANGE_MARGIN)

    for (cell, name), (offset, gain) in bus_fits.items():
        say(f"offset_{cell.lower()}_{name.lower()}_mv", 1e3 * offset)
        say(f"gain_{cell.lower()}_{name.lower()}", gain)
    for (cell, name), error in errors.items():
        say(f"line_error_{cell.lower()}_{name.lower()}_mv", 1e3 * error)
    say("line_error_mv", 1e3 * worst(errors))


def main(argv):
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if len(argv) > 2 or not folder:
        print("usage: prodtest_compare.py [folder], or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        compare(folder)
    except MeasureError as error:
        print(f"prodtest_compare.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
