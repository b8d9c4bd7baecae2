#!/usr/bin/env tclsh
# C4 analog bench writer: turns the extracted netlist (with parasitics) into a flat subckt of
# kit device instances (X-lines, as the kit's ngspice models are subcircuits), and writes the
# ngspice deck and the run folder's .spiceinit (one thread; the kit's PSP OSDI files by
# absolute path under $PDK_ROOT, built at run time).
# Usage: tclsh deck.tcl <cell> <cdl> <extracted-netlist> <stim-file> <run-dir> <output-port>
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] spicenet.tcl]
source [file join [file dirname [info script]] stimread.tcl]

proc main {argv} {
    if {[llength $argv] != 6} { error "usage: deck.tcl <cell> <cdl> <netlist> <stim> <run-dir> <output-port>" }
    lassign $argv cell cdl net stim run outp
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    foreach p [list models/cornerMOSlv.lib osdi/psp103.osdi osdi/psp103_nqs.osdi] {
        if {![file isfile [file join $kit $p]]} { error "kit file [file join $kit $p] not found" }
    }
    set h [c4_read_stim $stim]
    foreach key {corner section vdd temp tstop_s load_f samples} {
        if {![dict exists $h $key]} { error "stimulus header has no '$key'" }
    }
    lassign [c4_corner [dict get $h corner]] cname section vdd temp
    if {$section ne [dict get $h section] || $vdd != [dict get $h vdd] || $temp != [dict get $h temp]} {
        error "stimulus header corner values differ from the corner table"
    }
    # Ports in the CDL source's order; the extracted subckt must list them in the same order.
    set ref [dict get [spicenet_subckt $cdl $cell] ports]
    set x [spicenet_subckt $net $cell {C R}]
    set ports [dict get $x ports]
    set n [llength $ref]
    if {[string tolower [lrange $ports 0 [expr {$n - 1}]]] ne [string tolower $ref]} {
        error "extracted subckt ports '$ports' do not start with the CDL ports '$ref' in order"
    }
    set vssidx [lsearch -nocase $ref VSS]
    if {$vssidx < 0} { error "CDL ports '$ref' have no VSS" }
    set extra {}
    foreach p [lrange $ports $n end] {
        if {![regexp -nocase {^(VSUBS|SUB|\$SUB)$} $p]} { error "extracted subckt has an extra port '$p'" }
        lappend extra $p
    }
    if {![llength [dict get $x mos]]} { error "extracted subckt has no kit MOS device" }
    file mkdir $run
    # The flat subckt, kit devices as X-lines.
    spicenet_write [file join $run dut.spice] $cell $ports $x "$cell: extracted netlist rewritten by signoff/cosim/deck.tcl (kit devices as X-lines)"
    # .spiceinit: read first from the deck's folder.
    set f [open [file join $run .spiceinit] w]
    puts $f "* written by signoff/cosim/deck.tcl"
    puts $f "set num_threads=1"
    puts $f "osdi '[file join $kit osdi psp103.osdi]'"
    puts $f "osdi '[file join $kit osdi psp103_nqs.osdi]'"
    close $f
    # The deck.
    set inst {}
    foreach p $ref { lappend inst [string tolower $p] }
    foreach p $extra { lappend inst [string tolower [lindex $ref $vssidx]] }
    set stimabs [file normalize $stim]
    set f [open [file join $run deck.spice] w]
    puts $f "* DITAP C4 analog bench: $cell, corner $cname ($section, $vdd V, $temp C); written by signoff/cosim/deck.tcl"
    puts $f ".lib [file join $kit models cornerMOSlv.lib] $section"
    puts $f ".include dut.spice"
    puts $f ".temp $temp"
    puts $f "vvdd vdd 0 $vdd"
    puts $f "vvss vss 0 0"
    puts $f "astim %v(\[clk d\]) c4stim"
    puts $f ".model c4stim filesource (file=\"$stimabs\" amploffset=\[0 0\] amplscale=\[$vdd $vdd\]"
    puts $f "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)"
    puts $f "xdut $inst $cell"
    puts $f "cload [string tolower $outp] 0 [dict get $h load_f]"
    puts $f ".control"
    puts $f "echo C4THREADS \$num_threads"
    puts $f "tran 1p [dict get $h tstop_s] 0 10p"
    set out [string tolower $outp]
    foreach s [dict get $h sample_list] {
        lassign $s k t
        puts $f "meas tran q$k find v($out) at=$t"
        puts $f "meas tran c$k find v(clk) at=$t"
        puts $f "meas tran d$k find v(d) at=$t"
        puts $f "echo C4SAMPLE $k \$&q$k \$&c$k \$&d$k"
    }
    puts $f "echo C4END [llength [dict get $h sample_list]]"
    puts $f "quit 0"
    puts $f ".endc"
    puts $f ".end"
    close $f
}

if {[catch {main $argv} e]} { puts stderr "deck.tcl: $e"; exit 1 }
