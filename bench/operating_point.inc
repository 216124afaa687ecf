* The bias lines take tens of microseconds to settle from cold, since NB and PB carry the gates of every
* mirror and VGP has 2 pF. ngspice's transient fallback for a hard operating point stops at 10 us by
* default, and from there one held-input point at slow_cold converged on a false state, 407 mV off.
.control
optran 1 1 1 100n 50u 0
.endc
