#!/usr/bin/env bash
# the speed bench's chain, arrival and table on hand-made figures, and its failures
set -uo pipefail
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect() {
  local want=$1 name=$2 pattern=$3
  shift 3
  "$@" >"$work/$name.out" 2>&1
  local got=$?
  if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
    echo "FAIL $name: expected $want, exit $got"
    cat "$work/$name.out"
    failures=$((failures + 1))
  elif ! grep -q -E -- "$pattern" "$work/$name.out"; then
    echo "FAIL $name: no line matches '$pattern'"
    cat "$work/$name.out"
    failures=$((failures + 1))
  else
    echo "ok   $name ($want)"
  fi
}

# chain
expect fail chain_zero 'at least 1' python3 benches/chain.py 0 "$work/zero"
if ! python3 benches/chain.py 3 "$work/three" ||
  [ "$(grep -c '^\*D_NET' "$work/three/design.spef")" != 3 ] ||
  [ "$(grep -c '^  sg13g2_inv_4 u' "$work/three/design.v")" != 3 ] ||
  [ "$(awk '/^\*D_NET n1 /,/^\*END/' "$work/three/design.spef" | awk '/^\*CAP/ {c = 1; next} /^\*RES/ {c = 0; r = 1; next}
      /^\*END/ {exit} c {cap += $3} r {res += $4} END {printf "%.3f %d", cap, res}')" != "0.500 500" ]; then
  echo "FAIL chain_three: not three stages of 500 ohm and 0.5 pF"
  failures=$((failures + 1))
else
  echo "ok   chain_three (pass)"
fi

# arrival: rise out of u1 is fall out of u0 plus u1's rise, so 20 + 30 = 50 against 10 + 45 = 55, and
# with the edges of u1 swapped 20 + 45 = 65 against 10 + 30 = 40
header=instance,cell,related_pin,pin,output_edge,input_slew_ps,net,sink,ceff_ff,iopath_ps,t50_ps,driver_pin_ps,sink_delay_ps,sink_slew_ps,interconnect_ps
row() { echo "$1,sg13g2_inv_4,A,Y,$2,100.000,n,s,500.0000,1.000,1.000,1.000,$3,50.000,0.000"; }
{ echo "$header"; row u0 fall 20; row u0 rise 10; row u1 fall 45; row u1 rise 30; } >"$work/fall_worst.csv"
{ echo "$header"; row u0 fall 20; row u0 rise 10; row u1 fall 30; row u1 rise 45; } >"$work/rise_worst.csv"
expect pass arrival_fall '^55\.000$' awk -F, -v stages=2 -f benches/chain_arrival.awk "$work/fall_worst.csv"
expect pass arrival_rise '^65\.000$' awk -F, -v stages=2 -f benches/chain_arrival.awk "$work/rise_worst.csv"
head -n 4 "$work/fall_worst.csv" >"$work/short.csv"
expect fail arrival_short '3 rows for 2 stages' awk -F, -v stages=2 -f benches/chain_arrival.awk "$work/short.csv"
{ head -n 4 "$work/fall_worst.csv"; row u1 fall 30; } >"$work/repeated.csv"
expect fail arrival_repeated 'repeats an edge' awk -F, -v stages=2 -f benches/chain_arrival.awk "$work/repeated.csv"
{ echo "$header"; row u0 fall 20; row u0 rise abc; row u1 fall 45; row u1 rise 30; } >"$work/garbled.csv"
expect fail arrival_garbled 'garbled' awk -F, -v stages=2 -f benches/chain_arrival.awk "$work/garbled.csv"
tail -n +2 "$work/fall_worst.csv" >"$work/headless.csv"
expect fail arrival_headless 'header' awk -F, -v stages=2 -f benches/chain_arrival.awk "$work/headless.csv"

# median of each column alone, in every order of three unequal samples
printf '30 5\n10 9\n20 1\n' >"$work/samples_a"
printf '20 1\n30 5\n10 9\n' >"$work/samples_b"
printf '10 9\n20 1\n30 5\n40 7\n' >"$work/samples_even"
printf '10 9\n20 x\n' >"$work/samples_garbled"
: >"$work/samples_empty"
expect pass median_a '^20 5$' bash benches/median.sh "$work/samples_a"
expect pass median_b '^20 5$' bash benches/median.sh "$work/samples_b"
expect pass median_even '^20 5$' bash benches/median.sh "$work/samples_even"
expect fail median_garbled 'garbled' bash benches/median.sh "$work/samples_garbled"
expect fail median_empty 'garbled' bash benches/median.sh "$work/samples_empty"
expect fail median_missing 'garbled' bash benches/median.sh "$work/samples_none"

# table: 2 s and 40 MB against 0.5 s and 80 MB over 1,000 stages, and 20 ms and 8 MB against 101 ms and 34 MB
# over one, so a further stage takes 1980 / 999 = 1.982 ms and 32768 / 999 = 32.80 KB against 399 / 999 ms
mkdir -p "$work/table/one"
figures() {
  echo "$2 $3" >"$work/table/$1.figures"
  echo "$4" >"$work/table/$1.arrival"
  echo "$5 $6" >"$work/table/one/$1.figures"
}
figures hopdelay_1 2000 40960 61400.5 20 8192
figures hopdelay_all 1000 51200 61400.5 30 8400
figures opensta_dmp_ceff_elmore 500 81920 61647.8 101 34816
figures opensta_dmp_ceff_elmore_all 450 90000 61647.8 110 35000
figures opensta_arnoldi 400 81920 67473.1 100 34816
table=(bash benches/bench_table.sh "$work/table" 1000 8)
expect pass table_one '^hopdelay --jobs 1 +2\.00 +2000\.0 +1982\.0 +40\.0 +32\.80 +4\.00 +4\.96 +0\.50 +61400\.500$' "${table[@]}"
expect pass table_all '^hopdelay --jobs 8 +1\.00 +1000\.0 +971\.0 +50\.0 +42\.84 +2\.00 +2\.43 +0\.62 +61400\.500$' "${table[@]}"
expect pass table_base '^opensta dmp_ceff_elmore +0\.50 +500\.0 +399\.4 +80\.0 +47\.15 +1\.00 +1\.00 +1\.00 +61647\.800$' "${table[@]}"
expect pass table_arnoldi '^opensta arnoldi +0\.40 +400\.0 +300\.3 +80\.0 +47\.15 +0\.80 +0\.75 +1\.00 +67473\.100$' "${table[@]}"
echo "500 x" >"$work/table/opensta_arnoldi.figures"
expect fail table_garbled 'garbled' "${table[@]}"
rm "$work/table/opensta_arnoldi.figures"
expect fail table_missing 'opensta_arnoldi.figures is missing' "${table[@]}"
rm "$work/table/one/hopdelay_all.figures"
figures opensta_arnoldi 400 81920 67473.1 100 34816
expect fail table_no_one 'one/hopdelay_all.figures is missing' "${table[@]}"
figures hopdelay_all 1000 51200 61400.5 30 8400
figures opensta_dmp_ceff_elmore 0 81920 61647.8 101 34816
expect fail table_no_base 'no time or memory' "${table[@]}"
figures opensta_dmp_ceff_elmore 101 81920 61647.8 101 34816
expect fail table_flat_base 'no time or memory' "${table[@]}"
expect fail table_one_stage 'at least 2' bash benches/bench_table.sh "$work/table" 1 8

# whole runs with stand-ins for the two tools
cat >"$work/hop.sh" <<'HOP'
#!/usr/bin/env bash
while [ $# -gt 0 ]; do
  case $1 in
    --jobs) jobs=$2; shift ;;
    --sdf) sdf=$2; shift ;;
    --csv) csv=$2; shift ;;
  esac
  shift
done
echo "(DELAYFILE jobs ${DIFFER:+$jobs})" >"$sdf"
cp "$CSV" "$csv"
HOP
cat >"$work/sta.sh" <<'STA'
#!/usr/bin/env bash
[ "${1:-}" = -version ] && { echo 3.1.0; exit 0; }
# a longer chain takes longer, so that the further stages of the stand-in cost time
sleep "0.$(grep -c '^  sg13g2_inv_4 u' "$HOP_BENCH_DIR/design.v")"
[ -n "${NO_ARRIVAL:-}" ] || echo "arrival at out: ${ARRIVAL:-12.500} ps"
STA
printf '#!/usr/bin/env bash\nexit 1\n' >"$work/broken.sh"
chmod +x "$work/hop.sh" "$work/sta.sh" "$work/broken.sh"
touch "$work/lib.lib"
stand_ins=(env HOP="$work/hop.sh" STA="$work/sta.sh" LIB="$work/lib.lib" JOBS=4 CSV="$work/fall_worst.csv" REPEAT=1)
expect pass run_two '^hopdelay --jobs 4 .* 55\.000$' "${stand_ins[@]}" REPEAT=3 bash benches/bench.sh 2 "$work/run"
expect fail run_differ 'sdf of --jobs 4 differs' "${stand_ins[@]}" DIFFER=1 bash benches/bench.sh 2 "$work/run"
expect fail run_no_arrival 'gives no arrival' "${stand_ins[@]}" NO_ARRIVAL=1 bash benches/bench.sh 2 "$work/run"
expect fail run_garbled_arrival 'FAIL the figures or arrival of opensta_dmp_ceff_elmore' "${stand_ins[@]}" ARRIVAL=1.2.3 \
  bash benches/bench.sh 2 "$work/run"
expect fail run_wrong_rows '4 rows for 3 stages' "${stand_ins[@]}" bash benches/bench.sh 3 "$work/run"
expect fail run_broken_tool 'hopdelay_1 in .* exited with 1' "${stand_ins[@]}" HOP="$work/broken.sh" bash benches/bench.sh 2 "$work/run"
expect fail run_no_binary 'is missing' "${stand_ins[@]}" HOP="$work/nothing" bash benches/bench.sh 2 "$work/run"
expect fail run_bad_count 'at least 2' "${stand_ins[@]}" bash benches/bench.sh 1k "$work/run"
expect fail run_one_stage 'at least 2' "${stand_ins[@]}" bash benches/bench.sh 1 "$work/run"
expect fail run_bad_repeat 'REPEAT' "${stand_ins[@]}" REPEAT=0 bash benches/bench.sh 2 "$work/run"

exit $((failures > 0))
