# Sign-off STA of the routed spine block at one corner (OpenSTA).
#   sta -no_init -no_splash -exit block/sta.tcl > build/block/sta/<corner>.rpt
# Environment: DITAP_TOP, DITAP_CORNER (tt|ss|ff), DITAP_LIBDIR (DITAP Liberty files),
# DITAP_NETLIST (routed Verilog), DITAP_SPEF (from block/extract.tcl at the same corner),
# KITDIR ($PDK_ROOT/ihp-sg13g2).
# The corner pairs the kit and DITAP Liberty with the RC rules of one row of the DITAP
# specification, §2 (block/corners.tcl); constraints: block/ditap_spine.sdc (§12), with
# the clock propagated through the routed clock tree.
# The report is read by block/sta_verdict.tcl: keep its "== " section lines in step.
source $::env(DITAP_TOP)/block/corners.tcl
set corner $::env(DITAP_CORNER)
if {![dict exists $ditap_corners $corner]} {
    puts "ERROR: corner '$corner' is not in block/corners.tcl"; exit 1
}
lassign [dict get $ditap_corners $corner] kitlib ditaplib rules
set libs [list $::env(KITDIR)/libs.ref/sg13g2_stdcell/lib/$kitlib.lib \
               $::env(DITAP_LIBDIR)/$ditaplib.lib]
set sdc $::env(DITAP_TOP)/block/ditap_spine.sdc

puts "== ditap_sta corner $corner"
foreach l $libs { puts "== liberty $l" }
puts "== rc_rules $rules"
puts "== verilog $::env(DITAP_NETLIST)"
puts "== sdc $sdc"
puts "== spef $::env(DITAP_SPEF)"
puts "== read"
foreach l $libs { read_liberty $l }
read_verilog $::env(DITAP_NETLIST)
link_design ditap_spine
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $::env(DITAP_SPEF)
puts "== annotation"
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
puts -nonewline $ann
# An unannotated driver whose pin has no net (the clock tree's dummy loads) has nothing
# to annotate: name those here, so that the verdict can tell them from missing parasitics.
puts "== dangling"
foreach line [split $ann \n] {
    if {[regexp {^ (\S+)$} $line -> pin]} {
        set p [get_pins -quiet $pin]
        if {[llength $p] == 1 && [get_nets -quiet -of_objects $p] eq "NULL"} { puts "$pin no net" }
    }
}
puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 3
# Paths of the falling-edge flops (dfnt_tspc_1 instances u_ntspc*): captured at their D
# pins, and launched from them. The verdict requires a falling clock edge in these sections.
set fall_cells [get_cells -quiet u_ntspc*]
puts "== fall_setup"
if {[llength $fall_cells]} {
    report_checks -path_delay max -to [get_pins -of_objects $fall_cells -filter "direction == input && name == D"] -group_path_count 1 -digits 3
    report_checks -path_delay max -from $fall_cells -group_path_count 1 -digits 3
}
puts "== fall_hold"
if {[llength $fall_cells]} {
    report_checks -path_delay min -to [get_pins -of_objects $fall_cells -filter "direction == input && name == D"] -group_path_count 1 -digits 3
    report_checks -path_delay min -from $fall_cells -group_path_count 1 -digits 3
}
puts "== worst"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "== limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
puts "== end"
