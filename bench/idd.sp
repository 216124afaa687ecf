* idd: supply current from a transient, IBIAS included
.include fixture.inc
.include normal_mode.inc

vsupply vdd 0 {vdd}
vsource_a source_a 0 dc 0.3
vsource_b source_b 0 dc {vdd/2}
vsource_c source_c 0 dc {vdd-0.3}

.control
set wr_singlescale
set wr_vecnames
save i(vsupply)
tran 20n 40u 0 100n
wrdata idd.txt i(vsupply)
.endc
