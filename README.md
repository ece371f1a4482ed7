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
  damped MIM decoupling on vdd and vdd_buf
  (L) is a lumped coil model with Q = 10, outside the drawn core
```

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells with estimated wire loads, the hand-written top level and the lumped coils), simulated by `signoff sim signoff/safegain.toml sp noise power function --corner tt,ss_cold,ss_hot,ff_cold --samples 0`. The mismatch figures come from `signoff sim signoff/safegain.toml sp power --corner tt` with 20 samples. No figure comes from an extracted layout yet, because lna_core is not drawn, and no figure comes from the model, which is not built yet.

| Figure | Specification | tt | ss_cold | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|
| Gain, high gain, band | at least 12 | 20.6 to 20.9 | 20.6 to 21.4 | 19.0 to 19.8 | 21.2 to 21.3 | dB |
| Noise figure, high gain, band | at most 4.5 (3.5 at tt, stretch) | 3.20 | 2.61 | 4.11 | 2.34 | dB |
| S11, high gain, band | at most -8 (-10 stretch) | -23.3 | -21.0 | -22.9 | -23.0 | dB |
| S11, low gain, band | at most -8 (-10 stretch) | -14.3 | -17.6 | -15.1 | -13.9 | dB |
| Gain, low gain, band | -8 to -2 | -5.5 to -5.4 | -4.2 to -4.1 | -5.6 to -5.4 | -5.2 to -5.1 | dB |
| Least mu, 0.1 to 10 GHz, high gain | above 1 | 1.108 | 1.103 | 1.101 | 1.112 | |
| Least mu, 0.1 to 10 GHz, low gain | above 1 | 1.111 | 1.105 | 1.103 | 1.115 | |
| Power, high gain | at most 17 at tt | 6.88 | 5.89 | 6.03 | 7.80 | mW |
| Core current, greater of the two modes | at most 3 | 2.52 | 2.40 | 2.46 | 2.60 | mA |
| Buffer current | at most 1.5 | 1.22 | 1.16 | 1.18 | 1.26 | mA |
| Bias current | at most 0.2 | 0.15 | 0.15 | 0.15 | 0.15 | mA |
| Transient gain, high gain, -40 dBm tone | at least 12 | 20.8 | 21.0 | 19.5 | 21.3 | dB |
| Transient gain, low gain | -8 to -2 | -5.4 | -4.1 | -5.4 | -5.1 | dB |
| Low-gain IIP3 | at least -6 | not measured | | | | dBm |

Over 20 mismatch samples at tt the core current stays from 2.36 to 2.61 mA and the low-gain gain from -5.8 to -5.0 dB. The noise figure at tt meets the stretch row. S11 meets the stretch row of -10 dB in both modes at every corner.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, the operating conditions and the integration notes. The review of the plan and its cases are in [doc/design_review.rst](doc/design_review.rst), and the failures met during design are in [doc/design_notes.md](doc/design_notes.md).

## Use

Two commands set up the tools and run the main job, which builds the netlists from the schematics, runs every bench at the typical corner and prints the table of results:

```
make setup
make
```

`make test` runs the tests and the sign-off, as CI does through `.ci/run`.

The project needs ngspice 45, xschem, the SKY130 kit under `PDK_ROOT` and the sign-off command `signoff`, all installed on the build machine. `make setup` puts numpy, scipy, scikit-rf, pytest and matplotlib into `build/venv` from `requirements.txt`.

## Sign-off

`signoff run signoff/safegain.toml` judges the design against the locked limits in `signoff/safegain.limits.toml`, at the four corners of the specification and over fixed-seed mismatch samples. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints. While that list has rows, no release is cut.

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols (lna_match, lna_core, lna_decap, lna_buffer) |
| spice/ | `safegain.spice` (hand-written top level) and `coil.spice` |
| benches/ | Plain ngspice decks: sp, noise, power, function, pin |
| safegain/ | Python reductions of Touchstone, noise and transient data |
| tests/ | pytest, `tests/cases/`, `tests/fixtures/`, `tests/faults/` |
| signoff/ | Configuration, the copy of the locked limits, pending list |
| doc/ | Datasheet, review table, design notes, plots and their script |
