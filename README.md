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
loads. The control logic is SystemVerilog, simulated in Icarus, and has not been through the OpenROAD
flow yet.

### 1.1 Rows

The table below comes from CI's `make signoff` (`.ci/run` on a clean clone of commit 950dc22, 2026-12-22):
SIGNOFF OPEN for the PLL's configuration and SIGNOFF PASS for the drawn core's. "E" marks a figure measured on the transistors with the
drawn core extracted and the other blocks as schematics (signoff's table says "schematic" because only
the core has a layout), and "M" one from the loop model fitted at that corner to such runs. A row with
samples gives the worst of its four mismatch samples. The limits are the specification's, and the range
rows are read at each corner's own lock window, the comparator taps of vt_preset from an operating point
at that corner.

| row | figure | limit | tt | slow | fast | from |
|---|---|---|---|---|---|---|
| | lock window, vt_preset's simulated taps (V) | | 0.3008–0.6020 | 0.2863–0.5720 | 0.3156–0.6322 | E, tune |
| range_low | band 0 at the window's low edge (GHz) | ≤ 2.54 | 2.37753 | 2.28380 | 2.48149 | E, tune |
| range_high | band 7 at the window's high edge (GHz) | ≥ 2.67 | 2.81032 | 2.70656 | 2.91830 | E, tune |
| band_overlap | smallest overlap of adjacent bands inside the window (MHz) | ≥ 10 | 26.39 | 13.21 | 36.15 | E, tune |
| sequence | I leads Q from both starts at both window edges in every band | 1 | 1 | 1 | 1 | E, tune |
| held_band_drift (project) | room less drift in the band that holds 2.6 GHz (MHz) | ≥ 0 | 9.82 | 7.00 | 12.47 | E, tune |
| | room from a lock at either edge to the pump's limits 0.25 and 0.90 V (MHz) | | 10.48 | 7.38 | 12.69 | E, tune |
| | drift, −40 to 125 °C, band and vtune held (MHz) | | −0.66 | +0.38 | −0.22 | E, tune |
| | pushing, vdd ±60 mV (MHz/V) | | −38.3 | −64.9 | −23.4 | E, tune |
| | record at 0.25 and 0.90 V: band 0, band 7 (GHz), overlap (MHz) | | 2.36879, 2.85785, 67.2 | 2.27834, 2.75367, 52.5 | 2.46989, 2.96807, 83.4 | E, tune |
| core_symmetry (core configuration) | I/Q error of the core alone, trim at 16, nominal devices (°) | ≤ 1.0 | 0.072 | 0.040 | 0.125 | E, core |
| iq_error | I/Q error after trim, worst of 4 samples (°) | ≤ 1.5 | 0.142 | 0.491 | 0.366 | E, iq |
| iq_error_stretch | the same, stretch | ≤ 0.75 | 0.142 | 0.491 | 0.366 | E, iq |
| iq_pass | quad_pass from the co-simulated register | 1 | 1 | 1 | 1 | E, iq |
| skew_sign | first decision has the sign of a ±2° skew | 1 | 1 | 1 | 1 | E, skew |
| skew_residual | worse error after trimming +2° and −2° (°) | ≤ 1.5 | 0.296 | 0.434 | 0.212 | E, skew |
| jitter | integrated 10 kHz–40 MHz (ps), an estimate from the ISF and .noise | ≤ 1.5 | 0.543 | | | M, model |
| bandwidth | unity-gain frequency furthest from 2 MHz over the sampled lock points (MHz) | 1.4–2.6 | 1.727 | 1.626 | 2.356 | M, model |
| | range over the sampled lock points (MHz) | | 1.727–2.201 | 1.626–1.990 | 1.856–2.356 | M, model |
| phase_margin | smallest phase margin over the sampled lock points (°) | ≥ 50 | 58.8 | 60.3 | 57.4 | M, model |
| lock_time | enable to locked and trimmed, slowest of three cold starts (µs) | ≤ 30 | 18.94 | 18.93 | 18.95 | M, model and logic |
| spur | reference spur, worst of 4 samples (dBc) | ≤ −42 | −78.3 | −73.8 | −83.1 | E, pump |
| pump_mismatch (project) | UP/DN mismatch at 0.30–0.85 V, worst of 4 samples (%) | ≤ 5 | 3.77 | 3.39 | 4.10 | E, pump |
| power | whole IP with the monitor on (mW) | ≤ 36 | 31.48 | | | E, power |
| lock_typical, lock | closed transistor loop locked | 1 | 1 | 1 | 1 | E, loop |
| model_agreement | largest vtune difference, model against the transistors, share of its excursion (%) | ≤ 20 | 31.91 (unmet) | 23.10 (unmet) | 13.44 | E and M, loop |
| logic_bench | unlisted failures of the cocotb cases | 0 | 0 | | | logic (RTL around the model) |
| logic_cases | cases run | ≥ 8 | 27 | | | logic |
| logic_reset | outputs unknown after reset (Icarus) | 0 | 0 | | | logic |
| flow_route, setup_slow, hold_slow, setup_fast, hold_fast | OpenROAD flow of the logic | | not built | | | |

The three [[fault]] entries were caught: filter_resistor_short (the filter's zero resistor at a tenth of its length)
fails phase_margin through the model bench, logic_quad_pass_kept (quad_pass not cleared at a sequence
start) fails logic_bench, and dac_centroid_unmirrored fails the drawn core's layout comparison.

### 1.2 The drawn QVCO core

The QVCO core is drawn by `layout/qvco_core.py`, a gdstk script that takes every device's size from
`circuits/qvco_core.spice` and its device cells from the kit's PCells through KLayout (`layout/pcells.py`).
`make layout` builds `build/gds/qvco_core.gds`, and no GDS is committed. The I tank is the mirror image of
the Q tank, the four coupling resistors stand as mirror pairs at the centre line, the trim DAC's five
cells form one point-symmetric array of 93 two-finger units with dummies at both ends of each row, and
the coil ports sit at the outer edge of each tank so that both coils connect alike.
`doc/plots/core_layout.png` is rendered from the built GDS by `doc/plots/core_layout.py` (`make plots`).

`signoff run signoff/qvco_core.toml` passes DRC (the kit's KLayout deck), the layout comparison and the
extraction, and measures core_symmetry on the extracted core at every corner (SIGNOFF PASS). The core is
2.387e5 µm². The configuration's fault dac_centroid_unmirrored (the DAC's partner units mirrored through
the middle row only) is caught by the layout comparison.

Magic writes a device for each finger, so every bench simulates the project's merged extraction
instead (`make merged`, which runs `signoff extract` and `ampquadlo/merge.py`, and writes
`build/merged/qvco_core.spice`, never committed). The device counts of the core are given below.

| netlist of the core | MOS | all devices | wiring capacitors (pF in all) |
|---|---|---|---|
| schematic, flattened | 88 | 157 | 0 (the schematic's wire loads were removed once drawn) |
| Magic's extraction as signoff writes it | 1515 | 1584 | 1447 (4.887) |
| merged, simulated by every bench | 89 (the 88 and the DAC's dummies, all on vdd) | 158 | 1447 (4.887) |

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

The first extraction moved band 0 at the window's low edge down by 2.5 % and band 7 at its high edge by
5.7 % at tt, so the fixed capacitors went from 20.25 to 19.10 µm a side and the bank capacitors were
made binary again with the switch nodes' wiring counted (failure note 9.6). The lower Kvco then called
for pump units of 4.43 µA instead of 3.85 µA (failure note 6.12).

### 1.3 Before and after extraction

The figures below are given side by side for the schematic core of the issue before this one (CI's run of
commit 27f4cbe, schematic with wire loads on the core) and for the drawn core (merged
extraction, CI's run of commit 950dc22), each at tt/slow/fast. The extracted core has the resized fixed and bank capacitors
and the pump units of 4.43 µA, so a difference is the extraction and those repairs together.

| figure | schematic core | extracted core |
|---|---|---|
| band 0 at the low edge (GHz) | 2.36724 / 2.26596 / 2.47969 | 2.37753 / 2.28380 / 2.48149 |
| band 7 at the high edge (GHz) | 2.86287 / 2.74452 / 2.98729 | 2.81032 / 2.70656 / 2.91830 |
| smallest overlap (MHz) | 34.70 / 20.08 / 45.08 | 26.39 / 13.21 / 36.15 |
| held-band room less drift (MHz) | 9.38 / 3.71 / 11.07 | 9.82 / 7.00 / 12.47 |
| I/Q error of the core alone, trim at 16 (°) | 0.300 / 0.198 / 0.317 (core bench, commit 8acbb7f) | 0.072 / 0.040 / 0.125 |
| I/Q error after trim, worst sample (°) | 0.326 / 0.155 / 0.242 | 0.142 / 0.491 / 0.366 |
| skew residual (°) | 0.532 / 0.284 / 0.389 | 0.296 / 0.434 / 0.212 |
| bandwidth furthest from 2 MHz (MHz) | 2.267 / 1.637 / 2.437 | 1.727 / 1.626 / 2.356 |
| phase margin (°) | 58.9 / 60.8 / 57.5 | 58.8 / 60.3 / 57.4 |
| jitter at tt (ps, estimate) | 0.573 | 0.543 |
| spur, worst sample (dBc) | −77.3 / −73.5 / −83.1 | −78.3 / −73.8 / −83.1 |
| power at tt (mW) | 31.41 | 31.48 |
| model agreement (%) | 36.1 / 18.8 / 16.9 | 31.91 / 23.10 / 13.44 |

### 1.4 Coverage inside the lock window

The logic accepts a lock only between vt_preset's comparator taps, which sit at a quarter and a half of
vdd, so every bench and the model's fit read those edges at each corner from one operating-point run of
vt_preset. On the extracted core range_low holds with 2.4 % to spare at fast and range_high with 1.4 %
at slow, and the smallest overlap, 13.21 MHz at slow, lies between bands 6 and 7, with the other pairs
within 3.9 MHz of it, because the bank's three steps are binary again with their wiring counted
(failure note 9.6).

### 1.5 Compensation and trim

The compensation branch and the trim DAC were sized together from deterministic injected mismatches:
a 3.7 mA source into an NMOS diode whose Vgs at that current is the coupling source's own, an 80 µA
LSB, and the coupling tail lowered to 0.13 mA so that the coupling pair keeps 1.38 mA at mid-code
(failure note 1.14). The untrimmed error with comp_en high and low is given below for each injected
case on the extracted core, nominal devices, trim held, band by probe (`make compensation` and `make
reach`, extracted core, commit f292db7's benches and the circuits of 8f47238 but the pump, which these
runs do not hold).

| untrimmed error, comp_en high / low (°) | tt | slow | fast |
|---|---|---|---|
| none | −0.023 / 0.561 | −0.170 / 0.276 | 0.076 / 0.776 |
| 4.6 fF across the Q tank | 1.853 / 2.724 | 2.161 / 2.867 | 1.488 / 2.496 |
| Q tank's core tail 2 fingers wider (82 against 80) | 0.801 / 1.432 | 0.702 / 1.158 | 0.899 / 1.611 |
| coupling tails 4 LSB apart (code 20) | 2.001 / 7.756 | 1.365 / 5.854 | 2.251 / 9.056 |
| compensation's factor on the coupling case | 3.88 | 4.29 | 4.02 |
| reach from mid-code, comp_en high | −8.60 / +8.09 | −6.53 / +6.18 | −8.91 / +8.36 |
| reach from mid-code, comp_en low | −50.2 / +49.1 | −44.6 / +43.8 | −53.1 / +51.7 |

On the schematic core the same cases gave a factor of 4.10/4.12/4.48 on the coupling case and a reach of
at least −7.38/+6.91° at slow with comp_en high (commit f09a9a3's circuits). With comp_en low the DAC
steps about 3° a code, so comp_en low is a test mode outside the rows: the logic never sets quad_pass in
it (logic case comp_en_low_trims_without_pass, doc/control_logic.rst). Over 8 mismatch samples at tt on
the schematic core (`make compensation-samples`) the untrimmed error was 1.15° rms with comp_en high
and 1.67° rms with it low, or 1.01° and 0.83° rms about each state's error with no mismatch, so a
lowering of random mismatch is not resolved by 8 samples, and that run has not been repeated on the
extracted core; it stays in the pending list as compensation.

The supply current at tt is 26.2 mA (power bench, 31.48 mW). The QVCO core's share comes from an
operating point at tt of the schematic core before the range of the issue before this one was merged,
which changes no current.

| part, tt | current (mA) |
|---|---|
| QVCO core in all | 18.07 |
| compensation branches, two tanks | 7.44 |
| trim DAC, 31 LSB of 79.7 µA and its 55 µA reference | 2.53 |
| coupling tails, two tanks | 0.26 |
| rest of the core (core tails, biases, bank and trim drivers), by difference | 7.84 |
| every other block, by difference from the power bench | 8.17 |

### 1.6 The closed loop on transistors

The loop bench fits the model at its corner, takes the lock point and the QVCO's load on vtune from a
settled 42 ns run in the band that the search keeps for 81.25 MHz (with a 30 fC charge step that gives
the load while the QVCO oscillates), and presets the whole transistor deck there with a 300 ps phase
step on the second divider edge. Every run after its timing run releases the divider mid-way through a
low phase of the first stage's clock (failure note 3.12). It runs the whole loop until lock can be
judged where its predicted CPU fits in 30 minutes, the run sized from the model's lock with a quarter
of the lock criterion's drift to spare (failure note 3.15), and otherwise the specification's split: a
settling run with the QVCO and dividers behavioural and fitted at that corner, beside ten reference
cycles of the whole transistor deck that must show 32 QVCO cycles a divider cycle and a correction of
the right sign. Same run as the table:

| figure | tt | slow | fast |
|---|---|---|---|
| band, in-loop lock vtune (V) | 4, 0.47031 | 6, 0.40830 | 2, 0.45949 |
| start vtune from the lock vtune (mV), phase runs | +0.85, 2 | +0.28, 2 | +1.45, 1 |
| release's distance from the first stage's clock edges (ps) | 176.5 | 185.0 | 190.8 |
| model's lock and the run (reference cycles) | 46, 54 | 42, 50 | 54, 62 |
| predicted CPU of the whole run (s), form that ran | 1477, whole | 1362, whole | 1765, whole |
| whole run: final offset (ps), drift (ps a cycle), vtune (V) | 26.6, 0.28, 0.47213 | 18.8, 0.29, 0.41084 | 16.4, 0.68, 0.46091 |
| model against the transistors: vtune (%), edge offsets (ps) | 31.91, 20.6 | 23.10, 17.2 | 13.44, 7.9 |
| CPU of the whole loop bench with its fit (s) | 1746 | 1644 | 1882 |

The form follows the predicted CPU, which is read from the phase runs' own CPU and so moves with the
load on the machine: in CI's run of commit 8f47238 fast was predicted at 1875 s and ran the split,
which locked with 11.56 % agreement, and in the run of commit 950dc22 above it was predicted at 1765 s
and ran whole.

`doc/plots/lock_transient.png` shows the whole loop at tt from CI's run of commit 8f47238, with the model
over it (extracted core and model). The row model_agreement has had three recorded attempts (failure
notes 3.8, 3.10 and 3.13). On the extracted core it is unmet at tt and slow and met at fast. The transistors' vtune rises further than the model's over the
first cycles after the phase step and settles about 2 mV above it at tt.

With the timing run's release moved by half a QVCO period at tt (loop bench option `--release-shift=0.5`,
commit 42ac7e0 on an earlier core, schematic) the later runs released the divider within 0.6 ps of the
normal run's instant and the start stayed 0.70 mV from the lock vtune, as in the normal run.

### 1.7 Earlier whole-loop runs

These runs used earlier cores and are kept for the record (schematic). `make loop-full` at tt, which
runs the whole transistor deck for 1.2 µs from 20 mV below the in-loop lock vtune (a frequency step),
locked in 98 reference cycles on the core before this one (commit 029dd6f), with a final edge offset of
+26.3 ps and 0.63 ps a cycle of drift, in 4391 s of CPU, and the model agreed with it within 18.7 %.
It has not been run on the final core. CI's run of commit 7b3c5d7 ran the whole loop at tt and slow (45
and 53 cycles, both locked), and the first core's whole runs locked at every corner with vtune settling
17 to 25 mV above the source-held lock values, which led to taking every lock point from runs driven
through the filter (review V2).

Rows that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending` with their reasons, and CI prints that list.

## 2. Set-up and use

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 (for the logic bench and the trim logic
that the iq and skew benches co-simulate through ngspice's d_cosim), KLayout (the kit's PCells and DRC),
Magic and Netgen (signoff's extraction and layout comparison), Python 3.11 and make. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make signoff     # main job: set-up, the drawn core and its extraction, then signoff on every configuration
    make test        # the tests of the measurement code

Both commands create the virtual environment `.venv` with the Python packages (numpy, matplotlib,
numba, cocotb, gdstk, pytest) on first use. CI runs `.ci/run`, which installs what it uses, calls `make
test` and then `make signoff`, and prints the CPU of every bench run after the results. make signoff
builds the core's GDS (`make layout`) and its merged extraction (`make merged`), then starts every
configuration in `signoff/` at once, each into its own log, and prints the logs, the results tables,
the CPU report and the pending list in that order when all have finished.

CI's run of commit 950dc22 on a clean clone with an empty HOME, with nothing beside it on 8 cores,
took 60 minutes with both configurations side by side, within the 90 minutes that the drawn core allows
and at the 60 aimed at. The set-up and the 351 tests took under a minute and the layout, extraction and
merge seconds. The PLL's configuration took 3168 s for its rows and 434 s for its two faults, and the
drawn core's configuration ran DRC, the layout comparison, its extraction, its three core runs (170 s)
and its fault beside it. signoff starts the benches in the order of the locked rows, so the loop bench
starts about 30 minutes in, and its three whole transistor runs end the rows.

The CPU of each bench in that run is given below, beside CI's run of commit 27f4cbe on the schematic
core; the faults' runs are not in the CPU report, which reads the rows' runs only.

| bench | runs | CPU of a run on the extracted core (s) | all runs, extracted core (s) | all runs, schematic core, commit 27f4cbe (s) |
|---|---|---|---|---|
| iq | 12 | 256–380 | 3726 | 4984 |
| loop | 3 | 1746 at tt, 1644 at slow and 1882 at fast, all whole | 5272 | 4686 (split at tt) |
| model | 3 | 579–960 | 2161 | 2049 |
| skew | 3 | 600–853 | 2095 | 2283 |
| tune | 3 | 628–718 | 2045 | 2789 |
| pump | 12 | 72–112 | 1045 | 1042 |
| logic | 1 | 22 | 22 | 26 |
| power | 1 | not printed (a plain deck) | | |
| core (drawn core's configuration) | 3 | 70–73 | 212 | 51–55 a run on the schematic core (commit 8acbb7f) |
| all | | | 16,578 | 17,860 |

Longer runs and generated files are make targets:

| target | what it does |
|---|---|
| `make layout` | the drawn core's GDS, `build/gds/qvco_core.gds` |
| `make merged` | signoff's extraction of the drawn core and the merge of its fingers, `build/merged/qvco_core.spice` |
| `make core CORNER=slow` | the drawn core's own bench (core_symmetry) at one corner |
| `make varactor-cv` | one varactor section's C-V on the schematic, Magic's netlist and the merged one |
| `make loop-full CORNER=tt` | the whole transistor loop for 1.2 µs from 20 mV below the in-loop lock point (a frequency step), about an hour of CPU |
| `make params` | refits the model at tt and writes the logic bench's parameter set `ampquadlo/data/model_tt.json` |
| `make compensation` | untrimmed I/Q error of each injected mismatch with comp_en high and low, nominal devices, at tt, slow and fast (`CORNERS=...` narrows it) |
| `make compensation-samples` | untrimmed I/Q error with comp_en high and low, 8 mismatch samples at tt |
| `make reach CORNER=slow [COMP_EN=0]` | I/Q error at trim codes 0, 16 and 31 with nominal devices |
| `make blocks CORNER=slow` | every block bench at one corner |
| `make tables` | the gm/ID and delay tables |
| `make plots` | the plots in `doc/plots/` from the last signoff run |

make reach and make compensation-samples end with signoff's note that the iq or skew rows were not
measured, because those modes print record figures and no row figure.

## 3. Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file as a SPICE subcircuit, and the top level `ampquadlo.spice` |
| rtl/ | the control logic, one SystemVerilog module a file (`ampquadlo_ctrl.sv` is the top) |
| benches/ | signoff benches (`tune.py`, `loop.py` for the model and loop benches, `iq.py` for the iq and skew benches with `iq_trim.sv`, `pump.py`, `logic.py`, `power.sp`, and `core.py` for the drawn core), the varactor C-V comparison (`varactor_cv.py`), the behavioural reference loop and the block benches in `benches/blocks/` |
| ampquadlo/ | the loop model (`loopmodel.py`, `plant.py`, `loopgain.py`), its fits (`fit.py`, `characterise.py`), the measurement code, the noise estimate, the merge of the core's extraction (`merge.py`) and run helpers |
| tables/ | the gm/ID and delay sweep and its generated tables |
| layout/ | the gdstk script of the drawn QVCO core and the KLayout script that makes its device cells from the kit's PCells |
| signoff/ | the configurations of the PLL (models) and of the drawn core (analog), the locked limits and the pending list |
| doc/ | control logic, model, design review table, failure notes, plots |
| tests/ | unit tests of the measurement code, the logic's cocotb cases and reset test (`tests/logic/`), its listed misses (`tests/cases/`) and the planted faults (`tests/faults/`) |
