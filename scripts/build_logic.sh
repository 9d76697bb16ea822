#!/usr/bin/env bash
# Run from the repository root.
set -euo pipefail

: "${PDK_ROOT:=/opt/pdk}"
export LIBERTY="${LIBERTY:-$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}"
KIT_SPICE="${KIT_SPICE:-$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}"

# ABC can hang with a TMPDIR it cannot use.
export TMPDIR=/tmp

mkdir -p build/logic
yosys -q -l build/logic/synth.log -c scripts/synth.tcl
python3 scripts/logic_to_spice.py \
  --json build/logic/bomret_logic.json \
  --rtl rtl/bomret_logic.sv \
  --kit "$KIT_SPICE" \
  --spice build/logic/bomret_logic.spice \
  --verilog build/logic/bomret_logic.v \
  --cone power,fire,arm,shift,select \
  --cone-spice build/logic/bomret_logic_cone.spice \
  --hold test=0 \
  --held-spice build/logic/bomret_logic_held.spice \
  --held-whole build/logic/bomret_logic_use.spice \
  --liberty "$LIBERTY"
