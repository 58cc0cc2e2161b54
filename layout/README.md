# Sentank layouts

Four blocks are drawn, each by a short script in layout/ from the kit's PCells, written with gdstk to build/layout/CELL.gds: the core (layout/sentank_core.py: pair, tail DAC and capacitor bank), the peak detector, the comparator and the bias mirror. The scripts share the PCell loading, the via arrays and the MOS strip drawing in layout/kit.py. You build them with `make layout`, check each with `signoff run signoff/CELL.toml`, and draw their pictures with `make layout-plot`. `make extract` writes the netlists of all four that every bench simulates: Magic's extraction through signoff, with each device's fingers merged and the resistor bodies folded into their resistors.

![sentank_core layout](../doc/sentank_core_layout.png)

## Core floorplan

The cell is 128.06 um by 140.17 um and symmetric about the vertical axis, with OUTP on the left and OUTN on the right. The coil ports land on the top edge on two TopMetal1 straps, whose geometry is read from sentank/straps.py. The straps run down to the pair's drain buses.

| zone, top to bottom | contents |
|---|---|
| bank | 15 bank units in four bands. Each unit straddles the axis: its OUTP capacitor sits left of the OUTP strap, its OUTN capacitor mirrored on the right, and its switch in the middle under the straps. The switches of a band are centred on the axis, those left of it mirrored. Each switch node rises through via arrays at every level to a 1.2 um Metal4 track, doubled on Metal3 from the band's last switch outwards, which reaches its bottom plate through a Via4 array under the capacitor. The bias resistors lie under the capacitors. Bits 3 fill the top and bottom bands, bit 2 the second band, bits 1 and 0 the third |
| fixed capacitor | two 7.6 um by 28.5 um halves side by side on the axis between the straps, their plates swapped. Each bottom plate meets the strap beside it on Metal5 through TopVia1, and the top plates reach the far strap on six TopMetal2 strips that alternate between the halves |
| control lines | BANK0 to BANK3 and BANKB0 to BANKB3 run down as mirrored pairs of Metal2 lines at 44 to 50.4 um either side of the axis, joined in every band by a Metal3 row across the whole cell. A Metal4 VSS shield, tied to the ring at both edges, covers each band's rows, and the tie row above the pair is raised to Metal3 across the drain buses, so that each line sees OUTP and OUTN alike |
| pair | two rows of eight 16 um units (four fingers of 4 um), ABAB in the lower row and BABA in the upper row, with a shorted dummy at each row end, in a p+ guard ring of its own. The drains and the crossed gates meet on four buses of equal length between the rows, each node once on Metal3 and once on Metal4. The sources rise through stacked vias to a Metal3 plate over each row, and two 2.8 um Metal2 risers take the tail current down to the DAC |
| tail DAC | 26 units of 12 um by 0.5 um in two rows of 13, in a ring of 34 shorted dummies and a p+ guard ring of its own. Each segment is placed in pairs of units mirrored through the array centre, so every segment has its centroid there. The segment switches are split in halves, one on each side of the array, and drain straight onto the 2.8 um Metal4 TAIL riser. The unit sources return on a Metal5 plate to a 12 um Metal5 VSS pin on the bottom edge |

Substrate ties (ptap1) form a ring round the cell and rows through the bank, above and below the pair and inside the DAC array, so that every N+ area lies within 20 um of a tie (LU.b). The ports other than OUTP and OUTN are labelled on Metal2 at the bottom edge. VSS has two pins: the tie ring on Metal1, and the DAC's current return on Metal5. They are not joined inside the cell, so that the tail current does not flow in the guard rings, and the level above must join them (the configurations say `joined = ["VSS"]`).

## Bank series resistance

The table gives each bit's wiring resistance, differential (OUTP side plus OUTN side), from its drawn tracks and vias at Magic's typical sheet resistance of 88 mOhm/sq for Metal2 to Metal5 and 9 Ohm a Via1 to Via4 cut. A 1.2 um track is 73 mOhm/um on Metal4 alone and 37 mOhm/um with Metal3 beside it. Under the capacitor the feed is spread over 8.4 um, which counts a third of it. Each unit also carries about 3.1 Ohm that does not depend on its column: node A through 36 Via1, 16 Via2 and 24 Via3 cuts (1.3 Ohm), node B through 16 Via2 and 24 Via3 cuts (1.1 Ohm), 69 Via4 cuts under each capacitor (0.13 Ohm a side) and the top plates (0.2 Ohm a side, from the extraction).

| bit | units | tracks of each unit (Ohm) | each unit with its vias (Ohm) | bit (Ohm) |
|---|---|---|---|---|
| 0 | 1 | 3.42 | 6.5 | 6.5 |
| 1 | 2 | 2.69, 4.15 | 5.8, 7.3 | 3.2 |
| 2 | 4 | 2.94, 3.68, 4.41, 5.14 | 6.0 to 8.2 | 1.8 |
| 3 | 8 | 2.94 to 5.14, twice | 6.0 to 8.2 | 0.9 |

The switch itself is about 21 Ohm at ss_cold, so the wiring adds about a third to it. With every bit on, the 15 units of 58.9 fF each (bank bench at ss_cold) then add 0.15 mS at 3.2 GHz to the bank's 0.44 mS, and the fixed capacitor's feeds (0.26 Ohm a half, from the extraction) 0.03 mS, so the bank's capacitive Q at 3.2 GHz with every bit on is about 54 at ss_cold by hand, against 75 for the switches alone.

Magic's extraction with resistance gives 7.8 to 12.1 Ohm of wiring a unit (on the repaired layout, read from build/rc/sentank_core.spice by nodal analysis between the two bottom plates, with each finger of the switch as 189 Ohm). It takes the tracks as Metal4 alone: adding the Metal3 and Metal2 doubling changed none of its values by as much as 0.01 Ohm. The design notes give the bank's Q and the core's Rp on both extractions before and after the repair.

## Current density

At code 15 the tail carries 5.2 mA at ff_hot (25 units of 0.208 mA). The rule script (benches/rules.py, figure rules.current_density_violations) finds each net of the tail's path from its label through the connected metal and vias, and compares its narrowest trunk, its shared feeds and its via cuts with the kit's figures in its technology LEF (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a Via1 to Via4 cut). Via cuts are counted for each net and layer pair, not at each junction. The worst ratio of each net, from `signoff sim signoff/sentank_core.toml rules --corner tt --samples 0`:

| net | current (mA) | worst part | worst ratio of the limit |
|---|---|---|---|
| TAIL | 5.2 | Metal3 trunk, 2.8 um | 0.93 |
| MB (8 units) | 2.08 | Metal4 trunk, 1.09 um | 0.95 |
| M3 (8 units) | 1.664 | Metal3 trunk, 0.875 um | 0.95 |
| M2 (4 units) | 0.832 | Metal3 trunk, 0.435 um | 0.96 |
| M1 (2 units) | 0.416 | Metal4 trunk, 0.4 um | 0.52 |
| M0 (1 unit) | 0.208 | Metal1 feeds, 3 of at least 0.16 um | 0.43 |
| VSS, the DAC's return | 5.408 | Metal5 trunk, 3.0 um | 0.90 |

## Tank straps

Only capacitance is extracted, so the straps' resistance and inductance are estimated by hand from the numbers in sentank/straps.py.

| quantity | value |
|---|---|
| length, width, spacing (edge to edge) | 53 um, 10 um, 23 um |
| resistance per strap, TopMetal1 at 18 mOhm/sq | 5.3 squares, 95 mOhm |
| self inductance per strap, 2 um thick | 29 pH |
| mutual inductance of the two straps | 7.4 pH |
| differential loop, 2 (L - M) | 44 pH in series with 0.19 Ohm |

The loop adds 3% to the coil's differential 1.446 nH, which lowers the frequency by about 1.5%, so the straps must stay in the coil model's Greenhouse sum. Their 0.19 Ohm, with a Q of 5 at 3.5 GHz, adds to the coil's 3.2 Ohm series loss at Q = 10 and lowers the tank Q from 10 to about 9.7. Because the bank and the fixed capacitor tap the straps near the ports, most of the capacitive current flows through only part of the strap, so these figures are an upper bound.

The straps are longer than the 30 um first planned, because the fixed capacitor and the bank's switches sit between them to keep both tank nodes' wiring mirrored. That also sets the spacing to 23 um, which leaves room for the fixed capacitor halves at 9.31 um by 34.9 um under the planted fault.

## Peak detector

The detector (52.06 um by 77.26 um) lies inside a substrate tie ring that carries VSS, with OUTP, VDD and OUTN on TopMetal1 at the top edge. The three 14.1 um coupling capacitors stand in a row under the ports, OUTP's and OUTN's mirrored about the vertical axis and the replica's, tied to VDD, between them, and the three gate bias resistors lie under their bottom plates. Below them the two followers and the replica share one row of six fingers with their gates interleaved P N R R N P, so that all three have one centroid, and the bleed mirror's diode and two bleeds form a second row over a tie row, both rows with a shorted dummy at each end. The 18.2 um VDET and VTH hold capacitors sit side by side under the tie row, and TAPH and TAPL climb past them on Metal4 risers at the cell's sides. At the bottom the threshold ladder is 15 columns of three 3.98 um rhigh units in series (3, 13 and 29 units for the three resistors). The top resistor fills the centre column and the other two resistors' columns are interleaved round it, so that every centroid lies on that column; vertically the middle and bottom resistors' centroids sit 0.42 and 0.19 um off the array's, as near as the counts allow with unbroken columns.

![sentank_detector layout](../doc/sentank_detector_layout.png)

## Comparator

The comparator (18.06 um by 43.76 um) is mirrored about its vertical axis, with X, S and the INN riser on the left and Y, R and the INP riser on the right. The tail switch sits at the top under the NWell tie row, and the input pair fills the middle. Below the pair come the cross-coupled PMOS and NMOS with their four reset switches, then the NOR latch with the clock and output buffers, and CLK and OUT are labelled at the bottom edge. The pair is two rows of four 4 um units in common centroid (ABBA above BAAB) with a shorted dummy at each row end. Its drain and gate buses are stacked in opposite order in the two rows, so that X and Y, and INN and INP, run equal lengths past the same neighbours. The S and R cross lines swap tracks on the axis, the reset clock line stops at the reset gates, and the buffers stand 2.4 um off the NOR pair, so that S and R are loaded alike. In the extraction of `signoff run signoff/sentank_comparator.toml` at commit 017a0f5, X and Y carry 12.83 and 12.76 fF of wiring and S and R 6.13 and 6.17 fF, and the extracted comparator's offset is within 0.25 mV of its schematic's at every corner (single runs without mismatch).

![sentank_comparator layout](../doc/sentank_comparator_layout.png)

## Bias mirror

The bias mirror (110.34 um by 74.48 um) holds its 75 PMOS units of 7 um in five rows of 15, with a dummy at each row end, inside an NWell tie ring that also closes round the filter resistor. The diode's two units and the detector feed's one sit in the centre of the middle row, so that the diode, the 72 output units and the detector feed share one centroid. Each row's drains and gates run out on Metal3 tracks to risers at the array's right side, and the IUNIT riser is 1 um wide with four Via2 cuts for its 0.74 mA. The filter's rhigh resistor stands beside the array, and its 58 um MIM fills the right of the cell, its top plate on the gate line and its bottom plate on VDD. The three shared NMOS unit diodes sit below the MIM, between two dummies in a p+ ring of their own.

![sentank_bias layout](../doc/sentank_bias_layout.png)
