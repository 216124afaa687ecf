* loop_bus: phase margin of each cell while it drives the tester's 100 pF through the test bus
.include loop_fixture.inc

* KLU solves the extracted cells about three times faster, with the same loop gain to 5e-4.
.options klu

vtm0 tm0 0 dc 0
vtm1 tm1 0 dc 0
ctbus tbus 0 100p

.csparam bus=1
.control
set prefix = bus
.endc
.include loop_cases.inc
