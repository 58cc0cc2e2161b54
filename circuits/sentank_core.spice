* Sentank oscillator core

* The drawn cell: pair, tail DAC and bank. The coil and the readout sit outside.
* Wire loads are estimates until the layout is extracted: 15 fF on each tank
* node for the pair-to-bank straps and 10 fF on the tail.
.subckt sentank_core OUTP OUTN IUNIT EN CODE0 CODE1 CODE2 CODE3 CAP0 CAP1 CAP2 CAP3 VDD VSS
xpair OUTP OUTN TAIL VSS sentank_pair
xdac TAIL IUNIT EN CODE0 CODE1 CODE2 CODE3 VDD VSS sentank_dac
xbank OUTP OUTN CAP0 CAP1 CAP2 CAP3 VDD VSS sentank_bank

* estimated wire loads
xwp OUTP VSS cparasitic c=15f
xwn OUTN VSS cparasitic c=15f
xwt TAIL VSS cparasitic c=10f
.ends sentank_core
