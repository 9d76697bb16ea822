# Run from the repository root through scripts/build_logic.sh, which sets LIBERTY.
set liberty $::env(LIBERTY)
set out build/logic

# READ
yosys read_slang rtl/bomret_logic.sv --top bomret_logic
yosys hierarchy -check -top bomret_logic
yosys proc
yosys flatten

# GENERIC
yosys synth -top bomret_logic -flatten
yosys opt -full
yosys clean -purge

# MAP
# The lpflow cells carry extra supply pins that the flattened subcircuit cannot provide.
yosys dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__sdf*
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* -dont_use sky130_fd_sc_hd__clkdly* -dont_use sky130_fd_sc_hd__dly*
yosys opt_clean -purge

# TIES AND PORT BUFFERS
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# Drop internal aliases of port nets so that buffers go only where an output
# repeats an input.
yosys splitnets
yosys rename -hide w:* x:* %d
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

# REPORT AND WRITE
# logic_to_spice.py writes the netlists from the JSON, because Yosys does not keep the RTL port order.
yosys stat -liberty $liberty
yosys write_json $out/bomret_logic.json
