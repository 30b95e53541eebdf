Accuracy
========

Every figure below names the run that made it. Errors are 100 (HopDelay - ngspice) / max(\|ngspice\|, 40 ps), which is the bound "5% or 2 ps, whichever is larger" expressed as a percentage of 5. The ngspice reference is the transistor-level run of ``hopdelay reference`` on the same 20-segment network as the SPEF, with the kit's cell netlists at the typical corner.

Bench r1 on line2k
------------------

The figures below come from ``.ci/run`` on a clean clone of commit 227fa23, restricted to two cores, which runs ``make check``. Its ``make compare`` step joined HopDelay's CSV with ``hopdelay reference`` on line2k (32 sinks), and ``signoff run signoff/hopdelay.toml`` ran the bench r1 rows on signoff's own header and netlist with the same result. Each entry is the signed worst error of its cell and output edge, over both input slews and all four taps.

==============  =====  ===========  =========  ======  ============
cell            edge   stage delay  sink slew  iopath  interconnect
==============  =====  ===========  =========  ======  ============
sg13g2_inv_4    fall   +3.40        +0.35      +2.40   +6.23
sg13g2_inv_4    rise   +3.35        -0.24      -9.01   +11.35
sg13g2_buf_8    fall   +2.77        +0.17      +32.15  -6.00
sg13g2_buf_8    rise   +2.65        -0.18      +23.89  -3.64
==============  =====  ===========  =========  ======  ============

The stage delay runs from the driver input's 50% crossing to the sink's 50% crossing, and the sink slew is its 20% to 80% time. Both are gated at 5 by the spec rows r1_inv_4_stage_delay, r1_inv_4_sink_slew, r1_buf_8_stage_delay and r1_buf_8_sink_slew. IOPATH is D(s, Ceff) against the driver pin's own 50% crossing in ngspice, and INTERCONNECT is the sink crossing minus t50 against the pin-to-sink time in ngspice. Their split is a convention, so they are printed and not gated. On the resistive line the real pin crosses well before D(s, Ceff) for sg13g2_buf_8, which is why its IOPATH error is large while the sum to each sink holds. With the quasi-static table of the earlier model the same run gave +3.28 and +3.26 (sg13g2_inv_4) and +2.36 and +2.39 (sg13g2_buf_8) in stage delay, at commit 8885add.

In the same signoff run the faults pi_swap and ceff_total were caught as follows.

==================  =======================  ==========
fault               row                      value
==================  =======================  ==========
pi_swap             r1_inv_4_stage_delay     15.03
ceff_total          r1_inv_4_stage_delay     15.61
==================  =======================  ==========

signoff's own checks passed in that run: liberty, logic, arcs (18 items), reference (median 8.59% against the kit's typical tables over 988 entries, bound 25%) and rebuilt.

Second Ceff on line2k
---------------------

The spec rows r1_inv_4_ceff and r1_buf_8_ceff hold HopDelay's D(s, Ceff) against a second Ceff, which benches/ceff_check.py computes for every driver arc of the cell. The script shares only its inputs with HopDelay: the written library, the SPEF, and HopDelay's delay CSV, which names the arcs and their input slews and holds the values that are compared. Its SPEF and Liberty readers, pi model, table look-up and Ceff loop are its own. The loop is the one in doc/method.rst, except that it starts at C1 + C2 clamped to the table's last load index, where HopDelay starts at C1 + C2 itself. The converged ramp of each arc then drives the script's pi model in ngspice, and the charge delivered from the ramp start to t50 is compared with the closed form.

=====================  =========================================================  =================
figure                 worst over the cell's arcs                                 gate
=====================  =========================================================  =================
ceff_delay_error_pct   100 \|D_csv - D\| / max(\|D\|, 40 ps), D_csv in iopath_ps  5, rows r1_*_ceff
ceff_error_pct         100 \|Ceff_csv - Ceff\| / Ceff, Ceff_csv in ceff_ff        printed only
ceff_charge_error_pct  100 \|Ceff - Q / dV\| / (Q / dV)                           printed only
=====================  =========================================================  =================

In the last row Q is the charge that ngspice integrates over the window and dV is the swing from the starting rail to the output threshold. The figures below were printed by benches/ceff_check.py at commit 3314a9b, called as benches/r1.sh calls it, on the delay CSV of ``hopdelay delay`` on line2k from a Release build of commit 7837e80 with the committed library liberty/hopdelay_typ.lib.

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

``Cells/Playback`` in tests/unit/playback_test.cpp plays the stage models of each cell back in ngspice beside the transistor netlist, from the same input ramp (doc/characterization.rst). The figures below were printed by one run of that test at commit 227fa23. Each entry is the error of the model's 50% crossing (delay from the input's 50% crossing) and of its 20% to 80% slew, at input slews of 0.1 ns and 1 ns. The small load is the cell's own output capacitance, 4.8 fF for sg13g2_inv_4 and 9.4 fF for sg13g2_buf_8.

==============  =====  ==============  ==============  ==============
cell            edge   load            0.1 ns          1 ns
                                       delay, slew     delay, slew
==============  =====  ==============  ==============  ==============
sg13g2_inv_4    fall   1 pF            -0.16, +0.09    -0.11, +0.13
sg13g2_inv_4    fall   line2k pin      -0.18, +0.28    -0.08, +0.28
sg13g2_inv_4    fall   line2k far end  +0.05, +0.20    +0.04, +0.20
sg13g2_inv_4    fall   own             -2.21, +2.19    -0.78, +2.33
sg13g2_inv_4    rise   1 pF            -0.03, +0.09    -0.05, +0.11
sg13g2_inv_4    rise   line2k pin      +0.01, +0.18    -0.03, +0.18
sg13g2_inv_4    rise   line2k far end  +0.04, +0.14    +0.03, +0.14
sg13g2_inv_4    rise   own             +0.34, +1.18    +1.80, +1.83
sg13g2_buf_8    fall   1 pF            -0.31, +0.20    -0.22, +0.27
sg13g2_buf_8    fall   line2k pin      -0.38, +0.35    -0.03, +0.56
sg13g2_buf_8    fall   line2k far end  +0.05, +0.19    +0.04, +0.19
sg13g2_buf_8    fall   own             -1.50, +2.53    -1.49, +5.99
sg13g2_buf_8    rise   1 pF            -0.18, +0.15    -0.14, +0.21
sg13g2_buf_8    rise   line2k pin      -0.18, +0.25    +0.06, +0.29
sg13g2_buf_8    rise   line2k far end  +0.03, +0.11    +0.03, +0.11
sg13g2_buf_8    rise   own             -0.68, +1.93    -0.02, +7.61
==============  =====  ==============  ==============  ==============

Two figures miss 5%: sg13g2_buf_8's slew into its own output capacitance at a 1 ns input, +5.99% falling and +7.61% rising. They are listed misses of the test and stand in signoff/pending (own:playback:sg13g2_buf_8). In a scratch run of the played-back falling edge, the slew followed the Miller capacitance of the last stage: 6.45 fF, its mean over the swing with the input held at the rail, gave +6.0%, while 6.0 fF, about its small-signal value with both of the stage's devices saturated, gave +2.4% and moved the delay from -1.5% to -2.3%. The copy of the chain with the last stage's capacitances doubled moved the delay by +19% to +39% and the slew by +9% to +51% into the small load.

Before the node capacitance was taken as the node's whole capacitance less both Miller capacitances that the model couples to it, the first version of this run at commit a99d82c subtracted the share that reached the next node in the stage's own sweep (about 8.5 fF at net1 against the next stage's Miller of 6.4 to 6.9 fF). net1 of sg13g2_buf_8 was then about 2 fF short, and its delay into the small load missed by -5.0% (0.1 ns) and -5.7% (1 ns) while 1 pF and line2k stayed within 3.5%. The quasi-static pin-to-output table before these models missed sg13g2_buf_8's delay into 1 pF at 1 ns by -33.9% (rising) and -41.4% (falling), at commit 8885add.

The short line and light nets
-----------------------------

sg13g2_buf_8 was run on scratch cases outside tests/cases, written from copies of line2k.toml by ``hopdelay cases`` at commit 227fa23. Each was timed by ``hopdelay delay`` with the typical library of that commit and compared by ``hopdelay compare`` with ``hopdelay reference``. The short line (200 Ohm, 0.3 pF, far end only) carries both cells at 0.1 ns and 1 ns, and its reference at that commit was run with ``settle_ns = 5``, a hand-set settling time that the case format no longer has. The light nets carry sg13g2_buf_8 at 0.1, 1 and 4 ns with receivers at the four taps. Every line has 20 segments and receivers of 10 fF load. Each entry is the signed worst error of the cell and output edge.

============  =============  ============  =====  ===========  =========
case          line           cell          edge   stage delay  sink slew
============  =============  ============  =====  ===========  =========
short         200 Ohm 0.3 pF sg13g2_inv_4  fall   +5.43        -4.10
short         200 Ohm 0.3 pF sg13g2_inv_4  rise   +4.81        -3.34
short         200 Ohm 0.3 pF sg13g2_buf_8  fall   +3.52        -1.65
short         200 Ohm 0.3 pF sg13g2_buf_8  rise   +4.01        -1.31
light50       50 Ohm 0.2 pF  sg13g2_buf_8  fall   +3.47        +2.66
light50       50 Ohm 0.2 pF  sg13g2_buf_8  rise   +3.50        -1.73
light300      300 Ohm 0.3 pF sg13g2_buf_8  fall   +4.66        -2.64
light300      300 Ohm 0.3 pF sg13g2_buf_8  rise   +5.59        -3.29
light1k       1 kOhm 0.4 pF  sg13g2_buf_8  fall   +2.76        -4.47
light1k       1 kOhm 0.4 pF  sg13g2_buf_8  rise   +3.16        -3.33
light500      500 Ohm 0.45pF sg13g2_buf_8  fall   +3.73        -2.74
light500      500 Ohm 0.45pF sg13g2_buf_8  rise   +4.63        -3.16
============  =============  ============  =====  ===========  =========

Every sink slew is now within 5%. With the quasi-static table the short line gave slews 5.5% to 14.7% too narrow (commit 8885add), and the same light nets, run with a build of the first version of the stage models (the model of commit a99d82c), gave up to -7.9% (light50, falling, 4 ns). Three stage delays miss 5%, all at a 0.1 ns input: sg13g2_inv_4 falling on short (+5.43%) and sg13g2_buf_8 rising on light300 (+5.59% at the first tap, +5.11% at the far end). In each of them t50 lies before ngspice's pin crossing (IOPATH -3.19% on light300) while HopDelay's own pin crosses about 16 ps after t50, so the device region starts late on these nearly capacitive nets. That is the cause that the device-region issue takes up, and neither line is gated yet (roadmap:cases:short and own:light_nets:sg13g2_buf_8 in signoff/pending).

Choice of the hand-over
-----------------------

The hand-over of the two-region driver was chosen with the earlier driver model, a quasi-static DC current table from the pin to the output with no capacitance of its own, at commit 8885add. It was chosen on the worst stage delay and sink slew errors over line2k and over scratch copies of the 0.1 kOhm, 10 pF line (line100) and of the 1/10-length line (short: 200 Ohm, 0.3 pF, far end only). Every line had 20 segments, receivers of the driving cell at the taps, sg13g2_inv_4 and sg13g2_buf_8 as drivers, input slews of 0.1 ns and 1 ns and both output edges. The library was build/lib/typ/hopdelay_typ.lib from ``hopdelay characterize`` at the committed grids, equal to liberty/hopdelay_typ.lib. The line2k reference came from ``hopdelay reference --case tests/cases/line2k.toml``. The scratch cases were written by ``hopdelay cases`` from copies of line2k.toml. Their references needed a longer settling window than the line's own, so they set ``settle_ns`` (60 for line100, 5 for short), a case key that the computed windows have since replaced (Settling of the reference, below). For line100 the window was lengthened by 60 ns in a scratch build before ``settle_ns`` existed, which gives the same deck. Each row is ``hopdelay delay --handover X`` followed by ``hopdelay compare``, and every figure is the worst magnitude in percent.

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
