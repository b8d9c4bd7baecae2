# Unit test of ::ditap::flop::assemble (char/kinds/flop.tcl) on synthetic bench results:
# every greatest or least choice it makes, on unequal inputs given in both orders (order
# "ab" and "ba"). Test code: it builds raw results as the benches return them, for a
# one-point grid. Runs under the harness tests/cases/unit.tcl: one line per case, the
# verdict line "UNIT PASS|FAIL: R cases run of P planned, F failed" last; exit 1 on a
# failed case or a count that differs from the plan (38 cases: 14 per order, 3 per clock
# edge, 1 failed capture within the limit, 3 beyond it).
#   tclsh tests/cases/char/assemble_unit.tcl
set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $top tests cases unit.tcl]
source [file join $top char lib util.tcl]
source [file join $top char lib sim.tcl]
source [file join $top char kinds flop.tcl]
::unit::plan 38
proc t {name got want} { ::unit::near $name $got $want 1e-12 }
set cfg {kind flop edge rise clock CLK data D outputs {Q_N IQN} ties {} footprint x ff {IQ IQN}}
set grid {slews {0.1} loads {0.01} cslews {0.1} mslews {0.1} pslews {0.1}}
set c {vdd 1.0}
# one event record
proc ev {k kind edge cdir d qn E q {dir ""} {delay ""} {tran ""} {ok 1}} {
    set r [dict create k $k kind $kind edge $edge cdir $cdir state [dict create D $d Q_N $qn] E $E T 1.0 q $q]
    if {$edge eq "active"} {
        set o [dict create ok $ok dir $dir]
        if {$delay ne ""} { dict set o delay $delay; dict set o tran $tran }
        dict set r out Q_N $o
    }
    return $r
}
foreach order {ab ba} {
    # a: the first value of each pair, b: the second; "ba" gives them in the other order
    proc pick {x y} { upvar order order; return [expr {$order eq "ab" ? [list $x $y] : [list $y $x]}] }
    lassign [pick 0.10 0.20] d1 d2      ;# Q_N rise delays of two histories
    lassign [pick 0.03 0.05] t1 t2      ;# their transitions
    lassign [pick 0.30 0.25] f1 f2      ;# Q_N fall delays
    lassign [pick 0.040 0.070] e1 e2    ;# supply energies of two rises (pJ)
    lassign [pick 0.002 0.004] h1 h2    ;# clock rise energies in state D 0, Q_N 1
    lassign [pick 0.0050 0.0060] q1 q2  ;# clock rise charges (pC)
    set events [list \
        [ev 1 hold active rise 0 1 $h1 $q1 rise] [ev 1 inactive inactive fall 1 1 0.01 0.007] \
        [ev 2 change active rise 1 1 0.02 0.005 fall $f1 0.02] [ev 2 inactive inactive fall 0 0 0.01 0.007] \
        [ev 3 change active rise 0 0 $e1 0.005 rise $d1 $t1] [ev 3 inactive inactive fall 1 1 0.01 0.007] \
        [ev 4 change active rise 1 1 0.02 0.005 fall $f2 0.02] [ev 4 inactive inactive fall 1 0 0.01 0.007] \
        [ev 5 hold active rise 1 0 0.003 $q2 fall] [ev 5 inactive inactive fall 0 0 0.01 0.007] \
        [ev 6 change active rise 0 0 $e2 0.005 rise $d2 $t2] [ev 6 inactive inactive fall 0 1 0.01 0.007] \
        [ev 7 hold active rise 0 1 $h2 0.005 rise] [ev 7 inactive inactive fall 1 1 0.01 0.007] ]
    lassign [pick 100.0 50.0] l1 l2
    set leak [list [list {CLK active D 0 Q_N 1} $l1 1] [list {CLK inactive D 0 Q_N 1} $l2 1] \
        [list {CLK active D 1 Q_N 0} 60.0 1] [list {CLK inactive D 1 Q_N 0} 70.0 0]]
    lassign [pick 0.0030 0.0040] p1 p2
    set pins [dict create \
        rise_a_0 [dict create dir rise state {CLK active Q_N 1} E 0.001 T 1.0 q $p1] \
        fall_a_0 [dict create dir fall state {CLK active Q_N 1} E 0.002 T 1.0 q -0.0035] \
        rise_i_1 [dict create dir rise state {CLK inactive Q_N 0} E 0.003 T 1.0 q $p2] \
        fall_i_1 [dict create dir fall state {CLK inactive Q_N 0} E 0.004 T 1.0 q -0.0036]]
    # the D pin energies of the second history (hold): rise_a_0 against the first's
    lassign [pick 0.0010 0.0017] y1 y2
    set pins [dict set pins rise_a_0 E $y1]
    set pinsh [dict create rise_a_0 [dict create dir rise state {CLK active Q_N 1} E $y2 T 1.0 q 0.0031] \
        fall_a_0 [dict create dir fall state {CLK active Q_N 1} E 0.002 T 1.0 q -0.0035] \
        rise_i_1 [dict create dir rise state {CLK inactive Q_N 0} E 0.003 T 1.0 q 0.0031] \
        fall_i_1 [dict create dir fall state {CLK inactive Q_N 0} E 0.004 T 1.0 q -0.0036]]
    set R [dict create leak $leak slewlim {value 20.0 limited 0} \
        [list arc Q_N 0.1 0.01] [dict create events $events] \
        point [dict create events $events ripple 0.01] \
        [list pins 0.1] $pins [list pins 0.100] $pins [list pins 0.1 hold] $pinsh \
        {setup rise 0.1 0.1} {value 0.1} {setup fall 0.1 0.1} {value 0.2} \
        {hold rise 0.1 0.1} {value -0.1} {hold fall 0.1 0.1} {value 0.05} \
        {mpw active 0.1} {value 0.3 triangle 0} {mpw inactive 0.1} {value 0.4 triangle 0}]
    if {[catch {::ditap::flop::assemble $R $cfg $c $grid} A]} { ::unit::fail "$order: assemble" $A; continue }
    set pl [expr {([::ditap::util::mean [list $l1 $l2 60.0 70.0]]) * 1e-12}]
    t "$order cell_leakage: the mean of the states" [dict get $A cell_leakage] [expr {($l1 + $l2 + 130.0) / 4}]
    t "$order cell_rise: the greater of 0.10 and 0.20" [lindex [dict get $A arc Q_N cell_rise] 0 0] 0.20
    t "$order cell_fall: the greater of 0.30 and 0.25" [lindex [dict get $A arc Q_N cell_fall] 0 0] 0.30
    t "$order rise_transition: the greater of 0.03 and 0.05" [lindex [dict get $A arc Q_N rise_transition] 0 0] 0.05
    t "$order rise_power: the greater history" [lindex [dict get $A arc Q_N rise_power] 0 0] [expr {0.070 - $pl*1e-9*1e12 - 0.01*1.0}]
    t "$order point cell_rise: the greater" [dict get $A point Q_N cell_rise] 0.20
    t "$order CLK rise power in !D&Q_N: the greater" [lindex [lindex [dict get $A clk_power] 0] 1 0] [expr {0.004 - $pl*1e-9*1e12}]
    t "$order CLK rise_capacitance range least" [lindex [dict get $A clk_cap rise] 0] 0.0050
    t "$order CLK rise_capacitance range greatest" [lindex [dict get $A clk_cap rise] 1] 0.0060
    t "$order D rise power in state CLK active, Q_N 1: the greater of the two histories" [lindex [lindex [dict get $A d_power] 0] 1 0] [expr {0.0017 - $pl*1e-9*1e12}]
    t "$order D rise capacitance range least" [lindex [dict get $A d_cap rise] 0] 0.0030
    t "$order D rise capacitance range greatest" [lindex [dict get $A d_cap rise] 1] 0.0040
    t "$order CLK max_transition: the lesser of the limit and the greatest slew" [dict get $A clk_max_transition] 0.1
    t "$order one unsettled leakage state" [llength [dict get $A leak_unsettled]] 1
}
# the clock level of the states: the phase after the capturing edge ("active") is CLK high
# for a cell that captures at the rising edge, CLK low for one that captures at the falling
# edge (leakage and D pin states; the clock pin's own states carry no clock level)
foreach {edge lvl} {rise 1 fall 0} {
    if {[catch {::ditap::flop::assemble $R [dict replace $cfg edge $edge] $c $grid} A]} { ::unit::fail "edge $edge: assemble" $A; continue }
    t "edge $edge: leakage state of the active phase has CLK $lvl" [dict get [lindex [dict get $A leakage] 0 0] CLK] $lvl
    t "edge $edge: leakage state of the inactive phase has CLK [expr {1 - $lvl}]" [dict get [lindex [dict get $A leakage] 1 0] CLK] [expr {1 - $lvl}]
    t "edge $edge: D pin state of the active phase has CLK $lvl" [dict get [lindex [dict get $A d_power] 0 0] CLK] $lvl
}
# a failed capture: an error within the clock slew limit; beyond it, left out and named
set bevents [lreplace $events 2 2 [ev 2 change active rise 1 1 0.02 0.005 fall 0.9 0.02 0]]
dict set R [list arc Q_N 0.1 0.01] events $bevents
t "a failed capture at a slew within the limit is an error" [catch {::ditap::flop::assemble $R $cfg $c $grid}] 1
dict set R slewlim {value 0.05 limited 1}
if {[catch {::ditap::flop::assemble $R $cfg $c $grid} A]} { ::unit::fail "beyond the limit: assemble" $A } else {
    t "beyond the limit: CLK max_transition is 0.95 x the limit 0.05" [dict get $A clk_max_transition] 0.0475
    t "beyond the limit: the failed history is left out (cell_fall of the other one)" [lindex [dict get $A arc Q_N cell_fall] 0 0] $f2
    t "beyond the limit: the point is named" [llength [dict get $A beyond_limit]] 1
}
::unit::done
