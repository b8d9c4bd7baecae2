# Sourced by the flow (PRE_FLOORPLAN_TCL, POST_PDN_TCL): keep the delay-line cells of
# ditap_spine as drawn in the Verilog (no removal, no resizing).
foreach i {0 1 2 3} { set_dont_touch [get_cells u_dly$i] }
puts "ditap: set_dont_touch on u_dly0..3"
