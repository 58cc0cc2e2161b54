* Sentank calibration logic wrapper

.subckt sentank_logic CLK EN CMP CODE0 CODE1 CODE2 CODE3 DONE LOW HIGH VDD VSS

* receive inputs
* buf_1 loads CLK, EN and CMP with 2.0 fF (AC run at tt, input at 0 and 1.2 V)
xin_clk clk_a CLK VDD VSS sg13g2_buf_1
xin_en en_a EN VDD VSS sg13g2_buf_1
xin_cmp cmp_a CMP VDD VSS sg13g2_buf_1

* sample inputs at mid supply
aadc [%vd(clk_a VSS) %vd(en_a VSS) %vd(cmp_a VSS)] [clk_d en_d cmp_d] sentank_logic_adc

* run the logic in Icarus
* The deck defines sentank_cal_cosim, because only the deck knows where the
* compiled logic is. Outputs follow the module ports, code[3] first.
acal [clk_d en_d cmp_d] [code3_d code2_d code1_d code0_d done_d low_d high_d] sentank_cal_cosim

* drive outputs back to voltages
adac [code3_d code2_d code1_d code0_d done_d low_d high_d]
+ [%vd(code3_a VSS) %vd(code2_a VSS) %vd(code1_a VSS) %vd(code0_a VSS)
+ %vd(done_a VSS) %vd(low_a VSS) %vd(high_a VSS)] sentank_logic_dac

* buffer outputs
* buf_2 gives 61 ps 10-90% edges into 20 fF (transient at tt)
xout_code3 CODE3 code3_a VDD VSS sg13g2_buf_2
xout_code2 CODE2 code2_a VDD VSS sg13g2_buf_2
xout_code1 CODE1 code1_a VDD VSS sg13g2_buf_2
xout_code0 CODE0 code0_a VDD VSS sg13g2_buf_2
xout_done DONE done_a VDD VSS sg13g2_buf_2
xout_low LOW low_a VDD VSS sg13g2_buf_2
xout_high HIGH high_a VDD VSS sg13g2_buf_2

* One threshold with no band between in_low and in_high, because an unknown
* level on CLK reaches Icarus as x and counts there as a second rising edge.
.model sentank_logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

.model sentank_logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p)

.ends sentank_logic
