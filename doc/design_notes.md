# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that was kept.

## Circuits

**Fixed tank capacitor too small.** With a placeholder coil the fixed cap_cmim was 18 um square, and the real coil model gave 4.49 GHz with every bit off at tt. The coil's own Cs and oxide capacitance were smaller than assumed. The fixed capacitor was resized to 22.6 um square, which gives 3.96 GHz at tt, 3.81 GHz at ss_cold and, with every bit on, 3.24 GHz at ff_hot.

**Code 0 above the threshold.** With 230 uA units the search at tt and capacitor code 0 froze code 0 with HIGH raised, because the tank Rp in oscillation (370 to 400 Ohm) is higher than the plan's 320 Ohm. The bank Q is about 86 rather than 40 and the detector loads the tank with 9.6 fF rather than 32 fF. The unit was lowered to 200 uA (2.0 to 5.0 mA), and the bias mirror ratio to 1:10.

**Detector trip point.** The first ladder gave a trip point of 0.666 V at tt, because the tap gap was a guess. The taps were retuned twice to 0.591 V. The trip still drifts 20.5 mV between -20 and 85 C at tt, over the 18 mV budget, because the followers run in weak inversion. A half-width replica cut the drift to about 6 mV in a trial run but was not adopted, since the replica must match the followers.

**Detector bench plateaus.** The first detector bench ramped the supply inside the transient, so the amplitude plateaus still drifted with the 60 ns common-mode time constant of the follower gates, and the slope read 0.22 instead of 0.36. The bench now keeps the bias up from the start and steps only the amplitude.

**Coil Q not flat.** A series and a parallel resistor can hold Q within 2% of 10 over 3.1 to 4.0 GHz only when the physical Q is about twice the target. At a 30 um track the physical Q at 85 C was 16.7, so the track was widened to 40 um (Q 18.6 to 21.8). The emitter now refuses a coil that cannot be derated flat.

**Coil geometry.** The first spiral placed its bottom side one pitch inside the outer edge, so the Greenhouse sum came out 13 to 15% low. The turns now span the stated outer diameter. A sign error in the differential impedance of the first lumped netlist was found against ngspice and fixed, and the crossunder now leaves the spiral outwards at right angles. The micro-machined inductor chapter prints sqrt(1 + (l/s)^2) in equation 3.7, which makes every mutual term negative; the model uses sqrt(1 + (s/l)^2).

## Benches and logic

**No reset for the logic.** The first whole-circuit run never raised DONE in its first calibration, because EN rose before the first clock edge and the logic in d_cosim had not yet seen an event that reset it. EN now rises after the first clock edge.

**Window before DONE.** A search that keeps no bit tests code 0 on a ninth edge, so DONE came after the fixed measurement windows of calibrate and pushing. The calibrate windows now start 10 ns after DONE, and the pushing bench starts its supply steps at 560 ns, after the latest DONE.

**Tank start-up.** An initial condition across the coil forced an infinite branch current. The benches start from a 1 fF imbalance in the readout load instead, which seeds the tank at about its own kT/C noise.

**Integration method.** Gear integration at 10 ps damped the tank (0.7% low in amplitude, 0.5% in frequency against a 2 ps run) and rejected a quarter of its steps. Trapezoidal integration at 10 ps reads the amplitude within 0.2%, in half the time. It slows the tank by about (pi f h)^2 / 3 at a step h, which the model bench measured as 0.49% at 10 ps and 3.87 GHz (see "Trapezoidal slip" below), so the frequency reads about 0.12% low at 5 ps; an earlier figure of 0.05% at 5 ps was wrong.

**Run time.** The first DAC repeated 25 unit subcircuits and the whole calibration took 9.5 CPU minutes. Each segment is now one device with as many fingers as units, which draws the same mismatch as the separate units summed, and the run takes 5 minutes.

**ngspice control language.** In a `let` expression `>` is an output redirection, so the code readback failed; `gt` is used. A `.param` is not visible to the control section, so benches measure the supply for their logic threshold.

**Phase-noise factor.** The first estimate counted the tail's noise at the 1 MHz offset, which is mostly flicker, as phase noise and gave F = 234. In a symmetric pair that noise modulates only the amplitude, so only the tail noise near 2 f0 is counted. Conversion of amplitude to phase through the junction capacitances is not estimated.

**Logic path in lowercase.** The phase-noise bench first named the compiled logic by its absolute path in the d_cosim model line. ngspice lowercases a .model line, so in a folder with capitals Icarus found no file and the calibration never ran. The bench now copies the compiled logic beside its deck and names it by a relative lowercase path.

**Icarus testbench.** In Icarus 13, `$isunknown` on a concatenation gave wrong answers, so the testbench checks a packed copy of the outputs. A start time exactly on a clock edge raced DONE one edge early, so the testbench starts EN between edges.

## Phase-noise stretch after the tail correction

**Tail noise undercounted.** The first estimate converted the tail's noise near 2 f0 with 1/pi^2, as if only the fundamental of the pair's switching carried it to the carrier. The third harmonic carries it to the other sideband, and the two phase parts add, so the factor is 16/(9 pi^2). With it the estimate at ff_hot and capacitor code 0 rose from -114.3 to -113.83 dBc/Hz (0.47 dB worse) (`signoff sim signoff/sentank.toml phase_noise --corner ff_hot --samples 0`), and the stretch row missed by 0.17 dB.

**Attempt 1, the DAC's own shunt.** The tail noise was taken as the DAC's short-circuit current, all of it reaching the pair. The DAC's output node carries the switch junctions, which take part of that current near 2 f0. An AC run of the DAC, the pair at its bias and a 1 Ohm sense between them now gives the share that reaches the pair's sources, 0.69 at ff_hot. The estimate became -114.21 dBc/Hz with F = 4.31 (tank 1, pair 2.59, tail 0.72), and the stretch row is met on the schematic. This was kept.

**Attempt 2, a tail capacitor.** A 1.5 pF cap_cmim from the tail node to ground cut the tail's part to 0.13 and gave -114.49 dBc/Hz at ff_hot. It also raised the tank Rp seen in oscillation from 391 to 445 Ohm, because the pair now draws its tail current in narrower pulses, so code 0 already reached the threshold at ff_hot (HIGH raised, 0.653 V left uncontrolled) and core_rp_top (440 Ohm at most) would fail. It also took 0.8% off the frequency at capacitor code 0, which tuning_high cannot spare at ss_cold. The capacitor was not adopted.

## Phase noise counted whole

**Tail noise at the offset left out.** The estimate counted the tail's noise near 2 f0 and left out its noise at the 1 MHz offset, on the ground that it only modulates the amplitude. The frequency follows the tail current, because the amplitude moves the devices' capacitances, so that noise reaches the phase as K^2 S_I / (2 df^2). The pair's part was also taken at balance (2.53 at ff_hot, larger than its cycle average by gm Rp / 2), and Q was scaled down to the oscillation's Rp but never up. The bench now counts four parts in dBc/Hz (the tank's own loss from the AC run's real part, the pair's channel noise averaged over the cycle, the tail near 2 f0, and the tail at the offset through K measured from two runs with IREF stepped by 2.5% either way), with C from L and f0. On the unchanged circuit it read -118.34 dBc/Hz at tt, -110.59 at ss_cold and -111.14 at ff_hot, capacitor code 0 (`signoff sim signoff/sentank.toml phase_noise --corner CORNER --samples 0` at commit da6b312, extracted core). K was -0.65, +13.74 and -11.26 MHz/mA and the tail noise at 1 MHz 305, 280 and 298 pA/sqrt(Hz). The binding row held by 0.41 dB at ss_cold, and the offset part was the largest at ss_cold and ff_hot. At capacitor code 15 every corner was better (-119.61, -116.15 and -112.54 dBc/Hz), so the bench stays at code 0.

**Stretch attempt 1, the bias mirror's gate line filtered.** The PMOS diode of the bias mirror and IREF put 78% of the tail's noise at 1 MHz into the tail, multiplied about 100 times. A 2.2 MOhm rhigh and a 5.1 pF MIM between the diode and the mirror's outputs (pole near 12 kHz at tt) take them 34 to 42 dB down. A thin-oxide MOS capacitor leaked 5 nA at ff_hot through the resistor and moved the unit current by 3.5%, so a MIM was used. With the mirror's ratio lowered from 1:10 to 1:9 at the same time (code 0 below the trip, see below), the estimate read -118.25 dBc/Hz at tt, -116.09 at ss_cold and -111.81 at ff_hot (same command, commit ddad1bc). At ff_hot the frozen code rose from 0 to 2, where K is -18.1 MHz/mA, so the offset part stayed at -113.25 dBc/Hz with 169 pA/sqrt(Hz) of tail noise, most of it from the DAC's unit diode (51%) and the PMOS output feeding it (30%). The stretch row missed by 2.2 dB at ff_hot. The filter was kept.

**Stretch attempt 2, four unit diodes on the DAC's gate line.** The core's unit diode and the PMOS output that feeds it reach the tail multiplied by 10 + CODE. Three more unit diodes in the bias block, fed by four times the PMOS current at the same density, keep the unit current and divide that noise by four. The DAC bench's tail noise at tail code 0 fell from 124 to 142 pA/sqrt(Hz) over the corners to 68 to 78, for about 0.57 mA more bias current (`signoff sim signoff/sentank.toml dac --corner CORNER --samples 0`). The estimate then read -118.10 dBc/Hz at tt, -117.87 at ss_cold and -115.02 at ff_hot at capacitor code 0, and -120.20, -120.24 and -117.89 at code 15 (commit 1f858cb, extracted core), so the stretch row is met at every corner. The extra mirror gates slow the bias's power-up to 183 us at ss_cold. This was kept.

**K also moves the detector.** Stepping IREF moves the detector's bleed currents too, because they come from the same filtered gate line, so the measured K holds the detector's loading as well as the tail's. That is right for the mirror's and IREF's noise, but the DAC's unit diodes, now most of the tail noise, move the tail alone. Copies of the bench's two current-step decks at ff_hot from the CI run of commit ef86ca7, with the detector's bleed fed from a fixed 10.5 uA instead, gave K = -16.49 MHz/mA against the bench's -16.95 MHz/mA (ngspice run by hand, measured with sentank.model's oscillation measure). The bench's K is therefore 0.24 dB pessimistic in the offset part, about 0.1 dB in the whole figure, and is kept.

**Code 0 above the threshold again.** At ff_hot with every capacitor bit off, code 0 (2.29 to 2.31 mA) already reached the trip (HIGH, 0.604 V against 0.608 V), and so it did at tt in two mismatch samples. The bias mirror's ratio came down from 1:10 to 1:9. Fixed-code runs of the extracted core then gave 0.518 V at tt, 0.462 V at ss_cold and 0.551 V at ff_hot at tail code 0 and capacitor code 0, 57 to 118 mV below each corner's trip, and 0.759 V at ss_cold at tail code 15 and capacitor code 15, 180 mV above it.

**Fault patch out of step.** After the bias block gained its shared unit diodes, the filter fault's patch still applied, but only with fuzz, because a comment line in its context had changed. The patch was written again from the new netlist, so it applies exactly.

**Power-up figure missing at ss_cold.** With the larger mirror the bias settled more slowly, and at ss_cold the unit current was still moving at 250 us of the dac bench's 300 us run, so the bench printed no power-up figure there. The run is now 600 us long and checks its drift at 500 us; ss_cold settles in 183 us.

## Run time

**Rejected time points with XSPICE.** A calibrate run at tt took 512 CPU seconds, and 17% of its 169,000 time points were rejected. Ngspice lowers the truncation tolerance from 7 to 1 for a circuit that holds XSPICE devices, which the logic's d_cosim instance makes it. The calibrate bench and the phase-noise calibration now set `xtrtol=7`. With the gate-level drivers and buffers already in, that and a start 24.9 ns earlier took the run from 374 to 272 CPU seconds, and every figure stayed within a tenth of its margin of the transistor cells' run.

**Pushing follows the time step.** At ss_cold the pushing figure read 43.1 MHz/V with the lowered tolerance (steps of about 8 ps), 39.1 MHz/V at a fixed 10 ps step and 36.1 MHz/V at a fixed 5 ps step, so the figure still moves with the step by some 20%. Holding the tolerance at 7 would halve the bench's CPU but moved the ss_cold figure by 4 MHz/V, more than a tenth of its margin, so pushing keeps the lowered tolerance and the figure it has always been judged on, which lies on the pessimistic side. These runs were scratch copies of the pushing deck of commit 2030003 and its gate-level version.

**Noise of a single frequency.** `noise ... lin 1 F F` returns a scalar, and indexing it as `onoise_spectrum[0]` fails, so the dac bench reads the scalar.

**A capacitor-code variable that signoff already sets.** The phase-noise bench first read its capacitor code from SIGNOFF_CAP, which signoff sets to the corner's capacitor models ("typ"); it now reads SIGNOFF_CAP_CODE, set by `--at cap_code=N`.

## Layout and extraction

**Layout script out of memory.** The cap_cmim PCell has no Activ, so a size read from its Activ box was the width of an empty box, and the script drew an enormous TopVia2 array. The bank capacitor side is now the constant 8.4 um.

**Vias on narrow strips.** Via1 and Via2 found no room on 0.26 um source and drain strips with the general 0.06 um via margin. The margin across a strip is now 0.03 um, and the 0.05 um end cap is kept along it.

**Contact bars in the tie ring.** Overlapping tie pieces merged their contacts into bars (ContBar and Metal1 notch errors). The ring pieces and tie rows now keep 0.5 um apart and join on Metal1 only.

**TopVia2 and TopMetal2 errors on the straps.** Two via arrays overlapped on a strap, and a fixed-capacitor bridge nearly touched a band plate. Each strap now carries one TopMetal2 column with a single via array, and the plates and bridges end inside it.

**Spacing in the bank.** TopMetal1 kept 1.42 um between a strap and the first capacitor column against a 1.64 um minimum, and two Metal3 lines in the band of bits 0 and 1 were 0.2 um apart. The columns moved out by 0.3 um and the row pitch grew from 0.6 to 0.65 um.

**Bias lines shorted in LVS.** BANKB1 was shorted to BANKB2 and BANKB3 because the bias joins started from a running maximum of 0 rather than minus infinity and ran up to the top edge. The script now starts from minus infinity.

**Straps longer than planned.** The fixed-capacitor halves are stacked on the axis between the straps so that both tank nodes are wired alike, which makes the bank zone about 41 um tall. The straps became 53 um long at a 23 um spacing, a loop of 44 pH that the coil model now adds to its Greenhouse sum (sentank/straps.py). Their 0.19 Ohm is not in the coil model, because with it the coil can no longer be derated to a flat Q of 10; the layout notes estimate that it lowers the tank Q from 10 to about 9.7.

**Extracted core too slow.** Magic writes every finger as a device of its own, so the extracted core held 377 MOS devices (76 of them shorted dummies) against 28 in the schematic, and the core bench took 261 CPU seconds at tt against 64 after the fix. sentank/extraction.py merges the fingers that share all their nets back into one device of as many fingers, with their junction areas and perimeters summed, and drops the shorted dummies. The sign-off configurations name the merged netlist as the core's extraction, and every parasitic capacitor is kept. Note that the two forms do not simulate alike: the kit's PSP model gives a 9-finger bank switch, off, 14.8 fF of drain capacitance as one device of 9 fingers and 21.2 fF as 9 devices of one finger, because it counts each lone finger's gate edge and overlap in full. The merged form is the one that the schematic and the kit's own multi-finger formulas use, and the core bench's Rp at tt moves from 366.7 (single fingers) to 373.0 Ohm (merged).

**Two layout builds at once.** The first CI run with two planted faults that rebuild the core failed one of their builds, because the kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes them after loading, so two layout scripts started together removed each other's files. The layout script now gives the library a temporary folder of its own and removes it on exit. Three scripts run at once then all finished, and the extracted netlist was unchanged.

**f_max below the limit after extraction.** With the straps in the coil model and the extracted core, every bit off gave 3.653 GHz at ss_cold (`signoff sim signoff/sentank.toml tuning --corner ss_cold --samples 0`), under the 3.7 GHz of tuning_high. The fixed capacitor halves shrank from 15.97 to 15.2 um in the schematic and the layout script together (770 to 698 fF), which gave 3.768 GHz at ss_cold and 3.237 GHz with every bit on at ff_hot.


**Bank wiring resistance, before and after the repair.** Magic's extraction with resistance (`signoff extract layout/magic_rc.toml sentank_core`, copied to build/rc/sentank_core.spice) was run on the layout before the repair (commit 44646de) and after it (commit dbf8cb6), and the core bench ran once on each at ss_cold with `signoff sim corners/core_rc.toml core --corner ss_cold --samples 0`. The bank_q deck of the same configuration drives the tank nodes with the tail off and reads their C and Q at 3.2 GHz and each bit's resistance from the admittance it adds (`-D netlist=core` runs the capacitance-only netlist).

| netlist | Rp every bit off (Ohm) | Rp every bit on (Ohm) | amplitude every bit on (V) | Q at the tank nodes, every bit on | bit 0 (Ohm) | CPU |
|---|---|---|---|---|---|---|
| RC, before | 384.96 | 205.16 | 0.388 | 21.5 | 124.0 | 16 min |
| RC, after | 395.65 | 257.67 | 0.478 | 45.6 | 56.6 | 12 min |
| capacitance only, after | 414.45 | 282.66 | 0.554 | 79.3 | 33.4 | 38 s |

The tank-node Q counts the pair's and the fixed capacitor's wiring as well as the bank's. Read by nodal analysis between the two bottom plates of each unit, Magic's wiring fell from 23 to 34 Ohm a side to 7.8 to 12.1 Ohm a unit, both sides together. Adding Metal2 and Metal3 beside the Metal4 tracks changed none of these values by 0.01 Ohm, so Magic takes each track as one layer, and the hand calculation in the layout notes (about 54 for the bank's Q at 3.2 GHz and ss_cold) is the better figure for the drawn tracks.

**Wide tracks load the switch nodes.** The repaired tracks (1.2 um, doubled on Metal3 and at first also on Metal2) raised the capacitance at the tank nodes with every bit off from 1135.5 to 1208.7 fF at ss_cold (bank_q deck, capacitance-only netlists of commit 44646de and of commit 8e171d8), because each switch node now couples about 7 fF to the other node of its unit and 10 fF to VSS against 5 and 3.6 before. tuning_high read 3.667 GHz at ss_cold (`signoff sim signoff/sentank.toml tuning --corner ss_cold --samples 0`). The Metal2 doubling, which cost 3.9 fF and which Magic does not credit, was removed, and the fixed capacitor halves shrank from 7.6 by 30.4 to 7.6 by 28.5 um, which gave 3.745 GHz at ss_cold and 3.264 GHz with every bit on at ff_hot, both about 1.1% inside their limits against 2% before.

**A control row coupled to one tank node.** After the lines were mirrored, BANKB3 still coupled 364 aF to OUTN and 318 aF to OUTP in the extracted core. Extractions of copies of the layout with parts removed placed the difference at its row in the lowest band, which saw the pair's top drain bus, OUTN on Metal3, the row's own layer. The tie row above the pair is now raised to Metal3 across the buses, and BANKB3 couples 0.4% more to one side. benches/coupling.py prints every line's figure after the core bench, and row control_coupling holds the worst at 10%.

**Tail current in the tie ring.** The DAC's sources returned through two 0.5 um Metal1 lines and the 0.84 um tie ring to one VSS label, at about five times the kit's current density. They now rise through stacked vias to a Metal5 return plate that ends in a 12 um Metal5 VSS pin, and the pair and the DAC each have a guard ring of their own. The two VSS pieces are not joined in the cell, so every configuration names VSS as joined by the level above. The Metal5 plate first failed the slit rule over 30 um, and is drawn in two halves joined below. Metal2 to Metal4 landing pads under the kit's minimum area and a ptap's Metal1 too close to a source strip were met and repaired on the way.

**Detector trip after extraction.** The extracted detector tripped about 14 mV above its schematic at every corner (0.604 against 0.589 V at tt), because each follower gate carries about 9 fF of wiring, 5 fF of it the coupling capacitor's Metal5 bottom plate, which takes 2.7% off the 300 fF coupling. The ladder is now 128 units of 1.33 um (8, 37 and 83), one 128th less gap, chosen from a sweep with 9 fF added to each gate and confirmed on the extracted detector (0.5895 V at tt). The schematic alone now trips about 14 mV low, and the netlist comment says so.

**Resistor bodies slow the solver.** Magic writes each rhigh body as a net reached only by capacitors, and signoff ties each to ground through 1e15 Ohm. The detector's ladder has 131 of them, and the core bench at ss_cold (`signoff sim signoff/sentank.toml core --corner ss_cold --samples 0`) took 8.4 CPU minutes with that detector against 1.2 with the bodies folded and 0.6 with the detector's schematic. `make extract` now folds each such net into the resistor whose two heads it couples to, splitting its capacitors onto them (sentank/extraction.py, `--fold-floating`). In the detector bench at tt the folded netlist reads the detector's trip level within 0.44 mV of the unfolded one run on KLU (0.38524 against 0.38480 V), and dropping the bodies instead moved it by 1.4 mV. The core's 30 bank resistor bodies are left as Magic writes them.


**Comparator offset from unequal loading.** The first drawn comparator read a +2.15 mV offset at tt on its extraction against -0.05 mV on its schematic (slow input ramps across 0.4 V in 0.1 mV steps), because X carried 0.18 fF more wiring than Y and CLK coupled 68 aF to S against 2 aF to R. The comparator resolves in about 0.5 ns, so small unequal kicks reach the latch almost unamplified (about 6 uV an aF on X or S). The X and Y risers and stubs are now of equal length, the S and R cross lines swap tracks on the axis, the reset clock line stops at the reset gates and the buffers stand 2.4 um off the latch, which gave -0.15, -0.05 and -0.25 mV at tt, ss_cold and ff_hot. X still sees 42 aF more of CLKB than Y, from the tail switch's gate; moving the switch away moved a like imbalance onto VSS without lowering the offset. The schematic alone alternates its decisions within about 0.45 mV of its trip, so each decision shifts the next a little; its cause was not looked for.

**Comparator row judged on the schematic.** The comparator's own configuration listed the detector and the bias mirror that drive its bench as cells without a layout, so signoff judged the row on the schematic although the comparator was extracted. They are now bench sources in its `[spice]` include, as the drivers are in the bias configuration.


**Whole run twice as long with the blocks extracted.** The first whole `.ci/run` with every block extracted (commit d380802) took 12,980 CPU seconds against 6,783 for commit ef86ca7 on the same machine, both alone on it. Magic writes every finger as a device, and the bias mirror's 72 output units, its diode and its dummies came to 95 MOS devices in every whole-circuit bench, where the schematic has 4, beside about 165 in a calibrate run whose time is mostly device evaluation. `make extract` now merges the fingers of the comparator and the bias mirror as it does the core's (95 into 4 in the bias mirror, 42 into 27 in the comparator).


## Model

**Bank steps above the drawn core's.** With every dC taken from the bank alone, the model read low against the extracted core by 1.83% at capacitor code 15 at tt, 1.53% at ss_cold and 1.90% at ff_hot, and by 0.53% against the schematic core at tt (`signoff sim signoff/sentank.toml model --corner tt --schematic`). At 3.87 GHz an AC run of the extracted core with the tail off gave 630.8 fF from every bit off to every bit on, where the bank alone gave 678.0 fF. The extraction puts about 5 fF between the two switch nodes of each unit, which raises its off capacitance, and the bank schematic with 5 fF added across every switch gave 628.4 fF. The bench now scales the bank's own steps by the ratio of the two runs (0.925 to 0.935 over the corners), and the error fell to 0.27 to 0.55%. Every bit is on in both runs, so bits crossed inside the core leave the model unchanged. With CAP[2] and CAP[3] crossed in the core's schematic and layout of a patched copy, the bench read 6.11% at tt, 6.37% at ss_cold and 5.75% at ff_hot.

**Trapezoidal slip.** At a fixed 10 ps step the trapezoidal rule ran the tank 0.49% slow at capacitor code 0 (3.8517 GHz against 3.8699 GHz at 2 ps). The slip is 0.15% larger at code 0 than at code 15 and takes 1% off every bead shift, so the bench corrects each frequency as tan(pi f h) / (pi h). The corrected figures at 10, 5 and 2 ps agree within 34 ppm, and the 0.1% bead shift reads -511.9 ppm at 10 ps and -511.7 ppm at 5 ps.

**Amplitude error.** The model's amplitude reads 13 to 17% high at capacitor code 15, because its G has no term that follows the frequency. The coil's series resistance alone, seen as R / (omega L)^2 across the tank, adds about 0.69 mS between code 0 and code 15 at tt, against 0.36 mS from the bank.

**Amplitude at the calibrated codes.** The model is fitted at tail code 1000, where the amplitude is about 0.95 V and the pair spends part of each cycle in triode, which adds loss. At the calibrated amplitudes near 0.6 V that loss is gone, so the model reads low there: at tt and capacitor code 0 it gives 0.56 V at tail code 1, where the calibrate bench froze code 1 at 0.631 V. The calibrations of `make records` therefore freeze one code above the transistors' at low capacitor codes, and the model records say so. The model is not refitted at a second point, because the specification compares it with the transistors on frequency.

## Logic and flow

**Stale logic in the logic bench.** The first logic bench read build/rtl/sentank_cal.vvp, which in one working copy was older than the RTL. Icarus output differs between runs of the compiler, so a stale build cannot be told from a fresh one by content. The bench now compiles rtl/sentank_cal.sv into its own folder.

**EN rising before the first clock edge.** With EN low from time zero and no event on it, Icarus and d_cosim leave the logic's flops unknown until the first CLK edge. If EN rises before that edge, the synchronizer never clears: Icarus then shows unknown outputs for good, and d_cosim shows code 0 with DONE never rising, because it reads unknowns as 0. Every bench raises EN after the first CLK edge. The reset test shows that with EN low the outputs are known from the first CLK edge on.

**One slack for two corners.** The stock flow's final reports give the worst slack over both corners, from one OpenROAD run with both loaded. flow/run.sh times the routed logic again at each corner alone with the flow's SPEF, and the two agree with the flow's combined figures.
