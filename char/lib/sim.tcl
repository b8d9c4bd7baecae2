# DITAP characterisation: netlist conversion, ngspice sessions, waveform measures.
# Sourced by char/char.tcl (Tcl 8.6: the benches run as coroutines).
#
# A session is one ngspice process in pipe mode (`ngspice -p`) on one base deck: the deck
# holds the cell, its supplies, one PWL source per driven input, DC sources for tied pins and
# one capacitor per output. Each run of the session sets the sources and loads with
# `alter`, runs `tran`, writes the waveform with `wrdata` and frees it; so the kit's model
# library is parsed once per session instead of once per run. A session holds one slot of
# the pool for its life: at most $pool::max ngspice processes at a time, one thread each
# (the run folder's .spiceinit sets num_threads=1).
#
# Solver settings of every run (stated in the Liberty header): .option reltol=1e-4 trtol=1
# method=gear; largest time step 50 ps unless a bench gives another. trtol=1 (ngspice's
# default is 7) keeps the truncation error small where the step is large: on dfpt_tspc_1 at
# tt a CLK->Q_N delay with the 50 ps largest step was 0.8 % from the one with a 2 ps step
# (2026-12-17), where the default trtol gave 4 %.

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
    variable maxstep 50e-12
    variable nsess 0
    variable S;       array set S {}      ;# open sessions: id -> dict
    # progress: runs done and planned, per key (cell and corner); printed every $pstep runs
    variable done;    array set done {}
    variable planned; array set planned {}
    variable pstep 50
    variable plabel "char.tcl"
}

# Convert a CDL or extracted netlist into one ngspice can simulate with the kit's models:
# the kit's MOS devices are subcircuits, so M-lines become X-lines, and parameter names
# are written in lower case (W= L= -> w= l=; NF= -> ng=). Continuation lines are joined.
# Every subcircuit of the file is kept (the kit's CDL holds the whole library). Returns
# the port list of the subcircuit named $cell.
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
    set incell 0
    foreach l $lines {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} { lappend out $l; continue }
        # an inline comment: " $ ..." (Magic marks floating capacitors so)
        regsub {\s+\$.*$} $t "" t
        set w [regexp -all -inline {\S+} $t]
        set first [string tolower [string index $t 0]]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt"} {
            set incell [expr {[lindex $w 1] eq $cell}]
            if {$incell} { set ports [lrange $w 2 end] }
            lappend out $t
            continue
        }
        if {$kw eq ".ends"} { set incell 0; lappend out $t; continue }
        if {$kw eq ".option" || $kw eq ".options"} {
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
            if {$incell && ![string match "sg13_lv_*" $model]} { error "netlist $src: device $model is not a 1.2 V core device (the DITAP specification, §2)" }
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
            if {$incell} { incr ndev }
            continue
        }
        lappend out $t
    }
    if {![llength $ports]} { error "netlist $src: no .subckt $cell line" }
    if {$ndev == 0} { error "netlist $src: no kit MOS devices found in $cell" }
    set out [canonical $out $cell]
    set f [open $dst w]
    puts $f "* simulation copy of $src: kit MOS devices as X-lines (written by char/lib/sim.tcl)"
    puts $f [join $out \n]
    close $f
    return $ports
}

# Canonical order of the cell's subcircuit body: Magic writes the same devices and
# capacitors in another order from one extraction to the next (its hash order), and the
# order changes ngspice's node numbering and so the last digits of every result (about
# 0.1 %, seen on dfpt_tspc_1, 2026-12-17). Here devices keep their lines but are sorted by
# their text after the name, and two-terminal capacitors and resistors get their terminals
# in alphabetical order, are sorted, and are renamed C0, C1 ... (R0 ...) in that order; so
# the same extraction always gives the same simulation input.
proc ::ditap::sim::canonical {lines cell} {
    set out {}; set body {}; set in 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt" && [lindex $w 1] eq $cell} { set in 1; lappend out $l; continue }
        if {$in && $kw eq ".ends"} {
            set dev {}; set pas {}; set other {}
            foreach b $body {
                set bw [regexp -all -inline {\S+} $b]
                set f [string tolower [string index [lindex $bw 0] 0]]
                if {$f eq "x"} {
                    lappend dev [list [lrange $bw 1 end] [lindex $bw 0]]
                } elseif {($f eq "c" || $f eq "r") && [llength $bw] == 4} {
                    lassign [lrange $bw 1 2] a z
                    if {[string compare $a $z] > 0} { set t $a; set a $z; set z $t }
                    lappend pas [list $f $a $z [lindex $bw 3]]
                } else {
                    lappend other $b
                }
            }
            foreach d [lsort -index 0 $dev] { lappend out [join [concat [lindex $d 1] [lindex $d 0]] " "] }
            set n(c) 0; set n(r) 0
            foreach p [lsort $pas] {
                lassign $p f a z v
                lappend out "[string toupper $f][incr n($f) 0] $a $z $v"
                incr n($f)
            }
            foreach o $other { lappend out $o }
            lappend out $l
            set in 0; set body {}
            continue
        }
        if {$in} {
            if {[string trim $l] eq "" || [string index [string trim $l] 0] eq "*"} continue
            lappend body $l
        } else {
            lappend out $l
        }
    }
    return $out
}

# Points of a full-swing PWL waveform: events are {t50 slew value}; the slew is the 20-80 %
# time (the kit Liberty's slew thresholds), so the 0-100 % ramp lasts slew/0.6. Returns a
# flat list t v t v ... (seconds, volts).
proc ::ditap::sim::pwl_points {v0 vdd events} {
    set pts [list 0.0 [expr {$v0 ? $vdd : 0.0}]]
    set cur $v0
    foreach e [lsort -real -index 0 $events] {
        lassign $e t50 slew val
        if {$val == $cur} continue
        set r [expr {$slew / 0.6}]
        set ta [expr {$t50 - $r / 2.0}]
        set tb [expr {$t50 + $r / 2.0}]
        if {$ta <= [lindex $pts end-1]} { error "pwl: event at $t50 s overlaps the previous one" }
        lappend pts $ta [expr {$cur ? $vdd : 0.0}] $tb [expr {$val ? $vdd : 0.0}]
        set cur $val
    }
    return $pts
}

# ---- sessions --------------------------------------------------------------------------
# spec: dict with
#   title    one line
#   drive    list of input pins driven by PWL sources (e.g. {CLK D})
#   ties     dict pin -> 0|1 (DC sources)
#   outputs  list of output pins (each gets a capacitor C_<pin> to ground)
# Node names: the pin name in lower case; supplies vdd and vss (0 V). Sources are named
# V<pin> (lower case), so i(v<pin>) is the pin's source current; i(vdd) the supply's.
proc ::ditap::sim::session_open {dir c cell spec} {
    variable kitdir; variable cellnet; variable cellports; variable nsess
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "osdi $kitdir/libs.tech/ngspice/osdi/psp103.osdi"
    puts $f "osdi $kitdir/libs.tech/ngspice/osdi/psp103_nqs.osdi"
    close $f
    set vdd [dict get $c vdd]
    set nodes {}
    set known [concat [dict get $spec drive] [dict keys [dict get $spec ties]] [dict get $spec outputs] {VDD VSS}]
    foreach p $cellports {
        set P [string toupper $p]
        if {[lsearch -exact [string toupper $known] $P] < 0} { error "port $p of $cell is neither driven, tied, an output nor a supply" }
        lappend nodes [string tolower $p]
    }
    set d "* [dict get $spec title]\n"
    append d ".lib $kitdir/libs.tech/ngspice/models/cornerMOSlv.lib [dict get $c section]\n"
    append d ".include $cellnet\n"
    append d ".temp [dict get $c temp]\n"
    append d ".option reltol=1e-4 trtol=1 method=gear\n"
    append d "Vvdd vdd 0 $vdd\nVvss vss 0 0\n"
    foreach p [dict get $spec drive] { append d "V[string tolower $p] [string tolower $p] 0 PWL(0 0 1 0)\n" }
    dict for {p v} [dict get $spec ties] { append d "V[string tolower $p] [string tolower $p] 0 [expr {$v ? $vdd : 0}]\n" }
    foreach p [dict get $spec outputs] { append d "C_[string tolower $p] [string tolower $p] 0 1e-15\n" }
    append d "X1 $nodes $cell\n.end\n"
    set fd [open [file join $dir deck.sp] w]; puts -nonewline $fd $d; close $fd
    ::ditap::pool::acquire
    set ch [open [list |sh -c "cd '$dir' && exec ngspice -p 2>&1"] r+]
    fconfigure $ch -buffering line -blocking 0
    set id s[incr nsess]
    variable S
    set S($id) [dict create ch $ch dir $dir n 0 spec $spec vdd $vdd]
    fileevent $ch readable [list [info coroutine]]
    puts $ch "source deck.sp\nset wr_singlescale\nset wr_vecnames\necho @@END@@ 0"
    if {[catch {session_wait $id 0} lines]} {
        session_close $id
        error "ngspice session in $dir did not start: $lines"
    }
    foreach l $lines {
        if {[regexp -nocase {error|not found|unknown} $l]} { session_close $id; error "ngspice session in $dir: $l" }
    }
    return $id
}

proc ::ditap::sim::session_wait {id n} {
    variable S
    set ch [dict get $S($id) ch]
    set lines {}
    while 1 {
        while {[gets $ch l] >= 0} {
            if {$l eq "@@END@@ $n" || [string match "*-> @@END@@ $n" $l] || [string match "@@END@@ $n" [string trim $l]]} { return $lines }
            lappend lines $l
        }
        if {[eof $ch]} { error "ngspice ended: [join [lrange $lines end-5 end] { | }]" }
        yield
    }
}

proc ::ditap::sim::session_close {id} {
    variable S
    if {![info exists S($id)]} return
    set ch [dict get $S($id) ch]
    unset S($id)
    catch {fileevent $ch readable {}}
    catch {puts $ch "quit"}
    catch {fconfigure $ch -blocking 1}
    catch {close $ch}
    ::ditap::pool::release
}

# One run. set: dict with
#   pwl    dict pin -> {v0 events} (events as pwl_points takes them)
#   loads  dict output pin -> capacitance (pF)
#   tstop  seconds; maxstep (optional, seconds); save (optional list of vectors)
# Returns the waveform dict (see read_wave). Any ngspice error, a stop before tstop or an
# unreadable waveform is an error, never a value.
proc ::ditap::sim::session_run {id set} {
    variable maxstep; variable S
    set s $S($id)
    set ch [dict get $s ch]
    set vdd [dict get $s vdd]
    set n [expr {[dict get $s n] + 1}]
    dict set S($id) n $n
    set cmd ""
    dict for {p w} [dict get $set pwl] {
        lassign $w v0 ev
        set pts {}
        foreach x [pwl_points $v0 $vdd $ev] { lappend pts [format %.9g $x] }
        append cmd "alter @v[string tolower $p]\[pwl\] = \[ [join $pts { }] \]\n"
    }
    if {[dict exists $set loads]} {
        dict for {p cl} [dict get $set loads] { append cmd "alter c_[string tolower $p] = [format %.9g [expr {$cl * 1e-12}]]\n" }
    }
    set ms $maxstep
    if {[dict exists $set maxstep]} { set ms [dict get $set maxstep] }
    set tstop [dict get $set tstop]
    append cmd [format "tran %.6g %.9g 0 %.6g\n" $ms $tstop $ms]
    set save {}
    foreach p [dict get $s spec outputs] { lappend save "v([string tolower $p])" }
    foreach p [dict get $s spec drive] { lappend save "v([string tolower $p])" "i(v[string tolower $p])" }
    lappend save "i(vvdd)"
    if {[dict exists $set save]} { set save [dict get $set save] }
    set wf [file join [dict get $s dir] wave$n.dat]
    file delete -force $wf
    append cmd "wrdata wave$n.dat [join $save { }]\ndestroy all\necho @@END@@ $n"
    puts $ch $cmd
    set lines [session_wait $id $n]
    foreach l $lines {
        if {[regexp -nocase {error|timestep too small|aborted|singular|not found} $l]} { error "ngspice in [dict get $s dir], run $n: $l" }
    }
    set w [read_wave $wf]
    file delete -force $wf
    # the stop time as sent (9 digits) against the last time as written (9 digits): a
    # relative 1e-8 is the rounding of the two, far below any stop before the end
    set tsent [format %.9g $tstop]
    if {[lindex [dict get $w t] end] < $tsent - max(1e-13, 1e-8 * $tsent)} { error "ngspice in [dict get $s dir], run $n stopped at [lindex [dict get $w t] end] s, before $tsent s" }
    progress [dict get $set key]
    return $w
}

# progress KEY: one more run done for KEY ("cell corner"); a line every $pstep runs and at
# the last planned one.
proc ::ditap::sim::progress {key} {
    variable done; variable planned; variable pstep; variable plabel
    if {![info exists done($key)]} { set done($key) 0 }
    incr done($key)
    set p [expr {[info exists planned($key)] ? $planned($key) : "?"}]
    if {$done($key) % $pstep == 0 || $done($key) == $p} {
        puts stdout "$plabel: $key: $done($key) of $p ngspice runs done"
        flush stdout
    }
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
        if {$n eq "time"} {
            dict set wave t $c($i)
        } elseif {[regexp {^v\((.*)\)$} $n -> x]} {
            dict set wave v:$x $c($i)
        } elseif {[regexp {^i\(v(.*)\)$} $n -> x] || [regexp {^v(.*)#branch$} $n -> x]} {
            dict set wave i:$x $c($i)
        } else {
            error "$file: unknown column $n"
        }
        incr i
    }
    if {![dict exists $wave t]} { error "$file: no time column (header: $head)" }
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

# greatest (which = max) or least (which = min) sample of v over [t0, t1], the values at
# t0 and t1 included
proc ::ditap::sim::vext {t v t0 t1 which} {
    set m [at $t $v $t0]
    set m [expr "$which\($m, [at $t $v $t1]\)"]
    set n [llength $t]
    for {set i [idx $t $t0]} {$i < $n} {incr i} {
        if {[lindex $t $i] > $t1} break
        if {[lindex $t $i] >= $t0} { set m [expr "$which\($m, [lindex $v $i]\)"] }
    }
    return $m
}
proc ::ditap::sim::vmax {t v t0 t1} { return [vext $t $v $t0 $t1 max] }
proc ::ditap::sim::vmin {t v t0 t1} { return [vext $t $v $t0 $t1 min] }
