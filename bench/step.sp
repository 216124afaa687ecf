* step: settling after 200 mV steps that change which input is the median
.include fixture.inc
.include normal_mode.inc

* mirror=1 reflects every level about vdd/2, for the top of the range
.param mirror=0

vsupply vdd 0 {vdd}
vsource_a source_a 0 pwl(0 {0.30+mirror*(vdd-0.60)} 10u {0.30+mirror*(vdd-0.60)}
+ 10.01u {0.50+mirror*(vdd-1.00)} 20u {0.50+mirror*(vdd-1.00)}
+ 20.01u {0.30+mirror*(vdd-0.60)} 30u {0.30+mirror*(vdd-0.60)})
vsource_b source_b 0 dc {0.32+mirror*(vdd-0.64)}
vsource_c source_c 0 dc {0.70+mirror*(vdd-1.40)}

.control
set wr_singlescale
set wr_vecnames
save v(source_a) v(source_b) v(source_c) v(out)
tran 5n 30u 0 10n
wrdata step_low.txt v(source_a) v(source_b) v(source_c) v(out)
alterparam mirror=1
reset
tran 5n 30u 0 10n
wrdata step_high.txt v(source_a) v(source_b) v(source_c) v(out)
.endc
