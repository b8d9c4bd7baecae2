#!/usr/bin/env tclsh
# Make Magic's LEF of one cell read like the kit's sg13g2_stdcell LEF: drop the GatPoly
# geometry that Magic lists under pins and OBS (the kit's technology LEF has no GatPoly
# routing layer, so a P&R tool would stop on it) and the NOWIREEXTENSIONATPIN statement
# (the kit LEF has none). Everything else is kept as Magic wrote it.
# Checks: one MACRO named <cell>; every PIN keeps at least one Metal1 rectangle; no layer
# other than Metal1 remains. Usage: tclsh lef_clean.tcl <cell> <in.lef> <out.lef>
proc die {m} { puts stderr "lef_clean: ERROR: $m"; exit 1 }
if {[llength $argv] != 3} { die "usage: lef_clean.tcl <cell> <in.lef> <out.lef>" }
lassign $argv cell in out
if {[catch {set f [open $in]} e]} { die $e }
set lines [split [read $f] \n]
close $f
set keep {}
set skip 0
set macros 0
set pin ""
array set m1 {}
foreach l $lines {
    set t [string trim $l]
    if {[regexp {^NOWIREEXTENSIONATPIN} $t]} { continue }
    if {[regexp {^MACRO\s+(\S+)} $t -> name]} {
        incr macros
        if {$name ne $cell} { die "MACRO $name, expected $cell" }
    }
    if {[regexp {^PIN\s+(\S+)} $t -> pin]} { set m1($pin) 0 }
    if {[regexp {^LAYER\s+(\S+)\s*;} $t -> layer]} {
        set skip [expr {$layer eq "GatPoly"}]
        if {!$skip && $layer ne "Metal1"} { die "unexpected layer $layer" }
        if {$skip} { continue }
    } elseif {[regexp {^(END|PORT)\b} $t]} {
        set skip 0
    }
    if {$skip} { continue }
    if {$pin ne "" && [regexp {^RECT} $t]} { set m1($pin) 1 }
    if {[regexp {^END\s+(\S+)} $t -> e] && $e eq $pin} { set pin "" }
    lappend keep $l
}
if {$macros != 1} { die "expected one MACRO, found $macros" }
if {[array size m1] == 0} { die "no PIN in $in" }
foreach p [array names m1] { if {!$m1($p)} { die "pin $p has no Metal1 shape" } }
set f [open $out w]
puts -nonewline $f [join $keep \n]
close $f
