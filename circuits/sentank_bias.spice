* Sentank bias mirror

* IREF (20 uA, sunk by the chip's bias block) sets a PMOS gate line of 10 uA
* units. gm/ID 10 at L 1u gives 1.4 uA/um (pmos_l1), so one unit is 7 um, one
* finger. The 1:10 ratio to the DAC's 200 uA unit diode is 2 fingers to 20.
* Only the absolute tail current rides on this ratio, and the search takes that out.
.subckt sentank_bias IREF IUNIT IDET VDD
xdiode IREF IREF VDD VDD sg13_lv_pmos w=14u l=1u ng=2
xunit IUNIT IREF VDD VDD sg13_lv_pmos w=140u l=1u ng=20
xdet IDET IREF VDD VDD sg13_lv_pmos w=7u l=1u ng=1
.ends sentank_bias
