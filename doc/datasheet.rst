=====================================================
ampquadlo  2.56 to 2.656 GHz quadrature LO PLL
=====================================================

1. Features
===========

- Integer-N charge-pump PLL, N = 32, from an 80 to 83 MHz reference
- I and Q straight from a parallel-coupled PMOS LC QVCO, with no divider in the LO path
- Common-mode phase-error compensation at each coupling pair's source node
- 5-bit trim of the I and Q coupling tails, run by the control logic after lock
- On-chip I/Q phase monitor (CML XOR, RC filter, StrongARM comparator) with chopped
  readings that cancel the gate's asymmetry and the comparator's offset
- 3-bit capacitor bank per tank with an automatic band search, and a start-up
  check that I leads Q
- 2 MHz loop bandwidth, lock and trim within 19 us of enable
- IHP SG13G2, 1.2 V +-5 %, -40 to 125 C

2. Description
==============

The QVCO's two tanks are coupled through PMOS pairs whose gates see a small lag,
so the mode with I leading Q is the only stable one. Each tank holds an sg13_lv
MOS varactor and a 3-bit cap_cmim bank, and its coil (a pi model with a Q of 10)
is outside the drawn core. A self-biased NMOS diode with a matching current source
reaches each coupling pair's source node through a MIM capacitor, so it acts on
the second harmonic there and takes no share of the trim current. Its measured
effect on mismatch is given in Section 5.1.
The divider is a CML divide-by-2 on the I tank, with a matched dummy input on the
Q tank, followed by four TSPC stages. A tri-state PFD, a current-steering pump
with a replica branch held at vtune, and a passive second-order filter close the
loop. Two comparators on vtune tell the logic when the loop has settled inside
the window over which the loop gain is budgeted.

After lock the monitor reads the sign of the I/Q error, and the logic runs two
successive-approximation searches, with the XOR and comparator inputs exchanged
in the second, and applies their rounded mean to the trim DAC. The block diagram
is shown in Figure 2.1.

.. code-block:: text

   Figure 2.1  Block diagram

    ref ──┬──────────────► pfd ──► cp ──► loop_filter ──┬── vtune ──► qvco_core ◄── coil x2
          │                 ▲        ▲                  │               │ I      │ Q
          │                 │        └── vt_preset ◄────┘               ├─► lo_buffer I ─┬─► LO outputs
          │                 │                                           ├─► lo_buffer Q ─┤
          │   div_tspc x4 ◄─┴─ cml2cmos ◄── div_cml (dummy input on Q) ◄┘                │
          │                                                                              ▼
          ├─► mon_comp ◄── mon_filter ◄── mon_xor ◄── mon_select ◄─────────── I and Q buffer outputs
          │                                           mon_seq ◄──────────────  (sequence check)
          └─► control logic: start-up sequence, band search, lock and window check, trim

3. Pins
=======

The IP's pins are listed in Table 3.1. The analog top level and the control logic
are joined by the nets of Table 3.2, which are not pins of the IP.

.. table:: Table 3.1  Pins

   ==========  =========  ===============================================================
   pin         direction  function
   ==========  =========  ===============================================================
   vdd         supply     1.2 V supply of every block
   vss         supply     ground
   ref         input      80 to 83 MHz reference, CMOS levels
   rst_n       input      asynchronous reset of the control logic, active low
   reg_we      input      register write strobe, taken at the rising edge of ref
   reg_addr    input      register address, 4 bits
   reg_wdata   input      register write data, 8 bits
   reg_rdata   output     register read data, 8 bits, follows reg_addr in the same cycle
   loip, loin  output     I output of the LO buffer, CML, for a mixer load of 150 fF a node
   loqp, loqn  output     Q output of the LO buffer, CML, 90 deg after I
   vtune       analog     loop filter node, for observation only
   ==========  =========  ===============================================================

.. table:: Table 3.2  Nets between the control logic and the analog top level

   ===========================  ====================================================
   net                          function
   ===========================  ====================================================
   en, vco_en, cp_en, mon_en    bias, QVCO and buffers, pump, and monitor enables
   preset                       holds vtune at the window's middle through vt_preset
   div_rst_n                    holds the TSPC divider in reset while the QVCO is off
   band[2:0], trim[4:0]         capacitor bank code and trim DAC code
   icp[1:0], comp_en            pump current code and compensation enable
   mon_swap                     exchanges the monitor's XOR and comparator inputs
   div_out                      divided QVCO, 81.25 MHz in lock
   in_window                    the PFD's pulse was shorter than about 1 ns
   vt_low, vt_high              vtune below or above the lock window
   comp_out                     the monitor comparator's decision, at each ref edge
   seq                          I leads Q
   ===========================  ====================================================

4. Operating conditions
=======================

The IP is specified over the range of Table 4.1.

.. table:: Table 4.1  Operating range

   ===========================  =================  =======================
   quantity                     range              note
   ===========================  =================  =======================
   supply vdd                   1.14 to 1.26 V     1.2 V +-5 %
   temperature                  -40 to 125 C
   reference                    80 to 83 MHz       81.25 MHz gives 2.6 GHz
   LO output                    2.56 to 2.656 GHz  N = 32
   load on each LO output node  150 fF             a mixer's switch gates
   ===========================  =================  =======================

Every row of Section 5 holds at the three corners of Table 4.2. Outside CI, the
block benches were also run at the crossings of these ranges (doc/crossings.rst).

.. table:: Table 4.2  Corners

   ======  ===========  =======  ===========  ========
   corner  transistors  vdd (V)  temperature  passives
   ======  ===========  =======  ===========  ========
   tt      typical      1.20     27 C         typical
   slow    ss           1.14     125 C        wcs
   fast    ff           1.26     -40 C        bcs
   ======  ===========  =======  ===========  ========

5. Electrical characteristics
=============================

The tables of this section are generated by ampquadlo/runs/datasheet.py from signoff's
spec/values.csv of the run named in each caption. A row with mismatch samples gives
its worst sample, and a row that is not met is marked. E is a figure from the
transistors, with the QVCO core's merged extraction and every other block as its
schematic with estimated wire loads. M is a figure from the loop model, fitted at
that corner to E runs. The jitter is an estimate from the oscillator's impulse
sensitivity function and .noise runs of each block. The lock time comes from the
logic's RTL closed around the model, so it is an estimate of the same kind.

.. include:: datasheet_tables.rst
   :end-before: .. table:: Table P.1

The limits and the way each figure is measured are listed in Table 5.1.

.. table:: Table 5.1  Rows

   ================  ===================================================================================
   row               figure
   ================  ===================================================================================
   range_low         band 0 at the lock window's low edge, the low comparator's trip moved up by 3 sigma
   range_high        band 7 at the lock window's high edge, the high comparator's trip moved down by 3 sigma
   band_overlap      smallest overlap of adjacent bands inside the window, both edges moved in by 3 sigma
   sequence          I leads Q from both signs of start-up, in every band at both edges
   held_band_drift   room that the band search leaves with the edges moved out by 3 sigma, less the
                     drift from -40 to 125 C with band held
   iq_error          I/Q error at the buffer outputs after trim, 4 mismatch samples
   iq_pass           quad_pass read from the co-simulated register
   skew_sign         the first decision has the sign of a +-2 deg tank skew
   skew_residual     error left after trimming a +2 deg and a -2 deg skew, the worse one
   jitter            integrated 10 kHz to 40 MHz
   bandwidth         unity-gain frequency furthest from 2 MHz over the sampled lock points
   phase_margin      smallest over the sampled lock points
   lock_time         enable to locked and trimmed, slowest of three cold starts (80, 81.25, 83 MHz)
   spur              reference spur from the pump's ripple and the oscillator's gain
   pump_mismatch     UP against DN current at vtune 0.30, 0.45, 0.575 and 0.85 V, each averaged over
                     1 us of a transient run with its switch held on
   pump_servo        smallest phase margin of the pump's DN servo loop at vtune 0.25, 0.45, 0.70, 0.90 V
   bandwidth_room    smallest room of the bandwidth to either limit over the lock points, share of
                     the limit
   start_drift       QVCO's frequency move over the comparison's span, held run from the recorded
                     slow nodes
   power             whole analog top level with the monitor on
   lock, lock_typ.   the closed transistor loop reaches and holds lock at 2.6 GHz
   model_agreement   after a frequency step from 15 mV above lock, the worse of vtune's largest
                     difference over its excursion and the largest edge offset difference over
                     the largest offset
   logic_*           self-checking bench of the logic, and its reset test in Icarus
   flow_route,       the routed logic's violations and its worst setup and hold slack, each
   setup_*, hold_*   corner timed alone with a 5 % derate
   core_symmetry     I/Q error of the extracted core alone, nominal devices, trim at 16
   device_limits     warnings of the kit's operating-area check on the tune bench's runs of largest swing
   ================  ===================================================================================

model_agreement compares the model with the whole transistor loop from a
frequency step, which drives the edge offset through the static offset into
the detector's other side, with vtune read free of the varactors' ripple and
the model's QVCO started as long before as the transistors' with their drift.
start_drift is not met and stays on the pending list (failure notes, 3.21).
The bandwidth and phase margin take the PFD and pump's local gain at the
window's edges and middle, 1.4 to 1.7 times the pump's current, and the
window comparators' low-pass (model description, section 2).

5.1 Compensation
----------------

The compensation was measured on injected mismatch with nominal devices. The
case is one coupling transistor of the Q tank four fingers wider, 33 % of its
width, the kind of mismatch that the compensation's source corrects (Design of
CMOS Quadrature VCO with Mismatch Compensation Technique, section 3.2). It was
run before and after the co-simulated trim with comp_en high and low at each
corner, on the product's branch and with the branch four and ten times larger
on copies of the core, with the coupling source node's impedance at the second
harmonic read beside each size. The figures are E, from make compensation on
the run named in the tables.

.. include:: compensation_tables.rst

The compensation does not lower the error of the mismatch that it acts on.
With comp_en high the case's error a percent of added width is 1.5 to 3 %
higher than with it low on the product's 0.4 mA branch, and 6 to 17 % higher
with branches of 1.5 to 4.1 mA, although the source node's impedance at the
second harmonic falls by up to half. The branch is therefore kept at 0.4 mA,
the smallest that keeps the structure, and comp_en low remains a test mode.
The core's sensitivity to this mismatch is 0.023 to 0.029 deg a percent, some
300 times below the 8.2 deg a percent of the compensation's source, and on the
product's branch the trim leaves at most 0.16 deg of it in either state.

6. Control
==========

6.1 Registers
-------------

A write is taken at the rising edge of ref while reg_we is high, and reg_rdata
follows reg_addr in the same cycle. Unused bits and addresses read 0. The map is
given in the table below, which is taken from the control logic's own document.

.. include:: control_logic.rst
   :start-after: Table 2.1  Register map
   :end-before: 3. Sequence

6.2 Start-up sequence
---------------------

Writing CTRL.en high starts the sequence. STATUS.busy stays high until the loop is
locked and trimmed, or until a fail flag is set. The steps are listed in the table
below, with their lengths at 81.25 MHz.

.. include:: control_logic.rst
   :start-after: Table 3.1  Start-up sequence
   :end-before: The preset slot follows

The whole sequence from enable to quad_pass takes the lock time of Table E.1 (the
slowest of three cold starts at 80, 81.25 and 83 MHz). The special cases (a wrong
sequence, a window check that fails, loss of lock) are described in the control
logic's own document, Section 4.

6.3 Calibration
---------------

The band search counts divider edges over 256 reference cycles in a 3-step binary
search over the bank, and keeps whichever band of the bracketing pair counts
closer to 256. After lock the window check confirms that vtune settled between
the window comparators' trip points, or steps the band once. The trim then runs
two searches of five decisions each, the second with mon_swap high, and applies the rounded mean
of their codes. quad_pass is set when neither search ends at code 0 or 31, and
trim_fail otherwise. comp_en low is a test mode in which quad_pass is never set.
The DAC steps alike in both states (Section 5.1).

7. Power
========

The analog figure comes from the power bench, which runs the whole analog top
level on transistors at tt. The logic's figure is the routed logic's report_power
at 83 MHz with the flow's default switching activity, so it is an estimate.

.. include:: datasheet_tables.rst
   :start-after: .. table:: Table P.1

The analog figure is 19.66 mA from the supply. The QVCO core's part of it is
given below, from an operating point of the schematic core at tt (trim code 16,
comp_en high, band 7, layout/currents.py's deck at 27 C), and the rest of the
analog blocks by difference from the power bench. These are estimates from one
operating point, not bench rows.

.. table:: Table 7.2  Supply current at tt by part

   ==========================================================  ============
   part                                                        current (mA)
   ==========================================================  ============
   QVCO core in all                                            11.37
   core tails, two tanks                                       7.61
   coupling tails, two tanks                                   1.82
   trim DAC, 31 LSB of 31 uA and its reference                 1.05
   compensation branches, two tanks                            0.76
   rest of the core (biases, bank level, trim drivers)         0.13
   every other analog block, by difference                     8.29
   ==========================================================  ============

8. Layout
=========

The QVCO core is drawn by a gdstk script from its netlist's sizes, with the kit's
PCells for every device (Figure 8.1). The I tank is the mirror image of the Q tank
and the trim DAC is one point-symmetric array with dummies at both ends of each
row. Each tank's nodes run on two 30 um TopMetal2 rails from the core pair past
the capacitors to the coil ports at their lower ends, and the supplies enter on
TopMetal2 trunks at the centre line, tee'd to both tanks. The script sizes every
strap, column and cut array from the largest DC current at 125 C and fails the
build when the tank wiring's loss in the coil's loop passes a tenth of the coil's
own (0.318 ohm), when a tank's farthest device sits more than 20 mV from the pin
or the two tanks' taps differ by more than 0.5 mV, or when any wire passes the
kit's DC current limits. Its figures are given in Table 8.1. The control logic is
placed and routed by the kit's stock OpenROAD flow (Figure 8.2).

.. table:: Table 8.1  Wiring budgets of the drawn core (make layout, at the kit's LEF values)

   ===============================================================  ==============  ==========
   figure                                                           drawn           budget
   ===============================================================  ==============  ==========
   tank wiring's loss in the coil's loop, differential (ohm)        0.309           0.318
   tank rail in series, port to the core pair's fingers, p/n (ohm)  0.85 / 1.22
   vdd drop, pin to a tank's tap / farthest device (mV)             5.64 / 15.65    20
   vss drop, pin to a tank's tap / farthest device (mV)             0.92 / 6.62     20
   I tank's tap against Q tank's, vdd and vss (mV)                  0.000           0.5
   vdd / vss drop, pin to the shared blocks (mV)                    3.63 / 1.72
   wires and cut arrays over the DC current limit                   0 of 1272       0
   ===============================================================  ==============  ==========

The currents are the largest at 125 C over ss at 1.14 V, tt at 1.20 V, ff at
1.26 V and the two hot crossings (ff at 1.26 V sets every supply figure here).
The failure notes, sections 9.13 to 9.15, compare the resistance-and-capacitance
extraction of the drawn core with the capacitance-only one.

.. figure:: plots/core_layout.png

   Figure 8.1  The drawn QVCO core

.. figure:: plots/routed_logic.png

   Figure 8.2  The routed control logic

9. Typical performance
======================

.. figure:: plots/tuning_curves.png

   Figure 9.1  Tuning curves of the eight bands at tt, with the lock window (tune bench, E, CI's run of commit 33b0d03)

.. figure:: plots/lock_transient.png

   Figure 9.2  Lock transient of the whole transistor loop at tt after a frequency step from 15 mV above the in-loop lock point with a 300 ps phase step, with the model over it (loop bench, E and M, CI's run of commit 33b0d03)

.. figure:: plots/phase_noise.png

   Figure 9.3  Phase noise at the output by source at tt (model bench, M, an estimate, CI's run of commit 33b0d03)
