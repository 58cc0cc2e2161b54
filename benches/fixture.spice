* Sentank bench fixtures

* Readout input at the largest load that OUTP and OUTN allow: 15 fF and
* 10 kOhm to the supply on each side. The N side is 1 fF lighter, because
* ngspice's devices are silent and that imbalance seeds start-up at about the
* tank's own kT/C noise (64 uV rms on 1 pF).
.subckt sentank_readout P N VDD VSS
xcp P VSS cap_cmim w=3.1u l=3.1u
xcn N VSS cap_cmim w=3.0u l=3.0u
xrp P VDD VSS rhigh w=0.5u l=3.3u
xrn N VDD VSS rhigh w=0.5u l=3.3u
.ends sentank_readout

* Chip bias block: 20 uA sunk from IREF with 1 MOhm of output resistance,
* and 0.75 V on VREF through 2 kOhm.
.subckt sentank_chip_bias IREF VREF VSS
iref IREF VSS 20u
rout IREF VSS 1meg
vref REF VSS 0.75
rref REF VREF 2k
.ends sentank_chip_bias
