# Sentank

Sentank is a 3.3 to 3.7 GHz LC oscillator IP for IHP SG13G2 that reads out a wearable magnetic-bead immunoassay. Beads bound above the on-chip spiral coil raise its inductance by 0.1 to 1%, and the oscillation frequency drops by half that fraction. At start-up a four-bit successive search sets the lowest tail current that holds the amplitude above a threshold, so the core runs current-limited at every corner. Every circuit is sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -20 to 85 C).

```
 VDD ──┬──────────── coil centre tap (coil model, outside the core)
       │        OUTP ═══ coil ═══ OUTN ─── readout (15 fF, 10 kOhm per side at most)
       │          ║                 ║
       │   ┌──────╨─────── core ────╨──────┐
       │   │  NMOS cross-coupled pair      │
       │   │  4-bit cap_cmim bank ◄─ CAP[3:0]
       │   │  tail DAC: 10 + 15 units of 200 uA ◄─ CODE[3:0], EN
       │   └───────────────────────────────┘
       │          ▼ (AC coupled)
       │   peak detector ── VDET ──► StrongARM ── CMP ──► calibration logic ──► CODE[3:0], DONE, LOW, HIGH
       │   replica follower ── VTH ──►  (falling CLK edge)                ▲ CLK 20 MHz, EN
 VREF ─┴── rhigh ladder (threshold)
 IREF ──── bias mirror (tail DAC and detector bleed currents)
```

## Results

Every figure below comes from one whole `signoff run signoff/sentank.toml` on the schematic (transistors with estimated wire loads, coil from the coil model), over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C). None comes from an extracted layout or from the Verilog-A model yet, because neither exists. The worst value is given with its corner.

| row | limit | worst | corner | range over corners | bench |
|---|---|---|---|---|---|
| function_tt: amplitude after calibration at typical | 0.5 to 0.75 V | 0.596 V | tt | 0.596 to 0.609 V | calibrate |
| cal_amplitude | 0.5 to 0.75 V | 0.583 V | ss_cold | 0.583 to 0.637 V | calibrate |
| cal_amplitude_mismatch (6 seeds at each corner) | 0.5 to 0.75 V | 0.565 V | ff_hot, sample 2 | 0.565 to 0.648 V | calibrate |
| cal_freeze | at most 500 ns | 405 ns | tt | 355 to 405 ns | calibrate |
| startup (schematic core) | at most 150 ns | 8.8 ns | ss_cold | 3.8 to 8.8 ns | startup |
| tuning_low (schematic core) | at most 3.3 GHz | 3.254 GHz | ff_hot | 3.005 to 3.254 GHz | tuning |
| tuning_high (schematic core) | at least 3.7 GHz | 3.826 GHz | ss_cold | 3.826 to 4.049 GHz | tuning |
| pushing | at most 60 MHz/V | 50.6 MHz/V | ss_cold | 33.2 to 50.6 MHz/V | pushing |
| supply_current | at most 6 mA | 3.67 mA | tt | 2.61 to 3.67 mA | calibrate |
| phase_noise (an estimate) | at most -110 dBc/Hz | -114.3 dBc/Hz | ff_hot | -115.6 to -114.3 dBc/Hz | phase_noise |
| phase_noise_stretch (an estimate) | at most -114 dBc/Hz | -114.3 dBc/Hz | ff_hot | met, gates nothing | phase_noise |
| model_frequency | at most 1% | not built | | | |
| logic_bench, logic_reset | 0 | not built | | | |
| flow_setup, flow_hold, flow_route | slack at least 0, no violation | not built | | | |

The phase-noise figure is a Leeson estimate, because ngspice has no periodic noise analysis. The bench calibrates at capacitor code 0, takes the tank's loaded Q from an AC run at the frozen code (scaled to the Rp seen in oscillation), the signal power from the calibrated amplitude, and the noise factor from `.noise` of the pair and the tail at their bias. Tail noise at the 1 MHz offset, which only modulates the amplitude of a symmetric pair, is left out.

The block benches hold rows of the project's own, from the same run.

| row | limit | worst | corner | bench |
|---|---|---|---|---|
| bank_q, lowest bank Q at 3.1 GHz | at least 40 | 79.6 | ss_cold | bank |
| dac_settling, tail current error 25 ns after a four-unit step | at most 1% | 0.14% | ff_hot | dac |
| detector_settling_up and _down, to 1 mV after a 10% step | at most 25 ns | 10.6 ns | ss_cold | detector |
| comparator_trip, trip amplitude with the detector as source | 0.56 to 0.62 V | 0.608 V | ff_hot | comparator |
| comparator_decision, clock edge to regenerated output | at most 10 ns | 0.54 ns | ss_cold | comparator |
| core_rp_top, tank Rp at tail code 1000, every bit off | at most 440 Ohm | 385 Ohm | ss_cold | core |
| core_rp_bottom, tank Rp at tail code 1000, every bit on | at least 195 Ohm | 266 Ohm | ss_cold | core |

## Benches

Each bench is a plain ngspice deck in benches/, except phase_noise, a command that runs its own decks. The CPU times are from one run of each at tt, one ngspice thread each. The whole `signoff run` of the results above took 21 minutes on 8 cores, with 21 calibrations (three corners and six mismatch seeds at each).

| bench | what it runs | figures | CPU at tt |
|---|---|---|---|
| startup | coil, core, bias, detector and comparator at tail code 1000, EN edge at capacitor codes 0 and 15 | t90_ns | 78 s |
| tuning | the same at capacitor codes 0 and 15, 40 periods after 50 ns | f_max_ghz, f_min_ghz | 44 s |
| calibrate | whole circuit with the logic in d_cosim, one calibration at capacitor code 15, EN low, then one at code 0 | freeze_ns, amp_v, idd_ma (each twice) | 285 s |
| pushing | calibration at capacitor code 0, then the supply 50 mV below and above its corner value | mhz_per_v | 216 s |
| phase_noise | calibration at capacitor code 0, AC of the tank, `.noise` of the pair and tail | pn_1mhz_dbc (an estimate) | 183 s |
| bank | the bank alone, AC at 3.5 and 3.1 GHz per bit | q_min, c_min_ff, c_max_ff, c_lsb_ff | 1 s |
| dac | the DAC into the pair, code 1000 to 1100 | settle_err_pct | 3 s |
| detector | the detector driven by a stepped 3.5 GHz tank signal | settle_up_ns, settle_down_ns, trip_amp_v | 6 s |
| comparator | detector, replica and StrongARM on a slow amplitude ramp | trip_amp_v, decide_ns | 50 s |
| core | coil, core, detector and readout in oscillation at tail code 1000 | rp_cap0_ohm, rp_cap15_ohm | 20 s |

Every bench that runs the core loads it with the detector and with the readout at its largest allowed load (benches/fixture.spice). Clocks and enables come through 50 Ohm with 200 ps edges, static codes through 1 kOhm, IREF from a current source with 1 MOhm across it, and VREF through 2 kOhm. Ngspice's devices are silent in a transient, so a 1 fF imbalance in the readout load seeds start-up at about the tank's own kT/C noise.

## Ports

| port | kind | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| OUTP, OUTN | analog | tank nodes at the VDD common mode. The readout input may load each side with at most 15 fF and at least 10 kOhm to an AC ground; every core bench applies that load |
| IREF | analog in | 20 uA sunk by the chip's bias block, always on |
| VREF | analog in | 0.75 V from the chip's bias block, about 2 kOhm source impedance |
| EN | digital in | enables the tail and starts a calibration; low resets the logic. Raise it after the first CLK edge |
| CLK | digital in | 20 MHz calibration clock |
| CAP[3:0] | digital in | capacitor code; 0 gives the highest frequency |
| CODE[3:0] | digital out | tail code, frozen after the search |
| DONE | digital out | high once the code is frozen |
| LOW | digital out | high when the search ended at code 15 without reaching the threshold |
| HIGH | digital out | high when code 0 already reached the threshold |

A new calibration needs EN low for at least two CLK cycles, for example after the capacitor code changes.

## Blocks

| file | block |
|---|---|
| circuits/sentank_pair.spice | NMOS cross-coupled pair, 128 um by 0.13 um a side |
| circuits/sentank_dac.spice | tail DAC, base segment of 10 units and bits of 1, 2, 4 and 8 units of 200 uA |
| circuits/sentank_bank.spice | four binary bits of unit cap_cmim pairs (45 fF step) and the fixed tank capacitor as two 15.2 um halves with swapped plates |
| circuits/sentank_drivers.spice | kit cells that drive the DAC's segment switches (gated by EN) and the bank's switches and bias lines |
| circuits/sentank_bias.spice | PMOS mirror from IREF for the DAC's unit diode and the detector's bleeds |
| circuits/sentank_detector.spice | source-follower peak detector, replica follower and threshold ladder |
| circuits/sentank_comparator.spice | PMOS-input StrongARM with a NOR latch |
| circuits/sentank_core.spice | the drawn cell: pair, DAC and bank, devices only |
| circuits/sentank_osc.spice | the drawn core with its drivers and 10 fF of estimated route load on each wire between them |
| circuits/sentank_analog.spice, circuits/sentank_top.spice | the analog section with the coil, and the top level with the logic |
| circuits/sentank_coil.spice | the coil, generated by `python3 -m sentank.coil --emit` from sentank/coil.py; do not edit it |
| circuits/sentank_logic.spice | the logic in ngspice: d_cosim running Icarus, with kit buffers on every output |
| rtl/sentank_cal.sv | the calibration state machine |

The circuits are hand-written SPICE. Device sizes come from the gm/ID tables that `python3 -m sentank.gmid` writes into build/gmid/, and each sizing comment names the table it used. The coil model computes the Greenhouse sum of a centre-tapped square spiral on TopMetal2, the voltage-profile estimate of its interwinding capacitance and its skin-effect resistance (Modeling, Simulation, and Optimized Design of Micro-machined Inductor, sections 3.2 to 3.4), then derates the coil to Q = 10 across 3.1 to 4.0 GHz with a series and a parallel resistor. The core's two tank straps join its Greenhouse sum from the numbers in sentank/straps.py, which the layout script draws.

## Layout

The core (sentank_core: pair, tail DAC and bank) is drawn by layout/sentank_core.py from the kit's PCells and written with gdstk (`make layout`). It is 128.06 um by 114.56 um (14671 um2), symmetric about the axis between OUTP and OUTN. The bank and the fixed capacitor sit at the coil ports on the top edge, the pair is interdigitated with end dummies and crossed on two mirrored layers, and the 25 DAC units and the unit diode form one common-centroid array in a ring of dummies. layout/README.md describes the floorplan. The switch drivers, the coil, the bias mirror, the detector and the comparator stay schematic.

![sentank_core layout](doc/sentank_core_layout.png)

The picture is drawn by doc/plot_layout.py (`make layout-plot`).

signoff/sentank_core.toml holds the core's DRC, LVS and capacitance extraction, its Rp row, and the project's own LU.b and wide-metal spacing script (sentank/rules.py, bench rules). Magic writes every finger as a device, so `make extract` merges the fingers of each device back into one (sentank/extraction.py, 377 fingers into 28 devices, 76 shorted dummies dropped) and keeps every parasitic capacitor. Both sign-off configurations name that netlist as the core's extraction, and every bench that instantiates the core simulates it. doc/design_notes.md records why, and what the two forms give.

Only capacitance is extracted. The hand estimate of the tank straps (53 um long, 10 um wide, 23 um apart on TopMetal1) is 95 mOhm each and a loop of 44 pH (layout/README.md). The coil model carries the loop, 43.6 pH by its own Greenhouse sum, and leaves out the 0.19 Ohm, which lowers the tank Q from 10 to about 9.7.

## Getting started

You need the machine's tools: ngspice 45 with its XSPICE code models, Icarus Verilog, the SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project needs `signoff`, and its last line is the verdict: only SIGNOFF PASS is signed off.

Run the main job, a whole-circuit calibration at the typical corner (about five CPU minutes), with:

```
make calibrate
```

It builds the logic, the gm/ID tables and the coil netlist, and prints the freeze time, amplitude and supply current for capacitor codes 15 and 0.

Pass the tests with:

```
make check
```

It builds everything from source, runs the Python tests, and runs `signoff run` whole on each configuration in signoff/. CI runs `.ci/run`, which installs what the checks use and calls `make check`. A whole sign-off run takes about half an hour on 8 cores.

## What is open

Every row of the specification that is not met yet, and every part not built yet, is listed in signoff/pending with its reason, and `signoff run` prints them. The Verilog-A model, the logic's sign-off bench and flow, the core layout with its extraction, the datasheet and three of the planted faults come later. The design review table is in doc/design_review.rst and the failures met on the way are in doc/design_notes.md.
