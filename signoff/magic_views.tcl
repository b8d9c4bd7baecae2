# Views that Magic writes from a built cell (batch). Environment: DITAP_CELL, DITAP_OUT,
# DITAP_VIEW = lvsnet | pex | lef. Reads $DITAP_OUT/<cell>.mag (written by
# template/build_cell.tcl from the cell's Tcl layout source).
#   lvsnet: <cell>.lvs.spice, devices as M-lines (extract style ngspice(lvs)), no parasitics.
#   pex:    <cell>.pex.unchecked.spice, a .subckt with the kit's devices as X-lines (ngspice)
#           and the extracted capacitance to substrate and between nets (coupling), no
#           threshold; signoff/signoff.mk names it <cell>.pex.spice once signoff/pex_check.sh
#           passes it.
#   lef:    <cell>.magic.lef, Magic's LEF before signoff/lef_clean.tcl.
if {[catch {
    set cell $env(DITAP_CELL)
    set out $env(DITAP_OUT)
    set view $env(DITAP_VIEW)
    cd $out
    load $out/$cell.mag
    select top cell
    switch -- $view {
        lvsnet {
            extract style ngspice(lvs)
            extract all
            ext2spice lvs
            ext2spice -o $out/$cell.lvs.spice
        }
        pex {
            # ext2spice lvs is not used here: it also changes how capacitance is written.
            extract style ngspice()
            extract do capacitance
            extract do coupling
            extract all
            ext2spice format ngspice
            ext2spice subcircuit top on
            ext2spice cthresh 0
            ext2spice -o $out/$cell.pex.unchecked.spice
        }
        lef {
            lef write $out/$cell.magic.lef
        }
        default { error "unknown view $view" }
    }
} e]} {
    puts stderr "magic_views: ERROR: $e"
    exit 1
}
quit -noprompt
