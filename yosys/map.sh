#!/usr/bin/env bash
# run from the project root: bash yosys/map.sh
# maps fanout.v onto every library under build/lib; a Yosys warning, an error or an inequivalence fails
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
shopt -s nullglob
libs=(build/lib/*/*.lib)
if [ ${#libs[@]} -eq 0 ]; then
  echo "FAIL no Liberty file under build/lib"
  exit 1
fi
kit_lib=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if [ ! -f "$kit_lib" ]; then
  echo "FAIL the kit's Liberty $kit_lib is missing (is PDK_ROOT set?)"
  exit 1
fi
if ! command -v yosys >/dev/null; then
  echo "FAIL yosys is not on PATH"
  exit 1
fi
failures=0

for lib in "${libs[@]}"; do
  run=build/yosys/${lib#build/lib/}
  run=${run%.lib}
  rm -rf "$run"
  mkdir -p "$run"
  cp "$here/fanout.v" "$run/"
  ln -s "$kit_lib" "$run/functions.lib"

  # ABC refuses a library with fewer than three cell classes, so a 2-input placeholder is appended to a
  # copy of the library. Its area keeps it out of the mapping, and map.ys fails if it appears.
  if [ "$(tail -n 1 "$lib")" != "}" ]; then
    echo "FAIL $lib: the last line does not close the library group"
    failures=$((failures + 1))
    continue
  fi
  {
    sed '$d' "$lib"
    cat <<'CELL'
  cell (placeholder_nand2) {
    area : 1000000;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A & B)"; }
  }
}
CELL
  } >"$run/mapping.lib"

  # Yosys caches each library converted for ABC under TMPDIR by path and time stamp, not by content, so
  # the cache is kept in the run folder and removed with it. ABC writes its own errors to the console only,
  # so the console is kept beside the log. A Yosys warning can carry a source location in front. Lines from
  # ABC are left out because its scorr step always warns that the network is combinational. The log is
  # searched by one awk process: under pipefail, a grep -q that stops reading early can kill the grep in
  # front of it with SIGPIPE, and the failed pipeline then hides the warning it found.
  mkdir -p "$run/tmp"
  (cd "$run" && TMPDIR=$PWD/tmp yosys -q -l yosys.log -s "$here/map.ys" >console.log 2>&1)
  status=$?
  if [ $status -ne 0 ] ||
    awk '!/^ABC: / && /(^|: )Warning: |^Warnings: / { found = 1 } END { exit !found }' "$run/yosys.log" ||
    ! grep -q 'SAT proof finished - no model found: SUCCESS' "$run/yosys.log"; then
    echo "FAIL $lib: yosys exit $status, log in $run"
    cat "$run/console.log"
    failures=$((failures + 1))
    continue
  fi
  inverters=$(grep -c '^ *sg13g2_inv_4 ' "$run/mapped.v")
  buffers=$(grep -c '^ *sg13g2_buf_8 ' "$run/mapped.v")
  echo "mapped $lib: $inverters sg13g2_inv_4 and $buffers sg13g2_buf_8, equivalent to fanout.v"
done

exit $((failures > 0))
