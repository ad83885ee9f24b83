current_design trim_ctrl

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {load code_in[*] start}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs

# above is asynchronous to clk and rst_n is asserted asynchronously; both enter
# two-stage synchronisers, so only their delay is bounded, to one period
set_input_delay -clock clk 0.0 [get_ports {above rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {above rst_n}]
# no hold check on the synchronised inputs, for the same reason
set_false_path -hold -from [get_ports {above rst_n}]
