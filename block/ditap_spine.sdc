# ditap_spine constraints: the values of the DITAP specification, §12 (spine block clk).
# tests/t/50_block_spec_values.sh evaluates this file and compares each value with §12.
current_design ditap_spine

set clk_name      clk
set clk_period    2.000 ;# ns, spine block clk period
set unc_setup     0.050 ;# ns, clock uncertainty, setup
set unc_hold      0.020 ;# ns, clock uncertainty, hold
set io_pct        20    ;# % of period, input delay and output delay
set in_tran       0.100 ;# ns, input transition
set out_load      0.010 ;# pF, output load
set derate_late   1.05
set derate_early  0.95
set max_tran      0.500 ;# ns, max transition, data nets
set max_cap       0.300 ;# pF
set max_fanout    8

create_clock -name $clk_name -period $clk_period [get_ports clk]
set_clock_uncertainty -setup $unc_setup [get_clocks $clk_name]
set_clock_uncertainty -hold  $unc_hold  [get_clocks $clk_name]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $io_pct / 100.0}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $io_pct / 100.0}] -clock $clk_name [all_outputs]
set_input_transition $in_tran [all_inputs]
set_load $out_load [all_outputs]

set_timing_derate -late  $derate_late
set_timing_derate -early $derate_early

set_max_transition -data_path $max_tran [get_clocks $clk_name]
set_max_capacitance $max_cap [current_design]
set_max_fanout $max_fanout [current_design]
