#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# tolerance.sh  residual record at reltol and at half of it
# ------------------------------------------------------------------------------
# The residual bench runs once through signoff at the configured reltol, and
# its deck is then run again by ngspice with reltol halved.  Both post runs
# print the balanced reading, and ngspice's own CPU time is reported.
set -euo pipefail
out=build/tolerance
rm -rf "$out"
signoff sim signoff/nakim.toml residual --corner typical --out "$out/base" >/dev/null
base=$(dirname "$(find "$out/base" -name run.sp -path '*residual/typical*')")
half="$out/half"
cp -r "$base" "$half"
sed -i 's/reltol=1e-4/reltol=5e-5/g' "$half/run.sp"
grep -q 'reltol=5e-5' "$half/run.sp" || { echo "error: reltol not found in the deck" >&2; exit 1; }
(cd "$half" && ngspice -b run.sp > run.log 2>&1)
for run in "$base" "$half"; do
  echo "--- $(basename "$run" | sed 's/typical/reltol 1e-4/;s/half/reltol 5e-5/')"
  grep -h "CPU time\|Total analysis time\|analysis time" "$run/run.log" | tail -2 || true
  SIGNOFF_DIR="$run" SIGNOFF_VDD=3.3 SIGNOFF_VDDD=1.2 python3 -m nakim.post residual
done
