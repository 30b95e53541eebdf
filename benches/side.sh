#!/usr/bin/env bash
# bench side: HopDelay's two drivers and OpenSTA's delay calculators side by side against ngspice on line2k,
# line100, short and light for one driver cell, run by signoff from the project root. Its figures are
# recorded without a bound. It is a bench of its own so that a fault that makes the kit's tables refuse a net
# leaves bench r1's figures standing.
set -euo pipefail

cell=${1:?usage: benches/side.sh CELL}
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT; do
  if [ -z "${!name:-}" ]; then
    echo "side: $name is not set" >&2
    exit 1
  fi
done

hopdelay=${HOPDELAY:-build/cmake/hopdelay}
library=build/lib/$SIGNOFF_CORNER/hopdelay_$SIGNOFF_CORNER.lib
kit_library=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
lines="line2k line100 short light"
# the kit's tables reach twice their index on these lines only (design review T4)
kit_lines="line2k short"
out=$SIGNOFF_DIR/side
mkdir -p "$out"
calculators=$(bash sta/calculators.sh)

# logs go to files because signoff reads every "name = value" line on stdout as a figure
compare_inputs=()
for line in $lines; do
  design=tests/cases/$line
  inputs=(--verilog $design/design.v --sdc $design/design.sdc --spef $design/design.spef)
  "$hopdelay" delay --jobs 1 --lib "$library" "${inputs[@]}" --sdf "$out/$line.sdf" --csv "$out/$line.delay.csv" \
    >"$out/$line.delay.log"
  "$hopdelay" reference --case tests/cases/$line.toml --lib "$library" --cells "$cell" --corner "$SIGNOFF_CORNER" \
    --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --out "$out/$line.reference.csv" \
    --work "$out/run_$line" --jobs 1 >"$out/$line.reference.log"
  compare_inputs+=(--hopdelay "$out/$line.delay.csv" --reference "$out/$line.reference.csv" --label $line)

  # the paper's linear driver with the own tables and, where they reach, the kit's
  "$hopdelay" delay --jobs 1 --driver linear --lib "$library" "${inputs[@]}" --sdf "$out/$line.linear_own.sdf" \
    --csv "$out/$line.linear_own.csv" >"$out/$line.linear_own.log"
  compare_inputs+=(--column "$line:linear_own=$out/$line.linear_own.csv")
  if [[ " $kit_lines " == *" $line "* ]]; then
    "$hopdelay" delay --jobs 1 --driver linear --lib "$kit_library" "${inputs[@]}" --sdf "$out/$line.linear_kit.sdf" \
      --csv "$out/$line.linear_kit.csv" >"$out/$line.linear_kit.log"
    compare_inputs+=(--column "$line:linear_kit=$out/$line.linear_kit.csv")
  fi

  for kind in own kit; do
    for calculator in $calculators; do
      HOP_CASE=$line HOP_LIBRARY=$kind HOP_CALCULATOR=$calculator HOP_OWN_LIBRARY=$library HOP_OUT="$out/sta" \
        sta -no_init -no_splash -exit sta/dcalc.tcl >>"$out/sta.log"
      compare_inputs+=(--column "$line:${calculator}_$kind=$out/sta/$line.$kind.$calculator.csv")
    done
  done
done

"$hopdelay" compare "${compare_inputs[@]}" --cells "$cell"
