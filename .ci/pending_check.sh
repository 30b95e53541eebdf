#!/usr/bin/env bash
# fails when an accuracy check (arcs, reference or a spec row of r1 or r2) stands on the pending list
set -uo pipefail
pending=${1:-signoff/pending}
if [ ! -f "$pending" ]; then
  echo "error: $pending is missing"
  exit 1
fi
rows=$(grep -vE '^\s*(#|$)' "$pending" | grep -E '^[^ ]*:(arcs|reference)(:|\s|$)|^[^ ]*:spec:r[12]_' || true)
if [ -n "$rows" ]; then
  echo "error: accuracy rows on the pending list:"
  echo "$rows"
  exit 1
fi
exit 0
