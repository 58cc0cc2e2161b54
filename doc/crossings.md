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

The figures come from one `make crossings` on commit 2628b49. At that commit the drawn core was not extracted yet, so every bench ran the schematic core with estimated wire loads. Every figure met its row. The calibrate bench ran at one crossing only. The startup cells give capacitor code 0 and then 15, and the calibrate cells give capacitor code 15 and then 0.

| row | limit | bench | ss_hv_cold | ss_lv_hot | ff_lv_hot | ff_hv_cold | ss_cold_passives_bcs | ff_hot_passives_wcs |
|---|---|---|---|---|---|---|---|---|
| startup | at most 150 ns | startup | 4.414, 7.553 | 6.199, 10.79 | 4.626, 7.563 | 3.543, 5.632 | 4.624, 7.501 | 4.567, 8.453 |
| tuning_low | at most 3.3 GHz | tuning | 3.013 | 3.008 | 3.262 | 3.265 | 3.291 | 2.993 |
| tuning_high | at least 3.7 GHz | tuning | 3.839 | 3.829 | 4.057 | 4.066 | 4.119 | 3.789 |
| bank_q | at least 40 | bank | 113.4 | 69.15 | 92.24 | 138.5 | 98.75 | 92.9 |
| dac_settling | at most 1% | dac | 0.07274 | 0.01194 | 0.03059 | 0.09616 | 0.009626 | 0.1401 |
| detector_settling_up | at most 25 ns | detector | 9.07 | 10.79 | 8.627 | 7.246 | 7.78 | 10.22 |
| detector_settling_down | at most 25 ns | detector | 10.46 | 12.14 | 9.554 | 8.284 | 8.844 | 11.45 |
| comparator_trip | 0.56 to 0.62 V | comparator | 0.5795 | 0.6005 | 0.6075 | 0.5865 | 0.5865 | 0.6005 |
| comparator_decision | at most 10 ns | comparator | 0.333 | 0.593 | 0.428 | 0.251 | 0.542 | 0.278 |
| core_rp_top | at most 440 Ohm | core | 378.9 | 369.9 | 355.9 | 368.6 | 402.6 | 343.7 |
| core_rp_bottom | at least 195 Ohm | core | 274.7 | 255.4 | 281.9 | 298.4 | 303.1 | 257 |
| cal_amplitude | 0.5 to 0.75 V | calibrate | | | | | 0.5886, 0.6263 | |
| cal_freeze | at most 500 ns | calibrate | | | | | 365.2, 355.2 | |

The calibration at ss_cold_passives_bcs froze tail codes 6 and 2 with LOW and HIGH both low. It drew 3.31 and 2.56 mA, which the supply_current row holds at tt only.

The closest value of each row is given below with its distance to the limit.

| row | closest value | margin | crossing |
|---|---|---|---|
| startup | 10.79 ns | 139 ns | ss_lv_hot, capacitor code 15 |
| tuning_low | 3.291 GHz | 9 MHz | ss_cold_passives_bcs |
| tuning_high | 3.789 GHz | 89 MHz | ff_hot_passives_wcs |
| bank_q | 69.15 | 29 | ss_lv_hot |
| dac_settling | 0.14% | 0.86% | ff_hot_passives_wcs |
| detector_settling_up | 10.79 ns | 14.2 ns | ss_lv_hot |
| detector_settling_down | 12.14 ns | 12.9 ns | ss_lv_hot |
| comparator_trip | 0.6075 V | 12.5 mV | ff_lv_hot |
| comparator_decision | 0.593 ns | 9.4 ns | ss_lv_hot |
| core_rp_top | 402.6 Ohm | 37 Ohm | ss_cold_passives_bcs |
| core_rp_bottom | 255.4 Ohm | 60 Ohm | ss_lv_hot |
| cal_amplitude | 0.5886 V | 89 mV | ss_cold_passives_bcs, capacitor code 15 |
| cal_freeze | 365.2 ns | 135 ns | ss_cold_passives_bcs, capacitor code 15 |

## Tuning on the extracted core

The drawn core changed two things that move the band: the coil model now carries the tank straps (44 pH), and the benches simulate the extracted core with the fixed capacitor shrunk from 15.97 to 15.2 um halves. Tuning was therefore run again at the two crossings that came closest, on the extracted core at commit a178d6c, with `signoff sim corners/crossings.toml tuning --corner CROSSING --samples 0`.

| row | limit | ss_cold_passives_bcs | ff_hot_passives_wcs |
|---|---|---|---|
| tuning_low | at most 3.3 GHz | 3.268 | 2.977 |
| tuning_high | at least 3.7 GHz | 4.019 | 3.724 |

Both rows are met there, by 32 MHz (tuning_low) and 24 MHz (tuning_high). The other benches were not run again at the crossings on the extracted core.

## Notes on the results

Both tuning rows are tightest at the crossings of passives against transistors, not at the locked corners. With every bit on, the bank measures 1417.7 to 1418.2 fF at every bcs crossing, because the MIM corner sets it. At ss_cold_passives_bcs the frequency is still 37 MHz higher than the 3.254 GHz of ff_hot. At ff, the low supply adds 8 MHz (ff_lv_hot) and the cold adds 11 MHz (ff_hv_cold), so the slow transistors' smaller parasitic capacitance accounts for roughly the other 18 MHz. In the same way, wcs capacitors with fast transistors give 3.789 GHz with every bit off, 37 MHz under the 3.826 GHz of ss_cold. The option `at` of a row changes temperature, supply and deck parameters but not the model corners, so neither crossing can be reached from a locked corner.

The comparator bench raises the amplitude by 7 mV per clock period, so its trip figures are resolved to 3.5 mV either side. The 0.6075 V at ff_lv_hot matches the 0.608 V of ff_hot.

ss_lv_hot, which is ss_cold at 85 C, is the worst crossing for start-up, bank Q, detector settling, comparator decision and core_rp_bottom. Every one of these keeps at least 30% of its limit.

## Run time

The whole `make crossings` took 46 CPU minutes and 28 minutes of wall time on one machine, with at most two ngspice runs at once. The calibration alone took about 10 of those minutes. Compare run times as ratios measured on one machine, because machines differ by about two in speed.
