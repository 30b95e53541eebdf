#!/usr/bin/env bash
# sta/dcalc.tcl must give the table look-ups on a net without resistance and fail a missing or garbled input,
# an unknown library or calculator, a warning, a pin outside the parasitics and a sink without an arrival
set -uo pipefail
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# a project tree with small.lib as the own library and the case hand
project() {
  mkdir -p "$work/$1/build/lib/typ" "$work/$1/tests/cases"
  cp "$root/tests/cases/readers/small.lib" "$work/$1/build/lib/typ/hopdelay_typ.lib"
  cp -r "$root/tests/cases/sta/hand" "$work/$1/tests/cases/"
}

# expect pass|fail NAME CALCULATOR [TEXT], where a failure must print TEXT
expect() {
  local want=$1 name=$2 calculator=$3 text=${4:-}
  (cd "$work/$name" && HOP_CASE=hand HOP_LIBRARY=${library:-own} HOP_CALCULATOR=$calculator \
    sta -no_init -no_splash -exit "$root/sta/dcalc.tcl" >"$work/$name.log" 2>&1)
  local got=$?
  if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; } ||
     { [ -n "$text" ] && ! grep -qF -- "$text" "$work/$name.log"; }; then
    echo "FAIL $name $calculator: expected $want${text:+ with '$text'}, exit $got"
    cat "$work/$name.log"
    failures=$((failures + 1))
    return 1
  fi
  echo "ok   $name $calculator ($want)"
}

# inv_a at a 0.55 ns input into 52.8 fF at its pin plus the receiver's pin, 2.2 fF rising and 2.0 fF falling
# every table of inv_a is a plane, so a bilinear look-up between its first two points on each axis is exact
# cell_fall has a slew axis of its own, and fall_transition takes the load first
hand=$(awk 'function plane(x, x0, x1, y, y0, y1, v00, v01, v10, v11,   a, b) {
  a = (x - x0) / (x1 - x0); b = (y - y0) / (y1 - y0)
  return 1000 * (v00 + a * (v10 - v00) + b * (v01 - v00))
}
BEGIN {
  slew = 0.55; rise = 0.0528 + 0.0022; fall = 0.0528 + 0.0020
  fall_delay = plane(slew, 0.2, 2, fall, 0.01, 0.1, 0.111, 0.112, 0.121, 0.122)
  fall_slew = plane(fall, 0.01, 1, slew, 0.1, 10, 1, 2, 3, 4)
  rise_delay = plane(slew, 0.1, 1, rise, 0.01, 0.1, 0.011, 0.012, 0.021, 0.022)
  rise_slew = plane(slew, 0.1, 1, rise, 0.01, 0.1, 0.041, 0.042, 0.051, 0.052)
  printf "driver,inv_a,fall,550,receiver/A,%.6f,%.6f,%.6f\n", fall_delay, fall_delay, fall_slew
  printf "driver,inv_a,rise,550,receiver/A,%.6f,%.6f,%.6f\n", rise_delay, rise_delay, rise_slew
}')

# rows of the written file against the hand figures by output edge, within 0.001 ps, text columns exactly
same_as_hand() {
  awk -F, -v hand="$hand" 'BEGIN { rows = split(hand, lines, "\n"); for (i = 1; i <= rows; i++) {
      split(lines[i], fields, ","); expected[fields[3]] = lines[i] } }
    NR == 1 { header = $0; next }
    { if (!($3 in expected)) { bad++; next }
      n = split(expected[$3], want, ","); delete expected[$3]
      if (NF != n) bad++
      for (i = 1; i <= n; i++) {
        if (i == 4 || i >= 6) { d = $i - want[i]; if (d > 0.001 || d < -0.001) bad++ }
        else if ($i != want[i]) bad++
      } }
    END { for (edge in expected) bad++
          if (header != "instance,cell,output_edge,input_slew_ps,sink,driver_pin_ps,sink_delay_ps,sink_slew_ps" ||
              NR - 1 != rows || bad) exit 1 }' "$1"
}

calculators=$(echo 'puts [sta::delay_calc_names]' | sta -no_init -no_splash -exit | tr ' ' '\n' |
  grep -vx -e lumped_cap -e unit)
if [ -z "$calculators" ]; then
  echo "FAIL OpenSTA lists no delay calculator"
  exit 1
fi

# the hand figures with every calculator
project hand
for calculator in $calculators; do
  expect pass hand "$calculator" || continue
  file="$work/hand/build/sta/hand.own.$calculator.csv"
  if ! same_as_hand "$file"; then
    echo "FAIL hand $calculator: the rows differ from the hand figures"
    echo "$hand"
    cat "$file"
    failures=$((failures + 1))
  fi
done

# the same figures with rise and fall swapped, and with the slew taken from the delay table, must differ
if [ ! -f "$work/hand/build/sta/hand.own.dmp_ceff_elmore.csv" ]; then
  echo "FAIL hand dmp_ceff_elmore wrote no file"
  exit 1
fi
awk -F, -v OFS=, 'NR == 1 { print; next } { row[NR] = $0 }
  END { split(row[2], f, ","); split(row[3], r, ",")
        print f[1], f[2], f[3], f[4], f[5], r[6], r[7], r[8]
        print r[1], r[2], r[3], r[4], r[5], f[6], f[7], f[8] }' \
  "$work/hand/build/sta/hand.own.dmp_ceff_elmore.csv" >"$work/swapped.csv"
awk -F, -v OFS=, '{ if (NR > 1) $8 = $7; print }' "$work/hand/build/sta/hand.own.dmp_ceff_elmore.csv" \
  >"$work/delay_as_slew.csv"
for file in swapped delay_as_slew; do
  if same_as_hand "$work/$file.csv"; then
    echo "FAIL $file: the comparison with the hand figures passed"
    failures=$((failures + 1))
  else
    echo "ok   $file (differs from the hand figures)"
  fi
done

# missing, unknown and garbled inputs
project nospef
rm "$work/nospef/tests/cases/hand/design.spef"
expect fail nospef dmp_ceff_elmore "design.spef is missing"

project nolib
rm "$work/nolib/build/lib/typ/hopdelay_typ.lib"
expect fail nolib dmp_ceff_elmore "hopdelay_typ.lib is missing"

project nocalculator
expect fail nocalculator nosuch "no delay calculator nosuch"

project nokit
library=nokit expect fail nokit dmp_ceff_elmore "HOP_LIBRARY is nokit"

project garbled
sed -i 's/^1 driver:Y 52.8$/1 driver:Y fifty/' "$work/garbled/tests/cases/hand/design.spef"
expect fail garbled dmp_ceff_elmore "design.spef"

# a port that does not exist draws an OpenSTA warning
project warning
echo "set_input_transition 0.1 [get_ports nosuch]" >>"$work/warning/tests/cases/hand/design.sdc"
expect fail warning dmp_ceff_elmore "design.sdc"

# without the resistor the receiver's pin has no node and OpenSTA drops its capacitance, which is written
# as OpenSTA gives it and named
project open
sed -i '/^\*RES$/,/^1 driver:Y receiver:A/d' "$work/open/tests/cases/hand/design.spef"
expect pass open dmp_ceff_elmore "out of their parasitics: mid"

# a net with a resistor that leaves the receiver's pin out fails
project cut
sed -i 's/^1 driver:Y receiver:A 0.001$/1 driver:Y mid:1 0.001/' "$work/cut/tests/cases/hand/design.spef"
expect fail cut dmp_ceff_elmore "driver/Y are missing or leave out load pins"

# a driver with its input left open never switches
project noarrival
sed -i 's/inv_a driver (.A(in)/inv_a driver (.A()/' "$work/noarrival/tests/cases/hand/design.v"
expect fail noarrival dmp_ceff_elmore "arrival at receiver/A"

exit $((failures > 0))
