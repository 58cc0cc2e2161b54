* Sentank switch drivers, gate level

* The kit cells of sentank_drivers as XSPICE gates, for the whole-circuit
* runs only. Each cell's first stage is a gate that drives the gate of a
* transistor inverter sized as the cell's own output stage, so every switch
* gate and bias line sees a real driver. The DAC and bank benches keep the
* transistor cells.
.subckt sentank_drivers_gates EN CODE0 CODE1 CODE2 CODE3 CAP0 CAP1 CAP2 CAP3
+ DACEN DAC0 DAC1 DAC2 DAC3 BANK0 BANK1 BANK2 BANK3 BANKB0 BANKB1 BANKB2 BANKB3 VDD VSS

* input pin loads
* Each input carries the pin capacitance of the cells it feeds, from the
* kit's typical Liberty (buf_2 A 2.62 fF, and2 A 2.54 fF and B 2.55 fF,
* buf_1 A 2.26 fF). The inv_1 cells on CAP stay transistors and load it
* themselves.
cen EN VSS 12.8f
ccode0 CODE0 VSS 2.54f
ccode1 CODE1 VSS 2.54f
ccode2 CODE2 VSS 2.54f
ccode3 CODE3 VSS 2.54f
ccap0 CAP0 VSS 2.26f
ccap1 CAP1 VSS 2.26f
ccap2 CAP2 VSS 2.62f
ccap3 CAP3 VSS 2.62f

* sample inputs at mid supply
aadc [%vd(EN VSS) %vd(CODE0 VSS) %vd(CODE1 VSS) %vd(CODE2 VSS) %vd(CODE3 VSS)
+ %vd(CAP0 VSS) %vd(CAP1 VSS) %vd(CAP2 VSS) %vd(CAP3 VSS)]
+ [en_d code0_d code1_d code2_d code3_d cap0_d cap1_d cap2_d cap3_d] sentank_gates_adc

* first stages
aen en_d dacen_n sentank_gates_buf2_first
aa0 [code0_d en_d] dac0_n sentank_gates_and21_first
aa1 [code1_d en_d] dac1_n sentank_gates_and21_first
aa2 [code2_d en_d] dac2_n sentank_gates_and22_first
aa3 [code3_d en_d] dac3_n sentank_gates_and22_first
abuf0 cap0_d bank0_n sentank_gates_buf1_first
abuf1 cap1_d bank1_n sentank_gates_buf1_first
abuf2 cap2_d bank2_n sentank_gates_buf2_first
abuf3 cap3_d bank3_n sentank_gates_buf2_first

* drive the output stages' gates
adacen [dacen_n] [%vd(dacen_g VSS)] sentank_gates_buf2_edge
adac0 [dac0_n] [%vd(dac0_g VSS)] sentank_gates_and21_edge
adac1 [dac1_n] [%vd(dac1_g VSS)] sentank_gates_and21_edge
adac2 [dac2_n] [%vd(dac2_g VSS)] sentank_gates_and22_edge
adac3 [dac3_n] [%vd(dac3_g VSS)] sentank_gates_and22_edge
abank0 [bank0_n] [%vd(bank0_g VSS)] sentank_gates_buf1_edge
abank1 [bank1_n] [%vd(bank1_g VSS)] sentank_gates_buf1_edge
abank2 [bank2_n] [%vd(bank2_g VSS)] sentank_gates_buf2_edge
abank3 [bank3_n] [%vd(bank3_g VSS)] sentank_gates_buf2_edge

* output stages
* Devices as in the kit's standard-cell netlist: buf_2 and and2_2 end in
* XN1 and XP1 of two fingers, buf_1 and and2_1 in one finger each.
xnen DACEN dacen_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xpen DACEN dacen_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xn0 DAC0 dac0_g VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xp0 DAC0 dac0_g VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xn1 DAC1 dac1_g VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xp1 DAC1 dac1_g VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xn2 DAC2 dac2_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp2 DAC2 dac2_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xn3 DAC3 dac3_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp3 DAC3 dac3_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xnb0 BANK0 bank0_g VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xpb0 BANK0 bank0_g VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xnb1 BANK1 bank1_g VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xpb1 BANK1 bank1_g VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xnb2 BANK2 bank2_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xpb2 BANK2 bank2_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xnb3 BANK3 bank3_g VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xpb3 BANK3 bank3_g VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06

* bias line inverters
* An inv_1 is its own output stage, so it stays whole and is driven by CAP.
xnc0 BANKB0 CAP0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xpc0 BANKB0 CAP0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xnc1 BANKB1 CAP1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xpc1 BANKB1 CAP1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xnc2 BANKB2 CAP2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xpc2 BANKB2 CAP2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xnc3 BANKB3 CAP3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xpc3 BANKB3 CAP3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06

* One threshold with no band between in_low and in_high, so that a slow
* input never reaches a gate as unknown and parks an output stage at mid
* supply. The cells' delays sit in the first stages, so the bridge adds 1 ps.
.model sentank_gates_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p)

* First stages and their edges
* Measured in ngspice from each kit cell at its corner (20 fF on the output):
* the gate's delay is the input's mid-supply crossing to the internal node's,
* less half the bridge's ramp, and the ramp is the internal node's 10-90%
* time over 0.8. Every whole-circuit corner has its own supply (1.08 V
* ss_cold, 1.2 V tt, 1.32 V ff_hot), so the supply selects the corner's set.
.model sentank_gates_buf1_first d_inverter(
+ rise_delay={vdd < 1.14 ? 29p : vdd > 1.26 ? 6p : 17p}
+ fall_delay={vdd < 1.14 ? 33p : vdd > 1.26 ? 9p : 20p})
.model sentank_gates_buf1_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={vdd < 1.14 ? 60p : vdd > 1.26 ? 52p : 54p}
+ t_fall={vdd < 1.14 ? 46p : vdd > 1.26 ? 45p : 43p})

.model sentank_gates_buf2_first d_inverter(
+ rise_delay={vdd < 1.14 ? 26p : vdd > 1.26 ? 5p : 14p}
+ fall_delay={vdd < 1.14 ? 32p : vdd > 1.26 ? 9p : 21p})
.model sentank_gates_buf2_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={vdd < 1.14 ? 81p : vdd > 1.26 ? 66p : 72p}
+ t_fall={vdd < 1.14 ? 60p : vdd > 1.26 ? 55p : 52p})

.model sentank_gates_and21_first d_nand(
+ rise_delay={vdd < 1.14 ? 29p : vdd > 1.26 ? 8p : 18p}
+ fall_delay={vdd < 1.14 ? 32p : vdd > 1.26 ? 9p : 20p})
.model sentank_gates_and21_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={vdd < 1.14 ? 69p : vdd > 1.26 ? 54p : 59p}
+ t_fall={vdd < 1.14 ? 83p : vdd > 1.26 ? 65p : 66p})

* The and2_2's internal node falls within a picosecond of its input at
* ff_hot, so its fall delay is held at the 1 ps floor of the gate.
.model sentank_gates_and22_first d_nand(
+ rise_delay={vdd < 1.14 ? 24p : vdd > 1.26 ? 4p : 12p}
+ fall_delay={vdd < 1.14 ? 27p : vdd > 1.26 ? 1p : 14p})
.model sentank_gates_and22_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={vdd < 1.14 ? 105p : vdd > 1.26 ? 78p : 89p}
+ t_fall={vdd < 1.14 ? 125p : vdd > 1.26 ? 104p : 98p})
.ends sentank_drivers_gates
