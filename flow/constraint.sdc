create_clock -name clk -period 1000 [get_ports clk]
# The converter's output stays below a few MHz, so a 10 MHz clock leaves margin.
create_clock -name fout -period 100 [get_ports fout]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs to the gauge in the clk domain
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# por is asynchronous to both clocks, so its release keeps a bound and loses the hold check.
set_input_delay -clock clk 0 [get_ports por]
set_max_delay 10 -ignore_clock_latency -from [get_ports por]
set_false_path -hold -from [get_ports por]

# The two domains meet only in two-stage synchronisers and a code held until its acknowledge is seen. Each crossing is bounded by one fout period and has no hold check.
set_max_delay 100 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fout]
set_max_delay 100 -ignore_clock_latency -from [get_clocks fout] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fout]
set_false_path -hold -from [get_clocks fout] -to [get_clocks clk]
