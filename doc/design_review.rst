Design review
=============

The plan was reviewed before any design work by readers who had only the
requirements and the plan. We keep its findings here in our own words, with the
test or run that covers each fix. A row whose part is not built yet says so, and
its part stands on the pending list in ``signoff/pending``. Cases R14 to R16 come
from a second reading of the plan and the specification. We ran their probe
decks in ``tests/cases/review/`` with ``ngspice -b`` from that folder, and R16
reads the grown indices from the sidecars of the characterisation run quoted
in the README.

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
     - The power period was chosen per supply, so 1.80 V rows came out about
       three times too high.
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
     - not built yet (timed paths)
   * - R5
     - The inversion table took an arc's sign from one grid point.
     - high
     - The study also sweeps the four grid corners and reports the share of
       the 49 entries that fall with temperature.
     - not built yet (temperature study)
   * - R6
     - A flat rule tied to the time step hid a real 19% change in inv_1.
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
     - Sidecars are written beside every per-cell library and merged with it.
     - ``merge`` writes ``POINT.json`` beside ``POINT.lib``. Committed
       sidecars and the path harness are not built yet.
   * - R9
     - CI ran past its budget with the sample at six points, whole-library
       faults and plotters' default features.
     - high
     - A small sample, faults narrowed to one cell, and the time of each stage
       printed.
     - ``.ci/run`` prints its stage times. Plotters is not used yet.
   * - R10
     - With an empty HOME the rustup proxy finds no toolchain.
     - high
     - ``.ci/run`` sets ``RUSTUP_HOME`` when it is unset.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - R11
     - Grid growth reran whole decks because the cache key is the deck text.
     - medium
     - A grown row or column runs as a deck of its own, so the decks of the
       original grid keep their keys.
     - the run summary (decks, model loads, cache hits),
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
       draws 49.8 fJ, which leaves 17.4 fJ of internal energy, while the two
       tables would add up to 67.2 fJ.
     - high
     - Subtract the load energy of every rising output and divide what is
       left among the outputs that switch.
     - not built yet (fa_1)
   * - R15
     - Input edges that leave every output still draw supply charge and are
       never characterised. The probe decks in ``tests/cases/review/`` draw
       4.2 and 13.8 fJ for a rising and a falling A1_N of o2bb2ai_1 with Y
       high, and 0.6 and 10.1 fJ for S of mux2_2 with A0 and A1 low.
     - medium
     - Simulate each input's edges in the states where no output switches,
       write them as ``internal_power`` on the input pin with ``when``, and
       check them in the own power check.
     - not built yet (o2bb2ai_1, mux2_2)
   * - R16
     - Once a table grows, its fourth index is another slew or load. At
       tt_n40C_1v80 the A1 fall table of a21oi_1 gained 0.088 ns as its
       fourth slew, while at tt_025C_1v80 the same table keeps the kit's
       0.122 ns there.
     - medium
     - The reference point and the 49 compared entries are the kit's own
       index values, looked up by value in each grown table.
     - not built yet (temperature study and histograms)
