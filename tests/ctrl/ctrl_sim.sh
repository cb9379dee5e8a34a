#!/usr/bin/env bash
# Controller testbenches in Icarus, on the RTL and on the gate view of ip/reith_ctrl.spice
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work="${SIGNOFF_DIR:-$root/build/ctrl/sim}"
mkdir -p "$work"
kit="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
python=build/venv/bin/python

fail() {
	echo "ctrl_sim: $*" >&2
	exit 1
}

# the model's count is the RTL's parameter, so a stale gate netlist fails the bench
count=$(sed -n 's/^ *parameter int COUNT = \([0-9][0-9]*\)$/\1/p' rtl/reith_ctrl.sv)
[ -n "$count" ] || fail "no COUNT parameter in rtl/reith_ctrl.sv"

"$python" flow/ctrl_netlist.py verilog ip/reith_ctrl.spice > "$work/reith_ctrl_gates.v" ||
	fail "ip/reith_ctrl.spice cannot be typed out as Verilog"

# figure NAME from a log, which must hold it exactly once
figure() {
	local value
	value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
	[ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single '$1 = N' in $2"
	echo "$value"
}

run_bench() {
	local view=$1 bench=$2 design=$3
	shift 3
	local log="$work/$bench.$view.log"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Wall -Wno-timescale "$@" -s "$bench" -o "$work/$bench.$view.vvp" "tests/ctrl/$bench.sv" "$design" \
		"$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" > "$log.compile" 2>&1 ||
		fail "compile of $bench on the $view view failed, see $log.compile"
	vvp -n "$work/$bench.$view.vvp" > "$log" 2>&1 || fail "$bench on the $view view failed, see $log"
	[ "$(figure checks "$log")" -gt 1000 ] || fail "$bench on the $view view made too few checks"
}

failures=0
unknown_outputs=0
for view in rtl gates; do
	design=rtl/reith_ctrl.sv
	[ "$view" = gates ] && design="$work/reith_ctrl_gates.v"

	run_bench "$view" reith_ctrl_tb "$design" -Preith_ctrl_tb.COUNT="$count"
	view_failures=$(figure failures "$work/reith_ctrl_tb.$view.log")
	run_bench "$view" reith_ctrl_reset_tb "$design"
	view_unknown=$(figure unknown_outputs "$work/reith_ctrl_reset_tb.$view.log")

	echo "${view}_failures = $view_failures"
	echo "${view}_unknown_outputs = $view_unknown"
	failures=$((failures + view_failures))
	unknown_outputs=$((unknown_outputs + view_unknown))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
