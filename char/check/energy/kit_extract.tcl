# DITAP energy check: Magic extraction of one kit cell from the kit's GDS, for measurement
# only (nothing of it enters the library; the output stays in the run folder). Commands as
# the project's toolchain notes give them (local extraction, coupling capacitance above
# 0.01 fF). Run in the output folder:
#   ENERGY_CELL=<cell> magic -dnull -noconsole -rcfile <kit magicrc> kit_extract.tcl
# Writes <cell>.spice there. Magic exits 0 even when a command fails: the caller checks
# the output file.
if {[catch {
    set cell $::env(ENERGY_CELL)
    gds readonly true
    gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    load $cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0.01
    ext2spice -o $cell.spice
} e]} {
    puts stderr "kit_extract.tcl: $e"
    exit 1
}
quit -noprompt
