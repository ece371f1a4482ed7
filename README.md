# safegain

safegain is a 2.4 GHz low-noise amplifier IP for the receiver of an IEEE 802.15.4 transceiver in SKY130. A cascode common-source stage with inductive source degeneration amplifies the antenna signal, and a pi network (a MIM capacitor at the pad side, the series gate coil and the input capacitance of M1 with its gate-source MIM) matches the input to 50 ohm. A source follower drives the mixer input, which is modelled as 500 ohm in parallel with 150 fF. A static pin selects one of two gain ranges. In low gain a steering cascode diverts four fifths of the signal current to vdd and a switched resistor shunts the load, while M1 keeps its bias and therefore its match.

```
  vdd ----+-------------+---------------+               vdd_buf
          |             |               |                  |
        (Ld)       Msh + Rsh            |                 MF ---- Cout ---- rfout
          |             |               |                  |                  |
  drain --+-------------+---------------|---- MF gate     MS           mixer model
          |                             |                  |          500 ohm || 150 fF
         M2 (gate filtered from vdd)   M3 (gate from low_gain)
          |                             |                 vss
          +-------------- x ------------+
                          |
  rfin -- Cdc --+-- (Lg) ------ gate -- M1
                |               |      |
               C1              Cex   source
                |               |      |
               vss              +------+
                                       |
                                     (Ls)
                                       |
                                      vss

  iref --> MB (mirror diode) --> Rg --> gate of M1
           MB gate --> Rf, Cf --> MS gate
  low_gain --> inverter --> Msh gate
               inverter --> inverter --> R3, C3 --> M3 gate
  Rq and Ct from drain to vdd, beside Ld
  Cv decouples the core's vdd edge, lna_decap (100 pF, half of it damped) abuts it
  damped MIM decoupling on vdd_buf inside lna_buffer
  (L) is a lumped coil model with Q = 10, outside the drawn core
```

## Results

Every transistor figure below comes from the extracted layout of lna_core (Magic, capacitance only) with the other leaf cells as schematics with estimated wire loads, the hand-written top level with its route estimates and the lumped coils. The run was `signoff sim signoff/safegain.toml sp noise power function pin m1 --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_rc_low --samples 0`. The core alone comes from `signoff sim signoff/lna_core.toml core` at the same corners, and the mismatch figures from `signoff sim signoff/safegain.toml sp power --corner tt --samples 20`. The last four rows come from the model, through `signoff sim signoff/safegain.toml model` at the same five corners, whose parameters are block simulations of the same netlists at each corner.

| Figure | Specification | tt | ss_cold | ss_hot | ff_cold | ss_hot_rc_low | Unit |
|---|---|---|---|---|---|---|---|
| Gain, high gain, band | at least 12 | 20.9 to 21.4 | 21.1 to 21.9 | 19.4 to 20.2 | 21.7 to 21.9 | 19.2 to 19.3 | dB |
| Noise figure, high gain, band | at most 4.5 (3.5 at tt, stretch) | 3.17 to 3.22 | 2.51 to 2.57 | 4.03 to 4.12 | 2.32 to 2.35 | 4.07 to 4.10 | dB |
| S11, high gain, band | at most -8 (-10 stretch) | -21.8 | -22.9 | -21.4 | -19.4 | -17.4 | dB |
| S11, low gain, band | at most -8 (-10 stretch) | -13.5 | -15.0 | -13.1 | -14.2 | -11.6 | dB |
| Gain, low gain, band | -8 to -2 | -5.4 to -5.3 | -3.9 to -3.8 | -5.4 to -5.2 | -5.2 to -5.1 | -6.5 | dB |
| Least mu, 0.1 to 10 GHz, high gain | above 1 | 1.108 | 1.104 | 1.101 | 1.113 | 1.100 | |
| Least mu, 0.1 to 10 GHz, low gain | above 1 | 1.111 | 1.106 | 1.103 | 1.116 | 1.103 | |
| Power, high gain | at most 17 at tt | 6.87 | 5.94 | 6.07 | 7.69 | 6.07 | mW |
| Core current, greater of the two modes | at most 3 | 2.53 | 2.38 | 2.45 | 2.62 | 2.44 | mA |
| Core alone, extracted, greater of the two modes | at most 3 | 2.53 | 2.38 | 2.45 | 2.62 | 2.45 | mA |
| Buffer current | at most 1.5 | 1.21 | 1.20 | 1.22 | 1.18 | 1.22 | mA |
| Bias current | at most 0.2 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | mA |
| Transient gain, high gain, -40 dBm tone | at least 12 | 21.2 | 21.6 | 19.8 | 21.8 | 19.3 | dB |
| Transient gain, low gain | -8 to -2 | -5.3 | -3.8 | -5.2 | -5.1 | -6.5 | dB |
| Low-gain settling after the mode edge | at most 150 | 65 | 80 | 80 | 53 | 57 | ns |
| Gate voltage over available source voltage | at most 2.5 (2.3 at tt) | 2.14 | 2.13 | 2.22 | 2.05 | 2.25 | |
| Gate-referred intercept of M1 in its cell | at least 0.5 | 0.73 | 0.62 | 0.63 | 0.87 | 0.63 | V |
| Low-gain shift, pin at the other supply end | at most 0.2 | 0.002 | 0.002 | 0.002 | 0.001 | 0.003 | dB |
| Low-gain IIP3 (model) | at least -6 | -1.70 | -2.14 | -1.80 | -1.21 | -1.86 | dBm |
| High gain at 2.44 GHz, model against transistors | at most 0.5 at tt | 0.0001 | 0.0001 | 0.0001 | 0.0001 | 0.0002 | dB |
| Noise figure at 2.44 GHz, high gain (model) | | 3.19 | 2.53 | 4.07 | 2.33 | 4.08 | dB |
| The same without the 0.8 ohm gate estimate (model) | | 3.10 | 2.46 | 3.97 | 2.26 | 3.99 | dB |

mu is the load-side Edwards-Sinsky factor with 50 ohm at rfin and 500 ohm at rfout. The noise figure includes an estimate of 0.8 ohm for M1's gate resistance (one poly contact at each end of 134 fingers, as drawn), because the kit's nfet model has none. Over 20 mismatch samples at tt the core current stays from 2.28 to 2.70 mA and the low-gain gain from -5.9 to -4.7 dB. The noise figure at tt meets the stretch row, and S11 meets the stretch row of -10 dB in both modes at every corner.

The model agrees with the transistors to within 0.0002 dB of high gain and 0.0003 dB of noise figure at 2.44 GHz at every corner, because it takes lna_core and lna_buffer as their simulated port admittances and noise correlations at the corner and composes the rest from the same element values. The low-gain IIP3 takes its cubic coefficient from single-tone transients of the whole circuit at -45 to -36 dBm, and dropping the top level moves that coefficient by 7.7 % at most (ss_cold). The 0.8 ohm gate estimate costs 0.07 to 0.09 dB of noise figure. Two tones 1 MHz apart at -40 dBm per tone (`make two-tone`, doc/records/two_tone.txt) give intercepts of -1.80 dBm at tt and -1.24 dBm at ff_cold, against -1.70 and -1.21 dBm from the model.

The crossings that the specification's ranges allow are run outside CI by `make crossings`, which writes doc/records/crossings_extracted.txt with the core extracted. doc/records/crossings_schematic.txt holds the same runs, less the idle currents, made before the core was drawn, on its schematic with the in-core wire-load estimates that extraction has since replaced. With the core extracted, the worst figures there are a high-gain noise figure of 3.83 dB at ff, 1.62 V, 85 C, a low-gain S11 of -11.0 dB with 0.3 pF of pad at ss_hot, and a low-gain gain from -7.00 dB (ss_hot_rc_low, 20 samples) to -3.31 dB (ff, 1.98 V, -40 C, passives high, half the decoupling, 20 samples), which puts the low-gain window's centre within 0.2 dB of its middle. No crossing misses a binding row. The stretch noise-figure row of 3.5 dB, which the specification sets at tt only, reads 3.71 and 3.83 dB at the two ff crossings at 85 C.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the operating conditions, every figure with its least, typical and greatest value and its source (written by `make figures`), the model and the integration notes. `make views` writes Touchstone and noise files of both modes for system simulation into build/views/, and `make two-tone` records a two-tone intercept in low gain (doc/records/two_tone.txt). The review of the plan and its cases are in [doc/design_review.rst](doc/design_review.rst), and the failures met during design are in [doc/design_notes.md](doc/design_notes.md).

## Use

Two commands set up the tools and run the main job, which builds the netlists from the schematics and the core's layout, runs every bench at the typical corner and prints the table of results:

```
make setup
make
```

`make test` runs the tests and the sign-off, as CI does through `.ci/run`.

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130 kit under `PDK_ROOT` and the sign-off command `signoff`, all installed on the build machine. `make setup` puts numpy, scipy, scikit-rf, pytest and matplotlib into `build/venv` from `requirements.txt`.

## Sign-off

`signoff` is the project's sign-off command. It is installed on the build machine and is not part of this repository. `signoff run signoff/safegain.toml` judges the whole circuit against the locked limits in `signoff/safegain.limits.toml` at the five corners of the specification and over fixed-seed mismatch samples, with lna_core simulated from its extracted layout. `signoff run signoff/lna_core.toml` runs DRC, LVS and extraction of the drawn core and judges the core alone against `signoff/lna_core.limits.toml`. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints. While that list has rows, no release is cut.

safegain has no logic, so there is no logic bench, Icarus reset test or OpenROAD flow.

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols (lna_match, lna_core, lna_decap, lna_buffer) |
| spice/ | `safegain.spice` (hand-written top level with the route estimates) and `coil.spice` |
| layout/ | `lna_core.tcl`, the Magic script of the drawn core, and `render.py`, which draws its PNG |
| benches/ | Plain ngspice decks sharing `harness.spice`: sp, noise, power, function, pin, m1_dc, core, the crossing decks pad and lg_half, and the record decks views_sp, views_noise and two_tone. The model bench writes its own decks from the same harness |
| crossings/ | Configuration of the crossings run by `make crossings`, outside CI |
| records/ | Configurations of `make views` and `make two-tone`, outside CI |
| safegain/ | Python reductions of Touchstone, noise, transient and DC sweep data, the model (`model.py`) and its bench (`modelbench.py`), the view writer and the two-tone reduction |
| tests/ | pytest, its inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | Configurations, the copies of the locked limits, pending list |
| doc/ | Datasheet, review table, design notes, records, plots and their script |
