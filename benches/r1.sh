#!/usr/bin/env bash
# bench r1: HopDelay against ngspice on line2k for one driver cell, run by signoff from the project root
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
design=tests/cases/line2k
out=$SIGNOFF_DIR/r1
mkdir -p "$out"

# logs go to files because signoff reads every "name = value" line on stdout as a figure
"$hopdelay" delay --lib "$library" --verilog $design/design.v --sdc $design/design.sdc \
  --spef $design/design.spef --sdf "$out/line2k.sdf" --csv "$out/line2k.delay.csv" >"$out/delay.log"

# the pi model and Ceff again, from code that shares nothing with HopDelay's
python3 benches/ceff_check.py --lib "$library" --spef $design/design.spef --delay-csv "$out/line2k.delay.csv" \
  --cells "$cell" --work "$out/ceff"

"$hopdelay" reference --case tests/cases/line2k.toml --lib "$library" --cells "$cell" --corner "$SIGNOFF_CORNER" \
  --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --out "$out/line2k.reference.csv" \
  --work "$out/run" --jobs 1 >"$out/reference.log"

"$hopdelay" compare --hopdelay "$out/line2k.delay.csv" --reference "$out/line2k.reference.csv" --cells "$cell"
