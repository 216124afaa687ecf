# darmedianvoter

darmedianvoter is a continuous-time analog median voter for automotive and industrial safety chips in IHP
SG13G2. It takes three redundant sensor channels and passes the middle one to the ADC, so a stuck or spiking
channel is outvoted with no clock. Four bulk-driven merged-follower rank cells, two loser-take-all (LTA) and
two winner-take-all (WTA), compute

    OUT = max(min(A, B), min(max(A, B), C))

The IP runs from 1.08 V to 1.32 V and from -40 C to 125 C, with inputs from 0.25 V to VDD-0.25 V. It is built
from the kit's sg13_lv_nmos, sg13_lv_pmos, rhigh and cap_cmim, and the decoder uses the kit's standard cells.

```
 A ──┬─────────────► LTA1 ── min_ab ──────────────────────► WTA2 ──┬──► OUT (2 pF)
     │               ▲                                       ▲     │
 B ──┼──┬────────────┘                                       │     │
     │  │                                                    │     │
     └──┴──────────► WTA1 ── max_ab ──► LTA2 ── min_maxab_c ─┘     │
                                         ▲                         │
 C ──────────────────────────────────────┘                         │
                                                                   │
 IBIAS ──► bias ──► NB, PB, VGP, NC to every cell                  │
 TM0, TM1 ──► tm_decoder ──► tmux ◄── OUT, min_ab, max_ab, min_maxab_c
                              └──► TBUS (00 OUT, 01 min_ab, 10 max_ab, 11 min_maxab_c)
```

## Layout

rank_lta, rank_wta and bias are drawn with the kit's PCells by one klayout.db script each in `layout/`,
extracted by signoff, and simulated extracted in every voter bench. tmux, tm_decoder and tm_pulldown are not
drawn, and their netlists stand in, with wire estimates for the wires between the cells in the top netlist.
The pictures below come from `make layout`.

| rank_lta | rank_wta | bias |
|---|---|---|
| ![rank_lta](doc/layout_rank_lta.png) | ![rank_wta](doc/layout_rank_wta.png) | ![bias](doc/layout_bias.png) |

In each rank cell the bulk-driven devices sit in the common-centroid row Y1 Y2 X X Y2 Y1 with a dummy at each
end, each half in an n-well of its own. Each drawn block has its own configuration (`signoff/rank_lta.toml`,
`signoff/rank_wta.toml`, `signoff/bias.toml`), in which the kit's DRC finds no error, LVS matches, and the
block's own row holds at the three corners. Their DRC reports show the latch-up rule LU.b and the wide-metal
spacing rules M1.e and M2.e to M5.e among the rules that ran. The TopMetal2 rule TM2.c is a density rule,
which signoff runs only on cells marked as density tiles, so it did not run on these blocks.

| Block | Area | Own row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| rank_lta | 37,894 um2 | follower margin with the drawn bias, at least 50 deg | 80.0 deg | 89.0 deg | 55.5 deg |
| rank_wta | 39,031 um2 | follower margin as WTA2 with the drawn bias, at least 50 deg | 71.5 deg | 75.3 deg | 57.8 deg |
| bias | 11,621 um2 | unit current against IBIAS/2, at most 5 % | 1.73 % | 1.09 % | 1.97 % |

## Results

Every figure below comes from signoff with rank_lta, rank_wta and bias extracted from their layouts, and the
other blocks from their netlists, simulated in ngspice with the kit's models by the benches in `bench/`. Each
was printed by `signoff run signoff/darmedianvoter.toml` in the CI run of 535bb2c, whose netlists and
layouts are those committed with this table. The model row holds the Verilog-A model against those
extracted cells, and the decoder rows come from the RTL in Icarus and from the OpenROAD flow. The datasheet,
`doc/datasheet.md`, gives the same figures with their sources, the model's parameters at each corner and the
main curves. The mismatch row is 30 seeded samples at each of its corners. Bold figures miss their limit, and
each such row stands in `signoff/pending` with its reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Median picked in every ordering, with stuck channels and the bench's own spikes, wrong picks (function) | 0 | 0 | 0 | 0 |
| Selection error, inputs 30 mV apart, one swept and two at fixed levels (dc) | at most 10 mV | 3.52 mV | 5.05 mV | 5.85 mV |
| Selection error under mismatch, mean plus 3 sigma, 30 samples, one input swept and two at the range's ends (mismatch) | at most 30 mV | 23.5 mV | 26.9 mV | not a row |
| Settling to 5 mV after a 200 mV step (step) | at most 2 us | 1.43 us | 1.67 us | 1.28 us |
| Phase margin, every cell in both states (loop) | at least 50 deg | 63.8 deg | 75.3 deg | 52.2 deg |
| Phase margin, every tail loop (loop) | at least 50 deg | 65.0 deg | 57.6 deg | 66.6 deg |
| Phase margin on the 100 pF test bus (loop_bus) | at least 45 deg | 72.8 deg | 83.5 deg | 59.8 deg |
| Selection error, one input held at 0 V or VDD (held) | at most 20 mV | 7.08 mV | 6.48 mV | 10.5 mV |
| Current into a held input, at 1.08 V and 1.32 V (held) | at most 5 uA | not a row | not a row | 0.41 uA, 0.61 uA |
| Supply current at 1.2 V (idd) | at most 40 uA | 38.7 uA | not a row | not a row |
| Start-up after a 1 us supply ramp, OUT within 5 mV of the median | at most 20 us | no bench | missed, no bench | missed, no bench |
| Model against transistors, DC selection error, one swept and two at fixed levels (model) | at most 3 mV | 0.88 mV | 1.39 mV | 0.90 mV |
| Production test through TBUS against direct output (prodtest) | at most 2 mV | 0.0002 mV | 0.00004 mV | 0.0032 mV |
| Decoder bench failures and reset test unknown outputs (logic) | 0 and 0 | 0 and 0 | | |
| Routed decoder violations and derate (flow) | 0 and at least 5 % | 0 and 5 % | | |
| Decoder slack at the slow and fast library corners (flow) | at least 0 ns | | 4.84 ns | 4.37 ns |

The dc and model benches sweep one input across the range while the other two sit at two of 0.25 V, VDD/2
and VDD-0.25 V, and the mismatch bench puts them at the two ends only. So no point has both other inputs near
the median. Three inputs each 30 mV from the next give a larger selection error, and a larger difference
between the model and the transistors, than these sweeps show, and no bench sweeps that case yet.

The function bench ramps the supply from 0 in 10 us with IBIAS at 1 uA throughout, and judges the picks 10 us
after the ramp ends. OUT is not valid at the end of the ramp, and it stays wrong for longer when IBIAS ramps
up with the supply, so a system must wait before it trusts OUT after power-up. The voter as drawn misses the
start-up row at slow_cold and fast_hot, where OUT is still closing on the median 20 us after a 1 us ramp of
VDD and IBIAS. The row has no bench yet, and it stands in `signoff/pending` as missed.

The function bench's spikes last 0.5 us, start from inputs 0.3 V apart, and move the median at most to a
neighbouring channel. A spike across the median can carry OUT past the new median, outside both good
channels, before it settles, and no row limits that excursion.

The stretch goals are missed. The selection error is 5 mV or less only at tt, and settling takes 1 us or
less nowhere.

The design-review budgets are rows of the configuration as well, and most are still missed on the drawn
cells (each is listed in `signoff/pending`).

| Budget | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Offset of LTA1, LTA2 (dc) | within 1.5 mV | 1.05, 1.05 mV | **1.73, 1.73 mV** | **-2.08, -2.61 mV** |
| Offset of WTA1, WTA2 (dc) | within 1.5 mV | -1.48, **-2.47** mV | **-2.01, -3.62 mV** | **-1.68, -2.24 mV** |
| Offset sigma of LTA1, WTA1, LTA2, WTA2 (mismatch) | at most 4 mV | 1.56, **4.00**, 1.37, 3.61 mV | 1.65, **4.53**, 1.31, **4.29** mV | not a row |
| T above the balancing first-stage nodes (dc) | at least 100 mV | **98.8 mV** | **70.6 mV** | **83.8 mV** |
| Tail crossover over the cell's own highest follower crossover (loop) | printed only | 0.84 | 0.64 | 0.97 |

The supply current at tt splits by block as the supply_blocks bench of the same run prints it. The bias
figure counts IBIAS.

| Block | bias | LTA1 | WTA1 | LTA2 | WTA2 | tmux and decoder | total |
|---|---|---|---|---|---|---|---|
| Supply current | 4.45 uA | 6.87 uA | 7.38 uA | 6.87 uA | 13.16 uA | 0.02 uA | 38.7 uA |

The crossings of the ranges that the three corners leave out are in `doc/crossings.rst`, written by `make
crossings`.

## How the rank cells work

Each rank cell is a pair of two-stage voltage followers merged into one. The inputs are pMOS devices whose
wells carry the signal (the kit's nMOS share the substrate, so only the pMOS can take an input at the bulk).
Input devices for Y1 and Y2 and the feedback device M3, whose well is the output X, share one source node T
and sit at a gate bias VGP. A flipped-voltage-follower tail loop sets T so that M3 carries exactly the
current of its load, Ib. An input device has a load of the same current, so its drain node moves with
gmb (X - Y) and slams to a rail once its input is 30 mV away from X. Each follower has its own second stage
with a Miller capacitor and a nulling resistor, and the two second stages share one load at X. The stage
that takes the shared current drives X.

A higher well raises a pMOS threshold, so the input with the lowest voltage carries the most current. The
WTA folds its first stage. There the input with the highest voltage carries the least current, so its fold
cascode carries the most, its second-stage gate falls, and its pMOS second stage sources the shared nMOS
sink's current into X. The other gate rises and its stage turns off. A small clamp, biased from a replica of
the second stage, holds that losing gate about 0.3 V above the winner's rather than at VDD, so that a
hand-over starts near balance.

The LTA reverses the competition. Its input drains go straight into nMOS current-source loads, and its
second stages are nMOS devices that sink current from X against a shared pMOS source:

```
              VDD                                      VDD
               │                                        │
      PB ───┤ shared pMOS source (2 uA)          gate1 ┤├ gate2     pMOS second stages
               │                                        │
   X ──────────┼──────────                 X ───────────┼──────────
        drain1 ┤├ drain2   nMOS second stages      NB ──┤ shared nMOS sink
               │                                        │
              VSS                                      VSS
          rank_lta (min)                          rank_wta (max)
```

When Y1 is lower than Y2 in the LTA, input device 1 carries more than its load and drain1 rises, while
drain2 falls to VSS. The stage on drain1 takes the whole shared source current and pulls X down until
the well of M3 balances Y1, so X follows the lower input. In the WTA the winner is the stage with the
least input current, and in the LTA it is the stage with the most. A loser only cuts its own second stage
off, so it cannot move the winner's balance. An nMOS clamp fed from T holds each losing LTA drain about 0.15 V under the
winner's, as the pMOS clamps do for the WTA's losing gates.

Every cell shares the bias block's VGP and NC. A falling input couples into VGP through its input devices,
and NC follows VGP, so the bias block holds VGP with a 2 pF MIM capacitor to VSS.

## Setting up and running

The project needs ngspice (45 or newer, with OSDI), KLayout with its Python, the IHP SG13G2 kit under
`PDK_ROOT`, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with
NumPy, GNU make, and the `signoff` command. `signoff` is the project's sign-off tool and comes with the
machine. Its last line is the verdict, and only SIGNOFF PASS on that last line is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

    make          # draws the blocks, then every voter bench at tt with them extracted, and the table of results
    make test     # the measurement tests, then signoff run on each drawn block and on the voter (what CI runs)

`.ci/run` installs what is missing, calls `make test`, and prints the pending list and its own run time.
`make test` runs `signoff/bias.toml`, `signoff/rank_lta.toml` and `signoff/rank_wta.toml` before
`signoff/darmedianvoter.toml`, so its last line is the voter's verdict. `make layout` draws the blocks,
`make model` compiles the Verilog-A rank cell, `make decoder` takes the decoder through the stock flow and
writes `netlist/tm_decoder.sp` again, `make gmb` prints gmb/gm of an input device at tt, `make mismatch` runs
the 30 mismatch samples at tt and slow_cold, and `make crossings` runs the crossings outside CI.
`doc/plots.py` draws the datasheet's plots from the run folders of a whole signoff run, and needs
matplotlib.

## Pins

| Pin | Type | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | -40 C to 125 C |
| A, B, C | analog in | 0.25 V to VDD-0.25 V | each bench drives them through 10 kOhm |
| OUT | analog out | | the median, loaded with 2 pF |
| IBIAS | current in | 1 uA into the pin | fed from VDD, so the supply current counts it |
| TM0, TM1 | static digital in | 0 or VDD | weak pull-downs, so open pins select OUT |
| TBUS | analog out | | test bus through a 10 kOhm isolation resistor, up to 100 pF of tester, open in the product |

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one block a file: `rank_lta`, `rank_wta`, `bias`, `tmux`, `tm_pulldown`, the top `darmedianvoter`, and `tm_decoder`, written from the routed flow |
| `layout/` | one drawing script a drawn block, and `png.py` for their pictures |
| `bench/` | ngspice decks for each row, `measure.py`, which turns their tables into figures, the production test bench's post and the crossings table |
| `model/` | the Verilog-A rank cell and `characterise.py`, the model bench |
| `rtl/`, `verif/` | the decoder in SystemVerilog, and its Icarus bench and reset test |
| `flow/` | the decoder's set-up for the stock OpenROAD flow, the script that runs it and the one that writes its netlist |
| `prodtest/` | the production test script and its description |
| `signoff/` | the locked limits, the voter's and each drawn block's configuration, the crossings configuration and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review, the design failures, the crossings and the layout pictures |
