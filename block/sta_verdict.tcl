# Verdict of the per-corner sign-off STA of the spine block (C6, the DITAP specification,
# §10), read from the reports that block/sta.tcl writes.
#   tclsh block/sta_verdict.tcl CORNER=REPORT ...      e.g. tt=build/block/sta/tt.rpt
# A corner passes when its report is complete and every line in it is understood, the
# Liberty files, netlist and parasitics read without a message, every driver is annotated,
# check_setup finds nothing, setup and hold worst slack are >= 0 (and every path slack is
# MET), and no max transition, max capacitance or max fanout limit (§12) is violated. The
# sections fall_setup and fall_hold (paths captured at and launched from the falling-edge
# flops) must each hold at least one path with a falling clock edge, every slack MET.
# Prints one line per corner, the worst setup and hold slack over the corners with the
# corner that holds it, and "STA VERDICT: PASS" (exit 0) or "STA VERDICT: FAIL" (exit 1).
# A missing or unreadable report, a missing section, an unparsed line or a crash is a FAIL.

set num {-?[0-9]+(?:\.[0-9]+)?}
set ::problems {}
set ::fall_rows [dict create]
proc bad {corner msg} { lappend ::problems "$corner: $msg" }

# One path-report section (report_checks): returns the list of {slack word} it holds.
proc parse_paths {corner sec lines ptype} {
    global num
    set slacks {}
    set starts 0
    foreach l $lines {
        if {[string trim $l] eq ""} continue
        if {[regexp {^Startpoint: \S} $l]} { incr starts; continue }
        if {[regexp {^Endpoint: \S} $l]} continue
        if {[regexp {^Path Group: \S+$} $l]} continue
        if {[regexp {^Path Type: (\S+)$} $l -> t]} {
            if {$t ne $ptype} { bad $corner "$sec: path type '$t', expected '$ptype'" }
            continue
        }
        if {[regexp {^\s*Delay\s+Time\s+Description\s*$} $l]} continue
        if {[regexp {^-+$} $l]} continue
        if {[regexp "^\\s*(${num})\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $l -> s w]} {
            lappend slacks [list $s $w]; continue
        }
        # a path row: delay and time, or time alone, then a description
        if {[regexp "^\\s*${num}(\\s+${num})?\\s+\\S" $l]} {
            if {[regexp {\sclock \S+ \(fall edge\)\s*$} $l]} { dict incr ::fall_rows "$corner $sec" }
            continue
        }
        bad $corner "$sec: unparsed line '$l'"
    }
    if {$starts == 0} { bad $corner "$sec: no path reported" }
    if {$starts != [llength $slacks]} {
        bad $corner "$sec: $starts paths but [llength $slacks] slack lines"
    }
    return $slacks
}

proc parse_report {corner file} {
    global num
    if {![file readable $file]} { bad $corner "cannot read report '$file'"; return {} }
    set f [open $file]; set text [read $f]; close $f
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "== ditap_sta corner $corner"} {
        bad $corner "first line is '[lindex $lines 0]', expected '== ditap_sta corner $corner'"
        return {}
    }
    # split into sections
    set order {}
    set cur ""
    set head {}
    foreach l [lrange $lines 1 end] {
        if {[regexp {^== (\S+)(?: (.*))?$} $l -> key val]} {
            switch -- $key {
                liberty - rc_rules - verilog - sdc - spef {
                    if {$cur ne ""} { bad $corner "header line '$l' after section $cur" }
                    lappend head $key $val
                    continue
                }
                read - annotation - dangling - check_setup - setup - hold - fall_setup - fall_hold - worst - limits - end {
                    if {$val ne ""} { bad $corner "unparsed section line '$l'" }
                    if {[dict exists $order $key]} { bad $corner "section $key twice" }
                    dict set order $key {}
                    set cur $key
                    continue
                }
                default { bad $corner "unknown section line '$l'"; continue }
            }
        }
        if {$cur eq ""} { bad $corner "unparsed line before the sections: '$l'"; continue }
        if {$cur eq "end"} { bad $corner "line after '== end': '$l'"; continue }
        dict lappend order $cur $l
    }
    set want {read annotation dangling check_setup setup hold fall_setup fall_hold worst limits end}
    if {[dict keys $order] ne $want} {
        bad $corner "sections '[dict keys $order]', expected '$want' (a report cut short?)"
        return {}
    }
    set count [dict create liberty 0 rc_rules 0 verilog 0 sdc 0 spef 0]
    foreach {k v} $head { dict incr count $k }
    if {[dict get $count liberty] != 2} {
        bad $corner "[dict get $count liberty] Liberty files named, expected 2 (the kit's, DITAP's)"
    }
    foreach k {rc_rules verilog sdc spef} {
        if {[dict get $count $k] != 1} { bad $corner "header '== $k' [dict get $count $k] times, expected once" }
    }
    # reading: any message (warning or error) is a failure
    foreach l [dict get $order read] {
        if {[string trim $l] ne ""} { bad $corner "message while reading: '$l'" }
    }
    # parasitics: every driver annotated, but for drivers that have no net at all
    set dangling {}
    foreach l [dict get $order dangling] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^(\S+) no net$} $l -> p]} { lappend dangling $p } else {
            bad $corner "dangling: unparsed line '$l'"
        }
    }
    set ann [lsearch -all -inline -not -exact [dict get $order annotation] ""]
    if {![regexp {^Found (\d+) unannotated drivers\.$} [lindex $ann 0] -> nun] ||
        [lindex $ann end] ne "Found 0 partially unannotated drivers." ||
        [llength $ann] != $nun + 2} {
        bad $corner "parasitic annotation incomplete or unparsed: [join $ann { | }]"
    } else {
        set unannotated {}
        foreach l [lrange $ann 1 end-1] {
            if {![regexp {^ (\S+)$} $l -> p]} { bad $corner "annotation: unparsed line '$l'"; continue }
            lappend unannotated $p
            if {$p ni $dangling} { bad $corner "driver $p has a net but no parasitics" }
        }
        foreach p $dangling {
            if {$p ni $unannotated} { bad $corner "dangling pin $p is not an unannotated driver" }
        }
    }
    foreach l [dict get $order check_setup] {
        if {[string trim $l] ne ""} { bad $corner "check_setup: '$l'" }
    }
    set sp [parse_paths $corner setup [dict get $order setup] max]
    set hp [parse_paths $corner hold [dict get $order hold] min]
    set fsp [parse_paths $corner fall_setup [dict get $order fall_setup] max]
    set fhp [parse_paths $corner fall_hold [dict get $order fall_hold] min]
    foreach sec {fall_setup fall_hold} {
        if {![dict exists $::fall_rows "$corner $sec"]} { bad $corner "$sec: no path with a falling clock edge" }
    }
    set wmax ""; set wmin ""
    foreach l [dict get $order worst] {
        if {[string trim $l] eq ""} continue
        if {[regexp "^worst slack max (${num})\$" $l -> v]} {
            if {$wmax ne ""} { bad $corner "worst slack max twice" }
            set wmax $v; continue
        }
        if {[regexp "^worst slack min (${num})\$" $l -> v]} {
            if {$wmin ne ""} { bad $corner "worst slack min twice" }
            set wmin $v; continue
        }
        bad $corner "worst: unparsed line '$l'"
    }
    if {$wmax eq "" || $wmin eq ""} { bad $corner "worst slack max/min not reported"; return {} }
    foreach {kind w paths} [list fall_setup $wmax $fsp fall_hold $wmin $fhp] {
        foreach p $paths {
            lassign $p s word
            if {$word eq "VIOLATED"} { bad $corner "$kind path slack $s VIOLATED" }
            if {$word eq "MET" && $s < 0} { bad $corner "$kind path slack $s marked MET" }
            if {$s < $w - 0.0005} { bad $corner "$kind path slack $s below the worst slack $w" }
        }
    }
    foreach {kind w paths} [list setup $wmax $sp hold $wmin $hp] {
        set least ""
        foreach p $paths {
            lassign $p s word
            if {$word eq "VIOLATED"} { bad $corner "$kind path slack $s VIOLATED" }
            if {$word eq "MET" && $s < 0} { bad $corner "$kind path slack $s marked MET" }
            if {$least eq "" || $s < $least} { set least $s }
        }
        if {$least ne "" && abs($least - $w) > 0.0005} {
            bad $corner "$kind worst slack $w differs from the least path slack $least"
        }
        if {$w < 0} { bad $corner "$kind worst slack $w < 0" }
    }
    foreach l [dict get $order limits] {
        if {[string trim $l] ne ""} { bad $corner "limit violation: '$l'" }
    }
    return [list $wmax $wmin]
}

if {[llength $argv] == 0} {
    puts "usage: tclsh sta_verdict.tcl CORNER=REPORT ..."; puts "STA VERDICT: FAIL"; exit 1
}
set worst [dict create setup {} hold {}]
set seen {}
set unread {}
foreach a $argv {
    if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $a -> corner file]} {
        bad "-" "argument '$a' is not CORNER=REPORT"; continue
    }
    if {$corner in $seen} { bad $corner "corner given twice" }
    lappend seen $corner
    set before [llength $::problems]
    if {[catch {parse_report $corner $file} res]} {
        bad $corner "parser error: $res"; set res {}
    }
    if {[llength $res] == 2} {
        lassign $res wmax wmin
        foreach {kind w} [list setup $wmax hold $wmin] {
            set cur [dict get $worst $kind]
            if {$cur eq "" || $w < [lindex $cur 0]} { dict set worst $kind [list $w $corner] }
        }
        set verdict [expr {[llength $::problems] == $before ? "PASS" : "FAIL"}]
        puts "corner $corner setup_wns $wmax hold_wns $wmin : $verdict"
    } else {
        puts "corner $corner : FAIL (no slack read)"
        lappend unread $corner
    }
}
foreach kind {setup hold} {
    set w [dict get $worst $kind]
    if {[llength $unread]} {
        puts "worst ${kind}_wns unknown (no slack read at corner [join $unread {, }])"
    } elseif {$w eq ""} { puts "worst ${kind}_wns none" } else {
        puts "worst ${kind}_wns [lindex $w 0] (corner [lindex $w 1])"
    }
}
foreach p $::problems { puts "FAIL $p" }
if {[llength $::problems] == 0} { puts "STA VERDICT: PASS"; exit 0 }
puts "STA VERDICT: FAIL"; exit 1
