# Verdict of the kit LVS of the spine block (C6, the DITAP specification, §10: match), read
# from the log of the kit's run_lvs.py (its standard output and error, as block/block.mk
# writes them). The tool's exit code is not read: it exits 0 on a mismatch.
#   tclsh block/lvs_verdict.tcl LVS.log TOPCELL
# PASS (exit 0) only when every line of the log has one of the tool's two line forms, the
# run is in deep mode on TOPCELL with top-level port mismatches not ignored, the log holds
# "Congratulations! Netlists match." once and no "Netlists don't match", and its summary
# reads Status PASS, Outcome "PASS (netlists match)", Top Cell TOPCELL, Warnings 0, Errors 0.
# Anything else (a mismatch, a missing or cut-short log, a crash trace) is "LVS VERDICT: FAIL".

set problems {}
proc bad {m} { lappend ::problems $m }

proc run {argv} {
    if {[llength $argv] != 2} { bad "usage: tclsh lvs_verdict.tcl LVS.log TOPCELL"; return }
    lassign $argv log top
    if {![file readable $log]} { bad "cannot read LVS log '$log'"; return }
    set f [open $log]; set text [read $f]; close $f
    set msgs {}
    set n 0
    foreach l [split [string trimright $text \n] \n] {
        incr n
        if {[regexp {^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}: Memory Usage \(\d+K\) : (.*)$} $l -> m]} {
            lappend msgs [list run $m]; continue
        }
        if {[regexp {^\d\d-[A-Z][a-z]{2}-\d{4} \d\d:\d\d:\d\d \| ([A-Z]+) +\| (.*)$} $l -> lvl m]} {
            lappend msgs [list $lvl $m]; continue
        }
        bad "line $n unparsed: '$l'"
    }
    if {$n == 0} { bad "LVS log '$log' is empty" ; return }
    set match 0; set nomatch 0; set deep 0; set design 0; set ignore ""
    array set summary {}
    foreach m $msgs {
        lassign $m lvl t
        if {$lvl eq "ERROR" || $lvl eq "CRITICAL"} { bad "tool error: $t" }
        if {[regexp {^INFO : Congratulations! Netlists match\.$} $t]} { incr match }
        if {[string first "Netlists don't match" $t] >= 0} { incr nomatch }
        if {[regexp {^deep +mode is enabled\.$} $t]} { incr deep }
        if {[regexp {^Running SG13G2 LVS checks on design \S+ on cell (\S+)$} $t -> c]} {
            incr design
            if {$c ne $top} { bad "LVS ran on cell '$c', expected '$top'" }
        }
        if {[regexp {^Selected IGNORE_TOP_PORTS_MISMATCH option: ?(.*)$} $t -> v]} { set ignore [list $v] }
        if {[regexp {^\| ([A-Za-z ()]+?) +\| (.*?) *\|$} $t -> k v]} { set summary($k) $v }
    }
    if {$nomatch} { bad "the log says the netlists don't match" }
    if {$match != 1} { bad "'Congratulations! Netlists match.' found $match times, expected once" }
    if {!$deep} { bad "no 'deep mode is enabled.' line (the block is checked in deep mode)" }
    if {$design != 1} { bad "no single 'Running SG13G2 LVS checks ... on cell' line" }
    if {$ignore eq ""} { bad "no IGNORE_TOP_PORTS_MISMATCH line" } elseif {[lindex $ignore 0] ni {"" false}} {
        bad "top-level port mismatches ignored ([lindex $ignore 0])"
    }
    foreach {k want} [list Status PASS Outcome "Comparison mode: PASS (netlists match)." \
                          "Top Cell" $top Warnings 0 Errors 0] {
        if {![info exists summary($k)]} { bad "summary row '$k' missing (log cut short?)"; continue }
        if {$summary($k) ne $want} { bad "summary $k is '$summary($k)', expected '$want'" }
    }
}

if {[catch {run $argv} e]} { bad "parser error: $e" }
foreach p $problems { puts "FAIL $p" }
if {[llength $problems] == 0} { puts "LVS VERDICT: PASS"; exit 0 }
puts "LVS VERDICT: FAIL"; exit 1
