Characterisation method
=======================

We characterise each cell from its Magic extraction with C-only parasitics, at
one operating point at a time, with the combined sky130 device models that
sign-off also simulates. Every figure in a written library comes from our own
ngspice runs. The kit's tt_025C_1v80 library gives us only its header
(thresholds, slew derate, units) and each cell's index values, and the kit LEF
gives the area.

Decks
-----

A deck is built from the templates in ``decks/``. ``cell.sp`` holds the models,
the netlist, ``.temp``, the four supplies (VPWR, VPB, VGND and VNB as separate
sources), one pulse source per input and one load capacitor per output. Its
``.control`` block holds a list of runs, each filled from ``timing_run.sp``,
``leakage_run.sp`` or ``capacitance_run.sp``. A run sets the side inputs and the
load with ``alter``, simulates, prints one tagged line of values and ends with
``destroy all`` so that the vectors of earlier runs do not pile up. One ngspice
process serves one related pin of one cell at one point, so the models load
once for all its side states, edges and grid points.

A template field that is missing or left unused is an error, so a renamed field
can never leave a stale value in a deck.

Timing and energy
-----------------

The input is a straight ramp from rail to rail whose 20 to 80% time is the
table slew, so the ramp lasts slew / 0.6. Each transient starts from its own
operating point.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Ramp start
     - 10 ps
   * - Nominal output edge
     - 60 ps plus 20 ns per pF of load
   * - Maximum time step
     - 0.05 of the ramp or of the nominal edge, whichever is shorter
   * - Stop time
     - ramp plus eight slow edges, where the slow edge is the nominal one
       times (1.8 / VDD)^3 and times 1 + \|T - 25 C\| / 65 C
   * - Settled output
     - within 2% of VDD of the final rail at the stop time, else the cell fails

The nominal edge fits a weak cell. A strong cell such as nand3_4 drives a
much faster edge than that, and a step of 88 ps on a 385 ps output edge put its
20 to 80% slew 5% high at 125 C. We therefore check every run against the edge
that it measured. A run whose step is more than 0.1 of its measured output edge
runs again in a deck of its own with a step of 0.05 of that edge, and a rerun
that still misses the rule fails the cell. The run summary counts these points.

``uxtc step-check`` runs every arc of a cell at the smallest slew and every load
twice, at our step and at half of it. It fails when a delay moves by more than
0.5 ps. ``make test`` runs it on a21oi_1 and nand3_4 at tt_025C_1v80.

Delay is the 50% input to 50% output time. The transition is the 20 to 80%
output time divided by the derate. Both come from the slowest side state of
the arc at each grid point, so the slowest state can differ from point to
point. The sidecar JSON names the state that is slowest at most points, with
the spread of every other state.

Internal energy is VDD times the charge drawn from VPWR and VPB over the whole
window, less the leakage power times the window, less C VDD^2 when the output
rises. The leakage used is the mean of the states before and after the edge.
The falling edge's supply charge still grows slowly after the window closes,
because inner nodes of the stack settle slowly. Our second simulation of
a21oi_1 with a 3 ns window found the fall energy 3.5% higher than our table.

Leakage and capacitance
-----------------------

Leakage is the DC power that all sources deliver to the cell, supplies, wells
and inputs, from an operating point at gmin 1e-15. Every state is repeated at
gmin 1e-18, and a state that moves by more than 5% or 1 pW fails the cell.

Pin capacitance is the input charge over a full swing divided by VDD, rise and
fall apart. We measure it at the kit's fourth slew and fourth load for every
side state of the pin and write the mean over those states.

Grid growth
-----------

The index values are the kit's at tt_025C_1v80, at every point. After the 7 by 7
run we simulate the centre of every grid cell. Where the slowest state's value
at a centre differs from the bilinear value of the table by more than 2.5% or
1 ps, whichever is larger, the table gains a midpoint on one axis or on both.
We pick the axis by the curvature of the two neighbouring grid lines: the
second divided difference times h^2 / 8 is the bilinear error that the bend
along that axis alone would give. Both axes grow when both bends pass the rule.

Centres are simulated for every side state, not only for the state that set the
table, because the slowest state at a centre can be another one than at the
grid points around it. The new rows and columns run in decks of their own, so
the decks of the original grid keep their cache keys. After three rounds a table
that still misses a centre fails the cell. The sidecar keeps, per table, the
grown index values and the largest remaining centre error, in percent and in
nanoseconds. These two may come from different centres.

Job pool and cache
------------------

Decks run on a rayon pool of two workers by default. Each worker owns the run
folder ``build/run/wK``, whose ``.spiceinit`` sets ``num_threads=1``. The cache
key is a BLAKE3 hash of the deck text, the text of every file that it includes,
a digest of the combined model tree and the ngspice version line. An entry
holds only the tagged lines and is written to a temporary file and renamed. An
entry that does not parse is removed and its deck runs again. A failed measure,
a non-zero exit or an unparsed line fails the cell with the deck's path.

Parts still to come
-------------------

The rules below come from the second design review and bind the parts that are
not built yet.

* fa_1 switches two outputs in one transient. The load energy of every rising
  output is subtracted from the supply energy, and the rest is divided among
  the outputs that switch, so that OpenSTA's sum of internal power over the
  outputs counts the event once.
* An input edge that switches no output still draws supply charge, as A1_N of
  o2bb2ai_1 does with B1 and B2 low. Each input's edges are also simulated in
  the states where no output switches and are written as ``internal_power`` on
  the input pin with a ``when``. The own power check covers them too.
* The temperature study and the histograms name their reference point and the
  49 compared entries by the kit's own slew and load values, and look them up
  by value in each table, since a grown table's fourth index is another value.
