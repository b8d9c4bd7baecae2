#!/usr/bin/env tclsh
# DITAP datasheet page of one flop (the DITAP specification, §5: a one-page datasheet with
# one plot; §7: what the datasheet of a dynamic flop holds): a Markdown page and its plot.
#
#   tclsh char/sheet/page.tcl -cell C -sheet build/sheet/C/sheet.res -resdir build/char/pex
#                             -libdir build/lib -lef build/C/C.lef -out build/doc/C.md
#
# Writes the page (-out) and beside it C_clkq.svg (CLK->output delay against output load at
# each corner of char/corners.txt, from the Liberty files). Reads:
#  - the datasheet runs of char/sheet/runs.tcl (-sheet): the output ripple with D pulses in
#    held cycles, energy per clock edge and per data bit;
#  - the characterisation results <resdir>/<corner>/C.res of char/char.tcl: the lowest
#    clock rate at 125 C (F4: f4, with the settings in criteria), the clock slew limit (F5:
#    slew_limit, slew_limited, slew_long_phase) and the output ripple at the §12 point (F6:
#    ripple);
#  - the Liberty files <libdir>/ditap_<corner>.lib: the §12 point (bilinear interpolation
#    of the tables at the §12 input transition and output load, as a timing tool reads
#    them), CLK max_transition, cell_leakage_power, pins, function;
#  - the LEF of the cell (-lef): SIZE (area).
# Each table names its run; the list of runs gives each run's make target, command and
# date (the results file's start date, or the date of the file it wrote).
# A missing or unreadable input, or a figure not found, stops the writer (exit 1) and
# writes nothing.

# the output in UTF-8 whatever the locale (CI runs with LC_ALL=C)
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8
set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char lib util.tcl]
source [file join $top char lib kitlib.tcl]
source [file join $top char lib libparse.tcl]
source [file join $here reduce.tcl]

proc die {msg} { puts stderr "ERROR: page.tcl: $msg"; exit 1 }
proc usage {} { die "usage: page.tcl -cell C -sheet F -resdir D -libdir D -lef F -out F" }
if {[llength $argv] % 2} usage
array set opt $argv
foreach k {-cell -sheet -resdir -libdir -lef -out} { if {![info exists opt($k)]} usage }
set cell $opt(-cell)

set NOM_SLEW 0.100   ;# ns, the DITAP specification \u00a712 input transition
set NOM_LOAD 0.010   ;# pF, the DITAP specification \u00a712 output load
set PAPER_RIPPLE 10  ;# %, the source paper's output ripple (compared, not a pass mark)

# ---- inputs ------------------------------------------------------------------------------
proc readkv {file what} {
    if {![file readable $file]} { die "no $what $file" }
    set f [open $file r]; set text [read $f]; close $f
    set d [dict create]
    foreach l [split $text \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[catch {llength $l} n] || $n != 2} { die "$file: unparsed line '[string range $l 0 80]'" }
        dict set d [lindex $l 0] [lindex $l 1]
    }
    return $d
}
proc need {d file args} {
    foreach k $args { if {![dict exists $d {*}$k]} { die "$file: no '$k'" } }
}
proc num {x what} {
    if {![string is double -strict $x]} { die "$what: '$x' is not a number" }
    return $x
}
proc fdate {file} { return [clock format [file mtime $file] -format %Y-%m-%d] }

set cfgfile [file join $top cells $cell char.tcl]
if {![file readable $cfgfile]} { die "no cell data $cfgfile" }
source $cfgfile
need $cellcfg $cfgfile kind edge clock data outputs
if {[dict get $cellcfg kind] ne "flop"} { die "$cell: a datasheet of the kind flop only" }
set edge [dict get $cellcfg edge]
if {$edge ni {rise fall}} { die "$cell: edge '$edge'" }
set CLK [dict get $cellcfg clock]; set DP [dict get $cellcfg data]
set OUTS [dict keys [dict get $cellcfg outputs]]
set corners [::ditap::kitlib::corners [file join $top char corners.txt]]
set CN [dict keys $corners]

# the cell's description: the first line of its CDL source, "* <cell> -- <what> (..."
set cdl [file join $top cells $cell $cell.cdl]
if {![file readable $cdl]} { die "no CDL source $cdl" }
set f [open $cdl r]; set first [gets $f]; close $f
if {![regexp "^\\*\\s*$cell\\s+--\\s+(.*)\$" $first -> what]} { die "$cdl: first line is not '* $cell -- ...'" }
regsub {\s*\(.*$} $what "" what

set S [readkv $opt(-sheet) "datasheet runs"]
need $S $opt(-sheet) cell started command hazard energy criteria
if {[dict get $S cell] ne $cell} { die "$opt(-sheet) is of cell [dict get $S cell]" }
set crit [dict get $S criteria]
need $crit $opt(-sheet) h_flat e_period e_ddelay e_hold e_bits e_seed
foreach c $CN {
    need $S $opt(-sheet) [list energy $c d0 total] [list energy $c d1 total] [list energy $c bit total] [list energy $c bit vdd] \
        [list energy $c d0 vdd] [list energy $c d1 vdd] [list energy $c d0 clk] [list energy $c d1 clk] \
        [list energy $c bit clk] [list energy $c bit d] [list energy $c changes] [list hazard $c ripple]
}
set sheetdate [lindex [dict get $S started] 0]

foreach c $CN {
    set rf [file join $opt(-resdir) $c $cell.res]
    set R($c) [readkv $rf "characterisation results"]
    need $R($c) $rf slew_limit slew_limited slew_long_phase ripple criteria [list f4 nom value] [list f4 nom found] \
        [list f4 nom limited] [list f4 nom slew] [list f4 nom load] [list f4 nom fail] [list f4 nom fail_period] [list f4 maxtr] \
        [list criteria f4_temp] [list criteria f4_dmove] [list criteria f4_pmin] [list criteria f4_pmax] \
        [list criteria f4_iters] [list criteria f4_cycles] [list criteria f4_guard]
    if {[llength [dict get $R($c) f4 maxtr]]} { need $R($c) $rf [list f4 maxtr value] [list f4 maxtr found] [list f4 maxtr limited] [list f4 maxtr slew] [list f4 maxtr fail] [list f4 maxtr fail_period] }
    set resdate($c) [fdate $rf]
    set kl [dict get $corners $c kitlib]
    set lf [file join $opt(-libdir) [string map {sg13g2_stdcell_ ditap_} $kl].lib]
    if {![file readable $lf]} { die "no Liberty file $lf" }
    if {[catch {::ditap::lib::parse $lf} L($c)]} { die "$lf: $L($c)" }
    set libfile($c) $lf
    set libdate($c) [fdate $lf]
}
set slewmax [num [dict get $R([lindex $CN 0]) criteria slew_max] "slew_max"]
set R([lindex $CN 0],crit) [dict get $R([lindex $CN 0]) criteria]

# LEF SIZE
if {![file readable $opt(-lef)]} { die "no LEF $opt(-lef)" }
set f [open $opt(-lef) r]; set lef [read $f]; close $f
if {![regexp "MACRO\\s+$cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $lef -> lw lh]} { die "$opt(-lef): no SIZE of MACRO $cell" }
num $lw "LEF width"; num $lh "LEF height"
regexp "MACRO\\s+$cell\\s.*?SITE\\s+(\\S+)\\s*;" $lef -> site
set lefdate [fdate $opt(-lef)]

# ---- Liberty ---------------------------------------------------------------------------
proc cellgrp {c} {
    global L cell
    if {[catch {::ditap::lib::child $L($c) cell $cell} g]} { die "$::libfile($c): $g" }
    return $g
}
proc pingrp {c p} {
    if {[catch {::ditap::lib::child [cellgrp $c] pin $p} g]} { die "$::libfile($c): $g" }
    return $g
}
proc lattr {g name c} {
    if {[catch {::ditap::lib::attr $g $name} v]} { die "$::libfile($c): $v" }
    return $v
}
# the one timing group of pin p related to CLK of timing_type t
proc tgrp {c p t} {
    set hit {}
    foreach g [::ditap::lib::children [pingrp $c $p] timing] {
        if {[::ditap::lib::has_attr $g timing_type] && [::ditap::lib::attr $g timing_type] eq $t \
            && [::ditap::lib::has_attr $g related_pin] && [::ditap::lib::attr $g related_pin] eq $::CLK} { lappend hit $g }
    }
    if {[llength $hit] != 1} { die "$::libfile($c): [llength $hit] timing groups $t of pin $p related to $::CLK" }
    return [lindex $hit 0]
}
# a table of group g at (a, b): bilinear, linear outside the grid
proc tab {c g name a b} {
    if {[catch {::ditap::lib::child $g $name} t]} { die "$::libfile($c): $t" }
    if {[catch {::ditap::lib::table $t} x]} { die "$::libfile($c): $name: $x" }
    lassign $x i1 i2 rows
    if {[llength $i2] < 2 || [llength $rows] != [llength $i1]} { die "$::libfile($c): $name is not a 2-D table" }
    return [::ditap::util::interp2 $i1 $i2 $rows $a $b]
}
set eword [expr {$edge eq "rise" ? "rising" : "falling"}]
foreach c $CN {
    foreach p $OUTS {
        set g [tgrp $c $p ${eword}_edge]
        foreach k {cell_rise cell_fall rise_transition fall_transition} { set PT($c,$p,$k) [tab $c $g $k $NOM_SLEW $NOM_LOAD] }
        # the plot: delay at the §12 input transition over the load indices
        set t [::ditap::lib::child $g cell_rise]
        lassign [::ditap::lib::table $t] i1 i2
        set PL($c,$p,loads) $i2
        foreach k {cell_rise cell_fall} { set PL($c,$p,$k) [lmap l $i2 { tab $c $g $k $NOM_SLEW $l }] }
    }
    foreach kind {setup hold} {
        set g [tgrp $c $DP ${kind}_$eword]
        # index_1: the D transition, index_2: the CLK transition
        set PT($c,$kind,rise) [tab $c $g rise_constraint $NOM_SLEW $NOM_SLEW]
        set PT($c,$kind,fall) [tab $c $g fall_constraint $NOM_SLEW $NOM_SLEW]
    }
    set PT($c,leak) [num [lattr [cellgrp $c] cell_leakage_power $c] "cell_leakage_power at $c"]
    set PT($c,area) [num [lattr [cellgrp $c] area $c] "area at $c"]
    set PT($c,ckmax) [num [lattr [pingrp $c $CLK] max_transition $c] "CLK max_transition at $c"]
    foreach p [list $CLK $DP] {
        set PT($c,$p,cap) [num [lattr [pingrp $c $p] capacitance $c] "capacitance of $p at $c"]
        set PT($c,$p,maxtr) [num [lattr [pingrp $c $p] max_transition $c] "max_transition of $p at $c"]
    }
    foreach p $OUTS { set PT($c,$p,maxcap) [num [lattr [pingrp $c $p] max_capacitance $c] "max_capacitance of $p at $c"] }
}
# function, from the first corner's file
set c0 [lindex $CN 0]
if {[catch {::ditap::lib::child [cellgrp $c0] ff} ff]} { die "$libfile($c0): $ff" }
set ffargs [dict get $ff args]
set clocked [lattr $ff clocked_on $c0]; set nextst [lattr $ff next_state $c0]
foreach p $OUTS { set FUNC($p) [lattr [pingrp $c0 $p] function $c0] }

# ---- figures -----------------------------------------------------------------------------
set lvl(active) [expr {$edge eq "rise" ? "high" : "low"}]
set lvl(inactive) [expr {$edge eq "rise" ? "low" : "high"}]
set khigh [expr {$edge eq "rise" ? "active" : "inactive"}]
set klow [expr {$edge eq "rise" ? "inactive" : "active"}]
set f4all {}; set f5all {}; set f6all {}
foreach c $CN {
    foreach r {nom maxtr} {
        if {$r eq "maxtr" && ![llength [dict get $R($c) f4 maxtr]]} continue
        foreach k {value found slew} { num [dict get $R($c) f4 $r $k] "f4 $r $k at $c" }
    }
    dict set f4all $c [::ditap::sheet::f4_process [dict get $R($c) f4]]
    dict set f5all $c [dict create value [num [dict get $R($c) slew_limit] "slew_limit at $c"]]
    dict set f6all $c [num [dict get $R($c) ripple] "ripple at $c"]
}
lassign [::ditap::sheet::f4_overall $f4all] f4c f4T f4rate
lassign [::ditap::sheet::f5_overall $f5all] f5c f5v
lassign [::ditap::sheet::f6_overall $f6all] f6c f6v
set f6h {}
foreach c $CN { dict set f6h $c [num [dict get $S hazard $c ripple] "hazard ripple at $c"] }
lassign [::ditap::sheet::f6_overall $f6h] f6hc f6hv

proc ps {x} { return [format %.1f [expr {$x * 1000.0}]] }
proc us {T} { return [format %.4g [expr {$T / 1000.0}]] }
proc khz {P} { return [format %.1f [expr {[::ditap::sheet::rate_mhz $P] * 1000.0}]] }
proc fj {x} {
    set s [format %.2f $x]
    # a value that rounds to zero is written 0.00, whatever its sign
    if {$s eq "-0.00"} { set s 0.00 }
    return $s
}
# an F4 row's longest period that held, its lowest clock rate, and the rate at and below
# which data is lost: the failing end of the search (fail_period) with the guard g, the rate
# of g x that period; with the search bound ("> P", "< rate", "-") where it held at the
# greatest period searched
proc f4row {x g} {
    if {[dict get $x limited]} {
        if {![string is double -strict [dict get $x fail_period]]} { die "f4: a search that found a limit has no failing period" }
        return [list [us [dict get $x found]] [khz [dict get $x value]] [khz [expr {$g * [dict get $x fail_period]}]]]
    }
    return [list "> [us [dict get $x found]]" "< [khz [dict get $x value]]" -]
}
# where the outputs first went wrong at the failing end of an F4 search
proc f4fail {x} {
    global CLK lvl
    set f [dict get $x fail]
    if {![llength $f]} { return "-" }
    return "[dict get $f output] after capturing [dict get $f bit], $CLK [set lvl([dict get $f phase])]"
}

# ---- the page ----------------------------------------------------------------------------
set crv {}
foreach c $CN { lappend crv "$c [dict get $corners $c vdd] V [dict get $corners $c temp] C" }
set o {}
lappend o "# $cell: $what" ""
lappend o "DITAP library for ihp-sg13g2. One page per flop (the DITAP specification, \u00a75 and \u00a77), written by \`make sheet-build\` (char/sheet/page.tcl); \`make lib\` copies it to views/doc. Every table names its run; the runs are listed at the end. Corners (the DITAP specification, \u00a72): [join $crv {, }]." ""
set fl {}
foreach p $OUTS {
    switch -- $FUNC($p) {
        IQN { lappend fl "$p = IQN, the complement of D captured at the $eword edge of $CLK" }
        IQ { lappend fl "$p = IQ, D captured at the $eword edge of $CLK" }
        default { die "$libfile($c0): output $p has function '$FUNC($p)'" }
    }
}
lappend o "**Function.** ff ([join $ffargs ,]): clocked_on \"$clocked\", next_state \"$nextst\"; [join $fl {; }]. A dynamic (TSPC) flop: it holds data only while its clock runs (F4 below). Run LIB." ""
set area [expr {$lw * $lh}]
lappend o "**Area.** [format %.3f $lw] x [format %.3f $lh] um = [format %.4f $area] um2 (LEF SIZE, site $site; run LEF); Liberty area [format %.4f $PT($c0,area)] um2 (run LIB)." ""
set pl {}
foreach p [list $CLK $DP] {
    set mt [join [lmap c $CN { format %.4g $PT($c,$p,maxtr) }] " / "]
    lappend pl "| $p | input[expr {$p eq $CLK ? ", clock" : ""}] | [format %.2f [expr {$PT($c0,$p,cap) * 1000.0}]] | $mt |"
}
foreach p $OUTS { lappend pl "| $p | output, load up to [format %.3g $PT($c0,$p,maxcap)] pF | - | - |" }
lappend o "**Pins** (run LIB; VDD and VSS: the Metal1 rails at the kit's positions)." ""
lappend o "| pin | direction | capacitance at $c0 (fF) | max_transition [join $CN /] (ns) |" "|---|---|---|---|"
set o [concat $o $pl]
lappend o ""

set outp [lindex $OUTS 0]
lappend o "## At the \u00a712 point: input transition [format %.3f $NOM_SLEW] ns, output load [format %.3f $NOM_LOAD] pF" ""
lappend o "Timing, run LIB: bilinear interpolation of the Liberty tables at that point, as a timing tool reads them (setup and hold at D and $CLK transitions of [format %.3f $NOM_SLEW] ns)." ""
lappend o "| corner | $CLK->$outp rise (ps) | $CLK->$outp fall (ps) | $outp rise transition (ps) | $outp fall transition (ps) | setup D rise (ps) | setup D fall (ps) | hold D rise (ps) | hold D fall (ps) |"
lappend o "|---|---|---|---|---|---|---|---|---|"
foreach c $CN {
    lappend o "| $c | [ps $PT($c,$outp,cell_rise)] | [ps $PT($c,$outp,cell_fall)] | [ps $PT($c,$outp,rise_transition)] | [ps $PT($c,$outp,fall_transition)] | [ps $PT($c,setup,rise)] | [ps $PT($c,setup,fall)] | [ps $PT($c,hold,rise)] | [ps $PT($c,hold,fall)] |"
}
lappend o ""
set ep [dict get $crit e_period]; set eh [dict get $crit e_hold]; set eb [dict get $crit e_bits]
lappend o "Energy, run SHEET-E: ngspice on the extracted netlist, clock period [format %.3f $ep] ns (\u00a712 dco_clk), D moving [format %.3f [dict get $crit e_ddelay]] ns after the $eword edge (\u00a712 input delay), each output loaded with [format %.3f $NOM_LOAD] pF. Energy drawn from VDD plus what ideal drivers of $CLK and D draw from a supply at VDD (VDD x the charge into the pin while it is pulled up). Per clock edge: $eh cycles with D held at 0 and $eh with D held at 1, no output change, / (2 x $eh). Per data bit: $eb cycles of random D (Park-Miller, seed [dict get $crit e_seed]; one bit a cycle, both clock edges and the captures included) / $eb. Leakage (pW), run LIB: cell_leakage_power, the mean of the states."  ""
lappend o "| corner | per clock edge, D = 0 (fJ) | of which from VDD (fJ) | per clock edge, D = 1 (fJ) | of which from VDD (fJ) | per data bit (fJ) | from VDD (fJ) | into $CLK (fJ) | into D (fJ) | output changes in $eb bits | leakage (pW) |"
lappend o "|---|---|---|---|---|---|---|---|---|---|---|"
foreach c $CN {
    set E [dict get $S energy $c]
    lappend o "| $c | [fj [dict get $E d0 total]] | [fj [dict get $E d0 vdd]] | [fj [dict get $E d1 total]] | [fj [dict get $E d1 vdd]] | [fj [dict get $E bit total]] | [fj [dict get $E bit vdd]] | [fj [dict get $E bit clk]] | [fj [dict get $E bit d]] | [dict get $E changes] | [format %.1f $PT($c,leak)] |"
}
lappend o ""
lappend o "## Dynamic flop figures (the DITAP specification, \u00a77 and \u00a78)" ""
set cr $R([lindex $CN 0],crit)
set t4 [format %g [dict get $cr f4_temp]]
set g4 [num [dict get $cr f4_guard] "criteria f4_guard"]
lappend o "**F4, the lowest clock rate that still holds data at $t4 C** (run CHAR): ngspice on the extracted netlist with each corner's MOS section at its VDD and $t4 C (the ss row of \u00a72 is the specification's $t4 C corner; tt and ff are given at $t4 C too). A clock of 50 % duty; D leaves each captured value [format %.1f [dict get $cr f4_dmove]] ns after the end of the clock ramp (past the hold time), so that it disagrees with the stored value through both phases and each capture takes the other value; [dict get $cr f4_cycles] captures; every output loaded with [format %.3f [dict get $R([lindex $CN 0]) f4 nom load]] pF, the least load index of the Liberty tables, where a floating output drifts fastest (the \u00a712 output load, [format %.3f $NOM_LOAD] pF, holds longer); D transition [format %.3f $NOM_SLEW] ns. The flop holds when $outp stays on its side of VDD/2 from 1 ns after the end of each capture's clock ramp to the start of the next capture's ramp: the two phases are judged together, as a droop in one carries into the next. Longest period that holds: [dict get $cr f4_iters]-step bisection of log(period) between [format %g [dict get $cr f4_pmin]] ns and [us [dict get $cr f4_pmax]] us (the passing end; the failing end is within 1.2 % of it; in a row that gives a rate that loses data, the first step, at [us [dict get $cr f4_pmax]] us, lost data too). Each row states two rates, each with a guard of [format %.2f $g4] (with ngspice's default tolerance, reltol 1e-3, a 50 % clock deck held only up to a period 3 % shorter at ss than with reltol 1e-4; 2026-12-18, a deck written for that comparison, which no make target reruns): the lowest clock rate, [format %.2f $g4] x the rate of the longest period that holds, from which up (to [format %g [expr {1.0e3 / [dict get $cr f4_pmin]}]] MHz, the least period searched) the flop holds data at every $CLK transition up to the row's and every output load from the least, [format %.3f [dict get $R([lindex $CN 0]) f4 nom load]] pF, to the \u00a712 output load, [format %.3f $NOM_LOAD] pF (the loads the independent check runs; a larger load delays the output past the start of the judged span); and the rate of [format %.2f $g4] x the failing end's period, at and below which (down to [format %g [expr {1.0e6 / [dict get $cr f4_pmax]}]] kHz, the greatest period searched) it loses data at the row's $CLK transition and the least load (the search, like this statement, takes a longer period to drift further). Between the two rates the search does not decide: the flop can hold or lose data there. Each process at $CLK transition [format %.3f $NOM_SLEW] ns (\u00a712), and the corner at $t4 C also at its Liberty $CLK max_transition (run LIB): the lowest clock rate of a process is the higher of its rows, so that every $CLK transition up to the max_transition holds from that rate up, while a clock with a $CLK transition of [format %.3f $NOM_SLEW] ns holds down to the lowest clock rate of its own row. The last column: where an output first went wrong at the failing end of the search." ""
lappend o "| process at $t4 C | VDD (V) | $CLK transition (ns) | longest period that holds (us) | lowest clock rate (kHz) | loses data at and below (kHz) | first wrong beyond it |"
lappend o "|---|---|---|---|---|---|---|"
foreach c $CN {
    foreach r {nom maxtr} {
        set x [dict get $R($c) f4 $r]
        if {![llength $x]} continue
        lassign [f4row $x $g4] pv rv lv
        set sl [format %.4f [dict get $x slew]]
        if {$r eq "maxtr"} { append sl " (CLK max_transition)" }
        lappend o "| $c | [format %.2f [dict get $corners $c vdd]] | $sl | $pv | $rv | $lv | [f4fail $x] |"
    }
}
set pr [join [lmap c $CN { string cat "$c " [khz [dict get $f4all $c value]] " kHz" }] ", "]
lappend o "" "Lowest clock rate of each process (the higher of its rows): $pr. Highest over the processes: [khz $f4T] kHz ($f4c)." ""
lappend o "**F5, the clock slew limit** (run CHAR): the greatest $CLK slew at which a 14-edge data sequence with D moving in either clock phase, least load index, captures every value right at VDD/2 and holds it to the next capture, with every clock phase flat for 2 ns and, at each corner below $t4 C, also with every phase (50 % to 50 %) as long as the longest phase of its process's lowest clock rate (F4): after a slow clock edge an output that holds its value can drift through the phase that follows, so the limit holds for every clock from that rate up. At the corner at $t4 C the search has the short phases, and F4 is found at its $CLK max_transition instead. 10-step bisection of log(slew) up to [format %g $slewmax] ns (\"> [format %g $slewmax] ns\" where it captures at [format %g $slewmax] ns). The Liberty $CLK max_transition (run LIB) is 0.95 x the limit, at most the greatest table slew; it is never above the limit (a check of the library)." ""
lappend o "| corner | clock slew limit (ns) | long phase searched (ns) | Liberty $CLK max_transition (ns) |" "|---|---|---|---|"
foreach c $CN {
    set v [dict get $R($c) slew_limit]
    if {[dict get $R($c) slew_limited]} { set s [format %.3f $v] } else { set s "> [format %g $v]" }
    set lp [dict get $R($c) slew_long_phase]
    lappend o "| $c | $s | [expr {$lp eq "" ? "-" : [format %.1f [num $lp "slew_long_phase at $c"]]}] | [format %.4f $PT($c,ckmax)] |"
}
lappend o "" "Least over the corners: [format %.3f $f5v] ns ($f5c)." ""
lappend o "**F6, the output ripple** (run CHAR): the greatest distance of $outp from its rail while it holds a value, from 1 ns after the capture that set it to the next change, over the 14-edge data sequence at the \u00a712 point (D moving at most once a clock cycle, as data from a flop of the same clock), as a fraction of VDD. Beside it (run SHEET-H) the same measure on a sequence in which D pulses to the other value and back within each cycle that holds a value (a hazard on D), phases flat [format %.1f [dict get $crit h_flat]] ns: across the phase boundary (middle to middle of the two flat parts) or within either phase (a quarter to three quarters of its flat part), each shape after each shape and after a change, both values. The source paper reports about $PAPER_RIPPLE % for its 90 nm flop (compared, not a pass mark)." ""
lappend o "| corner | ripple / VDD (%) | with D pulses in held cycles (%) | the source paper (%) |" "|---|---|---|---|"
foreach c $CN { lappend o "| $c | [format %.2f [expr {100.0 * [dict get $R($c) ripple]}]] | [format %.2f [expr {100.0 * [num [dict get $S hazard $c ripple] "hazard ripple at $c"]}]] | about $PAPER_RIPPLE |" }
lappend o "" "Greatest over the corners: [format %.2f [expr {100.0 * $f6v}]] % ($f6c); with D pulses [format %.2f [expr {100.0 * $f6hv}]] % ($f6hc)." ""
lappend o "## $CLK->$outp delay against output load" ""
lappend o "!\[$CLK->$outp delay against output load at [join $CN {, }]\](${cell}_clkq.svg)" ""
lappend o "Run LIB: the Liberty cell_rise (solid) and cell_fall (dashed) tables at $CLK transition [format %.3f $NOM_SLEW] ns (interpolated between the slew rows) at each load index." ""
lappend o "## Runs" ""
lappend o "| run | make target | command | date |" "|---|---|---|---|"
lappend o "| CHAR | make char-build | tclsh char/char.tcl -cell $cell (extracted netlist, corners [join $CN { }]) | [join [lsort -unique [lmap c $CN {set resdate($c)}]] {, }] |"
lappend o "| LIB | make char-build | tclsh char/liberty.tcl -corner <corner> (build/lib) | [join [lsort -unique [lmap c $CN {set libdate($c)}]] {, }] |"
lappend o "| LEF | make lef CELL=$cell | Magic lef write (build/$cell/$cell.lef) | $lefdate |"
lappend o "| SHEET-H | make sheet-build | [dict get $S command] (part hazard) | $sheetdate |"
lappend o "| SHEET-E | make sheet-build | [dict get $S command] (part energy) | $sheetdate |"
lappend o ""

# ---- the plot (SVG text) -----------------------------------------------------------------
# an axis: the step (1, 2, 2.5 or 5 x 10^k) that covers x in at most 6 steps; {step max}
proc axis {x} {
    set e [expr {pow(10, floor(log10($x / 6.0)))}]
    foreach m {1 2 2.5 5 10} {
        set st [expr {$m * $e}]
        if {$x / $st <= 6.0 + 1e-9} { return [list $st [expr {$st * ceil($x / $st - 1e-9)}]] }
    }
}
set W 560; set H 360; set x0 70; set y0 300; set x1 400; set y1 40
set lmax 0.0; set dmax 0.0
foreach c $CN {
    foreach l $PL($c,$outp,loads) { set lmax [expr {max($lmax, $l)}] }
    foreach k {cell_rise cell_fall} { foreach d $PL($c,$outp,$k) { set dmax [expr {max($dmax, $d * 1000.0)}] } }
}
lassign [axis $lmax] xs xm
lassign [axis $dmax] ys ym
proc px {l} { global x0 x1 xm; return [format %.1f [expr {$x0 + ($x1 - $x0) * $l / $xm}]] }
proc py {d} { global y0 y1 ym; return [format %.1f [expr {$y0 - ($y0 - $y1) * $d / $ym}]] }
set col {tt #000000 ss #c00000 ff #0050c0}
set g {}
lappend g "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"12\">"
lappend g "<title>$cell: $CLK-&gt;$outp delay against output load, $CLK transition [format %.3f $NOM_SLEW] ns (Liberty tables)</title>"
lappend g "<rect x=\"0\" y=\"0\" width=\"$W\" height=\"$H\" fill=\"#ffffff\"/>"
for {set i 0} {$i * $xs <= $xm + 1e-9} {incr i} {
    set l [expr {$xs * $i}]
    lappend g "<line x1=\"[px $l]\" y1=\"$y0\" x2=\"[px $l]\" y2=\"$y1\" stroke=\"#dddddd\"/>"
    lappend g "<text x=\"[px $l]\" y=\"[expr {$y0 + 16}]\" text-anchor=\"middle\">[format %g $l]</text>"
}
for {set i 0} {$i * $ys <= $ym + 1e-9} {incr i} {
    set d [expr {$ys * $i}]
    lappend g "<line x1=\"$x0\" y1=\"[py $d]\" x2=\"$x1\" y2=\"[py $d]\" stroke=\"#dddddd\"/>"
    lappend g "<text x=\"[expr {$x0 - 6}]\" y=\"[expr {[py $d] + 4}]\" text-anchor=\"end\">[format %g $d]</text>"
}
lappend g "<rect x=\"$x0\" y=\"$y1\" width=\"[expr {$x1 - $x0}]\" height=\"[expr {$y0 - $y1}]\" fill=\"none\" stroke=\"#000000\"/>"
lappend g "<line x1=\"[px $NOM_LOAD]\" y1=\"$y0\" x2=\"[px $NOM_LOAD]\" y2=\"$y1\" stroke=\"#888888\" stroke-dasharray=\"2,3\"/>"
lappend g "<text x=\"[expr {($x0 + $x1) / 2}]\" y=\"[expr {$y0 + 34}]\" text-anchor=\"middle\">output load (pF)</text>"
lappend g "<text x=\"18\" y=\"[expr {($y0 + $y1) / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 18 [expr {($y0 + $y1) / 2}])\">$CLK-&gt;$outp delay (ps)</text>"
lappend g "<text x=\"$x0\" y=\"24\">$cell: $CLK-&gt;$outp delay, $CLK transition [format %.3f $NOM_SLEW] ns</text>"
set ly 60
foreach c $CN {
    set cc [dict get $col $c]
    foreach k {cell_rise cell_fall} {
        set pts {}
        foreach l $PL($c,$outp,loads) d $PL($c,$outp,$k) { lappend pts "[px $l],[py [expr {$d * 1000.0}]]" }
        set dash [expr {$k eq "cell_fall" ? " stroke-dasharray=\"6,4\"" : ""}]
        lappend g "<polyline points=\"[join $pts { }]\" fill=\"none\" stroke=\"$cc\" stroke-width=\"1.5\"$dash/>"
        foreach l $PL($c,$outp,loads) d $PL($c,$outp,$k) { lappend g "<circle cx=\"[px $l]\" cy=\"[py [expr {$d * 1000.0}]]\" r=\"2\" fill=\"$cc\"/>" }
        set lab [expr {$k eq "cell_rise" ? "$outp rise" : "$outp fall"}]
        lappend g "<line x1=\"415\" y1=\"$ly\" x2=\"445\" y2=\"$ly\" stroke=\"$cc\" stroke-width=\"1.5\"$dash/>"
        lappend g "<text x=\"450\" y=\"[expr {$ly + 4}]\">$c $lab</text>"
        incr ly 18
    }
}
lappend g "<text x=\"415\" y=\"[expr {$ly + 10}]\" fill=\"#888888\">dotted: [format %.3f $NOM_LOAD] pF (\u00a712)</text>"
lappend g "</svg>"

# ---- write both ----------------------------------------------------------------------------
set out $opt(-out)
set svg [file join [file dirname $out] ${cell}_clkq.svg]
file mkdir [file dirname $out]
foreach {file lines} [list $svg $g $out $o] {
    set f [open $file.tmp w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f "[join $lines \n]\n"
    close $f
}
file rename -force $svg.tmp $svg
file rename -force $out.tmp $out
puts "page.tcl: wrote $out and $svg"
