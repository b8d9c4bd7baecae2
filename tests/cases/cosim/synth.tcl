#!/usr/bin/env tclsh
# Test input maker for the C4 comparer (signoff/cosim/compare.tcl): from one C4 stimulus
# file, writes the outputs that a correct run of an inverting flop gives: analog.out
# (ngspice-style C4SAMPLE lines, levels at the rails), one <bench>.out per bench (default:
# model and view), and the exit-code files stim.rc, deck.rc, analog.rc, <bench>.rc (all 0).
# The output at each sample is the complement of D at the last capturing clock edge: the
# stimulus's active edge ('# edge'), or the edge given with -capture (a cell that captures
# at the other edge); CLK and D are their levels at the sample; a bench line's last field,
# the time of the output's last change, is the midpoint of the capturing edge's ramp.
# Usage: tclsh synth.tcl <stim.txt> <corner-dir> [-capture rise|fall] [<bench> ...]
source [file join [file dirname [info script]] .. .. .. signoff cosim stimread.tcl]
set argv [lassign $argv stim dir]
set capture ""
if {[lindex $argv 0] eq "-capture"} { set argv [lassign $argv - capture] }
set benches [expr {[llength $argv] ? $argv : {model view}}]
if {[catch {c4_read_stim $stim} h]} { puts stderr "synth.tcl: $h"; exit 1 }
if {$capture eq ""} { set capture [dict get $h edge] }
if {$capture ni {rise fall}} { puts stderr "synth.tcl: capture edge '$capture'"; exit 1 }
set vdd [dict get $h vdd]
set rows [dict get $h rows]
set samples [dict get $h sample_list]
if {![llength $rows] || ![llength $samples]} { puts stderr "synth.tcl: bad stimulus"; exit 1 }
proc at {rows t} {
    set v [lrange [lindex $rows 0] 1 2]
    foreach r $rows {
        if {[lindex $r 0] <= $t} { set v [lrange $r 1 2] } else { break }
    }
    return $v
}
# midpoint of the last CLK ramp that ends before t
proc lastedge {rows t} {
    set m 0.0
    set prev [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        if {[lindex $r 0] > $t} { break }
        if {[lindex $r 1] != [lindex $prev 1]} { set m [expr {([lindex $r 0] + [lindex $prev 0]) / 2.0}] }
        set prev $r
    }
    return $m
}
file mkdir $dir
set a [open [file join $dir analog.out] w]
set g {}
foreach b $benches { lappend g [open [file join $dir $b.out] w] }
puts $a "C4THREADS 1"
# before the first capturing edge: the complement of the first D (as if captured before)
set q [expr {1 - [lindex $rows 0 2]}]
set tq 0.0
foreach s $samples {
    lassign $s k t e c
    lassign [at $rows $t] clk d
    if {$e eq $capture} {
        set nq [expr {1 - $d}]
        if {$nq ne $q} { set tq [expr {[lastedge $rows $t] * 1e9}] }
        set q $nq
    }
    puts $a [format "C4SAMPLE %d %g %g %g" $k [expr {$q * $vdd}] [expr {$clk * $vdd}] [expr {$d * $vdd}]]
    foreach f $g { puts $f [format "C4SAMPLE %d %s %d %d %.4f" $k $q $clk $d $tq] }
}
puts $a "C4END [llength $samples]"
close $a
foreach f $g { puts $f "C4END [llength $samples]"; close $f }
foreach r [concat stim deck analog $benches] {
    set f [open [file join $dir $r.rc] w]; puts $f 0; close $f
}
