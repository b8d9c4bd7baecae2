# DITAP datasheet: the worst-of reductions of the datasheet figures, each a call of
# ::ditap::util::least or ::ditap::util::greatest (char/lib/util.tcl), so that one test
# (tests/t/35_sheet_reduce.sh) runs them on unequal inputs in both orders. Sourced by
# char/sheet/runs.tcl and char/sheet/page.tcl.

namespace eval ::ditap::sheet {}

# F4 of one process (the results file's f4 of its corner, char/kinds/flop.tcl): f4 is a dict
# with "nom" (the search at the §12 input transition) and "maxtr" (the search at the CLK
# max_transition, only at the corner at 125 C; {} elsewhere), each {slew s value P limited
# 0|1 ...} (P in ns: the stated longest clock period; limited 0: it held at the greatest
# period searched). The process's lowest clock rate is that of the lesser period (the
# higher rate): both clock slews hold from it up. Returns {value P limited 0|1 row
# nom|maxtr rate_mhz R}.
proc ::ditap::sheet::f4_process {f4} {
    set rows {nom}
    if {[dict exists $f4 maxtr] && [llength [dict get $f4 maxtr]]} { lappend rows maxtr }
    set w [::ditap::util::least [lmap r $rows { dict get $f4 $r value }]]
    foreach r $rows {
        if {[dict get $f4 $r value] == $w} {
            return [dict create value $w limited [dict get $f4 $r limited] row $r rate_mhz [rate_mhz $w]]
        }
    }
}

# the clock rate (MHz) of a clock period P (ns)
proc ::ditap::sheet::rate_mhz {P} { return [expr {1.0e3 / $P}] }

# F4 over the processes: the least period (the highest lowest clock rate). f4: dict
# process -> the dict of f4_process. Returns {process P rate_mhz}.
proc ::ditap::sheet::f4_overall {f4} {
    set vals {}
    dict for {p x} $f4 { lappend vals [dict get $x value] }
    set w [::ditap::util::least $vals]
    dict for {p x} $f4 { if {[dict get $x value] == $w} { return [list $p $w [rate_mhz $w]] } }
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
