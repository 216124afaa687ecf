* voter wired block by block as in darmedianvoter, with a probe in each follower loop and each tail loop
.include ../netlist/darmedianvoter.sp

xbias ibias vdd_bias 0 nb pb vgp nc bias
xlta1 a b x_lta1 feedback_lta1 drive_lta1 gate_lta1 vdd_lta1 0 nb pb vgp rank_lta
xwta1 a b x_wta1 feedback_wta1 drive_wta1 gate_wta1 vdd_wta1 0 nb pb vgp nc 0 rank_wta
xlta2 x_wta1 c x_lta2 feedback_lta2 drive_lta2 gate_lta2 vdd_lta2 0 nb pb vgp rank_lta
xwta2 x_lta1 x_lta2 x_wta2 feedback_wta2 drive_wta2 gate_wta2 vdd_wta2 0 nb pb vgp nc nb rank_wta
xpulldown tm0 tm1 vdd_test 0 tm_pulldown
xdecoder tm0 tm1 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd_test 0 tm_decoder
xtmux x_wta2 x_lta1 x_wta1 x_lta2 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 tbus vdd_test 0 tmux
xwires x_lta1 x_wta1 x_lta2 x_wta2 nb pb vgp nc sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 0 wire_loads

* supply of each block, for its share of the supply current
vsupply_bias vdd vdd_bias dc 0
vsupply_lta1 vdd vdd_lta1 dc 0
vsupply_wta1 vdd vdd_wta1 dc 0
vsupply_lta2 vdd vdd_lta2 dc 0
vsupply_wta2 vdd vdd_wta2 dc 0
vsupply_test vdd vdd_test dc 0

* Tian probes: a series source from the driving node, and a current into it
vfollow_lta1 x_lta1 feedback_lta1 dc 0 ac 0
ifollow_lta1 0 x_lta1 dc 0 ac 0
vfollow_wta1 x_wta1 feedback_wta1 dc 0 ac 0
ifollow_wta1 0 x_wta1 dc 0 ac 0
vfollow_lta2 x_lta2 feedback_lta2 dc 0 ac 0
ifollow_lta2 0 x_lta2 dc 0 ac 0
vfollow_wta2 x_wta2 feedback_wta2 dc 0 ac 0
ifollow_wta2 0 x_wta2 dc 0 ac 0
vtail_lta1 drive_lta1 gate_lta1 dc 0 ac 0
itail_lta1 0 drive_lta1 dc 0 ac 0
vtail_wta1 drive_wta1 gate_wta1 dc 0 ac 0
itail_wta1 0 drive_wta1 dc 0 ac 0
vtail_lta2 drive_lta2 gate_lta2 dc 0 ac 0
itail_lta2 0 drive_lta2 dc 0 ac 0
vtail_wta2 drive_wta2 gate_wta2 dc 0 ac 0
itail_wta2 0 drive_wta2 dc 0 ac 0

rsource_a source_a a 10k
rsource_b source_b b 10k
rsource_c source_c c 10k
ibias vdd ibias 1u
cout x_wta2 0 2p

.csparam supply={vdd}
vsupply vdd 0 {vdd}
vsource_a source_a 0 dc 0.5
vsource_b source_b 0 dc 0.5
vsource_c source_c 0 dc 0.5

.include operating_point.inc
