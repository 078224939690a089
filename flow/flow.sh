#!/bin/sh
# flow: eggtwin_bist (rtl/eggtwin_bist.sv) through the kit's stock OpenROAD
# flow for sky130hd ($FLOW_HOME), 20 MHz, corners slow and fast with a 5 %
# derate (flow/config.mk, flow/constraint.sdc), synthesis to routing and GDS.
# Runs in build/flow/ from the project's root, on at most two cores, and
# prints the figures of flow/flow_figures.py. Any failure exits non-zero.
set -eu

root=$(pwd)
work="$root/build/flow"

[ -f "$root/rtl/eggtwin_bist.sv" ] || { echo "flow: run from the project's root" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || {
    echo "flow: FLOW_HOME does not hold the stock flow's Makefile" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || {
    echo "flow: PDK_ROOT does not hold sky130A's sky130_fd_sc_hd libraries" >&2; exit 1; }
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool not found" >&2; exit 1; }
done

cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        EGGTWIN_ROOT="$root" NUM_CORES="$cores" >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the stock flow stopped (build/flow/flow.log)" >&2
    exit 1
fi
exec python3 "$root/flow/flow_figures.py" "$work"
