* Sentank cross-coupled pair

* Each side carries half the tail, 1.7 mA at the first code (18 units near
* 190 uA at tt). At 128 um, 13.4 uA/um gives gm/ID near 11.8 at L 0.13u
* (nmos_l0.13), so gm is 20 mS and the loop gain gm Rp/2 is 2.8 with the
* lowest Rp of 277 Ohm (extracted core, ss_cold, every bit on). 32 fingers
* of 4 um keep the gate resistance low at 4 GHz.
.subckt sentank_pair OUTP OUTN TAIL VSS
xm1 OUTP OUTN TAIL VSS sg13_lv_nmos w=128u l=0.13u ng=32
xm2 OUTN OUTP TAIL VSS sg13_lv_nmos w=128u l=0.13u ng=32
.ends sentank_pair
