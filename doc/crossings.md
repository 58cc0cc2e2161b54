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

The figures come from one `make crossings` on commit e45b93f, with every analog block drawn and extracted. Every bench that instantiates a block ran its extraction: the core, the detector, the comparator and the bias mirror in startup, tuning, core and calibrate, the detector and the comparator in their own benches and the bias mirror in the dac bench. The bank and dac benches ran the bank's and the DAC's schematics. The calibrate bench ran the switch drivers and the logic's buffers as gates, as it does in CI. Every figure met its row. The calibrate bench ran at one crossing only. The startup cells give capacitor code 0 and then 15, and the calibrate cells give capacitor code 15 and then 0.

| row | limit | bench | ss_hv_cold | ss_lv_hot | ff_lv_hot | ff_hv_cold | ss_cold_passives_bcs | ff_hot_passives_wcs |
|---|---|---|---|---|---|---|---|---|
| startup | at most 150 ns | startup | 5.050, 8.201 | 6.867, 11.74 | 5.263, 8.485 | 4.154, 6.545 | 5.242, 8.092 | 5.481, 9.444 |
| tuning_low | at most 3.3 GHz | tuning | 3.019 | 3.012 | 3.261 | 3.268 | 3.285 | 3.002 |
| tuning_high | at least 3.7 GHz | tuning | 3.740 | 3.728 | 3.931 | 3.942 | 3.975 | 3.702 |
| bank_q | at least 40 | bank | 105.9 | 64.38 | 85.93 | 125.5 | 92.02 | 86.61 |
| dac_settling | at most 1% | dac | 0.09109 | 0.02726 | 0.04010 | 0.07438 | 0.00172 | 0.1434 |
| dac_tail_noise | at most 120 pA/sqrt(Hz) | dac | 73.47 | 68.39 | 73.60 | 77.69 | 70.66 | 73.96 |
| detector_settling_up | at most 25 ns | detector | 9.085 | 10.80 | 8.651 | 7.364 | 7.796 | 10.23 |
| detector_settling_down | at most 25 ns | detector | 10.43 | 12.13 | 9.571 | 8.293 | 8.844 | 11.44 |
| comparator_trip | 0.56 to 0.62 V | comparator | 0.5725 | 0.6005 | 0.6075 | 0.5865 | 0.5865 | 0.6005 |
| comparator_decision | at most 10 ns | comparator | 0.368 | 0.693 | 0.495 | 0.275 | 0.625 | 0.309 |
| core_rp_top | at most 440 Ohm | core | 406.0 | 396.0 | 377.0 | 390.8 | 432.1 | 362.7 |
| core_rp_bottom | at least 226 Ohm | core | 291.8 | 269.4 | 296.8 | 315.3 | 323.6 | 270.3 |
| cal_amplitude | 0.5 to 0.75 V | calibrate | | | | | 0.5705, 0.6075 | |
| cal_freeze | at most 500 ns | calibrate | | | | | 365.2, 355.2 | |
| cal_high_flag, cal_low_flag | 0 | calibrate | | | | | 0, 0 and 0, 0 | |

The calibration at ss_cold_passives_bcs froze tail codes 6 and 2 with LOW and HIGH both low. It drew 3.54 and 2.85 mA after the search, 3.67 and 3.47 mA on average during it, and 0.78 mA with EN low, which the supply_current row holds at tt only. The dac bench also gave the bias's power-up time, IUNIT within 1% of its final value after the supply and IREF rise together over 1 us: 72 us (ff_lv_hot) to 182 us (ss_hv_cold).

The closest value of each row is given below with its distance to the limit.

| row | closest value | margin | crossing |
|---|---|---|---|
| startup | 11.74 ns | 138 ns | ss_lv_hot, capacitor code 15 |
| tuning_low | 3.285 GHz | 15 MHz | ss_cold_passives_bcs |
| tuning_high | 3.702 GHz | 2 MHz | ff_hot_passives_wcs |
| bank_q | 64.38 | 24 | ss_lv_hot |
| dac_settling | 0.143% | 0.86% | ff_hot_passives_wcs |
| dac_tail_noise | 77.69 pA/sqrt(Hz) | 42 pA/sqrt(Hz) | ff_hv_cold |
| detector_settling_up | 10.80 ns | 14.2 ns | ss_lv_hot |
| detector_settling_down | 12.13 ns | 12.9 ns | ss_lv_hot |
| comparator_trip | 0.6075 V and 0.5725 V | 12.5 mV | ff_lv_hot and ss_hv_cold |
| comparator_decision | 0.693 ns | 9.3 ns | ss_lv_hot |
| core_rp_top | 432.1 Ohm | 7.9 Ohm | ss_cold_passives_bcs |
| core_rp_bottom | 269.4 Ohm | 43 Ohm | ss_lv_hot |
| cal_amplitude | 0.5705 V | 71 mV | ss_cold_passives_bcs, capacitor code 15 |
| cal_freeze | 365.2 ns | 135 ns | ss_cold_passives_bcs, capacitor code 15 |

The figures of the earlier runs, on the schematic core at commit 2628b49 and on the extracted core alone at commit 7e8b5ee, are in the history of this file.

## Notes on the results

Both tuning rows are tightest at the crossings of passives against transistors, not at the locked corners. With every bit on, the bcs MIM corner sets the bank's capacitance, so ss_cold_passives_bcs sits 25 MHz above ff_hot's 3.260 GHz, and wcs capacitors with fast transistors give 3.702 GHz with every bit off against ss_cold's 3.738 GHz. tuning_high at ff_hot_passives_wcs is met by only 2 MHz. The repaired bank's wider tracks load the switch nodes and took about 2% off the tuning ratio, and the fixed capacitor was re-centred on the locked corners (design notes, "Wide tracks load the switch nodes"), where both rows keep about 1.1%. Centring it on these two crossings instead would leave each about 8 MHz, an estimate from the same runs that was not run itself. The option `at` of a row changes temperature, supply and deck parameters but not the model corners, so neither crossing can be reached from a locked corner.

core_rp_top comes within 8 Ohm of its limit at ss_cold_passives_bcs, where slow transistors and best-case (less lossy) passives leave the tank's Rp highest. The row guards the lowest code against the trip at ff_hot (its reason in signoff/sentank.toml), and at ss_cold_passives_bcs the calibration still froze code 2 at capacitor code 0 with HIGH low.

The comparator bench raises the amplitude by 7 mV per clock period, so its trip figures are resolved to 3.5 mV either side. The 0.6075 V at ff_lv_hot matches the 0.6075 V of ff_hot.

ss_lv_hot, which is ss_cold at 85 C, is the worst crossing for start-up, bank Q, detector settling, comparator decision and core_rp_bottom. Every one of these keeps at least 19% of its limit, the least being core_rp_bottom.

## Run time

The `make crossings` of commit e45b93f took 27 minutes of wall time on an 8-core machine, alone on it, with at most two of its ngspice runs at once; its CPU time was not taken. The one of commit 7e8b5ee took 26 minutes with other simulations sharing the machine. Compare run times as ratios measured on one machine, because machines differ by about two in speed.
