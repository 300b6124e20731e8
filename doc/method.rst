Characterisation method
=======================

We characterise each cell from its Magic extraction with C-only parasitics, at
one operating point at a time, with the combined sky130 device models that
sign-off also simulates. Every figure in a written library comes from our own
ngspice runs. The kit's tt_025C_1v80 library gives us only its header
(thresholds, slew derate, units) and each cell's index values, and the kit LEF
gives the area.

Circuit and runs
----------------

The templates in ``decks/`` hold plain SPICE text with named fields.
``cell.sp`` is the circuit of one cell point: the models, the netlist,
``.temp``, the four supplies (VPWR, VPB, VGND and VNB as separate sources), one
PWL source per input and one load capacitor per output. ``timing_run.sp``,
``still_run.sp`` and ``leakage_run.sp`` are runs, short lists of control
commands. A run sets every input level, the ramp, every load, the matrix
solver and ``option gmin``, ``reltol`` and ``itl1`` (with ``method=gear`` and
``trtol`` for transients), runs one analysis, prints one tagged line and ends with ``destroy
all``. Since a run sets everything that its result depends on, it gives the
same output whatever ran before it in the same ngspice process.

Every run sets ``itl1=1000`` (``DC_ITERATIONS``), ten times ngspice's default
number of Newton iterations for an operating point. This holds for the leakage
runs and for the operating point that starts each transient. The leakage runs
at gmin 1e-18 need it most, since ngspice turns to gmin and source stepping
only once Newton has used up its iterations. The test
``mux2_2_leakage_converges_at_the_cold_point`` holds that mux2_2's state with
A0 and A1 high and S low converges at tt_n40C_1v80.

Every run names its matrix solver. The leakage runs take KLU (``option klu``)
and the transients Sparse 1.3, ngspice's default. Under Sparse 1.3 the
operating point of a21oi_1 with every input high did not converge at gmin
1e-18 at tt_n40C_1v20, and the transient fallback gave a value far off the
1e-15 one. KLU converges it, which the test
``a21oi_1_leakage_converges_at_the_cold_low_point`` holds. We keep Sparse 1.3
for the transients so that the timing runs solve as before.

The circuit gives every node a 1e-18 S shunt to ground (``.option
rshunt=1e18``). The nodes between off devices in a series stack have no other
DC path, and at gmin 1e-18 Newton may not settle them. The shunt is the same
conductance as the gmin of the leakage check and far below the transients'
gmin of 1e-12. It stands in the circuit rather than in the leakage runs,
because ngspice cannot turn it off again within a process, so it would reach
the transients that follow a leakage run.

A template field that is missing or left unused is an error, so a renamed field
can never leave a stale value in a deck.

Sessions and the pool
---------------------

Runs go to a rayon pool of two workers by default (``-j N``). Each worker owns
the run folder ``build/run/wK``, whose ``.spiceinit`` sets ``num_threads=1``,
and keeps one ngspice process in pipe mode (``ngspice -p``) for the whole cell
point. The process sources the circuit once, so the combined models load once
per worker and cell point, and then takes one run at a time on its standard
input. The worker reads the output up to an end marker that names the run. We
do not use batch mode, which the specification names, because every batch run
would load the combined models again. A load alone took 5.3 to 6.5 s of CPU
time in our timing at 4d42649 (Results, section Model load).

The runs of a phase are handed out longest first, by their planned time points,
from one shared counter. Both workers therefore stay busy until the last run of
each phase, and the run summary prints their busy share: the CPU time of the
ngspice processes over the wall time times the workers.

The cache holds one entry per run, keyed by a BLAKE3 hash of the circuit text,
the run text, the included netlist, the ngspice version line and the model
file with every file that it reaches through ``.include`` or ``.lib``. A cell
point whose runs are all cached starts no ngspice process. An entry holds the
tagged lines, is written to a temporary file and renamed, and is removed and
run again when it does not parse.

A failed measure, a missing or garbled tagged line, a transient that stops
before its stop time, and an operating point that ngspice found only by its
transient fallback after gmin and source stepping failed, each fail the cell.
The failed run is written out as a deck that ``ngspice -b`` runs on its own
(the circuit with the run in its ``.control`` block), and the error names it.

Timing and energy
-----------------

The input is a straight ramp from rail to rail whose 20 to 80% time is the
table slew, so the ramp lasts slew / 0.6. It starts at 10 ps and is written as
a PWL of 16 segments. ngspice puts a breakpoint at every corner, which gives a
slow ramp time points along its whole length while the maximum step follows
the output edge.

The output edge E of a run is its 20 to 80% output time divided by 0.6, the
rail-to-rail time of a straight edge with the same slope.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Maximum time step
     - 0.015 of the estimated E, with ngspice's own step control below it
   * - Integration
     - gear
   * - Window end W
     - the latest of the ramp's end, the last slew threshold crossing plus
       3 E, the last time the VPWR and VPB current falls through 1% of its
       peak, and 0.25 ns
   * - Stop time
     - 1.2 times the estimated W
   * - gmin
     - 1e-12, set in every transient
   * - Truncation error control
     - ``reltol=1e-4`` and ``trtol=1``, set in every transient
   * - Newton iterations
     - ``itl1=1000``, set in every run

We integrate with gear, which damps the ringing that the trapezoidal rule can
leave in the supply current after a fast edge, so that the supply charge stays
steady as the step changes.

ngspice's own truncation error control is tightened below its defaults
(``reltol=1e-3``, ``trtol=7``). In a two-stage cell such as mux2_2 or clkbuf_8,
the inner node switches fast while a large load keeps the output edge slow, so
the maximum step that follows the output is far too long for the inner edge.
The probe deck ``tests/cases/review/mux2_2_truncation.sp`` simulates mux2_2's
A1 rise at tt_n40C_1v80 (0.01 ns, 0.30 pF). Run by ``ngspice -b`` in its folder
at 4d42649, it gave internal energies of 15.56, 14.66 and 14.78 fJ at maximum
steps of 37, 18.5 and 9 ps with the defaults, and 14.92, 14.93 and 14.92 fJ
with ``reltol=1e-4`` and ``trtol=1``. The tighter control took 8% more time
points at 37 ps and 1% more at 9 ps (Results, section Probe decks). The leakage
runs set ``reltol=1e-3`` themselves, so that a transient before them leaves no
tighter value behind.

The run computes W in ngspice from its own crossings and supply current, and
integrates the VPWR, VPB and input source charges from 0 to W. We compute W
again from the printed crossings and quiet time, and fail the cell when the two
disagree.

W waits for the supply current because an output edge can end before the cell
stops drawing charge. At a light load the output of mux2_2 falls fast while its
first stage still pulls its node up through two series PMOS devices, so a
window of three output edges would end while the cell still draws charge. The
quiet share is that of the input-pin tables. The current after an edge of a
stacked cell does not settle fully within a useful window, since a stack node
keeps drawing a small charge, and 1% of the peak leaves that creep out. The
test ``mux2_2_x_fall_energy_holds_to_a_settled_supply`` runs X falling from A1
of mux2_2 at tt_025C_1v80, at the kit's first slew and load, in both states of
A0 until the current falls through 0.1% of its peak, and holds the entry to it
within 5% or 1 fJ.

Each run is judged against the edge and window that it measured, the window
first. The window is too short when W lies past the stop time, when the
output has not passed its last slew threshold by then, or when the supply
current is still above 1% of its peak at the stop. The step is too coarse
when it exceeds 1.1 times 0.015 of the measured E. A run that misses either
rule runs again, up to two times.

* After a short window, the rerun keeps the finer of the old step and 0.015 of
  the measured E, and its stop is 1.2 times the measured W.
* After an output that never crossed or a supply current that is not yet
  quiet, the rerun keeps the old step and takes four times the old stop, since
  there is no W to scale.
* After a coarse step with a window that fits, the rerun takes 0.015 of the
  measured E as its step and keeps the old stop.

A second rerun that misses either rule fails the cell with its deck, naming the
rule. One rerun was not enough for the still edge of B2 rising on o2bb2ai_1 at
tt_n40C_1v20. Its finer step shortened the measured event from 247 ps to 221 ps,
so the step of the first rerun was itself too coarse for the new event.

In a run that measures two outputs, E is the shorter of their edges and W the
later of their window ends. The run summary counts both kinds of rerun and every
time point.

Delay is the 50% input to 50% output time, and the transition is the 20 to 80%
output time divided by the derate. Each threshold comes from the kit's header
for its own edge. The input edge gives the input's delay threshold and the slew
thresholds that set the ramp's length, and each output edge gives that output's
delay threshold, slew thresholds and the span that turns its transition into
its edge E. sky130's thresholds are the same for both edges, so this matters
only for a kit whose rise and fall thresholds differ, and a unit test holds it
on a header with 40% rise and 60% fall delay thresholds. At each grid point the
delay is that of the slowest side state of the arc, and the transition is the
largest over the side states, so that each table is the worst over the states.
The slowest state can differ from point to point. Where it changes, the
transition of that one state would step, and no midpoint of the grid growth can
follow a step, so a table that took the transition of the slowest state could
miss the growth rule in every round. The sidecar JSON names the state that set
the delay of most entries and the one that set most transitions, which can
differ, with the spread of every state and the count of entries whose delay and
whose transition each state set.

An arc whose output moves either way, such as S to X of mux2_2, is written as
two timing groups, one ``positive_unate`` and one ``negative_unate``, as the kit
does. Each takes the slowest of the side states that give its own sense.

Each of these two groups names its side states in a ``when`` and an
``sdf_cond``, as ``!A0&A1`` and ``A0 == 1'b0 && A1 == 1'b1`` for the positive
group of S. Where a sense rests on several states, as each sense of A, B and CIN
to SUM of fa_1 does, ``when`` joins the states by OR, as ``!A&!B|A&B`` for CIN,
and ``sdf_cond`` joins one parenthesised term per state by ``||``. Without a
condition, OpenSTA's ``write_sdf`` writes two IOPATH lines on the same ports,
and on read-back the second overwrites the first. With ``sdf_cond`` it writes
each line inside a COND of that text, and ``read_sdf`` matches the text against
the library, so both senses keep their own delays. The test
``both_senses_of_mux2_2_survive_the_sdf_read_back_only_with_their_conditions``
reads back the SDF of one mux2_2 from the committed file, where both arrivals at
X stay within 0.1%, and from a copy without the conditions, where the fall
arrival moves by more than 10%.

A unate arc carries no condition. The reader refuses a non-unate group without
both attributes, an ``sdf_cond`` that names other states than its ``when``, and
a condition on a unate arc. The merge also refuses a condition whose states
differ from those that the sidecar gives for the group's tables.

The internal energy of an output is written as one ``internal_power`` group per
related pin. Each of its two tables starts on the kit's grid of that output and
grows by the energy rule of the section Grid growth. Each entry is the mean
over every side state of the pin that switches the output in that edge, of
either sense. OpenSTA knows no side state. It weighs the groups of an output by
each related pin's activity and Boolean difference, and gives every group of
one related pin the full weight of that pin, so two groups for S of mux2_2
would count S twice. The mean over the states is also what that weighting
assumes. The energy of the slowest state would be biased instead, and would
follow whichever state was slower by a fraction of a picosecond.

Internal energy is VDD times the charge drawn from VPWR and VPB up to W, less
the leakage power times W, less C VDD^2 when the output rises. The leakage used
is the mean of the states before and after the edge. A table entry is the mean
of this energy over the side states, as set out below. The tail beyond the window
is measured once per table at the kit's fourth slew and fourth load, in the
state that set that entry, by one run to ten times W. The sidecar reports the
energy between W and 10 W and its share of the internal energy of the whole
event in that state, without a gate. Where the pin has one side state, as A1 of
a21oi_1 has, that is the share of the table entry itself.

Cells with two outputs
----------------------

fa_1 has two outputs, and an edge of one input can switch both. With B high
and CIN low, a rising A makes COUT rise and SUM fall. Each side state of an
input is listed once for every output that it switches, so A, B and CIN each
have six entries over their four side states. Each timing table (output,
related pin, sense and edge) takes the slowest of its own entries, so COUT's
table and SUM's table can rest on different states at the same point.

A run of one output's table sweeps that output's load and holds every other
output at a fixed load, the smallest of that output's own index in the kit
(0.5 fF on COUT and on SUM). The run measures every output that the edge
switches. Its maximum step follows the shortest of their edges, its window
ends at the latest of their window ends, and each of them must cross both slew
thresholds and settle at its rail. A run in which an output that should switch
stays still fails the cell with its deck, as does any other broken rule.

A heavier COUT makes SUM switch sooner, so the smallest load gives SUM's tables
the slower case. The second simulation
``fa_1_delay_moves_little_with_the_other_outputs_load`` moves the other output
to the last load of its index at tt_025C_1v80, with A rising at 0.122 ns, B low
and CIN high. Run at 4d42649, it printed that COUT's rise delay moved by
-0.002% with SUM at 155.6 fF, and SUM's fall delay by -1.148% with COUT at
156.6 fF (Results, section fa_1 checks). Sign-off loads both outputs alike,
and its largest error over fa_1's delay and slew items was 2.16% on the
libraries of 33d2ea5 (Results, section Accuracy against sign-off). The light
load costs time, since the light output's fast edge sets the step of every
run. ``uxtc characterize --point tt_025C_1v80 --cell fa_1 -j 4`` took 1,350 s
of ngspice CPU time with the sources of 33d2ea5.

The supply energy of such an event belongs to both outputs, and OpenSTA adds
the internal power of every output pin that switches, so the event must count
once over the tables. We subtract the leakage and the load energy of every
output that rises, which leaves the event's internal energy. The probe deck
``tests/cases/review/fa_1_rise.sp`` (25 C, 10 fF on each output), run by
``ngspice -b`` at 4d42649, draws 49.8 fJ for A rising with B high and CIN low.
Less C VDD^2 of COUT's rising load, 32.4 fJ, that leaves 17.4 fJ of internal
energy for the two outputs together.

An entry of an output's table is the mean internal energy of the side states in
which the pin switches that output alone. SUM switches alone in two of the
four states of each input, so its tables take those two. COUT never switches
alone, so each entry of COUT's tables is the mean over its states of the
event's energy less SUM's entry for the same pin and edge at SUM's fixed load.
SUM's rising table from A holds four events, two of which also make COUT fall.
Over them OpenSTA counts SUM's entry plus half of COUT's, which with the entries
above is the mean energy of the four. COUT's falling table holds the two shared
events, where OpenSTA counts both entries, which is again their mean energy.
Both outputs' tables thus add up to the events on the mean over the states that
each table holds, which is what our power check holds them to.
Before d8958f0 we divided a shared event evenly. SUM's tables then held the
mean of their four events, but on the libraries of 7a3a5dd our power check, in
its first form before 96003a4, found that COUT's and SUM's tables from A at the
first cell of tt_025C_1v80 added up to 23.9 fJ against 16.4 fJ in ngspice for
COUT's rising events and 30.4 against 38.4 fJ for its falling ones.
A cell whose every output
switches alone in some state keeps the first rule for all of them, and a table
without such a state whose other output has none either fails the cell.
The tails in the sidecar are those of the whole event.

The test ``fa_1_internal_energy_in_opensta_matches_ngspice`` holds the split to
OpenSTA. ``tests/cases/opensta/fa_1_energy.tcl`` powers a one-cell netlist with the
committed tt_025C_1v80 library, one input toggling once per 10 ns period with a
0.1 ns slew, the other inputs held by an activity of 0 and a duty of 1 or 0,
and 10 fF on each output. OpenSTA takes the mean of a rising and a falling
toggle, so each ngspice deck runs one of each and integrates the supply power
itself. The test also holds OpenSTA's switching power to the outputs that
toggle, which shows that it took the held inputs as set. The event of the
specification, A toggling with B high and CIN low, must agree within 5% or
1 fJ, and so must A toggling with B and CIN low and CIN toggling with A and B
high. The last was a listed miss while a shared event was divided evenly
(13.31 against 12.26 fJ at 33d2ea5). The figures with the present split are in
Results, section fa_1 checks.

Edges that switch no output
---------------------------

An input edge can leave every output still and yet draw supply charge, as S of
mux2_2 does with A0 and A1 low, where the inverted select node switches. For
each input we list the states of the other inputs under which no output's
Boolean difference with respect to that input is true, and simulate both edges
of the input in each such state over the kit's slew index of the cell, with
1 fF on every output. The energy is written as ``internal_power`` on the input
pin, one group per state with that state as its ``when`` and a table over the
input slew alone, as the kit writes input-pin power. OpenSTA weighs each group
by the probability of its ``when``.

There is no output edge to set the step and window, so the supply current sets
them. The window ends at the latest of the ramp's end, the last time the
magnitude of the VPWR and VPB current falls through 1% of its peak, and 0.25 ns.
The maximum step is 0.015 of the time from the start of the ramp to the later
of the ramp's end and that quiet time. The internal energy is VDD times the
charge drawn from VPWR and VPB up to the window's end, less the mean leakage of
the states before and after the edge times the window. Pilots from a stop of the
ramp plus 20 ns find the quiet time first. A run whose current is still above
1% of its peak at the stop runs again with four times the stop, and the step
and window rules rerun a point as for the timing tables. An output that moves
by more than half the supply during such a run, or ends more than 2% of the
supply away from its level, fails the cell, since the edge then switches it.

The quiet time is a definition, and the energy still creeps on after it, since
a stack node keeps drawing charge. The probe deck
``tests/cases/review/o2bb2ai_1_quiet.sp`` simulates o2bb2ai_1's A1_N fall with
A2_N high and B1 and B2 low at tt_n40C_1v20 (0.01 ns). Run by ``ngspice -b`` at
4d42649, its supply energy up to the quiet time at 1% of the peak current was
5.10 fJ, and 5.33 fJ at 0.1%. We report no tail for these tables.

A rising input often gives a negative energy: charge that the input pushes
through the gate capacitance flows back into VPWR, and the falling edge draws
it again. The kit's input-pin tables show the same signs, negative for the
rising edge and positive for the falling one, as A0 of mux2_2 does in the
kit's tt_025C_1v80 library.

Estimates of the edge and window
--------------------------------

The step and stop of a run come from an estimate of its edge and window.

1. Pilots. At the smallest and the largest slew of each load, for every side
   state and input edge, a pilot runs with a coarse step (stop / 200, or an
   eighth of its measured edge when that is finer) from a stop of the ramp plus
   20 ns. It repeats, four times at most, until its window fits and its step is
   at most a quarter of its edge. Pilot values go into no table. A pilot that
   runs out of tries fails the cell.
2. Grid. Each point of the kit's 7 by 7 grid takes the interpolation in slew
   between the two pilots of its load.
3. Centres and grown points. Each takes the bilinear interpolation between the
   corners of the measured grid cell that holds it.

An estimated edge is taken at 0.95 of the interpolated one, so that the step
errs fine. We interpolate rather than take the shortest edge and latest window
of the corners, which would cost the centre runs more time points than they
need.

Step check
----------

``uxtc step-check`` runs every side state of every arc at the four corners of
the kit's grid (smallest and largest slew and load), at the coarsest step that a
table run accepts (1.1 times 0.015 of the measured E) and at half of it, with
one stop. It fails when a delay or slew moves by more than 0.5 ps or 0.1%, or an
internal energy by more than 1% or 0.2 fJ, whichever is larger in each case. The
relative parts are needed because ngspice's own step control scatters a delay of
several nanoseconds by more than the absolute part, whatever the maximum step.
The check takes leakage at gmin 1e-15 alone, since it only subtracts the same
leakage in both runs.

Edges that switch no output are checked the same way at the smallest and largest
slew, for their energy alone. ``make test`` runs the check on a21oi_1, nand3_4
and mux2_2 at the three 1.80 V points and at tt_n40C_1v20 (``STEP_CELLS`` and
``STEP_POINTS`` in the Makefile). mux2_2 is there as a two-stage cell, whose
fast inner edge set the tighter truncation error control.

Leakage and capacitance
-----------------------

Leakage is the DC power that all sources deliver to the cell, supplies, wells
and inputs, from an operating point at gmin 1e-15. Every state is repeated at
gmin 1e-18, and a state that moves by more than 5% or 1 pW fails the cell. With
A, B and CIN high every PMOS device of fa_1 is off, and the four nodes between
them in the series stacks kept Newton from converging at gmin 1e-18 at
tt_n40C_1v80. ngspice's fallback then printed about 1 uW against 12.24 pW at
gmin 1e-15 (Results, section fa_1 checks). The node shunt mends this state,
which the test ``fa_1_leakage_converges_at_the_cold_point_with_the_shunt``
holds. At tt_n40C_1v20 the same state still does not converge with the shunt
and KLU. There ngspice's fallback prints 0.351 uW against 40.06 fW at gmin
1e-15, so fa_1 is left out at that point
(``fa_1_cold_low_leakage_fails_with_the_deck``).

Pin capacitance is the input charge over a full swing divided by VDD, rise and
fall apart. We take it from the timing runs at the kit's fourth slew and fourth
load, for every side state of the pin, and write the mean over those states.

Grid growth
-----------

The index values are the kit's at tt_025C_1v80, at every point. After the 7 by 7
run we simulate the centre of every grid cell. Where the table entry at a
centre, formed over the side states as at the grid points, differs from the
bilinear value of the table by more than 2.5% or
1 ps, whichever is larger, the table gains a midpoint on one axis or on both.
We pick the axis by the curvature of the two neighbouring grid lines: the
second divided difference times h^2 / 8 is the bilinear error that the bend
along that axis alone would give. Both axes grow when both bends pass the rule.

Centres are simulated for every side state, not only for the state that set the
table, because the slowest state at a centre can be another one than at the grid
points around it. Every run has its own cache entry, so a grown row or column
leaves the entries of the original grid as they were.

After three rounds a table that still misses a centre fails the cell. The
sidecar keeps, per table, the grown index values and the largest remaining
centre error, in percent and in nanoseconds. These two may come from different
centres.

The energy tables grow apart from the timing tables, since one energy table
takes the mean over the side states of both senses and its bends lie elsewhere.
Each ``rise_power`` and ``fall_power`` table of an output and related pin
starts on the kit's grid and gains midpoints by the same curvature rule, where
the entry at a centre, formed as at the grid points, differs from the bilinear
value by more than 2.5% or 0.5 fJ, whichever is larger. That is half of the
specification's bound of 5% or 1 fJ, since a grid cell's centre is not its
worst place. Every index keeps the kit's range and every kit value. The runs at
new points take their edge and window estimates from the measured cells of the
timing tables. After three rounds an energy table that still misses a centre
fails the cell, and the sidecar keeps its grown index and largest centre error
in percent and in femtojoules under ``power_tables``.

The energy bends in both slew and load in the last intervals of some tables,
as in nand3_4's Y fall table from A at tt_125C_1v80. The test
``nand3_4_y_fall_energy_holds_between_grid_points`` reads that table as OpenSTA
does at 1.245 ns, 0.7 of the way into the last slew interval, and 246 fF, and
holds it within 5% or 1 fJ of a deck that runs the edge until its supply
current settles.

Committed libraries
-------------------

Every per-cell file is characterised afresh by ``make liberty`` and committed
in ``liberty/POINT/``. Before a per-cell library is kept, our reader reads the
written text back, and the cell that it reads must equal the model within the
eight written digits, with a header that matches the kit's. A value that is not
finite fails the cell point with the cell and the table that hold it, so no NaN
or infinity reaches a file. Each file is written to a temporary file and
renamed, so a killed run never leaves a file that looks whole.

The sidecar carries two BLAKE3 digests. The first covers what shaped the
library: the sources of the characteriser and of the modules that it runs
through (``characterize``, ``spice``, ``liberty``, ``model``, ``function``,
``kit``, ``config`` and ``digest``, hashed when the crate is built), the deck
templates that the characteriser fills, the configuration files and the cell's
netlist. The stages that only read libraries keep their code and their deck
templates outside it, so a change there leaves every committed library valid,
while a change to a shared module makes them stale by design. The second digest
covers the per-cell Liberty text itself, so an edited file is found too.

CI characterises a fixed sample afresh, a21oi_1 and mux2_2 at tt_025C_1v80 and
tt_n40C_1v20, and sign-off's rebuilt check holds the sample's committed files to
the fresh ones. ``uxtc check-inputs`` runs as its own step of CI on every other
committed file that the merges take. It recomputes the first digest from the
tree and the second from the file, and fails naming each file that another tree
made or that was edited. ``uxtc merge`` checks the second digest of every file
that it takes, reads every number that Liberty defines as one, and fails naming
the file and line of a value that is not a number. The merged text is read back
and held to the cells and to the kit's header in the same way. A fault build
plants a patch that changes the tree's first digest, so it merges with ``uxtc
merge`` directly and never through ``check-inputs``.

A change to the method, a deck or a netlist thus fails CI until ``make liberty``
has written every file again. Where the change leaves every run text as it was,
every run comes from the cache.

Designs
-------

Three combinational designs in ``tests/cases/designs/`` carry the libraries
into synthesis and timing. The ripple adder is an 8-bit add and subtract unit
that instantiates fa_1 for every bit, since ABC does not map cells with two
outputs, and its ``subtract`` input drives nine loads through a clkbuf_8. The
mux tree decodes 16 requests by priority into a 4-bit select, which drives four
levels of mux2_2 through one clkbuf_8 a bit. It instantiates mux2_2, so that
every variant times the non-unate S arcs. The comparator is an 8-bit ripple of
and-or steps, and its mapping must use a21oi_1 and o2bb2ai_1 wherever the
library has them.

``uxtc designs`` takes every design to every merged library. A design whose
library lacks a cell that its RTL instantiates, or inv_1 or nand2_1, without
which ABC stops, is withheld there and must stand on the pending list by name.
Every other pair is mapped by Yosys and ABC with ``scripts/map.tcl``, and the
mapped netlist may hold only cell instances of that library and plain
connections. ``scripts/equiv.tcl`` then proves it equal to the RTL, with the
library's cells read as functional models, and only a proof passes. Both sides
of the adder's proof read the same fa_1 model, so a miswired carry in the RTL or
a wrong SUM function would pass it. The adder's mapping is therefore also proved
equal to a behavioural reference in ``tests/cases/designs/reference/``, which
instantiates no cell.

``scripts/sta_time.tcl`` times the variant in OpenSTA with a virtual clock, a
0.1 ns input transition and 10 fF on every output, counts the cells on the
critical path, which must be six or more, and writes the SDF. The merged
libraries carry the kit's ``default_max_transition`` of 1.5 ns in their header
and a ``max_transition`` on every pin, beside the ``max_capacitance`` of each
output, since OpenSTA checks no slew that the library does not limit. A pin past
its ``max_capacitance`` or ``max_transition`` withholds the variant, since
OpenSTA would extrapolate the table there without a warning. The select bits of
the mux tree have their clkbuf_8 for that reason, since a cell of the encoder
would otherwise drive up to 32 mux inputs.

OpenSTA prints its count of such pins, and ``report_check_types -violators``
lists each of them with its value and limit. We read that list line by line,
and a line that we cannot read fails the variant, as does a list that holds
another number of pins than the count or a pin within its limit. A variant
withheld this way leaves ``build/designs/DESIGN/POINT.withheld`` in place of
its netlist and SDF. The record holds the digest of the library and each pin
with its value and limit. ``uxtc paths`` takes the record as the design step's
verdict and refuses it where the library has changed since. The pending row of
such a variant must name each pin and its value to three decimals of a
nanosecond, or one decimal of a femtofarad. The comparator is withheld at
tt_n40C_1v20 for the slews of three pins (Results, section Designs).

A fresh OpenSTA reads the SDF back with ``scripts/sta_read_sdf.tcl``, and the
latest arrival at every output, rise and fall apart, must stay within 0.1%. We
hold every output rather than the critical one, because the adder's critical
path runs through COUT alone while a lost sense of fa_1's SUM arc shows only at
the sum outputs. Any line that OpenSTA
prints besides our own, a warning among them, fails the variant.

Yosys keeps its reading of a library for ABC in a cache keyed by the path and
the file's time, and a library written again at the same path was mapped with
the old cells. ``scripts/map.tcl`` therefore turns that cache off.

Timed paths
-----------

``uxtc paths`` shows that OpenSTA's path timing on our libraries follows
transistor-level paths. For every design and point where the design is
mapped, ``scripts/sta_paths.tcl`` has OpenSTA report the longest path to each
of up to 20 endpoints, in the text format of ``report_checks`` with the slew,
cap and input pin fields, since the JSON format has no rise and fall marks.
The same run lists every instance, port and net that OpenSTA linked. A nom
parser reads the report, and a line that it cannot read fails the run, as does
a report cut short or one whose times do not add up. We keep the two longest
paths of six stages or more, and a mapped design without one fails.

OpenSTA keeps one slew per pin, the worst over all arcs into it, while a deck
switches only the path's own input. ``scripts/sta_retime.tcl`` therefore times
each kept path again with ``set_disable_timing`` on every other arc into each
of its stages, naming the rise or fall of every pin on the path, and the
retimed report must hold exactly those pins and marks. At a non-unate stage,
mux2_2's S or fa_1's SUM, the other sense of the same pin pair cannot be
disabled apart, so its slew stays merged into the retimed one.

Each kept path becomes one deck from ``decks/paths/path.sp``, ``path_run.sp``
and ``path_crossing.sp``, with the characteriser's circuit options, node shunt,
``.temp``, supplies and transient options. Every stage is an instance of its
cell's extracted netlist. Its side inputs are tied to the rails in the state
that the sidecar names for the delay of that arc, sense and edge, and the
sidecar's state list for the table must be the one that the cell's function
sensitises. Every other cell pin on a path net, the input's and the endpoint's
included, gets an instance of its cell. Its other inputs are tied to the levels
that hold the most of its outputs still whatever the path does, and where no
levels can (an inverter, two of its inputs on the path, or fa_1's SUM) the
output switches. Each such output, and each other output of a stage, carries
the mean pin capacitance of its own net's loads and 10 fF for an output port.
Wires are ideal in both tools.

Every output port on a path net carries the ``set_load`` of
``scripts/sta_constraints.tcl``, whichever stage drives the net. In the ripple
adder, ``carry[8]`` drives the port ``cout`` as well as the overflow logic, so
the overflow paths hold 10 fF on that middle net. Once the deck's text is
filled, the load check reads it back. For each path node it adds the Liberty
capacitance of every cell input that an instance line ties to the node, for the
net's own edge, and every capacitor from the node to ground. The sum must equal
the Cap column of OpenSTA's report to 2e-6 pF, so a dropped instance or
capacitor fails the deck. Any other element on a path node, a capacitor to
another node, or a path node without exactly one driver fails it too.

The input is a straight ramp at the transition that OpenSTA reports at the
input port on the path's first line, and that figure must lie within 1% of the
constraints' ``set_input_transition``. The measured input transition of the run
must then lie within 1% of it. The constraints are read line by line. Besides
comments, only the clock, an input delay of 0 on that clock, the output delay,
one ``set_input_transition`` and one ``set_load`` on all inputs or outputs are
read, and any other line fails, since a per-port transition or load would make
OpenSTA time another boundary than the deck's. A line that Tcl would continue
past a trailing backslash, or that holds two commands, fails as well.

The step is 1.5% of the fastest rail-to-rail edge in either report, and a deck
whose measured edges ask for a finer step runs once more at that step. The
deck stops 1.5 arrivals and 1 ns after the ramp, and every path net must then
lie within 2% of its rail. The path delay runs from the input's 50% crossing to
the endpoint's, and each stage's delay between the crossings of its nets. The
decks run one a worker in the characteriser's pool and share its cache.

The gate holds ngspice's delay within 10% of the retimed arrival, either way,
and the ordinary arrival may not lie more than 10% below ngspice. A miss fails
``uxtc paths`` and so CI, and a pending row for the timed paths fails it too.
Our goal is 5%.

A stage error is the retimed stage delay less ngspice's, as a share of the
retimed stage delay, so that a path's retimed error is the mean of its stage
errors weighted by their retimed delays. Whole paths pass partly because stage
errors cancel, so the report gives each path's worst stage and, per point, the
median absolute stage error and the worst stage over every stage of every kept
path. A stage that two kept paths share counts once for each. A stage whose
retimed delay is not positive fails the run, since its share would read with
the wrong sign.

Power check of our own
----------------------

``uxtc verify-power --point P`` holds the leakage and internal energy of every
cell in the merged library of a point to our own ngspice runs, within 5% or
1 pW and 5% or 1 fJ, whichever is larger. Sign-off compares these figures only
within a factor of 1.35. The check reads the library through our reader,
refuses one that does not stand for its point, and simulates with templates of
its own in ``decks/power/``, which lie outside the library digest. It shares
the pool, the cache and the one thread a run with the characteriser, and no
conversion of a figure.

=====================  ============================================================
figure                 our own run
=====================  ============================================================
``leakage_power``      a static transient of 20 ns at gmin 1e-15 in the group's
                       ``when`` state, the power of all sources averaged from 10 ns
``cell_leakage_power`` the mean of those runs over every input state
output energy          one input edge at a place of the table, for every side state
                       that the table averages, the mean of the events' energies
input-pin energy       the input edge in the group's ``when`` state at the same
                       places along the slew, with every output still
=====================  ============================================================

The switch from the operating point to a transient disturbs the first 0.2 ns
of a static run by some hundred pW at -40 C, so the leakage run averages its
second half only. Every input state must stand once among the ``leakage_power``
groups, since ``cell_leakage_power`` is their mean.

The places of a table are the geometric centres of its first grid cell, a
middle one and its last one, and the library's figure there is read through our
interpolation. An event's energy is ngspice's own integral of v times i of VPWR
and VPB up to the event's end T, less the mean leakage of the states before and
after times T, less C VDD^2 of every rising output's load. For an output edge,
T is the latest of the ramp's end, three full edges past the last slew crossing
of every switching output, 0.25 ns, and the last time the supply current falls
below the leakage current of the state after the edge plus 0.1% of its peak.
The characteriser's window stops at 1% of the peak, so T runs on past it and
our figure holds every charge that the cell draws until its supply has settled.
The level stands on the leakage, since at a hot point a slow edge's peak is
small, and the leakage could otherwise hold the current above 0.1% of it. A
check that ended at the characteriser's W would agree with the tables by
construction, whatever that window cut off. The first stop lies 2 ns past the
ramp's end or past 1.25 times the window's end that the library's own delay and
transition tables give, whichever is later. A run whose T lies past its stop,
or whose current has not settled by then, runs again with a stop four times
longer, three times at most, and then fails. The library's tables set only the
stop, so a wrong table costs a second run and never a figure. The deck's
maximum step is a sixteenth of the ramp or 4 ps, whichever is smaller.

An edge that switches no output ends as in the characteriser, at the latest of
the ramp's end, 0.25 ns and the last time its current falls below 1% of its
peak. After its small peak such an edge can draw a stack node's creep for
nanoseconds, which the method leaves out, and 0.1% would take that creep in. So
our check of the input-pin tables repeats the characteriser's definition of
their window and could not see a window that cut such an edge short.

We checked this step against half of it (a thirty-second of the ramp or 2 ps)
in a scratch copy of ab98d1c. There ``uxtc verify-power --point tt_n40C_1v80
--cell fa_1 -j 4`` moved no energy by more than 0.018 fJ, and ``--point
tt_125C_1v80 --cell nand3_4`` none by more than 0.080 fJ (Results, section
Power check of our own).

A table stands for the side states in which its output switches alone where
it has any, and for all of its states otherwise. An event that switches both
outputs of fa_1 is held as OpenSTA counts it, as the sum of both outputs'
tables at their own loads, and the check compares the mean of those sums over
the table's events with the mean of the events' energies. So SUM's tables are
held to the events of SUM alone, and COUT's tables with SUM's to the shared
events. A table with shared events is checked at the same grid cell of each
output, and also with this output at its first cell and the other at its last,
and the reverse. The side states of every cell come from its outputs'
functions, not from the sidecar. Every output must have a group of every pin
that switches it, and every input pin one group for each state of the other
inputs in which it switches no output. A missing, doubled or switching group
fails the cell before any run.

A check misses when its figure is off the bound, and a class fails when any of
its checks misses. Each point writes ``build/power/POINT.json`` with every
check and prints the worst check of each cell, and a miss fails the command
with a line that names the cell, table and place. CI runs the check at every
point with a library (``make verify-power``). The check is an accuracy gate, so
it refuses to run while the pending list holds a row for it. ``uxtc accuracy``
writes ``reports/accuracy.md`` from the points' results and sign-off's
``report.json``.

Sign-off plants the faults ``hot_data_cold_conditions`` and
``energy_table_in_femtojoules`` twice, once for its arcs check and once for
ours. Our check refuses the first library because its sidecar gives a21oi_1 the
125 C point, and finds the second one's energies a thousand times too large.
The fault ``energy_supply_scale`` of the specification never reaches a library,
since the growth check of the energy tables refuses it in the characteriser.

Inputs of the later steps
-------------------------

``uxtc designs`` and ``uxtc paths`` take their points from
``config/points.toml`` and the merged library ``POINT.lib`` of each from the
library folder. Each step refuses a library that does not stand for its point,
where the ``default_operating_conditions``, the voltage and temperature of that
``operating_conditions`` group, ``nom_voltage``, ``nom_temperature`` or the
point of any cell in the sidecar differ from the point's own. A library of the
125 C point saved as ``tt_025C_1v80.lib`` is thus refused rather than timed as
the 25 C one.

A variant of the design step first removes the netlist, SDF and mapping record
of an earlier run at its point. Only a variant that passes every check writes
its record, which holds the BLAKE3 digests of the library text and of the
mapped netlist. The path step refuses a netlist without a record, one mapped
from another library text, and one changed since it was mapped, and in the
Makefile the paths target depends on the designs report, which is the mapping's
target. A design that the path step withholds must stand on the pending list
under the design step's ``uxtc-designs:DESIGN/POINT`` row, and the step fails
naming the row and the cells that the library lacks.

Parts still to come
-------------------

The rules below come from the second reading of the plan in the Design review
and bind the parts that are not built yet.

* The temperature study and the histograms name their reference point and the
  49 compared entries by the kit's own slew and load values, and look them up
  by value in each table, since a grown table's fourth index is another value.
