# Production test

On the tester we force A, B and C and read each rank cell's output through the test bus. TM[1:0] puts one
cell at a time on TBUS, and at DC the bus carries no current, so TBUS reads the selected node through the
transmission gate and the isolation resistor with no drop. `prodtest.py` takes the tester's files and fits a
line for each input of each rank cell, over the points where the cell passes that input.

    python3 prodtest/prodtest.py tester_sweep_*.csv

It prints one row an input:

    Offsets at an input of 0.600 V, gains as the slope of TBUS against the input
    cell  input         points  offset_mv      gain   rms_mv
    LTA1  A                104      2.000  0.996000    0.000
    LTA1  B                104     -3.000  1.004000    0.000
    ...
    WTA2  min_maxab_c      140      1.000  0.995005    0.004

The figures above are those of the known test case in `tests/cases/prodtest/known`, not of silicon.

## Offset and gain

Each fit is the least-squares line of TBUS against the cell's input. The gain is its slope in V/V, so an
ideal follower has a gain of 1. The offset is the line's value less the input at a reference input of 0.6 V,
in mV. A positive offset means that the cell's output sits above its input there. The reference can be moved
with `--reference`, which is useful at a low supply, and 0.6 V lies inside the input range at every corner.
rms_mv is the scatter of the points about the line.

A point counts for an input when its cell selects that input with the other input at least 30 mV away, which
is the specification's spacing. Points closer to a crossover are left out, because a cell is not yet
saturated there and follows neither input. A fit needs at least 3 points over at least 50 mV.

| Cell | TM code | Picks | Input 1 | Input 2 |
|---|---|---|---|---|
| LTA1 | 01 | lower | A, forced | B, forced |
| WTA1 | 10 | higher | A, forced | B, forced |
| LTA2 | 11 | lower | max_ab, TBUS under 10 | C, forced |
| WTA2 | 00 | higher | min_ab, TBUS under 01 | min_maxab_c, TBUS under 11 |

An inner node has no forced level, so we take the bus reading of the cell that drives it at the same forced
point. Every file therefore holds the same points under all four codes. This removes the upstream cell's
offset from the downstream fit, which a fit against the forced input would include. The forced levels are
the programmed source levels. The 10 kOhm source resistance and input leakage sit between them and the pins,
and their drop is part of the fitted offset.

## Tester files

The tester writes one CSV file a sweep. Lines that begin with `#` may come before the header, and nowhere
else. The header names these columns, in any order, and other columns are ignored.

| Column | Unit | Contents |
|---|---|---|
| point | | point number within its TM block, from 0 up by one |
| tm | | TM code as two binary digits {TM1, TM0}: 00, 01, 10 or 11 |
| a_v, b_v, c_v | V | forced levels of A, B and C |
| tbus_v | V | TBUS reading |

Rows come in four blocks, one for each TM code, in the order 00, 01, 10, 11. Point k forces the same A, B and
C in every block, within 1 uV. The file ends with a line end.

The script refuses a bad file with exit status 1 and a message that names the file and line, and then prints
no table at all, not even for the good files beside it.

| Fault | What counts |
|---|---|
| empty | no bytes, no header line, or a header with no rows |
| garbled | not UTF-8 text, a value that is not a finite number, a row whose field count differs from the header's |
| truncated | no line end after the last row, a block shorter than the first, a code with no block |
| out of order | a code after a higher one or twice, a point number out of turn, a point that forces other levels than the same point under 00 |
| unknown TM code | anything but 00, 01, 10 and 11 |
| missing column | one of the six columns absent, or named twice |

It also stops with exit status 1 when an input has too few points to fit, and with exit status 2 on bad
arguments.

## Bench

The `prodtest` bench runs the whole voter as a tester would. It drives A, B and C through the 10 kOhm
sources, loads TBUS with 100 pF beside the pad's 1 pF, and sets TM0 and TM1 with sources at 0 V or VDD. Under
each code it runs six DC sweeps in 20 mV steps, in which each input crosses 0.25 V to VDD-0.25 V with the
other two at the ends of that range. The post writes each sweep as a tester file, and a second set with the
cell's own node (OUT, min_ab, max_ab, min_maxab_c) in place of TBUS. It fits both sets with `prodtest.py`,
and prints `line_error_mv`, the largest difference of the two lines of any input over the input range. The
specification allows 2 mV.

We ran the bench once at each corner with `signoff sim`, with rank_lta, rank_wta and bias extracted from
their layouts and tmux, tm_decoder and tm_pulldown from their netlists. Each run takes about two minutes.

| Corner | line_error_mv | Offsets at 0.6 V through TBUS, LTA1, WTA1, LTA2, WTA2 | Gains |
|---|---|---|---|
| tt | 0.00017 | 0.216, -0.615, 0.154 and 0.213, -1.909 mV | 0.9978 to 0.9995 |
| slow_cold | 0.000035 | 0.271, -1.009, 0.245 and 0.269, -3.000 mV | 0.9961 to 0.9996 |
| fast_hot | 0.00316 | 0.023, -0.528, -0.106 and -0.029, -1.216 mV | 0.9967 to 0.9986 |

The two inputs of LTA1, WTA1 and WTA2 give the same line to the printed digits, since the simulation has no
mismatch. The bus adds a few microvolts at most. The isolation resistor carries no current at DC, so the
only error path left is leakage into the bus node through the three off gates, which returns through the
selected gate. Leakage grows with temperature, and the figure is largest at fast_hot.
