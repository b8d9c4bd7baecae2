# Test code: the harness of the Tcl unit scripts of the tests (tests/cases/char/util_unit.tcl,
# tests/cases/char/assemble_unit.tcl, tests/cases/sheet/reduce_unit.tcl). A unit script
# sources this file, states its plan (the number of cases it runs) before its first case,
# runs its cases and ends with ::unit::done:
#   ::unit::plan N                  N cases will run (a positive integer; once)
#   ::unit::same NAME GOT WANT      ok when GOT and WANT are the same string
#   ::unit::equal NAME GOT WANT     ok when GOT == WANT in a Tcl expression (numbers compare
#                                   as numbers, anything else as strings)
#   ::unit::near NAME GOT WANT REL  ok when |GOT - WANT| <= REL x max(1, |WANT|); a GOT or
#                                   WANT that is no number fails the case
#   ::unit::fail NAME WHY           a case that failed before it had a value (a caught error)
#   ::unit::done                    prints the verdict line and exits
# Each case prints one line, "  ok NAME: GOT" or "  FAIL NAME: got 'GOT', want 'WANT'";
# the verdict line is the last line of the output:
#   UNIT PASS: R cases run of P planned, 0 failed    (exit 0)
#   UNIT FAIL: R cases run of P planned, F failed    (exit 1: a failed case, or R != P)
# A case left out (by a skipped branch or a loop that ran short) or run twice makes R differ
# from P. A unit script is run as a file (tclsh FILE), never from standard input (the
# harness refuses that, exit 1), so that an uncaught error stops it with exit 1 and no
# verdict line. The shell side, unit_run in tests/cases/unit.sh, also refuses a script that
# ends without a verdict line and any line of output that is neither a case line nor the
# verdict.
#
# A case NAME in double quotes is substituted: brackets in it run as a command. Write a
# name that holds brackets in braces.

# the output in UTF-8 whatever the locale (CI runs with LC_ALL=C)
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8

# from standard input, tclsh goes on after an error: a unit script runs only as a file
if {![file isfile $::argv0] || [file normalize $::argv0] eq [file normalize [info nameofexecutable]]} {
    puts "unit: a unit script runs as a file (tclsh FILE), not from standard input"
    exit 1
}

namespace eval ::unit {
    variable plan ""
    variable run 0
    variable failed 0
}

proc ::unit::plan {n} {
    variable plan; variable run
    if {$plan ne ""} { error "unit: the plan is stated twice ($plan, then $n)" }
    if {$run > 0} { error "unit: the plan is stated after $run case(s)" }
    if {![string is digit -strict $n] || $n < 1} { error "unit: the plan '$n' is no positive count" }
    set plan $n
}

# record NAME PASS GOT DETAIL: one case, its line
proc ::unit::record {name pass got detail} {
    variable plan; variable run; variable failed
    if {$plan eq ""} { error "unit: case '$name' before the plan (::unit::plan N)" }
    incr run
    if {$pass} { puts "  ok $name: $got" } else { incr failed; puts "  FAIL $name: $detail" }
}

proc ::unit::same {name got want} {
    record $name [expr {$got eq $want}] $got "got '$got', want '$want'"
}

proc ::unit::equal {name got want} {
    record $name [expr {$got == $want}] $got "got '$got', want '$want'"
}

proc ::unit::near {name got want rel} {
    set detail "got '$got', want '$want' (relative tolerance $rel)"
    if {![string is double -strict $got] || ![string is double -strict $want]} {
        record $name 0 $got "$detail: not a number"
        return
    }
    record $name [expr {abs($got - $want) <= $rel * max(1.0, abs($want))}] $got $detail
}

proc ::unit::fail {name why} {
    record $name 0 "" $why
}

proc ::unit::done {} {
    variable plan; variable run; variable failed
    if {$plan eq ""} { error "unit: no plan stated (::unit::plan N)" }
    set counts "$run cases run of $plan planned, $failed failed"
    if {$failed == 0 && $run == $plan} { puts "UNIT PASS: $counts"; exit 0 }
    puts "UNIT FAIL: $counts"
    exit 1
}
