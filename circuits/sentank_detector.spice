* Sentank peak detector

.subckt sentank_detector OUTP OUTN VREF IBIAS VDET VTH VDD VSS

* threshold ladder, rhigh w 1u at 1.42 kOhm/um, 2.7 uA
* TAPH sits at 0.69 V and TAPL at 0.48 V. One resistor type keeps the ratio
* flat over corners. The ladder is 45 equal units of 3.98 um in series (3, 13
* and 29), as drawn in the interleaved array, so the tap ratios are exact unit
* counts whatever the head resistance. Few long units keep the extracted
* ladder small (324 capacitors in the folded netlist), because its nets set
* the run time of every whole-circuit bench.
* The gap is centred for the drawn detector. Magic's extraction puts 9.3, 9.0
* and 9.1 fF of wiring on GP, GN and GR, about 5 fF of each the coupling cap's
* Metal5 bottom plate to substrate, which takes 2.7% off the coupling and
* raises the trip by 14 mV. One unit moved between the taps moves the trip by
* about 40 mV, so 13 middle units is the only count near 0.59 V. The extracted
* detector trips at 0.588, 0.574 and 0.603 V at tt, ss_cold and ff_hot, and
* this netlist alone at 0.575, 0.563 and 0.589 V (`signoff sim
* signoff/sentank_detector.toml detector --corner CORNER --samples 0`, with
* --schematic for this netlist).
xrtop1 VREF LT1 VSS rhigh w=1u l=3.98u
xrtop2 LT1 LT2 VSS rhigh w=1u l=3.98u
xrtop3 LT2 TAPH VSS rhigh w=1u l=3.98u
xrmid1 TAPH LM1 VSS rhigh w=1u l=3.98u
xrmid2 LM1 LM2 VSS rhigh w=1u l=3.98u
xrmid3 LM2 LM3 VSS rhigh w=1u l=3.98u
xrmid4 LM3 LM4 VSS rhigh w=1u l=3.98u
xrmid5 LM4 LM5 VSS rhigh w=1u l=3.98u
xrmid6 LM5 LM6 VSS rhigh w=1u l=3.98u
xrmid7 LM6 LM7 VSS rhigh w=1u l=3.98u
xrmid8 LM7 LM8 VSS rhigh w=1u l=3.98u
xrmid9 LM8 LM9 VSS rhigh w=1u l=3.98u
xrmid10 LM9 LM10 VSS rhigh w=1u l=3.98u
xrmid11 LM10 LM11 VSS rhigh w=1u l=3.98u
xrmid12 LM11 LM12 VSS rhigh w=1u l=3.98u
xrmid13 LM12 TAPL VSS rhigh w=1u l=3.98u
xrbot1 TAPL LB1 VSS rhigh w=1u l=3.98u
xrbot2 LB1 LB2 VSS rhigh w=1u l=3.98u
xrbot3 LB2 LB3 VSS rhigh w=1u l=3.98u
xrbot4 LB3 LB4 VSS rhigh w=1u l=3.98u
xrbot5 LB4 LB5 VSS rhigh w=1u l=3.98u
xrbot6 LB5 LB6 VSS rhigh w=1u l=3.98u
xrbot7 LB6 LB7 VSS rhigh w=1u l=3.98u
xrbot8 LB7 LB8 VSS rhigh w=1u l=3.98u
xrbot9 LB8 LB9 VSS rhigh w=1u l=3.98u
xrbot10 LB9 LB10 VSS rhigh w=1u l=3.98u
xrbot11 LB10 LB11 VSS rhigh w=1u l=3.98u
xrbot12 LB11 LB12 VSS rhigh w=1u l=3.98u
xrbot13 LB12 LB13 VSS rhigh w=1u l=3.98u
xrbot14 LB13 LB14 VSS rhigh w=1u l=3.98u
xrbot15 LB14 LB15 VSS rhigh w=1u l=3.98u
xrbot16 LB15 LB16 VSS rhigh w=1u l=3.98u
xrbot17 LB16 LB17 VSS rhigh w=1u l=3.98u
xrbot18 LB17 LB18 VSS rhigh w=1u l=3.98u
xrbot19 LB18 LB19 VSS rhigh w=1u l=3.98u
xrbot20 LB19 LB20 VSS rhigh w=1u l=3.98u
xrbot21 LB20 LB21 VSS rhigh w=1u l=3.98u
xrbot22 LB21 LB22 VSS rhigh w=1u l=3.98u
xrbot23 LB22 LB23 VSS rhigh w=1u l=3.98u
xrbot24 LB23 LB24 VSS rhigh w=1u l=3.98u
xrbot25 LB24 LB25 VSS rhigh w=1u l=3.98u
xrbot26 LB25 LB26 VSS rhigh w=1u l=3.98u
xrbot27 LB26 LB27 VSS rhigh w=1u l=3.98u
xrbot28 LB27 LB28 VSS rhigh w=1u l=3.98u
xrbot29 LB28 VSS VSS rhigh w=1u l=3.98u

* coupling caps, 300 fF against about 27 fF of follower gate and 9 fF of wiring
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
