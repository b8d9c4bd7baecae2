#!/usr/bin/env tclsh
# DITAP characteriser: ngspice benches for one cell at corners of the DITAP specification,
# §2; writes one results file per corner for char/liberty.tcl.
#
#   tclsh char/char.tcl -cell C -netlist F -kitdir $PDK_ROOT/ihp-sg13g2 -rundir D
#                       [-cfg F] [-corners "tt ss ff"] [-jobs 4] [-benches "name ..."]
#
#  -cfg      the cell's characterisation data (default cells/<cell>/char.tcl): a dict
#            `cellcfg` whose `kind` picks the benches (char/kinds/<kind>.tcl);
#  -netlist  the netlist simulated (the extracted netlist, or a CDL source);
#  -benches  a partial run: only the tasks whose name starts with one of the words; it
#            prints what it measured and writes no results file.
#  -points   a fixed subset of the kit's index points, by position (1 = the first index
#            value): a dict with any of the keys slews loads cslews mslews pslews, e.g.
#            {slews {1 4 7} loads {1 4 7}}; the results and the Liberty file then hold the
#            tables at those index values only (check C13 runs so on the kit's cell, to
#            stay within the CI time of the DITAP specification, §10 C12).
# Results: <rundir>/<corner>/<cell>.res, one `key value` Tcl list per line (times in ns,
# capacitance in pF, energy in pJ, power in pW). Table indices are the kit's own, read from
# the kit Liberty of the corner (sg13g2_stdcell): TIMING_DELAY_7x7ds1 (clock slews and
# loads of the output arcs), CONSTRAINT_4x4 (setup and hold), mpw_CONSTRAINT_4x4 (pulse
# widths), passive_POWER_7x1ds1 (input pin energies).
# Progress: a line "char.tcl: <cell> <corner>: N of at most M ngspice runs done" every 50
# runs, and one when the corner is done.

set here [file dirname [file normalize [info script]]]
source [file join $here lib sim.tcl]
source [file join $here lib util.tcl]
source [file join $here lib kitlib.tcl]

proc usage {} { puts stderr "usage: char.tcl -cell C -netlist F -kitdir D -rundir D \[-cfg F\] \[-corners {tt ss ff}\] \[-jobs N\] \[-benches {..}\] \[-points {..}\]"; exit 2 }
proc die {msg} { puts stderr "ERROR: $msg"; exit 2 }
array set opt {-jobs 4 -corners {tt ss ff} -benches {} -cfg {} -points {}}
if {[llength $argv] % 2} usage
array set opt $argv
foreach k {-cell -netlist -kitdir -rundir} { if {![info exists opt($k)]} usage }
set cell $opt(-cell)
if {![string is integer -strict $opt(-jobs)] || $opt(-jobs) < 1} { die "-jobs $opt(-jobs): a whole number of 1 or more" }
set ::ditap::pool::max $opt(-jobs)
set ::ditap::sim::kitdir $opt(-kitdir)
set cfgfile $opt(-cfg)
if {$cfgfile eq ""} { set cfgfile [file join [file dirname $here] cells $cell char.tcl] }
if {![file exists $cfgfile]} { die "no characterisation data for cell '$cell' ($cfgfile)" }
source $cfgfile
if {![info exists cellcfg] || ![dict exists $cellcfg kind]} { die "$cfgfile sets no cellcfg with a kind" }
set kind [dict get $cellcfg kind]
set kindfile [file join $here kinds $kind.tcl]
if {![file exists $kindfile]} { die "no benches for kind '$kind' (char/kinds/$kind.tcl)" }
source $kindfile
if {![file readable $opt(-netlist)]} { die "netlist $opt(-netlist) not found" }
set allc [::ditap::kitlib::corners [file join $here corners.txt]]
set rundir [file normalize $opt(-rundir)]
file mkdir $rundir
set ::ditap::sim::cellnet [file join $rundir $cell.sim.spice]
if {[catch {::ditap::sim::convert_netlist $opt(-netlist) $::ditap::sim::cellnet $cell} ports]} { die $ports }
set ::ditap::sim::cellports $ports
if {[catch {::ditap::${kind}::check_cfg $cellcfg $ports} e]} { die "$cell: $e" }

# ---------------- task runner ----------------
set ::results [dict create]
set ::errors {}
set ::pending 0
set ::taskn 0
proc wanted {name} {
    if {![llength $::opt(-benches)]} { return 1 }
    foreach b $::opt(-benches) { if {[string match "$b*" [lindex $name 0]] || [string match "$b*" $name]} { return 1 } }
    return 0
}
proc task {cname name cmd} {
    incr ::pending
    coroutine co_[incr ::taskn] apply {{cname name cmd} {
        yield
        if {[catch {{*}$cmd} r opts]} {
            lappend ::errors "$cname $name: $r"
            if {[info exists ::env(DITAP_CHAR_TRACE)]} { lappend ::errors [dict get $opts -errorinfo] }
        } else {
            dict set ::results $cname $name $r
        }
        incr ::pending -1
        if {$::pending == 0} { set ::alldone 1 }
    }} $cname $name $cmd
    after 0 co_$::taskn
}

set t_start [clock milliseconds]
set corners $opt(-corners)
foreach cname $corners {
    if {![dict exists $allc $cname]} { die "unknown corner $cname" }
}
foreach cname $corners {
    set c [dict get $allc $cname]
    set hdr [::ditap::kitlib::header [file join $opt(-kitdir) libs.ref sg13g2_stdcell lib [dict get $c kitlib].lib]]
    set tp [dict get $hdr templates]
    foreach {t i} {TIMING_DELAY_7x7ds1 index_1 TIMING_DELAY_7x7ds1 index_2 CONSTRAINT_4x4 index_1 mpw_CONSTRAINT_4x4 index_1 passive_POWER_7x1ds1 index_1} {
        if {![dict exists $tp $t $i]} { die "kit Liberty [dict get $c kitlib]: no template $t with $i" }
    }
    set g [dict create slews [dict get $tp TIMING_DELAY_7x7ds1 index_1] loads [dict get $tp TIMING_DELAY_7x7ds1 index_2] \
        cslews [dict get $tp CONSTRAINT_4x4 index_1] mslews [dict get $tp mpw_CONSTRAINT_4x4 index_1] \
        pslews [dict get $tp passive_POWER_7x1ds1 index_1]]
    if {[catch {dict size $opt(-points)}]} { die "-points '$opt(-points)': a dict of index positions" }
    dict for {k pos} $opt(-points) {
        if {![dict exists $g $k]} { die "-points: unknown key '$k' (slews loads cslews mslews pslews)" }
        set all [dict get $g $k]; set sub {}
        foreach p $pos {
            if {![string is integer -strict $p] || $p < 1 || $p > [llength $all]} { die "-points $k: position '$p' of [llength $all]" }
            lappend sub [lindex $all [expr {$p - 1}]]
        }
        if {[llength $sub] < 2 && $k ne "mslews"} { die "-points $k: at least two positions" }
        if {$sub ne [lsort -real -unique $sub]} { die "-points $k: positions not ascending" }
        dict set g $k $sub
    }
    dict set ::grids $cname $g
    set key "$cell $cname"
    set planned 0
    foreach t [::ditap::${kind}::tasks $rundir $c $cname $cellcfg $cell $key $g] {
        lassign $t name runs cmd
        if {![wanted $name]} continue
        incr planned $runs
        task $cname $name $cmd
    }
    set ::ditap::sim::planned($key) "at most $planned"
    puts "char.tcl: $key: at most $planned ngspice runs planned"
}
if {$::pending} { vwait ::alldone }
set secs [expr {([clock milliseconds] - $t_start)/1000.0}]
foreach cname $corners {
    set key "$cell $cname"
    set n [expr {[info exists ::ditap::sim::done($key)] ? $::ditap::sim::done($key) : 0}]
    puts "char.tcl: $key: $n ngspice runs done ($::ditap::sim::planned($key))"
}
if {[llength $::errors]} {
    foreach e [lsort $::errors] { puts stderr "ERROR: $e" }
    exit 1
}
if {[llength $opt(-benches)]} {
    # a partial run prints what it measured and writes no results file
    dict for {k v} $::results { dict for {n x} $v { puts [list $k $n $x] } }
    puts [format "char.tcl: partial run in %.1f s" $secs]
    exit 0
}

# ---------------- results files ----------------
foreach cname $corners {
    set c [dict get $allc $cname]
    # the benches' raw results, kept beside the results file (one `name value` list a line)
    file mkdir [file join $rundir $cname]
    set f [open [file join $rundir $cname $cell.raw] w]
    dict for {n x} [dict get $::results $cname] { puts $f [list $n $x] }
    close $f
    if {[catch {::ditap::${kind}::assemble [dict get $::results $cname] $cellcfg $c [dict get $::grids $cname]} out]} {
        puts stderr "ERROR: $cell at $cname: $out"
        puts stderr $::errorInfo
        exit 1
    }
    set out [dict merge [dict create corner $cname cell $cell kind $kind netlist [file tail $opt(-netlist)] grid [dict get $::grids $cname]] $out]
    dict set out criteria [::ditap::${kind}::criteria]
    file mkdir [file join $rundir $cname]
    set f [open [file join $rundir $cname $cell.res.tmp] w]
    puts $f "# results of char/char.tcl for $cell at $cname (netlist [file tail $opt(-netlist)])"
    dict for {k x} $out { puts $f [list $k $x] }
    close $f
    file rename -force [file join $rundir $cname $cell.res.tmp] [file join $rundir $cname $cell.res]
}
puts [format "char.tcl: %s at %s done in %.1f s" $cell $corners $secs]
