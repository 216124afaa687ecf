#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, loop_gain, phase_margin, read_table, say, tables  # noqa: E402

CASES = 8                             # two states, two ends, loser near and far


def margin(folder, name):
    runs = []
    for run in ("voltage", "current"):
        path = Path(folder) / f"{name}_{run}.txt"
        table = read_table(path)
        runs.append((column(table, "probe_v", path), column(table, "probe_i", path)))
        if run == "voltage":
            frequency = column(table, "frequency", path).real
    return phase_margin(frequency, loop_gain(*runs))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("rank_wta_loop.py: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        names = sorted({path.name.rsplit("_", 1)[0] for path in tables(folder, "loop_*_voltage.txt")})
        if len(names) != CASES:
            raise MeasureError(f"{folder}: {len(names)} loop cases, not {CASES}")
        cases = {name: margin(folder, name) for name in names}
        for name, (crossing, degrees) in cases.items():
            say(f"{name}_pm_deg", degrees)
            say(f"{name}_ugf_mhz", 1e-6 * crossing)
        say("pm_min_deg", min(degrees for _, degrees in cases.values()))
    except MeasureError as error:
        print(f"rank_wta_loop.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
