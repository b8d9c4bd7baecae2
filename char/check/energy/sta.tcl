# DITAP energy check, the OpenSTA side (the DITAP specification, §5). Sourced by
# `sta -no_init -exit` from a run folder's sta_<source>.tcl, which sets the array E:
#   E(lib) Liberty file, E(verilog) the one-cell design (module energy_top, instance u0),
#   E(vcd) the VCD of the measured cycles (scope energy_tb/dut), E(period) E(slew) ns,
#   E(load) pF (each output), E(outputs), E(inputs) (data inputs and ties: input ports),
#   E(edge) the capturing CLK edge (rise or fall).
# Prints the settings, the activity annotation (every pin must come from the VCD), the
# group-by-group internal power that OpenSTA computes (its "power" debug at level 2: each
# internal_power group of each pin with its when, activity, duty and energy) and the power
# report of the instance u0 (internal, switching, leakage, total; W), which
# char/check/energy/run.tcl and judge.tcl read.
puts "ENERGY_STA lib $E(lib)"
puts "ENERGY_STA vcd $E(vcd)"
puts "ENERGY_STA clock period $E(period) ns, slew $E(slew) ns, load $E(load) pF on $E(outputs)"
read_liberty $E(lib)
read_verilog $E(verilog)
link_design energy_top
# the capturing edge at time 0 (E(edge) rise: CLK rises at 0; fall: CLK falls at 0)
if {$E(edge) eq "rise"} {
    create_clock -name clk -period $E(period) -waveform [list 0 [expr {$E(period) / 2.0}]] [get_ports CLK]
} elseif {$E(edge) eq "fall"} {
    create_clock -name clk -period $E(period) -waveform [list [expr {$E(period) / 2.0}] $E(period)] [get_ports CLK]
} else {
    puts "Error: E(edge) '$E(edge)' is not rise or fall"
    exit 1
}
set_clock_transition $E(slew) [get_clocks clk]
set_input_transition $E(slew) [get_ports [concat CLK $E(inputs)]]
foreach o $E(outputs) { set_load $E(load) [get_ports $o] }
read_vcd -scope energy_tb/dut $E(vcd)
report_activity_annotation -report_unannotated -report_annotated
sta::set_debug power 2
report_power -instances [get_cells u0] -digits 6
sta::set_debug power 0
report_power -digits 6
puts "ENERGY_STA END"
