# Build one cell from its Tcl layout source with Magic (batch).
# Environment: DITAP_TOP (repo), DITAP_CELL (cell name), DITAP_OUT (output folder).
# Writes $DITAP_OUT/<cell>.magic.gds (Magic's GDS, before the pSD band) and
# $DITAP_OUT/<cell>.mag; prints "MAGIC_DRC <count>".
if {[catch {
    set top $env(DITAP_TOP)
    set cell $env(DITAP_CELL)
    set out $env(DITAP_OUT)
    source $top/build/template/kit.tcl
    source $top/template/template.tcl
    cd $out
    source $top/cells/$cell/$cell.tcl
    set n [tmpl::finish $out/$cell.magic.gds]
    save $out/$cell.mag
    puts "MAGIC_DRC $n"
} e]} {
    puts stderr "build_cell: ERROR: $e"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
