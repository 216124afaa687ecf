* voter with its bench drive and loads
.include ../netlist/darmedianvoter.sp

xvoter a b c out tbus tm0 tm1 ibias vdd 0 darmedianvoter

* sensor source impedance
rsource_a source_a a 10k
rsource_b source_b b 10k
rsource_c source_c c 10k

* bias current from the supply, so the supply current counts it
ibias vdd ibias 1u

* ADC input and bond pad
cout out 0 2p
ctbus tbus 0 1p

* The bias lines take tens of microseconds to settle from cold, since NB and PB carry the gates of every
* mirror and VGP has 2 pF. ngspice's transient fallback for a hard operating point stops at 10 us by
* default, and from there one held-input point at slow_cold converged on a false state, 407 mV off.
.control
optran 1 1 1 100n 50u 0
.endc
