#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    tx_logic through the stock ORFS flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

export TMPDIR=/tmp
export TERM="${TERM:-dumb}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

for tool in openroad yosys; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool not found" >&2; exit 1; }
done

# ---- clean run ---------------------------------------------------------------
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ---- flow --------------------------------------------------------------------
# Variables given to an outer make reach ORFS through MAKEFLAGS and would
# override the design's configuration, so the flow starts without them.
unset MAKEFLAGS MFLAGS MAKELEVEL
start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
echo "flow: finished in $(( $(date +%s) - start )) s"
