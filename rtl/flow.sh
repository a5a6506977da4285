#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh  code register through OpenROAD-flow-scripts, sky130hd
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/code_reg/base
reports=$work/reports/sky130hd/code_reg/base
logs=$work/logs/sky130hd/code_reg/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# RTL to routed GDS and KLayout DRC
rm -rf "$work"
mkdir -p "$work"
flow_make() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/rtl/flow/config.mk" \
    CODE_REG_ROOT="$root" \
    WORK_HOME="$work" \
    "$@"
}
if ! flow_make finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS stopped, see $work/flow.log" >&2
  exit 1
fi
if ! flow_make drc >"$work/drc.log" 2>&1; then
  tail -n 40 "$work/drc.log" >&2
  echo "flow: KLayout DRC stopped, see $work/drc.log" >&2
  exit 1
fi

# slack at each corner and the violations of the routed block
CODE_REG_ROOT="$root" CODE_REG_RESULTS="$results" CODE_REG_REPORTS="$reports" CODE_REG_LOGS="$logs" \
  openroad -no_init -no_splash -exit "$root/rtl/flow/report.tcl" >"$work/report.log" 2>&1 || {
  tail -n 40 "$work/report.log" >&2
  echo "flow: report stopped, see $work/report.log" >&2
  exit 1
}
figures=$(sed -n 's/^FIGURE //p' "$work/report.log")
if [ "$(printf '%s\n' "$figures" | grep -c ' = ')" -ne 13 ]; then
  echo "flow: expected thirteen figures in $work/report.log" >&2
  exit 1
fi

# Both testbenches on the routed netlist, functional with unit delays. A
# netlist that fails them stops the bench, since its slack would mean nothing.
if ! python3 "$root/rtl/bench.py" --netlist "$results/6_final.v" --work "$work/netlist" \
    >"$work/netlist.log" 2>&1; then
  cat "$work/netlist.log" >&2
  echo "flow: the testbenches did not run on the routed netlist" >&2
  exit 1
fi
netlist_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/netlist.log")
if [ -z "$netlist_failures" ]; then
  echo "flow: no failure count in $work/netlist.log" >&2
  exit 1
fi

printf '%s\n' "$figures"
echo "netlist_failures = $netlist_failures"
if [ "$netlist_failures" -ne 0 ]; then
  cat "$work/netlist.log" >&2
  echo "flow: the routed netlist fails $netlist_failures checks" >&2
  exit 1
fi
