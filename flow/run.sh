#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  sequencer through the stock OpenROAD flow, slack and violations
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
flow_home=$(realpath -m "$FLOW_HOME")

case $work/ in
  "$flow_home"/*) echo "run.sh: work folder $work is inside FLOW_HOME" >&2; exit 2 ;;
esac
mkdir -p "$work"

# --- flow ---------------------------------------------------------------------

# A fresh work folder each time, so an edited RTL is never met by stale results
rm -rf "$work/orfs"
logs=$work/orfs/logs/ihp-sg13g2/sequencer/base
reports=$work/orfs/reports/ihp-sg13g2/sequencer/base

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work/orfs" \
  NUM_CORES=2 \
  "$logs/6_report.log" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
  }

# --- figures ------------------------------------------------------------------

cd "$root"
python3 -m nakim.flowreport "$reports" "$logs"
