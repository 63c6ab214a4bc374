===============
ampquadlo model
===============

The loop model is an edge-by-edge time-domain loop, fitted at each corner to
block runs of the transistor schematics that the same bench makes. It serves
three things: the loop gain and cold-start lock time rows (bench model), the
comparison with the whole transistor loop (bench loop), and the plant that the
control logic's cocotb bench closes its loops around (the committed typical
set). Every figure it gives is a model figure and says so.

1. The loop, edge by edge
=========================

loopmodel.py steps from one PFD or reference event to the next, with these
parts, each measured at the corner:

- QVCO: a frequency table per band against vtune, linear between the sampled
  points and continued with the end slopes beyond them, plus the QVCO's load
  on vtune, cvar(vtune), which adds to C2.
- QVCO start-up drift: a frequency offset against the time since the QVCO
  started, held at its end values. The loop bench fills it from a held run
  beside its transistor run, started as its closed deck is; elsewhere it is
  zero (failure notes, 3.18 and 3.21).
- Divider: div_out follows the QVCO's phase with the measured delay t_div
  from a QVCO rising edge to the div_out edge at the PFD.
- PFD: UP and DN rise on the reference and divider edges and reset together
  t_reset after the later one, so both pumps run for the reset overlap every
  cycle. The lock window is sampled t_window after the cycle's first pulse
  edge, as the circuit's toggle flip-flop does (review V4).
- Pump: i_up(vtune) and i_dn(vtune) from tables, and a charge on vtune at
  each reset that stands for the switches' injection and the PFD's own
  timing. The charge is read from a table against the cycle's offset (the
  divider's pulse start less the reference's), so that the net charge of a
  cycle follows that of ripple runs at the same offset. The net charge grows
  about 1.45 times as fast as the pump's current near the static offset and
  about as fast beyond 100 ps (failure notes, 3.16 and 3.17).
- Filter: series R-C1 with shunt C2 + cvar, driven by a constant current for
  each interval and solved exactly: the total charge C2 v + C1 z grows by
  I dt, and v - z relaxes with tau = R C1 C2 / (C1 + C2) toward I tau / C2.
- Window comparators' low-pass: a series R and C_vtf from vtune, whose
  capacitor's voltage the comparators read. It draws (v - v_vtf) C_vtf /
  tau_vtf from vtune, a few femtocoulombs a cycle while the loop corrects a
  phase step.
- Preset: while the start slot runs, vt_preset's tap drives C1's node through
  its fitted source resistance; v_low and v_high are the window comparators'
  levels.

plant.py holds the parameter set (a JSON file), a Plant that the cocotb
harness steps once a reference cycle with the logic's controls (band, cp_en,
preset, QVCO enable and trim), the closed loop from a given state for the
loop bench, and the band search that the logic makes (three binary steps and
the closer neighbour over 256-cycle windows at the preset vtune).

2. Loop gain over the lock window
=================================

loopgain.py gives the open-loop gain

    L(s) = Kpd/(2 pi) * Z(s) * 2 pi Kvco / (N s) * exp(-s (T/2 + t_div))

with Z the filter's impedance with C2 + cvar, the PFD's sampling counted as
half a reference period of delay, and t_div the divider's. Z also holds the
window comparators' low-pass, a series R and C_vtf from vtune. Kpd takes the
place of the pump's current. It is the local slope of the net charge a cycle
against the offset, from ripple runs 10 ps either side of the zero-charge
offset at the window's two edges and its middle, linear between them. At tt
it is 277.8, 320.1 and 337.3 uA at 0.300, 0.451 and 0.601 V, 1.4 to 1.7 times
the pump's current (failure notes, 3.17 and 3.20). The noise loop of section 5
takes the same gain and impedance.

Bandwidth and phase margin are reported at the worst lock point, not at an averaged Kvco (review
case S4): the tuning curve is sampled at most 0.1 V apart over 0.30 to 0.85 V
(0.30, 0.375, 0.45, 0.525, 0.60, 0.70, 0.775 and 0.85 V) in every band that
the search or the window check can leave the loop in (the bands that the
check's one step reaches are among the lock points), Kvco is the local slope
there, and model.bandwidth_mhz is the unity-gain frequency furthest from 2 MHz
and model.phase_margin_deg the smallest margin over the lock points, each
printed with its band and vtune. The lock points are both edges of the lock
window and every sample point between them. The edges are the window
comparators' trip points with nominal devices at that corner, read from a run
in which vtune passes each comparator's own tap at 0.5 mV a reference cycle
(near a quarter and a half of vdd, so 0.2853 to 0.5719 V at slow), and an edge
below 0.30 V takes the slope of the curve's first segment. The comparators'
sampled spread, 1.8 mV sigma at most at the three corners (failure notes,
6.14), is not added to the lock points. The model's tuning curve is linear
between its sample points, and at slow the edges moved outward by 3 sigma
(0.2818 and 0.5773 V) stay in the same segments as the nominal edges, so
their local Kvco is the same. The tune bench's range rows take the spread as
a 3 sigma allowance.

3. Fits
=======

fit.py and characterise.py measure each block through signoff's header and
netlist at the corner:

- QVCO tuning with vtune driven as the loop drives it, through the filter's R
  and C2 from a source at C1's node, each frequency paired with the vtune it
  settled at (review V2); 14 ns runs, frequency over the last 3 ns, after
  the start-up's ringing, at the loop decks' own time step, because the
  trapezoidal rule slows a simulated oscillator by about (w h)^2 / 12
  (failure notes, 3.10).
- The QVCO's load on vtune from ac runs at its operating point, and at the
  lock point from a settled 42 ns run whose 30 fC charge step into vtune
  gives the load while the QVCO oscillates. The whole table is moved by that
  run's frequency offset and the load curve by the difference of the two
  loads there (failure notes, 3.13).
- R, C1 and C2 from the filter block's impedance.
- The divider's delay, stage by stage, from a run that releases its reset.
- Pump currents over vtune, and the PFD's reset overlap, window sample delay
  and static offset from ripple runs at the zero-net-charge offset, with the
  reference's other loads on its edge. The edge charge table comes from 14
  ripple runs with the divider's source moved from -480 to +480 ps (about
  -553 to +407 ps at the PFD's inputs at tt), so that it holds both sides of
  the static offset that the loop bench's frequency step passes, each giving
  the net charge a cycle less the pump's currents over the model's pulses. The
  one at -20 ps is also the zero-charge search's first run.
- The detector's local gain at the window's edges and middle, from the
  zero-charge search at each vtune and ripple runs 10 ps either side.
- The window comparators' low-pass from vt_preset's admittance on vtune at
  1 MHz, read as a series R and C.
- vt_preset's settling and taps, and the source resistance that gives the
  same settling into the filter.
- The trim's step in degrees a code with comp_en high and with it low, from
  short runs at codes 8 and 24 in the lock band with nominal devices. Their
  ratio is comp_off_gain, by which the model scales the untrimmed error when
  comp_en is low. Since the compensation reaches the coupling source through
  a capacitor the two steps agree within 2 % (make reach, failure notes
  1.15), so the ratio is close to 1.

A few values are stated rather than measured, and fit.py lists them with
their sources: the QVCO's start-up time, the wrong mode's frequency offset
and the monitor's time constant.

3.1 Parameters
--------------

Table 3.1 lists the parameter set with the block run that sets each value at
every corner. The typical values are those of the committed typical set,
fitted by the model bench at tt on the circuits of the pump's present reference
unit, with the servo compensated and the window comparators' preamplifiers
(make params, on the merged extraction of the drawn core).

.. list-table:: Table 3.1  Parameters of the loop model
   :header-rows: 1
   :widths: 16 34 34 16

   * - parameter
     - meaning
     - set by
     - tt
   * - tune
     - QVCO frequency against vtune, 8 bands at 8 points
     - driven tuning runs, moved by the settled run
     - bands 3 to 5 swept
   * - cvar
     - QVCO load on vtune against vtune
     - ac runs at 1 MHz, moved by the settled run's charge step
     - 2.003 pF at 0.45 V
   * - i_up, i_dn
     - pump currents against vtune, icp code 00
     - pump current runs
     - 196.3, 196.8 uA at 0.45 V
   * - r, c1, c2
     - filter's zero resistor, series and shunt capacitors
     - filter block's impedance
     - 6.005 kohm, 59.99 pF, 0.607 pF
   * - t_reset, t_window
     - PFD's reset overlap and window sample delay
     - ripple runs at the zero-net-charge offset
     - 249.2 ps, 1.004 ns
   * - edge_offset, edge_charge
     - charge into vtune at each reset against the cycle's offset
     - 14 ripple runs with the divider's source at -480 to +480 ps
       (failure notes, 3.16)
     - -31.70 fC at -553 ps, -14.72 fC at -132 ps, +1.70 fC at 87 ps and
       +2.85 fC at 407 ps
   * - gain_volts, gain
     - PFD and pump's local gain at the window's edges and middle
     - ripple runs 10 ps either side of the zero-charge offset
       (failure notes, 3.20)
     - 277.8, 320.1, 337.3 uA at 0.300, 0.451, 0.601 V
   * - t_div
     - QVCO edge to div_out edge at the PFD
     - divider release run
     - 573.8 ps
   * - v_preset, r_preset
     - preset tap and source resistance
     - vt_preset settling run
     - 0.4544 V, 5.02 kohm
   * - v_low, v_high
     - window comparators' levels
     - window comparators' trip run
     - 0.3000, 0.6015 V
   * - tau_vtf, c_vtf
     - window comparators' low-pass and its capacitor, loading vtune
     - vt_preset's admittance at 1 MHz as a series R-C
       (failure notes, 3.16)
     - 215.5 ns, 2.203 pF
   * - trim_gain, trim_gain_off, comp_off_gain
     - trim step with comp_en high and low, and their ratio
     - trim runs at codes 8 and 24
     - 0.439, 0.436 deg, 0.992
   * - i_leak
     - current into vtune with the pump idle
     - stated as zero; the ripple runs' net charge includes any leak
     - 0
   * - drift_time, drift_frequency
     - QVCO frequency against the table by time since its start
     - the loop bench's held run at the lock point, started from the
       recorded slow nodes as the closed deck is, 10 ns windows against the
       table (failure notes, 3.21); zero in the model bench
     - zero in the typical set
   * - t_start, wrong, monitor_tau
     - QVCO start-up, wrong mode's frequency step, monitor settling
     - stated in fit.py with their sources
     - 20 ns, 0.02, 8 ns

The local gain at 0.45 V at tt is 319.9 uA, 1.63 times the pump's current,
against 318.6 uA from the edge charge table's slope, with the static offset
at 22.8 ps.

4. Lock time
============

model.lock_time_us is the slowest of three cold starts, at 80.0, 81.25 and
83.0 MHz, of the control logic in Icarus under cocotb around the model fitted
at the corner: enable, start slot, band search, lock, window check and trim,
with the monitor taken as a sign decision on the I/Q error plus a stated
offset. It includes the 288-cycle start slot that vt_preset's measured
settling needs (review V3).

5. Jitter estimate
==================

model.jitter_ps is integrated from 10 kHz to 40 MHz at tt. The QVCO's phase
noise comes from its impulse sensitivity function, read from 20 small charge
kicks spread by the golden ratio over the cycle in one transient, 10 cycles
apart so that each kick's AM-PM tail has settled (failure notes, 7.10), and from
.noise of the tank devices at the cycle's bias points; the varactor bias, the
pump, the filter resistor and the divider come from .noise, and the reference
from a stated floor. Each source is shaped by the closed loop of section 2.
ngspice has no periodic noise analysis, so the figure is an estimate, and the
plot of phase noise by source in the plots folder says so.

Before the pump's DN servo was compensated, the pump's share carried a narrow
peak near 35 MHz. It was the servo's own resonance, with a Q near 150, in the
pump's .noise output (review table, Z10). With the servo compensated the
pump's share falls without a peak from 10 to 40 MHz (model bench at tt, CI's
run of commit dd58664), and the plot in the plots folder is made again from
the present run.

6. Agreement with the transistors
=================================

The loop bench runs the whole transistor loop from a frequency step: the
preset puts vtune 15 mV above the in-loop lock vtune at the first reference
edge, which comes 300 ps before the divider's, so the loop first pumps up, the
offset runs through the static offset into the detector's other side and
comes back. The run lasts 32 reference cycles and must reach past the model's
largest offset on the far side. It starts from the start record's band and
lock vtune, beside the fit, which must find the same lock point within 1 mV. Where it stops before the model's lock, lock is judged on the
settling run (transistor PFD, pump and filter around a behavioural QVCO and
divider) from the same preset state, and the whole run supplies the QVCO count
and the pump's sign. make loop-full keeps its 1.2 us step from 20 mV below
lock.

The closed deck's slow nodes start from the generated start record (make
loop-start), and a held run from the same start, beside the whole run, gives
the QVCO's drift over 44 reference cycles from the whole run's first edge,
which covers the comparison's span (loop.start_drift_mhz). The model
starts from the transistor run's state at its first reference edge (vtune,
C1's node and the edge offset), with its QVCO started as long before as the
transistors' and that drift against its table. loop.agreement_pct is the
worse of two shares: vtune's largest difference over the transistors'
excursion, and the largest edge offset difference over the transistors'
largest offset. Both are printed, with the same figures without the drift.
The whole run's own detector gain, the charge into the filter from one edge to
the next fitted against the offset within 60 ps of the static offset, is
printed beside the model's local gain. Both read vtune once a reference
cycle before either pulse of the pair has moved it: at the reference edge, or
at the divider's edge where that comes first. The transistors' vtune and
C1's node are read there from their means over the four periods of
d2 before it, moved to the edge along the slope between the two halves,
because vtune carries some 10 mV peak to peak of ripple at harmonics of the
QVCO frequency and still falls about 1.5 mV a nanosecond at the end of a
cycle. The preset's phase runs are the whole run's own deck up to its start,
so the whole run starts where they measured.

The four attempts at the row mended a time step that differed between the
tuning runs and the loop decks, a tuning window inside the start-up's
ringing and phase runs that shared charge with the disabled pump (failure
notes, 3.10), the QVCO's load with it oscillating (3.13), and last the
reading of vtune, the edge charge against the offset, the window
comparators' low-pass and the QVCO's start-up drift (3.16 to 3.18). On the
redrawn core the row was missed at fast because the model read vtune at the
reference edge after a leading divider's DN pulse had already pumped for up
to 85 ps (3.25 and 3.26).
