* Sentank switch drivers

* Kit cells that drive the tail DAC's segment switches and the bank's
* switches and bias lines. They sit outside the drawn core, and the level
* above puts the estimated route loads on the wires between.
.subckt sentank_drivers EN CODE0 CODE1 CODE2 CODE3 CAP0 CAP1 CAP2 CAP3
+ DACEN DAC0 DAC1 DAC2 DAC3 BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VDD VSS

* tail segment enables
xen DACEN EN VDD VSS sg13g2_buf_2
xa0 DAC0 CODE0 EN VDD VSS sg13g2_and2_1
xa1 DAC1 CODE1 EN VDD VSS sg13g2_and2_1
xa2 DAC2 CODE2 EN VDD VSS sg13g2_and2_2
xa3 DAC3 CODE3 EN VDD VSS sg13g2_and2_2

* bank switch gates and bias lines
xbuf0 BANK0 CAP0 VDD VSS sg13g2_buf_1
xinv0 BANKB0 CAP0 VDD VSS sg13g2_inv_1
xbuf1 BANK1 CAP1 VDD VSS sg13g2_buf_1
xinv1 BANKB1 CAP1 VDD VSS sg13g2_inv_1
xbuf2 BANK2 CAP2 VDD VSS sg13g2_buf_2
xinv2 BANKB2 CAP2 VDD VSS sg13g2_inv_1
xbuf3 BANK3 CAP3 VDD VSS sg13g2_buf_2
xinv3 BANKB3 CAP3 VDD VSS sg13g2_inv_1
.ends sentank_drivers
