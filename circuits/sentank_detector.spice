* Sentank peak detector

.subckt sentank_detector OUTP OUTN VREF IBIAS VDET VTH VDD VSS

* threshold ladder, rhigh w 1u at 1.42 kOhm/um, 2.9 uA
* TAPH sits at 0.70 V and TAPL at 0.48 V, which puts the trip at 0.59 V
* differential peak at tt. One resistor type keeps the ratio flat over corners.
xrtop VREF TAPH VSS rhigh w=1u l=10.7u
xrmid TAPH TAPL VSS rhigh w=1u l=52.6u
xrbot TAPL VSS VSS rhigh w=1u l=113.3u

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
