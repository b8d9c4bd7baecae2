# DITAP: a small Liberty reader (groups, simple and complex attributes), for the Verilog
# writer. A group is a dict: type, args (list), attrs (list of {name value} in file order;
# complex attributes keep their argument list), groups (list of child groups).

namespace eval ::ditap::lib {}

proc ::ditap::lib::tokens {text} {
    # drop comments and line continuations
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set toks {}
    set n [string length $text]
    set i 0
    while {$i < $n} {
        set ch [string index $text $i]
        if {[string is space $ch]} { incr i; continue }
        if {$ch eq "\""} {
            set j [string first "\"" $text [expr {$i+1}]]
            if {$j < 0} { error "Liberty: unterminated string" }
            lappend toks [list s [string range $text [expr {$i+1}] [expr {$j-1}]]]
            set i [expr {$j+1}]
            continue
        }
        if {[string first $ch "(){}:;,"] >= 0} { lappend toks [list p $ch]; incr i; continue }
        if {![regexp {^[^\s(){}:;,"]+} [string range $text $i [expr {$i + 400}]] w]} { error "Liberty: unparsed text at $i" }
        lappend toks [list w $w]
        incr i [string length $w]
    }
    return $toks
}

proc ::ditap::lib::parse {file} {
    set f [open $file r]; set text [read $f]; close $f
    variable T [tokens $text]
    variable P 0
    set g [group]
    if {$P != [llength $T]} { error "$file: text after the library group" }
    return $g
}

proc ::ditap::lib::peek {} { variable T; variable P; return [lindex $T $P] }
proc ::ditap::lib::next {} { variable T; variable P; set t [lindex $T $P]; incr P; if {$t eq ""} { error "Liberty: unexpected end" }; return $t }
proc ::ditap::lib::expect {v} { set t [next]; if {[lindex $t 1] ne $v} { error "Liberty: expected '$v', found '[lindex $t 1]'" } }

# group := word ( args ) { items }
proc ::ditap::lib::group {} {
    set t [next]
    if {[lindex $t 0] ne "w"} { error "Liberty: expected a group name, found '[lindex $t 1]'" }
    set type [lindex $t 1]
    set args [arglist]
    expect "\{"
    set attrs {}; set groups {}
    while {[lindex [peek] 1] ne "\}"} {
        set t [next]
        if {[lindex $t 0] ne "w"} { error "Liberty: expected a name in $type, found '[lindex $t 1]'" }
        set name [lindex $t 1]
        set p [peek]
        if {[lindex $p 1] eq ":"} {
            next
            set vt [next]
            set v [lindex $vt 1]
            # values such as 1.2 or table_lookup; an expression (a + b) is not used here
            if {[lindex [peek] 1] eq ";"} { next }
            lappend attrs [list $name $v]
        } elseif {[lindex $p 1] eq "("} {
            set save $::ditap::lib::P
            set a [arglist]
            if {[lindex [peek] 1] eq "\{"} {
                set ::ditap::lib::P $save
                incr ::ditap::lib::P -1
                lappend groups [group]
            } else {
                if {[lindex [peek] 1] eq ";"} { next }
                lappend attrs [list $name $a]
            }
        } else {
            error "Liberty: unparsed item '$name' in $type"
        }
    }
    expect "\}"
    return [dict create type $type args $args attrs $attrs groups $groups]
}

proc ::ditap::lib::arglist {} {
    expect "("
    set a {}
    while {1} {
        set t [next]
        set v [lindex $t 1]
        if {$v eq ")" && [lindex $t 0] eq "p"} break
        if {$v eq "," && [lindex $t 0] eq "p"} continue
        lappend a $v
    }
    return $a
}

proc ::ditap::lib::attr {g name} {
    foreach a [dict get $g attrs] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    error "Liberty: no attribute $name in [dict get $g type] ([dict get $g args])"
}
proc ::ditap::lib::has_attr {g name} {
    foreach a [dict get $g attrs] { if {[lindex $a 0] eq $name} { return 1 } }
    return 0
}
proc ::ditap::lib::children {g type {arg ""}} {
    set out {}
    foreach c [dict get $g groups] {
        if {[dict get $c type] eq $type && ($arg eq "" || [lindex [dict get $c args] 0] eq $arg)} { lappend out $c }
    }
    return $out
}
proc ::ditap::lib::child {g type {arg ""}} {
    set l [children $g $type $arg]
    if {[llength $l] != 1} { error "Liberty: [llength $l] groups $type ($arg) in [dict get $g type] ([dict get $g args])" }
    return [lindex $l 0]
}
# numbers of a table group: {index_1 index_2 rows}
proc ::ditap::lib::table {g} {
    set i1 [nums [lindex [attr $g index_1] 0]]
    set i2 {}
    if {[has_attr $g index_2]} { set i2 [nums [lindex [attr $g index_2] 0]] }
    set rows {}
    foreach r [attr $g values] { lappend rows [nums $r] }
    return [list $i1 $i2 $rows]
}
proc ::ditap::lib::nums {s} {
    set out {}
    foreach x [split $s ,] {
        set x [string trim $x]
        if {![string is double -strict $x]} { error "Liberty: not a number '$x'" }
        lappend out $x
    }
    return $out
}
