# Reader of one module's specify block in a Verilog file (a cell's model source or the
# library's Verilog view), for the C4 comparer: the bench compares bits at fixed sample
# times, and Icarus Verilog does not evaluate timing checks, so the comparer judges the
# stimulus's timing against what the specify block states.
#   c4_specify <file> <module>  dict:
#     unit_ns   the time unit of the module's `timescale, in ns
#     paths     list of {edge from to delays}: edge posedge|negedge|"" (a path without an
#               edge), delays the numbers of the path's delay list
#     checks    list of {kind refedge ref dataedge data limits}: kind setuphold|setup|hold|
#               width|period; limits {setup hold}, {setup}, {hold}, {width} or {period}
# Any statement of the specify block that the reader does not know is an error (a check
# that cannot read its input fails).

proc c4_specify_num {s} {
    if {![string is double -strict $s]} { error "'$s' is not a number" }
    return [expr {double($s)}]
}

# "posedge CLK" -> {posedge CLK}; "CLK" -> {"" CLK}
proc c4_specify_event {s} {
    set s [string trim $s]
    if {[regexp {^(posedge|negedge)\s+(\w+)$} $s -> e n]} { return [list $e $n] }
    if {[regexp {^(\w+)$} $s -> n]} { return [list "" $n] }
    error "event '$s' not parsed"
}

proc c4_specify {path cell} {
    if {![file isfile $path]} { error "[file tail $path] missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    # comments out (block comments, then line comments)
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text {} text
    # the module, and the last `timescale before it
    if {![regexp -indices "(?:^|\\s)module\\s+$cell\\s*\\(" $text m]} { error "no module $cell in [file tail $path]" }
    set before [string range $text 0 [lindex $m 0]]
    set ts [regexp -all -inline {`timescale\s+([0-9]+)\s*(s|ms|us|ns|ps|fs)\s*/} $before]
    if {![llength $ts]} { error "no `timescale before module $cell" }
    set unit [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6} [lindex $ts end]]
    set unit [expr {[lindex $ts end-1] * $unit}]
    set rest [string range $text [lindex $m 1] end]
    if {![regexp -indices {(?:^|\s)endmodule(?:\s|$)} $rest e]} { error "no endmodule for module $cell" }
    set body [string range $rest 0 [lindex $e 0]]
    set nspec [regexp -all {(?:^|\s)specify(?:\s|$)} $body]
    if {$nspec == 0} { error "module $cell has no specify block" }
    if {$nspec > 1} { error "module $cell has $nspec specify blocks" }
    if {![regexp {(?:^|\s)specify\s(.*?)\sendspecify(?:\s|$)} $body -> blk]} { error "module $cell: no endspecify" }
    set paths {}
    set checks {}
    foreach st [split $blk ";"] {
        set st [string trim [regsub -all {\s+} $st " "]]
        if {$st eq ""} { continue }
        if {[regexp {^\( ?(?:(posedge|negedge) )?(\w+) ?[=*]> ?\(? ?(\w+)(?: ?[-+]?: ?\w+)? ?\)? ?\) ?= ?\(?([^()]*)\)?$} $st -> edge from to dl]} {
            set ds {}
            foreach x [split $dl ","] {
                if {[catch {c4_specify_num [string trim $x]} v]} { error "module $cell: specify path '$st': $v" }
                lappend ds $v
            }
            lappend paths [list $edge $from $to $ds]
        } elseif {[regexp {^\$(setuphold|setup|hold|width|period) ?\((.*)\)$} $st -> kind args]} {
            set a {}
            foreach x [split $args ","] { lappend a [string trim $x] }
            if {[catch {
                switch $kind {
                    setuphold {
                        lassign [c4_specify_event [lindex $a 0]] re r
                        lassign [c4_specify_event [lindex $a 1]] de dd
                        set lim [list [c4_specify_num [lindex $a 2]] [c4_specify_num [lindex $a 3]]]
                    }
                    setup {
                        lassign [c4_specify_event [lindex $a 0]] de dd
                        lassign [c4_specify_event [lindex $a 1]] re r
                        set lim [list [c4_specify_num [lindex $a 2]]]
                    }
                    hold {
                        lassign [c4_specify_event [lindex $a 0]] re r
                        lassign [c4_specify_event [lindex $a 1]] de dd
                        set lim [list [c4_specify_num [lindex $a 2]]]
                    }
                    width - period {
                        lassign [c4_specify_event [lindex $a 0]] re r
                        set de ""; set dd ""
                        set lim [list [c4_specify_num [lindex $a 1]]]
                    }
                }
            } err]} { error "module $cell: timing check '$st': $err" }
            lappend checks [list $kind $re $r $de $dd [lmap v $lim {expr {$v * $unit}}]]
        } else {
            error "module $cell: specify statement not known to the C4 reader: '$st'"
        }
    }
    set p2 {}
    foreach p $paths {
        lassign $p edge from to ds
        lappend p2 [list $edge $from $to [lmap v $ds {expr {$v * $unit}}]]
    }
    return [dict create unit_ns $unit paths $p2 checks $checks]
}
