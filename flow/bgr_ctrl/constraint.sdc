# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the controller
# ------------------------------------------------------------------------------

current_design bgr_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 30517.6

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set async_inputs  [get_ports {hot17 hot52 force_sel[*] en core_ok}]
set static_inputs [get_ports {slope[*] step0[*] step1[*] step2[*]}]
set chip_inputs   [get_ports {clk en force_sel[*] slope[*] step0[*] step1[*] step2[*]}]
set analog_inputs [get_ports {hot17 hot52 core_ok}]

# The comparators and the CORE_OK latch end in logic-size gates with long
# channels, so their edges are slower than those of the chip's logic.
set_input_transition 0.5 $chip_inputs
set_input_transition 1.5 $analog_inputs

# chip register clock-to-output and wiring
set_input_delay -clock clk -max 20 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0  [all_inputs -no_clocks]

# Each select drives about 50 fF of tree switch gates and wire. The trees
# must see a new select within 200 ns of the clock edge, well inside the
# 1.3 us select low-pass.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max [expr {$period - 200.0}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# hot17, hot52 and FORCE change at any time against clk and enter through
# synchronisers, and en and core_ok release the asynchronous reset at any
# time, after which acquisition counts only samples taken later. Setup,
# recovery and hold against clk do not apply to them. A 200 ns bound keeps
# the skew between bits far below the half period in which the
# synchronisers resolve.
set_max_delay 200 -ignore_clock_latency -from $async_inputs -to [all_registers]
set_false_path -hold -from $async_inputs

# SLOPE and STEP are written once by the production trim and held while
# clk runs, so their paths carry no timing. ptat_sel[2:0] follow SLOPE
# alone and are left without a check.
set_false_path -from $static_inputs
