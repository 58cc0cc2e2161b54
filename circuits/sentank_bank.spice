* Sentank capacitor bank

* One unit is a cap_cmim pair around an NMOS switch. 8.4 um square gives
* 106 fF (1.5 fF/um2 plus edge), so 53 fF differential when on. The switch
* measured 37 Ohm at 20 um with VGS 1.08 V; 36 um gives about 21 Ohm and a
* unit Q near 46 at 3.1 GHz by hand, where the bank bench reads 77.6 at
* ss_cold, its lowest. Off, its junctions leave about 8 fF differential,
* a step of about 45 fF. The 49 kOhm rhigh bias holds both switch nodes at
* SWB, ground when on and the supply when off, so the junctions stay reversed.
.subckt sentank_bank_unit OUTP OUTN SW SWB VSS
xcp OUTP A cap_cmim w=8.4u l=8.4u
xcn OUTN B cap_cmim w=8.4u l=8.4u
xsw A SW B VSS sg13_lv_nmos w=36u l=0.13u ng=9
xra A SWB VSS rhigh w=0.5u l=18u
xrb B SWB VSS rhigh w=0.5u l=18u
.ends sentank_bank_unit

* Four binary bits of equal units and the fixed part of the tank. BANK0 is the LSB.
.subckt sentank_bank OUTP OUTN BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VSS

* Fixed tank capacitor, two equal halves with their plates swapped, so that
* each tank node gets the same bottom-plate load. 7.6 by 28.5 um each centres
* the band of the extracted core between ss_cold and ff_hot, and the long
* narrow halves sit side by side between the tank straps.
xfixp OUTP OUTN cap_cmim w=7.6u l=28.5u
xfixn OUTN OUTP cap_cmim w=7.6u l=28.5u

* bit 0, 1 unit
xbit0_1 OUTP OUTN BANK0 BANKB0 VSS sentank_bank_unit

* bit 1, 2 units
xbit1_1 OUTP OUTN BANK1 BANKB1 VSS sentank_bank_unit
xbit1_2 OUTP OUTN BANK1 BANKB1 VSS sentank_bank_unit

* bit 2, 4 units
xbit2_1 OUTP OUTN BANK2 BANKB2 VSS sentank_bank_unit
xbit2_2 OUTP OUTN BANK2 BANKB2 VSS sentank_bank_unit
xbit2_3 OUTP OUTN BANK2 BANKB2 VSS sentank_bank_unit
xbit2_4 OUTP OUTN BANK2 BANKB2 VSS sentank_bank_unit

* bit 3, 8 units
xbit3_1 OUTP OUTN BANK3 BANKB3 VSS sentank_bank_unit
xbit3_2 OUTP OUTN BANK3 BANKB3 VSS sentank_bank_unit
xbit3_3 OUTP OUTN BANK3 BANKB3 VSS sentank_bank_unit
xbit3_4 OUTP OUTN BANK3 BANKB3 VSS sentank_bank_unit
xbit3_5 OUTP OUTN BANK3 BANKB3 VSS sentank_bank_unit
xbit3_6 OUTP OUTN BANK3 BANKB3 VSS sentank_bank_unit
xbit3_7 OUTP OUTN BANK3 BANKB3 VSS sentank_bank_unit
xbit3_8 OUTP OUTN BANK3 BANKB3 VSS sentank_bank_unit
.ends sentank_bank
