#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# tolerance.sh  residual records at reltol and at half of it
# ------------------------------------------------------------------------------
# signoff writes the residual deck at typical with no mismatch, and its
# .spiceinit.  ngspice then runs the deck twice, as written and with reltol
# halved, each under time(1), and the post step prints both balanced readings.
set -euo pipefail
out=build/tolerance
rm -rf "$out"
signoff sim signoff/nakim.toml residual --corner typical --samples 0 --out "$out/signoff" >/dev/null || true
deck=$(find "$out/signoff" -name run.sp -path '*residual/typical/*')
[ -f "$deck" ] || { echo "error: signoff wrote no residual deck" >&2; exit 1; }

for run in base half; do
  mkdir -p "$out/$run"
  cp "$(dirname "$deck")"/* "$out/$run/"
done
sed -i 's/reltol=1e-4/reltol=5e-5/g' "$out/half/run.sp"
grep -q 'reltol=5e-5' "$out/half/run.sp" || { echo "error: reltol not found in the deck" >&2; exit 1; }

export SPICE_USERINIT_DIR="$(cd "$out/signoff/spice" && pwd)" PDK=ihp-sg13g2
for run in base half; do
  (cd "$out/$run" && /usr/bin/time -f "cpu_seconds = %U" ngspice -b run.sp > run.log 2> time.log)
  echo "--- $run"
  tail -1 "$out/$run/time.log"
  SIGNOFF_DIR="$out/$run" SIGNOFF_VDD=3.3 SIGNOFF_VDDD=1.2 python3 -m nakim.post residual
done
