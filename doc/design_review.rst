Design review findings
======================

The plan has eight rounds of findings of its own and the findings of one review of the third plan (W1 to W5). The first round (R1 to R10) worked cases in ngspice on the first plan. The second (S1 to S6) read the plan and the specification and simulated nothing. The third (P1 to P5) worked cases in ngspice and small Python models against the plan as changed for the first cells. The fourth (Q1 to Q4) did the same for the matched hand-over, with ngspice references and a Python model of the driver. The fifth (T1 to T5) worked cases with ngspice on the plan changed for the stage models, the sixth (U1 to U5) worked cases with ngspice references on the chain driving the pin from the start of the input edge, the seventh (V1 to V9) worked cases with ngspice and a Python copy of the grid placement against the per-arc grids, and the eighth (X1 to X5) worked cases with ngspice and behavioural stage models on the receivers in the transient and the capacitances at the switching bias. Each finding below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the later part that will carry it, and that part stands in signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - sg13g2_inv_4 on the 2 kOhm, 3 pF line in 20 segments with a 0.1 ns input. A ramp behind one linear drive resistance puts the taps 9% to 20% late and the sink slews 15% to 28% wide, and no single resistance brings both delay and slew within 5%.
     - high
     - Two-region driver: the linear estimate at Ceff until the hand-over, then the DC current table I(V_in, V_out) solved by Newton in the trapezoidal integration of the whole net.
     - Bench r1 on line2k for both cells and edges (spec rows r1_inv_4_stage_delay, r1_inv_4_sink_slew, r1_buf_8_stage_delay, r1_buf_8_sink_slew). The ngspice playback of the current tables (Cells/Playback in tests/unit/playback_test.cpp).
   * - R2
     - Weak cells into 10 pF give edges of 40 ns to 120 ns, beyond twice a 20 ns last slew index, so look-ups on line100 would be errors.
     - high
     - Slew index to 200 ns and loads to 12 pF (decks/grids). ``hopdelay cases --lib`` fails a case whose predicted sink slew or Ceff lies outside the index.
     - Lookup.JustInsideTwiceTheLastIndex, Lookup.JustPastTwiceTheLastIndexFails, Design.LoadPastTwiceTheLastIndexIsAnError, Cases.LibraryIndexMustCoverCeffAndSinkSlew. The line100 cases come with step 4 (roadmap:cases:line100).
   * - R3
     - The locked slow and fast corners have no library in release 1, and signoff holds every spec row at every corner, so r1 would fail there.
     - high
     - The r1 rows carry ``corners = ["typ"]`` with the reason. The corners stand as ``hopdelay:liberty:slow/present`` and ``fast/present``.
     - ``signoff run signoff/hopdelay.toml`` in CI.
   * - R4
     - The kit's .spiceinit resolves paths through PDK and PDK_ROOT, so a shell with another PDK fails on the OSDI files.
     - medium
     - The runner sets PDK=ihp-sg13g2 and PDK_ROOT for every ngspice child and fails naming a missing PDK_ROOT.
     - SpiceTest.ParentWithWrongPdkStillSimulates (parent PDK=nokit), SpiceTest.MissingPdkRootNamesTheVariable.
   * - R5
     - The kit's versions.txt is not its revision, so a changed model file kept the cache key.
     - medium
     - The key hashes the deck with the bytes of every loaded file (followed through .lib and .include), the .spiceinit, the OSDI files, the ngspice banner and the kit variables.
     - SpiceTest.OneByteOfACopiedModelChangesTheKey, SpiceTest.NestedIncludeAndInputsChangeTheKey, SpiceTest.UnreadableLoadedFileFails.
   * - R6
     - A net with no resistance has y2 = y3 = 0, so the pi formula is 0/0.
     - medium
     - Such nets, and nets with \|y2\| below 1e-9 of y1 times the driver transition, are lumped with Ceff = y1.
     - PiModel.CapacitorOnlyNetIsLumped, PiModel.MilliohmNetConvergesToTheTotal, PiModel.LumpedRatioJustBelowAndAbove. The 16 receiver output nets of line2k are lumped in every run.
   * - R7
     - Segment counts of 5, 10 and 50 put no node at 1/4, 1/2 and 3/4.
     - medium
     - Segment counts are multiples of four, and the generator refuses a tap that is not a node.
     - Cases.TapBetweenNodesIsRefused, Cases.CaseFileWithTapOffNodeFailsWithFileAndLine. The sweep's segment counts come with step 4 (roadmap:sweep:full).
   * - R8
     - A 1.5% midpoint bound with unlimited refinement rounds would not fit CI.
     - medium
     - ``make grids`` refines to a 3% midpoint bound with limits by count and commits decks/grids. CI characterises at the committed grids.
     - The CI log's timing of the characterisation step (doc/accuracy.rst).
   * - R9
     - CMake writes absolute paths, so a fault build in signoff's copy rebuilt the original tree.
     - medium
     - Each fault's build removes build/cmake in the copy and configures afresh from the copy's root. build/cache is kept.
     - The [[fault]] entries pi_swap and ceff_total in ``signoff run``.
   * - R10
     - A window set from the wire's Elmore delay ends long before a weak driver's crossing on line100.
     - medium
     - The window ends at t50 plus eight times the sum of the table transition at the total capacitance and the largest Elmore delay. The step count is limited and a sink that has not crossed is an error.
     - Transient.WeakDriverOnACapacitiveLineCompletes, Transient.StepLimitJustEnoughAndOneShort, Transient.SinkThatNeverCrossesIsAnError. The line100 cases come with step 4.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The hand-over at t50 put the first tap of sg13g2_buf_8 falling at 0.1 ns on line2k outside 5%, and a wider bound for a class of arcs was offered as the way out. The hand-over had been chosen so that the planted faults move the sinks.
     - high
     - The hand-over was chosen on accuracy alone, over line2k and a scratch line100. The device region now starts at the anchor level at the time that makes the device, into a lumped Ceff, cross at t50 (the matched start). Worst stage delay on line2k is 3.28% matched, 5.39% at t50 and 4.00% at t_o. The wider bound is not used. Both faults fail the stage delay row of r1_inv_4 on a value, and the Ceff rows of P1 as well.
     - Bench r1 rows and the four [[fault]] entries in ``signoff run``. The comparison of the hand-overs is in doc/accuracy.rst.
   * - S2
     - A linear half joined to a device half at t50 makes sink slews too wide on nearly capacitive nets (sg13g2_nand3_1 falling on line100).
     - medium
     - The matched start hands over at the anchor level, before the first slew threshold, so the slew comes wholly from the device region. On the scratch line100 run the sink slews of the release 1 cells were within 0.2% with it, against 4.39% with the hand-over at t50. sg13g2_nand3_1 and the line100 case come with steps 3 and 4.
     - roadmap:cases:line100 and roadmap:cells:sg13g2_nand3_1 in signoff/pending.
   * - S3
     - With r1 and r2 at typ only, the slow and fast corners could pass sign-off without any stage accuracy check once their libraries are written.
     - medium
     - The change that writes a corner's library widens r1 and r2 to that corner. P4 shows that a pending row can't hold this rule, so a check of the project's own must.
     - Rule written in the pending rows of the slow and fast corners. The CI check of P4 comes with step 7.
   * - S4
     - One SDF INTERCONNECT value can't serve a driver whose input arcs differ.
     - medium
     - One reference arc for each INTERCONNECT edge, the other arcs' differences in their IOPATH, gated on sums read back from the SDF. Release 1 cells have one input each, so nothing here reaches it.
     - roadmap:sdf:multi_arc_interconnect in signoff/pending, with the remaining four cells.
   * - S5
     - A pin-to-output current table written under ccsn_last_stage tells a reader the wrong polarity for a multi-stage cell, since that group is indexed by the last stage's own input.
     - medium
     - sg13g2_inv_4 (one stage) carries ccsn_first_stage. sg13g2_buf_8 carries the group hopdelay_pin_current, declared with define_group and define in the library header. OpenSTA and Yosys read both with no warning.
     - sta/read_all.tcl, signoff's liberty check, LibertyReader.DcCurrentSignAndGroups, LibertyReader.PinCurrentGroupNeedsDefineGroup.
   * - S6
     - Three corners at the planned 25 minutes each can't fit the 60-minute CI, and the partial-library fallback would drop cells.
     - medium
     - The fallback is deleted. Each corner's library must be characterised in about 10 minutes on two cores. The measured time of the typical library is in doc/accuracy.rst.
     - The CI log's timing of the characterisation step.

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A Ceff row that drives HopDelay's own pi model in ngspice can't catch pi_swap, because both sides use the swapped pi (2.785 pF on both sides for sg13g2_buf_8 falling at 0.1 ns). Driving the 20-segment line instead fails the clean build (0.412 pF of charge against 0.603 pF).
     - high
     - The independent side builds its own pi from the SPEF in code that shares nothing with src/net (benches/ceff_check.py), drives it in ngspice with the ramp at HopDelay's Ceff and compares D(s, Ceff) in time at 5% or 2 ps.
     - Spec rows r1_inv_4_ceff and r1_buf_8_ceff, and tests/bench/test_ceff_check.py.
   * - P2
     - On line100 the sinks see the pin waveform, and a hand-over at t50 makes the far-end slews 5.1% to 8.2% wide for sg13g2_inv_4 and sg13g2_buf_8 (ngspice waveforms with an exact device after t50).
     - high
     - The hand-over was chosen on both lines (doc/accuracy.rst). The hand-over at t_o fixed the slews on line100 but put its stage delays up to 11.8% early, so the device start is matched instead. With it the line100 slews are within 0.2% and the stage delays within 4.0% for sg13g2_inv_4, but up to 6.2% for sg13g2_buf_8, whose quasi-static table misses its first-stage delay. The line100 case itself comes with step 4.
     - roadmap:cases:line100 in signoff/pending, with the measured scratch figures.
   * - P3
     - Three corners with r1 and r2 at each, with the plan's own figures, total about 59 of 60 minutes, and the slow corner needs longer windows (26 of 120 measurements lost at mos_ss with typ windows).
     - medium
     - The budget is recomputed from measured costs when step 7 lands, and each corner's windows are sized from that corner's own expected slew.
     - The CI log's timing of each step. The slow-corner window test comes with step 7 (hopdelay:liberty:slow/present).
   * - P4
     - A pending row under which nothing fails must be removed, so the corner's present row can't hold the rule of S3.
     - medium
     - .ci/run will fail when the configuration gives a corner a library while an r1 or r2 row leaves it out. Built with step 7, when a second corner gets a library.
     - hopdelay:liberty:slow/present and fast/present in signoff/pending carry the rule until then.
   * - P5
     - The anchor was written both as 0.9 V and as 0.9 of the supply, which moves t_o by 58 ps for sg13g2_buf_8.
     - low
     - The anchor is 0.9 (falling) or 0.1 (rising) of nom_voltage, as in "A Decoupling Technique for CMOS Strong-Coupled Structures", Section 3.2, eq. (4). doc/method.rst states it.
     - LinearEstimate.FallingEdgeOddThresholds and LinearEstimate.RisingEdgeOddThresholds.

Fourth round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - The matched start was adopted before it had a figure of its own. A Python model of the driver on simulated tables put the first tap of sg13g2_inv_4 rising on line2k at +5.1% (0.1 ns input) and +4.8% (1 ns) with it.
     - high
     - Measured with the built model before it became the default. On line2k the worst stage delay is 3.28% (sg13g2_inv_4 falling) and that arc is at +3.26% rising, so the model's figure did not occur in the built one. Every hand-over was measured on line2k and the scratch line100 and short lines (doc/accuracy.rst).
     - Bench r1 in ``signoff run``, with the signed worst error of each cell and edge printed by ``hopdelay compare``.
   * - Q2
     - After the hand-over the whole swing comes from the DC current model, which has no output capacitance of its own and, for sg13g2_buf_8, no first-stage delay. On the short line the far-end slews come out too narrow. The scratch run of the built model gave 5.5% to 14.7% too narrow with the matched start and 5.9% to 11.6% with the hand-over at t50.
     - high
     - Not built in this step. At each point, fit an added driver-node capacitance together with t_h, so that the lumped run meets both D and tau of the tables. Lumped nets (R6) already take D and tau straight from the tables.
     - roadmap:cases:short in signoff/pending, with the measured figures.
   * - Q3
     - A D(s, Ceff) row whose deck uses HopDelay's own pi values can't see pi_swap.
     - medium
     - benches/ceff_check.py builds its pi model from the SPEF with its own reader and path tracing, drives it in ngspice with the ramp at HopDelay's Ceff, and compares D(s, Ceff) in time at 5% or 2 ps. The clean build gave 0.002% and the faults 123% to 161% (benches/ceff_check.py on line2k, clean and patched builds).
     - Spec rows r1_inv_4_ceff and r1_buf_8_ceff, the [[fault]] entries pi_swap_ceff and ceff_total_ceff, and tests/bench/test_ceff_check.py.
   * - Q4
     - With the matched start the faults move the sinks less than with the hand-over at t50, and the architecture's quoted 16% to 63% no longer holds.
     - low
     - The measured figures are in doc/accuracy.rst (13.6% to 17.6% at the worst tap of each cell and edge). signoff prints the value on which each fault is caught.
     - The four [[fault]] entries in ``signoff run``.

Fifth round
-----------

The plan was changed after the first cells landed, and one reviewer worked cases with ngspice on the changed plan (findings T1 to T5). T1, T2 and T5 are built with the stage models and T3 with the per-arc grids. T4 (the kit's tables in ``--driver linear``) is built now with the linear driver and covered by LinearDriver.KitTablesTimeLine2k.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - One internal node can't describe every multi-stage arc. sg13g2_xnor2_1's A to Y arc is one stage with B = 0 and two with B = 1, and sg13g2_mux2_1's S to X arc passes the select inverter, so a first stage from S straight into the AOI output loses about a quarter of the arc's delay.
     - high
     - The stages of each state arc are found from the kit's subcircuit as channel-connected blocks, traced back from the output through the conducting transistors of each final state. Each stage is swept with its own input node driven in a flattened copy of the cell, and a middle stage goes in hopdelay_ccsn_middle_stage. The tracing also found that sg13g2_mux2_1's S to X arc has three stages with A0 = 1, A1 = 0 but two with A0 = 0, A1 = 1, where Sb's paths are blocked.
     - ChainArcs.CountsOfKitCells, ChainStages.BufferTwoStages, ChainStages.XnorSideStates, ChainStages.MuxSelect and the ChainErrors tests. LibertyWriter.ThreeStagesInChainOrder and LibertyReader.StagesInChainOrderWithTheirCapacitances. Cells/Playback for sg13g2_buf_8's two stages. The playback of sg13g2_xnor2_1 and sg13g2_mux2_1 comes with those cells (roadmap:cells rows in signoff/pending).
   * - T2
     - Capacitances measured at the pins of a multi-stage cell are not the stage's, and for sg13g2_inv_4 most of the small-signal output capacitance is C_gd, so adding a Miller value on top of it counts C_gd twice.
     - high
     - Each stage's capacitances are measured with its own input driven and held at the rail of each edge, by small-signal runs at 13 points across the swing. Miller is the mean of the share that reaches the input node, and the node capacitance is the node's whole capacitance less its own and the next stage's Miller capacitances, so the node's total in the model is the measured one. A charge step at each edge's first sample checks both within 10% in every characterisation.
     - StageCapacitance.InverterMillerAgainstTheOverlapByHand (3.325 fF of overlap by hand against 3.588 and 3.354 fF). Capacitance.GroundShareKeepsTheNodeTotal for the node's share to ground. The charge-step check in ``hopdelay characterize`` (figures in doc/characterization.rst), Capacitance.AgreementJustInsideAndPastTenPercent, Capacitance.ChargeStepByHand and Capacitance.TrapezoidalMeanOverTheSwing. Transient.MillerCapacitanceKicksThePinAgainstItsEdge and Transient.TwoStageChainIsTheTwoPoleResponse for the integrator.
   * - T3
     - The budget counted 28 or so state arcs where there are 36 (1, 1, 3, 21, 6 and 4). Ten minutes on two cores at 0.38 s a point is 3,158 points, 88 an arc, and at 110 an arc the three libraries take 37.6 minutes and CI 62.6.
     - high
     - Each arc's grid is placed inside its own range and point budget (decks/grids/ranges.toml): sg13g2_inv_4 at 120 points (10 by 12) and sg13g2_buf_8 at 88 (11 by 8), 208 points against 920. Fault builds go through ccache, 3 to 6 s each. The CI run of commit 7cfc185 on two cores wrote the typical library in 16 s and ended in 306 s, with signoff's arcs, logic, liberty and reference passing. The weak cells cost 0.28 to 0.40 core-seconds a point in a scratch build, and at these point counts the projection of six cells and three corners is 40.5 minutes of libraries against 30 and 54 to 61 minutes of CI (doc/characterization.rst, Budget).
     - The time of each library and of each part of ``make check`` in every CI log. The projection is measured again when the weak cells are characterised (step 3), where sg13g2_a221oi_1's 21 arcs decide it.
   * - T4
     - ``--driver linear`` with the kit's Liberty starts the Ceff loop at C1 + C2 = y1, which is 3.05 pF on line2k and 10.05 pF on line100, beyond twice the kit's last load index (0.6, 2.4 and 4.8 pF for the small cells, sg13g2_inv_4 and sg13g2_buf_8). Every look-up past twice the index was an error, so even sg13g2_inv_4 on line2k was refused. The finding put that Ceff near 0.64 pF, but the built loop converges at 0.73 to 0.91 pF for sg13g2_inv_4 and at 0.61 to 0.65 pF for sg13g2_buf_8.
     - medium
     - The loop starts at the last load index as before. Its passes, and the look-up at y1 for the lumped threshold and the window, extrapolate however far they reach, and only the converged Ceff (y1 on a lumped net) and the input slew are held to twice the index, by an error that names the net, the arc and the value. With the kit's Liberty line2k and short are timed. line100 is refused on every driver net (Ceff 8.84 to 9.48 pF) and light on the four drivers of net tiny, whose 8 and 12 ns inputs lie beyond twice the 2.51 ns slew index (Method, Driver and propagation).
     - LinearDriver.KitTablesTimeLine2k (Ceff 734.58, 844.38, 825.21 and 912.74 fF for sg13g2_inv_4, which benches/ceff_check.py's second loop gave too with the kit's Liberty). Ceff.ConvergedJustInsideTwiceTheLastLoad, Ceff.ConvergedJustPastTwiceTheLastLoadFails, Ceff.PassBeyondTwiceTheLastLoadIsAllowed, LinearDriver.LumpedCeffJustPastTwiceTheIndexFails, LinearDriver.InputSlewJustInsideTwiceTheIndex, LinearDriver.InputSlewJustPastTwiceTheIndexFails and Lookup.UnlimitedLoadReachExtrapolatesPastTwiceOnTheLoadAxisOnly.
   * - T5
     - No check could catch a factor of 2 in the output capacitance, because it is a few femtofarads against hundreds on the short line.
     - medium
     - The playback drives a load equal to the cell's own output capacitance, next to a copy of the chain with the last stage's capacitances doubled, and each capacitance has its charge step.
     - Cells/Playback (the doubled copy moves the delay by 19% to 39% and the slew by 9% to 51% into the small load) and the charge-step check of ``hopdelay characterize``.

Sixth round
-----------

The start of the device region was changed after the stage models landed. The matched start had put the pin of line100 241 to 272 ps late at the 10% level, and from there the chain ran parallel to ngspice, because Ceff is reckoned over the estimate's whole window while the chain after the anchor sees almost the whole capacitance. The plan given to the reviewer drives the pin with the chain from the start of the input edge and keeps D(s, Ceff) as IOPATH and window end. One reviewer worked cases in ngspice against a scratch build of that plan (``--handover rest``, the default ``input`` of the built change) and against the landed matched start. No case was less accurate with the plan than with the matched start. The reviewer's cases are in the table below (worst stage delay and sink slew error in %, over both cells, edges, slews and sinks).

=====================================================  ================  ===============
case                                                   chain from input  matched start
=====================================================  ================  ===============
line2k                                                 -0.26 / -0.22     +3.40 / +0.35
line100                                                -0.11 / +0.06     +5.99 / +0.06
short                                                  +0.50 / -0.94     +5.43 / -4.10
line2k and line100 at a 25 ps input                    -0.26 / -0.21     +6.36 / -0.24
line2k and line100 at 20 and 60 ns inputs              +0.79 / +0.67     +0.62 / +0.67
5 kOhm, 0.2 pF, taps 1/20, 1/4 and 1                   +4.82 / -3.78     +15.02 / -4.98
20 kOhm, 0.5 pF, taps 1/20, 1/2 and 1                  +2.37 / -4.37     +11.68 / -5.17
light nets behind sg13g2_buf_8 (50 Ohm to 1 kOhm)      +1.52 / -4.33     +5.59 / -4.47
10 kOhm, 0.1 pF, taps 1/20 and 1, 10 to 100 ps inputs  +7.83 / -18.13    +17.44 / -19.51
2 kOhm, 0.05 pF, taps 1/20 and 1                       +7.07 / -13.94    +13.82 / -14.41
5 kOhm, 0.2 pF at 150 and 200 ns inputs                -7.40 / +3.73     -7.40 / +3.73
1 Ohm, 0.01 pF                                         +6.15 / +5.64     +6.64 / +5.64
=====================================================  ================  ===============

The last four rows miss 5% with either start. Their pins cross within 2.9 ps of ngspice, so the error arises after the pin (the near taps of light resistive nets), in the library's own tables (the 0.01 pF net, where the tables alone are +6.6%) or at the receiver on a 200 ns edge. None of them was a gated line then, and they stood in signoff/pending as a probe row. The 10 kOhm, 2 kOhm and 1 Ohm nets are now nets of the light case, gated in bench r1 (findings W1 and W2 below), and the probe row is gone. The 200 ns input lies beyond twice sg13g2_inv_4's slew index and is refused.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - With the chain from the input's start, pi_swap and ceff_total move no sink time by more than 0.06 ps on line2k, line100, short and the 5 kOhm net, while t50 moves by up to 1.5 ns. Once their entries move to the Ceff rows, no planted fault shows that a stage delay or sink slew row can fail.
     - medium
     - pi_swap and ceff_total are caught by the second Ceff (ceff_delay_error_pct 263.9 and 280.1 for sg13g2_inv_4, 246.1 and 267.2 for sg13g2_buf_8 over the three lines). A new planted fault, drive_weak, scales every stage's DC current by 0.85. The reviewer's scratch build of it put the stage delays of sg13g2_inv_4 at +18.2% on line2k, +17.8% on line100 and +14.4% on short, with the Ceff rows unchanged.
     - The [[fault]] entries pi_swap and ceff_total (spec:r1_inv_4_ceff), pi_swap_ceff and ceff_total_ceff (spec:r1_buf_8_ceff) and drive_weak (spec:r1_inv_4_stage_delay, tests/faults/drive_weak.patch).
   * - U2
     - On a 10 kOhm, 0.1 pF net in 100 segments with a tap at 1/100, the pin crosses 5 to 11 ps before t50 in ngspice and in HopDelay, so every near-tap INTERCONNECT is negative (-2.3 to -5.4 ps). Only the sum of IOPATH and INTERCONNECT is physical, and the sums stay right, but a large negative entry would go unnoticed.
     - low
     - ``hopdelay delay`` reports the number of INTERCONNECT entries below zero and the largest offset of the driver pin's crossing from t50.
     - Design.RowsAndReport and Design.ReportNamesNegativeInterconnectsAndPinOffset. The SDF read back into OpenSTA on such a net comes with roadmap:opensta:sdf_readback.
   * - U3
     - The plan's table of starts mixed in clamped runs. The pi, whole-net and equal-charge matched starts were clamped to the earliest start searched on most arcs of line100 and short (8 of 8 on line100), where the ramp reaches the anchor level long before the input moves and the chain pulls the pin back, so on those lines they gave the figures of the chain from the input's start.
     - low
     - doc/accuracy.rst gives the clamped arcs beside every figure of the comparison. The choice stands on line2k, where the chain from the input's start gave 0.26% against 0.64% to 7.64% for the other starts, which were clamped on 0 to 8 of its 8 arcs.
     - The comparison in doc/accuracy.rst.
   * - U4
     - At the lumped threshold (kLumpedRatio, about 1e-5 Ohm at 0.05 pF) a net moves from the table figures to the chain. For sg13g2_buf_8 falling at a 1 ns input the sink moved from 264.1 ps and 65.1 ps of slew (lumped) to 261.7 ps and 68.4 ps (1e-5 Ohm), against 263.0 ps and 67.3 ps in ngspice, a step of 0.9% in delay and 5.1% in slew.
     - low
     - Not changed here. Both sides stay within 4.3% of ngspice, and the chain is the closer one. Timing a lumped net with the chain into its capacitor, with IOPATH still D(s, y1), would let one model serve every net. It changes the figures of every receiver's output net and comes with the sweep (step 4, roadmap:sweep:full).
     - A unit test at 0 Ohm and 1e-5 Ohm that holds sink time and slew within 1 ps comes with that change.
   * - U5
     - The documents cited "A Decoupling Technique for CMOS Strong-Coupled Structures", Sections 3 and 3.2, for driving the load with the estimate's ramp. In the paper the estimate stands in only for V_o', the copy of the output fed back into the holding inverter, and the output itself is always solved from its own node equation (2).
     - low
     - doc/method.rst says that the estimate gives t50 and the window and that the chain solves the pin from its own node equation, as the paper solves its output. Neither sg13g2_inv_4 nor sg13g2_buf_8 has a feedback stage, so the estimate feeds only IOPATH and the window end.
     - Documents only.

Seventh round
-------------

The characterisation was brought inside its budget by placing each arc's grid within its own range
and point budget (doc/characterization.rst, Grids). One reviewer, given the requirements and the plan,
ran a dense grid of both cells in ngspice, wide slews to 120 ns, a Python copy of the placement, every
midpoint of the placed grids, the kit's 7 by 7 index and ``hopdelay delay`` on copies of line100 with
three libraries (findings V1 to V9). The plan then had sg13g2_buf_8's slews end at 6.5 ns and a budget
of 88 points for both cells. The reviewer did not run signoff and did not examine the ccache builds.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - 88 points can't hold sg13g2_inv_4. At the reviewer's placed 8 by 11 grid, 18 of 227 midpoints exceeded 5% or 2 ps, the worst cell_rise at 5.063 ns and 0.8776 pF (2.2017 ns against 2.3375 ns in ngspice, 5.8%). Placed in signoff's own units the worst dense point was 1.26 times 5% or 2 ps at 88 points and 0.83 at 110.
     - high
     - Each arc has its own budget in decks/grids/ranges.toml. sg13g2_inv_4 has 120 points (10 by 12, worst candidate 1.44 times 3% or 1 ps) and sg13g2_buf_8 88 (11 by 8, 0.69 times). The 3% or 1 ps allowance still guides the placement, and signoff's arcs check decides. At 100 points it found 4.4% between points, and at 120 points its worst between point is -3.35% (cell_rise at 6 ns and 2.8 pF).
     - Signoff's arcs check in every CI run. The midpoint counts in the grid files' headers, and own:grids:sg13g2_inv_4 in signoff/pending for the midpoints above 3%.
   * - V2
     - The narrowed slew range stops HopDelay on slower inputs. line100 with a 30 ns input transition on in_inv4_1 timed with the 200 ns grids, and with a grid ending at 12 ns it stopped beyond twice the last index. Between 12 and 24 ns the tables extrapolate, 34% off ngspice at 20 ns and 7.3 fF. The weak cells of step 3 give edges of 79 ns to 120 ns.
     - high
     - Every input pin carries ``max_transition`` at the top of its slew index, so OpenSTA reports a slower input as a slew violation. HopDelay counts extrapolated look-ups in its report and stops beyond twice the index, as before. A slew range reaches the largest sink slew of any case whichever cell drives it, and the weak cells' cases will widen every range to their edges when they arrive.
     - LibertyWriter.SiValuesInLibraryUnits and LibertyWriter.MaxTransitionReadsBackInSeconds. A case with a weak driver into sg13g2_inv_4 comes with step 3 (roadmap:cells rows in signoff/pending). HopDelay does not report a max_transition violation by name.
   * - V3
     - A mixed design extrapolates with today's two cells. On line100 with sg13g2_inv_4 driving sg13g2_buf_8 receivers, the receivers see a rising input of 10.27 ns against a 6.5 ns end, and the rising IOPATH was 653.2 ps against 622.6 ps in ngspice (4.9% high).
     - medium
     - sg13g2_buf_8's slews reach 12 ns like sg13g2_inv_4's.
     - CommittedLibrary.MixedReceiversOnLine100StayInsideTheIndex times line100 with the receivers swapped for the other cell on the committed library and requires no extrapolated look-up (16 with the 6.5 ns end).
   * - V4
     - The cost of a point was measured on the two simplest cells, 0.136 s of one core up to 12 ns and 0.171 s up to 120 ns for sg13g2_inv_4 (about 0.25 s in the 15 ns to 120 ns band alone). The weak cells hold 34 of the 36 state arcs, have 6 to 12 devices and must reach 120 ns.
     - medium
     - Not changed here. The budget table of doc/characterization.rst projects the six cells at the cost measured in CI and at the 0.38 s of the plan, and it is measured again when the weak cells are characterised (step 3).
     - The time of each library in every CI log.
   * - V5
     - The alternation of the two exact programmes settles where one interval holds the worst error. For sg13g2_inv_4 at 88 points the 8 by 11 split reached 1.28 times 5% or 2 ps from one start and 1.17 from the best of 15 random starts.
     - medium
     - Each split starts twice, from the slews chosen against every load and from loads spread evenly over the candidates, and keeps the better. A second objective for ties was not built.
     - Placement.ThreeByThreeEqualsTheBestOfEverySubset and Placement.SlewChoiceEqualsTheBestOfEverySubset.
   * - V6
     - Bench r1's stage delays and sink slews do not depend on the tables, so its 1% guard does not see them. The SDF IOPATH, the table's delay at Ceff, moved by 2.44% on short for sg13g2_inv_4 rising at a 1 ns input and 0.2946 pF with the reviewer's grids.
     - medium
     - Not changed. IOPATH is a table look-up, and its error is the grid's, which the midpoint check measures. With the committed grids IOPATH moved by at most 1.57% (short, sg13g2_inv_4 rising at 1 ns, 610.7 ps to 601.1 ps) and r1's ungated interconnect_error_pct of sg13g2_inv_4 from 12.21 to 22.94, because that INTERCONNECT is 32 ps (doc/accuracy.rst).
     - r1's printed iopath_error_pct and interconnect_error_pct.
   * - V7
     - An interval between two neighbouring candidates holds no candidate, so the placement counts it as free of error. It happened once at 210 points and twice at 88 in the reviewer's runs.
     - low
     - Not changed. Every midpoint of the placed grid is run, and the midpoint count is reported with the grid.
     - The midpoint counts in the grid files' headers.
   * - V8
     - The kit's index lies inside both ranges, so the kit comparison does not extrapolate, but the 1 ps floor allows 9.4% at 0.0186 ns and 1 fF (13.6 ps against 15.0 ps for cell_rise of the reviewer's grid), and the reviewer's median for sg13g2_inv_4 rose from 6.42% to 7.18%.
     - low
     - Not changed. Signoff's median over both cells is 7.54% with the committed grids against 8.59% before.
     - Signoff's reference check at every corner that has a library.
   * - V9
     - The ranges come from the CI sample, whose inputs are 0.1 ns and 1 ns and whose receivers drive 0.01 pF. The sweep and the chains are not written yet.
     - low
     - The ranges are derived again from tests/cases/sweep.list and the chain lists when they exist.
     - ``hopdelay cases --lib`` over those lists, with step 4 (roadmap:sweep:full) and step 6 (roadmap:chains:r2).

Review of the third plan
------------------------

The plan was changed after the stage models, the chain from the input's start and the per-arc grids landed: capacitances taken where a stage switches, a light case, the linear driver gated against a second simulation, ranges that grow to the weak cells' edges, a fixed CI sample and the order of step 3. One reviewer who had no part in it read the requirements and the changed plan and worked cases with ngspice on the kit (findings W1 to W5). W1 and W2 are covered by the receivers in the transient and the light case. W3 to W5 belong to later steps, whose rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - 10 kOhm, 0.1 pF in 40 segments, sg13g2_inv_4 driving sg13g2_inv_4 receivers (10 fF each) at 1/20 and the far end, falling output, 10 ps input. With real receivers the 1/20 tap's slew is 78.97 ps, and with each receiver replaced by its 12.66 fF fall_capacitance, as HopDelay loaded a sink, 64.30 ps (-18.6%). The pin moves by 1 to 2 ps, so mending the driver's capacitances alone can't close the light-net misses.
     - high
     - Each sink is loaded in the transient by its receiver's first stage: the Miller capacitance to the stage's node, that node's DC current and capacitance, and the pin's Liberty capacitance less twice the Miller share to ground (doc/method.rst, Receivers). The Liberty capacitance stays in the moments and Ceff.
     - The w1 net of the light case in the r1 rows (sg13g2_inv_4 at its 1/20 tap within -2.6% in stage delay and -2.3% in slew at commit 8616b58, against +7.83% and -18.22% before). ReceiverSpice.W1TapsAgainstASecondSimulation (HopDelay's taps against ngspice with the same behavioural receivers, within 0.01 ps). Receiver.IdleStageIsTheCapacitiveDivider, Receiver.StiffFollowerIsTheLibertyCapacitance, Receiver.FollowerLagSlowsThePinBetweenTheTwoBounds, ReceiverLoad.* and DesignReceivers.*.
   * - W2
     - The r1 rows held line2k, line100 and short, the lines on which the start and the capacitances were chosen, while nets that the method had not seen missed (the sixth round's 10 kOhm net by 18%) and stood on the list as a probe row with CI green.
     - high
     - A light case of such nets is committed and gated in r1, and the probe row has left the list. A net that the method had not seen and that misses becomes a net of a gated case, as r1k45 did (sg13g2_buf_8 at -6.4% in slew on the 50 nets before this change).
     - tests/cases/light.toml in the r1 rows of every signoff run. benches/unseen.py draws nets with a new seed at each review and scores them against the same gate; with seed 20261220, 30 nets and both cells, all 60 pairs were within 5% (doc/accuracy.rst).
   * - W3
     - The budget booked 30 minutes for three libraries against its own projection of 13.5 minutes each, 40.5 minutes, and CI about 58.5 minutes, 1.5 minutes from the limit.
     - high
     - A fixed CI sample from step 3 on (every cell and arc, each arc's slowest state and the states that cases use), about 5 minutes a library. The whole libraries are characterised and signed off at release.
     - The CI log's timing of each library on two cores, with step 3 (roadmap:cells rows in signoff/pending).
   * - W4
     - A sampled library held by the same [[rebuilt]] entry as the whole one fails either at release or at every landing, and its default groups would come from a subset of states.
     - medium
     - The sample has its own library name, configuration and committed copy, and the whole library keeps signoff/hopdelay.toml. No failed characterisation is replaced by a committed library.
     - ``signoff run`` of both configurations, with step 3 (roadmap:cells rows).
   * - W5
     - One set of ranges to 120 ns does not hold at the slow corner. Into line100, sg13g2_a221oi_1 rising gives 186.7 ns and sg13g2_nand3_1 falling 129.6 ns at mos_ss, 1.08 V, 125 C, and a second sg13g2_a221oi_1 stage fed by the typical 120 ns edge gives 123.0 ns (190.4 ns at slow).
     - medium
     - Ranges are set for each corner from its own cases and chains with a 10% margin, and the slow library is budgeted at its range.
     - ``hopdelay cases --lib`` on every corner's library, with step 7 (the liberty slow and fast rows in signoff/pending).

Eighth round
------------

The plan for light loads put every receiver's first stage into the transient (its pin's Liberty capacitance less twice its Miller share to ground, the Miller capacitance to its node, the node's DC current and capacitance), took every Miller and node capacitance at the stage's switching bias, and gated a light case. One reviewer, given the requirements and the plan, built the plan's models as behavioural sources in ngspice from the library's own tables and ran them against the transistor cells on the light nets, the three lines and own-load playbacks. These runs tested the plan's model, not HopDelay's solver. The library was rebuilt at the switching bias during the review, and the reviewer's own figures at that bias matched it to four digits.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - If the stage delay were D(s, Ceff) plus the transient's pin-to-sink time, the r1 and lumped nets would keep the fixed receiver capacitance in their delay, because their pin and sink are nearly one node and Ceff holds the Liberty figure. With each receiver replaced by its pin capacitance the transistor driver's sink on r1 came +5.75% to +7.02% late (sg13g2_inv_4, 0.01 to 4 ns), and on lumped +5.56% and +6.36% at 0.01 ns. The table itself is right for the load it is given (23.59 ps against 23.62 ps in ngspice with that load).
     - high
     - None needed for the gated figures. HopDelay's stage delay is the sink's crossing in the transient, with its receivers, and does not pass through D(s, Ceff). IOPATH is the table's D(s, Ceff) with the Liberty capacitance and is not gated, because the split between IOPATH and INTERCONNECT is a convention (on light's r1 net IOPATH reads +6.8% against the pin, INTERCONNECT -3 ps).
     - The r1 and lumped nets of the light case in the r1 rows (sg13g2_inv_4 stage delay within -2.41% at commit 8616b58).
   * - X2
     - A one-stage receiver's node was loaded by its output net lumped. With each sg13g2_inv_4 receiver of W1 driving 10 kOhm and 0.1 pF in 20 sections, the lumped load put the 1/20 tap's slew -12.05% off at 0.01 ns (71.54 ps in ngspice) and r1's far end -6.88% at 1 ns, while the pi model of that net was within +0.45% and -1.58%. No net of the light case had a receiver driving a wire.
     - high
     - A one-stage receiver's node drives the O'Brien-Savarino pi model of its output net (C1 at the node, R and C2 behind it, the far node eliminated exactly in each step). The case format takes a wire behind the receivers, and the light case has w1wire and r1wire.
     - The w1wire and r1wire nets of the light case in the r1 rows: sg13g2_inv_4's worst sink slew +2.12% and -2.91% at commit abf6f6f, against -11.75% and -7.36% with the wire lumped at commit 3654ae0. ReceiverSpice.W1WithWiresBehindTheReceiversAgainstASecondSimulation, Receiver.WireBetweenItsBounds and ReceiverLoad.ResistiveOutputNetGoesBehindItsWire.
   * - X3
     - "One receiver's pin current compared at one point" was not named, and an instant of pin current is not a sound check. At W1's 1/20 tap the plan's model was -1.4% at the tap's 50% point, -8.7% at its 80% point and +7.1% at the peak, against +15% at 50% for the pin capacitance alone, while the total pin charge is equal by construction. The tap's slew separates the models: -2.60% for the plan, -18.6% for the pin capacitance alone, +13.24% with the Miller share doubled and -10.65% with it halved.
     - medium
     - The second simulation is W1's tap crossing and slew, HopDelay against ngspice with the same behavioural receivers, and a copy with the Miller share doubled must miss. W1 is also driven by sg13g2_buf_8 into sg13g2_buf_8 receivers in the light case, for the node of a receiver of two stages.
     - ReceiverSpice.W1TapsAgainstASecondSimulation (the doubled copy at +24.7%, at commit 7ed26e0), and the w1 net of the light case in the r1 rows for both cells.
   * - X4
     - The plan's fallback for the capacitances, their mean along the DC transfer curve, fails the own-load playback it was meant to rescue. sg13g2_buf_8 into 9.4 fF at 1 ns gave +5.37% falling and +3.57% rising in slew with it (last-stage Miller 6.372 fF), against +2.11% and +0.64% at the single switching bias (6.027 fF) and +5.95% and +7.44% with the rail-held values.
     - low
     - The fallback was not built. The single switching bias is the definition (doc/characterization.rst).
     - Cells/Playback.StageModelsAgainstTransistors ("sg13g2_buf_8"), within 5% at 1 ns on both edges.
   * - X5
     - The receiver's split of its pin capacitance and its node's starting rail assume an inverting first stage, and a stage marked ``is_inverting : false`` would have been read without a word (found by reading, not run).
     - low
     - The Liberty reader refuses a stage group with ``is_inverting`` other than true, with file and line. Every chain of HopDelay alternates its edges stage by stage.
     - LibertyReader.NonInvertingStageIsRefused.

Parts of the plan held in the reviewer's runs. The capacitances at the switching bias (sg13g2_inv_4 Miller 3.143 fF, 5.8% below the overlap by hand) agreed with the charge step within 0.1% for pushes of 1 to 100 ps and settling times of 10 ps to 1 ns. The charge step measures the same quantity at the same bias, so it can't catch a wrong bias or a swapped edge, and at the switching bias rise equals fall for sg13g2_inv_4 and sg13g2_buf_8's last stage. The bias itself is held against ngspice's own transfer curve by StageCapacitance.SwitchingBiasAgainstTheTransferCurve, for sg13g2_inv_4 only. The pin's share to ground is positive (6.37 fF for sg13g2_inv_4, 4.84 fF for sg13g2_buf_8). With the plan's driver and receivers every row of the first four light nets, both cells, both edges, 0.01 to 4 ns and every tap, was within 5% (worst delay -2.53%, worst slew +2.76%), sg13g2_buf_8 receivers with the next stage's Miller held within 1.45%, and short, line2k and line100 within 0.98%. The behavioural sg13g2_inv_4 driver runs about -2% in delay at 0.01 to 0.03 ns on every light net, which uses half the budget, as HopDelay's own figures show too.

Ninth round
-----------

The plan for the lumped threshold (U4) kept Ceff = y1 and IOPATH = D(s, y1) on a lumped net and timed
its sinks with the same transient as any other net, the chain driving the net's one node with its
receivers' first stages on it. Only a driver or a receiver without stage models would keep the table
figures. A lumped net was to join the light case, gated in bench r1, and a unit test was to hold a net
just below the threshold against one just above. One reviewer, given the requirements and the plan,
built the plan in a scratch copy of commit 9578483 with probe switches and ran it against the tree,
against ngspice and against OpenSTA 3.1.0.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The plan's lumped light net (1e-7 Ohm and 0.05 pF in four segments) has no reference. ngspice ran
       sg13g2_inv_4's session for 16.5 CPU-minutes without a result, and one point alone failed its
       operating point at 1e-6 Ohm in total and below, while 1 mOhm took 8.4 s for all 16 points.
       HopDelay lumps that line below 1.4e-6 to 2.2e-5 Ohm, depending on the arc.
     - high
     - A case line may have no resistance. It is then one segment whose capacitance sits at the driver
       pin, its SPEF has no ``*RES`` section and the reference deck joins each tap to the driver pin by
       a 0 V source. The light case has r0, 0.05 pF without resistance.
     - Cases.LineWithoutResistance, Reference.DeckJoinsTheTapsOfALineWithoutResistance, and light's r0
       in the r1 rows.
   * - Y2
     - The threshold scales with the driver's table transition, which spans a factor of 15 over the
       arcs, so one fixed "just below" and "just above" resistance compares lumped with lumped on some
       of them. At 8.8e-6 Ohm one net was simulated on its falling edge and taken from the tables on its
       rising edge.
     - medium
     - The test takes the resistance of each arc from its own threshold, at 0.99 and 1.01 of it, asserts
       the lumped flag on each side and adds a net without any resistor. Both edges of a net now take
       the same path, so a net lumped on one edge only needs no rule of its own.
     - LumpedThreshold.NoStepAcrossItWithTheCommittedLibrary.
   * - Y3
     - With a receiver without stage models, a lumped net took the table figures and the same net just
       above the threshold stopped with an error. Its other sinks moved by +4.40 ps (+9.4%) when such a
       receiver was added.
     - medium
     - On a lumped net such a receiver is loaded in the transient by its fixed Liberty capacitance and
       named in the delay report. A resistive net still refuses it, so the step is now between figures
       and an error. Only a driver without stage models leaves a lumped net to the tables.
     - DesignReceivers.ReceiverWithoutStagesFailsOnlyOnASimulatedNet and
       DesignEdges.LumpedNetWithoutStageModelsTakesItsOwnEdgesTables.
   * - Y4
     - 3200 arcs on nets without resistance took 0.18 s from the tables and 184 s in the transient,
       62% of it in copying the DC table on every look-up.
     - medium
     - The DC look-up reads the table in place (commit 1db3933, 20 s to 2.4 s for the four cases), and a
       net without sinks, such as a receiver's output net in the cases, is not simulated.
     - The committed cases' run times in doc/accuracy.rst.
   * - Y5
     - On a 1 fF net without resistance, an sg13g2_inv_4 receiver driving 10 fF, sg13g2_inv_4 rising at
       a 12 ns input came 5.1% early in stage delay (154.37 ps in ngspice), and 3.7% at 8 ns. The table
       figures missed by up to 8.7%. The light case stops at 4 ns and 0.05 pF, so no gated case held it.
     - medium
     - An ngspice decomposition put 7.5 ps of the 8 ps in the receiver: its pin's share towards its node is
       4.3 fF while the node sits at its rail, against 3.14 fF at the switching bias. Each first stage
       now carries a pin charge table Q(V_pin, V_r), and the pin's current is its change along the edge
       (doc/method.rst, Receivers). sg13g2_inv_4 rising at 12 ns then came +0.09% (``hopdelay delay``
       of commit 7cfbc8e against ``hopdelay reference`` of commit e097a07). The light case has net
       tiny, 1 fF without resistance at 0.01, 8 and 12 ns.
     - Light's tiny net in the r1 rows, StageCapacitance.PinChargeAgainstTheSmallSignalRun and
       Receiver.LinearPinChargeIsTheCapacitorForm.
   * - Y6
     - A receiver's output net with a tiny resistance is a wire in its pi model, and the far node's terms
       in each step cancelled as the wire's conductance grew. At 1e-13 Ohm the driven net's sink moved by
       3.7% in slew, and from 1e-14 Ohm the transient ran out of steps.
     - low
     - The far node's terms are written as g far / (far + g), with nothing left to cancel.
     - Receiver.WireBetweenItsBounds, a femto-ohm wire against the same capacitance joined to the node
       within 0.01%.
   * - Y7
     - On nets without resistance INTERCONNECT ranged from -19.6 ps to +7.4 ps, and 1252 of 1600 entries
       were negative. OpenSTA 3.1.0 read them and summed them correctly. A gate-level simulator that
       clamps negative delays to zero would give back D(s, y1) (reasoned, not run).
     - low
     - doc/method.rst states that only the sum of IOPATH and INTERCONNECT is timed, and the delay
       report counts negative entries as before.
     - CommittedLibrary.LightCaseSinksFollowTheirInputs, every sink of the light case after its input's
       threshold.
   * - Y8
     - A SPEF net without resistors but with capacitance on inner nodes is 62.7 fF to HopDelay, which
       joins every node, and 12.7 fF to OpenSTA 3.1.0, which counts only the pins' capacitance.
     - low
     - The cases write a net without resistance with its capacitance at the driver pin, and
       doc/method.rst states HopDelay's rule.
     - Cases.LineWithoutResistance.
   * - Y9
     - The light case's net named lumped (50 Ohm, 0.02 pF) is not lumped.
     - low
     - It is r50.
     - Cases.CommittedLightCaseMatchesTheGenerator.

The reviewer found no fault in the continuity itself. The one node and the tree agreed within 0.0004%
from no resistance to 1 mOhm on the 0.05 pF line, both cells, both edges and 0.01 to 4 ns, and within
0.37% at 10 Ohm. HopDelay's transient showed no ringing or drift at tiny resistances. Against ngspice
(1 mOhm in the deck) the plan was within 2.49% in delay and 2.41% in slew on that line, where the table
figures missed the slew gate (sg13g2_inv_4 rising at 1 ns, 242.96 ps against 256.33 ps).

Tenth round
-----------

The receivers' pin charge table (finding Y5) was built before its review. One reviewer, given the
requirement and the model as built, ran it in a scratch copy of commit ba1ba30 against ngspice, with a
probe that set the reference's maximum step and a copy of the library without the tables.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - The reference's maximum step was the least of 20 ps and the input ramp over 33, so it followed
       the input slew alone. sg13g2_buf_8 on a 1 Ohm, 0.01 pF net at a 0.4 ns input has sink edges of
       about 35 ps, and the reference deck gave slews of 39.63 ps and 39.44 ps at that step against
       34.66 ps and 34.25 ps at 1 ps and at 0.25 ps. The gated worst sink slew of bench r1, sg13g2_buf_8
       rising on light's r1 net at 1 ns, read 55.2 ps against 58.1 ps, and 55.2 ps against 55.0 ps at
       1 ps. The 4.91 of r1_buf_8_sink_slew measured the reference's own error.
     - high
     - The step also takes 25 points on the fastest output edge, the shorter of the driver's rise and
       fall table transitions at the net's total capacitance for that input slew (doc/reference.rst).
       light's r1 net is driven at 0.4 ns as well.
     - ReferenceStep.QuarterStepMovesNoFigure (a quarter of the step moves light's r1 by under 0.5%,
       and the ramp's 20 ps step by over 5%) and the step's own tests in tests/unit/reference_test.cpp.
   * - Z2
     - Nothing gated the pin charge table. With the tables removed from a copy of the library, only the
       1 fF net at 12 ns failed (-5.38%), and that net was a scratch probe. No gated point lay above 4 ns
       or between 0.03 and 1 ns on a light net.
     - medium
     - The probe is light's net tiny (0.01, 8 and 12 ns), r1 takes 0.4 ns, and the fault
       pin_charge_dropped, which leaves every receiver in the capacitor form, must fail
       r1_inv_4_stage_delay.
     - The fault pin_charge_dropped in signoff.
   * - Z3
     - The characterisation budget was projected at 54 to 61 minutes of CI without the pin sessions
       (about 3 core-seconds for each first stage, 5.4 core-minutes over three corners) and without the
       light case's reference and signoff runs (reasoned from doc/characterization.rst).
     - medium
     - Not changed here. The CI time of this change is in doc/accuracy.rst, and the budget stays to be
       settled when the cells of step 3 are placed.
     - None.
   * - Z4
     - A first stage without a pin charge table falls back to the capacitor form without a word. The
       delay report was the same with and without the tables apart from its look-up count.
     - low
     - The delay report counts the receivers without a pin charge table.
     - DesignReceivers.CountedInTheReport and CommittedLibrary.LightCaseSinksFollowTheirInputs (none on
       the committed library).
   * - Z5
     - The Liberty reader does not repeat the characterisation's checks of the table: its charge over
       the swing against the pin capacitance, its index, and a positive slope along the pin (reasoned).
     - low
     - Not changed here. The characterisation holds the first two before it writes the table.
     - None.
   * - Z6
     - For sg13g2_buf_8 neither the constant Miller capacitance on the node's side nor the look-ups
       beyond the table's index were examined (reasoned).
     - low
     - Not changed here.
     - None.

The table itself held. The pin current integrated from (0 V, 1.2 V) to (1.2 V, 0 V) along four paths,
one of them 10 ns long, gave 15.190 fC to 15.194 fC against 15.1906 fC from the table, so the charge has
no path dependence at this resolution. Its slopes are positive and smooth over the whole index, and the
gate leakage (72 pA to 86 pA) adds about 1e-4 fC.

Eleventh round
--------------

The speed work of ``make bench`` (doc/performance.rst) changed the transient's look-ups and node solves, the matched hand-over's search, the SPEF reader and the order in which arcs are timed. One reviewer, given the requirements and the plan, read the code of the three branches that built it and ran scratch copies of them (one built with ThreadSanitizer) against the CSVs of commit eab2d34 on the four cases with every hand-over, on the 1,000-stage chain and on the 36-net sweep case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - A Newton loop that tests its bounds before convergence reads a step that lands on the root, and so
       on a bound, as leaving the bracket. On light, 374,734 of 1.69 M solves then searched a full
       bracket, and the iterations rose to 10.9 M against 5.16 M with the earlier finite differences.
     - low
     - The built solve tests convergence first. It takes 1.53 iterations a solve on the chain and no
       bracket search.
     - NodeSolve.HealthyStepTakesTwoLookUps and NodeSolve.NewtonThatLeavesItsBoundsFallsBackToTheBracket.
   * - K2
     - A slope 2 or 3 times too steep keeps every figure of the four cases within 0.001 ps and only
       doubles the iterations, and a slope half as steep fails line2k, line100 and light by
       non-convergence, so the figures cannot show a slope fault.
     - medium
     - The tests compare the slopes with values worked from the four corners of the bilinear patch.
     - VoltageSurface.OffGridInBothAxes, LastPatchOnBothAxes and
       GridLineTakesThePatchAboveAndTheLastValueThePatchBelow, on a table whose four corners differ.
   * - K3
     - A DC current table that rises with the output voltage steeper than the step's diagonal would
       give a node several roots, and Newton from the guess and a bracket could settle on different ones.
       No patch of the own library rises (3 tables of 53 by 36 patches).
     - low (latent)
     - Not changed here.
     - None.
   * - K4
     - The lumped crossing is U-shaped in the hand-over time, because a start long before the input lets
       the pin relax to its rail. On line100 d_inv4_1 falling it changes sign five times, and plain
       Illinois between the bracket's ends gave t_h = -23,639 ps against the bisection's 1,440.6 ps,
       which moved line100's matched figures by 221.2 ps. line2k alone did not move.
     - high
     - The search comes in from t50 and uses the early end only once a trial has crossed by t50.
       It agreed with the bisection within 1.7e-5 ps on the four cases and 5.0e-5 ps on the 324
       unclamped searches of the sweep. Every case and hand-over is compared with eab2d34.
     - MatchedHandover.StartsLongBeforeTheInputDoNotDrawTheSearch and
       SecantFindsTheBisectionsStartInAFewTransients.
   * - K5
     - A clamped matched search can have an answer. The clamp is taken when the earliest start crosses
       after t50, but because of the U shape every clamped search on line2k, line100 and short, and 31
       of 63 on light, has later starts that cross before t50. line2k d_buf8_0p1 falling is clamped to
       -710.8 ps while a start at 122.0 ps matches. Taking those starts would move matched sink delays by
       up to 30.0 ps on line2k and 203.2 ps on line100.
     - medium (``--handover matched`` only, from before this change)
     - Not changed here, so that the matched figures stay those of eab2d34. The default hand-over at the
       input's start has no search.
     - None.
   * - K6
     - Below about 1e-3 ps the lumped crossing steps with the time grid. On light d_r2k_inv4_0p03 rising
       the search and the bisection stop on different sign changes, 1.06e-3 ps apart, ten times the
       search's 1e-16 s. The figures move by at most 0.001 ps.
     - low
     - Stated in doc/method.rst. The search's own tolerance stays 1e-16 s.
     - The matched runs of the four cases against eab2d34.
   * - K7
     - An error test whose two failures both come at once cannot tell the first failure in the serial
       order from the first in time. line2k with ``--max-steps 1000`` and in_buf8_1 at 30 ns fails
       w_inv4_0p1 after about 1,000 steps and d_buf8_1 at once.
     - medium
     - The pool reports the first failure in the serial order.
     - tests/dcalc/jobs_test.sh (a slow first failure ahead of a quick later one) and
       Jobs.FirstErrorInTheSerialOrderIsReported.
   * - K8
     - Every finished task woke every idle worker. On the 1,000-stage chain 64 threads took 6.14 s
       against 5.75 s on one thread.
     - medium
     - A new task wakes one idle worker, the one that went idle last.
     - The bench's row of all cores against one thread.
   * - K9
     - ``--jobs`` started one thread per task up to the request, so ``--jobs 100000`` on the 10,000-stage
       chain would start 20,000 threads, and an allocation failing in a worker outside its task would
       end the program (read in the code).
     - low
     - Requests are cut at four threads a core, and a worker's own failure stops the pool and is
       reported.
     - tests/dcalc/jobs_test.sh (``--jobs 100000`` gives the output of one thread). The failing
       allocation has no test.
   * - K10
     - The default of all cores reached every make target and test that runs ``hopdelay delay``.
     - low
     - The Makefile passes ``JOBS`` and the tests and benches that do not test threads pass ``--jobs 1``.
     - None.
   * - K11
     - The bench's first plan timed each tool once with its start included. OpenSTA's start is 0.08 s
       and 34 MB, a quarter of its run at 1,000 stages, one read_spef took 1.33 s and then 1.08 s, and
       OpenSTA ran on one thread against HopDelay on all.
     - medium
     - The bench takes the median of three runs, prints the cost of a stage beyond a one-stage chain,
       and runs OpenSTA with ``-threads`` beside.
     - tests/bench/bench_test.sh.
   * - K12
     - The goal of OpenSTA's time a stage cannot be met by this plan. At 1/256 of the supply a step the
       chain takes about 333 steps an edge, and parity needs about 0.4 us a step against 1.3 us.
       Threads give at most a factor of 2 on a chain.
     - medium
     - The miss stands in signoff/pending with its ratios.
     - ``make bench``.
