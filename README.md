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

RESULTS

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
