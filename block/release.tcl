# Sourced by the flow (PRE_PDN_TCL): release the delay-line cells for the power hook-up;
# block/keep.tcl sets them again after it. A floorplan run here with the cells kept through
# the power step (2026-12-17) left VDD and VSS of u_dly0 on no net in 2_floorplan.odb.
foreach i {0 1 2 3} { unset_dont_touch [get_cells u_dly$i] }
puts "ditap: unset_dont_touch on u_dly0..3"
