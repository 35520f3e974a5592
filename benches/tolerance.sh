#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# tolerance.sh  residual records at reltol, half reltol and a short step
# ------------------------------------------------------------------------------
# signoff writes the residual deck at typical with no mismatch, and its
# .spiceinit.  ngspice then runs three copies side by side, each under
# time(1): as written, with reltol halved, and with the largest step cut from
# 5 us to 0.5 us.  The post step prints the balanced reading of each.
set -euo pipefail
out=build/tolerance
rm -rf "$out"
signoff sim signoff/nakim.toml residual --corner typical --samples 0 --out "$out/signoff" >/dev/null || true
deck=$(find "$out/signoff" -name run.sp -path '*residual/typical/*')
[ -f "$deck" ] || { echo "error: signoff wrote no residual deck" >&2; exit 1; }

for run in base half step; do
  mkdir -p "$out/$run"
  cp "$(dirname "$deck")"/* "$out/$run/"
done
sed -i 's/reltol=1e-4/reltol=5e-5/g' "$out/half/run.sp"
grep -q 'reltol=5e-5' "$out/half/run.sp" || { echo "error: reltol not found in the deck" >&2; exit 1; }
sed -i 's/^tran 5u /tran 0.5u /' "$out/step/run.sp"
grep -q '^tran 0.5u ' "$out/step/run.sp" || { echo "error: tran line not found in the deck" >&2; exit 1; }

export SPICE_USERINIT_DIR="$(cd "$out/signoff/spice" && pwd)" PDK=ihp-sg13g2
for run in base half step; do
  (cd "$out/$run" && /usr/bin/time -f "cpu_seconds = %U" ngspice -b run.sp > run.log 2> time.log) &
done
wait

for run in base half step; do
  echo "--- $run"
  tail -1 "$out/$run/time.log"
  SIGNOFF_DIR="$out/$run" SIGNOFF_VDD=3.3 SIGNOFF_VDDD=1.2 python3 -m nakim.post residual
done
