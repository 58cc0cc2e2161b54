* Sentank calibration logic wrapper

.subckt sentank_logic CLK EN CMP CODE0 CODE1 CODE2 CODE3 DONE LOW HIGH VDD VSS

* input pin loads
* The buf_1 input cells are bridges here. Their pins still load CLK, EN and
* CMP with 2.0 fF (AC run at tt, input at 0 and 1.2 V).
cclk CLK VSS 2.0f
cen EN VSS 2.0f
ccmp CMP VSS 2.0f

* sample inputs at mid supply
aadc [%vd(CLK VSS) %vd(EN VSS) %vd(CMP VSS)] [clk_d en_d cmp_d] sentank_logic_adc

* run the logic in Icarus
* The deck defines sentank_cal_cosim, because only the deck knows where the
* compiled logic is. Outputs follow the module ports, code[3] first.
acal [clk_d en_d cmp_d] [code3_d code2_d code1_d code0_d done_d low_d high_d] sentank_cal_cosim

* first stages of the buf_2 output cells
ainv3 code3_d code3_n sentank_logic_first
ainv2 code2_d code2_n sentank_logic_first
ainv1 code1_d code1_n sentank_logic_first
ainv0 code0_d code0_n sentank_logic_first
ainvd done_d done_n sentank_logic_first
ainvl low_d low_n sentank_logic_first
ainvh high_d high_n sentank_logic_first

* drive the output stages' gates
adac [code3_n code2_n code1_n code0_n done_n low_n high_n]
+ [%vd(code3_g VSS) %vd(code2_g VSS) %vd(code1_g VSS) %vd(code0_g VSS)
+ %vd(done_g VSS) %vd(low_g VSS) %vd(high_g VSS)] sentank_logic_edge

* output stages
* XN1 and XP1 of the kit's buf_2, two fingers each, as in its netlist
xn3 CODE3 code3_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp3 CODE3 code3_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xn2 CODE2 code2_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp2 CODE2 code2_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xn1 CODE1 code1_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp1 CODE1 code1_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xn0 CODE0 code0_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp0 CODE0 code0_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xnd DONE done_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xpd DONE done_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xnl LOW low_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xpl LOW low_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xnh HIGH high_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xph HIGH high_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06

* One threshold with no band between in_low and in_high, because an unknown
* level on CLK reaches Icarus as x and counts there as a second rising edge.
* The delays are the buf_1's own, input to output with no load, measured in
* ngspice at each corner. Every whole-circuit corner has its own supply
* (1.08 V ss_cold, 1.2 V tt, 1.32 V ff_hot), so the supply selects the set.
.model sentank_logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={vdd < 1.14 ? 84p : vdd > 1.26 ? 45p : 60p}
+ fall_delay={vdd < 1.14 ? 91p : vdd > 1.26 ? 46p : 63p})

* The buf_2's first stage, measured from the kit cell at each corner: the
* gate's delay is the input's mid-supply crossing to the internal node's,
* less half the bridge's ramp, and the ramp is the internal node's 10-90%
* time over 0.8.
.model sentank_logic_first d_inverter(
+ rise_delay={vdd < 1.14 ? 26p : vdd > 1.26 ? 5p : 14p}
+ fall_delay={vdd < 1.14 ? 32p : vdd > 1.26 ? 9p : 21p})
.model sentank_logic_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={vdd < 1.14 ? 81p : vdd > 1.26 ? 66p : 72p}
+ t_fall={vdd < 1.14 ? 60p : vdd > 1.26 ? 55p : 52p})
.ends sentank_logic
