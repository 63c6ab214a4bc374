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
       (iq.quad_pass and iq.error_deg). make reach with nominal devices
       (schematic): codes 0 and 31 move the error -6.66/+6.40 deg from
       mid-code at slow, -8.76/+8.32 at tt and -9.76/+9.13 at fast, so the
       trim covers +-6 deg at every corner and 0.42 deg a code is the slow
       corner's step.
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

3. Review of the first loop
===========================

The first transistor loop was read as a designer would at its review. Each
finding is named V1 to V7, and Table 3.1 gives its outcome.

.. list-table:: Table 3.1  Review of the first loop, V1 to V7
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V1
     - With band and vtune held, the core moved -20.7 to -22.7 MHz from -40 to
       125 C against 4.8 to 14.9 MHz of room, and pushed at -129 MHz/V,
       because the varactor gate biases came from a ladder off vdd.
     - serious
     - The gate biases come from two shunt regulators, each built around a
       replica of the varactor device fed from the core's own bias, so they
       follow the threshold at about -1 mV/K and the section offsets stay
       flat. The drift is nulled at the preset vtune, 0.45 V.
     - held_band_drift and the pushing at tt, slow and fast (tune)
       (CI's signoff run of commit a684166, schematic): drift -0.36/+2.54/-1.44 MHz
       and drift margin 16.0/7.2/21.6 MHz at tt/slow/fast; pushing -21.3,
       -45.5 and -9.5 MHz/V (was -129 MHz/V at tt).
   * - V2
     - The whole transistor loop settled with vtune 25 mV above the lock value
       of source-held tuning runs, so no fit to those runs could agree with it.
     - serious
     - Every QVCO gain and lock point that the model and the loop bench use
       comes from tuning runs whose vtune is driven through the filter's R and
       C2 from a source at C1's node, each paired with the vtune it settled
       at. The QVCO's start-up leaves vtune about 13 mV above C1's node for
       tens of nanoseconds, which the source-held runs could not show.
     - The loop bench's lock vtune against the whole transistor loop's
       settled vtune (CI's signoff run of commit 7b3c5d7, schematic): the
       whole loop from the phase step settled 5.0 mV above the in-loop lock
       vtune at tt and 4.3 mV above it at slow, where the first loop settled
       25 mV above the source-held value. make loop-full at tt on these
       circuits, from 20 mV below lock (bench of commit 029dd6f, whose
       tuning runs take the loop decks' time step after the start-up's
       ringing): locked, settled 2.5 mV above the in-loop lock vtune, and the
       model within 18.7 % of the transistors' vtune.
   * - V3
     - vt_preset settled in 2.3 us at tt and 2.9 us at slow against a 1.0 us
       start slot.
     - serious
     - A slot of 288 reference cycles (3.5 us at 81.25 MHz, 3.47 us at 83 MHz),
       included in the model's lock time.
     - model.lock_time_us and preset_slot_room_us at tt, slow and fast (model)
       (CI's signoff run of commit a684166, schematic): preset settling 2.02/2.50/1.63
       us, slot room 1.45/0.97/1.84 us, lock time 18.5/18.9/19.0 us.
   * - V4
     - in_window kept its old value at offsets near half a period, because its
       sampling clock came from the input levels.
     - serious
     - A toggle flip-flop on the first pulse edge of every cycle clocks the
       window flip-flop 0.73 to 1.51 ns later, so the flag is fresh every
       cycle. The model samples its window the same way, with the delay
       measured at each corner, and the logic takes the flag through two
       flip-flops.
     - pfd's block bench at 0, +-0.5, +-2, +-5.5 and +-6 ns from both flag
       states at tt, slow and fast, all correct (the old circuit read in
       window at +-5.5 and +-6 ns)
   * - V5
     - The loop bench used the split at every corner although the whole loop
       from a phase step at its own lock point fits in 30 minutes.
     - minor
     - The bench predicts the whole run's CPU from its phase runs and runs it
       whole where it fits, with the split kept for a corner where it does
       not. It prints which form ran.
     - loop.locked, form_whole and the CPU of each corner's run (loop)
       (CI's signoff runs, schematic): on commit a684166 the whole run was
       predicted at 2396/3664/3513 s of CPU at tt/slow/fast, so every corner
       ran the split, and each was locked; on commit 7b3c5d7 at 1522/1646/
       2066 s, so tt and slow ran whole (1818 and 2270 s, both locked) and
       fast the split. The prediction now takes 1.4 times the phase runs'
       CPU rate, which those two whole runs measured.
   * - V6
     - Kvco of 173 to 189 MHz/V against 150 and 0.78 to 2.58 pF of varactor
       load left bandwidth and margin on their limits. On the new core Kvco
       falls from about 240 MHz/V at 0.45 V to 80 to 90 MHz/V at 0.85 V, so
       the model gave 0.89 to 3.29 MHz over the old window and the corners.
     - serious
     - The lock window moved to 0.30 to 0.60 V with the preset at 0.45 V, and
       the loop was designed on the measured gain and load: R 6.0 kohm, C1
       60 pF, C2 0.6 pF and the pump's reset code 00 (300 uA at tt).
     - model.bandwidth_mhz and model.phase_margin_deg at tt, slow and fast,
       with bandwidth_room_mhz and phase_margin_room_deg (model)
       (CI's signoff run of commit a684166, schematic): bandwidth 2.24/1.54/2.44 MHz,
       0.36/0.14/0.16 MHz inside its limits; phase margin 60.5/61.9/58.6 deg,
       10.5/11.9/8.6 deg over 50.
   * - V7
     - The loop bench chose its band by a rule of its own and ran a check at
       the top of band 4, where it failed.
     - serious
     - The loop bench keeps the band that the logic's closer-band search keeps
       for 81.25 MHz, from the measured band frequencies at the preset vtune,
       and starts at that band's in-loop lock point. Locks at the window's
       edges (0.30 and 0.60 V since V6) are covered by the pump bench's
       currents there and by logic cases.
     - loop.band (loop); pump.mismatch_pct at 0.30, 0.45, 0.575 and 0.85 V
       (pump), at most 3.97 % in CI's run of commit a684166; logic cases
       lock_point_low_edge and lock_point_high_edge (lock points just inside
       the window) and lock_point_above_window and lock_point_below_window
       (the window check's band step), all passing.

4. Review of the work that follows
==================================

One reading of the plan of the next three pieces of work looked for faults
between them. Table 4.1 keeps its findings W1 to W5.

.. list-table:: Table 4.1  Review of the work that follows, W1 to W5
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - W1
     - Magic writes one device a finger, so the extracted core grows from 80
       to about 690 devices and its benches slow 2 to 3.6 times.
     - serious
     - The loop bench keeps both forms and chooses per corner from measured
       CPU. The device count and the CPU of each bench are taken before the
       drawn core's benches are budgeted.
     - The drawing of the QVCO core, which is the next piece of work. Until
       then the loop bench prints which form ran and each run's CPU.
   * - W2
     - A 0.6 us iq run can end with quad_pass unwritten.
     - serious
     - The iq run ends a few cycles after the trim ends plus the 20 LO cycles
       it measures, with the cycles a reading set from the monitor's measured
       settling, and prints its length.
     - iq.run_us (iq) (CI's signoff run of commit a684166, schematic): 0.4075 us, ending a reference
       cycle after quad_pass is written, at three reference cycles a reading.
   * - W3
     - A pump slip that only shares charge leaves the spur 18 dB inside its
       limit, so no row catches it.
     - minor
     - pump.mismatch_pct is a project row held to 5 %.
     - pump_mismatch at tt, slow and fast (pump). The circuit fault aimed at
       it comes with the last piece of work (logic to GDS, crossings and the
       datasheet), and stands as fault_circuit in the pending list.
   * - W4
     - A stale in_window cannot be mended in the logic.
     - serious
     - Mended in pfd (V4).
     - pfd's block bench.
   * - W5
     - The work was ordered against its dependencies.
     - minor
     - Circuit repairs, the model's fit, the logic, lock time, the loop's gain,
       the loop bench, the pump, then the iq and skew benches.
     - The order of this work.

5. Review of the logic, model and corners
=========================================

The control logic, the model and the rows at three corners were read as a
designer would at their review, with held-out runs of the project's own benches
that changed one thing each. Table 5.1 keeps the findings X1 to X5. A run
named "final" is a signoff sim run of that bench on the circuits of this
section's fixes, schematic.

.. list-table:: Table 5.1  Review of the logic, model and corners, X1 to X5
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - X1
     - The tune bench judged range and overlap at 0.25 and 0.90 V, outside
       the 0.30 to 0.60 V window in which the logic accepts a lock. Inside the
       window band 7 reached 2.6732 GHz at slow (0.12 % above range_high) and
       band 0 2.5201 GHz at fast (0.8 % under range_low).
     - serious
     - The tune bench reads range, overlap and sequence at the window's edges,
       and the held-band room from a lock at either edge to the pump's
       compliance limits. The bank and the varactor sections grew 1.25 times
       in area, the fixed capacitance fell from 913 to 820 um2 and the bank
       switches grew 1.9 times (failure note 1.13).
     - range_low, range_high, band_overlap, sequence and held_band_drift
       (tune) at every corner. Final runs: band 0 at the low edge 2.4797 GHz
       at fast, band 7 at the high edge 2.7445 GHz at slow, both more than 2 %
       inside the limits, overlap at least 20.1 MHz.
   * - X2
     - At 0.4 mA a tank the compensation changed a 4-LSB coupling-tail
       imbalance by 1.10 times and a tank or core-tail mismatch by nothing,
       and a stronger branch takes its share of every trim step.
     - serious for the product's claim
     - A 3.7 mA branch with a diode matched to sc, the trim LSB at 80 uA and
       the coupling tail lowered to 0.13 mA, sized together from
       deterministic injected mismatches at three corners (failure note 1.14).
     - make compensation and make reach at tt, slow and fast (README), the
       power row, and the iq and skew rows with mismatch.
   * - X3
     - The split's check run left the transistors' vtune 2.3 to 3.2 mV above
       the model's at tt and up to 5.7 mV at slow.
     - minor
     - Third attempt: the load on vtune measured with the QVCO oscillating and
       the lock point from a settled 42 ns run. The load moved by under
       0.08 pF and the row stays unmet (failure note 3.13).
     - model_agreement (loop) at every corner: 36.1 % at tt (split), 18.8 %
       at slow and 16.9 % at fast (whole loop) in CI's run of commit 27f4cbe,
       listed in the pending list.
   * - X4
     - An edge 343 ps from the timing run's stopped the loop bench, and the
       drawn core will move the QVCO's phase at the divider's release.
     - serious
     - Every run after the timing run releases the divider mid-way through a
       low phase of the first stage's clock (failure note 3.12).
     - The loop bench at every corner. With the timing run's release moved by
       half a QVCO period at tt the release moved by 0.6 ps and the start
       stayed 0.70 mV from the lock vtune.
   * - X5
     - CI took 58 to 78 minutes against 60, and the drawn core will slow every
       bench that holds it.
     - serious
     - make signoff runs the configurations side by side, and the README
       records each bench's CPU with CI's time.
     - The CPU report that CI prints, and the README's CPU table. CI's run of
       commit 27f4cbe took 61 minutes, which stands in the pending list as
       ci_time.

6. Review of the work that follows the logic, model and corners
===============================================================

One reviewer read the next three pieces of work (the core made final, the core
drawn and extracted, and the flow, crossings and release) against the plan.
Table 6.1 keeps the findings Y1 to Y5.

.. list-table:: Table 6.1  Review of the work that follows, Y1 to Y5
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Y1
     - vt_preset's window taps are a quarter and a half of vdd, 0.285 to
       0.570 V at slow and 0.315 to 0.630 V at fast, while the benches and
       the fit took 0.30 to 0.60 V. At 0.570 V band 7 read 2.6673 GHz at slow.
     - serious
     - The edges are read at each corner from an operating point of
       vt_preset, in one function that the tune bench, the fit and the lock
       points share (failure note 7.9). The pump's reference units fell from
       5 to 3.85 uA for the wider span's Kvco (failure note 6.11).
     - The tune rows at each corner's own edges, and bandwidth, phase_margin
       and lock_time (model) at every corner.
   * - Y2
     - A compensation strong enough to matter halves the trim's step with
       comp_en high, so the DAC that keeps the reach steps about three times
       as far with comp_en low, while the model's trim gains were stated.
     - serious
     - comp_en low is a test mode in which quad_pass is never set, and
       trim_gain, trim_gain_off and comp_off_gain are fitted at every corner
       by the model bench.
     - Logic case comp_en_low_trims_without_pass, and the fitted gains that
       the model bench prints at every corner.
   * - Y3
     - Magic's netlist of the core has about 950 devices, and a merge that
       drops rfmode loses some 13 % of Kvco.
     - serious
     - Not a fault of this work.
     - The drawing of the QVCO core, which is the next piece of work.
   * - Y4
     - The co-simulated trims sit near their floor and the configurations ran
       in series, so 45 minutes could not be reached.
     - minor
     - The configurations run side by side, and the bars are 60 minutes on
       the schematic and 90 with the drawn core and the flow.
     - The README's CPU table and CI's time.
   * - Y5
     - The passive crossings must be slow transistors with bcs passives and
       fast transistors with wcs passives.
     - minor
     - Not a fault of this work.
     - The crossings of the last piece of work (logic to GDS, crossings and
       the datasheet), listed as crossings in the pending list.

7. Findings read again on the extracted core
============================================

The findings that the drawn core could reopen were run again on the project's
merged extraction of the core, which every bench with the core now simulates.
Table 7.1 gives each with the run on the extracted core. The sizes of the
fixed and bank capacitors were set from the first extraction's shift (failure
note 9.6), and every figure below is from the netlist that CI simulates.

.. list-table:: Table 7.1  R3, V1, W1, X1 and Y3 on the extracted core
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R3
     - Wiring moved band 0 at the window's low edge down by 2.5 % and band 7
       at the high edge by 5.7 % at tt on the first extraction, so band 7
       would have missed 2.67 GHz at slow.
     - serious
     - Fixed capacitors 20.25 to 19.10 um a side and the bank steps made
       binary again with the switch nodes' wiring counted. Band 0 at the low
       edge is 2.37753/2.28380/2.48149 GHz and band 7 at the high edge
       2.81032/2.70656/2.91830 GHz at tt/slow/fast, so range_low keeps 2.4 %
       and range_high 1.4 % to spare.
     - The tune bench at tt, slow and fast (signoff sim, extracted core,
       commit bbe4d7e's circuits), and range_low and range_high in CI.
   * - V1
     - The held band's drift could grow with the drawn core's wiring on the
       varactor gates.
     - minor
     - None needed. Room less drift is 9.82/7.00/12.47 MHz at tt/slow/fast.
     - The same tune runs, and held_band_drift in CI.
   * - W1
     - Magic's netlist holds 1515 MOS lines against the schematic's 88
       instances.
     - serious
     - ampquadlo/measurement/merge.py merges the parallel fingers (89 MOS
       lines, the DAC's dummies being the 89th) and keeps the 1447 parasitic
       capacitors, so no bench needs more devices than on the schematic.
     - The device counts and the CPU table of the README.
   * - X1
     - Coverage inside the lock window with the drawn core.
     - serious
     - Measured at each corner's own window edges, with the smallest overlap
       13.21 MHz at slow and held-band room less drift at least 7.00 MHz.
     - The tune rows in CI.
   * - Y3
     - Sizing on one extracted netlist while CI simulates another.
     - serious
     - Every sizing and record of this work uses the merged netlist that CI
       simulates. One varactor section swings 112.8 fF over the lock window on
       the schematic, 115.2 fF on Magic's netlist and 108.0 fF on the merged
       one, with rfmode and pre_layout kept.
     - make varactor-cv (tt, commit c9498d6) and failure note 9.5.

8. Findings read again for the flow, the last fault and the crossings
======================================================================

The findings that the control logic's flow, the second circuit fault and the
crossings of the specification's ranges close are given in Table 8.1, each
with the run that covers it.

.. list-table:: Table 8.1  R6, W3, Y4, Y5 and the divider clock of the flow
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R6
     - The Gray count crosses from div_out into the reference's falling-edge
       flip-flops, and a crossing left unconstrained by the flow could skew
       its bits by more than a divider period.
     - serious
     - The crossing is bounded at one divider period with clock latency
       ignored and no hold check, in both directions, and no same-domain
       path is excluded. The longest Gray bit takes 0.34 ns against the
       9.97 ns bound at slow.
     - The flow bench (setup and hold rows at slow and fast, with a 5 %
       derate) and the logic case r6_counter_crossing.
   * - W3
     - A pump slip that only shares charge leaves the spur 18 dB inside its
       limit, so no row catches it.
     - minor
     - The fault pump_replica_short draws the DN servo's replica source
       0.5 um long, the length of the PMOS replica beside it, in place of the
       pump's 3 um. The servo then biases the pump for a stronger replica and
       DN falls to about half of UP. Exchanging the servo's inputs was tried
       first and turns it into positive feedback, which rails or latches with
       the sweep's order and can crash the bench, so it makes no reliable
       catch.
     - pump_mismatch reads 57.6 to 65.0 % over the four samples at tt with
       the patch against 1.3 to 3.8 % without, while the spur stays met
       (-47.5 dBc at worst), and CI's fault run.
   * - minor
     - The flow's divider clock must come from the final core's top
       frequency at fast, not from an earlier core's.
     - minor
     - flow/div_clock.json is written by make div-clock from the tune
       bench's range_high at fast in a signoff run on the extracted core
       (2.91830 GHz), and the SDC reads the period from it, 10 % faster.
     - The flow bench reads the record at every run.
   * - Y5
     - Slow transistors with bcs passives carry about 1.5 times the
       constant-gm current, which squeezes the trim DAC's cells and the
       coupling tails, and fast transistors with wcs passives about two
       thirds, the small swing that once stopped div_cml.
     - minor
     - None needed. At the four crossings (slow and cold, fast and hot at
       1.14 V, slow with bcs passives, fast with wcs passives) the trim
       reaches at least -6.98/+6.58 deg, every range row and the held-band
       margin are met (smallest overlap 12.77 MHz and margin 3.35 MHz, both
       slow with bcs passives), the nominal pump mismatch stays under
       0.52 % (0.62 % with the pump's lower unit of M2), and div_cml
       divides by 2 within 0.0001 with at least 0.247 V of output swing.
     - make crossings (commit a9480fd, extracted core), the pump bench at
       each crossing again on commit b207027, and the crossings document.
       No case is kept as a CI row, because none missed.
   * - Y4
     - With the flow bench and the last fault added, CI could pass the 90
       minutes allowed with the drawn core and the flow.
     - minor
     - None needed. The configurations run side by side, and the flow bench
       takes 365 s of CPU on two threads beside the analog benches.
     - CI's run of commit 646b215 on a clean clone: 50 minutes, 16,931 s of
       bench CPU, with the CPU table in the README.

9. Findings on the model agreement
==================================

The fourth attempt at the model's agreement with the transistor loop found
the causes listed in Table 9.1 (M1 and M2), and one of them moved the loop gain. Each is
given with the run that covers it.

.. list-table:: Table 9.1  The first cycles after the phase step, and the pump's gain
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - At tt the check run's vtune rose 7.4 mV in the first cycle after the
       300 ps phase step against the model's 5.2 mV, while its edge offset
       corrected 6 to 9 ps more slowly over cycles 1 to 4, and the model
       missed the agreement row by 31.91 % against 20 %.
     - serious
     - Three causes, each measured (failure notes, 3.16). vtune carries about
       10 mV peak to peak of ripple at harmonics of the QVCO frequency, and
       the bench read it with one sample, 4.3 mV high at the first edge; it
       now reads vtune and C1's node at each edge from whole periods of d2
       with the trend between the halves. The PFD and pump's net charge a
       cycle is not linear in the offset; the model takes the edge charge
       from a table of nine ripple runs. vt_preset's 195.7 ns low-pass loads
       vtune with 2.00 pF through 97.7 kohm; the model now carries it.
     - The loop bench at every corner in CI (model_agreement: 6.30, 7.82
       and 5.48 % in CI's run of commit 2eb4e0d) and make loop-full at tt
       (6.45 %, commit 1b0f8fd).
   * - M2
     - The loop gain took the pump's current as the PFD and pump's gain,
       while about the static offset the net charge grows 1.4 to 1.5 times
       as fast with the offset, so the bandwidth was understated by about a
       third and reached 3.34 MHz at fast once counted.
     - serious
     - The loop gain takes the net charge's slope at the static offset, and
       the pump's reference unit is 0.7 of its former current (failure
       notes, 3.17).
     - The model bench's bandwidth, phase_margin and lock_time rows and the
       pump bench's spur and pump_mismatch rows at every corner in CI
       (bandwidth 2.269, 1.663 and 2.529 MHz and mismatch at most 4.48 % in
       CI's run of commit 2eb4e0d).

10. Findings on the drawn core's wiring
=======================================

A review of the drawn core read its layout script and the kit's LEF and found
five faults that the capacitance-only extraction cannot show. They are named Z1
to Z5 as in that review (its section 7). Table 10.1 gives each with its failing
case, the fix and the run or test that covers it. Z10 and Z11 are in section
11, and Z6 to Z9 in section 12.

.. list-table:: Table 10.1  Findings Z1 to Z5
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Z1
     - Each coil port reached its tank over a 0.6 um Metal4 row about 100 um
       long, 31 to 44 ohm from port to devices against the coil's own
       3.2 ohm of loss. On a resistance-and-capacitance extraction of that
       GDS the core did not start at tt or slow in band 0 or 7 (swing under
       0.1 mV against 0.49 to 0.90 V without wire resistance).
     - serious
     - Tank rails on TopMetal2, 30 um wide, from the core and coupling pairs
       past the capacitors to the coil ports at their lower ends. The layout
       script states the wiring's loss in the coil's loop from its squares and
       cuts at the kit's LEF values and fails above a tenth of the coil's
       loss, 0.318 ohm; the drawing holds 0.309 ohm (failure notes, 9.8 and 9.13).
     - make layout's budget check, tests/test_layout_budget.py with the
       planted patch tank_rail_narrow (the build fails at 0.941 ohm), and make
       resistance at tt and slow in bands 0 and 7: the core starts in every
       run, but its swing falls 13 to 35 % against 10 % asked, which stays in
       the pending list after three attempts (failure notes, 9.13 to 9.15).
   * - Z2
     - One supply pin at the end of a 2 um bus: the Q tank's tap about 87 mV
       below the I tank's by hand estimate, and the tails' common nodes 18 mV
       apart on the resistance-and-capacitance extraction.
     - serious
     - vdd and vss on TopMetal2 trunks fed at the centre line and tee'd to
       each tank's column, the shared blocks fed by stems down the centre
       line. The script computes each tap's drop and fails above 20 mV to the
       farthest device or 0.5 mV between the taps (15.65 mV and 0.000 mV at
       the largest currents).
     - make layout's budget check, and the tails' currents in make resistance:
       I and Q within 0.001 mA, but 9 % under the capacitance-only figure.
       The tail bias taken at each tank from a local diode was built and run,
       and taken out again, because it left the tails 3 % lower at slow and
       0.5 to 0.8 % apart, with the I/Q error at code 16 doubled; the deficit
       lies in the tail row's own source wiring (failure notes, 9.9, 9.14 and
       9.15).
   * - Z3
     - Wires at 2 to 10 times the LEF's DC limits (18 mA on 2 um of Metal4,
       4 mA on 0.62 um tail straps, 2.5 mA through one cut).
     - serious
     - Every strap, column and cut array sized from the largest DC current at
       125 C (layout/currents.py over ss, tt and ff and the hot crossings),
       and the build fails on any over the limit; the core pair, the coupling
       pair and the compensation diode drawn with more fingers so that each
       Metal1 strip holds its share.
     - make layout's budget check (1272 wires and cut arrays held) and
       tests/test_currents.py (failure notes, 9.10).
   * - Z4
     - The compensation's 3.9 to 4.3 factor was measured on the trim DAC's
       own step, because its diode sat on sc at DC and divided every step;
       on real mismatch it gave 1.06 to 1.15, and the seed thesis's own case
       was never run.
     - serious
     - The branch reaches sc through a cap_cmim; runs of a coupling
       transistor one finger wider showed no size that lowers its error, so
       the branch is the smallest that keeps the structure (0.4 mA) and the
       DAC steps 31 uA, with at least 6.04 deg of reach in both comp_en states
       at slow (failure notes, 1.15).
     - make compensation at tt, slow and fast (the seed's case before and
       after the co-simulated trim, in degrees and in codes, at three branch
       sizes since Z16), in the datasheet's section 5. The tank skew, the
       core tail and make compensation-samples were run on commit 5fdf231
       and not again with the settled readings of Z17.
   * - Z5
     - Off bank switches at 1.65 V gate to drain at fast in band 7, and, found
       with the kit's check on, the core and coupling pairs' junctions to
       their wells on vdd at up to 1.82 V, since the tank swings below ground.
     - serious
     - Off switch drains held at 0.6 vdd, and the core and coupling pairs in
       wells on their own sources (failure notes, 9.11).
     - Project row device_limits: the tune bench runs the kit's operating-area
       check at every corner on band 7 at the window's edge, band 7 at 0.90 V
       and its run of largest swing, and counts its warnings (0 at every
       corner).

11. Findings on the pump's servo and the lock window
=====================================================

A read of the analog blocks outside the core, with short simulations of its
own, found two faults that the rows could not see. They are named Z10 and Z11
as in that review (its section 7). Table 11.1 gives each with its failing case,
the fix and the run that covers it.

.. list-table:: Table 11.1  Findings Z10 and Z11
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Z10
     - The DN servo had two high-impedance nodes, nbias and the replica node
       xr, and crossed over past xr's pole with 10 deg of margin or less
       (-4.25 deg at slow_cold). PFD, pump and filter at zero net charge with
       vtune at 0.50 V at slow_cold held a limit cycle of 2.26 mV at 29.7 MHz
       on vtune, 27.8 dB above the tone at fref.
     - serious
     - 52 kohm in series with 3.75 pF from nbias to xr, so that nbias stays
       the one pole through crossover: 66 to 75 deg of margin at every corner
       and crossing over vtune 0.25 to 0.90 V. pump_mismatch from currents
       held for 1 us, and the pump bench reads the largest tone below fref
       (failure notes, 6.13).
     - Project row pump_servo (Middlebrook loop gain at four vtunes, at least
       45 deg), the pump bench at the crossings, and make servo-case
       CORNER=slow_cold VTUNE=0.50 (-44.2 dB after).
   * - Z11
     - The window comparators were near-minimum StrongARMs. Under 16
       mismatch samples at slow their trips spread 8.8 mV sigma on the high
       side and 6.2 mV on the low side (8 samples gave the review 13.3 mV),
       which at 3 sigma would take the smallest overlap at slow under 10 MHz.
     - serious
     - A static preamplifier in front of each StrongARM and wider ladder
       resistors: trip sigma 1.17 and 1.81 mV at slow. The window's edges come
       from the comparators' trip run at each corner, and the range rows take
       a 3 sigma allowance from the sampled record, inward for range and
       overlap and outward for the held band's room (failure notes, 6.14).
     - make window-samples (16 samples at every corner and crossing) and the
       tune bench's range rows with the allowance (band_overlap 11.41 MHz at
       slow against 10 MHz).


12. Findings on the model agreement, the loop gain and the logic's inputs
=========================================================================

The same review found four faults in the model agreement, the loop gain and
the logic's inputs. They are named Z6 to Z9 as in that review (its section 7).
Table 12.1 gives each with its failing case, the fix and the run or test that
covers it.

.. list-table:: Table 12.1  Findings Z6 to Z9
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Z6
     - CI's loop bench compared the model with the transistors on a 300 ps
       phase step from the lock point, where the edge offset never crossed
       the static offset, and judged vtune alone over its 7 to 9 mV
       excursion.
     - serious
     - The whole run starts 15 mV above the in-loop lock vtune with the phase
       step kept, runs 32 reference cycles, past the far side's largest
       offset (formerly as many as 30 minutes of CPU held), and the row takes the worse of the vtune share
       and the edge offset share. The edge table's sweep reaches -480 ps at
       the sources. Lock is judged on the settling run where the whole run
       stops short of it. make loop-full keeps its step from below.
     - loop.agreement_pct at every corner, with agreement_vtune_pct and
       agreement_offset_pct printed 12.18, 10.47 and 17.86 % at tt, slow and fast, the offset reaching -58.9 to
       -69.4 ps (CI's run of commit 33b0d03).
   * - Z7
     - The model reproduced a start-up drift of 0.36 to 0.65 MHz that the
       decks' own start made.
     - moderate
     - The closed deck's slow nodes start from the end of a long held run
       (make loop-start). The drift stayed, because the tank's start from a
       50 mV kick moves the varactor gates' mean and with it the taps
       (failure notes, 3.21). The model keeps the drift of a held run started
       as the closed deck is, and the figure without it is printed.
     - Project row start_drift (at most 0.05 MHz), on the pending list at
       0.497, 0.237 and 0.492 MHz at tt, slow and fast (CI's run of commit
       33b0d03).
   * - Z8
     - The bandwidth at fast had 2.7 % of room to its limit, with the
       detector's gain an average slope, the comparators' low-pass left out
       of the loop gain and the stepped bands left out of the lock points.
     - serious
     - The local gain from ripple runs 10 ps either side of the zero-charge
       offset at the window's edges and middle, the low-pass as a series R-C
       on vtune in the loop gain and the noise loop, the stepped bands among
       the lock points, and the pump's unit raised to 3.2 uA (failure notes,
       3.20). The whole run's own detector gain is printed beside the model's.
     - Project row bandwidth_room (at least 8 %), the bandwidth and
       phase_margin rows room at least 11.70 %, at fast, phase margin 56.9 deg at worst (CI's
       run of commit 33b0d03).
   * - Z9
     - With comparator outputs changing within 100 ps of the edge that fires
       them, logic that read comp_out on mon_comp's own rising edge took an
       unknown trim code (01X10) in the case z9_comparator_edges.
     - serious
     - comp_out captured by one falling-edge flip-flop in trim_search, vt_low
       and vt_high by one rising-edge flip-flop each in the sequencer, and
       their input delays set per port and edge from make comparator-delay's
       runs at slow and fast (failure notes, 8.5 to 8.7).
     - The logic case z9_comparator_edges and the flow's setup and hold rows
       (comp_out's capture 3.36 ns of setup slack at slow).


13. Findings on the drawn core made real
========================================

A review of the drawn core's budgets, the compensation's cases and the trim's
readings (its section 9) found the faults below. They are named Z12 to Z18 as
in that review. Table 13.1 gives each with its failing case, the fix and the
run or test that covers it.

.. list-table:: Table 13.1  Findings Z12 to Z18
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Z12
     - The sci and scq lines (0.6 um Metal4) and each group's one or two
       Via3 cuts onto a line were outside the current ledger, with 1.71 mA
       at the end codes against 1.2 mA for the line and 0.8 mA for two cuts.
     - serious
     - Every line of the top cell and every group's cut array onto it is
       sized from its net's current with the script's 0.8 margin and held in
       the ledger; sci and scq are 4 um wide (failure notes, 9.16).
     - The patch sci_bus_narrow, which draws sci 0.6 um wide, fails the
       layout build (tests/test_layout_budget.py); 1416 wires and cut arrays,
       none over the limit. The trim's reach at codes 0 and 31 on the
       resistance extraction was not run.
   * - Z13
     - The drop budget stopped at the middle of the supply column, leaving
       out the core tail's own 70 um source strap fed from one end, against a
       loose 20 mV limit; the tails ran 9 % short on the resistance extraction.
     - serious
     - The drop is solved as a network to every finger of every supply row,
       straps and cuts included; the core and coupling tails' source straps
       are fed from both ends over TopMetal1; the limit is 4.01 mV, 2 % of
       the core tail's current at its most sensitive hot corner, from make
       currents' copy of the tail (failure notes, 9.16).
     - make resistance at tt and slow: the farthest tail finger sits 1.40 to
       1.52 mV below the pin against the budget's 1.90 to 2.06 mV, and the
       tails run 1.1 to 1.4 % short.
   * - Z14
     - The tank budget followed the core pair's drains alone and read under
       10 % of loss while the swing at slow in band 0 fell 30 %.
     - serious
     - The core pair's source and gate paths are in the budget (0.308 against
       0.318 ohm), the sources are joined by their own bar, and the I tank's
       port impedance on the resistance extraction is printed beside the
       budget. The swing's fourth attempt raised it by 8 to 17 % but left it
       7 to 19 % short (failure notes, 9.17).
     - make resistance in bands 0 and 7 at tt and slow; resistance_swing
       stays pending after four attempts (worst 0.81 at slow, band 0).
   * - Z15
     - The I and Q tap check took both taps from mirrored positions with
       identical currents, so it could not fail.
     - moderate
     - Each tank's tap is computed from its own drawn path with the device
       currents at trim codes 0, 16 and 31 (0.004 mV apart at most), and
       make resistance reads core_symmetry on the resistance extraction.
     - make resistance at tt, slow and fast: core_symmetry read -0.768,
       -1.045 and -0.534 deg, past 1.0 deg at slow. vtune's line, fed from its
       left end, was the cause (failure note 9.18); fed from the centre line
       and widened it reads +0.034, -0.030 and +0.051 deg.
   * - Z16
     - One coupling finger in twelve gave 0.26 to 0.30 deg before trim and
       the branch moved the source node's impedance by 5 to 11 %, so no
       effect could be resolved.
     - serious
     - The case is one coupling transistor four fingers wider (33 %, 0.67 to
       0.91 deg before trim), run at branches of about 0.4, 1.6 and 4 mA with
       comp_en high and low at every corner, before and after trim, with
       the impedance at the second harmonic beside each. No size lowered the
       error (comp_en high 1.5 to 17 % worse), so the branch stays at 0.4 mA
       (failure notes, 1.16). The sensitivity is 0.023 to 0.029 deg a
       percent against 8.2 from the seed thesis.
     - make compensation BRANCHES="1 4 10" (Table C.6 of the datasheet).
   * - Z17
     - Readings at 24 points a cycle, held runs stopped at 40 ns and a final
       code held about 25 ns made a search and a held run differ by up to
       0.15 deg.
     - moderate
     - Readings at 40 points a cycle, held runs of 120 ns, the final code
       held three reference cycles against a measured 24.8 ns of settling,
       and the last two windows required to agree within 0.02 deg (failure
       notes, 1.17).
     - make settling at slow (a search and a held run at code 14 agree within
       0.011 deg); the iq and skew benches fail on a drift over 0.02 deg;
       tests/test_iq_trim.py and tests/test_iq_cases.py.
   * - Z18
     - The trim is set once after lock and moves by about 0.06 deg a code
       trimmed between 27 and 125 C.
     - moderate
     - Not built yet: a tracking mode is later work.
     - Nothing yet.


14. Findings on the delivered netlists
======================================

.. list-table:: Table 14.1  Finding N1
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - N1
     - The pump's netlist held Vservo, a zero-volt source for the servo bench.
     - minor
     - Gates on xr; the servo deck breaks its own copy (failure notes, 6.16).
     - tests/test_circuit_elements.py; pump bench at tt.
