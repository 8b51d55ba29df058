current_design metsdd_seq

# 2 MHz sequencer clock
set clock_period 500.0
create_clock -name clk -period $clock_period [get_ports clk]

# pd and rst_n come from the chip's control logic, and the outputs go to the level shifters.
set io_delay [expr {0.2 * $clock_period}]
set_input_delay $io_delay -clock clk [get_ports {rst_n pd}]
set_output_delay $io_delay -clock clk [get_ports {bias_en reset ready}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
