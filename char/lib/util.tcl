# DITAP characterisation: small numeric helpers (no simulation here), so that each
# least/greatest choice written to Liberty is one procedure that a test calls on
# unequal inputs in both orders (tests/t/30_char_reduce.sh).

namespace eval ::ditap::util {}

# greatest and least of a non-empty list of numbers
proc ::ditap::util::greatest {l} {
    if {![llength $l]} { error "greatest: empty list" }
    set m [lindex $l 0]
    foreach x $l { if {$x > $m} { set m $x } }
    return $m
}
proc ::ditap::util::least {l} {
    if {![llength $l]} { error "least: empty list" }
    set m [lindex $l 0]
    foreach x $l { if {$x < $m} { set m $x } }
    return $m
}
proc ::ditap::util::mean {l} {
    if {![llength $l]} { error "mean: empty list" }
    set s 0.0
    foreach x $l { set s [expr {$s + $x}] }
    return [expr {$s / [llength $l]}]
}

# Bisection with a fixed iteration count. lo and hi are the two ends; passfn is a command
# prefix called with one value (inside a coroutine it may yield) and returns 1 (pass) or
# 0 (fail). side says where the passing end is: "hi" (pass at hi, fail at lo: the least
# passing value is returned, e.g. a setup time) or "lo" (pass at lo, fail at hi: the
# greatest passing value is returned, e.g. a slew limit). Both ends are checked first;
# if the passing end fails, or the failing end passes, it is an error (no limit found).
# Returns the passing side of the final interval.
proc ::ditap::util::bisect {lo hi side iters passfn} {
    if {$side ni {hi lo}} { error "bisect: side must be hi or lo" }
    set pend [expr {$side eq "hi" ? $hi : $lo}]
    set fend [expr {$side eq "hi" ? $lo : $hi}]
    if {![{*}$passfn $pend]} { error "bisect: the passing end $pend fails" }
    if {[{*}$passfn $fend]} { error "bisect: the failing end $fend passes" }
    for {set i 0} {$i < $iters} {incr i} {
        set mid [expr {0.5 * ($pend + $fend)}]
        if {[{*}$passfn $mid]} { set pend $mid } else { set fend $mid }
    }
    return $pend
}

# Bilinear interpolation in a table: x1 (index_1 values), x2 (index_2 values), rows
# (list of rows, one per index_1 value). Outside the grid it extrapolates linearly from
# the nearest two points, as static timing tools do.
proc ::ditap::util::interp2 {x1 x2 rows a b} {
    lassign [bracket $x1 $a] i fa
    lassign [bracket $x2 $b] j fb
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j+1}]]
    set v10 [lindex $rows [expr {$i+1}] $j]
    set v11 [lindex $rows [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$fa)*(1-$fb)*$v00 + (1-$fa)*$fb*$v01 + $fa*(1-$fb)*$v10 + $fa*$fb*$v11}]
}
proc ::ditap::util::bracket {xs a} {
    set n [llength $xs]
    if {$n < 2} { error "bracket: need two index values" }
    set i 0
    while {$i < $n - 2 && $a > [lindex $xs [expr {$i+1}]]} { incr i }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i+1}]]
    return [list $i [expr {($a - $x0) / double($x1 - $x0)}]]
}
