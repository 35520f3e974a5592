#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh  sequencer testbench in Icarus, with its figures
# ------------------------------------------------------------------------------
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
log="$out/logic.log"

# --- build and run ----------------------------------------------------------------
iverilog -g2012 -Wall -s sequencer_tb -o "$out/sequencer_tb.vvp" rtl/sequencer.sv rtl/sequencer_tb.sv
if ! vvp -n "$out/sequencer_tb.vvp" > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  echo "error: the testbench run failed, see $log" >&2
  exit 1
fi

# --- figures ----------------------------------------------------------------------
# Failed checks go to stderr so that only the three figures read as figures.
grep '^FAIL' "$log" >&2 || true
status=0
for name in failures checks unknown_outputs; do
  lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  if [ "$lines" -ne 1 ]; then
    echo "error: $lines lines '$name = N' in $log, 1 expected" >&2
    status=1
  else
    grep -E "^$name = [0-9]+$" "$log"
  fi
done
exit $status
