# Test code: the datasheet's worst-of reductions (char/sheet/reduce.tcl, or the copy given
# as the first argument) on unequal inputs in both orders. Runs under the harness
# tests/cases/unit.tcl: one line per case, the verdict line "UNIT PASS|FAIL: R cases run of
# P planned, F failed" last; exit 1 on a failed case or a count that differs from the plan
# (18 cases: f4_process 6 + 3, f4_overall 3, f5_overall 3, f6_overall 3).
#   tclsh reduce_unit.tcl [REDUCE_TCL]
set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $top tests cases unit.tcl]
source [file join $top char lib util.tcl]
source [expr {[llength $argv] ? [lindex $argv 0] : [file join $top char sheet reduce.tcl]}]
::unit::plan 18
proc t {name got want} { ::unit::same $name $got $want }
# F4 of one process: the lesser period of its rows (the search at the §12 input transition,
# and at the corner at 125 C the search at the CLK max_transition): inputs unequal, in both
# orders
proc row {v {lim 1}} { return [dict create slew 0.1 value $v limited $lim] }
foreach {n m wv wr} {
    7000.0 3500.0 3500.0 maxtr
    3500.0 7000.0 3500.0 nom
} {
    set x [::ditap::sheet::f4_process [dict create nom [row $n] maxtr [row $m]]]
    t "f4_process value of nom $n, maxtr $m" [dict get $x value] $wv
    t "f4_process row of nom $n, maxtr $m" [dict get $x row] $wr
    t "f4_process rate of nom $n, maxtr $m (MHz)" [format %.6g [dict get $x rate_mhz]] [format %.6g [expr {1e3 / $wv}]]
}
# no search at the CLK max_transition (a corner below 125 C): the one row
set x [::ditap::sheet::f4_process [dict create nom [row 1200.0] maxtr {}]]
t "f4_process, one row" "[dict get $x value] [dict get $x row]" "1200.0 nom"
# a row that held at the greatest period searched: limited 0 only where that row is the lesser
set x [::ditap::sheet::f4_process [dict create nom [row 2e6 0] maxtr [row 3000.0]]]
t "f4_process limited, the held row the greater" [dict get $x limited] 1
set x [::ditap::sheet::f4_process [dict create nom [row 2e6 0] maxtr {}]]
t "f4_process limited, held at the greatest period" [dict get $x limited] 0
# over the processes: the least period
foreach {order want wp} {{tt 800.0 ss 5000.0 ff 150.0} 150.0 ff {ff 150.0 ss 5000.0 tt 800.0} 150.0 ff {tt 150.0 ss 800.0 ff 5000.0} 150.0 tt} {
    set f4 {}
    foreach {p v} $order { dict set f4 $p [dict create value $v] }
    lassign [::ditap::sheet::f4_overall $f4] p v rate
    t "f4_overall {$order}" "$p $v" "$wp $want"
}
# F5 over the corners: the least limit; F6: the greatest ripple
foreach {order want} {{tt 2.4 ss 4.8 ff 0.97} {ff 0.97} {ff 0.97 ss 4.8 tt 2.4} {ff 0.97} {tt 0.5 ss 4.8 ff 0.97} {tt 0.5}} {
    set f5 {}
    foreach {c v} $order { dict set f5 $c [dict create value $v] }
    t "f5_overall {$order}" [::ditap::sheet::f5_overall $f5] $want
}
foreach {order want} {{tt 0.049 ss 0.047 ff 0.050} {ff 0.050} {ff 0.050 ss 0.047 tt 0.049} {ff 0.050} {tt 0.060 ss 0.047 ff 0.050} {tt 0.060}} {
    t "f6_overall {$order}" [::ditap::sheet::f6_overall [dict create {*}$order]] $want
}
::unit::done
