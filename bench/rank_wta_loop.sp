* rank_wta_loop: follower phase margin of one winner-take-all cell, as WTA2, with its bias block
xbias ibias vdd 0 nb pb vgp nc bias
xcell y1 y2 x feedback tail tail vdd 0 nb pb vgp nc nb rank_wta

* Tian probe between X and the feedback well
vprobe x feedback dc 0 ac 0
iprobe 0 x dc 0 ac 0
cout x 0 2p

* the loser below the winner
.csparam direction=-1
.include cell_loop_cases.inc
