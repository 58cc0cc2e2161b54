* Sentank peak detector

.subckt sentank_detector OUTP OUTN VREF IBIAS VDET VTH VDD VSS

* threshold ladder, rhigh w 1u at 1.42 kOhm/um, 2.7 uA
* TAPH sits at 0.70 V and TAPL at 0.48 V, which puts the trip at 0.59 V
* differential peak at tt. One resistor type keeps the ratio flat over corners.
* The ladder is 64 equal units of 2.76 um in series (4, 19 and 41), as drawn
* in the interleaved array, so that every unit carries the same head
* resistance and schematic and layout simulate alike. The total body length
* is that of the former 10.7, 52.6 and 113.3 um resistors. An operating point
* of both ladders, each fed from 0.75 V through 2 kOhm, puts TAPH 0.86, 1.01
* and 0.54 mV below the former tap at tt, ss_cold and ff_hot, and TAPL within
* 0.3 mV of it. The detector bench on the schematic then trips 1.6 to 1.7 mV
* lower at each of those corners (0.589 V at tt, against 0.591 V).
xrtop1 VREF LT1 VSS rhigh w=1u l=2.76u
xrtop2 LT1 LT2 VSS rhigh w=1u l=2.76u
xrtop3 LT2 LT3 VSS rhigh w=1u l=2.76u
xrtop4 LT3 TAPH VSS rhigh w=1u l=2.76u
xrmid1 TAPH LM1 VSS rhigh w=1u l=2.76u
xrmid2 LM1 LM2 VSS rhigh w=1u l=2.76u
xrmid3 LM2 LM3 VSS rhigh w=1u l=2.76u
xrmid4 LM3 LM4 VSS rhigh w=1u l=2.76u
xrmid5 LM4 LM5 VSS rhigh w=1u l=2.76u
xrmid6 LM5 LM6 VSS rhigh w=1u l=2.76u
xrmid7 LM6 LM7 VSS rhigh w=1u l=2.76u
xrmid8 LM7 LM8 VSS rhigh w=1u l=2.76u
xrmid9 LM8 LM9 VSS rhigh w=1u l=2.76u
xrmid10 LM9 LM10 VSS rhigh w=1u l=2.76u
xrmid11 LM10 LM11 VSS rhigh w=1u l=2.76u
xrmid12 LM11 LM12 VSS rhigh w=1u l=2.76u
xrmid13 LM12 LM13 VSS rhigh w=1u l=2.76u
xrmid14 LM13 LM14 VSS rhigh w=1u l=2.76u
xrmid15 LM14 LM15 VSS rhigh w=1u l=2.76u
xrmid16 LM15 LM16 VSS rhigh w=1u l=2.76u
xrmid17 LM16 LM17 VSS rhigh w=1u l=2.76u
xrmid18 LM17 LM18 VSS rhigh w=1u l=2.76u
xrmid19 LM18 TAPL VSS rhigh w=1u l=2.76u
xrbot1 TAPL LB1 VSS rhigh w=1u l=2.76u
xrbot2 LB1 LB2 VSS rhigh w=1u l=2.76u
xrbot3 LB2 LB3 VSS rhigh w=1u l=2.76u
xrbot4 LB3 LB4 VSS rhigh w=1u l=2.76u
xrbot5 LB4 LB5 VSS rhigh w=1u l=2.76u
xrbot6 LB5 LB6 VSS rhigh w=1u l=2.76u
xrbot7 LB6 LB7 VSS rhigh w=1u l=2.76u
xrbot8 LB7 LB8 VSS rhigh w=1u l=2.76u
xrbot9 LB8 LB9 VSS rhigh w=1u l=2.76u
xrbot10 LB9 LB10 VSS rhigh w=1u l=2.76u
xrbot11 LB10 LB11 VSS rhigh w=1u l=2.76u
xrbot12 LB11 LB12 VSS rhigh w=1u l=2.76u
xrbot13 LB12 LB13 VSS rhigh w=1u l=2.76u
xrbot14 LB13 LB14 VSS rhigh w=1u l=2.76u
xrbot15 LB14 LB15 VSS rhigh w=1u l=2.76u
xrbot16 LB15 LB16 VSS rhigh w=1u l=2.76u
xrbot17 LB16 LB17 VSS rhigh w=1u l=2.76u
xrbot18 LB17 LB18 VSS rhigh w=1u l=2.76u
xrbot19 LB18 LB19 VSS rhigh w=1u l=2.76u
xrbot20 LB19 LB20 VSS rhigh w=1u l=2.76u
xrbot21 LB20 LB21 VSS rhigh w=1u l=2.76u
xrbot22 LB21 LB22 VSS rhigh w=1u l=2.76u
xrbot23 LB22 LB23 VSS rhigh w=1u l=2.76u
xrbot24 LB23 LB24 VSS rhigh w=1u l=2.76u
xrbot25 LB24 LB25 VSS rhigh w=1u l=2.76u
xrbot26 LB25 LB26 VSS rhigh w=1u l=2.76u
xrbot27 LB26 LB27 VSS rhigh w=1u l=2.76u
xrbot28 LB27 LB28 VSS rhigh w=1u l=2.76u
xrbot29 LB28 LB29 VSS rhigh w=1u l=2.76u
xrbot30 LB29 LB30 VSS rhigh w=1u l=2.76u
xrbot31 LB30 LB31 VSS rhigh w=1u l=2.76u
xrbot32 LB31 LB32 VSS rhigh w=1u l=2.76u
xrbot33 LB32 LB33 VSS rhigh w=1u l=2.76u
xrbot34 LB33 LB34 VSS rhigh w=1u l=2.76u
xrbot35 LB34 LB35 VSS rhigh w=1u l=2.76u
xrbot36 LB35 LB36 VSS rhigh w=1u l=2.76u
xrbot37 LB36 LB37 VSS rhigh w=1u l=2.76u
xrbot38 LB37 LB38 VSS rhigh w=1u l=2.76u
xrbot39 LB38 LB39 VSS rhigh w=1u l=2.76u
xrbot40 LB39 LB40 VSS rhigh w=1u l=2.76u
xrbot41 LB40 VSS VSS rhigh w=1u l=2.76u

* coupling caps, 300 fF against about 27 fF of follower gate
xcp OUTP GP cap_cmim w=14.1u l=14.1u
xcn OUTN GN cap_cmim w=14.1u l=14.1u

* gate bias, 59 kOhm, 20 ns with the coupling cap
* Both gates return through TAPL (60 kOhm), so a common-mode disturbance
* such as a supply step recovers with about 60 ns rather than 20 ns.
xrbp GP TAPL VSS rhigh w=0.5u l=20u
xrbn GN TAPL VSS rhigh w=0.5u l=20u

* followers, 0.5 uA/um at rest, gm/ID 25 (nmos_l0.5)
xfp VDD GP VDET VSS sg13_lv_nmos w=10u l=0.5u ng=2
xfn VDD GN VDET VSS sg13_lv_nmos w=10u l=0.5u ng=2

* replica gate network
* The replica gate is coupled to VDD like a follower gate to the tank, so a
* supply step moves VTH along with VDET.
xcr VDD GR cap_cmim w=14.1u l=14.1u
xrbr GR TAPH VSS rhigh w=0.5u l=20u

* replica follower, 1 uA/um, gm/ID 21 (nmos_l0.5)
xfr VDD GR VTH VSS sg13_lv_nmos w=10u l=0.5u ng=2

* hold caps, 0.5 pF at 1.5 fF/um2
xhd VDET VSS cap_cmim w=18.2u l=18.2u
xht VTH VSS cap_cmim w=18.2u l=18.2u

* bleed mirror, 2.5 uA/um, gm/ID 13 (nmos_l1)
xmd IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xbd VDET IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xbt VTH IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2

.ends sentank_detector
