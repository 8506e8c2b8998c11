current_design badtick_logic

# clocks
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# stop_out clocks the 12-bit Gray capture register and nothing else
create_clock -name stop -period $clk_period [get_ports stop_out]

# The Gray register is read on clk only after the synchronised word_valid, long after stop_out has captured it.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks stop]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# word_valid enters through the two-flop synchroniser.
set_false_path -from [get_ports word_valid]
# therm is sampled only after the synchronised word_valid, by which time the word has settled.
set_false_path -from [get_ports {therm[*]}]
# gray is captured on stop_out inside the count's stable window, which is timed in the channel deck.
set_false_path -from [get_ports {gray[*]}]
# rst_n is asserted and released with no relation to clk or stop_out, so its recovery and removal are not timed here.
set_false_path -from [get_ports rst_n]

# outputs
set_output_delay 0.4 -clock clk [all_outputs]
