# darmedianvoter datasheet

darmedianvoter is a continuous-time median voter in IHP SG13G2. Three redundant sensor channels A, B and C
come in, and OUT follows the middle one, so a channel that sticks at a rail or spikes is outvoted with no
clock. Four bulk-driven rank cells compute

    OUT = max(min(A, B), min(max(A, B), C))

with two loser-take-all cells (LTA1, LTA2) and two winner-take-all cells (WTA1, WTA2). A 2-bit test mode puts
any rank cell's output on a test bus, so that a tester can read the offset and gain of every cell.

```
 A ──┬─────────────► LTA1 ── min_ab ──────────────────────► WTA2 ──┬──► OUT (2 pF)
     │               ▲                                       ▲     │
 B ──┼──┬────────────┘                                       │     │
     │  │                                                    │     │
     └──┴──────────► WTA1 ── max_ab ──► LTA2 ── min_maxab_c ─┘     │
                                         ▲                         │
 C ──────────────────────────────────────┘                         │
 IBIAS ──► bias ──► NB, PB, VGP, NC to every cell                  │
 TM0, TM1 ──► tm_decoder ──► tmux ◄── OUT, min_ab, max_ab, min_maxab_c
                              └──► TBUS
```

## Design

Each rank cell is a pair of two-stage voltage followers merged into one. The inputs drive the n-wells of
pMOS devices, and the feedback device, whose well is the output X, shares their source node. The follower
whose input wins takes the shared second-stage current and drives X, and the loser cuts off only its own
second stage. The README explains the loser-take-all and winner-take-all cells in more detail. A cascode
mirror from IBIAS biases every cell. The test multiplexer is four transmission gates onto one rhigh
isolation resistor, and its decoder is standard cells routed by the kit's OpenROAD flow.

## Using the IP

Feed 1 uA into IBIAS, drive A, B and C from sources of up to 10 kOhm, and take OUT into the ADC. OUT is
specified with 2 pF of load. Leave TM0 and TM1 open or tie them to VSS in the product. Their weak pull-downs
then select code 00, which puts OUT on the bus, so no inner node is loaded. Leave TBUS open in the product.
Under code 00 OUT reaches TBUS through the transmission gate and the 10 kOhm isolation resistor, so a pad
tied to VSS or a shared bus draws current from OUT and pulls it away from the median. The benches leave
TBUS open with only its pad's 1 pF, except the two that load it with a tester's 100 pF.

At tt, slow_cold and fast_hot the function bench ramps the supply from 0 in 10 us with IBIAS at 1 uA
throughout, and judges the picks 10 us after the ramp ends, where every pick is right. OUT is not valid at the
end of the ramp. It is still on its way to the median then, and it stays wrong for longer when IBIAS ramps up
together with the supply, because PB and NB then charge the gates of the long-channel mirror devices from the
bias block's own branch currents. A system must wait after power-up before it trusts OUT. The voter as drawn
misses the specification's start-up row at slow_cold and fast_hot, where OUT is still closing on the median
20 us after a 1 us ramp of VDD and IBIAS. The row has no bench yet and stands in `signoff/pending` as missed.
With ss devices, bcs passives and 125 C, a crossing outside the three corners, the bias lines still move 10 us
after the ramp, and 2 us after it LTA1's output was 21.5 mV under its input. `doc/failures.rst` has the
details.

An input held at VDD or at 0 V is outvoted like any other fault. The current into such an input stays under
1 uA at 125 C, because rhigh series resistors limit the current into each input well.

## Pins

| Pin | Type | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | one supply |
| A, B, C | analog in | 0.25 V to VDD-0.25 V | up to 10 kOhm of source resistance |
| OUT | analog out | | the median, 2 pF of load |
| IBIAS | current in | 1 uA into the pin | counted in the supply current when fed from VDD |
| TM0, TM1 | static digital in | 0 or VDD | weak pull-downs, so open pins select OUT |
| TBUS | analog out | | test bus through a 10 kOhm isolation resistor, up to 100 pF of tester, open in the product |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | -40 C to 125 C |
| Input range | 0.25 V to VDD-0.25 V |
| Source resistance of A, B and C | 10 kOhm in every bench |
| Load on OUT | 2 pF |
| Load on TBUS | 100 pF |
| Corners judged | tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), fast_hot (ff, 1.32 V, 125 C, bcs passives) |

## Test mode

| Code TM1 TM0 | TBUS carries | Cell |
|---|---|---|
| 00 | OUT | WTA2 |
| 01 | min_ab | LTA1 |
| 10 | max_ab | WTA1 |
| 11 | min_maxab_c | LTA2 |

At DC the bus carries no current, so TBUS reads the selected node with no drop across the isolation
resistor. The production test in `prodtest/` forces A, B and C, reads TBUS under each code, and fits the
offset and gain of each input of each cell. `prodtest/README.md` gives the tester's file format and the fits.

## Results

Each figure below is the worst over its bench's cases at that corner, from signoff's whole run of the voter
in CI. The source column says what was simulated. "Extracted" means that rank_lta, rank_wta and bias were
extracted from their layouts by Magic, and that the test multiplexer, the decoder and the pull-downs were
simulated from their netlists. The mismatch row takes 30 seeded samples at each of its corners. Bold figures
miss their limit.

Every figure comes from the CI run of 535bb2c.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Wrong picks, every ordering, stuck channels and the function bench's spikes | 0 | 0 | 0 | 0 | extracted |
| Selection error, inputs 30 mV apart, one swept and two at fixed levels | at most 10 mV | 3.52 mV | 5.05 mV | 5.85 mV | extracted |
| Selection error under mismatch, mean plus 3 sigma, one swept and two at the range's ends | at most 30 mV | 23.5 mV | 26.9 mV | not a row | extracted |
| Settling to 5 mV after a 200 mV step | at most 2 us | 1.43 us | 1.67 us | 1.28 us | extracted |
| Phase margin, every cell in both states | at least 50 deg | 63.8 deg | 75.3 deg | 52.2 deg | extracted |
| Phase margin, every tail loop | at least 50 deg | 65.0 deg | 57.6 deg | 66.6 deg | extracted |
| Phase margin on the 100 pF test bus | at least 45 deg | 72.8 deg | 83.5 deg | 59.8 deg | extracted |
| Selection error, one input held at 0 V or VDD | at most 20 mV | 7.08 mV | 6.48 mV | 10.5 mV | extracted |
| Current into a held input, at 1.08 V and 1.32 V | at most 5 uA | not a row | not a row | 0.41 uA, 0.61 uA | extracted |
| Supply current at 1.2 V | at most 40 uA | 38.7 uA | not a row | not a row | extracted |
| Start-up after a 1 us supply ramp, OUT within 5 mV of the median | at most 20 us | no bench | missed, no bench | missed, no bench | no bench |
| Model against transistors, DC selection error, one swept and two at fixed levels | at most 3 mV | 0.88 mV | 1.39 mV | 0.90 mV | model and extracted |
| Offset and gain through TBUS against the cell's own output | at most 2 mV | 0.0002 mV | 0.00004 mV | 0.0032 mV | extracted |
| Decoder bench, failed checks | 0 | 0 | | | RTL |
| Decoder reset test, unknown outputs | 0 | 0 | | | RTL |
| Routed decoder, violations | 0 | 0 | | | flow |
| Derate in timing | at least 5 % | 5 % | | | flow |
| Worst setup or hold slack, slow and fast library corners | at least 0 ns | | 4.84 ns | 4.37 ns | flow |

The dc and model benches sweep one input across the range while the other two sit at two of 0.25 V, VDD/2
and VDD-0.25 V, and the mismatch bench puts them at the two ends only. So no point has both other inputs near
the median. Three inputs each 30 mV from the next give a larger selection error, and a larger difference
between the model and the transistors, than these sweeps show, and no bench sweeps that case yet.

The function bench's spikes last 0.5 us, start from inputs 0.3 V apart, and move the median at most to a
neighbouring channel. A spike across the median can carry OUT past the new median, outside both good
channels, before it settles, and no row limits that excursion.

The stretch goals, a selection error of 5 mV and settling within 1 us, are missed. The decoder's rows are one
run each, and its slack comes from the flow's own slow and fast libraries, which the voter's corners do not
set.

The design-review budgets are missed at most corners, and each stands in `signoff/pending`.

| Budget | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Offset of LTA1, LTA2 | within 1.5 mV | 1.05, 1.05 mV | **1.73, 1.73 mV** | **-2.08, -2.61 mV** |
| Offset of WTA1, WTA2 | within 1.5 mV | -1.48, **-2.47** mV | **-2.01, -3.62 mV** | **-1.68, -2.24 mV** |
| Offset sigma of LTA1, WTA1, LTA2, WTA2 | at most 4 mV | 1.56, **4.00**, 1.37, 3.61 mV | 1.65, **4.53**, 1.31, **4.29** mV | not a row |
| T above the balancing first-stage nodes | at least 100 mV | **98.8 mV** | **70.6 mV** | **83.8 mV** |

## Plots

The DC transfer with A crossing the range while B sits at the bottom and C at the top. OUT follows A in the
middle and holds at B and C at the ends.

![DC transfer](dc_transfer.png)

A 200 mV step of A that makes it the median, near the bottom of the range.

![Step response](step_response.png)

The loop gain of the follower case with the least phase margin over all cells, states and corners.

![Loop gain](loop_gain.png)

The worst selection error of each of the 30 mismatch samples at tt and slow_cold.

![Mismatch](mismatch_histogram.png)

`doc/plots.py` drew these four from the run folders of the CI run of 535bb2c, with the drawn cells
extracted, and each title names that run.

## Model

`model/rank_cell.va` is a Verilog-A model of one rank cell for system simulation. Its output follows

    x' = SR tanh((t - x) / (SR tau))

where t is the smooth maximum (WTA) or minimum (LTA) of the two inputs, each through its own gain about a
centre voltage and its own offset. The smooth maximum is a log-sum-exp of width w. It uses no event function,
and `make model` compiles it with OpenVAF into `build/model/rank_cell.osdi`.

| Parameter | Meaning |
|---|---|
| maximum | 1 for a WTA, 0 for an LTA |
| offset1, offset2 | offset of each input at the centre voltage |
| gain1, gain2 | DC gain of each input about the centre voltage |
| center | centre voltage, VDD/2 in the fits |
| width | width of the smooth maximum or minimum |
| tau | closed-loop time constant |
| slew_rate | slew rate |

The `model` bench fits the parameters at each corner from short decks of each cell with the bias block and
its own load, then runs four model cells and the transistor voter at the same DC points. The parameters
below come from the model bench at each corner in the CI run of 535bb2c, with the drawn cells extracted. Both inputs
of a cell fit the same within 0.04 mV and 0.0001, so one value stands for both. A width of 0.01 mV is the
floor of the fit. In those WTA cells a loser 30 mV below the winner pulls X towards itself, by 0.6 mV
in WTA1 at tt, while a smooth maximum can only move X away from the loser.

| Corner | Cell | Offset | Gain | Width | tau | Slew rate |
|---|---|---|---|---|---|---|
| tt | LTA1 | 0.149 mV | 0.99810 | 9.22 mV | 98.3 ns | 1.62 V/us |
| tt | WTA1 | -0.519 mV | 0.99934 | 0.01 mV | 116.0 ns | 1.42 V/us |
| tt | LTA2 | 0.149 mV | 0.99810 | 9.22 mV | 97.6 ns | 1.62 V/us |
| tt | WTA2 | -1.877 mV | 0.99835 | 8.50 mV | 80.8 ns | 1.37 V/us |
| slow_cold | LTA1 | 0.207 mV | 0.99611 | 6.76 mV | 99.3 ns | 2.02 V/us |
| slow_cold | WTA1 | -0.826 mV | 0.99923 | 0.01 mV | 155.7 ns | 1.20 V/us |
| slow_cold | LTA2 | 0.207 mV | 0.99611 | 6.76 mV | 97.5 ns | 2.00 V/us |
| slow_cold | WTA2 | -2.839 mV | 0.99822 | 0.01 mV | 108.9 ns | 1.02 V/us |
| fast_hot | LTA1 | -0.117 mV | 0.99796 | 12.83 mV | 71.6 ns | 1.65 V/us |
| fast_hot | WTA1 | -0.538 mV | 0.99887 | 0.01 mV | 85.0 ns | 1.75 V/us |
| fast_hot | LTA2 | -0.085, -0.117 mV | 0.99805, 0.99796 | 12.83 mV | 71.2 ns | 1.65 V/us |
| fast_hot | WTA2 | -1.384 mV | 0.99818 | 13.52 mV | 81.5 ns | 1.87 V/us |

These offsets are taken with the other input at least 0.2 V away and about VDD/2. The dc bench's cell offsets
in the results above are the worst over its sweeps, with losers down to 30 mV away and inputs across the
whole range, so they are larger.

## Layout

rank_lta, rank_wta and bias are drawn by the scripts in `layout/` with the kit's PCells. In each rank cell the
bulk-driven devices sit in the common-centroid row Y1 Y2 X X Y2 Y1 with a dummy at each end, each half in an
n-well of its own. `make layout` draws them and these pictures.

| Block | Area |
|---|---|
| rank_lta | 37,894 um2 |
| rank_wta | 39,031 um2 |
| bias | 11,621 um2 |

![rank_lta](layout_rank_lta.png)

![rank_wta](layout_rank_wta.png)

![bias](layout_bias.png)

The test multiplexer, the decoder and the pull-downs are not drawn. The decoder's netlist is written from
the routed flow, and the wires between the cells are estimates in the top netlist.
