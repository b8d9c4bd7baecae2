# C6 (the DITAP specification, §10): OpenSTA reads the DITAP Liberty file of one corner,
# after the kit's Liberty file of the same corner (block/corners.tcl, from §2).
#   sta -no_init -no_splash -exit block/libread.tcl > build/block/libread/<corner>.log
# Environment: DITAP_TOP, DITAP_CORNER, DITAP_LIBDIR, DITAP_CELLS (cells that the file
# must hold), KITDIR. Read by block/libread_verdict.tcl.
source $::env(DITAP_TOP)/block/corners.tcl
set corner $::env(DITAP_CORNER)
if {![dict exists $ditap_corners $corner]} {
    puts "ERROR: corner '$corner' is not in block/corners.tcl"; exit 1
}
lassign [dict get $ditap_corners $corner] kitlib ditaplib rules
set kit $::env(KITDIR)/libs.ref/sg13g2_stdcell/lib/$kitlib.lib
set our $::env(DITAP_LIBDIR)/$ditaplib.lib
puts "== ditap_libread corner $corner"
puts "== read $kit"
read_liberty $kit
puts "== read $our"
read_liberty $our
set libname ""
foreach l [get_libs *] {
    if {[get_property $l filename] eq $our} { set libname [get_name $l] }
}
puts "== cells"
foreach c $::env(DITAP_CELLS) {
    set lc [get_lib_cells -quiet $libname/$c]
    if {$libname ne "" && [llength $lc] == 1} { puts "cell $c found" } else { puts "cell $c missing" }
}
puts "== end"
