# Design notes

Failures met during design, each with its cause and fix, in the order they were met. The figures come from ngspice runs of the circuit at the corner named, on the schematic up to the notes on the extracted core. Where a note gives a value as it stands today, it says so.

## Noise figure of 4.5 to 5.3 dB with M1 at L = 0.5 um

The plan asks for a gm/Id of at most 12 at -40 C, and MB must be at least 15 um wide with M1 about 17 times wider. With W = 268 um that needs L = 0.5 um, and Cgs alone then exceeds the input capacitance that the match needs. The noise figure at tt was 4.5 to 5.3 dB. M1 and MB were shortened to L = 0.25 um (3.2 dB at tt), and later lengthened to today's 0.26 um so that every gate finger is contacted at both ends. A DC sweep of M1 in its cell showed its gate-referred intercept at 0.60 V or more at every corner, above the 0.27 to 0.5 V that the rule was meant to secure. With the device alone at L = 0.15 um the intercept fell to 0.26 V at ff_cold, which is why the length was not shortened further.

## Drain tank tuned to 3.2 GHz

The first cut put 0.3 pF in Ct and assumed 0.2 pF of device capacitance at the drain. The tank peaked at 3.2 GHz and the gain at 2.44 GHz was 12 dB. Ct was swept with Lg, and 0.5 pF centred the tank in the band. The floorplan's wire loads later brought it down to today's 0.4 pF.

## Negative mu at 0.75 GHz with a 1 nH supply feed

With 1 nH in series with vdd and 40 pF of decoupling, vdd resonated near 0.8 GHz. M2's gate was tied to vdd, so the cascode was no longer grounded at that frequency, and mu fell to -1.1 at ss_cold with 30 dB of gain at 0.75 GHz. M2's gate was then fed from vdd through R2 and held by C2 to vss, M3's gate filter was returned to vss, and a second 60 pF bank in series with 6 ohm of res_high_po damped the resonance, which brought mu to 1.10 or more from 0.1 to 10 GHz. The damping resistor is 8 ohm today, see the note on lna_decap's damping resistor.

## In-band gain ripple at ff_cold

The first buffer decoupling (5 pF) resonated with the 1 nH feed of vdd_buf at 2.37 GHz, and the high-gain gain jumped by 8 dB inside the band at ff_cold. vdd_buf was given 10 pF direct and 20 pF through 6 ohm, which moved the resonance near 0.9 GHz and damped it. Today the 20 pF sit behind eight res_high_po units of 5.73 by 1 um in parallel, about 16 ohm.

## Low-gain step of 18 dB

With M3 three times M2, two 120 ohm shunt resistors and an 80 um switch, the step was 18 dB and the low-gain gain near +0.7 dB. The switch's on resistance (34 ohm) and the resistor heads of res_high_po (59 ohm at 5.73 um) set a floor on the shunt. M3 was made four times M2, the shunt four resistors in parallel and Msh 160 um wide, which gave a step of 25 to 26.5 dB over the four corners of the time on the schematic. The step as it stands today is in the datasheet's gain-step table.

## Low-gain gain raised by the supply feed

Before the decoupling went into the IP, a 1 nH feed on vdd put the low-gain gain at tt at +0.8 dB, against -5.7 dB with an ideal supply, because the whole signal current returns through vdd and the load is referred to vdd. The decoupling banks of the previous notes fixed it, and every bench keeps the 1 nH feed.

## M3 gate filter slower than planned

R3 of 5 kohm with 1.8 pF was meant to give 9 ns, but the 2 um pfet of the second inverter added its own resistance and the gate rose with about 17 ns at tt, close to the 20 ns limit. The inverter's pfet was widened to 4 um and R3 cut to 2.8 kohm, after which the low-gain output settled to 0.1 dB within 48 to 75 ns over the corners on the schematic. The last part of the settling is M1's gate bias, which a step of node x disturbs through Cgd and which recovers through Rg. Today's settling times are in the datasheet.

## Too few band points in the sp bench

A sweep of 397 points from 0.1 to 10 GHz left three points in the band and none at its edges. The sweep now steps by 5 MHz, so every channel centre and both band edges are points.

## Bench mechanics

ngspice's `wrs2p` refuses to write without a vector named Rbase, so the sp decks set it. A parameter in braces can't be used inside `.control`, so the power bench takes the supply voltages from saved vectors, and the second gain mode is set by `alterparam` and `reset`. A save list stops `.sp` from keeping its S-parameters and stops `.noise` from running, so the sp, pin and noise decks keep every vector, while the transient decks save only what they measure.

## Noise figure of 4.85 dB at ss_hot with the floorplan's wire loads

The first cut carried 95 fF of estimated wire load in lna_core. A floorplan of the drawn core raised the estimate to 60 fF from the gate to vss (40 fF in the core and 20 fF of route from Lg), 30 fF from the gate to the source, 20 fF from the gate to x, 40 fF at x, and 40 fF each at the source and the drain. With these, the 0.8 ohm gate-resistance estimate and M1 at L = 0.26 um, the noise figure rose to 3.61 to 3.77 dB at tt and 4.60 to 4.85 dB at ss_hot, and high-gain S11 fell to -12.4 dB. The match was re-centred on the estimates by sweeping Cex, Ct, C1, Cdc, Lg and Rq at tt and ss_hot. Cex went from 0.15 to 0.04 pF, since the wiring now supplies most of the gate-source capacitance, Ct from 0.5 to 0.4 pF, C1 from 0.6 to 0.45 pF, and Rq from 360 to 410 ohm (L = 6 um). The noise figure is then 3.20 to 3.23 dB at tt, 3.99 to 4.05 dB at ss_hot and 4.11 to 4.12 dB at ss_hot_rc_low, on the schematic with the estimates. Widening M2 or adding 10 % of current to M1 moved the noise figure by less than 0.05 dB, because the input coil's loss dominates.

## Low gain moved by the route to the decoupling

With lna_decap as a cell beside the core, the dumped signal current of M3 returns through the route between the core's vdd and the decoupling, and the load is referred to the same node. An inductance in that route of 0.2 nH raised low gain by 0.5 dB at ss_cold and ff_cold, and 0.4 nH by 1.5 to 1.9 dB. A node of its own for M3's drain (7.2 pF of MIM to vss, fed from vdd through a 129 ohm res_high_po) cut that sensitivity by about 2.5 times, but raised low gain by about 1 dB and added four 30 um MIM units to the drawn core. lna_decap therefore abuts the core's vdd edge, the top level carries 0.2 nH for the route, and the datasheet states it as a maximum.

## Damping resistor of lna_decap

A res_high_po unit of 5.73 by 1 um measures 129 ohm at tt, of which about 72 ohm are the two heads, so 16 units in parallel make the 8 ohm that damps the 60 pF bank. The first cut's 30 um wide resistors have no generator in the kit.

## Oscillation near 18 GHz with the extracted core

The first extracted core oscillated at 17.9 GHz in high gain. The function bench read 5.3 to 14.4 dB of transient gain over the five corners while the sp bench read 19 to 22 dB and a least mu of 1.10 up to 10 GHz, because the loop closes inside the amplifier and never shows at its ports. The core's vdd swung by 1.7 V. The 0.2 nH route estimate between the core and lna_decap resonated with the core's own vdd capacitance, and the loop closed through the extracted 53 fF from vdd to node x (M3's drain strips beside the x strips), M2 as a common-gate stage and Ct from the drain back to vdd. With the route shorted the oscillation stopped. A local decoupling MIM, Cv, of two 30 um units (3.6 pF) on the core's vdd edge now holds that node. In runs with an ideal capacitor there, 1 pF still let a ring of 14 mV through, 1.8 pF held the oscillation off, and with 3.6 pF a route of 0.4 nH left 1.4 mV at the core's vdd. The transient and sp gains now agree within 0.3 dB at every corner.
Cv and the route resonate near 5.5 to 6.1 GHz over the corners. An earlier version of this note read mu as 1.14 or more on either side of that resonance, which was wrong. From 0.1 to 10 GHz the least mu sits at the 10 GHz end of the span at every corner (1.100 to 1.116). A sweep from 10 MHz to 30 GHz in both modes at the five corners (`make records`, doc/records/mu_wide.txt, core extracted) finds mu falling toward 1 at both ends, where the ports become reactive: the least over that span is 1.004 to 1.008 at 10 MHz, and the same runs' Touchstone files read from 10 to 30 GHz give a least of 1.020 to 1.025 at 30 GHz. mu never reaches 1 in either mode.

## Gate bias walking in the single-tone transients

The first single-tone runs of the model bench in low gain used ngspice's default reltol of 1e-3. Dropping the -30 dBm level moved the cubic coefficient by 14 to 26 %, against the 10 % that the fit allows, and the result drifted with the start of the analysis window. The mean voltage across the 28 kohm gate bias resistor, taken over whole periods, rose by about 12 uV every 4 ns through the 60 ns run at -30 dBm, toward a level of several hundred microvolts, although no device in the kit's models draws gate current (igcmod and igbmod are 0). The integration lost charge at the gate, which only that resistor feeds, and the gate's bias walked with the square of the tone. At reltol 1e-5 the same voltage settles to within 7 uV of zero after the onset and decays from there, so the tone decks of the model bench set it. The small onset shift that remains decays with about 5 pF around the resistor, longer than the run, so every window's phasor is regressed on the resistor's mean voltage and the phasor at zero voltage is kept. A fixed 1 ps step or Gear integration alone did not stop the walk. The two-tone deck of `make two-tone` met the same trap, where reltol 1e-3 moved the IM3 products by up to 0.4 dB at -40 dBm, so it sets reltol 1e-5, vntol 1e-9 and abstol 1e-14 and leaves the first 600 ns for the gate bias to settle, after which the products stay within 0.5 % between windows.

## Levels of the cubic fit

With the gate bias settled, the fit over -39 to -30 dBm still moved by 27 % at ss_cold and 13 % at ss_hot_rc_low when the top level was dropped, and the same runs with reltol 1e-6, vntol 1e-10 and abstol 1e-15 gave the same phasors within 1e-6, so the bend is the circuit's and not the integration's. In low gain M2 carries a fifth of M1's current and sits near weak inversion, and at -30 dBm node x swings by about 20 mV, which is not small beside nkT/q at -40 C. The quadrature part of the fundamental then rises in steps rather than with the square of the level, so higher orders reach into the fit. The model bench then fitted -45, -42, -39 and -36 dBm, where dropping the top level moved the coefficient by 7.7 % at ss_cold and 4.3 % at ss_hot_rc_low, and the intercept moved from -2.9 to -2.1 dBm at ss_cold.

The bench still refused a fit whose coefficient moved by 10 % or more, so a design near that edge, or a slip that bent the response, left the bench with no figure at all. The three strong slips of a review run (Ls typed 0.04n, M2 with 16 fingers, MB with 16 fingers) and the schematic core at ss_cold (19.8 %) all ended that way. A fifth level at -48 dBm was added, the change is printed as a3_top_change, and row a3_fit holds it to 0.10 at every corner, so a bent fit now fails a named row. With the five levels the change is 1.3 % (ff_cold) to 5.9 % (ss_cold) on the extracted core (`make figures`, model bench).

## Search for a circuit fault that the model must catch

The model of the time followed every leaf netlist that the bench simulated, so its agreement row could not catch a circuit slip, and the slip had to take lg_iip3 below -6 dBm at some corner. lna_core is simulated from its layout, so a slip in its schematic alone moves no figure, which leaves lna_match, lna_buffer and lna_decap. Each slip below was patched into a copy of the project and run through the model bench (low-gain intercept, least over the corners run, against -2.14 dBm at ss_cold and -1.70 dBm at tt for the design).

| Slip | Corners run | Least intercept |
|---|---|---|
| MS drawn with MB's 8 fingers, so the follower runs on about 150 uA | all five | -5.91 dBm at ss_cold |
| MS drawn at L = 2.6 um | ss_cold | -3.85 dBm |
| C1 drawn with Cdc's 25.82 um side | tt | -2.60 dBm (fit over -39 to -30 dBm) |
| Cdc drawn as one unit in place of three | ss_cold | -1.86 dBm |
| MF drawn with 4 fingers in place of 40 | tt, ss_cold | -1.34 dBm at tt, the fit refused at ss_cold (13.9 %) |
| MF drawn at L = 1.5 um | tt, ss_cold | -1.53 dBm at ss_cold |
| Cf taken from the sink's gate to src in place of vss | tt, ss_cold | -2.03 dBm at ss_cold |

None of these slips passed the limit. An earlier version of this note put the low-gain distortion at M2 and M3 at node x, which the runs below do not bear out.

The model's agreement row can catch a slip outside the leaf cells. In the planted fault coil_q the coil model's series resistance is typed with 2.44e6 in place of 2.44e9, so every coil runs at a Q near 10000 while the model keeps the specification's Q of 10, and model_gain reads 4.25 dB at tt against 0.5 dB (model bench on a patched copy, core extracted). The search for a slip inside a leaf cell that takes lg_iip3 below -6 dBm goes on. MB drawn with twice its fingers (M1 at half its current) reached -7.25 dBm at ss_cold on the schematic core in a review run, and needs the core's schematic and layout changed together so that LVS still matches.

## Where the low-gain cubic term comes from

The model bench keeps the fundamental at the gate, node x, the drain and rfout in each tone and fits each node's cubic term relative to its linear one, referred to the available source voltage. At rfout the term is 17.6 to 21.7 per V^2 at 171 to 183 degrees from the linear term at four corners and 150 degrees at ss_cold, an in-phase compression. The gate node alone carries 6.6 to 8.0 per V^2, about a third of it, and the drain 15.6 to 21.3 per V^2, close to the whole, with the follower adding the rest. Node x carries a larger term (27 to 35 per V^2 at -110 to -124 degrees) that does not reach the drain, because M2 and M3 share their source and gate voltages and so divide M1's current in a fixed ratio. The small-signal cubic term is therefore set by M1 and its gate swing. M2 near weak inversion shows only at the top level, where leaving out -36 dBm moves the coefficient most at ss_cold (5.9 %). The figures come from the model bench at the five corners of `make figures`, core extracted.

## Model gain 0.15 dB high with reciprocal device capacitances

The first element model of lna_core gave M1 one transcapacitance (Cdg less Cgd) and M2 and M3 none, and read the high gain at tt 0.15 dB above the transistors at 2.44 GHz. The fit left an antisymmetric part of 3 to 9 fF between the gate, node x and the source, because the kit's charge model is not reciprocal and a four-terminal device with its body on vss has three independent transcapacitances. M1 and MF now carry three each (the drain current set by the gate and by the body, and the gate charge set by the drain), M2 and M3 one each, and M2 a term driven from vdd through R2 and C2. The core's fit then leaves about 0.03 % of its data unexplained and the model agrees with the transistors within 0.03 dB at 2.44 GHz (runs of the model bench at tt on the extracted core).

## Model gain 1.2 dB off near 5.6 GHz with the cells fitted over the band

The element model of the time was fitted over 2.3 to 2.6 GHz, with each damped decoupling bank taken as one conductance and one capacitance and the gates of M2 and M3 folded into elements seen from vdd. Over 0.1 to 10 GHz a review found it 0.65 to 2.14 dB off the transistors at 0.56 to 0.74 GHz and 1.2 to 1.7 dB off at 5.3 to 5.8 GHz. The cells were then fitted over 0.1 to 10 GHz as well as the band, and described step by step by the parts they are drawn with. Each step below was a run of the model bench without its tones at tt, on the extracted core (core residual of the worse gain mode, then the worst high-gain and low-gain error over 0.1 to 10 GHz):

| Cells described by | Core residual | High gain | Low gain |
|---|---|---|---|
| the banks as C beside R in series with C, the gates of M2 and M3 as nodes | 4.9e-3 | 1.23 dB at 5.6 GHz | 0.81 dB at 5.6 GHz |
| with the coupling of the two cascode gates and the node between Rsh and Msh | 2.7e-3 | 0.16 dB | 0.23 dB |
| with Msh's gate and the second inverter's output as nodes, and their drives | 3.5e-4 | 0.07 dB | 0.23 dB at 0.1 GHz |
| with the bias line as a node | 3.3e-4 | 0.11 dB | 0.12 dB |

The low-gain error left at 0.1 GHz (0.41 dB at ss_hot_rc_low) came from the bias line. The block runs held it at its voltage, while in the circuit it is fed by the reference current source alone, so the gate's signal reaches it through Rg and then the buffer sink's gate through Rf. In low gain, where the wanted signal is 26 dB down at 0.1 GHz, that path is a few percent of the output. With the bias line a node of both lna_core and lna_buffer, and MB, Cb, Rg, Rf and MS's gate as elements, the error fell to 0.13 dB there. The noise fit then placed R2's and R3's noise at 4kT G once the mode inverters had noise sources of their own, and the gate's noise density 3 % above 4kT G of Rg, where the fit of the time had put it 11 to 12 % below. Cells that gain a part that their elements lack now show it in rows core_fit to decap_fit.

An ngspice trap met on the way: after two `ac` analyses in one control block, the noise spectrum of the next `noise` analysis was the plot noise2, not noise1, and `setplot noise1` failed. The deck now selects it by `setplot previous` after the analysis.

## Ld stated, not derived from the drain tank

The model states the top level's design values, so that a slip in `spice/safegain.spice` parts the transistors from it. Deriving Ld from the drain tank's resonance at 2.44 GHz with the drain capacitance fitted at each corner was tried first, in runs of the model without its tones on the extracted core at the five corners. It gave 5.68 nH at tt, 5.27 nH at ss_hot, 5.30 nH at ss_cold and 6.09 nH at ff_cold and ss_hot_rc_low, and a model with that coil read 0.68 dB above the transistors at 2.44 GHz at ss_hot (1.52 dB at the band's worst point). The coil is one part for every corner, while the drain capacitance moves with the corner's MIM and device spread, so a per-corner derivation models a retuned amplifier. The design's 6 nH also does not centre the tank at tt, where the drain impedance peaks at 2.375 GHz, since Ct, Ld and Rq were swept for gain and noise figure together (see the notes above on the drain tank and the floorplan's wire loads). The model therefore states Ld as designed, and the bench prints the drain node's peak as the tank's check. With Ld typed 5 nH in the netlist (the fault ld_short), the model bench at tt read 0.67 dB of high-gain error at 2.44 GHz against row model_gain's 0.5 dB in the faults check of `.ci/run`, and with the route to lna_decap typed 0.4 nH in place of 0.2 nH it read 1.97 dB of low-gain error, which row lg_model_error catches.

## Reduction of the single tones

The model bench regressed each window's phasor on the mean voltage across Rg and kept the phasor at zero voltage, which assumes that the gain follows the gate's offset alone. The mean of the windows and the last window read the intercept about 0.2 dB lower, so long tones and two tones were run to choose between them (`make tone-records`, doc/records/tones.txt, lna_core extracted). Every figure below is the intercept from the tones alone unless the model's a1 is named.

With the bench's reltol of 1e-5 the offset across Rg did not decay. It rose by about 0.3 uV a window through the first 60 ns and settled at 12.9 to 15.2 uV in 840 ns runs at -48, -42 and -36 dBm at tt, although the models give the gate no conduction path and a 90 ns run without a tone, made beside the record, stayed at zero. With reltol 1e-6, vntol 1e-10 and abstol 1e-15 the same tones averaged -0.6 to -2.8 uV over 24 to 60 ns and settled at 0.03 to 0.46 uV, so the walk belongs to the integration. Along a whole run with the bench's tolerances the phasor followed the offset at about 6 ppm per uV.

The tight long tones gave -1.83 dBm over 700 to 840 ns. The first 60 ns of the bench's tones at the same levels gave -1.71 dBm by the regression, -1.89 dBm by the mean and -1.89 dBm by the last window. Against the settled phasors of the tight runs the last window read +3.9, +2.6 and -1.3 ppm at -48, -42 and -36 dBm, the mean -2.4, -4.6 and -8.6 ppm, and the regression -18.0, -18.1 and -9.9 ppm. The regression's step between the levels is what moves a3, and it comes from a walk that moves the gain by more than the offset across Rg explains. The long tones with the bench's tolerances settled at -1.87 dBm, close to the mean and the last window.

Two tones 1 MHz apart at ss_cold gave -3.77 dBm at -40 dBm per tone, and the same within 0.02 dB with reltol 1e-6, vntol 1e-10 and abstol 1e-15, and -1.99 dBm at -30 dBm per tone. The last two runs were made beside the record. The IM3 products rose by 26.4 dB over those 10 dB, so at ss_cold the two-tone intercept depends on the level, unlike tt. With all five levels and the model's a1 the bench's tones give -2.09 dBm (regression), -2.25 dBm (mean) and -2.26 dBm (last) at ss_cold, and -1.69, -1.92 and -1.93 dBm at tt.

The last window agrees best with both sets of records and is now the bench's reduction. The runs of the record were made while the regression was still the default, so the lg_iip3_dbm that the model bench printed there is the regression's. It reads 0.24 dB (tt) and 0.17 dB (ss_cold) lower than the regression. The synthetic tones of the tests tie the gain to the gate's offset, so there only the regression returns the known intercept, and the cases of the mean and the last window are listed misses.

With the planted fault sink_mirror_one at ss_cold the bench's tones give -5.91 dBm by the regression, -6.00 dBm by the mean and -6.01 dBm by the last window with the model's a1, and two tones at -40 dBm per tone give -5.76 dBm. Under the last window the fault therefore takes lg_iip3 below -6 dBm at ss_cold by 0.006 dB. Those runs used the model of the time and tones at 2 ps. With the element model described by its drawn parts and the tones at 4 ps, the model bench on a patched copy read -5.96 dBm at ss_cold by the regression and -6.005 dBm by the last window, with a3_top_change at 0.092, so the fault is caught by a margin of 0.005 dB and its row has left the pending list. The reduction was chosen from the long tones and the two tones before the faulted runs ended.

## Tone step of 4 ps

Every fault on lg_iip3 reruns the model bench's five tones at five corners, and the tones at a fixed 2 ps step took about 6 of the bench's 7 minutes at a corner. The same five tones at tt were rerun by hand at a 4 ps step (102 steps a period), with the regression as the reduction. ngspice took 15009 time points in place of 30008 and about half the time, the intercept from the tones alone moved from -1.698 to -1.741 dBm, a1 by 0.1 % and a3 by 1.1 %, and the change of a3 without the top level from 2.5 to 1.5 %. The bench now steps its tones by 4 ps. The records of `make tone-records` were made at 2 ps.

## Mirror at the ends of M1's rows

MB sat in four short diffusions at the ends of M1's two rows (a dummy, two MB fingers, then a 0.28 um break to M1's 37 um diffusion), so real diffusion stress could differ between MB and M1's inner fingers. No run here can show that stress: the kit's stress term is a fixed step for any nonzero sa, and extraction gives no sa and sb. Each row is now one diffusion of 75 fingers at 0.55 um pitch (an end dummy, 33 M1 fingers, a dummy, four MB fingers, a dummy, 34 M1 fingers, an end dummy), with MB's fingers at the same x in both rows. Every MB finger then has gates at the same pitch on both sides and the same end dummies as M1's fingers, so stress acts on the mirror and the amplifier alike, and the placement alone carries the ratio. The dummies that separate strips of two nets are real devices with their gates at vss (six from the source to vss, two from x to vss) and are in the schematic. sa and sb stay 0 in every netlist. `signoff run signoff/lna_core.toml` gave the core alone 2.5277 mA at tt in low gain before and after, and the same to four digits at the other four corners.

## Cascode fault caught by an open net

The drain band of the cascode row ran from strip 5 to strip 145 as fixed numbers and left the last M2 drain strip open, so the fault cascode_groups failed LVS on open nets rather than on the steering ratio. The band's ends are now the first and last M2 drain strips of the finger pattern, and on a patched copy LVS failed on sizes alone (XM2 W 76 against 60, XM3 W 224 against 240).

## Supply loop of the core's vdd edge

In high gain the core's vdd node has a negative real part from about 8 to 30 GHz, and Cv with the 0.2 nH route to lna_decap resonated near 5.8 GHz. The vdd_core bench at tt, with lna_core extracted before the arm was drawn, gave a Q of 123 in high gain and 45 in low gain, and 19 % of the first peak left 10 ns after a 1 mA current step. A step on the supply pin cannot show this mode, because the feed and lna_decap filter it. Cv was given a damped arm of two more 30 um MIM units (3.6 pF) in series with 14 res_high_po units of 5.73 by 0.6 um in parallel, 7.55 ohm at tt and 6.61 to 8.49 ohm at the resistor corners. The same bench then gave a Q of 3.44 and 3.33 and a ring of 6.6e-5 of the first peak. With 30 pH in series with Cv's direct units, for the strap that extraction leaves out, the Q rose to 3.92 in high gain and 3.79 in low gain at 4.6 GHz (`make vdd-strap`, doc/records/vdd_strap.txt).

## Noise figure at ss_hot over its budget

The drawn core's noise figure at ss_hot was 4.12 dB against the plan's 3.8 dB, with x at 167.5 fF and the drain at 75.5 fF extracted against estimates of 40 and 10 fF. Each attempt below was first screened on copies of the extracted netlist in the noise and sp decks at ss_hot and ss_hot_rc_low, where 4.13 dB was the starting worst in band.

- M2 and M3 narrower at the same ratio, by removing 20 % and 33 % of their fingers, raised the figure to 4.16 and 4.22 dB. The lower gate drive of the narrower cascode left M1 less headroom at 1.62 V, which outweighed the smaller capacitance at x. 20 % wider gave 4.11 dB. Not taken.
- The drain tank sat below the band at ss_hot, where the worst point was the top channel. Ct from 14.14 to 12 um a side gave 4.00 dB, 11.3 um gave 3.99 dB and 16 um gave 4.36 dB. At 12 um the gate voltage gain at ss_hot_rc_low rose from 2.249 to 2.268, closer to its 2.3 limit, and S11 there rose by 1 dB, so 13 um (0.34 pF) was taken, where the gate gain stayed at 2.247.
- Rq from 6 to 8 um long (about 400 to 480 ohm) lowered the figure by a further 0.07 dB. It raised the low-gain gain at ss_cold from -3.78 to -3.40 dB, against the window's -2 dB.
- Fewer strips on x were not tried. The redrawn rows left x at 168 fF.

With Ct at 13 um and Rq at 8 um, the noise bench with lna_core extracted gave 3.97 dB at ss_hot and at ss_hot_rc_low, 3.12 dB at tt, 2.49 dB at ss_cold and 2.29 dB at ff_cold (worst in band). The budget of 3.8 dB at ss_hot is still missed by 0.17 dB. The specification's 4.5 dB is met with 0.53 dB to spare.

## Power-down devices

The enable pin needed devices in the core, so they were drawn in the same redraw as the mirror and the arm. Moff (W 4, L 0.15 um) pulls the bias line to vss when enable is low. It held the bias line at 24 mV at tt and 26 mV at ss_cold while sinking the 150 uA of iref, in scratch runs of the core alone on its extracted netlist, and with enable high the core current was unchanged to six digits. A minimum inverter with its input at 1.62 V on a 1.98 V supply conducts through both devices, so each pin enters through an input stage whose pfet is 0.42 by 2 um, followed by a full-size inverter. The mode pin's shift of the low-gain gain, 0.0012 to 0.0016 dB at tt before, fell to 0.0001 dB. With enable high, the rows at tt before and after the redraw are side by side in doc/records/redraw_tt.txt. Most stayed within 0.1 dB, while the arm and the power-down devices raised the low-gain gain by 0.14 dB and lowered the low-gain intercept from -1.85 to -2.06 dBm, and the later Ct and Rq change raised the high gain by 1.7 dB.

## Cubic fit at ss_cold since the damped arm

Row a3_fit (the change of the low-gain cubic coefficient when the -36 dBm tone is left out of the fit) read 0.0072 at ss_cold before the redraw and 0.0100 with MB in M1's rows alone, but 0.116 with the arm and the power-down devices and 0.198 after the Ct and Rq change, against at most 0.10 (model bench at ss_cold, lna_core extracted, one run each). The intercept moved with it, from -2.21 to -2.85 and then -3.31 dBm at ss_cold, and from -1.85 to -2.06 and -2.10 dBm at tt, where a3_fit stayed under 0.004. The imaginary part of a3 grew at both corners, so the added term is reactive.

The cause is the arm's capacitance on the core's vdd node, into which M3 dumps four fifths of the signal current in low gain. The five tones of the ss_cold run and the vdd_core deck at ss_cold were rerun on copies of their extracted netlists (vdd Q is the high-gain row hg_vdd_q):

- without Carm, a3 moved 8.8 % and the intercept read -2.67 dBm, but the vdd_core rows then fail (Q 123 at tt before the arm);
- Carm doubled to 7.2 pF: 18.3 %, -3.08 dBm, vdd Q 1.86;
- Rarm halved to 3.8 ohm: 21.0 %, -3.13 dBm, vdd Q 5.14;
- Rarm doubled to 15 ohm: 17.4 %, -3.17 dBm, vdd Q 3.60.

Rq back at 6 um gave 14.3 % and Rq at 6 um with Ct at 14.14 um 11.6 % (model bench at ss_cold). No variant met the row together with the vdd_core rows, so the design keeps the arm of 3.6 pF and 7.5 ohm with Ct at 13 um and Rq at 8 um, for the noise figure, and a3_fit stays in signoff/pending. The intercept of -3.31 dBm at ss_cold still meets the specification's -6 dBm, but the cubic fit there carries fifth-order content, and the datasheet's uncertainty of the intercept at ss_cold applies to it.
