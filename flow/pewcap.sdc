# Pewcap logic constraints

set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

# Define the count clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Take the clock latency from the tree once it is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Set port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the synchronous ports
set sync_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ni {osc rst_n}} {
        lappend sync_inputs $port
    }
}
set_input_delay $io_delay -clock clk $sync_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# The oscillator output has no phase to clk and enters the two-flop
# synchroniser, so it has no hold check. Its path is bounded to 2 ns to keep
# the first stage near the pin.
set_input_delay 0.0 -clock clk [get_ports osc]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports osc]
set_false_path -hold -from [get_ports osc]

# The reset is asserted and released without regard to clk, so its removal
# check is dropped. Its tree is bounded to half a period.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
