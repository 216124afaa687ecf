* rank_lta: bulk-driven loser-take-all rank cell

.subckt rank_lta Y1 Y2 X XFB TD TG VDD VSS NB PB VGP

* input devices
* 100 um2 a device in two halves, W/L 16 keeps Cgs and the pole at T low
xinput1_a drain1 VGP T well1 sg13_lv_pmos w=20u l=2.5u ng=4
xinput1_b drain1 VGP T well1 sg13_lv_pmos w=20u l=2.5u ng=4
xinput2_a drain2 VGP T well2 sg13_lv_pmos w=20u l=2.5u ng=4
xinput2_b drain2 VGP T well2 sg13_lv_pmos w=20u l=2.5u ng=4

* follower device
* same as an input device
xfollower_a drain3 VGP T well3 sg13_lv_pmos w=20u l=2.5u ng=4
xfollower_b drain3 VGP T well3 sg13_lv_pmos w=20u l=2.5u ng=4

* well resistors
* 83 kOhm typ, 50 kOhm at bcs and 125 C
xwell1 Y1 well1 VSS rhigh w=1u l=56u
xwell2 Y2 well2 VSS rhigh w=1u l=56u
* 5.7 kOhm typ, 8.3 kOhm at wcs and -40 C
xwell3 XFB well3 VSS rhigh w=2u l=8u

* first-stage loads
* We use a degenerated local mirror here rather than NB units. An NB unit needs
* about 0.3 V, and the winner's drain sits near 0.2 V at fast_hot.
* 392 um2 at gm/I 21 /V with 9 mV of rhigh at tt, about 0.4 % current sigma.
* Keep the degeneration light. At 35 mV or more the loads sit in their knee at
* fast_hot, and the offset then follows the rhigh corner.
xload1_a drain1 mirror source1 VSS sg13_lv_nmos w=14u l=14u
xload1_b drain1 mirror source1 VSS sg13_lv_nmos w=14u l=14u
xload2_a drain2 mirror source2 VSS sg13_lv_nmos w=14u l=14u
xload2_b drain2 mirror source2 VSS sg13_lv_nmos w=14u l=14u
xload3_a drain3 mirror source3 VSS sg13_lv_nmos w=14u l=14u
xload3_b drain3 mirror source3 VSS sg13_lv_nmos w=14u l=14u
* 18 kOhm typ
xdegeneration1 source1 VSS VSS rhigh w=2u l=25u
xdegeneration2 source2 VSS VSS rhigh w=2u l=25u
xdegeneration3 source3 VSS VSS rhigh w=2u l=25u

* load mirror
* one pmos unit, 0.5 uA
xmirror_source mirror PB VDD VDD sg13_lv_pmos w=4u l=20u
xmirror_diode_a mirror mirror source0 VSS sg13_lv_nmos w=14u l=14u
xmirror_diode_b mirror mirror source0 VSS sg13_lv_nmos w=14u l=14u
xdegeneration0 source0 VSS VSS rhigh w=2u l=25u

* second stages
* 2 uA at 0.34 V gate at tt, 0.40 V at slow_cold, which keeps T 0.09 V over
* the drains at the bottom of the range there
* Each stage is a self-cascode. The wide shield holds the stage's drain a few
* UT over VSS whatever X does, as the fold's shield does for the fold, so the
* winner's drain and drain3 no longer part by the stage's drain-induced shift
* over the input range (3 to 4 mV of offset at fast_hot).
xstage1_a inner1 drain1 VSS VSS sg13_lv_nmos w=1.4u l=2u
xstage1_b inner1 drain1 VSS VSS sg13_lv_nmos w=1.4u l=2u
xstage2_a inner2 drain2 VSS VSS sg13_lv_nmos w=1.4u l=2u
xstage2_b inner2 drain2 VSS VSS sg13_lv_nmos w=1.4u l=2u
xshield1 X drain1 inner1 VSS sg13_lv_nmos w=8u l=0.5u ng=2
xshield2 X drain2 inner2 VSS sg13_lv_nmos w=8u l=0.5u ng=2

* shared load
* four pmos units, 2 uA
xshared X PB VDD VDD sg13_lv_pmos w=16u l=20u ng=4

* miller compensation
* 240 fF for a 1.5 to 1.7 MHz crossover at tt and fast_hot
xmiller1 X null1 cap_cmim w=12.6u l=12.6u
* 250 kOhm typ, about 150 kOhm at bcs and 125 C, for LTA2 at fast_hot once drawn
* A longer resistor buys margin at fast_hot but pushes the slow_cold crossover
* toward the tail loop, which then loses its margin.
xnull1 null1 drain1 VSS rhigh w=0.5u l=85u
xmiller2 X null2 cap_cmim w=12.6u l=12.6u
xnull2 null2 drain2 VSS rhigh w=0.5u l=85u

* tail device
* three times the diode
xtail T TG VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3
xtail_diode TD TD VDD VDD sg13_lv_pmos w=1u l=0.5u

* tail reference
* three nmos units, 1.5 uA
xreference TD NB VSS VSS sg13_lv_nmos w=6u l=40u ng=3

* folded branch
* Half a second stage at half its current, so drain3 sits at the balance
* voltage of the winning input's drain
xfold foldinner drain3 VSS VSS sg13_lv_nmos w=1.5u l=2u
xfold_shield fold drain3 foldinner VSS sg13_lv_nmos w=4.4u l=0.5u
* short devices for a pole near 200 MHz
xfold_diode fold fold VDD VDD sg13_lv_pmos w=1u l=0.5u
xfold_mirror TD fold VDD VDD sg13_lv_pmos w=1u l=0.5u

* tail loop compensation
* 700 fF with a triode nmos as the zero resistor. Its gate on NB makes its
* conductance follow the weak-inversion transconductances of the loop over the
* corners, where an rhigh zero moves the other way and left the loop under
* 50 deg at slow_cold. It carries no DC current.
xlead_cap drain3 lead cap_cmim w=21.7u l=21.7u
xlead_res lead NB VSS VSS sg13_lv_nmos w=1u l=4u

* hand-over clamps
* Hold a losing drain about 0.15 V under the winner's instead of at VSS. From
* VSS the next hand-over slews it through the Miller capacitor on tens of nA,
* which took 2.2 us at slow_cold.
* The clamps draw from T, so the tail current stays at three loads in every
* state and the fold current no longer moves with the loser's distance.
* one quarter pmos unit into a stage replica at 1/70 of the stage density
xclamp_source clampbias PB VDD VDD sg13_lv_pmos w=2u l=20u
xclamp_diode clampbias clampbias replica VSS sg13_lv_nmos w=4u l=4u
xreplica replica replica VSS VSS sg13_lv_nmos w=24u l=2u ng=24
* clamp3 on M3's drain matches the leakage of the clamp at the winner's drain
xclamp1 T clampbias drain1 VSS sg13_lv_nmos w=4u l=4u
xclamp2 T clampbias drain2 VSS sg13_lv_nmos w=4u l=4u
xclamp3 T clampbias drain3 VSS sg13_lv_nmos w=4u l=4u

.ends rank_lta
