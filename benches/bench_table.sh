#!/usr/bin/env bash
# run from the project root: bash benches/bench_table.sh FOLDER STAGES JOBS
# prints the bench's table from the NAME.figures (milliseconds and kilobytes) and NAME.arrival files in FOLDER
set -uo pipefail
folder=$1
stages=$2
jobs=$3
names=(hopdelay_1 hopdelay_all opensta_dmp_ceff_elmore opensta_arnoldi)
labels=("hopdelay --jobs 1" "hopdelay --jobs $jobs" "opensta dmp_ceff_elmore" "opensta arnoldi")
for name in "${names[@]}"; do
  for kind in figures arrival; do
    if [ ! -s "$folder/$name.$kind" ]; then
      echo "FAIL $folder/$name.$kind is missing"
      exit 1
    fi
  done
  if ! grep -qxE '[0-9]+ [0-9]+' "$folder/$name.figures" || ! grep -qxE -- '-?[0-9]+(\.[0-9]+)?' "$folder/$name.arrival"; then
    echo "FAIL $folder/$name.figures or .arrival is garbled"
    exit 1
  fi
done
read -r base_ms base_kb <"$folder/opensta_dmp_ceff_elmore.figures"
if ! [ "$base_ms" -gt 0 ] || ! [ "$base_kb" -gt 0 ]; then
  echo "FAIL OpenSTA's run gives no time or memory to compare with ($base_ms ms, $base_kb KB)"
  exit 1
fi

printf "%-26s %10s %14s %10s %11s %13s %16s\n" run "wall s" "us a stage" "peak MB" "time ratio" "memory ratio" \
  "arrival ps"
for k in "${!names[@]}"; do
  read -r ms kb <"$folder/${names[$k]}.figures"
  awk -v label="${labels[$k]}" -v ms="$ms" -v kb="$kb" -v stages="$stages" -v base_ms="$base_ms" \
    -v base_kb="$base_kb" -v arrival="$(cat "$folder/${names[$k]}.arrival")" 'BEGIN {
      printf "%-26s %10.2f %14.1f %10.1f %11.2f %13.2f %16.3f\n", label, ms / 1000, ms * 1000 / stages, kb / 1024,
        ms / base_ms, kb / base_kb, arrival
    }'
done
