# Test code: the datasheet's worst-of reductions (char/sheet/reduce.tcl, or the copy given
# as the first argument) on unequal inputs in both orders. Runs under the harness
# tests/cases/unit.tcl: one line per case, the verdict line "UNIT PASS|FAIL: R cases run of
# P planned, F failed" last; exit 1 on a failed case or a count that differs from the plan
# (32 cases: f4_reduce 20 + 3, f4_overall 3, f5_overall 3, f6_overall 3).
#   tclsh reduce_unit.tcl [REDUCE_TCL]
set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $top tests cases unit.tcl]
source [file join $top char lib util.tcl]
source [expr {[llength $argv] ? [lindex $argv 0] : [file join $top char sheet reduce.tcl]}]
::unit::plan 32
proc t {name got want} { ::unit::same $name $got $want }
proc ph {v {lim 1}} { return [dict create value $v limited $lim] }
# F4 of one process: per phase the least over the captured values, the worse phase the
# lesser; inputs unequal, in both orders
foreach {a0 a1 i0 i1 wa wi wk wv} {
    100.0 300.0 500.0 200.0 100.0 200.0 active 100.0
    300.0 100.0 200.0 500.0 100.0 200.0 active 100.0
    400.0 900.0 250.0 700.0 400.0 250.0 inactive 250.0
    900.0 400.0 700.0 250.0 400.0 250.0 inactive 250.0
} {
    set r [dict create active [dict create 0 [ph $a0] 1 [ph $a1]] inactive [dict create 0 [ph $i0] 1 [ph $i1]]]
    set x [::ditap::sheet::f4_reduce $r]
    t "f4_reduce active {$a0 $a1}" [dict get $x active value] $wa
    t "f4_reduce inactive {$i0 $i1}" [dict get $x inactive value] $wi
    t "f4_reduce worst phase of {$a0 $a1} {$i0 $i1}" [dict get $x worst kind] $wk
    t "f4_reduce worst T of {$a0 $a1} {$i0 $i1}" [dict get $x worst value] $wv
    t "f4_reduce rate of {$a0 $a1} {$i0 $i1} (MHz)" [format %.6g [dict get $x worst rate_mhz]] [format %.6g [expr {1e3 / (2.0 * $wv)}]]
}
# a phase held at the greatest T for one value: not limited only when both held
set r [dict create active [dict create 0 [ph 1e6 0] 1 [ph 300.0]] inactive [dict create 0 [ph 1e6 0] 1 [ph 1e6 0]]]
set x [::ditap::sheet::f4_reduce $r]
t "f4_reduce limited, one value held at the greatest T" [dict get $x active limited] 1
t "f4_reduce limited, both held" [dict get $x inactive limited] 0
t "f4_reduce value, one value held at the greatest T" [dict get $x active value] 300.0
# over the processes: the least worst-phase T
foreach {order want wp} {{tt 800.0 ss 5000.0 ff 150.0} 150.0 ff {ff 150.0 ss 5000.0 tt 800.0} 150.0 ff {tt 150.0 ss 800.0 ff 5000.0} 150.0 tt} {
    set f4 {}
    foreach {p v} $order { dict set f4 $p [dict create worst [dict create value $v]] }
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
