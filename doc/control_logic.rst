===========================
ampquadlo control logic
===========================

The control logic is not built yet. This description holds the rules that its
SystemVerilog and its self-checking bench must follow, beyond the sequence,
band search, lock detection, trim and register map of the design plan.

1. Sequence
===========

The sequencer starts the bias, then the QVCO with vtune preset to 0.575 V,
checks the phase sequence through mon_seq, runs the band search, releases
vtune to the pump, waits for lock from in_window, checks the vtune window with
vt_low and vt_high, and trims. The divider chain is held in reset (div_rst_n
low) whenever vco_en is low, because cml2cmos then draws current and its
output is not a clean rail.

2. Rules from the design review
===============================

The rules below come from cases in the design review table (S1, S2), and each
gets a case in the logic's bench.

- quad_pass is cleared at every sequence start, as well as by a write to
  comp_en, BAND or TRIM and by a saturated search. A restart that ends in
  band_fail or lock_fail therefore never leaves a stale pass flag.
- With auto_trim at 0, the QVCO starts with the code held in TRIM, not with
  mid-code, so a frozen trim survives a relock.
- The sequencer holds mon_en high from QVCO start until the trim ends,
  whatever CTRL.mon_en says. CTRL.mon_en decides only whether the monitor and
  mon_seq stay on afterwards. In the circuit, mon_en gates both the monitor's
  bias tap and mon_seq, so this one output serves both.
