#!/usr/bin/env python3
"""Datasheet plots, drawn from the run folders of a whole signoff run of the voter."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.2, 3.4)
SOURCE = "drawn cells extracted"
USAGE = "usage: plots.py SPEC_FOLDER RUN_NAME, with the run's name as each title should give it"


def folder(spec, bench, corner):
    path = Path(spec) / bench / corner
    if not path.is_dir():
        raise measure.MeasureError(f"{path}: no run folder")
    return path


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# DC transfer, B at the bottom of the range and C at the top while A crosses it

def dc_transfer(spec, run, out):
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner in CORNERS:
        path = folder(spec, "dc", corner) / "sweep_a_0.txt"
        table = measure.read_table(path)
        a, b, c, voter = (measure.column(table, name, path).real
                          for name in ("v(source_a)", "v(source_b)", "v(source_c)", "v(out)"))
        keep = measure.spaced(a, b, c)
        transfer.plot(a, voter, color=COLOURS[corner], label=corner)
        error.plot(a[keep], 1e3 * (voter - measure.median3(a, b, c))[keep], ".", markersize=2,
                   color=COLOURS[corner], label=corner)
    transfer.set_ylabel("OUT (V)")
    transfer.set_title(f"DC transfer, B low and C high\n{SOURCE}, {run}", fontsize=8)
    transfer.legend(fontsize=7)
    error.set_ylabel("OUT less median (mV)")
    error.set_xlabel("A (V)")
    for axes in (transfer, error):
        axes.grid(alpha=0.3)
    finish(figure, out / "dc_transfer.png")


# step response near the bottom of the range

def step_response(spec, run, out):
    figure, (rising, falling) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        path = folder(spec, "step", corner) / "step_low.txt"
        table = measure.read_table(path)
        time = measure.column(table, "time", path).real
        voter = measure.column(table, "v(out)", path).real
        for axes, start in ((rising, 10e-6), (falling, 20e-6)):
            window = (time > start - 0.5e-6) & (time < start + 3e-6)
            axes.plot(1e6 * (time[window] - start), voter[window], color=COLOURS[corner], label=corner)
    rising.set_title("A steps up", fontsize=8)
    falling.set_title("A steps down", fontsize=8)
    rising.set_ylabel("OUT (V)")
    for axes in (rising, falling):
        axes.set_xlabel("time after the step (us)")
        axes.grid(alpha=0.3)
    rising.legend(fontsize=7)
    figure.suptitle(f"200 mV step that changes the median\n{SOURCE}, {run}", fontsize=8)
    finish(figure, out / "step_response.png")


# loop gain of the follower case with the least margin

def worst_loop(spec):
    worst = None
    for corner in CORNERS:
        path = folder(spec, "loop", corner)
        for name, (crossing, margin) in measure.loop_cases(path, "loop").items():
            if worst is None or margin < worst[2]:
                worst = (corner, name, margin, crossing, path)
    if worst is None:
        raise measure.MeasureError(f"{spec}: no follower loop case")
    return worst


def loop_gain(spec, run, out):
    corner, name, margin, crossing, path = worst_loop(spec)
    runs = []
    for kind in ("voltage", "current"):
        table_path = path / f"{name}_{kind}.txt"
        table = measure.read_table(table_path)
        runs.append((measure.column(table, "probe_v", table_path), measure.column(table, "probe_i", table_path)))
        if kind == "voltage":
            frequency = measure.column(table, "frequency", table_path).real
    gain = measure.loop_gain(*runs)

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.axvline(crossing, color="grey", linestyle=":", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title(f"Least follower margin, {name} at {corner}\n{margin:.1f} deg at "
                        f"{1e-6 * crossing:.2f} MHz, {SOURCE}, {run}", fontsize=7)
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    phase.axvline(crossing, color="grey", linestyle=":", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    finish(figure, out / "loop_gain.png")


# selection error of each mismatch sample

def mismatch_histogram(spec, run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ("tt", "slow_cold"):
        samples = sorted(Path(spec, "mismatch").glob(f"{corner}_sample_*"),
                         key=lambda path: int(re.search(r"(\d+)$", path.name).group(1)))
        if not samples:
            raise measure.MeasureError(f"{spec}: no mismatch samples at {corner}")
        errors = []
        for sample in samples:
            points = measure.dc_points(sample, "sweep_*.txt")
            errors.append(1e3 * measure.selection_error(
                points["v(source_a)"], points["v(source_b)"], points["v(source_c)"], points["v(out)"]))
        errors = np.array(errors)
        axes.hist(errors, bins=np.arange(0, 32, 2), alpha=0.6, color=COLOURS[corner],
                  label=f"{corner}: mean {errors.mean():.1f} mV, sigma {errors.std(ddof=1):.1f} mV, "
                        f"{len(errors)} samples")
    axes.axvline(30, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("worst selection error of a sample (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Selection error under mismatch\n{SOURCE}, {run}", fontsize=8)
    axes.legend(fontsize=7)
    finish(figure, out / "mismatch_histogram.png")


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    spec, run = Path(argv[1]), argv[2]
    out = Path(__file__).resolve().parent
    try:
        dc_transfer(spec, run, out)
        step_response(spec, run, out)
        loop_gain(spec, run, out)
        mismatch_histogram(spec, run, out)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
