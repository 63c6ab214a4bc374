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

## Results

Every analog block is a transistor schematic with junction areas and estimated wire loads; no figure
here comes from an extracted layout (the QVCO core is drawn in the next piece of work). The control
logic is SystemVerilog, simulated in Icarus; it has not been through the OpenROAD flow yet.

The results table comes from CI's `signoff run signoff/ampquadlo.toml` (`.ci/run` on a clean clone of
commit 029dd6f, 2026-12-21), SIGNOFF OPEN. "S" marks a figure measured on the transistor schematics and
"M" one from the loop model fitted at that corner to schematic block runs (signoff's table calls both
"schematic", since no layout is extracted). A row with samples gives the worst of its four mismatch
samples. The limits are the specification's.

| row | figure | limit | tt | slow | fast | from |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, band 0 at 0.25 V (GHz) | ≤ 2.54 | 2.400 | 2.298 | 2.512 | S, tune |
| range_high | highest frequency, band 7 at 0.90 V (GHz) | ≥ 2.67 | 2.827 | 2.708 | 2.955 | S, tune |
| band_overlap | smallest band overlap (MHz) | ≥ 10 | 66.4 | 52.6 | 79.6 | S, tune |
| sequence | I leads Q from both starts in every band | 1 | 1 | 1 | 1 | S, tune |
| held_band_drift (project) | room less drift, −40 to 125 °C, band and vtune held (MHz) | ≥ 0 | 16.0 | 7.2 | 21.6 | S, tune |
| | drift itself (MHz) | | −0.36 | +2.54 | −1.44 | S, tune |
| | pushing, vdd ±60 mV in the band that holds 2.6 GHz (MHz/V) | | −21.3 | −45.5 | −9.5 | S, tune |
| iq_error | I/Q error after trim, worst of 4 samples (°) | ≤ 1.5 | 0.208 | 0.357 | 0.244 | S, iq |
| iq_error_stretch | the same, stretch | ≤ 0.75 | 0.208 | 0.357 | 0.244 | S, iq |
| iq_pass | quad_pass from the co-simulated register | 1 | 1 | 1 | 1 | S, iq |
| | error before trim, largest of 4 samples (°) | | 1.12 | 0.79 | 1.17 | S, iq |
| | monitor offset a search, (c1 − c2)/2 codes at the corner's step from make reach, worst of 4 (°) | ≤ 1.2 (plan) | 0.83 | 0.84 | 0.61 | S, iq and reach |
| skew_sign | first decision has the sign of a ±2° skew | 1 | 1 | 1 | 1 | S, skew |
| skew_residual | worse error after trimming +2° and −2° (°) | ≤ 1.5 | 0.062 | 0.424 | 0.550 | S, skew |
| jitter | integrated 10 kHz–40 MHz (ps), an estimate from the ISF and .noise | ≤ 1.5 | 0.525 | | | M, model |
| bandwidth | unity-gain frequency furthest from 2 MHz over the sampled lock points (MHz) | 1.4–2.6 | 1.768 | 1.520 | 2.446 | M, model |
| phase_margin | smallest phase margin over the sampled lock points (°) | ≥ 50 | 60.7 | 62.1 | 58.6 | M, model |
| lock_time | enable to locked and trimmed, slowest of three cold starts (µs) | ≤ 30 | 19.09 | 19.14 | 18.53 | M, model and logic |
| | vt_preset settling against the 288-cycle start slot, room (µs) | | 1.45 | 0.97 | 1.84 | S, model |
| spur | reference spur, worst of 4 samples (dBc) | ≤ −42 | −77.4 | −73.2 | −81.6 | S, pump |
| pump_mismatch (project) | UP/DN mismatch at 0.30–0.85 V, worst of 4 samples (%) | ≤ 5 | 3.65 | 3.37 | 3.97 | S, pump |
| power | whole IP with the monitor on (mW) | ≤ 36 | 23.99 | | | S, power |
| lock_typical, lock | closed transistor loop locked (split at every corner) | 1 | 1 | 1 | 1 | S, loop |
| model_agreement | largest vtune difference, model against the check run, share of its excursion (%) | ≤ 20 | 22.6 (unmet) | 24.9 (unmet) | 14.6 | S and M, loop |
| logic_bench | unlisted failures of the cocotb cases | 0 | 0 | | | logic (RTL around the model) |
| logic_cases | cases run | ≥ 8 | 26 | | | logic |
| logic_reset | outputs unknown after reset (Icarus) | 0 | 0 | | | logic |
| flow_route, setup_slow, hold_slow, setup_fast, hold_fast | OpenROAD flow of the logic | | not built | | | |

Both [[fault]] entries were caught in the same run: filter_resistor_short (the filter's zero resistor at a
tenth of its length) fails phase_margin through the model bench, and logic_quad_pass_kept (quad_pass not
cleared at a sequence start) fails logic_bench.

Trim reach, from `make reach` with nominal devices (schematic): codes 0 and 31 move the error −6.66/+6.40°
from mid-code at slow, −8.76/+8.32° at tt and −9.76/+9.13° at fast, against the ±6° that the trim must cover.

The compensation's own result, from `make compensation` (untrimmed error at mid-code, 8 mismatch samples
at tt, schematic, same circuits): 1.01° rms with comp_en high and 0.91° rms with it low, so in this core
the compensation does not lower the error that mismatch leaves; it stays in the pending list. The block
bench `benches/blocks/qvco_source.sp` (schematic, operating point) shows why: the coupling source node is
already near 60 Ω at 5.2 GHz (60.5/56.8/58.1 Ω at tt/slow/fast), and the compensation lowers that by only
9.3/6.9/10.2 %, about 7 % less error by the thesis's factor, which 8 samples cannot resolve.


### The closed loop on transistors

The loop bench fits the model at its corner, leaves the loop in the band that the logic's closer-band
search keeps for 81.25 MHz, finds the in-loop lock vtune from tuning runs driven through the filter's R
and C2 from a source at C1's node, and presets the whole transistor deck there with a 300 ps phase step on
the second divider edge. A timing run with the pump off finds the divider's first edge; the phase runs are
then the check run's own deck up to its start, pump on, so the check run starts where they measured. From
its phase runs the bench predicts the CPU of the whole run until lock can be judged (the model's lock
cycles plus 8, at 1.4 times the phase runs' CPU rate) and runs it whole where that fits in 30 minutes;
otherwise it runs the specification's split: a settling run with the QVCO and dividers behavioural and
fitted at that corner (PFD, pump and filter on transistors), beside ten reference cycles of the whole
transistor deck that must show 32 QVCO cycles a divider cycle and a correction of the right sign. Same run
as the table:

| figure | tt | slow | fast |
|---|---|---|---|
| band, in-loop lock vtune (V) | 4, 0.4419 | 6, 0.4930 | 1, 0.4927 |
| start vtune at the first reference edge, from the lock vtune (mV), phase runs | −0.2, 2 | +3.9, 1 | −0.7, 1 |
| predicted CPU of the whole run (s), form that ran | 3084, split | 3120, split | 2686, split |
| settling run: final offset (ps), drift (ps a cycle), vtune (V) | −31.2, 0.42, 0.4415 | −65.9, 0.61, 0.4946 | −25.0, 0.51, 0.4924 |
| check run: offset at the first and tenth reference edge (ps) | 300 → 130 | 300 → 55 | 300 → 43 |
| model against the check run: vtune (% of its excursion), edge offsets (ps) | 22.6, 10.6 | 24.9, 32.4 | 14.6, 4.2 |
| CPU: timing and phase runs, settling run, check run (s) | 216, 200, 510 | 136, 194, 497 | 127, 185, 521 |
| CPU of the whole loop bench with its fit (s) | 1313 | 1226 | 1227 |

The model's agreement is the second attempt's (failure notes, 3.10): the tuning runs that the model is
fitted to now take the loop decks' own time step (the trapezoidal rule had made the loop decks' QVCO
2.5 MHz slower than the 7 ps tuning runs at tt), read their frequency after the start-up's ringing
(11-14 ns), and the phase runs no longer share charge with the disabled pump, which had started the check
run 12 to 15 mV above where the preset meant. The earlier figures, CI's run of commit a684166: 28.8, 15.4
and 29.6 %, edge offsets within 21 ps. At tt and slow the row is still unmet: the transistors' vtune stays
up to 3.2 and 5.7 mV above the model's over the first cycles of a 14.0 and 22.8 mV excursion (at tt as if
vtune carried about 0.5 pF more than the model); the cause is not found, and the row stays in the pending
list.

Earlier CI runs of this work, on the same circuits with the bench before the second attempt: commit
7b3c5d7 ran the whole transistor loop at tt and slow (45 and 53 cycles, both locked, final offsets +12.8
and +22.2 ps, vtune settled 5.0 and 4.3 mV above the in-loop lock vtune, 1818 and 2270 s of CPU against
1522 and 1646 s predicted, agreement 27.6 and 27.1 %) and the split at fast, where the first loop had
settled 25 mV above the source-held value (review V2). Those two whole runs took 19 and 38 % more CPU than
predicted, so the bench predicts with 1.4 times the phase runs' rate.

### The whole transistor loop from a frequency step

`make loop-full` runs the whole transistor deck for 1.2 µs from 20 mV below the in-loop lock vtune with
the 300 ps phase step, and compares the model with it (not in CI).

| make loop-full at tt, schematic | bench of commit 814639f | bench of commit 029dd6f |
|---|---|---|
| start from the in-loop lock vtune (mV), as the phase runs measured / as it was | −20.0 / −8.8 | −20.2 / −20.2 |
| reference cycles, locked | 98, 1 | 98, 1 |
| final edge offset (ps), drift (ps a cycle), peak over the last 20 cycles (ps) | +25.7, 0.64, 26.9 | +26.3, 0.63, 28.1 |
| settled vtune (V), and against the in-loop lock vtune (mV) | 0.4442, +6.0 | 0.4444, +2.5 |
| CPU of the whole run (s), against its prediction | 3987, 4319 | 4391, 6251 |
| model_agreement (%), edge offsets (ps) | 41.8, 33.2 | 18.7 (met), 21.6 |

Both runs used the circuits of this work. The first began 8.8 mV below lock instead of 20 mV, because its
phase runs shared charge with the disabled pump, and settled 6.0 mV above the in-loop lock vtune that the
7 ps tuning runs gave; that run and its trajectory led to the second attempt. The second, from the
frequency step that the specification names, meets the 20 % of model_agreement at tt: the transistors
settle 3.1 mV above the model's vtune over a 23.1 mV excursion, and the largest difference is 4.3 mV
(`doc/plots/lock_transient.png`). CI measures the row on the split at every corner, where it stays unmet
at tt and slow.

Earlier whole runs, on the circuits before this work (first core, first filter, vtune held by a source in
the tuning runs that set their start): at tt (the first loop's landing) locked, final offset +33.6 ps,
drift 0.24 ps a cycle, 3023 s of CPU, with vtune settling 25 mV above the source-held lock value; at slow
and fast (at the review of commit 4e5c290) both locked, vtune settling 17 and 22 mV above their source-held
lock values, final offsets +57.9 and +36.5 ps, drift 0.62 and 0.16 ps a cycle, 3500 and 3494 s of CPU.
That gap is what review V2 traced to the QVCO's start-up moving vtune, which source-held runs cannot show.


Rows that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending` with their reasons, and CI prints that list.

## Set-up and use

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 (for the logic bench and the trim logic
that the iq and skew benches co-simulate through ngspice's d_cosim), Python 3.11 and make. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make signoff     # main job: set-up, then signoff on every configuration, results and pending list
    make test        # the tests of the measurement code

Both commands create the virtual environment `.venv` with the Python packages (numpy, matplotlib,
numba, cocotb, pytest) on first use. CI runs `.ci/run`, which installs what it uses, calls `make
test` and then `make signoff`, and prints the CPU of every bench run after the results.

The harness's CI run of commit 814639f, the previous landing, took 58 minutes (3463 s) on 8 cores. CI's
run of commit 029dd6f on this machine took 78 minutes, with a make loop-full run (and for its first 20
minutes a loop bench) beside it: 68 minutes for the rows (25,366 s of bench CPU, printed run by run after
the results), 9 for the two faults and 1 for the set-up and the 233 tests. The bench CPU is that of CI's
run of commit a684166 (25,637 s), which took 74 minutes with nothing beside it. The 18 co-simulated trims
of the iq and skew benches take 44 % of the CPU; the failure notes (7.4) say what was cut and what is left.
CI's run of the review commit 03a8103, on a clone under a mktemp folder, failed: the iq and skew runs could
not open the trim logic from a path with capitals (failure notes, 7.8), and the loop bench at tt stopped
when the divider's first edge moved between phase runs (3.11). The final commit names the trim logic by its
file in the run's folder, and returns the phase runs to the decks and sample instants of commit 029dd6f,
whose CI run passed; a moved first edge still stops the bench (not fixed, 3.11). The final commit has not
had a whole CI run of its own: its iq bench ran at tt from a folder with capitals, and its other code is
that of 029dd6f.

Longer runs and generated files are make targets:

| target | what it does |
|---|---|
| `make loop-full CORNER=tt` | the whole transistor loop for 1.2 µs from 20 mV below the in-loop lock point (a frequency step), about an hour of CPU |
| `make params` | refits the model at tt and writes the logic bench's parameter set `ampquadlo/data/model_tt.json` |
| `make compensation` | untrimmed I/Q error with comp_en high and low, 8 mismatch samples at tt |
| `make reach CORNER=slow` | I/Q error at trim codes 0, 16 and 31 with nominal devices |
| `make blocks CORNER=slow` | every block bench at one corner |
| `make tables` | the gm/ID and delay tables |
| `make plots` | the plots in `doc/plots/` from the last signoff run |

## Layout of the project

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
