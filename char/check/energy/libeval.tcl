# DITAP energy check: the Liberty file read event by event (a diagnosis beside the verdict,
# which is OpenSTA's report_power). For the stimulus of common.tcl, every event of every
# measured cycle is looked up in the cell's internal_power groups with the state the cell
# really has at that event (the group whose "when" holds, else the group without "when"),
# at the stimulus slew and load (bilinear in the tables, as OpenSTA interpolates):
#   capturing CLK edge: the CLK pin group (rise_power for a rising-edge cell, fall_power
#     for a falling-edge one); if the outputs change, each output's arc group related to
#     CLK (rise_power or fall_power by the output's direction);
#   D change (in the phase after the capturing edge): the D pin group (rise_power or
#     fall_power);
#   the other CLK edge: the CLK pin group (fall_power, or rise_power);
#   the load: C_load*VDD^2 for each rising output (where ngspice draws it from VDD), none
#     for a falling one (over a rise and a fall this equals OpenSTA's 0.5*C*VDD^2 each).
# Leakage: cell_leakage_power over the measured time.
# Uses the project's Liberty reader (char/lib/libparse.tcl) and table interpolation
# (char/lib/util.tcl).
source [file join [file dirname [file normalize [info script]]] .. .. lib libparse.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. lib util.tcl]

# The cell group of a Liberty file, parsed; and the variables of its power templates
# (dict template -> {variable_1 variable_2}).
proc ::energy::lib_cell {path cell} {
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text " " text
    # energies in pJ (1 pF x 1 V x 1 V), leakage in pW
    if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text] || ![regexp {voltage_unit\s*:\s*"1V"} $text]
        || ![regexp {leakage_power_unit\s*:\s*"1pW"} $text]} { error "$path: units are not 1pf, 1V, 1pW" }
    set re [format {\mcell\s*\(\s*"?%s"?\s*\)\s*} $cell]
    if {![regexp -indices $re $text m] || [string index $text [expr {[lindex $m 1] + 1}]] ne "\{"} { error "no cell $cell in $path" }
    set i [expr {[lindex $m 1] + 1}]
    set depth 1
    set n [string length $text]
    for {incr i} {$i < $n && $depth > 0} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1 }
    }
    if {$depth} { error "cell $cell not closed in $path" }
    set g [::ditap::lib::parse_text [string range $text [lindex $m 0] [expr {$i - 1}]]]
    set tpl [dict create]
    foreach {all name body} [regexp -all -inline {power_lut_template\s*\(\s*"?(\w+)"?\s*\)\s*\{([^\}]*)\}} $text] {
        set v1 ""; set v2 ""
        regexp {variable_1\s*:\s*"?(\w+)} $body -> v1
        regexp {variable_2\s*:\s*"?(\w+)} $body -> v2
        dict set tpl $name [list $v1 $v2]
    }
    return [list $g $tpl]
}

proc ::ditap::lib::parse_text {text} {
    variable T [tokens $text]
    variable P 0
    set g [group]
    if {$P != [llength $T]} { error "text after the cell group" }
    return $g
}

# A table group's value at (slew, load): scalar, 1-D (slew) or 2-D (slew x load; the
# template's variable order is followed).
proc ::energy::lib_value {tg tpl slew load} {
    if {![::ditap::lib::has_attr $tg index_1]} {
        set v [::ditap::lib::nums [lindex [::ditap::lib::attr $tg values] 0]]
        if {[llength $v] != 1} { error "table without index has [llength $v] values" }
        return [lindex $v 0]
    }
    lassign [::ditap::lib::table $tg] i1 i2 rows
    set vars {input_transition_time total_output_net_capacitance}
    set tn [lindex [dict get $tg args] 0]
    if {[dict exists $tpl $tn]} { set vars [dict get $tpl $tn] }
    if {![llength $i2]} {
        if {[lindex $vars 0] ne "input_transition_time"} { error "1-D table $tn over [lindex $vars 0]" }
        set row [lindex $rows 0]
        if {[llength $row] != [llength $i1]} { error "1-D table $tn: [llength $row] values, [llength $i1] indices" }
        lassign [::ditap::util::bracket $i1 $slew] i f
        return [expr {(1 - $f) * [lindex $row $i] + $f * [lindex $row [expr {$i + 1}]]}]
    }
    if {$vars eq {input_transition_time total_output_net_capacitance}} {
        return [::ditap::util::interp2 $i1 $i2 $rows $slew $load]
    } elseif {$vars eq {total_output_net_capacitance input_transition_time}} {
        return [::ditap::util::interp2 $i1 $i2 $rows $load $slew]
    }
    error "table $tn over '$vars'"
}

# A "when" expression in a state (dict pin -> 0/1): 1 or 0. Operators ! & * | + and
# parentheses; any other text is an error.
proc ::energy::when_holds {w state} {
    set e ""
    set rest $w
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} { continue }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            if {![dict exists $state $name]} { error "when '$w': pin $name has no state" }
            append e [dict get $state $name]
        } elseif {[regexp {^([!&*|+()])(.*)$} $rest -> op rest]} {
            append e [string map {& " && " * " && " | " || " + " || "} $op]
        } else {
            error "when '$w' not parsed"
        }
    }
    return [expr $e]
}

# Internal power groups of a pin: list of dicts related when rise fall (table groups).
proc ::energy::lib_groups {cell pin} {
    set pg [::ditap::lib::child $cell pin $pin]
    set out {}
    foreach ip [::ditap::lib::children $pg internal_power] {
        set d [dict create related "" when ""]
        if {[::ditap::lib::has_attr $ip related_pin]} { dict set d related [::ditap::lib::attr $ip related_pin] }
        if {[::ditap::lib::has_attr $ip when]} { dict set d when [::ditap::lib::attr $ip when] }
        foreach rf {rise_power fall_power} {
            set l [::ditap::lib::children $ip $rf]
            dict set d $rf [expr {[llength $l] == 1 ? [lindex $l 0] : ""}]
        }
        lappend out $d
    }
    return $out
}

# The energy (J) of one event: pin, related ("" for an input pin's own group), rise or
# fall, the state before the event; returns {energy group-name}.
proc ::energy::lib_event {lib pin related rf state slew load} {
    lassign $lib cell tpl
    set def ""
    set hit {}
    foreach g [lib_groups $cell $pin] {
        if {[dict get $g related] ne $related} { continue }
        if {[dict get $g when] eq ""} { set def $g; continue }
        set st [dict remove $state $pin]
        if {[when_holds [dict get $g when] $st]} { lappend hit $g }
    }
    if {[llength $hit] > 1} { error "pin $pin: [llength $hit] when groups hold in one state" }
    set g [expr {[llength $hit] ? [lindex $hit 0] : $def}]
    if {$g eq ""} { return [list 0.0 "$pin:none"] }
    set tg [dict get $g ${rf}_power]
    if {$tg eq ""} { return [list 0.0 "$pin:[dict get $g when]:no-$rf"] }
    set name [expr {[dict get $g when] eq "" ? "$pin[expr {$related ne "" ? "<-$related" : ""}]:default" : "$pin:[dict get $g when]"}]
    return [list [expr {[lib_value $tg $tpl $slew $load] * 1e-12}] $name]
}

# The whole evaluation for a run: dict power_w (Liberty per event, leakage included),
# active and inactive (class -> {count mean_fJ}) for the same phase classes as the ngspice
# split.
proc ::energy::lib_eval {libpath run} {
    set design [dict get $run design]
    set lib [lib_cell $libpath $design]
    set s [dict get $run stim]
    set vdd [dict get $run vdd]
    set slew [dict get $s slew]
    set load [dict get $s load]
    set b [dict get $s bits]
    set outs [dict get $run outputs]
    set ties [dict get $run ties]
    set cload_e [expr {$load * 1e-12 * $vdd * $vdd}]
    set hp {}
    set lp {}
    set sum 0.0
    set k0 [dict get $s warmup]
    set kn [dict get $s edges]
    set ca [clk_active [dict get $run edge]]
    set rfa [expr {$ca ? "rise" : "fall"}]
    set rfi [expr {$ca ? "fall" : "rise"}]
    for {set k $k0} {$k < $kn} {incr k} {
        set prev [lindex $b [expr {$k - 1}]]
        set cur [lindex $b $k]
        set next [lindex $b [expr {$k + 1}]]
        # state before the capturing edge
        set st [dict create CLK [expr {1 - $ca}] D $cur]
        foreach {p v} $ties { dict set st $p $v }
        foreach o $outs { dict set st $o [expr {[string match *_N $o] ? 1 - $prev : $prev}] }
        set eh [lindex [lib_event $lib CLK "" $rfa $st $slew $load] 0]
        if {$cur != $prev} {
            foreach o $outs {
                set was [dict get $st $o]
                set rf [expr {$was ? "fall" : "rise"}]
                set eh [expr {$eh + [lindex [lib_event $lib $o CLK $rf $st $slew $load] 0]}]
                if {$rf eq "rise"} { set eh [expr {$eh + $cload_e}] }
            }
        }
        dict set st CLK $ca
        foreach o $outs { dict set st $o [expr {[string match *_N $o] ? 1 - $cur : $cur}] }
        if {$next != $cur} {
            set eh [expr {$eh + [lindex [lib_event $lib D "" [expr {$next ? "rise" : "fall"}] $st $slew $load] 0]}]
        }
        dict set st D $next
        set el [lindex [lib_event $lib CLK "" $rfi $st $slew $load] 0]
        set sum [expr {$sum + $eh + $el}]
        lappend hp "Q_N:[edgename [expr {1 - $prev}] [expr {1 - $cur}]],D:[edgename $cur $next]" [expr {$eh * 1e15}]
        lappend lp "D=$next,Q_N=[expr {1 - $cur}]" [expr {$el * 1e15}]
    }
    set span [expr {[dict get $s cycles] * [dict get $s period] * 1e-9}]
    lassign $lib cell
    set leak 0.0
    if {[::ditap::lib::has_attr $cell cell_leakage_power]} {
        set leak [expr {[::ditap::lib::attr $cell cell_leakage_power] * 1e-12}]
    }
    return [dict create power_w [expr {$sum / $span + $leak}] leak_w $leak active [class_means $hp] inactive [class_means $lp]]
}
