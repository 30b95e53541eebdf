# Yosys mapping

fanout.v is a small design built only from inversions and copies, so that it can be mapped onto a library holding sg13g2_inv_4 and sg13g2_buf_8 alone. Input b is inverted once and the inverted net drives three outputs.

| output | function |
|---|---|
| a_n | !a |
| a_copy | a |
| b_n, b_n_east, b_n_west | !b |
| c_copy | !!c |

`make yosys` runs map.sh, which maps fanout.v with `abc -liberty` onto every library under build/lib and proves the mapped netlist equal to the RTL with a miter and `sat -verify`. The cell functions of the proof come from `read_liberty` of the kit's typical sg13g2_stdcell Liberty, which is read and not copied, so the proof checks the written functions against an independent source. Each library gets its own run folder, build/yosys/CORNER/NAME, which holds the design, the library copy given to ABC, the mapped netlist (mapped.v), the Yosys log and the console output.

A run fails when there is no library, when Yosys warns or stops with an error, when the proof fails or is missing from the log, when either cell is left unused, and when any other cell remains in the mapped netlist (a generic gate, a flip-flop or the placeholder below). tests/yosys/map_test.sh holds one case for each of these.

## Placeholder cell

ABC refuses a library with fewer than three cell classes, and the written library has two. map.sh therefore appends a 2-input cell, placeholder_nand2, to the copy of the library that ABC reads. It has an area of 1000000 and no timing, so it is never chosen for a design made of inversions and copies. A mapping that uses it fails.

## Limits

The proof takes the cell functions from the kit's Liberty, so a written library with the two functions swapped fails at the proof (case swapped of tests/yosys/map_test.sh). A library whose inverter carries function "A" fails earlier than the proof, because both cells then fall in one class and ABC refuses the library. The count of cells in the clean case (four inverters, two buffers) follows ABC's choice of one cell for each output port and would change with another ABC.

Yosys 0.69 keeps each library it converts for ABC in a cache under TMPDIR, keyed by path and time stamp. map.sh points TMPDIR at the run folder, so the cache is removed with the folder before the next run.

## Result

`make yosys` at commit 98bfe14 on build/lib/typ/hopdelay_typ.lib maps fanout.v onto 4 sg13g2_inv_4 and 2 sg13g2_buf_8 with a total cell area of 90.72 and proves it equal to the RTL. Each output port gets a cell of its own, so the inverted net of b is split into three inverters and input b drives all three. Three runs took 0.31 to 0.35 s of wall time each, which the Makefile reports as "yosys took 0 s".
