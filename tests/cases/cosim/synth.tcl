#!/usr/bin/env tclsh
# Test input maker for the C4 comparer (signoff/cosim/compare.tcl): from one C4 stimulus
# file, writes the outputs that a correct run of an inverting positive-edge flop gives:
# analog.out (ngspice-style C4SAMPLE lines, levels at the rails), digital.out, and the
# exit-code files deck.rc, analog.rc, digital.rc (all 0). The output at each sample is the
# complement of D at the last rising clock edge; CLK and D are their levels at the sample.
# Usage: tclsh synth.tcl <stim.txt> <corner-dir>
source [file join [file dirname [info script]] .. .. .. signoff cosim stimread.tcl]
lassign $argv stim dir
if {[catch {c4_read_stim $stim} h]} { puts stderr "synth.tcl: $h"; exit 1 }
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
file mkdir $dir
set a [open [file join $dir analog.out] w]
set g [open [file join $dir digital.out] w]
puts $a "C4THREADS 1"
set q x
foreach s $samples {
    lassign $s k t e c
    lassign [at $rows $t] clk d
    if {$e eq "rise"} { set q [expr {1 - $d}] }
    puts $a [format "C4SAMPLE %d %g %g %g" $k [expr {$q * $vdd}] [expr {$clk * $vdd}] [expr {$d * $vdd}]]
    puts $g "C4SAMPLE $k $q $clk $d"
}
puts $a "C4END [llength $samples]"
puts $g "C4END [llength $samples]"
close $a
close $g
foreach r {deck.rc analog.rc digital.rc} {
    set h [open [file join $dir $r] w]; puts $h 0; close $h
}
