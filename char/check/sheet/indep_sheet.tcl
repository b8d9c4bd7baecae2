#!/usr/bin/env tclsh
# DITAP independent simulation of the datasheet's dynamic-flop figures (the DITAP
# specification, §7 and §8: F4, F5, F6). Check code, written apart from the characteriser
# and the datasheet runs (no code of char/char.tcl, char/lib/, char/kinds/ or char/sheet/):
# its own decks, data sequences, netlist copy and waveform measures. It reads the figures
# to check from the datasheet page itself, the corner rows from the specification (§2, §7,
# §12) and the cell's clock edge, outputs and least load from its Liberty files.
#
#   tclsh indep_sheet.tcl f4|f4case|f5|f5case|f6 -page PAGE -net NETLIST -cell CELL -libdir DIR
#                        -spec SPEC -out DIR [-corners "tt ss ff"] [-jobs 2] [-rows FILE]
#                        [-readme README]
#
# f4  per row of the page's F4 table (a process at 125 C and a CLK transition): a clock of 50 %
#     duty at the row's lowest clock rate must hold (every capture) at every load run, and
#     one at the row's rate at and below which data is lost must not at the least load (at
#     least one capture wrong); that rate must lie below the lowest clock rate. A rate given
#     as "< X" (the flop held at the greatest period searched) is run at X only, where it
#     must hold, and its row must lose data at no rate ("-"). The corner at
#     125 C (the §7 temperature) must have a row at its Liberty CLK max_transition, and a row
#     so marked must give that CLK max_transition. The deck is that of the case
#     "c-f4-hold-50pct" (tests/fixtures/cases/c-f4-hold-50pct.md): the MOS section of the
#     process at its corner VDD and 125 C; every output loaded with the §12 output load (the
#     case's) and, in a second run, with the least load index of the Liberty delay tables
#     (where a floating output drifts fastest): both must hold; the lower rate is run at the
#     least load, where it must fail;
#     CLK of 50 % duty at the rate, the row's CLK transition (the §12 input transition, or
#     the CLK max_transition), the capturing edge first at 20 ns, before it CLK at its level
#     before a capturing edge; D (slew the §12 input transition) at VDD from 0, so the first
#     edge captures 1, and starting a ramp to the opposite of the value just captured 0.5 ns
#     after the 50 % point of every capturing edge (later by the extra half ramp of a
#     clock slower than the §12 input transition), so that the stored value and D always
#     disagree; four periods. It holds when, for every capture, every output is on the
#     side of VDD/2 of its value for the captured bit from 1 ns after the end of the
#     capturing ramp until the start of the next capturing ramp (the next capture being
#     right does not excuse an output that was wrong before it).
# f4case  rows of a case file (-rows; tests/cases/sheet/f4_rows.txt: the case
#     "c-f4-below-rate" and rows around the page's rates), each "cell process slew rate
#     load": the process's MOS section and VDD at 125 C, the CLK transition (ns, or "maxtr":
#     the Liberty CLK max_transition of that corner), the clock rate (kHz) and the output
#     load (pF). Per row of this cell, the case's stimulus (f4cdeck below) is run, and what
#     the page's F4 table and the F4 table of the README (-readme; under "## Limits of the
#     dynamic flops") say of the row must agree with it: a row's lowest clock rate says that
#     the flop holds at every rate from it up, at every CLK transition up to the row's and
#     every load from the least load index of the Liberty delay table to the §12 output
#     load; its rate at which data is lost says that the flop loses data at every rate up to
#     it, at the row's CLK transition and the least load; both within the periods the search
#     ran, as the page and the README state them. A run that the tables say holds
#     must hold, one they say loses data must lose it, and where they say neither the row
#     is printed with the rows it lies between. The README's rows must be the page's, figure
#     for figure.
# f5  per corner, the page's clock slew limit S and the long phase searched L (F5 table): a
#     sequence of captures at a CLK slew of F5_UNDER x S must capture every value, with every
#     phase flat 2 ns and, where the page gives L, also with every phase (50 % to 50 %) L
#     long; at F5_OVER x S one of those runs must fail (a wrong value at VDD/2 before a
#     capturing edge, or an output crossing VDD/2 other than at a change); with long phases
#     one run at F5_OVER_LONG x S must fail (see below). "> X" is run at X
#     only (it must capture). L must be half the period of the lowest clock rate of the
#     process's row at the §12 input transition (F4 table) at a corner below 125 C, and "-"
#     at a corner at 125 C or above. Deck: captures 1 0 0 1 1 0 1 0 0 1; D (slew 0.100 ns)
#     moves in the middle of the flat part of the phase before the capturing edge for the
#     2nd, 4th and 7th values and of the phase after the previous capture for the 6th, 8th
#     and 10th (each direction both ways); each output at the least load index of the
#     Liberty delay table (the load at which the limit is defined).
# f5case  rows of a case file (-rows; tests/cases/sheet/f5_case.txt: the case
#     "c-f5-clkslew-tt" and its other periods): per row of this cell, at the row's corner
#     (or "corner@T": that corner's MOS section and VDD at T C),
#     CLK slew (a number, or "maxtr": the Liberty CLK max_transition of that corner), clock
#     period P (50 %; a number, or "f4": the period of the page's lowest clock rate of that
#     corner at the §12 input transition), D moment F and output load: 40 captured bits (the case's bit string);
#     the capturing edge's 50 % point at P x m, m = 1 .. 42, the other edge half a period
#     later, before the first CLK at its level before a capturing edge; D at 0 from 0, bit k
#     reached by a ramp (0.100 ns slew) that starts at P x (k + 1) + F x P and captured at
#     P x (k + 2); every bit must be right at P x (k + 2) + 0.95 P.
# f6  per corner, the output ripple at the §12 point (input transition, output load): a
#     sequence of captures 1 1 1 0 0 0 1 0 1 1 0 0 1, D moving at most once a cycle (in the
#     phase before the capturing edge, or in the phase after the previous capture), phases
#     flat 2 ns; and a sequence with D pulsing to the other value and back in each cycle
#     that holds a value (F6_PULSES: across the phase boundary, within either phase; each
#     pulse after each pulse and after a change, both values; its own order), against the
#     page's column "with D pulses". The ripple is the greatest distance of an output
#     from the rail of its value over each interval in which it holds a value, from 1 ns
#     after the end of the ramp of the capturing edge that set it to the start of the ramp
#     of the capturing edge that changes it (or the end), as a fraction of VDD; it must be
#     within F6_TOL (relative) of the page's value, or 0.2 % of VDD, whichever is larger.
# Simulator: ngspice -b, one thread, the kit's PSP OSDI files, cornerMOSlv.lib section of
# the corner, .option reltol=1e-4 trtol=1 method=gear, largest time step 20 ps (a clock
# phase T of f4 and f5 long: T/2000 as well, whichever is larger). With ngspice's default trtol (7) the f6 deck with D pulses
# gave 19.96 % at tt where trtol=1 gave 21.48 % and a 5 ps step 21.6 % (2026-12-17). Prints one line per case and the verdict "F4|F5|F6 PASS" or
# "F4|F5|F6 FAIL: ..." naming each failed case; exit 0 on PASS, 1 on FAIL. A figure not
# read from the page, a failed run, a missing file or tool is a FAIL.

# the output in UTF-8 whatever the locale (CI runs with LC_ALL=C)
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8
set F5_UNDER 0.97
set F5_OVER 1.03
# With the long phases the output that holds a value drifts slowly to VDD/2 near the clock
# slew limit, reaching it at the capturing edge itself: the characterisation counts an
# output that reaches VDD/2 during the capturing ramp as a failure, this check judges the
# value before that ramp. The long-phase sequence of this check then held up to 1.6 to 3.7 %
# above the characterisation's limit (dfnt_tspc_1 at ff, 2026-12-18; within 1 % elsewhere),
# so where the page gives a long phase the run above the limit is at F5_OVER_LONG.
set F5_OVER_LONG 1.05
set F6_TOL 0.05
set TWO_NS 2.0

proc usage {} { puts stderr "usage: indep_sheet.tcl f4|f4case|f5|f5case|f6 -page F -net F -cell C -libdir D -spec F -out D \[-corners {..}\] \[-jobs N\] \[-rows F\] \[-readme F\]"; exit 2 }
set part [lindex $argv 0]
if {$part ni {f4 f4case f5 f5case f6}} usage
set args [lrange $argv 1 end]
if {[llength $args] % 2} usage
array set opt {-corners {tt ss ff} -jobs 2}
array set opt $args
foreach k {-page -net -cell -libdir -spec -out} { if {![info exists opt($k)]} usage }
set PART [string toupper $part]
if {$part eq "f5case"} { set PART F5CASE; if {![info exists opt(-rows)]} usage }
if {$part eq "f4case"} { set PART F4CASE; if {![info exists opt(-rows)] || ![info exists opt(-readme)]} usage }
set NAME $PART; set WHAT case(s)
source [file join [file dirname [file normalize [info script]]] verdict.tcl]

foreach f [list $opt(-page) $opt(-net) $opt(-spec)] { if {![file readable $f]} { stop "cannot read $f" } }
if {[catch {exec sh -c "command -v ngspice"}]} { stop "ngspice not found" }
set KIT [expr {[info exists env(PDK_ROOT)] ? "$env(PDK_ROOT)/ihp-sg13g2" : ""}]
if {$KIT eq "" || ![file isdirectory $KIT]} { stop "kit ihp-sg13g2 not found under PDK_ROOT" }
set here [file dirname [file normalize [info script]]]
set FLAT [file join [file dirname $here] libflat.awk]

# ---- the specification -------------------------------------------------------------------
proc slurp {f} { set h [open $f r]; fconfigure $h -encoding utf-8; set t [read $h]; close $h; return $t }
set spec [slurp $opt(-spec)]
proc section {text n} {
    set out {}; set on 0
    foreach l [split $text \n] {
        if {[regexp {^## \u00a7(\d+)} $l -> k]} { set on [expr {$k == $n}]; continue }
        if {[regexp {^## } $l]} { set on 0 }
        if {$on} { lappend out $l }
    }
    return $out
}
foreach l [section $spec 2] {
    set c [lmap x [split $l |] {string trim $x}]
    if {[llength $c] >= 7 && [regexp {^mos_} [lindex $c 3]]} {
        set SEC([lindex $c 1]) [lindex $c 3]; set VDDC([lindex $c 1]) [lindex $c 4]; set TC([lindex $c 1]) [lindex $c 5]
        set KL([lindex $c 1]) [lindex $c 2]
    }
}
foreach l [section $spec 12] {
    set c [lmap x [split $l |] {string trim $x}]
    if {[lindex $c 1] eq "input transition"} { set SLEW [lindex $c 2] }
    if {[lindex $c 1] eq "output load"} { set LOAD [lindex $c 2] }
}
if {![info exists SLEW] || ![string is double -strict $SLEW]} { stop "input transition not read from the specification \u00a712" }
if {![info exists LOAD] || ![string is double -strict $LOAD]} { stop "output load not read from the specification \u00a712" }
if {![regexp {holds data at (-?\d+) C} [join [section $spec 7] " "] -> T4]} { stop "the F4 temperature not read from the specification \u00a77" }
foreach c $opt(-corners) {
    if {![info exists SEC($c)] || ![string is double -strict $VDDC($c)] || ![string is double -strict $TC($c)]} { stop "corner $c not read from the specification \u00a72" }
}

# ---- the Liberty files: clock edge, outputs, least load, CLK max_transition -------------
proc libflat {c} {
    global KL opt FLAT
    set lf [file join $opt(-libdir) [string map {sg13g2_stdcell_ ditap_} $KL($c)].lib]
    if {![file readable $lf]} { stop "no Liberty file $lf" }
    if {[catch {exec awk -f $FLAT $lf} flat]} { stop "Liberty file $lf unreadable: [lindex [split $flat \n] 0]" }
    set d [dict create]
    foreach l [split $flat \n] {
        lassign [split $l \t] kind key val
        regsub {^library\([^)]*\)/} $key "" key
        dict set d $key $val
    }
    return $d
}
set cell $opt(-cell)
foreach c $opt(-corners) { set LF($c) [libflat $c] }
set L0 $LF([lindex $opt(-corners) 0])
set clk_on ""; set outs {}
dict for {k v} $L0 {
    if {[regexp "^cell\\($cell\\)/ff\\(\[^)\]*\\)/clocked_on\$" $k]} { set clk_on $v }
    if {[regexp "^cell\\($cell\\)/pin\\((\[^)\]*)\\)/function\$" $k -> p]} { lappend outs $p $v }
}
if {$clk_on ni {CLK !CLK}} { stop "$cell: clocked_on '$clk_on' in the Liberty file (CLK or !CLK)" }
if {![llength $outs]} { stop "$cell: no output function in the Liberty file" }
dict for {p f} $outs { if {$f ni {IQ IQN}} { stop "$cell: output $p function '$f'" } }
# the level of CLK after the capturing edge
set CAPLVL [expr {$clk_on eq "CLK" ? 1 : 0}]
set LMIN ""
dict for {k v} $L0 { if {[regexp {^lu_table_template\(TIMING_DELAY[^)]*\)/index_2\[1\]$} $k]} { set LMIN $v } }
if {![string is double -strict $LMIN]} { stop "no least load index in the Liberty file's delay template" }
proc oval {f b} { expr {$f eq "IQ" ? $b : 1 - $b} }

# ---- the page ------------------------------------------------------------------------------
# rows of the first Markdown table after the line that starts with MARK: a list of dicts
# header -> cell
proc pagetable {mark} {
    global opt
    set lines [split [slurp $opt(-page)] \n]
    set i [lsearch -glob $lines "$mark*"]
    if {$i < 0} { stop "page $opt(-page): no paragraph '$mark'" }
    set rows {}; set head {}
    for {set j [expr {$i + 1}]} {$j < [llength $lines]} {incr j} {
        set l [string trim [lindex $lines $j]]
        if {$l eq "" && ![llength $head]} continue
        if {![string match "|*" $l]} break
        set cells [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {![llength $head]} { set head $cells; continue }
        if {[string match "---*" [lindex $cells 0]]} continue
        if {[llength $cells] != [llength $head]} { stop "page: a row of the table after '$mark' has [llength $cells] cells, the header [llength $head]" }
        set r [dict create]
        foreach h $head x $cells { dict set r $h $x }
        lappend rows $r
    }
    if {![llength $rows]} { stop "page $opt(-page): no table after '$mark'" }
    return $rows
}
# the cell of column matching pattern pat in the row whose first column is key
proc pagecell {rows key pat what} {
    foreach r $rows {
        if {[lindex [dict values $r] 0] ne $key} continue
        foreach h [dict keys $r] { if {[string match $pat $h]} { return [dict get $r $h] } }
        stop "page: no column '$pat' ($what)"
    }
    stop "page: no row '$key' ($what)"
}
# a figure "X" or "> X": {value bounded} (bounded 0 for "> X")
proc figure {s what} {
    set b 1
    if {[regexp {^>\s*(\S+)$} $s -> s]} { set b 0 }
    if {![string is double -strict $s]} { stop "page: $what is '$s', not a number" }
    return [list $s $b]
}

# ---- decks ---------------------------------------------------------------------------------
set OUT [file normalize $opt(-out)]
file mkdir $OUT
# simulation copy of the netlist: kit MOS M-lines as X-lines, lower-case parameters
set net [slurp $opt(-net)]
set sim {}; set ports {}
foreach l [split [string map [list "\n+" " "] $net] \n] {
    regsub {\s+\$.*$} $l "" l
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n p] && $n eq $cell} { set ports $p }
    if {[regexp {^[Mm]} $l]} {
        set l "X$l"
        regsub -all { W=} $l { w=} l; regsub -all { L=} $l { l=} l; regsub -all { NF=} $l { ng=} l
        regsub -all { AS=} $l { as=} l; regsub -all { AD=} $l { ad=} l; regsub -all { PS=} $l { ps=} l; regsub -all { PD=} $l { pd=} l
    }
    lappend sim $l
}
if {![llength $ports]} { stop "no .subckt $cell in $opt(-net)" }
set h [open [file join $OUT dut.spice] w]; puts $h [join $sim \n]; close $h
set nodes [lmap p $ports {
    switch -- [string toupper $p] { VDD { set x vsup } VSS { set x 0 } default { set x "n_[string tolower $p]" } }
    set x
}]
foreach p [concat CLK D [dict keys $outs]] {
    if {[lsearch -exact [string toupper $ports] $p] < 0} { stop "$cell has no port $p" }
}
set OUTN [lmap p [dict keys $outs] {string cat n_ [string tolower $p]}]

proc tv {x} { return [format %.12g $x] }
# a PWL source from events {t50 level} (ns), ramps rail to rail over slew/0.6
proc pwl {v0 events slew vdd} {
    set r [expr {$slew / 0.6}]
    set pts [list 0 [expr {$v0 * $vdd}]]; set cur $v0; set last 0.0
    foreach e [lsort -real -index 0 $events] {
        lassign $e t v
        if {$v == $cur} continue
        set a [expr {$t - $r / 2.0}]
        if {$a <= $last} { error "PWL events overlap at $t ns" }
        lappend pts "[tv $a]n" [expr {$cur * $vdd}] "[tv [expr {$a + $r}]]n" [expr {$v * $vdd}]
        set cur $v; set last [expr {$a + $r}]
    }
    return "PWL([join $pts { }])"
}
# one deck: name, corner section/vdd/temp, clock and D events, slews, load, tstop (ns), step
proc deck {name sec vdd temp clk ck0 d d0 cslew dslew load tstop step} {
    global OUT KIT nodes OUTN cell
    set dir [file join $OUT $name]
    file mkdir $dir
    set h [open [file join $dir .spiceinit] w]
    puts $h "set num_threads=1\nosdi $KIT/libs.tech/ngspice/osdi/psp103.osdi\nosdi $KIT/libs.tech/ngspice/osdi/psp103_nqs.osdi"
    close $h
    set s "* $name\n.lib $KIT/libs.tech/ngspice/models/cornerMOSlv.lib $sec\n.include [file join $OUT dut.spice]\n"
    append s ".temp $temp\n.option reltol=1e-4 trtol=1 method=gear\nVsup vsup 0 $vdd\n"
    append s "Vck n_clk 0 [pwl $ck0 $clk $cslew $vdd]\nVd n_d 0 [pwl $d0 $d $dslew $vdd]\n"
    foreach o $OUTN { append s "C$o $o 0 [tv [expr {$load * 1e-12}]]\n" }
    append s "Xdut $nodes $cell\n"
    append s ".tran [tv $step]n [tv $tstop]n 0 [tv $step]n\n.control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata wave.txt [join [lmap o $OUTN {string cat v( $o )}] { }]\nquit\n.endc\n.end\n"
    set h [open [file join $dir deck.sp] w]; puts -nonewline $h $s; close $h
    return $name
}
# runs the decks, opt(-jobs) at a time; a deck whose run fails or stops early is listed
proc runall {names} {
    global OUT opt
    set list [file join $OUT decks.txt]
    set h [open $list w]; puts $h [join $names \n]; close $h
    file delete -force [file join $OUT failed.txt]
    exec sh -c {xargs -P "$2" -I{} sh -c 'cd "$1/$2" && { ngspice -b deck.sp > run.out 2>&1 || echo "$2" >> "$1/failed.txt"; }; grep -qiE "timestep too small|aborted|singular" "$1/$2/run.out" && echo "$2" >> "$1/failed.txt"; exit 0' _ "$1" {} < "$3"} _ $OUT $opt(-jobs) $list
    set failed {}
    if {[file exists [file join $OUT failed.txt]]} { set failed [lsort -unique [split [string trim [slurp [file join $OUT failed.txt]]] \n]] }
    return $failed
}
# the waveform of a deck: dict t -> list, v:<node> -> list
proc wave {name} {
    global OUT OUTN
    set f [file join $OUT $name wave.txt]
    if {![file readable $f]} { error "$name: no waveform" }
    set lines [split [string trim [slurp $f]] \n]
    set head [lindex $lines 0]
    set cols [llength $head]
    set w [dict create t {}]
    foreach o $OUTN { dict set w $o {} }
    foreach l [lrange $lines 1 end] {
        if {[llength $l] != $cols} { error "$name: unparsed line '$l'" }
        dict lappend w t [lindex $l 0]
        set i 1
        foreach o $OUTN { dict lappend w $o [lindex $l $i]; incr i }
    }
    if {[llength [dict get $w t]] < 10} { error "$name: too few samples" }
    return $w
}
# least and greatest of node o over [a, b] (ns), samples inside and the values at the ends
proc span {w o a b} {
    set t [dict get $w t]; set v [dict get $w $o]
    set a [expr {$a * 1e-9}]; set b [expr {$b * 1e-9}]
    if {[lindex $t end] < $b - 1e-13} { error "the run ends at [lindex $t end] s, before [tv $b] s" }
    set lo ""; set hi ""; set prev ""; set pv ""
    foreach x $t y $v {
        if {$prev ne "" && $x >= $a && $prev <= $a && $x > $prev} {
            set ya [expr {$pv + ($y - $pv) * ($a - $prev) / ($x - $prev)}]
            set lo $ya; set hi $ya
        }
        if {$x >= $a && $x <= $b} {
            if {$lo eq "" || $y < $lo} { set lo $y }
            if {$hi eq "" || $y > $hi} { set hi $y }
        }
        if {$prev ne "" && $x >= $b && $prev <= $b && $x > $prev} {
            set yb [expr {$pv + ($y - $pv) * ($b - $prev) / ($x - $prev)}]
            if {$yb < $lo} { set lo $yb }
            if {$yb > $hi} { set hi $yb }
            break
        }
        set prev $x; set pv $y
    }
    if {$lo eq ""} { error "no samples in \[[tv $a], [tv $b]\] s" }
    return [list $lo $hi]
}
# crossings of vdd/2 by node o over [a, b] (ns)
proc crossings {w o vh a b} {
    set t [dict get $w t]; set v [dict get $w $o]
    set a [expr {$a * 1e-9}]; set b [expr {$b * 1e-9}]
    set n 0; set s ""
    foreach x $t y $v {
        if {$x < $a} continue
        if {$x > $b} break
        set s2 [expr {$y > $vh}]
        if {$s ne "" && $s2 != $s} { incr n }
        set s $s2
    }
    return $n
}
# is every output on its side of VDD/2 for captured bit b over [a, b] (ns)?
proc holds {w b a e vdd} {
    global outs OUTN
    foreach o $OUTN f [dict values $outs] {
        lassign [span $w $o $a $e] lo hi
        if {[oval $f $b] ? $lo <= $vdd / 2.0 : $hi >= $vdd / 2.0} { return 0 }
    }
    return 1
}

# clock events in terms of the capturing edge: list of {t level-after-capture?} -> {t CLK level}
proc ck {t cap} { global CAPLVL; return [list $t [expr {$cap ? $CAPLVL : 1 - $CAPLVL}]] }

# ---- F4 ------------------------------------------------------------------------------------
# is the page's CLK transition s (a number, maybe with a note after it) the value v, as printed?
proc sameslew {s v} {
    if {![regexp {^(\S+)} $s -> x] || ![string is double -strict $x]} { return 0 }
    return [expr {abs($x - $v) <= 0.5e-4 + 1e-9}]
}
# the CLK max_transition of the Liberty file of corner c
proc clkmaxtr {c} {
    global LF cell
    set k "cell($cell)/pin(CLK)/max_transition"
    if {![dict exists $LF($c) $k] || ![string is double -strict [dict get $LF($c) $k]]} { stop "no CLK max_transition of $cell in the Liberty file of $c" }
    return [dict get $LF($c) $k]
}
# the deck of the case c-f4-hold-50pct: period P (ns), CLK slew s
set F4_T0 20.0
set F4_N 4
proc f4deck {name c s P load} {
    global SEC VDDC T4 SLEW CAPLVL F4_T0 F4_N
    set r [expr {$s / 0.6}]; set r0 [expr {$SLEW / 0.6}]
    set clk {}; set d {}; set caps {}; set b 1
    for {set m 0} {$m <= $F4_N} {incr m} {
        set te [expr {$F4_T0 + $m * $P}]
        lappend clk [ck $te 1]
        if {$m == $F4_N} break
        lappend clk [ck [expr {$te + $P / 2.0}] 0]
        lappend caps [list $te $b]
        # D starts its ramp 0.5 ns after the 50 % point (later by the extra half ramp of a
        # slower clock); the event time is the D ramp's 50 % point
        set b [expr {1 - $b}]
        lappend d [list [expr {$te + 0.5 + ($r - $r0) / 2.0 + $r0 / 2.0}] $b]
    }
    set tend [expr {$F4_T0 + $F4_N * $P - $r / 2.0}]
    deck $name $SEC($c) $VDDC($c) $T4 $clk [expr {1 - $CAPLVL}] $d 1 $s $SLEW $load $tend [expr {max(0.02, $P / 4000.0)}]
    return [list $caps $P $r $tend]
}
# {held first-failure}: every capture held from 1 ns after its ramp to the next capturing ramp
proc f4judge {name c info} {
    global VDDC
    lassign $info caps P r tend
    set w [wave $name]
    foreach cb $caps {
        lassign $cb te b
        if {![holds $w $b [expr {$te + $r / 2.0 + 1.0}] [expr {$te + $P - $r / 2.0}] $VDDC($c)]} { return [list 0 "the capture of $b at [format %.6g $te] ns"] }
    }
    return [list 1 ""]
}
if {$part eq "f4"} {
    set rows [pagetable "**F4,"]
    set decks {}; set cases {}
    set at125 {}
    foreach c $opt(-corners) { if {$TC($c) >= $T4} { lappend at125 $c } }
    set seenmax {}
    set i 0
    foreach r $rows {
        incr i
        set c [lindex [dict values $r] 0]
        if {$c ni $opt(-corners)} continue
        set st [pagecell [list $r] $c "* transition (ns)" "F4 $c CLK transition"]
        if {![regexp {^(\S+)( \(CLK max_transition\))?$} $st -> s mx] || ![string is double -strict $s]} { stop "page: F4 $c CLK transition '$st'" }
        if {$mx ne ""} {
            lappend seenmax $c
            set lm [clkmaxtr $c]
            if {abs($s - $lm) > 0.5e-4 * max(1.0, $lm) + 0.0005} { bad "F4 $c: the row at the CLK max_transition gives $s ns, the Liberty's CLK max_transition is $lm ns" }
        }
        set rs [pagecell [list $r] $c "lowest clock rate (kHz)" "F4 $c lowest clock rate"]
        set bounded 1
        if {[regexp {^<\s*(\S+)$} $rs -> rs]} { set bounded 0 }
        if {![string is double -strict $rs] || $rs <= 0} { stop "page: F4 $c lowest clock rate is '$rs', not a rate" }
        set P [expr {1.0e6 / $rs}]
        set ls [pagecell [list $r] $c "loses data at and below (kHz)" "F4 $c rate that loses data"]
        set lst [list under $P 1]
        if {$bounded} {
            if {![string is double -strict $ls] || $ls <= 0} { stop "page: F4 $c loses data at and below '$ls', not a rate" }
            if {$ls >= $rs} { bad "F4 $c, CLK transition [format %.4g $s] ns: the page loses data at and below $ls kHz, not below its lowest clock rate $rs kHz" }
            lappend lst over [expr {1.0e6 / $ls}] 0
        } elseif {$ls ne "-"} { bad "F4 $c, CLK transition [format %.4g $s] ns: the lowest clock rate is a bound ('< $rs'), yet the page loses data at and below '$ls'" }
        foreach {tag PP want} $lst {
            set ns {}
            # it holds at every load from the least to the §12 output load; it loses data at the least load
            foreach load [expr {$want ? [lsort -real -unique [list $LOAD $LMIN]] : [list $LMIN]}] {
                set n f4_${c}_r${i}_${tag}_$load
                set info($n) [f4deck $n $c $s $PP $load]
                lappend decks $n; lappend ns [list $n $load]
            }
            lappend cases [list $ns $c $s $PP $want $bounded]
        }
    }
    foreach c $at125 { if {$c ni $seenmax} { bad "F4 $c: the corner at $T4 C has no row at its CLK max_transition" } }
    if {![llength $decks]} { stop "page: no F4 row of the corners $opt(-corners)" }
    set failed [runall $decks]
    foreach x $cases {
        lassign $x ns c s PP want bounded
        set rk [format %.1f [expr {1.0e6 / $PP}]]
        set anyfail ""; set broken 0
        foreach nl $ns {
            lassign $nl n load
            set what "F4 $c, CLK transition [format %.4g $s] ns, load $load pF: a 50 % clock at $rk kHz"
            if {$n in $failed} { bad "$what: the run failed or stopped early ($n)"; set broken 1; continue }
            if {[catch {f4judge $n $c $info($n)} h]} { bad "$what: $n: $h"; set broken 1; continue }
            lassign $h held first
            if {$want} {
                if {$held} { okl "$what holds ([expr {$bounded ? "the page's lowest clock rate" : "the page's bound: it held at the greatest period searched"}])" } else { bad "$what does not hold ([expr {$bounded ? "the page's lowest clock rate" : "the page's bound"}]): $first is wrong before the next capture" }
            } elseif {!$held && $anyfail eq ""} { set anyfail "load $load pF, $first" }
        }
        if {!$want && !$broken} {
            set what "F4 $c, CLK transition [format %.4g $s] ns, load $LMIN pF: a 50 % clock at $rk kHz"
            if {$anyfail ne ""} { okl "$what (the page's rate at and below which data is lost) fails: $anyfail" } else { bad "$what, the page's rate at and below which data is lost, still holds" }
        }
    }
    verdict
}

# ---- F4, the rows of a case ------------------------------------------------------------------
# The stimulus of the case "c-f4-below-rate" (tests/fixtures/cases/c-f4-below-rate.md): a
# clock of 50 % duty, linear ramps rail to rail over the row's CLK transition / 0.6, CLK at its
# level before a capturing edge until the first capturing ramp starts at F4C_T0; D at 1 from
# 0, and F4C_DMOVE after the end of each capturing clock ramp a ramp of D (the §12 input
# transition) to the other value, so that each capture takes the other value; F4C_N captures,
# each judged from 1 ns after the end of its clock ramp to the start of the next capturing
# ramp. Largest time step: the period / F4C_STEPS, and no more than a hundredth of a clock
# ramp (rail to rail) of 2 ns or longer; at least 20 ps (the case's step). The case found
# that larger steps moved the answer by up to 0.09 VDD on its decks. On these decks (gear,
# trtol 1), against 20 ps (2026-12-18): with a CLK transition of 0.05 to 1 ns the period /
# 5000 moved the least distance of Q_N from VDD/2 by at most 0.007 VDD (16 rows of the
# two cells at 0.05, 0.1 and 1 ns; a run at 200 kHz took 8 s instead of 324 s); at 2.5074
# ns it moved it by 0.022 VDD (dfpt_tspc_1 at 713 kHz: -0.039 against -0.017 VDD) and a hundredth of the clock ramp, 42 ps, by at most 0.001 VDD (-0.018; and
# dfnt_tspc_1 at 1917.5 kHz -0.015 against -0.015, where the period / 5000 gave -0.010).
set F4C_T0 4.0
set F4C_N 6
set F4C_DMOVE 0.5
set F4C_STEPS 5000
proc f4cdeck {name c s P load} {
    global SEC VDDC T4 SLEW CAPLVL F4C_T0 F4C_N F4C_DMOVE F4C_STEPS
    set r [expr {$s / 0.6}]; set rd [expr {$SLEW / 0.6}]
    set clk {}; set d {}; set caps {}; set b 1
    for {set m 0} {$m <= $F4C_N} {incr m} {
        set te [expr {$F4C_T0 + $r / 2.0 + $m * $P}]
        lappend clk [ck $te 1]
        if {$m == $F4C_N} break
        lappend clk [ck [expr {$te + $P / 2.0}] 0]
        lappend caps [list $te $b]
        set b [expr {1 - $b}]
        lappend d [list [expr {$te + $r / 2.0 + $F4C_DMOVE + $rd / 2.0}] $b]
    }
    set tend [expr {$F4C_T0 + $F4C_N * $P}]
    set step [expr {$P / $F4C_STEPS}]
    if {$r >= 2.0} { set step [expr {min($step, $r / 100.0)}] }
    deck $name $SEC($c) $VDDC($c) $T4 $clk [expr {1 - $CAPLVL}] $d 1 $s $SLEW $load $tend [expr {max(0.02, $step)}]
    return [list $caps $P $r]
}
# {least where}: the least distance from VDD/2, as a fraction of VDD, of an output on the
# side of its value over the judged windows (negative: on the wrong side), and where
proc f4cmeasure {name c info} {
    global VDDC outs OUTN
    lassign $info caps P r
    set w [wave $name]; set vdd $VDDC($c)
    set least ""; set at ""
    foreach cb $caps {
        lassign $cb te b
        foreach o $OUTN p [dict keys $outs] f [dict values $outs] {
            lassign [span $w $o [expr {$te + $r / 2.0 + 1.0}] [expr {$te + $P - $r / 2.0}]] lo hi
            set dd [expr {([oval $f $b] ? $lo - $vdd / 2.0 : $vdd / 2.0 - $hi) / $vdd}]
            if {$least eq "" || $dd < $least} { set least $dd; set at "$p after the capture of $b at [format %.6g $te] ns" }
        }
    }
    return [list $least $at]
}
# The F4 rows of a table (list of dicts header -> cell) of this cell, in one form: a list of
# {process slew marked rate lost}, rate the lowest clock rate (from which up it holds; "< X"
# is X), lost the rate at and below which data is lost ("" for "-"). src names the table.
proc f4rowsof {rows src} {
    set out {}
    foreach r $rows {
        set c [lindex [dict values $r] 0]
        if {[dict exists $r cell]} { set c [dict get $r "process at $::T4 C"] }
        set st ""; set rs ""; set ls ""
        dict for {h v} $r {
            if {[string match "* transition (ns)" $h]} { set st $v }
            if {$h eq "lowest clock rate (kHz)"} { set rs $v }
            if {$h eq "loses data at and below (kHz)"} { set ls $v }
        }
        if {![regexp {^(\S+)( \(CLK max_transition\))?$} $st -> sl mk] || ![string is double -strict $sl]} { stop "$src: F4 $c CLK transition '$st'" }
        regexp {^<\s*(\S+)$} $rs -> rs
        if {![string is double -strict $rs] || $rs <= 0} { stop "$src: F4 $c lowest clock rate is '$rs', not a rate" }
        if {$ls eq "-"} { set ls "" } elseif {![string is double -strict $ls] || $ls <= 0} { stop "$src: F4 $c loses data at and below '$ls', not a rate" }
        lappend out [list $c $sl [expr {$mk ne ""}] $rs $ls]
    }
    return $out
}
# the periods the search ran (ns), {least greatest}, from the text of src matching re (two
# numbers: ns, us)
proc f4range {file re src} {
    if {![regexp $re [slurp $file] -> a b] || ![string is double -strict $a] || ![string is double -strict $b] || $a <= 0 || $b * 1000.0 <= $a} { stop "$src: the periods the F4 search ran are not stated" }
    return [list $a [expr {$b * 1000.0}]]
}
# what F4 rows say of a run at process c, CLK transition s (ns), rate f (kHz), load (pF),
# within the periods range {least greatest} (ns) the search ran (none outside them):
# {holds TEXT}, {loses TEXT}, {none TEXT} or {both TEXT}. A row's lowest clock rate holds at
# every CLK transition up to the row's and every load from the least to the §12 output load
# (LOAD); its rate that loses data is said of the row's CLK transition at the least load.
proc f4claim {frows c s f load range} {
    global LMIN LOAD
    lassign $range pmin pmax
    set P [expr {1.0e6 / $f}]
    if {$P < $pmin * (1 - 1e-9) || $P > $pmax * (1 + 1e-9)} { return [list none "the period [format %.6g $P] ns is outside the periods the search ran, [format %g $pmin] ns to [format %g [expr {$pmax / 1000.0}]] us"] }
    set h {}; set l {}; set near {}
    foreach x $frows {
        lassign $x p t mk rate lost
        if {$p ne $c} continue
        set tw "[format %.4f $t] ns[expr {$mk ? " (CLK max_transition)" : ""}]"
        if {$s <= $t + 0.5e-4 && $load >= $LMIN - 1e-9 && $load <= $LOAD + 1e-9 && $f >= $rate - 1e-9} { lappend h "its row $p at $tw holds from $rate kHz" }
        if {$lost ne "" && abs($s - $t) <= 0.5e-4 && abs($load - $LMIN) <= 1e-9 && $f <= $lost + 1e-9} { lappend l "its row $p at $tw loses data at and below $lost kHz" }
        if {abs($s - $t) <= 0.5e-4} { lappend near "its row $p at $tw: holds from $rate kHz, loses data at and below [expr {$lost eq "" ? "no rate" : "$lost kHz"}][expr {abs($load - $LMIN) > 1e-9 ? " (said of the least load, $LMIN pF)" : ""}]" }
    }
    if {[llength $h] && [llength $l]} { return [list both "[join $h {; }]; [join $l {; }]"] }
    if {[llength $h]} { return [list holds [join $h "; "]] }
    if {[llength $l]} { return [list loses [join $l "; "]] }
    return [list none [expr {[llength $near] ? [join $near "; "] : "no row of $c at this CLK transition"}]]
}
# the first table after the heading "## Limits of the dynamic flops" of the README whose
# header starts "| cell |": its rows of this cell
proc readmerows {f} {
    global cell
    if {![file readable $f]} { stop "cannot read $f" }
    set lines [split [slurp $f] \n]
    set i [lsearch -exact $lines "## Limits of the dynamic flops"]
    if {$i < 0} { stop "$f: no heading '## Limits of the dynamic flops'" }
    set head {}; set rows {}
    for {set j [expr {$i + 1}]} {$j < [llength $lines]} {incr j} {
        set l [string trim [lindex $lines $j]]
        if {[string match "## *" $l]} break
        if {![llength $head]} {
            if {[string match "| cell |*" $l]} { set head [lmap x [lrange [split $l |] 1 end-1] {string trim $x}] }
            continue
        }
        if {![string match "|*" $l]} break
        set cells [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[string match "---*" [lindex $cells 0]]} continue
        if {[llength $cells] != [llength $head]} { stop "$f: a row of the F4 table has [llength $cells] cells, the header [llength $head]" }
        set r [dict create]
        foreach h $head x $cells { dict set r $h $x }
        if {[dict get $r cell] eq $cell} { lappend rows $r }
    }
    if {![llength $head]} { stop "$f: no table '| cell | ...' under '## Limits of the dynamic flops'" }
    foreach h [list cell "process at $::T4 C" "CLK transition (ns)" "lowest clock rate (kHz)" "loses data at and below (kHz)"] {
        if {$h ni $head} { stop "$f: the F4 table under '## Limits of the dynamic flops' has no column '$h'" }
    }
    if {![llength $rows]} { stop "$f: the F4 table has no row of $cell" }
    return $rows
}
if {$part eq "f4case"} {
    set prow [f4rowsof [pagetable "**F4,"] "page $opt(-page)"]
    set rrow [f4rowsof [readmerows $opt(-readme)] $opt(-readme)]
    set prange [f4range $opt(-page) {bisection of log\(period\) between (\S+) ns and (\S+) us} "page $opt(-page)"]
    set rrange [f4range $opt(-readme) {the periods the search runs, (\S+) ns to (\S+) us} $opt(-readme)]
    # the README states the datasheet's rows
    set pk [lsort [lmap x $prow {lrange $x 0 2}]]; set rk [lsort [lmap x $rrow {lrange $x 0 2}]]
    if {$pk ne $rk} { bad "F4 of $cell: the README's rows ($rk) are not the datasheet's ($pk)" }
    foreach x $rrow {
        set y [lsearch -inline -exact -index 0 [lsearch -all -inline -exact -index 1 $prow [lindex $x 1]] [lindex $x 0]]
        if {$y eq ""} continue
        foreach i {3 4} what {"lowest clock rate" "loses data at and below"} {
            if {[lindex $x $i] ne [lindex $y $i]} { bad "F4 of $cell, [lindex $x 0] at [lindex $x 1] ns, $what: README '[lindex $x $i]', datasheet '[lindex $y $i]'" }
        }
    }
    set decks {}; set cases {}; set i 0
    foreach l [split [string trim [slurp $opt(-rows)]] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[llength $l] != 5} { stop "$opt(-rows): unparsed row '$l' (cell process slew rate load)" }
        lassign $l rc c sl f load
        if {$rc ne $cell} continue
        if {$c ni $opt(-corners)} { stop "$opt(-rows): process '$c' of row '$l' is not among $opt(-corners)" }
        if {$sl eq "maxtr"} { set s [clkmaxtr $c] } elseif {[string is double -strict $sl] && $sl > 0} { set s $sl } else { stop "$opt(-rows): CLK transition '$sl' of row '$l'" }
        foreach x [list $f $load] { if {![string is double -strict $x] || $x <= 0} { stop "$opt(-rows): '$x' of row '$l' is not a positive number" } }
        set n f4case_[incr i]
        set info($n) [f4cdeck $n $c $s [expr {1.0e6 / $f}] $load]
        lappend decks $n
        lappend cases [list $n $c $s $f $load "F4 $c at $T4 C, CLK transition [format %.4f $s] ns, a 50 % clock at $f kHz, load $load pF"]
    }
    if {![llength $decks]} { stop "$opt(-rows): no row of $cell" }
    set failed [runall $decks]
    foreach x $cases {
        lassign $x n c s f load what
        if {$n in $failed} { bad "$what: the run failed or stopped early ($n)"; continue }
        if {[catch {f4cmeasure $n $c $info($n)} m]} { bad "$what: $n: $m"; continue }
        lassign $m least at
        set held [expr {$least > 0}]
        set res "[expr {$held ? "holds" : "loses data"}] (least distance of the output from VDD/2 [format %.3f $least] VDD, $at)"
        set ok 1; set said {}
        foreach src {datasheet README} fr [list $prow $rrow] rg [list $prange $rrange] {
            lassign [f4claim $fr $c $s $f $load $rg] cl txt
            switch -- $cl {
                both { bad "$what: the $src says both: $txt"; set ok 0 }
                holds { if {!$held} { bad "$what $res; the $src says it holds: $txt"; set ok 0 } else { lappend said "the $src says it holds ($txt)" } }
                loses { if {$held} { bad "$what $res; the $src says it loses data: $txt"; set ok 0 } else { lappend said "the $src says it loses data ($txt)" } }
                none { lappend said "the $src says neither ($txt)" }
            }
        }
        if {$ok} { okl "$what $res; [join $said {; }]" }
    }
    verdict
}

# ---- F5 ------------------------------------------------------------------------------------
# captures and the phase in which D moves to each value ("before": in the phase before the
# capturing edge; "after": in the phase after the previous capture)
set F5_BITS {1 0 0 1 1 0 1 0 0 1}
set F5_WHEN {- before - before - after before after - after}
# F: the flat part of every phase (ns)
proc f5deck {name c s F} {
    global SEC VDDC TC SLEW LMIN F5_BITS F5_WHEN CAPLVL
    set r [expr {$s / 0.6}]; set rd [expr {$SLEW / 0.6}]
    set P [expr {2.0 * ($F + $r)}]
    set t0 [expr {1.0 + $r / 2.0}]
    set clk {}; set d {}; set caps {}
    for {set k 0} {$k < [llength $F5_BITS]} {incr k} {
        set te [expr {$t0 + $k * $P}]
        lappend clk [ck $te 1] [ck [expr {$te + $P / 2.0}] 0]
        lappend caps $te
        set wn [lindex $F5_WHEN $k]
        if {($k > 0 && [lindex $F5_BITS $k] != [lindex $F5_BITS [expr {$k - 1}]]) != ($wn ne "-")} { error "F5 sequence: value $k and its D move do not agree" }
        if {$wn eq "before"} { lappend d [list [expr {$te - $P / 2.0 + $r / 2.0 + $F / 2.0}] [lindex $F5_BITS $k]] }
        if {$wn eq "after"} { lappend d [list [expr {$te - $P + $r / 2.0 + $F / 2.0}] [lindex $F5_BITS $k]] }
    }
    set tend [expr {[lindex $caps end] + $P - $r / 2.0}]
    deck $name $SEC($c) $VDDC($c) $TC($c) $clk [expr {1 - $CAPLVL}] $d [lindex $F5_BITS 0] $s $SLEW $LMIN $tend [expr {max(0.02, ($F + $r) / 2000.0)}]
    return [list $caps $tend $r]
}
proc f5judge {name info} {
    global VDDC F5_BITS outs OUTN
    lassign $info caps tend r
    set c [lindex [split $name _] 1]
    set w [wave $name]
    set vdd $VDDC($c)
    set nch 0
    for {set k 1} {$k < [llength $F5_BITS]} {incr k} {
        set a [expr {[lindex $caps $k] - $r / 2.0}]
        set e [expr {$k + 1 < [llength $caps] ? [lindex $caps [expr {$k + 1}]] - $r / 2.0 : $tend}]
        # the value at the end of the cycle (just before the next capturing ramp)
        if {![holds $w [lindex $F5_BITS $k] [expr {$e - 0.05}] $e $vdd]} { return 0 }
        if {[lindex $F5_BITS $k] != [lindex $F5_BITS [expr {$k - 1}]]} { incr nch }
    }
    set a [expr {[lindex $caps 1] - $r / 2.0}]
    foreach o $OUTN { if {[crossings $w $o [expr {$vdd / 2.0}] $a $tend] != $nch} { return 0 } }
    return 1
}
if {$part eq "f5"} {
    set rows [pagetable "**F5,"]
    set f4rows [pagetable "**F4,"]
    set decks {}
    foreach c $opt(-corners) {
        lassign [figure [pagecell $rows $c "clock slew limit*" "F5 $c"] "F5 clock slew limit, $c"] S bounded
        set lp [pagecell $rows $c "long phase searched*" "F5 $c long phase"]
        # the long phase: half the period of the process's lowest clock rate at the §12 input
        # transition (F4) at a corner below the F4 temperature; none at or above it
        set want ""
        if {$TC($c) < $T4} {
            foreach r $f4rows {
                if {[lindex [dict values $r] 0] ne $c} continue
                if {![sameslew [pagecell [list $r] $c "* transition (ns)" "F4 $c"] $SLEW]} continue
                set rs [pagecell [list $r] $c "lowest clock rate (kHz)" "F4 $c"]
                regexp {^<\s*(\S+)$} $rs -> rs
                if {[string is double -strict $rs] && $rs > 0} { set want [expr {0.5e6 / $rs}] }
            }
            if {$want eq ""} { stop "page: no F4 row of $c at the CLK transition [format %.4g $SLEW] ns" }
            if {![string is double -strict $lp]} { bad "F5 $c: the long phase searched is '$lp'; the corner is below $T4 C, its phases must reach half the period of the lowest clock rate, [format %.1f $want] ns"; set lp $want } elseif {abs($lp - $want) > 0.002 * $want + 0.05} { bad "F5 $c: the long phase searched is $lp ns, half the period of the lowest clock rate (F4) is [format %.1f $want] ns" }
        } elseif {$lp ne "-"} { bad "F5 $c: a long phase '$lp' at a corner at $T4 C or above (there F4 is found at the CLK max_transition)"; set lp "-" }
        set cases [list under [expr {$bounded ? $F5_UNDER * $S : $S}] 1]
        if {$bounded} { lappend cases over [expr {($lp eq "-" ? $F5_OVER : $F5_OVER_LONG) * $S}] 0 }
        foreach {tag s want} $cases {
            set runs {}
            foreach {ph F} [concat [list short $TWO_NS] [expr {$lp eq "-" ? {} : [list long [expr {max($TWO_NS, $lp - $s / 0.6)}]]}]] {
                set n f5_${c}_${tag}_$ph
                set info($n) [f5deck $n $c $s $F]
                lappend decks $n; lappend runs $n
            }
            set case(f5_${c}_$tag) [list $c $s $want $bounded $runs]
        }
    }
    set failed [runall $decks]
    foreach c $opt(-corners) {
        foreach tag {under over} {
            if {![info exists case(f5_${c}_$tag)]} continue
            lassign $case(f5_${c}_$tag) c s want bounded runs
            set ss [format %.4g $s]
            set res {}; set broken 0
            foreach n $runs {
                if {$n in $failed} { bad "F5 $c: the run at a CLK slew of $ss ns failed or stopped early ($n)"; set broken 1; break }
                if {[catch {f5judge $n $info($n)} ok]} { bad "F5 $c: $n: $ok"; set broken 1; break }
                lappend res [lindex [split $n _] end] $ok
            }
            if {$broken} continue
            set allok [expr {[lsearch -exact [dict values $res] 0] < 0}]
            set desc [join [lmap {ph ok} $res { string cat "$ph phases " [expr {$ok ? "capture" : "fail"}] }] ", "]
            if {$want} {
                if {$allok} { okl "F5 $c: captures every value at a CLK slew of $ss ns ($desc)" } else { bad "F5 $c: does not capture every value at a CLK slew of $ss ns, [expr {$bounded ? "$F5_UNDER x the page's limit" : "the page's bound (it captured at the greatest slew searched)"}] ($desc)" }
            } else {
                set ov [expr {[llength $runs] > 1 ? $F5_OVER_LONG : $F5_OVER}]
                if {!$allok} { okl "F5 $c: fails at a CLK slew of $ss ns, above the page's limit ($desc)" } else { bad "F5 $c: still captures every value at a CLK slew of $ss ns, $ov x the page's limit ($desc)" }
            }
        }
    }
    verdict
}

# ---- F5, the rows of a case --------------------------------------------------------------------
set F5C_BITS 1101000011010000110100010000000011000011
proc f5cdeck {name c temp s P F load} {
    global SEC VDDC SLEW CAPLVL F5C_BITS
    set n [string length $F5C_BITS]
    set clk {}; set d {}
    for {set m 1} {$m <= $n + 2} {incr m} { lappend clk [ck [expr {$P * $m}] 1] [ck [expr {$P * $m + $P / 2.0}] 0] }
    set rd [expr {$SLEW / 0.6}]
    for {set k 0} {$k < $n} {incr k} { lappend d [list [expr {$P * ($k + 1) + $F * $P + $rd / 2.0}] [string index $F5C_BITS $k]] }
    set tend [expr {$P * ($n + 2) + 0.96 * $P}]
    deck $name $SEC($c) $VDDC($c) $temp $clk [expr {1 - $CAPLVL}] $d 0 $s $SLEW $load $tend [expr {max(0.02, $P / 4000.0)}]
}
if {$part eq "f5case"} {
    set rl [split [string trim [slurp $opt(-rows)]] \n]
    set decks {}; set cases {}; set i 0
    foreach l $rl {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[llength $l] != 6} { stop "$opt(-rows): unparsed row '$l' (cell corner slew period F load)" }
        lassign $l rc c sl P F load
        if {$rc ne $cell} continue
        # a corner, or corner@T: its MOS section and VDD at temperature T (C)
        set temp ""
        if {[regexp {^([^@]+)@(-?[0-9.]+)$} $c -> c temp]} {} elseif {[string match *@* $c]} { stop "$opt(-rows): corner '$c' of row '$l'" }
        if {$c ni $opt(-corners)} { stop "$opt(-rows): corner '$c' of row '$l' is not among $opt(-corners)" }
        if {$temp eq ""} { set temp $TC($c) }
        if {$sl eq "maxtr"} { set s [clkmaxtr $c]; set sw "the CLK max_transition, $s ns" } elseif {[string is double -strict $sl]} { set s $sl; set sw "$s ns" } else { stop "$opt(-rows): slew '$sl' of row '$l'" }
        if {$P eq "f4"} {
            set P ""
            foreach r [pagetable "**F4,"] {
                if {[lindex [dict values $r] 0] ne $c || ![sameslew [pagecell [list $r] $c "* transition (ns)" "F4 $c"] $SLEW]} continue
                set rs [pagecell [list $r] $c "lowest clock rate (kHz)" "F4 $c"]
                if {[string is double -strict $rs] && $rs > 0} { set P [expr {1.0e6 / $rs}] }
            }
            if {$P eq ""} { stop "page: no F4 lowest clock rate of $c at the CLK transition [format %.4g $SLEW] ns (row '$l')" }
        }
        foreach x [list $P $F $load] { if {![string is double -strict $x]} { stop "$opt(-rows): '$x' of row '$l' is not a number" } }
        set n f5case_[incr i]
        f5cdeck $n $c $temp $s $P $F $load
        lappend decks $n
        set cw [expr {$temp == $TC($c) ? $c : "$c MOS section and VDD at $temp C"}]
        lappend cases [list $n $c $s $P $F $load "$cw, CLK slew $sw, period [format %.6g $P] ns, D at $F of the period, load $load pF"]
    }
    if {![llength $decks]} { stop "$opt(-rows): no row of $cell" }
    set failed [runall $decks]
    set nb [string length $F5C_BITS]
    foreach x $cases {
        lassign $x n c s P F load what
        if {$n in $failed} { bad "$what: the run failed or stopped early ($n)"; continue }
        if {[catch {
            set w [wave $n]
            set wrong {}
            for {set k 0} {$k < $nb} {incr k} {
                set tx [expr {$P * ($k + 2) + 0.95 * $P}]
                if {![holds $w [string index $F5C_BITS $k] $tx [expr {$tx + 0.001}] $VDDC($c)]} { lappend wrong $k }
            }
            set wrong
        } wrong]} { bad "$what: $n: $wrong"; continue }
        if {![llength $wrong]} { okl "$what: $nb of $nb bits right" } else { bad "$what: [llength $wrong] of $nb bits wrong (bits [join [lrange $wrong 0 7] { }])" }
    }
    verdict
}

# ---- F6 ------------------------------------------------------------------------------------
# captures, and the phase in which D moves to each new value ("before": in the phase before
# the capturing edge; "after": in the phase after the previous capture); D moves at most
# once a cycle, as data from a flop of the same clock does
set F6_BITS {1 1 1 0 0 0 1 0 1 1 0 0 1}
set F6_WHEN {- - - after - - before before after - before - after}
proc f6deck {name c} {
    global SEC VDDC TC SLEW LOAD F6_BITS F6_WHEN TWO_NS CAPLVL
    set r [expr {$SLEW / 0.6}]
    set F $TWO_NS
    set P [expr {2.0 * ($F + $r)}]
    set t0 [expr {1.0 + $r / 2.0}]
    set clk {}; set d {}; set caps {}
    for {set k 0} {$k < [llength $F6_BITS]} {incr k} {
        set te [expr {$t0 + $k * $P}]
        lappend clk [ck $te 1] [ck [expr {$te + $P / 2.0}] 0]
        lappend caps $te
        set wn [lindex $F6_WHEN $k]
        set chg [expr {$k > 0 && [lindex $F6_BITS $k] != [lindex $F6_BITS [expr {$k - 1}]]}]
        if {$chg != ($wn ne "-")} { error "F6 sequence: value $k and its D move do not agree" }
        if {$wn eq "before"} { lappend d [list [expr {$te - $P / 2.0 + $r / 2.0 + $F / 2.0}] [lindex $F6_BITS $k]] }
        if {$wn eq "after"} { lappend d [list [expr {$te - $P + $r / 2.0 + $F / 2.0}] [lindex $F6_BITS $k]] }
    }
    set tend [expr {[lindex $caps end] + $P - $r / 2.0}]
    deck $name $SEC($c) $VDDC($c) $TC($c) $clk [expr {1 - $CAPLVL}] $d [lindex $F6_BITS 0] $SLEW $SLEW $LOAD $tend 0.02
    return [list $caps $tend $r $F6_BITS]
}
# D pulses: cycles of F6_PULSES are 0 or 1 (a change to that value, D moving in the middle
# of the phase before the capturing edge) or a held cycle with a pulse of D to the other
# value and back: X across the phase boundary (from the middle of the flat part of the
# phase after the previous capture to the middle of that of the phase before the capturing
# edge), Y within the phase before the capturing edge, Z within the phase after the
# previous capture (from a quarter to three quarters of the flat part). Every pulse after
# every pulse and after a change, for both values.
set F6_PULSES {0 1 Z Z X X Y Y Z Y X Z 0 Z Z X X Y Y Z Y X Z 1 X 0 X 1 Y 0 Y}
proc f6hdeck {name c} {
    global SEC VDDC TC SLEW LOAD F6_PULSES TWO_NS CAPLVL
    set r [expr {$SLEW / 0.6}]
    set F $TWO_NS
    set P [expr {2.0 * ($F + $r)}]
    set t0 [expr {1.0 + $r / 2.0}]
    set clk {}; set d {}; set caps {}; set bits {}
    for {set k 0} {$k < [llength $F6_PULSES]} {incr k} {
        set te [expr {$t0 + $k * $P}]
        lappend clk [ck $te 1] [ck [expr {$te + $P / 2.0}] 0]
        lappend caps $te
        set x [lindex $F6_PULSES $k]
        if {$k == 0} { lappend bits $x; continue }
        set v [lindex $bits end]
        set fa [expr {$te - $P + $r / 2.0}]; set fb [expr {$te - $P / 2.0 + $r / 2.0}]
        switch -- $x {
            0 - 1 { lappend d [list [expr {$fb + $F / 2.0}] $x]; lappend bits $x }
            X { lappend d [list [expr {$fa + $F / 2.0}] [expr {1 - $v}]] [list [expr {$fb + $F / 2.0}] $v]; lappend bits $v }
            Y { lappend d [list [expr {$fb + 0.25 * $F}] [expr {1 - $v}]] [list [expr {$fb + 0.75 * $F}] $v]; lappend bits $v }
            Z { lappend d [list [expr {$fa + 0.25 * $F}] [expr {1 - $v}]] [list [expr {$fa + 0.75 * $F}] $v]; lappend bits $v }
        }
    }
    set tend [expr {[lindex $caps end] + $P - $r / 2.0}]
    deck $name $SEC($c) $VDDC($c) $TC($c) $clk [expr {1 - $CAPLVL}] $d [lindex $bits 0] $SLEW $SLEW $LOAD $tend 0.02
    return [list $caps $tend $r $bits]
}
proc f6measure {name info} {
    global VDDC outs OUTN
    lassign $info caps tend r bits
    set c [lindex [split $name _] 1]
    set w [wave $name]
    set vdd $VDDC($c)
    set worst 0.0
    set n [llength $bits]
    # every capture right at the end of its cycle
    for {set k 1} {$k < $n} {incr k} {
        set e [expr {$k + 1 < $n ? [lindex $caps [expr {$k + 1}]] - $r / 2.0 : $tend}]
        if {![holds $w [lindex $bits $k] [expr {$e - 0.05}] $e $vdd]} { error "capture $k ([lindex $bits $k]) is wrong at the end of its cycle" }
    }
    set k 1
    while {$k < $n} {
        # from capture k (it changes the output, or is the first judged one) to the next change
        set j [expr {$k + 1}]
        while {$j < $n && [lindex $bits $j] == [lindex $bits $k]} { incr j }
        set a [expr {[lindex $caps $k] + $r / 2.0 + 1.0}]
        set e [expr {$j < $n ? [lindex $caps $j] - $r / 2.0 : $tend}]
        foreach o $OUTN f [dict values $outs] {
            lassign [span $w $o $a $e] lo hi
            set dist [expr {[oval $f [lindex $bits $k]] ? max($vdd - $lo, $hi - $vdd) : max($hi, -$lo)}]
            if {$dist > $worst} { set worst $dist }
        }
        set k $j
    }
    return [expr {$worst / $vdd}]
}
if {$part eq "f6"} {
    set rows [pagetable "**F6,"]
    set decks {}
    foreach c $opt(-corners) {
        lassign [figure [pagecell $rows $c "ripple / VDD*" "F6 $c"] "F6 ripple, $c"] pct bounded
        if {!$bounded} { stop "page: F6 at $c is a bound, not a value" }
        set page($c) [expr {$pct / 100.0}]
        lassign [figure [pagecell $rows $c "with D pulses*" "F6 $c with D pulses"] "F6 ripple with D pulses, $c"] pct bounded
        if {!$bounded} { stop "page: F6 with D pulses at $c is a bound, not a value" }
        set pageh($c) [expr {$pct / 100.0}]
        set n f6_${c}_seq; set info($n) [f6deck $n $c]; lappend decks $n
        set n f6_${c}_hazard; set info($n) [f6hdeck $n $c]; lappend decks $n
    }
    set failed [runall $decks]
    foreach c $opt(-corners) {
        set n f6_${c}_seq
        if {$n in $failed} { bad "F6 $c: the run failed or stopped early ($n)"; continue }
        if {[catch {f6measure $n $info($n)} rip]} { bad "F6 $c: $n: $rip"; continue }
        set tol [expr {max($F6_TOL * $page($c), 0.002)}]
        set msg "F6 $c: ripple / VDD [format %.2f [expr {100.0 * $rip}]] % simulated, page [format %.2f [expr {100.0 * $page($c)}]] % (limit [format %.2f [expr {100.0 * $tol}]] % of VDD)"
        if {abs($rip - $page($c)) <= $tol} { okl $msg } else { bad $msg }
        set n f6_${c}_hazard
        if {$n in $failed} { bad "F6 $c with D pulses: the run failed or stopped early ($n)"; continue }
        if {[catch {f6measure $n $info($n)} rh]} { bad "F6 $c with D pulses: $n: $rh"; continue }
        set tol [expr {max($F6_TOL * $pageh($c), 0.002)}]
        set msg "F6 $c with D pulses: ripple / VDD [format %.2f [expr {100.0 * $rh}]] % simulated, page [format %.2f [expr {100.0 * $pageh($c)}]] % (limit [format %.2f [expr {100.0 * $tol}]] % of VDD)"
        if {abs($rh - $pageh($c)) <= $tol} { okl $msg } else { bad $msg }
    }
    verdict
}
