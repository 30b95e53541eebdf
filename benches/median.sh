#!/usr/bin/env bash
# prints the median of each column of a file of "milliseconds kilobytes" lines, the lower middle of an even count
set -uo pipefail
samples=$1
if ! [ -s "$samples" ] || grep -qvxE '[0-9]+ [0-9]+' "$samples"; then
  echo "FAIL $samples is missing, empty or garbled"
  exit 1
fi
middle=$(( ($(wc -l <"$samples") + 1) / 2 ))
echo "$(cut -d' ' -f1 "$samples" | sort -n | sed -n "${middle}p") $(cut -d' ' -f2 "$samples" | sort -n | sed -n "${middle}p")"
