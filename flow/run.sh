#!/usr/bin/env bash
# Takes rtl/reith_ctrl.sv through the stock OpenROAD flow into build/flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work"

flow() {
	make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" REITH_ROOT="$root" \
		"$@" >> "$work/flow.log" 2>&1 || {
		tail -n 40 "$work/flow.log" >&2
		echo "flow: make $* failed, see build/flow/flow.log" >&2
		exit 1
	}
}

# routed design, KLayout's DRC deck on the final GDS, then the slack at each corner
flow finish drc
flow run RUN_SCRIPT="$root/flow/corners.tcl"
