#!/bin/sh
# logic: the March C- controller's benches in Icarus, from the project's root.
#   tb_bist.sv   eggtwin_bist around the model eggtwin_model (model/eggtwin.sv):
#                March C- in both modes, clean and with planted faults;
#                prints bench_failures
#   tb_reset.sv  eggtwin_bist alone: outputs known after reset;
#                prints reset_unknown_outputs
# Works in $SIGNOFF_DIR (or build/logic). A missing tool or file, a compile
# error, a crash or a run that does not reach its last line exits non-zero.
# With BIST_NETLIST set to a gate netlist of eggtwin_bist (make logic-gates:
# the stock flow's routed netlist), the same benches run on it, with the kit's
# sky130_fd_sc_hd cell models (functional, unit delay), in place of the RTL.
set -eu

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "logic: $tool not found" >&2; exit 1; }
done
bist="rtl/eggtwin_bist.sv"
if [ -n "${BIST_NETLIST:-}" ]; then
    cells="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    for f in "$BIST_NETLIST" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
        [ -f "$f" ] || { echo "logic: $f not found" >&2; exit 1; }
    done
    bist="-DFUNCTIONAL -DUNIT_DELAY=#0.01 $BIST_NETLIST $cells/primitives.v $cells/sky130_fd_sc_hd.v"
fi
for f in rtl/eggtwin_bist.sv model/eggtwin.sv benches/logic/tb_bist.sv benches/logic/tb_reset.sv; do
    [ -f "$f" ] || { echo "logic: $f not found (run from the project's root)" >&2; exit 1; }
done

# run TOP LOG LAST SOURCES...: compile and run one bench; its log must end
# with the line LAST and hold its figure once.
run() {
    top=$1; log=$2; last=$3; shift 3
    iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$top.vvp" "$@" \
        >"$out/$top.compile.log" 2>&1 || {
        cat "$out/$top.compile.log" >&2; echo "logic: $top does not compile" >&2; exit 1; }
    status=0
    vvp -n "$out/$top.vvp" >"$log" 2>&1 || status=$?
    cat "$log"
    [ "$status" -eq 0 ] || { echo "logic: $top stopped with status $status" >&2; exit 1; }
    grep -qx "$last" "$log" || { echo "logic: $top did not finish ('$last' missing)" >&2; exit 1; }
}

# $bist is split into words on purpose (the netlist's files and defines)
run tb_bist "$out/tb_bist.log" "logic bench complete" \
    benches/logic/tb_bist.sv $bist model/eggtwin.sv
run tb_reset "$out/tb_reset.log" "logic reset complete" \
    benches/logic/tb_reset.sv $bist

for pair in "bench_failures tb_bist" "reset_unknown_outputs tb_reset"; do
    set -- $pair
    n=$(grep -c "^$1 = [0-9][0-9]*\$" "$out/$2.log" || true)
    [ "$n" = 1 ] || { echo "logic: $2 printed $1 $n times, expected once" >&2; exit 1; }
done
