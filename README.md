# HopDelay

HopDelay is a delay calculator for the IHP SG13G2 kit, built for one hard stage: a gate driving a long resistive line whose far-end edge is slow and distorted. It reads Liberty, a gate-level Verilog netlist, a small SDC file and SPEF, reduces each net to a pi model, iterates an effective capacitance against the driver's NLDM tables, times the output edge with the linear output estimate of "A Decoupling Technique for CMOS Strong-Coupled Structures", drives the whole RC network with the cell's chain of channel-connected stages (each a DC current table with its node and Miller capacitances), loads every sink with its receiver's first stage, and writes SDF. It characterises its own Liberty with ngspice from the kit's transistor netlists and compares every stage against transistor-level ngspice runs of the same network.

## Set-up

Two commands set up a fresh machine and run everything. Both install missing apt packages first.

| command | what it does |
|---|---|
| `make run` | builds, characterises the typical library if it is missing, writes the line2k, line100, short and light cases, runs HopDelay's two drivers, OpenSTA's delay calculators and the ngspice reference on them and prints the side-by-side table with error histograms |
| `make check` | builds, runs every unit test, characterises the typical library afresh, regenerates the cases and fails on any difference, prints the side-by-side table of the four cases with OpenSTA's columns, draws the plots, reads HopDelay's SDF back in OpenSTA, reads every written file in OpenSTA, maps a small design with Yosys, prints the speed bench at 1,000 stages, and runs `signoff run signoff/hopdelay.toml` |

The machine must provide ngspice, OpenSTA (`sta`), Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. The plots need matplotlib for /usr/bin/python3, which `make deps` installs as python3-matplotlib (`HOP_PYTHON` names another interpreter). `signoff` is the project's sign-off tool and is needed by `make check`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every part of the specification not built yet.

Every C++ compile goes through ccache when it is installed, and `make deps` installs it. The Makefile exports `CCACHE_DIR` as the absolute path of build/ccache, so the fault builds that signoff runs in its copies of the project (under /var/tmp/signoff-*/) share the cache that the main build filled. CMakeLists.txt passes the source tree to ccache as `base_dir`, because each copy lies at another path and its absolute include and source paths would otherwise miss. `signoff run` started outside make needs the same `CCACHE_DIR` to reach that cache. `make check` prints the time of each of its parts as "PART took N s" and ccache's figures after signoff.

Other targets are `make lib` (the typical library into build/lib/typ), `make grids` (places each arc's grid inside the range and point budget of decks/grids/ranges.toml and rewrites the grid files in decks/grids, which are committed), `make test`, `make delay`, `make reference` and `make compare`. The parts of `make check` that stand on their own are these.

| target | what it does |
|---|---|
| `make sta` | runs sta/dcalc.tcl for every case, with the kit's typical Liberty and the own library, and every delay calculator that OpenSTA lists but lumped_cap and unit, into build/sta/CASE.LIBRARY.CALCULATOR.csv |
| `make plots` | PNG histograms of every column and the far-end waveforms of one line2k sink (`PLOT_POINT`) from ngspice and both drivers, into build/plots |
| `make readback` | OpenSTA reads each case's SDF of both drivers (the linear driver's with the kit's tables too, on line2k and short), and its arrival at every sink must equal HopDelay's sum within 0.01 ps |
| `make yosys` | maps yosys/fanout.v onto every written library with `abc -liberty` and proves it equal to the RTL (yosys/README.md) |
| `make bench` | writes a chain of sg13g2_inv_4 stages on RC lines for each count in `BENCH_STAGES` (1000), times HopDelay with one thread and with all cores and OpenSTA's dmp_ceff_elmore and arnoldi on it, and prints the time a stage, the peak memory and the ratios to dmp_ceff_elmore (doc/performance.rst); no figure fails it |

`make sweep` runs the line2k sweep of lengths, segment counts, receiver loads and input slews with the linear driver and OpenSTA beside (Accuracy, line2k sweep) and is not part of `make check`.

## Commands

| subcommand | reads | writes |
|---|---|---|
| `hopdelay characterize` | kit netlists, decks/, decks/grids | build/lib/CORNER/hopdelay_CORNER.lib |
| `hopdelay cases` | tests/cases/NAME.toml, and with `--lib` a library whose index must hold every stage | tests/cases/NAME/design.v, design.spef, design.sdc |
| `hopdelay delay` | Liberty, Verilog, SDC, SPEF | SDF (TIMESCALE 1ps) and per-sink CSV, byte-identical for any `--jobs` (threads, all cores by default), and with `--waveform INSTANCE:EDGE:SINK --waveform-out FILE` that sink's waveform as time_ps,volts |
| `hopdelay reference` | a case, kit netlists, HopDelay's library for the settling windows | build/reference/NAME.csv from ngspice, and with `--waveform INSTANCE:EDGE:SINK --waveform-out FILE` that sink's waveform as time_ps,volts |
| `hopdelay compare` | HopDelay's and ngspice's CSV files of each case, and other calculators' files given as `--column CASE:NAME=FILE` | side-by-side tables, error histograms, each column's median and worst error, bench figures, and with `--plot DIR` the histograms and the `--waveform LABEL=FILE` sink waveforms as PNG files |

The method, the characterisation, the ngspice reference and the accuracy figures are described under doc/.
