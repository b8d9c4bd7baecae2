# DITAP characterisation: values read from the kit's sg13g2_stdcell Liberty of a corner
# (library header and table templates, everything before the first cell group), and the
# corner table of char/corners.txt.

namespace eval ::ditap::kitlib {}

proc ::ditap::kitlib::corners {file} {
    set f [open $file r]; set text [read $f]; close $f
    set res [dict create]
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 5} { error "$file: unparsed line '$l'" }
        lassign $w c kitlib section vdd temp
        foreach x [list $vdd $temp] { if {![string is double -strict $x]} { error "$file: not a number in '$l'" } }
        dict set res $c [dict create kitlib $kitlib section $section vdd $vdd temp $temp]
    }
    if {![dict size $res]} { error "$file: no corners" }
    return $res
}

# Header of a kit Liberty: returns dict with attrs (name -> raw value text, in file
# order), opcond (dict), templates (name -> dict index_1 index_2 variable_1 variable_2).
proc ::ditap::kitlib::header {file} {
    if {![file readable $file]} { error "kit Liberty $file not found" }
    set f [open $file r]
    set attrs [dict create]; set templates [dict create]; set opcond [dict create]
    set libname ""
    set group ""; set gname ""
    set depth 0
    while {[gets $f l] >= 0} {
        set t [string trim $l]
        if {[regexp {^cell\s*\(} $t]} break
        if {[regexp {^library\s*\(\s*([^)\s]+)\s*\)} $t -> libname]} { set depth 1; continue }
        if {[regexp {^(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{} $t -> g n]} {
            incr depth; set group $g; set gname $n
            if {$g in {lu_table_template power_lut_template}} { dict set templates $n [dict create kind $g] }
            continue
        }
        if {$t eq "\}"} { incr depth -1; if {$depth <= 1} { set group ""; set gname "" }; continue }
        if {$depth == 1 && [regexp {^(\w+)\s*:\s*(.*?)\s*;$} $t -> k v]} { dict set attrs $k $v; continue }
        if {$depth == 1 && [regexp {^(capacitive_load_unit)\s*\((.*)\)\s*;$} $t -> k v]} { dict set attrs $k "($v)"; continue }
        if {$group eq "operating_conditions" && [regexp {^(\w+)\s*:\s*(.*?)\s*;$} $t -> k v]} {
            dict set opcond $k $v; dict set opcond name $gname; continue
        }
        if {$group in {lu_table_template power_lut_template}} {
            if {[regexp {^(index_\d)\s*\(\s*"([^"]*)"\s*\)\s*;$} $t -> k v]} {
                set vals {}
                foreach x [split $v ,] { lappend vals [string trim $x] }
                dict set templates $gname $k $vals
            } elseif {[regexp {^(variable_\d)\s*:\s*(\S+)\s*;$} $t -> k v]} {
                dict set templates $gname $k $v
            }
        }
    }
    close $f
    if {$libname eq ""} { error "$file: no library group" }
    foreach k {time_unit capacitive_load_unit voltage_unit current_unit leakage_power_unit nom_voltage nom_temperature nom_process} {
        if {![dict exists $attrs $k]} { error "$file: no $k in the library header" }
    }
    if {![dict exists $opcond voltage]} { error "$file: no operating_conditions" }
    return [dict create name $libname attrs $attrs opcond $opcond templates $templates]
}

# The index values of a kit template, by position (positions are 0-based).
proc ::ditap::kitlib::pick {hdr template index positions} {
    set tp [dict get $hdr templates]
    if {![dict exists $tp $template $index]} { error "kit template $template has no $index" }
    set vals [dict get $tp $template $index]
    set out {}
    foreach p $positions {
        if {$p >= [llength $vals]} { error "kit template $template $index has no position $p" }
        lappend out [lindex $vals $p]
    }
    return $out
}
