Reference
=========

``hopdelay reference`` times every stage of a case in ngspice on the kit's transistor netlists and
writes one row for every sink, which ``hopdelay compare`` joins with HopDelay's own CSV. Each driver
cell of the case gets one ngspice session. The models are loaded once and the session loops over the
case's input slews with ``alterparam`` and ``reset``.

::

   hopdelay reference --case tests/cases/line2k.toml --lib build/lib/typ/hopdelay_typ.lib \
       --corner typ --out build/reference/line2k.csv --jobs 2

=============  =====================================================================
option         meaning
=============  =====================================================================
``--case``     case file (``tests/cases/NAME.toml``)
``--lib``      HopDelay's Liberty file of the corner, which sets the settling windows (required)
``--cells``    comma-separated driver cells to run, by default every driver of the case
``--corner``   typ, slow or fast, for the kit's model header and supply
``--header``   model header with ``.lib``, ``.temp`` and ``.param vdd`` lines, in place of the kit's
``--netlist``  cell netlist in place of the kit's
``--out``      reference CSV
``--jobs``     ngspice workers, one thread each (0 is the number of cores)
``--work``     run folders, by default ``build/run``
``--cache``    result cache, by default ``build/cache``
=============  =====================================================================

Deck
----

The model header and the cell netlist are written beside the deck as ``header.spice`` and
``cells.spice``. The driver's side inputs are tied to the levels that the case gives. The line is
written element for element as in the case's SPEF, in pi segments with half a segment's capacitance
at each end. A receiver of the driver's own cell is placed at every tap on the same input pin, and
its output drives a capacitor of the case's ``load_pf``.

In one transient per input slew the input rises and then falls. Each ramp runs from rail to rail in
slew / 0.6, so its 20% to 80% time equals the slew. The maximum step is the ramp divided by 33, and
at most 20 ps.

=================  ======================================================================
column             measured
=================  ======================================================================
``driver_pin_ps``  input 50% crossing to the driver output's 50% crossing
``sink_delay_ps``  input 50% crossing to the sink's 50% crossing
``sink_slew_ps``   the sink's 20% to 80% time
=================  ======================================================================

Settling window
---------------

The rising input starts at 0.2 ns. Each input edge is followed by the ramp of the case's slowest
input slew and then by a settling window, after which the next edge starts or the run stops. The
window is

.. math::

   W = 8\,(T + E_{max})

where :math:`T` is the driver's rise_transition or fall_transition from ``--lib`` at the input slew
and at the net's total capacitance, and :math:`E_{max}` is the Elmore delay from the driver pin to
the far end. The total capacitance is the line's plus the input pin capacitance of every receiver,
and the Elmore delay counts those pins at their taps. This is the bound that ends HopDelay's own
transient (doc/method.rst), so the window follows the driver's edge on nearly capacitive nets where
the line's RC alone would be far too short. No case sets a settling time by hand.

The output edge after each input edge is the one that the arc's timing_sense gives, and a non-unate
arc takes the slower of its two edges. All input slews share the deck's edge times, so each input
edge takes its largest window over the case's slews. A driver cell, pin, arc or transition table
that the library lacks is an error naming the library, and so is a look-up beyond twice the last
index.

The window only sets the length of the run. Each sink's voltage is read when the window of its edge
ends, and a sink more than 1% of the supply away from its rail is an error for that point. A missing or non-finite measurement is an error as well,
and so is a pair of input edges that move the sinks the same way.
