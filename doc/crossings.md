# Crossed corners

The locked corners pair slow transistors with worst-case passives at 1.08 V and -20 C, and fast transistors with best-case passives at 1.32 V and 85 C. The specification's ranges also allow the supply and the temperature to cross, and the passives to stand against the transistors. corners/crossings.toml includes signoff/sentank.toml and adds these six crossings as corners. It is kept outside signoff/, so CI's whole runs leave it out, and the block benches are run at the crossings once with `make crossings`.

| crossing | process | VDD | temperature | res, cap and hbt |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.32 V | -20 C | wcs |
| ss_lv_hot | ss | 1.08 V | 85 C | wcs |
| ff_lv_hot | ff | 1.08 V | 85 C | bcs |
| ff_hv_cold | ff | 1.32 V | -20 C | bcs |
| ss_cold_passives_bcs | ss | 1.08 V | -20 C | bcs |
| ff_hot_passives_wcs | ff | 1.32 V | 85 C | wcs |

The first four keep the locked pairing of ss with wcs and ff with bcs.

## Running the crossings

Run every block bench at every crossing, then one calibration, with:

```
make crossings
```

The benches startup, tuning, comparator, core, detector, dac and bank run two at a time. Each bench steps through its six crossings in turn, because `signoff sim` empties the bench's run folder on every call. The calibrate bench then runs alone at CALIBRATE_CORNER, which defaults to ss_cold_passives_bcs, the crossing that came closest to a limit. You can name another one, for example `make crossings CALIBRATE_CORNER=ff_lv_hot`.

Every run is one call of the form below, and you can repeat any of them by hand:

```
signoff sim corners/crossings.toml BENCH --corner CROSSING --samples 0
```

The logs go to build/crossings/ as BENCH.CROSSING.log, the output of `signoff sim` with every row's verdict, and the target prints every verdict line at the end. The target fails when a run fails, prints no figure for a row or misses a row, and it still runs every other crossing first.

## Results

The figures come from one `make crossings` on commit 7e8b5ee, after the bias mirror's gate line was filtered and the unit current lowered. The benches that instantiate the core (startup, tuning, core and calibrate) ran the extracted core, and the bank, dac, detector and comparator benches ran their blocks' schematics. The calibrate bench ran the switch drivers and the logic's buffers as gates, as it does in CI. Every figure met its row. The calibrate bench ran at one crossing only. The startup cells give capacitor code 0 and then 15, and the calibrate cells give capacitor code 15 and then 0.

| row | limit | bench | ss_hv_cold | ss_lv_hot | ff_lv_hot | ff_hv_cold | ss_cold_passives_bcs | ff_hot_passives_wcs |
|---|---|---|---|---|---|---|---|---|
| startup | at most 150 ns | startup | 5.831, 8.250 | 7.113, 11.81 | 5.728, 8.523 | 4.608, 6.576 | 5.461, 8.119 | 5.981, 9.833 |
| tuning_low | at most 3.3 GHz | tuning | 2.999 | 2.992 | 3.245 | 3.251 | 3.268 | 2.982 |
| tuning_high | at least 3.7 GHz | tuning | 3.777 | 3.764 | 3.982 | 3.994 | 4.027 | 3.738 |
| bank_q | at least 40 | bank | 108.7 | 66.16 | 88.27 | 131.3 | 94.52 | 88.96 |
| dac_settling | at most 1% | dac | 0.09187 | 0.02691 | 0.04041 | 0.07851 | 0.00188 | 0.1451 |
| dac_tail_noise | at most 120 pA/sqrt(Hz) | dac | 73.48 | 68.39 | 73.52 | 77.65 | 70.63 | 73.95 |
| detector_settling_up | at most 25 ns | detector | 9.07 | 10.79 | 8.627 | 7.246 | 7.78 | 10.22 |
| detector_settling_down | at most 25 ns | detector | 10.46 | 12.14 | 9.554 | 8.284 | 8.844 | 11.45 |
| comparator_trip | 0.56 to 0.62 V | comparator | 0.5795 | 0.6005 | 0.6075 | 0.5865 | 0.5865 | 0.6005 |
| comparator_decision | at most 10 ns | comparator | 0.333 | 0.593 | 0.428 | 0.251 | 0.542 | 0.278 |
| core_rp_top | at most 440 Ohm | core | 403.9 | 393.4 | 376.4 | 390.3 | 429.7 | 362.3 |
| core_rp_bottom | at least 226 Ohm | core | 286.9 | 265.1 | 292.9 | 311.4 | 316.6 | 267.5 |
| cal_amplitude | 0.5 to 0.75 V | calibrate | | | | | 0.5950, 0.6037 | |
| cal_freeze | at most 500 ns | calibrate | | | | | 365.2, 355.2 | |
| cal_high_flag, cal_low_flag | 0 | calibrate | | | | | 0, 0 and 0, 0 | |

The calibration at ss_cold_passives_bcs froze tail codes 7 and 2 with LOW and HIGH both low. It drew 3.71 and 2.85 mA after the search, 3.71 and 3.47 mA on average during it, and 0.78 mA with EN low, which the supply_current row holds at tt only. The dac bench also gave the bias's power-up time, IUNIT within 1% of its final value after the supply and IREF rise together over 1 us: 72 us (ff_lv_hot) to 182 us (ss_hv_cold).

The closest value of each row is given below with its distance to the limit.

| row | closest value | margin | crossing |
|---|---|---|---|
| startup | 11.81 ns | 138 ns | ss_lv_hot, capacitor code 15 |
| tuning_low | 3.268 GHz | 32 MHz | ss_cold_passives_bcs |
| tuning_high | 3.738 GHz | 38 MHz | ff_hot_passives_wcs |
| bank_q | 66.16 | 26 | ss_lv_hot |
| dac_settling | 0.145% | 0.85% | ff_hot_passives_wcs |
| dac_tail_noise | 77.65 pA/sqrt(Hz) | 42 pA/sqrt(Hz) | ff_hv_cold |
| detector_settling_up | 10.79 ns | 14.2 ns | ss_lv_hot |
| detector_settling_down | 12.14 ns | 12.9 ns | ss_lv_hot |
| comparator_trip | 0.6075 V | 12.5 mV | ff_lv_hot |
| comparator_decision | 0.593 ns | 9.4 ns | ss_lv_hot |
| core_rp_top | 429.7 Ohm | 10 Ohm | ss_cold_passives_bcs |
| core_rp_bottom | 265.1 Ohm | 39 Ohm | ss_lv_hot |
| cal_amplitude | 0.5950 V | 95 mV | ss_cold_passives_bcs, capacitor code 15 |
| cal_freeze | 365.2 ns | 135 ns | ss_cold_passives_bcs, capacitor code 15 |

The figures of the first `make crossings`, on the schematic core at commit 2628b49 before the layout, are in the history of this file. On the extracted core both tuning rows keep more room than there (3.291 and 3.789 GHz on the schematic core), because the fixed capacitor was shrunk after extraction.

## Notes on the results

Both tuning rows are tightest at the crossings of passives against transistors, not at the locked corners. With every bit on, the bank measures 1352.7 to 1353.2 fF at every bcs crossing, because the MIM corner sets it, and at ss_cold_passives_bcs the frequency is still 32 MHz higher than ff_hot's. In the same way, wcs capacitors with fast transistors give 3.738 GHz with every bit off, under the 3.775 GHz of ss_cold. The option `at` of a row changes temperature, supply and deck parameters but not the model corners, so neither crossing can be reached from a locked corner.

core_rp_top comes within 10 Ohm of its limit at ss_cold_passives_bcs, where slow transistors and best-case (less lossy) passives leave the tank's Rp highest. The row guards the lowest code against the trip at ff_hot (its reason in signoff/sentank.toml), and at ss_cold_passives_bcs the calibration still froze code 2 at capacitor code 0 with HIGH low.

The comparator bench raises the amplitude by 7 mV per clock period, so its trip figures are resolved to 3.5 mV either side. The 0.6075 V at ff_lv_hot matches the 0.6075 V of ff_hot.

ss_lv_hot, which is ss_cold at 85 C, is the worst crossing for start-up, bank Q, detector settling, comparator decision and core_rp_bottom. Every one of these keeps at least 30% of its limit.

## Run time

The `make crossings` of commit 7e8b5ee took 26 minutes of wall time on an 8-core machine, with at most two of its ngspice runs at once and other simulations sharing the machine, so its CPU time was not taken. The first one, on the schematic core, took 46 CPU minutes and 28 minutes of wall time. Compare run times as ratios measured on one machine, because machines differ by about two in speed.
