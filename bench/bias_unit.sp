* bias_unit: current of one cell unit on NB and on PB against IBIAS
.include ../netlist/bias.sp

vsupply vdd 0 {vdd}
* bias current from the supply, as in the voter benches
ibias vdd ibias 1u
xbias ibias vdd 0 nb pb vgp nc bias

* cell units, drains at mid-supply, where the cells' output loads sit with X mid-range
* nmos unit, as rank_wta's output load and rank_lta's tail reference
vnb_unit nb_drain 0 {vdd/2}
xnb_unit nb_drain nb 0 0 sg13_lv_nmos w=2u l=40u
* pmos unit, as rank_wta's fold loads and rank_lta's shared load
vpb_unit pb_drain 0 {vdd/2}
xpb_unit pb_drain pb vdd vdd sg13_lv_pmos w=4u l=20u

.control
op
* a unit should carry IBIAS/2
let nb_unit_error_pct = 100 * (-i(vnb_unit) / 0.5u - 1)
let pb_unit_error_pct = 100 * (i(vpb_unit) / 0.5u - 1)
let unit_error_pct = max(abs(nb_unit_error_pct), abs(pb_unit_error_pct))
* the bias block's supply current, IBIAS included and the pmos unit left out
let bias_idd_ua = -1e6 * (i(vsupply) + i(vpb_unit))
print nb_unit_error_pct pb_unit_error_pct unit_error_pct bias_idd_ua
.endc
.end
