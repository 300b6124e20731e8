# uxtempcorrelate

uxtempcorrelate (command `uxtc`) re-characterises extracted sky130_fd_sc_hd cells at
temperature and supply points that the kit's shipped corners do not sample. It writes
NLDM Liberty with leakage and internal energy from its own ngspice runs, and sign-off
simulates the cells again to judge every table. The method is described in
`doc/method.rst`, and the design review with its covering tests in
`doc/design_review.rst`.

This release characterises all eight cells of the specification at the 1.80 V points:
sky130_fd_sc_hd__a21oi_1, __mux2_2, __fa_1, __nand3_4, __o2bb2ai_1, __clkbuf_8, __inv_1
and __nand2_1. fa_1 is left out at tt_n40C_1v80, where its leakage operating point with
every input high does not converge at gmin 1e-18. That cell point and the 1.20 V points
stand on the pending list in `signoff/pending`, with the designs, timed paths and reports
that come later.

## Set-up and use

Build the crate and the merged libraries with

    make

and run the tests and quick checks with

    make test

`make` characterises a fixed sample afresh, a21oi_1 and mux2_2 at tt_025C_1v80 and
tt_n40C_1v80 (`SAMPLE_CELLS` and `SAMPLE_POINTS` in the Makefile), with two ngspice
workers each (`JOBS=2`). It merges the sample with the committed per-cell files of every
other cell and point from `liberty/`, and `make check-inputs`, which `make` runs too,
shows that this tree made them and that none was edited. The results are `build/lib/POINT.lib`, each with its sidecar `POINT.json`.
`make liberty` characterises every cell at every point afresh and copies the per-cell
files into `liberty/`, which is due after any change to the sources, decks,
configuration or netlists. `make -j N` runs N cell points at once.

## Tools

| tool | version used | for |
|---|---|---|
| Rust (cargo) | 1.95 | the `uxtc` crate |
| ngspice | 45 | every simulation |
| Magic | 8.3.629 | `make extract` and the extraction check in `make test` |
| sky130A kit | in `$PDK_ROOT` | combined device models, layouts, LEF, and the tt_025C_1v80 header and index values |
| OpenSTA (`sta`) | 3.1.0 | the energy check of fa_1's two outputs in `make test` |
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
| `uxtc merge --point P --output build/lib/P.lib FILES` | joins per-cell libraries of one point under one header, and fails naming a missing, garbled, edited or foreign per-cell file or sidecar, or the line of a value that is not a number |
| `uxtc step-check --point P --cell C [-j N]` | runs every arc at the grid's corners, and every edge that switches no output at the smallest and largest slew, at the coarsest accepted step and at half of it, and fails when a delay or slew moves by more than 0.5 ps or 0.1%, or an energy by more than 1% or 0.2 fJ |
| `make extract` | extracts all eight cells from the kit's layouts into `tests/cases/` |
| `uxtc check-inputs FILES` | fails naming each per-cell file whose sidecar digest of library sources, deck templates, configuration and netlist differs from this tree's, or whose text is not the one that its sidecar names |
| `make check-inputs` | runs `uxtc check-inputs` on every committed file that the merges take |
| `make liberty` | characterises every cell and point and copies the per-cell files into `liberty/` |
| `scripts/speed.sh CORES FILE` | times the six 1.80 V cell points one after another, for a comparison of two commits |
| `scripts/fa_1_energy.tcl` | OpenSTA's internal power of one fa_1 with one input toggling, which `tests/opensta_energy.rs` runs |

A point below -40 C is refused unless `--cold-study` is given, and every file that such
a run writes carries the words "model extrapolation below -40 C".

Each worker keeps one ngspice process for the whole cell point and takes one run at a
time, and every run has its own cache entry in `build/cache`. A second run with a warm
cache starts no ngspice process. `doc/method.rst` gives the step, window and estimate
rules.

## Results

### Libraries

Each cell point is one per-cell Liberty file with its sidecar in `liberty/POINT/`. The
table counts the groups of each cell, which are the same at every point.

| cell | side states | timing groups | output internal_power groups | input-pin internal_power groups |
|---|---|---|---|---|
| a21oi_1 | 5 | 3 | 3 | 7 |
| mux2_2 | 6 | 4 (S in both senses) | 3 | 6 |
| fa_1 | 12, listed once for each output that they switch (18 entries) | 9 (COUT 3, SUM 6 in both senses) | 6 | 0 |
| nand3_4 | 3 | 3 | 3 | 9 |
| o2bb2ai_1 | 12 | 4 | 4 | 20 |
| clkbuf_8 | 1 | 1 | 1 | 0 |
| inv_1 | 1 | 1 | 1 | 0 |
| nand2_1 | 2 | 2 | 2 | 2 |

The input-pin groups hold the energy of input edges that switch no output, one group
for each state of the other inputs, with that state as `when`. clkbuf_8, inv_1 and fa_1
have none, since every edge of their inputs switches an output. fa_1's tables come from
runs that measure both outputs wherever an edge switches both, and each output takes an
even share of such an event's internal energy (`doc/method.rst`, Cells with two outputs). At tt_025C_1v80, in 13 of
the 54 tables the transition of most entries came from another side state than the delay (seven of
fa_1's 18, four of mux2_2's eight, two of o2bb2ai_1's), and the sidecar names both states.

### Run summary

The library digest of 7069c9e covers fewer sources than before and the Liberty text too,
so every committed sidecar was written again. `make -j 3 JOBS=2 liberty` on 1e9182b with
an empty cache first wrote all 23 cell points byte for byte as committed, Liberty files
and sidecars alike. `make -j 4 JOBS=2 liberty` on 7069c9e in the same checkout then took
every run from that cache, since no run text changed, and wrote all 23 Liberty files
byte for byte as before. Only the two digests of each sidecar changed. The same command
on ac833fe, which joins the stop and window checks of the judges and changes no run text,
again took every run from the cache and left all 23 Liberty files as they were, so only
the `inputs` digest of each sidecar changed.

This release changes the text of every timing run, since a run now measures each output
that its edge switches. The 21 cell points of the seven single-output cells were
therefore characterised again by `make -j 2 JOBS=2 liberty` on the eight-core machine,
with the deck templates of 33d2ea5,
with every timing run simulated afresh and the leakage and still-edge runs, whose text
did not change, taken from the cache. Their Liberty files came out byte for byte as
before. The 30,694 runs simulated took 1,671 s of ngspice CPU time, and 4,874 came from
the cache. inv_1 at tt_025C_1v80 took all its runs from a run of the same deck texts
a few minutes earlier (683 runs, 29.4 s of ngspice CPU time on four workers).

fa_1 was characterised by `uxtc characterize --point P --cell fa_1 -j 4`, both points at
once, with the sources of 33d2ea5 and an empty cache for its runs. It is the dearest cell, since the light output's
fast edge sets the step of runs whose table output carries a large load.

| point | transients (pilots) | time points | ngspice CPU | wall | busy |
|---|---|---|---|---|---|
| tt_025C_1v80 | 4,271 (954) | 7.70 million | 1,350 s | 341 s | 99% |
| tt_125C_1v80 | 4,337 (955) | 7.41 million | 1,320 s | 333 s | 99% |

Among the single-output cells, o2bb2ai_1 is the dearest, with 3,075 to 3,521 simulated
runs and 151 to 185 s of ngspice CPU time a point, and clkbuf_8 the cheapest, with 244 to
298 runs and 30 to 33 s. Edges that switch no output cost each point a pilot and a
measured run for every state, edge and slew: 560 runs for o2bb2ai_1, 252 for nand3_4,
196 for a21oi_1, 168 for mux2_2 and 28 for nand2_1.

### CI on two cores

`.ci/run` ran on a clean clone of 1964501 with an empty HOME and an empty cache,
restricted to two cores by `taskset -c 0,1`. Its last line was SIGNOFF OPEN, with only
the rows of `signoff/pending` failing, and it took 694 s.

| stage | time |
|---|---|
| install | 0 s |
| cargo build | 58 s |
| make test (unit tests, second simulation, extraction check, twelve step checks) | 386 s |
| characterise the sample, four cell points one at a time | 137 s |
| signoff run, with its one fault | 113 s |

The sample's four cell points took 53.0 to 83.5 s each on two workers, 96 to 98% busy.
`uxtc check-inputs` found the 17 committed per-cell files that the merge took from
`liberty/` made by this tree.

### Accuracy against sign-off's ngspice runs

`signoff run signoff/uxtc.toml` on the libraries of 33d2ea5 (merged by `make
libraries`) ended SIGNOFF OPEN, with only the four `present` rows of `signoff/pending`
failing. All 783 arcs items passed, energy, leakage and capacitance among them. The kit
median error at tt_025C_1v80 was 6.22% over 7,850 entries of all eight cells, against a
limit of 10%. fa_1 was furthest from the kit, at 9.04%. The table gives the largest
error of our tables against sign-off's own ngspice runs over the delay and slew items of
each cell point, against the slowest side state for a delay and against the range over
the states for a slew. Sign-off allows 5% or 2 ps.

| cell | point | grid items | largest error | between-index items | largest error |
|---|---|---|---|---|---|
| a21oi_1 | tt_n40C_1v80 | 12 | -0.40% | 12 | -1.48% |
| a21oi_1 | tt_025C_1v80 | 12 | -0.47% | 12 | -2.08% |
| a21oi_1 | tt_125C_1v80 | 12 | -0.35% | 12 | -1.34% |
| mux2_2 | tt_n40C_1v80 | 16 | -0.44% | 16 | -2.10% |
| mux2_2 | tt_025C_1v80 | 16 | -0.49% | 16 | -1.13% |
| mux2_2 | tt_125C_1v80 | 16 | -0.48% | 16 | -1.27% |
| nand3_4 | tt_n40C_1v80 | 12 | -0.64% | 12 | -1.54% |
| nand3_4 | tt_025C_1v80 | 12 | -0.57% | 12 | -1.98% |
| nand3_4 | tt_125C_1v80 | 12 | -0.31% | 12 | +2.76% |
| o2bb2ai_1 | tt_n40C_1v80 | 16 | +0.12% | 16 | -1.60% |
| o2bb2ai_1 | tt_025C_1v80 | 16 | -0.12% | 16 | -1.48% |
| o2bb2ai_1 | tt_125C_1v80 | 16 | -0.06% | 16 | -2.32% |
| clkbuf_8 | tt_n40C_1v80 | 4 | -0.41% | 4 | -0.90% |
| clkbuf_8 | tt_025C_1v80 | 4 | -0.62% | 4 | +0.96% |
| clkbuf_8 | tt_125C_1v80 | 4 | -0.39% | 4 | +2.84% |
| fa_1 | tt_025C_1v80 | 36 | +1.12% | 36 | +1.53% |
| fa_1 | tt_125C_1v80 | 36 | +2.16% | 36 | -1.54% |
| inv_1 | tt_n40C_1v80 | 4 | -0.43% | 4 | -1.26% |
| inv_1 | tt_025C_1v80 | 4 | -0.43% | 4 | -0.94% |
| inv_1 | tt_125C_1v80 | 4 | -0.46% | 4 | -1.36% |
| nand2_1 | tt_n40C_1v80 | 8 | -0.51% | 8 | -1.22% |
| nand2_1 | tt_025C_1v80 | 8 | -0.59% | 8 | -1.63% |
| nand2_1 | tt_125C_1v80 | 8 | -0.41% | 8 | -1.69% |

fa_1 is left out at tt_n40C_1v80, as set out above. The fault `deck_drops_temp`
re-characterised a21oi_1 at tt_n40C_1v80 at 27 C, and sign-off caught it. The rebuilt
check found the sample's fresh per-cell files and sidecars equal to the committed ones.

Sign-off's energy item of fa_1's COUT compares the rise plus fall energy from A at
10 ps and 0.5 fF, our 27.33 fJ at tt_025C_1v80, with the supply energy of the whole
event in its run, 56.48 fJ, since SUM switches too. It passed the item, so no row of
`signoff/pending` stands for it. What holds the split of that energy between COUT and
SUM is our own OpenSTA check in `tests/opensta_energy.rs`.

### Step check

`uxtc step-check` passed on the seven single-output cells at the three 1.80 V points and
at tt_n40C_1v20, run one cell point at a time by `uxtc step-check --point P --cell C -j 3`
with the sources of efa149e. This release's timing runs give those cells byte-identical
libraries. fa_1 passed it at tt_025C_1v80 and tt_125C_1v80 with the sources of 33d2ea5,
by `uxtc step-check --point P --cell fa_1 -j 2`, in runs whose step follows the shorter
of its two output edges. It was not run for fa_1 at tt_n40C_1v80, where the cell is left
out, nor at tt_n40C_1v20. `make test` repeats the check for a21oi_1, nand3_4 and mux2_2. The
table gives the largest change of each figure as a share of its limit, over all side
states of all arcs at the four corners of the grid and, for energy, the edges that
switch no output at the smallest and largest slew.

| cell | point | delay | slew | internal energy |
|---|---|---|---|---|
| a21oi_1 | tt_n40C_1v80 | 13% | 57% | 17% |
| nand3_4 | tt_n40C_1v80 | 13% | 44% | 62% |
| mux2_2 | tt_n40C_1v80 | 41% | 40% | 22% |
| o2bb2ai_1 | tt_n40C_1v80 | 42% | 53% | 26% |
| clkbuf_8 | tt_n40C_1v80 | 26% | 25% | 33% |
| inv_1 | tt_n40C_1v80 | 12% | 47% | 36% |
| nand2_1 | tt_n40C_1v80 | 12% | 43% | 37% |
| a21oi_1 | tt_025C_1v80 | 36% | 47% | 16% |
| nand3_4 | tt_025C_1v80 | 9% | 41% | 62% |
| mux2_2 | tt_025C_1v80 | 27% | 38% | 23% |
| o2bb2ai_1 | tt_025C_1v80 | 32% | 56% | 27% |
| fa_1 | tt_025C_1v80 | 45% | 39% | 19% |
| clkbuf_8 | tt_025C_1v80 | 38% | 22% | 58% |
| inv_1 | tt_025C_1v80 | 11% | 41% | 38% |
| nand2_1 | tt_025C_1v80 | 14% | 44% | 36% |
| a21oi_1 | tt_125C_1v80 | 26% | 53% | 13% |
| nand3_4 | tt_125C_1v80 | 10% | 41% | 53% |
| mux2_2 | tt_125C_1v80 | 26% | 37% | 27% |
| o2bb2ai_1 | tt_125C_1v80 | 34% | 47% | 28% |
| fa_1 | tt_125C_1v80 | 39% | 36% | 26% |
| clkbuf_8 | tt_125C_1v80 | 22% | 27% | 24% |
| inv_1 | tt_125C_1v80 | 10% | 39% | 36% |
| nand2_1 | tt_125C_1v80 | 12% | 30% | 34% |
| a21oi_1 | tt_n40C_1v20 | 23% | 75% | 3% |
| nand3_4 | tt_n40C_1v20 | 18% | 25% | 23% |
| mux2_2 | tt_n40C_1v20 | 34% | 36% | 13% |
| o2bb2ai_1 | tt_n40C_1v20 | 63% | 30% | 8% |
| clkbuf_8 | tt_n40C_1v20 | 20% | 10% | 43% |
| inv_1 | tt_n40C_1v20 | 19% | 17% | 8% |
| nand2_1 | tt_n40C_1v20 | 19% | 23% | 7% |

The closest are a21oi_1's slew at tt_n40C_1v20 (75%) and o2bb2ai_1's delay there
(63%). Before the truncation error control was tightened, mux2_2 failed this check at
tt_n40C_1v80 with 480% of the delay limit and 518% of the energy limit, as did
o2bb2ai_1 and clkbuf_8, because a slow output edge left their fast inner edge with too
few time points.

### Speed against the first release

We timed the six 1.80 V cell points of a21oi_1 and nand3_4 on the same machine, in a
checkout of a9c12c5 (the first release) and of 94b0093, whose sessions, estimates and
edge-driven step this release keeps. Each run characterised the six cell points one
after another, with two workers pinned to the same two cores (`taskset -c 6,7`) and an
empty cache. The commands were those that `scripts/speed.sh 6,7 FILE` now holds. The
script itself was written after these runs. CPU time is user plus system time of `uxtc`
and its ngspice processes.

| cell point | a9c12c5 wall | a9c12c5 CPU | 94b0093 wall | 94b0093 CPU |
|---|---|---|---|---|
| a21oi_1 at tt_n40C_1v80 | 126.1 s | 154.7 s | 42.1 s | 83.5 s |
| nand3_4 at tt_n40C_1v80 | 536.0 s | 863.1 s | 64.0 s | 127.0 s |
| a21oi_1 at tt_025C_1v80 | 100.2 s | 122.5 s | 44.5 s | 86.1 s |
| nand3_4 at tt_025C_1v80 | 306.3 s | 489.5 s | 55.0 s | 109.5 s |
| a21oi_1 at tt_125C_1v80 | 123.8 s | 150.1 s | 34.1 s | 67.7 s |
| nand3_4 at tt_125C_1v80 | 673.9 s | 1018.7 s | 57.8 s | 114.8 s |
| all six | 1866.2 s | 2798.5 s | 297.5 s | 588.5 s |

94b0093 took 4.8 times less CPU time and 6.3 times less wall time. This release has not
been timed against it. Its runs carry the tighter truncation error control, which cost
8% more time points in a probe of mux2_2, and the edges that switch no output, which
add 196 runs to a21oi_1 and 252 to nand3_4 at each point.

## Tests

`make test` runs the unit tests, re-extracts a21oi_1 and compares it with the committed
netlist, and runs the step check on a21oi_1, nand3_4 and mux2_2 at four points. Our
second simulation (`tests/second_simulation.rs`) uses decks of its own that share only
the netlist and the models with the characteriser, and end the energy at the same window
rules. It holds the a21oi_1 A1 delays of our library to 1%, the rising and falling energy
to 2%, the A1 pin capacitance to 0.3%, and the leakage of the state that VPB dominates to
2%. It simulates B1 in all three side states over the whole grown grid of the Y rise
table, and holds the sidecar's spread of each state to 0.5 points. It holds the energy of
mux2_2's S edges with A0 and A1 low, which leave X low, to 2% for the falling edge (about
10 fJ) and to 0.2 fJ for the rising one (about 0.5 fJ). It holds the sidecar's tail of
a21oi_1's A1 fall table (window, end of the extended run, energy and share), the state
that set most delays and most transitions of B1's Y rise and mux2_2's A0 X rise tables
with each state's counts, the mean capacitance of B1 over its three states and of A0 of
mux2_2 over its two, and A0's internal energy as the mean over its two states. Two states
within 0.2% of each other at an entry count as a near tie, and either may have set it.
A deck value that is not finite fails the test that reads it. Each bound is tight enough
to catch a factor of 2 or a swapped edge, except where the states themselves agree too
closely to show one: B1's three states and both edges lie within 0.02% of each other, and
one state sets every entry of B1's Y rise table, which is why A0 of mux2_2 is held too. For fa_1 it holds the tables' delays at the reference point to
0.1% and shows how far they move when the other output takes the last load of its
index. `tests/opensta_energy.rs` runs `scripts/fa_1_energy.tcl` in OpenSTA on the
committed tt_025C_1v80 library of fa_1 and holds its internal energy for A toggling with
B high and CIN low to an ngspice deck within 5% or 1 fJ, and likewise for A toggling with
B and CIN low. CIN toggling with A and B high is a listed miss (`doc/method.rst`, Cells
with two outputs). A test holds that a run gives the same output in
a fresh ngspice process and after a leakage run at gmin 1e-18 in the same process, and
another that mux2_2's leakage converges at gmin 1e-18 at tt_n40C_1v80. Two more hold that
fa_1 fails with its deck where an output that should switch stays still, and where its
leakage does not converge at tt_n40C_1v80. `tests/merge.rs`
holds that a missing, cut, edited, two-cell, foreign or stale per-cell file or sidecar
makes the merge or `uxtc check-inputs` fail with its path, that a capacitance that is not
a number fails the merge with its line, and that every committed file matches the tree.
`tests/digest.rs` builds two copies of the project, one with a changed later-stage source,
which `uxtc check-inputs` must pass, and one with a changed characteriser source, which it
must refuse.

## Layout

| path | content |
|---|---|
| `src/` | the `uxtc` crate |
| `decks/` | SPICE deck templates |
| `scripts/` | Magic extraction and its check, the speed comparison, OpenSTA's fa_1 energy check |
| `config/` | kit, points and cells |
| `tests/cases/` | extracted netlists and inputs that we write |
| `tests/faults/` | fault patches that sign-off plants in a copy |
| `liberty/` | committed per-cell Liberty files and sidecars, generated |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | method notes and the design review |
