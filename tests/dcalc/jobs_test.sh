#!/usr/bin/env bash
# hopdelay delay must write the same SDF, CSV and summary on 1, 2 and 8 threads, and fail alike
# usage: jobs_test.sh [HOPDELAY], run from the project root
set -uo pipefail
root=$(pwd)
hopdelay=${1:-$root/build/cmake/hopdelay}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
library=$root/liberty/hopdelay_typ.lib

if [ ! -x "$hopdelay" ]; then
  echo "FAIL $hopdelay is not built"
  exit 1
fi
if ! python3 "$root/benches/chain.py" 200 "$work/chain200" >"$work/chain.log" 2>&1; then
  echo "FAIL benches/chain.py 200"
  cat "$work/chain.log"
  exit 1
fi

fail() {
  echo "FAIL $1"
  failures=$((failures + 1))
}

# run CASE_DIR OUT JOBS [SDC]
run() {
  local dir=$1 out=$2 jobs=$3 sdc=${4:-$1/design.sdc}
  mkdir -p "$out"
  "$hopdelay" delay --lib "$library" --verilog "$dir/design.v" --sdc "$sdc" --spef "$dir/design.spef" \
    --sdf "$out/out.sdf" --csv "$out/out.csv" --report "$out/report.txt" --jobs "$jobs" >"$out/stdout.txt" 2>"$out/stderr.txt"
}

for name in line2k light chain200; do
  dir=$root/tests/cases/$name
  [ "$name" = chain200 ] && dir=$work/chain200
  if ! run "$dir" "$work/$name.1" 1; then
    fail "$name on 1 thread: $(cat "$work/$name.1/stderr.txt")"
    continue
  fi
  rows=$(($(wc -l <"$work/$name.1/out.csv") - 1))
  [ "$rows" -gt 0 ] || fail "$name: no rows"
  for jobs in 2 8; do
    out=$work/$name.$jobs
    if ! run "$dir" "$out" "$jobs"; then
      fail "$name on $jobs threads: $(cat "$out/stderr.txt")"
      continue
    fi
    for file in out.sdf out.csv report.txt stdout.txt; do
      cmp -s "$work/$name.1/$file" "$out/$file" || fail "$name: $file on $jobs threads differs from 1 thread"
    done
  done
  echo "ok   $name ($rows rows)"
done

# two drivers whose input slews pass twice the tables' last index; the second of the four drivers is the
# first failure in the serial order
sed -e 's/^set_input_transition 1 \[get_ports in_inv4_1\]$/set_input_transition 30 [get_ports in_inv4_1]/' \
  -e 's/^set_input_transition 1 \[get_ports in_buf8_1\]$/set_input_transition 30 [get_ports in_buf8_1]/' \
  "$root/tests/cases/line2k/design.sdc" >"$work/slow.sdc"
[ "$(grep -c ' 30 ' "$work/slow.sdc")" -eq 2 ] || fail "slow.sdc does not hold two 30 ns transitions"
for jobs in 1 8; do
  out=$work/slow.$jobs
  if run "$root/tests/cases/line2k" "$out" "$jobs" "$work/slow.sdc"; then
    fail "two slow inputs on $jobs threads passed"
  fi
  grep -q 'net w_inv4_1, .*beyond twice' "$out/stderr.txt" || fail "slow inputs on $jobs threads: $(cat "$out/stderr.txt")"
  for file in out.sdf out.csv report.txt; do
    [ ! -e "$out/$file" ] || fail "slow inputs on $jobs threads wrote $file"
  done
done
cmp -s "$work/slow.1/stderr.txt" "$work/slow.8/stderr.txt" || fail "slow inputs: 8 threads report another error"
echo "ok   first error of the serial order"

# a slow failure ahead of a quick one: w_inv4_0p1 runs out of 1,000 steps long after d_buf8_1's input slew
# is refused, and the serial order still names w_inv4_0p1
sed -e 's/^set_input_transition 1 \[get_ports in_buf8_1\]$/set_input_transition 30 [get_ports in_buf8_1]/' \
  "$root/tests/cases/line2k/design.sdc" >"$work/late.sdc"
for jobs in 1 8; do
  out=$work/late.$jobs
  mkdir -p "$out"
  if "$hopdelay" delay --lib "$library" --verilog "$root/tests/cases/line2k/design.v" --sdc "$work/late.sdc" \
    --spef "$root/tests/cases/line2k/design.spef" --sdf "$out/out.sdf" --csv "$out/out.csv" --max-steps 1000 \
    --jobs "$jobs" >"$out/stdout.txt" 2>"$out/stderr.txt"; then
    fail "the slow failure on $jobs threads passed"
  fi
  grep -q 'net w_inv4_0p1: .*ran out of 1000 time steps' "$out/stderr.txt" ||
    fail "the slow failure on $jobs threads: $(cat "$out/stderr.txt")"
  [ ! -e "$out/out.sdf" ] || fail "the slow failure on $jobs threads wrote the SDF"
done
echo "ok   a slow first failure ahead of a quick later one"

# a request far past the cores is cut to four threads a core and changes nothing
out=$work/chain200.many
if ! run "$work/chain200" "$out" 100000; then
  fail "chain200 on --jobs 100000: $(cat "$out/stderr.txt")"
else
  for file in out.sdf out.csv report.txt stdout.txt; do
    cmp -s "$work/chain200.1/$file" "$out/$file" || fail "chain200: $file on --jobs 100000 differs from 1 thread"
  done
fi
echo "ok   --jobs 100000"

for jobs in 0 -1; do
  out=$work/none.$jobs
  if run "$root/tests/cases/short" "$out" "$jobs"; then
    fail "--jobs $jobs passed"
  fi
  grep -q -- '--jobs' "$out/stderr.txt" || fail "--jobs $jobs: $(cat "$out/stderr.txt")"
  [ ! -e "$out/out.sdf" ] || fail "--jobs $jobs wrote the SDF"
done
echo "ok   --jobs 0 and -1 fail"

if [ "$failures" -gt 0 ]; then
  echo "$failures failures"
  exit 1
fi
