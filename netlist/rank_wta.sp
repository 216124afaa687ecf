* rank_wta: bulk-driven winner-take-all rank cell with folded first stage
.subckt rank_wta Y1 Y2 X XFB TD TG VDD VSS NB PB VGP NC NBX

* well resistors
* 46 kOhm at the bcs sheet and 125 C, 78 kOhm typical
xrwell1 Y1 well1 VSS rhigh w=0.5u l=24u
xrwell2 Y2 well2 VSS rhigh w=0.5u l=24u
* 8.3 kOhm at wcs and -40 C
xrwell3 XFB well3 VSS rhigh w=2u l=8u

* input devices
* 100 um2 a device for 1.2 mV well-referred sigma, in halves for a common centroid
* Keep W/L at 16 rather than 4. The shorter channel cuts the source capacitance
* at T by half and moves the T pole of the tail loop from 8 to 20 MHz.
xinput1a fold1 VGP T well1 sg13_lv_pmos w=20u l=2.5u ng=4
xinput1b fold1 VGP T well1 sg13_lv_pmos w=20u l=2.5u ng=4
xinput2a fold2 VGP T well2 sg13_lv_pmos w=20u l=2.5u ng=4
xinput2b fold2 VGP T well2 sg13_lv_pmos w=20u l=2.5u ng=4

* follower device
xfollow3a fold3 VGP T well3 sg13_lv_pmos w=20u l=2.5u ng=4
xfollow3b fold3 VGP T well3 sg13_lv_pmos w=20u l=2.5u ng=4

* T anchor
* A loser more than about 0.12 V below the winner saturates its fold sink, its
* drain rises to T and its channel leaves T, so T loses a third of its
* conductance and gains the loser's inverted channel. The T pole fell from
* about 17 to 5 MHz, under the tail crossover. This short device, with its well
* at X like M3, carries about 1 uA straight to VSS in every state. It holds
* the T pole up, and above the tail loop's bandwidth it carries X to T as M3
* does, so the follower keeps more of its loop gain there.
xanchor VSS VGP T XFB sg13_lv_pmos w=32u l=0.5u ng=8

* tail
* three times the TD diode, 2.5 to 3 uA with the anchor, so the sense device
* runs at the current it had without the anchor and gate3 stays put
xtail T TG VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3

* fold sinks
* 1 uA, twice the NB unit W/L, 62 um2 at gm/I 8 /V
* The sink sits at the edge of saturation with F at VGP+0.05, where its drain
* capacitance grows with area. Two full NB units would put the F pole near 12 MHz.
xsink1 fold1 NB VSS VSS sg13_lv_nmos w=2.5u l=25u
xsink2 fold2 NB VSS VSS sg13_lv_nmos w=2.5u l=25u
xsink3 fold3 NB VSS VSS sg13_lv_nmos w=2.5u l=25u

* fold cascodes
xcascode1 gate1 NC fold1 VSS sg13_lv_nmos w=4u l=1u
xcascode2 gate2 NC fold2 VSS sg13_lv_nmos w=4u l=1u
xcascode3 gate3 NC fold3 VSS sg13_lv_nmos w=4u l=1u

* fold loads
* one PB unit, 80 um2 at gm/I 7.7 /V
xload1 gate1 PB VDD VDD sg13_lv_pmos w=4u l=20u
xload2 gate2 PB VDD VDD sg13_lv_pmos w=4u l=20u
xload3 gate3 PB VDD VDD sg13_lv_pmos w=4u l=20u

* second stages
* Keep these narrow. A wide stage at fast_hot sits at VSG 0.25 V, which leaves
* the fold load in its knee and costs several mV of offset.
xstage1 X gate1 VDD VDD sg13_lv_pmos w=2u l=0.5u
xstage2 X gate2 VDD VDD sg13_lv_pmos w=2u l=0.5u

* compensation
* 200 fF for 1 MHz at fast_hot with X high
* 300 kOhm typical, 180 kOhm at bcs and 125 C, for WTA2's margin at fast_hot
* A longer resistor gives WTA1 a plateau near 0 dB at slow_cold (wcs, -40 C),
* where its crossover then rises toward the output pole.
xnull1 X null1 VSS rhigh w=0.5u l=90u
xmiller1 null1 gate1 cap_cmim w=11.5u l=11.5u
xnull2 X null2 VSS rhigh w=0.5u l=90u
xmiller2 null2 gate2 cap_cmim w=11.5u l=11.5u

* output load
* four NB units, 2 uA
xoutsink X NB VSS VSS sg13_lv_nmos w=8u l=40u ng=4
* eight NB units, 4 uA more when NBX is tied to NB
xoutextra X NBX VSS VSS sg13_lv_nmos w=16u l=40u ng=8

* tail loop
* sized to put gate3 between the winner's gate at 2 uA and at 6 uA
xsense sense gate3 VDD VDD sg13_lv_pmos w=0.6u l=1.5u
xsensediode sense sense VSS VSS sg13_lv_nmos w=1u l=0.5u
xsensemirror TD sense VSS VSS sg13_lv_nmos w=1u l=0.5u
xtaildiode TD TD VDD VDD sg13_lv_pmos w=1u l=0.5u

* tail loop compensation
* 260 fF from gate3 to a zero device at VDD. The zero device is a copy of the
* sense device in triode: its gate is gate3 and its source VDD, so it sees the
* sense device's source-gate voltage, and its conductance follows the sense
* device's transconductance over the corners and states. The loop's plateau
* above the zero, the sense gm times this resistance, then holds near one
* ratio of W/L at every corner. An rhigh zero resistor moved 0.6 to 1.4 times
* against the gm and left fast_hot at 48 to 55 deg.
* At l = 2.5 um the slow_cold plateau crosses at 10 MHz, into the T pole, with
* 35 deg, so keep the length near 1.5 um.
xtailcap gate3 tailnull cap_cmim w=13u l=13u
xtailnull tailnull gate3 VDD VDD sg13_lv_pmos w=0.6u l=1.5u

* hand-over clamps
* Hold a losing gate about 0.3 V above the winner's gate instead of at VDD.
* From VDD the next hand-over slews it through the Miller capacitor on under
* 100 nA, which took 2.6 us at slow_cold.
* one second stage at a quarter of the stage current
xreplica replica replica VDD VDD sg13_lv_pmos w=2u l=0.5u
* 53 clamp widths, 0.7 to 4 nA through a clamp at the winner's gate
xclampreplica clampbias clampbias replica replica sg13_lv_pmos w=16u l=2u ng=8
* one NB unit, and two more when NBX is tied to NB, in step with the output load
xclampsink clampbias NB VSS VSS sg13_lv_nmos w=2u l=40u
xclampextra clampbias NBX VSS VSS sg13_lv_nmos w=4u l=40u ng=2
* Each clamp's well sits at its gate node, so each needs a well of its own.
xclamp1 VSS clampbias gate1 gate1 sg13_lv_pmos w=0.3u l=2u
xclamp2 VSS clampbias gate2 gate2 sg13_lv_pmos w=0.3u l=2u
.ends rank_wta
