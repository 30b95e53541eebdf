Characterisation
================

``hopdelay characterize`` writes HopDelay's own Liberty library from ngspice runs on the kit's
transistor netlists (``sg13g2_stdcell.spice``). No table or figure is taken from the kit's Liberty.
Every arc and side state gets two ngspice sessions. The first sweeps the output current against the
input and output voltages and measures the Miller charge. The second runs one transient for each
grid point, looping over input slews and loads with ``alterparam`` and ``reset`` after the models are
loaded once. The DC session runs first because its drive currents set the transient windows.

::

   hopdelay characterize --corner typ --cells sg13g2_inv_4,sg13g2_buf_8 \
       --out build/lib/typ/hopdelay_typ.lib --grids decks/grids --jobs 2
   hopdelay characterize --refine --jobs 3        # make grids

=================  =====================================================================
option             meaning
=================  =====================================================================
``--corner``       typ (mos_tt, 1.2 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C)
``--cells``        comma-separated cells of this release
``--out``          Liberty file, by default ``build/lib/CORNER/hopdelay_CORNER.lib``
``--grids``        folder of the committed index grids, one ``CELL.toml`` per cell
``--decks``        folder of the deck templates
``--jobs``         ngspice workers, one thread each
``--refine``       refine the grids by midpoint checks and rewrite ``--grids``
=================  =====================================================================

Without ``--refine`` the cells are characterised at the committed grids, and a missing grid file
is an error.

Decks
-----

The templates are plain SPICE text under ``decks/`` whose ``@NAME@`` placeholders are filled by the
program. A placeholder left without a value, or a value with no placeholder, is an error.

============================  ==========================================================
template                      contents
============================  ==========================================================
``decks/dc.sp``               DC sweep of the output current and the Miller charge runs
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

DC current tables
-----------------

The output is held by a voltage source swept from -10% to 110% of VDD in 25 points, against the
input swept from 0 to VDD in 49 points, and the output source's current is recorded. Liberty's
``dc_current`` is positive for current flowing out of the cell into the output net. This is read from
a characterised Liberty sample, the SkyWater ``sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib`` in the
sky130A PDK on this machine: in ``sky130_fd_sc_hd__inv_1`` the ``ccsn_first_stage`` table at input
-1.95 V (pull-up on) is +0.609 mA at output 0 V, falls to zero at VDD and turns negative above it,
while with the input at VDD the values are negative for every positive output voltage. The
in-memory ``hop::DcCurrent`` uses the same sign, so the writer copies the values unchanged in the
library's current unit.

Single-stage cells (sg13g2_inv_4) carry the table in ``ccsn_first_stage`` inside the timing group,
with ``is_needed``, ``is_inverting`` from the timing sense, ``stage_type : both`` and the Miller
capacitances. The Miller capacitance is the input source's charge while the output source moves from
rail to rail in 100 ps with the input held at the level that lets the output make that edge, divided
by VDD. Multi-stage cells (sg13g2_buf_8) carry it in the library's own ``hopdelay_pin_current``
group with ``related_input``, because ``ccsn_last_stage`` would be indexed by the internal node.
Their tables are quasi-static.

Grids
-----

The grids reach from 10 ps to 200 ns in input slew and from 1 fF to 12 pF in load. Refinement starts
from 12 slews (0.01, 0.03, 0.1, 0.3, 1, 3, 10, 20, 40, 70, 120 and 200 ns) and 9 loads (0.001,
0.003, 0.01, 0.03, 0.1, 0.3, 1, 3 and 12 pF). Each round simulates the midpoint of every slew
interval at every load, of every load interval at every slew and the centre of every cell. A
midpoint fails when the bilinear look-up of any of the four figures is off ngspice by more than 3%
of ngspice or 1 ps, whichever is larger. The midpoint of every failing interval is added, worst
first, until an axis holds 24 slews or 20 loads. Refinement stops after six rounds, when no midpoint
fails or when the limits stop the grid from growing. The grid files hold each arc's index vectors
in ns and pF, and their first line names the command that wrote them.

================  ==============  =========================  ============================
cell              grid            midpoints above the bound  worst midpoint
================  ==============  =========================  ============================
sg13g2_inv_4      24 x 20 (480)   26 of 1353 at the limit     1.73 times the bound
sg13g2_buf_8      22 x 20 (440)   0 of 1237                   0.92 times the bound
================  ==============  =========================  ============================

The worst midpoint of sg13g2_inv_4 is cell_rise at 180 ns and 0.091 pF (0.0244 ns against 0.0261
ns), where the delay passes through zero as the slow input moves the switching point.

Run time
--------

At the committed grids (920 points, 6 sessions) ``hopdelay characterize`` took 174 s in the CI run
of doc/accuracy.rst, on two cores. ``make grids`` (``hopdelay characterize --refine``) took 356 s with
three workers. A trial of the refinement with the limits raised to 32 slews, 26 loads and eight rounds
left 3 of 2381 midpoints of sg13g2_inv_4 above the bound, the worst 1.25 times it at cell_rise,
113.75 ns and 0.05625 pF, in the same region where the delay passes through zero. The committed grids
were kept, and the miss stands in signoff/pending (own:grids:sg13g2_inv_4).

Liberty output
--------------

The header carries the units (1 ns, 1 pF, 1 V, 1 mA, 1 kohm, 1 nW), nom_voltage, nom_temperature,
nom_process, the thresholds (50%, 20% and 80%, derate 1), ``voltage_map`` for VDD and VSS, an
``operating_conditions`` group, and the ``define_group`` and ``define`` lines of
``hopdelay_pin_current``. Each cell has its area from the SIZE of its macro in the kit's
``sg13g2_stdcell.lef``, ``pg_pin`` groups VDD and VSS named as the netlist's supply ports, and pins
with direction, function, the capacitances, ``max_capacitance`` (12 pF, the top of the load index)
and one timing group per arc. OpenSTA (``read_liberty``) and Yosys (``read_liberty -lib``) read the
written library with no warning.

Playback of the DC current tables
---------------------------------

``tests/unit/playback_test.cpp`` runs one DC sweep of each cell, writes its table as an ngspice B
source (bilinear, clamped at the table's edges) and drives it and the transistor cell with the same
1 ns input ramp into 1 pF. The test holds the output's 50% crossing and its 20% to 80% slew to 5% of
the transistor run on both output edges. sg13g2_buf_8's delays are listed misses: the test requires
them to stay beyond 5%, so that a model that mends them forces the list to change, and they stand in
signoff/pending (own:playback:sg13g2_buf_8).

==============  ===========  ============  ============  ===========
cell            edge         delay error   slew error    result
==============  ===========  ============  ============  ===========
sg13g2_inv_4    falling      -0.65%        -0.20%        pass
sg13g2_inv_4    rising       -0.67%        -0.29%        pass
sg13g2_buf_8    rising       -33.9%        -1.4%         listed miss
sg13g2_buf_8    falling      -41.4%        -2.3%         listed miss
==============  ===========  ============  ============  ===========

The quasi-static table of sg13g2_buf_8 has no first-stage delay, so its output leaves about 0.2 ns
early while the edge itself keeps its shape.
