## Drawn output buffer

lna_buffer is drawn by layout/lna_buffer.tcl. Its vss ring measures 267.0 by 100.2 um, and its GDS, implants included, 26845 um2. The 21 MIM units of 28.87 um (Cout, Cdecb and Cbd) take most of it, so they form an array of seven columns and three rows at the right, and the devices sit in a strip 42 um wide at the left, close to the drain and iref pins.

| Port | Edge | Layer |
|---|---|---|
| drain | left, at MF | metal 2 |
| iref | left, at the foot of Rf | metal 2 |
| vss | bottom, at MS's source riser | metal 3 |
| rfout | bottom, under Cout | metal 3 |
| vdd_buf | right, on the supply band | metal 4 |

MS is drawn in rows of the same form as M1's rows in lna_core: one diffusion a row of 2 um fingers at L 0.26 um and 0.55 um pitch, an end dummy, 32 sink fingers, an end dummy. The two rows sit one above the other with their gate bars above, between and below them. Strips alternate vss and src, so every sink finger has sink fingers or an end dummy beside it, no sink finger lies at a row's end, and the dummies sit from src to vss with their gates at vss. They are real devices and are in the schematic as MDs (W 8, L 0.26, nf 4). sa and sb stay 0 in every netlist, so the placement alone carries the ratio to MB.

MS's source buses leave the rows on metal 2 for a metal 3 riser of their own, which runs straight down to the vss pin and meets the ring only there. Cf's bottom plate sits on that riser and Rf's far head and Cf's top plate join the gate line at the left end of the rows, so the filter is taken across MS's gate and source. iref enters at the lower left and reaches Rf's head within 3.3 um, between two metal 2 vss shields tied to the ring. The drain pin and rfout are at the other end of the strip and beyond Rf respectively.

MF (40 fingers of 2 um at L 0.15) lies above the sink. Its vdd_buf strips rise on metal 4 into a band along the top that joins the columns of top plates, and its src strips join the sink's drain through a metal 3 riser, from which a metal 4 strap crosses to Cout's column. Cout's bottom plates (rfout) are joined in their column and brought down to the bottom edge. Cdecb is the bottom row of the other six columns, with its bottom plates strapped to the ring along the bottom. Cbd is the two rows above it, whose bottom plates (dmpb) are joined into one plate and reach the eight Rbd units under the supply band. A vss ring surrounds the cell, and a tap bar under the MS rows keeps them within the latch-up distance of a tap.

The estimated wire loads Cw1 and Cw2 left the schematic when the cell was drawn. Extraction (capacitance only) gives 14.5 fF on the drain node against the 20 fF estimate, 33 fF from src to vss against 20 fF, and 46 fF from rfout to vss from Cout's bottom plates, which the schematic did not carry.

### Failures met

- A bare coil at the drain made the buffer bench ring. With the drain fed only through Ld's coil model, the transient read 1.45 mA at tt against 1.22 mA at the operating point of the same deck. The follower's input conductance is negative at high frequency, and in the whole circuit Rq damps the drain node. The bench now carries Rq's 450 ohm beside the coil, and the transient and the operating point agree.
- MB in the bench as one nf = 8 instance gave 1.358 mA at ff_cold against 1.290 mA with eight single fingers, and the same 1.235 mA at tt. The kit's model shifts a multi-finger instance, and lna_core's extraction gives MB as eight single fingers, so the bench repeats a single finger eight times. The same shift is why the extracted sink, 64 single fingers, draws more at ff_cold than the schematic's nf = 64 instance did.
- Magic flagged capm.11 (455 marks) and KLayout capm.2b where bottom plates of different nets faced each other across 0.87 to 1.03 um. The array pitch was raised to 32.1 by 30.6 um, so plates of different nets are 1.37 um apart and each MIM is more than 1.34 um from unrelated metal 3.
- met1.2 at the dummy hooks, where a 0.015 um notch was left between an end strip and a dummy's gate pad. The hook now covers the pad down to its lower edge.
- met1.3a at the Rbd heads under a 5.7 um strap into the ring. Each head now reaches the ring through a 1 um strap.

DRC reports 0 errors in both KLayout and Magic's full rules, and LVS matches the schematic netlist.

### Figures

Every figure below comes from the extracted layout.

| Run | Corner | Figure |
|---|---|---|
| `signoff run signoff/lna_buffer.toml -j 1` | tt, ss_cold, ss_hot, ff_cold, ss_hot_rc_low | buffer_ma 1.235, 1.167, 1.191, 1.290, 1.191 mA (at most 1.5), SIGNOFF PASS |
| same run, faults check, sink_ratio | all five | 2.31 to 2.55 mA, caught by buffer_alone_current |
| `signoff sim signoff/safegain.toml model --corner ss_cold --samples 0` on a copy with tests/faults/sink_mirror_one.patch applied | ss_cold | lg_iip3 -7.98 dBm (at least -6), caught; a3_top_change 0.096, model_gain 0.008 dB |
| `signoff sim signoff/safegain.toml sp noise power --corner tt --samples 0 -j 2 --out build/lna_buffer_check` | tt | every row met, see below |
| `signoff sim signoff/safegain.toml sp --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_rc_low --samples 0 -j 2` | all five | hg_mu_min 1.066 to 1.081, lg_mu_min 1.068 to 1.084, least low gain -6.52 dB at ss_hot_rc_low |

The whole circuit was run with lna_core and lna_buffer extracted and lna_match and lna_decap on their schematics, and compared with the same runs on the previous revision, where lna_buffer entered as its schematic with Cw1 and Cw2. The rows at tt that moved by more than 0.05 dB or 1 % are:

| Row | Schematic buffer | Extracted buffer | Unit |
|---|---|---|---|
| hg_gain | 22.562 to 22.697 | 22.452 to 22.551 | dB |
| lg_gain | -5.034 to -4.961 | -5.275 to -5.196 | dB |
| hg_s11 | -22.038 to -20.308 | -21.767 to -20.069 | dB |
| hg_stability (mu at 10 GHz) | 1.108 | 1.074 | |
| lg_stability (mu at 10 GHz) | 1.112 | 1.076 | |
| buffer_current | 1.205 | 1.218 | mA |

The noise figure (3.088 to 3.119 dB), lg_s11, the core and bias currents and the gate gain moved less. Over the five corners the least mu fell from 1.10 to 1.066 and the low gain by 0.18 to 0.33 dB, with 46 fF of Cout's bottom plate on rfout as the largest new load. The model bench on the clean tree, the noise and power benches at the other corners, mismatch and the crossings were not rerun with the buffer extracted.
