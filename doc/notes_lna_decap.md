## Layout of lna_decap

lna_decap is drawn by layout/lna_decap.tcl as a strip 904.0 um long and 74.0 um tall, exactly the height of lna_core, so that its left edge abuts the core's vdd edge over its whole height. The 55 MIM units of 30 by 30 um stand in two rows of 28 columns at a pitch of 32.0 um across and 31.0 um up. Cdec's 22 units fill the 11 columns next to the core, because they carry the bank's impedance at 2.44 GHz, and Cdd's 33 units fill the 17 columns behind them, the last column holding one unit. The 16 Rdd units lie in a row under Cdd's first columns.

The bottom plates of each bank are joined into one metal 3 sheet, vss under Cdec and dmp under Cdd, which keeps capm.11 and capm.2b from seeing separate plates. vdd is a metal 5 plane over both rows, with via4 on the face of every top plate. The generator draws the bottom plate's via3 column on metal 4 along the right edge of each unit, so no metal 4 strap can cross a row, and no metal 4 join is drawn at all. The 0.4 um rule of metal 4 beside a wide plate sets only the column pitch (0.55 um from a unit's via3 column to the next top plate).

vdd enters on metal 2 at y = 35.9 to 40.0 um, where the core's vdd strap meets its edge, and climbs at once to the metal 5 plane. vss leaves Cdec's sheet along the left edge through metal 2 and metal 1 onto the ring, which meets the core's ring over the full 74 um. The vss ends of Rdd return on metal 1 to the ring and on a metal 2 strap to Cdec's sheet. The left side of the cell's ring is metal 1 only, because the core's ring taps the substrate along that edge.

The vdd plane lies 1.74 um above the vss sheet, about 2.2 pH a square. Over Cdec's 5.8 squares of plane, fed from one end, that gives about 4 pH, and the spread from the 4.1 um entry into the 61 um plane and the entry itself add about 3 pH. The route inside the bank is therefore near 7 pH, well within the 0.2 nH that the top level carries for the route between the core's vdd edge and the bank (hand estimate, since extraction gives capacitance only).

## Results

| Check | Result |
|---|---|
| Size | 904.0 by 74.0 um, 66,896 um2 drawn (67,141 um2 with the tap implant that overhangs the ring, signoff's lna_decap.area_um2) |
| DRC | 0 errors in Magic's full rules and in the kit's KLayout deck |
| LVS | matched, 18 devices and 2 ports (Cdec 22 units, Cdd 33 units, Rdd 16 units in parallel) |
| Extracted wiring | 5,433 fF (2.08 pF vdd to vss, 2.87 pF vdd to dmp, 0.49 pF dmp to vss) |
| GDS | 3.7 MB in build/layout, because the unit is one cell placed 55 times |

The row decap_z holds the magnitude of the bank's impedance at 2.44 GHz, with vdd driven by an ac current behind the benches' 1 nH supply feed (benches/lna_decap.sp, which also prints the cell alone, driven straight from an ac voltage). Its limit of 3.1 ohm is the impedance of the 0.2 nH route at 2.44 GHz. The bank sits in series with that route in the low-gain load, and the route moves low gain by 0.3 dB, so a bank held to the same impedance keeps the two within the 1 dB between the low-gain budget (-7 to -3 dB) and the specification's window (-8 to -2 dB). Values from `signoff run signoff/lna_decap.toml`, extracted layout:

| Corner | decap_z_ohm (with feed) | decap_alone_z_ohm (no feed) |
|---|---|---|
| tt | 1.627 | 1.474 |
| ss_cold | 1.466 | 1.339 |
| ss_hot | 1.469 | 1.342 |
| ff_cold | 1.794 | 1.611 |
| ss_hot_rc_low | 1.801 | 1.616 |

The worst value, 1.80 ohm at ss_hot_rc_low, leaves 1.30 ohm (42 %) of margin. On the schematic the same bench read 1.732 ohm at tt (`signoff sim signoff/lna_decap.toml decap --corner tt --schematic`), and the extracted wiring capacitance lowers it.

With lna_decap extracted in the whole circuit (`signoff sim signoff/safegain.toml sp noise power --corner tt --samples 0 -j 2`, lna_match and lna_buffer still schematics), every row held and none moved by more than 0.05 dB or 1 % against the same run with lna_decap's schematic. Low gain rose by 0.013 dB to -4.949 dB and high gain by 0.007 dB. Runs of model_fit, vdd_core, function and pin at tt, made the same way, moved two rows by more than 1 %, both far inside their limits:

| Row | Schematic lna_decap | Extracted lna_decap | Limit |
|---|---|---|---|
| hg_vdd_ring | 6.63e-5 | 8.36e-5 | at most 0.10 |
| decap_fit | 1.43e-11 | 1.59e-11 | at most 1e-3 |

## Failures met

Separate metal 1 fingers from each Rdd head down to the ring left 0.81 um notches beside the ring, which Magic flagged 30 times as met1.3a (spacing near large metal 1). One metal 1 sheet now covers the heads and the ring between them.

In the bench, `$&decap_z[0]` gave "no such variable", and `v(vdd)[0]` then "indexing a scalar", because a one-point ac run makes scalars. The deck prints the scalars by name.

A DRC of the cell placed beside lna_core, both read back from GDS into Magic with its full rules, found mcon.2 and licon.2 errors along the seam, because the two rings' contact columns stood 0.1 um apart. The tap was taken off the cell's left side. The pair then showed only "Can't overlap those layers" inside the MIM units, which Magic also reports for the cell alone read back from GDS and which signoff's DRC of the cell does not.

## Open

The core's drain pin (metal 3, y = 32.6 to 33.9 um) is on the same edge as its vdd strap, 0.7 um from the bank's vss sheet when the two abut. The drain to Ld and lna_buffer must leave the core by another edge, or the top-level floorplan must give it a way through, and no top-level layout exists yet to decide it.
