* bias: cascode mirror and bias lines for the rank cells

.subckt bias IBIAS VDD VSS NB PB VGP NC

* reference stack
* two cell nmos units in parallel, so a unit on NB carries 0.5 uA
* as two instances, interdigitated with the NB copies in the layout
xref_nb_a NB NB VSS VSS sg13_lv_nmos w=2u l=40u
xref_nb_b NB NB VSS VSS sg13_lv_nmos w=2u l=40u
* We stack the cascode bias diode on the reference so it costs no current.
* It is four times sparser than xcas_pb, which holds the sink 60 mV below NB
* and still leaves xcas_pb 70 mV where PB is lowest (slow_cold, 1.08 V).
xref_cas IBIAS IBIAS NB VSS sg13_lv_nmos w=8u l=1u ng=2

* pmos reference
* cell nmos unit
xsink_pb sink_pb NB VSS VSS sg13_lv_nmos w=2u l=40u
xcas_pb PB IBIAS sink_pb VSS sg13_lv_nmos w=1u l=1u
* cell pmos unit
xdiode_pb PB PB VDD VDD sg13_lv_pmos w=4u l=20u

* The pmos copies below have no cascodes. The l=20u unit moves only 0.3 %
* over the supply range, and cascodes would cost headroom at 1.08 V.

* vgp self-cascode
* four units, 2 uA, for about 30 kOhm at VGP
* as four instances, common-centroid with the PB diode in the layout
xsource_vgp_a self PB VDD VDD sg13_lv_pmos w=4u l=20u
xsource_vgp_b self PB VDD VDD sg13_lv_pmos w=4u l=20u
xsource_vgp_c self PB VDD VDD sg13_lv_pmos w=4u l=20u
xsource_vgp_d self PB VDD VDD sg13_lv_pmos w=4u l=20u
* sparse top in weak inversion over dense bottom in triode gives a PTAT-like VGP
xtop_vgp self self VGP VSS sg13_lv_nmos w=16u l=1u ng=4
* length trims VGP to 0.15 V at tt
xbottom_vgp VGP self VSS VSS sg13_lv_nmos w=4u l=7.5u ng=4

* nc replica
* The replica cascode's drain has a PB-unit load like the cells' fold loads, and
* a source follower from that drain sets NC, so the drain sits near their gates.
xsource_nc rdrain PB VDD VDD sg13_lv_pmos w=4u l=20u
* fold cascode of rank_wta
xreplica_nc rdrain NC offset VSS sg13_lv_nmos w=4u l=1u
xfollow_nc VDD rdrain NC VSS sg13_lv_nmos w=1u l=1u
* one NB unit, 0.5 uA
xsink_nc NC NB VSS VSS sg13_lv_nmos w=2u l=40u
* 150 fF at the drain for 68 deg in the NC loop at 5 to 7 MHz
xcomp_nc rdrain VSS cap_cmim w=10u l=10u

* vgp decoupling
* 2 pF. A channel falling 0.3 V pulls VGP down through the input devices,
* and NC follows it. Without this capacitor VGP fell 20 mV
* and WTA2's output dipped 22 mV at slow_cold.
xdecouple_vgp VGP VSS cap_cmim w=36.5u l=36.5u

* nc offset size
* This device alone sets NC minus VGP, as a self-cascode under the replica.
* At tt w=2u l=1u gives 50 mV, w=1u l=1u 75 mV, w=0.5u l=1u 100 mV and
* w=0.5u l=3u 135 mV.
xoffset offset NC VGP VSS sg13_lv_nmos w=2u l=1u

.ends bias
