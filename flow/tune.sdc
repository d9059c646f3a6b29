current_design tune

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# decision is launched by the fall of strobe, one cycle before the edge that samples it,
# and passes the comparator's latch and a level shifter
set_input_delay -clock clk -max 30.0 [get_ports decision]
set_input_delay -clock clk -min 1.0 [get_ports decision]

# outputs drive level shifters into the vdd domain
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n, run and clock_ok are asynchronous. Each meets a synchroniser or an asynchronous
# clear only, so a bound replaces the single-cycle check and hold is not checked.
set asynchronous [get_ports {rst_n run clock_ok}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
