#!/usr/bin/env python3
"""Rank-cell model of darmedianvoter, fitted to the cells at one corner and compared with the transistor voter."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from measure import MeasureError, column, median3, read_table, say, spaced, RANGE_MARGIN, SPACING  # noqa: E402

OSDI = Path("build/model/rank_cell.osdi")
TOP_NETLIST = Path("netlist/darmedianvoter.sp")
PARAMETER_TABLE = "model_parameters.txt"
WORKERS = 2

FAR = 0.2            # least distance of a far loser in the offset and gain sweeps
FIT_STEP = 0.05      # winner step of those sweeps
STEP_SIZE = 0.4      # input step of the slew run
VOTER_STEP = 0.02    # swept input step of the voter runs

PARAMETERS = ("maximum", "offset1_mv", "offset2_mv", "gain1", "gain2", "center_v", "width_mv", "tau_ns",
              "slew_v_per_us")

# cell: its line, which inputs come through 10 kOhm, and its load, as in darmedianvoter
CELLS = {
    "lta1": ("xcell y1 y2 x x tail tail vdd 0 nb pb vgp rank_lta", (True, True), "wta2_y1"),
    "wta1": ("xcell y1 y2 x x tail tail vdd 0 nb pb vgp nc 0 rank_wta", (True, True), "lta2_y1"),
    "lta2": ("xcell y1 y2 x x tail tail vdd 0 nb pb vgp rank_lta", (False, True), "wta2_y2"),
    "wta2": ("xcell y1 y2 x x tail tail vdd 0 nb pb vgp nc nb rank_wta", (False, False), "out"),
}

# the next cell on X, and X's input of the test multiplexer
LOADS = {
    "wta2_y1": ("xnext x park next next next_tail next_tail vdd 0 nb pb vgp nc nb rank_wta\n"
                "cnext next 0 2p", 1),
    "lta2_y1": ("xnext x next_c next next next_tail next_tail vdd 0 nb pb vgp rank_lta\n"
                "rnext park next_c 10k\ncnext next 0 20f", 2),
    "wta2_y2": ("xnext park x next next next_tail next_tail vdd 0 nb pb vgp nc nb rank_wta\n"
                "cnext next 0 2p", 3),
    "out": ("cout x 0 2p", 0),
}


def is_maximum(cell):
    return cell.startswith("wta")


# model

def smooth_select(input1, input2, width, maximum):
    """Log-sum-exp maximum or minimum of two inputs, as rank_cell.va computes it."""
    difference = np.abs(np.asarray(input1) - np.asarray(input2))
    winner = np.maximum(input1, input2) if maximum else np.minimum(input1, input2)
    sign = 1 if maximum else -1
    return winner + sign * width * np.log1p(np.exp(-difference / width))


def model_output(parameters, y1, y2):
    """DC output of rank_cell.va for the parameters of one row of the table."""
    center = parameters["center_v"]
    input1 = center + parameters["gain1"] * (np.asarray(y1) - center) + 1e-3 * parameters["offset1_mv"]
    input2 = center + parameters["gain2"] * (np.asarray(y2) - center) + 1e-3 * parameters["offset2_mv"]
    return smooth_select(input1, input2, 1e-3 * parameters["width_mv"], bool(parameters["maximum"]))


# fits

def fit_line(winner, output, center):
    """(offset, gain) of output = center + gain (winner - center) + offset, by least squares."""
    winner, output = np.asarray(winner, float), np.asarray(output, float)
    if len(winner) < 3:
        raise MeasureError(f"{len(winner)} points for a line fit, at least 3 needed")
    if np.ptp(winner) < 0.1:
        raise MeasureError(f"the winner spans only {1e3 * np.ptp(winner):.0f} mV")
    gain, offset = np.polyfit(winner - center, output - center, 1)
    return float(offset), float(gain)


def fit_width(input1, input2, output, maximum, least=1e-5, most=0.2):
    """Width of the smooth selection that puts it at output, for inputs already offset and scaled.

    An output on the loser's side of the plain maximum or minimum, which no width reaches, gets the least
    width.
    """
    def error(width):
        return float(smooth_select(input1, input2, width, maximum)) - output

    sign = 1 if maximum else -1
    if sign * error(least) >= 0:
        return least
    if sign * error(most) < 0:
        raise MeasureError(f"output {output:.6g} V lies beyond a smooth selection {1e3 * most:.0f} mV wide")
    low, high = least, most
    for _ in range(100):
        middle = math.sqrt(low * high)
        if sign * error(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def corner_frequency(frequency, response):
    """First frequency at which |response| falls 3 dB under its value at the lowest frequency."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(response))
    if magnitude[0] <= 0:
        raise MeasureError("no response at the lowest frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude <= level)[0]
    if len(below) == 0:
        raise MeasureError(f"the response never falls 3 dB below {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below its own level")
    share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return float(math.exp(math.log(frequency[index - 1])
                          + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))))


def transition_time(time, output, start, stop, low=0.2, high=0.8):
    """Time that output takes from low to high of its step between start and stop, either way."""
    time, output = np.asarray(time, float), np.asarray(output, float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    time, output = time[window], output[window]
    if abs(output[-1] - output[0]) < 1e-3:
        raise MeasureError(f"the output does not step between {start:g} and {stop:g} s")

    share = (output - output[0]) / (output[-1] - output[0])
    crossings = []
    for level in (low, high):
        index = int(np.argmax(share >= level))
        if index == 0:
            raise MeasureError(f"the output starts beyond {100 * level:.0f} % of its step at {start:g} s")
        part = (level - share[index - 1]) / (share[index] - share[index - 1])
        crossings.append(time[index - 1] + part * (time[index] - time[index - 1]))
    return crossings[1] - crossings[0]


def model_transition_time(slew_rate, swing, tau, low=0.2, high=0.8):
    """20 to 80 % time of x' = SR tanh((t - x) / (SR tau)) on a step of swing, in closed form."""
    scale = swing / (slew_rate * tau)
    return tau * (log_sinh((1 - low) * scale) - log_sinh((1 - high) * scale))


def log_sinh(value):
    return value + math.log1p(-math.exp(-2 * value)) - math.log(2)


def fit_slew(duration, swing, tau, low=0.2, high=0.8):
    """Slew rate whose model step takes duration from low to high of swing."""
    if duration <= 0 or swing <= 0 or tau <= 0:
        raise MeasureError("duration, swing and tau must be positive")
    linear = tau * math.log((1 - low) / (1 - high))
    if duration <= 1.001 * linear:
        raise MeasureError(f"a step of {1e9 * duration:.1f} ns is no slower than the pole alone "
                           f"({1e9 * linear:.1f} ns), so it shows no slew limit")
    slowest, fastest = swing / tau * 1e-6, swing / tau * 1e6
    for _ in range(200):
        middle = math.sqrt(slowest * fastest)
        if model_transition_time(middle, swing, tau, low, high) > duration:
            slowest = middle
        else:
            fastest = middle
    return math.sqrt(slowest * fastest)


# parameter table

def write_parameters(path, rows):
    lines = ["cell " + " ".join(PARAMETERS)]
    for cell, parameters in rows.items():
        lines.append(cell + " " + " ".join(f"{parameters[name]:.8g}" for name in PARAMETERS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["cell", *PARAMETERS]:
        raise MeasureError(f"{path}: the header is not cell {' '.join(PARAMETERS)}")
    rows = {}
    for words in lines[1:]:
        if len(words) != len(PARAMETERS) + 1:
            raise MeasureError(f"{path}: row {' '.join(words)} has {len(words)} fields")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: unreadable row {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: a value of {words[0]} is not finite")
        rows[words[0]] = dict(zip(PARAMETERS, values))
    missing = set(CELLS) - set(rows)
    if missing:
        raise MeasureError(f"{path}: no row for {', '.join(sorted(missing))}")
    return rows


# agreement

def selection_error_difference(first, second):
    """Largest |OUT - median| difference between two voter runs at the same points, 30 mV apart or more."""
    sources = ("v(source_a)", "v(source_b)", "v(source_c)")
    for name in sources:
        if len(first[name]) != len(second[name]) or np.max(np.abs(first[name] - second[name])) > 1e-9:
            raise MeasureError(f"the two voter runs differ in {name}")
    keep = spaced(*(first[name] for name in sources))
    if not keep.any():
        raise MeasureError("no point has its inputs far enough apart")
    median = median3(*(first[name] for name in sources))
    errors = [(run["v(out)"] - median)[keep] for run in (first, second)]
    difference = errors[0] - errors[1]
    return (float(np.max(np.abs(difference))), float(np.max(np.abs(errors[0]))),
            float(np.max(np.abs(errors[1]))))


# decks

def run_decks(folder, decks):
    """Run each deck in a folder of its own, two at a time, and fail on any ngspice error."""
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise MeasureError(f"{spiceinit}: no kit .spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    def run(item):
        name, text = item
        work = Path(folder) / name
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
        (work / f"{name}.sp").write_text(text)
        log = work / f"{name}.log"
        with open(log, "w") as handle:
            try:
                result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=handle,
                                        stderr=subprocess.STDOUT, env=environment)
            except OSError as error:
                raise MeasureError(f"{name}: ngspice does not run ({error})") from None
        return name, result.returncode, log

    failures = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, code, log in pool.map(run, decks.items()):
            text = log.read_text(errors="replace")
            errors = [line for line in text.splitlines()
                      if re.search(r"error|too small|aborted|not found|no such|not available", line, re.IGNORECASE)]
            if code != 0:
                failures.append(f"{name}: ngspice exited with {code}")
            if errors:
                failures.append(f"{name}: {errors[0].strip()}")
            if "deck finished" not in text:
                failures.append(f"{name}: the deck stopped before its end")
    if failures:
        raise MeasureError("; ".join(failures))


OPERATING_POINT = ROOT / "bench" / "operating_point.inc"


def kit_lines(header, netlist):
    return f".include {header}\n.include {netlist}\n.include {OPERATING_POINT}\n"


CONTROL_START = """.control
set wr_singlescale
set wr_vecnames
"""


def cell_deck(cell, header, netlist, supply):
    instance, through_resistor, load = CELLS[cell]
    load_lines, slot = LOADS[load]
    maximum = is_maximum(cell)
    middle = supply / 2
    low, high = RANGE_MARGIN, supply - RANGE_MARGIN
    park = low if maximum else high
    near = -SPACING if maximum else SPACING
    step_low, step_high = middle - STEP_SIZE / 2, middle + STEP_SIZE / 2
    winner_low, winner_high = (low + FAR, high) if maximum else (low, high - FAR)

    drive = []
    for index, resistor in zip((1, 2), through_resistor):
        if resistor:
            drive.append(f"rsource{index} source{index} y{index} 10k")
        else:
            drive.append(f"vlink{index} source{index} y{index} dc 0")
    slots = ["park"] * 4
    slots[slot] = "x"

    fits = []
    for index, other in ((1, 2), (2, 1)):
        fits.append(f"""alter vsource{other} dc = {park:.6g}
dc vsource{index} {winner_low:.6g} {winner_high + 1e-6:.6g} {FIT_STEP:.6g}
wrdata fit{index}.txt v(source1) v(source2) v(x)""")
        fits.append(f"""alter vsource{index} dc = {middle:.6g}
alter vsource{other} dc = {middle + near:.6g}
op
wrdata width{index}.txt v(source1) v(source2) v(x)""")

    return f"""* model characterisation of {cell}
{kit_lines(header, netlist)}
xbias ibias vdd 0 nb pb vgp nc bias
ibias vdd ibias 1u
vsupply vdd 0 {{vdd}}
{instance}

* drive
{chr(10).join(drive)}
vsource1 source1 0 dc {middle:.6g} ac 0 pwl(0 {step_low:.6g} 1u {step_low:.6g} 1.01u {step_high:.6g} 4u {step_high:.6g} 4.01u {step_low:.6g})
vsource2 source2 0 dc {park:.6g}
vpark park 0 dc {middle:.6g}

* load and wires
{load_lines}
cwire x 0 20f
cwire_nb nb 0 50f
cwire_pb pb 0 50f
cwire_vgp vgp 0 50f
cwire_nc nc 0 50f

* test access in normal mode
vtm0 tm0 0 0
vtm1 tm1 0 0
xpulldown tm0 tm1 vdd 0 tm_pulldown
xdecoder tm0 tm1 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 tm_decoder
xtmux {' '.join(slots)} sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 tbus vdd 0 tmux
ctbus tbus 0 1p

{CONTROL_START}
* offset and gain of each input, then the width at the least spacing
{chr(10).join(fits)}

* closed-loop pole, input 1 winning
alter vsource1 dc = {middle:.6g}
alter vsource2 dc = {park:.6g}
alter vsource1 ac = 1
ac dec 20 10k 300meg
wrdata pole.txt v(x)
alter vsource1 ac = 0

* slew, input 1 winning
tran 2n 7u 0 2n
wrdata slew.txt v(source1) v(x)
echo deck finished
.endc
.end
"""


PAIRS = ((0, 2), (2, 0), (0, 1), (1, 0), (1, 2), (2, 1))


def voter_sweeps(supply, numbers=range(len(PAIRS))):
    """DC sweeps of each input over the range, with the other two at a pair of low, middle and high."""
    low, high = RANGE_MARGIN, supply - RANGE_MARGIN
    levels = (low, supply / 2, high)
    lines = []
    for number in numbers:
        first, second = PAIRS[number]
        for swept, fixed in (("a", "bc"), ("b", "ac"), ("c", "ab")):
            lines.append(f"alter vsource_{fixed[0]} dc = {levels[first]:.6g}")
            lines.append(f"alter vsource_{fixed[1]} dc = {levels[second]:.6g}")
            lines.append(f"dc vsource_{swept} {low:.6g} {high + 1e-6:.6g} {VOTER_STEP:.6g}")
            lines.append(f"wrdata sweep_{swept}_{number}.txt v(source_a) v(source_b) v(source_c) v(out)")
    return "\n".join(lines)


VOTER_DRIVE = """rsource_a source_a a 10k
rsource_b source_b b 10k
rsource_c source_c c 10k
vsource_a source_a 0 dc 0.5
vsource_b source_b 0 dc 0.5
vsource_c source_c 0 dc 0.5
cout out 0 2p
"""


def transistor_voter_deck(header, netlist, top, supply, numbers):
    return f"""* model bench: darmedianvoter on transistors
{kit_lines(header, netlist)}.include {top}

xvoter a b c out tbus tm0 tm1 ibias vdd 0 darmedianvoter
{VOTER_DRIVE}ibias vdd ibias 1u
ctbus tbus 0 1p
vtm0 tm0 0 0
vtm1 tm1 0 0
vsupply vdd 0 {{vdd}}

{CONTROL_START}save v(source_a) v(source_b) v(source_c) v(out)
{voter_sweeps(supply, numbers)}
echo deck finished
.endc
.end
"""


def model_voter_deck(header, osdi, rows, supply):
    cards = []
    for cell, parameters in rows.items():
        cards.append(f".model {cell}_model rank_cell maximum={int(parameters['maximum'])} "
                     f"offset1={parameters['offset1_mv']:.8g}m offset2={parameters['offset2_mv']:.8g}m "
                     f"gain1={parameters['gain1']:.8g} gain2={parameters['gain2']:.8g} "
                     f"center={parameters['center_v']:.8g} width={parameters['width_mv']:.8g}m "
                     f"tau={parameters['tau_ns']:.8g}n slew_rate={parameters['slew_v_per_us']:.8g}e6")
    return f"""* model bench: darmedianvoter of rank-cell models
.control
pre_osdi {osdi}
.endc
.include {header}
.include {OPERATING_POINT}

{chr(10).join(cards)}

nlta1 a b min_ab lta1_model
nwta1 a b max_ab wta1_model
nlta2 max_ab c min_maxab_c lta2_model
nwta2 min_ab min_maxab_c out wta2_model
{VOTER_DRIVE}
{CONTROL_START}
* In a DC sweep ngspice accepts the model within reltol of its equation, tens of microvolts at the
* header's 1e-4, so this deck alone runs tighter.
option reltol=1e-6
{voter_sweeps(supply)}
echo deck finished
.endc
.end
"""


# characterisation

def characterise(folder, cell, supply):
    folder = Path(folder) / cell
    center = supply / 2
    maximum = is_maximum(cell)
    inputs = {}
    for index in (1, 2):
        path = folder / f"fit{index}.txt"
        table = read_table(path)
        winner = column(table, f"v(source{index})", path)
        inputs[index] = fit_line(winner, column(table, "v(x)", path), center)

    parameters = {"maximum": int(maximum), "center_v": center,
                  "offset1_mv": 1e3 * inputs[1][0], "gain1": inputs[1][1],
                  "offset2_mv": 1e3 * inputs[2][0], "gain2": inputs[2][1]}

    # each input winning by the least spacing, and the mean of the two widths
    widths = []
    for index in (1, 2):
        path = folder / f"width{index}.txt"
        table = read_table(path)
        y1, y2, x = (float(column(table, name, path)[0]) for name in ("v(source1)", "v(source2)", "v(x)"))
        input1 = center + inputs[1][1] * (y1 - center) + inputs[1][0]
        input2 = center + inputs[2][1] * (y2 - center) + inputs[2][0]
        widths.append(fit_width(input1, input2, x, maximum))
    parameters["width_mv"] = 1e3 * float(np.mean(widths))

    path = folder / "pole.txt"
    table = read_table(path)
    pole = corner_frequency(column(table, "frequency", path).real, column(table, "v(x)", path))
    tau = 1 / (2 * math.pi * pole)
    parameters["tau_ns"] = 1e9 * tau

    path = folder / "slew.txt"
    table = read_table(path)
    time, output = column(table, "time", path), column(table, "v(x)", path)
    swing = float(np.max(output) - np.min(output))
    if swing < 0.5 * STEP_SIZE:
        raise MeasureError(f"{cell}: X swung {1e3 * swing:.0f} mV on a {1e3 * STEP_SIZE:.0f} mV step")
    slowest = max(transition_time(time, output, 1e-6, 4e-6), transition_time(time, output, 4e-6, 7e-6))
    parameters["slew_v_per_us"] = 1e-6 * fit_slew(slowest, swing, tau)
    return parameters


def voter_points(*folders):
    """Every sweep table of one voter, joined in the order of their names."""
    found = sorted((path for folder in folders for path in Path(folder).glob("sweep_*.txt")),
                   key=lambda path: path.name)
    if len(found) != 3 * len(PAIRS):
        raise MeasureError(f"{', '.join(map(str, folders))}: {len(found)} sweep tables, not {3 * len(PAIRS)}")
    joined = {}
    for path in found:
        table = read_table(path)
        for name in ("v(source_a)", "v(source_b)", "v(source_c)", "v(out)"):
            joined.setdefault(name, []).append(column(table, name, path))
    return {name: np.concatenate(parts) for name, parts in joined.items()}


def top_without_includes(path):
    """The top netlist with its .include lines dropped, so that its cells come from the sign-off netlist."""
    lines = Path(path).read_text().splitlines()
    kept = [line for line in lines if not line.strip().lower().startswith(".include")]
    if not any(line.strip().lower().startswith(".subckt darmedianvoter") for line in kept):
        raise MeasureError(f"{path}: no darmedianvoter subcircuit")
    return "\n".join(kept) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"characterise.py: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        for path in (header, netlist, OSDI.resolve(), TOP_NETLIST):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file (make model builds the model)")

        # cells
        run_decks(folder, {cell: cell_deck(cell, header, netlist, supply) for cell in CELLS})
        write_parameters(folder / PARAMETER_TABLE,
                         {cell: characterise(folder, cell, supply) for cell in CELLS})

        # voters
        rows = read_parameters(folder / PARAMETER_TABLE)
        top = folder / "darmedianvoter.sp"
        top.write_text(top_without_includes(TOP_NETLIST))
        # The transistor sweeps are split in two decks, one for each ngspice process.
        halves = {"transistor_voter_1": range(0, 3), "transistor_voter_2": range(3, 6)}
        decks = {name: transistor_voter_deck(header, netlist, top.resolve(), supply, numbers)
                 for name, numbers in halves.items()}
        decks["model_voter"] = model_voter_deck(header, OSDI.resolve(), rows, supply)
        run_decks(folder, decks)
        difference, transistor, model = selection_error_difference(
            voter_points(*(folder / name for name in halves)), voter_points(folder / "model_voter"))

        for cell, parameters in rows.items():
            for name in PARAMETERS[1:]:
                if name != "center_v":
                    say(f"{cell}_{name}", parameters[name])
        say("sel_error_transistor_mv", 1e3 * transistor)
        say("sel_error_model_mv", 1e3 * model)
        say("sel_error_diff_mv", 1e3 * difference)
    except MeasureError as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
