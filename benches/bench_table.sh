#!/usr/bin/env bash
# run from the project root: bash benches/bench_table.sh FOLDER STAGES JOBS
# prints the bench's table from the NAME.figures (milliseconds and kilobytes) and NAME.arrival files in FOLDER
# and the one-stage chain's NAME.figures in FOLDER/one
set -uo pipefail
folder=$1
stages=$2
jobs=$3
names=(hopdelay_1 hopdelay_all opensta_dmp_ceff_elmore opensta_dmp_ceff_elmore_all opensta_arnoldi)
labels=("hopdelay --jobs 1" "hopdelay --jobs $jobs" "opensta dmp_ceff_elmore" "opensta dmp_ceff_elmore -threads $jobs"
  "opensta arnoldi")
if ! [[ $stages =~ ^[0-9]+$ ]] || [ "$stages" -lt 2 ]; then
  echo "FAIL the number of stages '$stages' is not a whole number of at least 2"
  exit 1
fi
for name in "${names[@]}"; do
  for file in "$folder/$name.figures" "$folder/$name.arrival" "$folder/one/$name.figures"; do
    if [ ! -s "$file" ]; then
      echo "FAIL $file is missing"
      exit 1
    fi
  done
  if ! grep -qxE '[0-9]+ [0-9]+' "$folder/$name.figures" || ! grep -qxE '[0-9]+ [0-9]+' "$folder/one/$name.figures" ||
    ! grep -qxE -- '-?[0-9]+(\.[0-9]+)?' "$folder/$name.arrival"; then
    echo "FAIL the figures or arrival of $name in $folder are garbled"
    exit 1
  fi
done
read -r base_ms base_kb <"$folder/opensta_dmp_ceff_elmore.figures"
read -r base_one_ms base_one_kb <"$folder/one/opensta_dmp_ceff_elmore.figures"
if ! [ "$base_ms" -gt 0 ] || ! [ "$base_kb" -gt 0 ] || ! [ "$base_ms" -gt "$base_one_ms" ]; then
  echo "FAIL OpenSTA's runs give no time or memory to compare with ($base_ms ms and $base_kb KB, one stage" \
    "$base_one_ms ms)"
  exit 1
fi

printf "%-36s %8s %11s %11s %8s %9s %7s %7s %7s %11s\n" run "wall s" "us a stage" "us further" "peak MB" \
  "KB further" "time" "further" "memory" "arrival ps"
for k in "${!names[@]}"; do
  read -r ms kb <"$folder/${names[$k]}.figures"
  read -r one_ms one_kb <"$folder/one/${names[$k]}.figures"
  awk -v label="${labels[$k]}" -v ms="$ms" -v kb="$kb" -v one_ms="$one_ms" -v one_kb="$one_kb" -v stages="$stages" \
    -v base_ms="$base_ms" -v base_kb="$base_kb" -v base_one_ms="$base_one_ms" \
    -v arrival="$(cat "$folder/${names[$k]}.arrival")" 'BEGIN {
      further = (ms - one_ms) * 1000 / (stages - 1)
      base_further = (base_ms - base_one_ms) * 1000 / (stages - 1)
      printf "%-36s %8.2f %11.1f %11.1f %8.1f %9.2f %7.2f %7.2f %7.2f %11.3f\n", label, ms / 1000, ms * 1000 / stages,
        further, kb / 1024, (kb - one_kb) / (stages - 1), ms / base_ms, further / base_further, kb / base_kb, arrival
    }'
done
