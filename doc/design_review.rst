Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. A second review of the plan added three cases (S1 to S3), a review of the first cut, made from its netlists, benches and runs, added R9 to R16, a review of the drawn core, the model and its bench added R17 to R27, a review of the element model added R28 to R33, a review of the plan's changes for power-down, damping and stress added P1 to P5, a review of the plan's changes for the model's reach and sign-off time added P6 to P10, and a fault found in the drawn circuit added F1. Each finding below keeps its failing case, its severity, the fix taken and the test or run that covers it. Figures of the current design are in the README's Results table and in doc/records. P3 (a large input in power-down) waits for the off bench. P2 found that the stress rule rested on the kit's stress step, and its fix is part of R21. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt over 20 mismatch samples, a mirror ratio of 54 from 50 uA puts 6 to 12 % of the core current on MB's offset, against 11 % of margin to 3 mA.
     - blocks core_current_mismatch
     - iref is 150 uA, MB is 8 fingers of 2 um (16 um) and M1 is 134 fingers, both at L = 0.26 um, so the ratio is 16.75 and the core takes 2.5 mA at tt. MB's fingers are drawn in the middle of M1's rows, inside the same diffusion (R21). iref has a bench source of its own, so core_ma is the vdd current alone.
     - Row core_current_mismatch (power bench, 20 samples at tt, core extracted). ``make records`` sweeps vdd from 1.62 to 1.98 V at tt and ff_cold (doc/records/core_current_vdd.txt).
   * - R2
     - With M3's gate at the filtered pin and M2's gate at vdd, 30 mV between the pin's level and vdd moves the low-gain gain by about 3 dB.
     - risks lg_gain in the chip
     - Two inverters on vdd regenerate the pin and the second drives the M3 gate filter, so both cascode gates sit at vdd in low gain.
     - The pin bench (row lg_pin_level) runs low gain with the pin at 1.98 V on a 1.62 V supply and the reverse, at every corner. ``make records`` writes the same runs and their shifts to doc/records/mode_pin_level.txt.
   * - R3
     - The step between the modes is a ratio, so the low-gain gain inherits the whole high-gain spread. A 5 dB spread plus the step's own does not fit the 6 dB window.
     - blocks lg_gain
     - Rq is a res_high_po, so its spread offsets part of the transconductance spread, and the step tracks Rsh against Rq. The high-gain spread over the five corners is 2.8 dB with the core extracted, but reaches 3.7 dB with the crossing at ff, 1.98 V, -40 C, passives high, above the 3.5 dB budget. The low-gain window holds there all the same, see R9.
     - The sp bench at every corner (rows hg_gain and lg_gain), and ``make crossings``.
   * - R4
     - A gate-voltage gain of 2.5 and a gm/Id near 15 to 20 at -40 C were taken to give a gate-referred intercept of 0.27 to 0.5 V, so -9 to -4 dBm of low-gain IIP3 at ff_cold. A cubic fit at high levels reads clipping.
     - risks lg_iip3
     - The gate-voltage gain is held at 2.3 at tt and 2.5 everywhere by rows of the project's configuration. The gm/Id rule of 12 at -40 C was not kept, see the entry below on M1's length. The cubic fit uses levels at or below -36 dBm, with the top-level change judged by row a3_fit (R18).
     - Rows gate_gain_typical and gate_gain at every corner. Row lg_iip3 of the model bench at every corner, with the cubic term from single-tone transients at -48 to -36 dBm (datasheet, model table).
   * - M1 length
     - Keeping gm/Id at 12 or less at -40 C with M1 at least 16.75 times a 16 um MB needs L = 0.5 um, and then Cgs alone exceeds the input capacitance that the match needs. The noise figure at tt rose to 4.5 to 5.3 dB in a sweep of the first cut.
     - change to the plan
     - M1 and MB use L = 0.26 um (0.25 um in the first cut, lengthened for R15), where gm/Id is 14 to 16 at -40 C. A DC sweep of M1 in its cell, under its cascode and fitted near biases of 2.2, 2.5 and 2.9 mA, keeps the gate-referred intercept above 0.6 V at every corner, against the 0.27 to 0.5 V that the rule was meant to secure. A sweep of the device alone at L = 0.15 um gave 0.26 V at ff_cold, so the length matters.
     - Row m1_intercept (benches/m1_dc.sp, core extracted) at every corner, and row lg_iip3 of the model bench at every corner.
   * - R5
     - A Q = 10 gate coil loses 1.3 to 2.3 dB. A gate-to-vss MIM raises the noise figure at ss_hot toward 4.5 dB, and single-contacted 5 um fingers would add gate resistance that no figure shows.
     - risks hg_nf
     - No gate-to-vss MIM, M1 fingers of 2 um contacted at both ends. Rq is about 400 ohm in place of the plan's 200 ohm, which lowers the noise of the load. Its 2.5 mS still exceeds the follower's negative conductance of about 1.5 mS, and the least mu stays above 1.10.
     - Noise bench at every corner with the core extracted and the gate-resistance estimate in place (R15). The model bench prints the noise figure at 2.44 GHz with and without the estimate, and the share of each noise source, at every corner (datasheet, model and noise tables).
   * - R6
     - The function bench changed mode but printed only the high-gain figure, so a broken steering path passed.
     - cosmetic for the locked rows
     - The M3 gate filter is about 7 ns, the pin is driven from a source apart from vdd, and the bench prints lg_gain_tran_db from the end of the run, long after the edge, with the settling time.
     - Rows lg_gain_tran and mode_settle at every corner, core extracted.
   * - R7
     - ss at 1.62 V and 85 C with the passives low is the gain and noise worst case, and no locked corner reached it.
     - risks hg_gain
     - The crossing is now the locked corner ss_hot_rc_low, where every row is judged in CI.
     - Every row at ss_hot_rc_low. ``make crossings`` runs the sp and noise benches at ff, 1.98 V, -40 C with the passives high, at ff, 1.62 V, 85 C and at ff, 1.98 V, 85 C, recorded in doc/records/crossings_schematic.txt and crossings_extracted.txt.
   * - R8
     - About 0.3 pF of pad and ESD at rfin moves the worst S11 from -9 to about -6.6 dB.
     - risks S11 in the chip
     - The datasheet tells the integrator to take the pad capacitance out of C1, which is 0.45 pF.
     - ``make crossings`` runs benches/sp.sp with pad_cap at 0.3 pF (0.3 pF at rfin, C1 reduced by 0.3 pF) at ss_hot, ss_cold and ff_cold, with rows of the crossings configuration for gain, S11 and mu.
   * - S1
     - An amplitude-only cubic fit sees only the real part of a complex cubic term, so a true IIP3 of -8 dBm with the cubic term at 110 degrees reads about -3.3 dBm and passes.
     - risks lg_iip3
     - safegain.iip3 fits the complex fundamental phasor, with its phase referred to a fixed time, and takes IIP3 from the magnitude of a3 over a1. The model bench must use it.
     - tests/test_iip3.py, with a cubic term in quadrature, and tests/test_modelbench.py, where single-tone waveforms with a cubic term in quadrature and an intercept of -8 dBm go through the model bench's own reduction and fail lg_iip3, while a magnitude fit of the same phasors would pass.
   * - S2
     - In low gain the whole signal current returns through vdd, which is also the load's reference. A 1 nH feed with no decoupling adds its 15 ohm to the 14 ohm of wanted drain impedance.
     - blocked lg_gain
     - The case held. With a 1 nH feed and no decoupling the low-gain gain at tt was +0.8 dB. lna_decap (40 pF of MIM direct and 40 pF damped) decouples vdd beside the core, and 10 pF plus 20 pF damped decouple vdd_buf inside lna_buffer. The gates of M2 and M3 are filtered to vss so that the feed's resonance cannot reach them. The datasheet allows at most 1 nH of feed.
     - Row lg_feed_gain (feed bench, 0 to 1 nH on both supplies, low gain, every corner). The other benches feed each supply through 1 nH.
   * - S3
     - In low gain M3 joins M2, node x rises and M1 draws more current, while core_ma was judged in high gain only.
     - risks core_current
     - The case held in sign. The power bench prints core_ma in both modes, and the row judges both. The rise is about 70 uA at tt, since M1 has a high output resistance.
     - Rows core_current at every corner and core_current_mismatch over 20 samples, both modes. The core bench of signoff/lna_core.toml judges the drawn core alone in both modes (row core_alone_current).
   * - F1
     - A feed of 25 to 120 pH resonated with lna_decap in band while M3 dumped into vdd, the load's reference: low gain reached +2.8 dB.
     - blocked lg_gain
     - M3 dumps into dump (Rdump, Cdump), and Rdd is halved.
     - Row lg_feed_gain, every corner.
   * - R9
     - Low gain is least at ss, 1.62 V, 85 C with the passives low, outside the four locked corners, and with the core's layout capacitance and mismatch it reached -7.93 dB against -8.
     - blocks lg_gain and lg_s11
     - The crossing is the fifth locked corner, ss_hot_rc_low. The step was left as it was and checked only after the match was re-centred (R10) and again on the extracted core, where the two edges are -7.41 dB (ss_hot_rc_low, 20 samples) and -3.40 dB (ff, 1.98 V, -40 C, passives high, half the decoupling, 20 samples), so the window's centre lies 0.4 dB below its middle.
     - Every row at ss_hot_rc_low in CI. ``make crossings`` runs both edges with 20 samples, on the schematic and with the core extracted (doc/records/crossings_*.txt).
   * - R10
     - The core's layout capacitance at the gate (to vss, to the source and to x) takes the noise-figure margin at ss_hot, 4.84 dB on the first cut with the estimate.
     - blocks hg_nf after extraction
     - The wire loads were raised to a floorplan's estimate and Cex, Ct, C1 and Rq were re-centred on them (Cex 0.04 pF, Ct 0.4 pF, C1 0.45 pF, Rq about 400 ohm). M1's gate bus is drawn in metal 4 away from the x strips. Extraction gives 30 fF from the gate to vss, 46 fF to the source and 12 fF to x, against the estimate of 60, 30 and 20 fF. With the redrawn core (R21, R24) the extracted totals are 88 fF on the gate, 168 fF on x, 79 fF on the drain and 111 fF on the source (45 fF of it to the gate and 60 fF to x), against the plan's estimates of 60 fF on the gate, 40 fF on x and about 10 fF on the drain. The plan gave no estimate for the source.
     - Noise bench at every corner with the core extracted (rows hg_nf and hg_nf_typical). The re-centring runs are in the design notes.
   * - R11
     - The first cut's 100 pF of vdd decoupling sat in lna_core as 70.71 um MIM arrays and 30 um resistors, which the kit's generators do not draw, and at 18 pF low gain rises above -2 dB at the cold corners.
     - blocks lg_gain in the chip
     - The decoupling is the cell lna_decap, made of MIM units of 30 um and res_high_po units of 5.73 by 1 um (the datasheet gives its units). The MIMs of lna_match and lna_buffer are split into units of at most 30 um too. The datasheet states the decoupling and the range of supply feed.
     - ``make crossings`` runs the low-gain sp bench with half of lna_decap at ss_cold, ff_cold and ff, 1.98 V, -40 C, passives high (rows half_lg_gain and half_lg_s11 of crossings/crossings.toml).
   * - R12
     - A Touchstone file that stops inside the band, a sweep short of 0.1 to 10 GHz, a number such as ``1_5`` and a last row cut mid-number all gave figures with no error.
     - risks every band figure
     - A band figure and the stability span need data at or beyond both edges, every number token must match a plain numeric pattern, and a Touchstone file must end with a complete row.
     - pytest cases for each (tests/test_sparams.py, test_touchstone.py, test_wrdata.py, test_post.py), which failed before the fix.
   * - R13
     - The leaf schematics were a grid of devices with net labels typed out by a script, so the schematic that LVS compares was read nowhere as a schematic, and the core held ideal wire-load capacitors.
     - blocks LVS of lna_core
     - Each leaf is a drawn, wired xschem schematic with each size's reason beside its device. The script was retired after netgen showed each new netlist equal to the one it typed. The core's wire loads moved to the top level, and the in-core part left with extraction.
     - The netgen comparison (doc/records/netgen_leaves.txt) and LVS of lna_core in signoff/lna_core.toml.
   * - R14
     - The dumped current of M3 returns through the route from the core's vdd to lna_decap, which neither extraction nor the top level held, and 0.2 nH there raises low gain by about 0.5 dB at ss_cold and ff_cold.
     - risks lg_gain
     - lna_decap abuts the core's vdd edge and the top level carries 0.2 nH of route, which the datasheet states as a maximum. A node of its own for M3's drain was simulated and not taken (design notes). With the route in place the extracted core oscillated near 18 GHz until a local 3.6 pF (Cv) was drawn on the core's vdd edge.
     - ``make crossings`` runs the halved-decoupling case with the route estimate. The function bench at every corner shows the transient gain equal to the sp gain, which an oscillation would break.
   * - R15
     - Below L = 0.26 um the kit's generator contacts each gate finger at one end only, which would give M1 about 2.1 ohm of gate resistance that no simulation shows.
     - risks hg_nf
     - M1 and MB are drawn at L = 0.26 um with one poly contact at each end of every finger (as drawn, counted in the layout). The top level carries 0.8 ohm in series with the gate, so the signed-off noise figure includes it.
     - Noise bench and row m1_intercept at every corner with the estimate in place.
   * - R16
     - Most of the core's wire-load estimate stands for routes between cells, which extraction of the core does not cover, so dropping it all would make every figure optimistic.
     - makes every figure optimistic
     - Each estimate was split. The route parts (20 fF at the gate side of the gate resistance, 20 fF at the Ls pin, 30 fF at the drain, 20 pH of source strap) stay in spice/safegain.spice, and the parts inside the core were replaced by extraction.
     - The route estimates in spice/safegain.spice, stated in the datasheet.
   * - Mirror fault
     - The circuit fault gave MB the wrong finger count in lna_core's schematic and was caught by core_current. With the core drawn, every bench simulates the extracted layout, so that slip no longer moves any figure.
     - test gap
     - The same patch is now planted against signoff/lna_core.toml, where LVS catches the schematic that no longer matches its layout. A second circuit fault, the buffer sink MS drawn with twice its fingers in lna_buffer's schematic, is caught by buffer_current. A layout fault (the M2 and M3 finger pattern off by one group) is caught by LVS. The fault meant to move a model figure through lg_iip3 (MS drawn with MB's 8 fingers) takes it only to -5.91 dBm at ss_cold, so it is planted and listed as a miss (design notes). The model fault is coil_q, see R17.
     - The faults check of both configurations. sink_mirror_one was a listed miss until the tones' reduction was settled (R30), under which it failed lg_iip3 at ss_cold by 0.005 dB. With lna_buffer drawn, sink_ratio and sink_mirror_one make the same slip in lna_buffer's schematic and in its Magic script, so that LVS matches and the extracted buffer carries the slip (R22).
   * - R17
     - The model composed lna_core and lna_buffer from their simulated port admittances and noise correlations and solved the same network as the transistor benches, so it agreed to 0.0002 dB by construction, no slip inside a leaf cell could move model_gain, and it could not say which element sets a figure.
     - blocks the model's purpose and the model fault
     - The model describes the amplifier by named elements (M1, M2, M3, MF and the sink by their transconductances, conductances, capacitances and transcapacitances, the drain tank, the match, the coils at the specification's Q of 10, the routes, lna_decap, the feeds and the mixer load), each fitted as a constant from block runs at the corner, with node x and the follower's source held as ports. The fault coil_q (the coil model typed with Q near 10000) is caught by model_gain (design notes).
     - Row model_gain at tt (README results table) and the fault coil_q, which aims at row hg_model_error since R32. The model table of the datasheet gives the agreement over the band at every corner, and tests/test_model.py fits cells built from known elements.
   * - R18
     - The bench exited with no figure when dropping the top level moved a3 by 10 % or more. Three strong slips (Ls typed 0.04n, M2 with 16 fingers, MB with 16 fingers) and the schematic core at ss_cold (19.8 %) voided the run, so a fault read as not measured and a design near the edge as a crash.
     - test gap
     - A fifth level at -48 dBm, the change printed as model.a3_top_change and held to 0.10 at every corner by the project row a3_fit.
     - Row a3_fit at every corner (datasheet, model table), and tests/test_modelbench.py, where a fifth-order term at the top level moves the change above 0.10.
   * - R19
     - The design notes put the low-gain distortion at M2 and M3 at node x, while a decomposition found an in-phase compression set by M1 and its gate swing.
     - wrong record
     - The tones keep the fundamental at the gate, x, the drain and rfout, and the bench fits each node's cubic term. The notes were corrected from those runs.
     - The design note on where the low-gain cubic term comes from, from the model bench at the five corners.
   * - R20
     - The model bench started its four tones and its block chain at once, five ngspice runs of about 80 s of CPU each that signoff's -j did not see.
     - CI time
     - The bench runs its decks one after another, so one sign-off job is one ngspice thread. A corner takes about 7 minutes of CPU with the core extracted, and the fault coil_q, which reruns model_gain at tt alone, took 7.5 minutes on a patched copy.
     - The CI time of .ci/run.
   * - R21
     - MB sat in four short diffusions at the ends of M1's rows (a dummy, two MB fingers, then a 0.28 um break to M1's 37 um diffusion), so real diffusion stress could differ between MB and M1's inner fingers. The kit's stress term is a fixed step for any nonzero sa, so no run could show it.
     - risks core_current in silicon
     - Each of M1's rows is one diffusion of 75 fingers: an end dummy, 33 M1 fingers, a dummy, four MB fingers, a dummy, 34 M1 fingers and an end dummy, with MB at the same x in both rows. The dummies between strips of two nets are in the schematic with their gates at vss. sa and sb stay 0, and the placement's reason is in the design notes.
     - LVS of lna_core (signoff/lna_core.toml). Row core_alone_current at every corner, unchanged to four digits by the redraw, and rows core_current and core_current_mismatch (20 samples at tt). The fault mb_double (MB drawn and netlisted with 16 fingers, LVS matched) runs M1 at half its current, and a run of the model bench on a patched copy gave lg_iip3 -9.47 dBm at ss_cold against at least -6.
   * - R22
     - The sink's ratio depends on MS and MB sharing one environment and one ground, and its bias line crosses from lna_core to lna_buffer.
     - risks buffer_current in silicon
     - MS is drawn in two rows of 32 fingers of W 2 and L 0.26 um at 0.55 um pitch with an end dummy at each end, the form of M1's rows, so that no sink finger lies at a row's end. The dummies are in the schematic with their gates at vss. MS's source returns to the vss pin on a metal 3 riser of its own, apart from the follower's current, Rf and Cf sit at MS's gate, and iref enters between two metal 2 vss shields. sa and sb stay 0.
     - Rows buffer_alone_current (signoff/lna_buffer.toml, 1.167 to 1.290 mA over the five corners, lna_buffer extracted) and buffer_current and buffer_current's mismatch samples in the whole circuit with every cell extracted (figures table). The faults sink_ratio and sink_mirror_one, planted in both the schematic and the layout.
   * - R23
     - The drain band of the cascode row ran from strip 5 to 145 as fixed numbers and left the last M2 drain strip open, so the layout fault failed on open nets, not on the ratio.
     - test gap
     - The band's ends are the first and last M2 drain strips of the finger pattern.
     - The fault cascode_groups in signoff/lna_core.toml. On a patched copy LVS failed on sizes alone (XM2 W 76 against 60, XM3 W 224 against 240).
   * - R24
     - x carried 167.5 fF extracted against 40 fF estimated and the drain 75.5 fF against 10 fF, and the noise figure at ss_hot was 4.12 dB against the plan's 3.8 dB.
     - budget, hg_nf met
     - Ct was re-centred on the drain's extracted capacitance (0.34 pF) and Rq lengthened to about 480 ohm. Narrower cascodes raised the figure and were not taken. The attempts and their figures are in the design notes. The figure at ss_hot is 3.97 dB, still 0.17 dB over the budget.
     - Noise bench at every corner with the core extracted (rows hg_nf and hg_nf_typical). Extracted capacitances in R10.
   * - R25
     - In high gain the core's vdd node has a negative real part from about 8 to 30 GHz, and Cv with the 0.2 nH route resonated at 5.5 to 6.1 GHz with a Q of 60 to 190.
     - risks stability in the chip
     - A damped arm beside Cv, 3.6 pF of MIM in series with 7.5 ohm of res_high_po (14 units of 5.73 by 0.6 um in parallel).
     - The vdd_core bench (P1). ``make vdd-strap`` repeats it at tt with 30 pH in series with Cv's direct units (doc/records/vdd_strap.txt).
   * - R26
     - The design notes read the least mu as 1.14 or more on either side of the Cv resonance, while from 0.1 to 10 GHz the least sits at the 10 GHz end at every corner and mu falls toward 1 beyond it.
     - wrong record
     - The note was corrected. ``make records`` runs the sp bench from 10 MHz to 30 GHz in both modes at the five corners and records the least mu and where it sits, with the same failure check as the other record targets.
     - doc/records/mu_wide.txt, every leaf cell extracted.
   * - R27
     - Figures were typed in several places (README, datasheet, notes), and the design notes gave superseded values as current.
     - wrong record
     - doc/figures.py writes the datasheet's tables and the README's results table from the same runs of ``make figures``. The notes were rewritten as a history in the past tense.
     - tests/test_figures.py on a run tree built in the test.
   * - R28
     - With Ld typed 5n for 6n in the top level every row was met at tt, model_gain at 0.028 dB, because the model read the coils, the gate estimate and the routes from the netlist under test. Only coil_q could part the model from the transistors.
     - blocks the model's purpose
     - The model states the top level as designed (the coils at Q = 10, the gate estimate derived from M1's contacts, the source strap, the routes, the feeds and the mixer load) and reads the netlist only to compare, printing each relative difference as a figure and never refusing on one. Each cell's fit residual is printed and held by a project row. Ld is stated rather than derived per corner (design notes).
     - The fault ld_short (Ld typed 5n), caught by row model_gain at tt. Rows core_fit, buffer_fit, match_fit and decap_fit at every corner. tests/test_model.py reads a slipped netlist as a figure.
   * - R29
     - Fitted as constants over 2.3 to 2.6 GHz with the decoupling banks as one conductance and capacitance, the model missed the transistors by 0.65 to 2.14 dB at 0.56 to 0.74 GHz and 1.2 to 1.7 dB at 5.3 to 5.8 GHz, and respond() took any frequency.
     - risks the blocker gain that an integrator reads
     - The block runs and the whole-circuit runs cover 0.1 to 10 GHz besides the band, each cell is described by the elements it is drawn with (the banks as C beside R in series with C), and respond() refuses frequencies outside 0.1 to 10 GHz. The worst error over that span is printed for both modes.
     - Rows hg_model_span and lg_model_span (0.5 dB) at every corner, the datasheet's model table, and tests/test_model.py for the refusal.
   * - R31
     - lna_core had no nodes for the gates of M2 and M3, so m2_vdd stood for M2's gate filter, r2 rose eight times in low gain, cxv moved between modes, M3 kept elements while off, the gate noise fitted 11 to 12 % below 4kT of Rg, and m1_cm was labelled Cdg less Cgd at -132 fF.
     - wrong model, hidden by a good fit
     - The gates of M2, M3 and Msh, the second inverter's output, the shunt node and the bias line are nodes with R2, C2, R3, C3, Rg, Cb, MB, Rf and the inverters' drives. M3 and Msh's channel are left out in high gain. The first transcapacitance of each device carries its current from source to drain, so that its value is Cdg less Cgd with its physical sign (+132 fF for M1 at tt).
     - The element table of the datasheet at tt and ss_hot, with R2 and R3 equal in both modes and their noise at 4kT G, and tests/test_model.py, which fits a device of known Cdg and Cgd.
   * - R32
     - The model bench took 6 minutes of its 6 minutes 9 seconds at tt in its five tones, sink_mirror_one's rerun of lg_iip3 at five corners took 19 of CI's 28 minutes, and coil_q reran the tones to judge a row that needs seconds.
     - CI time
     - The tones run at a 4 ps step, which halved their time and moved the intercept at tt by 0.04 dB. Bench model_fit fits and compares the model without the tones, and holds every agreement row but the locked model_gain, so coil_q aims at its row hg_model_error. The model bench keeps the tones and both locked figures (P6).
     - The closing note's phase times of .ci/run.
   * - R33
     - The README gave no time for ``make`` and no check of PDK_ROOT (Magic then failed with "invalid command name sky130::..."), and did not say what "met on the schematic" means or what the verdict is. Several figures were typed twice (settling time, tone levels, the pin shift, the function bench's timing, the band edges), and the plots showed tt only without limits or a labelled layout.
     - a new user's path
     - The README gives the main job's time and cores, what the table's status means and the verdict. A kit check stops every target that runs xschem or Magic with a clear message. Each figure is given once, the function bench's timing and the band edges by the decks, and the plots carry the five corners, the limits and a labelled, scaled layout.
     - ``make`` on a clean build, ``make plots``, and tests/test_post.py and test_band.py for the timing and band read from the decks.
   * - P1
     - A 50 mV step on the supply pin passed a 10 % ring limit even with an undamped or growing 6 GHz mode, because the feed and lna_decap filter the edge.
     - test gap
     - The vdd_core bench injects current at the core's vdd node: its impedance from 0.1 to 30 GHz in both modes, and a 1 mA step with a 20 ps edge in high gain.
     - Rows hg_vdd_q and lg_vdd_q (every peak above 2 GHz at a Q of 4 or less, from its -3 dB width) and hg_vdd_ring (at most 10 % of the first peak 10 ns after it) at every corner. Without the arm at tt the bench gave Q 123 and 45 and a ring of 19 %.
   * - P4
     - A minimum inverter on vdd at 1.98 V with its input at 1.62 V draws about 4 uA at ff and 85 C, against 1 uA in power-down.
     - risks the power-down current
     - The first stage on low_gain and on enable is an input stage with a 0.42 by 2 um pfet, followed by a full-size inverter.
     - At tt with enable low the vdd current was 2.4 nA and the vdd_buf current 0.25 nA (``make power-down-record``, every leaf cell extracted). The off bench at 85 C and 1.98 V with the pins from 1.62 V is not built yet.
   * - P5
     - Drawing the core once for the mirror and the arm and again for the power-down devices would leave LVS failing in between and the enable pin undriven in the earlier decks.
     - plan
     - One redraw holds MB's placement, the arm, Moff, the input stages and the enable port. Every deck drives enable high through 100 ohm from a source of its own.
     - LVS of lna_core (signoff/lna_core.toml) and every bench of signoff/safegain.toml.
   * - P6
     - Splitting the model bench into benches of their own would have left the locked rows lg_iip3 and model_gain, which read model.lg_iip3_dbm and model.hg_gain_error_db, with no figure.
     - blocks two locked rows
     - The bench named model keeps the tones and both locked figures. Only model_fit, whose rows are the project's own, stands apart.
     - Rows lg_iip3 and model_gain met from the bench named model at every corner of the figures run.
   * - P7
     - Five faults on 8 cores get one core each, and a fault on a long transient sets the faults phase.
     - CI time
     - Each fault aims at the shortest bench whose row it fails: sink_ratio at the power bench, and since lna_buffer was drawn at buffer_alone_current on the buffer alone in signoff/lna_buffer.toml, coil_q at model_fit, ld_short at model_gain as its row requires. sink_mirror_one stays on lg_iip3, since aiming a listed miss at a row that it happens to fail would stop it testing the intercept.
     - The closing note's phase times of .ci/run.
   * - P8
     - With a1 from the design and a3 from the netlist's tones, a low-gain-only slip (the route to lna_decap typed 0.4n) passes model_gain, which is high gain at tt.
     - test gap
     - The model bench prints both modes' gain error at its corner and the model's low-gain a1 against the tones' own, held at every corner.
     - Rows lg_model_error and lg_a1_agreement at every corner. With the route typed 0.4n the low-gain error read 1.97 dB at tt (design notes).
   * - P10
     - A comparison that refuses on a difference turns a slip into a crash, a span taken from the run being judged meets 0.5 dB by construction, and a value typed into both the netlist and the model hides a wrong re-centring in both.
     - test gap
     - Differences are printed, never refused. The span is fixed at 0.1 to 10 GHz. The gate estimate is derived from its equation, and the drain tank's peak is printed as the check of the stated Ld.
     - The fault ld_short caught by a failing row, and hg_drain_peak_ghz in the datasheet's model table.
   * - R30
     - The reduction of the 60 ns tones spread by 0.2 dB: the shipped regression on the gate-bias offset gave -1.82 dBm (ss_hot) and -1.79 dBm (tt), the mean of the windows -2.02 and -2.02, the last window -2.04 and -2.04, and the offset rose by about 0.3 uV a window. sink_mirror_one's -5.91 dBm lay inside the spread.
     - risks lg_iip3
     - The three reductions are kept by name and compared with long tones of 840 ns at tt (at the bench's tolerances and at reltol 1e-6) and with two tones at ss_cold with and without sink_mirror_one. The last window agreed best and is the bench's reduction. The remaining spread is stated in the datasheet as the intercept's uncertainty.
     - ``make tone-records`` (doc/records/tones.txt) and tests/test_tones.py. The known-answer cases of the mean and the last window with the gain tied to an undecayed offset are listed misses in signoff/pending.
   * - P9
     - A 400 ns tone is 2.9 time constants of the 140 ns gate feed, near reltol at 0.2 dB of intercept, and two levels fit a1 and a3 exactly, so it cannot decide the reduction.
     - test gap
     - Known-answer pytest cases for each reduction (a synthetic cubic with a decaying offset and the drift seen), long tones of 840 ns at three levels as a record, and two tones at ss_cold with and without sink_mirror_one. No reduction was chosen for catching the fault.
     - tests/test_tones.py and ``make tone-records``.
