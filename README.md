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
       └─► mon_comp ◄── mon_filter ◄── mon_xor ◄── mon_select ◄─────────── I and Q buffer outputs
                                                   mon_seq ◄──────────────  (sequence check)
```

## Results

Every block is a transistor schematic with junction areas and estimated wire loads. No figure here
comes from an extracted layout, and the loop model does not exist yet.

The results table below comes from `signoff run signoff/ampquadlo.toml` in CI's `.ci/run` on a clean
clone of commit 268b9bd (2026-12-20), except the last two lines, which come from `make loop-full
CORNER=tt` on the same circuits.

| figure | row | limit | tt | slow | fast |
|---|---|---|---|---|---|
| lowest frequency, band 0 at 0.25 V (GHz) | range_low | ≤ 2.54 | 2.401 | 2.300 | 2.510 |
| highest frequency, band 7 at 0.90 V (GHz) | range_high | ≥ 2.67 | 2.807 | 2.691 | 2.929 |
| smallest band overlap (MHz) | band_overlap | ≥ 10 | 51.9 | 42.0 | 61.6 |
| I leads Q from both starts in every band | sequence | 1 | 1 | 1 | 1 |
| held-band drift margin (MHz), project row | held_band_drift | ≥ 0 | −12.7 (unmet) | −15.9 (unmet) | −7.2 (unmet) |
| power with the monitor on (mW) | power | ≤ 36 | 23.6 | | |
| loop locked, two-run split | lock_typical, lock | 1 | 1 | 1 | 1 |
| settling run: final edge offset (ps) | | ±100 | −24.7 | −18.8 | −10.0 |
| settling run: drift over the last 20 cycles (ps a cycle) | | < 2 | 0.11 | 0.05 | 0.03 |
| check run: QVCO cycles per divider cycle | | 32 | 32 | 32 | 32 |
| check run: edge offset, first and tenth cycle (ps) | | shrinks | 300 → 168 | 300 → 200 | 300 → 138 |
| CPU of the transistor check run, 10 cycles (s) | | | 374 | 370 | 368 |
| CPU of the settling run (s) | | | 215 | 219 | 216 |
| whole transistor loop, 1.2 µs from the preset state: locked, final offset (ps), drift (ps a cycle) | | | 1, +33.6, 0.24 | not run | not run |
| whole transistor loop, 1.2 µs: CPU (s) | | | 3023 | not run | not run |

The loop bench uses the specification's two-run split at every corner, because the whole transistor
loop takes about 50 minutes of CPU a corner (3023 s at tt), over the 30 minutes allowed. The split is
a settling run of 1.2 µs from the preset state (300 ps of phase error, vtune 20 mV from its lock value)
with the QVCO and its dividers as an excess-phase integrator fitted to that corner's tuning runs and
the PFD, pump and filter on transistors, and ten reference cycles of the whole transistor deck, started
at the lock vtune with 300 ps of phase error. loop.locked is 1 only when the settling run is locked and
the check run shows the right count and a correction of the right sign. The loop is locked when the
edge offset stays within ±100 ps and moves by less than 2 ps a cycle over the last 20 reference cycles,
with vtune inside 0.25–0.90 V.

The whole transistor run at tt starts 19.8 mV below the lock vtune that its tuning runs find (0.7496 V,
with vtune held by a source) and 300 ps late. It settles more slowly than the split's settling run
(the offset falls below 100 ps at about 0.55 µs instead of 0.15 µs), and its vtune settles at 0.775 V,
25 mV above the tuning runs' value, so the in-loop tuning curve differs from the source-held one. The
model will have to be fitted to the loop's own operating point. Its plot is `doc/plots/lock_transient.png`,
and the tuning curves of all bands at tt are in `doc/plots/tuning_curves.png`.

Rows that are not met yet, and every part of the specification that is not built yet, are listed in
`signoff/pending` with their reasons, and CI prints that list.

## Set-up and use

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and make. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

    make signoff     # main job: set-up, then signoff on every configuration, results and pending list
    make test        # the tests of the measurement code

Both commands create the virtual environment `.venv` with the Python packages on first use. CI runs
`.ci/run`, which installs what it uses, calls `make test` and then `make signoff`. The CI run of
commit 268b9bd took 23 minutes on 8 cores, and a repeat on commit 33759fc took 20 minutes with the
same figures.

Longer runs are make targets: `make blocks CORNER=slow` runs every block bench at one corner, `make
loop-full CORNER=tt` runs the whole transistor loop for 1.2 µs (about 50 minutes; signoff sim exits
non-zero there because the model_agreement row is not measured yet, and the figures are in
`build/loop_full/CORNER/spec/loop/CORNER/command.log`), `make tables` regenerates the gm/ID and
delay tables, and `make plots` redraws the plots in `doc/plots/` from the last signoff run.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file as a SPICE subcircuit, and the top level `ampquadlo.spice` |
| benches/ | signoff benches (`tune.py`, `power.sp`, `loop.py`), the behavioural reference loop and the block benches in `benches/blocks/` |
| ampquadlo/ | measurement code and run helpers |
| tables/ | the gm/ID and delay sweep and its generated tables |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, plots |
| tests/ | unit tests of the measurement code |
