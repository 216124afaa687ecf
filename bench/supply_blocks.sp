* supply_blocks: each block's share of the supply current, from a transient
.include loop_fixture.inc

vtm0 tm0 0 dc 0
vtm1 tm1 0 dc 0
ctbus tbus 0 1p

.control
set wr_singlescale
set wr_vecnames
let level_low = 0.3
let level_middle = supply / 2
let level_high = supply - 0.3
alter vsource_a dc = $&level_low
alter vsource_b dc = $&level_middle
alter vsource_c dc = $&level_high
save i(vsupply) i(vsupply_bias) i(vsupply_lta1) i(vsupply_wta1) i(vsupply_lta2) i(vsupply_wta2) i(vsupply_test)
tran 20n 40u 0 100n
wrdata supply_blocks.txt i(vsupply) i(vsupply_bias) i(vsupply_lta1) i(vsupply_wta1) i(vsupply_lta2) i(vsupply_wta2) i(vsupply_test)
.endc
