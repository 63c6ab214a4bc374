# ampquadlo

ampquadlo is an integer-N charge-pump PLL in IHP SG13G2 (1.2 V ±5 %, −40 to 125 °C) that makes the
2.56–2.656 GHz quadrature LO of a direct-conversion WiMAX receiver from an 80–83 MHz reference with
N = 32. I and Q come straight from a parallel-coupled PMOS LC QVCO whose coupling pairs carry a
common-mode phase-error compensation circuit at their source nodes. A lag at the coupling gates leaves
the I-leading mode as the only stable one, a 5-bit offset-binary DAC trims the ratio of the two coupling
tails, and an I/Q phase monitor (CML XOR, RC filter, StrongARM comparator) reads the error that the
control logic trims after lock.

```
 ref ──┬──────────────► pfd ──► cp ──► loop_filter ──┬── vtune ──► qvco_core ◄── coil x2
       │                 ▲        ▲                  │               │ I      │ Q
       │                 │        └── vt_preset ◄────┘               ├─► lo_buffer I ─┬─► mixer (150 fF a node)
       │                 │                                           ├─► lo_buffer Q ─┤
       │   div_tspc x4 ◄─┴─ cml2cmos ◄── div_cml (dummy input on Q) ◄┘                │
       │                                                                              ▼
       ├─► mon_comp ◄── mon_filter ◄── mon_xor ◄── mon_select ◄─────────── I and Q buffer outputs
       │                                           mon_seq ◄──────────────  (sequence check)
       └─► control logic (rtl/): start-up sequence, band search, lock and window check, trim
```

## 1. Results

The QVCO core is drawn and every bench that holds it simulates the project's merged extraction of its
layout (1.2). The other analog blocks are transistor schematics with junction areas and estimated wire
loads. The control logic is SystemVerilog, simulated in Icarus and taken to a routed GDS by the kit's
stock OpenROAD flow (1.8). The release's datasheet is `doc/datasheet.rst`, whose tables are generated
from signoff's values by `ampquadlo/runs/datasheet.py` (`make datasheet`).

### 1.1 Rows

CI's run of commit de77a4b (`.ci/run` on a clean clone, 2026-12-24) was green: SIGNOFF OPEN for both
configurations on the pending rows alone. model_agreement read 7.00, 5.52 and 7.94 % at tt, slow and
fast (failure notes 3.25 and 3.26: the model had read vtune after a leading divider's pulse), lock was
met at every corner, range_high 2.69468 GHz and band_overlap 11.962 MHz at slow, iq_error at most
0.533°, skew_residual at most 0.426°, phase_margin at least 56.58°, lock_time at most 19.43 µs, spur at
most −72.95 dBc, jitter 0.495 ps and power 23.57 mW. The datasheet's tables hold that run. The table
below is the former drawing's, from CI's
`make signoff` (`.ci/run` on a clean clone of commit 33b0d03, 2026-12-23):
SIGNOFF OPEN for the PLL's configuration and for the drawn core's, because the later work's rows print no
figure yet and start_drift is not met, all of them on the pending list (1.10). Every other row is met.
"E" marks a figure measured on the transistors with the drawn core extracted (capacitance only) and the
other blocks as schematics (signoff's table says "schematic" because only the core has a layout), and "M"
one from the loop model fitted at that corner to such runs. A row with samples gives the worst of its four
mismatch samples. The limits are the specification's, and the range rows are read at each corner's own
lock window, the window comparators' trip points from a run at that corner, each moved by three sigmas of
its sampled spread (1.4).

| row | figure | limit | tt | slow | fast | from |
|---|---|---|---|---|---|---|
| | lock window, the window comparators' trip points with nominal devices (V) | | 0.3000–0.6015 | 0.2853–0.5719 | 0.3148–0.6316 | E, tune |
| range_low | band 0 at the window's low edge, moved in by 3 sigma (GHz) | ≤ 2.54 | 2.40383 | 2.32359 | 2.49062 | E, tune |
| range_high | band 7 at the window's high edge, moved in by 3 sigma (GHz) | ≥ 2.67 | 2.80023 | 2.72103 | 2.87843 | E, tune |
| band_overlap | smallest overlap of adjacent bands inside the window, edges moved in by 3 sigma (MHz) | ≥ 10 | 21.34 | 11.41 | 29.24 | E, tune |
| sequence | I leads Q from both starts at both window edges in every band | 1 | 1 | 1 | 1 | E, tune |
| held_band_drift (project) | room less drift in the band that holds 2.6 GHz, edges moved out by 3 sigma (MHz) | ≥ 0 | 2.53 | 3.84 | 3.88 | E, tune |
| | room from a lock at either edge to the pump's limits 0.25 and 0.90 V (MHz) | | 8.82 | 5.63 | 10.62 | E, tune |
| | drift, −40 to 125 °C, band and vtune held (MHz) | | −6.29 | −1.78 | −6.74 | E, tune |
| | pushing, vdd ±60 mV (MHz/V) | | −37.5 | −68.5 | −21.4 | E, tune |
| | record at 0.25 and 0.90 V: band 0, band 7 (GHz), overlap (MHz) | | 2.39529, 2.84340, 61.5 | 2.31799, 2.76562, 49.6 | 2.47987, 2.92209, 73.3 | E, tune |
| device_limits (project) | warnings of the kit's operating-area check on the tune bench's runs of largest swing | ≤ 0 | 0 | 0 | 0 | E, tune |
| core_symmetry (core configuration) | I/Q error of the core alone, trim at 16, nominal devices (°) | ≤ 1.0 | 0.100 | 0.173 | 0.031 | E, core |
| iq_error | I/Q error after trim, worst of 4 samples (°) | ≤ 1.5 | 0.293 | 0.304 | 0.368 | E, iq |
| iq_error_stretch | the same, stretch | ≤ 0.75 | 0.293 | 0.304 | 0.368 | E, iq |
| iq_pass | quad_pass from the co-simulated register | 1 | 1 | 1 | 1 | E, iq |
| skew_sign | first decision has the sign of a ±2° skew | 1 | 1 | 1 | 1 | E, skew |
| skew_residual | worse error after trimming +2° and −2° (°) | ≤ 1.5 | 0.166 | 0.190 | 0.298 | E, skew |
| jitter | integrated 10 kHz–40 MHz (ps), an estimate from the ISF and .noise | ≤ 1.5 | 0.508 | | | M, model |
| bandwidth | unity-gain frequency furthest from 2 MHz over the sampled lock points (MHz) | 1.4–2.6 | 1.655 | 1.662 | 1.576 | M, model |
| | range over the sampled lock points (MHz) | | 1.655–2.259 | 1.662–1.998 | 1.576–2.296 | M, model |
| bandwidth_room (project) | smallest room to either bandwidth limit, share of the limit (%) | ≥ 8 | 13.11 | 18.74 | 11.70 | M, model |
| | PFD and pump's local gain at the window's low edge, middle and high edge (µA) | | 277.8, 320.1, 337.3 | 248.0, 268.2, 268.4 | 314.0, 364.8, 383.6 | M, model |
| phase_margin | smallest phase margin over the sampled lock points (°) | ≥ 50 | 59.5 | 60.2 | 56.9 | M, model |
| lock_time | enable to locked and trimmed, slowest of three cold starts (µs) | ≤ 30 | 19.21 | 19.20 | 19.28 | M, model and logic |
| spur | reference spur, worst of 4 samples (dBc) | ≤ −42 | −76.6 | −73.3 | −80.9 | E, pump |
| pump_mismatch (project) | UP/DN mismatch at vtune 0.30, 0.45, 0.575 and 0.85 V, each held 1 µs, worst of 4 samples (%) | ≤ 5 | 4.02 | 3.55 | 4.42 | E, pump |
| pump_servo (project) | smallest phase margin of the DN servo at vtune 0.25, 0.45, 0.70 and 0.90 V, worst of 4 samples (°) | ≥ 45 | 70.5 | 73.5 | 66.1 | E, pump |
| power | whole analog top level with the monitor on (mW) | ≤ 36 | 23.58 | | | E, power |
| | control logic at 83 MHz, report_power of the routed logic (mW, an estimate) | | 1.73 | | | flow |
| lock_typical, lock | closed transistor loop locked (settling run from the whole run's preset state) | 1 | 1 | 1 | 1 | E, loop |
| model_agreement | model against the whole transistor loop after a frequency step from 15 mV above lock with a 300 ps phase step, the worse of the vtune share and the edge offset share (%) | ≤ 20 | 12.18 | 10.47 | 17.86 | E and M, loop |
| start_drift (project, pending) | held QVCO's frequency move over the comparison's span from the recorded slow nodes (MHz) | ≤ 0.05 | 0.497 | 0.237 | 0.492 | E, loop |
| logic_bench | unlisted failures of the cocotb cases | 0 | 0 | | | logic (RTL around the model) |
| logic_cases | cases run | ≥ 8 | 28 | | | logic |
| logic_reset | outputs unknown after reset (Icarus) | 0 | 0 | | | logic |
| flow_route | detailed router's violations in the routed logic | ≤ 0 | 0 | | | flow |
| setup_slow, hold_slow | worst setup and hold slack, slow Liberty alone, 5 % derate (ns) | ≥ 0 | 1.122, 0.229 | | | flow |
| setup_fast, hold_fast | worst setup and hold slack, fast Liberty alone, 5 % derate (ns) | ≥ 0 | 2.960, 0.095 | | | flow |

The flow rows stand at tt because the flow bench runs once and times its own slow and fast corners.
The four [[fault]] entries were caught: filter_resistor_short (the filter's zero resistor at a tenth of
its length) fails phase_margin through the model bench, pump_replica_short (the DN servo's replica
source drawn 0.5 µm long, the length of the PMOS replica beside it, in place of 3 µm) fails
pump_mismatch, logic_quad_pass_kept (quad_pass not cleared at a sequence start) fails logic_bench, and
dac_centroid_unmirrored fails the drawn core's layout comparison. With pump_replica_short the servo biases
the pump for a stronger replica, DN falls to about half of UP and the mismatch reads 57.6 to 65.0 % over
the four samples at tt, while the spur stays met at −47.5 dBc at worst (`signoff sim ... pump` at tt with
the patch applied, commit 70631ee's circuits). Exchanging the servo's inputs was tried first: it turns
the servo into positive feedback, which rails or latches with the sweep's order and can crash the bench,
so it makes no reliable catch (design review table, W3).

### 1.2 The drawn QVCO core

The QVCO core is drawn by `layout/qvco_core.py`, a gdstk script that takes every device's size from
`circuits/qvco_core.spice` and its device cells from the kit's PCells through KLayout (`layout/pcells.py`).
`make layout` builds `build/gds/qvco_core.gds`, and no GDS is committed. The I tank is the mirror image of
the Q tank, the four coupling resistors stand as mirror pairs at the centre line, and the trim DAC's five
cells form one point-symmetric array of 93 two-finger units with dummies at both ends of each row.
Each tank's nodes run on two 30 µm TopMetal2 rails from the core and coupling pairs down past the
capacitors to the coil ports at the rails' lower ends, and vdd and vss enter on TopMetal2 trunks at the
centre line, tee'd to both tanks, with stems down the centre line to the shared blocks. The tanks keep
room for a fourth bank bit (its switch row, two resistors, four columns and a capacitor pair) inside
the rails, so that neither the coil ports nor the trunks move when it is drawn.
`doc/plots/core_layout.png` is rendered from the built GDS by `doc/plots/core_layout.py` (`make plots`).

The extraction is capacitance only, so the script budgets the wiring itself, from its drawn squares and
cuts at the kit's LEF values and the largest DC current of every device at 125 C (`layout/currents.json`,
written by `make currents` from operating points of the schematic core), and the build fails on a net
over budget. Its figures are given below (`layout/qvco_core.py --check` on this commit).

| budget | drawn | limit |
|---|---|---|
| tank wiring's loss in the coil's loop, with the core pair's source and gate paths, differential (Ω) | 0.308 | 0.318, a tenth of the coil's |
| vdd drop, pin to a tank's tap and to the farthest finger of any row (mV) | 0.98, 3.28 (compensation source), 3.23 (core tail) | 4.01 |
| vss drop, pin to a tank's tap (mV) | 0.92 | 4.01 |
| vss drop to the compensation's diode (mV), printed only, since its source sets its current | 14.60 | none |
| I tank's tap against Q tank's at trim codes 0, 16 and 31 (mV) | 0.004 at most | 0.5 |
| DAC's path to a coupling tail at its end code (Ω, mV), printed only | 32.8, 55.6 | none |
| wires and cut arrays over the kit's DC current limits | 0 of 1416 | 0 |

`tests/test_layout_budget.py` applies `tests/faults/tank_rail_narrow.patch`, a deliberate test bug that
draws the rails 3 µm wide, to a copy and checks that the build then fails (0.970 Ω), and
`tests/faults/sci_bus_narrow.patch` draws the sci line 0.6 µm wide, which fails the build on the line
(1.71 mA against 1.2 mA) and on the DAC's cuts onto it. `make resistance` runs the core bench on a
resistance-and-capacitance extraction beside the capacitance-only one, outside CI (1.5).

`signoff run signoff/qvco_core.toml` passes DRC (the kit's KLayout deck), the layout comparison and the
extraction, and measures core_symmetry on the extracted core at every corner (SIGNOFF PASS). The core is
3.812e5 µm² (signoff's report of CI's run of commit f00175b). The configuration's fault dac_centroid_unmirrored (the DAC's partner units mirrored through
the middle row only) is caught by the layout comparison.

Magic writes a device for each finger, so every bench simulates the project's merged extraction
instead (`make merged`, which runs `signoff extract` and `ampquadlo/measurement/merge.py`, and writes
`build/merged/qvco_core.spice`, never committed). The device counts of the core are given below.

| netlist of the core | MOS | all devices | wiring capacitors (pF in all) |
|---|---|---|---|
| schematic, flattened | 95 | 172 | 0 (the schematic's wire loads were removed once drawn) |
| Magic's extraction as signoff writes it | 1272 | 1347 | 1723 (6.372) |
| merged, simulated by every bench | 96 (the 95 and the DAC's dummies, all on vdd) | 171 | 1723 (6.372) |

The merge keeps rfmode=1 and pre_layout=0 as signoff writes them. One varactor section's
capacitance at its gate is given below (`make varactor-cv`, tt, gate at vb1 = 0.657 V, commit c9498d6,
with the gate net's 51.9 fF of wiring on the extracted netlists). Magic's per-finger form applies the
kit's few-finger terms to every finger, and the merged form is the kit's model of the drawn 20-finger
device (failure note 9.5).

| vtune (V) | schematic (fF) | Magic's netlist (fF) | merged (fF) |
|---|---|---|---|
| 0.30 | 167.86 | 222.46 | 202.26 |
| 0.45 | 58.58 | 110.42 | 97.45 |
| 0.60 | 55.07 | 107.24 | 94.28 |
| swing over 0.30–0.60 V | 112.8 | 115.2 | 108.0 |

The varactor figures above are of the drawing before the rails (commit c9498d6). The first extraction
moved band 0 at the window's low edge down by 2.5 % and band 7 at its high edge by 5.7 % at tt, so the
fixed capacitors went from 20.25 to 19.10 µm a side and the bank capacitors were made binary again with
the switch nodes' wiring counted (failure note 9.6). The rails moved the bands down again, and the fixed
capacitors are now 17.90 µm a side (failure note 9.12).

### 1.3 Before and after the redraw

The figures below are given side by side for the first drawing of the core (CI's run of commit 2eb4e0d)
and for the one drawn again with rails, trunks, local bank switches, the compensation through Ccomp and
the 31 µA trim step (CI's run of commit 5fdf231), each at tt/slow/fast on the merged extraction.

| figure | first drawing | drawn again |
|---|---|---|
| band 0 at the low edge (GHz) | 2.37753 / 2.28380 / 2.48149 | 2.40362 / 2.32338 / 2.49058 |
| band 7 at the high edge (GHz) | 2.81032 / 2.70656 / 2.91830 | 2.80174 / 2.72249 / 2.88003 |
| smallest overlap (MHz) | 26.39 / 13.21 / 36.15 | 22.78 / 13.06 / 30.68 |
| held-band room less drift (MHz) | 9.82 / 7.00 / 12.47 | 3.34 / 4.70 / 4.61 |
| operating-area warnings | not checked (83,823 at fast in a later run) | 0 / 0 / 0 |
| I/Q error of the core alone, trim at 16 (°) | 0.072 / 0.040 / 0.125 | 0.100 / 0.173 / 0.031 |
| I/Q error after trim, worst sample (°) | 0.142 / 0.491 / 0.366 | 0.298 / 0.261 / 0.369 |
| skew residual (°) | 0.296 / 0.434 / 0.212 | 0.173 / 0.140 / 0.302 |
| bandwidth furthest from 2 MHz (MHz) | 2.269 / 1.663 / 2.529 | 1.636 / 1.557 / 2.260 |
| phase margin (°) | 58.6 / 60.1 / 57.3 | 59.2 / 59.9 / 57.3 |
| jitter at tt (ps, estimate) | 0.531 | 0.513 |
| spur, worst sample (dBc) | −79.8 / −75.4 / −85.7 | −80.9 / −76.6 / −87.0 |
| power at tt (mW) | 31.38 | 23.59 |
| model agreement (%) | 6.30 / 7.82 / 5.48 | 8.36 / 14.97 / 8.89 |

The power falls by 7.8 mW, almost all of it the compensation branches' 3.3 mA each. The held-band room
is smaller because the drift from −40 to 125 °C grew to −6.3 and −6.7 MHz at tt and fast with the
core pairs' wells on their sources.

### 1.4 Coverage inside the lock window

The logic accepts a lock only between the trip points of vt_preset's two window comparators, which sit
near ladder taps at a quarter and a half of vdd. Each comparator is a static preamplifier (an NMOS pair of
48u/1u on the high side, a PMOS pair of 24u/1u on the low side, on resistor tails and loads) in front of a
small StrongARM, because the former near-minimum StrongARMs spread by 8.8 mV sigma at slow and a 3 sigma
trip would have taken the smallest overlap under 10 MHz (design review table, Z11; failure note 6.14).
The tune bench and the model's fit read the trips at each corner from one run of the comparators, with
nominal devices, in which vtune passes each tap at 0.5 mV a reference cycle. The spread comes from the
trip record `ampquadlo/data/window_trip.json`, which `make window-samples` writes from 16 mismatch
samples of that run at every corner and crossing, and which the tune bench refuses once vt_preset's
devices change. Its sigmas are given below (schematic of vt_preset, trip voltage with its tap's own
spread).

| corner | tt | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| low comparator's trip sigma (mV) | 1.06 | 1.17 | 0.96 | 0.94 | 1.53 | 1.22 | 0.97 |
| high comparator's trip sigma (mV) | 1.63 | 1.81 | 1.57 | 1.62 | 2.14 | 1.83 | 1.47 |

range_low, range_high and band_overlap are read with each edge moved inward by 3 sigma, and the held
band's room with both edges moved outward by 3 sigma, the worse side of a comparator's trip for each.

### 1.5 Compensation, trim and the resistance runs

The compensation branch, a self-biased NMOS fed by its own 0.4 mA source, reaches each coupling pair's
source node through a 20 µm cap_cmim, so it acts at the second harmonic and takes no share of the
coupling tail or of the trim DAC's 31 µA steps. It is measured on the seed thesis's own kind of
mismatch, one coupling transistor of the Q tank four fingers wider (33 % of its width), which reads
0.67 to 0.91° before trim, more than twenty times the reading's repeatability. The case was run before
and after the co-simulated trim with comp_en high and low at every corner, on the product's branch and on
copies of the core with the branch four and ten times larger, with the source node's impedance at the
second harmonic read beside each size (`make compensation BRANCHES="1 4 10"`, extracted core of commit
57beb96's drawing, nominal devices, the datasheet's Table C.6):

| branch, comp_en high | tt | slow | fast |
|---|---|---|---|
| branch current (mA) | 0.38, 1.51, 3.78 | 0.41, 1.63, 4.07 | 0.38, 1.52, 3.81 |
| \|Z(sc)\| at 5.2 GHz, high / low (Ω), by branch | 50.1/52.9, 39.5/48.9, 27.9/43.0 | 48.9/51.5, 38.8/47.5, 27.5/41.7 | 48.6/52.5, 36.7/48.8, 24.8/43.2 |
| error a percent of added width, high / low (°), by branch | 0.0257/0.0249, 0.0272/0.0249, 0.0285/0.0252 | 0.0264/0.0260, 0.0277/0.0261, 0.0288/0.0263 | 0.0238/0.0233, 0.0257/0.0233, 0.0272/0.0233 |
| after trim, product's branch, high / low (°) | −0.113 / −0.131 | −0.057 / −0.068 | −0.146 / −0.160 |

The branch lowers the node's impedance as the seed thesis predicts, but no size lowers the error of the
mismatch that it acts on: with comp_en high the error a percent is 1.5 to 3 % higher on the product's
branch and 6 to 17 % higher on the larger ones. The branch is kept at 0.4 mA, the smallest that keeps the
structure (failure note 1.16), and comp_en low stays a test mode in which the logic never sets quad_pass
(logic case comp_en_low_trims_without_pass). The core's sensitivity, 0.023 to 0.029° a percent, is some
300 times below the 8.2° a percent that the seed thesis's Monte Carlo gives (4.10° untrimmed from 0.5 %
width variation, section 3.2), a difference whose cause is not known. The tank-capacitance and core-tail
cases and the mismatch samples were not run again with the settled readings, so their tables are not
given here. A reading after trim is taken at 40 points a QVCO cycle with the final code held three
reference cycles, against 24.8 ns that a one-LSB step needs for two 20-cycle windows to agree within
0.02°; on the slow coupling case a search and a held run at the same code then agree within 0.011°
(`make settling`, failure note 1.17), and the iq and skew benches fail when their last two windows
differ by more than 0.02°.

`make resistance` runs the core bench on a resistance-and-capacitance extraction of the drawn core beside
the capacitance-only one, outside CI, and prints the layout build's budgets beside what the extraction
shows (failure notes 9.16 and 9.17, the resistance tables document). The layout build now holds every
line of the top cell and every group's cuts onto it in its current ledger (1416 wires and cut arrays,
none over the kit's limit, the sci and scq lines 4 µm wide), solves the supply drop to the farthest finger
of every row with the core and coupling tails' source straps fed from both ends, limits it to 4.01 mV
(2 % of the core tail's current at its most sensitive hot corner, from make currents' copy of the tail),
counts the core pair's source and gate paths in the tank's loss, and takes each tank's tap from its own
path at trim codes 0, 16 and 31. On the drawing of this commit, at tt and slow in bands 0 and 7:

| figure, resistance / capacitance only | tt band 0 | tt band 7 | slow band 0 | slow band 7 |
|---|---|---|---|---|
| farthest tail finger below the pin (mV), budget / extraction | 1.90 / 1.40 | 1.90 / 1.41 | 2.05 / 1.50 | 2.06 / 1.52 |
| loss added by the wiring at the coil's port (Ω), budget / extraction | 0.308 / 0.168 | 0.308 / 0.227 | 0.308 / −0.051 | 0.308 / 0.188 |
| I tank's swing (V) | 0.593 / 0.657 | 0.778 / 0.844 | 0.477 / 0.566 | 0.754 / 0.828 |
| I and Q core tails (mA) | 3.805, 3.805 / 3.847 | 3.819, 3.819 / 3.857 | 4.106, 4.105 / 4.165 | 4.144, 4.144 / 4.195 |
| I/Q error at code 16 (°) | −0.459 / +0.065 | −0.916 / −0.011 | −0.427 / +0.010 | −1.045 / −0.026 |

The tails' deficit fell from 9 % to 1.1 to 1.4 % and the swing rose by 8 to 17 %, but the swing is still
7 to 19 % under the capacitance-only figure (worst 0.81 at slow in band 0 at the window's low edge), so
resistance_swing stays in `signoff/pending` after four attempts. The wiring also moves the I/Q error at
code 16 by up to −1.05°: core_symmetry on the resistance extraction read −0.768, −1.045 and −0.534° at
tt, slow and fast (past its 1.0° at slow). vtune's line, fed from its left end, was the cause (failure
note 9.18); with vtune's line 2 µm wide and fed from the centre line (commit de77a4b) make resistance
reads +0.034, −0.030 and +0.051°. The table above is of the former drawing; the held runs of make
resistance on the present one had not all finished when this was written. The trim's reach at codes 0 and 31 on the resistance extraction was not run.

### 1.6 The closed loop on transistors

The loop bench presets the whole transistor deck 15 mV above the in-loop lock vtune with a 300 ps
phase step on the second divider edge, a frequency step that drives the edge offset through the static
offset into the detector's other side. The band, the lock vtune and the closed deck's slow nodes come
from the start record (`make loop-start`), so the whole run starts after its phase runs and runs beside
the fit. The fit takes the lock point and the QVCO's load on vtune from a settled 42 ns run in the band
that the search keeps for 81.25 MHz (with a 30 fC charge step that gives the load while the QVCO
oscillates), and the bench fails unless it finds the record's band and lock vtune within 1 mV. Every run
after its timing run releases the divider mid-way through a low phase of the first stage's clock
(failure note 3.12), and every loop deck starts the PFD idle (failure note 3.19). The whole run lasts
44 reference cycles, and must reach past the model's largest offset on the far side. In CI's run of
commit 33b0d03 (46 to 50 cycles) the largest differences fell in cycles 15 to 27, and the shares over its
first 44 cycles were those of the whole run within 0.02 points. The model's lock from this start takes
67 to 69 cycles, so lock is judged on a settling run with the QVCO and dividers behavioural and fitted at
that corner, from the same preset state, while the whole run must show 32 QVCO cycles a divider cycle and
a correction of the right sign. A held run from the same start gives the QVCO's drift over the
comparison's span. The table gives the loop bench at tt on commit 54977d2 (signoff sim, extracted
core) and at slow and fast from CI's run of commit f00175b, whose tt run stopped in its phase runs
(failure note 3.24).

| figure | tt | slow | fast |
|---|---|---|---|
| band, in-loop lock vtune (V) | 4, 0.52247 | 6, 0.41698 | 2, 0.55443 |
| start vtune from the lock vtune (mV), phase runs | +15.32, 2 | +15.26, 2 | +15.37, 2 |
| release's distance from the first stage's clock edges (ps) | 191.4 | 181.6 | 184.0 |
| model's lock and its far-side extreme (reference cycles), the whole run | 69, 22, 44 | 63, 22, 44 | 71, 22, 44 |
| whole run: first and lowest offset (ps), the model's lowest (ps) | 299.8 → −74.8, −58.1 | 299.9 → −45.5, −41.7 | 300.0 → −84.8, −64.3 |
| settling run: final offset (ps), drift (ps a cycle), locked | −37.1, 0.57, 1 | −48.0, 0.82, 1 | −26.1, 0.24, 1 |
| held QVCO's drift over the span (MHz) | 0.289 | 0.405 | 0.297 |
| vtune share, edge offset share (%), largest edge-offset error (ps) | 15.66, 7.01, 21.0 | 6.07, 2.34, 7.0 | **22.68**, 6.94, 20.8 |
| the same without the drift term (%) | 11.69, 9.26 | 7.49, 2.37 | 17.28, 9.23 |
| the whole run's own detector gain, the model's local gain at lock (µA) | 313.0, 328.3 | 279.1, 266.5 | 354.3, 385.7 |
| CPU of the whole run, of the loop bench with its fit (s) | 1053, 2992 | 1043, 3152 | 1075, 3185 |

The row model_agreement is the worse of the two shares. On the core drawn for the budgets of this
commit it is met at tt and slow and missed at fast (22.68 % against 20 %), where the transistors reach
further into the detector's other side than the model (failure note 3.25). The row was met at every
corner on the former drawing (12.18, 10.47 and 17.86 % in CI's run of commit 33b0d03), so this miss
fails CI and is not on the pending list. The start record's held run did not remove the QVCO's drift,
and three attempts on it are recorded (failure notes 3.21 and 3.23), so the model keeps the held run's
drift and start_drift stays on the pending list. The transistors' vtune and C1's node are read at each
reference edge from their means over four periods of d2 (8 QVCO periods), moved to the edge along the
slope between the two halves, because vtune carries some 10 mV peak to peak of ripple at harmonics of
the QVCO frequency. The loop gain takes the PFD and pump's local gain at the window's edges and middle,
the comparators' low-pass and the bands that the window check can step into, with the pump's reference
unit at 3.2 µA (failure note 3.20); bandwidth_room is 9.85 % at worst (fast) in CI's run of commit
f00175b.

`doc/plots/lock_transient.png` shows the loop bench's whole run at tt after the frequency step with the
model over it (extracted core and model, CI's run of commit 33b0d03, the former drawing); it was not
made again.

With the timing run's release moved by half a QVCO period at tt (loop bench option `--release-shift=0.5`,
commit 42ac7e0 on an earlier core, schematic) the later runs released the divider within 0.6 ps of the
normal run's instant and the start stayed 0.70 mV from the lock vtune, as in the normal run.

### 1.7 Whole-loop runs

make loop-full has not been run on the core drawn again with rails (1.2), nor since its deck starts from
the start record. On the first drawing,
`make loop-full` at tt on commit 1b0f8fd's circuits and benches (extracted core and model) ran the whole
transistor deck for 1.2 µs (98 reference cycles) from 19.6 mV below the in-loop lock vtune with the
300 ps phase step, a frequency and a phase step together. It locked with a final edge offset of
+21.0 ps and 0.67 ps a cycle of drift, vtune settling at 0.47289 V, and the model agreed with it within
6.45 % of vtune's excursion, its edge offsets within 10.9 ps. The held QVCO beside it drifted
−0.44 MHz by the run's end. The bench took 3356 s of CPU. The loop bench's own runs of the same
commit (whole form, 51 to 57 cycles) gave 6.30, 7.82 and 5.48 % at tt, slow and fast.

Earlier runs are kept for the record. make loop-full at tt locked in 98 reference cycles on the core
before this one (commit 029dd6f, schematic) with a final edge offset of +26.3 ps, and the model then
agreed within 18.7 %. CI's run of commit 7b3c5d7 ran the whole loop at tt and slow (45 and 53 cycles,
both locked), and the first core's whole runs locked at every corner with vtune settling 17 to 25 mV
above the source-held lock values, which led to taking every lock point from runs driven through the
filter (review V2).

### 1.8 The control logic through the OpenROAD flow

`flow/run_flow.py` (`make flow`) takes the control logic from `rtl/` through the kit's stock OpenROAD
flow in `$FLOW_HOME`, platform ihp-sg13g2, with `flow/config.mk` and `flow/constraint.sdc`, and leaves
every result in `build/flow`. Synthesis reads the SystemVerilog through Yosys's slang frontend, and the
flow repairs timing at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty together, which
lie outside the project's 1.14 and 1.26 V. The flow's `make lvs` fails as installed, so the script does
not run it, and the routed logic has no layout comparison. The clocks are given below.

| clock | period (ns) | from |
|---|---|---|
| ref | 10.953 | 83 MHz, the top of the reference range (`ampquadlo/model/fit.py`), 10 % faster |
| div (div_out) | 10.101 | band 7 at the window's top at fast, 2.88003 GHz, divided by 32, 10 % faster |

The divider clock is read from `flow/div_clock.json`, which `make div-clock` writes from the tune bench's
range_high at fast (here CI's run of commit 5fdf231 on the drawn core, whose 2.88003 GHz is within
0.2 MHz of the present run's 2.87843 GHz). The Gray count and div_rst_n
cross between the domains with a setup bound of one divider period, clock latency ignored, and no hold
check. comp_out, vt_low and vt_high are captured by one flip-flop each before any use (comp_out on the
falling edge, the window's two on the rising edge, review table Z9), and their input delays follow the
ref edge that fires each comparator by its clock-to-output from `make comparator-delay` (the longest at
slow for setup, the shortest at fast for hold). Every other port has 20 % of the ref period against ref. The bench flow then times the
routed netlist with the flow's parasitics in OpenSTA, one corner's Liberty at a time, with a 5 % derate
(0.95 early, 1.05 late), and reads the power at typical with both clocks at 83 MHz. The figures of CI's
run of commit 33b0d03 are given below.

| figure | value |
|---|---|
| route violations | 0 |
| worst setup and hold slack at slow (ns) | 1.122, 0.229 |
| worst setup and hold slack at fast (ns) | 2.960, 0.095 |
| standard cells (fill not counted), cell area (µm²) | 1476, 22716 |
| core and die area (µm², utilisation 0.436) | 52146, 70344 |
| power at 83 MHz, OpenSTA's default activity (mW, an estimate) | 1.73 |
| flow's wall time, bench CPU (s) | 278, 313 |

`doc/plots/routed_logic.png` is rendered from the routed GDS by `doc/plots/routed_logic.py`.

### 1.9 Crossings

`make crossings` runs, outside CI, the trim reach, the tune bench, the pump bench (nominal devices) and
div_cml's block bench once at each crossing of the specification's ranges: slow transistors at −40 °C,
fast transistors at 125 °C and 1.14 V, slow transistors with bcs passives (1.14 V, 125 °C) and fast
transistors with wcs passives (1.26 V, −40 °C). The crossings are corners of `benches/crossings.toml`,
which includes the signoff configuration, and the block benches read the same entries. Every figure
was met (commit a9480fd, extracted core), so no circuit changed and no crossing is kept as a CI row. The
tightest are at slow with bcs passives: a trim reach of −6.98/+6.58°, an overlap of 12.77 MHz and a
held-band margin of 3.35 MHz. After the pump's reference unit was lowered (1.6), the pump bench alone
was run again at each crossing on commit b207027: the spur is −75.07 dBc at worst and the nominal
mismatch 0.614 % at most. The servo's compensation was checked at every crossing (doc/crossings.rst),
but make crossings has not been run since the pump's unit was raised to 3.2 µA (1.6) or since the
window's edges came from the comparators' trips. `doc/crossings.rst` gives every figure with its run. make crossings has not
been run on the core drawn again with rails (1.2); the operating-area check that its tune bench now
makes was run at the three corners only.

### 1.10 Release

`signoff run --release` was last run on a clean clone of commit 646b215, and has not been repeated since.
CI's run of commit 33b0d03 gave SIGNOFF OPEN for both configurations, because every row of the later
work (the 4-bit bank and the fractional-N mode) prints no figure yet and the project row start_drift is
not met, each on the pending list with its reason. Every other row is met and the four faults were
caught. The pending list also holds the core's swing on the resistance-and-capacitance extraction
(1.5), which no signoff row judges, after three attempts.

Rows that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending` with their reasons, and CI prints that list.

## 2. Set-up and use

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 (for the logic bench and the trim logic
that the iq and skew benches co-simulate through ngspice's d_cosim), KLayout (the kit's PCells and DRC),
Magic and Netgen (signoff's extraction and layout comparison), the stock OpenROAD flow with OpenROAD,
Yosys and OpenSTA under `$FLOW_HOME` (the control logic's flow bench), bc, Python 3.11 and make. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make signoff     # main job: set-up, the drawn core and its extraction, then signoff on every configuration
    make test        # the tests of the measurement code

Both commands create the virtual environment `.venv` with the Python packages (numpy, matplotlib,
numba, cocotb, gdstk, pytest) on first use. CI runs `.ci/run`, which installs what it uses, calls `make
test` and then `make signoff`, and prints the CPU of every bench run after the results. make signoff
builds the core's GDS (`make layout`) and its merged extraction (`make merged`), then starts every
configuration in `signoff/` at once, each into its own log, and prints the logs, the results tables,
the CPU report and the pending list in that order when all have finished.

CI's run of commit 602e629 on a clean clone with an empty HOME, with nothing beside it, took 109
minutes and was green (SIGNOFF OPEN, every open item on the pending list; the faults 1279 s). That
is past the 60 minutes aimed at, on a machine where the iq runs, whose work had not changed, took
about 1.17 times the CPU of CI's run of commit 300c146 and 2.2 times that of CI's run of commit
f00175b. signoff starts the benches in the order of the rows, so the loop benches started 66 minutes
in, after the 34 runs of the tune, iq, skew, model, pump and power benches, and ended 21 minutes
later; the faults' runs then took 21 minutes, with two of the eight cores for each fault. Every run
is solved by KLU, the whole loop run lasts 32 reference cycles, and the pump bench and the model fit
run their independent parts side by side (failure note 7.13). Every ngspice run except the loop
bench's timing, phase and whole runs starts at a lower priority (nice 5). On a machine of 2 cores the
runs' 39,034 s of CPU would take 5.4 hours, past the 14,400 core-seconds that CI's 120 minutes hold
there; no run was shortened further. The CPU of each bench in that run is below.

| bench | runs | CPU of a run, commit 602e629 (s) | all runs, commit 602e629 (s) | all runs, commit 300c146 (s) |
|---|---|---|---|---|
| iq | 12 | 909–1001 | 11,489 | 9832 |
| loop | 3 | 2087–2110 | 6289 | 9871 |
| model | 3 | 2024 at fast, 2074 at slow, 2512 at tt | 6610 | 4178 (tt stopped by its time-out) |
| tune | 3 | 1741–2062 | 5748 | 6219 |
| skew | 3 | 1707–1781 | 5207 | 4885 |
| pump | 12 | 111–488 | 2734 | 2858 |
| flow | 1 | 494 | 494 | 606 |
| logic | 1 | 40 | 40 | 37 |
| power | 1 | not printed (a plain deck) | | |
| core (drawn core's configuration) | 3 | 137–147 | 423 | 426 |
| all | | | 39,034 | 38,911 (model at tt not printed) |

Longer runs and generated files are make targets:

| target | what it does |
|---|---|
| `make layout` | the drawn core's GDS, `build/gds/qvco_core.gds` |
| `make merged` | signoff's extraction of the drawn core and the merge of its fingers, `build/merged/qvco_core.spice` |
| `make core CORNER=slow` | the drawn core's own bench (core_symmetry) at one corner |
| `make varactor-cv` | one varactor section's C-V on the schematic, Magic's netlist and the merged one |
| `make loop-full CORNER=tt` | the whole transistor loop for 1.2 µs from 20 mV below the in-loop lock point (a frequency step), about an hour of CPU |
| `make params` | refits the model at tt and writes the logic bench's parameter set `ampquadlo/data/model_tt.json` |
| `make loop-start [START_CORNERS=slow]` | a 1.5 µs held run of the QVCO at each corner's in-loop lock point, going on from the start record where it holds the corner, into `ampquadlo/data/loop_start.json`, the closed deck's start |
| `make comparator-delay` | mon_comp's and vt_preset's clock-to-output at slow and fast, `ampquadlo/data/comparator_delay.json`, for the flow's input delays |
| `make window-samples` | 16 mismatch samples of the window comparators' trip run at every corner and crossing, `ampquadlo/data/window_trip.json` |
| `make compensation` | I/Q error of each injected mismatch before and after the co-simulated trim with comp_en high and low, nominal devices, at tt, slow and fast (`CORNERS=...` narrows it) |
| `make compensation-samples` | the same under 8 mismatch samples at each corner |
| `make resistance` | the core and tune runs on a resistance-and-capacitance extraction of the drawn core beside the capacitance-only ones, at tt and slow |
| `make currents` | the largest DC current of every device of the core at 125 °C, `layout/currents.json`, for the layout's budgets |
| `make reach CORNER=slow [COMP_EN=0]` | I/Q error at trim codes 0, 16 and 31 with nominal devices |
| `make blocks CORNER=slow` | every block bench at one corner |
| `make crossings` | the trim reach, tune, pump and div_cml benches at the four crossings of the specification's ranges, judged at the end |
| `make flow` | the control logic through the stock OpenROAD flow into `build/flow` (the flow bench runs it in CI) |
| `make div-clock VALUES=... RUN=...` | the flow's divider-clock record `flow/div_clock.json` from a signoff run's values.csv |
| `make datasheet RUN=...` | the datasheet's tables `doc/datasheet_tables.rst` from the last make signoff |
| `make tables` | the gm/ID and delay tables |
| `make plots` | the plots in `doc/plots/` from the last signoff run and the built layouts |

make reach and make compensation-samples end with signoff's note that the iq or skew rows were not
measured, because those modes print record figures and no row figure.

## 3. Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file as a SPICE subcircuit, and the top level `ampquadlo.spice` |
| rtl/ | the control logic, one SystemVerilog module a file (`ampquadlo_ctrl.sv` is the top) |
| benches/ | the crossings configuration (`crossings.toml`), signoff benches (`flow.py` for the flow, `tune.py`, `loop.py` for the model and loop benches, `iq.py` for the iq and skew benches with `iq_trim.sv`, `pump.py`, `logic.py`, `power.sp`, and `core.py` for the drawn core), the varactor C-V comparison (`varactor_cv.py`), the behavioural reference loop and the block benches in `benches/blocks/` |
| ampquadlo/ | the loop model in `model/` (`loopmodel.py`, `plant.py`, `loopgain.py`) with its fits (`fit.py`) and the noise estimate (`noise.py`, `noise_sources.py`, `noise_spice.py`), the measurement code in `measurement/` with the block fits (`characterise.py`) and the merge of the core's extraction (`merge.py`), the run helpers in `runs/` with the flow's records and report readers (`flow.py`), the crossings' judge (`crossings.py`), the comparators' delay record (`comparator_delay.py`) and the datasheet's tables (`datasheet.py`), the closed deck's start record (`measurement/startstate.py`), and in `data/` the generated records: the logic bench's typical parameter set, the window comparators' trip record, the start record and the comparators' delays |
| tables/ | the gm/ID and delay sweep and its generated tables |
| flow/ | the control logic's ORFS configuration, its constraints, the script that runs it, the OpenSTA script and the divider-clock record |
| layout/ | the gdstk script of the drawn QVCO core and the KLayout script that makes its device cells from the kit's PCells |
| signoff/ | the configurations of the PLL (models) and of the drawn core (analog), the locked limits and the pending list |
| doc/ | datasheet and its generated tables, control logic, model, crossings, design review table, failure notes, plots |
| tests/ | unit tests of the measurement code, the check that no file of `circuits/` holds an ideal, controlled or code-model element, the logic's cocotb cases and reset test (`tests/logic/`), its listed misses (`tests/cases/`) and the planted faults (`tests/faults/`) |
