# ============================================================================
# saflo_sar.sdc    Timing constraints of the SAR logic
# ============================================================================

set clk_period  97.66
set half_period [expr {$clk_period / 2.0}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# Bench clock jitter, and a hold margin
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set tester_inputs [get_ports {rst_n test_mode col_hold col_addr[*]}]
set core_inputs   [get_ports {cmp rdy}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [concat $tester_inputs $core_inputs]

# The tester drives its pins from the rising edge, through pads
set_input_delay -clock clk -max 20.0 $tester_inputs
set_input_delay -clock clk -min  0.0 $tester_inputs

# The comparator is fired by cmp_clk at the falling edge and must decide
# within 40 ns, which leaves the logic the rest of the half cycle.
set_input_delay -clock clk -clock_fall -max 40.0 $core_inputs
set_input_delay -clock clk -clock_fall -min  0.0 $core_inputs

# rst_n is asserted asynchronously and released through the two-stage
# synchroniser, so removal at its first stage is no timing path.
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Every output must settle within 5 ns of the edge that launched it, so
# that the DAC and the comparator keep the rest of their half cycle. trk and
# cmp_clk are launched on both edges, hence the delays against both.
set outputs [all_outputs]
set_load 0.05 $outputs
set_output_delay -clock clk -max [expr {$half_period - 5.0}] $outputs
set_output_delay -clock clk -max [expr {$half_period - 5.0}] -clock_fall -add_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay $outputs
