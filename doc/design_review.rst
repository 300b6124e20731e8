Design review
=============

This document records the failing cases that reviews of the plan and of later
changes found, each with its fix and the test or run that covers the fix. A row
whose part is not built yet says so, and its part stands on the pending list in
``signoff/pending``.

The cases are numbered in two series. The R series keeps the plan's own
numbers, which the plan and the issues cite. Cases R1 to R13 come from a review
of the plan against the requirements alone, before any design work. Cases R14
to R16 come from a second reading of the plan and the specification, and R17 to
R20 from the review of the step, window and grouping change that followed the
first release. R21 to R25 come from the plan's second review and stand first in
the section on the design step. Every other case belongs to the G series, which
runs from G1 to G68 in document order across the sections below, so that each
G number names one case in the whole document.

====================================================  ======================
section                                               cases
====================================================  ======================
Review of the sessions, estimates and step rule       G1 to G6
Review of the five new cells and still edges          G7 to G12
Review of fa_1's two outputs                          G13 to G16
Review of the module split and the provenance record  G17 to G24
Review of the 1.20 V points and the supply sweep      G25 to G32
Review of the design step                             R21 to R25, G33 to G40
Review of the timed paths                             G41 to G48
Review of the path decks' loads and inputs            G49 to G56
Review of the power check and fa_1's energy split     G57 to G64
Faults found in the written libraries                 G65 to G68
====================================================  ======================

The probe decks of R14 and R15 are kept in ``tests/cases/review/``, and their
figures here are those that ``ngspice -b`` printed for them at 4d42649
(Results, section Probe decks). A figure of a review probe that is not kept,
or of a run that no commit and command name, is left out of the rows.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Leakage taken from VPWR alone at the default gmin. gmin current swamps
       cold leakage, and in a21oi_1 with B1 high the well tie VPB carries
       nearly all of it.
     - high
     - DC power of every source at gmin 1e-15, repeated at 1e-18. A state
       that moves by more than 5% or 1 pW fails the cell.
     - ``gmin_rule_is_5_percent_or_1_pw``,
       ``a21oi_1_leakage_matches_a_static_transient``, sign-off leakage items
       at the three 1.80 V points
   * - R2
     - The power period was chosen per supply, so 1.80 V rows came out too
       high.
     - high
     - One period per design, the largest critical path delay of its six
       variants.
     - not built yet (designs and power report)
   * - R3
     - A cold-study run at -55 C became the slowest variant and moved the
       period, and its files were not marked.
     - high
     - Cold points never set the period, their rows are written apart, and
       every file they write carries the extrapolation mark.
     - ``cold_point_needs_cold_study``,
       ``only_points_below_minus_40_carry_the_mark``. The period and the
       design files are not built yet.
   * - R4
     - OpenSTA keeps the worst slew per pin over all arcs, so a path's next
       stage sees a slew that the deck never makes.
     - medium
     - Each kept path is timed again with ``set_disable_timing`` on the other
       arcs, and the ordinary arrival may not be more than 10% below ngspice.
     - ``the_retiming_removes_the_slew_that_opensta_merges_from_other_arcs``,
       and ``make paths`` in CI at every mapped point
   * - R5
     - The inversion table took an arc's sign from one grid point.
     - high
     - The study also sweeps the four grid corners and reports the share of
       the 49 entries that fall with temperature.
     - not built yet (temperature study)
   * - R6
     - A flat rule tied to the time step hid a real change in inv_1.
     - medium
     - The resolution is measured at half the step, and the sign of the whole
       change is stated too.
     - not built yet (temperature study)
   * - R7
     - A cell left out at one point broke mapping and the period there.
     - medium
     - The design step reads each library's cell list and lists the design as
       pending at that point.
     - not built yet (designs)
   * - R8
     - Only the CI sample had sidecars, so the path harness had no states for
       the other cells.
     - medium
     - Every per-cell library is written and committed with its sidecar, and
       the merge joins the sidecars of a point into ``POINT.json`` beside
       ``POINT.lib``.
     - Every per-cell file in ``liberty/`` has its sidecar. ``make
       check-inputs`` holds each committed sidecar to this tree's inputs, and
       ``uxtc merge`` holds it to its cell, point and Liberty text:
       ``committed_files_match_this_trees_inputs``,
       ``a_missing_or_garbled_sidecar_fails_with_its_path``,
       ``a_sidecar_without_a_digest_or_missing_fails_with_its_path``,
       ``a_sidecar_of_another_point_fails_the_merge_with_its_path``. No test
       reads the merged ``POINT.json`` yet, and the path harness that reads
       the states is not built yet.
   * - R9
     - CI ran past its budget with the sample at six points, whole-library
       faults and plotters' default features.
     - high
     - A small sample, faults narrowed to one cell, and the time of each stage
       printed.
     - ``.ci/run`` prints its stage times, which Results gives for one run in
       section CI on two cores. Plotters is not used yet.
   * - R10
     - With an empty HOME the rustup proxy finds no toolchain.
     - high
     - ``.ci/run`` sets ``RUSTUP_HOME`` when it is unset.
     - ``.ci/run`` on a clean clone of 1964501 with an empty HOME (Results,
       section CI on two cores)
   * - R11
     - Grid growth reran whole decks because the cache key is the deck text.
     - medium
     - A grown row or column runs as a deck of its own, so the decks of the
       original grid keep their keys.
     - one cache entry per run, so a grown row never touches the entries of
       the original grid: ``key_follows_deck_includes_and_environment``,
       ``garbled_cache_entry_is_run_again``, ``second_run_is_a_cache_hit``
   * - R12
     - Faults re-simulated every cell and point on one core.
     - medium
     - Each fault names one cell and point, and its build reruns only that
       cell.
     - the ``deck_drops_temp`` fault in sign-off's faults check. The two
       other faults are not built yet.
   * - R13
     - The temperature study needed 480 model loads.
     - medium
     - One deck per temperature and supply holds every cell.
     - not built yet (temperature study)
   * - R14
     - fa_1 energy on two outputs. With B high and CIN low, a rising A makes
       COUT rise and SUM fall in one transient. Each table takes the whole
       supply energy, so OpenSTA counts the internal energy twice and the
       COUT load once more as internal energy. The probe deck
       ``tests/cases/review/fa_1_rise.sp`` (25 C, 10 fF on each output)
       draws 49.8 fJ, which leaves 17.4 fJ of internal energy once COUT's load
       is charged, while the two tables would add up to 67.2 fJ.
     - high
     - Subtract the load energy of every rising output and divide what is
       left among the outputs that switch.
     - ``a_two_output_event_is_split_once_in_either_order_of_its_edges``,
       ``a_one_output_event_keeps_the_whole_energy_for_either_edge``,
       ``fa_1_internal_energy_in_opensta_matches_ngspice``
   * - R15
     - Input edges that leave every output still draw supply charge and are
       never characterised. The probe decks in ``tests/cases/review/`` draw
       4.2 and 13.8 fJ for a rising and a falling A1_N of o2bb2ai_1 with Y
       high, and 0.6 and 10.1 fJ for S of mux2_2 with A0 and A1 low.
     - medium
     - Simulate each input's edges in the states where no output switches,
       write them as ``internal_power`` on the input pin with ``when``, and
       check them in the own power check.
     - ``mux2_2_still_select_energy_matches_a_second_simulation``,
       ``o2bb2ai_a1_n_is_still_in_five_states``,
       ``mux_select_is_still_where_both_data_inputs_agree``, sign-off's energy
       items of each input pin. The own power check is not built yet.
   * - R16
     - Once a table grows, its fourth index is another slew or load. In the
       committed sidecars of 4d42649, which ``make -j 4 JOBS=2 liberty`` wrote
       on ac833fe, the A1 fall table of a21oi_1 gained 0.088 ns as its
       fourth slew at all three 1.80 V points, in place of the kit's
       0.122 ns, and it gained 0.010 pF as a load at tt_025C_1v80 but not at
       tt_125C_1v80. The grown values were read with ``jq '.tables[] |
       select(.related_pin == "A1" and .edge == "fall") | .grown_slews,
       .grown_loads'``.
     - medium
     - The reference point and the 49 compared entries are the kit's own
       index values, looked up by value in each grown table.
     - not built yet (temperature study and histograms)
   * - R17
     - The step check's 0.5 ps limit fails cells whose error is tiny, since
       a delay of several nanoseconds at tt_n40C_1v20 scatters by more than
       that whatever the step, and a small energy moves by more than 1%.
     - high
     - The check fails at 0.5 ps or 0.1% for delay and slew, and 1% or
       0.2 fJ for energy, whichever is larger.
     - ``time_limit_is_half_a_picosecond_or_a_thousandth``,
       ``energy_limit_is_one_percent_or_a_fifth_of_a_femtojoule``,
       ``uxtc step-check`` on a21oi_1, nand3_4 and mux2_2 at the three
       1.80 V points and tt_n40C_1v20 in ``make test``
   * - R18
     - No settled state ends the window, because a stack node keeps drawing
       charge, and a window of a few edges can end before a slow ramp does.
     - high
     - The window ends at the latest of the ramp's end, a fixed number of
       output edges after the last slew threshold, and a fixed minimum. The
       tail beyond it is reported, not gated.
     - ``window_ends_at_the_latest_of_its_three_bounds``, the check of every
       run's window against the rule, the tail in each sidecar table
   * - R19
     - Options carry over between runs in one process. After a leakage run
       at gmin 1e-18, a21oi_1's A1 fall delay at tt_n40C_1v20 came out longer
       than in a fresh process.
     - high
     - Every run sets every option, source and load that it depends on, and
       transients set gmin 1e-12.
     - ``a_run_gives_the_same_output_alone_and_after_a_leakage_run``,
       ``a_run_that_sets_its_source_does_not_see_the_run_before``
   * - R20
     - The 40 minute budget for the whole library did not hold by the plan's
       own counts.
     - high
     - Budgets restated at 60 minutes, with a full run of all eight cells
       measured before the target is fixed again.
     - CI characterises a sample of four cell points and took 694 s on two
       cores at 1964501 (Results, section CI on two cores). All 23 cell
       points of the eight cells were last simulated in full by ``make -j 3
       JOBS=2 liberty`` on 1e9182b from an empty cache, but no time of that
       run is quoted, so the target is not fixed again yet. The quoted CPU
       times are those of the single-output cells at 33d2ea5, with their
       leakage and still-edge runs from the cache, and of fa_1's two points
       (Results, section Characterisation runs).

Review of the sessions, estimates and step rule
-----------------------------------------------

These cases come from a review of the issue on transient cost, the plan and
the design of the ngspice sessions, the estimates of edge and window and the
step check, before the step rule was settled. Each case was worked with ngspice
probes on the extracted netlists. Those probes are not kept, so the rows give
no figures from them.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A maximum step of 0.025 E fails the step check. At tt_n40C_1v20,
       a21oi_1's A1 fall delay at 1.5 ns and 74 fF moved by more than the
       limit when the step was halved, and so did nand3_4's energy at
       470 fF.
     - high
     - The ramp is a PWL of 16 segments whose corners are breakpoints,
       transients integrate with gear, and the step is 0.015 E with a rerun
       above 1.1 times that. The CPU ratio was measured again with this rule.
     - ``uxtc step-check`` at the four points in ``make test``, and the speed
       comparison in Results
   * - G2
     - A pilot whose step is its stop over 200 never resolves a fast edge,
       since the minimum window holds the stop up.
     - high
     - The next pilot's step is also held to an eighth of the edge it
       measured. A pilot out of tries fails the cell.
     - ``a_pilot_on_a_fast_edge_refines_past_its_stop_share``,
       ``a_pilot_is_done_once_it_resolves_the_edge``
   * - G3
     - Taking the shortest edge and latest window of a centre's corners cost
       the centre runs more time points than they need.
     - medium
     - Centres and grown points take the bilinear interpolation of their
       corners, with the edge at 0.95 of it.
     - ``between_is_bilinear_off_the_grid_and_in_the_last_interval``, the
       reruns counted in each run summary
   * - G4
     - fa_1 switches COUT and SUM in one transient, and a window taken from
       COUT alone ends before SUM has settled, so part of the charge comes
       after it.
     - medium
     - Take the shortest edge and the latest window over the outputs that
       switch, and judge each output by both rerun rules.
     - ``a_two_output_run_takes_the_shorter_edge_and_the_later_window_in_either_order``,
       ``an_other_output_left_off_its_rail_fails_naming_it``
   * - G5
     - At tt_n40C_1v20, a21oi_1's leakage at gmin 1e-18 with every input high
       fails Newton, gmin and source stepping, and ngspice's transient
       fallback gives a leakage that differs between a fresh process and one
       after another run. The tagged line still parses.
     - high
     - A run whose operating point needed the transient fallback fails the
       cell with its deck. Mending the leakage method at that point belongs
       to the 1.20 V libraries.
     - ``failed_source_stepping_is_unconverged``. The 1.20 V libraries stand
       on the pending list.
   * - G6
     - ``.lib ... tt`` reads files outside the combined model folder, such as
       the special devices in libs.ref, which a digest of that folder misses.
       No result was shown to change.
     - low
     - The cache key hashes the model file and every file that it reaches
       through ``.include`` or ``.lib``.
     - ``model_digest_follows_includes_and_libraries_out_of_the_folder``

Review of the five new cells and still edges
--------------------------------------------

These cases come from a review of the issue on the five new cells, the plan
and the method notes on the largest transition over the side states, the
tighter truncation error control, the energy of edges that switch no output,
the two timing groups of mux2_2's S arc and the CI sample. Each case was worked
with ngspice probes on the extracted netlists, and G7 also with OpenSTA. Those
probes are not kept, so the rows give no figures from them. G7 rests on
OpenSTA's power code as well, whose weighting of ``internal_power`` groups is
set out in the Characterisation method, section Timing and energy.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G7
     - Two internal_power groups with related pin S on X of mux2_2 each get
       S's whole weight in OpenSTA, so S counts twice and the cell's power
       comes out high.
     - medium
     - One internal_power group per related pin, the two senses of S in one.
     - ``one_template_per_grid_size`` (one group per related pin) and
       ``reading_back_rejects_incomplete_cells`` (a second group fails)
   * - G8
     - The energy of the slowest state is biased and follows ties. On
       mux2_2's A0 rise at tt_025C_1v80 it stood above the mean of the two
       states, and on the A0 fall a tiny delay difference decided which
       state's energy an entry took.
     - medium
     - Each energy entry is the mean over the side states of the related pin
       that switch the output in that edge, on the kit's grid.
     - ``a21oi_1_delay_energy_and_capacitance_match_a_second_simulation``
       (one state), sign-off's energy items
   * - G9
     - The delay and the transition of an entry can come from different
       states, so a sidecar that names one state misleads the path harness.
       In the committed tt_025C_1v80 sidecar of mux2_2 at 4d42649, the delay
       of the A0 rise table came from A1 low at all 56 entries of the grown
       table and the transition from A1 high at 42, as ``jq '.tables[] |
       select(.related_pin == "A0" and .edge == "rise") | .states'`` shows.
     - medium
     - The sidecar names the state of most delays and of most transitions,
       and counts both per state. The path harness is not built yet.
     - the sidecars in ``liberty/``
   * - G10
     - fa_1 stands in sign-off's cell list but in no library.
     - medium
     - No change. Its ``present`` rows in ``signoff/pending`` stood for it
       until fa_1 was characterised. fa_1 is now in the libraries at
       tt_025C_1v80 and tt_125C_1v80, and its row at tt_n40C_1v80 names why
       it is left out there.
     - sign-off's liberty check, which reports that row as open
   * - G11
     - Outside the sample, a committed file made before a method change
       passes CI, as clkbuf_8's files made under the old truncation control
       would have.
     - high
     - Each sidecar carries a digest of the sources, decks, configuration and
       netlist, and ``uxtc check-inputs`` fails every committed file whose
       digest differs from the tree's before the merge.
     - ``committed_files_match_this_trees_inputs``,
       ``a_sidecar_of_other_inputs_fails_with_its_path``,
       ``a_changed_template_configuration_or_netlist_changes_the_digest``
   * - G12
     - ``make test`` step-checked only single-stage cells, while the
       truncation control was set for two-stage ones.
     - low
     - mux2_2 joins the step check in ``make test``. The seven single-output
       cells were step-checked at four points with the sources of efa149e,
       as Results gives in section Step check.
     - ``make test``

Review of fa_1's two outputs
----------------------------

These cases come from a review of the issue on fa_1, the plan and the first
draft of the method section on cells with two outputs, which then held the
other output at the fourth load of its index. The review simulated all 24 input
events of fa_1 at tt_025C_1v80 over five load pairs and three slews, and ran
OpenSTA on a copy of the library. Those decks are not kept, so the rows give no
figures from them. The project's OpenSTA test runs the cases of G13 and G15,
and at 33d2ea5 the first held and the second missed, with 13.31 against
12.26 fJ a toggle (Results, section fa_1 checks). G16 shows in the second
simulation that moves the other output's load.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G13
     - The draft read as if each energy table took its slowest entry. SUM's
       tables would then hold the A-falling events, and OpenSTA's energy for A
       toggling with B and CIN low would no longer match ngspice's.
     - high
     - No change to the method, which already writes the mean over the
       pin's side states of either sense. The section now says so.
     - ``fa_1_internal_energy_in_opensta_matches_ngspice`` with A toggling
       and B and CIN low, 13.80 against 13.77 fJ a toggle at 33d2ea5 (Results,
       section fa_1 checks)
   * - G14
     - Inputs held by ``set_case_analysis`` or ``set_logic_one`` keep
       OpenSTA's default activity of 0.1, so the held inputs toggle too and
       OpenSTA's energy of each event is wrong.
     - medium
     - The script holds each input by ``set_power_activity`` with an
       activity of 0 and a duty of 1 or 0, and the test checks OpenSTA's
       switching power against the outputs that toggle.
     - ``fa_1_internal_energy_in_opensta_matches_ngspice``
   * - G15
     - One table per output, edge and related pin cannot follow the side
       state. With CIN toggling and A and B high, only SUM switches, and the
       mean over SUM's CIN states is above ngspice.
     - medium
     - No fix within one group per related pin, since OpenSTA gives every
       group of a related pin its full weight. The case is in the test as a
       listed miss.
     - the listed miss in ``fa_1_internal_energy_in_opensta_matches_ngspice``
   * - G16
     - The other output's load moves SUM's delay, both ways from the draft's
       8.85 fF. A light COUT is the usual case, since in a ripple adder COUT
       drives one CIN.
     - low
     - The other output takes the smallest load of its index, which gives
       SUM the slower case, at the cost of more ngspice time.
     - ``fa_1_delay_moves_little_with_the_other_outputs_load``, which at
       4d42649 moved SUM's fall delay by -1.148% with COUT at the last load
       of its index (Results, section fa_1 checks), and fa_1's largest delay
       or slew error of 2.16% against sign-off at 33d2ea5 (Results, section
       Accuracy against sign-off)

Review of the module split and the provenance record
-----------------------------------------------------

These cases come from a review of the issue on modules, documents and what a
new user meets, the plan, and a draft of the change, which recorded the head
commit of the tree and the command line as typed, and kept the runs of edges
that switch no output in one file.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G17
     - A commit that changes the inputs does not exist yet when ``make
       liberty`` runs, and a rebase or squash on landing gives it a new
       hash, so the sample's committed sidecars would differ from CI's fresh
       ones.
     - high
     - The sidecar names the last commit that changed the library's inputs.
       We commit a change of the inputs first and run ``make liberty`` on
       the clean tree, as the README says, and land without a rebase.
     - ``the_commit_is_the_last_one_that_changed_the_inputs``, which holds a
       later commit of another file, an uncommitted change and a full clone
       in another folder, and sign-off's rebuilt check
   * - G18
     - A shallow clone gives its one commit for every path, and git refuses
       a tree that another user owns.
     - high
     - git runs with ``safe.directory`` set for its read-only queries, and a
       shallow clone records "none" with its reason. A shallow CI clone
       would still fail the rebuilt check, which names the differing file.
     - the shallow clone in ``the_commit_is_the_last_one_that_changed_the_inputs``
   * - G19
     - A fault build's copy of the project inside another work tree would
       take that tree's history.
     - high
     - The commit is taken only where the work tree's root is the current
       folder, and "none" otherwise, which the merge accepts.
     - the copy inside the work tree in
       ``the_commit_is_the_last_one_that_changed_the_inputs``, the
       ``deck_drops_temp`` fault of sign-off
   * - G20
     - Fault patches aimed at moved code would no longer apply.
     - high
     - The one patch, ``deck_drops_temp``, touches the deck template and the
       circuit fields, which did not move. Its offsets are refreshed.
     - sign-off's fault check
   * - G21
     - The command line as typed changes with the worker count, the
       binary's path and the build folder, and an absolute netlist path
       changes with the clone's folder.
     - high
     - The record holds the characterise command without the workers and
       the build folder, and the netlist relative to the work tree.
     - ``the_command_names_what_changes_the_library_and_nothing_else``
   * - G22
     - Another ngspice release or another kit makes every committed file
       differ.
     - medium
     - ``check-inputs`` refuses such files by name, and the README says that
       ``make liberty`` must then write them again.
     - ``a_sidecar_made_with_another_ngspice_or_other_models_fails_check_inputs``
   * - G23
     - Decks taken from the cache show that the runs are unchanged, not that
       the Liberty text is.
     - medium
     - The Liberty bodies after the header comment and the sidecar tables
       are compared with those of the release before the change.
     - the comparison in Results, section Module split
   * - G24
     - The runs of edges that switch no output kept their deck text, parsing,
       judge and energy in one file.
     - medium
     - Each part moved to the file of its concept beside the timing runs'
       parts, and ``still.rs`` keeps the state search.
     - the unit tests of ``still_deck``, ``judge`` and ``still``, and the
       cache hits of o2bb2ai_1 and mux2_2 after the move

Review of the 1.20 V points and the supply sweep
------------------------------------------------

These cases come from a review of the 1.20 V issue and the plan, given a
description of four changes: a second rerun, KLU for the leakage runs, the
supply sweep built on the characteriser's rules, and CI's sample at
tt_n40C_1v20. The reviewer read the plan and the earlier review and no code.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G25
     - A rerun takes its step from the event that the run before it measured,
       so an event that shrinks by more than the 1.1 allowance under the finer
       step misses again. The still edge of B2 rising on o2bb2ai_1 at
       tt_n40C_1v20 went from 247 ps to 221 ps.
     - high
     - A run may rerun twice. We kept the rerun's step at 0.015 of the
       measured event rather than below it, so that a rerun's step stays the
       one that the rule names.
     - ``a_miss_runs_again_twice_and_a_third_fails_naming_the_rule``, and
       o2bb2ai_1 written at tt_n40C_1v20
   * - G26
     - A leakage run that switched to KLU and reset the solver after its
       print leaves the next transient's solver to the run before it, which
       neither the transient's text nor its cache key shows.
     - high
     - Every run names its solver, KLU for the leakage runs and Sparse 1.3
       for the transients.
     - ``a_run_gives_the_same_output_alone_and_after_a_leakage_run``
   * - G27
     - A state that falls back to a transient operating point at both gmins
       with similar values would pass the gmin rule.
     - high
     - The pool already fails a run on ngspice's warning that source stepping
       failed or its note that the transient fallback started, whatever the
       value.
     - ``failed_source_stepping_is_unconverged``,
       ``fa_1_cold_low_leakage_fails_with_the_deck``
   * - G28
     - The plan records that a 1e-18 S node shunt mends fa_1's leakage at
       tt_n40C_1v80, and leaving fa_1 out withholds the adder at both -40 C
       points.
     - high
     - The circuit carries ``rshunt=1e18`` for every run. ngspice cannot turn
       the shunt off again within a process, so a shunt in the leakage runs
       alone would reach the transients after them. fa_1 is written at
       tt_n40C_1v80 and stays left out at tt_n40C_1v20, where its state with
       every input high still does not converge.
     - ``fa_1_leakage_converges_at_the_cold_point_with_the_shunt``,
       ``fa_1_cold_low_leakage_fails_with_the_deck``
   * - G29
     - The deck changes make every committed file stale, and the 1.20 V run
       time is not quoted.
     - medium
     - Every cell point is characterised again from an empty cache, the
       leakage figures of the 1.80 V points are compared before and after,
       and the 1.20 V run is timed.
     - Results, sections Characterisation runs and Leakage solver and shunt
   * - G30
     - One pair of steps can agree by chance, so a sub-picosecond change
       could be called faster or slower.
     - medium
     - The bound of a delay is never below the step check's limit of 0.5 ps
       or 0.1%.
     - ``a_resolution_below_the_step_check_limit_counts_as_the_limit``
   * - G31
     - The report must say whether 0.1 ns is the ramp from rail to rail or
       the 20 to 80% slew, and the plan's finding that nand3_4 stops
       switching at 0.9 V and -40 C gives way to the sweep.
     - low
     - The report names a rail-to-rail ramp, and Results gives the sweep's
       13.9 ns rise delay of nand3_4 there.
     - ``each_edge_takes_the_slew_of_a_tenth_of_a_nanosecond_ramp``
   * - G32
     - The fault ``deck_drops_temp`` must move to tt_n40C_1v20, and CI's
       time on two cores with the colder sample is not measured.
     - medium
     - The fault re-characterises a21oi_1 at tt_n40C_1v20, and CI was timed
       on two cores.
     - sign-off's fault check, Results, section CI on two cores

Review of the design step
-------------------------

These cases come from a review of the designs issue and the plan, given a
description of the design step, the three designs and their tests. The reviewer
read the plan and the earlier review and no code. R21 to R25 come from the
plan's second review and stand first, each with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - A non-unate arc without a condition is written as two IOPATH lines,
       and on read-back the second overwrites the first.
     - high
     - Each sense's timing group of mux2_2's S and fa_1's SUM arcs carries a
       ``when`` and an ``sdf_cond`` naming its side states, and every output's
       rise and fall arrival must survive the read-back within 0.1%.
     - ``both_senses_of_mux2_2_survive_the_sdf_read_back_only_with_their_conditions``,
       ``every_design_maps_proves_and_reads_its_sdf_back_at_one_point``, and
       ``make designs`` in CI at every mapped point
   * - R22
     - Code of a later stage inside the library digest stales every committed
       file.
     - medium
     - ``src/designs/``, the scripts and the designs stay outside the digest.
     - ``check-inputs`` in CI after the change, which found all 43 files
       valid
   * - R23
     - ABC stops without inv_1 or nand2_1.
     - medium
     - A library that lacks a cell that a design instantiates, inv_1 or
       nand2_1 withholds the design before any tool runs, and the run fails
       unless the withheld pair stands on the pending list.
     - ``a_library_without_fa_1_withholds_the_adder_only``,
       ``a_library_without_nand2_1_withholds_every_design``,
       ``each_withheld_design_stands_on_the_pending_list_and_no_other``
   * - R24
     - A fanout on a timed path that no state holds still.
     - medium
     - Such a fanout switches in the deck, with the pin capacitance of its own
       fanout on its output, and the path report counts it.
     - ``a_fanout_that_no_state_holds_switches_in_the_deck_with_its_own_load``,
       and the adder's paths, which carry a switching inverter and fa_1 at
       five points
   * - R25
     - Zero activity does not quiet a constant net.
     - medium
     - Not built yet. It belongs to the power report.
     - the pending row ``uxtc-plan:designs:power``
   * - G33
     - The design step relied on a separate writer change, and a ``when``
       that names the wrong states would go unnoticed.
     - high
     - The writer change and the per-cell files written again land with the
       design step. The reader refuses an ``sdf_cond`` that names other states
       than its ``when``, and the merge refuses a condition whose states
       differ from the sidecar's. We did not add a one-instance run of fa_1.
       Its SUM senses are held by the adder's read-back at the sum outputs.
     - the reader and merge tests of the conditions, and the adder's
       read-back at five points
   * - G34
     - One arrival per output hides a lost sense that moves only the
       earlier edge.
     - medium
     - Both scripts print the rise and the fall arrival of every output, and
       each must hold.
     - ``the_read_back_holds_every_endpoint_to_a_thousandth_either_way``
   * - G35
     - A driver past its ``max_capacitance`` makes OpenSTA extrapolate a table
       without a warning.
     - medium
     - The merged libraries carry the kit's ``default_max_transition`` of
       1.5 ns and a ``max_transition`` on every pin. OpenSTA counts and lists
       the pins past ``max_capacitance`` or ``max_transition``, and any such
       pin withholds the variant, which must stand on the pending list with
       each pin and its value. The path step takes the design step's record of
       such a variant. The comparator is withheld at tt_n40C_1v20. The mux
       tree drives each select bit through a clkbuf_8.
     - ``a_driver_past_its_max_capacitance_is_listed``,
       ``every_merged_library_carries_the_kits_slew_limit``,
       ``the_comparator_at_the_cold_low_point_is_withheld_for_its_slews``,
       ``a_variant_past_the_slew_limit_is_withheld_by_both_steps_and_stands_on_the_pending_list``,
       the parser's tests of the list, and ``make designs`` at every point
   * - G36
     - A pair that becomes withheld could leave an old netlist and SDF for
       the later stages. The reviewer also doubted that Yosys caches a
       library between processes.
     - medium
     - A withheld pair removes its old netlist and SDF. We kept ``libcache
       -scl -disable`` in ``scripts/map.tcl``, since a library copy rewritten
       at the same path mapped with the old cells without it.
     - the code of ``variant``, with no test of its own
   * - G37
     - ABC may map a design without the cells that it was written to
       exercise.
     - medium
     - The comparator must use a21oi_1 and o2bb2ai_1 where the library has
       them, and the mux tree instantiates mux2_2. A first run with the
       buffered select bits mapped the mux tree without mux2_2 at
       tt_n40C_1v20, which this check refused.
     - ``a_mapping_must_use_the_cells_that_its_design_exercises``
   * - G38
     - The report names only the last commit of its inputs.
     - medium
     - The report also names the Yosys and OpenSTA versions, and lists the
       withheld pairs. It keeps the last commit of its inputs, as the
       per-cell files do.
     - ``reports/designs.md``
   * - G39
     - Design settings placed in ``config/`` would stale every committed
       file.
     - low
     - The designs and their settings stay in ``tests/cases/designs/``,
       ``scripts/`` and ``src/designs/``.
     - ``check-inputs`` in CI
   * - G40
     - Both sides of the adder's proof read the same fa_1 model, so a wrong
       carry wire in the RTL or a wrong SUM function would pass.
     - low
     - The adder's mapping is also proved equal to a behavioural reference
       that instantiates no cell.
     - ``the_reference_proof_fails_on_a_miswired_carry_and_on_a_wrong_sum_function``

Review of the timed paths
-------------------------

These cases come from a review of the timed-paths issue and the plan's section
on timed paths, with R4, R22 and R24. The reviewer read no code and probed
with OpenSTA and ngspice on the comparator at tt_025C_1v80. Its probes are not
kept, so their figures are left out here.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G41
     - A fanout held still presents less capacitance than the library's pin
       capacitance, which is measured with the output switching, so the deck
       is faster than OpenSTA on paths with held fanouts and part of the 10%
       is used up.
     - high
     - Not adopted. The reviewer proposed a trim capacitor on every held
       fanout up to the library's pin capacitance. That would make the deck
       follow the library's load model instead of the extracted cells, which
       is what the gate holds the library to. The deck's load from the
       library's pin capacitances must equal OpenSTA's Cap column on every
       path net, and the results name the comparator's error.
     - the load check in ``a_fanout_that_no_state_holds_switches_in_the_deck_with_its_own_load``
   * - G42
     - ``set_disable_timing`` works on pin pairs and cannot remove the other
       sense of mux2_2's S or fa_1's SUM arcs, so a retimed report that names
       no edges may return the other sense.
     - medium
     - The retiming names the rise or fall of every pin on the path, and a
       retimed report with other pins or marks fails. The slew of the other
       sense stays merged at those stages, which the method states.
     - ``the_retiming_disables_every_other_arc_into_each_stage``,
       ``a_retimed_report_must_hold_the_same_pins_and_edges``
   * - G43
     - A second deck written with lumped loads could not be held tightly to
       the harness.
     - medium
     - The second deck has the same fanout cells, held by its own reading, and
       must agree within 0.5% on the path and 1% or 1 ps on each stage.
     - ``a_comparator_path_matches_a_second_deck_of_its_own``
   * - G44
     - With one path an endpoint, a design whose worst path to every endpoint
       is short keeps none of its longer paths.
     - medium
     - Not adopted. We keep the issue's one path an endpoint. A mapped design
       without a kept path fails the run, so the case cannot pass unseen.
     - ``the_longest_paths_of_six_stages_or_more_are_kept``,
       ``a_path_off_the_gate_is_listed_with_its_figures``
   * - G45
     - Without ``-digits 6`` OpenSTA prints two decimals, which the parser
       would take.
     - medium
     - Both reports ask for six digits, and the parser reads only numbers
       with six decimals.
     - ``refuses_unreadable_lines``
   * - G46
     - A ramp of 0.1 ns from rail to rail is not OpenSTA's 0.1 ns transition
       between 20 and 80%.
     - low
     - The ramp comes from the library's slew thresholds and derate, and a
       deck whose measured input transition is more than 1% off fails.
     - ``a_deck_must_reach_its_stop_settle_and_switch_its_input_as_opensta_does``
   * - G47
     - The table is the largest over the side states, and the deck ties only
       the state that set most delays, so the retiming cannot make OpenSTA
       simulate the deck's condition exactly.
     - low
     - The method says no more than that. The report gives both tools' delays
       stage by stage for the worst path of each point.
     - ``reports/paths.md``
   * - G48
     - Whether the error is a share of the arrival or of ngspice's delay
       changes the verdict near 10%.
     - low
     - The retimed error is a share of the retimed arrival, and the ordinary
       error a share of ngspice's delay, bounded below only.
     - ``the_gate_holds_ngspice_within_a_tenth_of_the_retimed_arrival_either_way``

Review of the path decks' loads and inputs
------------------------------------------

These cases come from a review of the change that places every port's load on
its path net, checks the load on the deck's own text, takes the input ramp from
OpenSTA's report, reads the constraints strictly, refuses a library of another
point and a netlist without its mapping record, and reports stage errors. The
reviewer read the requirement and the changed plan, no code. G50, G51, G52 and
G55 rest on its probes with OpenSTA, ngspice and the kit's libraries, which
were read here but not rerun. The others rest on its reasoning.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G49
     - The mapping record held only the library's digest, so a netlist
       written again after a passing run, from the command line or by another
       tool, was still timed.
     - high
     - Adopted. The record holds the digests of the library text and of the
       mapped netlist, and the path step refuses a netlist changed since.
     - ``a_netlist_without_the_record_of_its_library_fails``
   * - G50
     - The kit's ff_n40C_1v76 and ss_n40C_1v76 corners share voltage,
       temperature and nominal values, so a check of figures alone passes one
       library under the other's name.
     - high
     - Already met by the name. The check compares the library's
       ``default_operating_conditions`` and every sidecar point's name with
       the point. We added the sidecar's process to the comparison.
     - ``conditions_or_a_sidecar_of_another_point_fail``
   * - G51
     - OpenSTA prints the Cap column with two decimals by default, against
       which a 2e-6 pF tolerance fails nearly every net.
     - medium
     - Already met. Both path reports ask for ``-digits 6``, and the parser
       refuses a number without six decimals.
     - ``refuses_unreadable_lines``
   * - G52
     - A stage error divided by a tiny or negative retimed stage delay reads
       with a huge size or the wrong sign. After a 1.5 ns ramp the reviewer's
       probe gave a stage of -74.1 ps in OpenSTA and -87.1 ps in ngspice.
     - medium
     - Partly adopted. A stage whose retimed delay is not positive fails the
       run. We kept the share of the stage's own retimed delay, so that a
       stage's error reads the same wherever it stands on a path.
     - ``a_stage_without_a_positive_retimed_delay_fails``
   * - G53
     - A load check that reads only input pins and capacitors to ground passes
       a resistor, a capacitor to a supply or a second driver on a path net.
     - medium
     - Adopted. Any element on a path net other than a counted pin, a
       capacitor to ground or the net's one driver fails, and so does a net
       with no driver or two.
     - ``a_port_on_a_middle_net_gets_its_load_and_the_check_reads_the_deck_itself``
   * - G54
     - A switching fanout's output carries only the mean pin capacitance of
       its own fanout.
     - low
     - Not adopted. The mean is that of each pin's rise and fall capacitance,
       summed over every pin on the net with 10 fF for each output port, so
       the output carries its whole fanout.
     - ``a_fanout_that_no_state_holds_switches_in_the_deck_with_its_own_load``
   * - G55
     - A library with other slew thresholds or derate would get a wrong ramp,
       and the run's input check measures an ideal source.
     - low
     - Not adopted. The ramp takes the library's thresholds and derate, the
       deck refuses unequal input and output thresholds, and the input check
       holds the deck's own source to OpenSTA's figure.
     - ``the_input_ramp_takes_the_transition_that_opensta_reports``
   * - G56
     - A comment that ends in a backslash carries Tcl into the next line,
       which the reader would still take as a constraint.
     - low
     - Adopted. A line that ends in a backslash or holds a semicolon fails.
     - ``a_constraint_that_the_reader_does_not_know_fails``

Review of the power check and fa_1's energy split
-------------------------------------------------

These cases come from a review of our own power check and of the rule that
splits the energy of an event that switches both outputs of fa_1. The reviewer
read the requirement, the plan's section and our method's sections on the
power check and on cells with two outputs, no code, and ran nothing. Every case
rests on its reasoning.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G57
     - The check visits only the groups that the library holds, so a missing
       output or input-pin energy group, or an input-pin ``when`` that covers
       a switching state, passes unseen.
     - high
     - Adopted. Every output needs a group of every pin that switches it, and
       every input pin one group for each state of the other inputs in which
       it switches no output. A missing, doubled or switching group fails.
     - ``a_missing_internal_power_names_the_cell_and_pin``,
       ``an_input_table_in_a_switching_state_names_the_table``
   * - G58
     - SUM's table was held as one mean over its four events, two of them
       shared with COUT, so errors of SUM's own entry and of COUT's could
       cancel.
     - high
     - Adopted. Each table is held to the states that it stands for, the
       states in which its output switches alone where it has any, else all
       of them with every switching output's table summed.
     - ``a_table_stands_for_its_alone_states_where_it_has_any_in_either_order``
   * - G59
     - COUT's entry assumes that SUM's load changes the shared event as it
       changes SUM's own, and only matching grid cells of the two outputs
       are checked.
     - medium
     - Adopted. A table with shared events is also checked with the other
       output at its last grid cell's load while this one is at its first,
       and the reverse. The energy tables do not grow, so their grids stay
       paired.
     - the power check at every point (Results, section Power check of our own)
   * - G60
     - At a hot point the leakage may stay above 1% of a still edge's small
       supply peak, so its window would never end.
     - medium
     - Adopted since for output edges, which now end where the current falls
       below the leakage of the state after the edge plus 0.1% of the peak.
       Still edges keep the characteriser's 1%. An event that has not ended
       after three stops fails the run.
     - the power check at every point (Results, section Power check of our own)
   * - G61
     - If the side states came from the sidecar, the check would inherit the
       characteriser's choice of states.
     - medium
     - Adopted in the method's text. The side states of every cell come from
       its outputs' functions, and the method now says so.
     - ``a_sum_table_holds_every_state_and_carries_the_carry_where_it_moves``
   * - G62
     - The method did not state the report, the tests, the gate's place in CI
       or the cost on two cores.
     - medium
     - Adopted. The method, the README and Results now state them.
     - Results, section Power check of our own
   * - G63
     - ``hot_data_cold_conditions`` is caught by our check only because the
       sidecar gives a21oi_1 the 125 C point, which shows nothing of the
       comparison itself.
     - low
     - Partly adopted. The fault entry keeps the point check, since running
       on a library that does not stand for its point would weaken the
       design. A test relabels the 125 C library as -40 C in its text and
       sidecar, and the comparison must then miss on leakage.
     - ``hot_figures_under_cold_conditions_miss_the_leakage_bound``
   * - G64
     - ngspice's default abstol of 1 pA is near the 1 pW floor, and the step
       study left out fa_1.
     - low
     - Partly adopted. We kept abstol, since our leakage agrees with the
       characteriser's operating points, which are solved apart from it, to
       well inside the bound at every point. The step study now covers fa_1
       at tt_n40C_1v80 and nand3_4 at tt_125C_1v80.
     - Results, section Power check of our own

Faults found in the written libraries
-------------------------------------

These cases were found after the power check was built, by probing the written
libraries against ngspice runs of their own. The last was found by sign-off's
fault check.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G65
     - A window that ended with the output left mux2_2's X fall energy 7% low,
       and our check ended there too.
     - high
     - W waits for a quiet supply, and our check for a settled one.
     - ``mux2_2_x_fall_energy_holds_to_a_settled_supply``
   * - G66
     - Energy tables kept the kit's grid, so nand3_4's fall energy at
       tt_125C_1v80 read 12% high between grid points.
     - medium
     - Energy tables grow at half the bound.
     - ``nand3_4_y_fall_energy_holds_between_grid_points``
   * - G67
     - Without the kit's slew limit, OpenSTA never flagged the comparator's
       1.9 ns slews at tt_n40C_1v20.
     - low
     - Every pin carries 1.5 ns, and the variant is withheld.
     - ``the_comparator_at_the_cold_low_point_is_withheld_for_its_slews``
   * - G68
     - The energy growth check refused the library of ``energy_supply_scale``,
       so neither energy check saw an energy fault.
     - low
     - The characteriser is that fault's check, and ``energy_table_in_femtojoules``
       plants a unit fault after growth.
     - sign-off's fault check
