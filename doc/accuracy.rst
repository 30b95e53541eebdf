Accuracy
========

Every figure below names the run that made it. Errors are 100 (HopDelay - ngspice) / max(\|ngspice\|, 40 ps), which is the bound "5% or 2 ps, whichever is larger" expressed as a percentage of 5. The ngspice reference is the transistor-level run of ``hopdelay reference`` on the same 20-segment network as the SPEF, with the kit's cell netlists at the typical corner.

Bench r1
--------

Bench r1 runs every driver cell on line2k, line100, short and light. Every sink is loaded in the transient by its receiver's first stage (doc/method.rst, Receivers), whose pin takes its current from the stage's pin charge table since commit 7cfbc8e. Every Miller and node capacitance is taken at the stage's switching bias (doc/characterization.rst), every DC table lies on the 53 by 37 index since commit 68c4aeb, and a lumped net is simulated as one node since commit 897a4c9. The reference's time step also follows the driver's fastest output edge since commit ee751cc (Reference time step below). The figures below come from ``make delay reference compare JOBS=4`` at commit 6e80a14 on this machine (eight cores), with build/lib/typ/hopdelay_typ.lib from ``make lib`` equal to liberty/hopdelay_typ.lib. Each entry is the signed worst error of its case, cell and output edge, over every input slew and tap.

=======  ==============  =====  ===========  =========  ======  ============
case     cell            edge   stage delay  sink slew  iopath  interconnect
=======  ==============  =====  ===========  =========  ======  ============
line2k   sg13g2_inv_4    fall   -0.02        +0.07      +2.41   -1.11
line2k   sg13g2_inv_4    rise   +0.01        +0.05      -9.02   +5.56
line2k   sg13g2_buf_8    fall   +0.33        +0.06      +31.79  -9.47
line2k   sg13g2_buf_8    rise   +0.29        +0.05      +23.50  -6.96
line100  sg13g2_inv_4    fall   -0.12        +0.06      -0.47   +10.20
line100  sg13g2_inv_4    rise   -0.10        +0.07      -0.28   +6.81
line100  sg13g2_buf_8    fall   +0.13        +0.06      -1.72   +21.47
line100  sg13g2_buf_8    rise   +0.12        +0.06      -1.01   +14.76
short    sg13g2_inv_4    fall   -0.66        +0.17      -1.26   +14.56
short    sg13g2_inv_4    rise   -0.40        +0.05      -1.27   +16.23
short    sg13g2_buf_8    fall   +1.01        +0.62      -2.87   +26.76
short    sg13g2_buf_8    rise   +0.98        +0.18      -2.04   +23.39
light    sg13g2_inv_4    fall   -2.96        +1.26      +30.63  +89.59
light    sg13g2_inv_4    rise   -2.69        -3.09      +33.78  +101.25
light    sg13g2_buf_8    fall   -1.61        +2.95      +10.66  +44.09
light    sg13g2_buf_8    rise   +1.18        -2.34      +13.74  +53.14
=======  ==============  =====  ===========  =========  ======  ============

``hopdelay compare --cells`` over the four cases of that run gave 2.9575 (sg13g2_inv_4 stage delay), 3.0850 (sg13g2_inv_4 sink slew), 1.6098 (sg13g2_buf_8 stage delay) and 2.9515 (sg13g2_buf_8 sink slew), all against a gate of 5. Before the reference's step followed the output edge, the same figures at commit ba1ba30 were 2.9575, 3.0850, 1.3227 and 4.9069, and at commit abf6f6f 3.0675, 2.9125, 1.1545 and 4.4576. sg13g2_buf_8's worst sink slew then lay on light's r1 net at a 1 ns input, 55.2 ps against 58.1 ps, and against a converged reference it is +0.39%. The stage delays of sg13g2_inv_4 on light lie 1 ps to 1.2 ps early at fast inputs, up to -2.96% of the 40 ps floor.

The two changes were also run one at a time, each on this machine with ``make delay reference compare`` or the same commands on scratch copies of light's first four nets. Each entry is the worst magnitude over the three lines, then over those four light nets.

========================================  ============  ============  ============  ============
run                                       sg13g2_inv_4  sg13g2_inv_4  sg13g2_buf_8  sg13g2_buf_8
                                          stage delay   sink slew     stage delay   sink slew
========================================  ============  ============  ============  ============
fixed pins, rail-held (083336c, dc99f45)  0.50, 7.83    0.94, 18.22   0.18, 3.14    0.57, 9.11
receivers, rail-held (6a1e048)            0.57, 2.36    0.37, 1.56    0.62, 2.42    0.78, 7.36
fixed pins, switching bias (96971fc)      0.27          1.00          1.13          1.07
receivers, switching bias (8616b58)       0.60, 2.57    0.33, 2.30    0.88, 1.15    0.24, 4.46
========================================  ============  ============  ============  ============

A fixed pin is the receiver pin's Liberty capacitance, and rail-held names the capacitances before commit 0ada9ac. The capacitances at the switching bias with fixed pins were not run on the light nets.

The receivers close the misses of sg13g2_inv_4 on light, and the capacitances at the switching bias close those of sg13g2_buf_8, whose slews on light are up to 7.36% wide with its receivers but rail-held capacitances (1 Ohm net, 4 ns input, 127.4 ps against 118.7 ps). Before both changes the CI run of commit 7cfc185, restricted to two cores, gave the following on the three lines. Its signoff run had ``make compare``'s worst figures.

=======  ==============  =====  ===========  =========  ======  ============
line     cell            edge   stage delay  sink slew  iopath  interconnect
=======  ==============  =====  ===========  =========  ======  ============
line2k   sg13g2_inv_4    fall   -0.26        -0.11      +2.41   +1.24
line2k   sg13g2_inv_4    rise   -0.25        -0.22      -9.02   +5.78
line2k   sg13g2_buf_8    fall   +0.18        +0.14      +31.79  -9.27
line2k   sg13g2_buf_8    rise   +0.13        -0.18      +23.50  -6.79
line100  sg13g2_inv_4    fall   -0.11        +0.01      -0.47   +12.24
line100  sg13g2_inv_4    rise   -0.08        +0.02      -0.28   +9.17
line100  sg13g2_buf_8    fall   +0.05        +0.06      -1.72   +20.21
line100  sg13g2_buf_8    rise   +0.07        +0.04      -1.01   +15.60
short    sg13g2_inv_4    fall   +0.23        -0.94      -1.25   +21.02
short    sg13g2_inv_4    rise   +0.50        -0.82      -1.26   +22.94
short    sg13g2_buf_8    fall   -0.18        -0.08      -2.87   +16.61
short    sg13g2_buf_8    rise   +0.09        -0.57      -2.04   +15.17
=======  ==============  =====  ===========  =========  ======  ============

The stage delay runs from the driver input's 50% crossing to the sink's 50% crossing, and the sink slew is its 20% to 80% time. Both are gated at 5 by the spec rows r1_inv_4_stage_delay (0.4987 in the signoff run of commit 7cfc185), r1_inv_4_sink_slew (0.9354), r1_buf_8_stage_delay (0.1801) and r1_buf_8_sink_slew (0.5682). IOPATH is D(s, Ceff) against the driver pin's own 50% crossing in ngspice, and INTERCONNECT is the sink crossing minus t50 against the pin-to-sink time in ngspice. Their split is a convention, so they are printed and not gated. On line2k the real pin of sg13g2_buf_8 crosses 54 to 64 ps before D(s, Ceff), which is why its IOPATH error is large while the sums agree within 0.2%. Before this change the same bench on line2k alone gave 3.40% (sg13g2_inv_4) and 2.77% (sg13g2_buf_8) in stage delay, with the matched start of the earlier driver (commit 227fa23).

The per-arc grids of commit 9723800 left every stage delay and sink slew within 0.003% of the run of ``make delay`` at commit 2be1556 with its grids to 200 ns (920 points), both on this machine, because the chain that drives each net does not read the tables and the tables reach the sinks only through Ceff, which moved by at most 0.19%. r1_buf_8_sink_slew moved from 0.5688 to 0.5682 and the other spec figures not at all. IOPATH is the table's delay at Ceff, so it carries the grid's interpolation error. It moved by at most 1.57%, on short for sg13g2_inv_4 rising at a 1 ns input (610.7 ps to 601.1 ps at 0.29 pF), where the old grid held loads of 0.2 and 0.3 pF and the new one 0.2 and 0.4 pF. The ungated figures of the two benches moved accordingly. For sg13g2_inv_4 iopath_error_pct stayed at 9.02 and interconnect_error_pct went from 12.21 to 22.94, because the INTERCONNECT of that row is 32 ps. For sg13g2_buf_8 they went from 32.15 to 31.79 and from 20.39 to 20.21. These four came from ``hopdelay compare --cells`` on the two CSVs against the same reference run.

The capacitances at the switching bias (doc/characterization.rst) were run through the same bench with ``make lib cases delay reference compare JOBS=3`` at commit 96971fc on this machine, against ``make build lib delay reference compare JOBS=1`` on an export of commit 083336c, whose figures equal the table above. The two runs wrote identical reference CSVs, so every difference is HopDelay's. Each entry is the worst magnitude over the three lines from ``hopdelay compare --cells``. signoff was not run on commit 96971fc.

==============  ===========  ===========  ===========  ===========
cell            stage delay               sink slew
                083336c      96971fc      083336c      96971fc
==============  ===========  ===========  ===========  ===========
sg13g2_inv_4    0.4987       0.2739       0.9354       0.9952
sg13g2_buf_8    0.1801       1.1251       0.5682       1.0715
==============  ===========  ===========  ===========  ===========

The largest change is sg13g2_buf_8 on short, whose stage delay went from -0.18 to +1.12 (fall) and from +0.09 to +1.13 (rise) and whose sink slew went from -0.57 to -1.07 (rise). On line2k its stage delay went to +0.54 and +0.43. IOPATH did not move, and sg13g2_buf_8's ungated INTERCONNECT figure went from 20.21 to 28.28 (short).

In the signoff run of ``make signoff`` at commit dec8767 (SIGNOFF PASS, spec 110 s, faults 55 s) the faults were caught as follows. With the chain driving the pin from the input's start, the Ceff faults move no sink, so they are caught by the second Ceff, and drive_weak, which scales every stage's DC current by 0.85, is caught by the stage delay row. The patch scales the receivers' first stages too, because they share the driver's current tables. pin_charge_dropped leaves every receiver in the capacitor form and is caught by light's tiny net at 12 ns. The last three are caught by one unit test each, which the fault's command runs in signoff's copy. The values of the runs of commits 8616b58 and abf6f6f follow in parentheses.

==================  ==================================================  ==================
fault               row or test                                         value
==================  ==================================================  ==================
pi_swap             r1_inv_4_ceff                                       264.29 (264.29)
ceff_total          r1_inv_4_ceff                                       280.50 (280.50)
pi_swap_ceff        r1_buf_8_ceff                                       247.33 (247.33)
ceff_total_ceff     r1_buf_8_ceff                                       268.58 (268.58)
drive_weak          r1_inv_4_stage_delay                                24.11 (23.73)
pin_charge_dropped  r1_inv_4_stage_delay                                5.38
node_miller_edge    Capacitance.NodeLosesTheNextStagesMillerOfThe...    fails
inner_miller        Transient.TwoStageChainWithMillerOnTheLastStage     fails
ceff_clamp_max      Transient.FirstCeffPassInsideBothTablesInEither...  fails
==================  ==================================================  ==================

The two shortened names are Capacitance.NodeLosesTheNextStagesMillerOfTheOppositeEdge and Transient.FirstCeffPassInsideBothTablesInEitherOrder. In that run the spec rows read 2.9575 (r1_inv_4_stage_delay), 3.0850 (r1_inv_4_sink_slew), 1.6098 (r1_buf_8_stage_delay), 2.9515 (r1_buf_8_sink_slew), 0.0011 (r1_inv_4_ceff) and 0.0009 (r1_buf_8_ceff), and the kit median 7.54%.

The user requires each Ceff fault to shift a sink delay beyond its tolerance, which neither does under this driver. That stands in signoff/pending (roadmap:faults:ceff_sink_delay) until the linear driver's sink delays on line2k are gated.

signoff's own checks passed in both runs: liberty, logic, arcs (24 items), reference (median 7.54% against the kit's typical tables over 412 entries, bound 25%) and rebuilt.

OpenSTA side by side
--------------------

``make compare`` joins the ngspice reference, HopDelay's default driver (two_region), the paper's linear driver with the own tables (linear_own) and with the kit's typical sg13g2_stdcell tables (linear_kit), and OpenSTA 3.1.0's delay calculators with both libraries. sta/dcalc.tcl reads the same Liberty, Verilog, SPEF and SDC, sets one calculator and writes each sink's arrival from the driver's input and its slew. OpenSTA lists arnoldi, ccs_ceff, dmp_ceff_elmore, dmp_ceff_two_pole, lumped_cap, prima and unit, and every one but lumped_cap and unit is run. ccs_ceff gives the figures of dmp_ceff_elmore at every point, because neither library holds CCS output current tables, and ``hopdelay compare`` prints it once with that fact. prima does the same on line2k, line100, short and the sweep. The kit's tables reach twice their index on line2k and short only, so linear_kit stands on those cases (Method, the linear driver).

The figures below come from ``make delay sta compare`` at commit b285843 on the committed cases, with build/lib/typ/hopdelay_typ.lib equal to liberty/hopdelay_typ.lib and the ngspice reference of ``make reference`` (build/reference). Each entry is the median \|error\| or the signed worst error over the column's points, in %.

=====================  ======  ===========  ===========  ==========  ==========
column                 points  delay        delay        slew        slew
                               median       worst        median      worst
=====================  ======  ===========  ===========  ==========  ==========
two_region             280     0.33         -2.96        0.18        -3.09
linear_own             280     2.72         -35.22       12.87       -63.59
linear_kit             40      13.36        -33.82       23.08       -52.19
dmp_ceff_elmore_own    280     2.72         +116.91      7.15        +78.83
dmp_ceff_two_pole_own  280     2.22         -110.94      9.07        -867.98
arnoldi_own            280     3.86         +48.45       7.78        -100.00
prima_own              280     3.09         +116.91      7.84        +78.83
dmp_ceff_elmore_kit    280     8.29         +127.26      10.84       +81.50
dmp_ceff_two_pole_kit  280     7.65         -107.75      11.31       -848.98
arnoldi_kit            280     13.10        +90.60       14.33       -100.00
prima_kit              280     8.01         +127.26      11.54       +81.50
=====================  ======  ===========  ===========  ==========  ==========

On line2k alone (``make compare CASES=line2k`` of the same run, 32 points) the columns read as follows.

=====================  ===========  ===========  ==========  ==========
column                 delay        delay        slew        slew
                       median       worst        median      worst
=====================  ===========  ===========  ==========  ==========
two_region             0.02         +0.33        0.04        +0.07
linear_own             18.86        -35.22       24.10       -52.18
linear_kit             16.26        -33.82       24.37       -52.19
dmp_ceff_elmore_own    5.01         +61.67       11.75       +25.14
dmp_ceff_two_pole_own  12.29        -110.94      21.86       -32.05
arnoldi_own            13.12        +48.45       13.60       +29.51
dmp_ceff_elmore_kit    4.89         +64.95       12.38       +30.65
dmp_ceff_two_pole_kit  10.50        -107.75      19.66       -31.31
arnoldi_kit            20.81        +56.71       14.48       +29.96
=====================  ===========  ===========  ==========  ==========

OpenSTA's worst points on line2k lie at the first tap of sg13g2_buf_8 falling at 0.1 ns, where ngspice gives 865.99 ps. dmp_ceff_elmore puts that sink at 1400.02 ps with the own tables and 1428.49 ps with the kit's, and dmp_ceff_two_pole at -94.73 ps and -67.14 ps, before the input's own crossing. The linear driver's worst is the first tap of sg13g2_inv_4 rising at 0.1 ns (1287.42 ps against 1945.38 ps with the kit's tables), because its ramp ends before the driver's resistive tail. On light the Ceff calculators miss most at the near tap of the 10 kOhm net w1: dmp_ceff_elmore gives 76.14 ps against ngspice's 29.38 ps for sg13g2_inv_4 falling at 0.01 ns, and dmp_ceff_two_pole a sink slew of -386.88 ps against 50.38 ps for sg13g2_buf_8 falling. The 14 nets of light without resistors (r0 and tiny) hold their whole capacitance at the driver pin, and OpenSTA leaves their load pins out of its parasitics with their capacitance, which only ``report_parasitic_annotation`` shows. sta/dcalc.tcl writes OpenSTA's figures on those nets as it gives them and names the nets. There arnoldi gives a sink slew of 0, which makes its -100.00%. A net with resistors whose parasitics leave out a load pin fails the run.

``make compare`` prints a histogram of every column's stage delay and sink slew error, and ``make plots`` draws the same histograms as PNG files in build/plots, with the far-end waveforms of line2k's sg13g2_inv_4 falling at 0.1 ns at the far tap from ngspice and both drivers. These two are from line2k at commit b285843.

::

   two_region stage delay error, driver input to sink
        -0.10 to     0.00 % | #############                            13
         0.00 to     0.10 % | ###########                              11
         0.10 to     0.20 % | ######                                   6
         0.20 to     0.30 % | #                                        1
         0.30 to     0.40 % | #                                        1

   dmp_ceff_elmore_kit stage delay error, driver input to sink
       -10.00 to     0.00 % | ###########                              11
         0.00 to    10.00 % | ###########                              11
        10.00 to    20.00 % | ####                                     4
        20.00 to    30.00 % | #                                        1
        30.00 to    40.00 % | ###                                      3
        40.00 to    50.00 % |                                          0
        50.00 to    60.00 % | #                                        1
        60.00 to    70.00 % | #                                        1

Bench side runs the same columns for each driver cell inside ``signoff run`` and records each column's median and worst as stretch rows without a bound, with a [[goal]] on each.

SDF read-back
-------------

``make readback`` reads each case's SDF in OpenSTA with the own library and the case's Verilog, and OpenSTA's arrival at every sink and output edge must equal HopDelay's own sink_delay_ps within 0.01 ps. Every CSV row must be found in OpenSTA and every sink in the CSV. At commit b285843 the largest differences were 0.0011 ps on line2k (32 points), 0.0013 ps on line100 (32), 0.0010 ps on short (8) and 0.0011 ps on light (208), which is the rounding of the SDF's three decimals. tests/sta/readback_test.sh fails an SDF with one IOPATH's rise and fall swapped and an entry moved by 0.02 ps, and passes one moved by 0.005 ps. Since commit 4575fc6 the linear driver's SDF of each case is read back too, and the kit's on line2k and short. In its run on the build/delay files of b285843 the largest differences were 0.0011, 0.0010, 0.0010 and 0.0011 ps for the linear driver with the own tables on line2k, line100, short and light, and 0.0012 and 0.0010 ps with the kit's on line2k and short.

Light case
----------

The light case (tests/cases/light.toml) holds nine light nets. Among them is the W1 net of the design review (doc/design_review.rst), 10 kOhm and 0.1 pF with a tap at 1/20. Every net is driven by sg13g2_inv_4 and by sg13g2_buf_8 at input slews of 0.01, 0.03, 1 and 4 ns (r1 at 0.4 ns as well, tiny at 0.01, 8 and 12 ns, r1k45 at 0.03, 0.7 and 4 ns, r1wire at 0.01, 1 and 4 ns), with a receiver of the driver's own cell and 10 fF load at each tap. r0 and tiny have no resistance, so they are lumped at every slew and simulated as one node (design review, findings Y1 and Y5). In w1wire and r1wire, copies of w1 and r1, every receiver drives its load through a wire of 10 kOhm and 0.1 pF in 20 segments (finding X2 of doc/design_review.rst). r1k45 stands for a net of 1.45 kOhm and 0.2 pF among the 50 nets that the method had not seen, on which sg13g2_buf_8's sink slew missed by -6.4% at a 0.7 ns input while receivers were fixed capacitances. Its taps are this case's own choice. r50 was named lumped before commit 6e80a14, although it is not lumped.

======  =========  ========  ========  ============
net     R          C         segments  taps
======  =========  ========  ========  ============
w1      10 kOhm    0.1 pF    40        1/20, 1
r2k     2 kOhm     0.05 pF   20        1/20, 1
r1      1 Ohm      0.01 pF   4         1
r50     50 Ohm     0.02 pF   4         1
r0      none       0.05 pF   1         1
tiny    none       0.001 pF  1         1
r1k45   1.45 kOhm  0.2 pF    20        1/20, 1/4, 1
w1wire  10 kOhm    0.1 pF    40        1/20, 1
r1wire  1 Ohm      0.01 pF   4         1
======  =========  ========  ========  ============

The figures below come from the run of the Bench r1 table above (commit 6e80a14). Each entry is the signed worst error of the net, cell and output edge over its input slews and taps.

======  ==============  =====  ===========  =========
net     cell            edge   stage delay  sink slew
======  ==============  =====  ===========  =========
w1      sg13g2_inv_4    fall   -2.64        -0.40
w1      sg13g2_inv_4    rise   -2.16        -1.20
w1      sg13g2_buf_8    fall   -0.99        +1.23
w1      sg13g2_buf_8    rise   -1.01        -1.51
r2k     sg13g2_inv_4    fall   -2.67        -0.41
r2k     sg13g2_inv_4    rise   -2.13        -0.89
r2k     sg13g2_buf_8    fall   -0.78        +2.36
r2k     sg13g2_buf_8    rise   +1.03        -2.34
r1      sg13g2_inv_4    fall   -2.81        +1.26
r1      sg13g2_inv_4    rise   -2.09        -0.43
r1      sg13g2_buf_8    fall   -1.32        +2.57
r1      sg13g2_buf_8    rise   +0.92        +0.92
r50     sg13g2_inv_4    fall   -2.96        +0.72
r50     sg13g2_inv_4    rise   -2.27        -0.41
r50     sg13g2_buf_8    fall   -1.11        +2.20
r50     sg13g2_buf_8    rise   +0.95        +0.67
r0      sg13g2_inv_4    fall   -2.94        +0.50
r0      sg13g2_inv_4    rise   -1.96        -0.22
r0      sg13g2_buf_8    fall   -0.76        +2.95
r0      sg13g2_buf_8    rise   +1.09        +1.07
tiny    sg13g2_inv_4    fall   -2.50        +0.32
tiny    sg13g2_inv_4    rise   -1.76        -0.48
tiny    sg13g2_buf_8    fall   -1.61        +1.96
tiny    sg13g2_buf_8    rise   -0.91        +0.79
r1k45   sg13g2_inv_4    fall   -1.40        -0.19
r1k45   sg13g2_inv_4    rise   -0.88        -0.19
r1k45   sg13g2_buf_8    fall   +0.95        +2.53
r1k45   sg13g2_buf_8    rise   +1.18        +0.79
w1wire  sg13g2_inv_4    fall   -2.90        +0.76
w1wire  sg13g2_inv_4    rise   -2.69        +2.23
w1wire  sg13g2_buf_8    fall   -0.99        +1.27
w1wire  sg13g2_buf_8    rise   -1.01        -1.43
r1wire  sg13g2_inv_4    fall   -2.76        -1.23
r1wire  sg13g2_inv_4    rise   -2.10        -3.09
r1wire  sg13g2_buf_8    fall   -1.32        +1.90
r1wire  sg13g2_buf_8    rise   +0.92        -0.44
======  ==============  =====  ===========  =========

Every figure is within 5%. The stage delays of sg13g2_inv_4 lie early on every net, by 1 ps to 1.2 ps at the fast inputs, which is the driver's chain (Receiver pin charge below). The wire behind a one-stage receiver moves sg13g2_inv_4's figures by up to 11% when it is lumped (commit 3654ae0), and the pi model of the receiver's output net brings them within 3.1%. sg13g2_buf_8's receivers are not loaded by their output net, because their first stage drives an inner node.

Before the two changes, ``make cases delay reference compare CASES="line2k line100 short light" JOBS=3`` at commit dc99f45, with build/lib/typ/hopdelay_typ.lib from ``make lib`` equal to liberty/hopdelay_typ.lib and every sink loaded by its receiver pin's fixed Liberty capacitance, gave the figures below on the first four nets. Each entry is the signed worst error of the net, cell and output edge over the four input slews and the net's taps, and the point of that worst follows in parentheses (input slew in ns, tap, HopDelay against ngspice in ps).

======  ==============  =====  ====================================  ====================================
net     cell            edge   stage delay                           sink slew
======  ==============  =====  ====================================  ====================================
w1      sg13g2_inv_4    fall   +5.65 (0.03, 1/20, 40.5 / 38.2)       -18.22 (0.03, 1/20, 64.9 / 79.4)
w1      sg13g2_inv_4    rise   +7.83 (0.01, 1/20, 39.9 / 36.8)       -10.57 (0.03, 1/20, 97.0 / 108.4)
w1      sg13g2_buf_8    fall   +2.41 (0.01, 1, 522.0 / 509.8)        -4.64 (4, 1, 703.2 / 737.5)
w1      sg13g2_buf_8    rise   +2.06 (0.01, 1, 522.3 / 511.8)        -9.11 (0.01, 1/20, 57.8 / 63.6)
r2k     sg13g2_inv_4    fall   +5.84 (0.01, 1, 96.2 / 90.9)          -13.83 (0.03, 1, 113.5 / 131.7)
r2k     sg13g2_inv_4    rise   +7.07 (0.01, 1/20, 39.6 / 36.8)       -11.71 (0.01, 1, 134.6 / 152.4)
r2k     sg13g2_buf_8    fall   +2.98 (0.01, 1, 119.2 / 115.7)        -5.11 (1, 1, 110.2 / 116.1)
r2k     sg13g2_buf_8    rise   +3.14 (0.01, 1, 114.9 / 111.4)        -7.49 (0.01, 1, 100.4 / 108.5)
r1      sg13g2_inv_4    fall   +6.19 (1, 1, 171.0 / 161.1)           -7.27 (4, 1, 410.3 / 442.4)
r1      sg13g2_inv_4    rise   +7.10 (1, 1, 161.3 / 150.6)           -7.96 (1, 1, 172.5 / 187.5)
r1      sg13g2_buf_8    fall   -0.79 (4, 1, 379.4 / 382.5)           +4.00 (0.01, 1, 20.7 / 19.1)
r1      sg13g2_buf_8    rise   +0.91 (4, 1, 432.4 / 428.5)           +4.31 (4, 1, 123.8 / 118.7)
lumped  sg13g2_inv_4    fall   +4.17 (1, 1, 203.2 / 195.1)           -5.50 (1, 1, 180.5 / 191.0)
lumped  sg13g2_inv_4    rise   +5.56 (0.01, 1, 34.8 / 32.5)          -6.09 (1, 1, 195.2 / 207.8)
lumped  sg13g2_buf_8    fall   -0.84 (4, 1, 391.0 / 394.3)           +3.93 (0.01, 1, 24.5 / 22.9)
lumped  sg13g2_buf_8    rise   +0.70 (4, 1, 444.4 / 441.3)           +4.50 (4, 1, 129.1 / 123.5)
======  ==============  =====  ====================================  ====================================

Against the 5% gate, sg13g2_inv_4 misses in stage delay on every net except lumped falling, and in sink slew on every net. sg13g2_buf_8 stays within 5% in stage delay everywhere and misses in sink slew on w1 rising and on both edges of r2k. The worst of the case lie at w1's 1/20 tap with sg13g2_inv_4, +7.83% in stage delay and -18.22% in sink slew. The three lines kept their figures of that time. benches/r1.sh, run by hand at commit 06096e2 with the kit's typical header and cell netlists in place of signoff's, printed stage delay and sink slew figures of 7.8250 and 18.2206 for sg13g2_inv_4 and 3.1371 and 9.1093 for sg13g2_buf_8, so the r1 stage delay and sink slew rows would have failed their gate of 5 on light, except r1_buf_8_stage_delay. On r1k45, ``hopdelay delay`` of commit 083336c with its library gave +3.88 and -4.11 (sg13g2_inv_4 falling), +3.66 and -3.41 (rising), +1.10 and -3.51 (sg13g2_buf_8 falling) and +1.20 and -4.93 (rising), against a scratch reference of the same net from ``hopdelay reference`` of commit 6a1e048.

``hopdelay reference`` ran the eight sessions of the first four nets of light in 28.9 s with three workers, and all 14 sessions of the seven nets in 48.7 s at commit 3654ae0. Called with one worker and one cell, as bench r1 calls it, it took 27.1 s for sg13g2_inv_4 and 39.8 s for sg13g2_buf_8 from an empty cache. The reference's time step was checked on w1 with sg13g2_inv_4 alone. Its deck from ``hopdelay reference`` at commit 0b5548b was run again in ngspice with the print step halved and every maximum step divided by four, and no crossing or slew moved by more than 1.32 ps (0.49%, the 1/20 tap's slew at a 1 ns input). The 0.01 and 0.03 ns points moved by at most 0.04 ps. benches/ceff_check.py, called as bench r1 calls it on light alone, gave a ceff_delay_error_pct of 0.0011 (sg13g2_inv_4) and 0.0009 (sg13g2_buf_8).

Receiver pin charge
-------------------

A probe of a 1 fF net without resistance, driven by each cell at input slews of 0.01, 8 and 12 ns with a receiver of the driver's own cell and 10 fF behind it, found sg13g2_inv_4 early on its rising edge at slow inputs. Driver and receiver switch at the same input voltage there, so the pin crosses its threshold while the receiver's gain is at its peak. The probe was a scratch case, written with ``hopdelay cases``, timed with ``hopdelay delay`` and compared with ``hopdelay compare`` against ``hopdelay reference --jobs 3``. It is now the light case's net tiny, gated in bench r1 (design review, finding Y5). Its sg13g2_inv_4 rows at commit e097a07, with receivers in the capacitor form, and at commit 7cfbc8e, with the pin charge table (Method, Receivers), are:

=======  ====  ======================  ======================  ====================  ====================
input    edge  stage delay e097a07     stage delay 7cfbc8e     sink slew e097a07     sink slew 7cfbc8e
=======  ====  ======================  ======================  ====================  ====================
12 ns    rise  146.03 / 154.34, -5.38  154.48 / 154.34, +0.09  918.6 / 920.4, -0.19  919.9 / 920.4, -0.05
8 ns     rise  157.00 / 163.29, -3.85  163.33 / 163.29, +0.03  673.3 / 675.7, -0.35  675.2 / 675.7, -0.07
12 ns    fall  349.90 / 353.30, -0.96  351.90 / 353.30, -0.40  912.8 / 920.1, -0.79  922.9 / 920.1, +0.30
8 ns     fall  291.35 / 294.06, -0.92  292.50 / 294.06, -0.53  667.6 / 674.1, -0.97  676.3 / 674.1, +0.32
0.01 ns  rise  17.55 / 18.18, -1.57    17.48 / 18.18, -1.76    15.70 / 15.88, -0.44  15.68 / 15.88, -0.49
0.01 ns  fall  15.25 / 15.98, -1.81    14.98 / 15.98, -2.50    11.26 / 11.14, +0.29  11.07 / 11.14, -0.19
=======  ====  ======================  ======================  ====================  ====================

Each entry is HopDelay against ngspice in ps, then the error in %. sg13g2_buf_8 stayed within 1.9% in both runs.

The error was decomposed in scratch ngspice decks of the same stage, each with one input edge. The driver was either transistor-level (T) or the library's chain (B, the DC table as a B source and the capacitances as capacitors). The receiver was transistor-level (T), the capacitor form of commit e097a07 (C) or the pin charge table of commit 7cfbc8e (Q). The table gives the driver pin's crossing from the input's in ps. The T and C rows ran with the reference's maximum step, the Q rows with 2 ps. Against a maximum step of 0.5 ps the T rows moved by at most 0.17 ps.

====================  ============  ============  ============  ============  ============
driver and receiver   12 ns rise    8 ns rise     12 ns fall    0.01 ns rise  0.01 ns fall
====================  ============  ============  ============  ============  ============
T and T (reference)   154.34        163.29        353.30        18.18         15.98
T and C               146.88        158.03        351.85
B and T               153.66        162.56        351.37
B and C               146.25        157.30        349.85
HopDelay, e097a07     146.03        157.00        349.90        17.55         15.25
T and Q               155.12        164.08        353.76        18.39         16.11
B and Q               154.47        163.33        351.89        17.48         14.98
HopDelay, 7cfbc8e     154.48        163.33        351.90        17.48         14.98
====================  ============  ============  ============  ============  ============

The receiver's capacitor form accounted for 7.5 ps of the 8.3 ps at 12 ns rising and the driver's chain for 0.7 ps. The receiver's pin current, integrated against the pin's voltage, held 0.14 fC more in the transistor run than in the capacitor form when the pin reached 0.6 V, 0.13 fC of it gathered between 0.48 and 0.6 V. A small-signal run of the receiver at 100 MHz on a grid of pin and output voltages (25 mV by 50 mV) gave the pin's own capacitance and its share towards the output. Their integral along the transistor run's trajectory reproduced its pin charge within 0.004 fC. To attribute the miss, each constant of the capacitor form was replaced by its grid in turn, as B sources carrying the capacitances times the time derivatives, with the transistor driver. Against the constants, the share towards the output moved the crossing by +5.79 ps at 12 ns rising, the pin's own capacitance by +2.53 ps and the two together by +8.26 ps. At 8 ns rising these were +4.07, +2.14 and +6.17 ps, and at 12 ns falling +2.29, -0.43 and +1.84 ps. The two capacitances at the output node's side (its own and the share from the pin) moved it by -0.88 ps, -0.75 ps and -0.58 ps. These B sources ran 0.7 ps early against capacitors of the same constant values at a 2 ps step, so the attribution holds to about that. Capacitances taken at other single biases did not serve. Both pin figures taken with the output at its starting rail made the 12 ns rising delay +4.6%, and the Miller share alone there with the swing's charge kept made it -7.5%.

The pin charge table leaves the receiver within 1 ps of the transistor receiver at every input. What remains at 0.01 ns is the driver's chain, whose behavioural run (B and Q) lies 0.9 ps (rising) and 1.1 ps (falling) before the transistor driver's (T and Q).

The four cases were run before and after with the same reference. ``hopdelay delay`` of commit e097a07 with its committed library, and of commit 7cfbc8e with the library of ``make lib JOBS=3``, timed line2k, line100, short and light, and ``hopdelay reference --jobs 3`` of commit e097a07 ran each case once, as ``make reference`` does. ``hopdelay compare`` gave these worst signed errors by case, cell and output edge, before and after:

=======  ==============  =====  =============  =============
case     cell            edge   stage delay    sink slew
=======  ==============  =====  =============  =============
line2k   sg13g2_inv_4    fall   +0.02, -0.02   +0.06, +0.07
line2k   sg13g2_inv_4    rise   -0.06, +0.01   +0.04, +0.05
line2k   sg13g2_buf_8    fall   +0.34, +0.33   +0.06, +0.06
line2k   sg13g2_buf_8    rise   +0.26, +0.29   +0.02, +0.05
line100  sg13g2_inv_4    fall   -0.11, -0.12   +0.05, +0.06
line100  sg13g2_inv_4    rise   -0.12, -0.10   +0.06, +0.07
line100  sg13g2_buf_8    fall   +0.14, +0.13   +0.05, +0.06
line100  sg13g2_buf_8    rise   +0.11, +0.12   +0.05, +0.06
short    sg13g2_inv_4    fall   -0.60, -0.66   -0.15, +0.13
short    sg13g2_inv_4    rise   -0.48, -0.40   -0.11, -0.05
short    sg13g2_buf_8    fall   +0.94, +0.92   +0.02, -0.04
short    sg13g2_buf_8    rise   +0.88, +0.90   -0.19, -0.19
light    sg13g2_inv_4    fall   -2.48, -2.96   -2.72, -1.23
light    sg13g2_inv_4    rise   -3.08, -2.69   -2.94, -3.09
light    sg13g2_buf_8    fall   -1.12, -1.32   -3.54, -3.46
light    sg13g2_buf_8    rise   +1.16, +1.19   -4.76, -4.91
=======  ==============  =====  =============  =============

``hopdelay compare --cells`` gave the bench figures 3.0750 and 2.9575 (sg13g2_inv_4 stage delay), 2.9350 and 3.0850 (sg13g2_inv_4 sink slew), 1.1592 and 1.3227 (sg13g2_buf_8 stage delay), and 4.7623 and 4.9069 (sg13g2_buf_8 sink slew). Over the 96 sinks of each cell on light, the mean magnitude of the error went from 0.59% to 0.33% for sg13g2_inv_4's sink slews and from 0.99% to 0.95% for its stage delays. For sg13g2_buf_8 it went from 0.56% to 0.56% (stage delay) and from 0.96% to 0.97% (sink slew). sg13g2_inv_4's falling stage delays on light at 0.01 and 0.03 ns moved about 0.5 points earlier, which is the driver's share above: the capacitor form had offset it. sg13g2_buf_8's worst sink slew, rising on r1 at a 1 ns input, moved from -4.76% to -4.91% against the gate of 5, and was not decomposed. ``signoff run signoff/hopdelay.toml -j 3`` at commit f944890, whose code and library equal those of commit 7cfbc8e, ended in SIGNOFF PASS. Its spec rows read 2.9575 (r1_inv_4_stage_delay), 3.085 (r1_inv_4_sink_slew), 1.3227 (r1_buf_8_stage_delay), 4.9069 (r1_buf_8_sink_slew), 0.0011 (r1_inv_4_ceff) and 0.0009 (r1_buf_8_ceff), and drive_weak was caught by r1_inv_4_stage_delay at 24.113.

Reference time step
-------------------

Before commit ee751cc the reference's maximum step was set by the input ramp alone, 20 ps at every input slew of 0.4 ns and above. At a 1 ns input sg13g2_buf_8 drives light's r1 net (1 Ohm, 0.01 pF) with an edge of about 55 ps, so ngspice's time points on the sink's 20% to 80% span could lie up to 20 ps apart, and the slew that ``meas`` interpolated between them came out 5.6% too long. That was the bench's worst sg13g2_buf_8 sink slew, rising on r1 at 1 ns, 55.23 ps against 58.08 ps (-4.91%). The maximum step now also holds 25 points on the driver's fastest table edge at the input slew (Reference, Deck).

The figure was decomposed in scratch ngspice decks of r1 with one input edge, written as the reference writes the net, with a receiver of sg13g2_buf_8 driving 10 fF. The driver was transistor-level (T) or the library's two-stage chain (B, each stage's DC table as a B source with its Miller and node capacitances as capacitors). The receiver was transistor-level (T) or its first stage with the pin charge table (Q, as in Accuracy, Receiver pin charge). Every run below the first row had a maximum step of 1 ps, or the reference's 0.505 ps at 0.01 ns. The entries are the sink's slew in ps. The HopDelay row is ``hopdelay delay`` of commit ba1ba30 with the committed library, which commit ee751cc does not change.

=====================================  ==========  ==========  ==========  ============
driver and receiver                    1 ns rise   1 ns fall   4 ns rise   0.01 ns rise
=====================================  ==========  ==========  ==========  ============
T and T, the old reference's step      58.08       57.25       118.66      18.82
T and T                                54.99       54.24       117.65      18.82
B and T                                55.33       55.34       117.47      18.91
T and Q                                54.89       54.17       117.35      18.81
B and Q                                55.23       55.27       117.17      18.91
HopDelay                               55.23       55.27       117.18      18.90
=====================================  ==========  ==========  ==========  ============

The transistor run settles once the maximum step is 2 ps or less. Its slew at 1 ns rising was 58.08, 55.56, 55.20, 55.01, 54.99, 54.99 and 54.99 ps at maximum steps of 20, 10, 5, 2, 1, 0.5 and 0.2 ps, and at 1 ns falling 57.25, 54.80, 54.31, 54.26, 54.24, 54.24 and 54.24 ps. At 4 ns rising it went from 118.66 ps to 117.65 ps. The sink's 50% crossing moved by at most 0.07 ps over the same steps. Against the settled transistor run the model's error at 1 ns rising is +0.45%, of which the driver's chain holds +0.34 ps and the receiver's pin charge -0.10 ps, and HopDelay lies within 0.01 ps of the B and Q run. At 1 ns falling the chain holds +1.10 ps (+2.0%).

The chain was then split by driving each stage with the waveforms of the settled T and T run. With net1 forced to its transistor waveform, the last stage's B model moved the sink slew by +0.05 ps (1 ns rise), +0.72 ps (1 ns fall), +0.08 ps (4 ns rise) and -0.18 ps (0.01 ns rise) from the cell's own last stage, and the sink's 50% crossing by -1.0 ps to -1.7 ps. With X forced, the first stage's B model crossed net1's 50% level 3.14 ps (1 ns rise), 1.70 ps (1 ns fall) and 6.24 ps (4 ns rise) after the transistor stage, and 0.15 ps before it at 0.01 ns. Scaling net1's node capacitance in that run moved the crossing by 5.2 ps a femtofarad at 1 ns and 11.9 ps a femtofarad at 4 ns, so the constant capacitances at the switching bias act as 0.3 fF to 0.6 fF more than the transistors' node of about 22.8 fF up to its midpoint. This lateness is part of sg13g2_buf_8's stage delay error (+0.9% on r1 at 1 and 4 ns rising) and not of its slew. No change to the stage models was made, because the slew error left by the chain is within 2% at every input on r1.

``hopdelay delay``, ``hopdelay reference --jobs 3`` and ``hopdelay compare`` were run on line2k, line100, short and light as ``make delay reference compare JOBS=3`` runs them, with the binaries of commit ba1ba30 (before) and commit ee751cc (after), the committed library for both, and outputs in a scratch folder. HopDelay's output did not change. The decks of line2k and line100 were the same in both runs, because the driver's table edges there exceed 500 ps and 20 ps stays the bound. The worst signed errors by case, cell and output edge, before and after, are:

=======  ==============  =====  =============  =============
case     cell            edge   stage delay    sink slew
=======  ==============  =====  =============  =============
line2k   sg13g2_inv_4    fall   -0.02, -0.02   +0.07, +0.07
line2k   sg13g2_inv_4    rise   +0.01, +0.01   +0.05, +0.05
line2k   sg13g2_buf_8    fall   +0.33, +0.33   +0.06, +0.06
line2k   sg13g2_buf_8    rise   +0.29, +0.29   +0.05, +0.05
line100  sg13g2_inv_4    fall   -0.12, -0.12   +0.06, +0.06
line100  sg13g2_inv_4    rise   -0.10, -0.10   +0.07, +0.07
line100  sg13g2_buf_8    fall   +0.13, +0.13   +0.06, +0.06
line100  sg13g2_buf_8    rise   +0.12, +0.12   +0.06, +0.06
short    sg13g2_inv_4    fall   -0.66, -0.66   +0.13, +0.17
short    sg13g2_inv_4    rise   -0.40, -0.40   -0.05, +0.05
short    sg13g2_buf_8    fall   +0.92, +1.01   -0.04, +0.62
short    sg13g2_buf_8    rise   +0.90, +0.98   -0.19, +0.18
light    sg13g2_inv_4    fall   -2.96, -2.96   -1.23, -1.23
light    sg13g2_inv_4    rise   -2.69, -2.69   -3.09, -3.09
light    sg13g2_buf_8    fall   -1.32, -1.32   -3.46, +2.95
light    sg13g2_buf_8    rise   +1.19, +1.18   -4.91, -2.34
=======  ==============  =====  =============  =============

``hopdelay compare --cells`` gave the bench figures 2.9575 and 2.9575 (sg13g2_inv_4 stage delay), 3.0850 and 3.0850 (sg13g2_inv_4 sink slew), 1.3227 and 1.3227 (sg13g2_buf_8 stage delay), and 4.9069 and 2.9515 (sg13g2_buf_8 sink slew). sg13g2_buf_8 rising on r1 at 1 ns went from -4.91% to +0.39% (55.23 ps against 55.02 ps) and falling from -3.46% to +1.88%. Its worst sink slew is now falling on r0 at a 1 ns input, 67.1 ps against 65.2 ps (+2.95%), where the old step had given -0.26%, and its worst rising one lies on r2k's first tap at 0.03 ns (-2.34%, unchanged). Over the 96 sinks of sg13g2_buf_8 on light, the signed mean of the sink slew error went from -0.30% to +0.34% and its mean magnitude from 0.97% to 0.87%. The reference of light took 60.3 s before and 57.9 s after with three workers, each a single run. A scratch build of commit ee751cc with every maximum step divided by four ran the reference of light and short again (224 s for light). Against it the new reference's driver pin crossings and sink delays lay within 0.24 ps (0.10%) and its sink slews within 0.47 ps (0.13%, sg13g2_inv_4 falling on w1 at 1 ns), while the old reference's sink slews lay up to 5.62% off (sg13g2_buf_8 rising on r1 at 1 ns) and its sink delays up to 0.37%. line2k and line100 were not run at the finer step.

Nets the method had not seen
----------------------------

At each review a new seed draws nets that the method had not seen, and the draw is scored, never gated. benches/unseen.py draws them with Python's ``random.Random`` from the seed it is given. Each net is a uniform line of 4, 8, 20 or 48 segments, with a resistance log-uniform from 20 Ohm to 10 kOhm and a capacitance log-uniform from 0.02 pF to 10 pF. Its taps are a non-empty set of 1/4, 1/2, 3/4 and 1, with 1/20 added to the choice on 20 segments, the one count on which it is a node. The receivers' load is log-uniform from 5 fF to 50 fF and the two input slews log-uniform from 0.02 ns to 5 ns. Every value is rounded to three significant digits. Both sg13g2_inv_4 and sg13g2_buf_8 drive every net. A net that ``hopdelay cases --lib`` refuses is drawn again from the same generator, and the number of such nets is printed. The nets are written as one case and run through ``hopdelay reference``, ``hopdelay delay`` and ``hopdelay compare``. Each net and driver cell is scored by its worst error over both output edges, both input slews and every tap. A pair that misses 5% in either figure is written as a ``[[net]]`` table with the cells that missed, to be added to the light case, as r1k45 was.

The figures below come from ``python3 benches/unseen.py --seed 20261220 --nets 30 --lib build/lib/typ/hopdelay_typ.lib --hopdelay build/cmake/hopdelay --work build/unseen --jobs 3`` at commit e080117, with the library from ``make lib`` equal to liberty/hopdelay_typ.lib. No net was refused. The run took 88 s on this machine, 53 s of it in the 60 ngspice sessions of the reference with three workers. Each entry is the signed worst error of the net and cell over both output edges, both input slews and the net's taps.

===  =========  =========  ========  ======================  =======  ==============  ============  =========  ============  =========
net  R          C          segments  taps                    load     slews (ns)      sg13g2_inv_4             sg13g2_buf_8
                                                                                      stage delay   sink slew  stage delay   sink slew
===  =========  =========  ========  ======================  =======  ==============  ============  =========  ============  =========
n1   873 Ohm    0.557 pF   4         1/2, 3/4, 1             8.42 fF  0.141, 2.76     -0.32         +0.20      +0.97         +0.67
n2   848 Ohm    0.581 pF   20        1/2, 1                  17.6 fF  0.051, 0.0816   -0.34         +0.04      -0.20         -0.29
n3   31.5 Ohm   0.0432 pF  8         1/4, 1/2                5.5 fF   0.0596, 0.313   -1.25         +1.07      +0.47         -2.11
n4   1.23 kOhm  1.47 pF    20        3/4                     9.1 fF   0.119, 0.258    -0.07         +0.19      +0.12         +0.14
n5   21.5 Ohm   0.613 pF   8         1/4, 1/2, 3/4, 1        7.52 fF  0.105, 0.265    -0.47         -0.12      +0.28         +0.58
n6   23.6 Ohm   0.291 pF   8         1/4, 3/4, 1             11.4 fF  0.0504, 0.384   -0.71         -0.29      +0.49         +0.18
n7   690 Ohm    0.0253 pF  8         1/2, 3/4                5.27 fF  0.0223, 3.08    -1.74         -2.02      -0.73         +1.71
n8   36 Ohm     0.0594 pF  20        3/4                     13.8 fF  0.075, 3.24     -1.17         +0.62      +0.84         +1.23
n9   1.54 kOhm  0.369 pF   48        1                       11.9 fF  0.11, 0.41      -0.35         +0.05      -0.15         -0.45
n10  328 Ohm    6.45 pF    48        1/4, 3/4                19.6 fF  0.0681, 2.06    -0.04         +0.14      +0.34         +0.16
n11  39.7 Ohm   1.88 pF    8         1/4, 1/2, 3/4, 1        13.5 fF  0.0773, 0.129   -0.20         +0.04      -0.06         +0.01
n12  2.26 kOhm  0.397 pF   4         1/4, 1/2, 3/4, 1        9.12 fF  0.0421, 2.06    -0.48         +0.33      +0.79         -0.46
n13  86.5 Ohm   6.46 pF    4         1/4, 1/2, 3/4, 1        40.1 fF  0.0766, 0.198   -0.06         +0.08      +0.05         +0.09
n14  36 Ohm     0.795 pF   20        1/20, 1/4, 1/2, 3/4, 1  9.94 fF  0.374, 3.54     -0.40         +0.19      +1.37         +0.94
n15  22.5 Ohm   2.17 pF    4         3/4                     30.8 fF  0.115, 0.309    -0.23         +0.07      +0.12         +0.06
n16  1.33 kOhm  1.89 pF    20        1/20, 1/4, 1/2, 1       27.5 fF  0.0392, 0.166   -0.18         +0.35      -0.19         +0.38
n17  1.06 kOhm  0.729 pF   4         1/2                     7.18 fF  0.154, 1.9      -0.19         +0.21      +0.74         +0.12
n18  911 Ohm    2.07 pF    48        1/2, 1                  16.3 fF  0.0384, 0.485   -0.08         +0.16      +0.23         +0.19
n19  732 Ohm    0.296 pF   20        1/4, 3/4, 1             20.7 fF  0.0204, 0.0343  -0.59         -0.46      -0.46         +1.25
n20  1.93 kOhm  0.0402 pF  8         1/2                     20.9 fF  0.0647, 3.36    -1.36         +0.94      -0.68         -0.77
n21  34.3 Ohm   3.96 pF    48        1/2, 1                  5.96 fF  0.738, 2        -0.21         +0.07      +0.46         +0.07
n22  1.1 kOhm   0.662 pF   4         1/2, 3/4, 1             36.3 fF  0.0403, 0.116   -0.29         -0.09      -0.22         +0.23
n23  2.42 kOhm  0.0804 pF  20        1/20, 3/4               21.1 fF  0.376, 0.716    -0.74         -0.81      +0.82         -3.89
n24  673 Ohm    2.89 pF    20        1/2, 1                  16.2 fF  0.273, 0.634    -0.05         +0.17      +0.24         +0.21
n25  132 Ohm    0.451 pF   4         1/4, 1/2, 3/4, 1        8.32 fF  0.0976, 0.163   -0.57         -0.19      +0.19         +0.72
n26  431 Ohm    0.439 pF   48        1/2                     10.9 fF  0.0299, 0.665   -0.42         +0.05      +0.57         +0.43
n27  4.7 kOhm   0.0573 pF  20        1/20, 1/4, 1/2, 3/4     6.32 fF  0.0474, 2.11    -1.66         -1.50      -0.93         +3.53
n28  289 Ohm    0.598 pF   4         1                       27.6 fF  0.217, 0.617    -0.35         +0.05      +0.50         +0.34
n29  21.8 Ohm   0.0542 pF  8         3/4                     11.6 fF  0.129, 2.3      -0.91         +0.75      +0.91         -1.11
n30  2.47 kOhm  0.889 pF   20        1/20, 1/4, 1/2, 3/4     15.3 fF  0.0236, 0.259   -0.58         +0.43      -0.49         -0.45
===  =========  =========  ========  ======================  =======  ==============  ============  =========  ============  =========

All 60 net and cell pairs lie within 5% in both figures. The median of the pairs' worst magnitudes is 0.44% in stage delay and 0.29% in sink slew, and over all 592 points it is 0.18% and 0.13%. The worst stage delay is -1.74%, sg13g2_inv_4 rising on n7 at a 0.0223 ns input and the 3/4 tap (54.0 ps against 55.0 ps). The worst sink slew is -3.89%, sg13g2_buf_8 rising on n23 at a 0.376 ns input and the 1/20 tap (64.6 ps against 67.2 ps). The four largest stage delay errors and the eight largest sink slew errors fall on nets under 0.1 pF, as on the light case. sg13g2_inv_4's stage delay is early at 286 of its 296 points, by up to 1.74%, and late by at most 0.26% at the others.

This draw holds no resistance above 4.7 kOhm (n27), so it did not come near the W1 net's 10 kOhm, and no line whose RC product exceeds 2.5 ns (n16). Its input slews lie between 0.0204 and 3.54 ns, above the light case's 0.01 ns inputs.

line2k sweep
------------

The sweep runs line2k's line (2 kOhm and 3 pF, taps at 1/4, 1/2, 3/4 and the far end, a receiver of the driver's own cell at each tap) at lengths of 1/4, 1/2 and 1, with the resistance and capacitance scaled by the length. Each length is laid out in 4, 8, 20 and 48 pi segments with receiver loads of 0.01, 0.05 and 0.2 pF, which makes 36 nets. sg13g2_inv_4 (A to Y) and sg13g2_buf_8 (A to X) drive every net at input slews of 0.03, 0.1, 0.3 and 1 ns, so the sweep holds 288 stages, 1152 sinks and 2304 points over both output edges. It is scored against the 5% bound and not gated, and it is not part of ``make check`` or CI.

tests/cases/sweep.list gives one net a line, as its name, its length as a fraction of the line, its segment count and its receiver load in pF. The line, the taps, the input slews and the drivers are given once above the nets. A net is named by its length in percent, its segment count and its load in fF, so l50s20r50 is half the line in 20 segments with 50 fF loads, and l100s20r10 is line2k itself.

``make sweep JOBS=3`` runs the sweep. benches/sweep_case.py writes the list as one case of named nets (build/sweep/sweep.toml), and ``hopdelay cases --lib`` writes design.v, design.spef and design.sdc into build/sweep/sweep and checks every stage against the library's index. ``hopdelay delay`` then writes build/sweep/delay.csv and delay.sdf, the linear driver linear_own.csv and linear_kit.csv, sta/dcalc.tcl one file for each OpenSTA calculator and library under build/sweep/sta, ``hopdelay reference --jobs $(JOBS)`` writes build/sweep/reference.csv with its run folders and cache under build/sweep, and ``hopdelay compare`` writes its table to build/sweep/compare.txt and prints the histograms and each column's figures. Nothing under build/sweep is committed.

The figures below come from ``make sweep JOBS=3`` at commit d4f40a9 on this machine (eight cores, shared with other work), with build/lib/typ/hopdelay_typ.lib equal to liberty/hopdelay_typ.lib. The run took 324 s. The case, its files and ``hopdelay delay`` took 14 s of it and the reference 309.4 s (72 ngspice sessions with three workers, none cached). ``hopdelay reference`` run again on the same case with an empty cache wrote an identical reference.csv in 344.8 s, with the machine carrying other work. Every one of the 2304 points lies within 5% in both figures. ``hopdelay compare`` gave a stage_delay_error_pct of 0.7940 and a sink_slew_error_pct of 0.2578, and over all points the mean magnitude of the error is 0.12% in stage delay and 0.05% in sink slew. Each entry below is the signed worst error of the cell and output edge over every net, input slew and tap.

==============  =====  ===========  =========  ======  ============
cell            edge   stage delay  sink slew  iopath  interconnect
==============  =====  ===========  =========  ======  ============
sg13g2_inv_4    fall   -0.33        +0.12      -20.58  +38.20
sg13g2_inv_4    rise   -0.22        +0.06      -18.85  +31.34
sg13g2_buf_8    fall   +0.79        -0.26      +38.18  +33.72
sg13g2_buf_8    rise   +0.70        -0.17      +27.18  +36.02
==============  =====  ===========  =========  ======  ============

The worst point of each figure is named below by its driver cell, output edge, net, input slew and tap, with the times in ps.

===========  =======  ==============================================  ==================  ==================
figure       error    point                                           HopDelay, ngspice   driver pin
===========  =======  ==============================================  ==================  ==================
stage delay  +0.7940  sg13g2_buf_8 falling on l25s4r200, 1 ns, 1/4    458.275, 454.665    375.307, 371.174
sink slew    -0.2578  sg13g2_buf_8 falling on l25s8r10, 0.3 ns, 1      415.935, 417.010    261.060, 260.317
===========  =======  ==============================================  ==================  ==================

The worst stage delay lies at the pin. sg13g2_buf_8's pin crosses 4.13 ps after ngspice's at a 1 ns input, and the sink 3.61 ps after, so the net behind the pin takes 0.52 ps off. At that input the pin is 3.46 to 4.19 ps late on every net of the sweep, and the error is largest at the first taps of the quarter-length lines, whose stage delays are the smallest there (453.5 to 454.7 ps falling). The same point on l25s4r10 and l25s4r50 differs by 0.001 ps, because sg13g2_buf_8's receiver drives an inner node and does not see its load. sg13g2_inv_4's pin is 0.7 to 2.0 ps early at every input slew, as on the light case. The segment count and the receiver load move the sinks, and HopDelay follows both. From 4 to 48 segments ngspice's sink delay moved by up to 23.6 ps and HopDelay's by the same amount within 0.70 ps. From 10 fF to 200 fF of receiver load it moved by up to 18.3 ps (sg13g2_inv_4, whose receiver's Miller capacitance couples the load to the pin) and HopDelay's within 0.43 ps. IOPATH and INTERCONNECT split the stage delay at the pin by convention (Bench r1). IOPATH reaches +38.18% (sg13g2_buf_8 falling on l100s48r10 at 0.03 ns) and INTERCONNECT +38.20% (sg13g2_inv_4 falling on l25s48r200 at 0.03 ns).

``make sweep JOBS=4`` at commit b285843 added the linear driver and OpenSTA's columns, with the reference read from the cache of the run above (the decks are unchanged, so every session was a cache hit). Each entry is over the 2304 points, in %. ccs_ceff and prima gave the figures of dmp_ceff_elmore at every point with both libraries, and the kit's tables timed every net of the sweep.

=====================  ===========  ===========  ==========  ==========
column                 delay        delay        slew        slew
                       median       worst        median      worst
=====================  ===========  ===========  ==========  ==========
two_region             0.07         +0.79        0.04        -0.26
linear_own             16.67        -35.95       37.38       -56.43
linear_kit             12.89        -35.01       36.06       -56.00
dmp_ceff_elmore_own    2.71         +63.99       9.83        +25.21
dmp_ceff_two_pole_own  6.40         -114.92      21.69       -32.59
arnoldi_own            4.93         +50.41       14.22       +29.81
dmp_ceff_elmore_kit    4.04         +66.76       9.36        +30.68
dmp_ceff_two_pole_kit  6.29         -112.26      20.25       -31.94
arnoldi_kit            10.69        +57.03       15.53       +37.39
=====================  ===========  ===========  ==========  ==========

As on line2k, the Ceff calculators miss most at the first tap of sg13g2_buf_8 falling, here on l100s48r200 at 0.03 ns, where ngspice gives 835.79 ps, dmp_ceff_elmore 1370.61 ps (own tables) and dmp_ceff_two_pole -124.74 ps. arnoldi's worst is at the first tap of sg13g2_inv_4 falling at 1 ns (2877.67 ps against 1832.56 ps with the kit's tables), and the linear driver's at the first tap of sg13g2_inv_4 rising at 0.03 ns.

As a second run, ``hopdelay reference`` and ``hopdelay delay`` of the same commit on tests/cases/line2k.toml gave rows equal in every field to those of l100s20r10 at its inputs of 0.1 and 1 ns (32 points).

``hopdelay compare`` of the run at d4f40a9 printed these histograms, each over the 2304 points. Its bars then ended at 40 marks, so the counts carry the shape. Since commit b285843 the fullest bin takes 40 marks and the others are scaled to it.

::

   stage delay error, driver input to sink
        -0.40 to    -0.20 % | ######################################## 121
        -0.20 to     0.00 % | ######################################## 1327
         0.00 to     0.20 % | ######################################## 616
         0.20 to     0.40 % | ######################################## 112
         0.40 to     0.60 % | ######################################## 56
         0.60 to     0.80 % | ######################################## 72

   sink slew error
        -0.30 to    -0.20 % | ######################                   22
        -0.20 to    -0.10 % | ######################################## 102
        -0.10 to     0.00 % | ######################################## 233
         0.00 to     0.10 % | ######################################## 1854
         0.10 to     0.20 % | ######################################## 77
         0.20 to     0.30 % | ################                         16

::

   IOPATH error against the driver pin crossing (not gated)
       -30.00 to   -20.00 % | ########################                 24
       -20.00 to   -10.00 % | ######################################## 456
       -10.00 to     0.00 % | ######################################## 1188
         0.00 to    10.00 % | ######################################## 276
        10.00 to    20.00 % | ######################################## 180
        20.00 to    30.00 % | ######################################## 120
        30.00 to    40.00 % | ######################################## 60

   INTERCONNECT error against the pin-to-sink time (not gated)
       -10.00 to    -5.00 % | ######################################## 90
        -5.00 to     0.00 % | ######################################## 534
         0.00 to     5.00 % | ######################################## 506
         5.00 to    10.00 % | ######################################## 168
        10.00 to    15.00 % | ######################################## 500
        15.00 to    20.00 % | ######################################## 211
        20.00 to    25.00 % | ######################################## 124
        25.00 to    30.00 % | ######################################## 82
        30.00 to    35.00 % | ######################################## 63
        35.00 to    40.00 % | ##########################               26

Second Ceff
-----------

The spec rows r1_inv_4_ceff and r1_buf_8_ceff hold HopDelay's D(s, Ceff) against a second Ceff, which benches/ceff_check.py computes for every driver arc of the cell on line2k, line100, short and light. The script shares only its inputs with HopDelay: the written library, the SPEF, and HopDelay's delay CSV, which names the arcs and their input slews and holds the values that are compared. Its SPEF and Liberty readers, pi model, table look-up and Ceff loop are its own. The loop is the one in doc/method.rst, started at C1 + C2 or at the tables' last load index when that is smaller. HopDelay started at C1 + C2 itself until commit c95f5e8. The converged ramp of each arc then drives the script's pi model in ngspice, and the charge delivered from the ramp start to t50 is compared with the closed form.

=====================  =========================================================  =================
figure                 worst over the cell's arcs                                 gate
=====================  =========================================================  =================
ceff_delay_error_pct   100 \|D_csv - D\| / max(\|D\|, 40 ps), D_csv in iopath_ps  5, rows r1_*_ceff
ceff_error_pct         100 \|Ceff_csv - Ceff\| / Ceff, Ceff_csv in ceff_ff        printed only
ceff_charge_error_pct  100 \|Ceff - Q / dV\| / (Q / dV)                           printed only
=====================  =========================================================  =================

In the last row Q is the charge that ngspice integrates over the window and dV is the swing from the starting rail to the output threshold. In the CI run of commit 26d2099 the two gated figures over the three lines were 0.0001 (sg13g2_inv_4) and 0.0002 (sg13g2_buf_8). The figures below were printed by benches/ceff_check.py at commit 3314a9b, called as benches/r1.sh calls it, on the delay CSV of ``hopdelay delay`` on line2k from a Release build of commit 7837e80 with the committed library liberty/hopdelay_typ.lib.

==============  ====================  ==============  =====================
cell            ceff_delay_error_pct  ceff_error_pct  ceff_charge_error_pct
==============  ====================  ==============  =====================
sg13g2_inv_4    0.0000                0.0000          0.0022
sg13g2_buf_8    0.0002                0.0000          0.0006
==============  ====================  ==============  =====================

On line2k both loops start below the last load index of 12 pF (3.05 pF for sg13g2_inv_4 and 3.04 pF for sg13g2_buf_8), so the clamp does not act. The script converged in 7 to 11 passes, to 0.73 to 0.86 pF for sg13g2_inv_4 and 0.61 to 0.65 pF for sg13g2_buf_8, and the two Ceffs agree to the digits that the CSV prints. The same run on the CSVs of builds of 7837e80 with each fault patch applied gave the following values of ceff_delay_error_pct.

==========  ============  ============
patch       sg13g2_inv_4  sg13g2_buf_8
==========  ============  ============
pi_swap     263.88        246.11
ceff_total  280.09        267.23
==========  ============  ============

Playback of the stage models
----------------------------

``Cells/Playback`` in tests/unit/playback_test.cpp plays the stage models of each cell back in ngspice beside the transistor netlist, from the same input ramp (doc/characterization.rst). Each entry is the error of the model's 50% crossing (delay from the input's 50% crossing) and of its 20% to 80% slew, at input slews of 0.1 ns and 1 ns. The small load is the cell's own output capacitance, 4.808 fF for sg13g2_inv_4 and 9.352 fF for sg13g2_buf_8. The rail-held columns were printed by a run of that test at commit 083336c, whose capacitances were means over the swing with the stage input held at the rail (the same figures as at commit 227fa23). The switching columns were printed by a run at commit 2d6034a, with the capacitances taken at the switching bias.

==============  =====  ==============  ==============  ==============  ==============  ==============
cell            edge   load            0.1 ns                          1 ns
                                       rail-held       switching       rail-held       switching
==============  =====  ==============  ==============  ==============  ==============  ==============
sg13g2_inv_4    fall   1 pF            -0.16, +0.09    -0.22, +0.07    -0.11, +0.13    -0.14, +0.12
sg13g2_inv_4    fall   line2k pin      -0.18, +0.28    -0.26, +0.27    -0.08, +0.28    -0.12, +0.27
sg13g2_inv_4    fall   line2k far end  +0.05, +0.20    +0.04, +0.20    +0.04, +0.20    +0.03, +0.20
sg13g2_inv_4    fall   own             -2.21, +2.19    -3.63, +1.80    -0.78, +2.33    -2.27, +1.63
sg13g2_inv_4    rise   1 pF            -0.03, +0.09    -0.14, +0.06    -0.05, +0.11    -0.12, +0.08
sg13g2_inv_4    rise   line2k pin      +0.01, +0.18    -0.12, +0.17    -0.03, +0.18    -0.09, +0.16
sg13g2_inv_4    rise   line2k far end  +0.04, +0.14    +0.02, +0.14    +0.03, +0.14    +0.01, +0.14
sg13g2_inv_4    rise   own             +0.34, +1.18    -2.53, +0.35    +1.80, +1.83    -1.44, +0.55
sg13g2_buf_8    fall   1 pF            -0.31, +0.20    -0.01, +0.05    -0.22, +0.27    +0.75, +0.03
sg13g2_buf_8    fall   line2k pin      -0.38, +0.35    +0.11, +0.18    -0.03, +0.56    +1.23, +0.27
sg13g2_buf_8    fall   line2k far end  +0.05, +0.19    +0.08, +0.19    +0.04, +0.19    +0.19, +0.19
sg13g2_buf_8    fall   own             -1.50, +2.53    -0.74, +1.78    -1.49, +5.99    -0.26, +2.17
sg13g2_buf_8    rise   1 pF            -0.18, +0.15    -0.04, +0.00    -0.14, +0.21    +0.68, +0.00
sg13g2_buf_8    rise   line2k pin      -0.18, +0.25    -0.04, +0.13    +0.06, +0.29    +0.99, +0.14
sg13g2_buf_8    rise   line2k far end  +0.03, +0.11    +0.04, +0.10    +0.03, +0.11    +0.16, +0.10
sg13g2_buf_8    rise   own             -0.68, +1.93    -0.08, +0.47    -0.02, +7.61    +0.73, +0.75
==============  =====  ==============  ==============  ==============  ==============  ==============

At commit 083336c two figures missed 5%: sg13g2_buf_8's slew into its own output capacitance at a 1 ns input, +5.99% falling and +7.61% rising, with a Miller capacitance of the last stage of 6.45 and 6.92 fF. They were listed misses of the test. At the switching bias that Miller capacitance is 6.03 fF on both edges, the two slews come to +2.17% and +0.75%, and every figure lies within 3.7%, so the list of misses is empty. An earlier scratch run of the falling edge with 6.0 fF had given +2.4%. The bias costs some delay elsewhere. sg13g2_buf_8 into 1 pF and line2k at a 1 ns input went from -0.22% to +0.75% and from -0.03% to +1.23% (falling), with net1 at 14.33 fF to ground against 12.03 fF, and sg13g2_inv_4's delay into its own load went from -2.21% to -3.63% (falling, 0.1 ns). The copy of the chain with the last stage's capacitances doubled moved the delay by +18% to +34% and the slew by +9% to +44% into the small load, and the test now requires each of those figures to miss 5%.

Before the node capacitance was taken as the node's whole capacitance less both Miller capacitances that the model couples to it, the first version of this run at commit a99d82c subtracted the share that reached the next node in the stage's own sweep (about 8.5 fF at net1 against the next stage's Miller of 6.4 to 6.9 fF). net1 of sg13g2_buf_8 was then about 2 fF short, and its delay into the small load missed by -5.0% (0.1 ns) and -5.7% (1 ns) while 1 pF and line2k stayed within 3.5%. The quasi-static pin-to-output table before these models missed sg13g2_buf_8's delay into 1 pF at 1 ns by -33.9% (rising) and -41.4% (falling), at commit 8885add.

Light nets
----------

sg13g2_buf_8 was run on scratch light nets outside tests/cases, written from copies of line2k.toml by ``hopdelay cases`` at commit 227fa23 with receivers of 10 fF load at the four taps and inputs of 0.1, 1 and 4 ns. Their references came from ``hopdelay reference`` at that commit with a hand-set settling time, which the computed windows now make unnecessary. They were timed by ``hopdelay delay`` of commit 097674a with build/lib/typ/hopdelay_typ.lib, equal to liberty/hopdelay_typ.lib, and compared by ``hopdelay compare``. Each entry is the signed worst error of the cell and output edge, with the figure of the matched start (commit 227fa23) after it.

============  ===============  =====  ==============  ==============
case          line             edge   stage delay     sink slew
============  ===============  =====  ==============  ==============
light50       50 Ohm 0.2 pF    fall   +1.15 (+3.47)   +2.34 (+2.66)
light50       50 Ohm 0.2 pF    rise   +1.52 (+3.50)   -1.00 (-1.73)
light300      300 Ohm 0.3 pF   fall   +1.10 (+4.66)   +2.21 (-2.64)
light300      300 Ohm 0.3 pF   rise   +1.28 (+5.59)   -2.66 (-3.29)
light500      500 Ohm 0.45 pF  fall   +0.87 (+3.73)   -2.50 (-2.74)
light500      500 Ohm 0.45 pF  rise   +0.93 (+4.63)   -2.99 (-3.16)
light1k       1 kOhm 0.4 pF    fall   +1.03 (+2.76)   -4.33 (-4.47)
light1k       1 kOhm 0.4 pF    rise   +0.98 (+3.16)   -3.25 (-3.33)
============  ===============  =====  ==============  ==============

Every figure is within 5%. Lighter or more resistive nets of the sixth review round (doc/design_review.rst) missed, and the light case now holds and gates them (Light case).

Start of the stage chain
------------------------

The pin of line100 was tabulated at commit 7837e80, whose driver was the matched start, against ngspice with the reference deck of ``hopdelay reference`` and extra measurements of the pin at 10% to 90% of its swing. HopDelay's pin was read from a scratch build that printed the same crossings. Each entry is HopDelay's crossing minus ngspice's, in ps, at 10%, 50% and 80% of the swing. The entries marked (a) belong to arcs whose matched start was clamped to the earliest start searched, where the pin sits at the anchor level before the input moves.

==============  =====  =====  =======  =====================  =====================
cell            edge   slew   ngspice  matched start          chain from input
                       ns     50% ps   10%    50%    80%       10%    50%    80%
==============  =====  =====  =======  =====================  =====================
sg13g2_inv_4    fall   0.1       5259    +264   +220   +216        -1     +5     +1
sg13g2_inv_4    rise   0.1       6691    +272   +210   +207        -0     +6     +3
sg13g2_inv_4    fall   1         5670    +261   +218   +214        -6     -1     -4
sg13g2_inv_4    rise   1         7083    (a)     +1     -2        -7     -1     -4
sg13g2_buf_8    fall   0.1       2551    (a)     -2     -3        -1     +2     +1
sg13g2_buf_8    rise   0.1       3265      -1     +2     +1        -1     +2     +2
sg13g2_buf_8    fall   1         2712    +241   +176   +175        -2     +1     +0
sg13g2_buf_8    rise   1         3431    +269   +189   +188        -1     +2     +1
==============  =====  =====  =======  =====================  =====================

Where it was not clamped, the matched start handed the pin to the chain 241 to 272 ps late at the 10% level, and the chain then ran parallel to ngspice, 175 to 220 ps late at 50%. Ceff on line100 is about 0.93 of the net's capacitance. It is reckoned by equal charge over the estimate's whole window, and most of the charge that the line's resistance holds back is made up before the anchor, so after the anchor the chain sees almost the whole capacitance (the line's RC is about 0.5 ns against an edge of 4 to 10 ns). Started so that it reaches t50 into the smaller lumped Ceff, it reaches t50 late in the net. The stage models alone reproduce the library's own delay tables into lumped loads of 1, 3 and 10 pF within 0.33% for both cells, both edges and inputs of 0.1 and 1 ns (a scratch program on the committed library), so a start that is tied to Ceff can only add error.

The starts below were run on line2k and on line100 and short at commit 7837e80, from a scratch build that added the candidate starts (not kept), with the same library and references as the tabulation. The line2k reference came from ``hopdelay reference`` at that commit (its rows agree within 0.2 ps with the settled windows below). Each figure is the worst magnitude in percent over both cells, edges, slews and sinks, and the last columns give how many of the eight arcs of each line had a clamped start.

==================================================  ===========  ===========  ===========  =========
start                                               line2k       line100      short        clamped
                                                    delay, slew  delay, slew  delay, slew
==================================================  ===========  ===========  ===========  =========
matched on a lumped Ceff (earlier default)          3.40, 0.35   5.99, 0.06   5.43, 4.10   0, 3, 0
hand-over at t50                                    5.87, 0.57   0.75, 4.42   0.42, 9.56
hand-over at t_o                                    4.25, 0.46   11.78, 0.06  7.38, 11.32
matched on the pi model                             2.30, 0.33   0.13, 0.06   0.50, 0.93   4, 8, 6
matched on the whole net, pin at t50                7.64, 0.33   0.13, 0.06   0.50, 0.93   3, 8, 6
matched on the pi's charge from t_o to t50          0.64, 0.33   0.13, 0.06   0.50, 0.93   8, 8, 8
one relaxation pass, chain loaded by the net's      383, 147     103, 38      88, 79
current under the estimate
the same pass, chain keeping Ceff                   49, 6.8      1.36, 2.83   1.76, 9.03
chain from the input's start (default)              0.26, 0.22   0.11, 0.06   0.50, 0.94
==================================================  ===========  ===========  ===========  =========

A clamped start sits at the anchor level long before the input moves and the chain pulls the pin back, so the clamped rows of line100 and short are close to the chain from the input's start. The relaxation pass follows "A Decoupling Technique for CMOS Strong-Coupled Structures", Section 3: the net's current under the estimate's ramp loads the chain alone, and the net is then driven by the chain's pin waveform. With only the pin's own capacitance the chain can't follow that current, and one pass is far from the coupled solution, which is the chain from the input's start itself. The chain from the input's start is the most accurate on every line and is the default. With it the pin of line100 lies within 7 ps of ngspice at every level in the table above.

Settling of the reference
-------------------------

The settling windows of ``hopdelay reference`` (doc/reference.rst) were run at commit b3eb3df with build/lib/typ/hopdelay_typ.lib from ``make lib``, equal to liberty/hopdelay_typ.lib, on line2k and on the scratch copies of line100 and short without a hand-set settling time. The windows below follow the ramp of the slowest input slew.

=======  ============  ===================  ===================
case     cell          after rising input   after falling input
=======  ============  ===================  ===================
line2k   sg13g2_inv_4  42.65 ns             48.93 ns
line2k   sg13g2_buf_8  36.60 ns             33.49 ns
line100  sg13g2_inv_4  63.73 ns             84.41 ns
line100  sg13g2_buf_8  44.20 ns             33.89 ns
short    sg13g2_inv_4  3.40 ns              3.98 ns
short    sg13g2_buf_8  1.62 ns              1.35 ns
=======  ============  ===================  ===================

Every point of line100 and short settled within 1% in the first run at both input slews, and every figure agreed within 0.05 ps with the scratch references that had 60 ns and 5 ns added by hand. On line100 at a 1 ns input slew the sinks of sg13g2_inv_4 came within 1% of their rails 18.46 ns after the rising input ramp and 27.30 ns after the falling one, found by bisecting each window alone. That is 29% and 32% of the computed windows. tests/unit/reference_test.cpp runs this deck with the computed windows and with windows of 18 ns and 27 ns, which must fail the 1% check.

On line2k the rows of the rising input are unchanged from the earlier window of five line time constants (30.4 ns), and the rows of the falling input moved by up to 0.20 ps (sg13g2_inv_4, rising output at 1 ns). The earlier window left the far end 87 uV from its rail when the falling input began. Windows of 42.65 ns to 200 ns after the rising input gave the same rows within 0.005 ps, so the shift comes from the unsettled start under the earlier window and the new figures are the settled ones.

Characterisation
----------------

In the CI run of commit 227fa23 ``hopdelay characterize`` wrote the typical library in 98 s on two cores, at the committed grids of 24 slews by 20 loads for sg13g2_inv_4 and 22 by 20 for sg13g2_buf_8 (920 points, both edges in each transient), with the three stage sessions inside that time. The reference on line2k took 4 s, signoff 343 s (332 s of it for the four faults, each a fresh build of ``hopdelay`` in signoff's copy), and the whole of ``.ci/run`` 646 s on a clean clone with an empty HOME, restricted to two cores. The typical library took 174 s before the stage models, at commit 8885add, so the two runs differ in more than the stage sessions, which took under 2 s on their own in a run of ``hopdelay characterize`` on this machine.

In the CI run of commit 26d2099 on two cores the typical library took 77 s at the same grids, the reference on line2k, line100 and short 9 s, signoff 348 s (338 s of it for the five faults) and the whole of ``.ci/run`` 585 s.

The fault builds go through ccache since commit 7b8c9f8. On commit 2be1556, before that change, ``signoff run signoff/hopdelay.toml --only faults`` on this machine restricted to two cores (``taskset -c 0,1``, after ``make build lib JOBS=2``) took 519 s. Each fault build took 179 to 185 s while two ran side by side, and 82 s for drive_weak alone. ``.ci/run`` on a clean clone of commit 4afb94d under the same restriction took 404 s. Its main build took 161 s through the empty cache, the five fault builds took 3 to 6 s each (132 hits and 3 misses, one for each of the three patches), and signoff took 36 s, 20 s of it for the faults.

In the CI run of commit 7cfc185 on two cores (``taskset -c 0,1``, clean clone, empty HOME), with the per-arc grids of 120 and 88 points, the typical library took 16 s (208 points, the stage sessions 2.5 s of it), the reference 11 s, signoff 28 s and the whole of ``.ci/run`` 306 s. The main build through the empty cache took 172 s and ctest 75 s. doc/characterization.rst gives the budget that these figures project.

In the CI run of commit 03e4400 on two cores under the same conditions, with the light case in bench r1 and the stage capacitances taken in two sessions, the typical library took 25 s, the reference on the four cases 93 s (light's 14 sessions most of it), signoff 271 s (spec 135 s, faults 133 s, side by side) and the whole of ``.ci/run`` 821 s. The main build through the empty cache took 282 s and ctest 122 s (298 tests). Bench r1 runs light's sessions with one worker for each cell, and every fault runs its bench again, which is where signoff's time went.

In the CI run of commit 64580cc on two cores under the same conditions, with the nine nets of light, the pin charge sessions and the reference's step on the output edge, ``.ci/run`` took 749 s on a clean clone with an empty HOME. The main build through the empty cache took 243 s, ctest 145 s (335 tests), the typical library 28 s, the reference on the four cases 115 s and signoff 213 s (spec 126 s, faults 84 s, side by side), and it ended in SIGNOFF PASS.
