#!/usr/bin/env tclsh
# Join the cleaned LEF of each cell into the library LEF (one header, one END LIBRARY).
# Usage: tclsh lef_lib.tcl <out.lef> <cell.lef>...
proc die {m} { puts stderr "lef_lib: ERROR: $m"; exit 1 }
if {[llength $argv] < 2} { die "usage: lef_lib.tcl <out.lef> <cell.lef>..." }
set out [lindex $argv 0]
set body ""
foreach f [lrange $argv 1 end] {
    if {[catch {set h [open $f]} e]} { die $e }
    set t [read $h]; close $h
    set i [string first "MACRO " $t]
    set j [string last "END LIBRARY" $t]
    if {$i < 0 || $j < 0} { die "$f: no MACRO or no END LIBRARY" }
    append body [string trimright [string range $t $i [expr {$j - 1}]]] "\n\n"
}
set h [open $out w]
puts $h "VERSION 5.7 ;"
puts $h "BUSBITCHARS \"\[\]\" ;"
puts $h "DIVIDERCHAR \"/\" ;"
puts $h ""
puts -nonewline $h $body
puts $h "END LIBRARY"
close $h
