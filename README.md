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
| `uxtc step-check --point P --cell C [-j N]` | runs every arc at the grid's corners at the coarsest accepted step and at half of it, and fails when a delay or slew moves by more than 0.5 ps or 0.1%, or an energy by more than 1% or 0.2 fJ |
| `make extract` | extracts all eight cells from the kit's layouts into `tests/cases/` |
| `make liberty` | copies the per-cell files into `liberty/`, which sign-off's rebuilt check compares with a fresh run |
| `scripts/speed.sh CORES FILE` | times the six 1.80 V cell points one after another, for a comparison of two commits |

A point below -40 C is refused unless `--cold-study` is given, and every file that such
a run writes carries the words "model extrapolation below -40 C".

Each worker keeps one ngspice process for the whole cell point and takes one run at a
time, and every run has its own cache entry in `build/cache`. A second run with a warm
cache starts no ngspice process. `doc/method.rst` gives the step, window and estimate
rules.

## Results

### Speed against the first release

We timed the six cell points on one eight-core machine, in a checkout of a9c12c5 (the
first release) and of 94b0093, whose method is the one in this release. Each run
characterised the six cell points one after another, with two workers pinned to the same
two cores (`taskset -c 6,7`) and an empty cache. The commands were those that
`scripts/speed.sh 6,7 FILE` now holds. The script itself was written after these runs. CPU time is user plus system time of `uxtc` and its ngspice
processes.

| cell point | a9c12c5 wall | a9c12c5 CPU | 94b0093 wall | 94b0093 CPU |
|---|---|---|---|---|
| a21oi_1 at tt_n40C_1v80 | 126.1 s | 154.7 s | 42.1 s | 83.5 s |
| nand3_4 at tt_n40C_1v80 | 536.0 s | 863.1 s | 64.0 s | 127.0 s |
| a21oi_1 at tt_025C_1v80 | 100.2 s | 122.5 s | 44.5 s | 86.1 s |
| nand3_4 at tt_025C_1v80 | 306.3 s | 489.5 s | 55.0 s | 109.5 s |
| a21oi_1 at tt_125C_1v80 | 123.8 s | 150.1 s | 34.1 s | 67.7 s |
| nand3_4 at tt_125C_1v80 | 673.9 s | 1018.7 s | 57.8 s | 114.8 s |
| all six | 1866.2 s | 2798.5 s | 297.5 s | 588.5 s |

The new method takes 4.8 times less CPU time and 6.3 times less wall time. Over the six
cell points the ngspice processes were busy 97% of the time on the two workers (577.2 s
of ngspice CPU time over 297.5 s of wall time). Each cell point loads the models twice,
once a worker, where the first release loaded them 12 to 20 times.

### Run summary

The figures below come from one run of `.ci/run` on a clean clone of commit 3db95a7,
with an empty HOME and an empty cache, on the same eight-core machine. CI ran four cell
points at once with two workers each, so the workers' busy share is lower than in the
comparison above, where each cell point had two cores to itself.

```
sky130_fd_sc_hd__a21oi_1 at tt_025C_1v80: 2286 transients (219 pilots) and 16 operating points, 1169444 time points, 6 reruns for a coarse step and 0 for a short window, 25 grown axis points over 6 tables, 2302 runs simulated, 0 taken from the cache, 2 model loads, 36.2 s wall, 71.1 s ngspice CPU, 98% busy on 2 workers
sky130_fd_sc_hd__a21oi_1 at tt_n40C_1v80: 2210 transients (222 pilots) and 16 operating points, 1165119 time points, 14 reruns for a coarse step and 0 for a short window, 24 grown axis points over 6 tables, 2158 runs simulated, 68 taken from the cache, 2 model loads, 41.8 s wall, 74.9 s ngspice CPU, 90% busy on 2 workers
sky130_fd_sc_hd__a21oi_1 at tt_125C_1v80: 1960 transients (220 pilots) and 16 operating points, 963845 time points, 2 reruns for a coarse step and 0 for a short window, 20 grown axis points over 6 tables, 1908 runs simulated, 68 taken from the cache, 2 model loads, 31.9 s wall, 62.1 s ngspice CPU, 97% busy on 2 workers
sky130_fd_sc_hd__nand3_4 at tt_n40C_1v80: 1447 transients (135 pilots) and 16 operating points, 739363 time points, 11 reruns for a coarse step and 0 for a short window, 38 grown axis points over 6 tables, 1419 runs simulated, 44 taken from the cache, 2 model loads, 58.3 s wall, 107.7 s ngspice CPU, 92% busy on 2 workers
sky130_fd_sc_hd__nand3_4 at tt_025C_1v80: 1475 transients (135 pilots) and 16 operating points, 733508 time points, 5 reruns for a coarse step and 0 for a short window, 40 grown axis points over 6 tables, 1447 runs simulated, 44 taken from the cache, 2 model loads, 59.5 s wall, 109.1 s ngspice CPU, 92% busy on 2 workers
sky130_fd_sc_hd__nand3_4 at tt_125C_1v80: 1388 transients (134 pilots) and 16 operating points, 669005 time points, 0 reruns for a coarse step and 0 for a short window, 36 grown axis points over 6 tables, 1360 runs simulated, 44 taken from the cache, 2 model loads, 55.3 s wall, 102.2 s ngspice CPU, 92% busy on 2 workers
```

The runs taken from the cache at the -40 C and 125 C points were the pilots and corner
runs that the step checks of `make test` had already made. A run is one transient or
operating point. Growth of the grid costs about half of the runs of each cell point.

| CI stage | time |
|---|---|
| cargo build | 15 s |
| make test (with a21oi_1 at tt_025C_1v80 and eight step checks) | 150 s |
| characterise the other five cell points | 73 s |
| signoff run, with its one fault | 53 s |

### Accuracy against sign-off's ngspice runs

The last line of that sign-off run was SIGNOFF OPEN, with only the rows of
`signoff/pending` failing. All 190 arcs items passed, energy and leakage among them. The
kit median error at tt_025C_1v80 was 5.56%, against a limit of 10% and 5.50% in the
first release. The table gives the largest error of our tables against sign-off's own
ngspice runs of the slowest side state, over the delay and slew items of each cell
point. Sign-off allows 5% or 2 ps.

| cell | point | grid items | largest error | between-index items | largest error |
|---|---|---|---|---|---|
| a21oi_1 | tt_n40C_1v80 | 12 | -0.40% | 12 | -1.48% |
| a21oi_1 | tt_025C_1v80 | 12 | -0.47% | 12 | -2.08% |
| a21oi_1 | tt_125C_1v80 | 12 | -0.35% | 12 | -1.34% |
| nand3_4 | tt_n40C_1v80 | 12 | -0.64% | 12 | -1.54% |
| nand3_4 | tt_025C_1v80 | 12 | -0.57% | 12 | -1.98% |
| nand3_4 | tt_125C_1v80 | 12 | -0.31% | 12 | +2.76% |

No cell or point is left out. The fault `deck_drops_temp` re-characterised a21oi_1 at
tt_n40C_1v80 at 27 C, and sign-off caught it on the A1 fall delay, 11.0% above ngspice.
The rebuilt check found the fresh per-cell files equal to the committed ones in
`liberty/`, and the libraries of the CI run were equal byte for byte to those of the
speed comparison, whose runs went to the workers in another order.

### Step check

In the same run, `uxtc step-check` passed on both cells at the three 1.80 V points and
at tt_n40C_1v20. The table gives the largest change of each figure as a share of its
limit, over all side states of all arcs at the four corners of the grid.

| cell | point | delay | slew | internal energy |
|---|---|---|---|---|
| a21oi_1 | tt_n40C_1v80 | 13% | 57% | 17% |
| a21oi_1 | tt_025C_1v80 | 36% | 47% | 18% |
| a21oi_1 | tt_125C_1v80 | 26% | 53% | 21% |
| a21oi_1 | tt_n40C_1v20 | 23% | 75% | 12% |
| nand3_4 | tt_n40C_1v80 | 13% | 45% | 85% |
| nand3_4 | tt_025C_1v80 | 10% | 40% | 72% |
| nand3_4 | tt_125C_1v80 | 11% | 40% | 53% |
| nand3_4 | tt_n40C_1v20 | 18% | 25% | 36% |

The closest is nand3_4's A fall energy at 1.5 ns and 470 fF at tt_n40C_1v80, which moved
by 0.24 fJ on 27.7 fJ. The step check takes leakage at gmin 1e-15 alone. At
tt_n40C_1v20, a21oi_1's leakage with every input high finds no operating point at gmin
1e-18 (ngspice falls back on its transient operating point), which fails the cell there
until the 1.20 V libraries mend the leakage method.

## Tests

`make test` runs the unit tests, re-extracts a21oi_1 and compares it with the committed
netlist, and runs the step check on both cells at four points. Our second simulation
(`tests/second_simulation.rs`) uses decks of its own that share only the netlist and the
models with the characteriser, and end the energy at the same window rule. It holds the
a21oi_1 A1 delays of our library to 1%, the rising and falling energy to 2%, the A1 pin
capacitance to 0.3%, and the leakage of the state that VPB dominates to 2%. It also
simulates B1 in all three side states over the whole grown grid of the Y rise table, and
holds the sidecar's spread of each state to 0.5 points. Each bound is tight enough to
catch a factor of 2 or a swapped edge. A test holds that a run gives the same output in
a fresh ngspice process and after a leakage run at gmin 1e-18 in the same process.

## Layout

| path | content |
|---|---|
| `src/` | the `uxtc` crate |
| `decks/` | SPICE deck templates |
| `scripts/` | Magic extraction and its check, the speed comparison |
| `config/` | kit, points and cells |
| `tests/cases/` | extracted netlists and inputs that we write |
| `tests/faults/` | fault patches that sign-off plants in a copy |
| `liberty/` | committed per-cell Liberty files and sidecars, generated |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | method notes and the design review |
