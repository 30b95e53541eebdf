#!/usr/bin/env bash
# .ci/pending_check.sh against rows just inside and just outside what it must refuse
set -uo pipefail
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
  local want=$1 text=$2
  printf '%s\n' "$text" >"$work/pending"
  bash "$root/.ci/pending_check.sh" "$work/pending" >/dev/null 2>&1
  local got=$?
  if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
    echo "FAIL expected $want: $text"
    failures=$((failures + 1))
  fi
}

check pass "# comment"
check pass "roadmap:cases:line100   not written yet"
check pass "hopdelay:liberty:slow/present   tool: not built yet"
check pass "own:grids:sg13g2_inv_4   refinement at its limit"
check pass "hopdelay:spec:other_row   not an accuracy row"
check fail "hopdelay:arcs   a missed arc"
check fail "hopdelay:arcs:sg13g2_inv_4/typ/delay/A-Y/fall   a missed arc"
check fail "hopdelay:reference   kit median missed"
check fail "hopdelay:spec:r1_inv_4_stage_delay   a missed stage delay"
check fail "hopdelay:spec:r2_chain3   a missed chain"
check fail "$(printf 'roadmap:cases:short   later\nhopdelay:arcs:x   a missed arc')"

rm -f "$work/pending"
bash "$root/.ci/pending_check.sh" "$work/pending" >/dev/null 2>&1 && { echo "FAIL a missing list passed"; failures=$((failures + 1)); }

exit $((failures > 0))
