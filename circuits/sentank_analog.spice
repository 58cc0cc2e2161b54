* Sentank analog section

* Everything but the calibration logic: coil, oscillator, bias mirror, detector and
* comparator. CMP is high when the detected amplitude is above the threshold.
.subckt sentank_analog OUTP OUTN IREF VREF EN CLK CAP0 CAP1 CAP2 CAP3
+ CODE0 CODE1 CODE2 CODE3 CMP VDD VSS bead=0
xcoil OUTP OUTN VDD sentank_coil bead={bead}
xosc OUTP OUTN IUNIT EN CODE0 CODE1 CODE2 CODE3 CAP0 CAP1 CAP2 CAP3 VDD VSS sentank_osc
xbias IREF IUNIT IDET VDD VSS sentank_bias
xdet OUTP OUTN VREF IDET VDET VTH VDD VSS sentank_detector
xcmp VDET VTH CLK CMP VDD VSS sentank_comparator
.ends sentank_analog
