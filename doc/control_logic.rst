===========================
ampquadlo control logic
===========================

1. Design
=========

The control logic is synthesisable SystemVerilog in rtl/, one module a file, with
ampquadlo_ctrl as its top. Every register is clocked by the rising edge of the
reference (ref) and reset asynchronously by rst_n. The one exception is the divider
edge counter. It counts in Gray code on div_out and is reset by div_rst_n, a
flip-flop output that rst_n also clears, because div_out has no clock while the QVCO
is off. The count is read through two flip-flops on the falling edge of ref and
converted to binary there, so a read is the old or the new count and a window count
is off by one at most. The port that carries the reference is the escaped
identifier ``\ref``, because ``ref`` is a keyword of SystemVerilog. The modules are
listed in Table 1.1.

.. table:: Table 1.1  Modules

   ==============  ========================================================
   module          function
   ==============  ========================================================
   ampquadlo_ctrl  top level and the choice of codes in use
   ctrl_regs       register block on the reference bus
   sequencer       start-up, lock, window check and relock sequence
   band_search     3-step binary band search and closer-band pick
   count_window    divider edges over 256 reference cycles
   div_counter     9-bit Gray counter clocked by div_out
   count_sync      falling-edge synchroniser and Gray-to-binary conversion
   lock_detect     lock from in_window, loss from in_window and count slip
   trim_search     chopped successive-approximation trim
   ==============  ========================================================

comp_out, vt_low and vt_high come from comparators clocked by ref. Each is taken by
one flip-flop before any other register sees it, on the edge opposite the one that
fires its comparator, so a decision has half a period less its clock-to-output to
arrive, and the code, c1, c2 and the pass and fail flags (or the state, band and
flags of the sequencer) all act on one captured value. The capture flip-flops are
listed in Table 1.2.

.. table:: Table 1.2  Comparator inputs

   ========  =====================  ========  ===========  ==========================
   input     comparator             fired on  captured on  flip-flop
   ========  =====================  ========  ===========  ==========================
   comp_out  mon_comp               rise      fall         trim_search, comp_sync
   vt_low    vt_preset, vtp_comp_p  fall      rise         sequencer, vt_low_sync
   vt_high   vt_preset, vtp_comp_n  fall      rise         sequencer, vt_high_sync
   ========  =====================  ========  ===========  ==========================

2. Registers
============

A write is taken at the rising edge of ref while reg_we is high. reg_rdata follows
reg_addr in the same cycle. Unused bits and addresses read 0. The map is given in
Table 2.1.

.. table:: Table 2.1  Register map

   ====  ======  ====  ==========  =====  ==============================================
   addr  name    bits  field       reset  access
   ====  ======  ====  ==========  =====  ==============================================
   0x0   CTRL    0     en          0      read and write
   0x0   CTRL    1     auto_band   1      read and write
   0x0   CTRL    2     auto_trim   1      read and write
   0x0   CTRL    3     comp_en     1      read and write
   0x0   CTRL    4     mon_en      0      read and write
   0x0   CTRL    5     relock_en   1      read and write
   0x1   BAND    2:0   band        4      written with auto_band 0, reads the band in use
   0x2   TRIM    4:0   trim        16     written with auto_trim 0, reads the code in use
   0x3   ICP     1:0   icp         00     read and write, reset set by IcpReset
   0x4   STATUS  0     locked      0      read
   0x4   STATUS  1     lol_sticky  0      read, write 1 to clear
   0x4   STATUS  2     quad_pass   0      read
   0x4   STATUS  3     band_fail   0      read
   0x4   STATUS  4     trim_fail   0      read
   0x4   STATUS  5     seq_fail    0      read
   0x4   STATUS  6     lock_fail   0      read
   0x4   STATUS  7     busy        0      read
   0x5   COUNT   7:0   count[7:0]  0      read, count of the band kept by the last search
   0x6   COUNT   0     count[8]    0      read
   0x7   TRIM_A  4:0   c1          0      read
   0x8   TRIM_B  4:0   c2          0      read
   ====  ======  ====  ==========  =====  ==============================================

3. Sequence
===========

Writing CTRL.en high starts a sequence and clears band_fail, seq_fail and lock_fail.
busy is asserted until the loop is locked and trimmed, or until a fail flag is set.
The steps are listed in Table 3.1, with lengths at 81.25 MHz.

.. table:: Table 3.1  Start-up sequence

   ===============  ===================================================  ========================
   step             controls                                             length
   ===============  ===================================================  ========================
   bias             en                                                   8 cycles
   QVCO start       vco_en, preset, mon_en, band 4, trim 16 (or TRIM)    288 cycles (3.5 us)
   sequence check   seq must read 1 in every cycle                       16 cycles
   band search      four counts of 256 cycles, each after 8 to settle    about 1066 cycles
   lock wait        preset low, cp_en high                               64 cycles in window
   window check     vt_low and vt_high read once after lock              1 cycle
   trim             two searches of five readings, 3 cycles a reading    about 32 cycles
   ===============  ===================================================  ========================

The preset slot follows the preset's settling at the slow corner (2.9 us to within
10 mV of its tap) with margin, and the model bench prints the room that it leaves
at each corner. div_rst_n is low whenever vco_en is low and is released 4 cycles
after vco_en rises. The search keeps whichever band of the bracketing pair counts
closer to 256, the lower one on a tie. Band 7 counting low is kept after three
counts. Lock is declared after 64 consecutive cycles with in_window high. After
lock, vtune must be inside the window (vt_low and vt_high both low) before the trim
runs. A trim reading is taken at the third rising edge after a code change. It uses
mon_comp's decision from the edge before, captured on the falling edge between, so
the monitor's filter settles for two reference cycles before that decision. The trim
applies (c1 + c2 + 1) >> 1 and sets quad_pass when neither search ends at code 0 or
31, otherwise trim_fail. The loop then stays locked with busy
low, and CTRL.mon_en decides whether the monitor stays on. mon_en is held high from
QVCO start until the trim ends, whatever CTRL.mon_en says, so a relock never reads
an unpowered monitor (design review case S2).

4. Special cases
================

- A wrong sequence turns the QVCO off for 16 cycles and starts it again with a new
  preset slot. The third wrong start sets seq_fail and stops the loop.
- A window check that finds vtune high steps the band up one, and vtune low steps it
  down one. The loop then relocks once with the pump on. A time-out of 512 cycles
  counts as not locked, and with vtune inside the window it retries the same band
  once. Still outside, a time-out, or no band to step to sets band_fail and stops
  the loop. With auto_band at 0 there is no step.
- While locked, lock is lost after 4 consecutive cycles out of the window, or when a
  256-cycle count differs from 256 by 2 or more (windows run back to back). A loss
  sets lol_sticky and clears locked. With relock_en set it restarts the sequence
  from the QVCO start, clearing quad_pass and trim_fail. The fourth loss since
  enable sets lock_fail and stops the loop. With relock_en at 0 the loop is left
  running, unlocked, with busy low.
- A stop leaves en on and turns vco_en, cp_en, preset, mon_en and div_rst_n off.
  CTRL.en low turns every output off at the next edge (band, trim and icp keep their
  codes), and CTRL.en high starts a new sequence.
- quad_pass is cleared at every sequence start (design review case S1) and by a
  write to BAND or TRIM or a CTRL write that changes comp_en (R10). A CTRL write
  that leaves comp_en as it was keeps the flag, because the error has not changed.
  BAND and TRIM writes are ignored in automatic mode but still clear the flag, and
  such a write during the trim voids its pass.
- With auto_trim at 0 the QVCO starts with the TRIM code and no trim runs, so a
  frozen trim survives a relock (S1).
- comp_en low is a test mode outside the specification's rows. The trim still runs
  and saturation still sets trim_fail, but quad_pass is never set, because the
  error then differs from the one that the flag's budget assumes. Since the
  compensation reaches the coupling source through a capacitor the trim steps
  alike in both states (make reach, 0.40 deg a code at slow in each).

5. Timing parameters
====================

The parameters are listed in Table 5.1. The first four can be set at the top level.

.. table:: Table 5.1  Timing parameters

   =============  ==============  =====  ==========================================
   parameter      module          value  meaning
   =============  ==============  =====  ==========================================
   PresetCycles   ampquadlo_ctrl  288    preset slot after QVCO start (3.5 us)
   LockTimeout    ampquadlo_ctrl  512    lock wait before it counts as not locked
   TrimSettle     ampquadlo_ctrl  4      cycles from a code change to a reading
   IcpReset       ampquadlo_ctrl  00     reset value of ICP
   BiasCycles     sequencer       8      bias before QVCO start
   DividerDelay   sequencer       4      vco_en rise to div_rst_n release
   SeqCycles      sequencer       16     length of the sequence check
   RestartCycles  sequencer       16     QVCO off time after a wrong sequence
   MaxStarts      sequencer       3      starts before seq_fail
   MaxRelocks     sequencer       3      restarts after loss before lock_fail
   SettleCycles   band_search     8      settling after a band change
   WindowCycles   count_window    256    counting window
   LockCycles     lock_detect     64     consecutive in_window cycles for lock
   LossCycles     lock_detect     4      consecutive cycles out of window for loss
   SlipLimit      lock_detect     2      count slip that loses lock
   =============  ==============  =====  ==========================================

6. Verification
===============

The logic bench (benches/logic.py, bench logic) runs an Icarus reset test and the
cocotb cases of tests/logic/ctrl_cases.py. The reset test holds every input other
than rst_n at X or Z through the reset, drives each to a known level at the release,
and counts the outputs still unknown six cycles later. Inputs are never left unknown
after the release, because Icarus takes an unknown condition as false and would hide
a register that such an input should have written. The cases close the logic's loops
around the loop model with the committed typical parameter set, one model call a
reference cycle, and each case checks its own outcome. The testbench changes each
comparator output after the edge that fires it by the longest delay of Table 7.2,
and mon_comp's decision at an edge is the one on the monitor of the cycle before it. A case that fails stays in
and is listed with its reason in tests/cases/logic_known_misses.txt. The model
bench runs the three cold starts again around the parameter set fitted at its
corner to give the lock time.

The case z9_comparator_edges (design review, Z9) moves every comparator output change
to a random time within 100 ps after the edge that fires it, and drives the input at
X from 100 ps before that edge until the change, as a flip-flop sampling on that
edge could take either value. mon_comp's decisions also carry 0.3 deg of Gaussian
noise, so that comp_out changes at trim readings. Three sequences each lock above
the window, step the band up and trim. The case passes when quad_pass and trim_fail
are never set together, TRIM is (c1 + c2 + 1) >> 1 of the c1 and c2 that it reports,
each search ends within one code of the settled monitor's result, and comp_out has
changed at three readings or more. Logic that reads comp_out on the edge that fires
mon_comp fails the case with an unknown trim code. The case cannot tell whether vt_low
and vt_high are captured, since their changes land half a period from the edge that
reads them, and their timing is left to the flow's input delays.

7. Implementation
=================

The logic is taken to a routed GDS by the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2) with flow/config.mk and flow/constraint.sdc. ``make flow`` runs
flow/run_flow.py, which sets the clock periods and leaves every result in build/flow.
Synthesis reads the SystemVerilog through the slang frontend of Yosys. The flow
repairs timing at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty
together, with 0.1 ns of hold margin.

Both clocks are constrained 10 % faster than their fastest use, as given in Table 7.1.
The divider clock is the highest output frequency of band 7 at the lock window's top
at the fast corner (range_high), divided by N = 32. It is read from flow/div_clock.json,
which ``make div-clock`` writes from the spec/values.csv of a run that holds the tune
bench (now CI's run of commit 5fdf231, extracted core). The 10 % also covers vtune
above the window's top, up to the pump's limit.

.. table:: Table 7.1  Clocks

   =====  =======  ===================  ===========================================
   clock  port     period (ns)          from
   =====  =======  ===================  ===========================================
   ref    ref      10.953               top of the 80–83 MHz reference range, +10 %
   div    div_out  10.101               2.88003 GHz / 32 (range_high, fast), +10 %
   =====  =======  ===================  ===========================================

Every input has a sg13g2_buf_4 driver and every output a 10 fF load. The comparator
inputs arrive after the ref edge that fires them, by their longest clock-to-output at
slow for setup and their shortest at fast for hold, as given in Table 7.2. Every other
input and every output has a delay of 20 % of the ref period, against the rising edge
of ref.

The comparator delays are read from ampquadlo/data/comparator_delay.json, which
``make comparator-delay`` writes from ngspice runs of circuits/mon_comp.spice and
circuits/vt_preset.spice at slow and fast (run folders build/comparator_delay/), and
which holds the digest of each schematic that it was measured on. The flow refuses a
record whose schematic has changed since. Each run feeds ref as the benches do (50 Ω
and two kit inverters) and measures from the clock pin's crossing of vdd/2 to the
output's, with the output loaded by 10 fF and one sg13g2_inv_1. The inputs change sign
in every reset phase, so every decision moves the output. The longest delay is taken
at 0.1 mV past the trip and the shortest at 100 mV, over rising and falling outputs.

.. table:: Table 7.2  Comparator clock-to-output (ns)

   ========  =====================  =====  ==============  ==============
   input     comparator             edge   slow            fast
   ========  =====================  =====  ==============  ==============
   comp_out  mon_comp               rise   0.993 to 2.353  0.425 to 0.984
   vt_low    vt_preset, vtp_comp_p  fall   0.506 to 1.005  0.244 to 0.503
   vt_high   vt_preset, vtp_comp_n  fall   0.545 to 0.933  0.262 to 0.425
   ========  =====================  =====  ==============  ==============
 The Gray count and div_rst_n cross
between the domains with no hold check and a setup bound of one div period, with clock
latency ignored, which keeps the Gray bits within one count of each other at the
falling-edge flip-flops.

The bench flow (benches/flow.py) runs the flow and then OpenSTA on the final netlist
and the flow's extracted parasitics, with one corner's Liberty loaded at a time and a
5 % derate (0.95 early, 1.05 late). Both corners read the one SPEF that OpenRCX
extracts at the end of the flow with the platform's rcx_patterns.rules, a copy of the
kit's nominal IHP_rcx_patterns.rules. The kit also ships min and max rule sets, but
its own LibreLane configuration extracts every timing corner with the nominal file and
leaves those sets, which were generated with open-source tools only, commented out, so
the nominal file serves slow and fast alike. It prints the detailed router's last violation
count, the worst setup and hold slack at slow and fast, and the power from
report_power at typical, with both clocks at 83 MHz as at lock and OpenSTA's default
input activity. It fails when check_setup lists an unclocked or unconstrained
point, or when a net breaks the Liberty's slew, capacitance or fanout limit, at
either corner.
