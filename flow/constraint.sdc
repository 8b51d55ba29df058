current_design metsdd_seq

# 2 MHz sequencer clock
set clock_period 500.0
create_clock -name clk -period $clock_period [get_ports clk]

# The clock pin accepts edges up to 2.5 ns, the slowest that the cells are characterised for. Slower
# edges keep the clock gate's latch and AND gate in their crowbar region for longer while the clock
# runs through power-down, and the power-down current grows with the edge time.
set_input_transition 2.5 [get_ports clk]

# pd and rst_n come from the chip's control logic, supply_ok from the channel's supply monitor, and
# the outputs go to the level shifters.
set io_delay [expr {0.2 * $clock_period}]
set_input_delay $io_delay -clock clk [get_ports {rst_n pd supply_ok}]
set_output_delay $io_delay -clock clk [get_ports {bias_en reset ready}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
