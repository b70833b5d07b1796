#!/bin/sh
# Logic lint and synthesis check
set -eu
cd "$(dirname "$0")/../.."
build=build/logic/lint
mkdir -p "$build"

# Verilator, every warning on
echo "lint: verilator --lint-only -Wall on rx_logic"
verilator --lint-only -Wall --top-module rx_logic rtl/*.sv

# Icarus reads it
echo "lint: iverilog -g2012"
iverilog -g2012 -s rx_logic -o "$build/rx_logic.vvp" rtl/*.sv

# Yosys through read_slang
echo "lint: yosys read_slang, synth -top rx_logic"
yosys -q -l "$build/yosys.log" -p "read_slang rtl/*.sv; hierarchy -top rx_logic; synth -top rx_logic; check -assert; stat" > /dev/null
cells=$(awk '/=== rx_logic ===/ {found = 1} found && / cells$/ {print $1; exit}' "$build/yosys.log")
if [ -z "$cells" ]; then
    echo "lint: no cell count in $build/yosys.log"
    exit 1
fi
echo "lint: rx_logic synthesises to $cells generic cells"
echo "lint: pass"
