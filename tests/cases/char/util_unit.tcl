# Test code: the least/greatest choices of char/lib/util.tcl (or the copy given as the first
# argument) and of char/lib/sim.tcl, on unequal inputs in both orders:
# ::ditap::util::greatest and least, the fixed-count bisection (the least passing value for
# setup/hold, the greatest passing value for the CLK slew limit, and an error when the
# passing and failing ends are exchanged or no end fails), ::ditap::util::interp2, and the
# waveform extremes ::ditap::sim::vmax and vmin. Runs under the harness tests/cases/unit.tcl
# (one line per case, the verdict line "UNIT PASS|FAIL: R cases run of P planned, F failed"
# last; exit 1 on a failed case or a count that differs from the plan).
#   tclsh tests/cases/char/util_unit.tcl [UTIL_TCL]
set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $top tests cases unit.tcl]
source [expr {[llength $argv] ? [lindex $argv 0] : [file join $top char lib util.tcl]}]
source [file join $top char lib sim.tcl]
::unit::plan 19
proc t {name got want} { ::unit::equal $name $got $want }
t {greatest {1.5 2.5}} [::ditap::util::greatest {1.5 2.5}] 2.5
t {greatest {2.5 1.5}} [::ditap::util::greatest {2.5 1.5}] 2.5
t {greatest {-3 -1}} [::ditap::util::greatest {-3 -1}] -1
t {greatest {-1 -3}} [::ditap::util::greatest {-1 -3}] -1
t {least {1.5 2.5}} [::ditap::util::least {1.5 2.5}] 1.5
t {least {2.5 1.5}} [::ditap::util::least {2.5 1.5}] 1.5
t {least {-1 -3}} [::ditap::util::least {-1 -3}] -3
t {least {3 1 2}} [::ditap::util::least {3 1 2}] 1
t {greatest {1 3 2}} [::ditap::util::greatest {1 3 2}] 3
# bisection: pass above 0.3 (setup-like): the least passing value, within one step above
set v [::ditap::util::bisect 0.0 1.0 hi 12 {apply {x { expr {$x >= 0.3} }}}]
t {bisect hi: least passing in (0.3, 0.3+1/4096]} [expr {$v >= 0.3 && $v <= 0.3 + 1.0/4096}] 1
# pass below 0.7 (slew-limit-like): the greatest passing value, within one step below
set v [::ditap::util::bisect 0.0 1.0 lo 10 {apply {x { expr {$x <= 0.7} }}}]
t {bisect lo: greatest passing in [0.7-1/1024, 0.7]} [expr {$v <= 0.7 && $v >= 0.7 - 1.0/1024}] 1
# the wrong side: the passing end fails -> error, never a value
t {bisect with the sides exchanged is an error} [catch {::ditap::util::bisect 0.0 1.0 lo 10 {apply {x { expr {$x >= 0.3} }}}}] 1
t {bisect with no failing end is an error} [catch {::ditap::util::bisect 0.0 1.0 hi 10 {apply {x { expr 1 }}}}] 1
# interpolation on grid points and between
set rows {{1 2} {3 4}}
t {interp2 corner} [::ditap::util::interp2 {0 1} {0 1} $rows 1 1] 4
t {interp2 middle} [::ditap::util::interp2 {0 1} {0 1} $rows 0.5 0.5] 2.5
# waveform extremes (the ripple and the benches' hold checks) on samples in both orders
t {vmax {1 3}} [::ditap::sim::vmax {0 1 2} {0 1 3} 1 2] 3
t {vmax {3 1}} [::ditap::sim::vmax {0 1 2} {0 3 1} 1 2] 3
t {vmin {1 3}} [::ditap::sim::vmin {0 1 2} {0 1 3} 1 2] 1
t {vmin {3 1}} [::ditap::sim::vmin {0 1 2} {0 3 1} 1 2] 1
::unit::done
