# Sentank core layout

The core (pair, tail DAC and capacitor bank) is drawn by `layout/sentank_core.py` from the kit's PCells and written with gdstk to build/layout/sentank_core.gds. You build it with `make layout`, check it with `signoff run signoff/sentank_core.toml`, and draw its picture with `make layout-plot`.

![sentank_core layout](../doc/sentank_core_layout.png)

## Floorplan

The cell is symmetric about the vertical axis, with OUTP on the left and OUTN on the right. The coil ports land on the top edge on two TopMetal1 straps, whose geometry is read from sentank/straps.py. The straps run down to the pair's drain buses.

| zone, top to bottom | contents |
|---|---|
| bank | 15 bank units in four bands. Each unit straddles the axis: its OUTP capacitor sits left of the OUTP strap, its OUTN capacitor mirrored on the right, and its switch in the middle under the straps, joined to the two bottom plates by Metal4 tracks. The bias resistors lie under the capacitors. Bits 3 fill the top and bottom bands, bit 2 the second band, bits 1 and 0 the third |
| fixed capacitor | the two 15.2 um halves stacked on the axis between the straps. Each bottom plate runs on Metal5 under the other node's strap and meets it through TopVia1, and each top plate reaches its own strap on TopMetal2 |
| pair | two rows of eight 16 um units (four fingers of 4 um), ABAB in the lower row and BABA in the upper row, with a shorted dummy at each row end. The drains and the crossed gates meet on four buses of equal length between the rows, each node once on Metal3 and once on Metal4 |
| tail DAC | 26 units of 12 um by 0.5 um in two rows of 13, in a ring of 34 shorted dummies. Each segment is placed in pairs of units mirrored through the array centre, so every segment has its centroid there. The segment switches are split in halves, one on each side of the array |

Substrate ties (ptap1) form a ring round the cell and rows through the bank, above and below the pair and inside the DAC array, so that every N+ area lies within 20 um of a tie (LU.b). The ports other than OUTP and OUTN are labelled on Metal2 at the bottom edge, and VSS on the tie ring.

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

The straps are longer than the 30 um first planned, because the fixed capacitor halves are stacked between the straps to keep both tank nodes' wiring mirrored. That also sets the spacing to 23 um, which leaves room for the fixed capacitor at 18.62 um under the planted fault (19.56 um while the halves were 15.97 um).
