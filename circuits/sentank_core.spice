* Sentank oscillator core

* The drawn cell: pair, tail DAC and bank, devices only. The coil, the
* switch drivers and the readout sit outside. Its layout is written by
* layout/sentank_core.py, and every bench runs the extracted netlist.
.subckt sentank_core OUTP OUTN IUNIT DACEN DAC0 DAC1 DAC2 DAC3
+ BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VSS
xpair OUTP OUTN TAIL VSS sentank_pair
xdac TAIL IUNIT DACEN DAC0 DAC1 DAC2 DAC3 VSS sentank_dac
xbank OUTP OUTN BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VSS sentank_bank
.ends sentank_core
