#!/usr/bin/env bash
# bench r1: HopDelay against ngspice on line2k, line100, short and light for one driver cell, run by signoff
# from the project root
set -euo pipefail

cell=${1:?usage: benches/r1.sh CELL}
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER; do
  if [ -z "${!name:-}" ]; then
    echo "r1: $name is not set" >&2
    exit 1
  fi
done

hopdelay=${HOPDELAY:-build/cmake/hopdelay}
library=build/lib/$SIGNOFF_CORNER/hopdelay_$SIGNOFF_CORNER.lib
lines="line2k line100 short light"
out=$SIGNOFF_DIR/r1
mkdir -p "$out"

# logs go to files because signoff reads every "name = value" line on stdout as a figure
ceff_inputs=()
compare_inputs=()
for line in $lines; do
  design=tests/cases/$line
  "$hopdelay" delay --jobs 1 --lib "$library" --verilog $design/design.v --sdc $design/design.sdc \
    --spef $design/design.spef --sdf "$out/$line.sdf" --csv "$out/$line.delay.csv" >"$out/$line.delay.log"

  "$hopdelay" reference --case tests/cases/$line.toml --lib "$library" --cells "$cell" --corner "$SIGNOFF_CORNER" \
    --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --out "$out/$line.reference.csv" \
    --work "$out/run_$line" --jobs 1 >"$out/$line.reference.log"

  ceff_inputs+=(--spef $design/design.spef --delay-csv "$out/$line.delay.csv")
  compare_inputs+=(--hopdelay "$out/$line.delay.csv" --reference "$out/$line.reference.csv" --label $line)
done

# a second pi model and Ceff loop in Python. It shares only its inputs with HopDelay: the written
# library, the SPEF, and the delay CSV, which names the arcs and input slews and holds the values compared.
python3 benches/ceff_check.py --lib "$library" "${ceff_inputs[@]}" --cells "$cell" --work "$out/ceff"

"$hopdelay" compare "${compare_inputs[@]}" --cells "$cell"
