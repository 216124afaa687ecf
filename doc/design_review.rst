Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corners, and a
second reading of the plan and the specification added one more case. Each case below is a fault that the
review showed, with the fix that went into the design or the reason for none, and the bench or run that
covers it. The first figure is the schematic's at tt from that bench, unless the row names another corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, first figure
   * - R1
     - The well is a weak gate. Its gmb/gm is a fraction of one, so every first-stage offset grows several
       times when referred to the well, and 20 um2 input devices would give 12 mV of sigma on a path.
     - misses selection_error_mismatch
     - Input devices and M3 of 100 um2 each, in separate halves. First-stage loads and fold devices of at
       least 50 um2 at gm/I of 8 /V or less.
     - ``make gmb``: gmb/gm 0.196. mismatch bench: mean plus 3 sigma 15.5 mV, and each cell's sigma 1.6 mV (LTA1), 3.1 mV (WTA1), 2.0 mV (LTA2) and 3.2 mV (WTA2)
   * - R2
     - The WTA compared its inputs through a fold but M3 through a plain load, so M3's drain sat about 0.2 V
       away from the input drains and the offset had the same sign in WTA1 and WTA2.
     - misses selection_error
     - M3 has the same sink, cascode and load as the inputs in the WTA, and the tail loop senses its folded
       node. In the LTA the tail-loop nMOS runs at the second stage's current density.
     - dc bench, each cell's offset: LTA1 1.01 mV, WTA1 1.38 mV, LTA2 -0.82 mV, WTA2 0.54 mV. At fast_hot LTA2 reaches -4.1 mV, outside the 1.5 mV budget but inside the 10 mV row
   * - R3
     - An X-well resistor as large as the input-well resistors (about 110 kOhm at slow_cold) puts a pole
       near 3 MHz inside the follower loop.
     - misses phase_margin at slow_cold
     - The X-well resistor is 5.7 kOhm (8.3 kOhm at wcs and -40 C). The input-well resistors are sized at
       bcs and 125 C.
     - loop bench at slow_cold, input at the bottom of the range: 70.9 degrees at slow_cold, the worst case being WTA2 with its selected input at the bottom
   * - R4
     - The tail loop sits inside each follower's loop. Above its bandwidth M4's current is fixed and the
       follower loses loop gain and phase.
     - misses phase_margin, slows settling
     - The tail loop runs its folded branch at several times Ib with short devices and has its own
       compensation at M3's drain node.
     - loop bench, tail loop unity-gain frequency and margin. The first cut reached only 3.0 to 4.4 times in the WTA, and the second round (S3) dropped the five-times rule for the margins with the tail loop closed. The ratio is printed for information
   * - R5
     - The well transconductance spreads by 2.5 times over the corners and the input range, so one
       compensation cannot serve both ends.
     - misses phase_margin or settling
     - Crossover of at least 1 MHz at the weakest case, and WTA2's shared load at 6 uA through its NBX pin.
     - loop and step benches at both ends of the range: 58.9 degrees and 1.95 us at tt. Settling is 2.22 us at slow_cold, held back by LTA1's hand-over. Still open and listed
   * - R6
     - WTA2 at 2 uA slews 2.4 pF at 0.8 V/us.
     - misses settling
     - WTA2's shared load is 6 uA (R5).
     - step bench, top of the range: the rising step at the top of the range settles in 0.53 us
   * - R7
     - A planted fault reruns its row at every corner, and the model bench was the heaviest one.
     - CI time
     - The model bench stays short. Its cell decks take DC points, one AC sweep and one step, and its two voters take 18 DC sweeps in 20 mV steps, in two ngspice runs at once.
     - ``.ci/run`` prints its time: 2184 s on 8 cores for the whole run of 535bb2c, of which the three planted faults of the voter took 936 s
   * - R8
     - A held well's current rises e-fold for every 35 mV of T above 0.55 V at fast_hot.
     - misses held_input_current
     - T stays at or below 0.55 V at fast_hot.
     - held bench at fast_hot at both supplies, T printed for each case: T at most 0.501 V at 1.32 V and 0.469 V at 1.08 V
   * - H1
     - The held-input current row has only a maximum, and current flows out of a pin held at 0 V. A figure
       with the sign of "current into the input" would read a 40 uA leak as -40 uA and pass.
     - held_input_current could pass at any current
     - The figure is the largest absolute pin current over both held levels, all three inputs and the whole
       sweep. The measurement's tests feed known currents of each sign and in both orders.
     - held bench at fast_hot, 1.32 V: 0.62 uA


Second round
------------

The first cut was then run at the three corners and read against the plan, and a second reading estimated
by hand what the next stages would meet. Cases F were seen in simulation and cases S are those estimates. The
schematic figures come from `signoff sim` runs of each bench on the netlists committed here, and the
extracted figures from `signoff run` with rank_lta, rank_wta and bias drawn and extracted. Both name the
corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - F1
     - WTA1's tail loop had 46.8 degrees at slow_cold and 47.2 at fast_hot and rang after a spike, and
       its rhigh zero moves against the loop's transconductance over the corners.
     - misses tail_loop_phase_margin
     - A 1 uA anchor device at T with its well at X, a 3 to 1 tail mirror, and a triode pMOS zero gated
       from gate3 with 610 fF, 800 fF once drawn. The LTA's zero is a triode nMOS gated from NB with 700 fF.
     - loop bench, every state: WTA tail loops at least 61.5 degrees on the schematic at every corner.
       Extracted, WTA2's tail loop had 49.1 degrees at slow_cold with its loser at a rail at 610 fF, and
       has 64.2 degrees at 800 fF
   * - F2
     - A losing LTA drain rested at VSS, so LTA2 overshot C by 175 mV on a spike at slow_cold and LTA1's
       top-of-range step took 2.22 us.
     - misses function and settling at slow_cold
     - nMOS clamps hold each losing drain about 0.15 V under the winner's. They draw from T, so the tail
       carries three loads in every state.
     - function bench: 0 wrong picks on the schematic at every corner, and LTA2 overshoots C by about
       25 mV. Extracted at slow_cold OUT dipped 21 to 22 mV when A stepped to 0 V, because VGP and NC
       moved. With 2 pF on VGP in the bias block the dip is 13.4 mV and every corner has 0 wrong picks
   * - F3
     - Settling was 1.95 us at tt before extraction.
     - misses settling after extraction
     - The LTA clamps of F2 and the WTA hand-over clamps.
     - step bench: 1.28, 1.32 and 0.91 us on the schematic (tt, slow_cold, fast_hot). Extracted
       1.43, 1.67 and 1.28 us. The 1 us stretch row is missed
   * - F4
     - The NC replica was diode connected, so the fold nodes sat higher than the replica's.
     - under the T headroom budget
     - The replica's drain has a PB-unit load and a source follower sets NC, with 150 fF for its loop.
     - dc bench, T above the balancing nodes: 98.8, 70.6 and 83.8 mV extracted (tt, slow_cold, fast_hot). The
       fix gained only 3 mV in the WTA at fast_hot, and the LTA sets the least at slow_cold. Listed
   * - F5
     - Cell offsets at fast_hot were -3.6 and -4.2 mV in the LTA, and the WTA clamps leaked into the
       winner's gate.
     - under the 1.5 mV budget a cell
     - LTA: self-cascoded stages and fold, a 9 mV degeneration and clamp copies. WTA: gate3 held at the
       winner's gate level by a sense device copied from a stage, with a clamp copy on gate3.
     - dc bench, each cell's worst offset, extracted: LTA1 and LTA2 1.05 mV at tt, 1.73 mV at slow_cold and -2.08 and -2.61 mV at fast_hot, WTA1 -1.48, -2.01 and -1.68 mV, WTA2 -2.47, -3.62 and -2.24 mV. Three recorded attempts a cell, in
       the failure notes. Listed
   * - F6
     - A mismatch sweep once converged with both LTA outputs near 0.07 V.
     - could hide a stuck state
     - The function bench starts every rank output at 0 V and at VDD with the supply up, and judges
       OUT and every cell at the end.
     - function bench: both runs give 0 wrong picks and 0 cell misses at every corner, extracted
   * - F7
     - The documents claimed power-up, spikes and selection error beyond the benches' conditions, and
       allowed a tied TBUS.
     - misleads a user
     - The README and the datasheet name each bench's conditions and ask for TBUS open.
     - Documents only
   * - F8
     - The documents called the start-up row not built, though the voter as drawn misses it at slow_cold
       and fast_hot.
     - misleads a user
     - The pending list and both results tables call it missed, with no bench.
     - Documents only
   * - S1
     - Every loop case held the loser 0.1 V away, while a WTA loser more than 0.12 V below saturates its
       fold sink and lowers the T pole.
     - hid F1
     - Loop and loop_bus cases with the loser 0.1 V away, 0.3 V away and at a rail, in both states at
       both ends, and the function bench judges every rank output against its own inputs.
     - The estimate was right. WTA1's tail loop had 18.2 degrees at tt with a loser at a rail before the
       fix of F1
   * - S2
     - The LTA's load knee follows the rhigh degeneration while the winner's drain follows the nMOS, so
       ff devices with wcs passives at 125 C could give -7 to -8 mV a cell.
     - could break selection_error
     - The degeneration is cut to 9 mV, so the resistor corner moves the offset by about 0.4 mV. No
       tracking degeneration was built.
     - crossings: the first cut gave -6.5 and -7.6 mV at ff, wcs and 125 C, so the estimate was right.
       With the fix the drawn cells give -2.44 and -2.95 mV there, in the crossings table
   * - S3
     - Five times the tail crossover, 55 degrees and 40 uA cannot all hold in the WTA.
     - contradictory budget
     - The ratio no longer judges. The margins with the tail loop closed do, and the supply current is
       kept block by block.
     - loop bench: the least ratio is 0.95, 0.60 and 1.12 extracted (tt, slow_cold, fast_hot), printed only
   * - S4
     - A Miller patch to the netlist alone would fail LVS once the cell is drawn, and 51.6 degrees at
       fast_hot left no room for extraction.
     - fault not caught by its row
     - The Miller fault patches the netlist and the layout script together and redraws the cell. Every
       follower has at least 55 degrees on the schematic.
     - loop bench: at least 55.07 degrees on the schematic at fast_hot. Extracted 63.8, 75.3 and 52.2 degrees (tt, slow_cold, fast_hot), and the fault is in the faults check
   * - S5
     - The TM pull-downs sat in tm_decoder, which the flow's netlist will replace.
     - an open TM pin could select two gates
     - The pull-downs are a hand-written cell, tm_pulldown, and the function bench leaves TM open.
     - function bench with TM open: 0 wrong picks at tt and fast_hot, and 0 at all three corners with the routed decoder's netlist in the CI run of 535bb2c

Cases worked without a fault
----------------------------

The review also worked through the polarity of both cells and of the folded tail loop, the median in all six
orderings, a loser 30 mV away switching its second stage off, junction leakage through 10 kOhm, the tail
reserve, the supply-current count, the hand-over between second stages, and the test multiplexer with its
gates at mid-rail. The function bench covers the orderings, power-up with IBIAS present from the start of the
ramp, stuck channels and its own spikes.
