=====================
ampquadlo crossings
=====================

The PLL is signed off at three corners: tt, slow (ss transistors, wcs
passives, 1.14 V, 125 °C) and fast (ff transistors, bcs passives, 1.26 V,
−40 °C). The specification's ranges also allow corners that pair the ends
differently, and the blocks that depend on a constant-gm current or on a
temperature slope can fail there while the three corners pass. These
crossings are run once, outside CI, with the benches that cover the trim,
the tuning range, the pump and the CML divider.

1. Crossings
============

Each crossing is a [[corner]] of the crossings configuration, which
includes the PLL's signoff configuration and adds nothing else. The block
benches' own corner headers read the same entries. The four crossings are
listed below.

==========  ===========  ========  ======  =======  ======================================
Crossing    Transistors  Passives  Supply  Temp.    Case
==========  ===========  ========  ======  =======  ======================================
slow_cold   ss           wcs       1.14 V  −40 °C   slow and cold
fast_hot    ff           bcs       1.14 V  125 °C   fast and hot at low supply
slow_bcs    ss           bcs       1.14 V  125 °C   about 1.5 times the bias current
fast_wcs    ff           wcs       1.26 V  −40 °C   about two thirds of the bias current
==========  ===========  ========  ======  =======  ======================================

The constant-gm bias sets its current through an rppd resistor, so the
current follows 1/R². With bcs passives on slow transistors it rises by about
1.5 times, which lowers the headroom of the trim DAC's cells and the coupling
tails. With wcs passives on fast transistors it falls to about two thirds,
which shrinks the CML swing.

2. Runs
=======

``make crossings`` runs four benches one after another at each crossing and
judges the figures from the logs at the end. Every run simulates the merged
extraction of the drawn QVCO core with the other blocks as schematics, as CI
does, at commit a9480fd. The commands are listed below.

========  ========================================================================================
Bench     Command
========  ========================================================================================
reach     ``make reach CONFIG=benches/crossings.toml CORNER=CROSSING``
tune      ``signoff sim benches/crossings.toml tune --corner CROSSING``
pump      ``signoff sim benches/crossings.toml pump --corner CROSSING --samples 0``
div_cml   ``.venv/bin/python -m ampquadlo.runs.block benches/blocks/div_cml.sp --corner CROSSING``
========  ========================================================================================

Each run is kept in its own folder, build/crossings/CROSSING/BENCH, with its
log beside it. make reach reads the error at trim codes 0, 16 and 31 with
comp_en high and nominal devices, and exits non-zero because reach mode
prints no skew row figure. The pump bench ran with nominal devices because
its four mismatch samples would have taken five times the CPU, so its
mismatch and spur are nominal figures and cannot be compared with the rows'
worst of four samples. The CPU seconds of each run, as signoff or the block
bench printed them, are given below.

=========  =====  ====  ====  =======
Crossing   reach  tune  pump  div_cml
=========  =====  ====  ====  =======
slow_cold  140    896   134   17
fast_hot   135    958   77    17
slow_bcs   116    750   92    13
fast_wcs   128    686   136   16
=========  =====  ====  ====  =======

3. Trim reach
=============

The specification asks the trim to cover ±6°. The error with nominal devices
at trim codes 0, 16 and 31 is given below. For comparison, make reach at
commit 8f47238's circuits gave −8.60/+8.09° at tt, −6.53/+6.18° at slow and
−8.91/+8.36° at fast (project description, section 1.5).

======================  =====  =========  ========  ========  ========
Figure                  Limit  slow_cold  fast_hot  slow_bcs  fast_wcs
======================  =====  =========  ========  ========  ========
Error at code 0 (deg)          -8.454     -7.556    -6.999    -7.557
Error at code 16 (deg)         -0.166     -0.012    -0.022    -0.165
Error at code 31 (deg)         7.604      7.133     6.558     6.797
Reach down (deg)        <= -6  -8.29      -7.54     -6.98     -7.39
Reach up (deg)          >= +6  7.77       7.15      6.58      6.96
Trim step (deg/code)           0.518      0.474     0.437     0.463
Band                           6          2         2         5
======================  =====  =========  ========  ========  ========

The trim covers ±6° at every crossing. slow_bcs leaves the least room,
−6.98/+6.58°, with the smallest step, 0.437° a code. Its larger current is
expected to lower the headroom of the DAC's cells (design review, finding
Y5), but the cells' voltages were not read in these runs. slow's own reach,
−6.53/+6.18° on the earlier circuits, is still the smaller one.

4. Output range and held band
=============================

The range rows were read at each crossing's own lock window, the comparator
taps of vt_preset in an operating point at that crossing, before the window
comparators were given preamplifiers (failure notes, 6.14). The tune bench
has not been run at the crossings since, so the figures below carry no trip
allowance. The comparators' sampled trip sigma at each crossing, 0.94 to
1.53 mV on the low side and 1.47 to 2.14 mV on the high side, is in the trip
record that make window-samples writes, and the tune bench takes it when it
runs at a crossing. The figures are
given below. At tt, slow and fast the extracted core gave range_low 2.37753,
2.28380 and 2.48149 GHz, range_high 2.81032, 2.70656 and 2.91830 GHz,
band_overlap 26.39, 13.21 and 36.15 MHz and a held-band margin of 9.82, 7.00
and 12.47 MHz (project description, section 1.1).

============================  =======  =========  ========  ========  ========
Figure                        Limit    slow_cold  fast_hot  slow_bcs  fast_wcs
============================  =======  =========  ========  ========  ========
Window low edge (V)                    0.2856     0.2872    0.2869    0.3152
Window high edge (V)                   0.5718     0.5731    0.5727    0.6316
range_low (GHz)               <= 2.54  2.27442    2.48765   2.47438   2.30262
range_high (GHz)              >= 2.67  2.72051    2.89164   2.87785   2.75407
band_overlap (MHz)            >= 10    29.66      13.78     12.77     25.35
Smallest overlap, lower band           0          4         3         0
sequence                      >= 1     1          1         1         1
held_band_drift margin (MHz)  >= 0     8.17       4.74      3.35      4.67
Room in held band (MHz)                8.55       6.87      4.81      11.20
Drift -40 to 125 C (MHz)               +0.38      +2.12     -1.47     -6.53
Held band                              6          2         2         5
Pushing (MHz/V)                        -61.9      -65.4     -93.1     -18.9
Smallest swing (V)                     0.2127     0.8913    0.7543    0.3589
Band 0 at 0.25 V (GHz)                 2.26806    2.48133   2.47001   2.28451
Band 7 at 0.90 V (GHz)                 2.76705    2.94534   2.94266   2.76910
Overlap 0.25 to 0.90 V (MHz)           63.4       59.6      68.1      49.6
============================  =======  =========  ========  ========  ========

Every range row and the held-band margin are met at every crossing. The
smallest overlap, 12.77 MHz between bands 3 and 4, and the smallest held-band
margin, 3.35 MHz, are both at slow_bcs. With bcs passives the bands move up
(band 0 at the window's low edge 2.47438 GHz against 2.28380 GHz at slow),
2.6 GHz is held in band 2 and the search leaves 4.81 MHz of room there.
fast_wcs has the largest drift, −6.53 MHz over −40 to 125 °C, which its
11.20 MHz of room covers. The fast_wcs window is 0.3152 to 0.6316 V because
its supply is 1.26 V.

5. Charge pump
==============

The pump's reference unit was lowered to 0.7 of its current after these
crossings were first run (model description, failure note 3.17), so the pump
bench alone was run again at each crossing on commit b207027's circuits, with
the same command. The tune, reach and CML divider benches do not hold the
pump. The figures with nominal devices are given below. The rows' worst of
four samples at tt, slow and fast on the same circuits were -79.8, -75.4 and
-85.7 dBc of spur and 4.12, 3.71 and 4.48 % of mismatch.

===================  ======  =========  ========  ========  ========
Figure               Limit   slow_cold  fast_hot  slow_bcs  fast_wcs
===================  ======  =========  ========  ========  ========
spur (dBc)           <= -42  -75.07     -84.95    -79.10    -86.02
pump_mismatch (%)    <= 5    0.406      0.465     0.387     0.614
At vtune (V)                 0.300      0.300     0.300     0.300
UP at 0.575 V (uA)           158.09     204.00    196.97    185.46
DN at 0.575 V (uA)           158.16     204.44    197.14    185.98
Static offset (ps)           18.82      23.70     19.11     29.41
Ripple at fref (mV)          0.0775     0.0436    0.0806    0.0273
Kvco (MHz/V)                 369.9      210.8     223.6     297.9
Band                         6          2         2         5
===================  ======  =========  ========  ========  ========

The spur stays 33 dB or more inside its limit and the nominal mismatch
under 0.62 % at every crossing. The largest static offset is 29.41 ps, at
fast_wcs. With the former unit the same runs (commit a9480fd) gave -74.33 to
-84.72 dBc and at most 0.515 %.

The DN servo oscillated at slow_cold before it was compensated (failure
notes, 6.13), and the pump bench now reads its loop gain at vtune 0.25, 0.45,
0.70 and 0.90 V. It was run again at each crossing and corner with nominal
devices (``signoff sim benches/crossings.toml pump --corner CROSSING
--samples 0``, the pump circuit of commit c697d87 with every other block and
the extracted core of commit f8e09f9). The smallest margins are given below, with the tone at fref from
the short runs at zero net charge and the largest tone below fref from the
long run.

=============================  ======  =========  ========  ========  ========
Figure                         Limit   slow_cold  fast_hot  slow_bcs  fast_wcs
=============================  ======  =========  ========  ========  ========
Servo margin before (deg)              -4.25      9.82      2.39      4.88
pump_servo, after (deg)        >= 45   74.52      66.50     71.59     68.02
Crossover after (MHz)                  6.33       6.68      5.48      10.79
Largest tone below fref (dB)           -10.4      -12.5     -9.3      -5.7
=============================  ======  =========  ========  ========  ========

The review's case, PFD, pump and filter at zero net charge with vtune at
0.50 V at slow_cold (``make servo-case CORNER=slow_cold VTUNE=0.50``), held
a tone of 2.26 mV at 29.73 MHz on vtune before, 27.8 dB above the tone at
fref, and 0.00067 mV at 40.6 MHz, 44.2 dB below it, after.

6. CML divider
==============

div_cml is driven on each side by a 0.35 V sine through 160 Ω and is loaded by cml2cmos and the first TSPC stage. The specification has no row on
the divider alone, so the bench is judged on its division ratio, which must
be 2 within 0.01 at 2.3, 2.6 and 2.9 GHz. The figures are given below.

===================================  =========  =========  ========  ========  ========
Figure                               Limit      slow_cold  fast_hot  slow_bcs  fast_wcs
===================================  =========  =========  ========  ========  ========
Ratio at 2.3 GHz                     2 +- 0.01  2.00002    2.00000   2.00000   2.00001
Ratio at 2.6 GHz                     2 +- 0.01  2.00004    2.00000   2.00000   2.00001
Ratio at 2.9 GHz                     2 +- 0.01  2.00006    2.00000   2.00001   2.00002
Output swing at 2.3 GHz (V)                     0.270      0.490     0.382     0.362
Output swing at 2.6 GHz (V)                     0.260      0.481     0.373     0.351
Output swing at 2.9 GHz (V)                     0.247      0.471     0.361     0.337
Lowest output at 2.6 GHz (V)                    0.838      0.595     0.719     0.861
Supply at 2.6 GHz (mA)                          0.520      1.157     0.844     0.718
Input C, I (fF)                                 12.96      12.91     12.20     13.76
Input C, Q (fF)                                 12.82      12.74     12.11     13.52
Large-signal C match at 2.6 GHz (%)             -2.20      2.16      0.75      -0.64
Supply disabled (uA)                            1.8e-05    1.3       0.11      0.0011
===================================  =========  =========  ========  ========  ========

The divider divides by 2 within 0.0001 at every crossing and frequency. Its
smallest output swing is at slow_cold, 0.247 V at 2.9 GHz, where it draws
0.52 mA. The same bench at tt, slow and fast, run at the same commit,
gave 0.385, 0.375 and 0.377 V at 2.9 GHz with 0.851, 0.765 and 0.918 mA at
2.6 GHz. fast_wcs gave 0.337 V with 0.718 mA. Note that the bench drives a
fixed tank swing, so it does not give the smallest tank swing at which the
divider still divides at a crossing.

7. Rows
=======

No block stopped and no row was missed at a crossing, so no circuit was
changed and no case is kept as a row. The tightest figures are the trim's
upward reach and the held-band margin at slow_bcs. A crossing with bcs or
wcs passives on the other transistor corner cannot be written as an ``at``
case of slow or fast, which set temperature and supply only, so a row on
slow_bcs would need a corner of its own in the locked corners.
