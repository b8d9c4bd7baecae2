# Verdict procs shared by the datasheet checks (sheetcheck.tcl, indep_sheet.tcl). Source it
# after setting the global NAME (the verdict word: POINT, LIMIT, F4, F5, F6) and WHAT (what a
# failure counts: figure(s), case(s)).
#   bad MSG     a failure line, counted
#   okl MSG     a passing line
#   verdict     "NAME FAIL: n WHAT: ..." (exit 1) or "NAME PASS" (exit 0)
#   stop MSG    bad MSG, then the verdict (a check that cannot go on fails)
set fails {}
proc bad {msg} { global fails; lappend fails $msg; puts "  FAIL $msg" }
proc okl {msg} { puts "  ok $msg" }
proc verdict {} {
    global fails NAME WHAT
    if {[llength $fails]} { puts "$NAME FAIL: [llength $fails] $WHAT: [join $fails {; }]"; exit 1 }
    puts "$NAME PASS"; exit 0
}
proc stop {msg} { bad $msg; verdict }
