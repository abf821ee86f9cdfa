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

A cell is read from the kit's SPICE (hd) or CDL (hdll). Neither netlist
carries layout parasitics (the hd SPICE has no junction areas, and neither has
wiring capacitance), so the models and the Liberty describe the cells before
layout, without the capacitance that layout adds. CDL devices are put into the
form the sign-off command simulates (``M1`` becomes ``XM1`` on
``sky130_fd_pr__MODEL``, layout keys dropped), so that the netlist we
characterise is the one sign-off runs again. A DC evaluation of the netlist
over every input vector gives the truth table, the Liberty ``function``, the
arc-states and the DC voltage of every net in each state.

For one arc-state we model every stage that the pin's edge passes on its way
to the output, and the output of each such stage is a model node. An earlier
stage's output is an internal node with its own currents and charges (buf_8's
middle node, xor2_1's NOR output, mux2_1's select inverter and complex gate).
A stage the edge does not reach is left out, and its output is held at its
logic level wherever it gates a modelled stage (mux2_1's select inverter in
the data arcs).

Each network of a modelled stage (pull-down nfets, pull-up pfets) is cut at
the rails, the stage output and every kept stack node, and each piece becomes
one table element. A transistor switches when its gate is a moving net, that
is the pin or a modelled stage output. The others are held on or held off by
the side inputs and the held internal nets. A stack node is kept in three cases:

* it lies on a channel path from the output to the far end of a switching
  transistor, through transistors that are held on or switch on another gate
  net. The path may pass another switching transistor, so in xor2_1 the node
  between the NOR-gated pfet and the pin's pfet is kept. A held-off
  transistor ends the path, so a node it cuts off from the output stays
  inside its element and is solved by DC;
* it is joined to the output through transistors that are held on. Its
  charge follows the output through a channel and lags a fast edge. In
  a21oi_2 B1 with A1 high and A2 low, the nodes below the A1 nfets are kept;
* it is the far end of a switching transistor whose near end is on the
  output's side, and only held-off transistors join it to a rail. Such a dead
  end fills through the switching transistor as it turns on, while a DC solve
  puts it where two leakage currents balance.

A quasi-static table of a whole stack cannot follow the charge such a node
holds. The probes behind these rules ran the sign-off bench's points on hd and
hdll at tt, outside the repository, while the rules were built. With only the
plain rule of the first cells (a path through held transistors alone), hd
xor2_1 reached a delay share of 1.76 and a small-load share of 2.50, and its
output dipped to -0.64 V against -0.37 V in the transistors. Without the
second case, a21oi_2 reached small-load shares of 1.60 (hd) and 1.45 (hdll),
and mux2_1 slew shares of 1.01, where the complex gate's node beside a
held-on data transistor was lumped into the output. A path through held-off
transistors, which an earlier version allowed, kept floating nodes such as
hdll mux2_1's node between its select pfet and the A0 pfet, which a 0.01 ns
select edge kicked past the table (R5-1 in the design review table).

An element's axes are the moving nets that gate it (the pin first), then its
model nodes on the channel. Pieces in parallel between the same model nodes
merge when the moving nets of one include those of the other, so the eight
fingers of hd inv_8 form one element, while in xor2_1 arc B the nfet gated by
the NOR output stays apart from the B stack and both stay 2D. An element of
rank above 3 is refused. For nand3_1 this gives:

=============  ==============================  ===================================================
Arc-state      Kept stack nodes                Elements (all 2D)
=============  ==============================  ===================================================
A (B, C high)  none                            pull-down stack (A, Y), pull-up (A, Y)
B (A, C high)  the node next to Y              A transistor (Y, n1), B and C (B, n1), pull-up (B, Y)
C (A, B high)  both                            A (Y, n1), B (n1, n2), C (C, n2), pull-up (C, Y)
=============  ==============================  ===================================================

The architecture expects a 3D element for nand3_1 arc B, and for mux2_1's
complex gate under S. By the rules above the node between the B and C
transistors lies beyond the switching transistor, so it is not kept and the B
element stays 2D. In mux2_1 S every node between the complex gate's output
and a select transistor is kept, so each transistor of the complex gate is its
own 2D element, on its gate where the gate moves and on its model nodes.
The 3D elements are xor2_1's NOR-gated pfet, between the output and the kept
node below it, in every xor2_1 arc-state of both libraries, and the B
transistor beside a dead end in arc B (the B nfet of the output stage with A
low, the B pfet of the NOR stage with A high).

The third case came from hd xor2_1 arc B with A low. Its node between the B
and A nfets of the output stage was solved by DC inside the B element. As X
rose, that node stayed near 0.2 V in the transistors (B was still near 1 V,
so the B nfet conducted little), while the DC solve put it at 0.66 V (B at
0.95 V, X at 1.0 V). The element's charge table therefore drew too much
charge out of X, and the CSM was 3.0 to 3.6 ps late. At a two-slope edge of
1.5 ns (knee 0.5, ratio 5) into 0.5 fF the delay share was 1.75, and with the
node kept it is 0.13 (probes outside the repository on the working tree of
this change, R7-5 in the design review table).

Model forms
-----------

The rules above give the full form. Two lighter forms are built for the
study only (``hisens build`` always builds the full form):

* ``no_stack`` keeps the stage outputs and no stack node, so each stage
  network is one element per set of model nodes;
* ``no_internal`` turns a multi-stage arc-state into one whole-cell element on
  the pin and the output, whose inner nets the DC sweep solves. It holds both
  networks, so it takes absolute voltages. A single-stage cell has no internal
  node, and its ``no_internal`` form is its ``no_stack`` form.

``benches/model_forms.py`` builds every cell of both libraries in each form
and plays a tuning set through each form and the transistor netlist. The set
is the smallest grid point and six log-uniform points per arc-state and edge,
from its own seed, and the script checks that none is one of the bench's
unseen points. Per cell class the full form has the smallest worst share
(report *Model forms at tt*): 0.61 for single-stage cells against 4.77 with
excursions without stack nodes, 0.65 for multi-stage cells against 2.87 with
excursions without stack nodes. Without internal nodes no multi-stage cell
plays at all. The whole-cell charge tables fall along their own output by up
to 4,563 fF/V, a negative capacitance, and ngspice stops with a timestep too
small or stalls. Every cell is therefore built in the full form.

The low-pass stage of the plan puts a first-order RC between a large gate's
input and the voltage its current tables see (``playback.lowpass_lines``, a
unit VCVS copy of the node into R and 1 fF, so that nothing loads the node).
Its time constant is the resistance on the gate path times the gate charge
behind it (``hisens/lowpass.py``). A plain kit netlist has no resistor there,
and every bin of nfet_01v8 and pfet_01v8_hvt sets ``rgatemod = 0``, so BSIM4
models no gate resistance and the transistor reference has none either. The
derived time constant of inv_8 and buf_8's output stage is 0 in both
libraries, and the low-pass is the identity. A hand-given 5 ps, played as a
probe, moves their delays by about 4 to 5 ps and takes inv_8's delay share to
2.4, which shows what a wrong time constant would cost.

DC tables
---------

Each element is characterised alone, in its own deck and ngspice process, so
that a sweep evaluates that element's devices and no others. Elements with the
same devices, held nets and axes are characterised once (the A transistor of
nand3_1 appears in arcs B and C). Each element is forced by its own voltage
sources. A 2D DC sweep at 40 mV gives the current drawn out of each model
node, from 0.8 V below ground to 0.8 V above the supply, the top end rounded
up to a whole step so that the axis stays uniform at any supply (1.44 V ends
at 2.24 V). A table held flat beyond its edge loses the node's capacitance,
so the margin must hold the largest kick of an output past its rail. The
plan's 0.4 V did not: hd inv_8, driven by a 0.01 ns ramp into 0.5 fF, kicks
its output to 2.218 V (``tests/built/test_playback_extremes.py``). The 0.6 V
that followed did not hold the steepest edges that playback draws: a
two-slope edge of 0.01 ns whose last fifth is five times steeper kicks the
transistors of hdll inv_8 to -0.673 V and 2.424 V, and the CSM, past the
table, ran away to -2.25 V and 3.30 V (R6-6 in the design review table,
``tests/built/test_hard_cases.py``). Pull-up tables are indexed by
``VPWR - v``, pull-down tables by ``v``.

The step is 40 mV rather than the planned 50 mV. At 50 mV the bench put hd
a21oi_2 arc A2 at a delay share of 1.004, at its unseen point of 1.43 ns and
0.99 fF, where the output switches while the input is still moving slowly and
a few millivolts of error in the balance of the two networks move the delay
by picoseconds. The edge check did not see it, because every mid-point was
within 0.2% of the peak current. The same point gave 0.81 at 40 mV, 0.67 at
30 mV and 0.62 at 25 mV. Two other draws of unseen points (seeds 20261301
and 20261302) gave 0.27 to 0.69 at both 50 and 40 mV, so the finer step did
not trade one point for another. These runs were made outside the repository
on the working tree of that change, before the gate-axis rule below. At 1.80 V
a 2D table starts at 86 by 86 points.

Two more sweeps in the same deck measure the table at its edge mid-points.
Along a channel axis, an interval whose mid-point misses by more than 1% of
the table's peak current gets a plane there. Along a gate axis the miss is
taken against the current at the mid-point, never less than 0.3% of the
peak, and the same 1% applies. Planes go in worst first, both kinds of share
in one queue, within the point limit of 12,000. Each table gets this one
pass, and the check stored with it describes the table before its planes. The cell centres enter the
table only where a new row crosses a new column, so they are swept, in a
second deck, only when both axes gain planes.

The gate-axis rule exists because a stage switches where both its networks
carry a small share of their peak. hd buf_8's first stage reached mid-rail in
the CSM 0.40 mV of input early, because its bilinear current along the gate
axis was 3% to 6% too strong near the balance point. The peak rule saw that
as 0.04%. A 5 ns input ramp turns 0.4 mV into about 2 ps, and the bench's
slow stratum measured delay shares of 1.17 to 1.47 (R6-1). With the rule the
gate axes of every 2D element gain 22 to 27 planes (113 by 86 points at
most), the shares at those points fell to 0.63 to 0.81, and characterisation
took about 14% more time in runs outside the repository. A table of the
wider margin starts at 7,396 points, so these planes would not fit under the
earlier limit of 8,000, which went to 12,000.

A 3D element starts at 100 mV (35 points an axis at 1.80 V, 42,875 in all)
and gets the peak-share check on every axis with one mid-point sweep per
axis, and planes on the failing axes within 60,000 points. Where planes are
added on two or three axes, the lines where they cross are swept in one more
deck per set of axes. The 3D elements of the six cells are all in xor2_1:
its NOR-gated pfet, between the output and the kept node below it, and in arc
B the B transistor beside a dead end. Their sizes, planes and cost are in
the report *Table sizes of xor2_1 and mux2_1 S at tt*. With the NOR-gated
pfet's charge tables on a 200 mV grid instead of 100 mV, a point of playback
cost about a third less but the bench's delay share of hd xor2_1 rose from
0.74 to 1.08, so the charge grid stays at 100 mV.

Every playback deck carries ``.option rshunt=1e12``, which puts 1 Tohm from
every node to ground and draws at most 2.4 pA. ngspice stopped with a
timestep too small on a floating stack node of hdll mux2_1 under the earlier
keep rule, and the option keeps any node that both its transistors leave
floating solvable.

Charges come from an AC analysis near 10 MHz at every point of a 100 mV grid,
which gives the small-signal capacitance matrix. A B-source that reads
``hertz`` makes ngspice solve the operating point again at every frequency, so
the element's axes are biased from the frequency, and one AC sweep per axis
with points 1 Hz apart visits the whole grid. A loop in the control language
would cost more than the analyses, because ngspice reads ``/proc`` before
every command. Integrating the matrix over the grid by least squares gives the
port charges in fC. The normal equations of the least squares are a weighted
graph Laplacian with the anchor added, and conjugate gradients with a diagonal
preconditioner solve them to a relative residual of 1e-14. On a 3D grid of
42,875 points that takes about 0.7 s, against 10 to 30 s for the iterative
least-squares solver used before and 12 to 35 s for a sparse LU, and the two
solutions agree to 7e-10 fC on charges of about 4 fC (a smooth field with noise
on the 3D grid, run outside the repository while the parametric model was
built). A 3D element's charge and sensitivity tables need a dozen solutions.

A row of the matrix is an exact gradient only where nothing inside the
element shares its charge between channels. The pull-up of a21oi_2 in arc B1
holds the node between its A pfets and the B1 pfet, which the DC solve
places, and the charge that node takes reaches Y through a share of the
channels that moves with the bias. In hdll, with A1 high and A2 low, the Y
row curls by up to 8.3 fF/V, and seven eighths of the curl lies past a rail. At
full weight the least squares spread that into the point where the cell
switches (B1 at 0.84 V, Y at 1.44 V), and the Y charge took slopes of -0.69
and 0.71 fF along B1 and Y against -0.80 and 0.62 fF in the AC analysis. The
CSM then put 0.3 to 0.5 uA too much into Y while Y fell, and was 1.8 ps
late at mid-rail. An equation with an end outside the rails therefore weighs
0.1 (``MARGIN_WEIGHT``), which gives slopes of -0.79 and 0.66 fF there. The
margins keep charges for a kick past a rail, with less say over the range
where cells switch. The NOR-gated pfet of xor2_1 has no inner net, but its
rows curl too (up to 6.0 fF/V, 3.0 within the rails), and its charges
account for most of what the weighting changed in xor2_1 arc A.

At a two-slope edge of 1.5 ns (knee 0.5, ratio 5) into 0.5 fF, the bench's
delay share of hdll a21oi_2 B1 (A1 high, A2 low) fell from 1.09 to 0.57, and
that of hd xor2_1 A (B high) from 1.21 to 0.84. A 50 mV charge grid moved the
a21oi_2 case by 0.07 ps, so the 100 mV grid stays. The weighted system needs
about seven times the solver iterations, which adds 0.2 s to a 2D element and
8 s to a 3D one, and 19 to 26 core-seconds to a build of xor2_1. No table
gains a point. These runs were made outside the repository on the working
tree of this change.

Where both channel ends of an element sit at the same voltage (an output at
its own rail, or both ends of a stack transistor equal), every device has
vds = 0, and rounding decides which end BSIM4 takes as the source, and with
it the side of its charge partition. The capacitance at those 31 points of
each element moves by up to 45% between two decks whose matrices are ordered
differently, and the charge tables near them by about 2% of their peak. Away
from those points, separate decks reproduce the capacitance of a shared deck
to 5e-6. These figures come from runs made outside the repository on hd and
hdll inv_8 and nand3_1 at tt, against the models of commit 6d7cb97, while the
element decks were built.

A pull-up element with a held-low gate puts that gate on its own 0 V node
(``vlow``, for the droop), and the extra node reorders the deck's matrix. At
vds = 0 that flips BSIM4's choice of source (above), so the charge tables of
those elements moved by up to 0.7% of their span, and the bench's worst delay
share of hd a21oi_2 went from 0.69 at commit a0d7eae to 0.85 in the run of
commit ed9beeb (hdll a21oi_2 from 0.57 to 0.59). No pull-down element and no
current table moved by more than 1e-6 of its span, and every committed
Liberty sample held to its rebuilt copy within 1% or 0.5 ps.

Our decks load only the ``.param`` lines and the continuous MOSFET models of
the kit's model library section (``kit.model_section``), in 0.15 s instead of
the 9 to 10 s that the whole section takes with its legacy discrete models
(``reports/playback_cost.md``).
``tests/built/test_model_header.py`` holds operating points of kit cells under
both to 1e-9.

Playback
--------

Each table becomes an XSPICE ``table2D`` file. A current table draws its value
out of its node; a charge table drives an auxiliary node, whose 1 fF capacitor
to a zero-volt source carries ``dQ/dt``, and a current-controlled source draws
that current out of the model node. The charge of the switching input is left
out of playback, because an ideal source drives that node (a next cell keeps
its own, see Loads).

A playback deck holds one copy of the CSM, which starts from ``.ic`` at the DC
levels of the truth table with ``uic``. Its control block plays many points in
one ngspice session: before each transient it alters the input PWL, the load
capacitor and a breakpoint source, then runs ``tran`` and writes the waveform.
A session plays one arc-state and input edge, so the table files are parsed by
one process and every point keeps its own step and stop time.

Every point runs twice. The coarse run is left to ngspice's own step control
(at most a hundredth of the stop time) and finds the output's threshold
crossings and its edge time E (the time between the slew thresholds). The fine
run then places breakpoints every 0.15 E from 2 E before the first crossing to
1 E after the last, so the step is bounded only while the output moves. Each
breakpoint cuts ngspice's step to a tenth of the next gap, so the window holds
about five steps a gap (553 steps over 125 gaps in a short run made outside
the repository). The breakpoints come from a PULSE source on a dummy
node whose corners fall every 0.15 E (four corners a period, a count of
periods), because ngspice silently dropped an ``alter`` line of 9 kB (500 PWL
corners, in a short run made outside the repository), which a PWL of
breakpoints soon reaches. Control lines are held under 4,000
characters, and every run checks that its recorded input crosses mid-supply
where its own edge does, so an alter that did not take cannot pass unseen.

The old rule bounded the step at 1% of the fastest output edge for the whole
run, ramp and settle included. ngspice's own control alone was cheap but missed
by up to 3.5 times the measurement share of the error budget (hd inv_8 at
1.5 ns and 0.5 fF: slew 104.5 ps against 102.7 ps at a fine step). With the
window, delay and slew of 128 points (eight arc-states and edges of inv_8 and
nand3_1 in both libraries, transitions 0.01 to 1.5 ns, loads 0.5 to 200 fF)
stayed within 0.3 of max(0.5%, 0.1 ps) of a run whose breakpoints were every
0.01 E over the whole run. A lead of 0.5 E was not enough: hd nand3_1 arc C at
1.5 ns and 0.5 fF moved by 0.17 ps, because its stack nodes share charge before
the output moves. These runs were made outside the repository while the rule
was chosen; ``tests/built/test_reference_step.py`` and
``benches/playback_cost.py`` repeat the comparison at a ten times finer step.

A point whose window is known beforehand skips the coarse run. In grid
refinement a new point is framed by four played points (the nearest that frame
it), and its crossings and edge time are interpolated bilinearly between them.
The transistor reference takes the window of the CSM playback of the same
point. A given window must still hold the point's own crossings with three
quarters of its lead and trail (unless the start of the run or its stop cuts
them), because a lead of 0.5 E moved hd nand3_1 arc C at 1.5 ns and 0.5 fF by
0.10 of the allowance in the review probes (R4-3 in the design review table). A point that fails this, or that misses a crossing,
runs again coarse and fine. A coarse run with a missing
crossing runs again with its stop time doubled, at most three times, and keeps
its result after that, so the miss is counted.

The input edge is cut into 20 collinear pieces in all, shared among its
segments by duration, and ngspice steps onto every corner. The pieces bound the
step while the input moves: without them, hdll nand3_1 arc C (0.01 ns into
0.0996 pF) sampled its stack node peak at 1.549 V against 1.731 V at a twenty
times finer step, in short runs made outside the repository while the changes
to the plan were searched for faults; ``tests/built/test_playback_extremes.py``
repeats the comparison.

Every model node's extreme voltage is recorded, and a node outside the range
that its tables cover counts as an excursion. A measurement with no crossing
counts as a missing crossing. Neither is ever given a value.

What a point costs
~~~~~~~~~~~~~~~~~~

The ``table2D`` code model reads and parses its table file at the start of
every analysis, and every instance reads its own. Every transient therefore
pays for its tables again before its first step, and several copies in one
deck do not share that cost. ``benches/playback_cost.py`` measures it apart
from the steps. In ``reports/playback_cost.md`` a CSM run starts up in 7 to
33 ms (four table instances on inv_8, twelve on nand3_1 arc C), which is half
to nine tenths of a point's cost of 13 to 63 ms. A transistor run of the same
cell starts up in 2 to 9 ms, and at their own step rules both take 280 to 310
steps a point, within 0.32 of max(0.5%, 0.1 ps) of a ten times finer step. So
the CSM of these small cells is no cheaper than their transistors in ngspice:
the ratio of a point's cost, transistors over CSM, lies between 0.4 and 2.5.
The architecture's measurement at the old rule, which forced both sides to
the same small step for the whole run, gave 14 for inv_8 and 1.7 for nand3_1
arc C (Hisens architecture, Playback), because the transistor side then paid
for thousands of steps a point. A table element that kept its tables across
analyses (a code model of our own, or a compiled element that reads its file
once) would remove the start-up. Neither was built or measured here.

Input edges and the measurement rule
------------------------------------

Playback can drive the input with four kinds of edge. ``hisens.waves``
gives each as PWL corners from its starting rail at the start time to the far
rail:

- ``ramp`` is the kit's ramp, the ``normalized_driver_waveform`` of hd or a
  straight ramp for hdll, which has none.
- ``exp`` is ``VDD (1 - exp(-t/tau))`` for a rise.
- ``two_slope`` runs straight to a knee and then straight on to the far rail
  at another slope.
- ``bump`` is the kit's ramp plus a Gaussian bump.

A fall mirrors a rise about VDD/2. Every kind is set by its 20-80% time,
which equals that of the kit's ramp at the edge's Liberty transition (0.3 ns
for an hdll transition of 0.4 ns, because the derate is 0.75). The
exponential then has ``tau`` equal to that time over ln 4, so it crosses 50%
at ``tau ln 2``, and two slopes get their first slope from the knee and the
ratio. A bump rides on that very ramp, so nothing is rescaled. Its centre and
width are shares of the edge duration, which is the ramp's time from rail to
rail, and its width is the full width at half maximum. A positive amplitude
pushes the edge ahead toward its far rail.

=========  ===============================================  ==================
Kind       Parameter                                        Range
=========  ===============================================  ==================
every      Liberty transition                               kit index_1, first
                                                            to last entry
two_slope  knee, as a share of the swing                    0.2 to 0.8
two_slope  second slope over the first                      0.2 to 5
bump       amplitude, as a share of VDD                     -0.15 to 0.15
bump       centre, as a share of the edge duration          0 to 1
bump       width (FWHM), as a share of the edge duration    0.05 to 0.2
=========  ===============================================  ==================

A drawn edge takes its transition log-uniformly in this range and every
other parameter uniformly, and a bump is as likely to dip as to push. The
caller fixes the seed.

The exponential is cut at 99.9% of the swing and then steps to the rail. The
exponential and the bump carry enough corners that the PWL stays within 0.5%
of VDD of the curve (about 20 and at most 30 corners), and their crossings of
10, 20, 50, 80 and 90% are corners, so a measurement on the PWL can be
checked against the formula. A bump may drive the input past a rail. Where
its leading tail would start before the edge's start time, the ramp begins
later instead, so every edge starts on its rail.

Delay runs from the input's last crossing of its delay threshold, in its own
edge direction, to the output's last crossing of its threshold in its own
direction. Slew is the time between the output's last crossings of its two
slew thresholds, divided by the derate. We take the last crossing because a
noise bump can cross 50% more than once, and the edge must be measured where
it settles. On the hdll ramp of 0.4 ns above, which takes 0.5 ns from
rail to rail, a bump of -0.15 VDD and 0.025 ns width centred at 0.3 ns
crosses 50% rising at 0.250 ns, falling at 0.288 ns and rising again at
0.308 ns, and the delay is taken from 0.308 ns.
A waveform whose last sample lies on the near side of a level never settles
past it, so it has no crossing there and the measurement is a missing
crossing, never a value. A monotone edge crosses each level once and
measures as it did under the first-crossing rule. The fine-run window is
placed around the output's last crossings, where the measurement is taken,
and the recorded input is checked at its first crossing of mid-supply
(``measure.crossing``).

Loads
-----

The driver's output pin is where delay and slew are measured, whatever hangs
on it. Four kinds of load are played (``playback.Load``):

==========  =========================================================  ==========================
Kind        Devices                                                    Used by
==========  =========================================================  ==========================
cap         ``cl`` from the output to ground                           Liberty grid, bench
rc_pi       ``cl``, then ``rpi`` (100 ohm to 5 kohm) to ``cfar``       bench
next_cell   the input of an arc-state of a cell, with ``crl`` on the   bench
            next cell's own output
netlist     a subcircuit body of R, C and L between ``out`` and ``0``  ``hisens playback``
==========  =========================================================  ==========================

The bench draws an RC pi's total capacitance inside the kit's load range and
puts 10% to 90% of it on the near end.

In playback the next cell is a second CSM copy, its nodes and instances
prefixed ``r``, whose input hangs on the driver's output through a zero-volt
source ``vrx`` that can read its current. Unlike the driven copy it keeps the
charge tables of its input, since that charge is the load it puts on the
driver, so no sky130 model enters a playback deck. Every model node of the
next cell starts under ``.ic`` at its truth-table level for the level its
input has before the driver's output edge, and the far node of an RC pi and
the nodes of a load netlist start at the output's level. Under ``uic`` a node
left out of ``.ic`` starts at 0 V. A next cell whose nodes all started there
once measured a delay of -537 ps, because its start-up drew a false edge out
of the driver (``tests/built/test_loads.py`` shows the output moving 0.99 V
before the input edge of hd nand3_1 when the next cell is zeroed, and not at
all with its truth-table levels).

A CSM deck holds the devices its runs need, and runs with another next cell
or load netlist play in a deck of their own. The transistor deck of a cell
holds every load device that any of its runs needs, so the sky130 models load
once per cell and corner. Its next cell is a second copy of the cell's
netlist, ``xrecv``, whose input hangs on the output through ``rrx`` and whose
other inputs have sources of their own. ``rrx`` is 1 mohm for a run that
drives the next cell and 1 Tohm for every other run, which leaves the next
cell at the output's DC level and takes no measurable charge. The transistor
runs start from ngspice's operating point, which puts the next cell at its
truth-table levels.

Table files and model names hold the library, cell, arc-state, element and
port, and a digest of the table (``mi_hd__nand3_1_A_B1_C1_dn0_1_8f3c...``).
Two arc-states, two cells, or two models of one arc-state (a model form, a
parameter vector) can therefore share a folder and a deck, which a next-cell
load needs. Before this, files were named by element alone (``mi_dn0_1.tbl``),
and hdll nand3_1 played from the folder of hd nand3_1 would have read the
other library's tables.

Three checks in ``tests/built/test_loads.py`` compare these loads with a
second simulation or a hand calculation. An RC pi whose resistor is 1 mohm
must play as the plain capacitor of the summed value within 0.5% (hd nand3_1
and hdll inv_8, both edges). The charge that the next cell takes, the
integral of the current in ``vrx``, must match the charge between its two
states from its own tables within 2% or 0.05 fC (nand3_1 B driven by nand3_1
A, both libraries and edges). hd and hdll nand3_1 played from one folder must
give the delays each gives alone.

Liberty
-------

Units, thresholds, slew derate, driver waveform, operating conditions and
voltage map come from the kit's Liberty header of the corner, and the index
vectors from the same cell in the kit's Liberty. The grid gains points from
playback alone. At every edge mid-point and cell centre, bilinear
interpolation is compared with a playback, and the worst point with
``|bilinear - playback| > 0.3 max(5% of playback, 2 ps)`` is added, until no
point is over the rule or an axis holds 16 points.

Most candidates interpolate well, so a build plays only those that the grid's
own curvature puts near the rule. Linear interpolation over an interval h
misses by ``h^2 |f''| / 8`` at its middle, and f'' of an interval is taken as the
largest second difference (from three grid points each) of its two end points
and the points next to them. The end points alone under-predicted the
transition tables by about 1.7 times in the review probes (R4-2). A cell centre adds the two directions. A
candidate is played where this prediction reaches 0.7 of the rule, or where a
draw fixed by its coordinates and a seed picks it (10% of the others). A
sampled candidate found over the rule is counted and listed as missed in
``build/reports/LIB/CORNER/CELL.liberty.json``, joins the ranking like any
other, and puts the next pass of that table on every candidate. The build
prints per cell the check points still over the rule, the misses and the
passes played in full. ``hisens build --full-check`` plays every candidate.
Pin capacitance is the input's charge difference between the two end states
over the supply, so the rise and fall figures are equal.

Each pin gets one timing group per sense. Where a pin has several side states
of one sense (a21oi_2 B1 has three, each data input of mux2_1 two), every
point is played in every state and each table entry takes the largest value,
the slowest state, so the group needs no ``when``. A pin with two senses
(xor2_1 A and B, mux2_1 S) gets one group per sense, with the side states of
that sense as its ``when`` and ``sdf_cond`` (``!A0&A1`` and
``A0==1'b0&&A1==1'b1`` for the positive-unate S group of mux2_1).

On the 16 tables of inv_8 and nand3_1 in both libraries at tt, the screened
build played 7,133 points and the full check 11,858, and both ended on the
same grids with the same points over the rule (53 on hd inv_8 input rise, 15
on hdll inv_8 input rise and 1 on hd nand3_1 arc A input rise, each at the
16-point limit). The screen missed three sampled candidates, each on a
transition table. These runs were made outside the repository with
``build.build_liberty`` at both settings on the models of commit cccd55b.

Grid points are played before candidates in each pass, so the candidates find
their windows between played points. The first pass has no played points, so
every other row and column of the kit grid plays first, coarse and fine, and
the rest of it is framed by those.

CI refines the grids of a fixed sample, inv_8 and nand3_1 of both libraries.
Every other cell is characterised afresh and its Liberty is rebuilt by
replaying the grid of its committed Liberty (``hisens build --replay CELL``),
so the code that writes Liberty runs for every cell on every landing, and
``[[rebuilt]]`` holds each fresh file to its committed copy. ``make release``
refines every cell. ``tests/built/test_replay.py`` replays hdll inv_8's
committed grid and holds it to the committed tables by the same rule as
``[[rebuilt]]``, so the replay path of a sample cell is checked too.

The sign-off bench
------------------

``python3 -m hisens.bench`` runs under ``signoff run`` once per corner. For
every arc-state and both input edges it plays back the CSM in three strata:

=======  =====  ==============================================================
Stratum  Cases  What is played
=======  =====  ==============================================================
grid     1      the kit's ramp at the smallest transition into the smallest
                load of the kit's grid
drawn    12     each of the four edge kinds into each of the three load
                kinds (cap, rc_pi, next_cell), transition and load drawn
                inside the kit's range
slow     4      each edge kind at the slowest transition of the kit's range
                into a drawn capacitor
stress   4      fixed shapes at the slowest transition into the smallest load:
                two-slope edges with knee 0.5 and ratio 5 and 0.2, and bumps
                of +0.15 and -0.15 VDD centred at 0.4 of the edge, width 0.1
=======  =====  ==============================================================

A drawn case draws its transition, its edge parameters and its load values,
so it lies on no grid point. A slow case sits on the last transition of the
grid with a load off the grid. Slow inputs stretch a small error in a
switching point into the most time, and random draws over the whole range
reached them too seldom (R6-1 in the design review table). At the smallest
load a constant error of a few picoseconds meets the 2 ps floor of the
allowance, and the drawn slow shapes missed the shapes that expose it
(R7-1), so the stress shapes are fixed. The draws come
from generators seeded by the bench's seed, the cell's name, the arc-state's
number, the edge and a stream number (drawn edges, load values, next-cell
picks, slow cases), so a case does not move when another cell, arc-state or
kind is added, and hd and hdll draw alike for twin cells. The next cell is
an arc-state of the cell itself: one input pin is drawn per cell, because the
transistor deck holds one copy of it, and each next-cell case draws one of
that pin's side states and a load on its output.

The transistor netlist from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` then
runs every case in one ngspice session, with a source on every input pin (the
switching pin takes the very PWL that the CSM took, the others a flat level)
and the window that the CSM playback found, so the sky130 models load once per
cell and corner. A case whose window does not frame its transistor crossings
runs again in a session of its own. The bench prints:

=============================================  ==============================================  =====
Figure                                         Meaning                                         Bound
=============================================  ==============================================  =====
``delay_share``, ``slew_share``                worst ``|error| / max(5%, 2 ps)`` over the       1
                                               drawn, slow and stress cases of every
                                               arc-state and edge
``small_load_share``                           the same at the smallest load and transition     1
``excursions``                                 model nodes, the next cell's included, that     0
                                               left the table range
``missing_crossings``                          measurements with no crossing, CSM or            0
                                               transistor
``share_ramp`` ... ``share_next_cell``,        worst of delay and slew share over the cases    none
``share_slow``, ``share_stress``               of one edge kind or one load kind, and over
                                               the slow and the stress stratum
``*_error_pct``, ``*_error_ps``                the error at the worst case, for the report     none
``bench_core_seconds``                         CPU of the bench and its ngspice runs           none
=============================================  ==============================================  =====

Every case is written to ``points.csv`` in the bench's sign-off folder, from
which ``python3 -m hisens.report`` draws the share histograms per cell and
library under ``build/reports/histograms/``.

Parametric model
----------------

Three parameters move a model: the n threshold shift, the p threshold shift
and the supply droop. A threshold shift is set through the BSIM4 instance
parameter ``delvto`` of every device of its polarity, added to the device's
own value, which each deck reads first (``parametric.own_lines``). The kit
sets ``delvto`` itself, so the own value is not zero:

=====  ==============  ===========  ===========  ===========
Lib    Device          W/L (um)     tt (mV)      ss (mV)
=====  ==============  ===========  ===========  ===========
hd     nfet_01v8       0.65/0.15    0            +44.929
hd     pfet_01v8_hvt   1.0/0.15     -14.000      -74.745
hd     pfet_01v8_hvt   0.42/0.15    -10.317      -100.578
hdll   pfet_01v8_hvt   1.0/0.18     -11.667      -65.211
=====  ==============  ===========  ===========  ===========

These come from ``tests/test_delvto.py``, which holds every device size of the
six cells in both libraries to its own value within 0.1 mV, and shows that a
positive shift lowers the drain current of both polarities when ``delvto`` is
raised on an nfet and lowered on a pfet. That is the sign convention: a
positive shift is a larger threshold magnitude. The own value is kept in a
vector of the constants plot, which outlives every analysis at full
precision; a ``set`` variable rounded it to six digits.

The valid range is plus and minus 100 mV for each shift and 0 to 15% droop.
It is stored in the model metadata with the steps and knots, and
``parametric.at`` refuses a vector outside it with one line naming each
parameter that is out. The vectors of the bench are drawn over all of it,
because a shift near the 10 mV step alone moves a short delay by less than
the 2 ps floor and would not test the model (R2-1 in the design review
table).

Deflected tables
~~~~~~~~~~~~~~~~

Every element's deck, after its nominal sweeps, sweeps its currents again on
the 100 mV charge grid at each knot of its own polarity (plus and minus 10,
25, 50, 75 and 100 mV), and its capacitances at plus and minus 10, 50 and
100 mV, all in the same ngspice process. A 3D element sweeps its capacitances
at plus and minus 10 mV alone, because each of its AC runs costs about 9 s,
and its charges stay linear; xor2_1 played 397 of 400 cases with linear
charges and no ngspice stop (R9-2). A droop is taken the same way at 5,
10 and 15%, currents and capacitances, and at 15% once more at every current
knot of the element's own shift. A
pull-down element droops by lowering VPWR to 0.85 VDD, which moves its held
gates. A pull-up element's tables are read from VPWR, so its low rail
(``vlow``, a 0 V source that its held-low gates sit on) rises by 0.15 VDD
instead, which gives every terminal the same voltages relative to VPWR. A
parameter that touches no device or rail of an element has no run and a
zero sensitivity. Every DC sweep runs before the first AC analysis, whose
bias sources stay on once ``hertz`` is set.

From these runs each table stores:

* a sensitivity per parameter: the central difference of the 10 mV pair for
  a shift, taken as the mean of the two slopes beside zero so that it comes
  from the very quotients the model plays, and the one-sided difference over
  the whole 15% for droop;
* for each shift, the slope between every two neighbouring knots (current
  tables on the 11 current knots, charge tables on the 7 charge knots), and
  for droop the slopes between 0, 5, 10 and 15%;
* for a current table with a droop rail, the 15% droop sensitivity at every
  current knot of its own shift.

Charge sensitivities and slopes are integrals of the capacitance differences,
which is the same as differencing the integrated charges because the
integration is linear. Every slope is formed by ``characterise.quotient``, and
a parameter that has runs but misses one of its knots is an error rather
than a zero table. A table over 30,000 points takes every other point of
each axis, which puts a 3D element's sensitivities on 200 mV.

A model at a vector is formed in numpy, one table per element and vector
(``parametric.at``). A shift or a droop adds the sum of each segment's slope
times the part of the deflection inside that segment, so the formed table is
exact at every knot and linear between them. A current table with a droop
rail also adds the droop times the change of its 15% droop sensitivity from
nominal to the element's own shift, linear between the shift knots. The change is
resampled onto the nominal grid, and the model plays at VDD times one minus
the droop with its logic levels scaled the same way. The transistor
reference of a run at a vector alters every device's ``delvto`` (of the
driven cell and of a next cell) and the supply before the transient.

Why knots
~~~~~~~~~

The figures of this part come from probes run outside the repository on the
working tree of this change, at tt: bench runs with every arc-state and edge
played at each of the 50 vectors, and single cases of those runs played on
the formed model, on a model characterised at the vector and on the
transistors. The plan had one linear sensitivity per parameter. On hd inv_8 over the 50
vectors, with every arc-state and edge played at each, that missed by a
delay share of 4.40 and a slew share of 4.27 (median 0.04). The worst cases
were slow inputs at shifts of plus or minus 87 to 98 mV. Below threshold the
current goes as ``exp(-shift / (n Vt))`` with ``n Vt`` near 33 mV, so a
change extrapolated linearly from 10 mV even turns a pull-down current
around at +87 mV. A multiplicative form, the exponential of the relative
sensitivity, gave 4.92 and 0.60. Models characterised at each knot and
interpolated between them gave 0.24 and 0.15 with knots every 25 mV, 0.39
and 0.29 every 50 mV, and 0.24 and 0.32 with the charges left linear. With
the charges linear, a formed charge table of hd nand3_1 lost its own-node
capacitance at n +87 mV and ngspice stopped on it with a timestep too
small, so charges take knots too, at the three places whose AC sweeps a 3D
element can afford.

The droop at every knot is there because the two parameters meet at the
held gates: on hd nand3_1 arc C (A and B high), input rise over 1.02 ns into
a next cell, at n -88.0 mV, p +50.6 mV and 5.69% droop, the sum of the two
changes gave 36.32 ps against 42.09 ps from the transistors (share 2.74).
With the droop taken at the knots it gave 37.65 ps (2.11). A model
characterised at that shift and supply gives 42.20 ps, so the rest is what
remains of the cross terms between the three parameters, which the linear
forming leaves out. The droop itself is not linear either where a held-on
device sits in the stack: on hd a21oi_2 B1 (A1 high, A2 low), input rise
into an RC pi at n +1.5 mV, p +59.6 mV and 5.84% droop, the 15% secant gave
38.52 ps against 34.91 ps (share 1.80, and 1.57 at the droop alone). With the
droop on knots 5% apart, as the plan named for this case, it gave 34.89 ps
(0.01), and a model characterised at the vector 34.75 ps.

What stays is the 100 mV grid of the deflected currents. At the formed
table's own grid points the change is exact (hd inv_8 at n and p +100 mV to
6e-7 A), but between them it is up to 1.3e-5 A off, 20 to 40 times more,
because below threshold the change grows by a factor of about 20 across a
100 mV cell. At slow inputs that moves the switching point: on hd buf_8 A,
input rise at 4.21 ns into a next cell, at n -66.8 mV, p -63.2 mV and 11.8%
droop, the formed model gave 104.21 ps against 111.18 ps from the
transistors (share 1.25), where a model characterised at that vector gave
109.41 ps (0.32). Taking the change as a ratio to the nominal current
between grid points brought hdll inv_8's worst case from 0.99 to 0.24 but
took hd buf_8's from 1.25 to 1.61, so the change stays additive. The
parametric rows therefore take one wider bound for the class, twice the
standing bound, with this reason in each row; ``tests/built/test_parametric_ends.py``
lists the range-end cases that miss the interpolation share of 0.3 against
a model characterised there.

Sweeping the deflected currents on the 40 mV current grid, rather than the
100 mV charge grid, cost 2.6 times the characterisation of inv_8 and
nand3_1 (42 and 93 core-seconds against 17 and 49) and moved the worst
share of hd nand3_1 from 3.13 to 2.72 and of hdll inv_8 from 0.98 to 0.48
(before the droop knots), so the charge grid stays.

The parametric bench
~~~~~~~~~~~~~~~~~~~~

``python3 -m hisens.bench --parametric`` draws 50 vectors with a fixed seed,
uniformly over the whole range, and plays one unseen case per vector, the
arc-states and edges taking turns, the wave and load kinds too. The
transistors of every case run first in one session, each at its own vector
and supply, and each CSM case then takes the window its transistor run
found, so a formed model is played once. ``--every-arc`` plays every
arc-state and edge at every vector, twice as many cases as the cell has
arc-states for each vector, and runs by hand. ``python3 -m hisens.bench --sensitivity``
compares the model's delay change with a transistor pair on the first
arc-state at the smallest load and the middle transition of the kit's
range, both edges, at a step a quarter of the usual:

=============================================  ==============================================  =====
Figure                                         Meaning                                         Bound
=============================================  ==============================================  =====
``param_delay_share``, ``param_slew_share``    worst share over the 50 cases                   2
``param_excursions``                           model nodes that left the table range           0
``param_missing_crossings``                    measurements with no crossing                   0
``param_failed_runs``                          formed models that ngspice could not play,      0
                                               each also two missing crossings
``sensitivity_error_pct_PARAMETER``            ``|model change - transistor change|`` over     20
                                               the transistor change, on the edge that moves
                                               most, for plus and minus 20 mV of shift or
                                               15% droop against nominal
``delay_PARAMETER_ps_per_mv`` (``_pct``)       the model's and the transistors' delay change   none
                                               per mV of shift or % of droop
=============================================  ==============================================  =====

Played with ``--every-arc`` on the working tree of commit ea942a9, outside
the repository, the 50 vectors gave these worst shares, every arc-state and
edge of both libraries inside the bound of 2:

=====  =======  ===========  ===========  ============
Lib    Cell     Delay share  Slew share   Core-seconds
=====  =======  ===========  ===========  ============
hd     inv_8    0.33         0.66         39
hd     buf_8    1.25         0.38         60
hd     nand3_1  0.87         0.46         120
hd     a21oi_2  1.95         0.81         194
hd     xor2_1   0.49         0.72         663
hd     mux2_1   0.38         0.85         426
hdll   inv_8    0.32         0.98         23
hdll   buf_8    0.10         0.20         37
hdll   nand3_1  0.52         0.37         120
hdll   a21oi_2  0.65         0.76         169
hdll   xor2_1   0.35         0.68         666
hdll   mux2_1   0.44         0.78         424
=====  =======  ===========  ===========  ============

A change of the wrong sign is more than 100% off, so the sensitivity row
catches a flipped sign. Both planted faults act in ``characterise.quotient``,
the one function that forms every difference quotient: the flipped p sign
reads 199.6% on hd inv_8, and the step scaled by 1000 reads 99.9% for the n
and p shifts on hdll inv_8 (runs outside the repository on the working tree
of this change).

Budget
------

CI must end within an hour on two cores, and each step prints its
core-seconds against its line of the architecture's budget (Hisens
architecture, Budgets). The figures below come from ``.ci/run`` on a clean
clone of commit ed9beeb, pinned to two cores with nothing else running on the
machine, which built all six cells of both libraries at tt with their
sensitivities and ended in about 41 minutes (report *Build and sign-off at
tt*). The run of commit a0d7eae, before the parametric model, took 2,275
core-seconds in 21 minutes.

=====================================================  ==============  =====================
CI step                                                Line (core-s)   Measured (core-s)
=====================================================  ==============  =====================
characterisation with sensitivities, both libraries    1,500           1,038
Liberty (four cells replayed, two refined)             800             1,552
unit tests                                             200             52
built tests                                            inside total    215
nominal benches of both libraries                      900             616
parametric and sensitivity benches                     1,300           604
sign-off of both libraries (benches, checks, faults)   3,500           1,505
total                                                  6,000           4,365 (about 41 minutes)
=====================================================  ==============  =====================

The sensitivities took characterisation from 514 core-seconds to 1,038:
the same twelve models built without them, three at a time on a machine
shared with other runs, took 514 (xor2_1 110 and 108, mux2_1 64 and 63,
a21oi_2 57 and 32). The Liberty step is over its line and stands on
``signoff/pending``. Its playbacks parse every table file at the start of
each transient (What a point costs), and the pool runs more workers than the
two cores: the same step took 1,116 core-seconds at commit a0d7eae. The
build step as a whole (2,593) is over the 2,300 of its two lines by the
Liberty step's excess. The 50 vectors with every arc-state and edge would add
about 2,940 core-seconds, so CI plays one case per vector and cell. The droop
corner and ss and ff are not built, so their lines are not spent yet.

The 3D line, measured on xor2_1, whose NOR-gated pfet and the B transistors
beside dead ends in arc B are the only 3D elements of the six cells (mux2_1 S
has none), by ``benches/table_sizes.py`` under GNU
time in its verbose mode on commit a0d7eae (report *Table sizes of xor2_1 and
mux2_1 S at tt*):

=====================================  ======================================
Item                                   Figure per library at tt
=====================================  ======================================
3D table, one refinement pass          42,875 at first (35 an axis), 45,360 to
                                       47,915 after its planes
its characterisation                   11 to 15 core-seconds of ngspice, 22 to
                                       27 s wall
peak memory of its ngspice process     140 to 153 MiB
the whole of xor2_1 pin B (three 3D)   204,788 points, 92 core-seconds, 152 MiB
=====================================  ======================================

Parts not built yet
-------------------

These parts stand on ``signoff/pending``. Their rules are fixed here so that
the parts are built to them.

Timed paths
    A ``path_error_pct`` spec row with bound 10 takes the worst of a fixed list
    of paths in each library and written corner, each timed by OpenSTA against
    a transistor run of the whole path. Its bench gets its own line in the CI
    budget.
