#!/usr/bin/env tclsh
# DITAP energy check (the DITAP specification, §5): total energy from OpenSTA with the
# Liberty file against ngspice on the extracted netlist, on the fixed-seed random stimulus of
# char/check/energy/common.tcl (what is compared is said there). For each design of
# ::energy::designs and each of its corners (MOS section, VDD, T and kit Liberty from the
# specification §2), in <out>/<design>/<corner>/:
#   run.txt             the settings of the run (a Tcl dict)
#   top.v               the one-cell design (module energy_top, instance u0)
#   bits.mem params.vh  the stimulus for the Verilog bench (char/check/energy/tb.v)
#   sim.vcd model.txt   Icarus Verilog with the library's Verilog view: the VCD of the measured
#                       cycles and the model's outputs (compile.log/.rc, vvp.log/.rc)
#   sta_<src>.tcl .rpt .rc   OpenSTA (char/check/energy/sta.tcl) with each Liberty source
#   dut.spice deck.spice .spiceinit spice.out spice.rc spice.time   ngspice on the
#                       extracted netlist (one thread, the kit's PSP OSDI files)
#   results.txt         the figures, and for a diagnosis: the ngspice energy split by clock
#                       phase and event class; OpenSTA's internal power by pin and group;
#                       the Liberty file read event by event (libeval.tcl), total and by
#                       the same classes
# and <out>/summary.txt: one ENERGY line per design, corner and Liberty source (ratio
# OpenSTA / ngspice), one VERDICT line per DITAP corner, one KIT line per kit corner and
# the verdict line 'ENERGY PASS' or 'ENERGY FAIL: ...' (judged again by judge.tcl).
# At most ::energy::jobs ngspice processes at a time, one thread each.
#
# Usage:
#   tclsh run.tcl all -out DIR -top TOP -spec SPEC [-build DIR] [-designs LIST] [-jobs N]
#         every run, then the summary; exit 0 on PASS, 1 on FAIL, 2 when a tool, the
#         specification or an input of the DITAP cells is missing (nothing is run then)
#   tclsh run.tcl sta -run RUNDIR -src NAME -lib FILE
#         the OpenSTA step of one run folder again, with another Liberty file as source NAME
#   tclsh run.tcl summary -out DIR -spec SPEC
#         summary.txt again from the run folders; exit 0 on PASS, 1 on FAIL
# The kit is $PDK_ROOT/ihp-sg13g2; the build folder (extracted netlist, build/lib) is TOP/build
# unless -build says otherwise.
set ::here [file dirname [file normalize [info script]]]
source [file join $::here common.tcl]
source [file join $::here .. .. .. signoff cosim spicenet.tcl]
source [file join $::here libeval.tcl]

set ::energy::jobs 2
# Time-outs (s) of one ngspice run and of one OpenSTA or Icarus run.
set ::energy::spice_timeout 1800
set ::energy::tool_timeout 300

proc ::energy::kitdir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory [file join $k libs.ref sg13g2_stdcell]]} { error "kit ihp-sg13g2 not found under PDK_ROOT='$::env(PDK_ROOT)'" }
    return $k
}

proc ::energy::now {} { return [expr {[clock milliseconds] / 1000.0}] }

# Runs a command line in dir (stdout and stderr to log); returns {exit-code seconds}.
proc ::energy::runlog {dir log timeout args} {
    set t0 [now]
    set rc [catch {exec sh -c {cd "$1" && shift 2 && exec timeout "$0" "$@"} $timeout $dir $log {*}$args > [file join $dir $log] 2>@1} err opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code 127 }
    }
    return [list $code [format %.1f [expr {[now] - $t0}]]]
}

proc ::energy::ports_of {design} {
    set d [dict get $::energy::designs $design]
    set in [list CLK D]
    foreach {p v} [dict get $d ties] { lappend in $p }
    return [list $in [dict get $d outputs]]
}

# ---- set-up of one run folder --------------------------------------------------------------

proc ::energy::setup {out design corner spec top kit build} {
    set dir [file join $out $design $corner]
    file delete -force $dir
    file mkdir $dir
    set d [dict get $::energy::designs $design]
    lassign [spec_corner $spec $corner] cname kitlib section vdd temp
    set s [stimulus $spec]
    set libs [design_libs $spec $design $corner $top $kit $build]
    if {[dict get $d kind] eq "kit"} {
        set net [file join $out $design extract $design.spice]
        set models [list -l [file join $kit libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v] \
                        -l [file join $kit libs.ref sg13g2_stdcell verilog sg13g2_udp.v]]
    } else {
        set net [file join $build $design $design.pex.spice]
        set models [list [file join $top views verilog ditap.v]]
    }
    set run [dict create design $design kind [dict get $d kind] corner $corner section $section \
                 vdd $vdd temp $temp libs $libs netlist $net models $models stim $s \
                 outputs [dict get $d outputs] ties [dict get $d ties] edge [dict get $d edge]]
    spit [file join $dir run.txt] "$run\n"
    lassign [ports_of $design] ins outs
    # The one-cell design.
    set v "// One-cell design of the DITAP energy check: written by char/check/energy/run.tcl\n"
    append v "module energy_top ([join [concat $ins $outs] {, }]);\n"
    append v "    input [join $ins {, }];\n    output [join $outs {, }];\n"
    set conn {}
    foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    append v "    $design u0 ([join $conn {, }]);\nendmodule\n"
    spit [file join $dir top.v] $v
    # The bench's parameters and bits.
    set n [llength $outs]
    set conn [list .CLK(CLK) .D(D)]
    foreach {p lv} [dict get $d ties] { lappend conn ".$p\(1'b$lv\)" }
    set i 0
    foreach o $outs { lappend conn ".$o\(q\[[expr {$n - 1 - $i}]\])"; incr i }
    set h "// written by char/check/energy/run.tcl ($design, corner $corner)\n"
    foreach {k key} {T0 t0 PERIOD period DOFF doff WIN0 win0 WIN1 win1} {
        append h [format "`define ENERGY_%s %.9g\n" $k [dict get $s $key]]
    }
    append h "`define ENERGY_EDGES [dict get $s edges]\n`define ENERGY_NOUT $n\n`define ENERGY_CLKACT 1'b[clk_active [dict get $d edge]]\n"
    append h "`define ENERGY_PORTS [join $conn {, }]\n"
    spit [file join $dir params.vh] $h
    spit [file join $dir bits.mem] "[join [dict get $s bits] \n]\n"
    return $dir
}

# ---- Icarus Verilog: the VCD -----------------------------------------------------------------

proc ::energy::digital {dir} {
    set run [slurp [file join $dir run.txt]]
    set r [runlog $dir compile.log $::energy::tool_timeout iverilog -g2012 -gspecify -I $dir \
               -o tb.vvp [file join $::here tb.v] top.v {*}[dict get $run models]]
    spit [file join $dir compile.rc] "[lindex $r 0]\n"
    if {[lindex $r 0] != 0} { return }
    set r [runlog $dir vvp.log $::energy::tool_timeout vvp -n tb.vvp +bits=bits.mem +vcd=sim.vcd +out=model.txt]
    spit [file join $dir vvp.rc] "[lindex $r 0]\n"
}

# ---- OpenSTA ---------------------------------------------------------------------------------

proc ::energy::sta_run {dir src lib} {
    set run [slurp [file join $dir run.txt]]
    set s [dict get $run stim]
    lassign [ports_of [dict get $run design]] ins outs
    set t "# written by char/check/energy/run.tcl: OpenSTA for [dict get $run design], corner [dict get $run corner], Liberty source $src\n"
    append t [list set E(lib) [file normalize $lib]]\n
    append t [list set E(verilog) [file join $dir top.v]]\n
    append t [list set E(vcd) [file join $dir sim.vcd]]\n
    append t [list set E(period) [dict get $s period]]\n
    append t [list set E(slew) [dict get $s slew]]\n
    append t [list set E(load) [dict get $s load]]\n
    append t [list set E(edge) [dict get $run edge]]\n
    append t [list set E(outputs) $outs]\n
    append t [list set E(inputs) [lrange $ins 1 end]]\n
    append t [list source [file join $::here sta.tcl]]\n
    spit [file join $dir sta_$src.tcl] $t
    file delete -force [file join $dir sta_$src.rpt] [file join $dir sta_$src.rc]
    if {![file isfile $lib]} {
        spit [file join $dir sta_$src.rpt] "ENERGY_STA ERROR Liberty file $lib missing\n"
        spit [file join $dir sta_$src.rc] "missing\n"
        return
    }
    set r [runlog $dir sta_$src.rpt $::energy::tool_timeout sta -no_init -exit sta_$src.tcl]
    spit [file join $dir sta_$src.rc] "[lindex $r 0]\n"
    spit [file join $dir sta_$src.time] "[lindex $r 1]\n"
}

# ---- ngspice ---------------------------------------------------------------------------------

# PWL text (seconds, volts) of one input from the events.
proc ::energy::pwl {s ev sig v0 vdd} {
    set r [dict get $s ramp]
    set pts [list 0 [expr {$v0 * $vdd}]]
    set cur $v0
    foreach e $ev {
        lassign $e t name v
        if {$name ne $sig || $v == $cur} { continue }
        lappend pts [expr {$t - $r / 2.0}] [expr {$cur * $vdd}] [expr {$t + $r / 2.0}] [expr {$v * $vdd}]
        set cur $v
    }
    set out {}
    foreach {t v} $pts { lappend out [format "%.6gn %.6g" $t $v] }
    set lines {}
    for {set i 0} {$i < [llength $out]} {incr i 6} { lappend lines "+ [join [lrange $out $i [expr {$i + 5}]]]" }
    return "PWL(\n[join $lines \n]\n+ )"
}

proc ::energy::deck {dir kit} {
    set run [slurp [file join $dir run.txt]]
    set design [dict get $run design]
    set s [dict get $run stim]
    set vdd [dict get $run vdd]
    set ng [file join $kit libs.tech ngspice]
    foreach p [list models/cornerMOSlv.lib osdi/psp103.osdi osdi/psp103_nqs.osdi] {
        if {![file isfile [file join $ng $p]]} { error "kit file [file join $ng $p] not found" }
    }
    # The netlist: kit devices as X-lines (signoff/cosim/spicenet.tcl reads it); ports by name.
    set x [spicenet_subckt [dict get $run netlist] $design {C R}]
    if {![llength [dict get $x mos]]} { error "extracted netlist has no kit MOS device" }
    spicenet_write [file join $dir dut.spice] $design [dict get $x ports] $x "$design: [dict get $run netlist], kit devices as X-lines (char/check/energy/run.tcl)"
    lassign [ports_of $design] ins outs
    set nodes {}
    foreach p [dict get $x ports] {
        set u [string toupper $p]
        if {$u eq "VDD"} { lappend nodes vdd
        } elseif {$u eq "VSS" || [regexp {^(VSUBS|SUB|\$SUB)$} $u]} { lappend nodes vss
        } elseif {$u in [string toupper [concat $ins $outs]]} { lappend nodes [string tolower $p]
        } else { error "extracted subckt port '$p' is not a port of the design" }
    }
    foreach p [concat $ins $outs VDD VSS] {
        if {[lsearch -exact [string toupper [dict get $x ports]] [string toupper $p]] < 0} { error "extracted subckt has no port $p" }
    }
    set f [open [file join $dir .spiceinit] w]
    puts $f "* written by char/check/energy/run.tcl"
    puts $f "set num_threads=1"
    puts $f "osdi '[file join $ng osdi psp103.osdi]'"
    puts $f "osdi '[file join $ng osdi psp103_nqs.osdi]'"
    close $f
    set ev [events $s [dict get $run edge]]
    set p [dict get $s period]
    set t "* DITAP energy check: $design, corner [dict get $run corner] ([dict get $run section], $vdd V, [dict get $run temp] C); written by char/check/energy/run.tcl\n"
    append t "* Energy from VDD over the measured cycles (window [dict get $s win0] to [dict get $s win1] ns), and per clock phase (qh: the phase after the capturing [dict get $run edge] edge, ql: the other).\n"
    append t ".lib [file join $ng models cornerMOSlv.lib] [dict get $run section]\n"
    append t ".include dut.spice\n.temp [dict get $run temp]\n"
    append t ".option reltol=1e-4 method=gear\n"
    append t "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    append t "vclk clk 0 [pwl $s $ev CLK [expr {1 - [clk_active [dict get $run edge]]}] $vdd]\n"
    append t "vd d 0 [pwl $s $ev D [lindex [dict get $s bits] 0] $vdd]\n"
    foreach {tp lv} [dict get $run ties] { append t "vtie_[string tolower $tp] [string tolower $tp] 0 [expr {$lv * $vdd}]\n" }
    append t "xdut $nodes $design\n"
    foreach o $outs { append t "cload_[string tolower $o] [string tolower $o] 0 [dict get $s load]p\n" }
    append t ".control\necho ENTHREADS \$num_threads\n"
    append t [format "tran 1p %.6gn 0 %.6gp\n" [dict get $s tstop] [expr {$::energy::maxstep * 1e12}]]
    append t [format "meas tran qtot integ i(vvdd) from=%.6gn to=%.6gn\necho ENTOT \$&qtot\n" [dict get $s win0] [dict get $s win1]]
    set k0 [dict get $s warmup]
    for {set k $k0} {$k < [dict get $s edges]} {incr k} {
        set te [edge $s $k]
        set a [expr {$te - $p / 8.0}]
        set b [expr {$te + $p / 2.0 - $p / 8.0}]
        set c [expr {$te + $p - $p / 8.0}]
        append t [format "meas tran qh%d integ i(vvdd) from=%.6gn to=%.6gn\n" $k $a $b]
        append t [format "meas tran ql%d integ i(vvdd) from=%.6gn to=%.6gn\n" $k $b $c]
        set echo "echo ENCYC $k \$&qh$k \$&ql$k"
        set j 0
        foreach o $outs {
            append t [format "meas tran o%d_%d find v(%s) at=%.6gn\n" $k $j [string tolower $o] [expr {$te + 0.6 * $p}]]
            append echo " \$&o${k}_$j"
            incr j
        }
        append t "$echo\n"
    }
    append t "echo ENEND [dict get $s cycles]\nquit 0\n.endc\n.end\n"
    spit [file join $dir deck.spice] $t
}

# Starts ngspice in dir in the background; its exit code goes to spice.rc when it ends.
proc ::energy::spice_start {dir} {
    file delete -force [file join $dir spice.rc] [file join $dir spice.time]
    exec sh -c {cd "$1" && s=$(date +%s.%N) && timeout "$0" ngspice -b deck.spice > spice.out 2>&1; r=$?; e=$(date +%s.%N); echo "$s $e" > spice.time; echo $r > spice.rc} $::energy::spice_timeout $dir &
}

# Runs ngspice in each folder of dirs, at most ::energy::jobs at a time.
proc ::energy::spice_pool {dirs} {
    set wait $dirs
    set running {}
    while {[llength $wait] || [llength $running]} {
        set still {}
        foreach d $running {
            if {![file isfile [file join $d spice.rc]]} { lappend still $d }
        }
        set running $still
        while {[llength $wait] && [llength $running] < $::energy::jobs} {
            set d [lindex $wait 0]
            set wait [lrange $wait 1 end]
            spice_start $d
            lappend running $d
        }
        if {[llength $running]} { after 500 }
    }
}

# ---- reading the outputs -------------------------------------------------------------------

# Expected output levels after capturing edge k: list, one per output (Q: the bit, Q_N: its
# complement).
proc ::energy::expect_out {run k} {
    set b [lindex [dict get $run stim bits] $k]
    set out {}
    foreach o [dict get $run outputs] {
        lappend out [expr {[string match *_N $o] ? 1 - $b : $b}]
    }
    return $out
}

# The model's outputs: every sampled cycle must hold the expected levels.
proc ::energy::check_model {dir run} {
    foreach f {compile vvp} {
        set rc [string trim [slurp [file join $dir $f.rc]]]
        if {$rc ne "0"} { error "[expr {$f eq "compile" ? "iverilog" : "vvp"}] exited with '$rc'" }
    }
    set got [dict create]
    set endn ""
    foreach l [split [slurp [file join $dir model.txt]] \n] {
        if {[regexp {^ENQ (\d+) ([01xz]+)$} $l -> k v]} { dict set got $k [split $v ""]
        } elseif {[regexp {^ENEND (\d+)$} $l -> endn]} {
        } elseif {[string trim $l] ne ""} { error "model output line not parsed: '$l'" }
    }
    set n [dict get $run stim edges]
    if {$endn ne $n} { error "model output did not end ($endn)" }
    for {set k 0} {$k < $n} {incr k} {
        if {![dict exists $got $k]} { error "model output has no sample $k" }
        if {[dict get $got $k] ne [expect_out $run $k]} { error "model output after edge $k is [join [dict get $got $k] {}], [join [expect_out $run $k] {}] expected" }
    }
    if {![file isfile [file join $dir sim.vcd]] || [file size [file join $dir sim.vcd]] == 0} { error "sim.vcd missing" }
}

# The analog outputs: each measured cycle's sample must be on the expected rail
# (below 0.2 VDD or above 0.8 VDD).
proc ::energy::check_analog {run sp} {
    set vdd [dict get $run vdd]
    dict for {k v} [dict get $sp cyc] {
        foreach a [lrange $v 2 end] e [expect_out $run $k] o [dict get $run outputs] {
            if {($e == 1 && $a < 0.8 * $vdd) || ($e == 0 && $a > 0.2 * $vdd)} {
                error "analog $o after edge $k is $a V, $e expected"
            }
        }
    }
}

# results.txt of one run folder; returns a list of result dicts, one per Liberty source:
# src lib status (OK or NORESULT) why sta (dict) spice_w ratio sim_s sta_s.
proc ::energy::results {dir} {
    set run [slurp [file join $dir run.txt]]
    set s [dict get $run stim]
    set p [dict get $s period]
    set vdd [dict get $run vdd]
    set n [dict get $s cycles]
    set span [expr {$n * $p * 1e-9}]
    set txt "# DITAP energy check results: [dict get $run design], corner [dict get $run corner] ([dict get $run section], $vdd V, [dict get $run temp] C); written by char/check/energy/run.tcl\n"
    append txt "# stimulus: seed [dict get $s seed], period $p ns, D [dict get $s doff] ns after each capturing ([dict get $run edge]) CLK edge, slew [dict get $s slew] ns, load [dict get $s load] pF, [dict get $s warmup] warm-up + $n measured cycles ([dict get $s win0] to [dict get $s win1] ns)\n"
    set common ""
    set sp ""
    if {[catch {check_model $dir $run} e]} { set common "Verilog: $e" }
    if {$common eq ""} {
        if {[catch {
            set sp [read_spice $dir $run]
            check_analog $run $sp
        } e]} { set common "ngspice: $e" }
    }
    set sim_s ""
    if {[file isfile [file join $dir spice.time]]} {
        lassign [slurp [file join $dir spice.time]] a b
        if {[string is double -strict $a] && [string is double -strict $b]} { set sim_s [format %.1f [expr {$b - $a}]] }
    }
    set spice_w ""
    if {$common eq ""} {
        set spice_w [spice_power $run $sp]
        # The split by clock phase and by event class (fJ a cycle).
        set b [dict get $s bits]
        set sumw 0.0
        set hp {}
        set lp {}
        set all {}
        dict for {k v} [dict get $sp cyc] {
            lassign $v qh ql
            set eh [expr {-$vdd * $qh * 1e15}]
            set el [expr {-$vdd * $ql * 1e15}]
            set sumw [expr {$sumw + $qh + $ql}]
            # capturing edge k captures bit k (output change if it differs from bit k-1); D
            # then changes to bit k+1; the other edge sees D = bit k+1, outputs of bit k.
            set oc [edgename [expr {1 - [lindex $b [expr {$k - 1}]]}] [expr {1 - [lindex $b $k]}]]
            set dc [edgename [lindex $b $k] [lindex $b [expr {$k + 1}]]]
            lappend hp "Q_N:$oc,D:$dc" $eh
            lappend lp "D=[lindex $b [expr {$k + 1}]],Q_N=[expr {1 - [lindex $b $k]}]" $el
            lappend all total [expr {$eh + $el}]
        }
        if {abs($sumw - [dict get $sp tot]) > 1e-3 * abs([dict get $sp tot])} {
            set common "ngspice: the phase windows sum to $sumw C, the total is [dict get $sp tot] C"
        }
        append txt [format "spice_power_uW %.6f\n" [expr {$spice_w * 1e6}]]
        append txt [format "spice_energy_per_cycle_fJ %.4f\n" [expr {$spice_w * $p * 1e-9 * 1e15}]]
        append txt "# ngspice energy from VDD a cycle by clock phase and class (fJ): count mean\n"
        append txt "# active phase (1/8 period before the capturing edge to 1/8 period before the other edge): output Q_N change at the capturing edge, D change 'doff' after it\n"
        foreach {c v} [class_means $hp] { append txt [format "spice_active   %-22s %4d %9.4f\n" $c {*}$v] }
        append txt "# inactive phase (the other edge), by the state it sees\n"
        foreach {c v} [class_means $lp] { append txt [format "spice_inactive %-22s %4d %9.4f\n" $c {*}$v] }
        foreach {c v} [class_means $all] { append txt [format "spice_cycle %-21s %4d %9.4f\n" $c {*}$v] }
    }
    if {$common ne ""} { append txt "error $common\n" }
    set out {}
    foreach l [dict get $run libs] {
        lassign $l src lib
        set r [dict create src $src lib $lib status OK why "" sim_s [expr {$sim_s eq "" ? "-" : $sim_s}] sta_s -]
        set rpt [file join $dir sta_$src.rpt]
        if {$common ne ""} {
            dict set r status NORESULT
            dict set r why $common
        } elseif {![file isfile $lib]} {
            dict set r status NORESULT
            dict set r why "Liberty file $lib missing"
        } elseif {[catch {
            set rc [string trim [slurp [file join $dir sta_$src.rc]]]
            if {$rc ne "0"} { error "OpenSTA exited with '$rc'" }
            set st [read_sta $rpt]
        } e]} {
            dict set r status NORESULT
            dict set r why "OpenSTA ($src): $e"
        } else {
            dict set r sta $st
            dict set r spice_w $spice_w
            dict set r ratio [expr {[dict get $st total] / $spice_w}]
            if {[file isfile [file join $dir sta_$src.time]]} { dict set r sta_s [string trim [slurp [file join $dir sta_$src.time]]] }
            append txt [format "sta_%s_uW internal %.6f switching %.6f leakage %.6f total %.6f ratio %.4f\n" $src \
                            {*}[lmap k {internal switching leakage total} {expr {[dict get $st $k] * 1e6}}] [dict get $r ratio]]
            append txt "# OpenSTA internal power of $src by pin and group (its power debug: when, transitions/ns, duty, energy J, power W)\n"
            foreach l [split [slurp $rpt] \n] {
                if {[regexp {^power: +(\S+) +(\S*) +([0-9.]+) +([0-9.]+) +(\S+) +(\S+) } $l -> pin when act duty en pw]} {
                    append txt "sta_${src}_group $pin [expr {$when eq "" ? "-" : $when}] act $act duty $duty energy_J $en power_W $pw\n"
                } elseif {[regexp {^power: +(\S+) +-> +(\S+) +(\S*) +([0-9.]+) +([0-9.]+) +([0-9.]+) +(\S+) +(\S+) } $l -> from to when act duty wgt en pw]} {
                    append txt "sta_${src}_group $from->$to [expr {$when eq "" ? "-" : $when}] act $act duty $duty weight $wgt energy_J $en power_W $pw\n"
                }
            }
        }
        if {[dict get $r status] eq "NORESULT"} { append txt "sta_${src} no result: [dict get $r why]\n" }
        # The Liberty file read event by event (libeval.tcl): a diagnosis, not the verdict.
        if {$spice_w ne "" && [file isfile $lib]} {
            if {[catch {lib_eval $lib $run} le]} {
                append txt "liberty_event_$src not evaluated: $le\n"
            } else {
                append txt [format "liberty_event_%s_uW %.6f ratio_to_spice %.4f leakage_uW %.6f\n" $src \
                                [expr {[dict get $le power_w] * 1e6}] [expr {[dict get $le power_w] / $spice_w}] [expr {[dict get $le leak_w] * 1e6}]]
                append txt "# $src, by class (fJ a cycle): class count ngspice liberty-by-event\n"
                foreach ph {active inactive} cl [list $hp $lp] {
                    set sm [class_means $cl]
                    foreach {c v} [dict get $le $ph] {
                        append txt [format "class_%s %-8s %-22s %4d %9.4f %9.4f\n" $src $ph $c [lindex $v 0] [lindex [dict get $sm $c] 1] [lindex $v 1]]
                    }
                }
            }
        }
        lappend out $r
    }
    spit [file join $dir results.txt] $txt
    return $out
}

# ---- the summary -----------------------------------------------------------------------------

proc ::energy::summary {out spec} {
    set lines {}
    lappend lines "# DITAP energy check (the DITAP specification, §5): total energy of one cell from OpenSTA"
    lappend lines "# (report_power with the Liberty file and the activity of an Icarus Verilog VCD: internal +"
    lappend lines "# switching of the cell's output nets + leakage) against ngspice on the extracted netlist"
    lappend lines "# (energy drawn from the cell's VDD: internal energy, leakage and the charging of the output"
    lappend lines "# loads), over the same cycles, as average power. The charging of the input pins comes from"
    lappend lines "# the CLK and D drivers in both and is left out of both. Written by char/check/energy/run.tcl."
    set s [stimulus $spec]
    lappend lines "# stimulus: seed [dict get $s seed]; CLK period [dict get $s period] ns (50 %); D one random bit a cycle, [dict get $s doff] ns after each capturing CLK edge (rising or falling, by the cell); slew [dict get $s slew] ns; load [dict get $s load] pF on each output; [dict get $s warmup] warm-up cycles, [dict get $s cycles] measured"
    lappend lines "# ENERGY <design> <corner> <liberty-source> <PASS|FAIL|NORESULT> ratio=OpenSTA/ngspice ...; PASS within [expr {round($::energy::tol * 100)}] %"
    set fails {}
    set kitnotes {}
    foreach design [dict keys $::energy::designs] {
        set kind [dict get $::energy::designs $design kind]
        foreach corner [design_corners $spec $design] {
            set dir [file join $out $design $corner]
            set rel [file join $design $corner]
            if {![file isfile [file join $dir run.txt]]} {
                set rs {}
                foreach l [design_libs $spec $design $corner "" ""] {
                    lappend rs [dict create src [lindex $l 0] lib "" status NORESULT why "not run ($rel/run.txt missing)"]
                }
            } else {
                set rs [results $dir]
            }
            set cbad {}
            foreach r $rs {
                set src [dict get $r src]
                if {[dict get $r status] eq "NORESULT"} {
                    lappend lines "ENERGY $design $corner $src NORESULT why: [dict get $r why]"
                    lappend cbad "$src: no result ([dict get $r why])"
                    continue
                }
                set ratio [dict get $r ratio]
                set v [verdict $ratio]
                set st [dict get $r sta]
                lappend lines [format "ENERGY %s %s %s %s ratio=%.4f sta_uW=%.6f spice_uW=%.6f internal_uW=%.6f switching_uW=%.6f leakage_uW=%.6f cycles=%d vcd=%s report=%s spice=%s lib=%s sim_s=%s sta_s=%s" \
                                   $design $corner $src $v $ratio [expr {[dict get $st total] * 1e6}] [expr {[dict get $r spice_w] * 1e6}] \
                                   [expr {[dict get $st internal] * 1e6}] [expr {[dict get $st switching] * 1e6}] [expr {[dict get $st leakage] * 1e6}] \
                                   [dict get $s cycles] $rel/sim.vcd $rel/sta_$src.rpt $rel/spice.out [dict get $r lib] [dict get $r sim_s] [dict get $r sta_s]]
                if {$v ne "PASS"} { lappend cbad [format "%s: ratio %.4f outside %.2f-%.2f" $src $ratio [expr {1 - $::energy::tol}] [expr {1 + $::energy::tol}]] }
            }
            if {$kind eq "ditap"} {
                if {[llength $cbad]} {
                    lappend lines "VERDICT $design $corner FAIL: [join $cbad {; }]"
                    lappend fails "$design $corner ([join $cbad {; }])"
                } else {
                    lappend lines "VERDICT $design $corner PASS"
                }
            } else {
                set r [lindex $rs 0]
                if {[dict get $r status] eq "NORESULT"} {
                    lappend lines "KIT $design $corner NORESULT: [dict get $r why]"
                    lappend fails "$design $corner (kit: no result)"
                } elseif {[verdict [dict get $r ratio]] eq "PASS"} {
                    lappend lines [format "KIT %s %s ratio %.4f within %d %%" $design $corner [dict get $r ratio] [expr {round($::energy::tol * 100)}]]
                } else {
                    lappend lines [format "KIT %s %s ratio %.4f outside %d %%: a finding about the kit's Liberty file, not a DITAP failure" $design $corner [dict get $r ratio] [expr {round($::energy::tol * 100)}]]
                }
            }
        }
    }
    if {[llength $fails]} {
        lappend lines "ENERGY FAIL: [join $fails {; }]"
    } else {
        lappend lines "ENERGY PASS"
    }
    spit [file join $out summary.txt] "[join $lines \n]\n"
    puts [join [lrange $lines 8 end] \n]
    return [expr {[llength $fails] ? 1 : 0}]
}

# ---- main ------------------------------------------------------------------------------------

proc ::energy::opts {argv names} {
    set o [dict create]
    foreach {k v} $argv {
        if {[string index $k 0] ne "-" || [string range $k 1 end] ni $names} { error "unknown option '$k' (options: $names)" }
        dict set o [string range $k 1 end] $v
    }
    return $o
}

proc ::energy::all {o} {
    foreach k {out top spec} { if {![dict exists $o $k]} { error "-$k is missing" } }
    set out [file normalize [dict get $o out]]
    set top [file normalize [dict get $o top]]
    set spec [dict get $o spec]
    set build [file join $top build]
    if {[dict exists $o build]} { set build [file normalize [dict get $o build]] }
    if {[dict exists $o jobs]} { set ::energy::jobs [dict get $o jobs] }
    if {![string is integer -strict $::energy::jobs] || $::energy::jobs < 1 || $::energy::jobs > 2} { error "-jobs must be 1 or 2" }
    set designs [dict keys $::energy::designs]
    if {[dict exists $o designs]} { set designs [dict get $o designs] }
    # Inputs that must be there before anything runs.
    if {![file isfile $spec]} { error "specification '$spec' not found" }
    set kit [kitdir]
    stimulus $spec
    foreach t {iverilog vvp sta ngspice magic timeout} {
        if {[auto_execok $t] eq ""} { error "$t not found" }
    }
    foreach design $designs {
        if {![dict exists $::energy::designs $design]} { error "unknown design '$design'" }
        if {[dict get $::energy::designs $design kind] eq "ditap"} {
            foreach f [list [file join $build $design $design.pex.spice] [file join $top views verilog ditap.v]] {
                if {![file isfile $f]} { error "$f is missing" }
            }
        }
    }
    file mkdir $out
    file delete -force [file join $out summary.txt]
    set dirs {}
    foreach design $designs {
        if {[dict get $::energy::designs $design kind] eq "kit"} {
            # The kit cell's netlist: Magic from the kit GDS, into the run folder only.
            set x [file join $out $design extract]
            file delete -force $x
            file mkdir $x
            set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
            set ::env(ENERGY_CELL) $design
            lassign [runlog $x magic.log $::energy::tool_timeout magic -dnull -noconsole -rcfile $rc [file join $::here kit_extract.tcl]] code secs
            puts "energy: Magic extraction of $design: exit $code, $secs s"
        }
        foreach corner [design_corners $spec $design] {
            set dir [setup $out $design $corner $spec $top $kit $build]
            digital $dir
            foreach l [dict get [slurp [file join $dir run.txt]] libs] { sta_run $dir {*}$l }
            if {[catch {deck $dir $kit} e]} {
                spit [file join $dir spice.out] "deck: $e\n"
                spit [file join $dir spice.rc] "deck\n"
                puts "energy: $design $corner: deck not written: $e"
            } else {
                lappend dirs $dir
            }
        }
    }
    set t0 [now]
    spice_pool $dirs
    puts [format "energy: %d ngspice runs in %.0f s (at most %d at a time)" [llength $dirs] [expr {[now] - $t0}] $::energy::jobs]
    return [summary $out $spec]
}

proc ::energy::main {argv} {
    set cmd [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $cmd {
        all { return [all [opts $argv {out top spec build designs jobs}]] }
        sta {
            set o [opts $argv {run src lib}]
            foreach k {run src lib} { if {![dict exists $o $k]} { error "-$k is missing" } }
            set dir [file normalize [dict get $o run]]
            sta_run $dir [dict get $o src] [dict get $o lib]
            # the run folder now reads the new file as that source
            set run [slurp [file join $dir run.txt]]
            set libs {}
            foreach l [dict get $run libs] {
                if {[lindex $l 0] eq [dict get $o src]} { set l [list [dict get $o src] [file normalize [dict get $o lib]]] }
                lappend libs $l
            }
            dict set run libs $libs
            spit [file join $dir run.txt] "$run\n"
            return 0
        }
        summary {
            set o [opts $argv {out spec}]
            foreach k {out spec} { if {![dict exists $o $k]} { error "-$k is missing" } }
            return [summary [file normalize [dict get $o out]] [dict get $o spec]]
        }
        default { error "usage: run.tcl all|sta|summary ..." }
    }
}

if {[catch {::energy::main $argv} r]} {
    puts stderr "run.tcl: $r"
    exit 2
}
exit $r
