# SPICE netlist reading for the C4 bench and the device counter (one reader for both).
# Reads a netlist, joins '+' continuation lines, finds one .subckt and sorts its element
# lines: kit MOS devices (M-lines, or X-lines calling sg13_lv_nmos / sg13_lv_pmos), and, where
# the caller allows them, C and R lines. Any other element line is an error: the caller fails.

set ::spicenet_mos {sg13_lv_nmos sg13_lv_pmos}

# Logical lines: {lineno text}; '*' comment lines, inline comments and blank lines dropped.
proc spicenet_lines {path} {
    if {![file isfile $path]} { error "netlist '$path' not found" }
    set f [open $path r]
    set raw [split [read $f] "\n"]
    close $f
    set out {}
    set n 0
    foreach l $raw {
        incr n
        # An inline comment: '$' standing alone after a blank, to the end of the line (as
        # ngspice reads it; Magic writes '$ **FLOATING' after some capacitors).
        regsub {\s\$(\s.*)?$} $l {} l
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        if {[string index $t 0] eq "+"} {
            if {![llength $out]} { error "line $n: continuation line with nothing before it" }
            set last [lindex $out end]
            lset out end [list [lindex $last 0] "[lindex $last 1] [string range $t 1 end]"]
            continue
        }
        lappend out [list $n $t]
    }
    return $out
}

# SPICE number with an optional scale suffix (f p n u m k meg g t) and trailing unit letters.
proc spicenet_num {s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $s -> v suf]} {
        error "not a number: '$s'"
    }
    set m [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suf]]
    return [expr {double($v) * $m}]
}

# Parses a MOS element line into a dict: name d g s b model params (param names lower case).
proc spicenet_mos {text} {
    set tok [regexp -all -inline {\S+} $text]
    set kind [string toupper [string index [lindex $tok 0] 0]]
    if {$kind ni {M X}} { error "not a device line" }
    set pos {}
    set params {}
    foreach t [lrange $tok 1 end] {
        if {[string first = $t] >= 0} {
            lassign [split $t =] k v
            if {$k eq "" || $v eq ""} { error "parameter '$t' not parsed" }
            dict set params [string tolower $k] $v
        } else {
            if {[dict size $params]} { error "positional field '$t' after parameters" }
            lappend pos $t
        }
    }
    if {[llength $pos] != 5} { error "[llength $pos] fields before the parameters, expected d g s b model" }
    set model [string tolower [lindex $pos 4]]
    if {$model ni $::spicenet_mos} { error "model '[lindex $pos 4]' is not one of $::spicenet_mos" }
    foreach k {w l} {
        if {![dict exists $params $k]} { error "no $k= parameter" }
        spicenet_num [dict get $params $k]
    }
    return [dict create name [lindex $tok 0] d [lindex $pos 0] g [lindex $pos 1] \
                s [lindex $pos 2] b [lindex $pos 3] model $model params $params]
}

# Reads subckt 'cell' of file 'path'. allow: list of other element letters accepted (C R).
# Returns dict: ports, mos (list of device dicts), other (list of {lineno text}), scale.
proc spicenet_subckt {path cell {allow {}}} {
    set lines [spicenet_lines $path]
    set scale 1.0
    set in 0
    set found 0
    set mos {}
    set other {}
    set ports {}
    foreach ln $lines {
        lassign $ln n t
        set tok [regexp -all -inline {\S+} $t]
        set w0 [string tolower [lindex $tok 0]]
        if {[regexp {^\.options?$} $w0]} {
            foreach o [lrange $tok 1 end] {
                if {[regexp -nocase {^scale=(.+)$} $o -> v]} { set scale [spicenet_num $v] }
            }
            continue
        }
        if {$w0 eq ".subckt"} {
            if {$in} { error "line $n: .subckt inside .subckt [lindex $tok 1]" }
            if {[string equal -nocase [lindex $tok 1] $cell]} {
                if {$found} { error "line $n: second .subckt $cell" }
                set in 1
                set found 1
                foreach p [lrange $tok 2 end] {
                    if {[string first = $p] >= 0} { error "line $n: subckt parameter '$p' not supported" }
                    lappend ports $p
                }
            } else {
                error "line $n: other subcircuit '[lindex $tok 1]' in the netlist (a flat cell is expected)"
            }
            continue
        }
        if {$w0 eq ".ends"} {
            if {!$in} { error "line $n: .ends without .subckt" }
            set in 0
            continue
        }
        if {!$in} {
            if {$w0 in {.global .end .title}} { continue }
            error "line $n: line outside the subckt: '$t'"
        }
        if {[string index $w0 0] eq "."} { error "line $n: control line inside the subckt: '$t'" }
        set k [string toupper [string index $w0 0]]
        if {$k in {M X}} {
            if {[catch {spicenet_mos $t} d]} { error "line $n: device line not parsed ($d): '$t'" }
            dict set d lineno $n
            lappend mos $d
        } elseif {$k in $allow} {
            if {[llength $tok] != 4 || [catch {spicenet_num [lindex $tok 3]}]} {
                error "line $n: $k line not parsed: '$t'"
            }
            lappend other [list $n [join $tok " "]]
        } else {
            error "line $n: element line not parsed: '$t'"
        }
    }
    if {!$found} { error "no .subckt $cell in '$path'" }
    if {$in} { error "no .ends for .subckt $cell" }
    return [dict create ports $ports mos $mos other $other scale $scale]
}

# Write the subcircuit x (from spicenet_subckt) to file path as a flat .subckt named cell with
# the port list ports: the kit devices as X-lines (w, l, ps, pd scaled by the netlist's
# scale, as and ad by its square), every other element as it was. title: the comment line.
proc spicenet_write {path cell ports x title} {
    set sc [dict get $x scale]
    set f [open $path w]
    puts $f "* $title"
    puts $f ".subckt $cell $ports"
    foreach m [dict get $x mos] {
        set ps {}
        dict for {k v} [dict get $m params] {
            if {$sc != 1.0 && $k in {w l ps pd}} {
                set v [format %.6g [expr {[spicenet_num $v] * $sc}]]
            } elseif {$sc != 1.0 && $k in {as ad}} {
                set v [format %.6g [expr {[spicenet_num $v] * $sc * $sc}]]
            }
            lappend ps "$k=$v"
        }
        set nm [dict get $m name]
        if {[string toupper [string index $nm 0]] ne "X"} { set nm "X$nm" }
        puts $f "$nm [dict get $m d] [dict get $m g] [dict get $m s] [dict get $m b] [dict get $m model] [join $ps]"
    }
    foreach o [dict get $x other] { puts $f [lindex $o 1] }
    puts $f ".ends"
    close $f
}
