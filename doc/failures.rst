=======================
ampquadlo failure notes
=======================

Each note gives a design failure met while the first transistor loop was
built, its cause and its fix. Figures are from the schematic at tt unless a
corner is named.

1. QVCO
=======

1.1 First cut oscillated at 9.4 GHz
-----------------------------------

The tank had no fixed capacitance, and the varactor bias nodes were local to
the tank subcircuit, so the varactor gates floated and the bank did nothing.
A fixed cap_cmim pair now sits across each tank, the bias taps are ports of
the tank subcircuit, and the bank nodes are biased through rppd.

1.2 QVCO did not start
----------------------

With a 24 um core pair on a 3 mA tail, the oscillation decayed from 50 mV.
The loaded tank is 270 ohm differential rather than the coil's 330 ohm,
mostly because of 10 kohm varactor bias resistors. The pair is now 64 um on a
4 mA tail, the bias resistors are 20 kohm, and the swing is 0.70 V peak
differential at band 0.

1.3 QVCO settled with Q leading I
---------------------------------

With I taking Q inverted and Q taking I direct, the lag at the coupling gates
favoured the Q-leading mode from every start. The coupling polarity was
exchanged (I takes Q direct, Q takes I inverted), and every start in every
band now settles with I leading Q.

1.4 Band 0 spanned 44 MHz
-------------------------

Three 16 um varactor sections gave 44 MHz over 0.25 to 0.90 V in the lowest
band, against at least 82 MHz. The sections are now 32 um with 600 fF coupling
capacitors, and band 0 spans about 88 MHz.

1.5 Slow settling of the QVCO's tail bias
-----------------------------------------

The 2 um pass gates that feed pbias to several picofarads of tail gates are
about 10 kohm at slow and cold, so the tail currents drifted for tens of
nanoseconds after the swing began. They are now 10 um.

2. CML chain and bias
=====================

2.1 div_cml did not toggle
--------------------------

The latch gain was 1.16 with 4 um data and hold pairs at 0.5 mA, so the
divider collapsed to equal outputs. The pairs are now 10 um.

2.2 div_cml failed at small tank swing
--------------------------------------

At 0.5 mA a latch free-ran at 3.3 to 4 GHz output, far from its operating
point. Half the current and twice the load moved that to about 2.2 GHz, and
the divider now works from 0.15 V of tank swing at every corner.

2.3 lo_buffer tail starved
--------------------------

With a 20 um pair the tail node sat at 0.12 V and delivered 1.95 mA. A 40 um
pair lifts the tail node to 0.17 V.

2.4 cml2cmos drew current with the chip off
-------------------------------------------

The self-biased inverter sits at its threshold with no signal, 43 to 79 uA,
with the divider's clock at mid-rail. A sense of nbias now turns that stage
into a gate held low when the bias is off.

2.5 Tail currents drifted after start-up
----------------------------------------

1 um pass gates on the tail gates are about 100 kohm at slow and cold, and the
tail's gate-drain capacitance kicked the gate when the swing started. They are
4 um in div_cml and 10 um in lo_buffer.

3. Loop
=======

3.1 Behavioural reference settled 30 ps off
-------------------------------------------

The behavioural divider's edge was slow, so it crossed the PFD's 0.7 V input
threshold 33 ps after the 0.6 V level where offsets are measured. The edge is
now five times steeper and the reference loop settles within 10 ps.

3.2 The disabled pump moved vtune
---------------------------------

With cp_en low, the pump's current sources are off and their switch nodes
float. Each UP or DN edge then shares charge with vtune, which fell by 27 mV
in the loop bench's phase run. The phase run now holds the reference until the
divider's first edge has been measured, so the pump's switches do not move.

3.3 QVCO start-up moves vtune
-----------------------------

The varactors rectify part of the swing, so vtune rose by about 16 mV while
the QVCO started, and a loop run set 20 mV from lock began elsewhere. The loop
bench measures this shift in a first phase run and starts the loop from the
corrected voltage.

3.4 The whole transistor loop takes 50 minutes
----------------------------------------------

1.2 us at 40 points a cycle is 126,000 time points, and each took about
four Newton iterations over about 490 transistors, or 21 to 24 ms of CPU. The
whole run took 3023 s at tt, over the 30 minutes a corner that CI allows, so
the loop bench uses the specification's two-run split. KLU and looser
tolerances saved under 15 %. The whole run is kept as make loop-full, and its
result is recorded in the README.

4. Measurement code
===================

4.1 ASCII raw files
-------------------

The reader split complex values at the comma, which shifted every row, and a
cut-off file raised numpy's error instead of the project's. Complex values are
now parsed as pairs and a short row is reported as cut off.

5. Quadrature monitor
=====================

5.1 Comparator decisions alternated
-----------------------------------

An SR latch of NAND gates hung directly on the StrongARM's decision nodes
loaded them by its own state, so decisions alternated within +-0.8 mV or
stuck. Two inverters, alike during reset, now isolate those nodes, and a NOR
latch follows them.

5.2 StrongARM alone had 3 to 10 mV of offset
--------------------------------------------

At 1.0 V of input common mode the large overdrive left almost no integration
gain, so the latch's own mismatch reached the input, and the 0.85 pF of input
gates lifted the filter's common mode by 0.26 V. A static preamplifier now
sits in front of the StrongARM.

5.3 Preamplifier in triode at the decision
------------------------------------------

Kickback pushed the preamplifier into triode with a 1.0 V input and its gain
fell to 2.7. The XOR's output common mode is now about 0.84 V and the
StrongARM's tail is weaker.

5.4 XOR offset of 3 to 4 mV in each state
-----------------------------------------

The 1 um2 upper pairs and the small loads set it. Four times the area in both
brought it to 2.1 mV rms, which is still about 0.6 deg of monitor offset in one
search (see signoff/pending). Chopping leaves 0.08 deg rms over 12 seeds.

5.5 XOR slope fell at slow
--------------------------

A 0.2 V level shift to the lower pairs left their tails at 0.13 V at slow and
the slope at 2.6 mV/deg. A 0.1 V shift gives 3.0 mV/deg.

5.6 Monitor filter too slow for four reference cycles
-----------------------------------------------------

With the comparator's 0.35 pF of input, 3 ns sections settled to 0.1 % in
51 ns, past the 49 ns of four reference cycles. Smaller capacitors give 43 ns.

6. Phase detector, pump, dividers and preset
============================================

6.1 DN sink could not match UP within 5 %
-----------------------------------------

The lv NMOS current moves 10 to 18 % between 0.3 and 0.6 V of drain voltage,
even at 1 to 2 um length, so a plain mirror missed the match at the ends of
the vtune range. A 1/20 replica and a servo amplifier now set the DN gate so
that the replica's node equals the output. Narrow single replica switches
mis-scaled the switch drop (-3.5 %), so the main switches are 20 fingers and
each replica switch is one of them.

6.2 V/R amplifier offset
------------------------

Mismatched drain voltages in the load mirror gave 12 mV, 4 % of the pump
current. Long, narrow loads at the output's level bring it under 5 mV.

6.3 Pump dumped 22 to 49 fC a cycle
-----------------------------------

The PFD's drivers were too weak for 14 um switches, and break-before-make
steering let the source node rise 0.2 V and dump into vtune through the
320 um source's drain capacitance. Stronger drivers, transmission gates on the
output-switch lines and skewed dummy-switch drivers leave -1.6 fC at tt.

6.4 Reset pulse set by gates, not by the RC
-------------------------------------------

About half of the reset pulse came from the gates, so the reset resistor was
sized from simulation. The pulse is 167 ps at fast and 348 ps at slow.

6.5 Window comparators had 30 mV of hysteresis and kicked vtune
---------------------------------------------------------------

The SR latch loaded the StrongARM's outputs by its state, and the inner nodes
were not reset. Resets and isolating inverters fixed the hysteresis. A fast
kick only sees C2, so the comparators now read vtune through a 100 kohm, 2 pF
low-pass, which cut the kick from 540 uV to 15 uV.

6.6 PFD bench started with UP held
----------------------------------

The detector sometimes came out of the operating point with UP active and
then pumped for 10 ns every cycle. The block bench starts it idle with .ic,
and the loop bench checks that UP and DN stay low until the first reference
edge.

7. Benches
==========

7.1 Tune run stalled at the fast corner
---------------------------------------

The first step of a run started from .ic failed with a time step too small at
a cap_cmim's 55 mohm series node. A first step of 0.1 ps lets every run start.
