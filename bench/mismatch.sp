* mismatch: selection error and each cell's offset for one mismatch sample
.include fixture.inc
.include normal_mode.inc

* Fixed levels at the ends of the range only. Keep the steps at 10 mV, since a 30 mV step let the DC
* continuation land on a false solution in one slow_cold sample.
.csparam sweep_step=0.01 pairs=2
.include sweeps.inc
