* gmb: body transconductance against gate transconductance of a bulk-driven input device
.include fixture.inc
.include normal_mode.inc

vsupply vdd 0 {vdd}
vsource_a source_a 0 dc 0.4
vsource_b source_b 0 dc 0.6
vsource_c source_c 0 dc 0.8

* LTA1's first input device, which A holds at balance
.control
op
let gm = @n.xvoter.xlta1.xinput1_a.nsg13_lv_pmos[gm]
let gmb = @n.xvoter.xlta1.xinput1_a.nsg13_lv_pmos[gmb]
let id = @n.xvoter.xlta1.xinput1_a.nsg13_lv_pmos[ids]
let gmb_over_gm = gmb / gm
let gmb_over_id = gmb / abs(id)
print gmb_over_gm gmb_over_id
.endc
