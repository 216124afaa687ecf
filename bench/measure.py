#!/usr/bin/env python3
"""Figures of the darmedianvoter benches, read from the tables that each deck writes with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np

SPACING = 0.03        # inputs at least 30 mV apart for a selection-error point
PICK_TOLERANCE = 0.02  # a pick is right within 20 mV of the median
SETTLE_BAND = 0.005    # settling band
SETTLED_WINDOW = 3e-6  # a window this long ends in a settled check
SETTLED_HOLD = 1e-6    # OUT must stay in its band this long before the next step
CELL_SETTLE = 2e-6     # a rank output is judged from this long after a channel moves
RANGE_MARGIN = 0.25    # input range, 0.25 V to VDD-0.25 V
CELLS = {"lta1": "min", "wta1": "max", "lta2": "min", "wta2": "max"}
FIRST_STAGE = {"lta1": ("drain1", "drain2", "drain3"), "wta1": ("fold1", "fold2", "fold3"),
               "lta2": ("drain1", "drain2", "drain3"), "wta2": ("fold1", "fold2", "fold3")}
CELL_NODES = {"lta1": ("v(a)", "v(b)", "v(xvoter.min_ab)"), "wta1": ("v(a)", "v(b)", "v(xvoter.max_ab)"),
              "lta2": ("v(xvoter.max_ab)", "v(c)", "v(xvoter.min_maxab_c)"),
              "wta2": ("v(xvoter.min_ab)", "v(xvoter.min_maxab_c)", "v(out)")}


class MeasureError(Exception):
    pass


# tables

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name.

    A complex vector takes two columns under one name, and is returned complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    columns, index = {}, 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name, path=""):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"{path}: no column {name}") from None


def tables(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if not found:
        raise MeasureError(f"{folder}: no table matches {pattern}")
    return found


# selection

def median3(a, b, c):
    return np.maximum(np.minimum(a, b), np.minimum(np.maximum(a, b), c))


def spaced(*inputs, spacing=SPACING):
    """Points where every pair of inputs is at least spacing apart."""
    keep = np.ones_like(inputs[0], dtype=bool)
    for first in range(len(inputs)):
        for second in range(first + 1, len(inputs)):
            keep &= np.abs(inputs[first] - inputs[second]) >= spacing
    return keep


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise MeasureError("no point to judge")
    return float(values[np.argmax(np.abs(values))])


def selection_error(a, b, c, out, spacing=SPACING):
    keep = spaced(a, b, c, spacing=spacing)
    if not keep.any():
        raise MeasureError("no point has its inputs far enough apart")
    return float(np.max(np.abs(out - median3(a, b, c))[keep]))


def cell_error(y1, y2, x, kind, spacing=SPACING):
    """X less the cell's ideal output, at the points whose inputs are far enough apart."""
    keep = np.abs(y1 - y2) >= spacing
    ideal = np.minimum(y1, y2) if kind == "min" else np.maximum(y1, y2)
    return (x - ideal)[keep]


# time windows

def segments(time, *sources, still=1e-4):
    """(start, end) sample indices of the stretches in which no source moves."""
    moving = np.zeros(len(time) - 1, dtype=bool)
    for source in sources:
        moving |= np.abs(np.diff(source)) > still
    found, start = [], 0
    for index, step in enumerate(moving):
        if step:
            if index > start:
                found.append((start, index))
            start = index + 1
    if len(time) - 1 > start:
        found.append((start, len(time) - 1))
    return found


def wrong_picks(time, a, b, c, out, tolerance=PICK_TOLERANCE, window=SETTLED_WINDOW, supply=None):
    """(wrong picks, checks) over every stretch of still inputs and supply.

    A long stretch is judged at its end, where OUT must be the median. A short one is a spike, and OUT must stay
    between the two channels that did not move into it.
    """
    inputs = np.vstack([a, b, c])
    wrong, checks = 0, 0
    still = (a, b, c) if supply is None else (a, b, c, supply)
    for start, end in segments(time, *still):
        if time[end] - time[start] >= window:
            checks += 1
            wrong += abs(out[end] - median3(a[end], b[end], c[end])) > tolerance
        elif start > 0:
            moved = np.abs(inputs[:, start] - inputs[:, start - 1]) > 1e-4
            if moved.sum() != 1:
                raise MeasureError(f"at {time[start]:g} s a short stretch follows a change of {moved.sum()} channels")
            good = inputs[~moved, start]
            span = out[start:end + 1]
            checks += 1
            wrong += bool(np.any(span < good.min() - tolerance) or np.any(span > good.max() + tolerance))
    if checks == 0:
        raise MeasureError("no stretch of still inputs to judge")
    return int(wrong), checks


def cell_misses(time, channels, cells, supply, settle=CELL_SETTLE, tolerance=PICK_TOLERANCE, last_only=False):
    """(misses, checks): each rank output against the minimum or maximum of its own inputs.

    A cell is judged over every long stretch of still channels, from settle after the stretch starts (or over the
    stretch's last SETTLED_HOLD when last_only), wherever its ideal output lies in the input range. cells maps a
    name to (y1, y2, x, kind).
    """
    misses, checks = 0, 0
    for start, end in segments(time, *channels):
        if time[end] - time[start] < SETTLED_WINDOW:
            continue
        first = time[end] - SETTLED_HOLD if last_only else time[start] + settle
        window = (time >= first) & (np.arange(len(time)) >= start) & (np.arange(len(time)) <= end)
        for y1, y2, x, kind in cells.values():
            ideal = np.minimum(y1, y2) if kind == "min" else np.maximum(y1, y2)
            judged = window & (ideal >= RANGE_MARGIN) & (ideal <= supply - RANGE_MARGIN)
            if judged.any():
                checks += 1
                misses += bool(np.any(np.abs(x - ideal)[judged] > tolerance))
    if checks == 0:
        raise MeasureError("no rank output to judge")
    return misses, checks


def settling_times(time, out, *sources, band=SETTLE_BAND):
    """For each input step, the time from the step's start until OUT stays within band of its final value."""
    found = []
    stretches = segments(time, *sources)
    for (_, previous_end), (start, end) in zip(stretches, stretches[1:]):
        final = out[end]
        outside = np.nonzero(np.abs(out[previous_end:end + 1] - final) > band)[0]
        if len(outside) == 0:
            raise MeasureError(f"OUT never left the band around {final:g} V after the step at {time[previous_end]:g} s")
        last = previous_end + outside[-1]
        if last >= end or time[end] - time[last + 1] < SETTLED_HOLD:
            raise MeasureError(f"OUT had not settled by {time[end]:g} s")
        found.append(time[last + 1] - time[previous_end])
    if not found:
        raise MeasureError("no input step found")
    return found


def mean_over(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# loops

def loop_gain(voltage_run, current_run):
    """Tian's loop gain from two runs of a probe: a series source Vprobe from node x to the loop's far side, then a
    current injected into x. Each run gives (v(x), i(Vprobe)). The result is the return ratio, positive at DC for
    negative feedback.
    """
    vx1, ix1 = voltage_run
    vx2, ix2 = current_run
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def phase_margin(frequency, gain):
    """(unity-gain frequency, phase margin in degrees) at the first downward crossing of |gain| = 1."""
    magnitude = np.abs(gain)
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz has a phase of {np.angle(gain[0], deg=True):.0f} deg, "
                           "which is positive feedback or a reversed probe")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below one")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"the loop gain never falls to one below {frequency[-1]:g} Hz")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossing, 180 + math.degrees(angle)


def probe_margin(folder, name):
    runs = []
    for run in ("voltage", "current"):
        path = Path(folder) / f"{name}_{run}.txt"
        table = read_table(path)
        runs.append((column(table, "probe_v", path), column(table, "probe_i", path)))
        if run == "voltage":
            frequency = column(table, "frequency", path).real
    return phase_margin(frequency, loop_gain(*runs))


# benches

def say(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def function_bench(folder):
    """The main run, then the runs that start every rank output at 0 V and at VDD, judged at their end."""
    total_wrong, total_misses = 0, 0
    for run in ("function", "function_rank_low", "function_rank_high"):
        path = Path(folder) / f"{run}.txt"
        table = read_table(path)
        time, supply = column(table, "time", path), column(table, "v(vdd)", path)
        a, b, c, out = (column(table, name, path) for name in ("v(source_a)", "v(source_b)", "v(source_c)", "v(out)"))
        cells = {cell: tuple(column(table, node, path) for node in CELL_NODES[cell]) + (CELLS[cell],)
                 for cell in CELLS}
        last_only = run != "function"
        wrong, checks = wrong_picks(time, a, b, c, out, supply=supply)
        misses, cell_checks = cell_misses(time, (a, b, c, supply), cells, supply, last_only=last_only)
        say(f"{run}_checks", checks + cell_checks)
        say(f"{run}_wrong_picks", wrong)
        say(f"{run}_cell_misses", misses)
        total_wrong += wrong
        total_misses += misses
    say("cell_misses", total_misses)
    say("wrong_picks", total_wrong + total_misses)


DC_COLUMNS = ("v(source_a)", "v(source_b)", "v(source_c)", "v(a)", "v(b)", "v(c)", "v(out)",
              "v(xvoter.min_ab)", "v(xvoter.max_ab)", "v(xvoter.min_maxab_c)") + tuple(
    f"v(xvoter.x{cell}.{node})" for cell, nodes in FIRST_STAGE.items() for node in ("t",) + nodes)


def dc_points(folder, pattern):
    """Every table of a DC bench joined into one set of points."""
    joined = {}
    for path in tables(folder, pattern):
        table = read_table(path)
        for name in DC_COLUMNS:
            joined.setdefault(name, []).append(column(table, name, path))
    return {name: np.concatenate(parts) for name, parts in joined.items()}


def cell_errors(points):
    return {cell: cell_error(*(points[node] for node in CELL_NODES[cell]), CELLS[cell]) for cell in CELLS}


def headroom(points):
    """Per cell, the least of T less the first-stage nodes that balance, over every spaced point.

    Those are the follower's node and the winning input's. A losing node sits at a rail or at T by design.
    """
    least = {}
    for cell, (first, second, follower) in FIRST_STAGE.items():
        node = lambda name: points[f"v(xvoter.x{cell}.{name})"]
        y1, y2 = (points[name] for name in CELL_NODES[cell][:2])
        winner_first = y1 < y2 if CELLS[cell] == "min" else y1 > y2
        balancing = np.maximum(node(follower), np.where(winner_first, node(first), node(second)))
        keep = np.abs(y1 - y2) >= SPACING
        if not keep.any():
            raise MeasureError(f"no spaced point judges the headroom of {cell}")
        least[cell] = float(np.min((node("t") - balancing)[keep]))
    return least


def dc_bench(folder):
    points = dc_points(folder, "sweep_*.txt")
    error = selection_error(points["v(source_a)"], points["v(source_b)"], points["v(source_c)"], points["v(out)"])
    say("sel_error_mv", 1e3 * error)
    for cell, errors in cell_errors(points).items():
        say(f"offset_{cell}_mv", 1e3 * worst_signed(errors))
    margins = headroom(points)
    for cell, margin in margins.items():
        say(f"t_headroom_{cell}_mv", 1e3 * margin)
    say("t_headroom_min_mv", 1e3 * min(margins.values()))


def mismatch_bench(folder):
    points = dc_points(folder, "sweep_*.txt")
    error = selection_error(points["v(source_a)"], points["v(source_b)"], points["v(source_c)"], points["v(out)"])
    say("sel_error_mv", 1e3 * error)
    for cell, errors in cell_errors(points).items():
        if len(errors) == 0:
            raise MeasureError(f"no point judges {cell}")
        say(f"offset_{cell}_mv", 1e3 * float(np.mean(errors)))


def step_bench(folder):
    worst = 0
    for end in ("low", "high"):
        path = Path(folder) / f"step_{end}.txt"
        table = read_table(path)
        sources = [column(table, name, path) for name in ("v(source_a)", "v(source_b)", "v(source_c)")]
        times = settling_times(column(table, "time", path), column(table, "v(out)", path), *sources)
        for direction, value in zip(("up", "down"), times):
            say(f"settle_{end}_{direction}_us", 1e6 * value)
        if len(times) != 2:
            raise MeasureError(f"{path}: {len(times)} steps, not 2")
        worst = max(worst, *times)
    say("settle_us", 1e6 * worst)


def loop_cases(folder, prefix):
    names = sorted({path.name.rsplit("_", 1)[0] for path in tables(folder, f"{prefix}_*_voltage.txt")})
    return {name: probe_margin(folder, name) for name in names}


def say_cases(cases):
    for name, (crossing, margin) in cases.items():
        say(f"{name}_pm_deg", margin)
        say(f"{name}_ugf_mhz", 1e-6 * crossing)


def loop_bench(folder):
    follower = loop_cases(folder, "loop")
    tail = loop_cases(folder, "tail")
    say_cases(follower | tail)
    say("pm_min_deg", min(margin for _, margin in follower.values()))
    say("tail_pm_min_deg", min(margin for _, margin in tail.values()))
    say("crossover_max_mhz", 1e-6 * max(crossing for crossing, _ in follower.values()))
    say("crossover_min_mhz", 1e-6 * min(crossing for crossing, _ in follower.values()))
    say("tail_ugf_min_mhz", 1e-6 * min(crossing for crossing, _ in tail.values()))

    # tail crossover against the cell's highest follower crossover, for information
    ratios = {}
    for cell in CELLS:
        followers = [crossing for name, (crossing, _) in follower.items() if name.split("_")[1] == cell]
        tails = [crossing for name, (crossing, _) in tail.items() if name.split("_")[1] == cell]
        if not followers or not tails:
            raise MeasureError(f"no loop case of {cell}")
        ratios[cell] = min(tails) / max(followers)
        say(f"tail_ratio_{cell}", ratios[cell])
    say("tail_ratio_min", min(ratios.values()))


def loop_bus_bench(folder):
    cases = loop_cases(folder, "bus")
    say_cases(cases)
    say("pm_min_deg", min(margin for _, margin in cases.values()))


def cell_loop_bench(folder):
    """A drawn rank cell alone with its bias block: both states at both ends, with the loser near and far."""
    cases = loop_cases(folder, "loop")
    if len(cases) != 8:
        raise MeasureError(f"{folder}: {len(cases)} loop cases, not 8")
    say_cases(cases)
    say("pm_min_deg", min(margin for _, margin in cases.values()))


def held_bench(folder):
    errors, currents = [], []
    for path in tables(folder, "held_*.txt"):
        table = read_table(path)
        held = path.stem.split("_")[1]
        sources = [column(table, f"v(source_{name})", path) for name in "abc"]
        out = column(table, "v(out)", path)
        errors.append(np.max(np.abs(out - median3(*sources))))
        currents.append(np.max(np.abs(column(table, f"i(vsource_{held})", path))))
        tails = [column(table, name, path) for name in table if name.startswith("v(xvoter.") and name.endswith(".t)")]
        if not tails:
            raise MeasureError(f"{path}: no tail node")
        say(f"t_{path.stem}_v", float(max(np.max(tail) for tail in tails)))
    say("sel_error_mv", 1e3 * max(errors))
    say("held_current_ua", 1e6 * max(currents))


def idd_bench(folder):
    path = Path(folder) / "idd.txt"
    table = read_table(path)
    time = column(table, "time", path)
    say("idd_ua", -1e6 * mean_over(time, column(table, "i(vsupply)", path), time[-1] - 10e-6, time[-1]))


def supply_blocks_bench(folder):
    """Each block's mean supply current over the last 10 us. The bias share counts IBIAS, which the bench
    feeds from VDD."""
    path = Path(folder) / "supply_blocks.txt"
    table = read_table(path)
    time = column(table, "time", path)
    start, stop = time[-1] - 10e-6, time[-1]
    total = -mean_over(time, column(table, "i(vsupply)", path), start, stop)
    shares = {block: mean_over(time, column(table, f"i(vsupply_{block})", path), start, stop)
              for block in ("bias", "lta1", "wta1", "lta2", "wta2", "test")}
    shares["bias"] += total - sum(shares.values())
    for block, current in shares.items():
        say(f"idd_{block}_ua", 1e6 * current)
    say("idd_ua", 1e6 * total)


BENCHES = {"function": function_bench, "dc": dc_bench, "mismatch": mismatch_bench, "step": step_bench,
           "loop": loop_bench, "loop_bus": loop_bus_bench, "held": held_bench, "idd": idd_bench,
           "supply_blocks": supply_blocks_bench, "cell_loop": cell_loop_bench}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure.py: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
