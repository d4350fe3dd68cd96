#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh
# core_load through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"

# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/digital/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/digital/flow_report.py" "$work"
