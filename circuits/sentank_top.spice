* Sentank top level

* The deck that uses this cell defines the model sentank_cal_cosim, because
* only the deck knows where the compiled logic lies.
.subckt sentank_top OUTP OUTN IREF VREF EN CLK CAP0 CAP1 CAP2 CAP3
+ CODE0 CODE1 CODE2 CODE3 DONE LOW HIGH VDD VSS bead=0
xanalog OUTP OUTN IREF VREF EN CLK CAP0 CAP1 CAP2 CAP3 CODE0 CODE1 CODE2 CODE3 CMP VDD VSS
+ sentank_analog bead={bead}
xlogic CLK EN CMP CODE0 CODE1 CODE2 CODE3 DONE LOW HIGH VDD VSS sentank_logic
.ends sentank_top
