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

Every analog block is a transistor schematic with junction areas and estimated wire loads, and no figure
here comes from an extracted layout (the QVCO core is drawn in the next piece of work). The control
logic is SystemVerilog, simulated in Icarus, and has not been through the OpenROAD flow yet. The QVCO
core is final in this state: its bank, fixed capacitance and varactor sections were set for coverage
inside the lock window, and its compensation branch and trim DAC were sized together (failure notes
1.13 and 1.14).

### 1.1 Rows

The table below comes from CI's `signoff run signoff/ampquadlo.toml` (`.ci/run` on a clean clone of
commit 27f4cbe, 2026-12-21), SIGNOFF OPEN. "S" marks a figure measured on the transistor schematics and
"M" one from the loop model fitted at that corner to schematic block runs (signoff's table calls both
"schematic", since no layout is extracted). A row with samples gives the worst of its four mismatch
samples. The limits are the specification's, and the range rows are read at each corner's own lock
window, the comparator taps of vt_preset from an operating point at that corner.

| row | figure | limit | tt | slow | fast | from |
|---|---|---|---|---|---|---|
| | lock window, vt_preset's simulated taps (V) | | 0.3008–0.6020 | 0.2863–0.5720 | 0.3156–0.6322 | S, tune |
| range_low | band 0 at the window's low edge (GHz) | ≤ 2.54 | 2.36724 | 2.26596 | 2.47969 | S, tune |
| range_high | band 7 at the window's high edge (GHz) | ≥ 2.67 | 2.86287 | 2.74452 | 2.98729 | S, tune |
| band_overlap | smallest overlap of adjacent bands inside the window (MHz) | ≥ 10 | 34.70 | 20.08 | 45.08 | S, tune |
| sequence | I leads Q from both starts at both window edges in every band | 1 | 1 | 1 | 1 | S, tune |
| held_band_drift (project) | room less drift in the band that holds 2.6 GHz (MHz) | ≥ 0 | 9.38 | 3.71 | 11.07 | S, tune |
| | room from a lock at either edge to the pump's limits 0.25 and 0.90 V (MHz) | | 12.29 | 8.20 | 14.75 | S, tune |
| | drift, −40 to 125 °C, band and vtune held (MHz) | | +2.91 | +4.49 | +3.68 | S, tune |
| | pushing, vdd ±60 mV (MHz/V) | | −38.8 | −57.8 | −22.3 | S, tune |
| | record at 0.25 and 0.90 V: band 0, band 7 (GHz), overlap (MHz) | | 2.35707, 2.91803, 81.6 | 2.25978, 2.79861, 65.6 | 2.46630, 3.04565, 99.3 | S, tune |
| iq_error | I/Q error after trim, worst of 4 samples (°) | ≤ 1.5 | 0.326 | 0.155 | 0.242 | S, iq |
| iq_error_stretch | the same, stretch | ≤ 0.75 | 0.326 | 0.155 | 0.242 | S, iq |
| iq_pass | quad_pass from the co-simulated register | 1 | 1 | 1 | 1 | S, iq |
| | error before trim, largest of 4 samples (°) | | 1.21 | 0.75 | 1.21 | S, iq |
| | monitor offset of a search, largest (c1 − c2)/2 in codes at the fitted step (°) | ≤ 1.2 (plan) | 0.62 | 0.93 | 0.65 | S, iq and M, model |
| skew_sign | first decision has the sign of a ±2° skew | 1 | 1 | 1 | 1 | S, skew |
| skew_residual | worse error after trimming +2° and −2° (°) | ≤ 1.5 | 0.532 | 0.284 | 0.389 | S, skew |
| jitter | integrated 10 kHz–40 MHz (ps), an estimate from the ISF and .noise | ≤ 1.5 | 0.573 | | | M, model |
| bandwidth | unity-gain frequency furthest from 2 MHz over the sampled lock points (MHz) | 1.4–2.6 | 2.267 | 1.637 | 2.437 | M, model |
| | range over the sampled lock points (MHz) | | 1.744–2.267 | 1.637–1.979 | 1.888–2.437 | M, model |
| phase_margin | smallest phase margin over the sampled lock points (°) | ≥ 50 | 58.9 | 60.8 | 57.5 | M, model |
| lock_time | enable to locked and trimmed, slowest of three cold starts (µs) | ≤ 30 | 18.95 | 18.93 | 18.55 | M, model and logic |
| | trim step fitted with comp_en high and low (° a code), low over high | | 0.622, 2.930, 4.71 | 0.463, 2.183, 4.71 | 0.653, 3.461, 5.30 | S, model |
| spur | reference spur, worst of 4 samples (dBc) | ≤ −42 | −77.3 | −73.5 | −83.1 | S, pump |
| pump_mismatch (project) | UP/DN mismatch at 0.30–0.85 V, worst of 4 samples (%) | ≤ 5 | 3.90 | 3.52 | 4.24 | S, pump |
| power | whole IP with the monitor on (mW) | ≤ 36 | 31.41 | | | S, power |
| lock_typical, lock | closed transistor loop locked | 1 | 1 | 1 | 1 | S, loop |
| model_agreement | largest vtune difference, model against the transistors, share of its excursion (%) | ≤ 20 | 36.1 (unmet) | 18.8 | 16.9 | S and M, loop |
| logic_bench | unlisted failures of the cocotb cases | 0 | 0 | | | logic (RTL around the model) |
| logic_cases | cases run | ≥ 8 | 27 | | | logic |
| logic_reset | outputs unknown after reset (Icarus) | 0 | 0 | | | logic |
| flow_route, setup_slow, hold_slow, setup_fast, hold_fast | OpenROAD flow of the logic | | not built | | | |

Both [[fault]] entries were caught in the same run: filter_resistor_short (the filter's zero resistor at a
tenth of its length) fails phase_margin through the model bench, and logic_quad_pass_kept (quad_pass not
cleared at a sequence start) fails logic_bench.

### 1.2 Coverage inside the lock window

The logic accepts a lock only between vt_preset's comparator taps, which sit at a quarter and a half of
vdd, so every bench and the model's fit read those edges at each corner from one operating-point run of
vt_preset. Inside the window the first core missed range_high at slow by 2.3 MHz (failure notes 1.13 and
7.9). The bank capacitors and the varactor sections now have 1.25 times their area, the fixed
capacitance fell from 913 to 820 µm², and the bank switches are 1.9 times wider. On the schematic, range_low
holds with 2.4 % to spare at fast and range_high with 2.8 % at slow, for the extraction of the drawn core
to use. The wider span raised Kvco in the band that holds 2.6 GHz from 239 to 312 MHz/V at tt, so the
pump's reference units were cut from 5 to 3.85 µA (235 µA at code 00 at tt) and the filter kept, which
holds bandwidth, phase margin and lock time over the new lock points (failure note 6.11).

### 1.3 Compensation and trim

The compensation branch and the trim DAC were sized together from deterministic injected mismatches:
a 3.7 mA source into an NMOS diode whose Vgs at that current is the coupling source's own, an 80 µA
LSB, and the coupling tail lowered to 0.13 mA so that the coupling pair keeps 1.38 mA at mid-code
(failure note 1.14). The untrimmed error with comp_en high and low is given below for each injected
case, nominal devices, trim held, band by probe (`make compensation` and `make reach`, schematic, commit
f09a9a3's circuits).

| untrimmed error, comp_en high / low (°) | tt | slow | fast |
|---|---|---|---|
| none | 0.200 / 1.037 | −0.002 / 0.540 | 0.304 / 1.257 |
| 4.6 fF across the Q tank | 1.816 / 3.095 | 1.765 / 2.623 | 1.536 / 2.969 |
| Q tank's core tail 2 fingers wider (82 against 80) | 1.354 / 2.316 | 1.181 / 1.838 | 1.375 / 2.520 |
| coupling tails 4 LSB apart (code 20) | 2.669 / 10.928 | 1.729 / 7.130 | 2.825 / 12.640 |
| compensation's factor on the coupling case | 4.10 | 4.12 | 4.48 |
| reach from mid-code, comp_en high | −10.68 / +9.97 | −7.38 / +6.91 | −10.84 / +10.13 |
| reach from mid-code, comp_en low | −66.1 / +64.4 | −61.8 / +61.1 | −67.9 / +65.8 |

With comp_en low the DAC steps about 4° a code, so comp_en low is a test mode outside the rows: the
logic never sets quad_pass in it (logic case comp_en_low_trims_without_pass, doc/control_logic.rst). The
model's trim steps in both states are fitted by the model bench at every corner (table of 1.1). Over 8
mismatch samples at tt (`make compensation-samples`) the untrimmed error is 1.15° rms with comp_en high
and 1.67° rms with it low, or 1.01° and 0.83° rms about each state's error with no mismatch, so the
compensation lowers the coupling stage's mismatch about four times, but a lowering of random mismatch
is not resolved by 8 samples; it stays in the pending list as compensation.

The supply current at tt is 26.2 mA (power bench, 31.41 mW). The QVCO core's share comes from an
operating point at tt of the same compensation and DAC before the range of 1.2 was merged, which changes
no current (schematic).

| part, tt | current (mA) |
|---|---|
| QVCO core in all | 18.07 |
| compensation branches, two tanks | 7.44 |
| trim DAC, 31 LSB of 79.7 µA and its 55 µA reference | 2.53 |
| coupling tails, two tanks | 0.26 |
| rest of the core (core tails, biases, bank and trim drivers), by difference | 7.84 |
| every other block, by difference from the power bench | 8.10 |

### 1.4 The closed loop on transistors

The loop bench fits the model at its corner, takes the lock point and the QVCO's load on vtune from a
settled 42 ns run in the band that the search keeps for 81.25 MHz (with a 30 fC charge step that gives
the load while the QVCO oscillates), and presets the whole transistor deck there with a 300 ps phase
step on the second divider edge. Every run after its timing run releases the divider mid-way through a
low phase of the first stage's clock, so the divider's first edge no longer depends on where the
release falls (failure note 3.12). It runs the whole loop until lock can be judged where its predicted
CPU fits in 30 minutes, and otherwise the specification's split: a settling run with the QVCO and
dividers behavioural and fitted at that corner, beside ten reference cycles of the whole transistor
deck that must show 32 QVCO cycles a divider cycle and a correction of the right sign. Same run as the
table:

| figure | tt | slow | fast |
|---|---|---|---|
| band, in-loop lock vtune (V) | 4, 0.4084 | 6, 0.3296 | 2, 0.4108 |
| start vtune from the lock vtune (mV), phase runs | +0.56, 2 | +3.57, 1 | +1.27, 1 |
| release's distance from the first stage's clock edges (ps) | 174 | 192 | 191 |
| predicted CPU of the whole run (s), form that ran | 1900, split | 1701, whole | 1717, whole |
| whole run: final offset (ps), drift (ps a cycle), vtune (V) | | 5.9, 1.06, 0.3316 | 7.6, 1.84, 0.4123 |
| settling run: final offset (ps), drift (ps a cycle), vtune (V) | −27.1, 0.39, 0.4083 | | |
| check run: offset at the first and tenth reference edge (ps) | 300 → 170 | | |
| model against the transistors: vtune (%), edge offsets (ps) | 36.1, 23.4 | 18.8, 15.5 | 16.9, 9.9 |
| CPU of the whole loop bench with its fit (s) | 1056 | 1762 | 1868 |

`doc/plots/lock_transient.png` shows the whole loop at fast from CI's run of commit f09a9a3, with the
model over it (schematic and model). The row model_agreement has had three recorded attempts (failure
notes 3.8, 3.10 and 3.13). It stays unmet at tt, where the split ran, and is met at slow and fast, where
the whole loop ran. At tt the transistors' vtune stays above the model's over the first cycles of the
check run as before. The third attempt measured the load on vtune with the QVCO oscillating, which lies
within 0.1 pF of the ac figure (2.14 against 2.23 pF at tt), and moved the model's table by the settled
run's offset (−0.38 MHz at tt). The settled runs also show the frequency following a vtune step with 8
to 15 % less gain for some nanoseconds after it, a lead that the model does not hold yet.

With the timing run's release moved by half a QVCO period at tt (loop bench option `--release-shift=0.5`,
commit 42ac7e0 on the earlier core, schematic) the later runs released the divider within 0.6 ps of the
normal run's instant and the start stayed 0.70 mV from the lock vtune, as in the normal run.

### 1.5 Earlier whole-loop runs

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
that the iq and skew benches co-simulate through ngspice's d_cosim), Python 3.11 and make. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make signoff     # main job: set-up, then signoff on every configuration, results and pending list
    make test        # the tests of the measurement code

Both commands create the virtual environment `.venv` with the Python packages (numpy, matplotlib,
numba, cocotb, pytest) on first use. CI runs `.ci/run`, which installs what it uses, calls `make
test` and then `make signoff`, and prints the CPU of every bench run after the results. make signoff
starts every configuration in `signoff/` at once, each into its own log, and prints the logs, the
results tables, the CPU report and the pending list in that order when all have finished.

CI's run of commit 27f4cbe on a clean clone with an empty HOME, with nothing beside it on 8 cores,
took 61 minutes, one more than the 60 that this state of the design asks, so the CI time stands in the
pending list. The set-up and the 294 tests took 1 minute, the rows 55 (3281 s) and the two faults 6
(371 s). signoff starts the benches in the order of the locked rows, so the loop bench starts about 30
minutes in, behind 33 other runs, and its whole transistor runs at slow and fast, the specification's
form wherever a corner's run fits in 30 minutes, end the rows. CI's first run of this state (commit
f09a9a3) took 54 minutes, because its loop bench stopped at slow (failure note 3.14). The CPU of each
bench in the run of commit 27f4cbe is given below; the faults' runs are not in the CPU report, which
reads the rows' runs only.

| bench | runs | CPU of a run (s) | all runs (s) | CI's run of commit e495fde (s) |
|---|---|---|---|---|
| iq | 12 | 305–484 | 4984 | 390–590 a run |
| loop | 3 | 1056 at tt (split), 1762 at slow and 1868 at fast (whole) | 4686 | about 1050 a run, split |
| tune | 3 | 852–991 | 2789 | 760–900 a run |
| skew | 3 | 573–902 | 2283 | 850–1180 a run |
| model | 3 | 474–978 | 2049 | 670–870 a run |
| pump | 12 | 76–108 | 1042 | 100–170 a run |
| logic | 1 | 26 | 26 | 32 |
| power | 1 | not printed (a plain deck) | | |
| all | | | 17,860 | 18,900 |

Longer runs and generated files are make targets:

| target | what it does |
|---|---|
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
| benches/ | signoff benches (`tune.py`, `loop.py` for the model and loop benches, `iq.py` for the iq and skew benches with `iq_trim.sv`, `pump.py`, `logic.py`, `power.sp`), the behavioural reference loop and the block benches in `benches/blocks/` |
| ampquadlo/ | the loop model (`loopmodel.py`, `plant.py`, `loopgain.py`), its fits (`fit.py`, `characterise.py`), the measurement code, the noise estimate and run helpers |
| tables/ | the gm/ID and delay sweep and its generated tables |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | control logic, model, design review table, failure notes, plots |
| tests/ | unit tests of the measurement code, the logic's cocotb cases and reset test (`tests/logic/`), its listed misses (`tests/cases/`) and the planted faults (`tests/faults/`) |
