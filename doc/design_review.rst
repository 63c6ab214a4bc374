==============================
ampquadlo design review table
==============================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. Each finding below is named R1 to R12 as
in the review of the plan. Table 1.1 gives the failing case, the severity, the
fix and the test or run that covers it now. A run named after a bench (tune,
pump, iq, skew, model, loop, logic) is the signoff bench of that name, on the
schematic, in CI's signoff run. A logic case is a case of the logic bench,
which closes the logic's loops around the loop model.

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
     - Logic cases lock_point_low_edge and lock_point_high_edge (locks at the
       window's edges are accepted), lock_point_above_window and
       lock_point_below_window (one band step, then a lock inside), and the
       cold starts at 80.0, 81.25 and 83.0 MHz. The model bench repeats the
       cold starts around the parameter set fitted at tt, slow and fast.
       The window is now 0.30 to 0.60 V (V6).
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
     - Logic cases r4_trim_plus_5_8 to r4_trim_minus_6_3: with 0.42 deg a
       code, +6.3 deg saturates the search and fails the trim as it must, and
       the other five pass. The iq bench with mismatch at tt, slow and fast
       (iq.quad_pass and iq.error_deg).
   * - R5
     - The four varactors move C2 by up to +-30 % and the PFD's sampling
       costs 4.4 deg, leaving about 46 deg of phase margin at the fast corner.
     - serious
     - R 7.0 kohm, C1 52 pF, C2 2.6 pF in total on vtune (C1/C2 = 20), with
       the model taking C2 as a function of vtune.
     - model.bandwidth_mhz and model.phase_margin_deg at tt, slow and fast,
       with C2 as the filter's own capacitor plus the QVCO's load measured at
       every sampled vtune (0.6 to 2.9 pF), and the PFD's sampling and the
       measured divider delay in the loop gain. The filter was resized (V6).
   * - R6
     - A binary divider count read across the clock crossing can be sampled
       mid-carry and fake a slip of 256.
     - serious
     - Gray-coded counter with a two-flop synchroniser on the reference's
       falling edge.
     - Logic case r6_counter_crossing: divider edges within +-20 ps of the
       reference with old or new bits taken at random, every 256-cycle count
       read 255 to 257 over 4327 reads. A binary counter fails the case.
   * - R7
     - A count-based lock detector accepts a loop railed 5 MHz short, and
       relock repeats forever.
     - serious
     - Phase-based lock from the PFD's in_window flag, the vtune window check
       and at most three relocks before lock_fail.
     - Logic cases band_beyond_top (a target above the top band ends in
       band_fail) and fourth_loss_sets_lock_fail. The PFD's block bench shows
       in_window at 0, +-0.5, +-2, +-5.5 and +-6 ns.
   * - R8
     - A parallel QVCO can run with I leading or lagging Q, and the XOR reads
       both alike, so the trim can converge on the image.
     - serious
     - A lag at the coupling gates (rppd in series with the coupling gates)
       leaves the I-leading mode as the only one with spare gain, and mon_seq
       confirms the sequence after each start.
     - tune.sequence_ok from both signs of start in every band, at vtune 0.25
       and 0.90 V, with the + start also at 0.45 V, at tt, slow and fast (row
       sequence). The tune bench also prints whether mon_seq agreed
       in every run.
   * - R9
     - The transistor loop run either ends before the lock criterion is met
       with margin, or takes over 30 minutes.
     - serious
     - 20 mV start offset, 1.2 us at 40 points a cycle, and the two-run split
       where a corner still passes 30 minutes.
     - The loop bench runs the whole transistor loop from a 300 ps phase step
       at the loop's own lock point for as many cycles as the model says the
       lock criterion needs plus eight, where the CPU that its phase runs
       predict fits in 30 minutes, and the split elsewhere. It prints which
       form ran and the CPU of each run (V5).
   * - R10
     - quad_pass stayed set after writes that change the error.
     - minor
     - Any write to comp_en, BAND or TRIM clears it.
     - Logic case r10_writes_clear_quad_pass.
   * - R11
     - TRIM_AB could not hold c1 and c2, and a synchronous reset never reaches
       the divider clock domain while the QVCO is off.
     - minor
     - TRIM_A and TRIM_B of 5 bits each, and an asynchronous reset of the
       divider domain.
     - The Icarus reset test (no output unknown after reset, with every other
       input at X or Z) and the logic case trim_cannot_succeed (8 deg of error
       and 1.2 deg of monitor offset, TRIM_A and TRIM_B read back).
   * - R12
     - The rounded mean of c1 and c2 can be one LSB (0.42 deg) off, not half.
     - minor
     - Budgeted at one LSB.
     - The iq bench against the stretch row iq_error_stretch, printed at tt,
       slow and fast.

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
     - Logic case s1_frozen_trim_after_relock, and the logic fault
       logic_quad_pass_kept (quad_pass left set at a sequence start), which the
       logic bench catches.
   * - S2
     - With mon_en cleared, an automatic relock reads an unpowered monitor,
       so the sequence check and the trim fail or pass at random.
     - serious
     - Rule for the logic: the sequencer holds the monitor and mon_seq on from
       QVCO start until the trim ends, and CTRL.mon_en decides only whether
       they stay on. In the circuit, mon_en gates the monitor's bias tap and
       mon_seq's enable, so one output of the logic serves both.
     - Logic case s2_monitor_held_through_relock.
   * - S3
     - A band spans about 82 MHz and the search may leave the target 34 MHz
       from its centre, so about +-7 MHz remains for drift after lock. A
       varactor threshold that moves by 1 mV/K shifts the curve by far more
       over -40 to 125 C, and the window is checked only once.
     - serious
     - The case held for the first core: -20.7 MHz from -40 to 125 C at the
       slow corner against 4.8 MHz of room. The varactor gate biases now track
       the varactor's threshold (V1).
     - The project row held_band_drift, from two runs of the tune bench at
       -40 and 125 C with band and vtune held at the preset vtune, at tt,
       slow and fast.
   * - S4
     - Bandwidth and phase margin can pass on a Kvco averaged over 0.25 to
       0.575 V while a valid lock point with a local Kvco hump fails.
     - serious
     - Rule for the model: Kvco is sampled at most 0.1 V apart over 0.30 to
       0.85 V in the bands used, and the bandwidth furthest from 2 MHz and the
       smallest phase margin over those points are reported.
     - The model bench samples the tuning curve 0.075 to 0.1 V apart over 0.30
       to 0.85 V in every band that the search or the window check can leave
       the loop in, and reports the bandwidth furthest from 2 MHz and the
       smallest margin over the samples inside the lock window, with the point
       that gave each. The filter fault filter_resistor_short moves
       model.phase_margin_deg and is caught.
