* Sentank peak detector

.subckt sentank_detector OUTP OUTN VREF IBIAS VDET VTH VDD VSS

* threshold ladder, rhigh w 1u at 1.42 kOhm/um, 2.7 uA
* TAPH sits at 0.70 V and TAPL at 0.48 V. One resistor type keeps the ratio
* flat over corners. The ladder is 128 equal units of 1.33 um in series (8, 37
* and 83), as drawn in the interleaved array, so the tap ratios are exact unit
* counts whatever the head resistance. Fed from 0.75 V through 2 kOhm, it
* draws within 0.5% of the former 64 units of 2.76 um at tt and ss_cold and
* 1.5% less at ff_hot.
* The gap is centred for the drawn detector. The extraction in
* signoff/sentank_detector.toml puts 9.3, 9.0 and 9.1 fF of wiring on GP, GN
* and GR, about 5 fF of each the coupling cap's Metal5 bottom plate to
* substrate, which takes 2.7% off the coupling and raises the trip by 14 mV.
* One middle unit moves the trip by 14 mV. The detector bench with 9 fF added
* to each gate trips at 0.578, 0.592 and 0.606 V at tt with 36, 37 and 38
* middle units. With 37, the extracted detector trips at 0.590, 0.576 and
* 0.605 V at tt, ss_cold and ff_hot, and this netlist alone at 0.576, 0.563
* and 0.590 V.
xrtop1 VREF LT1 VSS rhigh w=1u l=1.33u
xrtop2 LT1 LT2 VSS rhigh w=1u l=1.33u
xrtop3 LT2 LT3 VSS rhigh w=1u l=1.33u
xrtop4 LT3 LT4 VSS rhigh w=1u l=1.33u
xrtop5 LT4 LT5 VSS rhigh w=1u l=1.33u
xrtop6 LT5 LT6 VSS rhigh w=1u l=1.33u
xrtop7 LT6 LT7 VSS rhigh w=1u l=1.33u
xrtop8 LT7 TAPH VSS rhigh w=1u l=1.33u
xrmid1 TAPH LM1 VSS rhigh w=1u l=1.33u
xrmid2 LM1 LM2 VSS rhigh w=1u l=1.33u
xrmid3 LM2 LM3 VSS rhigh w=1u l=1.33u
xrmid4 LM3 LM4 VSS rhigh w=1u l=1.33u
xrmid5 LM4 LM5 VSS rhigh w=1u l=1.33u
xrmid6 LM5 LM6 VSS rhigh w=1u l=1.33u
xrmid7 LM6 LM7 VSS rhigh w=1u l=1.33u
xrmid8 LM7 LM8 VSS rhigh w=1u l=1.33u
xrmid9 LM8 LM9 VSS rhigh w=1u l=1.33u
xrmid10 LM9 LM10 VSS rhigh w=1u l=1.33u
xrmid11 LM10 LM11 VSS rhigh w=1u l=1.33u
xrmid12 LM11 LM12 VSS rhigh w=1u l=1.33u
xrmid13 LM12 LM13 VSS rhigh w=1u l=1.33u
xrmid14 LM13 LM14 VSS rhigh w=1u l=1.33u
xrmid15 LM14 LM15 VSS rhigh w=1u l=1.33u
xrmid16 LM15 LM16 VSS rhigh w=1u l=1.33u
xrmid17 LM16 LM17 VSS rhigh w=1u l=1.33u
xrmid18 LM17 LM18 VSS rhigh w=1u l=1.33u
xrmid19 LM18 LM19 VSS rhigh w=1u l=1.33u
xrmid20 LM19 LM20 VSS rhigh w=1u l=1.33u
xrmid21 LM20 LM21 VSS rhigh w=1u l=1.33u
xrmid22 LM21 LM22 VSS rhigh w=1u l=1.33u
xrmid23 LM22 LM23 VSS rhigh w=1u l=1.33u
xrmid24 LM23 LM24 VSS rhigh w=1u l=1.33u
xrmid25 LM24 LM25 VSS rhigh w=1u l=1.33u
xrmid26 LM25 LM26 VSS rhigh w=1u l=1.33u
xrmid27 LM26 LM27 VSS rhigh w=1u l=1.33u
xrmid28 LM27 LM28 VSS rhigh w=1u l=1.33u
xrmid29 LM28 LM29 VSS rhigh w=1u l=1.33u
xrmid30 LM29 LM30 VSS rhigh w=1u l=1.33u
xrmid31 LM30 LM31 VSS rhigh w=1u l=1.33u
xrmid32 LM31 LM32 VSS rhigh w=1u l=1.33u
xrmid33 LM32 LM33 VSS rhigh w=1u l=1.33u
xrmid34 LM33 LM34 VSS rhigh w=1u l=1.33u
xrmid35 LM34 LM35 VSS rhigh w=1u l=1.33u
xrmid36 LM35 LM36 VSS rhigh w=1u l=1.33u
xrmid37 LM36 TAPL VSS rhigh w=1u l=1.33u
xrbot1 TAPL LB1 VSS rhigh w=1u l=1.33u
xrbot2 LB1 LB2 VSS rhigh w=1u l=1.33u
xrbot3 LB2 LB3 VSS rhigh w=1u l=1.33u
xrbot4 LB3 LB4 VSS rhigh w=1u l=1.33u
xrbot5 LB4 LB5 VSS rhigh w=1u l=1.33u
xrbot6 LB5 LB6 VSS rhigh w=1u l=1.33u
xrbot7 LB6 LB7 VSS rhigh w=1u l=1.33u
xrbot8 LB7 LB8 VSS rhigh w=1u l=1.33u
xrbot9 LB8 LB9 VSS rhigh w=1u l=1.33u
xrbot10 LB9 LB10 VSS rhigh w=1u l=1.33u
xrbot11 LB10 LB11 VSS rhigh w=1u l=1.33u
xrbot12 LB11 LB12 VSS rhigh w=1u l=1.33u
xrbot13 LB12 LB13 VSS rhigh w=1u l=1.33u
xrbot14 LB13 LB14 VSS rhigh w=1u l=1.33u
xrbot15 LB14 LB15 VSS rhigh w=1u l=1.33u
xrbot16 LB15 LB16 VSS rhigh w=1u l=1.33u
xrbot17 LB16 LB17 VSS rhigh w=1u l=1.33u
xrbot18 LB17 LB18 VSS rhigh w=1u l=1.33u
xrbot19 LB18 LB19 VSS rhigh w=1u l=1.33u
xrbot20 LB19 LB20 VSS rhigh w=1u l=1.33u
xrbot21 LB20 LB21 VSS rhigh w=1u l=1.33u
xrbot22 LB21 LB22 VSS rhigh w=1u l=1.33u
xrbot23 LB22 LB23 VSS rhigh w=1u l=1.33u
xrbot24 LB23 LB24 VSS rhigh w=1u l=1.33u
xrbot25 LB24 LB25 VSS rhigh w=1u l=1.33u
xrbot26 LB25 LB26 VSS rhigh w=1u l=1.33u
xrbot27 LB26 LB27 VSS rhigh w=1u l=1.33u
xrbot28 LB27 LB28 VSS rhigh w=1u l=1.33u
xrbot29 LB28 LB29 VSS rhigh w=1u l=1.33u
xrbot30 LB29 LB30 VSS rhigh w=1u l=1.33u
xrbot31 LB30 LB31 VSS rhigh w=1u l=1.33u
xrbot32 LB31 LB32 VSS rhigh w=1u l=1.33u
xrbot33 LB32 LB33 VSS rhigh w=1u l=1.33u
xrbot34 LB33 LB34 VSS rhigh w=1u l=1.33u
xrbot35 LB34 LB35 VSS rhigh w=1u l=1.33u
xrbot36 LB35 LB36 VSS rhigh w=1u l=1.33u
xrbot37 LB36 LB37 VSS rhigh w=1u l=1.33u
xrbot38 LB37 LB38 VSS rhigh w=1u l=1.33u
xrbot39 LB38 LB39 VSS rhigh w=1u l=1.33u
xrbot40 LB39 LB40 VSS rhigh w=1u l=1.33u
xrbot41 LB40 LB41 VSS rhigh w=1u l=1.33u
xrbot42 LB41 LB42 VSS rhigh w=1u l=1.33u
xrbot43 LB42 LB43 VSS rhigh w=1u l=1.33u
xrbot44 LB43 LB44 VSS rhigh w=1u l=1.33u
xrbot45 LB44 LB45 VSS rhigh w=1u l=1.33u
xrbot46 LB45 LB46 VSS rhigh w=1u l=1.33u
xrbot47 LB46 LB47 VSS rhigh w=1u l=1.33u
xrbot48 LB47 LB48 VSS rhigh w=1u l=1.33u
xrbot49 LB48 LB49 VSS rhigh w=1u l=1.33u
xrbot50 LB49 LB50 VSS rhigh w=1u l=1.33u
xrbot51 LB50 LB51 VSS rhigh w=1u l=1.33u
xrbot52 LB51 LB52 VSS rhigh w=1u l=1.33u
xrbot53 LB52 LB53 VSS rhigh w=1u l=1.33u
xrbot54 LB53 LB54 VSS rhigh w=1u l=1.33u
xrbot55 LB54 LB55 VSS rhigh w=1u l=1.33u
xrbot56 LB55 LB56 VSS rhigh w=1u l=1.33u
xrbot57 LB56 LB57 VSS rhigh w=1u l=1.33u
xrbot58 LB57 LB58 VSS rhigh w=1u l=1.33u
xrbot59 LB58 LB59 VSS rhigh w=1u l=1.33u
xrbot60 LB59 LB60 VSS rhigh w=1u l=1.33u
xrbot61 LB60 LB61 VSS rhigh w=1u l=1.33u
xrbot62 LB61 LB62 VSS rhigh w=1u l=1.33u
xrbot63 LB62 LB63 VSS rhigh w=1u l=1.33u
xrbot64 LB63 LB64 VSS rhigh w=1u l=1.33u
xrbot65 LB64 LB65 VSS rhigh w=1u l=1.33u
xrbot66 LB65 LB66 VSS rhigh w=1u l=1.33u
xrbot67 LB66 LB67 VSS rhigh w=1u l=1.33u
xrbot68 LB67 LB68 VSS rhigh w=1u l=1.33u
xrbot69 LB68 LB69 VSS rhigh w=1u l=1.33u
xrbot70 LB69 LB70 VSS rhigh w=1u l=1.33u
xrbot71 LB70 LB71 VSS rhigh w=1u l=1.33u
xrbot72 LB71 LB72 VSS rhigh w=1u l=1.33u
xrbot73 LB72 LB73 VSS rhigh w=1u l=1.33u
xrbot74 LB73 LB74 VSS rhigh w=1u l=1.33u
xrbot75 LB74 LB75 VSS rhigh w=1u l=1.33u
xrbot76 LB75 LB76 VSS rhigh w=1u l=1.33u
xrbot77 LB76 LB77 VSS rhigh w=1u l=1.33u
xrbot78 LB77 LB78 VSS rhigh w=1u l=1.33u
xrbot79 LB78 LB79 VSS rhigh w=1u l=1.33u
xrbot80 LB79 LB80 VSS rhigh w=1u l=1.33u
xrbot81 LB80 LB81 VSS rhigh w=1u l=1.33u
xrbot82 LB81 LB82 VSS rhigh w=1u l=1.33u
xrbot83 LB82 VSS VSS rhigh w=1u l=1.33u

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
