#!/usr/bin/env tclsh
# DITAP committed datasheets against the regenerated ones (as checks C7 and C8 of the DITAP
# specification, §10, do for the LEF and the Liberty files). Check code.
#
#   tclsh doccmp.tcl COMMITTED_DIR REGENERATED_DIR      (views/doc and build/doc)
#
# The two folders must hold the same files (*.md and *.svg). In each pair of files, line by
# line, the text outside numbers must be equal, except dates (YYYY-MM-DD: the date of a run
# changes with every run and is not a figure); each number of the committed file must be
# within 1 % of the regenerated one, or within half a unit of the last digit printed, or,
# in a Markdown table column whose header says (ps), within 0.5 ps (the limits of check
# C8 for the Liberty files the pages are made from), whichever is larger; in an SVG file
# within 1 % or 0.5 (a drawing coordinate in pixels). Prints "DOC FAIL <file>: ..." for
# each difference and the verdict "DOC PASS" or "DOC FAIL: ..."; exit 0 on PASS, 1 on FAIL.

# the output in UTF-8 whatever the locale (CI runs with LC_ALL=C)
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8
if {[llength $argv] != 2} { puts stderr "usage: doccmp.tcl COMMITTED_DIR REGENERATED_DIR"; exit 2 }
lassign $argv cdir rdir
set fails 0
proc bad {msg} { global fails; incr fails; puts "  FAIL $msg" }
proc verdict {} {
    global fails
    if {$fails} { puts "DOC FAIL: $fails difference(s)"; exit 1 }
    puts "DOC PASS"; exit 0
}
foreach d [list $cdir $rdir] { if {![file isdirectory $d]} { bad "no folder $d"; verdict } }
proc names {d} { lsort [lmap f [concat [glob -nocomplain -directory $d *.md] [glob -nocomplain -directory $d *.svg]] {file tail $f}] }
set cn [names $cdir]; set rn [names $rdir]
if {![llength $rn]} { bad "no page in the regenerated folder $rdir"; verdict }
foreach f $rn { if {$f ni $cn} { bad "$f: regenerated, not committed (missing in $cdir)" } }
foreach f $cn { if {$f ni $rn} { bad "$f: committed, not regenerated (missing in $rdir)" } }

proc slurp {f} { set h [open $f r]; fconfigure $h -encoding utf-8; set t [read $h]; close $h; return $t }
# the lines of a file (a last newline ends the last line, it starts no line)
proc lines {f} {
    set t [slurp $f]
    if {[string index $t end] eq "\n"} { set t [string range $t 0 end-1] }
    return [split $t \n]
}
set NUM {-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
# tokens of a line: {text number text number ... text}, dates masked
proc tokens {l {posvar ""}} {
    global NUM
    if {$posvar ne ""} { upvar 1 $posvar where; set where {} }
    regsub -all {\d{4}-\d\d-\d\d} $l "<date>" l
    set out {}; set pos 0
    foreach m [regexp -all -inline -indices -- $NUM $l] {
        lassign $m a b
        # a number inside a word (tt1, sg13g2, x2, #c00000) is text
        if {$a > 0 && [regexp {[A-Za-z_#]} [string index $l [expr {$a - 1}]]]} continue
        if {[regexp {[A-Za-z_]} [string index $l [expr {$b + 1}]]] && ![regexp {^[eE]} [string range $l [expr {$b + 1}] end]]} continue
        lappend out [string range $l $pos [expr {$a - 1}]] [string range $l $a $b]
        if {$posvar ne ""} { lappend where $a }
        set pos [expr {$b + 1}]
    }
    lappend out [string range $l $pos end]
    return $out
}
proc ulp {s} {
    if {[regexp {\.(\d+)$} $s -> d]} { return [expr {0.5 * pow(10, -[string length $d])}] }
    return 0.5
}
foreach f $rn {
    if {$f ni $cn} continue
    set svg [string match *.svg $f]
    set cl [lines [file join $cdir $f]]; set rl [lines [file join $rdir $f]]
    if {[llength $cl] != [llength $rl]} { bad "$f: [llength $cl] lines committed, [llength $rl] regenerated" }
    set head {}
    set n 0
    foreach c $cl r $rl {
        incr n
        # the header of the Markdown table a line belongs to
        if {[string match "|*" $r]} {
            if {![llength $head]} { set head [lmap x [lrange [split $r |] 1 end-1] {string trim $x}] }
        } else { set head {} }
        set ct [tokens $c]; set rt [tokens $r where]
        if {[llength $ct] != [llength $rt]} { bad "$f: line $n differs: committed '[string range $c 0 100]', regenerated '[string range $r 0 100]'"; continue }
        set k -1
        foreach {a b} $ct {x y} $rt {
            if {$a ne $x} { bad "$f: line $n: text differs: committed '$a', regenerated '$x'"; break }
            if {$b eq "" && $y eq ""} continue
            # the table column of this number (the bars before it, less one)
            set col [expr {[regexp -all {\|} [string range $r 0 [lindex $where [incr k]]]] - 1}]
            set tol [expr {max(0.01 * abs($y), [ulp $b], [ulp $y])}]
            if {$svg} { set tol [expr {max($tol, 0.5)}] }
            if {[llength $head] && $col >= 0 && [string match "*(ps)*" [lindex $head $col]]} { set tol [expr {max($tol, 0.5)}] }
            if {abs($b - $y) > $tol + 1e-12} { bad "$f: line $n: figure committed $b, regenerated $y (limit [format %.3g $tol]): '[string range $r 0 80]'" }
        }
    }
}
verdict
