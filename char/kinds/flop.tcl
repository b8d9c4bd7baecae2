# DITAP characterisation benches of the kind "flop": an edge-triggered D flop with one
# clock pin, one data pin, one or more outputs (function IQ: follows the captured D; IQN:
# its complement) and pins held at a constant level (ties). Sourced by char/char.tcl.
#
# The benches speak of the active edge (the clock edge that captures D) and the active
# phase (the clock level after it). `edge rise` (positive-edge flop): the active edge is
# the rising CLK edge, the active phase is CLK high. `edge fall` swaps the clock levels
# (the same benches, clock waveform complemented). `edge both` (dual-edge) is not written
# yet: char.tcl refuses it.
#
# Every bench runs in a coroutine; it opens one ngspice session (char/lib/sim.tcl) and
# returns raw measurements; ::ditap::flop::assemble reduces them into the results file.
# Times inside the benches are in ns unless a name ends in _s (seconds).
#
# Definitions (the Liberty header of char/liberty.tcl repeats them for the user):
#  - thresholds: delay 50 % -> 50 %, transition 20-80 %; input ramps rail to rail over
#    slew/0.6 (the slew is the 20-80 % time);
#  - data histories (bench "hist"): the 14 active edges capture 0 0 1 0 1 1 0 1 0 0 1 1 0 0;
#    each change of the captured value arrives either in the active phase after the previous
#    edge (H) or in the inactive phase before the edge (L), each after a cycle that also
#    changed the output (alternating) or after one that did not (stable): every output
#    direction sees all four histories (H or L, alternating or stable). D moves in the middle
#    of the flat part of its phase;
#  - each flat part of a clock phase lasts F = max(2 ns, 80 ns/pF x load) so that the output
#    and the supply current settle before D moves;
#  - constraints and pulse widths: the output must cross VDD/2 towards the captured value
#    with a delay at most PUSHOUT x the reference delay and then stay on that side of VDD/2
#    until WATCH_AFTER after the end of the ramp of the clock edge that ends the phase after
#    the judged edge; that phase lasts PHASE ns (50 % to 50 %).

namespace eval ::ditap::flop {
    variable BITS    {0 0 1 0 1 1 0 1 0 0 1 1 0 0}
    variable CLASSES {- - H H L - L H L - L - H -}
    variable PUSHOUT 1.10
    variable PHASE 5.0        ;# ns: half of the DITAP specification §12 ref_clk period (10 ns)
    variable WATCH_AFTER 0.5  ;# ns
    variable CONSTR_ITERS 13
    variable MPW_ITERS 12
    variable SLEW_ITERS 10
    variable SLEW_MAX 20.0    ;# ns: the DITAP specification §7, search up to 20 ns
    variable SLEW_GUARD 0.05  ;# CLK max_transition = (1 - SLEW_GUARD) x the limit found
    variable NOM_SLEW 0.100   ;# ns: §12 input transition
    variable NOM_LOAD 0.010   ;# pF: §12 output load
    variable LEAK_T0 10.0     ;# ns: the first leakage window is [10, 20] ns
    variable LEAK_T 81920.0   ;# ns: windows double up to [40.96, 81.92] us
    variable LEAK_SETTLE 0.05 ;# settled: a window mean within 5 % of the next one
    variable F4_TEMP 125.0    ;# C: the DITAP specification §7 (the ss row of §2 is at 125 C)
    variable F4_T0 20.0       ;# ns: the first active edge of the F4 runs
    variable F4_CYCLES 4      ;# captures judged in one F4 run
    variable F4_DMOVE 0.5     ;# ns: D leaves the captured value this long after the clock ramp (hold at the §12 point: 92 ps at most)
    variable F4_PMIN 10.0     ;# ns: the least clock period searched (twice the half §12 ref_clk period)
    variable F4_PMAX 2.0e6    ;# ns: the greatest clock period searched (phases of 1 ms)
    variable F4_ITERS 10      ;# bisection steps on log(P): the interval ends within 1.2 %
    variable F4_STEPS 400     ;# largest time step: half the period / F4_STEPS (at least 50 ps)
    variable F4_GUARD 1.10    ;# the stated lowest clock rate is F4_GUARD x the rate found: the same
                               # bench with ngspice's default tolerance (reltol 1e-3) held at a
                               # clock period up to 3 % shorter than with reltol 1e-4 (dfpt_tspc_1
                               # and dfnt_tspc_1 at ss, 2026-12-18, with a deck written for
                               # that comparison outside the build: no make target reruns it)
    variable ns 1e-9
}

# the benches' settings, written into each results file
proc ::ditap::flop::criteria {} {
    set out {}
    foreach v {PUSHOUT PHASE WATCH_AFTER CONSTR_ITERS MPW_ITERS SLEW_ITERS SLEW_MAX SLEW_GUARD NOM_SLEW NOM_LOAD LEAK_T0 LEAK_T LEAK_SETTLE F4_TEMP F4_T0 F4_CYCLES F4_DMOVE F4_PMIN F4_PMAX F4_ITERS F4_STEPS F4_GUARD} {
        lappend out [string tolower $v] [set ::ditap::flop::$v]
    }
    return $out
}

# ---- cell data -------------------------------------------------------------------------
# cfg: the cell's dict (cells/<cell>/char.tcl): kind flop, edge rise|fall, dynamic 0|1 (1: a
# dynamic flop, which holds data only while its clock runs: F4 is measured), clock, data,
# outputs {pin func ...}, ties {pin 0|1 ...}, footprint, ff {IQ IQN}.
proc ::ditap::flop::check_cfg {cfg ports} {
    foreach k {kind edge dynamic clock data outputs ties footprint ff} {
        if {![dict exists $cfg $k]} { error "cell data has no '$k'" }
    }
    if {[dict get $cfg dynamic] ni {0 1}} { error "flop dynamic '[dict get $cfg dynamic]' (1: holds data only while the clock runs, 0: static)" }
    if {[dict get $cfg edge] ni {rise fall}} { error "flop edge '[dict get $cfg edge]': benches exist for rise and fall only" }
    if {[llength [dict get $cfg outputs]] % 2 || ![llength [dict get $cfg outputs]]} { error "outputs must be pin function pairs" }
    dict for {p f} [dict get $cfg outputs] { if {$f ni {IQ IQN}} { error "output $p: function '$f' (IQ or IQN)" } }
    set want [concat [dict get $cfg clock] [dict get $cfg data] [dict keys [dict get $cfg outputs]] [dict keys [dict get $cfg ties]] VDD VSS]
    if {[lsort [string toupper $want]] ne [lsort [string toupper $ports]]} {
        error "the cell's ports are '$ports'; its data names '$want'"
    }
}

proc ::ditap::flop::spec {cfg title} {
    return [dict create title $title drive [list [dict get $cfg clock] [dict get $cfg data]] \
        ties [dict get $cfg ties] outputs [dict keys [dict get $cfg outputs]]]
}

# value of output function f when the captured bit is b
proc ::ditap::flop::oval {f b} { return [expr {$f eq "IQ" ? $b : 1 - $b}] }

# clock events: list of {t50_ns level} -> pwl events in seconds; the clock level in the
# active phase is 1 for edge rise and 0 for edge fall
proc ::ditap::flop::clock_pwl {cfg edges slew} {
    variable ns
    set pol [expr {[dict get $cfg edge] eq "rise"}]
    set ev {}
    foreach e $edges {
        lassign $e t lvl
        lappend ev [list [expr {$t*$ns}] [expr {$slew*$ns}] [expr {$pol ? $lvl : 1 - $lvl}]]
    }
    return [list [expr {$pol ? 0 : 1}] $ev]
}
proc ::ditap::flop::data_pwl {d0 changes slew} {
    variable ns
    set ev {}
    foreach e $changes { lassign $e t v; lappend ev [list [expr {$t*$ns}] [expr {$slew*$ns}] $v] }
    return [list $d0 $ev]
}

# sampled output of pin p (lower case) from a waveform; times in seconds
proc ::ditap::flop::wv {w p} { return [dict get $w v:[string tolower $p]] }

# ---- the history sequence ------------------------------------------------------------
# Layout at clock slew s (ns), flat time F (ns), D slew sd (ns): times of the active edges,
# the inactive edges, the D changes, and the end.
proc ::ditap::flop::hist_layout {s F sd} {
    variable BITS; variable CLASSES
    set r [expr {$s / 0.6}]
    set rd [expr {$sd / 0.6}]
    set P [expr {2.0 * ($F + $r)}]
    set t0 [expr {1.0 + $r / 2.0}]
    set n [llength $BITS]
    set act {}; set inact {}; set dch {}
    for {set k 0} {$k < $n} {incr k} {
        lappend act [expr {$t0 + $k * $P}]
        lappend inact [expr {$t0 + $k * $P + $P / 2.0}]
    }
    for {set k 1} {$k < $n} {incr k} {
        set c [lindex $CLASSES $k]
        if {$c eq "-"} continue
        set tp [lindex $act [expr {$k-1}]]
        if {$c eq "H"} { set td [expr {$tp + $r/2.0 + $F/2.0}] } else { set td [expr {$tp + $P/2.0 + $r/2.0 + $F/2.0}] }
        lappend dch [list $td [lindex $BITS $k]]
    }
    set tend [expr {[lindex $act end] + $r/2.0 + $F/2.0 - $rd/2.0 - 0.02}]
    return [dict create r $r rd $rd P $P F $F act $act inact $inact dch $dch tend $tend]
}

# One run of the history sequence in session s; ms: the largest time step (s), or "" for
# 1 % of the clock ramp, at least 50 ps. Returns {layout wave}.
proc ::ditap::flop::hist_run {sess cfg s F sd loads key {ms ""}} {
    variable BITS; variable ns
    set L [hist_layout $s $F $sd]
    set edges {}
    foreach a [dict get $L act] i [dict get $L inact] { lappend edges [list $a 1] [list $i 0] }
    # largest time step: 1 % of the clock ramp, at least 50 ps, unless the caller gives one
    # (the long-phase runs of the clock slew limit)
    if {$ms eq ""} { set ms [expr {max(50e-12, [dict get $L r] * $ns / 100.0)}] }
    set w [::ditap::sim::session_run $sess [dict create key $key \
        pwl [dict create [dict get $cfg clock] [clock_pwl $cfg $edges $s] [dict get $cfg data] [data_pwl [lindex $BITS 0] [dict get $L dch] $sd]] \
        loads $loads tstop [expr {[dict get $L tend] * $ns}] maxstep $ms]]
    return [list $L $w]
}

# Events of a history run: one record (a dict) per clock edge from edge 1 on:
#   kind change|hold|inactive, k, state (dict pin -> level at the edge: D and outputs),
#   and per output pin: ok, ok50, dir, delay, tran (change edges, ns); for every edge: E (pJ, VDD
#   supply energy over the window), T (ns, the window), cdir (the clock pin's direction,
#   rise or fall) and q (pC, the charge the clock pin's source gives over its ramp + 1 ns,
#   in the direction of the edge: positive when the pin charges on a rise or discharges on
#   a fall).
# ok is 0 where the output was not at its old value before the edge, did not cross to its
# new value (50 %, and 20 % and 80 % for the transition), or did not hold it until the next
# active edge; ok50 asks the same at VDD/2 only (the right logic value: the clock slew limit).
proc ::ditap::flop::hist_events {cfg L w vdd} {
    variable BITS; variable CLASSES; variable ns
    set t [dict get $w t]
    set h [expr {$vdd / 2.0}]
    set r [dict get $L r]; set rd [dict get $L rd]; set F [dict get $L F]; set P [dict get $L P]
    set pw {}; foreach iv [dict get $w i:vdd] { lappend pw [expr {-$vdd * $iv}] }
    set clk [string tolower [dict get $cfg clock]]
    set ic {}; foreach iv [dict get $w i:$clk] { lappend ic [expr {-$iv}] }
    set pol [expr {[dict get $cfg edge] eq "rise"}]
    # E, T, cdir, q of a clock edge at te (ns) whose clock pin moves in direction cdir: the
    # window from its ramp (less 20 ps) to the middle of the flat part that follows (less
    # the half D ramp and 20 ps); the pin's charge over its ramp + 1 ns
    set window [list apply {{t pw ic r F rd te cdir} {
        set ns 1e-9
        set w0 [expr {$te - $r/2.0 - 0.02}]
        set w1 [expr {$te + $r/2.0 + $F/2.0 - $rd/2.0 - 0.02}]
        set q [::ditap::sim::integ $t $ic [expr {($te - $r/2.0)*$ns}] [expr {($te + $r/2.0 + 1.0)*$ns}]]
        return [dict create E [expr {[::ditap::sim::integ $t $pw [expr {$w0*$ns}] [expr {$w1*$ns}]] * 1e12}] \
            T [expr {$w1 - $w0}] cdir $cdir q [expr {$q * 1e12 * ($cdir eq "rise" ? 1 : -1)}]]
    }} $t $pw $ic $r $F $rd]
    set out {}
    set n [llength $BITS]
    for {set k 1} {$k < $n} {incr k} {
        set tk [lindex [dict get $L act] $k]
        set b [lindex $BITS $k]; set bp [lindex $BITS [expr {$k-1}]]
        # active edge
        set rec [dict create k $k kind [expr {$b != $bp ? "change" : "hold"}] edge active class [lindex $CLASSES $k]]
        dict set rec state [dict create [dict get $cfg data] $b]
        dict for {p f} [dict get $cfg outputs] { dict set rec state $p [oval $f $bp] }
        set rec [dict merge $rec [{*}$window $tk [expr {$pol ? "rise" : "fall"}]]]
        set tnext [expr {$k + 1 < $n ? [lindex [dict get $L act] [expr {$k+1}]] - $r/2.0 : [dict get $L tend]}]
        dict for {p f} [dict get $cfg outputs] {
            set v [wv $w $p]
            set old [oval $f $bp]; set new [oval $f $b]
            set vb [::ditap::sim::at $t $v [expr {($tk - $r/2.0)*$ns}]]
            set okb [expr {$old ? $vb > $h : $vb < $h}]
            set dir [expr {$new ? "rise" : "fall"}]
            set res [dict create ok 0 ok50 0 dir $dir]
            if {$b != $bp} {
                set ts [expr {($tk - $r/2.0)*$ns}]
                set t50 [::ditap::sim::cross $t $v $h $dir $ts [expr {$tnext*$ns}]]
                # ok50: the capture is right at VDD/2 (before the edge on the old side, a
                # crossing, then on the new side until the next active edge)
                if {$okb && $t50 ne ""} {
                    dict set res ok50 [expr {$new ? [::ditap::sim::vmin $t $v [expr {$t50 + 1e-12}] [expr {$tnext*$ns}]] > $h : [::ditap::sim::vmax $t $v [expr {$t50 + 1e-12}] [expr {$tnext*$ns}]] < $h}]
                }
                set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
                set ta [::ditap::sim::cross $t $v [expr {$new ? $lo : $hi}] $dir $ts [expr {$tnext*$ns}]]
                set tb [::ditap::sim::cross $t $v [expr {$new ? $hi : $lo}] $dir $ts [expr {$tnext*$ns}]]
                if {$okb && $t50 ne "" && $ta ne "" && $tb ne ""} {
                    # holds from the crossing to the next active edge
                    set ok [expr {$new ? [::ditap::sim::vmin $t $v $tb [expr {$tnext*$ns}]] > $h : [::ditap::sim::vmax $t $v $tb [expr {$tnext*$ns}]] < $h}]
                    dict set res ok $ok
                    dict set res delay [expr {$t50/$ns - $tk}]
                    dict set res tran [expr {($tb - $ta)/$ns}]
                }
            } else {
                set ok [expr {$old ? [::ditap::sim::vmin $t $v [expr {($tk - $r/2.0)*$ns}] [expr {$tnext*$ns}]] > $h : [::ditap::sim::vmax $t $v [expr {($tk - $r/2.0)*$ns}] [expr {$tnext*$ns}]] < $h}]
                dict set res ok [expr {$okb && $ok}]
                dict set res ok50 [expr {$okb && $ok}]
            }
            dict set rec out $p $res
        }
        lappend out $rec
        # inactive edge after edge k (state: D as it is at that edge, outputs as captured)
        if {$k + 1 < $n} {
            set ti [lindex [dict get $L inact] $k]
            set dnext [expr {[lindex $CLASSES [expr {$k+1}]] eq "H" ? [lindex $BITS [expr {$k+1}]] : $b}]
            set rec [dict create k $k kind inactive edge inactive]
            dict set rec state [dict create [dict get $cfg data] $dnext]
            dict for {p f} [dict get $cfg outputs] { dict set rec state $p [oval $f $b] }
            set rec [dict merge $rec [{*}$window $ti [expr {$pol ? "fall" : "rise"}]]]
            lappend out $rec
        }
    }
    return $out
}

# Ripple: the greatest distance of an output from its rail while it holds its value, from
# 1 ns (or F/2, the lesser) after the ramp of each active edge that changed it, to the
# ramp of the next active edge that changes it; as a fraction of VDD.
proc ::ditap::flop::hist_ripple {cfg L w vdd} {
    variable BITS; variable ns
    set t [dict get $w t]
    set r [dict get $L r]; set F [dict get $L F]
    set act [dict get $L act]
    set n [llength $BITS]
    set rip 0.0
    dict for {p f} [dict get $cfg outputs] {
        set v [wv $w $p]
        set start ""
        for {set k 1} {$k <= $n} {incr k} {
            set chg [expr {$k < $n && [lindex $BITS $k] != [lindex $BITS [expr {$k-1}]]}]
            if {($chg || $k == $n) && $start ne ""} {
                set end [expr {$k < $n ? [lindex $act $k] - $r/2.0 : [dict get $L tend]}]
                set lvl [oval $f [lindex $BITS [expr {$k-1}]]]
                set a [expr {$start*$ns}]; set b [expr {$end*$ns}]
                set m [expr {$lvl ? $vdd - [::ditap::sim::vmin $t $v $a $b] : [::ditap::sim::vmax $t $v $a $b]}]
                set m2 [expr {$lvl ? [::ditap::sim::vmax $t $v $a $b] - $vdd : -[::ditap::sim::vmin $t $v $a $b]}]
                set rip [expr {max($rip, $m, $m2)}]
            }
            if {$chg} { set start [expr {[lindex $act $k] + $r/2.0 + min(1.0, $F/2.0)}] }
        }
    }
    return [expr {$rip / $vdd}]
}

# ---- benches -------------------------------------------------------------------------

# Output arcs at clock slew s and load l on output j (the other outputs at the least load).
proc ::ditap::flop::bench_arc {dir c cfg cell key s l j lmin} {
    variable NOM_SLEW
    set F [expr {max(2.0, 80.0 * $l)}]
    set sess [::ditap::sim::session_open $dir $c $cell [spec $cfg "output arcs, CLK slew $s ns, load $l pF on $j"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p [expr {$p eq $j ? $l : $lmin}] }
    if {[catch {hist_run $sess $cfg $s $F $NOM_SLEW $loads $key} r]} { ::ditap::sim::session_close $sess; error $r }
    ::ditap::sim::session_close $sess
    lassign $r L w
    return [dict create events [hist_events $cfg $L $w [dict get $c vdd]]]
}

# The DITAP specification §12 point: clock slew 0.100 ns, load 0.010 pF on every output:
# delays (worst over the histories), ripple, clock pin charge and energies.
proc ::ditap::flop::bench_point {dir c cfg cell key} {
    variable NOM_SLEW; variable NOM_LOAD
    set sess [::ditap::sim::session_open $dir $c $cell [spec $cfg "history sequence at the specification's point"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $NOM_LOAD }
    if {[catch {hist_run $sess $cfg $NOM_SLEW 2.0 $NOM_SLEW $loads $key} r]} { ::ditap::sim::session_close $sess; error $r }
    ::ditap::sim::session_close $sess
    lassign $r L w
    return [dict create events [hist_events $cfg $L $w [dict get $c vdd]] ripple [hist_ripple $cfg $L $w [dict get $c vdd]]]
}

# D pin events at D slew sd (clock slew 0.100 ns, least load): per state (clock phase,
# outputs) one D rise and one D fall, none of which may move an output. Returns per event
# E (pJ), T (ns), q (pC, charge into D over its ramp + 1 ns, positive for a rise).
# Two histories (order): "change", active edges A, B, C capture 0, 1, 0 and the events of
# each active phase follow an edge that changed the outputs (A the first edge); "hold",
# active edges Z, A, B, B2, C capture 0, 0, 1, 1, 0 and the events of each active phase
# follow an edge that captured the value the outputs held (A, B2; B's phases are quiet).
# The events of the inactive phases follow the active phase's events in both. Each
# inactive phase with measured events ends with one more D change (setup_1, setup_0), so
# that no edge captures again the value it held after D left it and came back. At such an
# edge a TSPC output races the node that the D pulse discharged or charged (a hazard of
# the topology, not a D pin event): with A, B, C capturing 0, 1, 1, Q_N of dfnt_tspc_1
# (CDL, tt, 0.001 pF) rose to 0.85 V at C, 2026-12-17; the same in the complementary order
# (a D pulse to 1 between two captures of 0) took Q_N of dfpt_tspc_1 (extracted) down to
# 0.31 V.
proc ::ditap::flop::bench_pins {dir c cfg cell key sd lmin {order change}} {
    variable NOM_SLEW; variable ns
    set vdd [dict get $c vdd]
    set rc [expr {$NOM_SLEW / 0.6}]; set rd [expr {$sd / 0.6}]
    set slot [expr {$rd + 1.3}]
    set Fp [expr {3.0 * $slot + 1.0}]
    set P [expr {2.0 * ($Fp + $rc)}]
    set tA [expr {1.0 + $rc/2.0}]
    # the captured value of each active edge; the measured events follow edge ia (captured
    # 0) and edge ib (captured 1)
    switch -- $order {
        change { set caps {0 1 0}; set ia 0; set ib 1 }
        hold   { set caps {0 0 1 1 0}; set ia 1; set ib 3 }
        default { error "D pin bench: order '$order' (change or hold)" }
    }
    set act {}
    for {set k 0} {$k < [llength $caps]} {incr k} { lappend act [expr {$tA + $k*$P}] }
    set edges {}
    foreach a $act { lappend edges [list $a 1] [list [expr {$a + $P/2.0}] 0] }
    set edges [lrange $edges 0 end-1]
    # D events: slot i of a flat part starting at a: t50 = a + 0.5 + i*slot + rd/2
    set slt [list apply {{slot rd a i} { return [expr {$a + 0.5 + $i*$slot + $rd/2.0}] }} $slot $rd]
    set fa [expr {[lindex $act $ia] + $rc/2.0}]; set fi [expr {[lindex $act $ia] + $P/2.0 + $rc/2.0}]
    set fb [expr {[lindex $act $ib] + $rc/2.0}]; set fj [expr {[lindex $act $ib] + $P/2.0 + $rc/2.0}]
    # name: rise|fall _ phase(a|i) _ captured bit
    set evs [list \
        rise_a_0 [{*}$slt $fa 0] 1 fall_a_0 [{*}$slt $fa 1] 0 \
        rise_i_0 [{*}$slt $fi 0] 1 fall_i_0 [{*}$slt $fi 1] 0 setup_1 [{*}$slt $fi 2] 1 \
        fall_a_1 [{*}$slt $fb 0] 0 rise_a_1 [{*}$slt $fb 1] 1 \
        fall_i_1 [{*}$slt $fj 0] 0 rise_i_1 [{*}$slt $fj 1] 1 setup_0 [{*}$slt $fj 2] 0]
    set dch {}
    foreach {name td v} $evs { lappend dch [list $td $v] }
    set tend [expr {[lindex $act end] + $rc/2.0 + 2.0}]
    set sess [::ditap::sim::session_open $dir $c $cell [spec $cfg "D pin events, D slew $sd ns, history $order"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $lmin }
    set cmd [dict create key $key pwl [dict create [dict get $cfg clock] [clock_pwl $cfg $edges $NOM_SLEW] [dict get $cfg data] [data_pwl 0 $dch $sd]] \
        loads $loads tstop [expr {$tend*$ns}] maxstep [expr {max(50e-12, $rd*$ns/50.0)}]]
    if {[catch {::ditap::sim::session_run $sess $cmd} w]} { ::ditap::sim::session_close $sess; error $w }
    ::ditap::sim::session_close $sess
    set t [dict get $w t]
    set h [expr {$vdd/2.0}]
    # outputs: the value captured at each active edge from 0.5 ns after it to the next one;
    # after the last edge from 1 ns after it to the end
    dict for {p f} [dict get $cfg outputs] {
        set v [wv $w $p]
        set n [llength $act]
        for {set k 0} {$k < $n} {incr k} {
            set lv [oval $f [lindex $caps $k]]
            if {$k + 1 < $n} {
                set a [expr {([lindex $act $k] + $rc/2.0 + 0.5)*$ns}]; set b [expr {([lindex $act [expr {$k+1}]] - $rc/2.0)*$ns}]
            } else {
                set a [expr {([lindex $act $k] + $rc/2.0 + 1.0)*$ns}]; set b [expr {$tend*$ns}]
            }
            if {!($lv ? [::ditap::sim::vmin $t $v $a $b] > $h : [::ditap::sim::vmax $t $v $a $b] < $h)} {
                if {$k + 1 < $n} { error "D pin bench (D slew $sd ns, history $order): output $p moved on a D event" }
                error "D pin bench (D slew $sd ns, history $order): output $p did not take the value captured at the last edge"
            }
        }
    }
    set pw {}; foreach iv [dict get $w i:vdd] { lappend pw [expr {-$vdd * $iv}] }
    set dp [string tolower [dict get $cfg data]]
    set idl {}; foreach iv [dict get $w i:$dp] { lappend idl [expr {-$iv}] }
    set res [dict create]
    foreach {name td v} $evs {
        if {$name in {setup_1 setup_0}} continue
        lassign [split $name _] dirn ph bit
        set w0 [expr {$td - $rd/2.0 - 0.02}]; set w1 [expr {$td + $rd/2.0 + 1.0}]
        set st [dict create [dict get $cfg clock] [expr {$ph eq "a" ? "active" : "inactive"}]]
        dict for {p f} [dict get $cfg outputs] { dict set st $p [oval $f $bit] }
        set q [::ditap::sim::integ $t $idl [expr {($td - $rd/2.0)*$ns}] [expr {$w1*$ns}]]
        dict set res $name [dict create dir $dirn state $st \
            E [expr {[::ditap::sim::integ $t $pw [expr {$w0*$ns}] [expr {$w1*$ns}]] * 1e12}] T [expr {$w1 - $w0}] \
            q [expr {$q * 1e12}]]
    }
    return $res
}

# judge: did every output cross VDD/2 towards its value for captured bit b after the
# active edge at te (ns; clock ramp r), and hold it until tw (ns)? Returns
# {ok {pin delay ...}} (delay "" where there was no crossing).
proc ::ditap::flop::judge {cfg w vdd te r b tw} {
    variable ns
    set t [dict get $w t]
    set h [expr {$vdd/2.0}]
    set ok 1; set dl {}
    dict for {p f} [dict get $cfg outputs] {
        set v [wv $w $p]
        set new [oval $f $b]
        set dir [expr {$new ? "rise" : "fall"}]
        set tx [::ditap::sim::cross $t $v $h $dir [expr {($te - $r/2.0)*$ns}] [expr {$tw*$ns}]]
        if {$tx eq ""} { set ok 0; lappend dl $p ""; continue }
        set held [expr {$new ? [::ditap::sim::vmin $t $v [expr {$tx + 1e-12}] [expr {$tw*$ns}]] > $h : [::ditap::sim::vmax $t $v [expr {$tx + 1e-12}] [expr {$tw*$ns}]] < $h}]
        if {!$held} { set ok 0 }
        lappend dl $p [expr {$tx/$ns - $te}]
    }
    return [list $ok $dl]
}

# a judged run passes: every output crossed and held, and each delay is at most PUSHOUT
# times the reference delay of that output
proc ::ditap::flop::within {j ref} {
    variable PUSHOUT
    lassign $j ok dl
    if {!$ok} { return 0 }
    foreach {p d} $dl { if {$d eq "" || $d > $PUSHOUT * [dict get $ref $p]} { return 0 } }
    return 1
}

# Setup or hold (kind), D edge ddir (rise: D rises to 1 at the judged edge's capture),
# D slew sd, clock slew sc (ns). Layout: edge 1 at t1 captures the opposite value; a
# high phase of max(2 ns, ramp + 1 ns); a low phase of 2 x D ramp + clock ramp + 2 ns; the
# judged edge at t2; the phase after it lasts PHASE ns; watched until WATCH_AFTER after the
# end of the ramp that ends it. Skew (ns): setup = edge 50 % - D 50 %; hold = D 50 % -
# edge 50 %. Searched between -ref and +ref, ref = 1 ns + half of both ramps (the
# reference skew: its delays are the reference delays).
proc ::ditap::flop::bench_constraint {dir c cfg cell key kind ddir sd sc} {
    variable CONSTR_ITERS; variable PHASE; variable WATCH_AFTER; variable NOM_LOAD; variable ns
    set vdd [dict get $c vdd]
    set rc [expr {$sc/0.6}]; set rd [expr {$sd/0.6}]
    set ref [expr {1.0 + ($rd + $rc)/2.0}]
    set t1 [expr {0.5 + $rc/2.0}]
    set tf [expr {$t1 + max(2.0, $rc + 1.0)}]
    set t2 [expr {$tf + 2.0*$rd + $rc + 2.0}]
    set t3 [expr {$t2 + $PHASE}]
    set tw [expr {$t3 + $rc/2.0 + $WATCH_AFTER}]
    set cap [expr {$ddir eq "rise" ? 1 : 0}]
    if {$kind eq "hold"} { set cap [expr {1 - $cap}] }
    set d0 [expr {1 - $cap}]
    set edges [list [list $t1 1] [list $tf 0] [list $t2 1] [list $t3 0]]
    set sess [::ditap::sim::session_open $dir $c $cell [spec $cfg "$kind, D $ddir, D slew $sd ns, clock slew $sc ns"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $NOM_LOAD }
    set step [list apply {{sess cfg key edges sc d0 cap kind t2 tf rd sd loads tw vdd rc skew} {
        set ns 1e-9
        if {$kind eq "setup"} {
            set dch [list [list [expr {$t2 - $skew}] $cap]]
        } else {
            set dch [list [list [expr {$tf + $rc/2.0 + 0.3 + $rd/2.0}] $cap] [list [expr {$t2 + $skew}] [expr {1 - $cap}]]]
        }
        set w [::ditap::sim::session_run $sess [dict create key $key \
            pwl [dict create [dict get $cfg clock] [::ditap::flop::clock_pwl $cfg $edges $sc] [dict get $cfg data] [::ditap::flop::data_pwl $d0 $dch $sd]] \
            loads $loads tstop [expr {$tw*$ns}]]]
        # before the judged edge the outputs hold the value captured at edge 1 (d0)
        set t [dict get $w t]
        dict for {p f} [dict get $cfg outputs] {
            set vb [::ditap::sim::at $t [::ditap::flop::wv $w $p] [expr {($t2 - $rc/2.0)*$ns}]]
            set want [::ditap::flop::oval $f $d0]
            if {($want && $vb < $vdd/2.0) || (!$want && $vb > $vdd/2.0)} { error "output $p is $vb V before the judged edge (skew $skew ns)" }
        }
        return [::ditap::flop::judge $cfg $w $vdd $t2 $rc $cap $tw]
    }} $sess $cfg $key $edges $sc $d0 $cap $kind $t2 $tf $rd $sd $loads $tw $vdd $rc]
    set res ""
    if {[catch {
        set j [{*}$step $ref]
        if {![lindex $j 0]} {
            # no capture even with the change 1 ns clear of the edge: the cell does not work at
            # this clock slew (assemble accepts that only above the clock slew limit)
            set res [dict create value "" nocapture "no capture at the reference skew $ref ns"]
        } else {
            set refd [lindex $j 1]
            set pass [list apply {{step refd skew} { return [::ditap::flop::within [{*}$step $skew] $refd] }} $step $refd]
            if {[catch {::ditap::util::bisect [expr {-$ref}] $ref hi $CONSTR_ITERS $pass} v]} {
                # the bisection checks the reference skew again: where the second run of the
                # same skew fails, the capture is at the edge of working; as above
                if {![string match "bisect: the passing end*" $v]} { error $v }
                set res [dict create value "" nocapture $v]
            } else {
                set res [dict create value $v ref $refd]
            }
        }
    } err]} { ::ditap::sim::session_close $sess; error $err }
    ::ditap::sim::session_close $sess
    return $res
}

# Least pulse width of the active phase (kind active; for edge rise: CLK high) or of the
# inactive phase (kind inactive) at clock slew sc. Two judged pulses capture 1 and then 0.
#  active:   each judged active phase lasts w; the inactive phase after it PHASE ns, watched;
#  inactive: each judged inactive phase lasts w, after an active phase in which D moved to
#            the value to capture; the active phase after it lasts PHASE ns, watched.
# Bisection between the triangular pulse (w = ramp + 1 ps) and PHASE + ramp.
proc ::ditap::flop::bench_mpw {dir c cfg cell key kind sc} {
    variable MPW_ITERS; variable PHASE; variable WATCH_AFTER; variable NOM_LOAD; variable NOM_SLEW; variable ns
    set vdd [dict get $c vdd]
    set rc [expr {$sc/0.6}]; set rd [expr {$NOM_SLEW/0.6}]
    set lo [expr {$rc + 0.001}]; set hi [expr {$PHASE + $rc}]
    set sess [::ditap::sim::session_open $dir $c $cell [spec $cfg "least $kind pulse, clock slew $sc ns"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $NOM_LOAD }
    set step [list apply {{sess cfg key kind rc rd sc loads vdd PHASE WATCH_AFTER w} {
        set ns 1e-9
        set long [expr {3.0 + $rc + $rd}]
        set tA [expr {0.5 + $rc/2.0}]
        if {$kind eq "active"} {
            # A captures 0 (long active phase); D rises mid inactive; B: active w, inactive PHASE;
            # D falls mid that inactive phase; C: active w, inactive PHASE
            set tFA [expr {$tA + $long}]
            set tB [expr {$tFA + $long}]
            set tC [expr {$tB + $w + $PHASE}]
            set edges [list [list $tA 1] [list $tFA 0] [list $tB 1] [list [expr {$tB + $w}] 0] [list $tC 1] [list [expr {$tC + $w}] 0]]
            set dch [list [list [expr {($tFA + $tB)/2.0}] 1] [list [expr {$tB + $w + $PHASE/2.0}] 0]]
            set wB [expr {$tC - $rc/2.0}]
            set wC [expr {$tC + $w + $PHASE + $rc/2.0 + $WATCH_AFTER}]
            set tstop $wC
        } else {
            # A captures 0; D rises mid active phase; inactive w; B captures 1, active PHASE;
            # D falls mid that phase; inactive w; C captures 0, active PHASE
            set tFA [expr {$tA + $long}]
            set tB [expr {$tFA + $w}]
            set tFB [expr {$tB + $PHASE}]
            set tC [expr {$tFB + $w}]
            set edges [list [list $tA 1] [list $tFA 0] [list $tB 1] [list $tFB 0] [list $tC 1] [list [expr {$tC + $PHASE}] 0]]
            set dch [list [list [expr {($tA + $tFA)/2.0}] 1] [list [expr {($tB + $tFB)/2.0}] 0]]
            # watched until WATCH_AFTER after the ramp that ends B's phase, but never into
            # the next judged edge C (a narrow pulse w brings C closer)
            set wB [expr {min($tFB + $rc/2.0 + $WATCH_AFTER, $tC - $rc/2.0)}]
            set wC [expr {$tC + $PHASE + $rc/2.0 + $WATCH_AFTER}]
            set tstop $wC
        }
        set w [::ditap::sim::session_run $sess [dict create key $key \
            pwl [dict create [dict get $cfg clock] [::ditap::flop::clock_pwl $cfg $edges $sc] [dict get $cfg data] [::ditap::flop::data_pwl 0 $dch $::ditap::flop::NOM_SLEW]] \
            loads $loads tstop [expr {$tstop*$ns}]]]
        set jB [::ditap::flop::judge $cfg $w $vdd $tB $rc 1 $wB]
        set jC [::ditap::flop::judge $cfg $w $vdd $tC $rc 0 $wC]
        return [list $jB $jC]
    }} $sess $cfg $key $kind $rc $rd $sc $loads $vdd $PHASE $WATCH_AFTER]
    set res ""
    if {[catch {
        lassign [{*}$step $hi] jB jC
        if {![lindex $jB 0] || ![lindex $jC 0]} {
            # no capture with the longest pulse: accepted by assemble only above the clock
            # slew limit
            set res [dict create value "" triangle 0 nocapture "no capture with a $hi ns pulse"]
        } else {
            set refs [list [lindex $jB 1] [lindex $jC 1]]
            set pass [list apply {{step refs w} {
                lassign [{*}$step $w] jB jC
                return [expr {[::ditap::flop::within $jB [lindex $refs 0]] && [::ditap::flop::within $jC [lindex $refs 1]]}]
            }} $step $refs]
            if {[{*}$pass $lo]} {
                set res [dict create value $lo triangle 1]
            } elseif {[catch {::ditap::util::bisect $lo $hi hi $MPW_ITERS $pass} v]} {
                # the bisection checks the widest pulse again: where the second run of the
                # same width fails, the capture is at the edge of working (as for setup
                # and hold); accepted by assemble only above the clock slew limit
                if {![string match "bisect: the passing end*" $v]} { error $v }
                set res [dict create value "" triangle 0 nocapture $v]
            } else {
                set res [dict create value $v triangle 0]
            }
        }
    } err]} { ::ditap::sim::session_close $sess; error $err }
    ::ditap::sim::session_close $sess
    return $res
}

# The lowest clock rate that holds data (the DITAP specification §7, F4) at CLK slew s, in
# session sess (the corner's MOS section and VDD at F4_TEMP). One step: a clock of 50 %
# duty at period P; before the first active edge (at F4_T0) CLK sits at its level before an
# active edge and D at 1, so that edge captures 1; D leaves each captured value F4_DMOVE
# after the end of the clock ramp of its capture (past the hold time), so that the stored
# value and D disagree through both phases and each active edge captures the other value;
# F4_CYCLES captures (1 0 1 0 ...). A step holds when, for every capture, every output is on
# the side of VDD/2 of its value for the captured bit from 1 ns after the end of the clock
# ramp to the start of the ramp of the next active edge. A droop in one phase carries into
# the next (a storage node floats through both), so the phases are judged together, never
# added. Every output at load (the least load index of the tables: a floating output drifts
# fastest at the least load; dfnt_tspc_1 at ff and 125 C held a 130 ns period at 0.010 pF and
# lost data at 100 ns with 0.001 pF, 2026-12-18, with a deck outside the build that no make
# target reruns); D slew the §12 input transition; largest
# time step max(50 ps, P/2/F4_STEPS).
# Returns {ok 1} or {ok 0 capture m bit b phase active|inactive output p}: the first wrong
# sample's capture, captured bit and clock phase.
proc ::ditap::flop::f4_step {sess cfg vdd key s P load} {
    variable F4_T0; variable F4_CYCLES; variable F4_DMOVE; variable F4_STEPS; variable NOM_SLEW; variable ns
    set r [expr {$s / 0.6}]; set rd [expr {$NOM_SLEW / 0.6}]
    set edges {}; set dch {}; set bits {}
    for {set m 0} {$m <= $F4_CYCLES} {incr m} {
        set ta [expr {$F4_T0 + $m * $P}]
        lappend edges [list $ta 1]
        if {$m == $F4_CYCLES} break
        lappend edges [list [expr {$ta + $P / 2.0}] 0]
        set b [expr {1 - $m % 2}]
        lappend bits $b
        lappend dch [list [expr {$ta + $r / 2.0 + $F4_DMOVE + $rd / 2.0}] [expr {1 - $b}]]
    }
    set tstop [expr {$F4_T0 + $F4_CYCLES * $P - $r / 2.0}]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $load }
    set w [::ditap::sim::session_run $sess [dict create key $key \
        pwl [dict create [dict get $cfg clock] [clock_pwl $cfg $edges $s] [dict get $cfg data] [data_pwl 1 $dch $NOM_SLEW]] \
        loads $loads tstop [expr {$tstop * $ns}] maxstep [expr {max(50e-12, $P * $ns / 2.0 / $F4_STEPS)}]]]
    set t [dict get $w t]
    set h [expr {$vdd / 2.0}]
    set m 0
    foreach b $bits {
        set ta [expr {$F4_T0 + $m * $P}]
        set a [expr {($ta + $r / 2.0 + 1.0) * $ns}]; set e [expr {($ta + $P - $r / 2.0) * $ns}]
        dict for {p f} [dict get $cfg outputs] {
            set v [wv $w $p]
            set want [oval $f $b]
            if {$want ? [::ditap::sim::vmin $t $v $a $e] > $h : [::ditap::sim::vmax $t $v $a $e] < $h} continue
            # the first wrong sample: in the phase after the capture (active) or before the next one
            set tw [::ditap::sim::cross $t $v $h [expr {$want ? "fall" : "rise"}] $a $e]
            if {$tw eq ""} { set tw $a }
            set ph [expr {$tw < ($ta + $P / 2.0) * $ns ? "active" : "inactive"}]
            return [dict create ok 0 capture $m bit $b phase $ph output $p]
        }
        incr m
    }
    return [dict create ok 1]
}

# F4 at CLK slew s, every output at load (pF): bisection (::ditap::util::bisect, F4_ITERS steps) on log(P) between
# F4_PMIN and F4_PMAX; "found" is the passing end of the final interval (the longest period
# that holds), with the first failure of the run at the failing end of that interval
# (fail_period); the stated longest period ("value": the lowest clock rate is its inverse)
# is found / F4_GUARD. A step at F4_PMAX that holds gives value F4_PMAX, limited 0 (the
# flop held at the greatest period searched). The session is opened here at F4_TEMP with
# the MOS section and VDD of corner c.
# Returns {slew s load l value P found P limited 0|1 fail {capture m bit b phase .. output ..}
# fail_period P}.
proc ::ditap::flop::f4_search {dir c cfg cell key s load} {
    variable F4_TEMP; variable F4_PMIN; variable F4_PMAX; variable F4_ITERS
    set c4 [dict replace $c temp $F4_TEMP]
    set vdd [dict get $c4 vdd]
    set sess [::ditap::sim::session_open $dir $c4 $cell [spec $cfg "F4: a 50 % clock, CLK slew $s ns, load $load pF, at $F4_TEMP C"]]
    set ::ditap::flop::f4fail($dir) {}
    set pass [list apply {{sess cfg vdd key s load dir lnP} {
        set x [::ditap::flop::f4_step $sess $cfg $vdd $key $s [expr {exp($lnP)}] $load]
        if {![dict get $x ok]} { lappend ::ditap::flop::f4fail($dir) [list $lnP [dict remove $x ok]] }
        return [dict get $x ok]
    }} $sess $cfg $vdd $key $s $load $dir]
    if {[catch {
        if {[{*}$pass [expr {log($F4_PMAX)}]]} {
            set res [dict create slew $s load $load value $F4_PMAX found $F4_PMAX limited 0 fail {} fail_period {}]
        } else {
            set v [::ditap::util::bisect [expr {log($F4_PMIN)}] [expr {log($F4_PMAX)}] lo $F4_ITERS $pass]
            # the failing end of the final interval: the shortest failing period above it
            set fl [lsort -real -index 0 [lmap x $::ditap::flop::f4fail($dir) { if {[lindex $x 0] > $v} { set x } else continue }]]
            set res [dict create slew $s load $load value [expr {exp($v) / $::ditap::flop::F4_GUARD}] found [expr {exp($v)}] limited 1 \
                fail [lindex $fl 0 1] fail_period [expr {exp([lindex $fl 0 0])}]]
        }
    } err]} { ::ditap::sim::session_close $sess; unset -nocomplain ::ditap::flop::f4fail($dir); error $err }
    ::ditap::sim::session_close $sess
    unset -nocomplain ::ditap::flop::f4fail($dir)
    return $res
}

# The Liberty CLK max_transition of a clock slew limit: the limit less SLEW_GUARD (another
# data history can fail slightly below the limit found: an independent sequence failed
# 0.7 % below it at ff, 2026-12-17), and never above the greatest table slew.
proc ::ditap::flop::clk_maxtr {limit slews} {
    return [::ditap::util::least [list [expr {(1.0 - $::ditap::flop::SLEW_GUARD) * $limit}] [::ditap::util::greatest $slews]]]
}

# The clock slew limit (the DITAP specification §7, F5) with F4 of a dynamic flop. A step at
# clock slew s passes when the history sequence (D moving in both phases) captures every
# value right at VDD/2 (ok50 of hist_events) and holds it, and the outputs cross VDD/2 only
# at the changes, in each of its runs:
#  - short phases: every phase flat 2 ns after its ramp (races through a slow clock edge
#    with D moving near it);
#  - long phases (a dynamic flop at a corner below F4_TEMP): every phase (50 % to 50 %) as
#    long as the longest phase of F4 at this corner's MOS section and VDD (F4 at F4_TEMP, the
#    §12 input transition and the least load, found first): after a slow inactive edge, an output that
#    holds its value can drift towards the other rail through the phase that follows (on
#    dfpt_tspc_1 at tt with a 2.34 ns clock slew, Q_N crossed VDD/2 6.5 ns into a 10 ns
#    phase: the case c-f5-clkslew-tt, tests/fixtures/cases/c-f5-clkslew-tt.md, whose rows
#    tests/t/35_sheet_f5.sh runs), so the limit falls as the phases grow, and the phases of every clock
#    down to the lowest clock rate that the datasheet states must hold.
# Each output at the least table load (where a race through a slow clock edge is least
# damped: on dfpt_tspc_1 at tt a 2.5074 ns clock slew failed at 0.001 pF and passed at
# 0.0234 pF, 2026-12-17); D slew 0.100 ns. Bisection on log(slew) between the least slew
# index and SLEW_MAX.
# At a corner at F4_TEMP or above (where F4 itself is measured) the longest phase and the
# clock slew trade against each other: the limit is searched with short phases only, and F4
# there is found again at the clock slew of the Liberty CLK max_transition (clk_maxtr of
# the limit), the lesser of the two periods being the corner's lowest clock rate.
# Returns {value S limited 0|1 f4 {nom F4 maxtr F4|{}} long T|{}} (f4 {} for a static flop).
proc ::ditap::flop::bench_slewlim {dir c cfg cell key smin lmin slews} {
    variable SLEW_ITERS; variable SLEW_MAX; variable NOM_SLEW; variable BITS; variable F4_TEMP; variable ns
    set vdd [dict get $c vdd]
    set dyn [dict get $cfg dynamic]
    set f4 {}; set long {}
    if {$dyn} {
        dict set f4 nom [f4_search $dir/f4_nom $c $cfg $cell $key $NOM_SLEW $lmin]
        dict set f4 maxtr {}
        if {[dict get $c temp] < $F4_TEMP} { set long [expr {[dict get $f4 nom value] / 2.0}] }
    }
    set sess [::ditap::sim::session_open $dir $c $cell [spec $cfg "clock slew limit"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $lmin }
    set pass [list apply {{sess cfg key loads vdd long lns} {
        set s [expr {exp($lns)}]
        set runs [list 2.0]
        if {$long ne ""} { lappend runs [expr {max(2.0, $long - $s / 0.6)}] }
        foreach F $runs {
            # the long phases: largest time step F/F4_STEPS (at least that of the short runs)
            set ms [expr {$F > 2.0 ? max(50e-12, $s * 1e-9 / 60.0, $F * 1e-9 / $::ditap::flop::F4_STEPS) : ""}]
            lassign [::ditap::flop::hist_run $sess $cfg $s $F $::ditap::flop::NOM_SLEW $loads $key $ms] L w
            foreach e [::ditap::flop::hist_events $cfg $L $w $vdd] {
                if {[dict get $e edge] ne "active"} continue
                dict for {p x} [dict get $e out] { if {![dict get $x ok50]} { return 0 } }
            }
            set nch 0
            set b $::ditap::flop::BITS
            for {set k 2} {$k < [llength $b]} {incr k} { if {[lindex $b $k] != [lindex $b [expr {$k-1}]]} { incr nch } }
            set t [dict get $w t]
            set t0 [expr {([lindex [dict get $L act] 1] + [dict get $L P]/2.0)*1e-9}]
            foreach p [dict keys [dict get $cfg outputs]] {
                if {[::ditap::sim::count_cross $t [::ditap::flop::wv $w $p] [expr {$vdd/2.0}] $t0 [expr {[dict get $L tend]*1e-9}]] != $nch} { return 0 }
            }
        }
        return 1
    }} $sess $cfg $key $loads $vdd $long]
    if {[catch {
        if {[{*}$pass [expr {log($SLEW_MAX)}]]} {
            set res [dict create value $SLEW_MAX limited 0]
        } else {
            set v [::ditap::util::bisect [expr {log($smin)}] [expr {log($SLEW_MAX)}] lo $SLEW_ITERS $pass]
            set res [dict create value [expr {exp($v)}] limited 1]
        }
    } err]} { ::ditap::sim::session_close $sess; error $err }
    ::ditap::sim::session_close $sess
    if {$dyn && [dict get $c temp] >= $F4_TEMP} {
        dict set f4 maxtr [f4_search $dir/f4_maxtr $c $cfg $cell $key [clk_maxtr [dict get $res value] $slews] $lmin]
    }
    dict set res f4 $f4
    dict set res long $long
    return $res
}

# Leakage of every state (clock level, D, captured bit): the bit is captured at 1 ns, the
# clock is left in its level, D moved to its level at 3.5 ns, and the state held up to
# LEAK_T ns, every output loaded with the §12 output load (NOM_LOAD: a floating output
# drifts at a rate set by its load). The supply power is averaged over doubling windows [10, 20] ns, [20, 40] ns ...
# up to LEAK_T. The state's leakage is the first window whose mean is within LEAK_SETTLE of
# the next window's mean while every output is still right at the end of that next window
# (the cell has settled and still holds its data). In a dynamic cell a state may not
# settle before a storage node drifts: such a state is "unsettled" and its value is the
# least window mean while the outputs are right (the results list it; it is a miss).
# Returns a list of {state pW settled}, a state being a dict pin -> level.
proc ::ditap::flop::bench_leak {dir c cfg cell key} {
    variable LEAK_T; variable LEAK_T0; variable LEAK_SETTLE; variable NOM_SLEW; variable NOM_LOAD; variable ns
    set vdd [dict get $c vdd]
    set sess [::ditap::sim::session_open $dir $c $cell [spec $cfg "leakage states"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $NOM_LOAD }
    set res {}
    if {[catch {
        foreach ck {0 1} { foreach d {0 1} { foreach b {0 1} {
            set edges [list [list 1.0 1]]
            if {!$ck} { lappend edges [list 2.5 0] }
            set dch [expr {$d != $b ? [list [list 3.5 $d]] : {}}]
            set w [::ditap::sim::session_run $sess [dict create key $key \
                pwl [dict create [dict get $cfg clock] [::ditap::flop::clock_pwl $cfg $edges $NOM_SLEW] [dict get $cfg data] [::ditap::flop::data_pwl $b $dch $NOM_SLEW]] \
                loads $loads tstop [expr {$LEAK_T*$ns}] maxstep 5e-9]]
            set t [dict get $w t]
            set pw {}; foreach iv [dict get $w i:vdd] { lappend pw [expr {-$vdd * $iv}] }
            set st [dict create [dict get $cfg clock] [expr {$ck ? "active" : "inactive"}] [dict get $cfg data] $d]
            dict for {p f} [dict get $cfg outputs] { dict set st $p [oval $f $b] }
            # window means and whether the outputs are right at each window's end
            set means {}; set right {}
            for {set a $LEAK_T0} {2*$a <= $LEAK_T + 1e-9} {set a [expr {2*$a}]} {
                lappend means [expr {[::ditap::sim::integ $t $pw [expr {$a*$ns}] [expr {2*$a*$ns}]] / ($a*$ns) * 1e12}]
                set ok 1
                dict for {p f} [dict get $cfg outputs] {
                    set ve [::ditap::sim::at $t [wv $w $p] [expr {2*$a*$ns}]]
                    if {([oval $f $b] && $ve < $vdd/2.0) || (![oval $f $b] && $ve > $vdd/2.0)} { set ok 0 }
                }
                lappend right $ok
            }
            if {![lindex $right 0]} { error "leakage state $st: an output is wrong [expr {2*$LEAK_T0}] ns after the state was set" }
            set val ""; set settled 0
            for {set i 0} {$i + 1 < [llength $means]} {incr i} {
                if {![lindex $right [expr {$i+1}]]} break
                set m [lindex $means $i]; set m2 [lindex $means [expr {$i+1}]]
                if {abs($m2 - $m) <= $LEAK_SETTLE * abs($m)} { set val $m; set settled 1; break }
            }
            if {!$settled} {
                set ok {}
                foreach m $means r $right { if {!$r} break; lappend ok $m }
                set val [::ditap::util::least $ok]
            }
            lappend res [list $st $val $settled]
        } } }
    } err]} { ::ditap::sim::session_close $sess; error $err }
    ::ditap::sim::session_close $sess
    return $res
}

# ---- the task list ---------------------------------------------------------------------
# Returns a list of {name runs command}: runs is the number of ngspice runs the task makes
# (for the progress count). grid: dict slews loads cslews mslews pslews (the kit's indices).
proc ::ditap::flop::tasks {rundir c cname cfg cell key grid} {
    variable CONSTR_ITERS; variable MPW_ITERS; variable SLEW_ITERS; variable NOM_SLEW; variable F4_ITERS; variable F4_TEMP
    set lmin [::ditap::util::least [dict get $grid loads]]
    set T {}
    set d [file join $rundir $cname]
    lappend T [list leak 8 [list ::ditap::flop::bench_leak $d/leak $c $cfg $cell $key]]
    lappend T [list point 1 [list ::ditap::flop::bench_point $d/point $c $cfg $cell $key]]
    # F4 (a dynamic flop): at most F4_ITERS + 3 runs, twice at a corner at F4_TEMP; each
    # slew step of the limit two runs (short and long phases) at a corner below it
    set nf4 [expr {[dict get $cfg dynamic] ? ($F4_ITERS + 3) * ([dict get $c temp] >= $F4_TEMP ? 2 : 1) : 0}]
    set nsl [expr {($SLEW_ITERS + 3) * ([dict get $cfg dynamic] && [dict get $c temp] < $F4_TEMP ? 2 : 1)}]
    lappend T [list slewlim [expr {$nf4 + $nsl}] [list ::ditap::flop::bench_slewlim $d/slewlim $c $cfg $cell $key [::ditap::util::least [dict get $grid slews]] $lmin [dict get $grid slews]]]
    foreach j [dict keys [dict get $cfg outputs]] {
        foreach s [dict get $grid slews] {
            foreach l [dict get $grid loads] {
                lappend T [list [list arc $j $s $l] 1 [list ::ditap::flop::bench_arc $d/arc_${j}_s${s}_l${l} $c $cfg $cell $key $s $l $j $lmin]]
            }
        }
    }
    foreach sd [lsort -real -unique [concat [dict get $grid pslews] $NOM_SLEW]] {
        lappend T [list [list pins $sd] 1 [list ::ditap::flop::bench_pins $d/pins_s$sd $c $cfg $cell $key $sd $lmin]]
    }
    # the D pin energies also after an edge that captured the value held (the greater is taken)
    foreach sd [dict get $grid pslews] {
        lappend T [list [list pins $sd hold] 1 [list ::ditap::flop::bench_pins $d/pins_hold_s$sd $c $cfg $cell $key $sd $lmin hold]]
    }
    foreach kind {setup hold} { foreach ddir {rise fall} {
        foreach sd [dict get $grid cslews] { foreach sc [dict get $grid cslews] {
            lappend T [list [list $kind $ddir $sd $sc] [expr {$CONSTR_ITERS + 3}] [list ::ditap::flop::bench_constraint $d/${kind}_${ddir}_d${sd}_c$sc $c $cfg $cell $key $kind $ddir $sd $sc]]
        } }
    } }
    foreach kind {active inactive} {
        foreach sc [dict get $grid mslews] {
            # the triangle check, then the bisection (the bisection re-checks both ends)
            lappend T [list [list mpw $kind $sc] [expr {$MPW_ITERS + 4}] [list ::ditap::flop::bench_mpw $d/mpw_${kind}_c$sc $c $cfg $cell $key $kind $sc]]
        }
    }
    return $T
}

# ---- results ---------------------------------------------------------------------------
# assemble: reduce the raw results R of one corner (task name -> bench result) into the
# results file's dict. Every least or greatest choice is a call of ::ditap::util::least or
# ::ditap::util::greatest (tested on unequal inputs in both orders by
# tests/t/30_char_reduce.sh). Energies in pJ, times in ns, capacitance in pF, power in pW.
#  - leakage: per state; cell_leakage the mean of the states; energies subtract the mean
#    leakage power over their windows;
#  - output arcs: per (slew, load) the greatest delay and transition over the histories;
#    internal energy of each history = (E - P_leak T - sum of C VDD^2 over the outputs
#    that rise) / outputs that switch, the greatest per direction;
#    a history whose capture failed is left out only at a clock slew above the clock slew
#    limit (F5), where the Liberty's CLK max_transition already stops a timing tool, and
#    the results name those points ("beyond_limit"); below the limit it is an error;
#  - clock pin energies per state (D, outputs) from the arc runs at the least load: edges
#    that do not move an output, the greatest per state; 0 for a state whose edge moves
#    the output (that energy is in the output arc);
#  - pin capacitance: charge / VDD at the specification's point, per state; the range
#    (least, greatest) per direction;
#  - D pin energies per state and direction: the greater of the two histories of the D pin
#    bench (after an edge that changed the outputs, after one that held them).
proc ::ditap::flop::assemble {R cfg c grid} {
    set g ::ditap::util::greatest; set lst ::ditap::util::least; set mean ::ditap::util::mean
    set vdd [dict get $c vdd]
    set pol [expr {[dict get $cfg edge] eq "rise"}]
    set clk [dict get $cfg clock]; set dp [dict get $cfg data]
    set outs [dict keys [dict get $cfg outputs]]
    set slews [dict get $grid slews]; set loads [dict get $grid loads]
    set lmin [$lst $loads]
    set out [dict create]
    # clock level of a state ("active"/"inactive") as the pin's level
    set lvl [list apply {{pol x} { expr {$x eq "active" ? $pol : ($x eq "inactive" ? 1 - $pol : $x)} }} $pol]
    # leakage
    set lk {}
    set unsettled {}
    foreach sv [dict get $R leak] {
        lassign $sv st p settled
        dict set st $clk [{*}$lvl [dict get $st $clk]]
        lappend lk [list $st $p]
        if {!$settled} { lappend unsettled $st }
    }
    dict set out leak_unsettled $unsettled
    set pl {}; foreach x $lk { lappend pl [lindex $x 1] }
    dict set out leakage $lk
    dict set out cell_leakage [$mean $pl]
    set pleak [expr {[$mean $pl] * 1e-12}]   ;# W
    set eleak [list apply {{pleak T} { expr {$pleak * $T * 1e-9 * 1e12} }} $pleak]   ;# pJ over T ns
    # clock slew limit
    set sl [dict get $R slewlim]
    dict set out slew_limit [dict get $sl value]
    dict set out slew_limited [dict get $sl limited]
    # F4 of a dynamic flop (bench_slewlim), and the long phase of its limit search
    if {[dict exists $cfg dynamic] && [dict get $cfg dynamic] && ![dict exists $sl f4]} { error "clock slew limit: no F4 result for a dynamic flop" }
    if {[dict exists $sl f4]} { dict set out f4 [dict get $sl f4]; dict set out slew_long_phase [dict get $sl long] }
    # the Liberty CLK max_transition (clk_maxtr: the limit less SLEW_GUARD, never above the
    # greatest table slew)
    set maxtr [::ditap::flop::clk_maxtr [dict get $sl value] $slews]
    dict set out clk_max_transition $maxtr
    # output arcs
    set beyond {}
    foreach j $outs {
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set tab($k) {} }
        foreach s $slews {
            foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set row($k) {} }
            foreach l $loads {
                set ev [dict get $R [list arc $j $s $l] events]
                foreach k {delay_rise delay_fall tran_rise tran_fall e_rise e_fall} { set v($k) {} }
                set nbad 0
                foreach e $ev {
                    if {[dict get $e kind] ne "change"} continue
                    set okall 1
                    foreach p $outs { if {![dict get $e out $p ok]} { set okall 0 } }
                    if {!$okall} { incr nbad; continue }
                    set x [dict get $e out $j]
                    set d [dict get $x dir]
                    lappend v(delay_$d) [dict get $x delay]
                    lappend v(tran_$d) [dict get $x tran]
                    set ein [expr {[dict get $e E] - [{*}$eleak [dict get $e T]]}]
                    foreach p $outs {
                        if {[dict get $e out $p dir] eq "rise"} { set ein [expr {$ein - ($p eq $j ? $l : $lmin) * $vdd * $vdd}] }
                    }
                    lappend v(e_$d) [expr {$ein / [llength $outs]}]
                }
                if {$nbad} {
                    if {$s <= $maxtr} { error "output $j, clock slew $s ns, load $l pF: $nbad capture(s) failed at a slew within the clock slew limit $maxtr ns" }
                    lappend beyond [list $j $s $l $nbad]
                }
                foreach k {delay_rise delay_fall tran_rise tran_fall e_rise e_fall} {
                    if {![llength $v($k)]} { error "output $j, clock slew $s ns, load $l pF: no history gave $k" }
                }
                lappend row(cell_rise) [$g $v(delay_rise)]; lappend row(cell_fall) [$g $v(delay_fall)]
                lappend row(rise_transition) [$g $v(tran_rise)]; lappend row(fall_transition) [$g $v(tran_fall)]
                lappend row(rise_power) [$g $v(e_rise)]; lappend row(fall_power) [$g $v(e_fall)]
            }
            foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { lappend tab($k) $row($k) }
        }
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set out arc $j $k $tab($k) }
    }
    # clock pin energies per state (D, outputs), per clock slew, from the arcs at the least
    # load on the first output
    set j0 [lindex $outs 0]
    set states {}
    foreach d {0 1} { foreach b {0 1} {
        set st [dict create $dp $d]
        dict for {p f} [dict get $cfg outputs] { dict set st $p [oval $f $b] }
        lappend states $st
    } }
    foreach st $states { foreach cd {rise fall} { set cp($st,$cd) {} } }
    foreach s $slews {
        set ev [dict get $R [list arc $j0 $s $lmin] events]
        # an edge counts only where the capture of its cycle (the active edge k) was right
        unset -nocomplain okk
        foreach e $ev {
            if {[dict get $e edge] ne "active"} continue
            set okk([dict get $e k]) 1
            foreach p $outs { if {![dict get $e out $p ok]} { set okk([dict get $e k]) 0 } }
        }
        foreach st $states {
            foreach cd {rise fall} {
                set xs {}; set moves 0
                foreach e $ev {
                    if {[dict get $e cdir] ne $cd || [dict get $e state] ne $st} continue
                    if {[dict get $e kind] eq "change"} { set moves 1; continue }
                    if {!$okk([dict get $e k])} continue
                    lappend xs [expr {[dict get $e E] - [{*}$eleak [dict get $e T]]}]
                }
                if {[llength $xs]} { lappend cp($st,$cd) [$g $xs] } elseif {$moves} { lappend cp($st,$cd) 0 } else {
                    if {$s <= $maxtr} { error "clock pin energy: no $cd edge in state $st at clock slew $s ns" }
                    lappend cp($st,$cd) ""
                }
            }
        }
    }
    set cpow {}
    foreach st $states {
        foreach cd {rise fall} {
            # a slew beyond the limit without a value takes the value of the slew below it
            set vals $cp($st,$cd); set fixed {}
            foreach x $vals { if {$x eq ""} { set x [lindex $fixed end] }; lappend fixed $x }
            set cp($st,$cd) $fixed
        }
        lappend cpow [list $st $cp($st,rise) $cp($st,fall)]
    }
    dict set out clk_power $cpow
    # clock pin capacitance at the specification's point
    set P [dict get $R point]
    set qr {}; set qf {}
    foreach e [dict get $P events] {
        if {[dict get $e cdir] eq "rise"} { lappend qr [expr {[dict get $e q] / $vdd}] } else { lappend qf [expr {[dict get $e q] / $vdd}] }
    }
    dict set out clk_cap [dict create rise [list [$lst $qr] [$g $qr]] fall [list [$lst $qf] [$g $qf]]]
    # the specification's point: worst delays and transitions, ripple
    foreach j $outs {
        foreach k {delay_rise delay_fall tran_rise tran_fall} { set v($k) {} }
        foreach e [dict get $P events] {
            if {[dict get $e kind] ne "change"} continue
            set x [dict get $e out $j]
            if {![dict get $x ok]} { error "the specification's point: a capture on $j failed" }
            lappend v(delay_[dict get $x dir]) [dict get $x delay]; lappend v(tran_[dict get $x dir]) [dict get $x tran]
        }
        dict set out point $j [dict create cell_rise [$g $v(delay_rise)] cell_fall [$g $v(delay_fall)] \
            rise_transition [$g $v(tran_rise)] fall_transition [$g $v(tran_fall)]]
    }
    dict set out ripple [dict get $P ripple]
    # D pin: capacitance at 0.100 ns, energies per D slew and state (clock level, outputs)
    set pn [dict get $R [list pins $::ditap::flop::NOM_SLEW]]
    set qr {}; set qf {}
    dict for {name e} $pn {
        if {[dict get $e dir] eq "rise"} { lappend qr [expr {[dict get $e q] / $vdd}] } else { lappend qf [expr {-[dict get $e q] / $vdd}] }
    }
    dict set out d_cap [dict create rise [list [$lst $qr] [$g $qr]] fall [list [$lst $qf] [$g $qf]]]
    set dstates {}
    dict for {name e} $pn {
        set st [dict get $e state]; dict set st $clk [{*}$lvl [dict get $st $clk]]
        if {$st ni $dstates} { lappend dstates $st }
    }
    set dpow {}
    foreach st $dstates {
        set rr {}; set ff {}
        foreach sd [dict get $grid pslews] {
            set xr {}; set xf {}
            # both histories of the D pin bench (change, hold)
            foreach pk [list [list pins $sd] [list pins $sd hold]] {
                if {![dict exists $R $pk]} { error "D pin energies: no results of the bench '$pk'" }
                dict for {name e} [dict get $R $pk] {
                    set s2 [dict get $e state]; dict set s2 $clk [{*}$lvl [dict get $s2 $clk]]
                    if {$s2 ne $st} continue
                    set x [expr {[dict get $e E] - [{*}$eleak [dict get $e T]]}]
                    if {[dict get $e dir] eq "rise"} { lappend xr $x } else { lappend xf $x }
                }
            }
            lappend rr [$g $xr]; lappend ff [$g $xf]
        }
        lappend dpow [list $st $rr $ff]
    }
    dict set out d_power $dpow
    dict set out d_max_transition [$g [concat [dict get $grid cslews] [dict get $grid pslews]]]
    # constraints: rows over D slew, columns over clock slew; a point where the cell did not
    # capture at all is accepted only at a clock slew above the clock slew limit, and takes
    # the value of the nearest lower clock slew of its row (named in "beyond_limit")
    set fill [list apply {{maxtr what sl vals} {
        upvar 1 beyond beyond
        set out {}
        foreach s $sl v $vals {
            if {$v eq ""} {
                if {$s <= $maxtr} { error "$what: the cell did not capture at clock slew $s ns, within the clock slew limit $maxtr ns" }
                if {![llength $out]} { error "$what: no clock slew of the row captured" }
                set v [lindex $out end]
                lappend beyond [list $what $s]
            }
            lappend out $v
        }
        return $out
    }} $maxtr]
    foreach kind {setup hold} { foreach ddir {rise fall} {
        set rows {}
        foreach sd [dict get $grid cslews] {
            set r {}
            foreach sc [dict get $grid cslews] { lappend r [dict get $R [list $kind $ddir $sd $sc] value] }
            lappend rows [{*}$fill "$kind $ddir D slew $sd" [dict get $grid cslews] $r]
        }
        dict set out $kind $ddir $rows
    } }
    # least pulse widths
    foreach kind {active inactive} {
        set r {}; set tri {}
        foreach sc [dict get $grid mslews] {
            lappend r [dict get $R [list mpw $kind $sc] value]
            lappend tri [dict get $R [list mpw $kind $sc] triangle]
        }
        set r [{*}$fill "min_pulse_width $kind" [dict get $grid mslews] $r]
        # a filled pulse width is never below the triangular pulse of its own slew
        set r [lmap w $r sc [dict get $grid mslews] { expr {max($w, $sc / 0.6 + 0.001)} }]
        dict set out mpw $kind $r
        dict set out mpw_triangle $kind $tri
    }
    dict set out beyond_limit $beyond
    return $out
}
