* tm_decoder: test mode decoder for the test multiplexer

.subckt tm_decoder TM0 TM1 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS

* input inverters
xinput0 tm0_n TM0 VDD VSS sg13g2_inv_1
xinput1 tm1_n TM1 VDD VSS sg13g2_inv_1
xtrue0 tm0_t tm0_n VDD VSS sg13g2_inv_1
xtrue1 tm1_t tm1_n VDD VSS sg13g2_inv_1

* decode
xdecode0 SEL0 tm0_t tm1_t VDD VSS sg13g2_nor2_1
xdecode1 SEL1 tm0_n tm1_t VDD VSS sg13g2_nor2_1
xdecode2 SEL2 tm0_t tm1_n VDD VSS sg13g2_nor2_1
xdecode3 SEL3 tm0_n tm1_n VDD VSS sg13g2_nor2_1

* complements
xcomplement0 SELB0 SEL0 VDD VSS sg13g2_inv_1
xcomplement1 SELB1 SEL1 VDD VSS sg13g2_inv_1
xcomplement2 SELB2 SEL2 VDD VSS sg13g2_inv_1
xcomplement3 SELB3 SEL3 VDD VSS sg13g2_inv_1

* wire estimates
Cwire_sel0 SEL0 VSS 10f
Cwire_selb0 SELB0 VSS 10f
Cwire_sel1 SEL1 VSS 10f
Cwire_selb1 SELB1 VSS 10f
Cwire_sel2 SEL2 VSS 10f
Cwire_selb2 SELB2 VSS 10f
Cwire_sel3 SEL3 VSS 10f
Cwire_selb3 SELB3 VSS 10f

.ends tm_decoder
