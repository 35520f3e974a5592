#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# lvs_copy.sh  kit KLayout LVS of the copy with its isolated well
# ------------------------------------------------------------------------------
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
GDS=$ROOT/build/layout/copy.gds
RUN=$ROOT/build/layout/lvs
DECK=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
PYTHON=${PYTHON_EXE:-python3}

for file in "$GDS" "$DECK" "$ROOT/cells/copy.sp" "$ROOT/cells/copywell.sp"; do
    [ -f "$file" ] || { echo "lvs_copy: missing $file" >&2; exit 1; }
done
command -v "$PYTHON" > /dev/null || { echo "lvs_copy: no $PYTHON" >&2; exit 1; }
rm -rf "$RUN"
mkdir -p "$RUN"

# --- schematic ----------------------------------------------------------------
# The copy with the well of copywell beside it, in the element letters that the
# kit's reader expects (M, C, D) and without inline comments, which it cannot
# parse. The kit's deck connects the isolbox I terminal (nBuLay) to nothing
# else, so that terminal gets a net of its own here and the ring's VDD tie is
# not compared.
{
    sed -e '/isolbox/s/^X\([^ ]*\)\( *\)\([^ ]*\)\( *\)[^ ]*/D\1\2\3\4NBL/' "$ROOT/cells/copywell.sp"
    sed -e 's/^\.ends copy$/XCW VXC VDD VSS copywell\n.ends copy/' "$ROOT/cells/copy.sp"
} | sed -e 's/[[:space:]]*\$.*$//' \
        -e '/sg13_hv_[np]mos/s/^X/M/' \
        -e '/cap_cmim/s/^X/C/' > "$RUN/copy.cdl"
grep -q '^D.* NBL .*isolbox' "$RUN/copy.cdl" || { echo "lvs_copy: no isolbox in the netlist" >&2; exit 1; }

# --- comparison ---------------------------------------------------------------
status=0
"$PYTHON" "$DECK" --layout="$GDS" --netlist="$RUN/copy.cdl" --run_dir="$RUN" \
    --topcell=copy --run_mode=deep > "$RUN/run_lvs.log" 2>&1 || status=$?
log="$RUN/copy.log"
if [ "$status" -ne 0 ] || [ ! -f "$log" ]; then
    echo "lvs_copy: the kit's LVS did not run (exit $status), see $RUN/run_lvs.log" >&2
    exit 1
fi
if grep -q "Congratulations! Netlists match." "$log"; then
    echo "lvs_copy: copy matches its schematic with the isolbox (kit LVS, $RUN)"
elif grep -q "Netlists don't match" "$log"; then
    echo "lvs_copy: netlists do not match, see $RUN/copy.lvsdb" >&2
    exit 1
else
    echo "lvs_copy: no result in $log" >&2
    exit 1
fi
