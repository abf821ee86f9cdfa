Design notes
============

These notes describe the flow as it is built, and the choices that were
measured on the way. The method follows *White-box Current Source Modeling
Including Parameter Variation and its Application to Timing Simulation*
(slides 9 to 17 and 29). Every number in a model, a Liberty file or a report
comes from our own ngspice runs on the kit's netlists and the device models of
``libs.tech/combined``.

From netlist to model elements
------------------------------

A cell is read from the kit's SPICE (hd) or CDL (hdll). CDL devices are put
into the form the sign-off command simulates (``M1`` becomes ``XM1`` on
``sky130_fd_pr__MODEL``, layout keys dropped), so that the netlist we
characterise is the one sign-off runs again. A DC evaluation of the netlist
over every input vector gives the truth table, the Liberty ``function``, the
arc-states and the DC voltage of every net in each state.

For one arc-state the output stage is split into its pull-down (nfet) and
pull-up (pfet) networks. Each network is cut at the rails, the output and
every kept stack node, and each piece becomes one table element. A stack node
is kept when it lies between the output and a switching transistor, because a
quasi-static table of the whole stack cannot follow the charge it holds.
Pieces between the same model nodes merge, so the eight parallel fingers of hd
inv_8 form one element. For nand3_1 this gives:

============  ==============================  ====================================
Arc-state     Kept stack nodes                Elements (all 2D)
============  ==============================  ====================================
A (B, C high) none                            pull-down stack (A, Y), pull-up (A, Y)
B (A, C high) the node next to Y              A transistor (Y, n1), B and C (B, n1), pull-up (B, Y)
C (A, B high) both                            A (Y, n1), B (n1, n2), C (C, n2), pull-up (C, Y)
============  ==============================  ====================================

The architecture expects a 3D element for arc B. By its own rule the node
between the B and C transistors lies beyond the switching transistor, so it is
not kept and the B element stays 2D. The bench and the sign-off ``arcs``
check measure arc B like the others.

DC tables
---------

All elements of all arc-states of one cell share one deck and one ngspice
process, so the sky130 models load once per cell and corner. Each element is
forced by its own voltage sources. A 2D DC sweep at 50 mV gives the current
drawn out of each model node, from 0.6 V below ground to 0.6 V above the
supply. The margin is 0.6 V rather than the planned 0.4 V because hd inv_8,
driven by a 0.01 ns edge into 0.5 fF, kicks its output to 2.218 V
(``tests/built/test_playback_extremes.py`` runs the transistors at that point),
and a table held flat beyond its edge then loses the node's capacitance. Pull-up tables
are indexed by ``VPWR - v``, pull-down tables by ``v``.

Three more sweeps in the same deck measure the table at its edge mid-points and
cell centres. An interval whose mid-point misses by more than 1% of the peak
current gets a plane there, worst first, within the point limit of 8,000.

Charges come from an AC analysis at 10 MHz at every point of a 100 mV grid,
one analysis per table axis, which gives the small-signal capacitance matrix.
Integrating it over the grid by least squares gives the port charges in fC.

Playback
--------

Each table becomes an XSPICE ``table2D`` file. A current table draws its value
out of its node; a charge table drives an auxiliary node, whose 1 fF capacitor
to a zero-volt source carries ``dQ/dt``, and a current-controlled source draws
that current out of the model node. The charge of the switching input is left
out of playback, because an ideal source drives that node.

A deck holds one copy of the CSM per point of one input edge and starts from
``.ic`` at the DC levels of the truth table, with ``uic``. The step limit is 1%
of the fastest output edge of the deck. The first run estimates it from the
drive resistance and the load (or a fiftieth of a slow input ramp), and a deck
whose measured edge is faster runs again at the finer step. The input ramp
does not set the step limit. Each of its segments is cut into 20 collinear
pieces, and ngspice steps onto every corner, so the step while the input moves
is at most a twentieth of the ramp. Without the pieces, hdll nand3_1 arc C
(0.01 ns into 0.0996 pF) sampled its stack node peak at 1.549 V against
1.731 V at a twenty times finer step, in short runs made outside the
repository while the changes to the plan were searched for faults;
``tests/built/test_playback_extremes.py`` repeats the comparison. A deck stops a few drive time constants
after its ramp, and one with a missing crossing runs again with its stop time
doubled, at most three times.

Every model node's extreme voltage is recorded, and a node outside the range
that its tables cover counts as an excursion. A measurement with no crossing
counts as a missing crossing. Neither is ever given a value.

Liberty
-------

Units, thresholds, slew derate, driver waveform, operating conditions and
voltage map come from the kit's Liberty header of the corner, and the index
vectors from the same cell in the kit's Liberty. The grid gains points from
playback alone. At every edge mid-point and cell centre, bilinear
interpolation is compared with a playback, and the worst point with
``|bilinear - playback| > 0.3 max(5% of playback, 2 ps)`` is added, until no
point is over the rule or an axis holds 16 points. The points still over the
rule are written to ``build/reports/LIB/CORNER/CELL.liberty.json``. Pin
capacitance is the input's charge difference between the two end states over
the supply, so the rise and fall figures are equal.

The sign-off bench
------------------

``python3 -m hisens.bench`` runs under ``signoff run`` once per corner. For every
arc-state and both input edges it plays back the CSM and runs the transistor
netlist from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at the smallest
transition and load of the kit's grid and at three points drawn log-uniform
over the grid's range with a fixed seed, which are never grid points. It
prints:

==================================  ==============================================  =====
Figure                              Meaning                                         Bound
==================================  ==============================================  =====
``delay_share``, ``slew_share``     worst ``|error| / max(5%, 2 ps)`` over the       1
                                    unseen points
``small_load_share``                the same at the smallest load and transition     1
``excursions``                      model nodes that left the table range            0
``missing_crossings``               measurements with no crossing, CSM or            0
                                    transistor
``*_error_pct``, ``*_error_ps``     the error at the worst point, for the report     none
==================================  ==============================================  =====

Parts not built yet
-------------------

These parts stand on ``signoff/pending``. Their rules are fixed here so that
the parts are built to them.

Parametric model
    Threshold shift is set through ``delvto``, added to each device's own value.
    The model states one valid range: plus and minus 100 mV for the n and for
    the p threshold shift, and 0 to 15% supply droop. The range is stored in
    the model metadata, the 50 parameter vectors are drawn across all of it
    with a fixed seed, and playback refuses a vector outside it. A shift near
    the 10 mV step alone would not test the model, because it moves a short
    delay by less than the 2 ps floor (see the design review table, R2-1).

Timed paths
    A ``path_error_pct`` spec row with bound 10 takes the worst of a fixed list
    of paths in each library and written corner, each timed by OpenSTA against
    a transistor run of the whole path. Its bench gets its own line in the CI
    budget.
