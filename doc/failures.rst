=======================
ampquadlo failure notes
=======================

Each note gives a design failure met while the blocks, the logic and the loop
model were built, its cause and its fix. Figures are from the schematic at tt
unless a corner is named.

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

1.6 Held band drifted out of its room
-------------------------------------

With band and vtune held, the QVCO moved by -20.7 to -22.7 MHz from -40 to
125 C against 4.8 to 14.9 MHz of room, and pushed at -129 MHz/V. The varactor
gate biases came from a ladder off vdd while the varactor threshold falls by
about 1 mV/K. The biases now come from two shunt regulators built around a
replica of the varactor device, so they follow its threshold (design review
V1).

1.7 Section offsets grew with temperature
-----------------------------------------

The first replica bias fed its rppd offsets from the constant-gm current, which
rises by about 70 % from -40 to 125 C, so the 0.17 V section offsets grew by
over 100 mV. The chain current is now the replica's Vgs over an rhigh
resistor.

1.8 Top varactor tap had no headroom
------------------------------------

A bias that tracks the threshold cannot rise above about vdd - 0.1 V at 1.14 V
and -40 C, so the ladder's 1.10 V top tap became 1.0 V, and Kvco falls above
about 0.6 V of vtune (to 80 to 90 MHz/V at 0.85 V). This is why the lock window
moved to 0.30 to 0.60 V (see 3.5).

1.9 Replica bias pushed and was noisy
-------------------------------------

The first build pushed at -60 to -68 MHz/V because the vb3 regulator's PMOS
feed went into triode near vdd, and it put 110 to 140 nV/rtHz on the varactor
gates at 1 MHz, mostly pbias flicker through a PTAT sink. vb3 got the same
multiplier as the main regulator, the sink was replaced by the rhigh chain, and
the gate resistors were lengthened to 100 um. The gates now see 60 to 85
nV/rtHz at 1 MHz.

1.10 Band 0 too narrow at slow
------------------------------

With the new bias, band 0 spanned 77.5 MHz at slow and left 4.7 MHz of room.
The coupling capacitors of the varactor sections grew from 20 to 25 um, giving
85.3 MHz.

1.11 Trim reach short at slow
-----------------------------

With trim codes 0 and 31 the I/Q error moved only -4.29 and +4.03 deg from
mid-code at slow (make reach, nominal devices), against the +-6 deg that the
specification asks of the trim. The DAC's cells and both coupling tails took
their gates from pb at 8.3 uA/um, so at 1.14 V the MSB cell had 0.14 V across
it and sat in triode, and the MSB carried only 12.9 LSBs. They now take their
gate from pt, a diode at 2.25 uA/um fed from pb, with the cells four times
wider, the LSB at 27 uA and the switches sized for 50 mV at slow. make reach
then gave -6.66/+6.40 deg at slow, -8.76/+8.32 deg at tt and -9.76/+9.13 deg
at fast (schematic).

1.12 Compensation does not lower the mismatch error
---------------------------------------------------

make compensation (8 mismatch samples at tt, trim at mid-code, schematic) gave
an untrimmed I/Q error of 1.01 deg rms with comp_en high and 0.91 deg rms with
it low; before the trim DAC's change it was 0.67 and 0.52 deg rms. The samples
keep their sign and roughly their size with the compensation on or off, so the
error that mismatch leaves is not the source-node phase error that the
compensation acts on.

Cause (second look, block bench qvco_source at its operating point, schematic):
the coupling source node sc is already a low impedance at the second harmonic,
60.5/56.8/58.1 ohm at 5.2 GHz at tt/slow/fast, set by the coupling pair's own
1/2gm and the capacitance of the 520 um tail and the switches. The compensation
branch (switch in series with the self-biased device's 1/gm at 0.4 mA) adds
about 650 ohm in parallel (from the 1 GHz figures, 92.5 ohm off, 80.9 ohm on),
so it lowers |Z| at 5.2 GHz by only 9.3/6.9/10.2 %. By the thesis's factor
(1 + GM R_C)/(1 + GM R_C') (Design of CMOS Quadrature VCO with Mismatch
Compensation Technique, section 3.1) with GM about 40 mS that is about 7 % less
error, well inside the scatter of an rms over 8 samples (about 25 %). Halving
the error would need R_C' near 20 ohm, a branch about ten times stronger (some
4 mA a tank and a switch to match), against 12 mW of room in the power row;
not built. The circuit is the one the specification describes and does lower
the source impedance.

On the extracted core the same 8 samples at tt (make compensation-samples,
commit 61773a5) gave 1.13 deg rms with comp_en high and 1.04 deg rms with it
low, or 1.13 and 0.95 deg rms about each state's error with no mismatch
(-0.023 and 0.561 deg, make compensation). Every sample moves by less than its
own size between the two states, so random mismatch is again not lowered. The
compensation is judged, as the plan asks, on deterministic injected mismatch,
where it lowers a 4-LSB coupling-tail imbalance 3.88/4.29/4.02 times at
tt/slow/fast (failure note 1.14), and the untrimmed random error is what the
trim removes (iq_error in CI).

1.13 Range measured outside the lock window
-------------------------------------------

The range rows were first read at 0.25 and 0.90 V, the pump's compliance
limits, although the logic accepts a lock only between the window taps of
vt_preset. Read at 0.30, 0.45 and 0.60 V (tune bench, 7 ps step), band 0 at
0.30 V ran at 2.4078/2.3055/2.5201 GHz and band 7 at 0.60 V at
2.7852/2.6732/2.9026 GHz at tt/slow/fast, and the smallest overlap inside the
window was 26.6/18.4/31.6 MHz. At slow the window's own top (0.572 V, from an
operating point of vt_preset) left band 7 at 2.6677 GHz, under range_high,
with 15.6 MHz of overlap. The tuning ratio had to grow by about a quarter, so
the bank caps and the varactor sections (coupling caps and devices together)
were scaled by 1.25 in area and the fixed capacitance was cut from 913 to
820 um2. The bank switches were widened to 1.9 times, because at 1.25 times
their loss left band 0 only 0.29 V of swing at slow.

At each corner's simulated window edges (0.301-0.602, 0.286-0.572 and
0.316-0.632 V) band 0 at the low edge now runs at 2.3646/2.2644/2.4753 GHz,
band 7 at the high edge at 2.8588/2.7414/2.9813 GHz, and adjacent bands
overlap by at least 34.8/20.1/44.7 MHz. Every start in every band still
settles with I leading Q. These are runs of the tune bench's fixture and
measurement at the window edges, schematic. Kvco in the band that holds
2.6 GHz rose from 239 to 312 MHz/V at tt (secant over the window), the
smallest settled swing fell from 0.41 to 0.32 V (band 0 at slow), and the
held-band drift moved by about +3 MHz at every corner, to
+2.97/+5.24/+2.23 MHz, inside 12.3/8.2/14.6 MHz of room between a lock at
either window edge and the pump's limits.

1.14 Compensation too small to matter, and sharing the trim's actuator
----------------------------------------------------------------------

Injected mismatches with nominal devices and the trim held (make compensation,
band by probe, schematic) showed that the 0.4 mA branch acts on the coupling
stage alone. At tt a 4.6 fF skew across the Q tank gave 2.07 deg with comp_en
high and 1.99 deg with it low, the Q tank's core tail 2 fingers wider 1.39 and
1.38 deg, and coupling tails 4 LSB apart (code 20) 2.31 and 2.54 deg, 1.10
times. Slow gave 0.96, 0.98 and 1.11 times for the same cases, and fast 0.96,
0.99 and 1.11 times. The fitted trim steps follow the coupling case (0.527 and
0.580 deg a code at tt with comp_en high and low, 0.402 and 0.437 at slow,
0.595 and 0.664 at fast, from the fit's 16 ns runs at codes 8 and 24). make
reach with comp_en low gave -7.38/+6.95, -9.81/+9.27 and -11.12/+10.44 deg at
slow, tt and fast.

Cause: the branch is also the trim's load. Its diode at sc shares every change
of the coupling tail's current with the pair, so whatever it takes from a
coupling mismatch it takes from each trim step as well, and a stronger branch
needs a larger DAC. The branch also takes about 0.18 mA of the coupling tail's
DC through its switch, because its 6 um diode needs more than the 0.4 mA
source to reach sc's voltage.

A sizing of both was simulated: a 3.7 mA source into a 32 um diode whose Vgs
at that current is sc's own (under 60 uA in the switch at the operating point
at every corner), the LSB at 80 uA instead of 27 uA at the same current
density, and the coupling tail lowered to 0.13 mA so that the pair keeps 1.38
mA at mid-code. make compensation gave coupling-case factors of 4.23, 4.30 and
4.58 at tt, slow and fast (4 LSB being three times the current, 2.70 against
11.40 deg at tt), make reach -7.99/+7.53, -10.47/+9.85 and -10.46/+9.80 deg at
slow, tt and fast with comp_en high and about +-60 deg with it low, and the
power row 31.56 mW against 23.99 mW. The model bench at tt then stopped in the
jitter estimate, because the half-charge kicks differed from the ISF by 12.1 %
of its rms against the 10 % that keeps the kicks linear (8.6 % on the earlier
core). That was the kick runs' spacing, not the circuit (7.10), and once the
kicks were read after their AM-PM tail the sizing was kept. It is the core's
final compensation and DAC, with the range of 1.13.

On the final core (range of 1.13 with this sizing, nominal devices,
schematic, make compensation and make reach) the cases read as follows.

=======================================  ===============  ===============  ===============
untrimmed error, comp_en high / low      tt               slow             fast
=======================================  ===============  ===============  ===============
none (deg)                               0.200 / 1.037    -0.002 / 0.540   0.304 / 1.257
4.6 fF across the Q tank (deg)           1.816 / 3.095    1.765 / 2.623    1.536 / 2.969
Q tank's core tail 2 fingers wider       1.354 / 2.316    1.181 / 1.838    1.375 / 2.520
coupling tails 4 LSB apart (deg)         2.669 / 10.928   1.729 / 7.130    2.825 / 12.640
coupling case, low over high             4.10             4.12             4.48
reach from mid-code, comp_en high (deg)  -10.68 / +9.97   -7.38 / +6.91    -10.84 / +10.13
reach from mid-code, comp_en low (deg)   -66.1 / +64.4    -61.8 / +61.1    -67.9 / +65.8
=======================================  ===============  ===============  ===============

With comp_en low the DAC steps about 4 deg a code and code 16 lies half a
step from balance, so the "none" case itself reads 0.5 to 1.3 deg there. Taken about each state's own "none" error, the tank case is
1.27 times and the core-tail case 1.11 times lower with comp_en high at tt.
Over 8 mismatch samples at tt (make compensation-samples) the untrimmed error
is 1.15 deg rms with comp_en high and 1.67 deg rms with it low, or 1.01 and
0.83 deg rms about each state's own error, so a lowering of random mismatch
is not resolved (repeated on the extracted core in note 1.12). The power row
reads 31.41 mW at tt (power bench), against 23.99 mW before.

comp_en low is a declared test mode in which quad_pass is never set, because
the sized DAC steps about 3 deg a code there, and the model's trim steps and comp_en-low factor are fitted at
every corner instead of stated (0.42 deg a code and 3.0 before).

1.15 Compensation measured on its own actuator
----------------------------------------------

The 3.7 mA diode of note 1.14 sat on sc at DC with about three times the
coupling pair's conductance, so it took the same share of every change of the
coupling tail's current, the trim DAC's steps included. The coupling-tail case
was injected as trim code 20 against 16, so its factor of 3.9 to 4.3 was the
ratio of the DAC's step with and without the diode, and the seed thesis's own
case, one coupling transistor wider than its partner, had never been run
(design review, Z4).

The branch now reaches sc through Ccomp, a cap_cmim with its bottom plate on
the switch's side, so it acts at the second harmonic and takes none of the
tail's or the DAC's current at DC. It was sized from held runs at trim code
16 with one coupling transistor of the Q tank a finger wider, against the
same core without it (schematic, band 4, 40 ns; error of the mismatch alone,
comp_en high / low):

=========================================  ===============  ===============  ===============
branch                                     tt (deg)         slow (deg)       fast (deg)
=========================================  ===============  ===============  ===============
3.7 mA, Ccomp 50 um                        0.794 / 0.674    0.811 / 0.705
1.0 mA, Ccomp 50 um                        0.742 / 0.671
0.4 mA, Ccomp 20 um                        0.726 / 0.698    0.750 / 0.730    0.777 / 0.733
3.7 mA on sc at DC, as in note 1.14        -0.185 / 0.679
=========================================  ===============  ===============  ===============

Coupled through Ccomp the branch raises the error of the seed's case at every
size, by 4 to 18 %, the more the stronger it is, so it is kept at 0.4 mA, the
smallest that keeps the structure, and the power falls by some 8 mW. On sc at
DC the branch did lower that error, but only by the mechanism of note 1.14: it
cut the trim's step from 0.85 to 0.11 deg a code in the same run, so it takes
the same share of the mismatch's current as of the DAC's. The DAC went back
toward its former step. At 20.3 uA an LSB the schematic gave 0.42, 0.67 and
0.81 deg a code at slow, tt and fast, but the drawn core, with the coupling
pair in wells on sc and 12 fingers (notes 9.10 and 9.11), gave 0.30 deg a code
at slow with 21.6 uA, +4.6 deg of reach. At 31 uA an LSB make reach on the
final drawing gives -6.44/+6.06 deg at slow with comp_en high and -6.40/+6.04
deg with it low, -7.68/+7.25 and -7.63/+7.20 deg at tt and -8.41/+7.89 and
-8.30/+7.79 deg at fast, so the trim reaches 6 deg in both states, with
little to spare at slow, where the drawing's branch wiring took the step from
0.46 deg a code on the first drawing with the rails to 0.40. On the final
drawing make compensation finds the branch changes none of the injected cases
by more than 0.01 deg or by a code of the trim (the seed's case 0.280 deg with
comp_en high and 0.284 deg with it low at tt, each less the state's error with
no mismatch), so its measured effect on mismatch is nil. make compensation's record runs on the final
core are given in the datasheet, section 5.

1.16 Compensation's seed case too small to resolve it
-----------------------------------------------------

The coupling case of note 1.15, one coupling device of the Q tank a finger
wider (1 of 12, 8.3 %), left 0.26 to 0.30 deg of mismatch alone, and the branch
lowers the coupling source node's impedance at 5.2 GHz by only 5 to 11 % (65.5
against 73.3 ohm at tt on the schematic, and 50.1 against 52.9 ohm at tt on the
merged extraction). By the seed thesis's factor that is some 0.02 deg, under the
readings' repeatability of note 1.17, so no run of that case could show an
effect. The seed thesis's Monte Carlo reached a mean of 4.10 deg untrimmed
under 0.5 % width variation (Design of CMOS Quadrature VCO with Mismatch
Compensation Technique, section 3.2, Table 3.1). Taken as the response to a
0.5 % width difference that is 8.2 deg a percent. Every transistor varied in
that run, so the thesis's sensitivity to one coupling device alone is of that
order or less.

The case is now one coupling device four fingers wider (16 against 12, 33 % of
its width). make compensation ran it with comp_en high and low at every corner,
before and after trim, on the product's branch and on copies of the cells with
the branch's source, diode and switch widths and Ccomp's area 4 and 10 times
larger (datasheet, Table C.6). The copies draw 1.5 to 1.6 and 3.8 to 4.1 mA a
tank against 0.4 mA, by the supply current of their qvco_source runs, which
keeps the power row (23.6 mW at tt, 36 mW allowed) under 32 mW. Before trim the
case reads 0.67 to 0.91 deg, at least twenty times the 0.011 deg by which a
search and a held run differ (note 1.17), and the core's sensitivity is 0.023
to 0.029 deg a percent, some 300 times below the thesis's. On the product's
branch the trim leaves -0.06 to -0.16 deg in both states.

The branch lowers the source node's impedance as the thesis describes, from
52.9 ohm with comp_en low to 50.1, 39.5 and 27.9 ohm at tt with the three
branches, but the mismatch's error rises with it. Against comp_en low of the
same cells, comp_en high raises the sensitivity by 3, 9 and 13 % at tt, by 1.5,
6 and 10 % at slow and by 2, 10 and 17 % at fast. No branch gives a measured
benefit, so the branch stays at 0.4 mA, the smallest that keeps the structure,
and the circuit is unchanged. The cause of the low sensitivity is not
established. The tanks' common mode is held by the coils' grounded centre taps
and the varactors see the tank only through their coupling capacitors, while
the thesis's common-mode model lets the tank's second harmonic modulate the
varactors (its section 2.2). That would explain both the small sensitivity and
a branch that cannot lower it, but no run here separates the two.

The tank and core-tail cases of note 1.15 were not repeated with the settled
readings. At slow the tenfold branch ended its search a code low (code 13,
-0.357 deg after trim), where every other run ended at code 14.

1.17 Readings after trim did not repeat
---------------------------------------

At slow the coupling case of note 1.15 (one finger) read +0.063 deg in held
runs at code 16 in both comp_en states, and +0.209 and +0.014 deg after
searches that ended at code 16 by way of 15. Three things moved a reading. The
iq bench's runs took 24 points a LO cycle, at which successive 20-cycle windows
of one run scattered by up to 0.03 deg, and after a code step the reading sat
about 0.1 deg high (0.80 against 0.69 deg at 40 and at 64 points, held step
from code 15 to 16 on the coupling case of note 1.16). A held record run
stopped at 40 ns, while its start still moved the reading (0.28 deg at 40 ns
and 0.317 deg at 113 ns). The final code was held about 25 ns before the
search's run ended, so its reading window began some 17 ns after the last step.

The trim runs, the held record runs and the settling run now take 40 points a
cycle, the held record runs stop at 120 ns, and the final code is held three
reference cycles (36.9 ns) before the reading, which each trim run checks
against the settling time. make settling (slow, coupling case of note 1.16,
merged extraction of the drawing of commit 57beb96) steps a held code from 15
to 16 at 120 ns. Two successive windows agree within 0.02 deg from 24.8 ns
after the step in both comp_en states, and the reading then moves by less than
0.01 deg in 70 ns. In the same run the searches end at code 14 and read -0.057
and -0.068 deg with comp_en high and low, against -0.046 and -0.059 deg in held
runs at code 14, so a search and a held run agree within 0.011 deg. The
after-trim reading's window and the one before it must agree within 0.02 deg.
The iq and skew benches print that drift (error_after_drift_deg,
plus_error_after_drift_deg and minus_error_after_drift_deg) and fail when it is
larger or when the final code was held less than the settling time. At slow a
trim run with no mismatch took 303 s of CPU at 40 points and three held cycles,
against 236 s at 24 points and two, whose after-trim reading moved 0.026 deg
between its last two windows (runs side by side on the same cells).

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
That did not hold: the held reference made the first DN pulse 1.9 ns long, and
the phase runs kept sharing charge with vtune until the second attempt at the
model's agreement (3.10) moved them onto the check run's own deck.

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
the loop bench used the specification's two-run split. KLU and looser
tolerances saved under 15 %. The whole 1.2 us run from a frequency step is kept
as make loop-full, and its result is recorded in the README. Since the loop
starts at its own in-loop lock point with a 300 ps phase step (V5), the bench
predicts the whole run's CPU from its two phase runs and runs it whole where
that fits in 30 minutes, keeping the split elsewhere; at tt the prediction was
2433 s for 46 cycles (loop bench at tt, schematic), so tt still takes the split.

3.5 Loop bandwidth could not be held over 0.30 to 0.85 V
--------------------------------------------------------

With Kvco falling from about 240 MHz/V at 0.45 V to 80 to 90 MHz/V at 0.85 V,
the model gave 1.10 to 3.00 MHz of bandwidth over the old lock window at tt
alone, and 0.89 to 3.29 MHz over the three corners, so no pump current could
meet 1.4 to 2.6 MHz. The lock window moved to 0.30 to 0.60 V with the preset at
0.45 V, where Kvco stays within 200 to 250 MHz/V, and the filter was set from
the measured gain and load: R 6.0 kohm, C1 60 pF, C2 0.6 pF (the varactors add
0.6 to 2.9 pF), and the pump's reset code 00 (design review V6).

3.6 Tuning runs read vtune 13 mV high
-------------------------------------

When the QVCO starts, its varactors push charge into vtune, which then drains
through the filter's R with a time constant of about 20 ns, so a 12 ns tuning
run driven through the filter ends with vtune about 13 mV above C1's node. The
model pairs each run's frequency with the vtune measured over its last 4 ns,
not with the driving voltage.

3.7 Static offset came from the reference's edge
------------------------------------------------

The whole loop settled with the divider 34 to 58 ps late, against -25 ps in
the split's settling run. One kit inverter drives the PFD, both window
comparators and the monitor's comparator, so the reference's edge at the PFD
is 178 ps instead of 29 ps, which moves the offset by about +40 ps. The pump
bench and the model's detector fit now place those loads on the reference.

3.8 Model and check run disagree by 29 %
----------------------------------------

In CI's run of commit a684166 the model, started from the check run's state at
its first reference edge, differed from the transistors' vtune by 28.8 % of
the run's excursion at tt and 29.6 % at fast (15.4 % at slow), against 20 %.
At that edge the check run's vtune stood 23 mV above C1's node at tt, about
4 uA through the filter's 6 kohm with the pump idle, and the difference fell
to 7 mV by the tenth edge. The current is the QVCO's start-up: the varactors'
mean charge moves as the swing grows, and the part that the varactor bias
network takes back through its 100 kohm and decoupling arrives for some
hundred nanoseconds (wrong: see 3.10). The model has no such current, so its vtune falls to C1's
node within two cycles, while the ten-cycle excursion it is compared with is
only 12 mV. Not fixed in this work (first attempt): the fix is either a
start-up current fitted from a longer driven QVCO run at each corner, or a
check run whose QVCO has run long enough before the loop closes. In CI's run
of commit 7b3c5d7, which ran the whole loop at tt and slow, the larger part of
the 27.6 and 27.1 % was the settled vtune: the transistors settled 5.0 and
4.3 mV above the in-loop lock vtune that the model takes from its 10 ns
tuning runs, while the edge offsets agreed within 21 and 24 ps. The row stays
pending.

3.9 Preset missed the lock point by 33 mV at slow
-------------------------------------------------

The preset's first phase run starts at the lock vtune, and the second starts
shifted by the move that the first saw, as if the QVCO's start-up moved vtune
by the same amount from any start. At slow it did not: +28 mV from 0.490 V and
-6 mV from 0.466 V, so the check run began 33 mV below lock (it still locked,
with 279 ps falling to 207 ps in ten cycles). Where the second run misses by
more than 5 mV, a third now starts on the secant through the first two. At slow
the third (start 0.480 V) moved -10 mV as the second had, so the move jumps
between 0.480 and 0.490 V and the start was still 19.9 mV below lock; the
check run then fell from 279 to 124 ps and the loop locked (loop bench at
slow, schematic). A search that brackets the jump would need more phase runs
than the 110 s of CPU each is worth here.

3.10 Model agreement, second attempt
------------------------------------

Four causes were found, each with its run, and mended in the benches; no
circuit changed.

- Time step. ngspice's trapezoidal rule slows a simulated LC oscillator by
  about (w h)^2 / 12. The model's tuning runs took 7 ps steps and the loop
  decks 9.6 ps (40 points a cycle), and a driven tuning run at tt (band 4,
  0.45 V) ran 2.5 MHz slower at 9.6 ps than at 7 ps, some 10 mV of vtune. Every
  QVCO run whose frequency the model takes or is compared with now uses the
  loop decks' step. The tune bench keeps 7 ps, so its frequencies read about
  2.5 MHz above the model's.
- Tuning window. From the 50 mV start the frequency rings for some 10 ns: in
  40 ns driven runs at 0.45 V the window 7-10 ns read 1.8, 2.7 and 1.6 MHz
  below the frequency over 27-40 ns at tt, slow and fast, and 11-14 ns reads
  0.3, 0.6 and -0.2 MHz off it. The tuning runs now last 14 ns.
- Phase runs. The preset's phase runs still shared charge between vtune and
  the disabled pump (3.2), so the check run began 11.8, 15.4 and 12.3 mV above
  the vtune that they had measured (tt, slow, fast, CI's run of commit
  a684166), and make loop-full at tt began 8.8 mV below lock instead of 20. A
  timing run with the pump off now finds the divider's first edge, and the
  phase runs are the check run's own deck up to its start, pump on.
- Start-up current. A 300 ns driven tuning run at tt shows the start-up's push
  into vtune decaying with 12.2 ns, the filter's R with 2.0 pF on vtune; the
  hundred-nanosecond current through the varactor bias network that 3.8 named
  is not there.

The ISF's kicks also moved after the ringing (7.7). Loop bench at tt after
these changes (schematic, split): agreement 22.6 % (28.8 % before), edge
offsets within 10.6 ps (21 ps before), and the phase step 299.8 ps as set
(281 ps before). The rest is not explained: over the first five cycles of a
14 mV excursion the transistors' vtune stays 2.3 to 3.2 mV above the model's,
as if vtune carried about 0.5 pF more than the model's 2.26 pF (the model
replayed with C2 0.5 pF larger gives 13.8 %), while the QVCO's small-signal
load at its operating point falls from 1.79 pF at 10 kHz to 1.58 pF at
100 MHz and the rest of the top level adds 28 fF. The pump's charge at a
234.6 ps offset (66.1 fC, ripple run) is what the model gives within 3 fC.
CI's run of commit 029dd6f (split at every corner): 22.6, 24.9 and 14.6 % at
tt, slow and fast. make loop-full at tt on the same commit, the whole loop
from the frequency step: 18.7 %, edge offsets within 21.6 ps, the transistors
settling 3.1 mV above the model's vtune. The row stays pending (second
attempt), since CI measures it on the split.

3.11 The divider's first edge moved between phase runs
------------------------------------------------------

The phase runs place their one reference edge on the divider's first edge as
the timing run found it. In CI's run of commit 03a8103 (the phase runs' vtune
read 50 ps earlier, so the second started elsewhere) the second phase run at tt
saw that edge 343 ps away, since the first edge follows the release and the
QVCO's phase there, and the bench stopped. A retry with the reference on the
edge that the phase run saw was tried (loop bench at tt, schematic, with that
sample instant): its start came out 175 mV from lock, so it was not kept, and a
moved edge still stops the bench, as a check that cannot run must. The sample
instant went back to that of commit 029dd6f, whose decks CI's run of that
commit passed at every corner. Not fixed: placing the phase runs' reference
needs the first edge of each run's own start, which the timing run does not
give.

3.12 Divider release on a known clock phase
-------------------------------------------

The first TSPC stage evaluates while its clock d2 (half the QVCO frequency) is
high, so a reset that lets go then starts the chain at the release, and one
that lets go while d2 is low starts it on the next rise of d2. A release close
to a fall of d2 therefore moves the first divider edge by a whole low phase
(385 ps at tt) when d2 moves by a few picoseconds, which is how the edge of
3.11 moved. The timing run now records d2, and every later run releases the
reset so that it crosses mid-way through the last low phase before the timing
run's own crossing. The first divider edge is predicted from the d2 rise that
ends that phase and the chain's delay, whose first stage is read on d4's
second rise because a d2 edge always starts that one. Each phase run reports
how far its own crossing lies from either edge of d2.

Loop bench at tt (schematic, split, commit 42ac7e0 for the shifted case and
65b791a for the normal one) with the timing run's release at 10 ns and moved
by half a QVCO period (``-D loop_mode=--release-shift=0.5``). A crossing's
distance is negative inside a high phase of d2.

====================================================  ==========  ===========
figure                                                normal      half period
====================================================  ==========  ===========
timing run's own crossing to the nearer d2 edge (ps)  -155        -35
release of the later runs (ns)                        9.6530      9.6524
phase runs' crossings to the nearer d2 edge (ps)      192, 180    192, 180
phase runs' first edges from the prediction (ps)      -3.6, +8.3  -2.6, +9.3
phase runs and their CPU (s)                          2, 216.9    2, 197.5
start_vtune_offset_mv                                 0.70        0.70
====================================================  ==========  ===========

The phase runs' d2 moved 11 ps between their two starts, 12 mV apart. At slow
(commit d2cb9f2) the timing run crossed 74 ps inside a high phase, the one
phase run crossed 192 ps from either edge with its first edge 4.8 ps ahead of
the prediction, and the start was 3.43 mV from lock. In the
shifted case the old scheme's deck, with the timing run's own release, at the
second phase run's start (a scratch run) crossed 47 ps before the fall, so a
move of d2 by that much would have stopped the bench. The shifted case's check
run counted 32 QVCO cycles in every divider cycle and pumped the right way
(299.9 ps falling to 127.0 ps in ten cycles), its settling run locked, and the
model agreed within 23.6 %.

3.13 Model agreement, third attempt
-----------------------------------

The model took the QVCO's load on vtune from an ac run with the QVCO biased but
not oscillating, and its lock point from a 14 ns tuning run. A settled run at
the model's lock point now replaces both: a 42 ns tuning run driven through the
filter, whose frequency is read over 22-32 ns, followed by a 30 fC charge pulse
into vtune whose step and decay through the filter's R give the capacitance on
vtune with the QVCO oscillating. The model's tuning table is moved by the
settled frequency's offset from it at the same vtune and its load curve by the
difference between the two loads there, and the loop bench takes its lock point
from that run. The pump fit and the preset fit still use the ac load.

At the same vtune the 11-14 ns tuning runs read 0.09 MHz below the settled run
at tt and 0.65 MHz below it at slow, so at tt the 0.3 MHz of 3.10 was mostly
vtune still settling, which the model already pairs with each frequency. At tt
(band 4, drive 0.4417 V) a 48 ns run without the pulse (scratch run, 68 s of
CPU) read 2601.28 MHz at 0.4467 V over 22-32 ns and 2600.39 MHz at 0.4434 V
over 32-48 ns, a step within 0.15 MHz of what the local 249 MHz/V gives for
the 3.2 mV between them, so the settled run's window stands. The load with the QVCO oscillating is within 0.08 pF of the ac
one, smaller at tt and larger at slow, so it does not explain the transistors'
vtune standing above the model's.

Loop bench (schematic, split, commit 65b791a at tt and d2cb9f2, the same code, at
slow). The figures with the ac load are the half-period case of 3.12 at tt and
CI's run of commit 029dd6f at slow.

===============================================  =======  =======
figure                                           tt       slow
===============================================  =======  =======
lock band                                        4        6
settled run's offset from the table (MHz)        +0.088   +0.646
load on vtune, ac (pF)                           1.665    1.339
load on vtune, oscillating, from the step (pF)   1.586    1.375
load on vtune, oscillating, from the decay (pF)  1.521    1.235
settled run's CPU (s)                            65.3     63.0
lock vtune (V)                                   0.44143  0.49177
start_vtune_offset_mv                            0.70     3.43
check run's CPU (s)                              454.4    439.0
model_offset_error_ps                            12.14    16.37
agreement_pct                                    26.60    23.57
agreement_pct with the ac load                   23.61    24.9
locked                                           1        1
bench CPU (s)                                    1235.7   1091.6
===============================================  =======  =======

At tt the transistors' vtune still stays 2.5 to 3.6 mV above the model's over
the first five cycles of a 13.6 mV excursion, against 2.3 to 3.2 mV with the ac
load, and at slow up to 5.4 mV over 23.0 mV. The settled runs also show the
frequency following the pulse's vtune step by 230 falling to 211 MHz/V at tt
and 210 falling to 203 MHz/V at slow from 1.5 to 8 ns after it, against about
249 and 225 MHz/V between the tuning runs. A tuning gain that low for some
nanoseconds after each pump pulse would leave the transistors' vtune above the
model's in the same way, but it was not put into the model or tested. The row
stays pending (third attempt).

3.14 Loop bench left in a band it had not swept
-----------------------------------------------

In CI's run of commit f09a9a3 the loop bench stopped at slow: the search keeps
band 5 after the settled run's shift, band 6 before it. The loop bench swept
only the band nearest 81.25 MHz at the preset vtune (band 5), and bands 3 to 5
were measured there, so band 6 stood on band 5's curve moved to a predicted
frequency. The logic's search, run on that table, chose band 6, and the
settled run in band 6 then read 5.1 MHz off the table (a scratch rerun of the
same bench), which moved the choice back. The model bench, which sweeps every
band that the search can keep over 80 to 83 MHz, had settled in band 6 at slow
with a shift of -0.34 MHz. The loop bench now sweeps the same bands as the
model bench, and it stays in the band of its settled run, printing the band
that the search would keep after the shift, because a shift of a MHz is far
inside the search's count of 10 MHz. In CI's run of commit 27f4cbe the loop
bench at slow settled in band 6 at 0.3296 V with a shift of -0.34 MHz, ran the
whole loop and locked (final offset 5.9 ps, 1.06 ps a cycle of drift), and
agreed with the model within 18.8 %.

3.15 Whole loop judged before it had settled
-------------------------------------------

On the extracted core the whole transistor loop at fast ran the 46 reference
cycles that the model's lock (38 cycles) and the 8-cycle margin asked, and was
judged unlocked: its last 20 offsets moved at most 2.02 ps a cycle against the
criterion's 2 ps, while the mean offset was 0.9 ps and the model's own window
moved 1.71 ps a cycle (make signoff on the extracted core, the other blocks as
schematics). The run is now sized from the
model's lock with a drift of 1.5 ps a cycle, a quarter of the criterion to
spare, and the criterion itself is unchanged. At fast the model's lock moved to
54 cycles, the whole run's predicted CPU to 1837 s, past the bench's 30 minutes,
so the split ran there and locked, with 11.6 % model agreement (signoff sim of
the loop bench at fast, with the pump of failure note 6.12).

3.16 Model agreement, fourth attempt
------------------------------------

At tt the check run's vtune rose 7.4 mV in its first cycle against the
model's 5.2 mV, while its edge offset corrected 6 to 9 ps more slowly over
cycles 1 to 4 (CI's run of commit e193dc3, 31.91 %). The runs below looked
for the cause. They are scratch runs of the loop bench at tt on that commit's
benches with the extracted core, through a configuration outside the
project that adds 0 V sources in the branches of vtune. The loop bench
reproduced 31.92 %.

Where the charge of each cycle goes was read from the 0 V sources in the
pump's, the filter's, vt_preset's and the QVCO's branches (whole form, 54
cycles), with each running charge read as below and not sampled. The table
gives the first four cycles. The model's pump charge is that of its own
pulses at the transistors' offsets.

============================================  ======  ======  ======  ======
charge in cycle (fC)                           0       1       2       3
============================================  ======  ======  ======  ======
edge offset at the PFD's inputs (ps)           299.9   285.2   263.2   240.5
pump, transistors                              73.74   72.32   65.30   61.85
pump, model at the same offset                 73.25   69.30   63.39   57.28
filter, C1 and C2                              53.31   61.26   59.82   57.99
QVCO                                           17.50    7.61    2.14    0.70
QVCO, model load times the step of vtune       18.51    7.83    1.93    0.45
vt_preset                                       2.93    3.44    3.34    3.16
============================================  ======  ======  ======  ======

- Pump. The transistors pumped 0.5 to 8.2 fC a cycle more than the model over
  the first 15 cycles, most between 100 and 200 ps, and about 3 fC near the
  static offset. Ripple runs of the pump bench's deck at eight divider
  offsets give the same curve within about 1.5 fC between 27 and 235 ps,
  the span of those runs. Its slope is 0.37 fC/ps
  about the static offset, 1.37 times the pump's 268.6 uA, and 0.24 to
  0.27 fC/ps beyond 85 ps. The model's single edge charge had set the static
  offset with a slope of exactly the pump's current.
- QVCO. Its charge is the model's load times the step of vtune within
  1.1 fC. Over whole QVCO cycles in the quiet part of each cycle, the
  frequency stood 0.03, 0.12, 0.14 and 0.14 MHz below the table at the same
  vtune, at most 0.5 mV of vtune at 278 MHz/V. A QVCO held at 0.4414 V
  drifts 0.34 MHz down between 27 and 240 ns after its start (a 240 ns
  scratch run), so most of that is the start-up still settling, not a
  slower tuning gain. A 10 mV step of a held vtune at 40 ns moved the
  frequency 2.62 MHz at once and 2.76 MHz 180 ns later.
- Path from vtune to the varactors. In the extracted core the varactors'
  channels sit on vtune with no series resistance (the extraction is of
  capacitance only). Their gates reach the tank through Cc and their bias
  taps through the 100 um rppd resistors, and the taps reach their
  regulators through the 660 kHz low-pass. An ac run of the QVCO with its
  loads at 0.4414 V (band 4) gives a load on vtune of 2.249 pF at 1 kHz,
  2.082 pF at 1 MHz and 2.014 pF at 100 MHz. The varactors' voltage per volt
  of vtune, over the twelve gates, is 1.000, 0.976, 0.926 and 0.896 at the
  same frequencies. Over the loop's first cycles this is a few percent of
  the tuning gain, within the frequency offsets above.
- vt_preset. The window comparators' 195.7 ns low-pass (97.7 kohm and
  2.00 pF at tt, from its admittance, which is a series R-C within 2 % up to
  3 MHz) draws 2.1 fC a cycle at the 16.6 mV across it in cycle 1. It took
  3.4 fC there, and 28.4 fC over nine cycles. The model had no such load.
  The third of it that the admittance does not give is not explained
  (kickback of the clocked comparators through the low-pass is not tested).
- The reading itself. The varactors' channel charge follows the swing, so
  vtune carries about 10 mV peak to peak at harmonics of the QVCO frequency.
  The one sample 20 ps before the first reference edge read 4.3 mV above
  vtune's mean over the eight QVCO periods before it, and the model started
  from that sample. The mean itself reads about 2 mV high, because vtune
  still falls about 1.5 mV a nanosecond at the end of a cycle as C1 takes
  the pulse's charge. vtune and C1's node are now read at each edge as the
  mean over four periods of d2 moved to the edge along the slope between its
  halves, in the check run, the whole run and the phase runs alike.

Replays of the model from the transistor run's own start with that reading
(run of the first paragraph) gave 12.15 % with the model of commit e193dc3,
3.71 % with the edge charge table alone, 14.00 % with the comparators' load
alone, and 6.71 % with both. Adding the held QVCO's start-up drift to the
table gave 5.97 %. It was left out of the model at first and taken in after
the next runs (3.18).

The model now takes a table of the edge charge against the offset from nine
ripple runs at each corner, and the comparators' low-pass from vt_preset's
admittance at 1 MHz as a series R and C on vtune, in place of the stated
200 ns. The loop gain takes the pump's small-signal gain at the static
offset, the slope of the net charge, about 1.35 times the pump's current,
in place of the pump's current (failure note 3.17).

3.17 Loop bandwidth with the pump's gain at the static offset
-------------------------------------------------------------

With the edge charge table of 3.16 the loop gain takes the slope of the net
charge a cycle against the offset at the static offset. At the sampled lock
points' vtune of 0.45 V that slope was 369.9, 319.5 and 466.0 uA at tt, slow
and fast, 1.38, 1.40 and 1.46 times the pump's 268.7, 228.6 and 320.0 uA
(model bench at each corner, commit ca503f7). The bandwidth over the sampled
lock points then ran 2.333 to 2.951, 2.233 to 2.711 and 2.601 to 3.336 MHz,
above the 2.6 MHz limit at every corner, where the pump's current alone had
given 1.727 to 2.201, 1.626 to 1.990 and 1.856 to 2.356 MHz (CI's run of
commit 646b215). The ripple runs' slope near lock is also what the closed
transistor loop showed, 0.40 fC/ps between offsets of 35 and 27 ps against
the pump's 0.27 fC/ps (3.16, whole run at tt).

The pump's reference resistors are now 185 um long in place of 129.2 um, so
the unit is 0.7 of its former 4.43 uA. At the lower current the slope is
1.46, 1.45 and 1.53 times the pump's current (278.0, 234.0 and 345.7 uA), so
part of the extra slope does not scale with the current. Model bench at each
corner on commit b207027's circuits:

=====================================  ==============  ==============  ==============
figure                                 tt              slow            fast
=====================================  ==============  ==============  ==============
bandwidth over the lock points (MHz)   1.785 - 2.269   1.663 - 2.032   1.989 - 2.529
phase margin, smallest (deg)           58.57           60.11           57.28
lock time, slowest cold start (us)     19.11           19.13           19.11
=====================================  ==============  ==============  ==============

The jitter estimate at tt is 0.531 ps. The pump bench on the same circuits
gave a spur of -79.8, -75.4 and -85.7 dBc and a mismatch of 4.12, 3.71 and
4.48 % (worst of four samples), against 3.77, 3.39 and 4.10 % before. The
bandwidth stands 0.07 MHz under its limit at fast and the mismatch 0.52 %
under its limit there, and a lower current would trade one margin for the
other.

3.18 Start-up drift in the whole loop
------------------------------------

With 3.16 and 3.17 the loop bench ran whole at every corner (commit b207027)
and gave 12.57, 16.28 and 20.18 % at tt, slow and fast, with the edge offsets
within 1.7, 16.9 and 9.8 ps of the model's. The pump's lower current had
shrunk the excursion to 7.9, 6.7 and 9.0 mV, and what was left was a
difference that grew along the run, to 0.97, 1.08 and 1.81 mV at its end,
the transistors' vtune above the model's. It has the sign and rate of the
QVCO's start-up drift of 3.16: the transistor decks start the QVCO from its
operating point about 22 ns before the phase step, and its frequency falls
for microseconds while the varactors' gate and tap nodes settle behind their
resistors, so the loop raises vtune to hold the frequency.

The loop bench now measures that drift at its corner with a held run at the
lock point, started as the transistor decks start and as long as the
transistor run, beside it on its own thread. The frequency over 10 ns
windows against that over 22 to 32 ns, which the tuning table stands for,
is the model's drift against time since the QVCO's start, and the model's
QVCO starts as long before the comparison as the transistors'. The model
bench leaves the drift out, because its rows start from a settled QVCO or
take microseconds before lock.

CI's run of commit 2eb4e0d (clean clone, empty HOME, whole form at every
corner) gave 6.30, 7.82 and 5.48 % at tt, slow and fast, the edge offsets
within 7.7, 9.6 and 6.6 ps, with the held QVCO drifting -0.36, -0.37 and
-0.65 MHz by the runs' ends. make loop-full at tt (commit 1b0f8fd, 1.2 us
from 19.6 mV below lock with the phase step) gave 6.45 %, the edge offsets
within 10.9 ps, and locked with a final offset of 21.0 ps. The row is met at
every corner (fourth attempt).

3.19 PFD started with UP asserted
--------------------------------

In CI's run of commit dd58664 the loop bench failed at tt: the first phase run's
divider edge came 158 ps before the timing run's prediction. The PFD's
operating point had come up with UP asserted, so with the pump enabled vtune
rose from 0.434 V to 0.93 V before the first reference edge, while the timing
run, with the pump off, kept it. The operating point is not defined by the
circuit, and a change elsewhere in the deck (here the new window comparators)
chose the other state. The loop decks and the settling deck now start the PFD's
two state nodes high (idle), as the ripple deck always did.

3.20 Loop bandwidth with the detector's local gain
--------------------------------------------------

The loop gain took the PFD and pump's gain as the edge table's slope at the
static offset, an average over the table's 40 to 60 ps spacing. It now takes a
local slope from ripple runs 10 ps either side of the zero-charge offset at the
window's two edges and its middle, the comparators' low-pass as a series R-C on
vtune, and every band that the window check can step into among the lock
points. At tt (make params, commit dd58664's circuits) the local gain was 253.7,
294.5 and 303.0 uA at 0.300, 0.451 and 0.601 V, against the table's 293.0 to
293.6 uA, and the bandwidth fell to 1.525 to 2.092 MHz, 8.9 % of room to the
low limit, with slow expected below 8 %. The pump's reference resistors are now
179 um long in place of 199 um (unit 3.2 uA). make params then gave 277.8, 320.1
and 337.3 uA and 1.655 to 2.259 MHz at tt (13.1 % of room), phase margin
59.52 deg and lock time 19.21 us.

3.21 Start-up drift left by the recorded start
----------------------------------------------

The closed deck's 56 slow nodes (every inner node of the QVCO core and the bias
on a resistor or MIM capacitor, with the bias's outputs) now start from the
end of a long held run, kept in the generated start record that ``make
loop-start`` writes. The first held run of 1.5 us from the operating point
still fell 0.053, 0.045 and 0.065 MHz over its last 300 ns at tt, slow and
fast, and a second run of 1.5 us started from its end fell as much again
(0.066, 0.056 and 0.065 MHz), and over its first 650 ns by 0.40 MHz at tt,
against 0.39 MHz from the operating point. The start itself is the cause. The
tank starts from a 50 mV kick, and while its swing grows to 1.4 V the
varactors' gate nodes, isolated between their coupling capacitors and 52 kohm
resistors, take another mean. They draw the taps down through the gate
resistors (vb2 3.4 mV down by 100 ns), and the taps come back through their
regulators with about 1 us. The drift cannot be removed by starting the slow
nodes alone. The tanks would have to start at full swing with their coils'
currents, which the coil's subcircuit does not allow from outside. The loop bench
therefore prints the held run's drift over the comparison's span (start_drift,
against 0.05 MHz, on the pending list) and gives the model that drift against
its table, as before, with the figure without it printed beside. In CI's run
of commit 33b0d03 the drift over the span was 0.497, 0.237 and 0.492 MHz at
tt, slow and fast.

3.22 Model agreement on a frequency step
----------------------------------------

The loop bench's whole run now starts 15 mV above the in-loop lock vtune with
the 300 ps phase step kept. At slow (signoff sim of the loop bench, this
commit's circuits, with the start record of two 1.5 us held runs) the preset
put vtune 15.50 mV above lock, the run held 54 reference cycles in 1254 s of
CPU, the offset fell from 300.0 ps through the static offset to -68.7 ps
(the model's -52.8 ps), and the row read 10.46 % (vtune share 10.46 %, edge
offset share 7.77 %, 23.3 ps at most), or 11.29 % without the drift term. The
settling run locked, and the whole run's own detector gain was 279.8 uA
against the model's local 268.4 uA. This is the first attempt on the frequency
step, and the row is met. CI's run of commit 33b0d03 gave 12.18, 10.47 and
17.86 % at tt, slow and fast (vtune shares, the edge offset shares 2.71, 7.77
and 3.82 %), and 13.49, 11.29 and 18.55 % without the drift term.

3.23 Start-up drift, second and third attempts
----------------------------------------------

Two further starts of the held drift run were tried at tt on commit 57beb96's
merged extraction, each a held run over the loop bench's span of 44 reference
cycles from the same start record (a scratch script that called the drift run
with another kick). The figure is the largest move of the frequency in 10 ns
windows against the first window, as the start_drift row reads it.

=====================================================  ==============
start of the tank nodes                                drift (MHz)
=====================================================  ==============
I tank kicked 50 mV a side, Q at rest (as built)       0.474
I tank at 0.20 V a side, Q at rest                     0.308
I tank at 0.35 V a side (its settled peak), Q at rest  0.081
I tank at 0.38 V a side, Q at rest                     0.074
I tank at 0.32 V a side, Q at rest                     transient stalled
both tanks at 0.25 V a side, 45 degrees, Q lagging     0.230
both tanks at 0.25 V a side, 45 degrees, Q leading     transient stalled
=====================================================  ==============

Starting the I tank at its settled peak, where its coil carries no current,
takes most of the drift away. What remains is a dip of about 0.07 MHz over the
first 100 ns, while the Q tank, whose coil current cannot be set from outside
the coil's subcircuit, grows from rest. Starting both tanks part way round the
cycle leaves both coils' currents wrong and is worse. Two of the starts stalled
at 0.2 to 0.5 ns with too small a time step on vtune's source, so a kick taken
from each corner's own swing could stop CI's runs at a corner where none was
tried. The product keeps the 50 mV kick, the model keeps the held run's drift,
and start_drift stays on the pending list after three attempts (note 3.21 and
the two here), with 0.074 MHz at tt as its best figure.

3.24 Release planned from another start
---------------------------------------

CI's run of commit f00175b stopped the loop bench at tt before its whole run.
Its first phase run, started 15 mV above the start record's lock vtune, reached
8.9 mV past its target, so the second started 8.9 mV lower, and there the
divider's first stage came up in the other phase: the release that the timing
run had planned at the first start sat 184 ps inside the clock's other half,
and the divider's first edge came 169 ps early (the bench's limit is 100 ps).
Every phase run from a new start now has its own timing run at that start, and
the whole run takes the release of the last one. The loop bench at tt on the
same drawing then ran its timing2 and phase2 runs and its whole run (signoff
sim of the loop bench at tt).

3.25 Model agreement missed at fast on the redrawn core
-------------------------------------------------------

The drawing of commit f00175b added 594 fF of wiring capacitance to the core
(7860 against 7266 fF in the merge), so 2.6 GHz lies higher on the tuning
curves: band 4 at 0.5225 V at tt (0.4343 V before), band 6 at 0.4170 V
at slow (band 5) and band 2 at 0.5544 V at fast (0.4705 V). In CI's run of
that commit the row model_agreement read 6.07 % at slow and 22.68 % at fast,
against at most 20 % (vtune shares; the edge offset shares 2.34 and 6.94 %),
and 17.28 % at fast without the drift term; at tt the loop bench stopped in its
phase runs (note 3.24), and with that fixed it read 15.66 % (signoff sim of the
loop bench at tt, 11.69 % without the drift term). At fast the transistors
reach -84.8 ps on the detector's other side where the model reaches -64.3 ps,
and vtune's difference grows from cycle 10, as the offset passes the static
offset, to 5.8 mV at cycle 21. The run's own detector gain near the static
offset is 354 uA against the model's local 386 uA at the lock vtune, which now
lies between the window's middle and high gain points. The row is missed at
fast, so this commit's CI is red. The cause in the model (the local gain's
interpolation at the new lock vtune, the edge table on the far side, or the
drift term, which makes the figure worse here) was not found in this work.

3.26 vtune read after a leading divider's pulse
-----------------------------------------------

The cause of note 3.25 was the reading, not the model's loop. The model
recorded vtune at each reference edge. Where the divider's edge leads, its DN
pulse has already pumped by then: at fast at -85 ps, about 20 fC on the
2.29 pF shunt, 8.6 mV. The transistors' vtune is read from its means over
whole periods of d2 before the reference edge, so before that pulse. On the
far side the model's reading therefore lay below its cycle's mean vtune
(+3 mV mean less reading) where the transistors' lay above it (-5 mV), and the
model's vtune seemed to fall 5.7 mV further. On the former drawing the far
side reached -64 ps at fast from a lower lock vtune, and the error stayed
under the limit. Both now read vtune once a cycle before either pulse of the
pair has moved it: at the reference edge, or at the divider's edge where that
comes first (the transistors from their means before that edge). A test
queues a divider edge 100 ps ahead of the second reference edge and fails on
the former reading by 15 mV.

The same comparison on the whole runs of CI's run of commit f00175b (slow and
fast) and of the loop bench at tt of note 3.24, without the drift term, read
7.24, 5.28 and 7.53 % for vtune and 9.23, 2.37 and 9.26 % for the edge
offset at fast, slow and tt, against 17.22, 7.49 and 11.69 % before. The loop
bench at fast on the present code (signoff sim of the loop bench at fast)
read model_agreement 7.96 % (vtune 7.96, edge offset 6.94 %; without the
drift term 7.29 and 9.25 %), locked. What remains on the edge offset is the
edge charge's dependence on vtune: the table is swept at 0.45 V, and the
transistors near their lock vtune of 0.55 V at fast pumped 4 to 6 fC a cycle
more than it on both sides of the static offset, as the local gain runs at
0.47 and 0.63 V also show (static offset 22 and 5 ps). That part is not
modelled.

4. Measurement code
===================

4.1 ASCII raw files
-------------------

The reader split complex values at the comma, which shifted every row, and a
cut-off file raised numpy's error instead of the project's. Complex values are
now parsed as pairs and a short row is reported as cut off.

4.2 CPU of runs side by side
----------------------------

The CPU of a run was the growth of the children's resource usage across it,
which also counted every other run that ended meanwhile in another thread, so
three workers read three times the CPU. Each run's CPU is now read from its own
process with wait4.

4.3 Zero-net-charge search
--------------------------

A residual of 0.7 fC a cycle changed the fref tone by about 15 %, and the net
charge grows about 1.4 times as fast as Icp with the offset, not once. The
pump bench interpolates the tone and the timing to zero charge between two runs
that end at the same instant.

4.4 Window sample after the end of a run
----------------------------------------

The zero-charge runs ended 1 ns after the last reference edge, before the
window's sample (1.4 ns at slow), so the model bench found no sampling edge.
They now end 2.5 ns after it.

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

6.7 Stale in_window near half a period
--------------------------------------

The window flip-flop's clock came from the reference and divider levels and
never rose when their high phases covered the whole cycle, so in_window kept
its old value at offsets near half a period. A TSPC toggle flip-flop now
changes state at the first rising edge of UP or DN in every cycle, an XOR with
a delayed copy makes a pulse of each toggle, and that pulse's delayed edge
clocks the window flip-flop 0.73 to 1.51 ns after the first pulse edge
(design review V4).

6.8 Toggle flip-flop toggled twice
----------------------------------

A static master-slave toggle clocked by the busy signal and its inverse
toggled twice on a 280 ps pulse, because both transmission gates conducted at
the falling edge. It is a TSPC stage now.

6.9 Alternating window sample delay
-----------------------------------

With the XOR taken straight after the toggle, the sample delay alternated by
60 to 110 ps from cycle to cycle. The pulse is made first and only its rising
edge is delayed, which leaves 10 to 25 ps. A 0.6 ns pulse did not pass the
second RC at tt and slow, so the first RC was lengthened to widen it.

6.10 DN replica matched to 4 % rms
----------------------------------

The one-finger replica at 0.5 um ran in weak inversion and the sampled pump
reached 9.2 % of UP/DN mismatch. The DN source is now 200 um by 3 um, its
replica 10 um by 3 um, and the DN switches 8 um, which gives 1.4 to 1.8 % rms
and at most 4.1 % over 20 seeds.

6.11 Pump current lowered for the larger Kvco
---------------------------------------------

The wider varactor span of 1.13 raised Kvco over the lock window by 1.24 to
1.36 times at tt (the band that holds 2.6 GHz from 239 to 312 MHz/V), and the
fast corner's bandwidth was already 2.446 MHz against 2.6 MHz at code 00. The
pump's reference units were cut from 5 to 3.85 uA (rppd 114.3 to 148.6 um
long), so code 00 gives 235 uA at tt instead of 300 uA, and R and C1 were
kept. The model bench then gave 1.737 to 2.245, 1.524 to 1.959 and 1.836 to
2.411 MHz of bandwidth over the sampled lock points at tt, slow and fast
(1.768, 1.520 and 2.446 MHz furthest from 2 MHz before), phase margins of
58.6/60.1/56.8 deg and lock times of 18.96/19.28/18.66 us. The pump bench at
tt gave 0.40 % UP/DN mismatch and a -81.4 dBc spur with nominal devices, and
at most 3.90 % and -77.4 dBc over its 4 mismatch samples (3.65 % and
-77.4 dBc before). At tt the model bench printed these loop figures and then
stopped in its jitter step, because the half-charge kicks differed from the
ISF by 12.7 % of its rms against 10 %. Kicks of 5 fC gave the same 12.7 % and
kicks from 24 ns gave 13.7 %, so the difference came from neither the kicks'
size nor the start-up. Its cause was the kicks' spacing (7.10).

6.12 Pump current raised for the extracted core
-----------------------------------------------

The drawn core's wiring adds capacitance that the varactors do not tune, so
Kvco fell and the model bench on the extracted core gave 1.525 to 1.944,
1.434 to 1.756 and 1.643 to 2.082 MHz of bandwidth over the sampled lock points
at tt, slow and fast, 34 kHz above the specification's 1.4 MHz at slow. The
pump's reference units went from 3.85 to 4.43 uA (rppd 148.6 to 129.2 um), 1.15
times, which centres the range on 2 MHz. The model bench then gave 1.727 to
2.201, 1.626 to 1.990 and 1.856 to 2.356 MHz, phase margins of
58.75/60.26/57.43 deg and lock times of 18.94/18.93/18.95 us at tt/slow/fast,
and the pump bench at fast 4.10 % UP/DN mismatch and a -83.1 dBc spur at worst
over its 4 samples (signoff sim of the model and pump benches, extracted core).


6.13 DN servo oscillated at slow and cold
-----------------------------------------

The pump's DN servo (replica XPr/XSur/XSdr/XNr, transconductor A2, XCn on nbias)
crossed over at 20 to 50 MHz with 10 deg of phase margin or less at vtune 0.45 V,
and with -4.25 deg at slow_cold. The PFD, pump and filter at zero net charge with
vtune at 0.50 V at slow_cold settled into a limit cycle of 2.26 mV at 29.7 MHz on
vtune against 0.092 mV at fref, and with UP or DN held on the DN current swung by
26 to 40 % peak to peak at every corner and crossing but fast_hot. The rows could
not see it, because the pump's currents came from operating points, which find
the unstable equilibrium, and its ripple from six reference cycles read at fref.

The servo's loop has two high-impedance nodes. nbias carries XCn's 5 pF and the
DN source's gate, which puts A2's pole near 130 kHz with a gain of about 22, and
the replica node xr has a gain of about 60 with its own pole near 15 MHz. With
55 to 72 dB of loop gain the crossover lay well past that second pole.

A 52 kohm rppd (XRz, 0.5 by 100 um) in series with a 3.75 pF cap_cmim (XCc,
50 um) now runs from nbias to xr. Above their zero, near 0.8 MHz, the branch ties
nbias to the replica node and lowers the replica's gain, so nbias stays the one
pole through crossover. Branches of 40 to 80 um capacitors with 0 to 200 um of
resistor were swept first at tt and slow_cold in ac runs of the pump alone: a
capacitor alone left the margin negative, and 20 um of resistor gave 18 to 53 deg.
Isolating the DN source's gate and XCn behind a resistor pushed the crossover to
130 to 230 MHz and was dropped.

The pump bench now reads the servo's loop gain from Middlebrook's two injections
at a zero-volt source (Vservo) between xr and A2's inputs, with both switch pairs
on the dummy, at vtune 0.25, 0.45, 0.70 and 0.90 V, and prints the smallest phase
margin (project row pump_servo, at least 45 deg, 4 samples). Its currents are the
means over 1 us of transient runs with the switch held on, started by a 20 mV
step of vtune 10 ns in, so that the servo settles from a disturbance. A long
ripple run at the offset of zero net charge is read over 82 whole reference
periods for the largest tone below fref (Hann window, two bins clear of zero and
of fref). The block bench steps out by 20 mV with DN held on and reads xr's
overshoot and the ringing left 280 ns later.

The figures below are from signoff sim of the pump bench with nominal devices
(--samples 0) at each corner, on the merged extraction of the core of commit
f8e09f9 with every block but the pump at that commit. Before is the former pump
with only Vservo added, which changes no node's voltage.

=========  =============  ============  ===============
corner     margin before  margin after  crossover after
=========  =============  ============  ===============
tt         4.12 deg       70.48 deg     6.14 MHz
slow       4.29           73.94         4.87
fast       3.65           66.02         12.01
slow_cold  -4.25          74.52         6.33
fast_hot   9.82           66.50         6.68
slow_bcs   2.39           71.59         5.48
fast_wcs   4.88           68.02         10.79
=========  =============  ============  ===============

Each margin is the smallest over the four vtunes, at 0.45 V before at every corner
and at 0.70 or 0.90 V after. The largest crossover after is 22.8 MHz (fast,
0.45 V, an ac sweep of the pump alone at eight vtunes). The largest tone below
fref on vtune in the long run is given below.

=========  ============================  ============================
corner     largest tone below fref,      the same, after
           before (mV, MHz, dB)          (mV, MHz, dB)
=========  ============================  ============================
tt         0.0135, 27.1, -10.0           0.0183, 40.6, -9.9
slow       0.0086, 40.6, -19.4           0.0243, 40.6, -12.1
fast       0.0017, 3.2, -22.5            0.0021, 2.0, -23.5
slow_cold  1.161, 32.8, +23.8            0.0276, 40.6, -10.4
fast_hot   0.0170, 40.6, -8.0            0.0142, 40.6, -12.5
slow_bcs   0.0089, 3.5, -19.0            0.0331, 4.0, -9.3
fast_wcs   0.0095, 40.6, -8.8            0.0184, 40.6, -5.7
=========  ============================  ============================

The dB figures are against the tone at fref of the short runs at zero net charge
(ripple_fref_mv, which sets the spur). The review's case (make servo-case
CORNER=slow_cold VTUNE=0.50) gave 2.26 mV at 29.73 MHz, +27.8 dB, before and
0.00067 mV at 40.6 MHz, -44.2 dB, after. The held currents swung by 26.5 to 39.6 %
of their mean before (1.9 % at fast_hot) and by 0.16 to 0.60 % after. With UP/DN
mismatch from the held runs, pump_mismatch reads 4.055, 3.581 and 4.456 % over 4
samples at tt, slow and fast (signoff sim with samples, -j 1), against 4.12, 3.71
and 4.48 % from operating points in CI's run of commit 5fdf231, and the servo row
70.33, 73.24 and 66.03 deg. With nominal devices the mismatch is 0.27 to 0.53 %
at the corners and crossings after. Before, the held runs gave 0.39 to 1.11 %,
where the operating points had given 0.46 and 0.41 % at tt and slow_cold, because
the limit cycle moved the mean DN current.

The spur at nominal moved from -83.35/-78.40/-89.14 to -80.83/-76.73/-86.40 dBc at
tt/slow/fast, and the samples' worst is -77.36/-73.72/-82.28 dBc. The pump's
pulses and peak-to-peak ripple are unchanged (2.90 and 2.89 mV at tt), and the
tone at fref is the small remainder of the UP and DN pulses' cancellation, so it
moves with the static offset (23.24 to 20.91 ps at tt). The block bench's step
(ampquadlo.runs.block, benches/blocks/cp.sp) overshot by 86.7 and 95.8 % with 38.1
and 34.2 mV of ringing left at tt and slow before, and by -0.42 and -0.57 % with
0.15 and 0.21 mV after. The block bench at slow_cold fails to converge at its
operating points, with the former deck and pump as well.

The fault pump_replica_short still gives 57.4 % mismatch at tt (nominal devices),
with the patch made again on the new netlist.

Two effects of the simulator showed in the long run first. The reference's
source line rounds its period to six digits, 7.7 fs a cycle off half the divider
clock's period, and over a microsecond the sliding time steps moved the divider's
edge by 2 to 6 ps against the reference, which put a tone near 2 MHz on vtune as
large as the one at fref. The divider's clock now takes exactly half the period
that the reference's line states. The long run uses 200 ps steps with
reltol=1e-4, since the default reltol at those steps gave a tone at fref five
times that of the short runs at slow_cold. What remains is a floor of 0.002 to
0.033 mV, mostly at fref/2 (40.6 MHz), within 2 dB of the fref tone at fast in
one sample (0.020 mV at 5.6 MHz against 0.025 mV), where that tone is smallest.

The pump bench's CPU is 173 to 222 s a nominal run and 183 to 215 s a sample
(three runs side by side), against 68 to 83 s in CI's run of commit 5fdf231. The
long run takes 119 to 129 s of it, the held runs 7 to 8 s and the loop gain 1 s. The
long run is therefore made with nominal devices and in the first of the four
mismatch samples only, while the loop gain that pump_servo judges is read in every
sample. The other samples print a line that says so.

6.14 Window comparators' offset beyond the range rows' margin
-------------------------------------------------------------

Every range row took the lock window from the ladder taps at an operating point,
while the window that the logic applies is set by vt_preset's two StrongARM
comparators, a 1u/0.26u NMOS input pair on the high side and a 2u/0.26u PMOS pair
on the low side. The window bench (benches/window.py, a slow vtune ramp past each
tap at 0.5 mV a reference cycle) under 16 mismatch samples, seeds 1 to 16, gave
the spreads below for those comparators (make window-samples
WINDOW_CORNERS="slow tt fast", schematic of vt_preset, 40 mV ramp with a 30 ns
hold, fast run with Gear's rule after the trapezoidal rule stopped on one
sample). The first eight seeds alone gave 10.3 mV sigma on the high side and
3.2 mV on the low side at slow, so eight samples say little about the spread.

====================================  ===============  ===============  ===============
former comparators                    tt               slow             fast
====================================  ===============  ===============  ===============
low: offset from tap, mean / sigma    +4.15 / 6.51 mV  +3.21 / 6.21 mV  +4.22 / 6.52 mV
high: offset from tap, mean / sigma   +4.23 / 8.27 mV  +4.37 / 8.82 mV  +4.09 / 8.86 mV
high: offset range over 16 samples    -13.6 to +14.8   -15.8 to +15.4   -16.6 to +14.9
taps' own sigma (ladder resistors)    1.1 mV           1.0 mV           1.1 mV
====================================  ===============  ===============  ===============

A 3 sigma trip at each edge at slow moves the window in by 17 and 26 mV, some
10 MHz of the smallest overlap at about 230 MHz/V (an estimate from the tune
bench's slopes), against 13.25 MHz with 10 MHz asked.

PMOS StrongARMs with 8 um2 input pairs and longer latches, tried first, kicked
the low and high taps by 33 and 17 mV peak to peak each cycle and vtune by
336 uV, and still spread by 6.9 and 3.7 mV sigma at slow (16 samples). Each
comparator now has a static preamplifier in front of
a small StrongARM, as the monitor's comparator has: an NMOS pair of 48u/1u on the
high side and a PMOS pair of 24u/1u on the low side, each in weak or moderate
inversion on a resistor tail, with resistor loads for a gain of about 5 and 7
(read at slow from a 10 mV shift of a StrongARM input device), gated by en with
the ladder. The ladder's resistors are 1 um wide, which halved the taps'
spread. The final comparators give the spreads below (make window-samples, 16
samples at each corner, schematic, ampquadlo/data/window_trip.json). The trip
sigma is that of the trip voltage itself, tap included, and is the one the
range rows take.

================  ===================  ===================  =====================
corner            low: offset mean /   high: offset mean /  trip sigma low / high
                  sigma (mV)           sigma (mV)           (mV)
================  ===================  ===================  =====================
tt                -0.59 / 0.85         +0.56 / 1.25         1.06 / 1.63
slow              -0.66 / 1.04         +0.67 / 1.43         1.17 / 1.81
fast              -0.58 / 0.81         +0.47 / 1.17         0.96 / 1.57
slow_cold         -0.49 / 0.73         +0.56 / 1.24         0.94 / 1.62
fast_hot          -0.64 / 1.39         +0.80 / 1.79         1.53 / 2.14
slow_bcs          -0.46 / 1.07         +0.50 / 1.46         1.22 / 1.83
fast_wcs          -0.69 / 0.75         +0.53 / 1.09         0.97 / 1.47
================  ===================  ===================  =====================

The block bench (benches/blocks/vt_preset.sp, nominal devices) gives the
figures below for the former and the final comparators. The clock-to-output is
from vt_preset's clk falling, where evaluation starts, to the output with 5 fF,
10 mV past the tap. On the deciding cycle of the window bench's ramp, under
0.5 mV past the trip, it is 0.69 to 0.86 ns at slow, 0.33 to 0.51 ns at fast
and 1.29 ns at most at slow_cold over the samples.

=================================================  ==================  ==================
figure, former / final                             slow                fast
=================================================  ==================  ==================
clock-to-output at 10 mV, worst edge (ns)          0.79 / 0.71         0.38 / 0.35
kick on the low tap, peak to peak (mV)             3.2 / 3.0           5.5 / 5.2
kick on the high tap, peak to peak (mV)            1.4 / 4.1           2.5 / 8.0
kick on vtf, peak to peak (mV)                     0.76 / 1.44         1.06 / 2.12
ripple on vtune after the preset (uV)              22.8 / 27.5         27.5 / 35.9
preset's error from the middle tap (mV)            1.61 / 1.94         4.39 / 4.97
static current, ladder and preamplifiers (uA)      8.5 / 41.2          11.9 / 56.8
current added by clocking (uA)                     3.6 / 6.9           4.1 / 8.2
=================================================  ==================  ==================

The block thus draws about 33 uA more at slow and 45 uA more at fast, under
0.06 mW. Reversing the ramp at slow moved the trips by 0.35 and 0.15 mV, within
the ramp's step. The trip point of each comparator is now read at every corner
from a run of the comparators on the slow ramp, in place of the taps' operating
point, and the tune bench, the fit and the lock points take the window from it.
The tune bench reads range_low and range_high with each edge moved inward by 3
sigma of its trip, band_overlap with both moved inward, and held_band_drift's
room with both moved outward, the sigma read from the trip record for that
corner. The record holds a digest of vt_preset's devices, and the tune bench
refuses it once they change, until make window-samples runs again.

At slow on the current drawing of the core (signoff sim signoff/ampquadlo.toml
tune --corner slow, on make merged's extraction that signoff matched against
commit 88367a1's schematic) the window is 0.2853 to 0.5719 V, 0.2888 to
0.5664 V moved inward and 0.2818 to 0.5773 V moved outward. The allowance costs
the smallest overlap, bands 5 and 6, 1.84 MHz (13.25 to 11.41 MHz), range_high
1.19 MHz and the held band's room 0.67 MHz.

================  =====================  ======================  ===============
row               without the allowance  with the allowance      limit
================  =====================  ======================  ===============
range_low         2.32305 GHz            2.32359 GHz             at most 2.54
range_high        2.72222 GHz            2.72103 GHz             at least 2.67
band_overlap      13.253 MHz             11.413 MHz              at least 10
held_band_drift   4.513 MHz              3.843 MHz               at least 0
================  =====================  ======================  ===============


6.15 Bandwidth moved up with the compensated servo
--------------------------------------------------

With the servo compensated (6.13) the PFD and pump's gain at the static offset
rose from 1.46 to 1.63 times the pump's current at tt and from 1.45 to 1.59 at
slow, with the pump's current unchanged, and the edge charge table moved (from
-9.30 to -13.81 fC at the most negative offset and from -5.19 to +2.87 fC at the
most positive). The bandwidth over the lock points moved up with it, from 1.636
to 2.087 MHz to 1.818 to 2.311 MHz at tt and from 1.557 to 1.851 MHz to 1.698 to
2.016 MHz at slow (model bench at tt and slow on commit c697d87, against CI's run
of commit 5fdf231).

The pump's reference resistors are now 199 um long in place of 185 um, so the
unit is 0.93 of its former 3.1 uA. The model bench then gave 1.725 to 2.194 MHz
at tt (make params) and 1.703 to 2.153 MHz at fast, where the former unit had
given 1.783 to 2.260 MHz in CI's run of commit 5fdf231, with the gain at 1.66 and
1.55 times the pump's current. The gain's share above the pump's current does
not scale with the current, so the step moved the bandwidth by less than the
unit. The figures at every corner after the change are in the project
description's rows (section 1.1).

6.16 An ideal source in the pump's netlist
------------------------------------------

The pump bench read the DN servo's loop gain through Middlebrook's two injections
at a zero-volt source, Vservo, that sat in the pump's own netlist between the
replica node xr and the gates of the servo amplifier's replica-side pair. The
pump as delivered therefore held an ideal source, which the specification's
verification section rules out in and between the analog blocks. It was a wire,
so it moved no figure, and no test looked for ideal elements in the circuits.

Those two gates now sit on xr. The servo deck takes the pump from the netlist
that signoff hands the bench, writes its own copy of it (cp_servo_break) with
the two gates moved to xrg and a zero-volt source from xr to xrg, and fails
unless exactly one NMOS and one PMOS of the amplifier sat on xr and xrg was not
already a node. tests/test_circuit_elements.py reads every file of circuits/ and
fails on an independent, controlled or behavioural source, a switch, a line or a
code-model element; it failed on Vservo at commit d5aa81b, before the change.

The pump bench at tt (signoff sim, four mismatch samples) printed the same servo
figures before and after, sample by sample: worst margin 70.64, 70.80, 70.52 and
70.74 deg at 0.90 V, crossover 5.96 to 6.50 MHz. pump_mismatch (1.513 to 4.023 %)
and spur (-81.15 to -76.47 dBc) were unchanged too; of the other figures only
the charge of sample 1's last cycle moved, from 0.7537 to 0.7538 fC.

7. Benches
==========

7.1 Tune run stalled at the fast corner
---------------------------------------

The first step of a run started from .ic failed with a time step too small at
a cap_cmim's 55 mohm series node. A first step of 0.1 ps lets every run start.

7.2 Frozen operating points of the noise runs
---------------------------------------------

The tank's operating point frozen at a phase of the cycle did not converge
with the divider running, so the noise decks hold the divider in reset.
ngspice's .noise needs an ac input, so every noise deck has a dummy one.

7.3 ISF kicks clustered
-----------------------

Kicks spaced by 7/24 of a cycle clustered when the QVCO ran 0.8 % fast, and a
single crossing a tank read the I/Q mode's ringing as about 0.1 mrad of phase.
The kicks are now spaced by the golden ratio of a cycle, and each phase step is
read from both edges of I and Q at the same instants.

7.4 CI over its 60 minutes
--------------------------

The landing of the control logic, model and iq benches took 81 minutes in CI.
The tuning runs now stop at 10 ns instead of 12 ns (the frequency over 7-10 ns
came within 1.2 MHz of that over 8-12 ns at every corner), leave out the three
divider stages that load no tank node (15 % of a run), the tune bench starts
from the negative initial condition only at the ends of the tuning range, and
the loop bench runs its settling and check runs side by side. CI then took 74
minutes: 63 for the rows, at 85 % of the eight cores (25,637 s of bench CPU),
10 for the faults and 1 for the set-up. The 18 co-simulated trims of the iq
and skew benches take 44 % of the CPU, and each runs 0.41 us at 27 points a
QVCO cycle, with the step held by accuracy rather than by the bench.

7.5 make loop-full stopped by its time-out
------------------------------------------

The loop bench's 90-minute time-out was set for make loop-full, whose whole
1.2 us run took 3023 s alone. Run beside a CI run, it reached 1.11 us in 90
minutes and signoff stopped it, so it left no figures. The time-out is now
180 minutes; the loop bench in CI stays under 30. With it, make loop-full at
tt ran to the end twice on the circuits of this work: 3987 s of CPU with the
bench of commit 814639f and 4391 s with that of commit 029dd6f, the second
beside a CI run, in 73 and 102 minutes.

8. Control logic
================

8.1 A port named ref
--------------------

ref is a keyword of SystemVerilog, so the port did not parse. It is the escaped
identifier \ref.

8.2 Icarus Verilog 13 limits
----------------------------

Icarus stopped at inside expressions and wanted a cast on a ternary of enum
values, so the controls are decoded with a case and the next state with
if and else. Its $isunknown misread a masked value inside an automatic task,
so the reset test compares the reduction XOR of the masked value with X.

8.3 in_window changes near the sampling edge
--------------------------------------------

The PFD updates in_window 0.7 to 1.6 ns after the cycle's first pulse edge,
which falls on the reference edge when the divider leads by about that much.
The lock detector takes the flag through two flip-flops.

8.4 Window-edge cases fixed to the old window
---------------------------------------------

The four lock-point cases of the logic bench asked for lock points near 0.30
and 0.85 V, the window of the hand-written parameter set. With the set fitted
at tt (lock window 0.30 to 0.60 V, tuning measured from 0.30 V) three of them
found no reference that gave such a lock point and failed before the logic ran.
The cases now take the window from the parameter set's comparator levels, and
the case finder continues each tuning curve beyond its end points with the end
slopes, as the model does. All 26 cases passed on the fitted set (logic bench,
signoff sim at tt).

8.5 comp_out read on mon_comp's own edge
----------------------------------------

mon_comp fires on the reference's rising edge, and the trim search read
comp_out on that same edge, so a short clock-to-output reached the code, c2,
pass and fail within one cycle. The logic case z9_comparator_edges, which moves
every comparator output to within 100 ps after the edge that fires it and
holds it unknown from 100 ps before that edge, gave the former logic an unknown
trim code (01X10). comp_out is now captured by one flip-flop on the falling
edge in trim_search, and vt_low and vt_high by one each on the rising edge in
the sequencer, before any use (review table, Z9).

8.6 Testbench gave the logic mon_comp's decision early
------------------------------------------------------

The cocotb harness drove comp_out at mid-cycle, which is the falling edge that
the new capture samples and comes before the rising edge on which mon_comp
makes that decision. It hid a cycle of the circuit's latency and would have
raced the capture. The harness now drives each comparator output after the
edge that fires it, by the longest delay of the comparator delay record.
TrimSettle stays at 3: the falling-edge capture takes the decision made on
edge k+2 at k+2.5, where the former logic read it at k+3, and all 27 earlier
cases give the same results with the former and the new logic.

8.7 Reset test passed on an unknown reg_we
------------------------------------------

The reset testbench left reg_we and other inputs unknown after release, and
Icarus takes an unknown condition as false, so the test passed without
showing that the logic is defined. Every input is now driven to a known value
at release, and a stub test fails on a testbench that leaves one unknown.

8.8 Trim decided on a monitor that had not settled
--------------------------------------------------

The model bench at tt on this drawing fitted a trim step of 0.408 deg a code
(0.439 before), and two of its three cold starts around the model then failed:
the search kept c1 = 12 and code 11 where a settled monitor gives 11 and 10
(make params, model bench at tt). With the 2.0 deg error and 0.5 deg offset of
the cases, the error at code 12 sits 0.073 deg above the offset, and the
monitor, which mon_comp reads on the second rising edge after a code change,
had settled only two reference cycles of its 8 ns pole, about 95 % of the
1.63 deg step. TrimSettle is now 4 cycles, so the reading comes three cycles
after the change and the monitor is within 1 % of its step. All three cold
starts then keep the codes of a settled monitor around the new fit and around
the former one, and the 28 logic cases pass (signoff sim of the logic bench).
The trim takes ten cycles longer, 0.12 us at 81.25 MHz.

7.6 Whole loop run took more CPU than predicted
-----------------------------------------------

The loop bench predicts the whole run's CPU from its two or three phase runs,
and their rate depends on the machine's load: CI's run of commit a684166
predicted 2396/3664/3513 s at tt/slow/fast and took the split everywhere,
while the run of commit 7b3c5d7, whose phase runs met a quieter machine,
predicted 1522 and 1646 s at tt and slow, ran them whole and used 1818 and
2270 s, 19 and 38 % more, and CI took 102 minutes. The phase runs' rate is
mostly the QVCO's start-up, which costs less a nanosecond than the locked
loop. The prediction now takes 1.4 times the phase runs' rate.

7.7 ISF kicks inside the start-up's ringing
-------------------------------------------

With the tuning runs' new lock point the model bench stopped at tt: its
half-charge kicks differed from the ISF by 10.3 % of its rms, against 10 %.
The kicks began at 8 ns, inside the frequency's start-up ringing (3.10); from
16 ns the same check gives 8.6 % at the same lock point.

7.8 The trim logic could not be opened from a path with capitals
----------------------------------------------------------------

CI's run of commit 03a8103 on a clone under mktemp's folder failed every iq and
skew run: ngspice lowercases the deck, the quoted d_cosim argument too, so
Icarus was handed a path that does not exist, the iq runs hung until
signoff's 30-minute time-out and the skew runs' trim never finished. The
harness is now named by its file alone, in the run's folder where ngspice
runs.

7.9 Coverage measured outside the lock window
---------------------------------------------

The tune bench judged range_low, range_high and band_overlap at 0.25 and 0.90 V,
the pump's compliance limits, and its held-band room over that span, while the
logic accepts a lock only between vt_preset's window taps. The fit and the lock
points of the bandwidth and phase-margin rows took 0.30 to 0.60 V at every
corner, although the taps are a quarter and a half of vdd. Held-out runs of the
tune bench (schematic) gave 2.6732 GHz at the top of band 7 at slow with its
points at 0.30 and 0.60 V, and 2.6673 GHz with 15.6 MHz of overlap at 0.285 and
0.570 V, against CI's 2.708 GHz and 52.6 MHz at 0.25 and 0.90 V. The edges are
now read at each corner from an operating point of vt_preset with preset low,
and the tune bench, the fit and the lock points take them from there. The lock
points hold both edges, an edge beyond the sample points taking the end
segment's slope. The preset run read the taps 2 to 4 mV higher, because the
preset's second divider still loads the ladder. At slow the edges are 0.2863
and 0.5720 V, and the tune bench gives 2.66774 GHz at the top, 2.3 MHz under
range_high, 15.76 MHz of overlap and 3.97 MHz of held-band room less drift
(band 6, 6.52 MHz from a lock at the low edge down to 0.25 V, drift +2.54 MHz),
in 912 s of CPU (commit 3b715ba, schematic). On the final core of 1.13 and 1.14 the tune
bench gives band 0 at the low edge 2.36724/2.26596/2.47969 GHz, band 7 at the
high edge 2.86287/2.74452/2.98729 GHz, at least 34.70/20.08/45.08 MHz of
overlap and 9.38/3.71/11.07 MHz of held-band room less drift at tt/slow/fast
(signoff sim of the tune bench at each corner, schematic).

7.10 ISF kicks read before their phase had settled
--------------------------------------------------

With the wider varactor sections (1.13) or the sized compensation (1.14) the
model bench at tt stopped in its jitter step, because the half-charge kicks
differed from the ISF by 12.1 to 15.2 % of its rms against the 10 % that keeps
the kicks linear. The difference did not change with the kicks' size, so it
was not a nonlinearity. A kick disturbs the swing as well as the phase, and
while the swing recovers over several cycles the varactors' AM-PM keeps moving
the phase, so a step read 3 cycles after its kick also carried the tail of the
kick before. A half kick follows a full one, so its error a coulomb doubles.
On the final core (lock point of band 4, 0.415 V, scratch runs of the ISF
alone) the half kicks read 15.2, 9.8 and 3.3 % at 3, 6 and 10 cycles apart,
and the fit residual 3.0 and 1.6 % at 6 and 10 cycles, for 141, 244 and 369 s
of CPU. The kicks are now 10 cycles apart.

The tank capacitance that the kicks' voltage jumps give read 4.8 % low in the
lossless test tanks once the run grew, because the earlier kicks have moved
the kicked run's phase and their difference from the reference has a slope of
its own across the 5 ps kick. That slope, as it ran just before the kick, is
now taken off each jump. Only the reported Gamma figures use that capacitance.
The model bench at tt then gave 0.573 ps of jitter (0.525 ps on the earlier
core) with 432 s of CPU in the noise step.

7.11 Power deck's operating point lost with the raised pump
-----------------------------------------------------------

With the pump units of 6.12 the power bench's operating point failed in CI's
run of commit 8f47238: gmin stepping and source stepping both failed, and the
transient operating point that ngspice tried next had not finished after the
bench's 30 minutes. The same deck with the earlier units finished source
stepping and gave 31.4406 mW, as did the deck with the new units and
.options rshunt=1e12, which gave 31.483 mW (scratch runs of CI's deck at tt).
gminsteps and srcsteps of 40, or gmin of 1e-10, did not help. The power deck
now sets rshunt.

7.12 Model bench at tt past its time-out on a slower machine
------------------------------------------------------------

CI's run of commit 300c146, with nothing beside it, took 128 minutes and was red:
the model bench at tt had not finished after its 30 minutes, so jitter,
bandwidth, phase_margin, lock_time and bandwidth_room had no figure at tt, and
the fault filter_resistor_short, which must fail phase_margin, could not be
judged because phase_margin failed without it too. At tt the model bench runs
the jitter's ISF and noise runs after the fit; its fit ended 23.4 minutes in,
and those runs were still going when it was stopped. The machine was slower than
in earlier runs: the iq, skew, tune and core benches, whose work had not changed,
took 1.7 to 1.9 times the CPU of CI's run of commit f00175b (iq 805 to 855 s a
run against 416 to 464). The skew, tune and pump benches took up to 27, 24 and
18 minutes of their 30, 30 and 20.

The model, skew, tune and pump benches' time-outs are now 60, 60, 60 and 40
minutes. With nothing beside it, the model bench at tt on the same machine
(signoff sim, commit 300c146 with the new time-outs) took 15.2 minutes and 2330 s
of CPU, and printed jitter 0.495 ps, bandwidth 1.6219 MHz, phase margin 58.893 deg
and lock time 19.35 us. No run was shortened, so on such a machine the whole CI
run stays past its 120 minutes.

7.13 CI past its 120 minutes on a slower machine
------------------------------------------------

CI's run of commit 579dc14 did not finish within its 120 minutes, on a machine
as slow as the one of failure note 7.12, where CI's run of commit 300c146 had
taken 128. In that run signoff started the loop benches 64 minutes in, after the
34 runs of the tune, iq, skew, model, pump and power benches that come before
them in the order of the rows (30,300 s of their CPU, 63 minutes of the eight
cores), and each loop bench then took 36 minutes, 31 of them in its whole
transistor run, while five cores stood idle. The faults then took 27 minutes:
signoff gives each of the three faults two of the eight cores, so the model
bench's slow and fast runs of filter_resistor_short ran one after the other,
and the pump bench ran its parts one after another in each of its twelve runs.

Four changes shorten it, and none moves a row's figure beyond the solver's
rounding:

- Every run's matrix is solved by KLU ([spice] options of the configuration,
  which signoff's header and the project's own corner header both carry). On
  scratch copies of CI's decks at tt, a tuning run took 14.5 s of CPU against
  21.1, a held QVCO run 47.6 against 63.2 and the loop's timing run 41.7
  against 58.5, each alone; the held drift run took 695 s and the whole loop
  run 1566 s, against 892 and 1843 s in CI's run of commit 300c146. Each took
  the same points; the frequencies agreed within 0.01 Hz, the whole run's vtune
  within 0.03 uV and every node it saves within 50 uV. The noise runs took up to
  15 % less, and the PFD and pump decks and the co-simulated trims (which held
  KLU already) the same. With
  KLU ngspice cannot force by .ic a node that only the kit's resistors touch
  (the bias's cm_low, between two rppd), since their compiled model leaves it
  no diagonal element; such nodes are left to the operating point, which sets
  cm_low from vcm through its two equal resistors at the recorded value.
- The whole loop run lasts 32 reference cycles instead of 44. In CI's run of
  commit 300c146 the largest offset differences fell in cycles 13 to 19, the
  largest vtune differences in cycles 4 to 22 and the far side's largest offset
  in cycle 20 or 21; over the first 32 cycles the shares read 6.06, 5.52 and
  8.27 % at tt, slow and fast against 5.90, 5.51 and 7.94 % over all 44, since
  a shorter run shrinks the excursion that the vtune share is taken of. The
  held drift run keeps its 44 cycles, the span that start_drift has been
  judged over.
- The pump bench runs its held currents, servo runs and the QVCO gain's two
  runs side by side, and the model fit runs the window comparators beside its
  first tuning runs; the tuning, trim, sweep and gain runs go four at a time
  instead of three.

The loop bench at tt with all four (signoff sim, the fit computed in the
bench) took 25 minutes and 4082 s of CPU: its whole run 1193 s against 1843
in CI's run of commit 300c146, the drift run 772 against 892, the phase runs
222 against 293; it locked (settling run), with count and sign right and
agreement 7.00 % (vtune 6.06, offsets 7.00), the start drift 0.2888 MHz as
before.

CI's run of commit 602e629 (clean clone, nothing beside it) then took 109
minutes and was green. The machine was slower again: the iq runs, whose work
had not changed, took 909 to 1001 s of CPU against 805 to 855. The loop benches
started 66 minutes in and took 21 (2087 to 2110 s of CPU against 3253 to 3314),
the faults 21 (1279 s). The agreement read 7.00, 5.52 and 8.27 % at tt, slow
and fast, and every other row the figure of CI's run of commit 300c146 (at tt
the model's that of the model bench's own run in failure note 7.12: jitter
0.495 ps, lock time 19.35 us).

9. Layout of the QVCO core
==========================

9.1 Cuts at the ends of straps and columns
------------------------------------------

The first GDS of layout/qvco_core.py failed 519 checks of the kit's KLayout deck,
all of them enclosures of Via1 to Via3 (M2.c1, V2.c1, M3.c, M4.c, M4.c1, V3.c,
V3.c1). Each strap ended 0.15 um past its column's centre, which left no endcap
on the two-cut arrays of the wide columns, the Metal4 straps of the capacitors
were 0.60 um high for two rows of cuts 0.41 um apart, and the columns stopped
0.30 um past their last cut. Straps now run 0.06 um past the outer cut, the
Metal4 straps are 0.62 um high, and a column runs 0.45 um past its last cut.

9.2 Coupling resistors too close
--------------------------------

The four coupling resistors stood 1.5 um apart at the centre line, and their
pSD, EXTBlock and SalBlock shapes, which the PCell draws 0.18 to 0.20 um around
the body, came 0.14 um apart (pSD.b, EXTB.b, EXTB.c, Sal.b). They now stand
2.5 um apart, still as mirror pairs about the centre line.

9.3 Bias line of the DAC shorted to vdd
---------------------------------------

The layout comparison found pt joined to vdd. The Metal1 gate line of each DAC
row ran on to the row's gate via past the dummy at the row's end, and crossed
that dummy's gate bar, which is tied to vdd. The gate line now leaves Metal1 in
the gap before the last dummy and reaches the column on Metal2.

9.4 Implant gaps and a gate bar in the DAC array
------------------------------------------------

The DAC's units stand 0.6 um apart, so the pSD that each PCell draws 0.18 um
around its active left gaps of 0.24 um (pSD.b, 96 places), and a unit's Metal1
gate bar ran 0.54 um past its last finger, 0.13 um from the next dummy (M1.b).
One pSD rectangle now covers each row, and the bar stops 0.05 um past the last
finger. DRC and the layout comparison then passed (signoff run of a scratch
configuration with --only drc,lvs).

9.5 Magic's netlist too large to simulate
-----------------------------------------

Magic's extraction of the drawn core holds 1515 MOS lines, one a finger,
against the schematic's 88 instances, which would make each bench with the core
several times slower. ampquadlo/measurement/merge.py merges the parallel
fingers of one model, net, length and parameter set into one device with its w
summed and ng the finger count, keeps every parameter that signoff writes
(pre_layout=0 on all, rfmode=1 on the varactors), sums the junction areas, and
keeps the 1447 parasitic capacitors. The merged netlist has 89 MOS lines (the 88 devices and
the DAC's dummies, all on vdd) and the same 4.89 pF of wiring capacitance.

The merged form is the one that the kit's model describes for a drawn
multi-finger device. On Magic's netlist the RF model applies its few-finger
terms to every finger, so one varactor section carries 1.13 times the merged
section's capacitance at 0.45 V, and its swing over the lock window is 1.067
times as large (make varactor-cv, tt, commit c9498d6). A merge that dropped
rfmode would lose 15 % of that swing.

9.6 Extraction moved the range down
-----------------------------------

On the first extraction the tune bench at tt gave band 0 at the window's low
edge at 2.30736 GHz and band 7 at its high edge at 2.70033 GHz, against
2.36724 and 2.86287 GHz on the schematic, so the drawn core moved band 0 down
by 60 MHz (2.5 %) and band 7 by 163 MHz (5.7 %). Each tank node carries 147 fF
of wiring, 46.7 fF of it to the other node of its tank, mostly on the long
Metal3 columns and Metal4 rows that join the tank's devices, capacitors and
coil port. The smallest overlap fell from 34.7 to 17.8 MHz, between bands 3 and
4, because the wiring on the bank's switch nodes shrinks the small steps more
than the large one: the three bits switched 69, 151 and 311 fF of differential
capacitance, 1 to 2.19 to 4.5 (signoff sim of the tune bench at tt, first
extraction).

The fixed capacitors went from 20.25 to 19.10 um a side, 136 fF less across the
tank, which lifts band 7 at slow by the 4 % that range_high needs with 1 % to
spare. The bank capacitors went from 11.07, 15.69 and 22.14 um to 11.51, 15.73
and 21.92 um, which makes the three steps binary again with the switch nodes'
wiring counted.

9.7 Core-tail case floated on the extracted core
------------------------------------------------

make compensation on the extracted core gave the Q tank's wider core tail
(82 fingers against 80) the same untrimmed error as no mismatch at slow,
−0.158° against −0.170°, where the schematic had given 1.181°. The injected
fingers were placed on xqvco.xtankq.sx, the node inside the tank subcircuit,
but the extracted core is flat and names that node xtankq_sx, so ngspice made
a new node and the fingers floated. The bench now takes the node's name from
the netlist that signoff hands it and fails when neither form is there.

9.8 Tank wired through thin metal
---------------------------------

The first drawing took each coil port to its tank on a 0.6 um Metal4 row some
100 um long, and the capacitors and devices to the tank nodes on Metal3 columns
and Metal2 straps. A resistance-and-capacitance extraction of that GDS put 31
to 44 ohm between each port and the devices, against the coil's own 3.2 ohm
of series loss, and the core did not start on it (design review, Z1). The
capacitance-only extraction that every bench simulates cannot show this.

Each tank now has two rails on TopMetal2, 30 um wide, over its p and n columns.
The rails run from the core and coupling pairs, which reach them through stacks
over their columns, down past the capacitors to the coil ports at their lower
ends, so the coil's current reaches each capacitor without passing the
devices' wiring. A capacitor on p has its TopMetal1 plate carried under the n
rail to the p rail, and one on n reaches its rail on TopMetal2 over its
neighbour. The fixed capacitors are drawn one each way round, so that p and n
carry the same bottom-plate capacitance.

layout/qvco_core.py states the loss of this wiring in the coil's loop, sum R
(I/I_coil)^2, from its drawn squares and cuts at the kit's LEF values (TopMetal2
0.0145 ohm/sq, TopVia2 2.2 ohm, Via1 to Via4 20 ohm a cut). Each capacitor's
branch takes a share of the coil's current in proportion to its capacitance (a
varactor section its coupling cap in series with 0.23 pF, the varactor's
largest), the core and coupling pairs take 2/Q, and each branch is counted
with its whole path: top plate, bottom plate, and on to the bank switch or
the varactor's gate and channel (note 9.13). The build fails when the loss
exceeds a tenth of the coil's series loss, 0.318 ohm differential. The drawing
holds 0.309 ohm (0.144 on p and 0.165 on n). In plain series the port reaches
the core pair's fingers through 0.85 ohm on p and 1.22 ohm on n, most of it in
the pair's own straps and cuts, which carry about a tenth of the coil's
current. The patch tests/faults/tank_rail_narrow.patch draws the rails 3 um
wide, and the build then fails at 0.941 ohm (tests/test_layout_budget.py).

9.9 Supply fed from one end
---------------------------

vdd and vss entered at the left end of 2 um Metal4 buses, so the Q tank sat
about 87 mV below the I tank by hand estimate, and the resistance-and-
capacitance extraction put the tails' common nodes 18 mV apart (design review,
Z2). Both supplies now enter on TopMetal2 trunks at the centre line above the
tanks and are tee'd to each tank's supply column, and the shared blocks take
theirs through stems down the centre line (vdd on TopMetal1, vss on Metal5
beneath it), so each tank's branch carries that tank's current alone. With
the largest currents at 125 C (layout/currents.json, ff at 1.26 V) the vdd
tap of each tank sits 5.64 mV from the pin and its farthest device 15.65 mV,
the vss tap 0.92 mV and its farthest device 6.62 mV, and the I and Q taps
agree within 0.001 mV, against 20 mV and 0.5 mV, which the build checks.

9.10 Wires past the kit's current limits
----------------------------------------

The supply bus carried about 18 mA on 2 um of Metal4 and the tail straps 4 mA
on 0.62 um, two to ten times the LEF's DC limits (design review, Z3).
layout/currents.py now writes the largest DC current of every device over
operating points at 125 C (ss at 1.14 V, tt at 1.20 V, ff at 1.26 V and the two
hot crossings, trim codes 0, 16 and 31, comp_en high and low, bands 0 and 7),
and the layout script sizes every strap, column and cut array from it and
fails on any that falls short (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5,
0.4 mA a cut). The largest is the core tail, 6.41 mA at ff. One Metal1 strip
of a 0.13 um device holds at most 0.33 mA between its gates, so the core pair
went from 16 to 24 fingers, the coupling pair from 4 to 12 and the
compensation diode from 2 to 6. The drawing holds its 1272 wires and cut
arrays inside the limits.

9.11 Devices past the kit's voltage limits
------------------------------------------

With the kit's operating-area check on (SWSOA = 1 after the model library), the
tune bench at fast on the first drawing counted 83,823 warnings in its three
runs of largest swing. An off bank switch has its gate at 0 and its drains
pulled to vdd, and in band 7 at the window's high edge their gate-to-drain
voltage reached 1.586 to 1.653 V once settled (design review, Z5). The core
and coupling pairs warned as well: the tank swings some 0.45 V below ground
while their wells sat on vdd, so their drain and gate junctions to the well
reached 1.70 to 1.82 V.

The off switches' drains now rest at vbank, 0.6 vdd from an rppd divider, set
by a driver per bit whose pull-up sources from vbank. The core pair sits in a
well on sx and the coupling pair in one on sc, 1.8 um from the wells on vdd.
The tune bench now runs the check at every corner on band 7 at the window's
high edge, on band 7 at 0.90 V and on its run of largest swing, and the project
row device_limits holds the count at 0. On the redrawn core every run gave 0
warnings, at fast with swings of 0.886, 0.956 and 1.039 V peak differential
(the last in band 2 at 125 C), signoff sim of the tune bench at each corner
on the merged extraction.

9.12 Range after the tank was drawn again
-----------------------------------------

The rails add capacitance to each tank node, and on the first drawing of them
band 7 at the window's high edge ran at 2.59826 GHz at slow and band 0 at the
low edge at 2.40529 GHz at fast, against 2.6967 and 2.5149 GHz for 1 % to spare
(tune bench, merged extraction, tt/slow/fast 2.30996/2.22400/2.40529 and
2.69063/2.59826/2.78577 GHz, overlap 21.96/12.46/30.44 MHz). The fixed
capacitors went from 19.10 to 17.90 um a side, and after the bank switches
moved under their pairs (note 9.13) to 16.20 um. With the switches' wiring
bit 0 switched some 8 % more than half of bit 1, and the overlap of bands 6
and 7 at slow fell to 7.55 MHz, so the bank capacitors went from 11.51, 15.73
and 21.92 um to 11.04, 15.49 and 21.64 um. Band 0 at the low edge then runs at
2.40362/2.32338/2.49058 GHz and band 7 at the high edge at
2.80174/2.72249/2.88003 GHz at tt/slow/fast, with 1.97 % to spare at slow and
1.95 % at fast, and the smallest overlap is 22.78/13.06/30.68 MHz. The
held-band margin is 3.34/4.70/4.61 MHz. These are signoff sim runs of the tune
bench at each corner on the final drawing.

9.13 Bank and varactor branches through thin wiring
---------------------------------------------------

The first drawing with the rails (commit 35d2cce's circuits and script) kept
the tank's own nodes low in resistance, but on a resistance-and-capacitance
extraction at tt the core still did not start in band 0, where every bank pair
is switched in: the held run's swing fell to 0.08 uV, while band 7 started at
0.59 V with the I and Q core tails at 3.504 and 3.503 mA (make resistance,
stopped after tt's resistance runs). A bank capacitor's bottom plate reached
its switch over a 0.62 um Metal4 strap, a 0.4 um Metal3 column some 60 um
long and a Metal2 strap back to the switch's row, about 30 ohm in series with
a switch of 3 to 4 ohm, and a varactor section's bottom plate reached its gate
over a 0.2 um gate strap through one cut. The budget had counted the tank's
nodes only.

Each bank switch is now drawn under its capacitor pair, its drain and source
carried up to the two bottom plates by short stacks, and a varactor's gate bar
is cut to a 2.2 um Metal2 strap along its length, with the varactor gates' and
vtune's columns beside p's column and 8 um Metal4 straps from the sections'
bottom plates. The budget now follows every branch to its device, and the
drawing holds it at 0.309 ohm. The core pair's gates are strapped the same way
as the varactors'.

9.14 Runs on the resistance-and-capacitance extraction
------------------------------------------------------

make resistance on the final drawing (tt and slow, bands 0 and 7) gives the
figures below against Magic's capacitance-only netlist in the same per-finger
form, so that the wiring's resistance is the only difference. The swing is the
peak differential one of the I tank at the end of each run, from the core
bench's held run at trim code 16 (120 ns) and the tune bench's runs at the
window's edges, and the tails are the core tails' mean currents over the held
run's last 20 cycles.

=======================================  ====================  ====================
figure, resistance / capacitance only    tt                    slow
=======================================  ====================  ====================
band 0 held: swing (V)                   0.539 / 0.667         0.407 / 0.583
band 7 held: swing (V)                   0.727 / 0.859         0.708 / 0.847
band 0 held: frequency (GHz)             2.41085 / 2.41601     2.33315 / 2.33757
band 7 held: frequency (GHz)             2.71903 / 2.71828     2.65358 / 2.65336
band 0 held: I/Q error at code 16 (deg)  -0.219 / 0.073        -0.158 / 0.017
band 7 held: I/Q error at code 16 (deg)  -0.486 / -0.008       -0.568 / -0.026
band 0 held: I and Q core tails (mA)     3.506, 3.506 / 3.848  3.824, 3.824 / 4.168
band 7 held: I and Q core tails (mA)     3.521, 3.521 / 3.858  3.861, 3.861 / 4.196
swing, resistance over capacitance only  0.79 to 0.87          0.65 to 0.86
=======================================  ====================  ====================

The core starts in both bands at both corners, the I and Q tails agree within
0.001 mA, and the frequency moves by under 6 MHz. The swing falls 13 to 21 %
at tt and 14 to 35 % at slow, against the 10 % asked, worst in band 0 at slow
where every bank switch is on. Two causes are seen in the figures. The core
tails carry 9 % less current: the tails take their gate from pbias, which the
bias block sets against the pin's vdd, while their sources sit 10 to 15 mV
lower on the core's own wiring (note 9.9), so the drop comes off their
overdrive. The rest is the branches' wiring, which the budget holds to 0.309
ohm in the coil's loop but which at slow adds to the switches' larger on
resistance. The I/Q error at code 16 moves by up to 0.54 deg, within the
trim's reach. The next step is the tank's bias taken at each tank, a local
diode on each tank's own supply fed from the bias current, and the bank and
varactor paths widened further. The row stays open in the pending list with
its two attempts (this note and note 9.13).

9.15 Tail bias taken at each tank
---------------------------------

The third attempt on the swing took each tank's core-tail gate from a diode on
that tank's own supply (48 um, a tenth of the tail), fed from long NMOS sinks
in the shared bias group that mirrored a reference on pb, so that the drop on
the core's vdd wiring would stay out of the tails' overdrive. The stems to the
shared blocks were widened from 3 to 8 um for the sinks' current. make
resistance on that drawing, which was not kept, gave the figures below, to be
read against note 9.14's.

=======================================  ====================  ====================
figure, resistance / capacitance only    tt                    slow
=======================================  ====================  ====================
band 0 held: swing (V)                   0.548 / 0.669         0.364 / 0.547
band 7 held: swing (V)                   0.735 / 0.860         0.675 / 0.811
band 0 held: I/Q error at code 16 (deg)  -0.600 / 0.063        -0.610 / 0.003
band 7 held: I/Q error at code 16 (deg)  -1.023 / -0.013       -1.188 / -0.026
band 0 held: I and Q core tails (mA)     3.598, 3.580 / 3.890  3.709, 3.680 / 4.013
=======================================  ====================  ====================

At tt the tails rose by 2.6 % and the swing by 1 to 2 %, but at slow the tails
fell by 3 % and band 0's swing from 0.407 to 0.364 V (on the capacitance-only
netlist the mirror itself gave 4.013 mA against 4.168 mA at slow), the I and Q
tails came 0.5 to 0.8 % apart on the extraction, and the I/Q error at code 16
doubled. The diode sits at one end of its tank's supply column while the tail's
80 fingers spread along a row whose own source strap carries 3.8 mA, so the
diode does not see the drop that the tail's fingers see, and the sinks' mirror
adds the gradient of the shared blocks' vss between the two sinks. The tails'
deficit is therefore in the tail row's own source wiring more than in the
reference. The change was taken out, and the wider stems were kept (vdd 3.63 mV
and vss 1.72 mV from the pin to the shared blocks at the largest currents,
against 10.35 and 4.65 mV at 3 um). The swing row stays open after three
attempts (notes 9.13, 9.14 and this one). A fourth would feed the tail row's
source strap from both ends on a wider strap, with the diode's fingers placed
among the tail's.

9.16 Budgets that stopped short of the drawing
----------------------------------------------

A review of the drawn core found four places where the layout script's budgets
passed while the drawing did not (design review, Z12 to Z15). The trim DAC's
sci and scq lines were 0.6 um Metal4, about 142 um long, and each shared block
reached a line through one or two Via3 cuts, none of it in the ledger. At trim
code 31 (or 0) one line carries the five cells of its side, 1.71 mA, against
1.2 mA for its width at the LEF's 2 mA/um and 0.8 mA for two cuts. The drop
budget stopped at the middle of each tank's supply column, so the core tail's
own 70 um source strap, fed from one end, was left out, and its 20 mV limit was
loose for a tail that loses about 0.5 % of its current a millivolt. The tank's
loss followed the core pair's drains alone. The I and Q taps were compared from
mirrored positions and identical currents, so that check could not fail.

Every line of the top cell is now sized from its net's current with the
script's margin of 0.8, and each line and each group's cut array onto it is in
the ledger. A piece of a line is taken to carry at most what the users on one
side of it draw, and a port or a supply stem counts as a user that brings the
whole draw. The sci and scq lines are 4 um wide so that the cells keep their
headroom, and the DAC's rows count their supply and code straps with each
row's own share of the cells' current. The ledger holds 1416 wires and cut
arrays, none over its limit. The patch tests/faults/sci_bus_narrow.patch draws
sci 0.6 um wide, and the build then fails on the line (1.71 mA against 1.2 mA)
and on the DAC's cuts onto it (tests/test_layout_budget.py).

The drop is now solved as a resistive network from the pin at the centre line
to every finger of every row on a supply: the trunk, the tap's stack, the
column down to each row, the strap to the column with its cuts, the row's own
strap in ten pieces that each draw a tenth of the row's current, and the
finger's Metal1 strip and Via1 cuts. The core tail's and the coupling tail's
source straps are carried up to TopMetal1 over their length (stopping 5 um
short of the p rail, so that p and n keep equal loads) and from their far ends
up to the vdd trunk on a 12 um TopMetal1 riser, so each strap is fed from both
ends. Every supply strap is now as tall as its finger. The limit is the drop
that costs the core tail 2 % of its current at its most sensitive hot corner.
make currents takes the tail's loss a millivolt from a copy of the tail that
sits on the tail's own gate and a copy of its drain, with its source lowered by
4 mV, at each corner of the current table (schematic, 125 C). The copy gave
the figures below.

=========  ==============  ==============  =============
corner     core tail (mA)  loss (mA a mV)  loss (% a mV)
=========  ==============  ==============  =============
tt         5.180           0.0233          0.450
slow       4.115           0.0205          0.498
fast       6.489           0.0266          0.410
fast_hot   5.915           0.0255          0.430
slow_bcs   5.015           0.0231          0.460
=========  ==============  ==============  =============

The limit is therefore 4.01 mV. At the largest currents of the table the vdd
tap of each tank sits 0.98 mV from the pin, the core tail's farthest finger
3.23 mV, the coupling tail's 1.98 mV and the compensation source's 3.28 mV
(layout/qvco_core.py --check). The compensation's diode on vss is printed at
14.60 mV but is not held to the limit, since its current is set by the source
that feeds it. Each tank's tap is computed from its own placement with the
device currents that the table now keeps at trim codes 0, 16 and 31 alone, and
the I and Q taps agree within 0.004 mV at every code. The DAC's path to each
coupling tail (its column, cuts, line and the tank's sc column) is about 32 ohm,
so the cells lose 55 mV of headroom at the end codes, which the build prints
but does not limit.

The tank's budget now adds the core pair's source and gate paths to its drain
path. The pair's sources are joined at their near ends by a 10 um Metal3 bar,
so their current at the tank's frequency no longer reaches the sx column, and
the source path fell from about 3.2 to 0.76 ohm. The drain carries the devices'
2/Q share of the coil's current, and the source (the conduction current that
makes up the tank's loss) and the gate (at most the capacitive share) are
counted at 1/Q. The tail's path carries the pair's common current at twice the
frequency only and is not counted in the coil's loop. With the gate paths the
budget first read 0.339 ohm, so the core pair's gate bar was widened to 5 um,
the varactors' to 3 um and the drain straps of the pairs on the rails and the
bank switches to 10 um, which brings it to 0.308 ohm against 0.318.

9.17 Swing on the resistance extraction, fourth attempt
-------------------------------------------------------

The fourth attempt on the swing took the causes that note 9.15 left. The core
tail's source strap is fed from both ends and as tall as its finger (note 9.16),
which leaves its farthest finger within 1.5 mV of the pin, and the core pair's
sources are joined by their own bar. The core pair's gate bar and the drain
straps of the pairs on the rails and of the bank switches were widened for the
tank's budget. make resistance on this drawing (benches/resistance.py --corners
tt slow --netlists rc c, then the core bench at fast on the resistance netlist
again with a 90 minute limit, since the first run stopped at the core bench's 20
minutes) gave the figures below. The full record is in the resistance tables
document, and the swing and tails are read as in note 9.14.

=======================================  ====================  ====================
figure, resistance / capacitance only    tt                    slow
=======================================  ====================  ====================
band 0 held: swing (V)                   0.593 / 0.657         0.477 / 0.566
band 7 held: swing (V)                   0.778 / 0.844         0.754 / 0.828
band 0 held: I and Q core tails (mA)     3.805, 3.805 / 3.847  4.106, 4.105 / 4.165
band 7 held: I and Q core tails (mA)     3.819, 3.819 / 3.857  4.144, 4.144 / 4.195
band 0 held: I/Q error at code 16 (deg)  -0.459 / 0.065        -0.427 / 0.010
band 7 held: I/Q error at code 16 (deg)  -0.916 / -0.011       -1.045 / -0.026
swing, resistance over capacitance only  0.89 to 0.93          0.81 to 0.93
=======================================  ====================  ====================

The tails' deficit fell from 9 % to 1.1 to 1.4 %, and the swing rose by 8 to
17 % on the resistance extraction, most in band 0 at slow (0.407 to 0.477 V). The
farthest tail finger sits 1.40 to 1.52 mV below the pin against the budget's
1.90 to 2.06 mV at the run's tail current, 26 % under it, since the budget takes
the LEF's 20 ohm a cut. The I tank's port impedance gains 0.17 to 0.23 ohm of
real part from the wiring at tt and in band 7 at slow, under the budget's 0.308
ohm, but in band 0 at slow it gains none (-4.213 against -4.163 ohm), while the
swing there is 16 % short. The small-signal impedance at the operating point
therefore does not show the loss that remains in band 0 at slow, and where that
loss arises at full swing was not found in this attempt.

The swing stays short of the 10 % asked in band 0 at both corners and at the
window's low edge in band 7 at slow, worst 0.81 (slow, band 0, window's low
edge). The resistance_swing row stays open in the pending list after four
attempts (notes 9.13, 9.14, 9.15 and this one).

The wiring also moves the I/Q error at code 16 by -0.43 to -1.05 deg, twice
note 9.14's -0.22 to -0.57 deg. core_symmetry on the resistance netlist reads
-0.768, -1.045 and -0.534 deg at tt, slow and fast (core bench in bands 5, 7 and
3), against +0.112, +0.099 and +0.107 deg on the merged capacitance-only netlist
that CI judges. The figure at slow is past the row's 1.0 deg on this extraction,
though within the trim's reach.

Three copies of this drawing were run once each, on their own resistance
extractions, in the held run at tt in band 7 (120 ns, code 16), to find what moved
the error. With the sci and scq lines at the width their current asks in place
of 4 um the error read -0.907 deg (-0.916 deg on this drawing), without the core
pair's source bar -0.619 deg with a swing of 0.773 V, and without the tails'
TopMetal1 feeds -0.550 deg with a swing of 0.718 V and the core tails at 3.521 mA.
Both the bar and the feeds are drawn alike in the two tanks. Without the feeds
the figures come back near note 9.14's (-0.486 deg at 0.727 V), and the source
bar moves the error by 0.3 deg for 0.6 % of swing, so the bar takes part in the
error although it is mirrored. The cause was not found.

The wider straps, the source bar and the feeds add 27 fF to p and 48 fF to n of
each tank in Magic's capacitance-only netlist, and the held runs moved down by
up to 1 %. The tune bench at slow on the merged extraction of this drawing
(signoff sim of the tune bench, slow only) gives band 7 at the window's high
edge at 2.69468 GHz against at least 2.67, a smallest overlap of 11.96 MHz
against at least 10, a held-band drift of 3.235 MHz and no operating-area
warning. The range rows at tt and fast were not run again here.

9.18 I/Q error from vtune's line on the resistance extraction
-------------------------------------------------------------

The error of note 9.17 on the resistance extraction came from vtune's wiring.
Seven copies of that drawing's resistance netlist, each with the resistors of
every net outside one group set to 0.01 ohm, were run once in the core bench
at slow (its band 7 or 6, code 16). With the resistance of the tank nets alone
kept (p, n, their coupling gates and every net inside the tanks) the error read
-0.085 deg, the supplies alone +0.015, the coupling tails and the DAC alone
-0.048, the varactor taps alone -0.029 and the bank's controls alone -0.039
deg; every net except the tank nets gave -0.956 deg, and vtune alone -0.990
deg, against -1.045 deg with all of it. vtune's line was the thinnest bus
(0.6 um Metal4) and was fed at its left end like every other port, so the I
tank's varactor channels lay 50 ohm from the port and the Q tank's 84 ohm
(effective resistances solved from the resistance netlist's resistors). How
that difference makes the tanks unequal (through the channels' current at the
second harmonic, say) was not measured. The same solve gives the wiring at the
gates and tank nodes alike in both tanks within 0.4 ohm (port to the coupling
resistors 43.08 and 42.81 ohm, coupling resistors to their gates 71.9 and
72.3 ohm). vtune's line still runs on to the block's left edge, as every
port's does, now an unloaded stub past the I tank.

vtune's line is now 2 um wide and its port sits on the centre line, so both
tanks' varactors reach it over mirror-image paths. The merged extraction gains
14 fF (7873.7 against 7860 fF) and the start record keeps its bands and lock
vtunes. make resistance on this drawing reads core_symmetry on the resistance
netlist +0.034, -0.030 and +0.051 deg at tt, slow and fast (bands 5, 7 and 3),
against -0.768, -1.045 and -0.534 deg before, and core_symmetry_resistance is
off the pending list. In CI's run of commit de77a4b, on this drawing,
core_symmetry on the merged capacitance-only netlist and every integer row were
met.
