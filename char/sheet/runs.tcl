#!/usr/bin/env tclsh
# DITAP datasheet runs (the DITAP specification, §7): ngspice benches on a flop's extracted
# netlist whose figures the datasheet shows and the characterisation does not measure (F4,
# the lowest clock rate, is measured by the characterisation, char/kinds/flop.tcl). Benches
# in char/sheet/benches.tcl; ngspice sessions of char/lib/sim.tcl.
#
#   tclsh char/sheet/runs.tcl -cell C -netlist F -kitdir $PDK_ROOT/ihp-sg13g2 -rundir D
#                             -out FILE [-jobs 2] [-parts "hazard energy"] [-cfg F]
#
#  hazard  the output ripple with D pulsing to the other value and back within the cycles
#          that hold a value, at each corner of char/corners.txt;
#  energy  energy per clock edge with D constant and per data bit with fixed-seed random
#          data, at each corner of char/corners.txt (its MOS section, VDD and T).
# Results: FILE, one `key value` Tcl list per line (times in ns, energy in fJ), with the
# command, the start date and the settings of the benches. At most -jobs ngspice processes
# at a time, one thread each.

# the output in UTF-8 whatever the locale (CI runs with LC_ALL=C)
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8
set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char lib sim.tcl]
source [file join $top char lib util.tcl]
source [file join $top char lib kitlib.tcl]

proc usage {} { puts stderr "usage: runs.tcl -cell C -netlist F -kitdir D -rundir D -out F \[-jobs N\] \[-parts {hazard energy}\] \[-cfg F\]"; exit 2 }
proc die {msg} { puts stderr "ERROR: $msg"; exit 2 }
array set opt {-jobs 2 -parts {hazard energy} -cfg {}}
if {[llength $argv] % 2} usage
array set opt $argv
foreach k {-cell -netlist -kitdir -rundir -out} { if {![info exists opt($k)]} usage }
set cell $opt(-cell)
if {![string is integer -strict $opt(-jobs)] || $opt(-jobs) < 1} { die "-jobs $opt(-jobs): a whole number of 1 or more" }
foreach p $opt(-parts) { if {$p ni {hazard energy}} { die "-parts: unknown part '$p' (hazard energy)" } }
set ::ditap::pool::max $opt(-jobs)
set ::ditap::sim::kitdir $opt(-kitdir)
set ::ditap::sim::plabel "runs.tcl"
set ::ditap::sim::pstep 20
set cfgfile $opt(-cfg)
if {$cfgfile eq ""} { set cfgfile [file join $top cells $cell char.tcl] }
if {![file exists $cfgfile]} { die "no characterisation data for cell '$cell' ($cfgfile)" }
source $cfgfile
if {![info exists cellcfg] || ![dict exists $cellcfg kind]} { die "$cfgfile sets no cellcfg with a kind" }
if {[dict get $cellcfg kind] ne "flop"} { die "$cell: datasheet runs exist for the kind flop only, not '[dict get $cellcfg kind]'" }
source [file join $top char kinds flop.tcl]
source [file join $here reduce.tcl]
source [file join $here benches.tcl]
if {![file readable $opt(-netlist)]} { die "netlist $opt(-netlist) not found" }
set corners [::ditap::kitlib::corners [file join $top char corners.txt]]
set rundir [file normalize $opt(-rundir)]
file mkdir $rundir
set ::ditap::sim::cellnet [file join $rundir $cell.sim.spice]
if {[catch {::ditap::sim::convert_netlist $opt(-netlist) $::ditap::sim::cellnet $cell} ports]} { die $ports }
set ::ditap::sim::cellports $ports
if {[catch {::ditap::flop::check_cfg $cellcfg $ports} e]} { die "$cell: $e" }
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]

# ---- tasks (coroutines; each holds one ngspice session while it runs) ----
set ::results [dict create]
set ::errors {}
set ::pending 0
set ::taskn 0
proc task {name cmd} {
    incr ::pending
    coroutine co_[incr ::taskn] apply {{name cmd} {
        yield
        if {[catch {{*}$cmd} r opts]} {
            lappend ::errors "$name: $r"
            if {[info exists ::env(DITAP_CHAR_TRACE)]} { lappend ::errors [dict get $opts -errorinfo] }
        } else {
            dict set ::results $name $r
        }
        if {[incr ::pending -1] == 0} { set ::alldone 1 }
    }} $name $cmd
    after 0 co_$::taskn
}

set t0 [clock milliseconds]
foreach {name runs cmd} [::ditap::sheet::tasks $rundir $corners $cellcfg $cell $opt(-parts)] {
    set key "$cell [lindex $name 1]"
    if {![info exists ::ditap::sim::planned($key)]} { set ::ditap::sim::planned($key) 0 }
    incr ::ditap::sim::planned($key) $runs
    task $name $cmd
}
foreach k [lsort [array names ::ditap::sim::planned]] {
    puts "runs.tcl: $k: at most $::ditap::sim::planned($k) ngspice runs planned"
    set ::ditap::sim::planned($k) "at most $::ditap::sim::planned($k)"
}
if {$::pending} { vwait ::alldone }
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {[llength $::errors]} {
    foreach e [lsort $::errors] { puts stderr "ERROR: $e" }
    exit 1
}
if {[catch {::ditap::sheet::assemble $::results $corners $opt(-parts)} out]} {
    puts stderr "ERROR: $cell: $out"
    exit 1
}
set f [open $opt(-out).tmp w]
puts $f "# datasheet runs of char/sheet/runs.tcl for $cell (netlist [file tail $opt(-netlist)])"
puts $f [list cell $cell]
puts $f [list netlist [file tail $opt(-netlist)]]
puts $f [list edge [dict get $cellcfg edge]]
puts $f [list started $started]
puts $f [list command "tclsh char/sheet/runs.tcl -cell $cell -parts {$opt(-parts)}"]
puts $f [list seconds [format %.1f $secs]]
puts $f [list criteria [::ditap::sheet::criteria]]
dict for {k v} $out { puts $f [list $k $v] }
close $f
file rename -force $opt(-out).tmp $opt(-out)
puts [format "runs.tcl: %s done in %.1f s (%s)" $cell $secs $opt(-parts)]
