#!/usr/bin/env bash
# run from the project root: bash benches/bench.sh STAGES [FOLDER]
# times HopDelay and OpenSTA on the same chain of STAGES sg13g2_inv_4 stages (benches/chain.py) and writes
# the table to FOLDER/bench.txt; HOP, LIB, STA, JOBS and REPEAT name another binary, Liberty, OpenSTA, thread
# count or number of runs a figure
set -uo pipefail
stages=${1:-}
if ! [[ $stages =~ ^[1-9][0-9]*$ ]] || [ "$stages" -lt 2 ]; then
  echo "FAIL the number of stages '$stages' is not a whole number of at least 2"
  exit 1
fi
folder=${2:-build/bench/chain$stages}
hop=${HOP:-build/cmake/hopdelay}
lib=${LIB:-build/lib/typ/hopdelay_typ.lib}
jobs=${JOBS:-$(nproc)}
repeat=${REPEAT:-3}
if ! [[ $repeat =~ ^[1-9][0-9]*$ ]]; then
  echo "FAIL REPEAT '$repeat' is not a positive whole number"
  exit 1
fi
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
python3 benches/chain.py 1 "$folder/one" || exit 1

# one run: wall time in milliseconds and peak resident memory in kilobytes, added to NAME.samples
run_once() {
  local dir=$1 name=$2
  shift 2
  local begin end status
  begin=$(date +%s%N)
  /usr/bin/time -f "%M" -o "$dir/$name.memory" "$@" >"$dir/$name.log" 2>&1
  status=$?
  end=$(date +%s%N)
  if [ $status -ne 0 ]; then
    echo "FAIL $name in $dir exited with $status"
    tail -n 20 "$dir/$name.log"
    exit 1
  fi
  echo "$(( (end - begin) / 1000000 )) $(tail -n 1 "$dir/$name.memory")" >>"$dir/$name.samples"
}

# the median of REPEAT runs of each figure into NAME.figures
measure() {
  local dir=$1 name=$2
  shift 2
  rm -f "$dir/$name.samples"
  for ((k = 0; k < repeat; k++)); do
    run_once "$dir" "$name" "$@"
  done
  if ! bash benches/median.sh "$dir/$name.samples" >"$dir/$name.figures"; then
    cat "$dir/$name.figures"
    exit 1
  fi
}

# every tool on the chain in dir
bench() {
  local dir=$1
  local inputs=(--lib "$lib" --verilog "$dir/design.v" --sdc "$dir/design.sdc" --spef "$dir/design.spef")
  measure "$dir" hopdelay_1 "$hop" delay "${inputs[@]}" --jobs 1 --sdf "$dir/hop_1.sdf" --csv "$dir/hop_1.csv"
  measure "$dir" hopdelay_all "$hop" delay "${inputs[@]}" --jobs "$jobs" --sdf "$dir/hop_all.sdf" \
    --csv "$dir/hop_all.csv"
  for calculator in dmp_ceff_elmore arnoldi; do
    measure "$dir" "opensta_$calculator" env HOP_BENCH_DIR="$dir" HOP_CALCULATOR=$calculator HOP_LIBERTY="$lib" \
      "$sta" -no_init -no_splash -exit sta/bench.tcl
  done
  measure "$dir" opensta_dmp_ceff_elmore_all env HOP_BENCH_DIR="$dir" HOP_CALCULATOR=dmp_ceff_elmore \
    HOP_LIBERTY="$lib" "$sta" -threads "$jobs" -no_init -no_splash -exit sta/bench.tcl
}
bench "$folder/one"
bench "$folder"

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
for name in opensta_dmp_ceff_elmore opensta_arnoldi opensta_dmp_ceff_elmore_all; do
  sed -n 's/^arrival at out: \(-\{0,1\}[0-9.]*\) ps$/\1/p' "$folder/$name.log" >"$folder/$name.arrival"
  if [ ! -s "$folder/$name.arrival" ]; then
    echo "FAIL $folder/$name.log gives no arrival at out"
    exit 1
  fi
done

# the table's own failure is printed with the rest, not left in the file
table=$(bash benches/bench_table.sh "$folder" "$stages" "$jobs")
status=$?
{
  echo "chain of $stages sg13g2_inv_4 stages, 10 x (50 ohm, 0.05 pF) a stage, $lib"
  echo "hopdelay $(git rev-parse --short HEAD 2>/dev/null || echo unknown), $("$sta" -version 2>/dev/null | head -n 1 | sed 's/^/OpenSTA /'), $(nproc) cores, median of $repeat runs"
  echo "$table"
  if [ $status -eq 0 ]; then
    echo "us and KB further: (run - run of one stage) / (stages - 1); time, further and memory are ratios to"
    echo "opensta dmp_ceff_elmore on one thread"
    echo "the SDF and CSV of both hopdelay runs are identical"
  fi
} >"$folder/bench.txt"
cat "$folder/bench.txt"
exit $status
