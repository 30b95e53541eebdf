Reference
=========

``hopdelay reference`` times every stage of a case in ngspice on the kit's transistor netlists and
writes one row for every sink, which ``hopdelay compare`` joins with HopDelay's own CSV. Each driver
cell of each net of the case gets one ngspice session. The models are loaded once and the session
loops over the net's input slews with ``alterparam`` and ``reset``.

::

   hopdelay reference --case tests/cases/line2k.toml --lib build/lib/typ/hopdelay_typ.lib \
       --corner typ --out build/reference/line2k.csv --jobs 2

==================  ======================================================================================
option              meaning
==================  ======================================================================================
``--case``          case file (``tests/cases/NAME.toml``)
``--lib``           HopDelay's Liberty file of the corner, which sets the settling windows (required)
``--cells``         comma-separated driver cells to run, by default every driver of the case
``--corner``        typ, slow or fast, for the kit's model header and supply
``--header``        model header with ``.lib``, ``.temp`` and ``.param vdd`` lines, in place of the kit's
``--netlist``       cell netlist in place of the kit's
``--out``           reference CSV
``--jobs``          ngspice workers, one thread each (0 is the number of cores)
``--work``          run folders, by default ``build/run``
``--cache``         result cache, by default ``build/cache``
``--waveform``      a point ``INSTANCE:EDGE:SINK`` whose sink waveform is written (Sink waveform below)
``--waveform-out``  the waveform file, given together with ``--waveform``
==================  ======================================================================================

Case file
---------

A case file (``tests/cases/NAME.toml``) holds one or more nets. ``hopdelay cases`` writes them as
design.v, design.spef and design.sdc under ``tests/cases/NAME/``, and ``hopdelay reference`` times
the same nets. The first line of each written file names the generator and the case file. A net is
a uniform line of pi segments with a receiver of the driver's own cell at every tap. Each of its
drivers is placed once for every input slew, and each of these stages has its own input port, line
and receivers.

The file gives the case's ``name``, which becomes the Verilog module and the SPEF design. A case of
one net may give that net's keys at the top level (line2k, line100 and short do). A case of several
nets gives one ``[[net]]`` table for each, with the tables inside written as ``[net.line]``,
``[net.receivers]`` and ``[[net.driver]]``. The two forms are never mixed in one file.

======================  ========================================================================
key of a net            meaning
======================  ========================================================================
``name``                only in ``[[net]]``: a letter followed by letters and digits, unique in the case
``input_slews_ns``      input slews, 20% to 80%, in ns
``line``                ``resistance_ohm``, ``capacitance_pf``, ``segments``, and ``taps`` as
                        fractions of the length (``"1/20"``, ``"1"``), each on a node
``receivers``           ``load_pf``, the capacitor on each receiver's output, and optionally
                        ``wire_ohm``, ``wire_pf`` and ``wire_segments`` for a wire between that
                        output and the capacitor
``driver``              one table per cell: ``cell``, the arc's ``input`` and ``output`` pins, and
                        ``side_inputs`` tied to 0 or 1
======================  ========================================================================

With the wire keys, each receiver's output net is a line of ``wire_segments`` pi segments, laid out
like the main line, from the receiver's output pin to a far node that holds ``load_pf``. The three
keys are given together. ``wire_ohm`` and ``wire_pf`` must be positive, and ``wire_segments`` must
be a positive integer. The wire's inner nodes in the SPEF are named after the load net
(``o_w1wire_inv4_0p01_1:k``), and the net's total is ``wire_pf`` plus ``load_pf``. Without the keys
the output net is the capacitor alone. The light case's w1wire and r1wire nets repeat w1 and r1 with
a 10 kOhm, 0.1 pF wire of 20 segments behind every receiver. They hold the case of a receiver
whose input pin is loaded through a resistive wire on its output rather than a lumped capacitance.

Stage names are built from the cell without its ``sg13g2_`` prefix and underscores and from the
input slew with ``p`` for the decimal point. A named net's stages carry the net's name in front.
Because a net name holds no underscore, stages of two nets never share a name.

=================  ==========================  ==============================
object             line2k                      light, net w1
=================  ==========================  ==============================
input port         ``in_inv4_0p1``             ``in_w1_inv4_0p01``
driver instance    ``d_inv4_0p1``              ``d_w1_inv4_0p01``
line net           ``w_inv4_0p1``              ``w_w1_inv4_0p01``
receiver k         ``r_inv4_0p1_k``            ``r_w1_inv4_0p01_k``
load net k         ``o_inv4_0p1_k``            ``o_w1_inv4_0p01_k``
=================  ==========================  ==============================

An unknown or missing key, a net key at the top level beside ``[[net]]``, an empty ``net`` list,
two nets of one name, a tap that falls between nodes, two stages of one name, a partial set of wire
keys and a wire value that is not positive are errors that give the file and line. With ``--lib``,
``hopdelay cases`` checks every stage of every net against the library's index ranges: the input
slew, the net's total capacitance as the largest Ceff, the predicted slew at each sink, and the
total of each receiver's output net as a load of the receiver's cell.

Deck
----

The model header and the cell netlist are written beside the deck as ``header.spice`` and
``cells.spice``. The driver's side inputs are tied to the levels that the case gives. The line is
written element for element as in the case's SPEF, in pi segments with half a segment's capacitance
at each end. A receiver of the driver's own cell is placed at every tap on the same input pin, and
its output drives a capacitor of the net's ``load_pf``. With a receiver wire, the output node
``out_k`` and the inner nodes ``out_k_j`` carry the wire element for element as in the SPEF, and the
capacitor sits on the far node.

In one transient per input slew the input rises and then falls. Each ramp runs from rail to rail in
slew / 0.6, so its 20% to 80% time equals the slew. The maximum step is the least of 20 ps, the ramp
divided by 33 and the fastest output edge divided by 25. The fastest edge is the shorter of the
driver's rise_transition and fall_transition from ``--lib`` at the input slew and the net's total
capacitance, the load that the settling window takes. ngspice measures a crossing by interpolating
between its time points, so a slow input on a light net needs the bound from the output edge. On
light's r1 net, sg13g2_buf_8 rising at a 1 ns input measured a sink slew of 58.08 ps with the ramp's
20 ps step and 54.99 ps at 1 ps (Accuracy, Reference time step).

=================  ======================================================================
column             measured
=================  ======================================================================
``driver_pin_ps``  input 50% crossing to the driver output's 50% crossing
``sink_delay_ps``  input 50% crossing to the sink's 50% crossing
``sink_slew_ps``   the sink's 20% to 80% time
=================  ======================================================================

Settling window
---------------

The rising input starts at 0.2 ns. Each input edge is followed by the ramp of the net's slowest
input slew and then by a settling window, after which the next edge starts or the run stops. The
window is

.. math::

   W = 8\,(T + E_{max})

where :math:`T` is the driver's rise_transition or fall_transition from ``--lib`` at the input slew
and at the net's total capacitance, and :math:`E_{max}` is the Elmore delay from the driver pin to
the far end. The total capacitance is the line's plus the input pin capacitance of every receiver,
and the Elmore delay counts those pins at their taps. This is the bound that ends HopDelay's own
transient (doc/method.rst), so the window follows the driver's edge on nearly capacitive nets where
the line's RC alone would be far too short. No case sets a settling time by hand. Receiver wires
take no part in the window, and the receivers' outputs are not checked for settling.

The output edge after each input edge is the one that the arc's timing_sense gives, and a non-unate
arc takes the slower of its two edges. All input slews share the deck's edge times, so each input
edge takes its largest window over the net's slews. Each net has its own deck and window. A driver
cell, pin, arc or transition table that the library lacks is an error naming the library, and so is
a look-up beyond twice the last index.

The window only sets the length of the run. Each sink's voltage is read when the window of its edge
ends, and a sink more than 1% of the supply away from its rail is an error for that point. A missing or non-finite measurement is an error as well,
and so is a pair of input edges that move the sinks the same way.

Sink waveform
-------------

With ``--waveform`` and ``--waveform-out``, the session of the point's net and driver cell also
writes the sink pin's voltage with ``wrdata`` after the transient at the point's input slew, and
measures the input's crossings of half the supply on both edges (``wave_in_e1``, ``wave_in_e2``).
That session runs alone in ``WORK/waveform/w00`` and is neither read from the cache nor stored in
it, because the cache keeps only ngspice's output and not the files a run writes. Its rows in the
CSV are the same as without the option.

::

   hopdelay reference --case tests/cases/line2k.toml --lib build/lib/typ/hopdelay_typ.lib \
       --cells sg13g2_inv_4 --out build/waveform/line2k.csv \
       --waveform d_inv4_0p1:fall:r_inv4_0p1_4/A --waveform-out build/waveform/ngspice.csv

The file has the header ``time_ps,volts`` and one of ngspice's time points on each line. It covers
the run from the start of the input ramp whose sink edge is the named one to the start of the next
ramp, or to the end of the run, with both times as the deck prints them. Time is counted from the
input's 50% crossing on that edge, which is the origin of the CSV's delays, so the file crosses 50%
at the row's ``sink_delay_ps``. The command prints both crossings. A point that the case lacks,
or whose driver cell ``--cells`` leaves out, is an error before any run.

Comparison
----------

``hopdelay compare`` joins each case's HopDelay CSV with its reference CSV by instance, output
edge and sink, and a row on one side only is an error. The HopDelay file is the column
``two_region``, HopDelay's default driver. Further calculators are given as
``--column CASE:NAME=FILE``, where CASE is the label of one pair of files and NAME a letter
followed by letters, digits and underscores. Such a file is read by its columns instance, cell,
output_edge, input_slew_ps, sink, sink_delay_ps and sink_slew_ps, so both the delay CSV and the
reference CSV format serve. It must hold exactly the case's points, each with the case's cell and
an input slew within 0.5 ps, and ``--cells`` applies to it as to the pairs. A column need not have
a file for every case.

::

   hopdelay compare --hopdelay build/delay/line2k.csv --reference build/reference/line2k.csv \
       --column line2k:linear_own=build/delay/line2k.linear.csv \
       --plot build/plots --waveform ngspice=build/waveform/ngspice.csv

The report holds the following parts. The first four and the figures of the first table below are
the two_region column's alone, and bench r1 reads them.

=================================  ================================================================
part                               contents
=================================  ================================================================
table                              two_region's stage delay, sink slew, IOPATH and INTERCONNECT
                                   against ngspice at every point
histograms                         the errors of those four
worst by cell and edge             the signed worst of the four for each case, cell and output edge
side-by-side tables                stage delay and sink slew of every column with its error, "-"
                                   for a case without a file (only with ``--column``)
column histograms                  stage delay and sink slew errors of each further column
summary                            each column's points, median \|error\| and signed worst error
                                   of stage delay and sink slew, and the cases it stands on
=================================  ================================================================

Errors are those of error_pct, 100 (value - ngspice) / max(\|ngspice\|, 40 ps). The median of an
even count is the mean of the middle two. A column whose stage delays and sink slews lie within
0.0005 ps of an earlier column's at every point, on the same cases, is printed once. It has no
table column, histogram or figures of its own, and a line states
"ccs_ceff_own gives the same figures as dmp_ceff_elmore_own at all N points". The earlier column
is the one named first, and two_region comes before all others.

====================================  =========================================================
figure                                value
====================================  =========================================================
``stage_delay_error_pct``             two_region's worst \|error\| of stage delay
``sink_slew_error_pct``               two_region's worst \|error\| of sink slew
``iopath_error_pct``                  two_region's worst \|error\| of IOPATH
``interconnect_error_pct``            two_region's worst \|error\| of INTERCONNECT
``column_NAME_delay_median_pct``      the column's median \|error\| of stage delay
``column_NAME_delay_worst_pct``       the column's signed worst error of stage delay
``column_NAME_slew_median_pct``       the column's median \|error\| of sink slew
``column_NAME_slew_worst_pct``        the column's signed worst error of sink slew
====================================  =========================================================

With ``--plot DIR``, compare writes the bins of every column's stage delay and sink slew
histograms to ``DIR/histograms.csv`` and its plot script to ``DIR/plot.py``, and runs the script,
which draws ``DIR/NAME_delay.png`` and ``DIR/NAME_slew.png``. Each ``--waveform LABEL=FILE`` adds
a time_ps,volts file to ``DIR/waveforms.png``, one curve for each label on one set of axes. The
script is built into the binary from src/compare/plot.py and runs under ``HOP_PYTHON``, by default
/usr/bin/python3, which needs the distribution's python3-matplotlib. A waveform file that is not
time_ps,volts with rising times, an interpreter that cannot start, a failing script or a missing
PNG file fails the command. The plots are drawn before the report is printed, so a failed plot
prints no figures.
