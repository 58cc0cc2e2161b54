* Sentank top level for whole-circuit runs

* The same circuit as sentank_top, written flat, with the switch drivers at
* gate level (sentank_drivers_gates). Keep it in step with sentank_top,
* sentank_analog and sentank_osc, whose instances and route loads it repeats.
* The deck that uses this cell defines the model sentank_cal_cosim.
.subckt sentank_top_gates OUTP OUTN IREF VREF EN CLK CAP0 CAP1 CAP2 CAP3
+ CODE0 CODE1 CODE2 CODE3 DONE LOW HIGH VDD VSS bead=0

* oscillator
xcoil OUTP OUTN VDD sentank_coil bead={bead}
xdrv EN CODE0 CODE1 CODE2 CODE3 CAP0 CAP1 CAP2 CAP3
+ DACEN DAC0 DAC1 DAC2 DAC3 BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VDD VSS
+ sentank_drivers_gates
xcore OUTP OUTN IUNIT DACEN DAC0 DAC1 DAC2 DAC3
+ BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VSS sentank_core

* estimated route loads from the drivers to the core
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

* bias, detector, comparator and logic
xbias IREF IUNIT IDET VDD VSS sentank_bias
xdet OUTP OUTN VREF IDET VDET VTH VDD VSS sentank_detector
xcmp VDET VTH CLK CMP VDD VSS sentank_comparator
xlogic CLK EN CMP CODE0 CODE1 CODE2 CODE3 DONE LOW HIGH VDD VSS sentank_logic
.ends sentank_top_gates
