Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. A second review of the plan added three cases. Each finding below keeps its failing case, its severity, the fix taken and the test or run that covers it. "Open" means that the covering run has not been made yet. No limit of the specification was eased.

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
     - iref is 150 uA, MB is 8 fingers of 2 um (16 um) and M1 is 134 fingers, so the ratio is 16.75 and the core takes 2.5 mA at tt. iref has a bench source of its own, so core_ma is the vdd current alone.
     - The power bench with 20 samples at tt (row core_current_mismatch, 2.36 to 2.61 mA) and at ff_cold (2.60 mA). ``make records`` sweeps vdd from 1.62 to 1.98 V at tt and ff_cold (doc/records/core_current_vdd.txt, 2.35 to 2.60 mA).
   * - R2
     - With M3's gate at the filtered pin and M2's gate at vdd, 30 mV between the pin's level and vdd moves the low-gain gain by about 3 dB.
     - risks lg_gain in the chip
     - Two inverters on vdd regenerate the pin and the second drives the M3 gate filter, so both cascode gates sit at vdd in low gain.
     - The pin bench (row lg_pin_level) runs low gain with the pin at 1.98 V on a 1.62 V supply and the reverse, at every corner. The shift is at most 0.004 dB against 0.2 dB. ``make records`` writes the same runs to doc/records.
   * - R3
     - The step between the modes is a ratio, so the low-gain gain inherits the whole high-gain spread. A 5 dB spread plus the step's own does not fit the 6 dB window.
     - blocks lg_gain
     - Rq is a res_high_po, so its spread offsets part of the transconductance spread, and the step tracks Rsh against Rq. The schematic spread is 2.3 dB in high gain and 1.5 dB in low gain over the four corners.
     - The sp bench at every corner (rows hg_gain and lg_gain). The crossings of R7 are open.
   * - R4
     - A gate-voltage gain of 2.5 and a gm/Id near 15 to 20 at -40 C were taken to give a gate-referred intercept of 0.27 to 0.5 V, so -9 to -4 dBm of low-gain IIP3 at ff_cold. A cubic fit at high levels reads clipping.
     - risks lg_iip3
     - The gate-voltage gain is held at 2.3 at tt and 2.5 everywhere by rows of the project's configuration. The gm/Id rule of 12 at -40 C was not kept, see the entry below on M1's length. The cubic fit is to use levels at or below -30 dBm, with the top-level check of safegain.iip3.
     - Rows gate_gain_typical and gate_gain (2.20 at tt, 2.25 at ss_hot). The model bench at ss_cold, ff_cold and ss_hot is open.
   * - M1 length
     - Keeping gm/Id at 12 or less at -40 C with M1 at least 16.75 times a 16 um MB needs L = 0.5 um, and then Cgs alone exceeds the input capacitance that the match needs. The noise figure at tt rose to 4.5 to 5.3 dB in a sweep of the first cut.
     - change to the plan
     - M1 and MB use L = 0.25 um, where gm/Id is 14 to 16 at -40 C. A DC sweep of M1 in its cell, under its cascode and fitted near biases of 2.2, 2.5 and 2.9 mA, gives a gate-referred intercept of 0.60 V or more at every corner (0.71 V at tt), against the 0.27 to 0.5 V that the rule was meant to secure. A sweep of the device alone at L = 0.15 um gave 0.26 V at ff_cold, so the length matters.
     - Row m1_intercept (benches/m1_dc.sp) holds the intercept at 0.5 V or more at every corner. The model bench and its IIP3 row are open.
   * - R5
     - A Q = 10 gate coil loses 1.3 to 2.3 dB. A gate-to-vss MIM raises the noise figure at ss_hot toward 4.5 dB, and single-contacted 5 um fingers would add gate resistance that no figure shows.
     - risks hg_nf
     - No gate-to-vss MIM, M1 fingers of 2 um contacted at both ends. Rq is about 360 ohm in place of the plan's 200 ohm, which cut the noise figure at ss_hot from 4.31 to 4.11 dB. Its 2.8 mS still exceeds the follower's negative conductance of about 1.5 mS, and the least mu stays at 1.10.
     - Noise bench at every corner (3.20 dB at tt, 4.11 dB at ss_hot). The model's gate-resistance estimate is open.
   * - R6
     - The function bench changed mode but printed only the high-gain figure, so a broken steering path passed.
     - cosmetic for the locked rows
     - The M3 gate filter is about 7 ns, the pin is driven from a source apart from vdd, and the bench prints lg_gain_tran_db 140 ns after the edge with the settling time.
     - Rows lg_gain_tran and mode_settle at every corner (60 ns at tt, 75 ns at ss_cold).
   * - R7
     - ss at 1.62 V and 85 C with the passives low is the gain and noise worst case, and no locked corner reached it.
     - risks hg_gain
     - The crossing is now the locked corner ss_hot_rc_low, where every row is judged in CI.
     - Every row at ss_hot_rc_low. ``make crossings`` runs the sp and noise benches at ff, 1.98 V, -40 C with the passives high, at ff, 1.62 V, 85 C and at ff, 1.98 V, 85 C, recorded in doc/records/crossings_schematic.txt and crossings_extracted.txt.
   * - R8
     - About 0.3 pF of pad and ESD at rfin moves the worst S11 from -9 to about -6.6 dB.
     - risks S11 in the chip
     - The datasheet tells the integrator to take the pad capacitance out of C1, which is 0.45 pF.
     - ``make crossings`` runs benches/pad.sp (0.3 pF at rfin, C1 reduced by 0.3 pF) at ss_hot, ss_cold and ff_cold, with rows of the crossings configuration for gain, S11 and mu.
   * - S1
     - An amplitude-only cubic fit sees only the real part of a complex cubic term, so a true IIP3 of -8 dBm with the cubic term at 110 degrees reads about -3.3 dBm and passes.
     - risks lg_iip3
     - safegain.iip3 fits the complex fundamental phasor, with its phase referred to a fixed time, and takes IIP3 from the magnitude of a3 over a1. The model bench must use it.
     - tests/test_iip3.py, with a cubic term in quadrature. The model bench case stands in signoff/pending until that bench exists.
   * - S2
     - In low gain the whole signal current returns through vdd, which is also the load's reference. A 1 nH feed with no decoupling adds its 15 ohm to the 14 ohm of wanted drain impedance.
     - blocked lg_gain
     - The case held. With a 1 nH feed and no decoupling the low-gain gain at tt was +0.8 dB. 40 pF of MIM and 60 pF of damped MIM now decouple vdd inside the IP, and 10 pF plus 20 pF damped decouple vdd_buf. The gates of M2 and M3 are filtered to vss so that the feed's resonance cannot reach them. The datasheet allows at most 1 nH of feed.
     - Every bench feeds vdd and vdd_buf through 1 nH, so rows lg_gain, lg_gain_tran and the mu rows cover it.
   * - S3
     - In low gain M3 joins M2, node x rises and M1 draws more current, while core_ma was judged in high gain only.
     - risks core_current
     - The case held in sign. The power bench prints core_ma in both modes, and the row judges both. The rise is 70 uA at tt, since M1 at L = 0.25 um has a high output resistance.
     - Rows core_current at every corner and core_current_mismatch over 20 samples, both modes.
