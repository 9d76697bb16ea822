current_design bomret_logic

# CLOCKS
create_clock -name clk -period 20 [get_ports clk]
create_clock -name eval_clk -period 1000 -waveform {0 500} [get_ports eval_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# About 20 fF: the decoder and driver gates that each output feeds in the bank, and their wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT DELAYS
# Digital ports leave 20% of their clock's period outside the macro, and hold
# against 0.1 ns in and 0 ns out. Delays count from the mean clock arrival at
# the registers once the tree is built.
source /opt/signoff/sdc.tcl
set clk_outside [at_mean_arrival clk]
set eval_outside [at_mean_arrival eval_clk]

set clk_inputs [get_ports {rst_n en we addr[*] wdata[*] sleep validate test trim[*]}]
set_input_delay {*}$clk_outside -max 4.0 $clk_inputs
set_input_delay {*}$clk_outside -min 0.1 $clk_inputs

# sa_done rises in the low phase of clk, after sa_en opens the sense amplifiers
# at the falling edge. sa_en leaves the logic within about 1 ns and the slowest
# amplifier resolves 0.41 ns later at ss (read_timing bench), so 3 ns holds both.
set_input_delay {*}$clk_outside -clock_fall -max 3.0 [get_ports {sa_done[*]}]
set_input_delay {*}$clk_outside -clock_fall -min 0.2 [get_ports {sa_done[*]}]

# above is set by the detector's latch after the decision at the falling edge
# of eval_clk, in at most 13 ns on the extracted detector at ss; 20 ns holds that.
# In test mode arm falls at the rising edge and clears above through two gates
# of the latch, while the trim search samples above at that edge. 0.3 ns is
# taken for arm and the latch together at ff, not measured.
set_input_delay {*}$eval_outside -clock_fall -max 20.0 [get_ports above]
set_input_delay {*}$eval_outside -clock_fall -min 0.5 [get_ports above]
set_input_delay {*}$eval_outside -min 0.3 -add_delay [get_ports above]

set clk_outputs [get_ports {row[*] col[*] din[*] pre_n wl_en we_en sa_en footer_on valid}]
set_output_delay {*}$clk_outside -max 4.0 $clk_outputs
set_output_delay {*}$clk_outside -min 0.0 $clk_outputs

set eval_outputs [get_ports {power fire arm shift code[*] done}]
set_output_delay {*}$eval_outside -max 200.0 $eval_outputs
set_output_delay {*}$eval_outside -min 0.0 $eval_outputs

# select moves the ladder taps, which must settle before the decision at the
# falling edge of eval_clk, so it counts against that edge.
set_output_delay {*}$eval_outside -clock_fall -max 200.0 [get_ports {select[*]}]
set_output_delay {*}$eval_outside -clock_fall -min 0.0 [get_ports {select[*]}]

# CROSSINGS
# clk and eval_clk are asynchronous. sleep_q and test reach eval_clk through
# two-flop synchronisers that clear asynchronously, bound to one clk period.
# test and trim reach select, which counts against eval_clk. A bound counts the
# port delays too, so select's is one clk period beside its 4 ns in and 200 ns
# out. above clears valid asynchronously and keeps two clk periods, since its
# 20 ns input delay counts in the bound.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks eval_clk] 20.0
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_ports {select[*]}] 224.0
set_false_path -hold -from [get_clocks clk] -to [get_clocks eval_clk]
set_max_delay -ignore_clock_latency -from [get_clocks eval_clk] -to [get_clocks clk] 40.0
set_false_path -hold -from [get_clocks eval_clk] -to [get_clocks clk]
