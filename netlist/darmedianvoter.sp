* darmedianvoter: three-channel median voter, OUT = max(min(A,B), min(max(A,B),C))
.include bias.sp
.include rank_lta.sp
.include rank_wta.sp
.include tmux.sp
.include tm_decoder.sp
.include tm_pulldown.sp

* Wire estimates between the cells. The drawn cells carry their own extracted wiring, so only the wires that
* join them are estimated here.
.subckt wire_loads MIN_AB MAX_AB MIN_MAXAB_C OUT NB PB VGP NC SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VSS
Cwire_min_ab MIN_AB VSS 20f
Cwire_max_ab MAX_AB VSS 20f
Cwire_min_maxab_c MIN_MAXAB_C VSS 20f
Cwire_out OUT VSS 20f
Cwire_nb NB VSS 50f
Cwire_pb PB VSS 50f
Cwire_vgp VGP VSS 50f
Cwire_nc NC VSS 50f

* decoder to tmux, outside the flow's extraction
Cwire_sel0 SEL0 VSS 10f
Cwire_sel1 SEL1 VSS 10f
Cwire_sel2 SEL2 VSS 10f
Cwire_sel3 SEL3 VSS 10f
Cwire_selb0 SELB0 VSS 10f
Cwire_selb1 SELB1 VSS 10f
Cwire_selb2 SELB2 VSS 10f
Cwire_selb3 SELB3 VSS 10f
.ends wire_loads

.subckt darmedianvoter A B C OUT TBUS TM0 TM1 IBIAS VDD VSS
xbias IBIAS VDD VSS nb pb vgp nc bias

* rank cells
* Each cell's feedback input and tail-loop gate are tied here, so the loop
* benches can break them by wiring the cells themselves.
xlta1 A B min_ab min_ab tail_lta1 tail_lta1 VDD VSS nb pb vgp rank_lta
xwta1 A B max_ab max_ab tail_wta1 tail_wta1 VDD VSS nb pb vgp nc VSS rank_wta
xlta2 max_ab C min_maxab_c min_maxab_c tail_lta2 tail_lta2 VDD VSS nb pb vgp rank_lta
xwta2 min_ab min_maxab_c OUT OUT tail_wta2 tail_wta2 VDD VSS nb pb vgp nc nb rank_wta

* test access
xpulldown TM0 TM1 VDD VSS tm_pulldown
xdecoder TM0 TM1 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 VDD VSS tm_decoder
xtmux OUT min_ab max_ab min_maxab_c sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 TBUS VDD VSS tmux

xwires min_ab max_ab min_maxab_c OUT nb pb vgp nc sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 VSS wire_loads
.ends darmedianvoter
