Method
======

HopDelay times one stage at a time: a driver arc, the RC network of its output net from SPEF, and the receiver pins on that net. For the moments, the pi model and Ceff, the Liberty capacitance of every receiver pin (rise_capacitance for a rising net, fall_capacitance for a falling one) is added at its node. In the transient each receiver pin is loaded by its own first stage instead (Receivers below). Every quantity is held in SI units in double precision, and every threshold is read from the Liberty header.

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

A net with no resistance, or with \|y2\| below 1e-9 of y1 times the driver's table transition, is lumped. Its Ceff is y1 and no iteration is run, so IOPATH is D(s, y1). Its sinks are then timed by the same transient as on any other net, with the net merged into one node that holds its whole capacitance, because a resistance this small makes the network's equations too stiff for double precision. The figures of a net just below the threshold and one just above therefore agree, and LumpedThreshold.NoStepAcrossItWithTheCommittedLibrary holds them within 0.5% for both cells, both edges and input slews of 0.01, 1 and 4 ns. While lumped nets took the table's figures at y1 (sink at t50 with the table's transition) the same test measured steps of up to 7.18% in delay and 5.21% in slew (a build of commit 897a4c9 with the old branch put back). Only when the two-region driver's arc has no stage models is a lumped net still timed from the tables alone, and the report names each such net. A receiver without stage models on a lumped net keeps its fixed Liberty capacitance in the transient and is named in the report, while on a resistive net it is an error under the two-region driver (Receivers). A net without sinks is not simulated. Coupling capacitors are grounded and every such net is named in the report.

A net without any resistor is one node, and every capacitor of its SPEF counts, those on inner nodes too. OpenSTA 3.1.0 counts only the capacitance at the pins of such a net (62.7 fF against 12.7 fF in the design review's ninth round), so the cases write a net without resistance with its capacitance at the driver pin.

On a lumped net INTERCONNECT is the chain's crossing less D(s, y1), which is not zero. In the design review's ninth round it lay between -19.6 ps and +7.4 ps on nets without resistance, mostly below zero. Only IOPATH plus INTERCONNECT is the timed figure, and a tool that clamps a negative INTERCONNECT to zero times such a net from the table at y1 again.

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

The loop starts at C1 + C2, or at the tables' last load index when that is smaller, and stops when the change is below 1e-4 of Ceff. A net that has not converged after 30 passes is an error naming the net, the arc and the last two values, and nothing is written. Look-ups outside a table's index extrapolate linearly and are counted. The passes on the way may look up at any load, but a converged Ceff beyond twice the last load index is an error that names the net, the arc and the value, and so is a lumped net's y1 and an input slew beyond twice the last slew index.

The transition at the total capacitance y1, which sets the lumped threshold and the end of the window, is also extrapolated however far y1 lies past the index. A window that comes out long costs nothing on a net that switches, because the transient stops once every sink has passed its far slew level. A net that a rough transition moves across the lumped threshold changes its figures by little, because the threshold has no step (Net reduction). The kit's own tables need this (finding T4 in the design review's fifth round), because their load index stops at 0.3 pF for the small cells, 1.2 pF for sg13g2_inv_4 and 2.4 pF for sg13g2_buf_8, while y1 is 3.05 pF on line2k.

Driver and propagation
----------------------

The arc's stage chain (see Stage models below) drives the pin from the start of the arc's own input ramp. At that time the pin and every inner node of the chain stand at their starting rails, and the whole RC network, not the pi model, is integrated together with the chain's inner nodes. The linear estimate and Ceff give t50 = D(s, Ceff), which is written as IOPATH and sets the end of the window, but they do not shape the pin's waveform. This is also the paper's use of the estimate: there it stands in only for the copy of the output that is fed back into the holding inverter, while the output itself is solved from its own node equation (Section 3, eq. (2)). Neither sg13g2_inv_4 nor sg13g2_buf_8 has such a feedback stage.

The nodes of one time step are solved by Gauss-Seidel sweeps, each node by Newton's method against its neighbours, until no node moves by more than 1e-9 of the supply (at most 200 sweeps). A node's Newton solve starts from the last iterate and takes the slope of the bilinear patch of the DC current table that the iterate lies in (on a grid line the patch above it, and on the last index value the patch below). It searches a bracket of the root only when a step leaves the bounds that earlier iterates have set, when the slope is not positive, or after 10 steps without convergence. The first step of the chain on the pin is a backward Euler step and the rest are trapezoidal. Steps adapt so that no node moves by more than 1/256 of the supply in one step, and their number is limited (20,000 by default). Running out of steps is an error.

The start was chosen on accuracy over line2k, line100 and short (doc/accuracy.rst). The earlier two-region driver let the pin follow a ramp of the estimate's slope up to a hand-over time t_h and handed the pin to the chain at the anchor level. Its matched start chose t_h so that the chain, driving a lumped capacitor equal to Ceff from the anchor level, crossed the output threshold exactly at t50. On a nearly capacitive net that lumped load is too small for the chain after the anchor. Ceff is reckoned by equal charge over the estimate's whole window, and most of the charge that the shielded far capacitance holds back is made up before the anchor, so after it the chain sees almost the whole capacitance. The matched start therefore started the chain 241 to 272 ps late at the 10% level on line100, and the pin and every sink crossed 175 to 220 ps late. Because the stage models reproduce the library's own tables into lumped loads within 0.33%, a start tied to Ceff can only add error. ``hopdelay delay --handover`` keeps the earlier choices (``matched``, ``t50`` and ``t_o``) for comparison. With them the ramp keeps the estimate's slope and is moved in time to reach the anchor level at t_h. The matched t_h is searched between four estimate windows before the ramp start and t50. The search comes in from t50 by secant steps and, once a trial start crosses by t50, closes the bracket by Illinois steps to 1e-16 s, in at most 24 lumped transients, and more throws naming the net and its Ceff. It does not use the early end of the bracket before a trial has crossed, because the crossing is not monotone in t_h there: from a very early start the pin relaxes back towards its rail, and on line100 the crossing then returns to within about 20 ps of t50 (plain regula falsi between the two ends found a false root at -23.6 ns there). A driver too weak to cross by t50 even from the earliest start is held there and counted in the report. The search took 34 lumped transients over the four arcs of line2k where the earlier 48-pass bisection took 200, and 636 where it took 3,640 on light, with t_h within 1.3e-17 s of the bisection on line2k and within 1.06e-15 s on light (commit f93e87a against the bisection of eab2d34, a scratch build with both searches).

The window ends at t50 plus eight times the sum of the driver's table transition at the total net capacitance and the largest Elmore delay of the wire. A sink that has not passed its far slew threshold by then is an error. Each sink's crossing of the receiving pin's input threshold and its slew between the slew thresholds, divided by the derate, are read from the solution. The slew handed to the next stage is the sink slew.

On the command line this driver is called ``two-region`` (``hopdelay delay --driver two-region``, the default), after the ramp and chain with a hand-over, of which the chain from the input's start is the case with no ramp region. It refuses a cell without current tables on a resistive net before the Ceff loop, with a message that names the cell and ``hopdelay characterize``.

``hopdelay delay --driver linear`` drives the whole network with the linear estimate alone, as the paper's Sections 3 and 3.2 give it. The pin is an ideal source that leaves its rail at the ramp start t_d of the converged Ceff and runs at \|k_o\| to the other rail, with no stages. It crosses its threshold exactly at t50. IOPATH, INTERCONNECT, the window and the reading of the sinks are those of the default driver, and receivers with stage models load their sinks in the same way. The linear driver needs no current tables, so it also runs with the kit's own Liberty. A receiver without a first stage then keeps its fixed Liberty capacitance on every net and is named in the report, and a lumped net is simulated like any other, its sinks following the ramp. The estimate alone hides the resistive tail that the real driver sees, so this driver serves for comparison and for the kit's tables.

With the kit's Liberty (sg13g2_stdcell_typ_1p20V_25C.lib) the linear driver times line2k and short. line100 is refused on every driver net, where the falling edge's Ceff, the first one timed, converges at 8.84 to 9.48 pF against twice the load index of 2.4 pF (sg13g2_inv_4) and 4.8 pF (sg13g2_buf_8). On light only the four drivers of net tiny at 8 and 12 ns are refused, because their input slew lies beyond twice the slew index of 2.51 ns. Every other net of light is timed. These refusals were found by running each driver of the two cases alone (``hopdelay delay --driver linear`` at commit dfaf56f), since the command stops at the first.

The table gives the worst stage delay and sink slew error of each case against the ngspice reference, in % as ``hopdelay compare`` prints them. The delays come from ``hopdelay delay`` at commit dfaf56f on the committed cases with build/lib/typ/hopdelay_typ.lib or the kit's Liberty, and the reference from ``hopdelay reference`` (build/reference). The linear driver is early on line2k because the ramp ends before the driver's resistive tail, and its sink slews are narrow on every case.

==========  ========================  ========================  ========================
case        two-region, own library   linear, own library       linear, kit's Liberty
==========  ========================  ========================  ========================
line2k      +0.33 / +0.07             -35.22 / -52.18           -33.82 / -52.19
line100     +0.13 / +0.07             -1.76 / -15.89            refused
short       +1.01 / +0.62             -3.03 / -27.44            +8.90 / -22.75
light       -2.96 / -3.09             +27.21 / -63.59           not run (net tiny refused)
==========  ========================  ========================  ========================

The linear driver's own integration was checked against ngspice driving line2k's RC network, with the kit's pin capacitances at the sinks, from the same ramps (a scratch deck, not committed). Over the 32 sinks of that run at commit dfaf56f the two agreed within 0.0009% in sink delay and 0.0013% in sink slew. LinearDriver.RampIntoOneRcIsTheClosedForm holds the sink of a ramp into one series resistor and grounded capacitor within 0.01% of the closed form in crossing and slew, for both edges with thresholds that differ by edge.

``--waveform INSTANCE:EDGE:SINK --waveform-out FILE`` writes one sink's pin voltage during the transient of the arc that drives it, for either driver. EDGE is the driver's output edge (rise or fall) and SINK the load pin as inst/pin. The CSV has the header ``time_ps,volts`` and one sample for the window's start and one for every accepted step, with time from the driver input's threshold crossing. That transient then goes on until the sink has passed 99% of its swing or the window ends. A point that no simulated arc reaches, a point reached by more than one arc (a cell with several inputs or side states) and a file that can't be written are errors, and then nothing is written.

Receivers
---------

A fixed capacitance holds a receiver's charge over the whole swing but not its timing, because part of that charge passes through the Miller capacitance of the receiver's first stage and follows the stage's own output. In the transient every sink that is a cell pin is therefore loaded by the first stage of the receiver's arc from that pin, taken from its ccsn_first_stage. For a cell with side states this is the default group. With p the sink node, r the stage's output node, Q(p, r) the stage's pin charge table, Cm and Cn the stage's Miller and node capacitance for the edge of r, the sink carries

   d Q(p, r) / dt + (net currents) = 0
   (Cn + C_load) r' + Cm (r' - p') = I(p, r)

Q(p, r) is the charge that the pin holds with its first stage at those two voltages (Characterisation, Pin charge). Its slope along p is the pin's own capacitance and its slope along r the share that r's swing draws through the pin. Both change along the edge, and neither equals its value at the switching bias while r still sits at its rail. For sg13g2_inv_4 with r at 1.2 V the share towards r is 4.34 to 4.46 fF for a pin from 0 to 0.6 V, against 3.14 fF at the switching bias, because the p-channel device conducts with no drain-source voltage and part of its channel couples to r. The pin's own capacitance rises from 9.46 fF to 10.0 fF over the same span, against 9.52 fF from the constant capacitances. A slow pin crosses its threshold before r has moved far, so the constant capacitances left the pin too light just before its threshold. Cm stays a constant on r's side, because the charge that the pin's edge pushes into r moved the stage delay by at most 1 ps in the ngspice decomposition (Accuracy, Receiver pin charge). The table is read bilinearly and extended linearly beyond its index, since a pin that overshoots a rail keeps its gate capacitance. Each time step linearises Q at the present iterate of the sink along the node's tangent dr/dp. r starts at the rail opposite to p.

A first stage without a pin charge table (a library that HopDelay did not write) is loaded in the capacitor form

   Cg p' + Cm (p' - r') + (net currents) = 0

with Cg = C_pin - 2 Cm and C_pin the pin's Liberty capacitance for the edge of p. The Liberty figure is charge over swing with r swinging the full supply the other way, so Cg + 2 Cm returns it exactly, and a receiver whose Cg would be negative is an error. ``hopdelay characterize`` writes the table for every first stage.

C_load is what loads r besides its own node capacitance. For a one-stage receiver (sg13g2_inv_4) r is the cell's output pin, and its output net is reduced to its own pi model, built like a driver's from the net's SPEF with the Liberty capacitances of its sinks for r's edge and the SDC loads. C1 joins C_load, and R and C2 hang behind r. The far capacitor's node is linear, so each step eliminates it exactly into r's equation. A net without resistance is its whole capacitance at r. Lumping a resistive output net at r would put its whole capacitance on the stage's edge: in the design review a 10 kOhm, 0.1 pF wire behind each receiver of the W1 net moved the 1/20 tap's slew by -12% when lumped, and within 0.5% as a pi model. For a receiver of several stages (sg13g2_buf_8) r is an inner node, and C_load is the next stage's Miller capacitance for that stage's own edge. The next node is taken as held at its rail, because it moves after r and the pin has mostly switched by then. A primary output keeps its SDC load as a fixed capacitance. A receiver without stage models is an error that names its cell and ``hopdelay characterize`` on a resistive net under the two-region driver, while on a lumped net and under the linear driver it keeps its fixed Liberty capacitance.

Each time step solves the RC network, the driver's chain and the receivers together by Newton iterations. Every receiver's node is solved at the present iterate of its sink by the same Newton solve and folded into the sink's row along its tangent dr/dp, whose partial derivatives come from the same patch. Before the passes, each step attempt reduces the tree to the driver pin, the sinks and the nodes where branches meet, so each pass eliminates only that small tree towards the driver and solves the chain as before, and the other nodes are recovered once the passes have settled. The first pass starts each sink from the value extrapolated along the last step. The iterations stop once no sink moves by more than 1e-9 of the supply. A step whose iterations have not settled after 40 passes is retried at a quarter of its length, and one that does not settle at the smallest step is an error. Receivers' nodes take part in the step control like every other node.

ReceiverSpice.W1TapsAgainstASecondSimulation checks the equations against ngspice on the W1 net (10 kOhm, 0.1 pF in 40 segments, sg13g2_inv_4 receivers driving 10 fF at 1/20 and the far end) with the committed library's first stage as behavioural sources and the pin driven by a 30 ps ramp. In the deck the pin charge table drives a voltage node across 1 pF, and that capacitor's current is copied into the pin, so ngspice integrates the charge with its own capacitor rule. ReceiverSpice.W1WithWiresBehindTheReceiversAgainstASecondSimulation does the same with each receiver driving the pi model of 10 kOhm and 0.1 pF in 20 segments with 10 fF at the end. In the run of both tests at commit 7cfbc8e, HopDelay and ngspice agreed within 0.004 ps in crossing and slew at both taps. The 1/20 tap's slew was 38.90 ps, against 34.40 ps with the pin's Liberty capacitance alone (-11.6%) and 57.42 ps with the pin charge doubled (+47.6%). With the wires it was 35.57 ps, against 32.66 ps with each wire lumped at r (-8.2%). Receiver.LinearPinChargeIsTheCapacitorForm holds a table of Q = (Cg + Cm) p - Cm r to the capacitor form within 0.01%.

Stage models
------------

Each arc and side state is a chain of channel-connected stages from the pin to the output, and every stage is inverting. Stage k has its DC current I_k(V_in, V_out) against its own input node (the pin or the previous stage's output) and its own output node, the Miller capacitance Cm_k between those two nodes and the capacitance Cg_k of its output node to ground, each for the rising and the falling edge of that node. The equation of stage k's output node y_k, with u_k its input node, is

   Cg_k y_k' + Cm_k (y_k' - u_k') + Cm_(k+1) (y_k' - y_(k+1)') = I_k(u_k, y_k)

where the last term belongs to every stage but the last. At the pin the net's own current is added. Edges alternate along the chain, so each node takes the capacitances of its own edge. A chain whose length does not fit the arc's timing_sense, or a stage whose table does not drive its node the way the edge needs once its input has settled, is an error naming the net and the arc. The two-region driver refuses a cell without stage models with a message that names the cell and ``hopdelay characterize``.

The chains are found from the kit's transistor netlist as channel-connected blocks, and each stage is swept with its own input node driven in a flattened copy of the cell (doc/characterization.rst). The first stage's table is written in ccsn_first_stage and the last stage's in ccsn_last_stage, in the timing group of the arc's state, and a middle stage goes in hopdelay_ccsn_middle_stage, a group declared with define_group. A one-stage arc has ccsn_first_stage only. Positive current leaves the stage through its output node, which is Liberty's sense for dc_current. No tool here times with these tables, so they are played back in ngspice against the transistor netlist (tests/unit/playback_test.cpp).

SDF
---

The SDF carries D(s, Ceff) as IOPATH and the sink crossing minus t50 as INTERCONNECT, with TIMESCALE 1ps. On a resistive net the driver pin's real crossing differs from D(s, Ceff), so the split between IOPATH and INTERCONNECT is a convention, and only their sum to each sink is a physical delay. A receiver's own IOPATH is its table delay at the slew of its sink, as if the sink were a ramp. The far-end edge is no ramp: at a tap of a long line it carries the line's resistive tail, and a light lumped sink is pulled past the rail by the receiver's own output through its Miller capacitance. Whole paths through receivers therefore miss the 10% path bound on the tiny, r2k and w1 nets of the light case, and will until receivers are timed from the far-end waveform, which is not built yet (roadmap:receivers:distorted_waveform). The linear driver's pin crosses at t50, so there INTERCONNECT is the whole time from the pin to the sink. Arcs with side states are written with COND for each ``when`` and a default entry equal to the slowest state.
