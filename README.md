# safegain

safegain is a 2.4 GHz low-noise amplifier IP for the receiver of an IEEE 802.15.4 transceiver in SKY130. A cascode common-source stage with inductive source degeneration amplifies the antenna signal, and a pi network (a MIM capacitor at the pad side, the series gate coil and the input capacitance of M1 with its gate-source MIM) matches the input to 50 ohm. A source follower drives the mixer input, which is modelled as 500 ohm in parallel with 150 fF. A static pin selects one of two gain ranges, and a second one powers the amplifier down. In low gain a steering cascode diverts four fifths of the signal current into a supply node of its own and a switched resistor shunts the load, while M1 keeps its bias and therefore its match.

```
  vdd ----+-------------+------ Rdump --+               vdd_buf
          |             |               |                  |
        (Ld)       Msh + Rsh          dump -- Cdump       MF ---- Cout ---- rfout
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
  low_gain --> input stage --> inverter --> inverter --> Msh gate
                                            inverter --> inverter --> R3, C3 --> M3 gate
  enable --> input stage --> inverter --> inverter --> Moff, which pulls the MB gate to vss when low
  Rq and Ct from drain to vdd, beside Ld
  Cv decouples the core's vdd edge beside a damped arm (3.6 pF behind 7.5 ohm)
  Rdump (32 ohm) feeds M3's drain node dump, which Cdump (20 pF) in lna_decap holds
  lna_decap (40 pF direct, 40 pF behind 4 ohm, and Cdump) abuts the core's vdd edge
  damped MIM decoupling on vdd_buf inside lna_buffer
  (L) is a lumped coil model with Q = 10, outside the drawn cells
```

## Results

The table below gives every row of the specification (`signoff/safegain.limits.toml`, the stretch rows included) with its limit, its worst value over the corners or the mismatch samples, and where that value occurs. `doc/figures.py` writes it from the runs of `make figures`, which are listed under it, and fills the datasheet's figures table from the same runs. Transistor figures simulate every leaf cell (lna_match, lna_core, lna_decap and lna_buffer) from its extracted layout (Magic, capacitance only), with the hand-written top level, its route estimates and the lumped coils. Model figures come from the model bench, whose parameters are block simulations of the same netlists at each corner.

<!-- results table, written by doc/figures.py from the runs of make figures -->

| Figure | Limit | Worst | Where | Unit | Source | Run |
|---|---|---|---|---|---|---|
| High-gain voltage gain, available source voltage to mixer input, 2.405 to 2.480 GHz (transistors, drawn cells extracted) | at least 12 | 20.3 | ss_hot_rc_low | dB | transistors, every cell extracted | corners |
| High-gain noise figure, 50 ohm source at 290 K, 2.405 to 2.480 GHz (transistors, drawn cells extracted) | at most 4.5 | 4.00 | ss_hot | dB | transistors, every cell extracted | corners |
| High-gain noise figure at the typical corner (stretch) | at most 3.5 (stretch), tt only | 3.14 | tt | dB | transistors, every cell extracted | corners |
| Input reflection in high gain, 2.405 to 2.480 GHz | at most -8 | -18.1 | ss_hot_rc_low | dB | transistors, every cell extracted | corners |
| Input reflection in low gain, 2.405 to 2.480 GHz | at most -8 | -11.7 | ss_hot_rc_low | dB | transistors, every cell extracted | corners |
| Input reflection in high gain at the worst corner (stretch) | at most -10 (stretch) | -18.1 | ss_hot_rc_low | dB | transistors, every cell extracted | corners |
| Input reflection in low gain at the worst corner (stretch) | at most -10 (stretch) | -11.7 | ss_hot_rc_low | dB | transistors, every cell extracted | corners |
| Low-gain voltage gain, available source voltage to mixer input, 2.405 to 2.480 GHz | at least -8, at most -2 | -6.93 | ss_hot_rc_low | dB | transistors, every cell extracted | corners |
| Low-gain input third-order intercept at 2.44 GHz (model, cubic term from transistor transients at the same corner) | at least -6 | -2.58 | ss_cold | dBm | model, every cell extracted | corners |
| Stability factor mu in high gain, least value from 0.1 to 10 GHz | at least 1 | 1.07 | ss_hot_rc_low |  | transistors, every cell extracted | corners |
| Stability factor mu in low gain, least value from 0.1 to 10 GHz | at least 1 | 1.07 | ss_hot |  | transistors, every cell extracted | corners |
| Power in high gain, all supplies and the reference current (transistors) | at most 17, tt only | 6.89 | tt | mW | transistors, every cell extracted | corners |
| Supply current of the amplifier core, in either gain mode | at most 3 | 2.62 | ff_cold | mA | transistors, every cell extracted | corners |
| Supply current of the output buffer in high gain | at most 1.5 | 1.27 | ff_cold | mA | transistors, every cell extracted | corners |
| Current of the bias, reference included | at most 0.2 | 0.150 | tt | mA | transistors, every cell extracted | corners |
| Supply current of the amplifier core over 20 mismatch samples | at most 3 | 2.69 | tt sample 8 | mA | transistors, every cell extracted | mismatch |
| Low-gain voltage gain over 20 mismatch samples | at least -8, at most -2 | -6.09 | tt sample 6 | dB | transistors, every cell extracted | mismatch |
| Model high-gain gain against the transistors at 2.44 GHz, absolute difference | at most 0.5, tt only | 0.0061 | tt | dB | model, every cell extracted | corners |
| Transient gain of a 2.44 GHz tone through the whole circuit in high gain, typical corner | at least 12, tt only | 22.6 | tt | dB | transistors, every cell extracted | corners |
| Transient gain of a 2.44 GHz tone through the whole circuit in high gain | at least 12 | 20.4 | ss_hot_rc_low | dB | transistors, every cell extracted | corners |

Runs:

- corners: `signoff sim signoff/safegain.toml sp noise power function pin m1 model model_fit vdd_core feed --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_rc_low --samples 0`
- mismatch: `signoff sim signoff/safegain.toml sp power --corner tt --samples 20`

<!-- end of the results table -->

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins and the operating conditions, every figure with its least, typical and greatest value and its source, the gain step between the modes, the model with its own figures against the transistors, and the integration notes. It also defines the stability factor and the gate-resistance estimate that the noise figure includes.

`make two-tone` runs two tones through the whole circuit in low gain and records the intercept beside the model's in doc/records/two_tone.txt. `make tone-records` runs long single tones at tt and two tones at ss_cold with and without the planted fault sink_mirror_one, reduces the tones by each of the bench's reductions, and writes doc/records/tones.txt, from which the datasheet states the intercept's uncertainty. `make vdd-strap` runs the vdd_core bench at tt with 30 pH in series with Cv's direct units, the strap that extraction leaves out (doc/records/vdd_strap.txt), and `make power-down-record` runs the power bench at tt with enable low (doc/records/power_down_tt.txt). doc/records/redraw_tt.txt sets the rows at tt before and after the core's redraw side by side. The crossings that the specification's ranges allow are run outside CI by `make crossings`, which writes doc/records/crossings_extracted.txt with every cell extracted. doc/records/crossings_schematic.txt holds the same runs, less the idle currents and the feed bench, made before the core was drawn, on its schematic with the in-core wire-load estimates that extraction has since replaced. No crossing misses a binding row. The stretch noise-figure row, which the specification sets at tt only, is missed at the two ff crossings at 85 C.

`make views` writes Touchstone and noise files of both modes for system simulation into build/views/. The review of the plan and its cases are in [doc/design_review.rst](doc/design_review.rst), and the failures met during design are in [doc/design_notes.md](doc/design_notes.md).

## Use

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130 kit and the sign-off command `signoff`, all installed on the build machine. `PDK_ROOT` must name the folder that holds the kit's `sky130A` (/opt/pdk on the build machine, where it is set already). Every target that runs xschem or Magic checks this first, and stops with a message when `PDK_ROOT` is unset or holds no kit. Two commands set up the tools and run the main job:

```
make setup
make
```

`make setup` puts numpy, scipy, scikit-rf, pytest and matplotlib into `build/venv` from `requirements.txt`. `make` writes the netlists from the schematics and each leaf cell's GDS from its Magic script, runs the ten benches (sp, noise, power, function, pin, m1, model, model_fit, vdd_core and feed) at the typical corner into build/main, and prints the table of results that `signoff sim` leaves in build/main/spec/table.md. The benches start together, and the model bench alone sets the length of the job. From a build/ that held only the venv, with all four leaf cells drawn, `make` took 4.9 minutes of wall time and 8.8 minutes of CPU time (user plus system) on the 8-core build machine with no other job running.

The Status column of that table reads "met" for a row whose bench simulated drawn cells only, from their extracted layouts, and "met on the schematic" for a row whose bench simulated at least one cell from its schematic. Every leaf cell is drawn and every bench simulates it from its extracted layout. The job ends with "Not a sign-off", because only `signoff run` signs off.

`make test` runs the tests and the sign-off, as CI does through `.ci/run`. `make plots` draws the datasheet's curves from the runs of `make main` and `make figures`, and the picture of each drawn cell.

## Sign-off

`signoff` is the project's sign-off command. It is installed on the build machine and is not part of this repository. `signoff run signoff/safegain.toml` judges the whole circuit against the locked limits in `signoff/safegain.limits.toml` at the five corners of the specification and over fixed-seed mismatch samples, with every leaf cell simulated from its extracted layout. `signoff run signoff/CELL.toml` runs DRC, LVS and extraction of one drawn cell (lna_match, lna_core, lna_decap or lna_buffer) and judges the cell alone against its `signoff/CELL.limits.toml` and the rows that its configuration adds. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints. While that list has rows, no release is cut.

At this revision the runs of lna_match, lna_core, lna_decap and lna_buffer end SIGNOFF PASS in `.ci/run`, and `signoff run signoff/safegain.toml` ends SIGNOFF OPEN, because row a3_fit is missed at ss_cold (0.167 against at most 0.10, design notes) and stands in `signoff/pending`. Every planted fault is caught. On the 8-core build machine with no other job running, `.ci/run` took 27 minutes from a fresh clone, of which the whole circuit's spec phase took 8 minutes and its faults phase 16 minutes. `signoff/pending` also holds two listed misses of the tests, the known-answer cases of two of the tone reductions, so no release is cut while they stand.

safegain has no logic, so there is no logic bench, Icarus reset test or OpenROAD flow.

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols (lna_match, lna_core, lna_decap, lna_buffer) |
| spice/ | `safegain.spice` (hand-written top level with the route estimates) and `coil.spice` |
| layout/ | The Magic script of each drawn cell (`lna_match.tcl`, `lna_core.tcl`, `lna_decap.tcl`, `lna_buffer.tcl`), `paint.tcl` with the painting, via, placement, pin and tap procedures that each script sources, and `render.py`, which draws their PNGs |
| benches/ | Plain ngspice decks sharing `harness.spice`, which also sets the band and channel count for the decks and for `safegain.band`: sp, noise, power, function, pin, m1_dc, vdd_core, feed, the cell decks core, lna_match, lna_decap and lna_buffer, the crossing deck lg_half, and the record decks views_noise and two_tone. The sp deck also serves the pad crossing and views_sp through its parameters (pad capacitance, sweep span and point count). The model bench writes its own decks from the same harness |
| crossings/ | Configuration of the crossings run by `make crossings`, outside CI |
| records/ | Configurations of `make views`, `make two-tone`, `make tone-records` and `make vdd-strap`, outside CI |
| safegain/ | Python reductions of Touchstone, noise, transient and DC sweep data, the model (`model.py`) and its bench (`modelbench.py`), the tone reductions (`tones.py`), the view writer and the two-tone reduction |
| tests/ | pytest, its inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | Configurations, the copies of the locked limits, pending list |
| doc/ | Datasheet, review table, design notes, records, plots and their script |
