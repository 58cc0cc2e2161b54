# Sentank

Sentank is a 3.3 to 3.7 GHz LC oscillator IP for IHP SG13G2 that reads out a wearable magnetic-bead immunoassay. Beads bound above the on-chip spiral coil raise its inductance by 0.1 to 1%, and the oscillation frequency drops by half that fraction. At start-up a four-bit successive search sets the lowest tail current that holds the amplitude above a threshold, so the core runs current-limited at every corner. Every circuit is sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -20 to 85 C). The datasheet for users of the IP is doc/datasheet.md.

```
 VDD ──┬──────────── coil centre tap (coil model, outside the core)
       │        OUTP ═══ coil ═══ OUTN ─── readout (at most 15 fF, at least 10 kOhm per side)
       │          ║                 ║
       │   ┌──────╨─────── core ────╨──────┐
       │   │  NMOS cross-coupled pair      │
       │   │  4-bit cap_cmim bank ◄─ CAP[3:0]
       │   │  tail DAC: 10 + CODE units of 190 uA ◄─ CODE[3:0], EN
       │   └───────────────────────────────┘
       │          ▼ (AC coupled)
       │   peak detector ── VDET ──► StrongARM ── CMP ──► calibration logic ──► CODE[3:0], DONE, LOW, HIGH
       │   replica follower ── VTH ──►  (falling CLK edge)                ▲ CLK 20 MHz, EN
 VREF ─┴── rhigh ladder (threshold)
 IREF ──── bias mirror (tail DAC and detector bleed currents)
```

## Results

Every figure below comes from one whole `signoff run signoff/sentank.toml`, inside `.ci/run` on a clean clone of commit cd8d3f9, over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C). The core (pair, tail DAC and bank) is its extracted layout in every bench that instantiates it: startup, tuning, calibrate, pushing, core, and the calibration and tank runs of phase_noise. The coil, the switch drivers, the bias mirror, the detector and the comparator are schematic (transistors, with estimated route loads between the drivers and the core), and signoff prints "on the schematic" for that reason. The model rows compare the Verilog-A model with the extracted core, the logic rows run the RTL in Icarus, and the flow rows time the routed logic. Both configurations ended SIGNOFF PASS. The worst value is given with its corner. The datasheet, doc/datasheet.md, gives the same figures as minimum, typical and maximum.

| row | limit | worst | corner | range over corners | bench | source |
|---|---|---|---|---|---|---|
| function_tt: amplitude after calibration at typical | 0.5 to 0.75 V | 0.596 V | tt | 0.596 to 0.631 V | calibrate | extracted core |
| cal_amplitude | 0.5 to 0.75 V | 0.570 V | ss_cold | 0.570 to 0.631 V | calibrate | extracted core |
| cal_amplitude_mismatch (6 seeds at each corner) | 0.5 to 0.75 V | 0.567 V | tt, sample 4 | 0.567 to 0.657 V | calibrate | extracted core |
| cal_freeze | at most 500 ns | 405 ns | ss_cold | 365 to 405 ns | calibrate | extracted core |
| startup | at most 150 ns | 8.5 ns | ss_cold | 4.1 to 8.5 ns | startup | extracted core |
| tuning_low | at most 3.3 GHz | 3.237 GHz | ff_hot | 2.997 to 3.237 GHz | tuning | extracted core |
| tuning_high | at least 3.7 GHz | 3.768 GHz | ss_cold | 3.768 to 3.969 GHz | tuning | extracted core |
| pushing | at most 60 MHz/V | 43.1 MHz/V | ss_cold | 26.9 to 43.1 MHz/V | pushing | extracted core |
| supply_current | at most 6 mA | 3.45 mA | tt | 2.61 to 3.45 mA | calibrate | extracted core |
| phase_noise (an estimate) | at most -110 dBc/Hz | -113.96 dBc/Hz | ff_hot | -115.19 to -113.96 dBc/Hz | phase_noise | extracted core, schematic pair and DAC for `.noise` |
| phase_noise_stretch (an estimate) | at most -114 dBc/Hz | -113.96 dBc/Hz | ff_hot | missed by 0.04 dB, gates nothing | phase_noise | as above |
| model_frequency | at most 1% | 0.545% | ff_hot | 0.269 to 0.545% | model | model against the extracted core |
| logic_bench | 0 failed checks | 0 | tt (no corner) | | logic | logic in Icarus around the model |
| logic_reset | 0 unknown outputs | 0 | tt (no corner) | | logic | Icarus reset test |
| flow_setup | at least 0 ns | 9.08 ns | slow Liberty | | flow | routed logic, stock flow |
| flow_hold | at least 0 ns | 0.12 ns | fast Liberty | | flow | routed logic, stock flow |
| flow_route | 0 violations | 0 | | | flow | detailed route |

The phase-noise figure is a Leeson estimate, because ngspice has no periodic noise analysis. The bench calibrates at capacitor code 0, takes the tank's loaded Q from an AC run at the frozen code (scaled to the Rp seen in oscillation), the signal power from the calibrated amplitude, and the noise factor from `.noise` of the pair and the tail at their bias. The tail's noise near 2 f0 counts with 16/(9 pi^2) of its density, because it reaches both sidebands of the carrier through the fundamental and the third harmonic of the pair's switching, and only the share that reaches the pair's sources past the DAC's own output capacitance is counted (0.70 at ff_hot). The bench prints the noise factor's three parts: at ff_hot they were 1 (tank), 2.53 (pair) and 0.70 (tail). Tail noise at the 1 MHz offset, which only modulates the amplitude of a symmetric pair, is left out. The stretch row misses by 0.04 dB on the extracted core. A tail capacitor that would win it back was tried and rejected (doc/design_notes.md).

The block benches hold rows of the project's own, from the same run. The bank, dac, detector and comparator benches run their blocks' schematics. The core rows also stand in signoff/sentank_core.toml, on the extracted core.

| row | limit | worst | corner | bench | source |
|---|---|---|---|---|---|
| bank_q, lowest bank Q at 3.1 GHz | at least 40 | 77.6 | ss_cold | bank | schematic bank |
| dac_settling, tail current error 25 ns after a four-unit step | at most 1% | 0.14% | ff_hot | dac | schematic DAC |
| detector_settling_up and _down, to 1 mV after a 10% step | at most 25 ns | 10.6 ns | ss_cold | detector | schematic |
| comparator_trip, trip amplitude with the detector as source | 0.56 to 0.62 V | 0.608 V | ff_hot | comparator | schematic |
| comparator_decision, clock edge to regenerated output | at most 10 ns | 0.54 ns | ss_cold | comparator | schematic |
| core_rp_top, tank Rp at tail code 1000, every bit off | at most 440 Ohm | 401 Ohm | ss_cold | core | extracted core |
| core_rp_bottom, tank Rp at tail code 1000, every bit on | at least 195 Ohm | 277 Ohm | ss_cold | core | extracted core |
| lu_b, N+ farther than 20 um from a tie (signoff/sentank_core.toml) | 0 | 0 (farthest 14.45 um) | | rules | layout |
| wide_metal_spacing (signoff/sentank_core.toml) | 0 | 0 | | rules | layout |
| model_bead, error of the model's frequency shift at bead steps of 0.1% and 1% | at most 5% | 2.40% (model -499.6 ppm, transistors -511.9 ppm at 0.1%) | tt | model | model against the extracted core |
| amp_error_pct, the model's amplitude error at tail code 1000 (a figure, no row) | | 17.2% | ss_cold | model | model against the extracted core |

The same run passed DRC, LVS and extraction of the core (SIGNOFF PASS for signoff/sentank_core.toml), and every planted fault was caught: the doubled negative mutual term fails the coil tests, the fixed capacitor at 1.5 times its area fails tuning_high through the extracted core, one cross-coupling connection left open in the layout script fails LVS, CAP[2] and CAP[3] crossed where the core instantiates the bank fail model_frequency (5.7 to 6.4%), and the frozen code left at r fails logic_bench (29 failed checks).

The block benches and startup and tuning were also run once outside CI at the crossed corners that the specification's ranges allow, with the calibration at the closest one (`make crossings`). Every row was met there. doc/crossings.md gives the figures and says which ran on the schematic and which on the extracted core.

## Benches

Each bench is a plain ngspice deck in benches/, except phase_noise, a command that runs its own decks, and rules, a command that measures the core's GDS. The CPU times are from single `signoff sim ... --samples 0` runs on one 8-core machine, one ngspice thread each, with other runs sharing the machine, so they are only good to about 20%.

| bench | what it runs | figures | CPU |
|---|---|---|---|
| startup | coil, core, bias, detector and comparator at tail code 1000, EN edge at capacitor codes 0 and 15 | t90_ns | 208 s (ss_cold) |
| tuning | the same at capacitor codes 0 and 15, 40 periods after 50 ns | f_max_ghz, f_min_ghz | 118 s (ss_cold) |
| calibrate | whole circuit with the logic in d_cosim, one calibration at capacitor code 15, EN low, then one at code 0 | freeze_ns, amp_v, idd_ma (each twice) | 710 s (ss_cold) |
| pushing | calibration at capacitor code 0, then the supply 50 mV below and above its corner value | mhz_per_v | 476 s (ss_cold) |
| phase_noise | calibration at capacitor code 0, AC of the tank, `.noise` of the pair and tail, and the tail's share into the pair | pn_1mhz_dbc (an estimate) | 525 s (ff_hot) |
| bank | the bank alone, AC at 3.5 and 3.1 GHz per bit | q_min, c_min_ff, c_max_ff, c_lsb_ff | about 1 s |
| dac | the DAC into the pair, code 1000 to 1100 | settle_err_pct | a few seconds |
| detector | the detector driven by a stepped 3.5 GHz tank signal | settle_up_ns, settle_down_ns, trip_amp_v | a few seconds |
| comparator | detector, replica and StrongARM on a slow amplitude ramp | trip_amp_v, decide_ns | under a minute |
| core | coil, core, detector and readout in oscillation at tail code 1000 | rp_cap0_ohm, rp_cap15_ohm | 65 s (tt) |
| rules | LU.b and wide-metal spacing on build/layout/sentank_core.gds | lu_b_violations, metal_spacing_violations | under 1 s |
| model | block runs for the model's parameters (bank alone, DAC alone, the core in oscillation at capacitor code 0 and, tail off, at every bit off and on), then the model and the core at capacitor codes 1, 2, 4, 8 and 15 and, at tt, bead steps of 0.1 and 1% | freq_error_pct, amp_error_pct, bead_error_pct | 151 to 162 s (tt), 115 to 120 s (ss_cold, ff_hot) |
| logic | the logic in d_cosim around the model with the trip between every pair of neighbouring tail codes, at every code and at none, two calibrations each; the Icarus reset test | failures, unknown_outputs | 7 s |
| flow | flow/run.sh: the stock OpenROAD flow on the logic, then each corner's timing alone | setup_slack_ns, hold_slack_ns, route_violations | 98 s (80 s of wall time on 2 cores) |

The model, logic and flow benches are commands. The model bench runs two ngspice at a time and measures each frequency over about 100 periods at a fixed 10 ps step, corrected for the trapezoidal rule's slip, so the 0.1% bead shift is known to 0.25 ppm. The logic bench compiles the RTL from source into its own folder, so a stale build cannot stand in for it. The flow bench fails on a missing report or an unparsed line.

Every bench that runs the core loads it with the detector and with the readout at its largest allowed load (benches/fixture.spice). Clocks and enables come through 50 Ohm with 200 ps edges, static codes through 1 kOhm, IREF from a current source with 1 MOhm across it, and VREF through 2 kOhm. Ngspice's devices are silent in a transient, so a 1 fF imbalance in the readout load seeds start-up at about the tank's own kT/C noise.

## Run time

The extracted core costs CPU time in every bench that instantiates it. The table compares the extracted core with the schematic one, each pair measured on the same machine.

| run | schematic core | extracted core | ratio |
|---|---|---|---|
| calibrate at ss_cold, CPU (user and system) | 614 s | 710 s | 1.16 |
| core bench at tt, CPU, Magic's netlist with every finger a device | | 261 s | |
| core bench at tt, CPU, fingers merged (what the benches use) | | 65 s | |
| whole sign-off on 8 cores, CPU | 213 min | 306 min | 1.44 |
| whole sign-off on 8 cores, wall | 29.5 min | 44.6 min | 1.51 |

The whole `.ci/run` of commit 6bf232e on a clean clone with an empty HOME took 18,387 CPU seconds and 2,674 seconds of wall time, with one typical calibration running beside it for its first 13 minutes. The schematic figures are one whole `signoff run signoff/sentank.toml` of the first cut (commit d088133, schematic core with estimated wire loads) on the same machine right after, 12,762 CPU seconds and 1,768 seconds of wall time, which leaves out the build, the Python tests and the core's own configuration that the CI run includes, so the ratios are slightly high. Machines differ by about two in speed, so compare these figures as ratios. The whole `.ci/run` of commit cd8d3f9, which adds the model, logic and flow benches and two planted faults, took 18,059 CPU seconds and 2,535 seconds of wall time on this machine with nothing beside it. The run of commit 040ffc8, which shares the command benches' runner and changes no circuit or bench figure, took 20,267 CPU seconds and 2,848 seconds on the same machine, also alone, and printed the same figures; the 12% between the two is the spread of one machine from run to run. In single runs here the model bench took 151 to 162 CPU seconds at tt and 115 to 120 at the other corners, the logic bench 7 and the flow bench 98, together under a twentieth of the calibrations. CI is past its 30-minute aim. The 21 calibrations (three corners and six mismatch samples at each, about 12 CPU minutes each) take most of it.

## Ports

| port | kind | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| OUTP, OUTN | analog | tank nodes at the VDD common mode. The readout input may load each side with at most 15 fF and at least 10 kOhm to an AC ground; every core bench applies that load |
| IREF | analog in | 20 uA sunk by the chip's bias block, always on |
| VREF | analog in | 0.75 V from the chip's bias block, about 2 kOhm source impedance |
| EN | digital in | enables the tail and starts a calibration. Low resets the logic at once, with or without CLK running, so hold it low while the supply comes up |
| CLK | digital in | 20 MHz calibration clock |
| CAP[3:0] | digital in | capacitor code; 0 gives the highest frequency |
| CODE[3:0] | digital out | tail code, frozen after the search |
| DONE | digital out | high once the code is frozen |
| LOW | digital out | high when the search ended at code 15 without reaching the threshold |
| HIGH | digital out | high when code 0 already reached the threshold |

A new calibration needs EN low for at least two CLK cycles, for example after the capacitor code changes. The Icarus reset test of the logic bench holds EN low from time zero with the clock running: the outputs are unknown only until the first CLK edge, where the synchronizer clears, and known at every later sample. In ngspice's d_cosim the logic sees no event for a level that is low from time zero, so every bench raises EN after the first CLK edge; that is a limit of the simulator, not of the IP.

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
| model/sentank_osc.va | Verilog-A model of frequency and amplitude against tail code, capacitor code and bead step, compiled by OpenVAF (`make model`) |
| flow/ | the logic's stock OpenROAD flow: config.mk, constraint.sdc, and flow/run.sh, which runs it and times the routed logic at each corner alone (sta.tcl); the other .tcl files are the flow's hooks for tracks, routing layers and the step after the clock tree |

The circuits are hand-written SPICE. Device sizes come from the gm/ID tables that `python3 -m sentank.gmid` writes into build/gmid/, and each sizing comment names the table it used. The coil model computes the Greenhouse sum of a centre-tapped square spiral on TopMetal2, the voltage-profile estimate of its interwinding capacitance and its skin-effect resistance (Modeling, Simulation, and Optimized Design of Micro-machined Inductor, sections 3.2 to 3.4), then derates the coil to Q = 10 across 3.1 to 4.0 GHz with a series and a parallel resistor. The core's two tank straps join its Greenhouse sum from the numbers in sentank/straps.py, which the layout script draws.

## Layout

The core (sentank_core: pair, tail DAC and bank) is drawn by layout/sentank_core.py from the kit's PCells and written with gdstk (`make layout`). It is 128.06 um by 114.56 um (14671 um2), symmetric about the axis between OUTP and OUTN. The bank and the fixed capacitor sit at the coil ports on the top edge, the pair is interdigitated with end dummies and crossed on two mirrored layers, and the 25 DAC units and the unit diode form one common-centroid array in a ring of dummies. layout/README.md describes the floorplan. The switch drivers, the coil, the bias mirror, the detector and the comparator stay schematic.

![sentank_core layout](doc/sentank_core_layout.png)

The picture is drawn by doc/plot_layout.py (`make layout-plot`).

signoff/sentank_core.toml holds the core's DRC, LVS and capacitance extraction, its Rp row, and the project's own LU.b and wide-metal spacing script (sentank/rules.py, bench rules). Magic writes every finger as a device, so `make extract` merges the fingers of each device back into one (sentank/extraction.py, 377 fingers into 28 devices, 76 shorted dummies dropped) and keeps every parasitic capacitor. Both sign-off configurations name that netlist as the core's extraction, and every bench that instantiates the core simulates it. doc/design_notes.md records why, and what the two forms give.

Only capacitance is extracted. The hand estimate of the tank straps (53 um long, 10 um wide, 23 um apart on TopMetal1) is 95 mOhm each and a loop of 44 pH (layout/README.md). The coil model carries the loop, 43.6 pH by its own Greenhouse sum, and leaves out the 0.19 Ohm, which lowers the tank Q from 10 to about 9.7.

## Logic

rtl/sentank_cal.sv is the calibration state machine, 17 flip-flops. The logic bench runs it in d_cosim around the Verilog-A model and checks every search outcome, and an Icarus testbench checks its reset (rtl/sentank_cal_reset_tb.sv). rtl/sentank_cal_tb.sv is a longer Icarus testbench with a behavioural threshold, run by hand.

flow/run.sh runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) on the logic with a 50 ns clock, CORNERS = slow fast from the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5% derate in flow/constraint.sdc, and the clock-tree, track and fill settings that the kit needs (flow/config.mk). The comparator's output is constrained from the falling CLK edge (12 ns), the outputs must settle 10 ns after the rising edge so that the tail DAC has 15 ns before the next decision, and EN, an asynchronous clear, gets only a 10 ns bound. The flow reports one slack over both corners, so the script times the routed logic again at each corner alone (flow/sta.tcl) with the flow's SPEF. `make flow` runs it; every output goes to build/flow. In the flow run of `signoff sim signoff/sentank.toml flow` at commit d806e17 the routed logic held 100 cells (17 flip-flops) on a 12312 um2 die at 27% utilisation, and the flow took 98 CPU seconds.

## Getting started

You need the machine's tools: ngspice 45 with its XSPICE code models, Icarus Verilog, OpenVAF, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `make setup` installs the Python packages that the tests and the layout use, and `make plots` installs matplotlib. The project needs `signoff`, and its last line is the verdict: only SIGNOFF PASS is signed off.

Run the main job, one whole-circuit calibration at the typical corner with no mismatch sample, with:

```
make calibrate
```

It builds the logic, the gm/ID tables, the coil netlist and the extracted core, and prints the freeze time, amplitude and supply current for capacitor codes 15 and 0. It took 737 CPU seconds (12.8 minutes of wall time) on an 8-core machine on which the whole CI run was going on beside it.

The records that are too long for CI come from the model:

```
make records
make plots
```

`make records` runs the model bench and the comparator bench at each corner and then, with those parameters and that trip point, a calibration of the logic around the model at every capacitor code, and a bead sweep. It writes doc/records.md, failures included, and doc/records.csv. `make plots` draws the datasheet's curves from them (doc/plot_datasheet.py) and the layout picture.

Pass the tests with:

```
make check
```

It builds everything from source, runs the Python tests, and runs `signoff run` whole on each configuration in signoff/. CI runs `.ci/run`, which installs what the checks use and calls `make check`. A whole run took 42 to 47 minutes on 8 cores (see Run time).

## What is open

Every row of the specification that is not met yet, and every part not built yet, is listed in signoff/pending with its reason, and `signoff run` prints them. Every row and part of the specification is now built. The list keeps one find of the project's own about the kit's DRC deck. The stretch row phase_noise_stretch is missed by 0.04 dB on the extracted core and gates nothing. The design review table is in doc/design_review.rst and the failures met on the way are in doc/design_notes.md.
