# Parasitics of the routed spine block at one STA corner (OpenRCX in openroad).
#   openroad -no_init -no_splash -exit block/extract.tcl
# Environment: DITAP_TOP, DITAP_CORNER (tt|ss|ff), DITAP_ODB (the routed 6_final.odb),
# DITAP_SPEF (output), KITDIR ($PDK_ROOT/ihp-sg13g2).
# The RC rules are those that block/corners.tcl pairs with the corner (the DITAP
# specification, §2).
source $::env(DITAP_TOP)/block/corners.tcl
set corner $::env(DITAP_CORNER)
if {![dict exists $ditap_corners $corner]} {
    puts stderr "ERROR: corner '$corner' is not in block/corners.tcl"; exit 1
}
set rules $::env(KITDIR)/libs.tech/librelane/openrcx/[lindex [dict get $ditap_corners $corner] 2]
if {![file readable $rules]} { puts stderr "ERROR: cannot read RC rules $rules"; exit 1 }
puts "== corner $corner"
puts "== rc_rules $rules"
read_db $::env(DITAP_ODB)
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $rules
write_spef $::env(DITAP_SPEF)
puts "== spef $::env(DITAP_SPEF)"
