#!/usr/bin/env bash
# yosys/map.sh must pass the committed library and fail every broken library, design, mapping and check
set -uo pipefail
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# the run must end as wanted and its output must match the pattern
expect() {
  local want=$1 name=$2 pattern=$3
  shift 3
  (cd "$work/$name" && "$@" >"$work/$name.log" 2>&1)
  local got=$?
  if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
    echo "FAIL $name: expected $want, exit $got"
    cat "$work/$name.log"
    failures=$((failures + 1))
  elif ! grep -q -E "$pattern" "$work/$name.log"; then
    echo "FAIL $name: no line matches '$pattern'"
    cat "$work/$name.log"
    failures=$((failures + 1))
  else
    echo "ok   $name ($want)"
  fi
}

# a case folder holding a library as build/lib/typ/hopdelay_typ.lib, written from stdin
library() {
  mkdir -p "$work/$1/build/lib/typ"
  cat >"$work/$1/build/lib/typ/hopdelay_typ.lib"
}

# a case folder with its own copy of yosys/ and the committed library
own_copy() {
  mkdir -p "$work/$1"
  cp -r "$root/yosys" "$work/$1/"
  library "$1" <"$root/liberty/hopdelay_typ.lib"
}

# a case folder with its own copy of yosys/, the design from stdin and the committed library
design() {
  own_copy "$1"
  cat >"$work/$1/yosys/fanout.v"
}

# the cell that broke the mapping must stand in the statistics of the run
logged() {
  if ! grep -q -E "^ +[0-9]+ +[-0-9.]+ +$2\$" "$work/$1/build/yosys/typ/hopdelay_typ/yosys.log"; then
    echo "FAIL $1: no $2 in the statistics of the run"
    failures=$((failures + 1))
  fi
}

# a test edit that missed its line would test nothing
edited() {
  if ! grep -q -E "$2" "$1"; then
    echo "FAIL the edit of $1 missed"
    failures=$((failures + 1))
  fi
}

lib=$root/liberty/hopdelay_typ.lib

# one cell per output port: four inverted outputs and two copies
library clean <"$lib"
expect pass clean ': 4 sg13g2_inv_4 and 2 sg13g2_buf_8, equivalent' bash "$root/yosys/map.sh"

# ABC reads the same wrong function, so both cells fall in one class and ABC refuses the library before
# the equivalence check is reached
sed '/cell (sg13g2_inv_4)/,/cell (sg13g2_buf_8)/s/function : "!A";/function : "A";/' "$lib" | library wrong_function
edited "$work/wrong_function/build/lib/typ/hopdelay_typ.lib" 'function : "A"'
expect fail wrong_function 'only 2 cell classes cannot be used' bash "$root/yosys/map.sh"

mkdir -p "$work/empty"
expect fail empty 'no Liberty file' bash "$root/yosys/map.sh"

sed '0,/cell (sg13g2_inv_4) {/s//cell (sg13g2_inv_4)/' "$lib" | library garbled
expect fail garbled '^ERROR' bash "$root/yosys/map.sh"

head -n 200 "$lib" | library truncated
expect fail truncated 'does not close the library group' bash "$root/yosys/map.sh"

mkdir -p "$work/no_yosys"
library no_yosys <"$lib"
expect fail no_yosys 'yosys is not on PATH' env PATH=/usr/bin:/bin bash "$root/yosys/map.sh"

# an implicitly declared net draws a Yosys warning
design warning <<'VERILOG'
module fanout (input a, output a_n, output a_copy);
  assign n = ~a;
  assign a_n = n;
  assign a_copy = a;
endmodule
VERILOG
expect fail warning 'implicitly declared' bash yosys/map.sh

design no_buffer <<'VERILOG'
module fanout (input a, input b, output a_n, output b_n);
  assign a_n = ~a;
  assign b_n = ~b;
endmodule
VERILOG
expect fail no_buffer 'minimum number 1: t:sg13g2_buf_8' bash yosys/map.sh

design no_inverter <<'VERILOG'
module fanout (input a, input b, output a_copy, output b_copy);
  assign a_copy = a;
  assign b_copy = b;
endmodule
VERILOG
expect fail no_inverter 'minimum number 1: t:sg13g2_inv_4' bash yosys/map.sh

# an AND can only be mapped to the placeholder
design placeholder <<'VERILOG'
module fanout (input a, input b, output a_n, output a_copy, output y);
  assign a_n = ~a;
  assign a_copy = a;
  assign y = a & b;
endmodule
VERILOG
expect fail placeholder 'selection is not empty' bash yosys/map.sh
logged placeholder 'placeholder_nand2'

# a flip-flop has no cell in the library and stays generic
design flip_flop <<'VERILOG'
module fanout (input a, input clock, output a_n, output a_copy, output reg q);
  assign a_n = ~a;
  assign a_copy = a;
  always @(posedge clock) q <= a;
endmodule
VERILOG
expect fail flip_flop 'selection is not empty' bash yosys/map.sh
logged flip_flop '\$_DFF_P_'

# abc leaves the inverter of a_n out, so a generic NOT stays beside both cells
own_copy generic_not
sed -i 's/^abc -liberty mapping.lib$/& t:* w:a_n %ci1 t:* %i %d/' "$work/generic_not/yosys/map.ys"
edited "$work/generic_not/yosys/map.ys" '^abc .* %d$'
expect fail generic_not 'selection is not empty' bash yosys/map.sh
logged generic_not '\$_NOT_'

# the written library swaps the two functions, so ABC maps with them and the kit's functions disagree
sed -e '/cell (sg13g2_inv_4)/,/cell (sg13g2_buf_8)/s/function : "!A";/function : "A";/' \
  -e '/cell (sg13g2_buf_8)/,$s/function : "A";/function : "!A";/' "$lib" | library swapped
edited "$work/swapped/build/lib/typ/hopdelay_typ.lib" 'function : "!A"'
expect fail swapped 'proof did fail' bash "$root/yosys/map.sh"

# the equivalence check reads an inverter function other than the one ABC mapped with
own_copy inequivalent
sed 's/function : "!A";/function : "A";/' "$lib" >"$work/inequivalent/check.lib"
sed -i 's|^read_liberty -ignore_miss_func functions.lib$|read_liberty ../../../../check.lib|' "$work/inequivalent/yosys/map.ys"
edited "$work/inequivalent/yosys/map.ys" '^read_liberty \.\./'
expect fail inequivalent 'proof did fail' bash yosys/map.sh

# no kit to take the cells' functions from
library no_kit <"$lib"
expect fail no_kit "the kit's Liberty .* is missing" env PDK_ROOT=/nonexistent bash "$root/yosys/map.sh"

# a script that never proves anything
own_copy no_proof
sed -i 's/^sat .*/# no proof/' "$work/no_proof/yosys/map.ys"
edited "$work/no_proof/yosys/map.ys" '^# no proof'
expect fail no_proof 'yosys exit 0' bash yosys/map.sh

exit $((failures > 0))
