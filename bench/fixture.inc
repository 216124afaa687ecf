* voter with its bench drive and loads
.include ../netlist/darmedianvoter.sp

xvoter a b c out tbus tm0 tm1 ibias vdd 0 darmedianvoter

* sensor source impedance
rsource_a source_a a 10k
rsource_b source_b b 10k
rsource_c source_c c 10k

* bias current from the supply, so the supply current counts it
ibias vdd ibias 1u

* ADC input and bond pad
cout out 0 2p
ctbus tbus 0 1p

.include operating_point.inc
