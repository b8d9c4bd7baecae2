#!/usr/bin/env tclsh
# Make Magic's LEF of one cell read like the kit's sg13g2_stdcell LEF: drop the GatPoly
# geometry that Magic lists under pins and OBS (the kit's technology LEF has no GatPoly
# routing layer, so a P&R tool would stop on it) and the NOWIREEXTENSIONATPIN statement
# (the kit LEF has none). The antenna areas that Magic computes from the layout and writes
# as "ANTENNAGATEAREA <um2> ;" and "ANTENNADIFFAREA <um2> ;" are written as the kit's LEF
# writes them, in a pin after USE, before PORT:
#     ANTENNADIFFAREA <um2> LAYER Metal1 ;
#     ANTENNAMODEL OXIDE1 ;
#       ANTENNAGATEAREA <um2> LAYER Metal1 ;
# (the value as Magic printed it; diffusion area first when a pin has both, as in the kit's
# sg13g2_sighold). Everything else is kept as Magic wrote it.
# Checks: one MACRO named <cell>; every PIN keeps at least one Metal1 rectangle; no layer
# other than Metal1 remains; every INPUT pin has one gate area and every OUTPUT pin one
# diffusion area, each above zero; no other ANTENNA statement. Usage:
# tclsh lef_clean.tcl <cell> <in.lef> <out.lef>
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
array set dir {}
array set gate {}
array set diff {}
array set held {}
# the antenna lines of a pin, in the kit's order
proc antenna_lines {pin} {
    global gate diff
    set r {}
    if {[info exists diff($pin)]} { lappend r "    ANTENNADIFFAREA $diff($pin) LAYER Metal1 ;" }
    if {[info exists gate($pin)]} {
        lappend r "    ANTENNAMODEL OXIDE1 ;" "      ANTENNAGATEAREA $gate($pin) LAYER Metal1 ;"
    }
    return $r
}
foreach l $lines {
    set t [string trim $l]
    if {[regexp {^NOWIREEXTENSIONATPIN} $t]} { continue }
    if {[regexp {^MACRO\s+(\S+)} $t -> name]} {
        incr macros
        if {$name ne $cell} { die "MACRO $name, expected $cell" }
    }
    if {[regexp {^PIN\s+(\S+)} $t -> pin]} { set m1($pin) 0 }
    if {$pin ne "" && [regexp {^DIRECTION\s+(\S+)\s*;} $t -> d]} { set dir($pin) $d }
    if {[regexp {^ANTENNA} $t]} {
        if {$pin eq "" || ![regexp {^ANTENNA(GATE|DIFF)AREA\s+([0-9]+\.[0-9]+)\s*;$} $t -> kind v]} {
            die "unparsed antenna line '$t'[expr {$pin ne "" ? " in pin $pin" : ""}]"
        }
        set kind [string tolower $kind]
        if {[info exists ${kind}($pin)]} { die "pin $pin: two ANTENNA[string toupper $kind]AREA lines" }
        if {!($v > 0)} { die "pin $pin: ANTENNA[string toupper $kind]AREA $v is not above zero" }
        set ${kind}($pin) $v
        # a place holder at the first antenna line of the pin, filled in at the end
        if {![info exists held($pin)]} { set held($pin) 1; lappend keep "#ANTENNA# $pin" }
        continue
    }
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
foreach p [lsort [array names dir]] {
    if {$dir($p) eq "INPUT" && ![info exists gate($p)]} { die "INPUT pin $p: Magic wrote no ANTENNAGATEAREA" }
    if {$dir($p) eq "OUTPUT" && ![info exists diff($p)]} { die "OUTPUT pin $p: Magic wrote no ANTENNADIFFAREA" }
}
set done {}
foreach l $keep {
    if {[regexp {^#ANTENNA# (\S+)$} $l -> p]} { lappend done {*}[antenna_lines $p] } else { lappend done $l }
}
set f [open $out w]
puts -nonewline $f [join $done \n]
close $f
