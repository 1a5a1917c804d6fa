set clk_period 20

# CLOCK
create_clock -name clk -period $clk_period -waveform {0 10} [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# sleep_req and rst_n leave microcontroller flops on the rising edge of clk. 20% of the period
# covers their clock-to-output and wiring, and the 0.1 ns minimum lies below any kit flop's.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {sleep_req rst_n}]
set_input_delay -clock clk -min 0.1 [get_ports {sleep_req rst_n}]

# OUTPUTS
# SLEEP, PRE and WL_EN drive the macro's headers, precharge and wordline gating, not its data
# registers. 20% of the period is left for its buffers and drivers, and no hold time is asked.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {sleep pre wl_en}]
set_output_delay -clock clk -min 0.0 [get_ports {sleep pre wl_en}]
