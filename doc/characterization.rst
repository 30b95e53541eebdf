Characterisation
================

``hopdelay characterize`` writes HopDelay's own Liberty library from ngspice runs on the kit's
transistor netlists (``sg13g2_stdcell.spice``). No table or figure is taken from the kit's Liberty.
Every stage of every arc and side state gets one ngspice session for its DC sweep and a second for
its small-signal runs and charge steps, every first stage a third for its pin charge, and every arc
one session of transients, one for each grid
point, looping over input slews and loads with ``alterparam`` and ``reset`` after the models are
loaded once. The stage sessions run first because the last stage's drive currents set the transient
windows.

::

   hopdelay characterize --corner typ --cells sg13g2_inv_4,sg13g2_buf_8 \
       --out build/lib/typ/hopdelay_typ.lib --grids decks/grids --jobs 2
   hopdelay characterize --place --jobs 8         # make grids

=================  =====================================================================
option             meaning
=================  =====================================================================
``--corner``       typ (mos_tt, 1.2 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C)
``--cells``        comma-separated cells of this release
``--out``          Liberty file, by default ``build/lib/CORNER/hopdelay_CORNER.lib``
``--grids``        folder of the committed index grids, one ``CELL.toml`` per cell
``--decks``        folder of the deck templates
``--jobs``         ngspice workers, one thread each
``--place``        place each arc's grid inside its range and budget and rewrite ``--grids``
``--ranges``       ranges and budgets for ``--place``, by default ``decks/grids/ranges.toml``
=================  =====================================================================

Without ``--place`` the cells are characterised at the committed grids, and a missing grid file
is an error.

Decks
-----

The templates are plain SPICE text under ``decks/`` whose ``@NAME@`` placeholders are filled by the
program. A placeholder left without a value, or a value with no placeholder, is an error.

============================  ==========================================================
template                      contents
============================  ==========================================================
``decks/stage.sp``            one stage in a flattened copy of the cell
``decks/stage_dc.sp``         the DC sweep of one stage
``decks/stage_ac.sp``         the small-signal run of one edge at the switching bias
``decks/stage_charge.sp``     the charge step of one edge at the switching bias
``decks/stage_pin.sp``        one output level of a first stage's pin charge session
``decks/transient.sp``        the circuit of one arc and side state
``decks/transient_point.sp``  the block of one point, repeated inside the control script
============================  ==========================================================

Every deck loads ``cornerMOSlv.lib`` with the corner's section, sets ``.temp`` from the corner and
runs with ``set num_threads=1``. The cell netlist is pasted into the deck, so the cache key covers it.

Input edge and measurements
---------------------------

The input is a straight ramp from rail to rail whose 20% to 80% time equals the slew (full ramp =
slew / 0.6). In each transient the input rises and then falls, so both output edges come from one
run. The measurements use the thresholds that the written library declares.

===================  ==================================================================
figure               measured
===================  ==================================================================
cell_rise            input 50% crossing to output rising 50% crossing
cell_fall            input 50% crossing to output falling 50% crossing
rise_transition      output rising from 20% to 80% (derate 1)
fall_transition      output falling from 80% to 20%
charge_rise          integral of the input source current over the rising input edge
charge_fall          the same over the falling input edge
===================  ==================================================================

Each point prints one line, ``point K cell_rise cell_fall rise_transition fall_transition
charge_rise charge_fall``. A point whose line is missing, is reported twice, holds a field that is
not a number or a transition that is not positive fails the run, and no default takes its place. An
ngspice error line such as a failed ``meas`` fails the session.

Transient window and step
-------------------------

ngspice takes the print step as its maximum step unless one is given, so each point sets its own
window and maximum step from its expected output edge

.. math::

   e = 0.6\,V_{DD}\,C_L / I_{drive} + T/150 + 5\ \mathrm{ps}

where :math:`T` is the full input ramp and :math:`I_{drive}` is the DC table's output current at half
swing with the input at the level that drives that edge. The falling input edge starts
:math:`T + 10\,e_1 + 50` ps after the rising one, the run stops :math:`T + 10\,e_2 + 50` ps after
that, and the maximum step is :math:`\min(e_{rise}, e_{fall})/25`. Against a maximum step ten times
finer the delays and transitions moved by less than 0.1% at the corners of the grid (10 ps and 200
ns, 1 fF and 12 pF) and at five inner points of both cells.

Pin capacitance
---------------

rise_capacitance and fall_capacitance are charge over swing, the magnitude of the input source's
charge over the rising or falling input edge divided by VDD, both taken at one point of every arc
(0.1 ns, 10 fF) because the large steps at heavy loads are too coarse for the current's integral.
A charge of the wrong sign is an error. ``capacitance`` is the larger of the two.

Stage sweeps
------------

The stages of each arc and side state are the cell's channel-connected blocks, found from the
subcircuit text of ``sg13g2_stdcell.spice`` (src/characterize/chains.cpp). A block is a set of
transistors joined through their sources and drains, not through VDD or VSS. The chain is traced
back from the output pin: in each final state of the arc, the transistors that conduct between the
block's output and its rail are taken, and of their gates that switch, the one farthest from the pin
is the stage's input. The same input must come out of both final states. Other switching gates of the
block are its followers. Nothing is written for a single cell.

============================  =======================  ==========================================
cell                          state arcs               stages
============================  =======================  ==========================================
sg13g2_inv_4                  1                        A to Y
sg13g2_buf_8                  1                        A to net1 to X
sg13g2_nand3_1                3                        the pin to Y
sg13g2_a221oi_1               21                       the pin to Y
sg13g2_xnor2_1                4                        A to Y with B = 0, A to net1 to Y with B = 1,
                                                       and the same for B
sg13g2_mux2_1                 6                        A0 or A1 to net6 to X; S to Sb to net6 to X with
                                                       A0 = 1, A1 = 0, and S to net6 to X with A0 = 0,
                                                       A1 = 1
============================  =======================  ==========================================

With A0 = 0 and A1 = 1 the S-gated transistors of net6's block carry its edge and every path through
Sb is blocked by A0 or A1, so that state of sg13g2_mux2_1's S to X arc has two stages and not three.
Only sg13g2_inv_4 and sg13g2_buf_8 are characterised in this release. The table is checked by the
ChainStages tests in tests/unit/chains_test.cpp.

Each stage is simulated on a flattened copy of the cell made at run time (``decks/stage.sp``), in
which vin drives the stage's input node and vout holds its output node. The side inputs sit at their
levels, and the pin, the earlier chain nodes and the followers follow vin, in or out of phase by their
logic levels, because they have switched before the stage input moves. The next stage's output node,
where there is one, is held by vnext at the level it has before its own edge. The first session
sweeps the DC current. The second takes the capacitances at the stage's switching bias, which lies on
its own DC transfer curve: vout at half the supply and vin where the swept DC current is zero at that
output. The zero is found on the bilinear table, so it is where the model's own current changes sign,
and a table with no zero or more than one along the input at that output is an error.

==================  ===========================================================================
figure              measured
==================  ===========================================================================
DC current          vout's current swept from -10% to 110% of VDD against vin from 0 to VDD on
                    the 53 by 37 index of the DC table's grid below, positive out of the stage
                    into its node (``decks/stage_dc.sp``)
small-signal        at 100 MHz at the switching bias, once for each edge with vnext at that
                    edge's level: vout's own capacitance, and the shares that reach vin and
                    vnext (``decks/stage_ac.sp``)
charge step         a 10 mV push of vout into its edge over 1 ps from the switching bias, each
                    source's charge over 10 ps after the push less its DC current
                    (``decks/stage_charge.sp``)
==================  ===========================================================================

The Miller capacitance of an edge is the share that reaches vin at the switching bias. The node
capacitance to ground is the node's whole capacitance there less the stage's own Miller capacitance
and the next stage's Miller capacitance for the opposite edge, so that the three capacitances that
the model puts at the node add up to what was measured there and no gate-drain capacitance is counted
twice. The share that reached vnext in the stage's own run is not used for this, because it is taken
with the next stage's input away from its rail: at net1 of sg13g2_buf_8 it is 8.47 fF against the next
stage's Miller capacitance of 6.03 fF. A negative Miller or node capacitance is an error. The charge
step is the second simulation of the Miller capacitance and of the node's capacitance less both
shares, at the same bias, and a difference of more than 10% from the small-signal figures fails the
characterisation. The push is integrated for 10 ps because the devices' series resistances spread
its charge over about a picosecond. At the switching bias the stage conducts, and the stages before
it that follow vin conduct into vin, so the DC currents of vout, vin and vnext are taken off, each
as its level before the push and the change to its level 10 ps after it.

The switching bias is used because its figures reproduce the transient. Until commit 083336c each
figure was the mean of 13 samples across the swing with vin held at the rail that drives the edge,
and the charge step was taken at the edge's first sample. Held there, the conducting device adds part
of its channel to the gate-drain share, and sg13g2_buf_8's last stage had a Miller capacitance of
6.45 fF (fall) and 6.92 fF (rise), which left its slew into its own output capacitance 6.0% and 7.6%
slow in the playback below. At the switching bias the share lies close to the overlap alone. The mean
of the small-signal figures along the transfer curve was not tried, because the single bias brings
every playback figure within 5%.

Liberty's ``dc_current`` is positive for current flowing out of the stage into its output node. This
is read from a characterised Liberty sample, the SkyWater
``sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib`` in the sky130A PDK on this machine: in
``sky130_fd_sc_hd__inv_1`` the ``ccsn_first_stage`` table at input -1.95 V (pull-up on) is +0.609 mA
at output 0 V, falls to zero at VDD and turns negative above it, while with the input at VDD the
values are negative for every positive output voltage. The in-memory ``hop::DcCurrent`` uses the same
sign, so the writer copies the values unchanged in the library's current unit.

The log of ``make lib JOBS=3`` (``hopdelay characterize --corner typ --jobs 3``) at commit 96971fc
printed these figures, in fF. Miller and node are the values written to the library, and the whole
node is vout's own capacitance at the bias. The last two columns compare the small-signal figures
with their charge step: the Miller capacitance, then the node's capacitance less both shares. Every
stage switches at vin = 0.6058 V, because every device of the two cells has fingers of the same
width (1.12 um pmos, 0.74 um nmos). The transistors' DC current at the bias was 0.061 uA
(sg13g2_inv_4), 0.046 uA (sg13g2_buf_8, A to net1) and 0.122 uA (net1 to X), against 0.58 to 2.0 mA
of drive at half swing with the input at a rail.

============  ==========  ====  ======  ======  ==========  ==============  ==============
cell          stage       edge  Miller  node    whole node  small-signal    charge step
============  ==========  ====  ======  ======  ==========  ==============  ==============
sg13g2_inv_4  A to Y      fall  3.143   1.378   4.521       3.143, 1.378    3.142, 1.377
sg13g2_inv_4  A to Y      rise  3.143   1.378   4.521       3.143, 1.378    3.144, 1.378
sg13g2_buf_8  A to net1   fall  2.422   14.33   22.78       2.422, 11.89    2.422, 11.88
sg13g2_buf_8  A to net1   rise  2.422   14.77   23.22       2.422, 11.67    2.423, 11.66
sg13g2_buf_8  net1 to X   fall  6.027   2.752   8.780       6.027, 2.752    6.025, 2.752
sg13g2_buf_8  net1 to X   rise  6.027   2.752   8.780       6.027, 2.752    6.029, 2.753
============  ==========  ====  ======  ======  ==========  ==============  ==============

The rise and fall figures of a stage differ only through vnext, so the last stages' edges are equal.
net1's node to ground went from 12.03 fF (fall) and 12.89 fF (rise), the means held at the rail, to
14.33 and 14.77 fF. Its whole capacitance is 1.25 fF larger at the bias (22.78 against 21.53 fF
falling), and the next stage's Miller capacitance that is taken off fell from 6.92 and 6.45 fF to
6.03 fF.

The Miller capacitance of sg13g2_inv_4 is also held against a hand calculation of the gate-drain
overlap, eps_ox LOV / TOXOV times the width of each device with the kit's LOV and TOXOV, 3.325 fF in
all (StageCapacitance.InverterMillerAgainstTheOverlapByHand, within 10%). At the bias it lies 5.5%
below it. The bias itself is checked by StageCapacitance.SwitchingBiasAgainstTheTransferCurve, which
runs the unloaded cell's transfer curve in a second session: it crosses half the supply at 0.6059 V,
against 0.6058 V from the DC table, and the test allows 5 mV.

On the 53 by 37 index of commit 68c4aeb the log of ``make lib JOBS=3`` gives a switching input of
0.6059 V for every stage, with 0.020 uA, 0.015 uA and 0.041 uA through the transistors at the bias in
the order above, and the same capacitances to the four digits of the table.

The first stage goes in ``ccsn_first_stage``, the last in ``ccsn_last_stage`` and any middle stage in
``hopdelay_ccsn_middle_stage``, all in the arc's timing group. Each carries ``miller_cap_rise`` and
``miller_cap_fall`` for the edges of its own output node, and the attributes ``hopdelay_node``,
``hopdelay_node_cap_rise`` and ``hopdelay_node_cap_fall`` declared with ``define``. The Liberty
groups ``ccsn_first_stage`` and ``ccsn_last_stage`` also carry ``is_needed``, ``is_inverting :
true`` and ``stage_type : both``.

Pin charge
----------

A receiver's pin carries the charge of its first stage's gates, and that charge depends on the pin's
voltage and on the stage's output node (Method, Receivers). Every first stage therefore gets a pin
charge table Q(V_in, V_out) on the DC table's index, written as the group ``hopdelay_pin_charge`` in
``ccsn_first_stage`` with the DC table's template. The library declares the group with
``define_group (hopdelay_pin_charge, ccsn_first_stage)``, and its values are in the library's
capacitance unit times its voltage unit (pC). Only differences of Q are used, and the table's zero is
its first point.

The session runs the flattened copy of ``decks/stage.sp`` with one transient for each of the 37 output
levels (``decks/stage_pin.sp``). With vin at 0 V, vout moves from the first output level (-0.12 V) to the
row's level between 0.1 ns and 1.1 ns. Then vin ramps from 0 V to VDD between 1.2 ns and 2.2 ns, and
the charge at each of the 53 input levels is the integral of vin's current from the start to the time
that vin passes the level. The devices' model is quasi-static, so the charge depends on the two
voltages only and the ramps' speed does not enter. The print and maximum step is 2 ps. Against a run
at 1 ps every step of the table along the input moved by at most 0.34% of the largest step, and at
5 ps by 1.2%.

Two checks fail the characterisation. The table's share towards the output, -dQ/dV_out at the
switching bias, must lie within 10% of the small-signal Miller capacitance of each edge, which takes
the same share from the output's side. The charge over the swing, Q(VDD, 0) - Q(0, VDD), divided by
VDD must lie within 2% of the pin's rise_capacitance and fall_capacitance from the transient point.
``hopdelay characterize --corner typ --jobs 3`` at commit 7cfbc8e logged these figures:

============  ==========  ======================  ==================  =====================
cell          stage       charge over the swing   pin capacitance     Miller share at the
                                                  times VDD           switching bias
============  ==========  ======================  ==================  =====================
sg13g2_inv_4  A to Y      15.19 fC                15.19 fC            3.141 fF (3.143 fF)
sg13g2_buf_8  A to net1   11.63 fC                11.63 fC            2.421 fF (2.422 fF)
============  ==========  ======================  ==================  =====================

The small-signal Miller capacitance follows in parentheses. StageCapacitance.PinChargeAgainstTheSmallSignalRun
holds the table's slopes of sg13g2_inv_4 against a small-signal run of the cell at two biases, within
2%. In its run at commit 7cfbc8e the pin's own capacitance and the share towards the output were
9.97 and 4.389 fF against 9.98 and 4.387 fF with the pin at 0.55 V and the output at 1.2 V, and 8.808
and 3.911 fF against 8.806 and 3.91 fF with the pin at 1.0 V and the output at 0 V.

The session costs more than the other two stage sessions together. ``hopdelay characterize --corner typ
--jobs 3`` from an empty cache took 7.4 s for the stage sessions and 18.9 s in all (43.9 core-seconds)
at commit 7cfbc8e, against 1.9 s and 14.3 s (38.2 core-seconds) at commit e097a07, each a single run on
this machine. That is about 3 core-seconds for each first stage.

DC table's grid
---------------

Every stage's DC current table lies on one non-uniform index, written once as the template
``hopdelay_dc_53x37`` with both index vectors in it. The coarse steps are VDD/48 along the input and
VDD/20 along the output, and they are halved in three bands whose edges lie on the coarse points.
The figures below are at 1.2 V, and the bands scale with VDD.

======  ===============  ===========  ==================================  ======
axis    range            coarse step  halved                              points
======  ===============  ===========  ==================================  ======
input   0 to 1.2 V       25 mV        0.55 to 0.65 V                      53
output  -0.12 to 1.32 V  60 mV        -0.06 to 0.30 V and 0.90 to 1.26 V  37
======  ===============  ===========  ==================================  ======

The input band holds the steep part of the transfer curve. Along the zero-current curve of a table at
twice the density the gain exceeds 1 from 0.531 V to 0.669 V of input and about 2 from 0.55 V to
0.66 V, alike for the three stages of the two cells. The output bands hold the knees near the rails,
where the triode region bends the current against the output voltage. In that table the midpoint of a
60 mV output interval lies up to 10.1 uA off the straight line between its ends at 0.09 V (the last
stage of sg13g2_buf_8), 4.1 uA near 1.14 V and 1.2 uA at mid swing. Half swing (0.6 V) is an index
point, so the drive currents that set the transient windows are read at grid points.

ngspice's ``dc`` takes one step for each source, so the sweep runs one nested ``dc`` analysis for
every pair of equal-step runs of the two axes, three along the input and five along the output (the
last output point is a run of its own), fifteen in one session. Each printed point is placed on the
index by its two voltages, within 0.1 mV. A point off the index, one printed twice and one missing
each fail the session.

The index was placed by measuring what the table's resolution moves. A scratch build of commit
9578483 with the step counts of the old uniform 49 by 25 grid doubled (``hopdelay characterize
--corner typ --jobs 3``) wrote tables of 97 by 49 points over the same ranges. Their dc_current
tables and template were spliced into a copy of liberty/hopdelay_typ.lib of that commit, so that only
the resolution differs. ``hopdelay delay`` of commit 1db3933, run on line2k, line100, short and light
as ``make delay LIB=...`` runs it, timed the four cases with both libraries. The entries are the
largest moves of the sink delay and the sink slew from the 49 by 25 table to the twice-dense one, in %
of the value and in ps.

========================  ============  ======  ============  =============
cases                     cell          edge    sink delay    sink slew
========================  ============  ======  ============  =============
light, 1 and 4 ns inputs  sg13g2_inv_4  fall    +0.27, +0.76  -0.38, -1.67
light, 1 and 4 ns inputs  sg13g2_inv_4  rise    +0.26, +0.38  -0.38, -0.69
light, 1 and 4 ns inputs  sg13g2_buf_8  fall    +0.18, +0.42  -0.51, -0.44
light, 1 and 4 ns inputs  sg13g2_buf_8  rise    +0.22, +0.93  -0.38, -0.37
light, faster inputs      either        either  +0.10, +0.24  -0.64, -0.46
line2k                    either        either  -0.14, -1.23  -0.28, -10.11
line100                   either        either  -0.02, -0.74  -0.09, -3.64
short                     either        either  +0.08, +0.48  -0.31, -0.58
========================  ============  ======  ============  =============

The last four rows give the largest move over both cells and edges. Every slew became shorter and
the delays moved both ways.

The largest slow-input move, sg13g2_buf_8's falling slew at the first tap of w1 (and of w1wire) at a
1 ns input, 86.18 ps to 85.74 ps, lies past 0.5%, and the faster inputs move as much, so the grid is
not a matter of the high-gain region alone. A full characterisation at the denser grid moves nothing
else of weight. The switching input goes from 0.6058 V to 0.6059 V, the Miller and node capacitances
move in their sixth digit, and the delay tables and pin capacitances stay the same, because the
transients' windows are read at grid points and their decks do not change.

Tables made of subsets of the twice-dense table's points then showed where the resolution counts,
each timed on the four cases and held against the twice-dense table on every sink delay and slew. The
twice-dense input with the coarse output left the moves almost as they were, and the twice-dense
output with the coarse input brought every figure within 0.14%. The rest lay at the slow inputs, and
halving the input step from 0.55 V to 0.65 V removed it. The placed grid came from these runs.

======================================================  ========  ===========  ===========  ======
table                                                   points    light, 1     light,       others
                                                                  and 4 ns     faster
======================================================  ========  ===========  ===========  ======
49 by 25, the old uniform grid                          49 x 25   0.517        0.646        0.308
twice-dense output, coarse input                        49 x 49   0.136        0.036        0.033
twice-dense input, coarse output                        97 x 25   0.497        0.646        0.295
output halved near both rails, coarse input             49 x 37   0.136        0.061        0.060
the same with the input halved from 0.50 to 0.70 V      57 x 37   0.045        0.058        0.060
the same with the input halved from 0.55 to 0.65 V      53 x 37   0.056        0.061        0.060
commit 68c4aeb, its own sweep (``make lib``)            53 x 37   0.056        0.061        0.060
======================================================  ========  ===========  ===========  ======

Each entry is the largest magnitude of a move in % of the twice-dense figure. The library of commit
68c4aeb lies within 0.010% of the 53 by 37 subset, although its own sweep reaches the same points
from other starting solutions. Between the 49 by 25 and the 97 by 49 sweeps the current at a shared point differed by up
to 0.53 uA (0.07%), which is the spread of ngspice's convergence along a sweep.

The twice-dense table is not the limit. A scratch characterisation at four times the density (193
by 97, a build of commit 1db3933 with the step counts quadrupled) lay up to 0.127% from the
twice-dense figures (sg13g2_buf_8's falling slew at the first tap of w1wire at 1 ns, 85.74 ps against
85.63 ps). The 53 by 37 table lies within 0.165% of the four-times-dense figures, and the 49 by 25
table within 0.720%. The moves shrink by about four for each halving
of the step, as the error of bilinear interpolation does.

``make reference JOBS=3`` at commit 1db3933 gave the ngspice reference of the four cases, and
``make reference`` at commit 68c4aeb found every session in its cache, because the windows did not
change. On light at the slow inputs the twice-dense table comes closer to ngspice in 47 of 84 sink
delays and in only 26 of 84 sink slews. The mean magnitude of 100 (HopDelay - ngspice) / ngspice went
from 0.54% to 0.51% for those delays and from 0.71% to 0.81% for those slews, so the interpolation
error of the 49 by 25 table had offset part of the model's own error in the slews. The bench figures
of ``hopdelay compare --cells`` on the four cases, before and after, are:

==========================  ===============  ===============  ===============  ===============
library                     sg13g2_inv_4     sg13g2_inv_4     sg13g2_buf_8     sg13g2_buf_8
                            stage delay      sink slew        stage delay      sink slew
==========================  ===============  ===============  ===============  ===============
49 by 25, commit 1db3933    3.0675           2.9125           1.1545           4.4576
53 by 37, commit 68c4aeb    3.0750           2.9350           1.1592           4.7623
97 by 49, scratch           3.1050           2.9675           1.1856           4.7847
193 by 97, scratch          3.1075           2.9800           1.2387           4.8518
==========================  ===============  ===============  ===============  ===============

``signoff run signoff/hopdelay.toml -j 3`` at commit fba0fd0 ended in SIGNOFF PASS with the same
four spec rows. sg13g2_buf_8's sink slew error is sg13g2_buf_8 rising on light's r1 net at a 1 ns input, 55.32 ps
against 58.08 ps from ngspice (55.49 ps with the 49 by 25 table). It grows towards 4.9 against the
gate of 5 as the table converges, so the remaining error lies in the model and not in the table.
Most of it was the reference's time step, and at commit ee751cc, with 25 steps on the driver's fastest
edge, the same point lies at +0.39% (Accuracy, Reference time step).

The stage sessions of ``make lib JOBS=3`` from an empty cache took 1.7 s at 49 by 25 (commit
9578483) and 2.2 s at 53 by 37 (commit 68c4aeb), within a characterisation of 15 s and 17 s. The
scratch runs took 4.0 s at 97 by 49 and 11.6 s at 193 by 97. Each figure is a single run.

Until commit 1db3933 every look-up of a DC current copied the table. ``hopdelay delay`` on the four
cases took 20 s with the 49 by 25 table and 66 s with the 97 by 49 one, and 2.4 s and 2.7 s after
that commit, with the same output.

Grids
-----

Each arc has its own index vectors, placed where its own surfaces bend and inside a range that ends
where the arc's cases end. ``decks/grids/ranges.toml`` gives for every arc its slew and load range and
its budget of grid points, and ``make grids`` (``hopdelay characterize --place``) writes the grid files
from them. CI characterises at the committed grid files and never places.

==============  =================  ==============  ======
cell            slew range         load range      budget
==============  =================  ==============  ======
sg13g2_inv_4    0.01 ns to 12 ns   1 fF to 12 pF   120
sg13g2_buf_8    0.01 ns to 12 ns   1 fF to 12 pF   88
==============  =================  ==============  ======

A slew range reaches the largest sink slew of any case, whichever cell drives it, because a receiver
may be any cell of the library. Today that is sg13g2_inv_4 rising at the far end of line100
(10.3 ns). A load range reaches the largest total capacitance that its cell drives, line100 with
its four receivers (10.04 pF). Both ranges start below the first index of the kit's own tables
(0.0186 ns and 1 fF), which signoff's reference check compares with. The weak cells of step 3 drive
line100 with edges of 79 ns to 120 ns, so every range will reach that far when they arrive.

Each input pin carries ``max_transition`` at the top of its slew index, so OpenSTA reports a slower
input as a slew violation instead of extrapolating the tables. ``make cases`` runs ``hopdelay cases
--lib`` on the library just written and fails when a case's input slew, total capacitance or
predicted sink slew lies outside its cell's index. CommittedLibrary.MixedReceiversOnLine100StayInsideTheIndex
times line100 with the receivers swapped for the other cell (sg13g2_buf_8 then takes sg13g2_inv_4's
10.3 ns edges) on the committed library and requires no extrapolated look-up.

Placement runs every point of a candidate grid, both ends of each range and the R10 preferred numbers
between them (1, 1.25, 1.6, 2, 2.5, 3.15, 4, 5, 6.3 and 8 in each decade), 32 slews by 42 loads for
both cells. It then picks a subset of the candidate values, both ends kept, whose bilinear look-up
lies closest to ngspice at every candidate point. The error of a point is its largest error among
cell_rise, cell_fall, rise_transition and fall_transition over the allowance of 3% of ngspice or
1 ps, whichever is larger. For every split of the budget into k slews and m loads, the slews are
chosen by an exact minimax programme over the candidates given the loads, the loads likewise given
the slews, and the two alternate until neither changes. The split with the least error is kept, and
of splits within rounding of each other the one with fewer points. Last, every midpoint of the placed
grid is run (along each slew interval at every load, along each load interval at every slew and the
centre of every cell), and the count above the allowance goes into the grid file's header and the log.

The allowance guides the placement and the budget bounds it, so a grid may keep points above 3%.
Signoff's arcs check, which runs each table at a grid point and between points, decides whether a
grid is fine enough. ``make grids`` with the ranges above, four workers, wrote these figures into the
grid files' headers:

==============  ===========  ==================  ===================  ===========================
cell            grid         worst at the        midpoints above      worst midpoint
                             candidates          the allowance
==============  ===========  ==================  ===================  ===========================
sg13g2_inv_4    10 x 12      1.44 times          55 of 317            1.42 times, fall_transition
                                                                      at 0.07 ns and 0.0375 pF
sg13g2_buf_8    11 x 8       0.69 times          0 of 227             0.72 times
==============  ===========  ==================  ===================  ===========================

sg13g2_inv_4 needs more than 88 points because its delay bends against input slew wherever its input
and output edges are of a size (0.2 ns to 0.4 ns at light loads, and near 4 ns at 1 pF), which the
inner stage of sg13g2_buf_8 hides. With the same candidates and slews up to 12 ns, its worst error
was 1.98 times the allowance (5.9%) at 88 points, 1.60 at 100, 1.44 at 120 and 1.28 at 140. At 100
points signoff's arcs check found 4.4% between points (cell_rise at 4.725 ns and 175 fF), close to
its 5%, so the budget is 120. The misses above 3% stand in signoff/pending (own:grids:sg13g2_inv_4).

Placement starts the alternation twice for every split, from the slews chosen against every load and
from loads spread evenly over the candidates, because a programme that minimises only the worst
error settles once one interval holds it. An interval between two neighbouring candidates holds no
candidate, and only the midpoint check measures it.

Before this change one grid of 10 ps to 200 ns by 1 fF to 12 pF was refined by midpoints to 24 by 20
(480 points) for sg13g2_inv_4 and 22 by 20 (440) for sg13g2_buf_8. The slews beyond 12 ns and the
region where sg13g2_inv_4's delay passes through zero at slow inputs (26 midpoints above the
allowance at 180 ns) are no longer in its range.

Budget
------

CI must end within 60 minutes on two cores with every library written, and a library within 10
minutes (1,200 core-seconds) with all six cells. The first column below is the CI run of commit
7cfc185 on a clean clone with an empty HOME, restricted to two cores (``taskset -c 0,1``), as its log
printed it (signoff's checks from its report.json). The last column projects six cells and three
corners at the point counts of this release, 120 points for an arc whose chain has one stage (27 of
the 36 state arcs) and 88 for the others (9), which is 4,032 points a library.

==========================  ============  =============================================  ==========
work                        measured      projection                                     projected
==========================  ============  =============================================  ==========
install (``make deps``)     1 s           packages were present; not measured on a
                                          fresh machine
build                       172 s         same, through an empty cache                   2.9 min
unit tests                  75 s          same                                           1.3 min
typical library             16 s          4,032 points and about 100 stages (two         40.5 min
                                          sessions each) a library, 1,620 core-seconds
                                          (13.5 min), three corners at the typical
                                          corner's cost
reference                   11 s          6 drivers instead of 2, three corners          1.7 min
signoff logic               11.1 s        6 cells instead of 2, three corners            1.7 min
signoff arcs                11.8 s        36 state arcs instead of 2, three corners      10.6 min
signoff spec (bench r1)     12.0 s        6 drivers instead of 2, three corners          1.8 min
signoff faults              15.4 s        the same five faults                           0.3 min
other signoff checks        0.7 s         three corners                                  under 0.1
cases, delay, compare,      under 1 s     none                                           0
read-all
whole ``.ci/run``           306 s                                                        61 min
==========================  ============  =============================================  ==========

Signoff ran 28 s of wall time against 51 s for its checks, because it runs them side by side, so its
projected 14.4 minutes may take about 8 on two cores and the whole run about 54 minutes. The arcs
check is projected at sg13g2_inv_4's cost a point, and the weak cells' points cost more.

The light case added 82 s to the reference and 243 s to signoff in the CI run of commit 03e4400 (821 s in all, doc/accuracy.rst), because its 14 ngspice sessions run once in ``make reference`` and again in bench r1 for each cell and each fault, one worker a cell. The projection above does not include it.

The cost of a point was measured at both kinds of range with a scratch build that characterised one
state arc of each weak cell (its first side state) on a 10 by 10 grid, two workers on two cores, each
run twice. The figures are the children's core-seconds less the stage sessions, per point.

================  ===========  ==============================  ===============================
cell              slews up to  core-seconds a point            core-seconds in the projection
================  ===========  ==============================  ===============================
sg13g2_inv_4      12 ns        0.108 and 0.114 (0.132 in CI)   1 arc, 16
sg13g2_inv_4      120 ns       0.126 and 0.146
sg13g2_nand3_1    120 ns       0.279 and 0.295                 3 arcs, 108
sg13g2_a221oi_1   12 ns        0.296 and 0.309
sg13g2_a221oi_1   120 ns       0.370 and 0.398                 21 arcs, 1,008
================  ===========  ==============================  ===============================

sg13g2_buf_8 costs what sg13g2_inv_4 does in CI (12 core-seconds). sg13g2_xnor2_1 and sg13g2_mux2_1
were not run, and the projection takes a221oi_1's 0.40 core-seconds for their 10 arcs (377). The stage
sessions cost 1 to 2.5 core-seconds a state arc. Each stage now has a DC sweep and a short session at
its switching bias, and sg13g2_inv_4's stage took 1.3 s against 1.5 s for the single session of
commit 083336c (StageCapacitance.InverterMillerAgainstTheOverlapByHand on this machine). The three libraries therefore pass their 30 minutes by
10.5, and the whole run reaches about 54 to 61 minutes. The pin charge session of every first stage
(Pin charge above) is not in this projection. At about 3 core-seconds for each of the 36 state arcs it
adds some 108 core-seconds a library, 5.4 core-minutes over the three corners. sg13g2_a221oi_1 holds 62% of a library's time,
21 state arcs at 2.5 to 3 times sg13g2_inv_4's cost a point. Its netlist has ten devices against
sg13g2_inv_4's two, and sg13g2_nand3_1 with six lies between them. Placing its arcs at 88 points would save 269
core-seconds a library (6.7 minutes over the three corners), and that is decided when its arcs are
placed.

Liberty output
--------------

The header carries the units (1 ns, 1 pF, 1 V, 1 mA, 1 kohm, 1 nW), nom_voltage, nom_temperature,
nom_process, the thresholds (50%, 20% and 80%, derate 1), ``voltage_map`` for VDD and VSS, an
``operating_conditions`` group, the ``define_group`` lines of ``hopdelay_ccsn_middle_stage`` and ``hopdelay_pin_charge`` and the
``define`` lines of the stage attributes. Each cell has its area from the SIZE of its macro in the kit's
``sg13g2_stdcell.lef``, ``pg_pin`` groups VDD and VSS named as the netlist's supply ports, and pins
with direction, function, the capacitances, ``max_capacitance`` on outputs and ``max_transition`` on
inputs (the top of the load and slew index) and one timing group per arc. OpenSTA (``read_liberty``) and Yosys (``read_liberty -lib``) read the
written library with no warning.

Playback of the stage models
----------------------------

``tests/unit/playback_test.cpp`` characterises the stages of each cell, writes every stage's table as
an ngspice B source (bilinear, clamped at the table's edges) with its node and Miller capacitances as
capacitors, and drives the chain and the transistor cell side by side from the same input ramp. The
loads are 1 pF, the 2 kOhm, 3 pF line of line2k in 20 segments (at the pin and at the far end) and a
capacitor equal to the cell's own output capacitance: 4.808 fF for sg13g2_inv_4 and 9.352 fF for
sg13g2_buf_8, the mean of the last stage's node and Miller capacitances over both edges as they were
first characterised with the input held at the rail. These two loads are fixed in the test so that
they do not move with the capacitances under test. The inputs are 0.1 ns and 1 ns, and each output
edge runs with its own capacitances. The test holds the output's 50% crossing and its 20% to 80% slew
to 5% or 2 ps of the transistor run. A copy of the chain with the last stage's capacitances doubled
also drives the small load, and every one of its figures must miss that bound (it moves the delay by
18% to 34% and the slew by 9% to 44%), so a factor of 2 in those capacitances can't pass. The figures
are in doc/accuracy.rst. The test keeps a list of misses that must stay beyond 5%, so that mending one
forces the list to change. It is empty since the capacitances are taken at the switching bias.
