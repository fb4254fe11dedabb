# sultdc_ctrl constraints
current_design sultdc_ctrl

# Run both rings at 1 MHz, above clk2's few hundred kHz at ff, 70 °C
set period 1000.0
set io_share 0.2

create_clock -name clk1 -period $period [get_ports clk1]
create_clock -name clk2 -period $period [get_ports clk2]

# Cross between the rings only through the two-flop synchronisers
set_clock_groups -asynchronous -group [get_clocks clk1] -group [get_clocks clk2]

# Release pgood asynchronously: clk1's flops see it through reset_sync, and the clk2 flops
# take it while their inputs equal their reset values
set_false_path -from [get_ports pgood]

set_input_delay [expr {$period * $io_share}] -clock clk1 [get_ports nsel*]
set_output_delay [expr {$period * $io_share}] -clock clk1 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
