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

The figures below come from the schematic (every block as transistors with junction areas and
estimated wire loads), run by `signoff run signoff/ampquadlo.toml` unless another run is named. No
figure here comes from an extracted layout, and the model does not exist yet.

RESULTS_TABLE

Rows that are not met yet, and every part of the specification that is not built yet, are listed in
`signoff/pending` with their reasons; CI prints that list.

## Set-up and use

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and make. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

    make signoff     # main job: set-up, then signoff on every configuration, results and pending list
    make test        # the tests of the measurement code

Both commands create the virtual environment `.venv` with the Python packages on first use. CI runs
`.ci/run`, which installs what it uses, calls `make test` and then `make signoff`. CI_TIME

Longer runs are make targets: `make blocks CORNER=slow` runs every block bench at one corner, `make
loop-full CORNER=tt` runs the whole transistor loop for 1.2 µs, `make tables` regenerates the gm/ID and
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
