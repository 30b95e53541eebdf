#!/usr/bin/env bash
# sta/sdf_readback.tcl must pass HopDelay's own SDF and CSV of the short case and fail a swapped edge, an
# entry moved past 0.01 ps, a row too few or too many, and a missing or garbled file
# usage: readback_test.sh [HOPDELAY], run from the project root
set -uo pipefail
root=$(pwd)
hopdelay=${1:-$root/build/cmake/hopdelay}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

if [ ! -x "$hopdelay" ]; then
  echo "FAIL $hopdelay is not built"
  exit 1
fi

# hopdelay's output on short with the committed library
case_dir=$root/tests/cases/short
if ! "$hopdelay" delay --jobs 1 --lib "$root/liberty/hopdelay_typ.lib" --verilog "$case_dir/design.v" --sdc "$case_dir/design.sdc" \
    --spef "$case_dir/design.spef" --sdf "$work/short.sdf" --csv "$work/short.csv" >"$work/delay.log" 2>&1; then
  echo "FAIL hopdelay delay on short"
  cat "$work/delay.log"
  exit 1
fi

project() {
  mkdir -p "$work/$1/build/lib/typ" "$work/$1/build/delay" "$work/$1/tests/cases/short"
  cp "$root/liberty/hopdelay_typ.lib" "$work/$1/build/lib/typ/"
  cp "$case_dir/design.v" "$work/$1/tests/cases/short/"
  cp "$work/short.sdf" "$work/short.csv" "$work/$1/build/delay/"
}

# expect pass|fail NAME [TEXT], where the output must hold TEXT
expect() {
  local want=$1 name=$2 text=${3:-}
  (cd "$work/$name" && HOP_CASE=short HOP_DRIVER=${driver:-} sta -no_init -no_splash -exit "$root/sta/sdf_readback.tcl" >"$work/$name.log" 2>&1)
  local got=$?
  if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; } ||
     { [ -n "$text" ] && ! grep -qF -- "$text" "$work/$name.log"; }; then
    echo "FAIL $name: expected $want${text:+ with '$text'}, exit $got"
    cat "$work/$name.log"
    failures=$((failures + 1))
  else
    echo "ok   $name ($want)"
  fi
}

# adds DELTA ps to the rising entry of the INTERCONNECT from FROM to TO
shift_interconnect() {
  local file=$1 from=$2 to=$3 delta=$4
  awk -v key="(INTERCONNECT $from $to " -v delta="$delta" '
    index($0, key) && match($0, /\([-0-9.]+:[-0-9.]+:[-0-9.]+\)/) {
      split(substr($0, RSTART + 1, RLENGTH - 2), value, ":")
      $0 = substr($0, 1, RSTART - 1) sprintf("(%.3f:%.3f:%.3f)", value[1] + delta, value[2] + delta, value[3] + delta) \
        substr($0, RSTART + RLENGTH)
      shifted++
    }
    { print }
    END { exit shifted != 1 }' "$file" >"$file.new" && mv "$file.new" "$file" ||
    { echo "FAIL no INTERCONNECT $from $to in $file"; exit 1; }
}

project clean
expect pass clean "readback short: 8 points"

# rise and fall of one IOPATH swapped
project swapped
awk '/\(INSTANCE / { instance = $0 }
  instance ~ /\(INSTANCE d_inv4_0p1\)/ && /\(IOPATH A Y / &&
  match($0, /\([-0-9.]+:[-0-9.]+:[-0-9.]+\) \([-0-9.]+:[-0-9.]+:[-0-9.]+\)/) {
    split(substr($0, RSTART, RLENGTH), entry, " ")
    $0 = substr($0, 1, RSTART - 1) entry[2] " " entry[1] substr($0, RSTART + RLENGTH)
    swapped++
  }
  { print }
  END { exit swapped != 1 }' "$work/short.sdf" >"$work/swapped/build/delay/short.sdf" ||
  { echo "FAIL no IOPATH of d_inv4_0p1 in short.sdf"; exit 1; }
if cmp -s "$work/short.sdf" "$work/swapped/build/delay/short.sdf"; then
  echo "FAIL swapping left short.sdf as it was"
  exit 1
fi
expect fail swapped "MISS d_inv4_0p1 rise r_inv4_0p1_1/A"

# one entry just past the limit, and one well inside it
project past
shift_interconnect "$work/past/build/delay/short.sdf" d_inv4_0p1/Y r_inv4_0p1_1/A 0.02
expect fail past "MISS d_inv4_0p1 rise r_inv4_0p1_1/A"
project inside
shift_interconnect "$work/inside/build/delay/short.sdf" d_inv4_0p1/Y r_inv4_0p1_1/A 0.005
expect pass inside

# the largest difference is the larger shift in either order, with at most 0.0015 ps of rounding on top
for order in "0.008 0.004" "0.004 0.008"; do
  set -- $order
  name=largest_$1_$2
  project "$name"
  shift_interconnect "$work/$name/build/delay/short.sdf" d_inv4_0p1/Y r_inv4_0p1_1/A "$1"
  shift_interconnect "$work/$name/build/delay/short.sdf" d_buf8_1/X r_buf8_1_1/A "$2"
  expect pass "$name"
  largest=$(sed -n 's/^readback short: 8 points, largest difference \([0-9.]*\) ps$/\1/p' "$work/$name.log")
  if ! awk -v value="$largest" 'BEGIN { exit !(value != "" && value >= 0.0065 && value <= 0.0095) }'; then
    echo "FAIL $name: largest difference '$largest' ps, 0.008 ps shifted"
    failures=$((failures + 1))
  else
    echo "ok   $name (largest difference $largest ps)"
  fi
done

# a row too few, a row of a sink that does not exist, and a row given twice
project fewer
sed -i '/^d_buf8_1,.*,rise,.*r_buf8_1_1\/A,/d' "$work/fewer/build/delay/short.csv"
expect fail fewer "MISS d_buf8_1 rise r_buf8_1_1/A: no row"
project extra
sed -n '2s/r_inv4_0p1_1\/A/r_inv4_0p1_9\/A/p' "$work/short.csv" >>"$work/extra/build/delay/short.csv"
expect fail extra "without a sink in OpenSTA"
project twice
sed -n '2p' "$work/short.csv" >>"$work/twice/build/delay/short.csv"
expect fail twice "a second row"

# missing and garbled files
project nosdf
rm "$work/nosdf/build/delay/short.sdf"
expect fail nosdf "short.sdf is missing"

# another driver's files stand beside the default ones under its own name
project linear
mv "$work/linear/build/delay/short.sdf" "$work/linear/build/delay/short.linear_own.sdf"
mv "$work/linear/build/delay/short.csv" "$work/linear/build/delay/short.linear_own.csv"
driver=linear_own expect pass linear "readback short.linear_own: 8 points"
driver=linear_kit expect fail linear "short.linear_kit.sdf is missing"

project nocsv
rm "$work/nocsv/build/delay/short.csv"
expect fail nocsv "short.csv is missing"
project garbled
awk -F, -v OFS=, 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "sink_delay_ps") column = i }
  NR == 3 { $column = "x" } { print }' "$work/short.csv" >"$work/garbled/build/delay/short.csv"
expect fail garbled "is not a number"
project nocolumn
sed -i '1s/sink_delay_ps/sink_time_ps/' "$work/nocolumn/build/delay/short.csv"
expect fail nocolumn "no column sink_delay_ps"
project empty
sed -i '2,$d' "$work/empty/build/delay/short.csv"
expect fail empty "has no rows"
project badsdf
sed -i 's/(INTERCONNECT d_inv4_0p1\/Y/(INTERCONNECT d_inv4_0p1\/Q/' "$work/badsdf/build/delay/short.sdf"
expect fail badsdf "short.sdf"

exit $((failures > 0))
