* Sentank bias mirror

* IREF (20 uA, sunk by the chip's bias block) sets a PMOS gate line of 10 uA
* units. gm/ID 10 at L 1u gives 1.4 uA/um (pmos_l1), so one unit is 7 um, one
* finger.
.subckt sentank_bias IREF IUNIT IDET VDD VSS

* take IREF in two units
xdiode IREF IREF VDD VDD sg13_lv_pmos w=14u l=1u ng=2

* filter the gate line, 2.2 MOhm and 5.1 pF at tt
* The line never switches, so its pole can sit near 12 kHz, which takes the
* diode's and IREF's noise at 1 MHz 34 to 42 dB down. rhigh (w 0.5u,
* 2.96 kOhm/um) reads 1.46 to 3.09 MOhm over the corners, and R C^2 stays
* above 4e-17 with the output gates counted. The capacitor is a MIM, because
* a thin-oxide MOS capacitor of the same value leaks 5 nA at ff_hot, which
* moved the unit current by 3.5% through the resistor and added its
* gate-current noise, and a thick-oxide one is depleted at this bias.
xfilter IREF GATE VDD rhigh w=0.5u l=68u b=9
xcap GATE VDD cap_cmim w=58u l=58u

* mirror nine units into each of four unit diodes
* At 1:10 code 0 reached the comparator's trip at ff_hot with every capacitor
* bit off (0.604 V against 0.608 V). At 1:9 it gives 0.551 V there, and code
* 15 still gives 0.759 V at ss_cold with every bit on.
xunit IUNIT GATE VDD VDD sg13_lv_pmos w=504u l=1u ng=72

* share the DAC's gate line with three more unit diodes
* The core's one diode and the PMOS feeding it put their noise into the tail
* multiplied by 10 + CODE. Four diodes at four times the current, at the
* same density, keep the unit current and divide that noise by four, which
* takes the tail noise at 1 MHz from 142 to 78 pA/sqrt(Hz) at ff_hot for
* 0.57 mA more bias. They also lower the gate line's impedance for R3's kick.
xshare IUNIT IUNIT VSS VSS sg13_lv_nmos w=36u l=0.5u ng=6

* feed the detector's bleed mirror, one unit
xdet IDET GATE VDD VDD sg13_lv_pmos w=7u l=1u ng=1
.ends sentank_bias
