#!/usr/bin/env bash
# OpenSTA's delay calculators but lumped_cap and unit, which give no wire delay, one a line. The three that
# the method is held against come first, so that a calculator giving the same figures is named after one of them.
set -euo pipefail
names=$(echo 'puts [sta::delay_calc_names]' | sta -no_init -no_splash -exit)
calculators=$(printf '%s\n' $names | grep -vx -e lumped_cap -e unit |
  awk '{ print index("dmp_ceff_elmore dmp_ceff_two_pole arnoldi", $0) ? 0 : 1, $0 }' | sort -k1,1n -s | cut -d' ' -f2)
if [ -z "$calculators" ]; then
  echo "error: OpenSTA lists no delay calculator but lumped_cap and unit" >&2
  exit 1
fi
echo "$calculators"
