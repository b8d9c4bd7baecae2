#!/usr/bin/env tclsh
# DITAP characteriser: ngspice benches for one cell at the corners of the DITAP
# specification, §2; writes one results file per corner for char/liberty.tcl.
#
#   tclsh char/char.tcl -cell dfpt_tspc_1 -netlist <cdl or pex netlist> -kitdir $PDK_ROOT/ihp-sg13g2
#                       -rundir build/char/<netlist kind> -corners "tt ss ff" [-jobs 4]
#
# Results: <rundir>/<corner>/<cell>.res (a Tcl dict; times in ns, capacitance in pF,
# energy in pJ, power in pW). Criteria (also written into each results file):
#  - delay: CLK 50 % to Q_N 50 %; transition: 20 % to 80 % (kit Liberty thresholds);
#    input slews are 20-80 % times (a ramp of slew/0.6 from rail to rail).
#  - setup/hold: bisection, 12 steps, on the D-to-CLK 50 % skew (setup between -0.5 and
#    1.0 ns, hold between -0.7 and 1.0 ns); a step passes when Q_N takes the captured value
#    with a CLK->Q_N delay at most 10 % above the delay with D 1.0 ns from the edge, and
#    still holds it 1.2 ns after the edge. The value written is the passing end.
#  - internal energy: supply energy in the event's window, less leakage over the window
#    (cell leakage of the corner), less C_load*VDD^2 for a rising Q_N.
#  - leakage: see bench_leak (1 us hold per state, averaged over 0.80-0.95 us).
#  - pin capacitance: charge delivered by the pin's source during its ramp / VDD.
#  - CLK slew limit: the greatest CLK slew (bisection, 10 steps, between the kit's least and
#    greatest slew index) at which the captures 1,0,0,1,1,0 all give the right Q_N with no
#    extra Q_N crossing of VDD/2.

set here [file dirname [file normalize [info script]]]
source [file join $here lib sim.tcl]
source [file join $here lib util.tcl]
source [file join $here lib kitlib.tcl]

proc usage {} { puts stderr "usage: char.tcl -cell C -netlist F -kitdir D -rundir D -corners {tt ss ff} \[-jobs N\]"; exit 2 }
array set opt {-jobs 4 -corners {tt ss ff} -benches {}}
if {[llength $argv] % 2} usage
array set opt $argv
foreach k {-cell -netlist -kitdir -rundir} { if {![info exists opt($k)]} usage }
set cell $opt(-cell)
set ::ditap::pool::max $opt(-jobs)
set ::ditap::sim::kitdir $opt(-kitdir)
set cfgfile [file join $here cells $cell.tcl]
if {![file exists $cfgfile]} { puts stderr "ERROR: no characterisation data for cell '$cell' ($cfgfile)"; exit 2 }
source $cfgfile
if {[dict get $cellcfg kind] ne "dff_pos_inv"} { puts stderr "ERROR: no benches for kind [dict get $cellcfg kind]"; exit 2 }
if {![file readable $opt(-netlist)]} { puts stderr "ERROR: netlist $opt(-netlist) not found"; exit 2 }
set allc [::ditap::kitlib::corners [file join $here corners.txt]]
set rundir [file normalize $opt(-rundir)]
file mkdir $rundir
set ::ditap::sim::cellnet [file join $rundir $cell.sim.spice]
set ::ditap::sim::cellports [::ditap::sim::convert_netlist $opt(-netlist) $::ditap::sim::cellnet $cell]
if {[string toupper $::ditap::sim::cellports] ne "Q_N CLK D VDD VSS"} {
    puts stderr "ERROR: $cell ports are '$::ditap::sim::cellports', the benches expect Q_N CLK D VDD VSS"; exit 2
}

set ns 1e-9
set NOM_LOAD 0.010   ;# pF, the DITAP specification §12 output load (constraint benches)
set SETUP_RANGE {-0.5 1.0}
set HOLD_RANGE {-0.7 1.0}
set CONSTR_ITERS 12
set SLEW_ITERS 10
set PUSHOUT 1.10

# ---------------- benches (each runs inside a coroutine) ----------------

# CLK->Q_N arc bench at CLK slew s (ns) and load l (pF): period 6 ns, captures 1,0,0,1,1
# at edges 1..5 (t = 1, 7, 13, 19, 25 ns; CLK falls 3 ns after each). Edge 2: Q_N rises;
# edge 4: Q_N falls; edges 3 and 5: no output change. D moves to the next value 2.0 ns
# after each rising edge (CLK high, D slew 0.0186 ns), so that the CLK falls see the four
# states (D, Q_N): after edge 1 (0, 0) and edge 3 (1, 1) D changed in the high phase, after
# edge 2 (0, 1) and edge 4 (1, 0) it did not.
proc bench_arc {c cname s l} {
    global ns rundir cell
    set vdd [dict get $c vdd]
    set caps {1 0 0 1 1}
    set ce {}; set de {}
    set r [expr {$s / 0.6}]
    for {set k 0} {$k < 5} {incr k} {
        set tk [expr {1.0 + 6.0 * $k}]
        lappend ce [list [expr {$tk*$ns}] [expr {$s*$ns}] 1] [list [expr {($tk+3.0)*$ns}] [expr {$s*$ns}] 0]
        if {$k < 4} { lappend de [list [expr {($tk+2.0)*$ns}] [expr {0.0186*$ns}] [lindex $caps [expr {$k+1}]]] }
    }
    set dir [file join $rundir $cname [format "arc_s%s_l%s" $s $l]]
    ::ditap::sim::deck $dir $c $cell [dict create title "CLK->Q_N arc, slew $s ns, load $l pF" \
        clk [::ditap::sim::pwl 0 $vdd $ce] d [::ditap::sim::pwl 1 $vdd $de] \
        load ${l}p tstop [expr {27.9*$ns}] ]
    set w [::ditap::sim::run $dir]
    set t [dict get $w t]; set q [dict get $w qn]
    set res [dict create]
    set h [expr {$vdd / 2.0}]
    foreach {edge dir} {2 rise 4 fall} {
        set tk [expr {(1.0 + 6.0*($edge-1))*$ns}]
        set ts [expr {$tk - $r*$ns/2.0}]
        set before [::ditap::sim::at $t $q $ts]
        set after [::ditap::sim::at $t $q [expr {$tk + 1.5*$ns}]]
        if {($dir eq "rise" && !($before < $h && $after > $h)) || ($dir eq "fall" && !($before > $h && $after < $h))} {
            error "$dir arc at edge $edge did not switch ($before V -> $after V) in $dir"
        }
        set t50 [::ditap::sim::cross $t $q $h $dir $ts]
        if {$dir eq "rise"} {
            set ta [::ditap::sim::cross $t $q [expr {0.2*$vdd}] rise $ts]
            set tb [::ditap::sim::cross $t $q [expr {0.8*$vdd}] rise $ts]
        } else {
            set ta [::ditap::sim::cross $t $q [expr {0.8*$vdd}] fall $ts]
            set tb [::ditap::sim::cross $t $q [expr {0.2*$vdd}] fall $ts]
        }
        foreach x [list $t50 $ta $tb] { if {$x eq ""} { error "arc $dir: a threshold was not crossed in $dir" } }
        dict set res delay_$dir [expr {($t50 - $tk)/$ns}]
        dict set res tran_$dir [expr {($tb - $ta)/$ns}]
    }
    # supply energy and CLK charge per event (pJ, pC)
    set pw {}
    foreach iv [dict get $w ivdd] { lappend pw [expr {-$vdd * $iv}] }
    set ic {}
    foreach iv [dict get $w iclk] { lappend ic [expr {-$iv}] }
    for {set k 0} {$k < 5} {incr k} {
        set tk [expr {(1.0 + 6.0*$k)*$ns}]
        set w0 [expr {$tk - ($r/2.0 + 0.02)*$ns}]; set w1 [expr {$tk + 1.9*$ns}]
        dict set res erise[expr {$k+1}] [expr {[::ditap::sim::integ $t $pw $w0 $w1]*1e12}]
        dict set res wrise[expr {$k+1}] [expr {($w1-$w0)/$ns}]
        set q0 [::ditap::sim::integ $t $ic $w0 [expr {$tk + ($r/2.0 + 0.02)*$ns}]]
        dict set res crise[expr {$k+1}] [expr {$q0/$vdd*1e12}]
        if {$k < 4} {
            set tf [expr {$tk + 3.0*$ns}]
            set w0 [expr {$tf - ($r/2.0 + 0.02)*$ns}]; set w1 [expr {$tf + 0.75*$ns}]
            dict set res efall[expr {$k+1}] [expr {[::ditap::sim::integ $t $pw $w0 $w1]*1e12}]
            dict set res wfall[expr {$k+1}] [expr {($w1-$w0)/$ns}]
            set q0 [::ditap::sim::integ $t $ic $w0 [expr {$tf + ($r/2.0 + 0.02)*$ns}]]
            dict set res cfall[expr {$k+1}] [expr {-$q0/$vdd*1e12}]
        }
    }
    # output ripple (the DITAP specification §7, F6): largest distance of Q_N from its rail
    # while it holds: Q_N = 1 from 1 ns after edge 2 to the start of edge 4 (through the
    # no-change edge 3), Q_N = 0 from 1 ns after edge 4 to 2.9 ns after edge 5 (through the
    # no-change edge 5); as a fraction of VDD
    set rip 0.0
    foreach {lvl a b} [list 1 [expr {8.0*$ns}] [expr {(19.0 - $r/2.0)*$ns}] 0 [expr {20.0*$ns}] [expr {27.9*$ns}]] {
        if {$lvl} {
            set m [expr {max(abs([::ditap::sim::vmin $t $q $a $b] - $vdd), abs([::ditap::sim::vmax $t $q $a $b] - $vdd))}]
        } else {
            set m [expr {max(abs([::ditap::sim::vmax $t $q $a $b]), abs([::ditap::sim::vmin $t $q $a $b]))}]
        }
        if {$m > $rip} { set rip $m }
    }
    dict set res ripple [expr {$rip / $vdd}]
    return $res
}

# D pin bench at slew s: CLK rises at 1 ns (captures D = 0, Q_N = 1), falls at 4 ns,
# rises at 8 ns (captures D = 1, Q_N = 0), falls at 11 ns, rises at 14 ns (no change).
# D events, each in one state (CLK, Q_N): rise 2.0 / fall 3.0 ns (1, 1); rise 5.0 / fall
# 6.0 ns (0, 1); rise 7.0 ns (sets up the capture of 1, not measured); fall 9.0 / rise
# 10.0 ns (1, 0); fall 12.0 / rise 13.0 ns (0, 0).
proc bench_pins {c cname s} {
    global ns rundir cell
    set vdd [dict get $c vdd]
    set r [expr {$s / 0.6}]
    set ce {}
    foreach {tc v} {1.0 1 4.0 0 8.0 1 11.0 0 14.0 1} { lappend ce [list [expr {$tc*$ns}] [expr {$s*$ns}] $v] }
    set de {}
    foreach {td v} {2.0 1 3.0 0 5.0 1 6.0 0 7.0 1 9.0 0 10.0 1 12.0 0 13.0 1} { lappend de [list [expr {$td*$ns}] [expr {$s*$ns}] $v] }
    set dir [file join $rundir $cname [format "pins_s%s" $s]]
    ::ditap::sim::deck $dir $c $cell [dict create title "D pin bench, slew $s ns" \
        clk [::ditap::sim::pwl 0 $vdd $ce] d [::ditap::sim::pwl 0 $vdd $de] \
        load 0.01p tstop [expr {14.6*$ns}] ]
    set w [::ditap::sim::run $dir]
    set t [dict get $w t]; set q [dict get $w qn]
    set h [expr {$vdd/2.0}]
    if {[::ditap::sim::vmin $t $q [expr {2.0*$ns}] [expr {8.0*$ns}]] < $h} { error "pins bench: Q_N did not hold 1 while D toggled" }
    if {[::ditap::sim::vmax $t $q [expr {9.0*$ns}] [expr {14.6*$ns}]] > $h} { error "pins bench: Q_N did not hold 0 while D toggled" }
    set pw {}; foreach iv [dict get $w ivdd] { lappend pw [expr {-$vdd * $iv}] }
    set idl {}; foreach iv [dict get $w id] { lappend idl [expr {-$iv}] }
    set res [dict create]
    foreach {td name} {2.0 rise_clk1_qn1 3.0 fall_clk1_qn1 5.0 rise_clk0_qn1 6.0 fall_clk0_qn1
                       9.0 fall_clk1_qn0 10.0 rise_clk1_qn0 12.0 fall_clk0_qn0 13.0 rise_clk0_qn0} {
        set te [expr {$td*$ns}]
        set w0 [expr {$te - ($r/2.0 + 0.02)*$ns}]; set w1 [expr {$te + 0.5*$ns}]
        dict set res e_$name [expr {[::ditap::sim::integ $t $pw $w0 $w1]*1e12}]
        dict set res w_$name [expr {($w1-$w0)/$ns}]
        set qd [::ditap::sim::integ $t $idl $w0 [expr {$te + ($r/2.0 + 0.02)*$ns}]]
        if {[string match fall* $name]} { set qd [expr {-$qd}] }
        dict set res c_$name [expr {$qd/$vdd*1e12}]
    }
    return $res
}

# Leakage bench: eight static states (CLK, D, Q_N), each held 1 us; the supply power is
# averaged over 0.80-0.95 us of each hold (the subthreshold tails of the dynamic nodes
# after an event last about a microsecond; at 125 C some held states drift within a few
# microseconds). Q_N must be on its side of VDD/2 at both ends of the window.
# Returns state "CLK D Q_N" -> power (pW).
proc bench_leak {c cname} {
    global ns rundir cell
    set vdd [dict get $c vdd]
    set s 0.0966
    set H 1000.0
    # event k at 1 ns + k*H: {signal value} pairs (the D rise of event 4 comes 1 ns before
    # its CLK rise), and the state after it
    set ev {
        {{clk 1}}          {1 0 1}
        {{d 1}}            {1 1 1}
        {{clk 0}}          {0 1 1}
        {{d 0}}            {0 0 1}
        {{d 1} {clk 1}}    {1 1 0}
        {{d 0}}            {1 0 0}
        {{clk 0}}          {0 0 0}
        {{d 1}}            {0 1 0}
    }
    set ce {}; set de {}; set win {}
    set k 0
    foreach {sigs st} $ev {
        set tk [expr {1.0 + $k*$H}]
        set off [expr {[llength $sigs] > 1 ? -1.0 : 0.0}]
        foreach sv $sigs {
            lassign $sv sig v
            set te [expr {($tk + $off)*$ns}]
            if {$sig eq "clk"} { lappend ce [list $te [expr {$s*$ns}] $v] } else { lappend de [list $te [expr {$s*$ns}] $v] }
            set off [expr {$off + 1.0}]
        }
        lappend win [expr {$tk + 800.0}] $st
        incr k
    }
    set dir [file join $rundir $cname leak]
    ::ditap::sim::deck $dir $c $cell [dict create title "leakage states" \
        clk [::ditap::sim::pwl 0 $vdd $ce] d [::ditap::sim::pwl 0 $vdd $de] \
        load 0.01p tstop [expr {(1.0 + 8*$H)*$ns}] abstol 1e-15 maxstep 2e-9 save {v(q_n) i(VDD)}]
    set w [::ditap::sim::run $dir]
    set t [dict get $w t]; set q [dict get $w qn]
    set pw {}; foreach iv [dict get $w ivdd] { lappend pw [expr {-$vdd * $iv}] }
    set res [dict create]
    foreach {t0 st} $win {
        lassign $st ck dv qv
        set a [expr {$t0*$ns}]; set b [expr {($t0+150.0)*$ns}]
        foreach x [list $a $b] {
            set qa [::ditap::sim::at $t $q $x]
            if {($qv && $qa < 0.5*$vdd) || (!$qv && $qa > 0.5*$vdd)} { error "leakage bench: Q_N is $qa V at [expr {$x/$ns}] ns in state CLK=$ck D=$dv Q_N=$qv" }
        }
        dict set res "$ck$dv$qv" [expr {[::ditap::sim::integ $t $pw $a $b] / ($b - $a) * 1e12}]
    }
    return $res
}

# One constraint step. kind setup|hold, ddir rise|fall (the D edge), sd D slew, sc CLK
# slew (ns), skew (ns: setup = CLK 50 % minus D 50 %; hold = D 50 % minus CLK 50 %).
# CLK rises at 0.5 ns (edge 1, captures the starting D), falls at 1.5 ns, rises at 2.5 ns
# (edge 2, the judged capture) and stays high. Returns {ok delay_ns}; ok 0 when Q_N did
# not cross VDD/2 towards the captured value within 1.0 ns of edge 2, or did not hold it
# 1.2 ns after edge 2.
proc constr_step {c cname kind ddir sd sc skew} {
    global ns rundir cell NOM_LOAD
    set vdd [dict get $c vdd]
    set t1 0.5; set t2 2.5
    set ce [list [list [expr {$t1*$ns}] [expr {$sc*$ns}] 1] [list [expr {($t1+1.0)*$ns}] [expr {$sc*$ns}] 0] [list [expr {$t2*$ns}] [expr {$sc*$ns}] 1]]
    if {$kind eq "setup"} {
        # capture at edge 2 the value D moves to
        set d0 [expr {$ddir eq "rise" ? 0 : 1}]
        set de [list [list [expr {($t2 - $skew)*$ns}] [expr {$sd*$ns}] [expr {1-$d0}]]]
        set cap [expr {1-$d0}]
    } else {
        # hold: D takes the value to capture at 1.2 ns and leaves it at t2 + skew
        set cap [expr {$ddir eq "rise" ? 0 : 1}]
        set d0 [expr {1-$cap}]
        set de [list [list [expr {1.2*$ns}] [expr {$sd*$ns}] $cap] [list [expr {($t2 + $skew)*$ns}] [expr {$sd*$ns}] $d0]]
    }
    set dir [file join $rundir $cname [format "%s_%s_d%s_c%s" $kind $ddir $sd $sc]]
    ::ditap::sim::deck $dir $c $cell [dict create title "$kind $ddir, D slew $sd, CLK slew $sc, skew $skew ns" \
        clk [::ditap::sim::pwl 0 $vdd $ce] d [::ditap::sim::pwl $d0 $vdd $de] \
        load ${NOM_LOAD}p tstop [expr {($t2 + 1.25)*$ns}] save {v(q_n)}]
    set w [::ditap::sim::run $dir]
    set t [dict get $w t]; set q [dict get $w qn]
    set h [expr {$vdd/2.0}]
    set rc [expr {$sc/0.6}]
    set ts [expr {($t2 - $rc/2.0)*$ns}]
    # Q_N before edge 2 is the complement of the value captured at edge 1 (= d0)
    set qb [::ditap::sim::at $t $q [expr {($t1 + 0.65)*$ns}]]
    set qexp_before [expr {$d0 ? 0 : 1}]
    if {($qexp_before && $qb < $h) || (!$qexp_before && $qb > $h)} { error "$kind $ddir bench: Q_N after edge 1 is $qb V (skew $skew)" }
    set qdir [expr {$cap ? "fall" : "rise"}]
    set tx [::ditap::sim::cross $t $q $h $qdir $ts [expr {($t2 + 1.0)*$ns}]]
    set qe [::ditap::sim::at $t $q [expr {($t2 + 1.2)*$ns}]]
    set held [expr {$cap ? $qe < $h : $qe > $h}]
    if {$tx eq "" || !$held} { return [list 0 ""] }
    return [list 1 [expr {($tx - $t2*$ns)/$ns}]]
}

proc constr_pass {c cname kind ddir sd sc refvar skew} {
    upvar #0 $refvar ref
    lassign [constr_step $c $cname $kind $ddir $sd $sc $skew] ok dly
    if {!$ok} { return 0 }
    return [expr {$dly <= $::PUSHOUT * $ref}]
}

proc bench_constraint {c cname kind ddir sd sc} {
    global SETUP_RANGE HOLD_RANGE CONSTR_ITERS
    lassign [expr {$kind eq "setup" ? $SETUP_RANGE : $HOLD_RANGE}] lo hi
    lassign [constr_step $c $cname $kind $ddir $sd $sc $hi] ok ref
    if {!$ok} { error "$kind $ddir (D $sd, CLK $sc): no capture with the change $hi ns from the edge" }
    set rv ::ref_[incr ::refn]
    set $rv $ref
    set v [::ditap::util::bisect $lo $hi hi $CONSTR_ITERS [list constr_pass $c $cname $kind $ddir $sd $sc $rv]]
    return [dict create value $v ref $ref]
}

# CLK slew limit step: captures 1,0,0,1,1,0 with CLK slew sc (ns); pass 1/0.
proc slew_step {c cname sc} {
    global ns rundir cell
    set vdd [dict get $c vdd]
    set rc [expr {$sc/0.6}]
    set P [expr {4.0 + 2.0*$rc}]
    set caps {1 0 0 1 1 0}
    set ce {}; set de {}
    set sd 0.0966
    for {set k 0} {$k < 6} {incr k} {
        set tk [expr {1.0 + $rc/2.0 + $P*$k}]
        lappend ce [list [expr {$tk*$ns}] [expr {$sc*$ns}] 1] [list [expr {($tk + $P/2.0)*$ns}] [expr {$sc*$ns}] 0]
        if {$k < 5} { lappend de [list [expr {($tk + 0.75*$P)*$ns}] [expr {$sd*$ns}] [lindex $caps [expr {$k+1}]]] }
    }
    set tend [expr {1.0 + $rc/2.0 + 5*$P + $P/2.0}]
    set dir [file join $rundir $cname slewlim]
    ::ditap::sim::deck $dir $c $cell [dict create title "CLK slew limit step, CLK slew $sc ns" \
        clk [::ditap::sim::pwl 0 $vdd $ce] d [::ditap::sim::pwl 1 $vdd $de] \
        load 0.01p tstop [expr {$tend*$ns}] save {v(q_n)}]
    set w [::ditap::sim::run $dir]
    set t [dict get $w t]; set q [dict get $w qn]
    set h [expr {$vdd/2.0}]
    for {set k 0} {$k < 6} {incr k} {
        set tk [expr {1.0 + $rc/2.0 + $P*$k}]
        set qe [::ditap::sim::at $t $q [expr {($tk + $P/2.0 - $rc/2.0 - 0.05)*$ns}]]
        set want [expr {[lindex $caps $k] ? 0 : 1}]
        if {($want && $qe < $h) || (!$want && $qe > $h)} { return 0 }
    }
    set t0 [expr {(1.0 + $rc/2.0 + $P/2.0)*$ns}]
    set n [::ditap::sim::count_cross $t $q $h $t0 [expr {$tend*$ns}]]
    return [expr {$n == 3}]
}

proc bench_slewlim {c cname lo hi} {
    global SLEW_ITERS
    if {[slew_step $c $cname $hi]} { return [dict create value $hi limited 0] }
    set v [::ditap::util::bisect $lo $hi lo $SLEW_ITERS [list slew_step $c $cname]]
    return [dict create value $v limited 1]
}

# ---------------- task runner ----------------
set ::results [dict create]
set ::errors {}
set ::pending 0
set ::refn 0
proc task {key args} {
    if {[llength $::opt(-benches)] && [lindex $key 1] ni $::opt(-benches)} return
    incr ::pending
    coroutine co_[incr ::taskn] apply {{key cmd} {
        if {[catch {{*}$cmd} r]} {
            lappend ::errors "$key: $r"
        } else {
            dict set ::results {*}$key $r
        }
        incr ::pending -1
        if {$::pending == 0} { set ::alldone 1 }
    }} $key $args
}
set ::taskn 0

set t_start [clock milliseconds]
set corners $opt(-corners)
foreach cname $corners {
    if {![dict exists $allc $cname]} { puts stderr "ERROR: unknown corner $cname"; exit 2 }
    set c [dict get $allc $cname]
    set hdr [::ditap::kitlib::header [file join $opt(-kitdir) libs.ref sg13g2_stdcell lib [dict get $c kitlib].lib]]
    # grid from the kit's table templates: slews at positions 0 1 3 of the delay index_1
    # (0.0186 0.0966 0.3294 ns), loads at 0 1 3 of index_2 (0.001 0.0234 0.0648 pF)
    set slews [::ditap::kitlib::pick $hdr TIMING_DELAY_7x7ds1 index_1 {0 1 3}]
    set loads [::ditap::kitlib::pick $hdr TIMING_DELAY_7x7ds1 index_2 {0 1 3}]
    set smax [lindex [dict get $hdr templates TIMING_DELAY_7x7ds1 index_1] end]
    dict set ::grid $cname [dict create slews $slews loads $loads smax $smax]
    task [list $cname leak] bench_leak $c $cname
    foreach s $slews {
        task [list $cname pins $s] bench_pins $c $cname $s
        foreach l $loads { task [list $cname arc $s $l] bench_arc $c $cname $s $l }
    }
    foreach kind {setup hold} {
        foreach ddir {rise fall} {
            foreach sd $slews {
                foreach sc $slews { task [list $cname $kind $ddir $sd $sc] bench_constraint $c $cname $kind $ddir $sd $sc }
            }
        }
    }
    task [list $cname slewlim] bench_slewlim $c $cname [lindex $slews 0] $smax
}
if {$::pending} { vwait ::alldone }
set secs [expr {([clock milliseconds] - $t_start)/1000.0}]
if {[llength $::errors]} {
    foreach e [lsort $::errors] { puts stderr "ERROR: $e" }
    exit 1
}
if {[llength $opt(-benches)]} {
    # a partial run (-benches) prints what it measured and writes no results file
    dict for {k v} $::results { puts [list $k $v] }
    puts [format "char.tcl: partial run in %.1f s" $secs]
    exit 0
}

# ---------------- results files ----------------
proc fmt {x} { return [format %.6g $x] }
foreach cname $corners {
    set c [dict get $allc $cname]
    set g [dict get $::grid $cname]
    set R [dict get $::results $cname]
    set slews [dict get $g slews]; set loads [dict get $g loads]
    set vdd [dict get $c vdd]
    set out [dict create]
    dict set out corner $cname
    dict set out cell $cell
    dict set out netlist [file tail $opt(-netlist)]
    dict set out slews $slews
    dict set out loads $loads
    # leakage (pW)
    set lk [dict get $R leak]
    set leakstates {}
    foreach st [lsort [dict keys $lk]] { lappend leakstates $st [fmt [dict get $lk $st]] }
    dict set out leakage $leakstates
    set leakmean [::ditap::util::mean [dict values $lk]]
    dict set out cell_leakage [fmt $leakmean]
    set pl [expr {$leakmean * 1e-12}]   ;# W
    # arcs
    foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set tab($k) {} }
    foreach s $slews {
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set row($k) {} }
        foreach l $loads {
            set a [dict get $R arc $s $l]
            lappend row(cell_rise) [fmt [dict get $a delay_rise]]
            lappend row(cell_fall) [fmt [dict get $a delay_fall]]
            lappend row(rise_transition) [fmt [dict get $a tran_rise]]
            lappend row(fall_transition) [fmt [dict get $a tran_fall]]
            # internal energy, pJ: window energy - leakage*window - C*VDD^2 (rising Q_N)
            set er [expr {[dict get $a erise2] - $pl*[dict get $a wrise2]*1e-9*1e12 - $l*$vdd*$vdd}]
            set ef [expr {[dict get $a erise4] - $pl*[dict get $a wrise4]*1e-9*1e12}]
            lappend row(rise_power) [fmt $er]
            lappend row(fall_power) [fmt $ef]
        }
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { lappend tab($k) $row($k) }
    }
    foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set out $k $tab($k) }
    # CLK pin energies per slew at the first load, by the state (D, Q_N) at the CLK edge:
    # rise without output change: edge 3 (D 0, Q_N 1) and edge 5 (D 1, Q_N 0); a rise
    # that changes Q_N is in the Q_N arc's internal power (0 here); falls after edge 2
    # (0, 1), edge 4 (1, 0), edge 1 (0, 0: D fell in the high phase), edge 3 (1, 1: D rose)
    set l0 [lindex $loads 0]
    foreach k {clk_rise_d0qn1 clk_rise_d1qn0 clk_rise_d1qn1 clk_rise_d0qn0 clk_fall_d0qn1 clk_fall_d1qn0 clk_fall_d0qn0 clk_fall_d1qn1} { set v($k) {} }
    foreach s $slews {
        set a [dict get $R arc $s $l0]
        foreach {k ev} {clk_rise_d0qn1 rise3 clk_rise_d1qn0 rise5 clk_fall_d0qn1 fall2 clk_fall_d1qn0 fall4 clk_fall_d0qn0 fall1 clk_fall_d1qn1 fall3} {
            lappend v($k) [fmt [expr {[dict get $a e$ev] - $pl*[dict get $a w$ev]*1e3}]]
        }
        lappend v(clk_rise_d1qn1) 0
        lappend v(clk_rise_d0qn0) 0
    }
    foreach k {clk_rise_d0qn1 clk_rise_d1qn0 clk_rise_d1qn1 clk_rise_d0qn0 clk_fall_d0qn1 clk_fall_d1qn0 clk_fall_d0qn0 clk_fall_d1qn1} { dict set out $k $v($k) }
    # pin capacitance at the slew nearest the DITAP specification §12 input transition
    # (0.100 ns): position 1 of the grid (0.0966 ns), load position 0
    set sn [lindex $slews 1]
    set a [dict get $R arc $sn $l0]
    set crise {}; foreach e {crise2 crise3 crise4 crise5} { lappend crise [dict get $a $e] }
    set cfall {}; foreach e {cfall1 cfall2 cfall3 cfall4} { lappend cfall [dict get $a $e] }
    dict set out clk_cap_rise [list [fmt [::ditap::util::least $crise]] [fmt [::ditap::util::greatest $crise]]]
    dict set out clk_cap_fall [list [fmt [::ditap::util::least $cfall]] [fmt [::ditap::util::greatest $cfall]]]
    set p [dict get $R pins $sn]
    set dr {}; set df {}
    foreach st {clk1_qn1 clk0_qn1 clk1_qn0 clk0_qn0} { lappend dr [dict get $p c_rise_$st]; lappend df [dict get $p c_fall_$st] }
    dict set out d_cap_rise [list [fmt [::ditap::util::least $dr]] [fmt [::ditap::util::greatest $dr]]]
    dict set out d_cap_fall [list [fmt [::ditap::util::least $df]] [fmt [::ditap::util::greatest $df]]]
    # D pin energies per slew and CLK state: the mean of the two Q_N states
    foreach k {rise_clk1 fall_clk1 rise_clk0 fall_clk0} { set v($k) {} }
    foreach s $slews {
        set p [dict get $R pins $s]
        foreach k {rise_clk1 fall_clk1 rise_clk0 fall_clk0} {
            set xs {}
            foreach qs {qn1 qn0} { lappend xs [expr {[dict get $p e_${k}_$qs] - $pl*[dict get $p w_${k}_$qs]*1e3}] }
            lappend v($k) [fmt [::ditap::util::mean $xs]]
        }
    }
    foreach k {rise_clk1 fall_clk1 rise_clk0 fall_clk0} { dict set out d_$k $v($k) }
    # constraints: rows over D slew (index_1), columns over CLK slew (index_2)
    foreach kind {setup hold} {
        foreach ddir {rise fall} {
            set rows {}
            foreach sd $slews {
                set crow {}
                foreach sc $slews { lappend crow [fmt [dict get $R $kind $ddir $sd $sc value]] }
                lappend rows $crow
            }
            dict set out ${kind}_$ddir $rows
        }
    }
    set sl [dict get $R slewlim]
    dict set out clk_slew_limit [fmt [dict get $sl value]]
    dict set out clk_slew_limited [dict get $sl limited]
    # ripple at the grid point nearest §12 (slew 0.0966 ns, load 0.0234 pF)
    dict set out ripple [fmt [dict get $R arc $sn [lindex $loads 1] ripple]]
    dict set out criteria [list pushout $PUSHOUT constr_iters $CONSTR_ITERS setup_range $SETUP_RANGE hold_range $HOLD_RANGE slew_iters $SLEW_ITERS constraint_load $NOM_LOAD]
    file mkdir [file join $rundir $cname]
    set f [open [file join $rundir $cname $cell.res] w]
    puts $f "# results of char/char.tcl for $cell at $cname (netlist [file tail $opt(-netlist)])"
    dict for {k x} $out { puts $f [list $k $x] }
    close $f
}
puts [format "char.tcl: %s at %s done in %.1f s" $cell $corners $secs]
