#!/usr/bin/env tclsh
# C4 verdict (the DITAP specification, §10 C4): the one parser of the C4 outputs.
# Reads, for every corner of the corner table, <run>/<corner>/: stim.txt (the stimulus and
# its sample list), deck.rc, analog.rc and analog.out (ngspice), digital.rc and digital.out
# (the Verilog bench); and <run>/compile.rc (iverilog). Compares, at every sample, the
# analog output with the model's output, and the analog inputs with the model's inputs.
# An analog level below 0.2 VDD is 0, above 0.8 VDD is 1, in between undecided (a failure);
# a level below -0.2 VDD or above 1.2 VDD is not plausible (a failure).
# Prints one line a corner and the verdict line 'C4 PASS' or 'C4 FAIL: ...'; exits 0 or 1.
# Usage: tclsh compare.tcl <run-dir>
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] stimread.tcl]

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
# one, the log's last line.
proc rc_ok {path what {log ""}} {
    set s [string trim [slurp $path]]
    if {$s ne "0"} {
        set why ""
        if {$log ne "" && [file isfile $log]} {
            set last ""
            foreach l [split [slurp $log] "\n"] { if {[string trim $l] ne ""} { set last [string trim $l] } }
            if {$last ne ""} { set why " ($last)" }
        }
        error "$what exited with '$s'$why"
    }
}

# C4SAMPLE lines of one bench: dict k -> {q clk d}; checks C4END against n.
proc read_samples {path n kind} {
    set got [dict create]
    set endn ""
    set threads ""
    foreach l [split [slurp $path] "\n"] {
        set l [string trim $l]
        if {[string match "C4SAMPLE*" $l]} {
            set tok [regexp -all -inline {\S+} $l]
            if {[llength $tok] != 5 || ![string is integer -strict [lindex $tok 1]]} {
                error "$kind line not parsed: '$l'"
            }
            set k [lindex $tok 1]
            if {[dict exists $got $k]} { error "$kind sample $k twice" }
            set v [lrange $tok 2 4]
            foreach x $v {
                if {$kind eq "analog" && ![string is double -strict $x]} { error "$kind sample $k not a number: '$l'" }
                if {$kind eq "digital" && ![regexp {^[01xzXZ]$} $x]} { error "$kind sample $k not a logic value: '$l'" }
            }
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

proc corner_check {run c} {
    set dir [file join $run $c]
    set h [c4_read_stim [file join $dir stim.txt]]
    set vdd [dict get $h vdd]
    set n [dict get $h samples]
    if {$n < $::c4_min_samples} { error "$n samples, fewer than the least $::c4_min_samples" }
    rc_ok [file join $dir deck.rc] "deck writer" [file join $dir deck.log]
    rc_ok [file join $dir analog.rc] "ngspice"
    rc_ok [file join $dir digital.rc] "vvp"
    set a [read_samples [file join $dir analog.out] $n analog]
    set d [read_samples [file join $dir digital.out] $n digital]
    set bad {}
    set ndiff 0
    set nund 0
    set seen {}
    set worst ""
    foreach s [dict get $h sample_list] {
        lassign $s k t e cyc
        if {![dict exists $a $k] || ![dict exists $d $k]} { error "sample $k missing" }
        lassign [dict get $a $k] aq ac ad
        lassign [dict get $d $k] dq dc dd
        set lq [level $aq $vdd]
        set lc [level $ac $vdd]
        set ld [level $ad $vdd]
        if {$dq ni {0 1}} {
            lappend bad "sample $k ($e $cyc): model output '$dq'"
            incr ndiff
            continue
        }
        lappend seen $dq
        # Distance of the analog output from the rail the model gives, as a fraction of VDD.
        set m [expr {($dq == 1 ? $vdd - $aq : $aq) / $vdd}]
        if {$worst eq "" || $m > [lindex $worst 1]} { set worst [list $k $m $aq $e] }
        foreach {name lv av dv} [list output $lq $aq $dq CLK $lc $ac $dc D $ld $ad $dd] {
            if {$lv eq "p"} {
                lappend bad "sample $k ($e $cyc): analog $name $av V not plausible"
                incr nund
            } elseif {$lv eq "u"} {
                lappend bad "sample $k ($e $cyc): analog $name $av V undecided"
                incr nund
            } elseif {$lv ne $dv} {
                lappend bad "sample $k ($e $cyc): analog $name $lv ($av V), model $dv"
                incr ndiff
            }
        }
    }
    if {[lsort -unique $seen] ne {0 1}} {
        lappend bad "the model output does not take both values over the samples"
    }
    set line [format "C4 %s: %d samples compared, %d differ, %d undecided or not plausible; worst sample %d (%s): %.4g V, %.1f %% of VDD from the model's rail" \
                  $c $n $ndiff $nund [lindex $worst 0] [lindex $worst 3] [lindex $worst 2] [expr {100.0 * [lindex $worst 1]}]]
    return [list $line $bad]
}

proc main {argv} {
    if {[llength $argv] != 1} { error "usage: compare.tcl <run-dir>" }
    set run [lindex $argv 0]
    set fails {}
    if {[catch {rc_ok [file join $run compile.rc] "iverilog" [file join $run compile.log]} e]} { lappend fails "model: $e" }
    set corners [c4_corners]
    foreach row $corners {
        set c [lindex $row 0]
        if {[catch {corner_check $run $c} r]} {
            puts "C4 $c: FAIL: $r"
            lappend fails "$c: $r"
            continue
        }
        lassign $r line bad
        puts $line
        set i 0
        foreach b $bad {
            if {[incr i] > 10} { puts "C4 $c:   ... [expr {[llength $bad] - 10}] more"; break }
            puts "C4 $c:   $b"
        }
        if {[llength $bad]} { lappend fails "$c: [llength $bad] failed samples" }
    }
    set cs {}
    foreach row $corners { lappend cs [lindex $row 0] }
    foreach need {tt ss} {
        if {$need ni $cs} { lappend fails "corner $need of §10 C4 is not run" }
    }
    if {[llength $fails]} {
        puts "C4 FAIL: [join $fails {; }]"
        return 1
    }
    puts "C4 PASS ($cs: every compared bit equal)"
    return 0
}

if {[catch {main $argv} r]} { puts "C4 FAIL: $r"; exit 1 }
exit $r
