# cf_block timing: 10 ns clock (100 MHz) on port clk; I/O budgets 20 % of the period.
current_design cf_block
set clk_period 10.0
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock core_clock $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
set_load 0.01 [all_outputs]
