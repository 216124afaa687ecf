* function: power-up with the inputs present, every ordering, stuck and spiking channels
.include fixture.inc

* Levels follow the supply.
.param low=0.3 middle={vdd/2} high={vdd-0.3}

* The first run ramps the supply from 0 with every rank output at 0 V. The later runs start with the
* supply up and every rank output at 0 V, then at VDD, and must recover from either rail.
.param supply_start=0 rank_start=0
.csparam supply={vdd}
vsupply vdd 0 pwl(0 {supply_start} 10u {vdd})
.ic v(xvoter.min_ab)={rank_start} v(xvoter.max_ab)={rank_start} v(xvoter.min_maxab_c)={rank_start} v(out)={rank_start}

* power-up 0 us, orderings from 20 us, stuck channel from 45 us, spikes at 63, 68 and 73 us
vsource_a source_a 0 pwl(
+ 0u {low} 20u {low} 20.01u {low} 25u {low} 25.01u {middle} 30u {middle} 30.01u {middle} 35u {middle}
+ 35.01u {high} 40u {high} 40.01u {high} 45u {high} 45.01u 0 50u 0 50.01u {vdd} 55u {vdd}
+ 55.01u {low} 63u {low} 63.01u {low} 63.5u {low} 63.51u {low} 68u {low} 68.01u 0 68.5u 0
+ 68.51u {low} 73u {low} 73.01u {low} 73.5u {low} 73.51u {low} 78u {low})
vsource_b source_b 0 pwl(
+ 0u {middle} 20u {middle} 20.01u {high} 25u {high} 25.01u {low} 30u {low} 30.01u {high} 35u {high}
+ 35.01u {low} 40u {low} 40.01u {middle} 45u {middle} 45.01u {middle} 50u {middle}
+ 50.01u {low} 55u {low} 55.01u {middle} 63u {middle} 63.01u {middle} 63.5u {middle}
+ 63.51u {middle} 68u {middle} 68.01u {middle} 68.5u {middle} 68.51u {middle} 73u {middle}
+ 73.01u {vdd} 73.5u {vdd} 73.51u {middle} 78u {middle})
vsource_c source_c 0 pwl(
+ 0u {high} 20u {high} 20.01u {middle} 25u {middle} 25.01u {high} 30u {high} 30.01u {low} 35u {low}
+ 35.01u {middle} 40u {middle} 40.01u {low} 45u {low} 45.01u {high} 50u {high}
+ 50.01u {middle} 55u {middle} 55.01u {high} 63u {high} 63.01u {vdd} 63.5u {vdd}
+ 63.51u {high} 68u {high} 68.01u {high} 68.5u {high} 68.51u {high} 73u {high}
+ 73.01u {high} 73.5u {high} 73.51u {high} 78u {high})

.control
set wr_singlescale
set wr_vecnames
set columns = ( v(vdd) v(source_a) v(source_b) v(source_c) v(a) v(b) v(c) v(out) v(xvoter.min_ab) v(xvoter.max_ab) v(xvoter.min_maxab_c) )
save $columns
tran 10n 78u 0 20n
wrdata function.txt $columns

alterparam supply_start=$&supply
alterparam rank_start=0
reset
tran 10n 10u 0 20n
wrdata function_rank_low.txt $columns

alterparam rank_start=$&supply
reset
tran 10n 10u 0 20n
wrdata function_rank_high.txt $columns
.endc
