#!/usr/bin/env tclsh
# DITAP energy check, the verdict on a summary (the DITAP specification, §5: OpenSTA /
# ngspice within 10 %). Reads <dir>/summary.txt (written by char/check/energy/run.tcl) and
# checks it against the run folders it names:
#  - every expected line is there: for each design of char/check/energy/common.tcl and each
#    of its corners (every corner of the specification §2 for the DITAP cell, tt and ss for
#    the kit cell), one ENERGY line a Liberty source; one VERDICT line a DITAP corner, one
#    KIT line a kit corner, and the last verdict line;
#  - every ENERGY line parses, its figures are numbers, at least the least cycle count;
#  - its ratio is sta_uW / spice_uW; the OpenSTA report it names gives the same total for
#    instance u0, and the ngspice output it names the same average power; its VCD exists;
#  - its status is the verdict of its ratio (PASS within 10 %), and the VERDICT, KIT and
#    last lines say what the ENERGY lines give.
# A DITAP line that fails, or has no result, fails the check; a kit line outside 10 % is a
# finding about the kit's Liberty file and does not fail it; a kit line with no result does.
# Prints one indented line per failure and the verdict line 'ENERGY JUDGE PASS' or
# 'ENERGY JUDGE FAIL: ...' (each failure names design, corner, source and ratio); exit 0 or 1.
# Usage: tclsh judge.tcl <summary.txt> <specification>
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc ::energy::judge_line {dir l} {
    set tok [regexp -all -inline {\S+} $l]
    lassign $tok - design corner src status
    set kv [dict create]
    foreach t [lrange $tok 5 end] {
        if {![regexp {^([a-zA-Z_]+)=(.*)$} $t -> k v]} { error "token '$t' not parsed" }
        dict set kv $k $v
    }
    foreach k {ratio sta_uW spice_uW cycles vcd report spice} {
        if {![dict exists $kv $k]} { error "no $k=" }
    }
    foreach k {ratio sta_uW spice_uW cycles} {
        if {![string is double -strict [dict get $kv $k]]} { error "$k '[dict get $kv $k]' is not a number" }
    }
    if {[dict get $kv cycles] < $::energy::min_cycles} { error "[dict get $kv cycles] cycles, fewer than $::energy::min_cycles" }
    if {[dict get $kv spice_uW] <= 0} { error "ngspice power [dict get $kv spice_uW] uW is not positive" }
    set ratio [dict get $kv ratio]
    set r [expr {[dict get $kv sta_uW] / [dict get $kv spice_uW]}]
    if {abs($r - $ratio) > 1e-3} { error [format "ratio %s is not sta_uW/spice_uW = %.4f" $ratio $r] }
    set v [verdict $ratio]
    if {$status ne $v} { error "status $status, but ratio $ratio gives $v" }
    # The files it names.
    foreach k {vcd report spice} {
        set f [file join $dir [dict get $kv $k]]
        if {![file isfile $f] || [file size $f] == 0} { error "[string map {vcd VCD report {OpenSTA report} spice {ngspice output}} $k] [dict get $kv $k] missing" }
    }
    set st [read_sta [file join $dir [dict get $kv report]]]
    if {abs([dict get $st total] * 1e6 - [dict get $kv sta_uW]) > 1e-4 * abs([dict get $kv sta_uW]) + 1e-9} {
        error [format "sta_uW %s, its OpenSTA report gives %.6f" [dict get $kv sta_uW] [expr {[dict get $st total] * 1e6}]]
    }
    set rdir [file dirname [file join $dir [dict get $kv spice]]]
    set run [slurp [file join $rdir run.txt]]
    if {[dict get $run design] ne $design || [dict get $run corner] ne $corner} { error "[dict get $kv spice] is not of $design $corner" }
    set pw [expr {[spice_power $run [read_spice $rdir $run]] * 1e6}]
    if {abs($pw - [dict get $kv spice_uW]) > 1e-4 * abs($pw)} {
        error [format "spice_uW %s, its ngspice output gives %.6f" [dict get $kv spice_uW] $pw]
    }
    return [list $v $ratio]
}

proc ::energy::judge {path spec} {
    set dir [file dirname [file normalize $path]]
    set lines [split [slurp $path] \n]
    set energy [dict create]
    set verd [dict create]
    set kitl [dict create]
    set last ""
    set fails {}
    foreach l $lines {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        if {[regexp {^ENERGY (\S+) (\S+) (\S+) (PASS|FAIL|NORESULT)(\s.*)?$} $l -> d c s st]} {
            if {[dict exists $energy "$d $c $s"]} { lappend fails "$d $c $s: two ENERGY lines"; continue }
            dict set energy "$d $c $s" $l
        } elseif {[regexp {^VERDICT (\S+) (\S+) (PASS|FAIL)\M} $l -> d c v]} {
            dict set verd "$d $c" $v
        } elseif {[regexp {^KIT (\S+) (\S+) } $l -> d c]} {
            dict set kitl "$d $c" $l
        } elseif {[regexp {^ENERGY (PASS|FAIL)\M} $l -> v]} {
            set last $v
        } else {
            lappend fails "line not parsed: '$l'"
        }
    }
    foreach design [dict keys $::energy::designs] {
        set kind [dict get $::energy::designs $design kind]
        foreach corner [design_corners $spec $design] {
            set cfail 0
            foreach lb [design_libs $spec $design $corner "" ""] {
                set src [lindex $lb 0]
                set key "$design $corner $src"
                if {![dict exists $energy $key]} {
                    lappend fails "$key: no ENERGY line (a missing corner or source)"
                    set cfail 1
                    continue
                }
                set l [dict get $energy $key]
                if {[regexp {^ENERGY \S+ \S+ \S+ NORESULT(.*)$} $l -> why]} {
                    lappend fails "$key: no result[string map {" why:" ":"} $why]"
                    set cfail 1
                    continue
                }
                if {[catch {judge_line $dir $l} r]} {
                    lappend fails "$key: $r"
                    set cfail 1
                    continue
                }
                lassign $r v ratio
                if {$kind eq "kit"} {
                    set want [expr {$v eq "PASS" ? "within" : "outside"}]
                    if {![dict exists $kitl "$design $corner"]} {
                        lappend fails "$design $corner: no KIT line"
                    } elseif {![regexp "^KIT \\S+ \\S+ ratio (\\S+) $want " [dict get $kitl "$design $corner"] -> kr] || abs($kr - $ratio) > 1e-3} {
                        lappend fails "$design $corner: KIT line does not say ratio $ratio $want 10 %"
                    }
                    if {$v ne "PASS"} { puts [format "ENERGY JUDGE finding: %s %s kit ratio %.4f outside %d %% (the kit's Liberty file)" $design $corner $ratio [expr {round($::energy::tol * 100)}]] }
                } elseif {$v ne "PASS"} {
                    lappend fails [format "%s %s %s: ratio %.4f outside %.2f-%.2f" $design $corner $src $ratio [expr {1 - $::energy::tol}] [expr {1 + $::energy::tol}]]
                    set cfail 1
                }
            }
            if {$kind eq "ditap"} {
                if {![dict exists $verd "$design $corner"]} {
                    lappend fails "$design $corner: no VERDICT line"
                } elseif {[dict get $verd "$design $corner"] ne [expr {$cfail ? "FAIL" : "PASS"}]} {
                    lappend fails "$design $corner: VERDICT line says [dict get $verd "$design $corner"], its ENERGY lines give [expr {$cfail ? "FAIL" : "PASS"}]"
                }
            }
        }
    }
    if {$last eq ""} {
        lappend fails "no verdict line 'ENERGY PASS|FAIL'"
    } elseif {$last eq "PASS" && [llength $fails]} {
        lappend fails "the summary's verdict line says PASS"
    } elseif {$last eq "FAIL" && ![llength $fails]} {
        lappend fails "the summary's verdict line says FAIL, its lines give PASS"
    }
    foreach f $fails { puts "  $f" }
    if {[llength $fails]} {
        puts "ENERGY JUDGE FAIL: [join $fails {; }]"
        return 1
    }
    puts "ENERGY JUDGE PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts "ENERGY JUDGE FAIL: usage: judge.tcl <summary.txt> <specification>"; exit 1 }
    if {[catch {::energy::judge {*}$argv} r]} { puts "ENERGY JUDGE FAIL: $r"; exit 1 }
    exit $r
}
