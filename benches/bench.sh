#!/usr/bin/env bash
# run from the project root: bash benches/bench.sh STAGES [FOLDER]
# times HopDelay and OpenSTA on the same chain of STAGES sg13g2_inv_4 stages (benches/chain.py) and writes
# the table to FOLDER/bench.txt; HOP, LIB and JOBS name another binary, Liberty or thread count
set -uo pipefail
stages=${1:-}
if ! [[ $stages =~ ^[1-9][0-9]*$ ]]; then
  echo "FAIL the number of stages '$stages' is not a positive whole number"
  exit 1
fi
folder=${2:-build/bench/chain$stages}
hop=${HOP:-build/cmake/hopdelay}
lib=${LIB:-build/lib/typ/hopdelay_typ.lib}
jobs=${JOBS:-$(nproc)}
for file in "$hop" "$lib"; do
  if [ ! -f "$file" ]; then
    echo "FAIL $file is missing"
    exit 1
  fi
done
sta=${STA:-sta}
for tool in "$sta" python3 /usr/bin/time; do
  if ! command -v "$tool" >/dev/null; then
    echo "FAIL $tool is not on PATH"
    exit 1
  fi
done

rm -rf "$folder"
python3 benches/chain.py "$stages" "$folder" || exit 1

# one run: wall time in milliseconds and peak resident memory in kilobytes, the log kept beside
run() {
  local name=$1
  shift
  local begin end
  begin=$(date +%s%N)
  /usr/bin/time -f "%M" -o "$folder/$name.memory" "$@" >"$folder/$name.log" 2>&1
  local status=$?
  end=$(date +%s%N)
  if [ $status -ne 0 ]; then
    echo "FAIL $name exited with $status"
    tail -n 20 "$folder/$name.log"
    exit 1
  fi
  echo "$(( (end - begin) / 1000000 )) $(tail -n 1 "$folder/$name.memory")" >"$folder/$name.figures"
}

inputs=(--lib "$lib" --verilog "$folder/design.v" --sdc "$folder/design.sdc" --spef "$folder/design.spef")
run hopdelay_1 "$hop" delay "${inputs[@]}" --jobs 1 --sdf "$folder/hop_1.sdf" --csv "$folder/hop_1.csv"
run hopdelay_all "$hop" delay "${inputs[@]}" --jobs "$jobs" --sdf "$folder/hop_all.sdf" --csv "$folder/hop_all.csv"

# the threads may not change a byte
for kind in sdf csv; do
  if ! cmp -s "$folder/hop_1.$kind" "$folder/hop_all.$kind"; then
    echo "FAIL the $kind of --jobs $jobs differs from that of --jobs 1"
    exit 1
  fi
done
if ! awk -F, -v stages="$stages" -f benches/chain_arrival.awk "$folder/hop_1.csv" >"$folder/hopdelay_1.arrival"; then
  echo "FAIL $folder/hop_1.csv: $(cat "$folder/hopdelay_1.arrival")"
  exit 1
fi
cp "$folder/hopdelay_1.arrival" "$folder/hopdelay_all.arrival"

for calculator in dmp_ceff_elmore arnoldi; do
  name=opensta_$calculator
  run "$name" env HOP_BENCH_DIR="$folder" HOP_CALCULATOR=$calculator HOP_LIBERTY="$lib" \
    "$sta" -no_init -no_splash -exit sta/bench.tcl
  sed -n 's/^arrival at out: \(-\{0,1\}[0-9.]*\) ps$/\1/p' "$folder/$name.log" >"$folder/$name.arrival"
  if [ ! -s "$folder/$name.arrival" ]; then
    echo "FAIL $folder/$name.log gives no arrival at out"
    exit 1
  fi
done

{
  echo "chain of $stages sg13g2_inv_4 stages, 10 x (50 ohm, 0.05 pF) a stage, $lib"
  echo "hopdelay $(git rev-parse --short HEAD 2>/dev/null || echo unknown), $("$sta" -version 2>/dev/null | head -n 1 | sed 's/^/OpenSTA /'), $(nproc) cores"
  bash benches/bench_table.sh "$folder" "$stages" "$jobs" || exit 1
  echo "ratios are to opensta dmp_ceff_elmore; the SDF and CSV of both hopdelay runs are identical"
} >"$folder/bench.txt"
status=$?
cat "$folder/bench.txt"
exit $status
