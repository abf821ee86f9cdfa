Design review findings
======================

This table keeps every finding on the plan (DR-1 to DR-13), on the change of
the plan after the first landing (DR-14 to DR-18) and at the third review
(DR-19 to DR-23), and every case raised on it later (R2-1 and onwards, R8 and
R9 on the parametric model) with the test or run that covers it in this
project.
A finding whose part is not built yet says so, and its part stands on
``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run here
   * - DR-1
     - high
     - Node charge summed from BSIM4 ``qg qd qs qb`` misses overlap charge,
       has the pfet sign reversed and follows the effective drain (hd inv_8
       input -5.0 fC against 29.6 fC from a slow transient).
     - Port charges from the AC capacitance matrix at 10 MHz at each point of
       a 100 mV grid, integrated over the grid by least squares.
     - ``tests/built/test_charges.py``: every model node of every arc-state of
       inv_8 and nand3_1 in both libraries against ``2 I(T) - I(2T)`` of a
       slow forced transistor transient, bound 3% or 0.3 fC.
   * - DR-2
     - high
     - A linear droop sensitivity from a 50 mV step misplaces the inv_8
       switching point at 1.53 V.
     - Pull-up tables indexed from VPWR, droop sensitivity one-sided over the
       whole range, taken again at every threshold-shift knot of the
       element's own polarity.
     - The sensitivity bench's droop row (``CELL_sensitivity_error_pct_droop``,
       15% against nominal, bound 20) on every cell in CI; the
       parametric bench's 50 vectors reach 15% droop.
       ``tests/built/test_parametric.py`` holds hd inv_8 formed at 15% droop
       to a model characterised at 1.53 V within 0.5%. The DR-2 case itself
       (15% droop, 1.5 ns, 0.5 fF on inv_8 and a 3D arc) was run by the
       reviewer of the parametric change outside the repository: shares at
       most 0.57 on inv_8 and xor2_1 B_A0. At ss it is not run, and the
       droop corner is not built (``hisens:corner:droop``).
   * - DR-3
     - medium
     - ``dQ/dt`` added to the node acts as a negative self-capacitance.
     - The charge source draws ``dQ/dt`` out of the node.
     - ``tests/test_xspice.py``: a table ``Q = C v`` behind a resistor charges
       and discharges with time constant ``R C`` within 1%, and fails with the
       sign flipped.
   * - DR-4
     - medium
     - No kit ships a tt 1.53 V library, so the droop corner had no header,
       index vectors or reference tables.
     - Header and index vectors from tt with the supply moved,
       ``unlike_kit`` with the reason.
     - ``tests/test_kitlib.py`` and ``tests/test_liberty.py`` move the supply
       of a tt header. The droop corner itself is not built yet.
   * - DR-5
     - high
     - CSM error and Liberty interpolation add up between grid points.
     - Error budget split 0.6, 0.3 and 0.1 of ``max(5%, 2 ps)``; the grid is
       checked at edge mid-points and cell centres.
     - ``hisens/grid.py`` with ``tests/test_grid.py``; the sign-off ``arcs``
       check between grid points in CI, over all six cells; the bench's
       unseen points off the grid; ``tests/built/test_liberty_points.py``
       compares the written inv_8 Liberty of both libraries at the cell
       centre near 0.202 ns, 14.6 fF with transistor runs. Two cells exceed
       the CSM share of 0.6 on the bench (hd a21oi_2 at 0.81 and hd xor2_1
       at 0.60, R5-4), and still pass ``arcs`` between points.
   * - DR-6
     - high
     - Swapped axes or a huge step leave no operating point, and a failed run
       scores as no catch.
     - Playback from ``.ic`` with ``uic``; excursions and missing crossings are
       printed figures bounded at 0; a bench exits non-zero only when ngspice
       fails.
     - Faults ``axes_swapped_delay`` (caught by ``delay_share``),
       ``axes_swapped_crossings`` (caught by ``missing_crossings``) and
       ``axes_swapped_excursions`` (not caught, listed in ``signoff/pending``
       with its measured reason). A coarse run that misses a crossing after
       its stop doublings keeps its result, so the miss is counted
       (``tests/test_playback.py``).
   * - DR-7
     - medium
     - With the threshold step scaled by 1000 or the p sign flipped, a loose
       50-vector bound still passes.
     - A sensitivity row against a transistor pair at plus and minus 20 mV,
       within 20% and of the same sign.
     - ``CELL_sensitivity_error_pct_n_shift``, ``_p_shift`` and ``_droop`` on
       every cell of both libraries in CI, and the faults
       ``p_sign_flipped`` (hd inv_8, p row) and ``step_scaled`` (hdll inv_8,
       n row), each a patch of ``characterise.quotient`` that rebuilds the
       cell's models. ``tests/test_faults.py`` dry-runs every fault patch.
   * - DR-8
     - medium
     - The bench header had no ``.temp``, so ngspice ran at 27 C.
     - Every deck we write sets ``.temp`` and the supply from the corner of
       the locked limits file.
     - ``spice.check_temperature`` reads ``TEMP =`` from the log of every
       characterisation, logic and reference run and fails on a difference;
       ``tests/test_spice.py`` shows it fails. The bench also refuses a
       ``SIGNOFF_TEMP`` other than the corner's.
   * - DR-9
     - medium
     - Dropping the charge term moves large-load delays by under 2%.
     - A bench row at the smallest load and slew of every arc.
     - Fault ``charge_dropped`` is caught by ``inv_8_small_load_share``, and
       fault ``charge_dropped_arcs``, whose build replays hd inv_8's committed
       grid under the same patch, is aimed at ``arcs`` (DR-17).
   * - DR-10
     - high
     - A relative grid rule never passes where delays cross zero, so the
       points go there and the large loads stay coarse.
     - Add the worst point where ``|bilinear - playback| > 0.3 max(5%, 2 ps)``
       at edges and centres, up to 16 points an axis, and list what is left.
     - ``tests/test_grid.py``; every build writes the added indices and the
       points still over the rule to ``build/reports/LIB/CORNER/CELL.liberty.json``,
       summarised in ``reports/``, for the refined sample in CI and for every
       cell in ``make release``. ``tests/built/test_liberty_points.py``
       compares the written inv_8 tables at 1.29 ns, 186 fF with transistor
       runs in both libraries.
   * - DR-11
     - high
     - 3D refinement with a pass limit only grows without bound.
     - Point limits per table, planes only on the failing axis.
     - The point limits and the failing-axis rule are in
       ``hisens/characterise.py`` (``tests/test_characterise.py`` covers
       ``refine_planes_3d`` just inside and past the limit, on every pair of
       axes). ``benches/table_sizes.py`` measured mux2_1 S and xor2_1 of both
       libraries at tt under GNU time in its verbose mode (report *Table sizes
       of xor2_1 and mux2_1 S at tt*): mux2_1 S has no 3D element, and
       xor2_1's one 3D element takes one pass of 29,791 points, about 6
       core-seconds and 121 MiB.
   * - DR-12
     - high
     - CI time was set by transistor transients the plan never counted.
     - Per-step core-seconds printed in CI.
     - ``.ci/run`` prints the core-seconds of each step against its budget
       line and their total against 6,000, and every cell's own models and
       Liberty figures; the run pinned to two cores is reported in
       ``reports/``.
   * - DR-13
     - low
     - The kit's own ``delvto`` is not 0 (hd pfets -14 mV at tt).
     - Deflections are added to each device's own value.
     - ``tests/test_kit.py`` reads ``delvto`` of every device of hd inv_8 and
       nand3_1 at tt before and after a +10 mV deflection.
       ``tests/test_delvto.py`` reads one device of every size of the six
       cells of both libraries at tt and at ss, before and after plus and
       minus 10 mV through the product's own control lines, against measured
       own values within 0.1 mV.

Findings on the change after the first landing
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run here
   * - DR-14
     - high
     - The budget lines were not recomputed with the measured costs, and a
       bench that starts one transistor deck per arc-state and edge loads the
       sky130 models 160 times at tt and droop.
     - Lines recomputed to add up to 6,000 core-seconds; the bench runs every
       transistor point of a cell in one session.
     - ``.ci/run`` prints every step against the new lines and the total;
       ``tests/test_bench.py`` shows that the bench makes one reference call
       for all arc-states, edges and points of a cell, and
       ``playback.reference_runs`` plays a call in one session unless a point
       misses its window. The closing figures of the run pinned to two cores
       are in ``reports/``.
   * - DR-15
     - high
     - With Liberty rebuilt only for a sample, a change to a cell outside it
       passes CI unseen.
     - Every cell outside the sample replays the grid of its committed
       Liberty (``hisens build --replay``), and ``[[rebuilt]]`` holds every
       fresh file to its committed copy.
     - ``[[rebuilt]]`` in both sign-off configurations over all six cells,
       four of which replay their committed grids in CI;
       ``tests/built/test_replay.py`` replays hdll inv_8; ``tests/test_build.py``.
       The review's own case is the fault ``first_side_state_arcs`` of the hdll
       configuration: a patch that makes a21oi_2's B1 group take its first side
       state, with a21oi_2 rebuilt under it, is caught by ``arcs`` at B1-Y rise
       (57.38 ps in the table against 95.36 ps from the slowest side state,
       -39.8%).
   * - DR-16
     - high
     - A compiled Verilog-A CSM wins on cost a point but loses on compile
       time per model.
     - A cheaper form replaces XSPICE only if its compiled code does not
       depend on the table values or its compiles fit the budget.
     - ``benches/playback_cost.py`` prints the XSPICE playback's cost a point,
       its start-up a run and its cost a step. A Verilog-A form was not built
       or measured here (see the design notes, Playback).
   * - DR-17
     - medium
     - If sign-off judged committed Liberty, a fault whose build rebuilds a
       cell could never fail ``arcs``.
     - ``signoff run`` judges ``build/lib``, and the fault's build replays that
       cell.
     - Fault ``charge_dropped_arcs`` (build:
       ``hisens build --lib hd --cells inv_8 --liberty-only --replay inv_8``).
   * - DR-18
     - medium
     - Under the swapped-axes patch every slew crossing goes missing, so
       ``slew_share`` has no value to fail on.
     - The fault is aimed at ``delay_share``.
     - Fault ``axes_swapped_delay`` against ``inv_8_delay_share``; the value the
       patched copy printed is in ``reports/``.

Findings on the change at the third review
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run here
   * - DR-19
     - high
     - After an install into a virtual environment, ``signoff run`` starts the
       bench and the fault builds through the caller's ``PATH``.
     - ``.venv/bin`` first on ``PATH`` in every Makefile recipe, CI checks
       where ``liberty`` imports from.
     - Not built here: it belongs to the install issue.
   * - DR-20
     - high
     - A keep rule for cheaper table files judged by the step share passes
       any change of the tables.
     - Judge every table change by the bench's shares against transistors.
     - Not built here: it belongs to the playback-cost issue. The parametric
       model changed no nominal table value; its solver change moved charges
       by at most 7e-10 fC, and ``[[rebuilt]]`` holds every Liberty sample.
   * - DR-21
     - medium
     - The merged library sat outside every check.
     - Merge after the pool, groups verbatim, with OpenSTA and Yosys tests.
     - Not built here: it belongs to the install issue.
   * - DR-22
     - medium
     - One ``gain`` instance per sensitivity parses 1.3 to 1.7 times the
       table text, and resampling a 100 mV table onto 40 mV cuts its kinks.
     - One table per element and vector, formed in numpy, with a bound
       against nominal plus the scaled sensitivities at off-grid points.
     - ``tests/test_parametric.py`` bounds the formed table at off-grid
       points by the sum of each deflection times its sensitivity's spread
       over the cells around the point, and shows a transposed, doubled or
       negated sensitivity breaks the bound; the parametric bench in CI.
   * - DR-23
     - medium
     - One charge sum per node would drop a receiving copy's input charge.
     - A receiving copy's input pin keeps a sum.
     - Not built here: it belongs to the playback-cost issue.

Later cases on the plan
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Rule
     - Test or run here
   * - R2-1
     - No threshold-shift range is set for the 50 parameter vectors. Near the
       10 mV step a short delay barely moves: hd nand3_1 (A rising, 53 ps
       input, 5 fF) goes from 70.72 ps to 71.87 ps at +10 mV on every nfet,
       inside the 2 ps floor, so a model with no sensitivity would pass. At
       +100 mV it moves by 12.98 ps (18.4%).
     - The parametric model states one valid range, plus and minus 100 mV for
       the n and p threshold shift and 0 to 15% droop, stores it in the model
       metadata, draws the 50 vectors across the whole range and refuses a
       vector outside it.
     - ``benches/threshold_shift_probe.py`` made the figures. The range is in
       every model's metadata; ``tests/test_parametric.py`` refuses 100.1 mV
       of either shift in both signs, -0.1% and 15.1% droop, and takes the
       ends themselves.
   * - R2-2
     - The whole-path bound of 10% has no spec row, so a path 14% off would
       still sign off.
     - A ``path_error_pct`` spec row with bound 10, the worst of a fixed list
       of paths in each library and written corner, with its own line in the
       CI budget.
     - Not built yet (``hisens:paths:path_error_pct``).

Cases on the changes to the plan
--------------------------------

The flow as built differs from the plan in five places (table margin, kept
stack nodes, step limit, input charge and stop time, see the design notes).
Each was searched for failing cases with short ngspice runs against the
transistor netlists of hd and hdll inv_8 and nand3_1 at tt. Those runs were
made outside the repository; the figures below come from them, and the tests
named here repeat the cases that failed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Case
     - Failing case
     - Fix
     - Test or run here
   * - R3-1
     - The step followed the slow output edge while a stack node was kicked by
       the fast input ramp: hdll nand3_1 arc C, input rise at 0.01 ns into
       0.0996 pF, node sndB peaked at 1.549 V against 1.731 V at a twenty
       times finer step, so the excursion check saw a peak 0.18 V low.
     - The input edge is cut into 20 collinear pieces in all, whose corners bound the
       step while the input moves.
     - ``tests/built/test_playback_extremes.py``.
   * - R3-2
     - The excursion bounds came from the characterisation constant rather
       than from the tables, so a model built with another margin would be
       judged against the wrong range.
     - The bounds are the voltage range that every table of the arc-state
       covers.
     - ``playback.table_range``.
   * - R3-3
     - The drive resistance took a single element's peak current, so for hd
       nand3_1 arc C it came out 3.58 kOhm against 14.6 kOhm for the stack at
       the supply, and the stop time was shorter than it looked.
     - The weakest peak is multiplied by the number of elements in the
       network, and a deck with a missing crossing runs again with its stop
       time doubled.
     - ``tests/test_playback.py`` (drive resistance of the weaker element
       times the element count, and stop doublings).

Cases on the playback change
----------------------------

The change of playback, grid refinement, bench and characterisation described
in the design notes was searched for failing cases by a reviewer with no part
in it, who had the specification, the plan and the changed code, and ran short
ngspice and Python probes outside the repository on the models of commit
2f41780. The figures below come from those probes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 24 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run here
   * - R4-1
     - medium
     - The committed Liberty samples of hd nand3_1 came from the old playback,
       whose grid differed from a fresh build (an index_2 point of 1.09 fF
       against 1.80 fF, and one more row for arc B), so ``[[rebuilt]]`` would
       fail although every shared value agreed within 0.77 of its rule.
     - The samples are renewed with every change that moves playback or
       characterisation; the sign-off configurations say so beside
       ``[[rebuilt]]``.
     - ``[[rebuilt]]`` in CI.
   * - R4-2
     - low
     - The second differences under-predicted transition tables by about 1.7
       times; three sampled candidates were over the rule at 1.04 to 1.25 of
       it where 0.62 to 0.68 was predicted, and a miss only reached the JSON
       report.
     - An interval's curvature reaches the points next to its ends, a sampled
       miss puts the table's next pass on every candidate, and the build
       prints misses and full passes per cell.
     - ``tests/test_grid.py`` (curvature reach, full pass after a miss); the
       screened and full-check builds of all 16 tables end on the same grids
       (design notes, Liberty).
   * - R4-3
     - low
     - ``Window.holds`` accepted a given window whose lead was 0.5 E, and such a
       window moved hd nand3_1 arc C at 1.5 ns and 0.5 fF by 0.102 of the
       allowance, past the measurement share.
     - A given window must keep three quarters of its lead and trail, unless
       the run's start or stop cuts them (``Window.frames``).
     - ``tests/test_playback.py`` (a window just inside and just past each
       limit, windows cut at the start and at the stop).
   * - R4-4
     - low
     - At 1.44 V, 1.53 V and 1.95 V the axes ended on a short last step, which
       the DC sweeps and the AC bias refuse, so ss, ff and the droop corner
       could not be characterised.
     - Axes end on the first whole step at or past VDD + 0.6 V.
     - ``tests/test_characterise.py`` (axis ends at five supplies).

Cases on the multi-stage change
-------------------------------

The change that brought buf_8, a21oi_2, xor2_1 and mux2_1 in (internal nodes,
the two stack-node rules, 3D tables, side states and senses, the table
margin and ``rshunt``) was searched for failing cases by a reviewer with no
part in it, who had the specification, the plan and the changed code, and
ran probes outside the repository on the working tree before commit d132b82.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 24 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run here
   * - R5-1
     - medium
     - The first keep rule walked through held-off transistors, so it kept
       nodes that an off transistor cuts off from the output. In hdll mux2_1
       S the node between the select pfet and the A0 pfet (A0 high) floated,
       a 0.01 ns select edge kicked it past a 0.6 V table margin, and the node
       ran away. The same rule gave hd o22ai_1 six 3D elements that a nand2
       stack does not need.
     - A held-off transistor ends the path of the first rule. The table margin
       went back to 0.6 V, which the 0.8 V of the earlier version had only
       covered for that node.
     - ``tests/test_elements.py`` (a held-off branch keeps no stack node, the
       bridge case with B low, mux2_1 S keeps only the nodes behind held-on
       data transistors); the bench of every cell prints ``excursions = 0``
       in CI.
   * - R5-2
     - medium
     - xor2_1's 3D tables made a CSM point cost about 0.19 core-seconds
       against about 0.02 for 2D cells, so its Liberty replay alone was
       estimated at half the Liberty line.
     - The fix of R5-1 and the 0.6 V margin shrank the 3D table from 47,915
       to 29,791 points. Charge tables on a 200 mV grid would cut a further
       third, but moved hd xor2_1's delay share from 0.74 to 1.08, so they
       were not taken.
     - CI prints the Liberty core-seconds of every cell.
   * - R5-3
     - low
     - The one-BLAS-thread setting of the package held only where it was
       imported before numpy; every test module loads numpy first, so the
       tests ran eight BLAS threads.
     - ``tests/conftest.py`` imports the package first, and the Makefile
       exports the thread settings for every step.
     - ``tests/test_threads.py`` counts the threads after a matrix product
       (it fails without ``tests/conftest.py``).
   * - R5-4
     - low
     - hd xor2_1 and hd a21oi_2 exceed the 0.6 CSM share of the error budget
       at slow inputs and light loads, leaving little of the 0.3
       interpolation share for ``arcs`` between points.
     - Recorded here. At 50 mV the a21oi_2 point reached 1.004 and the
       current grid went to 40 mV (design notes, DC tables). The cause of
       the rest is not found.
     - The bench's ``delay_share`` in CI: 0.81 for hd a21oi_2 and 0.60 for hd
       xor2_1 at commit d132b82.

Cases on the playback of edges and loads off the grid
-----------------------------------------------------

The change that brought exponential, two-slope and noise-bump edges, RC pi,
next-cell and netlist loads, the last-crossing rule, table names with a
digest and the bench of four edge kinds by three load kinds was searched for
failing cases by a reviewer with no part in it, who had the specification,
the plan's Playback, Error budget and Verification parts and the changed
code, and ran probes outside the repository on the working tree. The bench
probes that followed the review found the last two rows.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run here
   * - R6-1
     - high
     - hd buf_8 A rise on slow kit ramps: 4.094 ns into 3.62 fF gave 37.52 ps
       against 39.86 ps (share 1.17), 5 ns into 20 fF 1.47, at a ten times
       finer step too. The bench drew one ramp into a capacitor per edge, at
       0.037 and 0.040 ns, and printed 0.94. Its draws did not depend on the
       cell, so every cell drew the same shapes. The first stage's DC
       transfer in the CSM reached mid-rail 0.40 mV early: its bilinear
       current near the balance of its two networks was 3% to 6% too strong
       along the gate axis, which the 1%-of-peak edge check saw as 0.04%.
     - Along a gate axis the edge check takes a miss against the current at
       the mid-point (at least 0.3% of the peak), which adds 24 to 26 planes
       on buf_8's gate axes. The bench gained a slow stratum (every edge kind
       at the slowest transition of the kit's range) and seeds that hold the
       cell's name.
     - ``tests/built/test_hard_cases.py`` (the six slow points above against
       the transistors); the bench's ``share_slow`` of every cell in CI;
       ``tests/test_characterise.py`` (the gate-axis rule, just past and short
       of its limits).
   * - R6-2
     - medium
     - Delay runs from the input's last crossing, so where the output has
       switched on the input's first crossing and a bump takes the input back
       through 50%, the delay is measured from the later crossing: hd inv_8 at
       1.5 ns with a -0.15 VDD bump gave -345 to -420 ps against -56.7 ps for
       the plain ramp, and the allowance grew from 2.8 ps to 17 to 21 ps.
     - None. The measurement rule (last crossings of input and output) is the
       requirement of this part, and both the CSM and the transistors are
       measured by it, so the case is compared like for like with a looser
       allowance. Recorded here as a weakness of the rule.
     - ``tests/test_measure.py`` (an input that crosses again after the output
       settles gives the delay from its last crossing, by hand).
   * - R6-3
     - low
     - hd inv_8 A rise, 0.3 ns ramp with a -0.15 VDD bump of width 0.1
       centred at 0.6 of the edge, into 5 fF: the bump stalls the input at the
       switching point, and the CSM gave -9.37 ps against -7.10 ps (share
       1.14, 1.07 at a ten times finer step). Centres 0.595 and 0.605 gave
       0.15 and 0.27, and 400 drawn bump cases on inv_8 stayed under 0.35.
     - The gate-axis rule of R6-1 brought it to 0.96, with little margin
       left.
     - ``tests/built/test_hard_cases.py`` (the case against the transistors,
       bound 1).
   * - R6-4
     - low
     - The table digest hashed the numbers without the shape, so a 3 by 2 and
       a 2 by 3 table of the same numbers took one name.
     - The digest holds the axis lengths.
     - ``tests/test_loads.py`` (the two tables get two names).
   * - R6-5
     - low
     - The next-cell pin was drawn from the stream of arc 0's rising edges,
       because numpy pads a short seed with zeros.
     - The pin has its own key, past any arc-state number.
     - ``tests/test_bench.py`` (its first draw differs from those of 80 edge
       streams).
   * - R6-6
     - high
     - hdll inv_8 A fall, a two-slope edge of 0.0101 ns (drawn by the bench)
       into 1.6 fF kicked the CSM output to -0.637 V, past the 0.6 V table
       margin. At the steepest edge of the drawn ranges (0.01 ns, knee 0.8,
       ratio 5) the transistors reach -0.673 V and 2.424 V, and the CSM, whose
       tables end at -0.6 V and 2.4 V, ran away to -2.25 V and 3.30 V.
     - The table margin is 0.8 V.
     - ``tests/built/test_hard_cases.py`` (the steepest two-slope and bump
       edges on inv_8 of both libraries, both edges, no excursion).
   * - R6-7
     - medium
     - hd a21oi_2 arcs A1 and A2 rise at the slowest transition (1.5 ns) into
       about 1 fF: 37.8 ps against 40.0 ps, share 1.07, the slow-input case
       of R5-4.
     - The gate-axis rule of R6-1.
     - The bench's ``share_slow`` of hd a21oi_2 in CI.

Cases on the table margin and the gate-axis check
-------------------------------------------------

The change of the current tables that R6-1 and R6-6 brought (a 0.8 V margin
on every axis, misses along a gate axis taken against the current there, a
2D point limit of 12,000) and the bench's slow stratum were searched for
failing cases by a reviewer with no part in them, who had the specification,
the plan's parts on the model, playback, error budget, verification and
budgets, and the changed code, and ran probes outside the repository on the
models of commit 5291ae3.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run here
   * - R7-1
     - high
     - hd xor2_1 B_A0 rise, a two-slope edge at 1.5 ns (knee 0.5, ratio 5)
       into 0.5 fF: 27.54 ps against 24.03 ps, share 1.75 (1.76 at a tenth of
       the step); A_B1 rise with the same edge 1.22. The slow stratum draws
       one shape per edge kind and missed them.
     - Fixed stress shapes at the slowest transition into the smallest load
       in the bench. The cause of B_A0 is R7-5.
     - The bench's ``share_stress`` of every cell in CI.
   * - R7-2
     - medium
     - The table's peak current, to which the channel rule and the gate floor
       are taken, sits at the corners of the 0.8 V margin: 2.0 to 3.5 times
       the peak inside the rails (hd inv_8 pull-down 2.31, the xor2_1 3D pfet
       3.46), so the 1% channel rule is 2.3% to 3.5% of the currents playback
       sees. No delay case was found.
     - None yet. Recorded here; a peak taken inside the rails would keep the
       rule where it was before the margin moved.
     - None yet.
   * - R7-3
     - medium
     - The gate-axis rule on a 3D table (a trial in a copy) failed 31 planes,
       of which 13 fit under 60,000 points, and the channel planes that the
       peak rule adds were left over, because both kinds of share rank in one
       queue.
     - 3D tables keep the peak rule on every axis. In 2D no plane is left
       over at tt.
     - The stored ``planes_left_over`` of every element (0 at tt in both
       libraries after this change).
   * - R7-4
     - low
     - The plan adds planes until the error is under 1%; the code adds one
       pass, and the stored check describes the table before its planes. A
       10 mV sweep of hd buf_8's first-stage nfet after refinement found a
       gate-axis share of 1.35%.
     - The design notes say one pass and what the stored check describes.
     - Read only.
   * - R7-5
     - high
     - The cause of R7-1 B_A0: the node between the B and A nfets of the
       output stage, with A low, was solved by DC inside the B element at
       0.66 V while the transistors held it near 0.2 V as X rose, so the
       element's charge drew too much out of X (mixed decks with that element
       swapped for its transistors gave 23.66 ps against 24.03 ps).
     - A third keep rule: the far end of a switching transistor whose near end
       is on the output's side and which only held-off transistors join to a
       rail. xor2_1 arc B gains one 3D element in each side state.
     - ``tests/test_elements.py`` (xor2_1 arc B keeps the dead end); the
       bench's ``share_stress`` of hd xor2_1 in CI.
   * - R7-6
     - medium
     - At the stress shape on hdll a21oi_2 B1_A11_A20 rise (output switching
       30 ps before the input's last crossing), the transistor delay at the
       step rule depends on the window: -31.04 ps with its own coarse run,
       -31.38 ps with the CSM's window, -31.58 ps at a ten times finer step.
       The spread is 0.27 of the allowance, past the 0.1 that the error budget
       gives to measurement. The CSM moves with it (-29.21 ps, -29.53 ps at
       the finer step), so the share at the finer step was 1.03 against 1.09
       in the bench, before the charge fit of R7-7 (0.52 and 0.57 after it).
     - None yet. Recorded here: the step rule holds the reference to about
       0.3 of the allowance, not 0.1, at slow inputs whose output switches
       before the input's last crossing.
     - A probe outside the repository on the models of commit 8b07ed8.
   * - R7-7
     - high
     - The rest of R7-1 (hd xor2_1 A_B1 rise, 4.57 ps against 7.00 ps, share
       1.21) and hdll a21oi_2 B1_A11_A20 rise at the same stress shape (share
       1.09): mixed decks put the error in the charges of the NOR-gated pfet
       and of a21oi_2's pull-up, whose capacitance rows are not exact
       gradients (curls up to 8.3 fF/V, most of it past a rail), so the least
       squares bent their slopes where the cells switch.
     - Charge equations with an end outside the rails weigh 0.1 in the fit.
       The shares fell to 0.84 and 0.57 in probes outside the repository.
     - ``tests/test_characterise.py`` (the weighted fit); the listed cases of
       ``tests/built/test_hard_cases.py``; the bench's ``share_stress`` in
       CI.

Cases on the parametric model
-----------------------------

The parametric model (deflected tables, the model formed at a vector, the
parametric and sensitivity benches and their two planted faults) was searched
for failing cases by one reviewer with no part in it, who had the
specification, the plan and the change, with short runs on hd at tt (R8), and
its change from one linear sensitivity to knots by another (R9).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run here
   * - R8-1
     - high
     - One linear sensitivity from the 10 mV pair does not hold over plus and
       minus 100 mV: hd inv_8 input rise at 1.5 ns and 0.5 fF, at n and p
       +100 mV and 15% droop, gave 275.7 ps against 167.8 ps; the formed
       pull-down table ran against its network at 1,318 points inside the
       rails; a21oi_2 A2 at n -90.8 mV gave share 6.72 where a model
       characterised at that vector gave 0.76.
     - Threshold shifts piecewise linear between knots, current tables at
       every 25 mV and the 10 mV pair, charge tables at 10, 50 and 100 mV;
       droop taken at every current knot of the element's own shift. The
       same inv_8 corner gave 169.6 ps after the knots.
     - The parametric bench in CI on every cell;
       ``tests/built/test_parametric_ends.py`` holds the formed model at the
       range ends to one characterised there; the design notes (Parametric
       model) give the shares before and after.
   * - R8-2
     - high
     - The input check compared mid-supply crossings within 10 fs, and a
       bump whose merged corners rest on exactly half the supply crossed it
       over a stretch of time (26 cases of the 50 vectors in hd); the CSM deck
       printed the supply to six digits.
     - Every recorded input value against the PWL at its time within 1 uV;
       supplies printed to nine digits.
     - ``tests/test_playback.py`` (an edge resting on mid-supply, a shift
       just inside and just past the tolerance).
   * - R8-3
     - high
     - A formed charge table lost its own-node capacitance at a21oi_2
       n -90.8 mV and ngspice stopped with a timestep too small, which
       ended the whole bench with no figure.
     - Charge tables take knots; a run that ngspice cannot finish counts in
       ``param_failed_runs`` (bound 0) and as two missing crossings.
     - ``tests/test_bench.py`` (a failing run is counted, not raised). A
       printed check of every formed table (current sign against its
       network, least own-node capacitance) is not built.
   * - R8-4
     - high
     - Every arc-state and edge at every vector costs about 3,900
       core-seconds for both libraries against the bench line of 1,300.
     - CI plays one case per vector and cell, the arc-states and edges in
       turn; ``--every-arc`` plays the full set by hand. Transistors run
       first and each CSM case takes their window; both edges share a
       vector's table files.
     - The bench's core-seconds in the CI log. The full set stands on
       ``signoff/pending`` (``hisens:parametric:every_arc``).
   * - R8-5
     - medium
     - ``p_sign_flipped.patch`` did not apply to the tree of the fault hunt, so the
       fault could not be planted.
     - Both patches act in ``characterise.quotient``.
     - ``tests/test_faults.py`` dry-runs every ``[[fault]]`` patch, refusing
       fuzz, and shows a stale patch fails.
   * - R8-6
     - medium
     - Deflected currents on the 40 mV grid cost 2.6 times the
       characterisation.
     - Deflected currents on the 100 mV charge grid.
     - The build step's core-seconds in the CI log.
   * - R8-7
     - low
     - ``thinned`` halves every axis of a 3D table at once (18 cubed, 5,832
       points, where 30,000 allows 35 by 35 by 18), and on xor2_1 the
       thinned charge sensitivities miss the full ones by up to 46% of their
       peak near vds = 0.
     - None yet. Recorded here.
     - Read only.
   * - R8-8
     - low
     - The states at a vector are the nominal ones scaled by one minus the
       droop, so a21oi_2's stack nodes start 35 to 40 mV off those of a DC
       solve at the vector.
     - None yet. Recorded here: the playback starts from ``.ic`` and settles
       before the input moves.
     - Read only.
   * - R8-9
     - low
     - A test comment said the own ``delvto`` was kept at six digits.
     - Comment and read-back tolerance corrected.
     - ``tests/test_delvto.py``.
   * - R9-1
     - high
     - With the droop linear at zero shift, hd nand3_1 B_A1_C1 rise (0.922 ns,
       0.68 fF) at n -82.6 mV, p +33.3 mV and 6.65% droop missed by share
       2.15 even with every knot table exact, against 0.27 at the shift
       alone and 0.37 at the droop alone: the held-on A nfet meets both.
     - Droop on knots 5% apart, and the full droop taken again at every
       current knot of the element's own shift.
     - ``tests/test_parametric.py`` and ``tests/test_characterise.py`` (the
       droop at every knot and its forming); the parametric bench in CI. The
       reviewer's emulation gave 0.56 with this form and exact knot tables.
   * - R9-2
     - high
     - Charges linear from the 10 mV pair stopped 11 of 300 nand3_1
       playbacks with a timestep too small.
     - Charge knots at 10, 50 and 100 mV for rank 1 and 2 elements; a 3D
       element keeps linear charges, which xor2_1 played without a stop.
     - The parametric bench's ``param_failed_runs`` (bound 0) on every cell
       in CI.
   * - R9-3
     - high
     - Slopes stored on the 100 mV grid are exact only at its points: hd
       inv_8 at n +100 mV is 27% off the local current where the stage
       switches (3.66 uA formed, 8.07 uA characterised), and a held nfet of
       nand3_1 reads a current against its vds.
     - None yet. The parametric rows take the class bound of 2 with this as
       their measured reason. Sweeping the knots at 40 mV along gate axes
       alone (about 2.5 times a 100 mV sweep) gave hd inv_8 0.23 and 0.30
       against 0.33 and 0.67 in the reviewer's emulation.
     - ``tests/built/test_parametric_ends.py`` lists the range-end cases over
       the interpolation share; the design notes (Parametric model) give the
       worst shares with every arc-state and edge.
   * - R9-4
     - medium
     - The stored central difference was not played, so a sign flip placed in
       it alone (2.74%) or a step scaled at its definition (every
       sensitivity silently zero, 1.24% and 3.10%) passed the sensitivity
       row.
     - The central difference is the mean of the two slopes beside zero; the
       inner knots come from the step; knots must rise through zero; a
       parameter with runs but a missing knot is an error.
     - ``tests/test_characterise.py`` (a missing knot fails; the central
       difference from the slopes); the two faults in ``quotient``.
   * - R9-5
     - medium
     - Characterisation with the knots cost about twice today's, about 1,600
       core-seconds for both libraries against the line of 1,500.
     - 3D elements sweep capacitance at the step pair alone (about 37 s an
       element), and their deflected currents on every other point of the
       charge grid, where their tables are thinned to.
     - The build step's core-seconds in the CI log: characterisation took
       1,038 core-seconds in the two-core run of commit ed9beeb, against
       514 without sensitivities.
   * - R9-6
     - low
     - A whole-cell element holds both networks, where the parameters do
       not add (hd buf_8: the n and p cross term is 28% of peak).
     - ``parametric.at`` refuses such an element away from nominal, and the
       model-forms study builds without sensitivities.
     - ``tests/test_parametric.py``.
   * - R9-7
     - low
     - A store without segment tables played silently in the linear form.
     - ``parametric.stored_ranges`` refuses a record without knots.
     - ``tests/test_parametric.py``.
