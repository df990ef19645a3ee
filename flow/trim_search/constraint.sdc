# trim_search: the reference clock and the divided VCO clock
current_design trim_search

create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
create_clock -name div_clk -period 2.6 [get_ports div_clk]
# jitter of the divided VCO clock and of the tester's reference, with room for the tree's skew estimate
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The tester's inputs and the outputs it reads are timed against clk_ref with a fifth of its period each
# way, 6 ns, as a block at the edge of the macro would see them.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk_ref -max 6.0 $inputs
set_input_delay -clock clk_ref -min 0.5 $inputs
set_output_delay -clock clk_ref -max 6.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# The two clocks are asynchronous and meet only in two-flop synchronisers and in the count, which is
# held still from its last div_clk edge until it is read at least two reference cycles later. Each way
# is bound by one period of its capturing clock, without clock latency, and has no hold check.
set_max_delay 2.6 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_max_delay 31.25 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]

# Reset is released into the div_clk domain through its own two-flop synchroniser, so rst_n has no
# timing to meet against div_clk.
set_false_path -from [get_ports rst_n] -to [get_clocks div_clk]
