# Reader of a cell's characterisation data (cells/<cell>/char.tcl, the dict `cellcfg`) for
# the C4 bench: the active clock edge, the clock and data pins, the output pin. The file is
# evaluated in a safe interpreter of its own (it only sets variables).
#   c4_cellcfg <char.tcl>   dict with edge (rise|fall), clock, data, output
# As a program: tclsh cellcfg.tcl <char.tcl> <key>  prints that key's value.
proc c4_cellcfg {path} {
    if {![file isfile $path]} { error "characterisation data '$path' not found" }
    set f [open $path r]
    set text [read $f]
    close $f
    set i [interp create -safe]
    set rc [catch {$i eval $text} e]
    if {!$rc} { set rc [catch {$i eval {set cellcfg}} cfg] }
    interp delete $i
    if {$rc} { error "characterisation data '$path' not read: [expr {[info exists cfg] ? $cfg : $e}]" }
    if {[catch {dict size $cfg}]} { error "characterisation data '$path': cellcfg is not a dict" }
    foreach k {edge clock data outputs} {
        if {![dict exists $cfg $k]} { error "characterisation data '$path': cellcfg has no '$k'" }
    }
    set edge [dict get $cfg edge]
    if {$edge ni {rise fall}} { error "characterisation data '$path': cellcfg edge '$edge' is not rise or fall" }
    # The C4 benches (deck.tcl, tb.v) drive the pins CLK and D.
    if {[dict get $cfg clock] ne "CLK"} { error "characterisation data '$path': clock pin '[dict get $cfg clock]', the C4 bench drives CLK" }
    if {[dict get $cfg data] ne "D"} { error "characterisation data '$path': data pin '[dict get $cfg data]', the C4 bench drives D" }
    set out [lindex [dict get $cfg outputs] 0]
    if {$out eq ""} { error "characterisation data '$path': cellcfg outputs is empty" }
    return [dict create edge $edge clock CLK data D output $out]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} { puts stderr "usage: cellcfg.tcl <char.tcl> <key>"; exit 2 }
    if {[catch {dict get [c4_cellcfg [lindex $::argv 0]] [lindex $::argv 1]} v]} { puts stderr "cellcfg.tcl: $v"; exit 1 }
    puts $v
}
