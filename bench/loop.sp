* loop: phase margin of every follower loop and every tail loop
.include loop_fixture.inc

* KLU solves the extracted cells about three times faster, with the same loop gain to 5e-4.
.options klu

vtm0 tm0 0 dc 0
vtm1 tm1 0 dc 0
ctbus tbus 0 1p

.csparam bus=0
.control
set prefix = loop
.endc
.include loop_cases.inc
