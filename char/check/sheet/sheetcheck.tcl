#!/usr/bin/env tclsh
# DITAP datasheet checks that need no simulation (check code, written apart from the page
# writer char/sheet/page.tcl: its own page reader, Liberty reading through
# char/check/libflat.awk and its own table interpolation).
#
#   tclsh sheetcheck.tcl point -page PAGE -cell CELL -libdir DIR -lef LEF -spec SPEC
#       The page's figures from the Liberty files against those files: at each corner of the
#       specification §2, the §12-point table (CLK->output delays and transitions at the §12
#       input transition and output load; setup and hold at D and CLK transitions of the §12
#       input transition: bilinear in the table, linear outside it, as a timing tool reads
#       it) and the leakage (cell_leakage_power); the pins table (capacitance at the first
#       corner, max_transition at each corner); the area against the LEF SIZE and the
#       Liberty area; the §12 point named in the page's heading against §12. A figure must
#       equal the Liberty's as printed: within half a unit of its last printed digit.
#       Verdict "POINT PASS" or "POINT FAIL: ...".
#   tclsh sheetcheck.tcl limit -page PAGE -cell CELL -libdir DIR -resdir DIR -spec SPEC
#       The clock slew limit (F5, the DITAP specification §7: the Liberty CLK max_transition
#       is never above it): at each corner, the Liberty CLK max_transition must not be above
#       the characterisation's slew_limit (<resdir>/<corner>/<cell>.res) nor above the
#       page's limit; the page's limit ("> X" where the search captured at its greatest slew
#       X) and max_transition must be those of the results file and the Liberty file as
#       printed; the page's ripple (F6) that of the results file; the long phase of the
#       limit search that of the results file (slew_long_phase); the F4 rows (one per search
#       of the results file's f4: the §12 input transition, and the CLK max_transition where
#       there is one) with the results file's CLK transition, lowest clock rate and the rate at
#       and below which data is lost (the guard f4_guard x the failing end's period, "-" where
#       the search held at its greatest period), and the row at the CLK max_transition with the
#       Liberty's. Verdict "LIMIT PASS" or
#       "LIMIT FAIL: ...".
# Each failed figure is printed on a line "  FAIL <figure>: ..." and named in the verdict.
# Exit 0 on PASS, 1 on FAIL (an unreadable input or a figure not found is a FAIL).

# the output in UTF-8 whatever the locale (CI runs with LC_ALL=C)
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8
proc usage {} { puts stderr "usage: sheetcheck.tcl point|limit -page F -cell C -libdir D \[-lef F\] \[-resdir D\] -spec F"; exit 2 }
set part [lindex $argv 0]
if {$part ni {point limit}} usage
set args [lrange $argv 1 end]
if {[llength $args] % 2} usage
array set opt $args
foreach k {-page -cell -libdir -spec} { if {![info exists opt($k)]} usage }
if {$part eq "point" && ![info exists opt(-lef)]} usage
if {$part eq "limit" && ![info exists opt(-resdir)]} usage
set NAME [string toupper $part]; set WHAT figure(s)
source [file join [file dirname [file normalize [info script]]] verdict.tcl]
proc slurp {f} {
    if {![file readable $f]} { stop "cannot read $f" }
    set h [open $f r]; fconfigure $h -encoding utf-8; set t [read $h]; close $h; return $t
}
set cell $opt(-cell)
set here [file dirname [file normalize [info script]]]
set FLAT [file join [file dirname $here] libflat.awk]

# ---- the specification: corners (§2) and the §12 point ------------------------------------
set spec [slurp $opt(-spec)]
set sec 0; set CORNERS {}
foreach l [split $spec \n] {
    if {[regexp {^## \u00a7(\d+)} $l -> sec]} continue
    if {[regexp {^## } $l]} { set sec 0 }
    set c [lmap x [split $l |] {string trim $x}]
    if {$sec == 2 && [llength $c] >= 7 && [regexp {^mos_} [lindex $c 3]]} { lappend CORNERS [lindex $c 1]; set KL([lindex $c 1]) [lindex $c 2] }
    if {$sec == 12 && [lindex $c 1] eq "input transition"} { set SLEW [lindex $c 2] }
    if {$sec == 12 && [lindex $c 1] eq "output load"} { set LOAD [lindex $c 2] }
}
if {![llength $CORNERS]} { stop "no corner read from the specification \u00a72" }
if {![info exists SLEW] || ![string is double -strict $SLEW] || ![info exists LOAD] || ![string is double -strict $LOAD]} { stop "the \u00a712 input transition and output load not read from the specification" }

# ---- Liberty ---------------------------------------------------------------------------------
proc lib {c} {
    global KL opt FLAT cell
    set lf [file join $opt(-libdir) [string map {sg13g2_stdcell_ ditap_} $KL($c)].lib]
    if {![file readable $lf]} { stop "no Liberty file $lf" }
    if {[catch {exec awk -f $FLAT $lf} flat]} { stop "Liberty file $lf unreadable: [lindex [split $flat \n] 0]" }
    set d [dict create]
    foreach l [split $flat \n] {
        lassign [split $l \t] kind key val
        regsub {^library\([^)]*\)/} $key "" key
        if {![string match "cell($cell)/*" $key] && ![string match "lu_table_template*" $key]} continue
        regsub "^cell\\($cell\\)/" $key "" key
        dict set d $key [list $kind $val]
    }
    if {![dict size $d]} { stop "no cell $cell in $lf" }
    return $d
}
proc lv {c key} {
    global L
    if {![dict exists $L($c) $key]} { stop "Liberty at $c: no $key" }
    lassign [dict get $L($c) $key] kind v
    if {$kind eq "bad" || ($kind ne "str" && ![string is double -strict $v])} { stop "Liberty at $c: $key is not a number ('$v')" }
    return $v
}
foreach c $CORNERS { set L($c) [lib $c] }
set c0 [lindex $CORNERS 0]
# pins: outputs (with a function) and the clock
set OUTS {}; set CKON ""
dict for {k x} $L($c0) {
    if {[regexp {^pin\(([^)]*)\)/function$} $k -> p]} { lappend OUTS $p }
    if {[regexp {^ff\([^)]*\)/clocked_on$} $k]} { set CKON [lindex $x 1] }
}
if {![llength $OUTS]} { stop "no output pin in the Liberty file" }
if {$CKON ni {CLK !CLK}} { stop "clocked_on '$CKON'" }
set EW [expr {$CKON eq "CLK" ? "rising" : "falling"}]
# the key prefix of the timing group of pin p with timing_type t
proc tg {c p t} {
    global L
    set hit {}
    dict for {k x} $L($c) {
        if {[string first "pin($p)/timing#" $k] == 0 && [string match "*/timing_type" $k] && [lindex $x 1] eq $t} { lappend hit [string range $k 0 end-12] }
    }
    if {[llength $hit] != 1} { stop "Liberty at $c: [llength $hit] timing groups $t of pin $p" }
    return [lindex $hit 0]
}
# a table's index list a (1 or 2) and values: own, else its template's
proc tindex {c g tab a} {
    global L
    set pre ""
    dict for {k x} $L($c) {
        if {[string first "$g/$tab\(" $k] == 0 && [set e [string first ")/values\[" $k]] > 0} { set pre [string range $k 0 $e]; break }
    }
    if {$pre eq ""} { stop "Liberty at $c: no table $g/$tab" }
    set out {}
    for {set i 1} {[dict exists $L($c) "$pre/index_$a\[$i\]"]} {incr i} { lappend out [lv $c "$pre/index_$a\[$i\]"] }
    if {![llength $out]} {
        regexp {\(([^)]*)\)$} $pre -> tm
        for {set i 1} {[dict exists $L($c) "lu_table_template($tm)/index_$a\[$i\]"]} {incr i} { lappend out [lv $c "lu_table_template($tm)/index_$a\[$i\]"] }
    }
    if {[llength $out] < 2} { stop "Liberty at $c: table $pre has no index_$a" }
    return [list $pre $out]
}
proc tval {c g tab x y} {
    lassign [tindex $c $g $tab 1] pre i1
    lassign [tindex $c $g $tab 2] pre i2
    # the grid cell: the last interval that starts at or below the point (first/last outside)
    foreach v {x y} idx {i1 i2} {
        set l [set $idx]
        set k 0
        while {$k < [llength $l] - 2 && [set $v] > [lindex $l [expr {$k + 1}]]} { incr k }
        set lo($v) $k
        set f($v) [expr {double([set $v] - [lindex $l $k]) / ([lindex $l [expr {$k + 1}]] - [lindex $l $k])}]
    }
    set s 0.0
    foreach di {0 1} wi [list [expr {1 - $f(x)}] $f(x)] {
        foreach dj {0 1} wj [list [expr {1 - $f(y)}] $f(y)] {
            set s [expr {$s + $wi * $wj * [lv $c "$pre/values\[[expr {$lo(x) + $di + 1}]\]\[[expr {$lo(y) + $dj + 1}]\]"]}]
        }
    }
    return $s
}

# ---- the page ----------------------------------------------------------------------------------
set page [split [slurp $opt(-page)] \n]
# rows (dicts header -> cell) of the table that starts at the first line matching glob pat
# (a table row), or of the first table after it
proc table {pat} {
    global page
    set i [lsearch -glob $page $pat]
    if {$i < 0} { stop "page: no line '$pat'" }
    if {![string match "|*" [lindex $page $i]]} { incr i }
    while {$i < [llength $page] && ![string match "|*" [lindex $page $i]]} { incr i }
    set head {}; set rows {}
    for {set j $i} {$j < [llength $page]} {incr j} {
        set l [string trim [lindex $page $j]]
        if {![string match "|*" $l]} break
        set cells [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {![llength $head]} { set head $cells; continue }
        if {[string match "---*" [lindex $cells 0]]} continue
        if {[llength $cells] != [llength $head]} { stop "page: a row of the table at '$pat' has [llength $cells] cells, its header [llength $head]" }
        set r [dict create]; foreach h $head x $cells { dict set r $h $x }
        lappend rows $r
    }
    if {![llength $rows]} { stop "page: no table at '$pat'" }
    return $rows
}
proc cellof {rows key col what} {
    foreach r $rows {
        if {[lindex [dict values $r] 0] ne $key} continue
        if {![dict exists $r $col]} { stop "page: no column '$col' ($what)" }
        return [dict get $r $col]
    }
    stop "page: no row '$key' ($what)"
}
# compare a printed figure s with the value v: equal within half a unit of its last digit
# (scale: the page's unit per the value's unit)
proc same {what s v {scale 1.0} {src Liberty}} {
    if {![regexp {^-?\d+(\.(\d+))?$} $s -> - dec]} { bad "$what: the page has '$s', not a number"; return }
    set half [expr {0.5 * pow(10, -[string length $dec]) + 1e-9}]
    set want [expr {$v * $scale}]
    if {abs($s - $want) <= $half} { okl "$what: page $s, $src [format %.6g $want]" } else {
        bad "$what: page $s, $src [format %.6g $want] (off [format %.3g [expr {$s - $want}]], limit [format %.3g $half])"
    }
}

if {$part eq "point"} {
    set head [lsearch -inline -glob $page "## At the \u00a712 point*"]
    if {![regexp {input transition ([0-9.]+) ns, output load ([0-9.]+) pF} $head -> ps pl]} { stop "page: no heading '## At the \u00a712 point: input transition X ns, output load Y pF'" }
    if {abs($ps - $SLEW) > 1e-9 || abs($pl - $LOAD) > 1e-9} { bad "\u00a712 point: the page names $ps ns and $pl pF, the specification $SLEW ns and $LOAD pF" }
    set rows [table "| corner | CLK->*"]
    set o [lindex $OUTS 0]
    foreach c $CORNERS {
        set g [tg $c $o ${EW}_edge]
        foreach {col tab} [list "CLK->$o rise (ps)" cell_rise "CLK->$o fall (ps)" cell_fall "$o rise transition (ps)" rise_transition "$o fall transition (ps)" fall_transition] {
            same "$c $col" [cellof $rows $c $col "$c $col"] [tval $c $g $tab $SLEW $LOAD] 1000.0
        }
        foreach kind {setup hold} {
            set g [tg $c D ${kind}_$EW]
            foreach d {rise fall} {
                same "$c $kind D $d (ps)" [cellof $rows $c "$kind D $d (ps)" "$c $kind D $d"] [tval $c $g ${d}_constraint $SLEW $SLEW] 1000.0
            }
        }
    }
    set rows [table "| corner | per clock edge*"]
    foreach c $CORNERS { same "$c leakage (pW)" [cellof $rows $c "leakage (pW)" "$c leakage"] [lv $c cell_leakage_power] }
    # pins
    set rows [table "| pin | direction |*"]
    foreach p {CLK D} {
        set capcol [lsearch -inline -glob [dict keys [lindex $rows 0]] "capacitance at *"]
        if {$capcol ne "capacitance at $c0 (fF)"} { bad "pins: the capacitance column is '$capcol', not at $c0" }
        same "pin $p capacitance at $c0 (fF)" [cellof $rows $p "capacitance at $c0 (fF)" "pin $p"] [lv $c0 "pin($p)/capacitance"] 1000.0
        set mt [split [cellof $rows $p "max_transition [join $CORNERS /] (ns)" "pin $p"] /]
        if {[llength $mt] != [llength $CORNERS]} { bad "pin $p max_transition: [llength $mt] values for [llength $CORNERS] corners"; continue }
        foreach c $CORNERS s $mt {
            set s [string trim $s]; set v [lv $c "pin($p)/max_transition"]
            if {![string is double -strict $s] || abs($s - $v) > 5e-4 * abs($v)} { bad "pin $p max_transition at $c: page '$s', Liberty $v" } else { okl "pin $p max_transition at $c: page $s, Liberty $v" }
        }
    }
    # area: LEF SIZE and Liberty
    set lef [slurp $opt(-lef)]
    if {![regexp "MACRO\\s+$cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $lef -> w h]} { stop "LEF $opt(-lef): no SIZE of $cell" }
    set al [lsearch -inline -glob $page "\*\*Area.\*\**"]
    if {![regexp {^\*\*Area\.\*\* (\S+) x (\S+) um = (\S+) um2 .*Liberty area (\S+) um2} $al -> pw ph pa plib]} { stop "page: no line '**Area.** W x H um = A um2 ... Liberty area A um2'" }
    same "area width (um)" $pw $w 1.0 LEF
    same "area height (um)" $ph $h 1.0 LEF
    same "area (um2)" $pa [expr {$w * $h}] 1.0 LEF
    same "Liberty area (um2)" $plib [lv $c0 area]
    verdict
}

# ---- limit -----------------------------------------------------------------------------------
proc res {c} {
    global opt cell
    set f [file join $opt(-resdir) $c $cell.res]
    set d [dict create]
    foreach l [split [slurp $f] \n] {
        if {[string trim $l] eq "" || [string index [string trim $l] 0] eq "#"} continue
        if {[catch {llength $l} n] || $n != 2} { stop "$f: unparsed line '[string range $l 0 60]'" }
        dict set d [lindex $l 0] [lindex $l 1]
    }
    foreach k {slew_limit slew_limited ripple} {
        if {![dict exists $d $k]} { stop "$f: no $k" }
        if {![string is double -strict [dict get $d $k]]} { stop "$f: $k is '[dict get $d $k]', not a number" }
    }
    return $d
}
set r5 [table "| corner | clock slew limit*"]
set r6 [table "| corner | ripple / VDD*"]
set r4 [table "| process at*"]
foreach c $CORNERS {
    set R [res $c]
    set lim [dict get $R slew_limit]
    set mt [lv $c "pin(CLK)/max_transition"]
    # the gate: max_transition never above the limit
    if {$mt > $lim} { bad "$c CLK max_transition $mt ns is above the clock slew limit $lim ns (F5)" } else { okl "$c CLK max_transition $mt ns, not above the clock slew limit [format %.6g $lim] ns (F5)" }
    set s [cellof $r5 $c "clock slew limit (ns)" "F5 $c"]
    if {[dict get $R slew_limited]} {
        same "$c F5 clock slew limit (ns)" $s $lim 1.0 "results file"
        if {[string is double -strict $s] && $mt > $s} { bad "$c CLK max_transition $mt ns is above the page's clock slew limit $s ns" }
    } else {
        if {![regexp {^> (\S+)$} $s -> x] || ![string is double -strict $x] || abs($x - $lim) > 1e-6 * $lim} { bad "$c F5: the search captured at its greatest slew $lim ns, the page has '$s' (not '> $lim')" } else { okl "$c F5: page '$s'" }
    }
    same "$c Liberty CLK max_transition (ns)" [cellof $r5 $c "Liberty CLK max_transition (ns)" "F5 $c"] $mt
    same "$c F6 ripple / VDD (%)" [cellof $r6 $c "ripple / VDD (%)" "F6 $c"] [dict get $R ripple] 100.0 "results file"
    # the long phase of the limit search, and the F4 rows, as the results file has them
    if {![dict exists $R slew_long_phase] || ![dict exists $R f4]} { bad "$c: the results file has no slew_long_phase or no f4"; continue }
    set lp [cellof $r5 $c "long phase searched (ns)" "F5 $c"]
    if {[dict get $R slew_long_phase] eq ""} {
        if {$lp ne "-"} { bad "$c F5 long phase searched: page '$lp', the results file has none" } else { okl "$c F5 long phase searched: none" }
    } else { same "$c F5 long phase searched (ns)" $lp [dict get $R slew_long_phase] 1.0 "results file" }
    set f4 [dict get $R f4]
    set prow {}
    foreach r $r4 { if {[lindex [dict values $r] 0] eq $c} { lappend prow $r } }
    set want [list nom]
    if {[dict exists $f4 maxtr] && [llength [dict get $f4 maxtr]]} { lappend want maxtr }
    if {[llength $prow] != [llength $want]} { bad "$c F4: [llength $prow] rows on the page, the results file has [llength $want] ($want)"; continue }
    foreach r $prow k $want {
        set x [dict get $f4 $k]
        set st [dict get $r "CLK transition (ns)"]
        if {$k eq "maxtr"} {
            if {![regexp {^(\S+) \(CLK max_transition\)$} $st -> st]} { bad "$c F4: the second row's CLK transition '$st' is not marked (CLK max_transition)" }
            same "$c F4 CLK transition of the row at the CLK max_transition (ns), against the Liberty" $st $mt
        }
        same "$c F4 $k CLK transition (ns)" $st [dict get $x slew] 1.0 "results file"
        set rr [dict get $r "lowest clock rate (kHz)"]
        if {[dict get $x limited]} { same "$c F4 $k lowest clock rate (kHz)" $rr [expr {1.0e6 / [dict get $x value]}] 1.0 "results file" } elseif {![regexp {^< (\S+)$} $rr -> v] || abs($v - 1.0e6 / [dict get $x value]) > 0.05} { bad "$c F4 $k: it held at the greatest period searched; the page has '$rr'" } else { okl "$c F4 $k: page '$rr'" }
        # the rate at and below which data is lost: the guard x the failing end's period
        set lc "loses data at and below (kHz)"
        if {![dict exists $r $lc]} { bad "$c F4 $k: the page's F4 table has no column '$lc'"; continue }
        set lr [dict get $r $lc]
        if {[dict get $x limited]} {
            set g [expr {[dict exists $R criteria f4_guard] ? [dict get $R criteria f4_guard] : ""}]
            set fp [expr {[dict exists $x fail_period] ? [dict get $x fail_period] : ""}]
            if {![string is double -strict $g] || ![string is double -strict $fp]} { bad "$c F4 $k: the results file has f4_guard '$g' and fail_period '$fp'"; continue }
            same "$c F4 $k loses data at and below (kHz)" $lr [expr {1.0e6 / ($g * $fp)}] 1.0 "results file"
            if {[string is double -strict $lr] && [string is double -strict $rr] && $lr >= $rr} { bad "$c F4 $k: the page loses data at and below $lr kHz, not below its lowest clock rate $rr kHz" }
        } elseif {$lr ne "-"} { bad "$c F4 $k: it held at the greatest period searched, so no rate loses data; the page has '$lr'" } else { okl "$c F4 $k: page '$lr'" }
    }
}
verdict
