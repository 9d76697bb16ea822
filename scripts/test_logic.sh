#!/usr/bin/env bash
# Run from the repository root. With "gates", the bench also runs on the mapped
# netlist from scripts/build_logic.sh with the kit's functional cell models.
set -euo pipefail

: "${PDK_ROOT:=/opt/pdk}"
work=build/work/logic
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -I tests/logic -o "$work/tb_rtl.vvp" -s tb_bomret_logic \
  tests/logic/tb_bomret_logic.sv rtl/bomret_logic.sv
vvp -n "$work/tb_rtl.vvp"

if [[ "${1:-}" == gates ]]; then
  cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  iverilog -g2012 -I tests/logic -o "$work/tb_gates.vvp" -s tb_bomret_logic \
    -DFUNCTIONAL -DUNIT_DELAY=#0.1 \
    tests/logic/tb_bomret_logic.sv build/logic/bomret_logic.v \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
  vvp -n "$work/tb_gates.vvp"
fi
