# uxtempcorrelate

uxtempcorrelate (command `uxtc`) re-characterises extracted sky130_fd_sc_hd cells at
temperature and supply points that the kit's shipped corners do not sample. It writes
NLDM Liberty with leakage and internal energy from its own ngspice runs, and sign-off
simulates the cells again to judge every table. The method is described in
`doc/method.rst`, and the design review with its covering tests in
`doc/design_review.rst`.

This release characterises sky130_fd_sc_hd__a21oi_1 and sky130_fd_sc_hd__nand3_4 at
the three 1.80 V points. The other six cells of the specification and the 1.20 V points
stand on the pending list in `signoff/pending`, with the designs, timed paths and
reports that come later.

## Set-up and use

Build the crate and characterise the default configuration with

    make

and run the tests and quick checks with

    make test

`make` runs `uxtc characterize` once for each cell and point, with two ngspice workers
each (`JOBS=2`), and `uxtc merge` once for each point. `make -j N` runs N cell points at
once. The results are `build/lib/POINT.lib`, each with its sidecar `POINT.json`.

## Tools

| tool | version used | for |
|---|---|---|
| Rust (cargo) | 1.95 | the `uxtc` crate |
| ngspice | 45 | every simulation |
| Magic | 8.3.629 | `make extract` and the extraction check in `make test` |
| sky130A kit | in `$PDK_ROOT` | combined device models, layouts, LEF, and the tt_025C_1v80 header and index values |
| signoff | 1.6c | sign-off of the written libraries |

The project needs `signoff`, the machine's sign-off command, and we run it as
`signoff run signoff/uxtc.toml`. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on the pending list.

The crates are the plan's: nom, clap, rayon, blake3, serde with toml and serde_json,
indicatif and thiserror. Plotters is not a dependency yet, since no report draws a
figure in this release.

## Commands

| command | does |
|---|---|
| `uxtc characterize --point P --cell C [-j N]` | writes `build/lib/P/C.lib`, its sidecar `C.json` and a run summary |
| `uxtc merge --point P --output build/lib/P.lib FILES` | joins per-cell libraries of one point under one header |
| `uxtc step-check --point P --cell C` | runs the smallest slew at half the time step and fails when a delay moves by more than 0.5 ps |
| `make extract` | extracts all eight cells from the kit's layouts into `tests/cases/` |
| `make liberty` | copies the per-cell files into `liberty/`, which sign-off's rebuilt check compares with a fresh run |

A point below -40 C is refused unless `--cold-study` is given, and every file that such
a run writes carries the words "model extrapolation below -40 C".

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 5a8fbc8
with an empty HOME and an empty cache, on a machine with eight cores. CI ran four cell
points at once with two ngspice workers each.

### Run summary

```
sky130_fd_sc_hd__a21oi_1 at tt_025C_1v80: 15 decks, 15 model loads, 2086 analyses simulated, 0 cache hits (0 analyses), 23 grown axis points over 6 tables, 85 points run again at a finer step, 85.4 s
sky130_fd_sc_hd__a21oi_1 at tt_n40C_1v80: 15 decks, 15 model loads, 2122 analyses simulated, 0 cache hits (0 analyses), 24 grown axis points over 6 tables, 128 points run again at a finer step, 118.2 s
sky130_fd_sc_hd__a21oi_1 at tt_125C_1v80: 12 decks, 12 model loads, 1775 analyses simulated, 0 cache hits (0 analyses), 20 grown axis points over 6 tables, 17 points run again at a finer step, 119.6 s
sky130_fd_sc_hd__nand3_4 at tt_025C_1v80: 20 decks, 20 model loads, 1547 analyses simulated, 0 cache hits (0 analyses), 41 grown axis points over 6 tables, 169 points run again at a finer step, 294.5 s
sky130_fd_sc_hd__nand3_4 at tt_n40C_1v80: 20 decks, 20 model loads, 1558 analyses simulated, 0 cache hits (0 analyses), 40 grown axis points over 6 tables, 203 points run again at a finer step, 508.5 s
sky130_fd_sc_hd__nand3_4 at tt_125C_1v80: 20 decks, 20 model loads, 1387 analyses simulated, 0 cache hits (0 analyses), 36 grown axis points over 6 tables, 111 points run again at a finer step, 628.1 s
```

An analysis is one transient or operating point. nand3_4 costs the most because its
largest loads need long transients at a step that the fastest ramp still bounds. A
second run with a warm cache simulates nothing and takes 7 s for all six cell points.

| CI stage | time |
|---|---|
| cargo build | 12 s |
| make test (with a21oi_1 at tt_025C_1v80) | 288 s |
| characterise the other five cell points | 746 s |
| signoff run, with its one fault | 131 s |

### Accuracy against sign-off's ngspice runs

The last line of that sign-off run was SIGNOFF OPEN, with only the rows of
`signoff/pending` failing. The kit median error at tt_025C_1v80 was 5.50%, against a
limit of 10%. The table gives the largest error of our tables against sign-off's own
ngspice runs of the slowest side state, over the delay and slew items of each cell
point. Sign-off allows 5% or 2 ps.

| cell | point | grid items | largest error | between-index items | largest error |
|---|---|---|---|---|---|
| a21oi_1 | tt_n40C_1v80 | 12 | -0.37% | 12 | -1.49% |
| a21oi_1 | tt_025C_1v80 | 12 | -0.36% | 12 | -2.08% |
| a21oi_1 | tt_125C_1v80 | 12 | -0.18% | 12 | -1.35% |
| nand3_4 | tt_n40C_1v80 | 12 | -0.51% | 12 | -2.10% |
| nand3_4 | tt_025C_1v80 | 12 | +0.54% | 12 | -1.69% |
| nand3_4 | tt_125C_1v80 | 12 | +0.80% | 12 | +2.95% |

No cell or point is left out. The fault `deck_drops_temp` re-characterised a21oi_1 at
tt_n40C_1v80 at 27 C, and sign-off caught it on the A1 fall delay, 9.0% above ngspice.
The rebuilt check found the fresh per-cell files equal to the committed ones in
`liberty/`.

In the same run, `uxtc step-check` found that halving the time step moves no delay at
the smallest slew by more than 0.027 ps (a21oi_1) and 0.018 ps (nand3_4).

## Tests

`make test` runs the unit tests, re-extracts a21oi_1 and compares it with the committed
netlist, and runs the step check on both cells. Our second simulation
(`tests/second_simulation.rs`) uses decks of its own that share only the netlist and the
models with the characteriser. It holds the a21oi_1 A1 delays of our library to 1%, the
rising energy to 2%, the falling energy to 5%, the A1 pin capacitance to 0.3%, and the
leakage of the state that VPB dominates to 2%. It also simulates B1 in all three side
states over the whole grown grid of the Y rise table, and holds the sidecar's spread of
each state to 0.5 points. Each bound is tight enough to catch a factor of 2 or a swapped
edge.

## Layout

| path | content |
|---|---|
| `src/` | the `uxtc` crate |
| `decks/` | SPICE deck templates |
| `scripts/` | Magic extraction and its check |
| `config/` | kit, points and cells |
| `tests/cases/` | extracted netlists and inputs that we write |
| `tests/faults/` | fault patches that sign-off plants in a copy |
| `liberty/` | committed per-cell Liberty files and sidecars, generated |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | method notes and the design review |
