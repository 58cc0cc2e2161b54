* Sentank tail DAC

* Tail current 10 + 8 b3 + 4 b2 + 2 b1 + b0 units of IUNIT, every unit off
* while DACEN is low. The bias mirror sets the unit near 190 uA at tt, which
* gives 1.7 mA at code 0 at ss_cold up to 5.2 mA at code 15 at ff_hot. A unit
* is a 12 um by 0.5 um mirror device (two fingers) under a 12 um by 0.13 um
* switch, sized for 200 uA. gm/ID 8 at L 0.5u gives 16.9 uA/um (nmos_l0.5),
* VGS near 0.51 V and about 0.2 V of saturation headroom. The switch sees VGS
* near 0.75 V and drops under 40 mV (a 20 um switch measured 37 Ohm at VGS
* 1.08 V). Each segment is written as one device of as many fingers as it has
* units, because a device of n units draws the same mismatch as n separate
* units summed, and the layout draws the units apart.
.subckt sentank_dac TAIL IUNIT DACEN DAC0 DAC1 DAC2 DAC3 VSS

* gate line diode, one unit, no series resistor
xdiode IUNIT IUNIT VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2

* base segment, 10 units
xswb TAIL DACEN MB VSS sg13_lv_nmos w=120u l=0.13u ng=20
xmb MB IUNIT VSS VSS sg13_lv_nmos w=120u l=0.5u ng=20

* bit 0, 1 unit
xsw0 TAIL DAC0 M0 VSS sg13_lv_nmos w=12u l=0.13u ng=2
xm0 M0 IUNIT VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2

* bit 1, 2 units
xsw1 TAIL DAC1 M1 VSS sg13_lv_nmos w=24u l=0.13u ng=4
xm1 M1 IUNIT VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4

* bit 2, 4 units
xsw2 TAIL DAC2 M2 VSS sg13_lv_nmos w=48u l=0.13u ng=8
xm2 M2 IUNIT VSS VSS sg13_lv_nmos w=48u l=0.5u ng=8

* bit 3, 8 units
xsw3 TAIL DAC3 M3 VSS sg13_lv_nmos w=96u l=0.13u ng=16
xm3 M3 IUNIT VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16
.ends sentank_dac
