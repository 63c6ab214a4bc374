==============================
ampquadlo design review table
==============================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. Each finding below is named R1 to R12 as
in the review of the plan. Table 1.1 gives the failing case, the severity, the
fix and the test or run that covers it now. A run named "tune" or "loop" is the
signoff bench of that name on the schematic.

.. list-table:: Table 1.1  Findings R1 to R12
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A 45 MHz band step with a 60 MHz varactor span leaves 8 to 10 MHz of
       overlap at the slow corner, where cap_cmim grows the step and the
       varactor span shrinks.
     - serious
     - Step near 48 MHz and a span of at least 82 MHz over 0.25 to 0.90 V.
       The QVCO uses three varactor sections with offset gate biases.
     - tune.overlap_mhz at tt, slow and fast (row band_overlap).
   * - R2
     - Half a band step plus one count needs 0.33 V of vtune at the lowest
       Kvco, so lock lands outside 0.30 to 0.85 V at the slow and fast corners.
     - serious
     - Closer-band rule, the wider span of R1, and the two window
       comparators in vt_preset read after lock. The logic steps one band
       toward the centre and relocks once, else band_fail.
     - vt_preset's block bench (trip points). The logic bench cases at band
       edges and the model's cold start are not built yet and are listed in
       signoff/pending.
   * - R3
     - cap_cmim and wiring move the tank by -3.8/+4.3 % and the QVCO runs
       about 2 % off its tank, so a 2.44 to 2.78 GHz design misses the range.
     - serious
     - Nominal design 2.40 to 2.82 GHz, with the bank sized from the measured
       oscillation frequency.
     - tune.fmin_ghz and tune.fmax_ghz at tt, slow and fast (rows range_low
       and range_high).
   * - R4
     - A two's-complement trim reaches +15 LSB only, and a single Gilbert
       cell's port skew alone can exceed the monitor's offset allocation.
     - serious
     - Offset-binary trim of +-15.5 LSB steering the coupling tails, mon_xor as
       two half cells with exchanged ports, comparator sigma at most 1 mV.
     - The trim reach is measured on the QVCO at tt (see the datasheet's QVCO
       section). The iq bench with mismatch and the logic cases at +-5.8,
       +-6.0 and +-6.3 deg are not built yet and are listed in
       signoff/pending.
   * - R5
     - The four varactors move C2 by up to +-30 % and the PFD's sampling
       costs 4.4 deg, leaving about 46 deg of phase margin at the fast corner.
     - serious
     - R 7.0 kohm, C1 52 pF, C2 2.6 pF in total on vtune (C1/C2 = 20), with
       the model taking C2 as a function of vtune.
     - loop_filter's block bench measures R, C1 and the zero. The loop bench
       measures the QVCO's load on vtune at each corner's lock point: 0.78,
       1.33 and 2.58 pF at tt, slow and fast, so C2 moves well beyond the
       planned 1 pF share at the fast corner's low lock point.
       model.bandwidth_mhz and model.phase_margin_deg are not built yet and
       are listed in signoff/pending.
   * - R6
     - A binary divider count read across the clock crossing can be sampled
       mid-carry and fake a slip of 256.
     - serious
     - Gray-coded counter with a two-flop synchroniser on the reference's
       falling edge.
     - The logic is not built yet. Its cocotb case with divider edges within
       +-20 ps of the reference is listed in signoff/pending.
   * - R7
     - A count-based lock detector accepts a loop railed 5 MHz short, and
       relock repeats forever.
     - serious
     - Phase-based lock from the PFD's in_window flag, the vtune window check
       and at most three relocks before lock_fail.
     - The PFD's block bench checks in_window at +-0.5 and +-2 ns. The logic
       bench's can't-succeed case is not built yet and is listed in
       signoff/pending.
   * - R8
     - A parallel QVCO can run with I leading or lagging Q, and the XOR reads
       both alike, so the trim can converge on the image.
     - serious
     - A lag at the coupling gates (rppd in series with the coupling gates)
       leaves the I-leading mode as the only one with spare gain, and mon_seq
       confirms the sequence after each start.
     - tune.sequence_ok from both signs of start in every band at tt, slow and
       fast (row sequence). The tune bench also prints whether mon_seq agreed
       in every run.
   * - R9
     - The transistor loop run either ends before the lock criterion is met
       with margin, or takes over 30 minutes.
     - serious
     - 20 mV start offset, 1.2 us at 40 points a cycle, and the two-run split
       where a corner still passes 30 minutes.
     - The loop bench prints the CPU time of its transistor run (loop.cpu_s)
       and of its settling run at every corner, and the README records them.
       The whole 1.2 us transistor run took 3023 s of CPU at tt (make
       loop-full) and locked, so CI uses the two-run split at every corner.
   * - R10
     - quad_pass stayed set after writes that change the error.
     - minor
     - Any write to comp_en, BAND or TRIM clears it.
     - The logic is not built yet. Its bench case is listed in signoff/pending.
   * - R11
     - TRIM_AB could not hold c1 and c2, and a synchronous reset never reaches
       the divider clock domain while the QVCO is off.
     - minor
     - TRIM_A and TRIM_B of 5 bits each, and an asynchronous reset of the
       divider domain.
     - The Icarus reset test and the logic case with a large monitor offset
       are not built yet and are listed in signoff/pending.
   * - R12
     - The rounded mean of c1 and c2 can be one LSB (0.42 deg) off, not half.
     - minor
     - Budgeted at one LSB.
     - The iq bench against the stretch row is not built yet and is listed in
       signoff/pending.

2. Cases from a second review
=============================

A second reading of the plan and the specification raised four cases. Each is
kept here with its outcome in Table 2.1.

.. list-table:: Table 2.1  Second review, cases S1 to S4
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - After auto-trim settles, auto_trim is cleared and relock_en kept. A
       loss of lock restarts the sequence with trim at mid-code and skips the
       trim, so STATUS shows locked and quad_pass with about 3.4 deg of error.
     - serious
     - Rule for the logic: quad_pass is cleared at every sequence start, and
       with auto_trim at 0 the QVCO starts with the code held in TRIM.
     - The logic is not built yet. The rule is in the control logic's
       description and the case is listed in signoff/pending.
   * - S2
     - With mon_en cleared, an automatic relock reads an unpowered monitor,
       so the sequence check and the trim fail or pass at random.
     - serious
     - Rule for the logic: the sequencer holds the monitor and mon_seq on from
       QVCO start until the trim ends, and CTRL.mon_en decides only whether
       they stay on. In the circuit, mon_en gates the monitor's bias tap and
       mon_seq's enable, so one output of the logic serves both.
     - The logic is not built yet. The rule is in the control logic's
       description and the case is listed in signoff/pending.
   * - S3
     - A band spans about 82 MHz and the search may leave the target 34 MHz
       from its centre, so about +-7 MHz remains for drift after lock. A
       varactor threshold that moves by 1 mV/K shifts the curve by far more
       over -40 to 125 C, and the window is checked only once.
     - serious
     - The case holds for this design. With band and vtune held, the QVCO
       moves by -20.7 MHz from -40 to 125 C at the slow corner's process and
       supply, against 4.8 MHz of room. The fix at the cause is a varactor
       gate bias that tracks the varactor's threshold instead of a resistive
       ladder from vdd. It is not built yet, so the row stays unmet.
     - The project row held_band_drift, from two more runs of the tune bench
       at -40 and 125 C with band and vtune held, at tt, slow and fast. It is
       listed in signoff/pending with its figures.
   * - S4
     - Bandwidth and phase margin can pass on a Kvco averaged over 0.25 to
       0.575 V while a valid lock point with a local Kvco hump fails.
     - serious
     - Rule for the model: Kvco is sampled at most 0.1 V apart over 0.30 to
       0.85 V in the bands used, and the bandwidth furthest from 2 MHz and the
       smallest phase margin over those points are reported.
     - The model is not built yet. The rule is in the model's description and
       the case is listed in signoff/pending.
