## lna_match drawn

lna_match is drawn by layout/lna_match.tcl as one row along the pad edge: the three Cdc units of 25.82 by 25.82 um, then C1 (15 by 15 um) at the right end, inside a vss tap ring. The top plates of Cdc (metal 4) are joined by a metal 4 bar under the row, which leaves the cell at the bottom edge as rfin. The generator puts each bottom-plate contact on metal 4 at the right side of its unit, and these contacts rise to a metal 4 bar over the row that also takes C1's top plate and leaves the cell at the top edge as in. C1's bottom plate reaches the right side of the ring through a metal 1 to metal 3 stack. The row keeps rfin and in on opposite long edges, so the in pin faces lna_core's gate pin, which is on metal 4 at the core's bottom edge, and rfin faces the pad. The in pin is placed at x = 44.15 to 46.65 um, the span of the core's gate pin in the core's own coordinates.

Cdc's bottom plates sit on in, as the schematic's pin order sets (top plate first), so their capacitance to the substrate adds to C1 and none of it lands on rfin. The rfin metal is on metal 4 only and crosses the ring only at its pin.

| Port | Layer | Edge | Net |
|---|---|---|---|
| rfin | metal 4 | bottom, x = 44.09 to 46.59 um | top plates of Cdc |
| in | metal 4 | top, x = 44.15 to 46.65 um | bottom plates of Cdc, top plate of C1 |
| vss | metal 1 | left, on the ring | bottom plate of C1, ring |

The cell measures 109.1 by 34.0 um inside its ring (3745 um² with the tap implant's border, as signoff gives it). Magic's DRC and the kit's KLayout deck find no error, and LVS matches 2 devices and 3 ports against build/xschem/lna_match.spice. The schematic carried no estimated wire load, so it is unchanged.

### MIM spacing between the Cdc units

With the units at a pitch of 28.6 um, DRC gave 258 errors of capm.11 (MIM within 1.34 um of unrelated metal 3): the MIM of each unit was 1.12 um from the bottom plate of the unit to its left. The bottom plates are joined on metal 4 only, so Magic treats the neighbour's metal 3 as unrelated. The pitch was raised to 28.9 um and C1 moved right with it, which cleared every error.

### Extracted capacitances

Magic extracts 186 fF from rfin to in beside the three Cdc devices (4.6 % of Cdc, the fringe of the top plates over the larger bottom plates), 66.5 fF from in to vss and 7.6 fF from rfin to vss. The 66.5 fF on in is mostly the bottom plates of Cdc, nearly twice the 35 fF of the earlier estimate. The parasitics are the same at every corner, since only the MIM devices follow the cap corner. The figures below come from the lna_match bench on the extracted layout, `signoff sim signoff/lna_match.toml lna_match --corner tt` and `signoff run signoff/lna_match.toml` for the other corners.

| Figure | tt | ss_cold, ss_hot | ff_cold, ss_hot_rc_low | Unit |
|---|---|---|---|---|
| Capacitance from in to vss (C1, Cdc's bottom plates and wiring) | 525.5 | 584.7 | 469.9 | fF |
| C1 of the schematic at the same corner | 459.0 | 518.3 | 403.4 | fF |
| Capacitance from rfin to in (Cdc) | 4233 | 4731 | 3761 | fF |
| Capacitance from rfin to vss | 7.6 | 7.6 | 7.6 | fF |

The bench holds two copies of the cell between the 50 ohm source and Lg (the coil model with the 20 fF gate wire and the 0.8 ohm gate estimate), one driven from the source and one from the gate end. The two drives give the cell's admittance matrix at 2.44 GHz, from which the capacitances follow whatever the neighbours are. The schematic's units are simulated beside the cell at the same corner for the reference values, which signoff notes as kit devices that are in no layout.

### Limits of the rows

The match was designed around the schematic's C1, so the rows judge the extracted capacitance over the schematic's value at the same corner. The limits come from the sp bench of the whole circuit at ss_hot_rc_low, where S11 is worst, with lna_match's schematic and a capacitor added from in to vss (C1 moved) or from rfin to in (Cdc moved), in a copy of benches/sp.sp outside the project (`signoff sim` of a configuration that includes signoff/safegain.toml, `--corner ss_hot_rc_low --at c1_move=...` and `--at cdc_move=...`). Both limits keep the worse S11 of the two gain modes at or below -10 dB, 2 dB inside the specification's -8 dB.

| C1 moved by (fF) | -500 | -450 | -400 | -200 | 0 | +200 | +500 | +620 | +700 |
|---|---|---|---|---|---|---|---|---|---|
| Worst hg_s11 (dB) | -10.56 | -11.13 | -11.76 | -14.54 | -17.12 | -18.37 | -15.51 | -13.96 | -12.99 |
| Worst lg_s11 (dB) | -9.93 | -10.23 | -10.44 | -11.15 | -11.54 | -11.50 | -10.67 | -10.18 | -9.83 |

| Cdc moved by (fF) | -1500 | -1000 | -500 | 0 | +500 | +1000 | +2000 |
|---|---|---|---|---|---|---|---|
| Worst hg_s11 (dB) | -13.00 | -15.13 | -16.46 | -17.12 | -17.32 | -17.27 | -16.86 |
| Worst lg_s11 (dB) | -8.86 | -10.11 | -10.97 | -11.54 | -11.93 | -12.19 | -12.48 |

S11 reaches -10 dB with C1 moved by about -488 and +662 fF and with Cdc moved by about -1043 fF, while from 0 to +2000 fF of Cdc, the largest change run, both modes stay at or below -11.5 dB. The high-gain gain moved by less than 0.3 dB over the whole C1 sweep.

| Row | Figure | Limit | Extracted, every corner | Margin |
|---|---|---|---|---|
| match_in_extra | in_extra_ff | -450 to 600 fF | 66.5 fF | 534 fF |
| match_cdc_change | cdc_change_ff | -1000 to 2000 fF | 186 fF | 1814 fF |

`signoff run signoff/lna_match.toml` ends SIGNOFF PASS (DRC, LVS and both rows at tt, ss_cold, ss_hot, ff_cold and ss_hot_rc_low).

### Whole circuit with lna_match extracted

With the layout key of lna_match in signoff/safegain.toml, every bench of the whole circuit simulates lna_match and lna_core extracted, while lna_decap and lna_buffer are still schematics. Before and after come from `signoff sim signoff/safegain.toml sp noise power --corner tt --samples 0 -j 2` and `signoff sim signoff/safegain.toml sp --corner ss_hot_rc_low --samples 0 -j 2`, each run once before the key was added and once after.

| Figure | Corner | lna_match schematic | lna_match extracted | Unit |
|---|---|---|---|---|
| hg_s11_db, worst | tt | -20.31 | -22.08 | dB |
| lg_s11_db, worst | tt | -13.37 | -13.57 | dB |
| hg_gain_db, least | tt | 22.56 | 22.58 | dB |
| lg_gain_db | tt | -5.03 to -4.96 | -5.01 to -4.95 | dB |
| hg_nf_db, worst | tt | 3.124 | 3.147 | dB |
| hg_s11_db, worst | ss_hot_rc_low | -17.12 | -17.96 | dB |
| lg_s11_db, worst | ss_hot_rc_low | -11.54 | -11.70 | dB |
| hg_gain_db, least | ss_hot_rc_low | 20.42 | 20.44 | dB |

Only the S11 rows (hg_s11, lg_s11 and their stretch rows) moved by more than 0.05 dB, and both improved, because the extra capacitance on in brings C1 nearer the value at which the high-gain match is best. Every row of the three benches at tt is met, the mode currents and power are unchanged, and mu is unchanged at both corners.

The model's fit of lna_match stays exact with the extracted cell, because the extracted parasitics fall on the pairs of nodes that its elements already join: `signoff sim signoff/safegain.toml model_fit --corner tt --samples 0 -j 2` gives a match_residual of 1.4e-11, and the high-gain model error is 0.020 dB.
