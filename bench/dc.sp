* dc: selection error over the input range, and each cell's offset
.include fixture.inc
.include normal_mode.inc

* 10 mV steps, every ordered pair of fixed levels
.csparam sweep_step=0.01 pairs=6
.include sweeps.inc
