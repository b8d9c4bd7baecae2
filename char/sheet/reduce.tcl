# DITAP datasheet: the worst-of reductions of the datasheet figures, each a call of
# ::ditap::util::least or ::ditap::util::greatest (char/lib/util.tcl), so that one test
# (tests/t/35_sheet_reduce.sh) runs them on unequal inputs in both orders. Sourced by
# char/sheet/runs.tcl and char/sheet/page.tcl.

namespace eval ::ditap::sheet {}

# F4 of one process. r: dict kind (active|inactive) -> b (0|1) -> {value T limited 0|1}
# (T in ns; limited 0: the phase held at the greatest T searched, T is then that T).
#  - per phase kind: the least T over the captured values (the value that fails first);
#    limited when either value's search found a limit;
#  - worst: the phase kind with the lesser T; the lowest clock rate that holds is
#    1 / (2 x that T) (a clock of 50 % duty whose phases both hold), in MHz.
proc ::ditap::sheet::f4_reduce {r} {
    set out [dict create]
    set per {}
    foreach kind {active inactive} {
        set vals {}; set lim 0
        foreach b {0 1} {
            lappend vals [dict get $r $kind $b value]
            if {[dict get $r $kind $b limited]} { set lim 1 }
        }
        set v [::ditap::util::least $vals]
        dict set out $kind [dict create value $v limited $lim]
        lappend per $v
    }
    set w [::ditap::util::least $per]
    set wk [expr {[dict get $out active value] == $w ? "active" : "inactive"}]
    dict set out worst [dict create kind $wk value $w limited [dict get $out $wk limited] rate_mhz [rate_mhz $w]]
    return $out
}

proc ::ditap::sheet::rate_mhz {T} { return [expr {1.0e3 / (2.0 * $T)}] }

# F4 over the processes: the least worst-phase T (the highest lowest clock rate). f4: dict
# process -> the dict of f4_reduce. Returns {process T rate_mhz}.
proc ::ditap::sheet::f4_overall {f4} {
    set vals {}
    dict for {p x} $f4 { lappend vals [dict get $x worst value] }
    set w [::ditap::util::least $vals]
    dict for {p x} $f4 { if {[dict get $x worst value] == $w} { return [list $p $w [rate_mhz $w]] } }
}

# F5 over the corners: the least clock slew limit (ns); a corner whose search reached the
# greatest slew (limited 0) counts with that slew. Returns {corner value}.
proc ::ditap::sheet::f5_overall {f5} {
    set vals {}
    dict for {c x} $f5 { lappend vals [dict get $x value] }
    set w [::ditap::util::least $vals]
    dict for {c x} $f5 { if {[dict get $x value] == $w} { return [list $c $w] } }
}

# F6 over the corners: the greatest ripple (fraction of VDD). Returns {corner value}.
proc ::ditap::sheet::f6_overall {f6} {
    set w [::ditap::util::greatest [dict values $f6]]
    dict for {c x} $f6 { if {$x == $w} { return [list $c $w] } }
}
