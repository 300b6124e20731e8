# uxtempcorrelate

uxtempcorrelate (command `uxtc`) re-characterises extracted sky130_fd_sc_hd cells at
temperature and supply points that the kit's shipped corners do not sample. Each cell
starts from its Magic extraction with C-only parasitics, committed in `tests/cases/`.
`uxtc characterize` simulates one cell at one point in ngspice, with the kit's combined
device models, and writes a per-cell NLDM Liberty file with leakage and internal energy.
Beside it goes a sidecar JSON that names the side states behind each table and the
digests of the inputs that made it. The per-cell files are committed in `liberty/POINT/`.
`uxtc merge` joins the per-cell files of one point under the kit's header into
`build/lib/POINT.lib`, and sign-off simulates the cells again and judges every table of
the merged libraries. `uxtc designs` maps three small designs with Yosys and ABC to every
merged library, proves each mapping equal to its RTL, and times it in OpenSTA, whose SDF
must read back with the same arrivals. `uxtc paths` takes the longest paths of each
mapped design from OpenSTA, simulates each as one ngspice deck of the extracted cells,
and holds ngspice's path delay within 10% of OpenSTA's arrival with the other arcs into
every stage disabled, either way, and OpenSTA's ordinary arrival no more than 10% below
ngspice's delay. Each deck holds every load of OpenSTA's Cap column, which the step
checks on the deck's own text, and the report gives the error of every stage beside
its path's. `uxtc verify-power` simulates every cell of a merged library again with
deck templates of its own and holds its leakage within 5% or 1 pW and its internal
energy within 5% or 1 fJ of ngspice, at three off-grid places of every energy table.

We run ngspice in pipe mode (`ngspice -p`), one process for each worker and cell point,
where the specification names batch mode. Every batch run would load the combined models
again. A load alone took 5.3 to 6.5 s of CPU time in five runs of `ngspice -b` on a deck
that holds only the models' `.lib` line, at 4d42649 (Results, section Model load). A
pipe-mode process sources the circuit once and then takes one run at a time on its
standard input.

All eight cells of the specification are characterised at the three 1.80 V points and
the three 1.20 V points, except fa_1 at tt_n40C_1v20, where its leakage with every input
high does not converge at gmin 1e-18. That cell point, the adder that needs fa_1 there,
and the design power, the temperature study and the reports that come later stand on the
pending list in `signoff/pending`. So does the comparator at tt_n40C_1v20, where three of
its pins pass the kit's `max_transition` of 1.5 ns that the merged libraries carry. The
timed paths and our own power check are accuracy gates, so no row of theirs may stand
there.

We chose 1.20 V as the low supply from a sweep of nand3_4 and inv_1 over seven supplies
and three temperatures, which `uxtc supply-sweep` runs with the characteriser's own decks.
With a 0.1 ns input ramp and 10 fF on Y, at 1.20 V the rising output of both cells gets
faster from -40 to 125 C and the falling output gets slower. The sweep measured only
those conditions, so we claim the sign of the falling output for no other. With slow
input ramps the falling output gets faster with heat as well, as the committed 1.20 V
libraries show at a 1.5 ns slew and 0.5 fF (Results, section Supply sweep). The sweep and
the run that made it are in `reports/supply.md`.

The method is set out in the Characterisation method, the findings of the plan's
reviews in the Design review, and the figures of our runs, each with its commit and
command, in Results. All three are in `doc/`.

## Set-up

Set `PDK_ROOT` to the folder that holds the sky130A kit. `.ci/run` sets it to `/opt/pdk`
when it is unset. `uxtc` takes `ngspice` from `PATH`.

| tool | version used | needed by |
|---|---|---|
| Rust (cargo) | 1.95 | every target, to build `uxtc` |
| ngspice | 45 | `make`, `make liberty`, `make test`, `make verify-power` |
| sky130A kit in `$PDK_ROOT` | | every target, for the combined models, the layouts, the LEF, and the tt_025C_1v80 library's header and index values |
| Magic | 8.3.629 | `make extract` and the extraction check of `make test` |
| OpenSTA (`sta`) | 3.1.0 | `make designs`, `make paths`, and the fa_1 energy, design and path checks of `make test` |
| Yosys (`yosys`) | 0.69 | `make designs`, and the design checks of `make test` |
| signoff | 1.6c | `signoff run signoff/uxtc.toml` |

`make` needs cargo, ngspice and the kit. `make test` adds Magic, OpenSTA and Yosys,
`make designs` needs OpenSTA and Yosys, and `make paths` needs OpenSTA and ngspice. Sign-off
judges the merged libraries with `signoff run signoff/uxtc.toml`. Only a run whose last
line is SIGNOFF PASS signs them off, and SIGNOFF OPEN means that everything that failed
stands on the pending list.

### Points

A point is named after its process, temperature and supply, as the kit names its
corners. `config/points.toml` defines these six, and `uxtc list` prints them with the
cells. A name in the kit's pattern, such as tt_n40C_1v80 or ss_n40C_1v28, must give the
process, temperature and supply of its entry, or the configuration is refused. A name
outside that pattern is taken as it is, for a study point.

| point | process | temperature | supply | library |
|---|---|---|---|---|
| tt_n40C_1v80 | tt | -40 C | 1.80 V | written |
| tt_025C_1v80 | tt | 25 C | 1.80 V | written |
| tt_125C_1v80 | tt | 125 C | 1.80 V | written |
| tt_n40C_1v20 | tt | -40 C | 1.20 V | written, without fa_1 |
| tt_025C_1v20 | tt | 25 C | 1.20 V | written |
| tt_125C_1v20 | tt | 125 C | 1.20 V | written |

To add a point, we add a `[[point]]` entry with its name, process, supply and temperature
to `config/points.toml`, add the name to `POINTS` in the Makefile, and add a `[[corner]]`
with its merged library to `signoff/uxtc.toml`. The configuration files are part of the
library digest, so `make liberty` must then write every per-cell file again.

A point below -40 C is refused unless `--cold-study` is given, and every file that such
a run writes carries the words "model extrapolation below -40 C".

### Run time

`make designs` and `make paths` take every point of `config/points.toml` and its merged
library. In `.ci/run` on a clean clone of 14984f5, on two cores with an empty cache
(Results, section CI on two cores), `make designs` took 3 s for its 17 variants and
`make paths` 576 s for its 34 decks on two workers. `uxtc verify-power` at b8dd1bc took
8 min 58 s for the six points from an empty cache on two cores, two points at a time
with one worker each, as `make -j 2 JOBS=1 verify-power` runs them (Results, section
Power check of our own).

All 47 written cell points were characterised from an empty cache at 09973ff by `make
-k -j 4 JOBS=2 liberty` on the eight-core machine. Every table came out as committed at
ab0029f. Run side by side on the same machine, each on two workers, fa_1 at
tt_025C_1v80 took 1,702 s of ngspice CPU time at 09973ff and 1,548 s at 22d1296, or
1.10 times as much.

| figure | value |
|---|---|
| wall time, from the start of make to its last line | 27 min 30 s |
| ngspice CPU time over the 47 cell points | 10,546 s |
| transients | 85,170, in 94 model loads |
| fa_1, ngspice CPU time a point | 1,341 to 1,463 s |

The 24 cell points at 1.20 V were characterised from an empty cache at 1eda0a3 by
`make -k -j 4 JOBS=2` with the targets `build/lib/POINT/sky130_fd_sc_hd__CELL.lib` of the
three 1.20 V points and all eight cells, on the eight-core machine. fa_1 at tt_n40C_1v20
stopped at its leakage runs, as it must, and the other 23 were written.

| figure | value |
|---|---|
| wall time | 805 s |
| CPU time, user and system, ngspice included | 4,271 s |
| ngspice CPU time in the 23 written cell points | 4,212 s |
| workers' busy share over the whole run, eight workers | 65% |
| workers' busy share within each cell point, two workers | 88 to 100%, 98% over all |
| model loads in the 23 written cell points | 46, two each |
| runs simulated | 36,197, of them 35,877 transients with 7,470 pilots |

fa_1 at tt_025C_1v20 and tt_125C_1v20 took 664 s and 625 s of wall time, so the two
fa_1 points set the end of the run while the other workers stood idle.

## Use

    make

builds `uxtc`, runs `make check-inputs`, characterises a fixed sample afresh and merges
it with the committed per-cell files of every other cell and point. The sample is
a21oi_1 and mux2_2 at tt_025C_1v80 and tt_n40C_1v20 (`SAMPLE_CELLS` and `SAMPLE_POINTS`
in the Makefile), with two ngspice workers each (`JOBS=2`). The results are
`build/lib/POINT.lib`, each with its sidecar `POINT.json`. `make -j N` runs N cell points
at once. Every merge waits for `make check-inputs` to pass, so that no refused committed
file is merged at any `-j`.

    make liberty

characterises every cell at every point afresh and copies the per-cell files into
`liberty/`. It is due after any change to the library sources, decks, configuration or
netlists, since `make check-inputs` fails on every committed file until then. We commit
such a change first and run `make liberty` on the clean tree, so that the new files name
that commit as the last one of their inputs. A rebase or squash of that commit makes
the sample's committed sidecars differ from CI's fresh ones.

Each per-cell sidecar records what made its library under `provenance`, and the
library's header comment repeats it.

| field | holds |
|---|---|
| `ngspice` | the version line that ngspice printed |
| `models`, `models_blake3` | the model file, written under `$PDK_ROOT`, and the digest of it and every file that it reaches |
| `netlist`, `netlist_blake3` | the netlist, relative to the project's root, and the digest of its text |
| `commit` | the last commit that changed the library's sources, deck templates, configuration or netlist, marked where the work tree has changes to them since, and "none" in a shallow clone or outside the root of a git work tree |
| `command` | the characterise command, without the worker count and the build folder, which do not change the library |

The header comment of a merged library names each cell's file, says whether it is a
committed file from `liberty/POINT/` or a fresh one, and gives the commit of its inputs.
A machine with another ngspice release or other device models gets a refusal from
`make check-inputs`, and must write the committed files again with `make liberty`.

    signoff run signoff/uxtc.toml

simulates the cells again and judges the merged libraries, the sample's rebuilt files
and the faults, each a patch in `tests/faults/` that sign-off plants in a copy. The
first three are the faults of the specification.

| fault | planted in | caught by |
|---|---|---|
| `deck_drops_temp` | the circuit template and its fields, which lose `.temp` | the delay of a21oi_1 at tt_n40C_1v20 |
| `hot_data_cold_conditions` | the merge, which writes a per-cell file again under the conditions of the point that it merges | the leakage of a21oi_1 from tt_125C_1v80 merged at tt_n40C_1v80 |
| `energy_supply_scale` | the energy conversion, which scales the supply by 1000 | the characteriser's growth check of a21oi_1's energy tables at tt_025C_1v80 |
| `energy_table_in_femtojoules` | the output energy tables, which take their entries in fJ after the growth check | the internal energy of a21oi_1 at tt_025C_1v80 |

The growth check of the energy tables refuses the library of `energy_supply_scale`, so
that fault never reaches a written library. In sign-off's fault check at 9b6bbfc, B1's
fall_power table still missed a centre by 506% (11.246 fJ) after three rounds. The
unit fault `energy_table_in_femtojoules` comes after the check and reaches the energy
items.
Sign-off plants `hot_data_cold_conditions` and `energy_table_in_femtojoules` again with
`uxtc verify-power` as the check that must catch them (the entries ending in
`_own_check`). Our check refuses the first library, whose sidecar gives a21oi_1 the
125 C point, and finds the second one's energies off the bound.

| command | does |
|---|---|
| `uxtc list` | prints the points and cells of the configuration |
| `uxtc characterize --point P --cell C [-j N]` | writes `build/lib/P/C.lib`, its sidecar `C.json` and a run summary |
| `uxtc merge --point P --output build/lib/P.lib FILES` | joins per-cell libraries of one point under one header, and fails naming a missing, garbled, edited or foreign per-cell file or sidecar, or the line of a value that is not a number |
| `uxtc check-inputs FILES` | fails naming each per-cell file whose inputs digest differs from this tree's, whose text is not the one that its sidecar names, or that was made with another ngspice or other device models than this machine's |
| `uxtc supply-sweep [-j N]` | simulates the arc from A to Y of nand3_4 and inv_1 at seven supplies and three temperatures and writes `reports/supply.md` |
| `uxtc designs [-j N]` | maps every design in `tests/cases/designs/` with every merged library, proves it equal to its RTL, times it, writes its SDF and reads it back, and writes `reports/designs.md`. A design is withheld where its library lacks a cell that it needs, or where a pin of its variant passes its `max_capacitance` or `max_transition`, which the report lists with each pin's value. The command fails when a withheld design has no `uxtc-designs` row on the pending list that names each such pin and value, or a row stands where nothing is withheld |
| `uxtc paths [-j N]` | times the two longest paths of six stages or more of every mapped design in OpenSTA, as they are and with the other arcs into their stages disabled, simulates each as one ngspice deck, writes `reports/paths.md` and `build/paths/paths.json`, and fails when a path misses the gate, a row of the timed paths stands on the pending list, a withheld design lacks its `uxtc-designs` row, a record of pins past their limits was written for another library, or a netlist was not mapped with the library that it is given |
| `uxtc verify-power --point P [--cell C] [-j N]` | simulates the leakage of every state and the internal energy at three off-grid places of every energy table of the merged library `build/lib/P.lib`, writes `build/power/P.json`, prints the worst check of each cell, and fails naming each check off its bound, a library that does not stand for its point, a garbled or missing power group, a state that the cell does not have, a missing ngspice value, or a row of the check on the pending list |
| `uxtc accuracy` | writes `reports/accuracy.md` from `build/power/POINT.json` of every point and the kit median in sign-off's `build/signoff/uxtc/report.json` |
| `uxtc step-check --point P --cell C [-j N]` | runs the grid's corners at the coarsest accepted step and at half of it, and fails when a delay or slew moves by more than 0.5 ps or 0.1%, or an energy by more than 1% or 0.2 fJ |
| `make check-inputs` | runs `uxtc check-inputs` on every committed file that the merges take, and must pass before any merge starts |
| `make designs` | runs `uxtc designs` on the merged libraries, with its report in `build/designs/designs.md` |
| `make paths` | runs `uxtc paths` on the netlists that `make designs` mapped, after that mapping, with its report in `build/paths/` |
| `make verify-power` | runs `uxtc verify-power` at every point on its merged library |
| `make extract` | extracts all eight cells from the kit's layouts into `tests/cases/` |
| `scripts/speed.sh CORES FILE` | times the six 1.80 V cell points of a21oi_1 and nand3_4 one after another, for a comparison of two commits |

Each worker keeps one ngspice process for the whole cell point and takes one run at a
time. Where the machine cannot start the workers of `uxtc characterize`, `step-check` or
`supply-sweep`, the command fails with `-j N: cannot start N workers (CAUSE); give a
smaller -j`. Every run has its own entry in the cache in `build/cache`, so a second run with a
warm cache starts no ngspice process.

## Tests

`make test` characterises a21oi_1 and mux2_2 at tt_025C_1v80 for the second simulation,
then runs `cargo test --release --locked`, re-extracts a21oi_1 with Magic and compares it
with the committed netlist, and runs the step check on a21oi_1, nand3_4 and mux2_2 at
tt_n40C_1v80, tt_025C_1v80, tt_125C_1v80 and tt_n40C_1v20 (`STEP_CELLS` and
`STEP_POINTS`). Every folder in which a test runs ngspice has a `.spiceinit` that sets one
thread.

| tests | hold |
|---|---|
| unit tests in `src/` | the step, window, rerun, growth, leakage and energy rules, the cache, the sessions, the Liberty reader and writer with the conditions of non-unate arcs, the sweep's sign rule and report, the design step's netlist scan, OpenSTA reader with its list of pins past their limits, read-back rule, pending rows, mapping record and record of a variant withheld for its limits, the check that a library stands for its point, and the path step's report parser, constraints reader, side states, held and switching fanouts, load check on the deck's text, input ramp, retiming script, path choice, gate, withheld rows and stage errors, and the power check's bound, worst check, places, events, `when` states and refused pending rows |
| `tests/second_simulation.rs` | our delays, energies, capacitance, leakage and tail record of a21oi_1 and mux2_2 in one side state, and fa_1's delays against the other output's load, at tt_025C_1v80 against decks of its own that share only the netlist and the models |
| `tests/side_states.rs` | the means over the side states of a21oi_1's B1 capacitance and mux2_2's A0 energy and capacitance, and the spreads, counts and named states of the sidecar for the B1 and A0 tables, against decks of its own over every side state and the whole grown grid |
| `tests/opensta_energy.rs` | OpenSTA's internal energy of fa_1 on the committed library against ngspice, for A toggling with B high and CIN low, A toggling alone and CIN toggling under A and B high |
| `tests/merge.rs` | that the merge and `uxtc check-inputs` fail with the path on a missing, cut, edited, two-cell, foreign or stale per-cell file or sidecar, or one made with another ngspice or other models, that a cell given twice fails the merge naming both files and an output folder that takes no file fails it naming the output, that the merged header names each cell's origin, and that every committed file matches the tree |
| `tests/digest.rs` | that a changed later-stage source leaves the committed files valid and a changed characteriser source does not |
| `tests/pool.rs` | the worker pool, the cache and the independence of runs in one ngspice process |
| `tests/cli.rs` | `uxtc list`, the refusal of an unknown point, ngspice's own message for a process that the models lack, and the worker count in the message of a pool whose threads cannot start |
| `tests/verify_power.rs` | `uxtc verify-power` on merged inv_1, nand2_1 and a21oi_1 libraries: a pass with every check written, a cut table, a missing or doubled energy group, a missing leakage state, a `when` of another pin or of a switching state, a deck that prints a value too few, a pending row, 125 C data relabelled as -40 C, and inv_1's leakage and energy against a deck of its own |
| `tests/ngspice_path.rs` | that the simulator runs the `ngspice` on `PATH` |
| `tests/supply_sweep.rs` | the sweep's delays of inv_1 at tt_025C_1v20 against a deck of its own |
| `tests/designs.rs` | the designs mapped, proved and read back at tt_025C_1v80 with their mapping records, a run that fails and leaves no output of an earlier one, a proof that fails on two swapped inputs and on a missing library, the adder's reference proof on a miswired carry and a wrong SUM function, a garbled SDF, a driver past its max_capacitance, libraries without fa_1 and without nand2_1, the kit's slew limit in every merged library, the comparator withheld at tt_n40C_1v20 for its pins past that limit by both steps and on the pending list, and OpenSTA's two senses of mux2_2's S arc against a deck of its own |
| `tests/paths.rs` | the comparator's longest path at tt_025C_1v80 against a second deck of its own, written from its report, the retiming on an o2bb2ai_1 whose B arcs widen the slew at Y, a library without its sidecar, a library of another point, a netlist without the record of its mapping or changed since, a withheld design without its `uxtc-designs` row, and the refusal of a timed-path row on the pending list |

`.ci/run` installs make, rsync, patch and python3 where they are missing, and fails when
cargo, git, ngspice, magic, sta, yosys or signoff is. It then builds and runs `make
check-inputs`, `make test`, `make libraries`, `make verify-power`, `make designs`, `make
paths` and `signoff run signoff/uxtc.toml`, and prints the pending list and the time of each stage at the end, on
failure too.

## Layout

| path | content |
|---|---|
| `src/characterize/` | the characteriser, from run planning and judging to the per-cell files and the step check |
| `src/spice/` | ngspice sessions, the worker pool, the run cache and deck templates |
| `src/liberty/` | Liberty parsing, reading back and writing |
| `src/committed.rs` | the merge and the checks of committed per-cell files |
| `src/supply.rs` | the supply sweep and its report |
| `src/designs/` | the designs' mapping, proof, timing and SDF read-back, OpenSTA's printed timing, and their report |
| `src/flow.rs` | what the design and path steps share: tool runs, cell names, the stage count, the worker pool and the check of a library's point |
| `src/paths/` | OpenSTA's path reports and netlist, the preparation of each design and point, the retiming, the side states, the path decks, the run, the gate, the stage errors and the path report |
| `src/config.rs`, `src/kit.rs` | the project's configuration and the kit's header, index values and areas |
| `src/model.rs`, `src/function.rs` | the cell model and the Boolean functions of the cells |
| `src/digest.rs`, `build.rs` | the library digests |
| `src/main.rs` | the `uxtc` command |
| `decks/` | the characteriser's SPICE deck templates, and the path step's in `decks/paths/` |
| `config/` | kit, points and cells |
| `scripts/` | Magic extraction and its check, the speed comparison, the Yosys mapping and proof, OpenSTA's constraints, timing, SDF and path scripts |
| `tests/cases/` | extracted netlists, probe decks and other inputs that we write, among them the OpenSTA scripts that only tests run in `tests/cases/opensta/` |
| `tests/faults/` | fault patches that sign-off plants in a copy |
| `tests/common/` | the helpers that several test files share |
| `liberty/` | committed per-cell Liberty files and sidecars, generated |
| `reports/` | the supply sweep, the designs and the timed paths, generated |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | the Characterisation method, the Design review and Results |
