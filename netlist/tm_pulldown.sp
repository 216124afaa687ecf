* tm_pulldown: weak pull-downs on the test-mode pins

.subckt tm_pulldown TM0 TM1 VDD VSS

* We keep these out of tm_decoder, whose netlist the logic flow writes with standard cells only.
* long channel keeps the pull-down current near 1 uA with the pin at VDD
xpulldown0 TM0 VDD VSS VSS sg13_lv_nmos w=0.3u l=40u
xpulldown1 TM1 VDD VSS VSS sg13_lv_nmos w=0.3u l=40u

.ends tm_pulldown
