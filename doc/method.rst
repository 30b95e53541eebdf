Method
======

HopDelay times one stage at a time: a driver arc, the RC network of its output net from SPEF, and the receiver pins on that net. The Liberty capacitance of every receiver pin (rise_capacitance for a rising net, fall_capacitance for a falling one) is added at its node. Every quantity is held in SI units in double precision, and every threshold is read from the Liberty header.

Net reduction
-------------

The driving-point admittance of the tree, Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., is computed by path tracing from the driver pin. The pi model follows O'Brien and Savarino.

=======================  =====================
element                  value
=======================  =====================
far capacitor C2         y2^2 / y3
near capacitor C1        y1 - C2
resistor R               -y3^2 / y2^3
=======================  =====================

A net with no resistance, or with \|y2\| below 1e-9 of y1 times the driver's table transition, is lumped. Its Ceff is y1 and no iteration is run. Coupling capacitors are grounded and every such net is named in the report.

Effective capacitance and the linear estimate
---------------------------------------------

The delay D and transition tau of the output edge are looked up at the input slew s and the current Ceff. The output is then estimated as a ramp, as in "A Decoupling Technique for CMOS Strong-Coupled Structures", Sections 3 and 3.2. With p_lo and p_up the slew thresholds of the output edge, p_out its output threshold, d the slew derate and V the library's nom_voltage:

=====================================  ==================================================
quantity                               value
=====================================  ==================================================
threshold crossing t50                 t_in + D(s, Ceff)
slope \|k_o\|                          (p_up - p_lo) V / (d tau(s, Ceff))
anchor t_o, falling                    t50 - (0.9 - p_out) V / \|k_o\|
anchor t_o, rising                     t50 - (p_out - 0.1) V / \|k_o\|
ramp start t_d                         t_o - 0.1 V / \|k_o\|
=====================================  ==================================================

The anchor is the crossing of 0.9 V (falling) or 0.1 V (rising), taken as fractions of nom_voltage as in the paper's eq. (4). Ceff follows from equal charge into the pi model and into Ceff over the window Delta = t50 - t_d, with tau2 = R C2:

   Ceff = C1 + C2 [1 - (tau2 / Delta) (1 - exp(-Delta / tau2))]

The loop starts at C1 + C2 and stops when the change is below 1e-4 of Ceff. A net that has not converged after 30 passes is an error naming the net, the arc and the last two values, and nothing is written. Look-ups outside a table's index extrapolate linearly and are counted. A look-up beyond twice the last index value is an error.

Driver and propagation
----------------------

The driver pin follows a ramp of the estimate's slope until the hand-over time t_h. From then on the driver is the arc's DC current table I(V_in, V_out), driven by the arc's own input ramp. The device region starts at the anchor level (0.9 of nom_voltage for a falling output, 0.1 for a rising one), and t_h is chosen so that the same device model, charging or discharging a lumped capacitor equal to the converged Ceff from that level, crosses the output threshold exactly at t50. The ramp before t_h keeps the estimate's slope and is moved in time to reach the anchor level at t_h. A later start gives a later crossing, so t_h is found by bisection between t50 and four estimate windows before the ramp start. A driver that is too weak to cross by t50 even from the earliest start is held at that start and counted in the report.

The whole RC network, not the pi model, is integrated by the trapezoidal rule, with Newton iterations at the driver node after the hand-over. Steps adapt to the waveform and their number is limited (20,000 by default). Running out of steps is an error.

The matched start was chosen on accuracy against two fixed choices, the hand-over at t50 and at the estimate's own anchor crossing t_o (doc/accuracy.rst). On line2k the hand-over at t50 leaves the first taps late, because the real pin crosses well before D(s, Ceff) on a resistive net. On a nearly capacitive net the estimate's ramp reaches the anchor level earlier than the real waveform, so a hand-over at t_o makes every sink early. The matched start keeps the table's own t50 on a lumped load and leaves the slew to the device model. ``hopdelay delay --handover t50`` and ``--handover t_o`` keep the fixed choices for such comparisons.

The window ends at t50 plus eight times the sum of the driver's table transition at the total net capacitance and the largest Elmore delay of the wire. A sink that has not passed its far slew threshold by then is an error. Each sink's crossing of the receiving pin's input threshold and its slew between the slew thresholds, divided by the derate, are read from the solution. The slew handed to the next stage is the sink slew.

DC current tables
-----------------

The current tables come from DC sweeps of the output voltage against the input voltage for the arc's side state, in ngspice. Positive current leaves the cell through the output pin, which is Liberty's sense for dc_current (doc/characterization.rst). A single-stage cell (sg13g2_inv_4) carries its table in ccsn_first_stage. A multi-stage cell (sg13g2_buf_8) carries a pin-to-output table in the library's own group hopdelay_pin_current, declared with define_group and define in the library header, because Liberty's ccsn_last_stage is indexed by the last stage's own input, an internal node. Such a table is quasi-static, so it has no first-stage delay. No tool here times with these tables, so they are played back in ngspice against the transistor netlist (tests/unit/playback_test.cpp).

SDF
---

The SDF carries D(s, Ceff) as IOPATH and the sink crossing minus t50 as INTERCONNECT, with TIMESCALE 1ps. On a resistive net the driver pin's real crossing differs from D(s, Ceff), so the split between IOPATH and INTERCONNECT is a convention, and only their sum to each sink is a physical delay. Arcs with side states are written with COND for each ``when`` and a default entry equal to the slowest state.
