# Verdict of C6 (the DITAP specification, §10) "OpenSTA reads every Liberty file", read from
# the logs that block/libread.tcl writes, one per corner.
#   tclsh block/libread_verdict.tcl CELLS CORNER=LOG ...     e.g. "dfpt_tspc_1" tt=tt.log
# A corner passes when its log is complete, names the kit Liberty and then the DITAP Liberty
# it read, holds no message at all while reading (a warning or an error fails), and finds
# every cell of CELLS in the DITAP Liberty. Any other line is unparsed and fails.
# Prints one line per corner and "LIBERTY VERDICT: PASS" (exit 0) or "... FAIL" (exit 1).

set problems {}
proc bad {c m} { lappend ::problems "$c: $m" }

proc parse_log {corner file cells} {
    if {![file readable $file]} { bad $corner "cannot read log '$file'"; return }
    set f [open $file]; set text [read $f]; close $f
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "== ditap_libread corner $corner"} {
        bad $corner "first line '[lindex $lines 0]', expected '== ditap_libread corner $corner'"
        return
    }
    set state start
    set reads {}
    set found {}
    foreach l [lrange $lines 1 end] {
        if {[regexp {^== read (\S+\.lib)$} $l -> lib]} {
            if {$state ni {start read}} { bad $corner "'$l' after the cells" }
            lappend reads $lib; set state read; continue
        }
        if {$l eq "== cells"} {
            if {$state ne "read"} { bad $corner "'== cells' before any read" }
            set state cells; continue
        }
        if {$l eq "== end"} {
            if {$state ne "cells"} { bad $corner "'== end' before the cells" }
            set state end; continue
        }
        if {$state eq "cells" && [regexp {^cell (\S+) (found|missing)$} $l -> c how]} {
            if {$how ne "found"} { bad $corner "cell $c missing from [lindex $reads end]" }
            lappend found $c; continue
        }
        if {$state eq "read"} { bad $corner "message while reading [lindex $reads end]: '$l'"; continue }
        bad $corner "unparsed line '$l'"
    }
    if {$state ne "end"} { bad $corner "log cut short (no '== end')" }
    if {[llength $reads] != 2} { bad $corner "[llength $reads] Liberty files read, expected 2 (kit, DITAP)" }
    if {![regexp {/sg13g2_stdcell_[^/]+\.lib$} [lindex $reads 0]]} {
        bad $corner "first file read '[lindex $reads 0]' is not the kit's sg13g2_stdcell Liberty"
    }
    if {![regexp {/ditap_[^/]+\.lib$} [lindex $reads 1]]} {
        bad $corner "second file read '[lindex $reads 1]' is not a DITAP Liberty"
    }
    foreach c $cells {
        if {$c ni $found} { bad $corner "cell $c not looked up" }
    }
    foreach c $found {
        if {$c ni $cells} { bad $corner "cell $c looked up but not expected" }
    }
}

if {[llength $argv] < 2 || [llength [lindex $argv 0]] == 0} {
    puts "usage: tclsh libread_verdict.tcl CELLS CORNER=LOG ..."; puts "LIBERTY VERDICT: FAIL"; exit 1
}
set cells [lindex $argv 0]
foreach a [lrange $argv 1 end] {
    if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $a -> corner file]} { bad - "argument '$a'"; continue }
    set before [llength $problems]
    if {[catch {parse_log $corner $file $cells} e]} { bad $corner "parser error: $e" }
    puts "corner $corner : [expr {[llength $problems] == $before ? {PASS} : {FAIL}}]"
}
foreach p $problems { puts "FAIL $p" }
if {[llength $problems] == 0} { puts "LIBERTY VERDICT: PASS"; exit 0 }
puts "LIBERTY VERDICT: FAIL"; exit 1
