# cf_dblock timing: 10 ns clock core_clock on clk (kit flip-flops). The pushes into I_IN
# (clock pin of cf__cmpffe_1) come from outside the block once a cycle, half a period after
# the clk edge: clock `push` on i_in[*], same period, waveform {5 15}. So the paths
# kit DFF -> D/EN_B (setup and hold against the push) and I_IN -> Q -> kit logic -> kit DFF
# (half a period) are timed between related clocks.
current_design cf_dblock
set clk_period 10.0
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
create_clock -name push -period $clk_period -waveform [list [expr {$clk_period / 2}] [expr {$clk_period * 1.5}]] [get_ports {i_in[*]}]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock core_clock $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
set_load 0.01 [all_outputs]
