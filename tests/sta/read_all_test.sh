#!/usr/bin/env bash
# sta/read_all.tcl must pass a clean library and fail a warning, a missing library and a missing SDF
set -uo pipefail
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect() {
  local want=$1 name=$2
  shift 2
  (cd "$work/$name" && "$@" >"$work/$name.log" 2>&1)
  local got=$?
  if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
    echo "FAIL $name: expected $want, exit $got"
    cat "$work/$name.log"
    failures=$((failures + 1))
  else
    echo "ok   $name ($want)"
  fi
}

# a clean committed library
mkdir -p "$work/clean/liberty"
cp "$root/tests/cases/readers/small.lib" "$work/clean/liberty/"
expect pass clean env HOP_LIBERTY=committed sta -no_init -exit "$root/sta/read_all.tcl"

# a timing group whose related pin does not exist draws an OpenSTA warning
mkdir -p "$work/warning/liberty"
sed '0,/related_pin : "A";/s//related_pin : "Q";/' "$root/tests/cases/readers/small.lib" >"$work/warning/liberty/small.lib"
expect fail warning env HOP_LIBERTY=committed sta -no_init -exit "$root/sta/read_all.tcl"

# no library at all
mkdir -p "$work/empty"
expect fail empty env HOP_LIBERTY=committed sta -no_init -exit "$root/sta/read_all.tcl"

# a case whose SDF was never written
mkdir -p "$work/nosdf/build/lib/typ" "$work/nosdf/tests/cases/line2k"
cp "$root/tests/cases/readers/small.lib" "$work/nosdf/build/lib/typ/"
cp "$root/tests/cases/line2k.toml" "$work/nosdf/tests/cases/"
cp "$root/tests/cases/line2k/design.v" "$work/nosdf/tests/cases/line2k/"
expect fail nosdf sta -no_init -exit "$root/sta/read_all.tcl"

exit $((failures > 0))
