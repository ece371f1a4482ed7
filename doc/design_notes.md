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
Cv and the route resonate near 5.5 to 6.1 GHz over the corners. An earlier version of this note read mu as 1.14 or more on either side of that resonance, which was wrong. From 0.1 to 10 GHz the least mu sits at the 10 GHz end of the span at every corner. A sweep from 10 MHz to 30 GHz in both modes at the five corners (`make records`, doc/records/mu_wide.txt, every leaf cell extracted) finds mu falling toward 1 at both ends, where the ports become reactive: the least over that span is 1.004 to 1.009 at 10 MHz. The same runs' Touchstone files, read with the project's mu reduction, give 1.066 to 1.084 at 10 GHz and a least of 1.009 to 1.014 at 30 GHz. mu never reaches 1 in either mode.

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

In high gain the core's vdd node has a negative real part from about 8 to 30 GHz, and Cv with the 0.2 nH route to lna_decap resonated near 5.8 GHz. The vdd_core bench at tt, with lna_core extracted before the arm was drawn, gave a Q of 123 in high gain and 45 in low gain, and 19 % of the first peak left 10 ns after a 1 mA current step. A step on the supply pin cannot show this mode, because the feed and lna_decap filter it. Cv was given a damped arm of two more 30 um MIM units (3.6 pF) in series with 14 res_high_po units of 5.73 by 0.6 um in parallel, 7.55 ohm at tt and 6.61 to 8.49 ohm at the resistor corners. The same bench then gave a Q of 3.44 and 3.33 and a ring of 6.6e-5 of the first peak. With 30 pH in series with Cv's direct units, for the strap that extraction leaves out, the Q rose to 3.92 in high gain and 3.79 in low gain at 4.6 GHz (`make vdd-strap`, doc/records/vdd_strap.txt, before Ct and Rq were changed for the noise figure). The same record made again after that change, with the other leaf cells from their schematics, gave 3.91 and 3.79.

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

Rq back at 6 um gave 14.3 % and Rq at 6 um with Ct at 14.14 um 11.6 % (model bench at ss_cold). No variant met the row together with the vdd_core rows, so the design keeps the arm of 3.6 pF and 7.5 ohm with Ct at 13 um and Rq at 8 um, for the noise figure, and a3_fit stays in signoff/pending. The intercept of -3.31 dBm at ss_cold still meets the specification's -6 dBm, but the cubic fit there carries fifth-order content, and the datasheet's uncertainty of the intercept at ss_cold applies to it. With every leaf cell extracted, the figures run gave a3_fit 0.200 and lg_iip3 -3.81 dBm at ss_cold.

## Drawn lna_match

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

## Drawn lna_decap

lna_decap is drawn by layout/lna_decap.tcl as a strip 904.0 um long and 74.0 um tall, exactly the height of lna_core, so that its left edge abuts the core's vdd edge over its whole height. The 55 MIM units of 30 by 30 um stand in two rows of 28 columns at a pitch of 32.0 um across and 31.0 um up. Cdec's 22 units fill the 11 columns next to the core, because they carry the bank's impedance at 2.44 GHz, and Cdd's 33 units fill the 17 columns behind them, the last column holding one unit. The 16 Rdd units lie in a row under Cdd's first columns.

The bottom plates of each bank are joined into one metal 3 sheet, vss under Cdec and dmp under Cdd, which keeps capm.11 and capm.2b from seeing separate plates. vdd is a metal 5 plane over both rows, with via4 on the face of every top plate. The generator draws the bottom plate's via3 column on metal 4 along the right edge of each unit, so no metal 4 strap can cross a row, and no metal 4 join is drawn at all. The 0.4 um rule of metal 4 beside a wide plate sets only the column pitch (0.55 um from a unit's via3 column to the next top plate).

vdd enters on metal 2 at y = 35.9 to 40.0 um, where the core's vdd strap meets its edge, and climbs at once to the metal 5 plane. vss leaves Cdec's sheet along the left edge through metal 2 and metal 1 onto the ring, which meets the core's ring over the full 74 um. The vss ends of Rdd return on metal 1 to the ring and on a metal 2 strap to Cdec's sheet. The left side of the cell's ring is metal 1 only, because the core's ring taps the substrate along that edge.

The vdd plane lies 1.74 um above the vss sheet, about 2.2 pH a square. Over Cdec's 5.8 squares of plane, fed from one end, that gives about 4 pH, and the spread from the 4.1 um entry into the 61 um plane and the entry itself add about 3 pH. The route inside the bank is therefore near 7 pH, well within the 0.2 nH that the top level carries for the route between the core's vdd edge and the bank (hand estimate, since extraction gives capacitance only).

### Results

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

### Failures met

Separate metal 1 fingers from each Rdd head down to the ring left 0.81 um notches beside the ring, which Magic flagged 30 times as met1.3a (spacing near large metal 1). One metal 1 sheet now covers the heads and the ring between them.

In the bench, `$&decap_z[0]` gave "no such variable", and `v(vdd)[0]` then "indexing a scalar", because a one-point ac run makes scalars. The deck prints the scalars by name.

A DRC of the cell placed beside lna_core, both read back from GDS into Magic with its full rules, found mcon.2 and licon.2 errors along the seam, because the two rings' contact columns stood 0.1 um apart. The tap was taken off the cell's left side. The pair then showed only "Can't overlap those layers" inside the MIM units, which Magic also reports for the cell alone read back from GDS and which signoff's DRC of the cell does not.

### Open

The core's drain pin (metal 3, y = 32.6 to 33.9 um) is on the same edge as its vdd strap, 0.7 um from the bank's vss sheet when the two abut. The drain to Ld and lna_buffer must leave the core by another edge, or the top-level floorplan must give it a way through, and no top-level layout exists yet to decide it.

## Drawn lna_buffer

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

## Low gain raised by a short supply feed

Every bench fed vdd and vdd_buf through exactly 1 nH, whose 15 ohm at 2.44 GHz is ten times the impedance of lna_decap, so the vdd pin looked like the bank alone. A feed of 25 to 120 pH has about the reactance of the 40 pF direct bank and resonates with it inside the band, and the pin then shows up to the damping resistor's 8 ohm. In low gain M3 returned four fifths of the signal current into vdd, the node to which the drain load returns, so that impedance added to the low-gain load. The feed bench (no feed, then 10 pH to 1 nH at 20 points a decade on both supplies, every cell extracted) found the low-gain gain outside the window at every corner, up to +2.81 dB at ss_cold with 71 pH and +0.24 dB at ss_hot_rc_low with 79 pH. Damping alone was not enough, because tripling the damped bank's conductance still left +0.3 dB at ss_cold.

M3's drain now has a node of its own, dump, fed from vdd through Rdump and held to vss by Cdump, so only M2's fifth of the current returns through the load's supply. The values were screened on copies of the extracted netlists (Rdump and Cdump ideal and inside the core, lna_decap's extracted netlist, feed bench at ss_cold and ss_hot_rc_low, where low gain is highest and lowest):

| Rdump | Cdump | lna_decap | Least low gain | Greatest low gain |
|---|---|---|---|---|
| 129 ohm | 7.2 pF | as drawn | -6.40 dB | -1.54 dB |
| 60 ohm | 20 pF | as drawn | -6.82 dB | -2.22 dB |
| 30 ohm | 20 pF | as drawn | -6.99 dB | -2.54 dB |
| 30 ohm | 20 pF | 11 units of Cdd taken for Cdump | -7.00 dB | -2.54 dB |
| 20 ohm | 20 pF | Cdd as above | -7.08 dB | -2.68 dB |
| 30 ohm | 1 nF | Cdd as above | -7.04 dB | -2.74 dB |
| 30 ohm | 20 pF | Cdd as above, Rdd halved | -6.89 dB | -2.79 dB |

A larger Rdump drops more of M3's 2 mA, which lowers M3's drain voltage and moves signal current back into M2, and its resistor corner adds to the spread of the low gain. With an ideal 1 nF the feed still moves the low gain by 1.4 dB through M2's share, which Rdd halved reduces. The design takes four res_high_po units of 5.73 by 1 um in parallel for Rdump (32 ohm at tt, 64 mV at 2 mA), 11 of Cdd's 33 MIM units for Cdump (20 pF), 32 Rdd units for 4 ohm, and a 0.2 nH estimate for the route from the core's dump pin to Cdump beside the vdd route. A series 2 to 5 ohm in that route, about what the drawn strap gives, moved the greatest low gain by 0.05 to 0.1 dB in the same screening.

lna_core draws Rdump under Cv's lower unit. M3's drain bar stops short of R2's vdd strap, rises on metal 2, hops that strap on metal 1 and runs on metal 2 under the drain's metal 3 to the dump pin on the vdd edge, through the one gap that Cv's and Carm's bottom-plate columns leave. DRC and LVS passed on the first build. The extracted netlist puts the 53 fF that M3's drain strips couple to x on dump now, where it was on vdd. lna_decap puts Cdump in the lower row of the 11 columns next to the core with a metal 5 island of its own, Cdec in the upper row there and in the next six columns, and Cdd in the last 11 columns with the 32 Rdd units under them. Cdd starts 1.2 um beyond the column pitch so that the two bottom-plate sheets keep 1.34 um from each other's MIM. The dump feed's metal 3 and metal 4 first ended 0.3 um from the vdd feed's, and both pads are wider than 3 um, which needs 0.4 um (met3.3d and met4.5b), so they stop 0.1 um short of its metal 2. decap_z fell from 1.80 to 1.51 ohm at its worst corner, because Rdd is now 4 ohm.

With both cells extracted, the feed bench gives -6.94 to -2.86 dB over the five corners, the sp bench -6.93 dB at its least (ss_hot_rc_low), 20 mismatch samples at tt -6.09 dB at their least, and every other row holds (`make figures`). The noise figure at ss_hot moved from 3.99 to 4.00 dB. The vdd_core ring rose from about 1e-4 to 4e-3 of the first peak with Rdd halved, far inside 0.10, and the peaks' Q fell to about 2. `make vdd-strap` gives a Q of 2.36 in high gain and 2.31 in low gain with Cv's 30 pH strap. The crossings of `make crossings`, the feed bench among them, miss no binding row, and low gain reaches -2.58 dB at ff, 1.98 V, -40 C with the passives high and 63 pH of feed. a3_fit at ss_cold fell from 0.200 to 0.167 and the low-gain intercept there rose from -3.81 to -2.58 dBm, since the dumped current no longer flows into Cv's damped arm, but the row stays missed.
