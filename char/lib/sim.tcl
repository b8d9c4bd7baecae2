# DITAP characterisation: ngspice decks, a pool of ngspice processes, waveform measures.
# Sourced by char/char.tcl. Tcl 8.6 (coroutines for the process pool).
#
# One thread per ngspice run (the run folder's .spiceinit sets num_threads=1); at most
# $pool::max runs at a time. Each run writes its waveform with wrdata; the measures below
# read it (linear interpolation between the simulator's time points).

namespace eval ::ditap {}
namespace eval ::ditap::pool {
    variable max 4
    variable running 0
    variable waitq {}
}

proc ::ditap::pool::acquire {} {
    variable max; variable running; variable waitq
    if {$running < $max} { incr running; return }
    lappend waitq [info coroutine]
    yield
}

proc ::ditap::pool::release {} {
    variable running; variable waitq
    if {[llength $waitq]} {
        set co [lindex $waitq 0]
        set waitq [lrange $waitq 1 end]
        after 0 [list $co]
    } else {
        incr running -1
    }
}

namespace eval ::ditap::sim {
    variable kitdir ""
    variable cellnet ""      ;# simulation copy of the netlist (X-lines)
    variable cellports {}    ;# port order of the .subckt line
    variable tstops          ;# run folder -> stop time of its deck
    array set tstops {}
}

# Convert a CDL or extracted netlist into one ngspice can simulate with the kit's models:
# the kit's MOS devices are subcircuits, so M-lines become X-lines, and parameter names
# are written in lower case (W= L= -> w= l=; NF= -> ng=). Continuation lines are joined.
# Returns the port list of the subcircuit named $cell.
proc ::ditap::sim::convert_netlist {src dst cell} {
    set f [open $src r]; set text [read $f]; close $f
    set lines {}
    foreach raw [split $text \n] {
        set l [string trimright $raw "\r"]
        if {[string match "+*" $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set out {}
    set ports {}
    set ndev 0
    foreach l $lines {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} { lappend out $l; continue }
        # an inline comment: " $ ..." (Magic marks floating capacitors so)
        regsub {\s+\$.*$} $t "" t
        set w [regexp -all -inline {\S+} $t]
        set first [string tolower [string index $t 0]]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set ports [lrange $w 2 end]
            lappend out $t
            continue
        }
        if {[string tolower [lindex $w 0]] eq ".option" || [string tolower [lindex $w 0]] eq ".options"} {
            error "netlist $src: '$t' is not handled by the characteriser"
        }
        if {$first eq "m" || $first eq "x"} {
            # find the model name: first token that is a kit MOS device
            set mi -1
            for {set i 1} {$i < [llength $w]} {incr i} {
                if {[regexp {^sg13_(lv|hv)_(n|p)mos$} [string tolower [lindex $w $i]]]} { set mi $i; break }
            }
            if {$mi < 0} {
                if {$first eq "m"} { error "netlist $src: device line with no kit MOS model: $t" }
                lappend out $t; continue
            }
            if {$mi != 5} { error "netlist $src: MOS line without 4 terminals: $t" }
            set model [string tolower [lindex $w $mi]]
            if {![string match "sg13_lv_*" $model]} { error "netlist $src: device $model is not a 1.2 V core device (the DITAP specification, §2)" }
            set name [lindex $w 0]
            if {$first eq "m"} { set name "X$name" }
            set params {}
            foreach p [lrange $w 6 end] {
                if {![regexp {^([^=]+)=(.*)$} $p -> k v]} { error "netlist $src: unparsed parameter '$p' in: $t" }
                set k [string tolower $k]
                if {$k eq "nf"} { set k ng }
                lappend params "$k=$v"
            }
            lappend out [join [concat [list $name] [lrange $w 1 4] [list $model] $params] " "]
            incr ndev
            continue
        }
        lappend out $t
    }
    if {![llength $ports]} { error "netlist $src: no .subckt $cell line" }
    if {$ndev == 0} { error "netlist $src: no kit MOS devices found" }
    set f [open $dst w]
    puts $f "* simulation copy of $src: kit MOS devices as X-lines (written by char/lib/sim.tcl)"
    puts $f [join $out \n]
    close $f
    return $ports
}

# PWL text for a full-swing signal. events: list of {t50 slew value}; slew is the 20-80 %
# time (the kit Liberty's slew thresholds), so the 0-100 % ramp lasts slew/0.6.
proc ::ditap::sim::pwl {v0 vdd events} {
    set pts [list 0 [expr {$v0 ? $vdd : 0.0}]]
    set cur $v0
    foreach e $events {
        lassign $e t50 slew val
        if {$val == $cur} continue
        set r [expr {$slew / 0.6}]
        set ta [expr {$t50 - $r / 2.0}]
        set tb [expr {$t50 + $r / 2.0}]
        if {$ta <= [lindex $pts end-1]} { error "pwl: event at $t50 overlaps the previous one" }
        lappend pts $ta [expr {$cur ? $vdd : 0.0}] $tb [expr {$val ? $vdd : 0.0}]
        set cur $val
    }
    set s {}
    foreach {t v} $pts { append s [format " %.6gn %.6g" [expr {$t * 1e9}] $v] }
    return "PWL($s)"
}

# Write one deck. c: corner dict (section vdd temp); opts: dict with keys
# clk d load tstop title [abstol] [save] [maxstep]. Times in seconds. The transient uses a
# 5 ps largest step (ngspice 45 stopped with "timestep too small" at some PWL corners
# with a 2 ps largest step on this cell).
proc ::ditap::sim::deck {dir c cell opts} {
    variable kitdir; variable cellnet; variable cellports; variable tstops
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "osdi $kitdir/libs.tech/ngspice/osdi/psp103.osdi"
    puts $f "osdi $kitdir/libs.tech/ngspice/osdi/psp103_nqs.osdi"
    close $f
    set nodes {}
    foreach p $cellports {
        switch -- [string toupper $p] {
            VDD { lappend nodes vdd } VSS { lappend nodes vss }
            default { lappend nodes [string tolower $p] }
        }
    }
    set d "* [dict get $opts title]\n"
    append d ".lib $kitdir/libs.tech/ngspice/models/cornerMOSlv.lib [dict get $c section]\n"
    append d ".include $cellnet\n"
    append d ".temp [dict get $c temp]\n"
    set ot ""
    if {[dict exists $opts abstol]} { set ot " abstol=[dict get $opts abstol]" }
    append d ".option reltol=1e-4 method=gear$ot\n"
    append d "VDD vdd 0 [dict get $c vdd]\nVSS vss 0 0\n"
    append d "VCLK clk 0 [dict get $opts clk]\n"
    append d "VD d 0 [dict get $opts d]\n"
    append d "X1 $nodes $cell\n"
    append d "CL q_n 0 [dict get $opts load]\n"
    set ms 5e-12
    if {[dict exists $opts maxstep]} { set ms [dict get $opts maxstep] }
    append d [format ".tran %.6gp %.6gn 0 %.6gp\n" [expr {$ms*1e12}] [expr {[dict get $opts tstop]*1e9}] [expr {$ms*1e12}]]
    set save "v(q_n) v(clk) v(d) i(VDD) i(VCLK) i(VD)"
    if {[dict exists $opts save]} { set save [dict get $opts save] }
    append d ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append d "wrdata wave.dat $save\nquit 0\n.endc\n.end\n"
    set f [open [file join $dir deck.sp] w]; puts -nonewline $f $d; close $f
    set tstops($dir) [dict get $opts tstop]
}

# Run ngspice in $dir (inside a coroutine); returns the waveform dict.
proc ::ditap::sim::run {dir} {
    ::ditap::pool::acquire
    file delete -force [file join $dir wave.dat]
    set co [info coroutine]
    set cmd [list sh -c "cd '$dir' && exec ngspice -b deck.sp > ngspice.out 2>&1"]
    set p [open |$cmd r]
    fconfigure $p -blocking 0
    fileevent $p readable [list $co]
    while 1 {
        yield
        read $p
        if {[eof $p]} break
    }
    fconfigure $p -blocking 1
    set rc [catch {close $p} err]
    ::ditap::pool::release
    if {$rc} { error "ngspice failed in $dir: $err" }
    set f [open [file join $dir ngspice.out] r]; set log [read $f]; close $f
    if {[regexp -line {^.*(aborted|Timestep too small|[Ee]rror).*$} $log line]} { error "ngspice in $dir: $line" }
    set w [read_wave [file join $dir wave.dat]]
    variable tstops
    if {[lindex [dict get $w t] end] < $tstops($dir) - 1e-13} { error "ngspice in $dir stopped at [lindex [dict get $w t] end] s, before [set tstops($dir)] s" }
    return $w
}

proc ::ditap::sim::read_wave {file} {
    if {![file exists $file]} { error "no waveform $file (ngspice did not finish the run)" }
    set f [open $file r]; set text [read $f]; close $f
    set nl [string first \n $text]
    if {$nl < 0} { error "$file: no data" }
    set head [regexp -all -inline {\S+} [string range $text 0 $nl]]
    set body [string range $text [expr {$nl+1}] end]
    if {[regexp {[^-+0-9.eE \t\n]} $body bad]} { error "$file: unparsed character '$bad' in the data" }
    set names {}
    foreach h $head { lappend names [string tolower $h] }
    set cols [llength $names]
    for {set i 0} {$i < $cols} {incr i} { set c($i) {} }
    foreach l [split [string trim $body] \n] {
        if {[llength $l] != $cols} { error "$file: unparsed line '$l'" }
        set i 0
        foreach x $l { lappend c($i) $x; incr i }
    }
    set wave [dict create]
    set i 0
    foreach n $names {
        switch -glob -- $n {
            time { dict set wave t $c($i) }
            v(q_n) { dict set wave qn $c($i) }
            v(clk) { dict set wave clk $c($i) }
            v(d) { dict set wave d $c($i) }
            i(vdd) - vdd#branch { dict set wave ivdd $c($i) }
            i(vclk) - vclk#branch { dict set wave iclk $c($i) }
            i(vd) - vd#branch { dict set wave id $c($i) }
        }
        incr i
    }
    foreach k {t qn} {
        if {![dict exists $wave $k]} { error "$file: no column for $k (header: $head)" }
    }
    set t [dict get $wave t]
    if {[llength $t] < 10} { error "$file: too few points" }
    foreach k [dict keys $wave] {
        foreach x [lrange [dict get $wave $k] 0 2] { if {![string is double -strict $x]} { error "$file: not a number '$x' in $k" } }
    }
    return $wave
}

# ---- measures on sampled waveforms (t ascending) ----

# index of the last sample with t <= tx (binary search)
proc ::ditap::sim::idx {t tx} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {$tx <= [lindex $t 0]} { return 0 }
    if {$tx >= [lindex $t $hi]} { return $hi }
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $tx} { set lo $m } else { set hi $m }
    }
    return $lo
}

proc ::ditap::sim::at {t v tx} {
    set i [idx $t $tx]
    if {$i >= [llength $t] - 1} { return [lindex $v end] }
    set t0 [lindex $t $i]; set t1 [lindex $t [expr {$i+1}]]
    set v0 [lindex $v $i]; set v1 [lindex $v [expr {$i+1}]]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($tx - $t0) / ($t1 - $t0)}]
}

# first crossing of level in direction rise|fall at or after t0 (and before t1 if given);
# "" if none.
proc ::ditap::sim::cross {t v level dir t0 {t1 ""}} {
    set n [llength $t]
    set i [idx $t $t0]
    for {} {$i < $n - 1} {incr i} {
        set ta [lindex $t $i]; set tb [lindex $t [expr {$i+1}]]
        if {$t1 ne "" && $ta > $t1} { return "" }
        set va [lindex $v $i]; set vb [lindex $v [expr {$i+1}]]
        if {$dir eq "rise"} { set hit [expr {$va < $level && $vb >= $level}] } else { set hit [expr {$va > $level && $vb <= $level}] }
        if {$hit} {
            set tx [expr {$ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}]
            if {$tx < $t0} continue
            if {$t1 ne "" && $tx > $t1} { return "" }
            return $tx
        }
    }
    return ""
}

proc ::ditap::sim::count_cross {t v level t0 t1} {
    set n 0
    set i [idx $t $t0]
    set last [llength $t]
    for {} {$i < $last - 1} {incr i} {
        set ta [lindex $t $i]
        if {$ta > $t1} break
        set va [lindex $v $i]; set vb [lindex $v [expr {$i+1}]]
        if {($va - $level) * ($vb - $level) < 0 || ($vb == $level && $va != $level)} { incr n }
    }
    return $n
}

# integral of v over [t0, t1] (trapezoid; partial segments interpolated)
proc ::ditap::sim::integ {t v t0 t1} {
    set s 0.0
    set i [idx $t $t0]
    set n [llength $t]
    set pa $t0; set va [at $t $v $t0]
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
        set tj [lindex $t $j]
        if {$tj >= $t1} break
        if {$tj <= $pa} continue
        set vj [lindex $v $j]
        set s [expr {$s + 0.5 * ($va + $vj) * ($tj - $pa)}]
        set pa $tj; set va $vj
    }
    set vb [at $t $v $t1]
    set s [expr {$s + 0.5 * ($va + $vb) * ($t1 - $pa)}]
    return $s
}

# greatest (which = max) or least (which = min) sample of v over [t0, t1], the value at t0
# included
proc ::ditap::sim::vext {t v t0 t1 which} {
    set m [at $t $v $t0]
    set n [llength $t]
    for {set i [idx $t $t0]} {$i < $n} {incr i} {
        if {[lindex $t $i] > $t1} break
        if {[lindex $t $i] >= $t0} { set m [expr "$which\($m, [lindex $v $i]\)"] }
    }
    return $m
}
proc ::ditap::sim::vmax {t v t0 t1} { return [vext $t $v $t0 $t1 max] }
proc ::ditap::sim::vmin {t v t0 t1} { return [vext $t $v $t0 $t1 min] }
