#!/usr/bin/env tclsh
# C4 stimulus writer: one file per corner, read by both benches (ngspice through its
# filesource code model, the Verilog benches through $fgets). Format 1:
#   lines starting with '#' are comments; '# key value' lines form the header;
#   '# sample <k> <time_s> <rise|fall> <cycle>' lines list the sample times, each with the
#   CLK edge it follows (rise or fall) and the cycle of that edge;
#   data rows '<time_s> <CLK> <D>' give logic levels 0/1, with linear ramps between rows.
# The active clock edge is the cell's, read from its characterisation data (cellcfg edge,
# rise or fall, in cells/<cell>/char.tcl) and written to the header ('# edge'): CLK rests at
# the inactive level, active edge k at (k+1) periods, the other edge half a period later;
# D changes c4_dchange periods after an active edge; a sample c4_sample periods after each
# edge (constants in corners.tcl).
# Usage: tclsh stim.tcl <corner> <out-file> <char.tcl>
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] cellcfg.tcl]

proc lcg_next {x} { return [expr {($x * 48271) % 2147483647}] }

proc main {argv} {
    if {[llength $argv] != 3} { error "usage: stim.tcl <corner> <out-file> <char.tcl>" }
    lassign $argv corner out cfgfile
    lassign [c4_corner $corner] name section vdd temp period
    set edge [dict get [c4_cellcfg $cfgfile] edge]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    # CLK levels: at rest (inactive) and after the active edge
    set rest [expr {$edge eq "rise" ? 0 : 1}]
    set act [expr {1 - $rest}]
    set n $::c4_cycles
    set r $::c4_ramp
    # D(k) is the value captured at active edge k (k = 0 .. n-1).
    set x $::c4_seed
    set dseq {}
    for {set k 0} {$k < $n} {incr k} {
        set x [lcg_next $x]
        lappend dseq [expr {$x >= 1073741824 ? 1 : 0}]
    }
    # Events: time, signal, new value. CLK starts at rest; active edge k at (k+1)*period.
    set ev {}
    for {set k 0} {$k < $n} {incr k} {
        set tr [expr {($k + 1) * $period}]
        lappend ev [list $tr clk $act] [list [expr {$tr + 0.5 * $period}] clk $rest]
        if {$k + 1 < $n} {
            lappend ev [list [expr {$tr + $::c4_dchange * $period}] d [lindex $dseq [expr {$k + 1}]]]
        }
    }
    set ev [lsort -real -index 0 $ev]
    set tend [expr {($n + 1) * $period}]
    set f [open $out w]
    puts $f "# DITAP C4 stimulus, format 1: columns time_s CLK D (logic levels, linear ramps between rows)"
    puts $f "# corner $name"
    puts $f "# section $section"
    puts $f "# vdd $vdd"
    puts $f "# temp $temp"
    puts $f "# period_s $period"
    puts $f "# ramp_s $r"
    puts $f "# seed $::c4_seed"
    puts $f "# cycles $n"
    puts $f "# edge $edge"
    puts $f "# d_change_after_edge [expr {$::c4_dchange}] period"
    puts $f "# sample_after_edge [expr {$::c4_sample}] period"
    puts $f "# load_f $::c4_load"
    puts $f "# tstop_s $tend"
    set ns 0
    for {set k 0} {$k < $n} {incr k} {
        set tr [expr {($k + 1) * $period}]
        puts $f [format "# sample %d %.6e %s %d" $ns [expr {$tr + $::c4_sample * $period}] $edge $k]
        incr ns
        puts $f [format "# sample %d %.6e %s %d" $ns [expr {$tr + (0.5 + $::c4_sample) * $period}] $other $k]
        incr ns
    }
    puts $f "# samples $ns"
    set clk $rest
    set d [lindex $dseq 0]
    puts $f [format "%.6e %d %d" 0.0 $clk $d]
    foreach e $ev {
        lassign $e t sig v
        puts $f [format "%.6e %d %d" [expr {$t - 0.5 * $r}] $clk $d]
        if {$sig eq "clk"} { set clk $v } else { set d $v }
        puts $f [format "%.6e %d %d" [expr {$t + 0.5 * $r}] $clk $d]
    }
    puts $f [format "%.6e %d %d" $tend $clk $d]
    close $f
}

if {[catch {main $argv} e]} { puts stderr "stim.tcl: $e"; exit 1 }
