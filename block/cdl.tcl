# The routed spine block as a CDL netlist, for the kit LVS (openroad write_cdl).
#   openroad -no_init -no_splash -exit block/cdl.tcl
# Environment: DITAP_TOP, DITAP_ODB (6_final.odb), DITAP_KITCDL (the kit's sg13g2_stdcell
# CDL), DITAP_CELLS, DITAP_CDL_OUT. Masters: the kit CDL and each DITAP cell's CDL source
# (cells/<cell>/<cell>.cdl), which give the port order of every instance line.
set masters [list $::env(DITAP_KITCDL)]
foreach c $::env(DITAP_CELLS) { lappend masters $::env(DITAP_TOP)/cells/$c/$c.cdl }
foreach m $masters {
    if {![file readable $m]} { puts stderr "ERROR: cannot read CDL master $m"; exit 1 }
}
read_db $::env(DITAP_ODB)
write_cdl -masters $masters $::env(DITAP_CDL_OUT)
puts "== cdl $::env(DITAP_CDL_OUT)"
