Accuracy
========

Every figure below names the run that made it. Errors are 100 (HopDelay - ngspice) / max(\|ngspice\|, 40 ps), which is the bound "5% or 2 ps, whichever is larger" expressed as a percentage of 5. The ngspice reference is the transistor-level run of ``hopdelay reference`` on the same 20-segment network as the SPEF, with the kit's cell netlists at the typical corner.

Bench r1 on line2k
------------------

The figures below come from ``.ci/run`` on a clean clone of commit 8885add, restricted to two cores, which runs ``make check``. Its ``make compare`` step joined HopDelay's CSV with ``hopdelay reference`` on line2k (32 sinks), and ``signoff run signoff/hopdelay.toml`` ran the bench r1 rows on signoff's own header and netlist with the same result. Each entry is the signed worst error of its cell and output edge, over both input slews and all four taps.

==============  =====  ===========  =========  ======  ============
cell            edge   stage delay  sink slew  iopath  interconnect
==============  =====  ===========  =========  ======  ============
sg13g2_inv_4    fall   +3.28        +0.33      +2.40   +6.06
sg13g2_inv_4    rise   +3.26        -0.29      -9.01   +11.23
sg13g2_buf_8    fall   +2.36        +0.14      +32.15  -6.53
sg13g2_buf_8    rise   +2.39        -0.20      +23.89  -3.97
==============  =====  ===========  =========  ======  ============

The stage delay runs from the driver input's 50% crossing to the sink's 50% crossing, and the sink slew is its 20% to 80% time. Both are gated at 5 by the spec rows r1_inv_4_stage_delay, r1_inv_4_sink_slew, r1_buf_8_stage_delay and r1_buf_8_sink_slew. IOPATH is D(s, Ceff) against the driver pin's own 50% crossing in ngspice, and INTERCONNECT is the sink crossing minus t50 against the pin-to-sink time in ngspice. Their split is a convention, so they are printed and not gated. On the resistive line the real pin crosses well before D(s, Ceff) for sg13g2_buf_8, which is why its IOPATH error is large while the sum to each sink holds.

The rows r1_inv_4_ceff and r1_buf_8_ceff compare D(s, Ceff) at HopDelay's Ceff with D at the Ceff that benches/ceff_check.py finds by driving its own pi model of the SPEF in ngspice with the same ramp. They gave 0.0019 and 0.0005. In the same signoff run the faults were caught as follows.

==================  =======================  ==========
fault               row                      value
==================  =======================  ==========
pi_swap             r1_inv_4_stage_delay     16.69
ceff_total          r1_inv_4_stage_delay     17.55
pi_swap_ceff        r1_buf_8_ceff            148.97
ceff_total_ceff     r1_buf_8_ceff            161.42
==================  =======================  ==========

signoff's own checks passed in that run: liberty, logic, arcs (18 items, between-point errors at most 1.3% in delay and 1.8% in slew), reference (median 8.59% against the kit's typical tables over 988 entries, bound 25%) and rebuilt.

Choice of the hand-over
-----------------------

The hand-over of the two-region driver was chosen on the worst stage delay and sink slew errors over line2k and over scratch copies of the 0.1 kOhm, 10 pF line (line100) and of the 1/10-length line (short: 200 Ohm, 0.3 pF, far end only). Every line had 20 segments, receivers of the driving cell at the taps, sg13g2_inv_4 and sg13g2_buf_8 as drivers, input slews of 0.1 ns and 1 ns and both output edges. The library was build/lib/typ/hopdelay_typ.lib from ``hopdelay characterize`` at the committed grids, equal to liberty/hopdelay_typ.lib. The line2k reference came from ``hopdelay reference --case tests/cases/line2k.toml``. The scratch cases were written by ``hopdelay cases`` from copies of line2k.toml, and their references need a longer settling window than the line's own, so they set ``settle_ns`` (60 for line100, 5 for short). For line100 the window was lengthened by 60 ns in a scratch build before ``settle_ns`` existed, which gives the same deck. Each row is ``hopdelay delay --handover X`` followed by ``hopdelay compare``, and every figure is the worst magnitude in percent.

================================  =======  =======  =======  =======  =======  =======
hand-over                         line2k   line2k   line100  line100  short    short
                                  delay    slew     delay    slew     delay    slew
================================  =======  =======  =======  =======  =======  =======
at t50                            5.39     0.63     0.76     4.39     1.12     11.57
at t_o (0.9 or 0.1 Vdd crossing)  4.00     0.42     11.82    0.16     6.66     14.65
matched on a lumped Ceff          3.28     0.33     6.17     0.16     5.31     14.72
matched on the pi model           5.55     0.41     7.16     0.16
================================  =======  =======  =======  =======  =======  =======

The last row came from a scratch build that drove the pi model (C1, R, C2) instead of a lumped Ceff during the search for t_h. It was not run on short and is not kept. The matched start on a lumped Ceff is the default. It is the most accurate choice on line2k, where bench r1 holds the gates of this release. On line100 its sink slews are within 0.2% and sg13g2_inv_4's stage delays within 4.0%, but sg13g2_buf_8 is +6.2% falling and +5.2% rising. On short every choice misses the slew gate, with far-end slews 5.5% to 14.7% too narrow under the matched start, because the DC current model has no output capacitance of its own and, for sg13g2_buf_8, no first-stage delay. Both lines and their gates come with step 4 (signoff/pending, roadmap:cases:line100 and roadmap:cases:short).

With the matched start, the worst stage delay error of each cell and edge on line2k became 13.6% to 16.7% with pi_swap and 14.6% to 17.6% with ceff_total, from scratch builds of each patch run on the same library and reference.

Playback of the current tables
------------------------------

``Cells/Playback`` in tests/unit/playback_test.cpp drives the transistor netlist and a behavioural source that plays back the DC current table from the same 1 ns input ramp into 1 pF. The figures below were printed by one run of that test on this machine.

==============  ==========================  ==========================
cell            delay error                 slew error
==============  ==========================  ==========================
sg13g2_inv_4    -0.65% and -0.67%           -0.20% and -0.29%
sg13g2_buf_8    -33.9% rising, -41.4% fall  within 2.3%
==============  ==========================  ==========================

sg13g2_buf_8's table is swept from pin A to the output, so it has no delay of the first stage (about 0.2 ns). Its delays stand as a listed miss in the test and in signoff/pending (own:playback:sg13g2_buf_8).

Characterisation
----------------

In the same CI run ``hopdelay characterize`` wrote the typical library in 174 s on two cores, at the committed grids of 24 slews by 20 loads for sg13g2_inv_4 and 22 by 20 for sg13g2_buf_8 (920 points, both edges in each transient). The reference on line2k took 6 s, signoff 345 s (337 s of it for the four faults, each a fresh build of ``hopdelay`` in signoff's copy), and the whole of ``.ci/run`` 706 s.
