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
* A far loser's channel leaves T, and the T pole then fell under the tail
* crossover. This device, with its well at X, holds 1 uA at T in every state.
xanchor VSS VGP T XFB sg13_lv_pmos w=32u l=0.5u ng=8

* tail
* three times the TD diode, 2.5 to 3 uA with the anchor, so the sense device
* runs at the current it had without the anchor and gate3 stays put
xtail T TG VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3

* fold sinks
* 1 uA, twice the NB unit W/L, 62 um2 at gm/I 8 /V
* The sink sits at the edge of saturation with F at VGP+0.05, where its drain
* capacitance grows with area. Two full NB units would put the F pole near 12 MHz.
* in halves for a common centroid
xsink1a fold1 NB VSS VSS sg13_lv_nmos w=1.25u l=25u
xsink1b fold1 NB VSS VSS sg13_lv_nmos w=1.25u l=25u
xsink2a fold2 NB VSS VSS sg13_lv_nmos w=1.25u l=25u
xsink2b fold2 NB VSS VSS sg13_lv_nmos w=1.25u l=25u
xsink3a fold3 NB VSS VSS sg13_lv_nmos w=1.25u l=25u
xsink3b fold3 NB VSS VSS sg13_lv_nmos w=1.25u l=25u

* fold cascodes, in halves
xcascode1a gate1 NC fold1 VSS sg13_lv_nmos w=2u l=1u
xcascode1b gate1 NC fold1 VSS sg13_lv_nmos w=2u l=1u
xcascode2a gate2 NC fold2 VSS sg13_lv_nmos w=2u l=1u
xcascode2b gate2 NC fold2 VSS sg13_lv_nmos w=2u l=1u
xcascode3a gate3 NC fold3 VSS sg13_lv_nmos w=2u l=1u
xcascode3b gate3 NC fold3 VSS sg13_lv_nmos w=2u l=1u

* fold loads
* one PB unit, 80 um2 at gm/I 7.7 /V
* Keep each load whole. In halves of 2 um they left the PB unit's width and moved the offsets at
* fast_hot by 0.35 to 0.5 mV.
xload1 gate1 PB VDD VDD sg13_lv_pmos w=4u l=20u
xload2 gate2 PB VDD VDD sg13_lv_pmos w=4u l=20u
xload3 gate3 PB VDD VDD sg13_lv_pmos w=4u l=20u

* second stages
* Keep these narrow. A wide stage at fast_hot sits at VSG 0.25 V, which leaves
* the fold load in its knee and costs several mV of offset.
* At l = 0.5 um the drain-induced shift moved the winner's gate by 30 mV over
* the range of X at fast_hot, which gate3 cannot follow. At l = 1 um it moved
* 10 mV but WTA2's follower fell to 53 deg at fast_hot; 0.75 um sits between.
* Keep each stage whole, as the sense device and the clamp replica copy it. In halves of 1.5 um
* they moved WTA2's offset at fast_hot from -2.0 to +2.4 mV.
xstage1 X gate1 VDD VDD sg13_lv_pmos w=3u l=0.75u
xstage2 X gate2 VDD VDD sg13_lv_pmos w=3u l=0.75u

* compensation
* 200 fF for 1 MHz at fast_hot with X high
* 350 kOhm typical, 210 kOhm at bcs and 125 C, for WTA2's margin at fast_hot
* A longer resistor gives WTA1 a plateau near 0 dB at slow_cold (wcs, -40 C),
* where its crossover then rises toward the output pole.
xnull1 X null1 VSS rhigh w=0.5u l=105u
xmiller1 null1 gate1 cap_cmim w=11.5u l=11.5u
xnull2 X null2 VSS rhigh w=0.5u l=105u
xmiller2 null2 gate2 cap_cmim w=11.5u l=11.5u

* output load
* four NB units, 2 uA
xoutsink X NB VSS VSS sg13_lv_nmos w=8u l=40u ng=4
* eight NB units, 4 uA more when NBX is tied to NB, in two rows of four
xoutextraa X NBX VSS VSS sg13_lv_nmos w=8u l=40u ng=4
xoutextrab X NBX VSS VSS sg13_lv_nmos w=8u l=40u ng=4

* tail loop
* The sense device copies a second stage at its current density, so gate3 sits
* at the winner's gate. WTA2's larger share comes from the short NBX sink at the
* sense node, outside the mirror, since a long one sat in triode at fast_hot.
xsense sense gate3 VDD VDD sg13_lv_pmos w=0.6u l=0.75u
xsensediode sense sense VSS VSS sg13_lv_nmos w=0.3u l=2u
xsensemirror TD sense VSS VSS sg13_lv_nmos w=0.3u l=2u
xsenseextra sense NBX VSS VSS sg13_lv_nmos w=0.45u l=5u
* about a sixth of the tail current, 0.45 uA
xtaildiode TD TD VDD VDD sg13_lv_pmos w=0.5u l=0.5u

* tail loop compensation
* The zero is a triode pMOS at the sense device's source-gate voltage, so its
* conductance follows the loop's transconductance over the corners, where an
* rhigh zero moves against it.
* 800 fF, since 600 fF left WTA2 49 deg at slow_cold once drawn, loser at a rail
xtailcap gate3 tailnull cap_cmim w=23u l=23u
xtailnull tailnull gate3 VDD VDD sg13_lv_pmos w=1.2u l=0.75u

* hand-over clamps
* Hold a losing gate about 0.3 V above the winner's gate instead of at VDD.
* From VDD the next hand-over slews it through the Miller capacitor on under
* 100 nA, which took 2.6 us at slow_cold.
* one second stage at a quarter of the stage current
xreplica replica replica VDD VDD sg13_lv_pmos w=3u l=0.75u
* 53 clamp widths, 0.7 to 4 nA through a clamp at the winner's gate
xclampreplica clampbias clampbias replica replica sg13_lv_pmos w=16u l=2u ng=8
* one NB unit, and two more when NBX is tied to NB, in step with the output load
xclampsink clampbias NB VSS VSS sg13_lv_nmos w=2u l=40u
xclampextra clampbias NBX VSS VSS sg13_lv_nmos w=4u l=40u ng=2
* Each clamp's well sits at its gate node, so each needs a well of its own.
xclamp1 VSS clampbias gate1 gate1 sg13_lv_pmos w=0.3u l=2u
xclamp2 VSS clampbias gate2 gate2 sg13_lv_pmos w=0.3u l=2u
* same clamp on gate3, so M3 leaks what the winner's clamp leaks
xclamp3 VSS clampbias gate3 gate3 sg13_lv_pmos w=0.3u l=2u
.ends rank_wta
