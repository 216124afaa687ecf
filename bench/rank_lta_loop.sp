* rank_lta_loop: follower phase margin of one loser-take-all cell with its bias block
xbias ibias vdd 0 nb pb vgp nc bias
xcell y1 y2 x feedback tail tail vdd 0 nb pb vgp rank_lta

* Tian probe between X and the feedback well
vprobe x feedback dc 0 ac 0
iprobe 0 x dc 0 ac 0

* next cell's input well and its resistor, with the wire
xnext x next_well 0 rhigh w=0.5u l=24u
cnext next_well 0 300f
cwire x 0 20f

* the loser above the winner
.csparam direction=1
.include cell_loop_cases.inc
