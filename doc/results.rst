Results
=======

This document collects the figures of our runs. Each section opens with the run
that made its figures, by the commit whose sources it used and the command. A
figure whose run we cannot name is not kept here.

Libraries
---------

Each cell point is one per-cell Liberty file with its sidecar in
``liberty/POINT/``. We counted the groups in the committed files of ed6d1f9,
the timing and ``internal_power`` groups with

.. code-block:: sh

   awk '/direction : "input"/ {input = 1} /direction : "output"/ {input = 0}
        /timing \(\)/ {timing++} /internal_power \(\)/ {if (input) pin++; else out++}
        END {print timing + 0, out + 0, pin + 0}' liberty/POINT/sky130_fd_sc_hd__CELL.lib

and the side states from the sidecar with

.. code-block:: sh

   jq '[.tables[] | .related_pin as $p | .states[] | [$p, .state]] | unique | length'

The counts are the same at all six points, and fa_1 has no library at
tt_n40C_1v20. The last three columns count
groups, ``timing`` groups and the ``internal_power`` groups of the output pins
and of the input pins.

=========  ===========  ======================  ============  ===============
cell       side states  timing                  output power  input-pin power
=========  ===========  ======================  ============  ===============
a21oi_1    5            3                       3             7
mux2_2     6            4 (S in both senses)    3             6
fa_1       12 (18)      9 (COUT 3, SUM 6 in     6             0
                        both senses)
nand3_4    3            3                       3             9
o2bb2ai_1  12           4                       4             20
clkbuf_8   1            1                       1             0
inv_1      1            1                       1             0
nand2_1    2            2                       2             2
=========  ===========  ======================  ============  ===============

fa_1 lists each of its 12 side states once for every output that the state
switches, 18 entries in all.

The input-pin groups hold the energy of input edges that switch no output, one
group for each state of the other inputs, with that state as ``when``.
clkbuf_8, inv_1 and fa_1 have none, since every edge of their inputs switches
an output.

The delay and the transition of a table can rest on different side states, and
the sidecar names both. In the committed tt_025C_1v80 sidecars of 4d42649, 13
of the 54 tables name another state for the transition than for the delay,
seven of fa_1's 18, four of mux2_2's eight and two of o2bb2ai_1's eight. We
counted them with

.. code-block:: sh

   jq '[.tables[] | select(.state != .transition_state)] | length' \
      liberty/tt_025C_1v80/sky130_fd_sc_hd__CELL.json

Libraries at 1.20 V and the node shunt
--------------------------------------

1eda0a3 gave every node of the circuit a 1e-18 S shunt to ground and every run
its own matrix solver, KLU for the leakage runs and Sparse 1.3 for the
transients. We then characterised all 48 cell points from an empty cache on
the eight-core machine, first the 24 at 1.20 V by ``make -k -j 4 JOBS=2``
with their 24 targets, whose times the README quotes, and then the rest by
``make -j 4 JOBS=2 liberty``. ed6d1f9 commits the files.

=========================  ==========  ==========
figure                     1.20 V      1.80 V
=========================  ==========  ==========
cell points written        23          24
wall time                  805 s       1,100 s
ngspice CPU time           4,212 s     6,725 s
transients (pilots)        35,877      48,184
                           (7,470)     (8,858)
model loads                46          48
=========================  ==========  ==========

fa_1 at tt_n40C_1v20 failed at its leakage runs, as the test
``fa_1_cold_low_leakage_fails_with_the_deck`` holds, and is left out. fa_1 at
tt_n40C_1v80, which the shunt mends, took 818 s of wall time on two workers,
and its state with A, B and CIN high gave 12.2451 pW. The two runs took
1,905 s of wall time together, and fa_1's five points set the end of each.

We compared the 23 cell points at 1.80 V that were committed before, at
6b3a164, with the new files, table by table. No delay or transition moved by
more than 9.1 fs (0.013%, a fall transition of o2bb2ai_1 at tt_025C_1v80), and
most moved only in their last printed digit. No internal energy moved by more
than 0.002 fJ. No leakage state moved by more than 2 fW. The largest share was
2.7%, for nand3_4 with A and B low and C high at tt_n40C_1v80, where the
state's 13.8 fW lies far below the 1 pW floor of the gmin rule.

Characterisation runs
---------------------

33d2ea5 made every timing run measure each output that its edge switches, so
the 21 cell points of the seven single-output cells were characterised again by
``make -j 2 JOBS=2 liberty`` on the eight-core machine, with the deck templates
of 33d2ea5. Every timing run was simulated afresh, and the leakage and
still-edge runs, whose text did not change, came from the cache. The 21
Liberty files came out byte for byte as before. The run simulated 30,694 runs
in 1,671 s of ngspice CPU time and took 4,874 from the cache. inv_1 at
tt_025C_1v80 took all its runs from the cache, which an earlier run of the same
deck texts had filled. Among these cells, o2bb2ai_1 was the dearest, with 3,075
to 3,521 simulated runs and 151 to 185 s of ngspice CPU time a point, and
clkbuf_8 the cheapest, with 244 to 298 runs and 30 to 33 s.

fa_1 was characterised by ``uxtc characterize --point P --cell fa_1 -j 4`` at
both points at once, with the sources of 33d2ea5 and an empty cache for its
runs. It is the dearest cell, since the fast edge of the lightly loaded output
sets the step of runs whose table output carries a large load.

============  ===================  ============  ===========  =====  ====
point         transients (pilots)  time points   ngspice CPU  wall   busy
============  ===================  ============  ===========  =====  ====
tt_025C_1v80  4,271 (954)          7.70 million  1,350 s      341 s  99%
tt_125C_1v80  4,337 (955)          7.41 million  1,320 s      333 s  99%
============  ===================  ============  ===========  =====  ====

Later changes wrote the sidecars again and left every Liberty file as it was.
``make -j 3 JOBS=2 liberty`` on 1e9182b, with an empty cache, wrote all 23
cell points byte for byte as committed, Liberty files and sidecars alike. No
time of that run is quoted here. The library digest at 7069c9e covers fewer
sources than before and the Liberty text too, and ``make -j 4 JOBS=2 liberty``
on 7069c9e in the same checkout took every run from that cache and wrote all
23 Liberty files byte for byte as before, with new digests in each sidecar. The
same command on ac833fe, which changes no run text, again took every run from
the cache and left all 23 Liberty files as they were. Only the ``inputs``
digest of each sidecar changed, and these are the committed sidecars.

CI on two cores
---------------

``.ci/run`` ran on clean clones of 4dcbe47 and 14984f5 with an empty HOME and
an empty cache, restricted to two cores by ``taskset -c 0,1``. The last line
of each was SIGNOFF OPEN, with only the row of fa_1 at tt_n40C_1v20 failing.
Their stages took 1,393 s and 1,622 s in all. The stages are those of each
commit's ``.ci/run``.

===========================================================================  =======  =======
stage                                                                        4dcbe47  14984f5
===========================================================================  =======  =======
install                                                                      0 s      0 s
cargo build                                                                  54 s     71 s
make test (unit tests, second simulation, extraction check, 12 step checks)  553 s    655 s
characterise the sample at tt_n40C_1v20, two cell points one at a time       71 s     85 s
designs, 17 variants mapped, proved, timed and read back                     3 s      3 s
paths, 34 decks on two workers                                               509 s    576 s
signoff run, with its three faults                                           203 s    232 s
===========================================================================  =======  =======

Every path figure that the paths stage printed equals that of
``reports/paths.md`` at each commit. A clone of d070e6b took 877 s before the
paths stage existed.

``make test`` characterises the sample's two cell points at tt_025C_1v80 for
the second simulation, so the characterise stage ran only those at
tt_n40C_1v20. a21oi_1 took 29.6 s and mux2_2 40.0 s there on two workers, 95
and 97% busy. The rebuilt check found the four fresh per-cell files and their
sidecars equal to the committed ones, and the fault check caught all three
faults in 155 s.

Accuracy against sign-off
-------------------------

``signoff run signoff/uxtc.toml`` ran at 9d88f15 on the libraries of ed6d1f9,
merged by ``make libraries``. It ended SIGNOFF OPEN, with only the row of fa_1
at tt_n40C_1v20 failing. All 1,647 arcs items passed at the six points, energy,
leakage and capacitance among them. The kit median error at tt_025C_1v80 was
6.22% against a limit of 10%. The kit ships no cells at the other five points,
so sign-off compared none there.

The table gives the largest error of our tables against sign-off's own ngspice
runs over the delay and slew items of each cell point. A delay is compared with
the slowest side state and a slew with the range over the states. Sign-off
allows 5% or 2 ps. The largest error at 1.20 V is fa_1's +2.87% at
tt_025C_1v20.

=========  ============  ==========  =============  =====================  =============
cell       point         grid items  largest error  between-index items    largest error
=========  ============  ==========  =============  =====================  =============
a21oi_1    tt_n40C_1v80  12          -0.40%         12                     -1.48%
a21oi_1    tt_025C_1v80  12          -0.47%         12                     -2.08%
a21oi_1    tt_125C_1v80  12          -0.35%         12                     -1.34%
a21oi_1    tt_n40C_1v20  12          -0.22%         12                     +1.77%
a21oi_1    tt_025C_1v20  12          -0.55%         12                     -1.29%
a21oi_1    tt_125C_1v20  12          -0.24%         12                     +1.66%
mux2_2     tt_n40C_1v80  16          -0.44%         16                     -2.10%
mux2_2     tt_025C_1v80  16          -0.49%         16                     -1.13%
mux2_2     tt_125C_1v80  16          -0.48%         16                     -1.27%
mux2_2     tt_n40C_1v20  16          -0.65%         16                     -1.20%
mux2_2     tt_025C_1v20  16          -0.54%         16                     -0.93%
mux2_2     tt_125C_1v20  16          -0.46%         16                     -1.63%
nand3_4    tt_n40C_1v80  12          -0.64%         12                     -1.54%
nand3_4    tt_025C_1v80  12          -0.57%         12                     -1.98%
nand3_4    tt_125C_1v80  12          -0.31%         12                     +2.76%
nand3_4    tt_n40C_1v20  12          -0.34%         12                     -1.19%
nand3_4    tt_025C_1v20  12          -0.27%         12                     +0.76%
nand3_4    tt_125C_1v20  12          -0.54%         12                     -1.53%
o2bb2ai_1  tt_n40C_1v80  16          +0.12%         16                     -1.60%
o2bb2ai_1  tt_025C_1v80  16          -0.12%         16                     -1.48%
o2bb2ai_1  tt_125C_1v80  16          -0.06%         16                     -2.32%
o2bb2ai_1  tt_n40C_1v20  16          -0.07%         16                     -0.38%
o2bb2ai_1  tt_025C_1v20  16          -0.23%         16                     -0.16%
o2bb2ai_1  tt_125C_1v20  16          -0.28%         16                     -2.02%
clkbuf_8   tt_n40C_1v80  4           -0.41%         4                      -0.90%
clkbuf_8   tt_025C_1v80  4           -0.62%         4                      +0.96%
clkbuf_8   tt_125C_1v80  4           -0.39%         4                      +2.84%
clkbuf_8   tt_n40C_1v20  4           -0.27%         4                      -0.87%
clkbuf_8   tt_025C_1v20  4           -0.23%         4                      -0.45%
clkbuf_8   tt_125C_1v20  4           -0.50%         4                      -1.74%
fa_1       tt_n40C_1v80  36          +2.29%         36                     +2.51%
fa_1       tt_025C_1v80  36          +1.12%         36                     +1.53%
fa_1       tt_125C_1v80  36          +2.16%         36                     -1.54%
fa_1       tt_025C_1v20  36          +2.87%         36                     +0.73%
fa_1       tt_125C_1v20  36          +1.96%         36                     -0.93%
inv_1      tt_n40C_1v80  4           -0.43%         4                      -1.26%
inv_1      tt_025C_1v80  4           -0.43%         4                      -0.94%
inv_1      tt_125C_1v80  4           -0.46%         4                      -1.36%
inv_1      tt_n40C_1v20  4           -0.30%         4                      +1.46%
inv_1      tt_025C_1v20  4           -0.46%         4                      -0.24%
inv_1      tt_125C_1v20  4           -0.50%         4                      -0.84%
nand2_1    tt_n40C_1v80  8           -0.51%         8                      -1.22%
nand2_1    tt_025C_1v80  8           -0.59%         8                      -1.63%
nand2_1    tt_125C_1v80  8           -0.41%         8                      -1.69%
nand2_1    tt_n40C_1v20  8           -0.41%         8                      -0.22%
nand2_1    tt_025C_1v20  8           -0.22%         8                      +1.95%
nand2_1    tt_125C_1v20  8           -0.42%         8                      -1.65%
=========  ============  ==========  =============  =====================  =============

fa_1 has no library at tt_n40C_1v20, since its leakage does not converge there
at gmin 1e-18. In the same run, the fault ``deck_drops_temp`` re-characterised
a21oi_1 at tt_n40C_1v20 at 27 C and sign-off caught it. The rebuilt check
passed too, but there the sample's files in ``build/lib`` were the ones that
``make liberty`` had copied into ``liberty/``. CI's run on a clean clone
characterises them afresh (section CI on two cores).

Sign-off's energy item of fa_1's COUT compares the rise plus fall energy from A
at 10 ps and 0.5 fF, our 27.33 fJ at tt_025C_1v80, with the supply energy of the
whole event in its own run, 56.48 fJ, since SUM switches too. The item passed,
so no row of the pending list stands for it. The split of that energy between
COUT and SUM is held by our own OpenSTA check and our power check, below. With
the split of d8958f0, the sign-off run of ``.ci/run`` at 1f50d94 gave COUT's
item 27.98 fJ against the same 56.48 fJ and SUM's item from CIN 24.97 fJ
against 26.79 fJ, and both passed.

Step check
----------

``uxtc step-check --point P --cell C -j 3`` passed on the seven single-output
cells at the three 1.80 V points and at tt_n40C_1v20, one cell point at a time,
with the sources of efa149e. The timing runs of 33d2ea5 gave these cells
byte-identical libraries (section Characterisation runs). ``uxtc step-check
--point P --cell fa_1 -j 2`` passed on fa_1 at tt_025C_1v80 and tt_125C_1v80
with the sources of 33d2ea5, in runs whose step follows the shorter of its two
output edges. It was not run for fa_1 at tt_n40C_1v80, where the cell has no
library, nor at tt_n40C_1v20.

The table gives the largest change of each figure as a share of its limit, over
all side states of all arcs at the four corners of the grid and, for energy,
over the edges that switch no output at the smallest and largest slew. The
closest to the limit are a21oi_1's slew at tt_n40C_1v20 (75%) and o2bb2ai_1's
delay there (63%).

=========  ============  =====  ====  ===============
cell       point         delay  slew  internal energy
=========  ============  =====  ====  ===============
a21oi_1    tt_n40C_1v80  13%    57%   17%
nand3_4    tt_n40C_1v80  13%    44%   62%
mux2_2     tt_n40C_1v80  41%    40%   22%
o2bb2ai_1  tt_n40C_1v80  42%    53%   26%
clkbuf_8   tt_n40C_1v80  26%    25%   33%
inv_1      tt_n40C_1v80  12%    47%   36%
nand2_1    tt_n40C_1v80  12%    43%   37%
a21oi_1    tt_025C_1v80  36%    47%   16%
nand3_4    tt_025C_1v80  9%     41%   62%
mux2_2     tt_025C_1v80  27%    38%   23%
o2bb2ai_1  tt_025C_1v80  32%    56%   27%
fa_1       tt_025C_1v80  45%    39%   19%
clkbuf_8   tt_025C_1v80  38%    22%   58%
inv_1      tt_025C_1v80  11%    41%   38%
nand2_1    tt_025C_1v80  14%    44%   36%
a21oi_1    tt_125C_1v80  26%    53%   13%
nand3_4    tt_125C_1v80  10%    41%   53%
mux2_2     tt_125C_1v80  26%    37%   27%
o2bb2ai_1  tt_125C_1v80  34%    47%   28%
fa_1       tt_125C_1v80  39%    36%   26%
clkbuf_8   tt_125C_1v80  22%    27%   24%
inv_1      tt_125C_1v80  10%    39%   36%
nand2_1    tt_125C_1v80  12%    30%   34%
a21oi_1    tt_n40C_1v20  23%    75%   3%
nand3_4    tt_n40C_1v20  18%    25%   23%
mux2_2     tt_n40C_1v20  34%    36%   13%
o2bb2ai_1  tt_n40C_1v20  63%    30%   8%
clkbuf_8   tt_n40C_1v20  20%    10%   43%
inv_1      tt_n40C_1v20  19%    17%   8%
nand2_1    tt_n40C_1v20  19%    23%   7%
=========  ============  =====  ====  ===============

Supply sweep
------------

``uxtc supply-sweep -j 2`` at 399fa57 wrote ``reports/supply.md`` from 42
cell points of nand3_4 and inv_1, seven supplies at three temperatures, in
80 s on the eight-core machine. The report's table and verdicts are the
record. At 1.20 V the rise delay of nand3_4 is 289.1, 178.8 and 118.5 ps at
-40, 25 and 125 C and its fall delay grows from 134.3 to 147.5 ps, as the
plan's probe found. nand3_4 still switches at 0.9 V and -40 C, with a rise
delay of 13.9 ns, where the plan's probe had found it stuck. The sweep's
pilots stretch the window up to 1.28 us, while the probe's window was fixed.
Both edges of both cells get faster from -40 to 125 C at 0.9 and 1.0 V. With
the sweep's 0.1 ns ramp and 10 fF, from 1.2 V up only the rising outputs do. At
1.1 V the fall of nand3_4 gets slower and that of inv_1 moves by less than its
bounds.

The sweep's conditions bound these signs. With slow input ramps the falling
output also gets faster with heat at 1.20 V. The per-cell files of the 1.20 V
points written at 2c4b113 under the library digest of d8958f0 by ``make -k -j 3
JOBS=2 liberty`` give these fall delays from A at the kit's largest slew of
1.5 ns and smallest load of 0.5 fF. The committed files of ab0029f, written
under the library digest of 6ec07a0, give the same figures to 0.1 ps, and so
do those of d4f3225, whose tables are the same.

=======  ==========  =========  ==========
cell     -40 C (ps)  25 C (ps)  125 C (ps)
=======  ==========  =========  ==========
inv_1    540.4       452.4      348.1
nand3_4  617.8       535.5      439.0
=======  ==========  =========  ==========

So a reliability engineer who picks the slow library for falling arcs at 1.20 V
must look at the input slews of the design, not at the sweep's verdict alone.

``cargo test --release --test supply_sweep`` holds the sweep's two delays of
inv_1 at tt_025C_1v20, 353.4 and 116.5 ps, to a deck of its own with a fixed
0.2 ps step, which printed 353.43 and 116.54 ps. The test
``an_edge_that_does_not_cross_by_the_last_pilot_gives_no_delay`` runs inv_1
at 0.6 V and -40 C, where the output rise has not crossed by 1.28 us and the
fall takes about 130 ns.

Designs
-------

``uxtc designs -j 6`` at 62861a3 wrote ``reports/designs.md`` from the merged
libraries of that commit, under Yosys 0.69 and OpenSTA 3.1.0. Seventeen variants
were mapped, proved equal to their RTL, timed and read back, and the adder was
withheld at tt_n40C_1v20, where fa_1 is left out. The adder's mapping was also
proved equal to its behavioural reference at the five other points. The same
command at 5968d69, with the per-cell files written again under the new library
digest and the design step's new checks, wrote the report again with the same
body, and only its commit changed. So did the same command at d24bc0a, whose
fa_1 files carry the new energy split, which the design step does not read yet.

The same command at ab0029f ran on libraries that carry the kit's slew limit of
1.5 ns on every pin. It withheld the comparator at tt_n40C_1v20, where OpenSTA
listed three pins past their ``max_transition``. The o2bb2ai_1 ``_57_`` drives
``_62_/A`` of a nand3_4 with a slew of 1.683 ns, which passes the limits of
both pins, and the a21oi_1 ``_80_`` drives the port ``lt`` with 1.919 ns. No
other pin of any variant passes a limit. Sixteen variants were mapped, proved,
timed and read back. The arrivals of the other variants moved by less than
0.2 ps from the report of d24bc0a, since the pin capacitances moved by up to
0.30% with the later window. At d4f3225, whose per-cell files were
characterised again from an empty cache under a new library digest and came
out with the same tables, ``uxtc designs -j 6`` wrote the present report with
the same body as that of ab0029f.

ABC gave each design the same cells at every point.

============  =====  ======  =============================  =============================
design        cells  stages  critical arrival at 1.80 V     critical arrival at 1.20 V
============  =====  ======  =============================  =============================
comparator    43     8 or 9  0.930, 0.886 and 0.856 ns      withheld, 3.265 and 2.134 ns
mux_tree      139    21, 22  2.821, 2.682 and 2.554 ns      16.710, 9.934 and 6.568 ns
ripple_adder  47     15      4.245, 4.121 and 3.940 ns      withheld, 15.530 and 10.627 ns
============  =====  ======  =============================  =============================

The arrivals are those of ab0029f, given at -40, 25 and 125 C. Every design gets faster from -40
to 125 C at both supplies. No output edge moved by more than 0.0002% when the
SDF was read back. The test
``both_senses_of_mux2_2_survive_the_sdf_read_back_only_with_their_conditions``
shows what the conditions prevent, on one mux2_2 whose SDF is read back with
and without them.

Timed paths
-----------

``uxtc paths -j 6`` at 3a29b96 wrote ``reports/paths.md`` from the merged
libraries and mapped netlists of ``make designs`` at that commit. It kept the
two longest paths of each of the 17 mapped variants, 34 decks in all, and
every path passed the gate. The decks had been simulated by the same command
at 20da7d6, whose decks and runs are the same text, and this run took all 34
from the cache. That first run took 240 s of wall time on six workers and
1,131 s of user CPU time, OpenSTA included. The plan's budget of 4 minutes on
two cores holds for about 18 decks, and ours come to about 10 minutes there.

``uxtc paths -j 4`` at ab0029f wrote ``reports/paths.md``, with the
comparator withheld at tt_n40C_1v20 for its slews, 32 decks in all, and every
path passed the gate. It took 14 min 31 s of wall time on four workers beside
our power check at six points, and simulated every deck, since its cache held
no path run. The table gives its figures. ``uxtc paths -j 6`` at d4f3225 wrote
the present report again with the same body, and only its commit changed.

============  =====  ======  ==================  ==================  ======================
design        paths  stages  retimed error       ordinary error      switching fanouts
============  =====  ======  ==================  ==================  ======================
comparator    10     8 or 9  +1.54 to +7.15%     +2.55 to +8.64%     2 of 4 on one path
mux_tree      12     21, 22  +0.27 to +2.11%     +0.90 to +2.50%     1 of 32 at tt_n40C_1v20
ripple_adder  10     12, 15  +0.54 to +1.33%     +0.67 to +1.44%     2 of 18 or 19
============  =====  ======  ==================  ==================  ======================

The retimed error is OpenSTA's retimed arrival less ngspice's delay, as a share
of the arrival, and the ordinary error is the ordinary arrival less ngspice's
delay, as a share of ngspice's. OpenSTA is pessimistic on every path. The
comparator misses our 5% goal on four paths, both paths at tt_n40C_1v80 and
path 1 at tt_025C_1v80 and tt_025C_1v20, with +7.15% the largest. Its stage table at tt_n40C_1v80 shows OpenSTA's retimed delay 5 to 14%
above ngspice's at seven of eight stages. Four of its eight nets carry a
fanout that the deck holds still. The review of this part (Design review, G41)
found that a held input presents less capacitance than the library's pin
capacitance, which is measured with the output switching. We have not measured
how much of the comparator's error that explains. The fanouts that switch are
inverters and the SUM outputs of fa_1.

The second deck of the comparator's longest path at tt_025C_1v80
(``tests/cases/second_simulation/comparator_path.sp``) was written from the
path report, OpenSTA's net listing and the sidecar, without the harness's deck
templates or code. It gave 0.81888 ns in
``a_comparator_path_matches_a_second_deck_of_its_own``, against 0.81890 ns from
the harness. The test holds the two within 0.5% and each stage within 1% or
1 ps.

Path decks with every load
--------------------------

Before 755ebae a path deck placed an output port's 10 fF only on the endpoint's
net, while the load check counted every port on every path net from the
netlist rather than from the deck. Since then every port on a path net carries
its capacitor and the check reads the deck's own text. ``make -j 3 JOBS=2
libraries`` and ``make JOBS=6 designs paths`` at 0ca6f0f simulated all 34 decks
again. The report below that run names its commit with uncommitted changes,
which were tests and test-only code. ``uxtc paths -j 6`` at 5968d69 and again
at d24bc0a wrote ``reports/paths.md`` from the same deck text, taken from the
cache, with the same body.

Only the adder's overflow paths changed, since ``carry[8]`` drives the port
``cout`` besides the overflow logic. The other 29 paths gave the same figures
to four decimals.

============  ==============  ================  ================  ============  ============
point         ngspice before  ngspice after     OpenSTA retimed   error before  error after
============  ==============  ================  ================  ============  ============
tt_n40C_1v80  4.0998 ns       4.1930 ns         4.2373 ns         +3.25%        +1.05%
tt_025C_1v80  3.9745 ns       4.0707 ns         4.1153 ns         +3.42%        +1.08%
tt_125C_1v80  3.7985 ns       3.8950 ns         3.9357 ns         +3.49%        +1.03%
tt_025C_1v20  15.1582 ns      15.4266 ns        15.5099 ns        +2.27%        +0.54%
tt_125C_1v20  10.2946 ns      10.5202 ns        10.6163 ns        +3.03%        +0.91%
============  ==============  ================  ================  ============  ============

At tt_125C_1v80 the stage ``bit_[7].adder`` CIN to COUT took 0.3919 ns in
ngspice before and 0.4704 ns after, against OpenSTA's 0.4744 ns.

The report now gives every stage's error, the retimed stage delay less
ngspice's as a share of the retimed one. Per point, over every stage of every
kept path, the run gave these figures.

============  =====  ======  ============================  ==================================
point         paths  stages  median absolute stage error   worst stage
============  =====  ======  ============================  ==================================
tt_n40C_1v80  6      87      2.26%                         +23.89%, the adder's ``_62_`` inv_1
tt_025C_1v80  6      87      2.38%                         +23.15%, the adder's ``_62_`` inv_1
tt_125C_1v80  6      88      2.22%                         +21.32%, the adder's ``_62_`` inv_1
tt_n40C_1v20  4      58      4.60%                         +11.00%, the comparator's ``_63_``
tt_025C_1v20  6      87      2.08%                         +14.93%, the adder's ``_62_`` inv_1
tt_125C_1v20  6      87      2.36%                         +16.62%, the adder's ``_62_`` inv_1
============  =====  ======  ============================  ==================================

The worst stage at five points is the inv_1 ``_62_`` after the adder's
clkbuf_8, which OpenSTA times at 0.0854 ns and ngspice at 0.0650 ns at
tt_n40C_1v80. Its input is the clkbuf_8's output rather than a straight ramp,
a cause that we have not yet measured per stage. The worst
stage of a comparator path lies between -13.41% and +14.07%, and that of a mux
tree path between -13.26% and +13.01%, while no whole path is above +7.15%.

Faults
------

``.ci/run`` on a clean clone of d070e6b, on six cores, ran sign-off's fault
check on all three faults of the specification, and it caught each of them in
77 s. The table gives the item that sign-off named as the catch of each fault.

========================  =======================================  ==========  =================
fault                     item                                     library     ngspice
========================  =======================================  ==========  =================
deck_drops_temp           a21oi_1 at tt_n40C_1v20, A1 fall delay   81.17 ps    71.8 ps
hot_data_cold_conditions  a21oi_1 at tt_n40C_1v80, leakage with    51.64 pW    2.702 pW
                          A1, A2 and B1 high
energy_supply_scale       a21oi_1 at tt_025C_1v80, energy from B1  2.496e5 fJ  7.711 to 10.54 fJ
========================  =======================================  ==========  =================

From the energy growth of d88142a on, the characteriser refuses the library of
``energy_supply_scale`` and sign-off takes that refusal as its catch. ``.ci/run``
on a clean clone of d27f38e caught all six fault entries in 362 s. The unit
fault ``energy_table_in_femtojoules`` gave 9,583 fJ for the sum of a21oi_1's
rise and fall energy from B1 at 10 ps and 74.17 fF, where sign-off's ngspice
gave 7.711 to 10.54 fJ, and ``uxtc verify-power`` refused the same library.

Power check of our own
----------------------

We ran ``make -k -j 6 JOBS=1 verify-power`` on a clone of 0e9bd7d, whose
libraries have the window that waits for a quiet supply and the grown energy
tables, one point a worker on the eight-core machine. Every check passed. The
files of ab0029f differ from these only by the slew limit, and those of d4f3225
have the same tables as ab0029f. CI's ``make -j 8 JOBS=1 verify-power`` on a
clean clone of d27f38e gave the same worst energy use at each point, to two
decimals. The table
gives, per point, the check of each quantity that comes nearest its bound, with
its use of the bound (the difference as a share of 5% or the floor, so that 1
is the limit) and its error, the library's figure less ours as a share of
ours. ``reports/accuracy.md`` gives the same per class.

============  ======  ======  ==================================  ==========================================================
point         checks  misses  leakage, use and error              energy, use and error
============  ======  ======  ==================================  ==========================================================
tt_n40C_1v80  478     0       0.00, fa_1 A&!B&!CIN, -0.01%        0.40, fa_1 SUM from B falling, first cell, -1.98%
tt_025C_1v80  478     0       0.00, fa_1 !A&!B&CIN, +0.01%        0.39, fa_1 SUM from B falling, first cell, -1.96%
tt_125C_1v80  478     0       0.00, a21oi_1 A1&!A2&!B1, -0.02%    0.84, fa_1 COUT from A rising, last cell, -4.42%
tt_n40C_1v20  421     0       0.00, clkbuf_8 A, +2.49%            0.15, a21oi_1 Y from A1 falling, middle cell, -22.10%
tt_025C_1v20  478     0       0.00, nand3_4 A&B&C, -0.20%         0.40, nand3_4 Y from C rising, first cell, -2.00%
tt_125C_1v20  478     0       0.00, a21oi_1 A1&!A2&!B1, -0.00%    0.73, nand3_4 Y from C rising, first cell, -3.67%
============  ======  ======  ==================================  ==========================================================

The six points took 11 min 1 s of wall time with the sample's four cell points
characterised first, and between 166 and 273 s of ngspice CPU time a point.
nand3_4's falling Y from A at tt_125C_1v80, whose last cell stood at 0.99 of
its bound on the kit's grid, now has a grown table, and its last cell reads
9.00 fJ against 8.80 fJ in ngspice (+2.2%).

The same command on a clone of 1795718, whose check ended every edge at 0.1% of
its peak, missed only input-pin tables of nand3_4, by the stack creep that the
method leaves out, and never settled one still edge at tt_125C_1v20 (method,
section Power check of our own). Every output table that it checked passed.

At b8dd1bc, before events ran on until the supply settles, ``uxtc verify-power
--point P -j 1`` at every point from an empty cache, two points at a time on two
cores (``taskset -c 0,1`` and ``xargs -P 2``), took 8 min 58 s of wall time and
998 s of ngspice CPU time, with 47 model loads. fa_1 costs most. Checked alone at tt_025C_1v20 on one
worker at b8dd1bc, it took 103 s for 104 runs, against the 218 s of the whole
point. At ab98d1c, where each run's first stop lay 2 ns past the ramp, the same
check of fa_1 needed 220 runs and 161 s.

The step study of the method ran in a scratch copy of ab98d1c whose deck
module takes a thirty-second of the ramp or 2 ps as the largest step. Against
the results of ab98d1c's own step, ``uxtc verify-power --point tt_n40C_1v80
--cell fa_1 -j 4`` moved no energy by more than 0.018 fJ, and ``uxtc
verify-power --point tt_125C_1v80 --cell nand3_4 -j 4`` none by more than
0.080 fJ. nand3_4's falling Y from A stayed at 0.99 of its bound (+12.69%).

Module split
------------

The split of the characteriser and the Liberty code into one concept a file
left every library as it was. At 6b3a164, whose per-cell files ``make -j 4
JOBS=2 liberty`` wrote from the sources of 853a5a4, all 23 cell points took
every run from the cache (0 runs simulated), so every deck's text was
unchanged. The Liberty text after each file's header comment equals that of
4d42649, which we showed from the project's root with

.. code-block:: sh

   body() { awk 'f; /\*\//{f=1}'; }
   for f in liberty/*/*.lib; do
     diff <(git show 4d42649:$f | body) <(body < $f) || echo "$f differs"
   done

which printed nothing. The sidecars differ only in their ``inputs`` and
``liberty`` digests and the new ``provenance`` record: with those three keys
removed, each of the 23 sidecars parsed as JSON equals that of 4d42649. The
header comments differ by the provenance lines.

Speed against the first release
-------------------------------

We timed the six 1.80 V cell points of a21oi_1 and nand3_4 on the same machine
in a checkout of a9c12c5, the first release, and in one of 94b0093, whose
sessions, estimates and edge-driven step the later commits keep. Each run
characterised the six cell points one after another by ``uxtc characterize
--point P --cell C -j 2`` under ``taskset -c 6,7``, so that the two workers
shared the same two cores, starting from an empty build folder and cache.
``scripts/speed.sh 6,7 FILE`` repeats these runs, although it was written after
them. CPU time is the user plus system time of ``uxtc`` and its ngspice
processes.

=======================  ===========  ==========  ===========  ==========
cell point               a9c12c5      a9c12c5     94b0093      94b0093
                         wall         CPU         wall         CPU
=======================  ===========  ==========  ===========  ==========
a21oi_1 at tt_n40C_1v80  126.1 s      154.7 s     42.1 s       83.5 s
nand3_4 at tt_n40C_1v80  536.0 s      863.1 s     64.0 s       127.0 s
a21oi_1 at tt_025C_1v80  100.2 s      122.5 s     44.5 s       86.1 s
nand3_4 at tt_025C_1v80  306.3 s      489.5 s     55.0 s       109.5 s
a21oi_1 at tt_125C_1v80  123.8 s      150.1 s     34.1 s       67.7 s
nand3_4 at tt_125C_1v80  673.9 s      1018.7 s    57.8 s       114.8 s
all six                  1866.2 s     2798.5 s    297.5 s      588.5 s
=======================  ===========  ==========  ===========  ==========

94b0093 took 4.8 times less CPU time and 6.3 times less wall time. No later
commit has been timed against it. Since then, every transient has run with
tighter truncation error control, and each point has gained the runs of the
edges that switch no output.

Probe decks
-----------

The probe decks in ``tests/cases/review/`` are plain ngspice decks that the
Characterisation method and the Design review cite. We ran each at 4d42649 by
``ngspice -b DECK.sp`` in that folder, whose ``.spiceinit`` sets one thread.
The first five simulate one input edge at 25 C with 10 fF on each output and
print the supply energy from the start of the ramp to 4.17 ns.

=====================  ================================================  =============
deck                   edge                                              supply energy
=====================  ================================================  =============
``fa_1_rise.sp``       A rises with B high and CIN low, COUT rises and   49.8 fJ
                       SUM falls
``mux2_2_rise.sp``     S rises with A0 and A1 low, X stays low           0.60 fJ
``mux2_2_fall.sp``     S falls with A0 and A1 low, X stays low           10.1 fJ
``o2bb2ai_1_rise.sp``  A1_N rises with A2_N high and B1 and B2 low, Y    4.2 fJ
                       stays high
``o2bb2ai_1_fall.sp``  A1_N falls with A2_N high and B1 and B2 low, Y    13.8 fJ
                       stays high
=====================  ================================================  =============

``mux2_2_truncation.sp`` simulates mux2_2's A1 rise with A0 low and S high at
tt_n40C_1v80 (0.01 ns, 0.2976 pF) at three maximum steps, first with ngspice's
default truncation error control and then with ``reltol=1e-4`` and
``trtol=1``, and prints the internal energy to the characteriser's window.

============  =====================  ===========  ===============================  ===========
maximum step  energy at defaults     time points  energy at reltol 1e-4, trtol 1   time points
============  =====================  ===========  ===============================  ===========
37 ps         15.56 fJ               343          14.92 fJ                         371
18.5 ps       14.66 fJ               665          14.93 fJ                         688
9 ps          14.78 fJ               1,347        14.92 fJ                         1,360
============  =====================  ===========  ===============================  ===========

``o2bb2ai_1_quiet.sp`` simulates o2bb2ai_1's A1_N fall with A2_N high and B1
and B2 low at tt_n40C_1v20 (0.01 ns, 1 fF), where Y stays high. The supply
energy up to the last time the supply current falls through 1% of its peak was
5.10 fJ, at 0.66 ns, and through 0.1% of its peak 5.33 fJ, at 1.44 ns.

Model load
----------

We timed the model load alone at 4d42649 with a deck that holds only
``.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt`` and
``.end``, run by ``ngspice -b`` five times in a fresh folder whose
``.spiceinit`` holds ``set num_threads=1``, timed by bash's ``time``. Each run
took 5.3 to 6.5 s of user plus system time on the shared eight-core machine.

fa_1 checks
-----------

``cargo test --release --test opensta_energy fa_1_internal -- --nocapture`` at
7de297f printed OpenSTA's internal energy of fa_1 at tt_025C_1v80 against
ngspice's, for one toggle of the named input, on the libraries written with the
energy split of d8958f0. The same test at ab0029f ran on the libraries whose
window waits for a quiet supply. The column of 33d2ea5 gives OpenSTA's figure
of the same test with the even split that came before. The limit is 5% or 1 fJ.

=================================  ==========  ==========  ==========  ========  ======
toggling input, held inputs        OpenSTA at  OpenSTA at  OpenSTA at  ngspice   result
                                   33d2ea5     7de297f     ab0029f
=================================  ==========  ==========  ==========  ========  ======
A, with B high and CIN low         27.69 fJ    28.44 fJ    28.19 fJ    28.15 fJ  passes
A, with B and CIN low              13.80 fJ    13.65 fJ    13.65 fJ    13.77 fJ  passes
CIN, with A and B high             13.31 fJ    12.98 fJ    12.99 fJ    12.26 fJ  passes
=================================  ==========  ==========  ==========  ========  ======

The third case was a listed miss at 33d2ea5 (+8.6%). At ab0029f it lies
0.73 fJ above ngspice, inside the 1 fJ floor, and it gates with the others.

``cargo test --release --locked --test second_simulation
fa_1_delay_moves_little_with_the_other_outputs_load -- --nocapture`` at 4d42649
moved the other output of fa_1 to the last load of its index, with A rising at
0.122 ns, B low and CIN high at tt_025C_1v80. It printed that COUT's rise delay
moved by -0.002% with SUM at its last load, and SUM's fall delay by -1.148%
with COUT at its last load.

``cargo test --release --locked --lib fa_1_cold_leakage_fails_with_the_deck``
at 4d42649 wrote the deck of fa_1's leakage at tt_n40C_1v80 with A, B and CIN
high at gmin 1e-18, ``target/tmp/cold_fa_1/decks/failed/leak7b.sp``, and its
session printed a leakage of 1.003 uW after gmin and source stepping failed.
The same deck with ``gmin=1e-15``, run by ``ngspice -b`` in a folder with one
thread, printed 12.24 pW. Since 1eda0a3 the circuit's node shunt converges this
state, and the test is ``fa_1_leakage_converges_at_the_cold_point_with_the_shunt``.
