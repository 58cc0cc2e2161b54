* Sentank oscillator

* Drawn core and its switch drivers. The drivers stay schematic, so the
* routes between them and the core carry estimated loads: about 100 um of
* Metal2 each, 10 fF.
.subckt sentank_osc OUTP OUTN IUNIT EN CODE0 CODE1 CODE2 CODE3 CAP0 CAP1 CAP2 CAP3 VDD VSS
xdrv EN CODE0 CODE1 CODE2 CODE3 CAP0 CAP1 CAP2 CAP3
+ DACEN DAC0 DAC1 DAC2 DAC3 BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VDD VSS
+ sentank_drivers
xcore OUTP OUTN IUNIT DACEN DAC0 DAC1 DAC2 DAC3
+ BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VSS sentank_core

* estimated route loads
xwen DACEN VSS cparasitic c=10f
xwd0 DAC0 VSS cparasitic c=10f
xwd1 DAC1 VSS cparasitic c=10f
xwd2 DAC2 VSS cparasitic c=10f
xwd3 DAC3 VSS cparasitic c=10f
xwb0 BANK0 VSS cparasitic c=10f
xwb1 BANK1 VSS cparasitic c=10f
xwb2 BANK2 VSS cparasitic c=10f
xwb3 BANK3 VSS cparasitic c=10f
xwc0 BANKB0 VSS cparasitic c=10f
xwc1 BANKB1 VSS cparasitic c=10f
xwc2 BANKB2 VSS cparasitic c=10f
xwc3 BANKB3 VSS cparasitic c=10f
.ends sentank_osc
