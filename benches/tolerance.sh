#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# tolerance.sh  balanced records under tighter simulator tolerances
# ------------------------------------------------------------------------------
# signoff writes the residual deck at typical with no mismatch, and its
# .spiceinit.  ngspice then runs copies side by side, each under time(1): as
# configured, at reltol 5e-5, 1e-4, 2e-4 and 5e-4, with the truncation
# tolerance of the XSPICE devices at ngspice's own 1, with the largest step at
# 0.5 us, 10 us and 20 us instead of 5 us, and with KLU in place of Sparse
# 1.3.  The post step prints the balanced reading and the CPU time of each.
set -euo pipefail
out=build/tolerance
rm -rf "$out"
status=0
signoff sim signoff/nakim.toml residual --corner typical --samples 0 --out "$out/signoff" >/dev/null || status=$?
[ "$status" -le 1 ] || { echo "error: the configured residual run failed" >&2; exit 1; }
deck=$(find "$out/signoff" -name run.sp -path '*residual/typical/*')
[ -f "$deck" ] || { echo "error: signoff wrote no residual deck" >&2; exit 1; }

runs="base reltol5e-5 reltol1e-4 reltol2e-4 reltol5e-4 trtol step0.5u step10u step20u klu"
for run in $runs; do
  mkdir -p "$out/$run"
  cp "$(dirname "$deck")"/* "$out/$run/"
done

# --- variants -------------------------------------------------------------------
edit() {
  sed -i "$2" "$out/$1/run.sp"
  grep -q "$3" "$out/$1/run.sp" || { echo "error: $1: '$3' not found after the edit" >&2; exit 1; }
}
for value in 5e-5 1e-4 2e-4 5e-4; do
  edit "reltol$value" "s/reltol=[0-9.e+-]*/reltol=$value/g" "reltol=$value"
done
edit trtol    's/xtrtol=[0-9]*/xtrtol=1/g'                            'xtrtol=1'
edit step0.5u 's/^tran 5u /tran 0.5u /'                               '^tran 0.5u '
edit step10u  's/^tran 5u \([^ ]*\) uic/tran 5u \1 0 10u uic/'          '^tran 5u .* 0 10u uic'
edit step20u  's/^tran 5u \([^ ]*\) uic/tran 5u \1 0 20u uic/'          '^tran 5u .* 0 20u uic'
edit klu      's/^\.option sparse$/.option klu/'                      '^\.option klu$'

export SPICE_USERINIT_DIR="$(cd "$out/signoff/spice" && pwd)" PDK=ihp-sg13g2
for run in $runs; do
  (cd "$out/$run" && /usr/bin/time -f "cpu_seconds = %U" ngspice -b run.sp > run.log 2> time.log) &
done
wait

for run in $runs; do
  echo "--- $run"
  tail -1 "$out/$run/time.log"
  SIGNOFF_DIR="$out/$run" SIGNOFF_VDD=3.3 SIGNOFF_VDDD=1.2 python3 -m nakim.post residual
done
