Performance
===========

HopDelay integrates every RC net in time, where OpenSTA's calculators reduce each net to a few moments, so a stage costs more. Its cost is measured by ``make bench`` on a chain of sg13g2_inv_4 stages, each driving a line of ten pi segments (50 Ohm and 0.05 pF a segment) into the next, the last into the output port with a 0.01 pF load, with a 0.1 ns input transition. benches/chain.py writes the chain's Verilog, SPEF and SDC. Both tools read the project's own Liberty (build/lib/typ/hopdelay_typ.lib) and the same files.

The bench
---------

``make bench`` (``BENCH_STAGES``, 1000 by default, takes a list) runs benches/bench.sh for each count. Every run is timed from start to exit, so it holds reading the Liberty, netlist, SDC and SPEF, timing every arc and writing the SDF, and for HopDelay the per-sink CSV as well. Peak memory is the resident set that GNU time reports for the process. Each figure is the median of three runs (``REPEAT``).

================================  ============================================================================
run                               command
================================  ============================================================================
hopdelay --jobs 1                 ``hopdelay delay --jobs 1`` with the default two-region driver
hopdelay --jobs N                 the same on N threads (``JOBS``, all cores by default)
opensta dmp_ceff_elmore           sta/bench.tcl: read, ``sta::find_timing_cmd 1``, ``write_sdf``
opensta dmp_ceff_elmore -threads  the same with ``sta -threads N``
opensta arnoldi                   sta/bench.tcl with the arnoldi calculator
================================  ============================================================================

Both tools also run a chain of one stage, and "further" is the cost of a stage beyond it, (run - run of one stage) / (stages - 1), which leaves out each tool's fixed start (OpenSTA takes about 0.08 s and 34 MB for one stage, HopDelay 0.02 s and 8 MB). The ratios are to OpenSTA's dmp_ceff_elmore on one thread. The bench fails if the SDF or CSV of the two HopDelay runs differ in a byte, and prints each tool's worst arrival at the output port as a check that both timed the same chain. No figure fails it, and CI prints the table at 1,000 stages.

A chain is a narrow design. Each stage has a rising and a falling output edge, and those two are all that can run side by side, so HopDelay on a chain gains at most a factor of 2 from threads.

Figures
-------

The run was ``REPEAT=5 make bench BENCH_STAGES="1000 10000"`` at commit b76e1e2 on this machine (eight cores, no other job running), with OpenSTA 3.1.0. Times are in microseconds a stage, memory in MB.

=======  ====================================  ==========  =======  =======  ===========  ============
stages   run                                   a stage     further  peak MB  time ratio   memory ratio
=======  ====================================  ==========  =======  =======  ===========  ============
1,000    hopdelay --jobs 1                     758.0       742.7    10.8     2.09         0.28
1,000    hopdelay --jobs 8                     586.0       561.6    10.7     1.62         0.28
1,000    opensta dmp_ceff_elmore               362.0       275.3    38.9     1.00         1.00
1,000    opensta dmp_ceff_elmore -threads 8    317.0       225.2    38.8     0.88         1.00
1,000    opensta arnoldi                       326.0       243.2    38.2     0.90         0.98
10,000   hopdelay --jobs 1                     717.4       716.1    45.0     2.61         0.52
10,000   hopdelay --jobs 8                     510.5       509.1    45.0     1.86         0.52
10,000   opensta dmp_ceff_elmore               274.8       269.3    87.3     1.00         1.00
10,000   opensta dmp_ceff_elmore -threads 8    270.4       264.7    87.3     0.98         1.00
10,000   opensta arnoldi                       158.1       152.6    81.2     0.58         0.93
=======  ====================================  ==========  =======  =======  ===========  ============

Wall times on this machine vary by up to half between runs of the same binary. The same bench with three runs a figure, just before at the same commit, gave 3.63 (one thread) and 2.30 (eight) at 10,000 stages, with 835.0 us a stage for HopDelay and 230.3 us for dmp_ceff_elmore, and arnoldi above is faster than dmp_ceff_elmore although both read and write the same. Instruction counts do not vary. Under ``valgrind --tool=callgrind`` at the same commit HopDelay (``--jobs 1``) ran 2,936.7 million instructions on the 1,000-stage chain and 27.8 million on the one-stage chain, and OpenSTA's dmp_ceff_elmore 788.9 million and 138.2 million, so a further stage costs 2.91 million instructions in HopDelay against 0.65 million in OpenSTA, 4.47 times as many.

HopDelay's memory grows by 3.8 KB a stage and OpenSTA's by 5.5 KB. The worst arrival at the output port of the 10,000-stage chain was 6,155,912 ps from HopDelay, 6,182,316 ps from dmp_ceff_elmore and 6,768,925 ps from arnoldi.

At 100,000 stages, from ``REPEAT=1 make bench BENCH_STAGES=100000`` at commit b76e1e2 (one run each), HopDelay took 761.9 us a stage on one thread and 569.0 us on eight, with 389.1 MB, against 226.3 us and 572.8 MB for dmp_ceff_elmore, 169.2 us for dmp_ceff_elmore with eight threads and 163.4 us for arnoldi. The ratios were 3.37 and 2.51 in time and 0.68 in memory.

Before this work, one run at commit 6301014 took 72 s (20 MB) at 1,000 stages and 745 s (144 MB) at 10,000, and the same chain took 5.12 s and 60.7 s at commit eab2d34 (one run each, ``/usr/bin/time``).

Cost of a stage
---------------

The two-region driver takes about 333 time steps an edge on this chain, because a step may move no node by more than 1/256 of the supply (doc/method.rst). The changes below keep every step and every figure. Every stage delay and slew of line2k, line100, short and light, with each hand-over and with the linear driver, moved by at most 0.001 ps against commit eab2d34, the printing resolution of the CSV, and the 1,000-stage chain's CSV and SDF stayed byte-identical.

- Each DC current and pin charge table is wrapped once a transient in a surface that checks its shape once and gives the value and both slopes of its bilinear patch in one look-up, searching each axis from the last patch used. The node solves take Newton's method on that slope and search a bracket only on failure, and the receivers' tangents take their partial derivatives from the same look-up instead of four probes. This took the 1,000-stage chain from 4.81 s to 0.90 s (medians of five runs at commits eab2d34 and fae28ec) with 11.1 look-ups a step and 1.53 Newton iterations a solve.
- Each step attempt reduces the RC tree to the driver pin, the sinks and their branch nodes before the receivers' passes, and recovers the other nodes after them.
- The matched hand-over (``--handover matched``) is found by secant and Illinois steps in 4 to 14 lumped transients where the bisection took 49 (doc/method.rst). The default hand-over at the input's start has no search, so the bench does not use it.
- Nets are found through an index built after the SPEF is parsed, and the Verilog reader checks its declared wires in a set. The reader's linear search had taken 51 s of a 100,000-stage run.
- The SPEF reader reads line by line, moves the parsed nets out, and names the nodes of each capacitor and resistor by their position in the net's own list of names. Peak memory at 10,000 stages fell from 141.6 MB to about 46 MB.

- The look-up is inlined into the transient, the reduction walks its eliminated nodes from a list and takes the network's rows over instead of copying them, the chain keeps its stages' capacitances, and the transient takes the tree that the stage has already built. Under callgrind a 100-stage chain went from 368.3 to 314.9 million instructions (commits 814a30e and e3a802c), with every output byte-identical.

After these changes, the transient with its inlined look-ups is about 47% of a single-threaded run on the 1,000-stage chain and the node solves 23% (perf at commit e3a802c). The chain took 666,000 time steps, 1,346,347 passes and 4,122,338 Newton iterations over its 2,000 edges.

Threads
-------

``hopdelay delay --jobs N`` orders the instances once from the input ports, as one thread would, and lists a task for every instance, arc, related pin and output edge in that order. N worker threads take the lowest-numbered ready task. An instance's tasks become ready once every instance driving its inputs is done, and its sink slews are passed on in task order before its fan-out is released. The main thread merges finished tasks in the serial order, so the rows, SDF, summary, waveform point and the error reported are those of one thread. When tasks fail, the error of the first in the serial order is reported and no file is written. A request for more than four threads a core is cut there. The Makefile passes ``JOBS``, and the tests and benches that do not test threads pass ``--jobs 1``.

A wider design gains more. The case of the line2k sweep (``make sweep``, 36 nets, 288 stages and 1,152 sinks) took 1.85 s on one thread, 1.15 s on two and 0.44 s on eight, the median of three runs each of ``hopdelay delay`` at commit 0d1c8fd, with identical SDF and CSV.

The goal
--------

The goal is that at 10,000 stages HopDelay on one thread takes at most OpenSTA dmp_ceff_elmore's time a stage, less with all cores, and at most its peak memory. Memory is met (0.52 of OpenSTA's). Time is not met: 2.61 times on one thread and 1.86 times on eight in the run above, 3.63 and 2.30 in the run before it, and 4.47 times in instructions for a further stage. At the present step count, parity would need about 0.4 microseconds a time step against the 1.1 now, and threads add at most a factor of 2 on a chain. The miss stands in signoff/pending as bench:speed:chain_10k with these ratios.
