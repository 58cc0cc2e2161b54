* Sentank StrongARM comparator

* PMOS inputs because VDET and VTH sit near 0.4 V. CLK low evaluates, so the
* decision is taken on the falling edge; CLK high resets S and R to ground and
* the NOR latch holds the last decision. OUT is high when INP is above INN.
.subckt sentank_comparator INP INN CLK OUT VDD VSS

* clock buffer from kit cells
xck CLKB CLK VDD VSS sg13g2_buf_2

* tail switch, 16 um at L 0.13u gives some 0.6 mA of evaluation current
xtail TAIL CLKB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4

* Input pair at gm/ID 12 and L 0.5u (1.7 uA/um, pmos_l0.5): 16 um by 0.5 um,
* 8 um2 each, keeps the offset near 1.5 mV sigma.
xin1 X INN TAIL VDD sg13_lv_pmos w=16u l=0.5u ng=4
xin2 Y INP TAIL VDD sg13_lv_pmos w=16u l=0.5u ng=4

* regeneration
xp1 S R X VDD sg13_lv_pmos w=4u l=0.13u ng=1
xp2 R S Y VDD sg13_lv_pmos w=4u l=0.13u ng=1
xn1 S R VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2 R S VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* reset to ground while CLK is high
xr1 S CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr2 R CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr3 X CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr4 Y CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* SR latch from kit cells
xl1 Q R QB VDD VSS sg13g2_nor2_1
xl2 QB S Q VDD VSS sg13g2_nor2_1
xout OUT Q VDD VSS sg13g2_buf_1
.ends sentank_comparator
