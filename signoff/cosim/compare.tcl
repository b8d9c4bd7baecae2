#!/usr/bin/env tclsh
# C4 verdict (the DITAP specification, §10 C4): the one parser of the C4 outputs.
# Reads <run>/benches.txt (written by c4.sh: the cell, its output pin, and one line
# 'bench <name> <file>' for each Verilog file run: 'model', the cell's model source, and
# one or more benches named 'view...', the library's Verilog view); for each bench
# <run>/<name>.v (the text compiled), <name>.compile.rc and .log (iverilog); and, for every
# corner of the corner table, <run>/<corner>/: stim.rc, stim.log and stim.txt (the
# stimulus, its active clock edge and its sample list), deck.rc, analog.rc and analog.out
# (ngspice), and for each bench <name>.rc and <name>.out (the Verilog bench).
# Judged:
#  - ngspice: every sampled level decided (below 0.2 VDD is 0, above 0.8 VDD is 1, in
#    between undecided; below -0.2 VDD or above 1.2 VDD not plausible), and the output
#    unchanged after the inactive clock edge (the cell captures at the active edge that its
#    characterisation data states, and at no other);
#  - each bench, at every sample: its output, CLK and D equal to the ngspice levels (every
#    compared bit equal), its output never x and taking both values over the samples;
#  - each bench's specify block against the stimulus (Icarus Verilog does not evaluate
#    timing checks, and the bits are compared at fixed times): the clock-to-output paths on
#    the active edge, every path delay shorter than the time from an edge to its sample,
#    setup no longer than the time from a D change to the next active edge, hold no longer
#    than the time from an active edge to the D change, a width check no longer than half
#    a period, a period check no longer than the period; no output change at a sample time;
#  - each bench's compiled text equal to its file as it is now (a run on another text of
#    the file is stale).
# Prints one line per corner and bench, the verdict line 'C4 PASS' or 'C4 FAIL: ...', and
# after a FAIL one indented line per failed sample: corner, bench, sample, time, cycle and
# edge, the pin, the expected bit (the Verilog bench) and the one got (ngspice, with its
# level). Exits 0 or 1.
# Usage: tclsh compare.tcl <run-dir>
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] stimread.tcl]
source [file join [file dirname [info script]] specify.tcl]

set ::lo 0.2
set ::hi 0.8
set ::plaus 0.2

proc slurp {path} {
    if {![file isfile $path]} { error "[file tail $path] missing" }
    set f [open $path r]
    set s [read $f]
    close $f
    return $s
}

# An exit-code file must hold 0; else the error names the step and, where its log holds
# one, the log's first error line (a line with 'error'), or else its last line.
proc rc_ok {path what {log ""}} {
    set s [string trim [slurp $path]]
    if {$s ne "0"} {
        set why ""
        if {$log ne "" && [file isfile $log]} {
            set last ""
            set err ""
            foreach l [split [slurp $log] "\n"] {
                set l [string trim $l]
                if {$l eq ""} { continue }
                set last $l
                if {$err eq "" && [regexp -nocase {error} $l]} { set err $l }
            }
            if {$err ne ""} { set why " ($err)" } elseif {$last ne ""} { set why " ($last)" }
        }
        error "$what exited with '$s'$why"
    }
}

# C4SAMPLE lines of one bench: dict k -> {q clk d} (analog) or {q clk d tq} (Verilog
# bench, tq: time of the output's last change, ns); checks C4END against n.
proc read_samples {path n kind} {
    set got [dict create]
    set endn ""
    set threads ""
    set ntok [expr {$kind eq "analog" ? 5 : 6}]
    foreach l [split [slurp $path] "\n"] {
        set l [string trim $l]
        if {[string match "C4SAMPLE*" $l]} {
            set tok [regexp -all -inline {\S+} $l]
            if {[llength $tok] != $ntok || ![string is integer -strict [lindex $tok 1]]} {
                error "$kind line not parsed: '$l'"
            }
            set k [lindex $tok 1]
            if {[dict exists $got $k]} { error "$kind sample $k twice" }
            set v [lrange $tok 2 end]
            foreach x [lrange $v 0 2] {
                if {$kind eq "analog" && ![string is double -strict $x]} { error "$kind sample $k not a number: '$l'" }
                if {$kind ne "analog" && ![regexp {^[01xzXZ]$} $x]} { error "$kind sample $k not a logic value: '$l'" }
            }
            if {$kind ne "analog" && ![string is double -strict [lindex $v 3]]} { error "$kind sample $k: output change time not a number: '$l'" }
            dict set got $k $v
        } elseif {[regexp {^C4END (\d+)$} $l -> e]} {
            set endn $e
        } elseif {[regexp {^C4THREADS (\S+)$} $l -> th]} {
            set threads $th
        } elseif {[string match "C4*" $l]} {
            error "$kind line not parsed: '$l'"
        }
    }
    if {$endn eq ""} { error "$kind output has no end line (run did not finish)" }
    if {$endn != $n} { error "$kind output ends after $endn samples, $n expected" }
    if {[dict size $got] != $n} { error "$kind output has [dict size $got] samples, $n expected" }
    if {$kind eq "analog" && $threads ne "1"} { error "ngspice ran with num_threads '$threads', 1 expected" }
    return $got
}

# Analog level to bit: 0, 1, "u" (undecided) or "p" (not plausible).
proc level {v vdd} {
    if {$v < -$::plaus * $vdd || $v > (1.0 + $::plaus) * $vdd} { return p }
    if {$v < $::lo * $vdd} { return 0 }
    if {$v > $::hi * $vdd} { return 1 }
    return u
}

proc ns {t} { return [format %.3f $t] }

# "sample 7 at 9.400 ns, cycle 3, after the rise edge"
proc where {s} {
    lassign $s k t e cyc
    return "sample $k at [ns [expr {$t * 1e9}]] ns, cycle $cyc, after the $e edge"
}

# benches.txt: dict cell, output, benches (list of {name file})
proc read_benches {run} {
    set h [dict create benches {}]
    foreach l [split [slurp [file join $run benches.txt]] "\n"] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        if {[regexp {^(cell|output) (\S+)$} $l -> k v]} {
            dict set h $k $v
        } elseif {[regexp {^bench ([a-z][a-z0-9]*) (.+)$} $l -> name path]} {
            foreach b [dict get $h benches] {
                if {[lindex $b 0] eq $name} { error "benches.txt: bench '$name' twice" }
            }
            dict lappend h benches [list $name $path]
        } else {
            error "benches.txt line not parsed: '$l'"
        }
    }
    foreach k {cell output} {
        if {![dict exists $h $k]} { error "benches.txt has no '$k' line" }
    }
    return $h
}

# The specify block of one bench against the stimulus of one corner: list of failures.
proc specify_check {spec h edge out} {
    set p [expr {[dict get $h period_s] * 1e9}]
    set dch [dict get $h d_change_after_edge]
    set smp [dict get $h sample_after_edge]
    set want [expr {$edge eq "rise" ? "posedge" : "negedge"}]
    set tsamp [expr {$smp * $p}]
    set tsetup [expr {(1.0 - $dch) * $p}]
    set thold [expr {$dch * $p}]
    # figures in ns; a limit is met when the figure is within 1e-9 ns of it (the products of
    # the period and its fractions are not exact in binary)
    set eps 1e-9
    set bad {}
    set npath 0
    foreach path [dict get $spec paths] {
        lassign $path pe from to ds
        if {$from ne "CLK" || $to ne $out} { continue }
        if {$pe ne "" && $pe ne $want} {
            lappend bad "specify path ($pe CLK => $out) is not on the active $edge edge"
            continue
        }
        incr npath
        foreach d $ds {
            if {$d >= $tsamp - $eps} {
                lappend bad "specify delay [ns $d] ns of ($pe CLK => $out) is not shorter than the time from an edge to its sample, [ns $tsamp] ns"
            }
        }
    }
    if {$npath == 0} { lappend bad "no specify path from CLK to $out on the active $edge edge" }
    foreach c [dict get $spec checks] {
        lassign $c kind re r de dd lim
        if {$r ne "CLK"} { continue }
        if {$kind in {setuphold setup hold} && $re ne $want} {
            lappend bad "\$$kind ($re CLK, [string trim "$de $dd"]) is not on the active $edge edge"
            continue
        }
        set ev [string trim "$de $dd"]
        switch $kind {
            setuphold { lassign $lim su ho }
            setup     { set su [lindex $lim 0]; set ho "" }
            hold      { set su ""; set ho [lindex $lim 0] }
            width     {
                if {[lindex $lim 0] > 0.5 * $p + $eps} { lappend bad "\$width [ns [lindex $lim 0]] ns is longer than the clock's half period, [ns [expr {0.5 * $p}]] ns" }
                continue
            }
            period    {
                if {[lindex $lim 0] > $p + $eps} { lappend bad "\$period [ns [lindex $lim 0]] ns is longer than the clock period, [ns $p] ns" }
                continue
            }
        }
        if {$su ne "" && $su > $tsetup + $eps} {
            lappend bad "setup [ns $su] ns ($ev) is longer than the stimulus gives, [ns $tsetup] ns from a D change to the next active edge"
        }
        if {$ho ne "" && $ho > $thold + $eps} {
            lappend bad "hold [ns $ho] ns ($ev) is longer than the stimulus gives, [ns $thold] ns from an active edge to the D change"
        }
    }
    return $bad
}

# The ngspice part of one corner: returns {h a lev line nfs bad}: the stimulus header, the
# analog samples, the decided levels (dict k -> {q clk d}), the summary line, the number of
# failed samples and their lines.
proc corner_analog {run c out} {
    set dir [file join $run $c]
    rc_ok [file join $dir stim.rc] "stimulus writer" [file join $dir stim.log]
    set h [c4_read_stim [file join $dir stim.txt]]
    foreach key {edge period_s d_change_after_edge sample_after_edge} {
        if {![dict exists $h $key]} { error "stimulus header has no '$key'" }
    }
    set edge [dict get $h edge]
    if {$edge ni {rise fall}} { error "stimulus edge '$edge' is not rise or fall" }
    set vdd [dict get $h vdd]
    set n [dict get $h samples]
    if {$n < $::c4_min_samples} { error "$n samples, fewer than the least $::c4_min_samples" }
    rc_ok [file join $dir deck.rc] "deck writer" [file join $dir deck.log]
    rc_ok [file join $dir analog.rc] "ngspice"
    set a [read_samples [file join $dir analog.out] $n analog]
    set bad {}
    set nund 0
    set nedge 0
    set lev [dict create]
    set fk [dict create]
    set prev ""
    foreach s [dict get $h sample_list] {
        lassign $s k t e cyc
        if {![dict exists $a $k]} { error "analog sample $k missing" }
        lassign [dict get $a $k] aq ac ad
        set ls {}
        set failed 0
        foreach {name v} [list $out $aq CLK $ac D $ad] {
            set l [level $v $vdd]
            lappend ls $l
            if {$l eq "p"} {
                lappend bad "$c ngspice: [where $s]: $name $v V not plausible"
                set failed 1
            } elseif {$l eq "u"} {
                lappend bad "$c ngspice: [where $s]: $name $v V undecided"
                set failed 1
            }
        }
        incr nund $failed
        if {$failed} { dict set fk $k 1 }
        dict set lev $k $ls
        # after the inactive edge the output keeps the value it took after the active edge
        set lq [lindex $ls 0]
        if {$e ne $edge && $prev ne "" && [lindex $prev 2] eq $edge && [lindex $prev 1] in {0 1} && $lq in {0 1}
            && [lindex $prev 1] ne $lq} {
            lappend bad "$c ngspice: [where $s]: $out changed to $lq ($aq V) after the inactive $e edge (sample [lindex $prev 0], after the active $edge edge, had [lindex $prev 1]); the cell's active edge is $edge"
            incr nedge
            dict set fk $k 1
        }
        set prev [list $k $lq $e]
    }
    set line [format "C4 %s ngspice: %d samples, active edge %s, %d undecided or not plausible, %d output changes after an inactive edge" \
                  $c $n $edge $nund $nedge]
    return [list $h $a $lev $line [dict size $fk] $bad]
}

# One bench at one corner: returns {line nfs bad other}: the summary line, the number of
# failed samples and their lines, the bench's other failures (specify, constant output).
proc corner_bench {run c bench spec h a lev out} {
    set dir [file join $run $c]
    set vdd [dict get $h vdd]
    set n [dict get $h samples]
    set edge [dict get $h edge]
    set bad {}
    set other {}
    set ndiff 0
    if {$spec ne ""} { set other [specify_check $spec $h $edge $out] }
    rc_ok [file join $dir $bench.rc] "vvp"
    set d [read_samples [file join $dir $bench.out] $n $bench]
    set seen {}
    set worst ""
    set least ""
    foreach s [dict get $h sample_list] {
        lassign $s k t e cyc
        if {![dict exists $d $k]} { error "$bench sample $k missing" }
        lassign [dict get $a $k] aq ac ad
        lassign [dict get $lev $k] lq lc ld
        lassign [dict get $d $k] dq dc dd tq
        set ts [expr {$t * 1e9}]
        if {$dq ni {0 1}} {
            lappend bad "$c $bench: [where $s]: $out expected '$dq' ($bench), not a logic level; got $lq (ngspice $aq V)"
            incr ndiff
            continue
        }
        lappend seen $dq
        # Distance of the analog output from the rail the bench gives, as a fraction of VDD.
        set m [expr {($dq == 1 ? $vdd - $aq : $aq) / $vdd}]
        if {$worst eq "" || $m > [lindex $worst 1]} { set worst [list $k $m $aq $e $cyc] }
        # Time from the bench output's last change to this sample.
        set g [expr {$ts - $tq}]
        if {$least eq "" || $g < [lindex $least 1]} { set least [list $k $g] }
        set failed 0
        # the bench writes times to 0.1 ps: a change within 0.5 ps of the sample is at it
        if {$g < 0.0005} {
            lappend bad "$c $bench: [where $s]: $out changed at [ns $tq] ns, not before the sample"
            set failed 1
        }
        foreach {name lv av dv} [list $out $lq $aq $dq CLK $lc $ac $dc D $ld $ad $dd] {
            if {$lv in {0 1} && $lv ne $dv} {
                lappend bad "$c $bench: [where $s]: $name expected $dv ($bench), got $lv (ngspice $av V)"
                set failed 1
            }
        }
        incr ndiff $failed
    }
    if {[lsort -unique $seen] ne {0 1}} {
        lappend other "the $bench output does not take both values over the samples"
    }
    if {$worst eq ""} { set worst {- 0 - - -} }
    if {$least eq ""} { set least {- 0} }
    set line [format "C4 %s %s: %d samples compared, %d differ; worst sample %s (%s %s): %s V, %.1f %% of VDD from the %s's rail; least time from an output change to its sample %s ns (sample %s)" \
                  $c $bench $n $ndiff [lindex $worst 0] [lindex $worst 3] [lindex $worst 4] [lindex $worst 2] \
                  [expr {100.0 * [lindex $worst 1]}] $bench [ns [lindex $least 1]] [lindex $least 0]]
    if {$spec ne ""} {
        set ds {}
        foreach path [dict get $spec paths] { lappend ds [join [lmap x [lindex $path 3] {ns $x}] /] }
        append line "; specify delays [join $ds {, }] ns"
    }
    return [list $line $ndiff $bad $other]
}

proc main {argv} {
    if {[llength $argv] != 1} { error "usage: compare.tcl <run-dir>" }
    set run [lindex $argv 0]
    set fails {}
    set details {}
    set bh [read_benches $run]
    set cell [dict get $bh cell]
    set out [dict get $bh output]
    set names {}
    foreach b [dict get $bh benches] { lappend names [lindex $b 0] }
    if {"model" ni $names} { lappend fails "no bench 'model': C4 runs the cell's Verilog model" }
    if {![llength [lsearch -all -glob $names view*]]} { lappend fails "no bench 'view': C4 runs the library's Verilog view" }
    # each bench: compiled, its text current, its specify block read
    set live {}
    set specs [dict create]
    foreach b [dict get $bh benches] {
        lassign $b name path
        if {![file isfile $path]} { lappend fails "$name: $path missing"; continue }
        if {[catch {
            rc_ok [file join $run $name.compile.rc] "iverilog" [file join $run $name.compile.log]
            if {[slurp [file join $run $name.v]] ne [slurp $path]} {
                error "$path differs from the text this run compiled ($name.v): the run is stale"
            }
        } e]} { lappend fails "$name: $e"; continue }
        if {[catch {c4_specify [file join $run $name.v] $cell} sp]} {
            lappend fails "$name: $sp"
            set sp ""
        }
        dict set specs $name $sp
        lappend live $name
    }
    set corners [c4_corners]
    foreach row $corners {
        set c [lindex $row 0]
        if {[catch {corner_analog $run $c $out} r]} {
            puts "C4 $c: FAIL: $r"
            lappend fails "$c: $r"
            continue
        }
        lassign $r h a lev line nfs bad
        puts $line
        if {$nfs} {
            lappend fails "$c ngspice: $nfs failed samples"
            lappend details {*}$bad
        }
        foreach name $live {
            if {[catch {corner_bench $run $c $name [dict get $specs $name] $h $a $lev $out} r]} {
                puts "C4 $c $name: FAIL: $r"
                lappend fails "$c $name: $r"
                continue
            }
            lassign $r line nfs bad other
            puts $line
            if {$nfs} {
                lappend fails "$c $name: $nfs failed samples"
                lappend details {*}$bad
            }
            foreach o $other { lappend fails "$c $name: $o" }
        }
    }
    set cs {}
    foreach row $corners { lappend cs [lindex $row 0] }
    foreach need {tt ss} {
        if {$need ni $cs} { lappend fails "corner $need of §10 C4 is not run" }
    }
    if {[llength $fails]} {
        puts "C4 FAIL: [join $fails {; }]"
        foreach d $details { puts "  $d" }
        return 1
    }
    puts "C4 PASS ($cell: $cs, benches [join $names {, }]: every compared bit equal)"
    return 0
}

if {[catch {main $argv} r]} { puts "C4 FAIL: $r"; exit 1 }
exit $r
