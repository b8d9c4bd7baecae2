# DITAP datasheet benches of the kind "flop" (sourced by char/sheet/runs.tcl after
# char/kinds/flop.tcl, whose PWL writers, clock levels and judge they use). Times in ns
# unless a name ends in _s; energy in fJ.
#
# F4, the lowest clock rate that still holds data at 125 C (the DITAP specification, §7),
# is measured by the characterisation (char/kinds/flop.tcl, bench_slewlim: the clock slew
# limit of a dynamic flop is searched with the longest phase of that rate), and read by
# the page from its results files.
#
# Ripple with D pulses (beside F6 of the characterisation, whose data sequence moves D at
# most once a clock cycle), one run per corner at the corner's MOS section, VDD and T, the
# §12 slews and load, every phase flat H_FLAT after its ramp. In each cycle that holds a
# value D pulses to the other value and back in one of three shapes: "across" (a: from the
# middle of the flat part of the active phase after the capture to the middle of that of
# the inactive phase before the next capture), "active" (b: within the active phase, from
# a quarter to three quarters of its flat part), "inactive" (c: the same within the
# inactive phase). H_SEQ lists the cycles: 0 or 1, a change to that value (D moves in the
# middle of the inactive phase before its capture), or a, b, c, a held cycle with that
# pulse; it holds every shape after every shape and after a change, for both values.
# Every capture must be right. The ripple: the greatest distance of an output from the
# rail of its value (either side) from min(1 ns, H_FLAT/2) after the ramp of the capture
# that set it to the ramp of the capture that changes it (or the end), as a fraction of
# VDD.
#
# Energy (energy per clock edge and per data bit), one run per corner at the corner's
# MOS section, VDD and T: clock period E_PERIOD (the §12 dco_clk period), 50 % duty; D
# changes E_DDELAY after each active edge (the §12 input delay, 20 % of the period); slews
# and load of §12. Cycles: E_WARM warm-up cycles with alternating D, then D held at 0 for
# E_HOLD + 2 cycles, then at 1 for E_HOLD + 2 cycles, then E_BITS + 1 cycles of random D
# (Park-Miller generator, seed E_SEED, the top bit of each number). A cycle runs from 1/8
# of the period before its active edge to 1/8 before the next one. Its energy: from VDD
# (leakage and the charge of the output load included), and what the drivers of CLK and D
# draw from their supply at the same VDD: VDD x the charge into the pin while its driver
# pulls it up (from the start of a rising ramp to the start of the next falling ramp);
# each given apart and summed.
#  - energy per clock edge, D constant: the energy of the E_HOLD cycles of a held value
#    that neither change the output nor hold a D change (all but the first and the last of
#    the block) / (2 x E_HOLD), for D = 0 and for D = 1;
#  - energy per data bit: the energy of the first E_BITS random cycles / E_BITS; each
#    holds one capture and one D event of the random data, and the clock's two edges.

namespace eval ::ditap::sheet {
    variable H_FLAT 2.0       ;# ns
    variable H_SEQ {1 0 a a b b c c a c b a 1 a a b b c c a c b a 0 b 1 b 0 c 1 c 0}
    variable E_PERIOD 1.0     ;# ns: the DITAP specification §12 dco_clk period
    variable E_DDELAY 0.2     ;# ns: §12 input delay, 20 % of the period
    variable E_WARM 4
    variable E_HOLD 8
    variable E_BITS 64
    variable E_SEED 20261217
    variable E_MAXSTEP 10e-12 ;# s
    variable ns 1e-9
}

proc ::ditap::sheet::criteria {} {
    set out {}
    foreach v {H_FLAT H_SEQ E_PERIOD E_DDELAY E_WARM E_HOLD E_BITS E_SEED E_MAXSTEP} {
        lappend out [string tolower $v] [set ::ditap::sheet::$v]
    }
    lappend out nom_slew $::ditap::flop::NOM_SLEW nom_load $::ditap::flop::NOM_LOAD watch_after $::ditap::flop::WATCH_AFTER
    return $out
}

# the clock level (1 high, 0 low) of a phase kind for a cell
proc ::ditap::sheet::level {cfg kind} {
    set pol [expr {[dict get $cfg edge] eq "rise"}]
    return [expr {$kind eq "active" ? $pol : 1 - $pol}]
}

# ---- ripple with D pulses --------------------------------------------------------------
proc ::ditap::sheet::bench_hazard {dir c cfg cell key} {
    variable H_FLAT; variable H_SEQ; variable ns
    set vdd [dict get $c vdd]
    set s $::ditap::flop::NOM_SLEW
    set r [expr {$s / 0.6}]
    set F $H_FLAT
    set P [expr {2.0 * ($F + $r)}]
    set t0 [expr {1.0 + $r / 2.0}]
    set n [llength $H_SEQ]
    set act {}; set edges {}; set dch {}; set bits {}
    for {set k 0} {$k < $n} {incr k} {
        set ta [expr {$t0 + $k * $P}]
        lappend act $ta
        lappend edges [list $ta 1] [list [expr {$ta + $P / 2.0}] 0]
        set x [lindex $H_SEQ $k]
        if {$k == 0} {
            if {$x ni {0 1}} { error "ripple bench: the sequence starts with '$x', not a value" }
            lappend bits $x; continue
        }
        set vp [lindex $bits end]
        # flat parts of the cycle before capture k: active [fa, fa + F], inactive [fi, fi + F]
        set fa [expr {$ta - $P + $r / 2.0}]; set fi [expr {$ta - $P / 2.0 + $r / 2.0}]
        switch -- $x {
            0 - 1 {
                if {$x == $vp} { error "ripple bench: cycle $k changes to $x, the value it holds" }
                lappend dch [list [expr {$fi + $F / 2.0}] $x]; lappend bits $x
            }
            a { lappend dch [list [expr {$fa + $F / 2.0}] [expr {1 - $vp}]] [list [expr {$fi + $F / 2.0}] $vp]; lappend bits $vp }
            b { lappend dch [list [expr {$fa + $F / 4.0}] [expr {1 - $vp}]] [list [expr {$fa + 3.0 * $F / 4.0}] $vp]; lappend bits $vp }
            c { lappend dch [list [expr {$fi + $F / 4.0}] [expr {1 - $vp}]] [list [expr {$fi + 3.0 * $F / 4.0}] $vp]; lappend bits $vp }
            default { error "ripple bench: unknown cycle '$x'" }
        }
    }
    set tend [expr {[lindex $act end] + $P - $r / 2.0}]
    set sess [::ditap::sim::session_open $dir $c $cell [::ditap::flop::spec $cfg "ripple with D pulses in held cycles"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $::ditap::flop::NOM_LOAD }
    if {[catch {::ditap::sim::session_run $sess [dict create key $key \
        pwl [dict create [dict get $cfg clock] [::ditap::flop::clock_pwl $cfg $edges $s] [dict get $cfg data] [::ditap::flop::data_pwl [lindex $bits 0] $dch $s]] \
        loads $loads tstop [expr {$tend * $ns}]]} w]} { ::ditap::sim::session_close $sess; error $w }
    ::ditap::sim::session_close $sess
    set t [dict get $w t]
    set rip 0.0
    dict for {p f} [dict get $cfg outputs] {
        set v [::ditap::flop::wv $w $p]
        # every capture right at the end of its cycle
        for {set k 1} {$k < $n} {incr k} {
            set te [expr {($k + 1 < $n ? [lindex $act [expr {$k + 1}]] - $r / 2.0 : $tend) * $ns}]
            set x [::ditap::sim::at $t $v $te]
            if {[::ditap::flop::oval $f [lindex $bits $k]] ? $x < $vdd / 2.0 : $x > $vdd / 2.0} { error "ripple bench: output $p wrong ($x V) at the end of cycle $k" }
        }
        set k 1
        while {$k < $n} {
            set j [expr {$k + 1}]
            while {$j < $n && [lindex $bits $j] == [lindex $bits $k]} { incr j }
            set a [expr {([lindex $act $k] + $r / 2.0 + min(1.0, $F / 2.0)) * $ns}]
            set b [expr {($j < $n ? [lindex $act $j] - $r / 2.0 : $tend) * $ns}]
            set lo [::ditap::sim::vmin $t $v $a $b]; set hi [::ditap::sim::vmax $t $v $a $b]
            set d [expr {[::ditap::flop::oval $f [lindex $bits $k]] ? max($vdd - $lo, $hi - $vdd) : max($hi, -$lo)}]
            set rip [::ditap::util::greatest [list $rip $d]]
            set k $j
        }
    }
    return [dict create ripple [expr {$rip / $vdd}]]
}

# ---- energy --------------------------------------------------------------------------
# fixed-seed bits: Park-Miller minimal standard generator, the top bit of each number
proc ::ditap::sheet::bits {seed n} {
    set x [expr {$seed % 2147483647}]
    if {$x <= 0} { error "bits: seed $seed" }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {(16807 * $x) % 2147483647}]
        lappend out [expr {$x >= 1073741824}]
    }
    return $out
}

proc ::ditap::sheet::bench_energy {dir c cfg cell key} {
    variable E_PERIOD; variable E_DDELAY; variable E_WARM; variable E_HOLD; variable E_BITS
    variable E_SEED; variable E_MAXSTEP; variable ns
    set vdd [dict get $c vdd]
    set s $::ditap::flop::NOM_SLEW
    set r [expr {$s / 0.6}]
    set P $E_PERIOD
    # captured bit of each cycle: warm-up, a block of 0s, a block of 1s (E_HOLD + 2 each: the
    # first cycle of a block changes the output, the last holds the D change of the next
    # block), E_BITS + 1 random bits (cycle k holds the capture of bit k and the D change
    # of bit k + 1)
    set seq {}
    for {set i 0} {$i < $E_WARM} {incr i} { lappend seq [expr {$i % 2}] }
    set z [llength $seq]
    for {set i 0} {$i < $E_HOLD + 2} {incr i} { lappend seq 0 }
    set o [llength $seq]
    for {set i 0} {$i < $E_HOLD + 2} {incr i} { lappend seq 1 }
    set k2 [llength $seq]
    set seq [concat $seq [bits $E_SEED [expr {$E_BITS + 1}]]]
    set n [llength $seq]
    # active edge k at t0 + k P captures bit k; D for bit k is set E_DDELAY after edge k-1
    set t0 [expr {1.0 + $P}]
    set edges {}; set dch {}
    for {set k 0} {$k < $n} {incr k} {
        set ta [expr {$t0 + $k * $P}]
        lappend edges [list $ta 1] [list [expr {$ta + $P / 2.0}] 0]
        if {$k > 0} { lappend dch [list [expr {$ta - $P + $E_DDELAY}] [lindex $seq $k]] }
    }
    set tend [expr {$t0 + $n * $P - $P / 8.0}]
    set sess [::ditap::sim::session_open $dir $c $cell [::ditap::flop::spec $cfg "energy per clock edge and per data bit"]]
    set loads {}
    foreach p [dict keys [dict get $cfg outputs]] { dict set loads $p $::ditap::flop::NOM_LOAD }
    if {[catch {::ditap::sim::session_run $sess [dict create key $key \
        pwl [dict create [dict get $cfg clock] [::ditap::flop::clock_pwl $cfg $edges $s] [dict get $cfg data] [::ditap::flop::data_pwl [lindex $seq 0] $dch $s]] \
        loads $loads tstop [expr {$tend * $ns}] maxstep $E_MAXSTEP]} w]} { ::ditap::sim::session_close $sess; error $w }
    ::ditap::sim::session_close $sess
    set t [dict get $w t]
    # every capture right: each output at its value for bit k at the end of cycle k
    for {set k 1} {$k < $n} {incr k} {
        set te [expr {($t0 + ($k + 1) * $P - $P / 8.0) * $ns}]
        dict for {p f} [dict get $cfg outputs] {
            set v [::ditap::sim::at $t [::ditap::flop::wv $w $p] $te]
            set want [::ditap::flop::oval $f [lindex $seq $k]]
            if {($want && $v < 0.9 * $vdd) || (!$want && $v > 0.1 * $vdd)} { error "energy run: output $p is $v V at the end of cycle $k (bit [lindex $seq $k])" }
        }
    }
    set pw {}; foreach iv [dict get $w i:vdd] { lappend pw [expr {-$vdd * $iv}] }
    # the drivers of CLK and D: VDD x the charge into the pin while its driver pulls it up
    # (from the start of each rising ramp to the start of the next falling ramp)
    set pol [expr {[dict get $cfg edge] eq "rise"}]
    set up {}
    foreach e $edges { lassign $e te lvl; lappend up [list [expr {$te - $r / 2.0}] [expr {$pol ? $lvl : 1 - $lvl}]] }
    set drv(clk) [drive $t [dict get $w i:[string tolower [dict get $cfg clock]]] [expr {$pol ? 0 : 1}] $up $vdd]
    set up {}
    foreach e $dch { lassign $e te lvl; lappend up [list [expr {$te - $r / 2.0}] $lvl] }
    set drv(d) [drive $t [dict get $w i:[string tolower [dict get $cfg data]]] [lindex $seq 0] $up $vdd]
    # energy (fJ) of cycles k0 .. k1-1: from VDD, into CLK, into D
    set cyc [list apply {{t pw dclk dd t0 P k0 k1} {
        set ns 1e-9
        set a [expr {($t0 + $k0 * $P - $P / 8.0) * $ns}]; set b [expr {($t0 + $k1 * $P - $P / 8.0) * $ns}]
        return [list [expr {[::ditap::sim::integ $t $pw $a $b] * 1e15}] [expr {[::ditap::sim::integ $t $dclk $a $b] * 1e15}] [expr {[::ditap::sim::integ $t $dd $a $b] * 1e15}]]
    }} $t $pw $drv(clk) $drv(d) $t0 $P]
    set res [dict create]
    foreach {name k0 nc} [list d0 [expr {$z + 1}] $E_HOLD d1 [expr {$o + 1}] $E_HOLD bit $k2 $E_BITS] {
        lassign [{*}$cyc $k0 [expr {$k0 + $nc}]] ev ec ed
        # per clock edge (two a cycle) for the held values, per cycle (one bit) for the data
        set per [expr {$name eq "bit" ? double($nc) : 2.0 * $nc}]
        dict set res $name [dict create vdd [expr {$ev / $per}] clk [expr {$ec / $per}] d [expr {$ed / $per}] \
            total [expr {($ev + $ec + $ed) / $per}]]
    }
    set nch 0
    for {set k $k2} {$k < $k2 + $E_BITS} {incr k} { if {[lindex $seq $k] != [lindex $seq [expr {$k - 1}]]} { incr nch } }
    dict set res bits $E_BITS
    dict set res changes $nch
    return $res
}

# Power (W, a list over the samples t) that a pin's driver draws from VDD: VDD x the
# current into the pin (i: the source's branch current, whose negative flows into the pin)
# while the driver pulls up. v0: the pin's first level; up: {t_ns level} from the start of
# each ramp on.
proc ::ditap::sheet::drive {t i v0 up vdd} {
    set ev [lsort -real -index 0 $up]
    set out {}; set j 0; set lvl $v0; set n [llength $ev]
    foreach tx $t ix $i {
        while {$j < $n && [lindex $ev $j 0] * 1e-9 <= $tx} { set lvl [lindex $ev $j 1]; incr j }
        lappend out [expr {$lvl ? -$vdd * $ix : 0.0}]
    }
    return $out
}

# ---- tasks and results ------------------------------------------------------------------
# Returns a flat list name runs command ... (name: {part corner ...}).
proc ::ditap::sheet::tasks {rundir corners cfg cell parts} {
    set T {}
    dict for {cname c} $corners {
        if {"hazard" in $parts} {
            lappend T [list hazard $cname] 1 [list ::ditap::sheet::bench_hazard [file join $rundir hazard_$cname] $c $cfg $cell "$cell $cname"]
        }
        if {"energy" in $parts} {
            lappend T [list energy $cname] 1 [list ::ditap::sheet::bench_energy [file join $rundir energy_$cname] $c $cfg $cell "$cell $cname"]
        }
    }
    return $T
}

# The results of every task (R: task name -> result) in a fixed order (corners as in
# char/corners.txt).
proc ::ditap::sheet::assemble {R corners parts} {
    set out [dict create]
    if {"hazard" in $parts} {
        foreach cname [dict keys $corners] { dict set out hazard $cname [dict get $R [list hazard $cname]] }
    }
    if {"energy" in $parts} {
        foreach cname [dict keys $corners] { dict set out energy $cname [dict get $R [list energy $cname]] }
    }
    return $out
}
