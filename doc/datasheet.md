# Sentank datasheet

Sentank is a 3.3 to 3.7 GHz LC oscillator for IHP SG13G2 that reads out a magnetic-bead immunoassay. Beads bound above the on-chip spiral coil raise its inductance by 0.1 to 1%, and the oscillation frequency falls by about half that fraction, so a frequency counter that follows the IP reads the bead load. At start-up a four-bit successive search sets the lowest tail current that holds the differential amplitude above a threshold. The core therefore runs current-limited at every corner, and its phase noise is set by the tank and not by the supply.

The IP is built from sg13_lv MOS devices only and runs from 1.2 V (1.08 to 1.32 V) between -20 and 85 C.

## Block diagram

```
 VDD ──┬──────────── coil centre tap
       │        OUTP ═══ coil ═══ OUTN ─── your readout (at most 15 fF, at least 10 kOhm per side)
       │          ║                 ║
       │   ┌──────╨─────── core ────╨──────┐
       │   │  NMOS cross-coupled pair      │
       │   │  4-bit cap_cmim bank ◄─ CAP[3:0]
       │   │  tail DAC: 10 + CODE units of 190 uA ◄─ CODE[3:0], EN
       │   └───────────────────────────────┘
       │          ▼ (AC coupled)
       │   peak detector ── VDET ──► StrongARM ── CMP ──► calibration logic ──► CODE[3:0], DONE, LOW, HIGH
       │   replica follower ── VTH ──►  (falling CLK edge)                ▲ CLK 20 MHz, EN
 VREF ─┴── resistor ladder (threshold)
 IREF ──── bias mirror (tail DAC and detector currents)
```

The core (pair, tail DAC and bank) is one drawn cell of 128.06 um by 140.17 um, and the detector, the comparator and the bias mirror are drawn cells of their own. The coil is a centre-tapped two-turn square spiral on TopMetal2 (1.49 nH differential with the tank straps, Q of 10 over 3.1 to 4.0 GHz), placed above the core's top edge.

## Ports

| port | kind | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| OUTP, OUTN | analog out | tank nodes at the VDD common mode. Your readout may load each side with at most 15 fF and at least 10 kOhm to an AC ground |
| IREF | analog in | 20 uA sunk by the chip's bias block, always on, with at most 72 pA/sqrt(Hz) of noise at 1 MHz |
| VREF | analog in | 0.75 V from the chip's bias block, about 2 kOhm source impedance |
| EN | digital in | high enables the tail and starts a calibration. Low resets the logic at once, with or without CLK running. Hold it low for at least 200 us after the supply and IREF come up (see Power-up and bias) |
| CLK | digital in | 20 MHz calibration clock |
| CAP[3:0] | digital in | capacitor code, 0 gives the highest frequency |
| CODE[3:0] | digital out | tail code, frozen once DONE is high |
| DONE | digital out | high once the code is frozen |
| LOW | digital out | high when the search ended at code 15 without reaching the threshold |
| HIGH | digital out | high when code 0 already reached the threshold |

## Electrical characteristics

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, resistors and capacitors at their worst case) and ff_hot (ff, 1.32 V, 85 C, resistors and capacitors at their best case). Minimum and maximum are taken over the three corners, and typical is tt. The source says which netlist made the figure: the extracted blocks (the core, the detector, the comparator and the bias mirror drawn and extracted, with the coil model and the switch drivers' kit cells at transistor level), a block's schematic alone, or the Verilog-A model. The extracted netlists simulate each transistor's fingers as one device of as many fingers, as `make extract` writes them, with the pair's eight units of four fingers on each side joined into one device of 32 fingers. The kit's model gives every lone finger the whole gate fringe of a single-finger device, so a netlist that keeps each finger as a transistor of its own, as Magic writes it, reads the frequency lower, and with it the band's top edge fails at ss_cold: the tuning bench on Magic's own netlist of the core gave 3.613 GHz with every bit off (commit 84170d6, outside CI). The run column names the run, and the runs are listed below the table.

| parameter | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| frequency, every bit off | CAP = 0, tail code 1000 | 3.739 | 3.834 | 3.932 | GHz | extracted blocks | A |
| frequency, every bit on | CAP = 15, tail code 1000 | 3.017 | 3.136 | 3.260 | GHz | extracted blocks | A |
| frequency step of one capacitor code | CAP = k - 1 to k, any k | 37.7 | 37.9 to 70.6 | 72.5 | MHz | model | B |
| bead sensitivity | CAP = 0, bead step 0.1% of L | | -507.7 | | ppm | extracted blocks | A |
| amplitude after calibration | CAP = 15 and CAP = 0 | 0.567 | 0.583 to 0.627 | 0.627 | V | extracted blocks | A |
| amplitude after calibration, mismatch | 6 seeds at each corner | 0.574 | | 0.656 | V | extracted blocks | A |
| calibration time, EN to DONE | 20 MHz CLK, EN 5 ns and 15 ns before a rising CLK edge | 355 | 355 to 365 | 405 | ns | extracted blocks | A |
| start-up to 90% amplitude | tail code 1000 | 4.7 | 5.2 to 8.5 | 9.4 | ns | extracted blocks | A |
| supply pushing | calibrated code, CAP = 0 | 19.1 | 33.6 | 44.4 | MHz/V | extracted blocks | A |
| supply current with EN low | | 0.78 | 0.80 | 0.81 | mA | extracted blocks | A |
| supply current during the search | CAP = 15 and CAP = 0 | 3.46 | 3.77 to 3.99 | 4.27 | mA | extracted blocks | A |
| supply current after calibration | CAP = 15 and CAP = 0 | 2.84 | 3.09 to 3.84 | 4.04 | mA | extracted blocks | A |
| phase noise at 1 MHz, an estimate | CAP = 0, calibrated code, every source counted | -118.37 | -118.37 | -115.34 | dBc/Hz | extracted blocks, pair and DAC schematics in `.noise` | A |
| phase noise at 1 MHz, an estimate | CAP = 15, calibrated code | -120.24 | -120.20 | -117.89 | dBc/Hz | as above | C |
| tail noise at 1 MHz | CAP = 0, calibrated code, from IREF to the tail | 86.1 | 86.2 | 92.3 | pA/sqrt(Hz) | extracted bias, DAC schematic | A |
| IREF noise at 1 MHz that doubles the tail noise | tail code 0 | 72.8 | 115 | 166 | pA/sqrt(Hz) | extracted bias, DAC schematic | A |
| bias settling from power-up, IUNIT within 1% | supply and IREF up over 1 us | 72 | 120 | 182 | us | extracted bias | A |
| tank Rp in oscillation, every bit off | tail code 1000 | 373 | 395 | 414 | Ohm | extracted blocks | A |
| tank Rp in oscillation, every bit on | tail code 1000 | 282 | 298 | 300 | Ohm | extracted blocks | A |
| comparator trip point | differential peak amplitude | 0.573 | 0.594 | 0.608 | V | extracted detector and comparator | A |
| bank Q at 3.1 GHz | worst code | 75.5 | 97.3 | 99.9 | | schematic | A |
| model frequency error | CAP = 1, 2, 4, 8, 15 against the transistors | 0.269 | 0.490 | 0.566 | % | model and extracted blocks | A |
| logic setup slack | routed, worst of the slow and fast Liberty, 5% derate, 50 ns clock | 9.08 | | | ns | stock flow | A |
| logic hold slack | as above | 0.12 | | | ns | stock flow | A |

The phase-noise figure is an estimate, because ngspice has no periodic noise analysis. It sums four parts at the 1 MHz offset: the tank's own loss, the pair's channel noise averaged over the cycle, the tail's noise near 2 f0, and the tail's and bias chain's noise at the offset, which reaches the frequency through its dependence on the tail current (K). The table below gives them at capacitor code 0.

| corner | tank | pair | tail near 2 f0 | tail at the offset | total | K |
|---|---|---|---|---|---|---|
| tt | -122.40 | -123.51 | -123.73 | -139.79 | -118.37 dBc/Hz | +1.68 MHz/mA |
| ss_cold | -123.40 | -124.68 | -124.43 | -123.94 | -118.06 dBc/Hz | +10.44 MHz/mA |
| ff_hot | -121.47 | -122.42 | -122.91 | -119.48 | -115.34 dBc/Hz | -16.26 MHz/mA |

The IP draws its tail current from IREF through a filtered mirror, so IREF's own noise at 1 MHz reaches the phase through K. Keep it below 72 pA/sqrt(Hz), the ff_hot figure above, so that the offset part of the phase noise rises by no more than about 3 dB.

The runs are:

- A: `.ci/run` on a clean clone of commit e45b93f with an empty HOME, which ran `signoff run` on signoff/sentank.toml and on the configurations of the core, the detector, the comparator and the bias mirror, each ending SIGNOFF PASS. The bead row is the model bench's transistor run at tt in it. The calibrate, pushing and phase-noise calibration runs have the switch drivers and the logic's buffers as gates with transistor output stages.
- B: `make records` on the sources of commit 7e8b5ee (the model records, doc/records.md), the model with its parameters from the model bench at each corner.
- C: `signoff sim signoff/sentank.toml phase_noise --corner CORNER --samples 0 --at cap_code=15` at each corner on commit 1f858cb, with the core as drawn before its layout repair, the other blocks as schematics and the switch drivers at transistor level.

## Power-up and bias

Hold EN low while the supply and IREF come up, and for at least 200 us after, so that the bias mirror's filtered gate line settles (182 us at ss_cold, run A). With EN low the IP draws 0.78 to 0.81 mA, most of it in the four unit diodes that the mirror feeds.

## Calibration

Raise EN to start a calibration. The tail starts at code 1000 at once, while EN passes through a two-flop synchronizer and the logic waits two CLK cycles for the oscillator and the detector to settle. The search then tests one bit a cycle from the MSB down. The comparator decides on the falling edge of CLK, 25 ns after each code change, and the logic reads it on the next rising edge. A trial bit is kept while the amplitude stays below the threshold, and the code frozen at the end is the lowest that holds the amplitude. DONE rises on the eighth rising CLK edge after EN, or on the ninth when no trial bit was kept and code 0 had to be tested. With the 20 MHz CLK that is 350 to 400 ns after EN, depending on where EN rises within the CLK period, or 400 to 450 ns with code 0 tested, which happened at ff_hot with every capacitor bit off in run A. HIGH tells you that code 0 already reached the threshold, so the amplitude is that of code 0 and may lie more than one step above the threshold. LOW tells you that code 15 did not reach it. Neither is raised in normal operation: HIGH and LOW stayed low in every calibration of run A, mismatch samples included.

Start a new calibration whenever you change CAP, because the tank loss and so the code that holds the amplitude change with it. Hold EN low for at least two CLK cycles between calibrations.

The calibrations of run A froze these codes:

| corner | CAP = 15 | CAP = 0 |
|---|---|---|
| tt | 6 (0.583 V) | 2 (0.627 V) |
| ss_cold | 9 (0.589 V) | 2 (0.567 V) |
| ff_hot | 5 (0.606 V) | 1 (0.602 V) |

## Curves

![Frequency against capacitor code](sentank_tuning.png)

The plotted curves are those of run B. In run A the model follows the extracted blocks within 0.57% at every compared code. The dotted lines are the 3.3 and 3.7 GHz edges of the band that the bank must cover at every corner.

![Amplitude against tail code](sentank_amplitude.png)

The model's amplitude is a guide only. It is fitted at tail code 1000, where it agrees at capacitor code 0, but it reads up to 19.1% high at capacitor code 15 against the extracted blocks (run A), because the coil's loss grows as the frequency falls and the model's conductance does not follow the frequency. At low tail codes it reads low, because nothing in it depends on the amplitude. Use the calibrate bench for the calibrated amplitude.

![Calibration at capacitor code 0](sentank_calibration.png)

The calibration above is the logic in d_cosim around the model at tt (run B). It shows the tail code stepping from 1000 through the search and DONE rising 365 ns after EN.

![Core layout](sentank_core_layout.png)

## Model

model/sentank_osc.va describes the oscillator by its tank:

| quantity | equation |
|---|---|
| tank capacitance | C = C0 + sum of b_k dC_k |
| frequency | f = 1 / (2 pi sqrt(L (1 + bead) C)) |
| tail current | I = I_unit (10 + CODE) |
| tank conductance | G = G0 + sum of b_k dG_k |
| amplitude | A = 2 I / (pi G), at most A_max |

Its inputs are the tail and capacitor code bits and the bead step, as voltages, and its outputs are the frequency in GHz and the differential peak amplitude in volts. The model bench (benches/model.py) takes its parameters at each corner from block runs at that corner. Each bit's dC_k and dG_k come from the bank alone, with dC_k scaled by the ratio of the drawn core's whole bank step to the bank's own, because the extracted switch carries about 5 fF across each unit. I_unit comes from the DAC, L from the coil model, and C0 and G0 from the extracted core in oscillation at capacitor code 0 and tail code 1000, which is the fitting point. The defaults in the file are the fit at tt.

## Area

Every analog block is drawn as a cell of its own. They are not yet placed together with the coil and the logic, so the IP's area is not known yet. The parts are:

| part | area | state |
|---|---|---|
| core (pair, tail DAC and bank) | 128.06 um by 140.17 um, 17950 um2 | drawn, DRC and LVS clean |
| peak detector | 52.06 um by 77.26 um, 4022 um2 | drawn, DRC and LVS clean |
| comparator | 18.06 um by 43.76 um, 790 um2 | drawn, DRC and LVS clean |
| bias mirror | 110.34 um by 74.48 um, 8218 um2 | drawn, DRC and LVS clean |
| coil | 350 um by 350 um outside, 122500 um2, placed above the core's top edge | coil model only |
| switch drivers | kit cells | not placed |
| calibration logic | 12312 um2 die at 27% utilisation (stock flow, commit d806e17) | routed by the flow, not placed in the IP |

## Verification

Every locked row of the specification is held in signoff/sentank.toml, and each drawn block's DRC, LVS, extraction and own row in signoff/CELL.toml. The README lists the results and the run time. The following were not run: noise beyond the phase-noise estimate (an impulse-sensitivity check of it is planned), wire resistance and inductance in sign-off (only capacitance is extracted; the bank's wiring resistance was read once from Magic's extraction with resistance, and the tank straps are hand estimates), the kit DRC deck's density and antenna rules, and the crossed corners for the pushing and phase-noise benches.
