* Sentank capacitor bank

* One unit is a cap_cmim pair around an NMOS switch. 8.4 um square gives
* 106 fF (1.5 fF/um2 plus edge), so 53 fF differential when on. The switch
* measured 37 Ohm at 20 um with VGS 1.08 V; 36 um gives about 21 Ohm and a
* unit Q near 46 at 3.1 GHz by hand, where the bank bench reads 80 or more
* over the corners. Off, its junctions leave about 8 fF differential,
* a step of about 45 fF. The 49 kOhm rhigh bias holds both switch nodes at
* SWB, ground when on and the supply when off, so the junctions stay reversed.
.subckt sentank_bank_unit OUTP OUTN SW SWB VSS
xcp OUTP A cap_cmim w=8.4u l=8.4u
xcn OUTN B cap_cmim w=8.4u l=8.4u
xsw A SW B VSS sg13_lv_nmos w=36u l=0.13u ng=9
xra A SWB VSS rhigh w=0.5u l=18u
xrb B SWB VSS rhigh w=0.5u l=18u
.ends sentank_bank_unit

* Four binary bits of equal units and the fixed part of the tank. CAP0 is the LSB.
.subckt sentank_bank OUTP OUTN CAP0 CAP1 CAP2 CAP3 VDD VSS

* fixed tank capacitor, sized at tt for the top of the band
xfix OUTP OUTN cap_cmim w=22.6u l=22.6u

* bit drivers from kit cells
xbuf0 SW0 CAP0 VDD VSS sg13g2_buf_1
xinv0 SWB0 CAP0 VDD VSS sg13g2_inv_1
xbuf1 SW1 CAP1 VDD VSS sg13g2_buf_1
xinv1 SWB1 CAP1 VDD VSS sg13g2_inv_1
xbuf2 SW2 CAP2 VDD VSS sg13g2_buf_2
xinv2 SWB2 CAP2 VDD VSS sg13g2_inv_1
xbuf3 SW3 CAP3 VDD VSS sg13g2_buf_2
xinv3 SWB3 CAP3 VDD VSS sg13g2_inv_1

* bit 0, 1 unit
xbit0_1 OUTP OUTN SW0 SWB0 VSS sentank_bank_unit

* bit 1, 2 units
xbit1_1 OUTP OUTN SW1 SWB1 VSS sentank_bank_unit
xbit1_2 OUTP OUTN SW1 SWB1 VSS sentank_bank_unit

* bit 2, 4 units
xbit2_1 OUTP OUTN SW2 SWB2 VSS sentank_bank_unit
xbit2_2 OUTP OUTN SW2 SWB2 VSS sentank_bank_unit
xbit2_3 OUTP OUTN SW2 SWB2 VSS sentank_bank_unit
xbit2_4 OUTP OUTN SW2 SWB2 VSS sentank_bank_unit

* bit 3, 8 units
xbit3_1 OUTP OUTN SW3 SWB3 VSS sentank_bank_unit
xbit3_2 OUTP OUTN SW3 SWB3 VSS sentank_bank_unit
xbit3_3 OUTP OUTN SW3 SWB3 VSS sentank_bank_unit
xbit3_4 OUTP OUTN SW3 SWB3 VSS sentank_bank_unit
xbit3_5 OUTP OUTN SW3 SWB3 VSS sentank_bank_unit
xbit3_6 OUTP OUTN SW3 SWB3 VSS sentank_bank_unit
xbit3_7 OUTP OUTN SW3 SWB3 VSS sentank_bank_unit
xbit3_8 OUTP OUTN SW3 SWB3 VSS sentank_bank_unit
.ends sentank_bank
