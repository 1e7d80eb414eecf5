#!/usr/bin/env bash
# Chopper clock logic bench
set -euo pipefail

cd "$(dirname "$0")/.."
build=build/logic
cells_verilog="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Check the tools
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "logic.sh: $tool is missing" >&2; exit 2; }
done
mkdir -p "$build/sim"

# Check the routed netlist
# make logic routes the RTL through the flow and copies the final netlist here.
routed="$build/chop_clock.v"
[ -f "$routed" ] || { echo "logic.sh: no routed netlist $routed; run make logic" >&2; exit 1; }
for source in rtl/chop_clock.sv flow/*.mk flow/*.sdc flow/*.tcl flow/*.py; do
    [ "$routed" -nt "$source" ] || { echo "logic.sh: $routed is older than $source; run make logic" >&2; exit 1; }
done
echo "logic.sh: gate-level runs use the routed netlist $routed"

# Check the model's parameter file
# The phases drive the amplifier model, whose parameters come from the model bench at tt.
params="$PWD/tests/cases/model_params_tt.txt"
[ -f "$params" ] || { echo "logic.sh: no model parameter file $params" >&2; exit 1; }

# Run one simulation and keep its two figures
run_bench() {
    local name=$1 defines=$2
    shift 2
    echo "logic.sh: $name simulation"
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DMODEL_PARAMS="\"$params\"" $defines \
        -o "$build/sim/$name.vvp" -s chop_clock_tb tb/chop_clock_tb.sv model/ccia_model.sv "$@" \
        "$cells_verilog/primitives.v" "$cells_verilog/sky130_fd_sc_hd.v"
    vvp -n "$build/sim/$name.vvp" > "$build/sim/$name.log" ||
        { cat "$build/sim/$name.log"; echo "logic.sh: $name simulation failed" >&2; exit 1; }
    sed 's/^/  /' "$build/sim/$name.log"
    grep -q '^failures = [0-9]\+$' "$build/sim/$name.log" &&
        grep -q '^unknown_outputs = [0-9]\+$' "$build/sim/$name.log" ||
        { echo "logic.sh: $name simulation printed no figures" >&2; exit 1; }
}

run_bench rtl "" rtl/chop_clock.sv
run_bench gate -DGATE_LEVEL "$routed"

# Report the worse of the two runs
figure() { sed -n "s/^$1 = \([0-9]\+\)$/\1/p" "$build/sim/$2.log"; }
worse() { local a b; a=$(figure "$1" rtl); b=$(figure "$1" gate); echo $(( a > b ? a : b )); }
echo "failures = $(worse failures)"
echo "unknown_outputs = $(worse unknown_outputs)"
