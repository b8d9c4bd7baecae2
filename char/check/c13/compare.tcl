#!/usr/bin/env tclsh
# DITAP check C13 (the DITAP specification, §10 C13): the project's Liberty file of the kit's
# sg13g2_dfrbp_1 (characterised from the kit's CDL with RESET_B tied high) against the kit's
# published Liberty file of the same corner, at the kit's index points that were run.
# Check code, independent of the Liberty writer: both files are read through
# char/check/libflat.awk.
#
#   tclsh char/check/c13/compare.tcl -cfg CELLDATA [-points POINTS] [-md TABLE.md]
#                                    OURS.lib KIT.lib CELL CORNER
#
# CELLDATA is the cell's characterisation data file (set cellcfg {...}): clock, data,
# outputs, their functions and ties are read from it. CORNER is a row of char/corners.txt:
# the kit file must be that row's kit Liberty, and both files must state its VDD and
# temperature.
#
# Points. POINTS is the setting the characteriser ran with (char/char.tcl -points): "all"
# (the default), or a Tcl dict of index positions in the kit's templates, e.g.
# {slews {1 4 7} loads {1 4 7} cslews {1 4} mslews {1 4} pslews {1 4 7}} (slews and loads:
# index_1 and index_2 of TIMING_DELAY_7x7ds1 and POWER_7x7ds1; cslews: both axes of
# CONSTRAINT_4x4; mslews: mpw_CONSTRAINT_4x4; pslews: passive_POWER_7x1ds1; a key left out
# means every position). Each table of ours must hold exactly the index values those
# positions select from the kit's template of the same name (else it fails: a result of
# other points, or a table the characteriser did not write so). Figures are compared at the
# points of ours: each index value of ours must be an index value of the kit's table (else
# it fails), and the kit's value there is read from the kit's table at that exact index
# (no interpolation). The kit's points that ours has not are counted per entry kind as "not
# characterised (subset)", never compared and never a pass. Figures are named by the kit's
# position ([row][column] of the kit's table) with the point's index values.
#
# Compared (entry kind: limit):
#   delay       cell_rise, cell_fall of each output from the clock      within 10 % of the kit
#   transition  rise_transition, fall_transition, same arcs             within 10 % of the kit
#   setup, hold rise_constraint, fall_constraint of the data pin        factor 1.5, floor below
#   min_pulse_width  of the clock pin (rise and fall constraint)        factor 1.5, floor below
#   pin capacitance  capacitance, rise/fall_capacitance and their ranges, clock and data pins
#                                                                        factor 1.5
#   internal power   outputs from the clock, per event (below); clock and data pins in each
#                    state                                               factor 1.5, floor below
#   leakage     leakage_power of each state; cell_leakage_power as each file defines it
#                                                                        factor 1.5
# "Factor 1.5": 1/1.5 <= ours/kit <= 1.5 (a value of the other sign fails). "Within 10 %":
# |ours - kit| <= 0.10 |kit|. No floor for delay, transition, capacitance and leakage (the
# kit's least delay or transition of this cell is 15.9 ps, its least leakage 486 pW).
#
# Floors (where a ratio says nothing, an absolute limit instead; never a waiver):
#   constraints (setup, hold, min_pulse_width): where |kit| < 40 ps, |ours - kit| <= 20 ps.
#     The kit's setup and hold values cross zero (setup 0.00157 ns at tt), where any ratio,
#     even of the right sign, is noise. 20 ps is the distance the factor allows at
#     |kit| = 40 ps on the upper side (1.5 x 40 = 60), so the two limits meet there.
#   internal power: where |kit| < 2 fJ, |ours - kit| <= 1 fJ. 1 fJ is less than the
#     energy a timing tool books for one transition of the cell's data pin capacitance
#     (0.5*C*VDD^2 = 1.1 fJ for the kit's 1.55 fF at 1.2 V); a difference that small comes
#     from where an event's window ends and to which event the energy is booked. The kit
#     writes a scalar 0 for the clock rise in the states where the edge changes the output
#     (that energy is in the output arc), which has no ratio. 2 fJ = 1 fJ / (1.5 - 1)
#     makes the two limits meet.
#
# Internal power of the output arcs, the load: the kit's tables grow by 0.5*C*VDD^2 per pF
# of the pin's own load, for rise_power and fall_power alike (the slope from the least to
# the greatest load index over 0.5*VDD^2 is 0.994 to 1.007 at tt and 0.995 to 1.004 at ss,
# in every table row, as this comparer measured the kit's files on 2026-12-17): the kit
# books half of the load's C*VDD^2 into each output transition. The project's files book
# internal energy without the load (supply energy less C_load*VDD^2 of the outputs that
# rise; the timing tool adds 0.5*C*VDD^2 per output transition). The kit's values are
# taken less 0.5*C*VDD^2 (C the load index of the point, VDD of the corner); on the other
# basis (ours plus 0.5*C*VDD^2 against the kit's value) the load term would swamp the
# cell's energy at large loads and hide a factor of 2. This check first measures the kit's
# slope and fails if it is not 0.5*VDD^2 within 5 % (then the basis would be wrong).
#
# Internal power of the output arcs, the event: an event is a clock edge that captures a
# new value; every output switches in it (an output of function IQ with the captured
# value, one of IQN against it: for this cell Q rises and Q_N falls, or Q falls and Q_N
# rises). The project's writer shares the event's internal energy equally between the
# outputs that switch (its header says so), so each of its tables holds a share; the kit's
# table of each output holds about the whole event's energy: its Q and Q_N tables of one
# event agree (within 8.1 % at tt and 5.0 % at ss, less 0.5*C*VDD^2, as this comparer
# measured the kit's files on 2026-12-17), and the project's energy check (make e-energy,
# 2026-12-17, its results file of the kit's cell at tt) measured in ngspice 31 to 34 fJ in
# a clock phase whose edge changes the outputs (supply energy less the load's C*VDD^2),
# near one kit table (about 30 fJ less 0.5*C*VDD^2), while OpenSTA with the kit's file
# books the event on both outputs (17.9 uW from CLK->Q and as much from CLK->Q_N; in all
# 1.75 times the ngspice energy at tt, 1.73 at ss). Compared on the
# event: at each point, the sum over the outputs of our tables of the event (e.g. Q
# rise_power + Q_N fall_power) against the kit's table of each output (less 0.5*C*VDD^2),
# factor 1.5 as above. Two conditions of this basis are checked first, at every compared
# point:
#   - the kit's tables of the outputs of one event agree within 10 % (the greater at most
#     1.10 x the lesser, both less 0.5*C*VDD^2); else the point fails as a problem naming
#     both tables (the kit's file would not hold the whole event in each table);
#   - our tables of one event agree within 10 % likewise (equal shares, as the writer
#     states; its runs differ only in which output carries the point's load): an entry kind
#     of its own ("power_share"), whose figures out of limit fail. A sum alone would let a
#     factor of 2 in one of our tables pass (2 + 1 shares against 2 is a factor of 1.5);
#     this catches it.
#
# States ("when"): only conjunctions of literals are read (& and * both mean AND; the kit
# mixes them); anything else fails. A state that contradicts the ties (RESET_B low) is out
# of scope. Each of our states is compared with every kit state it does not contradict
# (e.g. the kit's CLK-pin state "(D * RESET_B * Q * !Q_N)" with our "D&Q&!Q_N"); a kit
# state in scope with none of ours, or one of ours with no kit state, fails.
# The data pin's states with the clock at its inactive level (for a rising-edge cell the
# kit's "(!CLK * RESET_B)") are listed as not compared: the project's Liberty files hold
# the data pin's energies of the active clock phase only, as their header states (a D
# change in the other phase is in the characteriser's results file, not in the Liberty
# file), so they have no counterpart; the kit's active-level states ("CLK") are compared
# with ours. An input pin's internal power without "when" is not compared, in either file:
# it summarises the states, which are compared (the kit's copies one state's table; the
# project's files leave it out, as their header says, because OpenSTA would add it to the
# states).
#
# A kit entry of a compared kind that ours lacks, an entry of ours of a compared kind that
# the kit lacks, a point missing on either side, an index value of ours that is no index
# value of the kit's table, a table of ours whose index is not the one the points select, a
# token that is not a number, a missing unit, a corner or cell mismatch: each fails. Not
# compared (RESET_B is tied high): the RESET_B pin, the arcs and internal power related to
# RESET_B, the states with RESET_B low.
#
# Output: a line "C13 <corner> points: ..." (the points run and the index values of ours),
# one line per entry kind ("C13 <corner> <kind>: ..." with the points compared, the kit's
# points not characterised (subset), the least and greatest ratio and the worst point), an
# indented line "out of limit: ..." for each figure out of its limit, "problem: ..." for
# each structural fault and "not compared: ..." for each kit entry left out by the
# project's stated convention, and the verdict "C13 PASS|FAIL <corner>: ..." naming every
# figure out of limit and every problem. Exit status 0 only on PASS. -md writes the table
# for the report (reports/char-vs-kit.md).

set here [file dirname [file normalize [info script]]]
set FLAT [file normalize [file join $here .. libflat.awk]]
set CORNERS [file normalize [file join $here .. .. corners.txt]]

proc usage {} {
    puts stderr "usage: compare.tcl -cfg CELLDATA \[-points POINTS\] \[-md FILE\] OURS.lib KIT.lib CELL CORNER"
    exit 2
}

# ---------------------------------------------------------------- arguments
set cfgfile ""; set mdfile ""; set POINTS all; set pos {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -cfg { set cfgfile [lindex $argv [incr i]] }
        -md  { set mdfile [lindex $argv [incr i]] }
        -points { if {$i + 1 >= [llength $argv]} usage; set POINTS [lindex $argv [incr i]] }
        default { if {[string match -* $a]} usage; lappend pos $a }
    }
}
if {[llength $pos] != 4 || $cfgfile eq ""} usage
lassign $pos OURS KIT CELL CORNER

set problems {}      ;# structural faults (each fails)
set outs {}          ;# figures out of limit (each fails)
proc problem {msg} { lappend ::problems $msg; puts "  problem: $msg" }
proc verdict_exit {} {
    global problems outs CORNER
    set parts {}
    foreach p $problems { lappend parts $p }
    foreach o $outs { lappend parts $o }
    if {[llength $parts]} {
        puts "C13 FAIL $CORNER: [llength $problems] problem(s), [llength $outs] figure(s) out of limit: [join $parts {; }]"
        exit 1
    }
    puts "C13 PASS $CORNER: every compared figure within its limit"
    exit 0
}
proc fatal {msg} { problem $msg; verdict_exit }

# ---------------------------------------------------------------- cell data, corner
if {![file readable $cfgfile]} { fatal "cell data file $cfgfile not found" }
set cfgi [interp create -safe]
if {[catch {$cfgi invokehidden source $cfgfile; $cfgi eval {set cellcfg}} cellcfg]} {
    fatal "cell data file $cfgfile unreadable: $cellcfg"
}
interp delete $cfgi
foreach k {clock data outputs} {
    if {![dict exists $cellcfg $k]} { fatal "cell data file $cfgfile has no '$k'" }
}
set CLKP [dict get $cellcfg clock]
set DATAP [dict get $cellcfg data]
set OUTP [dict keys [dict get $cellcfg outputs]]
set TIES [expr {[dict exists $cellcfg ties] ? [dict get $cellcfg ties] : {}}]
set OUTF [dict get $cellcfg outputs]
set EDGE [expr {[dict exists $cellcfg edge] ? [dict get $cellcfg edge] : ""}]

if {![file readable $CORNERS]} { fatal "corner table $CORNERS not found" }
set crow {}
set fh [open $CORNERS]
foreach line [split [read $fh] \n] {
    if {[string match #* $line]} continue
    if {[llength $line] == 5 && [lindex $line 0] eq $CORNER} { set crow $line }
}
close $fh
if {$crow eq ""} { fatal "corner '$CORNER' is not in $CORNERS" }
lassign $crow - KITLIBNAME - VDD TEMP

# ---------------------------------------------------------------- units
# factor to ns, pF, pW, V from a Liberty unit string
proc unitfac {what s} {
    set s [string map {" " ""} [string tolower $s]]
    switch -- $what {
        time    { set u {s 1e9 ms 1e6 us 1e3 ns 1 ps 1e-3 fs 1e-6} }
        cap     { set u {f 1e12 mf 1e9 uf 1e6 nf 1e3 pf 1 ff 1e-3} ; set s [string map {, ""} $s] }
        leak    { set u {w 1e12 mw 1e9 uw 1e6 nw 1e3 pw 1 fw 1e-3} }
        voltage { set u {v 1 mv 1e-3} }
    }
    if {![regexp {^([0-9.eE+-]+)([a-z]+)$} $s -> n unit] || ![string is double -strict $n]} { return "" }
    if {![dict exists $u $unit]} { return "" }
    return [expr {$n * [dict get $u $unit]}]
}

# ---------------------------------------------------------------- reading a Liberty file
# load WHO FILE: fills the arrays L_<WHO>(...) and E_<WHO>(...):
#   L(name), L(time|cap|leak|voltage|energy) unit factors (to ns, pF, pW, V, pJ),
#   L(attr,NAME) library attributes (nom_voltage ...), L(cattr,NAME) cell attributes,
#   L(tmpl,NAME,variable_k) / L(tmpl,NAME,index_k) template axes
#   E(ID) = dict {tmpl T idx1 {..} idx2 {..} var1 v var2 v vals {r,c value ...} unit U}
#   (a token that is not a number is a problem, and its point is then missing)
# Entry IDs:  timing|PIN|RELATED|TYPE|TABLE   power|PIN|RELATED|WHEN|TABLE
#             cap|PIN|ATTR   leak|WHEN   cellleak
proc load {who file} {
    upvar #0 L_$who L E_$who E
    array set L {}; array set E {}
    global FLAT CELL
    if {![file readable $file]} { fatal "$who file $file not found" }
    # the library level and the one cell (the kit's file holds every kit cell)
    set keep [format {BEGIN { FS = "\t" } index($2, "/cell(") == 0 || index($2, "/cell(%s)") > 0} $CELL]
    if {[catch {exec awk -f $FLAT $file | awk $keep} flat]} {
        fatal "$who file $file unreadable: [lindex [split $flat \n] end]"
    }
    set groups {}     ;# group path -> dict of simple attributes
    set tables {}     ;# table path -> dict
    set ncell 0
    foreach line [split $flat \n] {
        set f [split $line \t]
        if {[llength $f] != 5} { fatal "$who file: unparsed line of libflat.awk: $line" }
        lassign $f kind key val
        if {![regexp {^library\(([^)]*)\)(/(.*))?$} $key -> lname - rest]} { continue }
        set L(name) $lname
        set c [split $rest /]
        set incell [regexp {^cell\((.*)\)$} [lindex $c 0] -> cname]
        if {$incell && $cname ne $CELL} continue
        if {$kind eq "bad"} { problem "not a number in $who file: [string map [list "library($lname)/" ""] $key] '$val'"; continue }
        if {!$incell} {
            # library level: units, nominal conditions, templates
            if {[llength $c] == 1} {
                set L(attr,[lindex $c 0]) $val
            } elseif {[llength $c] == 2 && [regexp {^(lu_table_template|power_lut_template)\((.*)\)$} [lindex $c 0] -> - tn]} {
                set a [lindex $c 1]
                if {[regexp {^(index_[123])\[([0-9]+)\]$} $a -> ax i]} {
                    dict set L(tmpl,$tn,$ax) $i $val
                } else { set L(tmpl,$tn,$a) $val }
            }
            continue
        }
        set ncell 1
        set n [llength $c]
        set c1 [lindex $c 1]
        if {$n == 2} { set L(cattr,$c1) $val; continue }
        if {[regexp {^leakage_power#} $c1] && $n == 3} { dict set groups $c1 [lindex $c 2] $val; continue }
        if {![regexp {^pin\((.*)\)$} $c1 -> pin]} continue
        set c2 [lindex $c 2]
        if {$n == 3} {
            if {[regexp {^(rise_capacitance_range|fall_capacitance_range)\[([12])\]$} $c2 -> a i]} {
                dict set tables "cap|$pin|$a" vals "1,$i" $val
            } elseif {$c2 in {capacitance rise_capacitance fall_capacitance}} {
                dict set tables "cap|$pin|$c2" vals "1,1" $val
            }
            continue
        }
        if {![regexp {^(timing|internal_power)#} $c2]} continue
        set gp "$pin/$c2"
        if {$n == 4} { dict set groups $gp [lindex $c 3] $val; continue }
        if {$n != 5 || ![regexp {^([a-z_]+)\((.*)\)$} [lindex $c 3] -> tname tmpl]} continue
        set tp "$gp/$tname"
        dict set tables $tp tmpl $tmpl
        set a [lindex $c 4]
        if {[regexp {^values\[([0-9]+)\]\[([0-9]+)\]$} $a -> r k]} {
            dict set tables $tp vals "$r,$k" $val
        } elseif {[regexp {^(index_[12])\[([0-9]+)\]$} $a -> ax i]} {
            dict set tables $tp $ax $i $val
        }
    }
    if {!$ncell} { fatal "$who file $file has no cell $CELL" }
    # units
    foreach {u a} {time time_unit cap capacitive_load_unit leak leakage_power_unit voltage voltage_unit} {
        if {![info exists L(attr,$a)]} { fatal "$who file has no $a" }
        set L($u) [unitfac $u $L(attr,$a)]
        if {$L($u) eq ""} { fatal "$who file: $a '$L(attr,$a)' not understood" }
    }
    set L(energy) [expr {$L(cap) * $L(voltage) * $L(voltage)}]   ;# to pJ
    foreach a {nom_voltage nom_temperature} {
        if {![info exists L(attr,$a)]} { fatal "$who file has no $a" }
    }
    # entries
    dict for {tp t} $tables {
        if {[string match cap|* $tp]} {
            set pin [lindex [split $tp |] 1]; set attr [lindex [split $tp |] 2]
            set E($tp) [dict create tmpl scalar idx1 {} idx2 {} var1 {} var2 {} vals [dict get $t vals] unit cap]
            continue
        }
        lassign [split $tp /] pin gname tname
        set g [expr {[dict exists $groups "$pin/$gname"] ? [dict get $groups "$pin/$gname"] : {}}]
        set rel [expr {[dict exists $g related_pin] ? [dict get $g related_pin] : ""}]
        if {[string match timing#* $gname]} {
            set ty [expr {[dict exists $g timing_type] ? [dict get $g timing_type] : "combinational"}]
            set id "timing|$pin|$rel|$ty|$tname"
            set unit time
        } else {
            set wh [expr {[dict exists $g when] ? [dict get $g when] : ""}]
            # an input pin's internal power is of the pin itself: its related_pin is not read
            if {$pin ni $::OUTP} { set rel "" }
            set id "power|$pin|$rel|$wh|$tname"
            set unit energy
        }
        if {[info exists E($id)]} { problem "$who file: two entries $id"; continue }
        set tm [dict get $t tmpl]
        set e [dict create tmpl $tm vals [expr {[dict exists $t vals] ? [dict get $t vals] : {}}] unit $unit]
        foreach k {1 2} {
            set idx {}
            if {[dict exists $t index_$k]} {
                set d [dict get $t index_$k]
            } elseif {[info exists L(tmpl,$tm,index_$k)]} {
                set d $L(tmpl,$tm,index_$k)
            } else { set d {} }
            for {set i 1} {$i <= [dict size $d]} {incr i} {
                if {![dict exists $d $i]} { problem "$who file: $id index_$k has no number $i"; break }
                lappend idx [dict get $d $i]
            }
            dict set e idx$k $idx
            dict set e var$k [expr {[info exists L(tmpl,$tm,variable_$k)] ? $L(tmpl,$tm,variable_$k) : ""}]
            if {[llength $idx] && [dict get $e var$k] eq ""} { problem "$who file: template $tm of $id has no variable_$k" }
        }
        set E($id) $e
    }
    dict for {gp g} $groups {
        if {![string match leakage_power#* $gp]} continue
        if {![dict exists $g value]} { problem "$who file: leakage_power without a value"; continue }
        set wh [expr {[dict exists $g when] ? [dict get $g when] : ""}]
        set id "leak|$wh"
        if {[info exists E($id)]} { problem "$who file: two leakage_power entries when \"$wh\""; continue }
        set E($id) [dict create tmpl scalar idx1 {} idx2 {} var1 {} var2 {} vals [dict create 1,1 [dict get $g value]] unit leak]
    }
    if {[info exists L(cattr,cell_leakage_power)]} {
        set E(cellleak) [dict create tmpl scalar idx1 {} idx2 {} var1 {} var2 {} vals [dict create 1,1 $L(cattr,cell_leakage_power)] unit leak]
    }
}

# ---------------------------------------------------------------- states ("when")
# parse_when S: dict variable -> 0|1 of a conjunction of literals; error otherwise
proc parse_when {s} {
    if {[regexp {[|+^']} $s] || [regexp {!\s*\(} $s]} { error "not a conjunction of literals" }
    regsub -all {!\s+} $s ! s
    set d [dict create]
    foreach lit [string map {( " " ) " " & " " * " "} $s] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $lit -> neg v]} { error "literal '$lit'" }
        set b [expr {$neg eq "" ? 1 : 0}]
        if {[dict exists $d $v] && [dict get $d $v] != $b} { error "contradicts itself" }
        dict set d $v $b
    }
    if {![dict size $d]} { error "empty" }
    return $d
}
proc consistent {a b} {
    dict for {v x} $a { if {[dict exists $b $v] && [dict get $b $v] != $x} { return 0 } }
    return 1
}

# ---------------------------------------------------------------- classification
# kind of an entry ID, or "" when it is not compared
proc kind_of {id} {
    global CLKP DATAP OUTP
    set f [split $id |]
    switch -- [lindex $f 0] {
        timing {
            lassign $f - pin rel ty tb
            if {$rel ne $CLKP} { return "" }
            if {$pin in $OUTP} {
                if {$tb in {cell_rise cell_fall}} { return delay }
                if {$tb in {rise_transition fall_transition}} { return transition }
                return "" }
            if {$pin eq $DATAP && [string match setup_* $ty]} { return setup }
            if {$pin eq $DATAP && [string match hold_* $ty]} { return hold }
            if {$pin eq $CLKP && $ty eq "min_pulse_width"} { return mpw }
            return ""
        }
        power {
            lassign $f - pin rel wh tb
            if {$pin in $OUTP} { return [expr {$rel eq $CLKP ? "power_out" : ""}] }
            if {$pin eq $CLKP} { return power_clk }
            if {$pin eq $DATAP} { return power_data }
            return ""
        }
        cap { return [expr {[lindex $f 1] in [list $CLKP $DATAP] ? "cap" : ""}] }
        leak { return leakage }
        cellleak { return cellleak }
    }
    return ""
}
# the state of an ID ("" when it has none); the ID with its state replaced by *
proc when_of {id} {
    set f [split $id |]
    switch -- [lindex $f 0] { power { return [lindex $f 3] } leak { return [lindex $f 1] } }
    return ""
}
proc base_of {id} {
    set f [split $id |]
    switch -- [lindex $f 0] { power { lset f 3 * } leak { lset f 1 * } }
    return [join $f |]
}
# a readable name of an entry
proc ename {id {kw ""}} {
    set f [split $id |]
    switch -- [lindex $f 0] {
        timing { lassign $f - pin rel ty tb
                 if {[string match *_rising $ty] || [string match *_falling $ty] || $ty eq "min_pulse_width"} { return "$pin $ty $tb" }
                 return "$pin $tb" }
        power  { lassign $f - pin rel wh tb
                 set s [expr {$rel ne "" ? "$pin internal_power($rel)" : "$pin internal_power"}]
                 if {$wh ne ""} { append s " when $wh" } elseif {[lindex [split $id |] 1] ni $::OUTP} { append s " (no when)" }
                 if {$kw ne "" && $kw ne $wh} { append s " (kit $kw)" }
                 return "$s $tb" }
        cap    { return "[lindex $f 1] [lindex $f 2]" }
        leak   { set s "leakage_power when [lindex $f 1]"
                 if {$kw ne "" && $kw ne [lindex $f 1]} { append s " (kit $kw)" }
                 return $s }
        cellleak { return cell_leakage_power }
    }
    return $id
}

# ---------------------------------------------------------------- read both files
load ours $OURS
load kit $KIT
if {$L_kit(name) ne $KITLIBNAME} {
    problem "kit file is library $L_kit(name), not $KITLIBNAME of corner $CORNER"
}
foreach who {ours kit} {
    upvar #0 L_$who L
    set v [expr {$L(attr,nom_voltage) * $L(voltage)}]
    if {abs($v - $VDD) > 1e-6} { problem "$who file: nom_voltage $v V, corner $CORNER has $VDD V" }
    if {abs($L(attr,nom_temperature) - $TEMP) > 1e-6} { problem "$who file: nom_temperature $L(attr,nom_temperature), corner $CORNER has $TEMP C" }
}

# value of an entry at a point, in ns, pF, pJ or pW; "" when missing
proc val {who e rc} {
    upvar #0 L_$who L
    set vals [dict get $e vals]
    if {![dict exists $vals $rc]} { return "" }
    return [expr {[dict get $vals $rc] * $L([dict get $e unit])}]
}
# index values of axis k of an entry in ns or pF (by the axis variable)
proc idxconv {who e k} {
    upvar #0 L_$who L
    set var [dict get $e var$k]
    set f [expr {[string match *capacitance* $var] ? $L(cap) : $L(time)}]
    set r {}
    foreach x [dict get $e idx$k] { lappend r [expr {$x * $f}] }
    return $r
}
# shape of a table: {nrows ncols}; rows run over index_1 of 2-D tables, columns over
# index_2 (or over index_1 of 1-D tables)
proc shape {e} {
    set n1 [llength [dict get $e idx1]]; set n2 [llength [dict get $e idx2]]
    if {[dict get $e tmpl] eq "scalar" && [string match *,* [lindex [dict keys [dict get $e vals]] 0]]} {
        # scalar attributes and ranges: one row as read
        return [list 1 [dict size [dict get $e vals]]]
    }
    if {$n2} { return [list $n1 $n2] }
    if {$n1} { return [list 1 $n1] }
    return {1 1}
}

# ---------------------------------------------------------------- limits
array set RULE {
    delay       {rel 0.10 {} {}}
    transition  {rel 0.10 {} {}}
    setup       {fac 1.5 0.040 0.020}
    hold        {fac 1.5 0.040 0.020}
    mpw         {fac 1.5 0.040 0.020}
    cap         {fac 1.5 {} {}}
    power_out   {fac 1.5 0.002 0.001}
    power_share {fac 1.10 {} {}}
    power_clk   {fac 1.5 0.002 0.001}
    power_data  {fac 1.5 0.002 0.001}
    leakage     {fac 1.5 {} {}}
    cellleak    {fac 1.5 {} {}}
}
set KINDS {delay transition setup hold mpw cap power_out power_share power_clk power_data leakage cellleak}
array set KTITLE {
    delay "delay (cell_rise, cell_fall)" transition "transition (rise, fall)"
    setup "setup (rise, fall constraint)" hold "hold (rise, fall constraint)"
    mpw "min_pulse_width (CLK)" cap "pin capacitance (CLK, D)"
    power_out "internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2"
    power_share "internal power, outputs: our tables of one event against each other (equal shares)"
    power_clk "internal power, CLK pin, by state" power_data "internal power, D pin, by state (the kit's states at the active clock level)"
    leakage "leakage, by state" cellleak "cell_leakage_power"
}
proc limtext {k} {
    lassign $::RULE($k) r lim fl ab
    set unit [expr {[string match power* $k] ? "fJ" : "ps"}]
    set sc 1000   ;# ns -> ps, pJ -> fJ
    if {$r eq "rel"} { return "within [expr {round($lim*100)}] %" }
    if {$k eq "power_share"} { return [format "within %g %% of each other (factor %g)" [expr {round(($lim - 1) * 100)}] $lim] }
    set s "factor $lim"
    if {$fl ne ""} { append s [format "; +-%g %s where the kit's value is within +-%g %s" [expr {$ab*$sc}] $unit [expr {$fl*$sc}] $unit] }
    return $s
}
# judge KIND OURS KIT -> {ratio usage floor}; ratio "" when undefined; usage > 1 is out
proc judge {k o q} {
    lassign $::RULE($k) r lim fl ab
    set ratio [expr {$q != 0 ? $o / double($q) : ""}]
    if {$fl ne "" && abs($q) < $fl} {
        return [list $ratio [expr {abs($o - $q) / $ab}] 1]
    }
    if {$q == 0} { return [list "" Inf 0] }
    if {$r eq "rel"} { return [list $ratio [expr {abs($o - $q) / abs($q) / $lim}] 0] }
    if {$ratio <= 0} { return [list $ratio Inf 0] }
    return [list $ratio [expr {abs(log($ratio)) / log($lim)}] 0]
}

# ---------------------------------------------------------------- the points run
# the keys of char/char.tcl -points, and the template axes each one selects from
set PKEYS {slews loads cslews mslews pslews}
array set TAXIS {
    TIMING_DELAY_7x7ds1,1 slews   TIMING_DELAY_7x7ds1,2 loads
    POWER_7x7ds1,1 slews          POWER_7x7ds1,2 loads
    CONSTRAINT_4x4,1 cslews       CONSTRAINT_4x4,2 cslews
    mpw_CONSTRAINT_4x4,1 mslews   passive_POWER_7x1ds1,1 pslews
}
set PSEL [dict create]   ;# key -> positions (a key not in it: every position)
if {[string trim $POINTS] ne "all"} {
    if {[catch {dict size $POINTS}] || ![dict size $POINTS]} { fatal "-points '$POINTS': neither all nor a dict of index positions" }
    dict for {pk pos} $POINTS {
        if {$pk ni $PKEYS} { fatal "-points: unknown key '$pk' ($PKEYS)" }
        if {![llength $pos]} { fatal "-points $pk: no positions" }
        foreach p $pos { if {![string is integer -strict $p] || $p < 1} { fatal "-points $pk: position '$p' is not a whole number of 1 or more" } }
        if {$pos ne [lsort -integer -unique $pos]} { fatal "-points $pk: positions '$pos' not ascending" }
        dict set PSEL $pk $pos
    }
}
# the kit template's index of axis AX in ns or pF (by the axis variable), "" when the kit
# has no such template
proc tmpl_index {tm ax} {
    upvar #0 L_kit L
    if {![info exists L(tmpl,$tm,index_$ax)] || ![info exists L(tmpl,$tm,variable_$ax)]} { return "" }
    set f [expr {[string match *capacitance* $L(tmpl,$tm,variable_$ax)] ? $L(cap) : $L(time)}]
    set d $L(tmpl,$tm,index_$ax); set r {}
    for {set i 1} {$i <= [dict size $d]} {incr i} {
        if {![dict exists $d $i]} { return "" }
        lappend r [expr {[dict get $d $i] * $f}]
    }
    return $r
}
# the positions that the points run selects on axis AX of template TM: a list, or an
# error text (starting with "!")
proc sel_positions {tm ax} {
    global TAXIS PSEL
    if {![info exists TAXIS($tm,$ax)]} { return "!template $tm is not one that char/char.tcl -points selects from" }
    set full [tmpl_index $tm $ax]
    if {![llength $full]} { return "!the kit's file has no template $tm with index_$ax" }
    set pk $TAXIS($tm,$ax)
    if {![dict exists $PSEL $pk]} {
        set r {}; for {set i 1} {$i <= [llength $full]} {incr i} { lappend r $i }; return $r
    }
    set pos [dict get $PSEL $pk]
    if {[lindex $pos end] > [llength $full]} { return "!-points $pk: position [lindex $pos end] of [llength $full] (template $tm, index_$ax)" }
    return $pos
}
# every position of the setting within the kit's templates (checked once, before any table)
foreach ta [lsort [array names TAXIS]] {
    lassign [split $ta ,] tm ax
    if {![llength [tmpl_index $tm $ax]]} continue
    set pos [sel_positions $tm $ax]
    if {[string match !* $pos]} { fatal [string range $pos 1 end] }
}
proc same_num {x y} { expr {abs($x - $y) <= 1e-6 * max(abs($x), abs($y), 1e-9)} }
proc same_index {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {![same_num $x $y]} { return 0 } }
    return 1
}
# points_check NAME O: every axis of our table O holds exactly the index values that the
# points run selects from the kit's template of the same name; returns, per axis, the
# kit template positions of our index values ({} for a missing axis), or "" (a problem)
proc points_check {name o} {
    global TAXIS
    set tm [dict get $o tmpl]
    set out {}
    foreach ax {1 2} {
        if {![llength [dict get $o idx$ax]]} { lappend out {}; continue }
        set pos [sel_positions $tm $ax]
        if {[string match !* $pos]} { problem "$name: [string range $pos 1 end]"; return "" }
        set full [tmpl_index $tm $ax]
        set want {}; foreach p $pos { lappend want [lindex $full [expr {$p - 1}]] }
        if {![same_index [idxconv ours $o $ax] $want]} {
            set pk $TAXIS($tm,$ax)
            problem "$name: index_$ax of ours is ([join [dict get $o idx$ax] {, }]); the points run ($pk [expr {[dict exists $::PSEL $pk] ? [dict get $::PSEL $pk] : "all"}]) select ([join $want {, }]) of the kit's template $tm (a result of other points?)"
            return ""
        }
        lappend out $pos
    }
    return $out
}
# idxmap NAME O Q AX: for each index value of ours on axis AX, its position (from 1) in the
# kit table's index; "" (a problem) when a value of ours is no index value of the kit's
proc idxmap {name o q ax} {
    set ki [idxconv kit $q $ax]; set oi [idxconv ours $o $ax]
    set m {}
    foreach x $oi xr [dict get $o idx$ax] {
        set p 0
        for {set j 0} {$j < [llength $ki]} {incr j} { if {[same_num $x [lindex $ki $j]]} { set p [expr {$j + 1}]; break } }
        if {!$p} { problem "$name: index_$ax value $xr of ours is not an index value of the kit's table ([join [dict get $q idx$ax] {, }])"; return "" }
        lappend m $p
    }
    if {$m ne [lsort -integer -unique $m]} { problem "$name: index_$ax of ours ([join [dict get $o idx$ax] {, }]) is not in the kit's order"; return "" }
    return $m
}

# ---------------------------------------------------------------- the kit's power basis
# slope of the kit's output-arc internal power from the least to the greatest load index,
# each table row, against 0.5*VDD^2
set slopes {}
foreach id [lsort [array names E_kit power|*]] {
    if {[kind_of $id] ne "power_out"} continue
    set e $E_kit($id)
    set lk [expr {[string match *capacitance* [dict get $e var2]] ? 2 : ([string match *capacitance* [dict get $e var1]] ? 1 : 0)}]
    if {!$lk} { problem "kit file: [ename $id] has no load axis"; continue }
    set loads [idxconv kit $e $lk]
    lassign [shape $e] nr nc
    set n [expr {$lk == 2 ? $nc : $nr}]
    set m [expr {$lk == 2 ? $nr : $nc}]
    if {$n < 2} { problem "kit file: [ename $id] has one load index"; continue }
    for {set a 1} {$a <= $m} {incr a} {
        set rc0 [expr {$lk == 2 ? "$a,1" : "1,$a"}]
        set rc1 [expr {$lk == 2 ? "$a,$n" : "$n,$a"}]
        set v0 [val kit $e $rc0]; set v1 [val kit $e $rc1]
        if {$v0 eq "" || $v1 eq ""} continue
        lappend slopes [expr {($v1 - $v0) / ([lindex $loads end] - [lindex $loads 0]) / (0.5 * $VDD * $VDD)}]
    }
}
if {![llength $slopes]} {
    problem "kit file: no output-arc internal power from $CLKP to measure its load convention"
} else {
    set slopes [lsort -real $slopes]
    set smin [lindex $slopes 0]; set smax [lindex $slopes end]
    puts [format "C13 %s kit power basis: output internal power grows by (%.3f .. %.3f) x 0.5*C*VDD^2 from the least to the greatest load (%d table rows)" $CORNER $smin $smax [llength $slopes]]
    if {$smin < 0.95 || $smax > 1.05} {
        problem [format "kit file: output internal power grows by %.3f .. %.3f x 0.5*C*VDD^2 from the least to the greatest load, not 1 +- 5 %%: the compared basis does not hold" $smin $smax]
    }
}

# ---------------------------------------------------------------- comparison
# results: per kind a list of {name desc ours kit ratio usage floor}; NSUB(kind) the kit's
# points that ours has not (not characterised, subset)
foreach k $KINDS { set RES($k) {}; set NSUB($k) 0 }
set NOTCMP {}    ;# kit entries not compared by the project's stated convention: {entry reason}
proc record {k name desc o q} {
    lassign [judge $k $o $q] ratio usage floor
    lappend ::RES($k) [list $name $desc $o $q $ratio $usage $floor]
    if {$usage > 1} {
        set rt [expr {$ratio eq "" ? "no ratio" : [format "ratio %.4g" $ratio]}]
        set lab [expr {$k eq "power_share" ? {ours %.6g against ours %.6g} : {ours %.6g kit %.6g}}]
        set msg [format "%s%s $lab (%s; %s)" $name [expr {$desc ne "" ? " ($desc)" : ""}] $o $q $rt [limtext $k]]
        lappend ::outs [format "%s %s" $name $rt]
        puts "  out of limit: $msg"
    }
}
# a point's description from an entry's axes and positions (from 1) on them
proc pdesc {e r c} {
    set s {}
    set v1 [dict get $e var1]; set v2 [dict get $e var2]
    set i1 [dict get $e idx1]; set i2 [dict get $e idx2]
    if {[llength $i2]} {
        lappend s "$v1 [lindex $i1 [expr {$r-1}]]" "$v2 [lindex $i2 [expr {$c-1}]]"
    } elseif {[llength $i1]} {
        lappend s "$v1 [lindex $i1 [expr {$c-1}]]"
    }
    return [join $s ", "]
}
proc ptag {e r c} {
    if {[llength [dict get $e idx2]]} { return "\[$r\]\[$c\]" }
    lassign [shape $e] nr nc
    if {$nr == 1 && $nc == 1} { return "" }
    return "\[$c\]"
}
proc is_scalar {e} { expr {[dict get $e tmpl] eq "scalar" && [shape $e] eq {1 1}} }
# the points of our table O compared with the kit's table Q: a list of
# {rc_ours rc_kit tag desc}, named and described by the kit's position; "" (a problem)
# when the tables do not meet. NSUBVAR counts the kit's points that ours has not.
proc cmp_points {name o q nsubvar} {
    upvar $nsubvar nsub
    set oscalar [is_scalar $o]; set qscalar [is_scalar $q]
    set pts {}
    if {$oscalar} {
        # a scalar of ours: at every point of the kit's table
        lassign [shape $q] nr nc
        for {set r 1} {$r <= $nr} {incr r} { for {set c 1} {$c <= $nc} {incr c} {
            lappend pts [list 1,1 $r,$c [ptag $q $r $c] [pdesc $q $r $c]]
        } }
        return $pts
    }
    if {![llength [dict get $o idx1]] && ![llength [dict get $o idx2]]} {
        # attributes read as one row (a capacitance range): no index, the same shape
        if {[llength [dict get $q idx1]] || [shape $q] ne [shape $o]} { problem "$name: [shape $o] value(s) without an index in ours, [shape $q] in the kit's"; return "" }
        lassign [shape $o] nr nc
        for {set c 1} {$c <= $nc} {incr c} { lappend pts [list 1,$c 1,$c "\[$c\]" ""] }
        return $pts
    }
    # the kit's index values of ours (when the kit's is a table), and the points setting:
    # both are checked, so that each fault is named
    set one [expr {![llength [dict get $o idx2]]}]
    set mapped 1
    if {!$qscalar} {
        foreach ax {1 2} {
            if {[dict get $o var$ax] ne [dict get $q var$ax]} {
                problem "$name: axis $ax is '[dict get $o var$ax]' in ours, '[dict get $q var$ax]' in the kit's"; return ""
            }
        }
        set m1 [idxmap $name $o $q 1]
        set m2 {}
        if {!$one} { set m2 [idxmap $name $o $q 2] }
        if {$m1 eq "" || (!$one && $m2 eq "")} { set mapped 0 }
    }
    set tp [points_check $name $o]
    if {$tp eq "" || !$mapped} { return "" }
    lassign [shape $o] nr nc
    if {[llength [dict get $o idx1]] && [llength [lindex $tp 0]] != ($one ? $nc : $nr)} { problem "$name: [expr {$one ? $nc : $nr}] value(s) a row or column for [llength [lindex $tp 0]] index_1 value(s) in ours"; return "" }
    if {!$one && [llength [lindex $tp 1]] != $nc} { problem "$name: $nc value(s) a row for [llength [lindex $tp 1]] index_2 value(s) in ours"; return "" }
    if {$qscalar} {
        # a kit scalar holds at every point of ours; named by the kit template's positions
        set m1 [lindex $tp 0]; set m2 [lindex $tp 1]
        set full 1
        foreach ax {1 2} { if {[llength [dict get $o idx$ax]]} { set full [expr {$full * [llength [tmpl_index [dict get $o tmpl] $ax]]}] } }
        incr nsub [expr {$full - $nr * $nc}]
        for {set r 1} {$r <= $nr} {incr r} { for {set c 1} {$c <= $nc} {incr c} {
            if {$one} { set tag [expr {$nc > 1 || $full > 1 ? "\[[lindex $m1 [expr {$c-1}]]\]" : ""}] } else { set tag "\[[lindex $m1 [expr {$r-1}]]\]\[[lindex $m2 [expr {$c-1}]]\]" }
            lappend pts [list $r,$c 1,1 $tag [pdesc $o $r $c]]
        } }
        return $pts
    }
    lassign [shape $q] qr qc
    incr nsub [expr {$qr * $qc - $nr * $nc}]
    for {set r 1} {$r <= $nr} {incr r} { for {set c 1} {$c <= $nc} {incr c} {
        if {$one} { set kr 1; set kc [lindex $m1 [expr {$c-1}]] } else { set kr [lindex $m1 [expr {$r-1}]]; set kc [lindex $m2 [expr {$c-1}]] }
        lappend pts [list $r,$c $kr,$kc [ptag $q $kr $kc] [pdesc $q $kr $kc]]
    } }
    return $pts
}
# values of ours beyond its own index (a table of ours with more values than index values)
proc extra_points {name o} {
    if {[is_scalar $o]} return
    lassign [shape $o] nr nc
    dict for {rc v} [dict get $o vals] {
        lassign [split $rc ,] r c
        if {$r > $nr || $c > $nc} { problem "$name: ours has a value \[$r\]\[$c\] beyond its index" }
    }
}
# compare entry O (ours) with kit entry Q at the points of ours
proc cmp_entry {k name o q} {
    set pts [cmp_points $name $o $q ::NSUB($k)]
    if {$pts eq ""} return
    foreach p $pts {
        lassign $p orc krc tag desc
        set nm "$name$tag"
        set kv [val kit $q $krc]
        set ov [val ours $o $orc]
        if {$kv eq ""} { problem "$nm: no kit value"; continue }
        if {$ov eq ""} { problem "$nm: missing in ours"; continue }
        record $k $nm $desc $ov $kv
    }
    extra_points $name $o
}

# scope of each file: compared entries by base ID
foreach who {ours kit} {
    upvar #0 E_$who E
    set SCOPE($who) {}
    set OUTSCOPE($who) 0
    set SUMMARY($who) 0
    foreach id [lsort [array names E]] {
        set k [kind_of $id]
        if {$k eq ""} { incr OUTSCOPE($who); continue }
        set wh [when_of $id]
        # an input pin's internal power without "when" summarises its states: not compared
        if {$k in {power_clk power_data} && $wh eq ""} { incr SUMMARY($who); continue }
        if {$wh ne ""} {
            if {[catch {parse_when $wh} wd]} { problem "$who file: state \"$wh\" of [ename $id] not read: $wd"; continue }
            if {![consistent $wd $TIES]} { incr OUTSCOPE($who); continue }
        }
        dict lappend SCOPE($who) [base_of $id] $id
    }
}
# the clock's active level: the level after the edge that captures (rise: high)
set ACTIVE [expr {$EDGE eq "rise" ? 1 : ($EDGE eq "fall" ? 0 : "")}]
if {$ACTIVE eq ""} { problem "cell data file: edge '$EDGE' is neither rise nor fall (the data pin's states need the clock's active level)" }
set bases [lsort -unique [concat [dict keys $SCOPE(ours)] [dict keys $SCOPE(kit)]]]
set POUT_IDS {}    ;# output internal power entries in scope, either file
set POUT_USED {}   ;# those the event comparison read
foreach b $bases {
    set oids [expr {[dict exists $SCOPE(ours) $b] ? [dict get $SCOPE(ours) $b] : {}}]
    set kids [expr {[dict exists $SCOPE(kit) $b] ? [dict get $SCOPE(kit) $b] : {}}]
    set k [kind_of [lindex [concat $oids $kids] 0]]
    # output internal power: per event, below (every entry of the kind is accounted for there)
    if {$k eq "power_out"} { foreach id [concat $oids $kids] { lappend POUT_IDS $id }; continue }
    set ostates {}; set odef ""
    foreach id $oids { if {[when_of $id] eq ""} { set odef $id } else { lappend ostates $id } }
    set kstates {}; set kdef ""
    foreach id $kids {
        if {[when_of $id] eq ""} { set kdef $id; continue }
        # the data pin's kit states with the clock at its inactive level: no counterpart in
        # the project's files (they hold the active phase's D energies only)
        if {$k eq "power_data" && $ACTIVE ne ""} {
            set kd [parse_when [when_of $id]]
            if {[dict exists $kd $CLKP] && [dict get $kd $CLKP] != $ACTIVE} {
                lappend NOTCMP [list [ename $id] "the kit's $DATAP energy with $CLKP [expr {$ACTIVE ? "low" : "high"}] (the inactive clock phase); the project's Liberty files hold the $DATAP energies of the active clock phase only, as their header states"]
                continue
            }
        }
        lappend kstates $id
    }
    if {![llength $ostates] && ![llength $kstates]} {
        # an entry without states
        if {$odef eq "" && $kdef eq ""} continue
        if {$odef eq ""} { problem "missing in ours: [ename $kdef]"; continue }
        if {$kdef eq ""} { problem "ours has, the kit's file lacks: [ename $odef]"; continue }
        cmp_entry $k [ename $odef] $E_ours($odef) $E_kit($kdef)
        continue
    }
    # entries with states: map each of ours onto the kit states it does not contradict
    set used {}
    foreach oid $ostates {
        set od [dict merge [parse_when [when_of $oid]] $TIES]
        set hits {}
        foreach kid $kstates {
            if {[consistent $od [parse_when [when_of $kid]]]} { lappend hits $kid }
        }
        if {![llength $hits]} { problem "ours has, the kit's file lacks: [ename $oid] (no kit state agrees)"; continue }
        foreach kid $hits {
            lappend used $kid
            cmp_entry $k [ename $oid [when_of $kid]] $E_ours($oid) $E_kit($kid)
        }
    }
    foreach kid $kstates {
        if {$kid ni $used} { problem "missing in ours: [ename $kid] (no state of ours agrees)" }
    }
    if {$kdef ne "" || $odef ne ""} {
        # an entry without "when" beside the states: compared as it is
        if {$odef eq ""} { problem "missing in ours: [ename $kdef]"; continue }
        if {$kdef eq ""} { problem "ours has, the kit's file lacks: [ename $odef]"; continue }
        cmp_entry $k [ename $odef] $E_ours($odef) $E_kit($kdef)
    }
}

# ---------------------------------------------------------------- output internal power, per event
# An event: a clock edge that captures a new value, the state variable (the first of the
# cell data's ff, e.g. IQ) rising or falling; an output of that function moves with it, one
# of the second (IQN) against it. At each point of ours: the sum of our tables of the event
# against each output's kit table less 0.5*C*VDD^2, after the two conditions of the basis
# (the header): the kit's tables of the event agree within 10 % (else a problem), and ours
# do (entry kind power_share).
set KAGREE {}    ;# the greatest kit ratio of one event's tables, with its point
set FF [expr {[dict exists $cellcfg ff] ? [dict get $cellcfg ff] : {}}]
proc out_dir {o ev} {
    global OUTF FF
    set f [dict get $OUTF $o]
    if {$f eq [lindex $FF 0]} { return $ev }
    if {$f eq [lindex $FF 1]} { return [expr {$ev eq "rise" ? "fall" : "rise"}] }
    return ""
}
# the kit's value of entry Q at the kit point KRC less 0.5*C*VDD^2 (C its load index)
proc kit_event_val {q krc} {
    global VDD
    set v [val kit $q $krc]
    if {$v eq ""} { return "" }
    set lk [expr {[string match *capacitance* [dict get $q var2]] ? 2 : ([string match *capacitance* [dict get $q var1]] ? 1 : 0)}]
    if {!$lk} { return "" }
    lassign [split $krc ,] r c
    set C [lindex [idxconv kit $q $lk] [expr {($lk == 2 ? $c : $r) - 1}]]
    return [expr {$v - 0.5 * $C * $VDD * $VDD}]
}
if {[llength $FF] != 2} {
    problem "cell data file: no ff {state inverted-state} to tell the outputs' directions in an event"
} else {
    foreach ev {rise fall} {
        set parts {}
        set ok 1
        foreach o $OUTP {
            set d [out_dir $o $ev]
            if {$d eq ""} { problem "output $o: function '[dict get $OUTF $o]' is neither [lindex $FF 0] nor [lindex $FF 1] (the event of its internal power is unknown)"; set ok 0; continue }
            set id "power|$o|$CLKP||${d}_power"
            if {![info exists E_ours($id)]} { problem "missing in ours: [ename $id]"; set ok 0 }
            if {![info exists E_kit($id)]} { problem "ours has, the kit's file lacks: [ename $id]"; set ok 0 }
            lappend parts [list $o $id]
            lappend POUT_USED $id
        }
        if {!$ok || ![llength $parts]} continue
        set evname [join [lmap p $parts { set o [lindex $p 0]; string cat $o " " [out_dir $o $ev] }] ", "]
        set sumname [join [lmap p $parts { string cat [lindex $p 0] " " [out_dir [lindex $p 0] $ev] _power }] " + "]
        # our points: the first output's table; every table of ours of the event has the same index
        lassign [lindex $parts 0] o0 id0
        set e0 $E_ours($id0)
        if {[is_scalar $e0]} { problem "[ename $id0]: a scalar in ours, a table is needed"; continue }
        foreach p [lrange $parts 1 end] {
            set e $E_ours([lindex $p 1])
            if {[is_scalar $e] || ![same_index [idxconv ours $e 1] [idxconv ours $e0 1]] || ![same_index [idxconv ours $e 2] [idxconv ours $e0 2]]} {
                problem "[ename [lindex $p 1]]: its index differs from that of [ename $id0] in ours (the event's tables are summed point by point)"; set ok 0
            }
        }
        if {!$ok} continue
        # each output's points against its own kit table
        set PTS {}
        foreach p $parts {
            lassign $p o id
            set nsub 0
            set pts [cmp_points [ename $id] $E_ours($id) $E_kit($id) nsub]
            if {$pts eq ""} { set ok 0; break }
            if {[is_scalar $E_kit($id)]} { problem "[ename $id]: a scalar in the kit's file, a table is needed"; set ok 0; break }
            incr NSUB(power_out) $nsub
            if {$o eq $o0} { incr NSUB(power_share) $nsub }
            dict set PTS $o $pts
            extra_points [ename $id] $E_ours($id)
        }
        if {!$ok} continue
        set npts [llength [dict get $PTS $o0]]
        for {set i 0} {$i < $npts} {incr i} {
            # ours at the point: each output's share, and their sum
            set sum 0; set vs {}; set miss 0
            foreach p $parts {
                lassign $p o id
                lassign [lindex [dict get $PTS $o] $i] orc krc tag desc
                set v [val ours $E_ours($id) $orc]
                if {$v eq ""} { problem "[ename $id]$tag: missing in ours"; set miss 1; continue }
                lappend vs $v; set sum [expr {$sum + $v}]
            }
            if {$miss} continue
            # the kit's tables of the event at the point (less 0.5*C*VDD^2)
            set kvs {}
            foreach p $parts {
                lassign $p o id
                lassign [lindex [dict get $PTS $o] $i] orc krc tag desc
                set kv [kit_event_val $E_kit($id) $krc]
                if {$kv eq ""} { problem "[ename $id]$tag: no kit value"; set miss 1; continue }
                lappend kvs $kv
            }
            if {$miss} continue
            # condition 1: the kit's tables of the event agree within 10 %
            lassign [lindex [dict get $PTS $o0] $i] - krc0 tag0 desc0
            set kmin [tcl::mathfunc::min {*}$kvs]; set kmax [tcl::mathfunc::max {*}$kvs]
            set tabs [join [lmap p $parts { string cat [ename [lindex $p 1]] [lindex [lindex [dict get $PTS [lindex $p 0]] $i] 2] }] " and "]
            if {$kmin <= 0} {
                problem [format "kit file: %s (%s) are not all above 0.5*C*VDD^2 (%s fJ): the event basis does not hold" $tabs $desc0 [join [lmap x $kvs {format %.4g [expr {$x * 1000}]}] ", "]]
                continue
            }
            set kr [expr {$kmax / $kmin}]
            if {$KAGREE eq "" || $kr > [lindex $KAGREE 0]} { set KAGREE [list $kr "$tabs ($desc0)"] }
            if {$kr > 1.10} {
                problem [format "kit file: %s (%s) disagree: %s fJ less 0.5*C*VDD^2, ratio %.4g (more than 10 %%): the kit's tables do not each hold the whole event, the event basis does not hold" $tabs $desc0 [join [lmap x $kvs {format %.4g [expr {$x * 1000}]}] ", "] $kr]
                continue
            }
            # condition 2: our tables of the event agree within 10 % (equal shares)
            set v0 [lindex $vs 0]
            foreach p [lrange $parts 1 end] v [lrange $vs 1 end] {
                lassign [lindex [dict get $PTS [lindex $p 0]] $i] - - tag
                record power_share "[ename $id0]$tag0 / [ename [lindex $p 1]]$tag" "$desc0; ours' shares of the event $evname" $v0 $v
            }
            # the comparison: our sum against each kit table
            foreach p $parts kv $kvs {
                lassign $p o id
                lassign [lindex [dict get $PTS $o] $i] - - tag desc
                record power_out "[ename $id]$tag" "$desc; ours $sumname" $sum $kv
            }
        }
    }
}
foreach id [lsort -unique $POUT_IDS] {
    if {$id ni $POUT_USED} { problem "not compared: [ename $id] (the event comparison reads the rise_power and fall_power of each output from $CLKP, without \"when\")" }
}
if {$KAGREE ne ""} {
    puts [format "C13 %s kit power basis: the kit's output tables of one event agree within %.1f %% (greatest ratio %.4g: %s), less 0.5*C*VDD^2; 10 %% at most" $CORNER [expr {([lindex $KAGREE 0] - 1) * 100}] [lindex $KAGREE 0] [lindex $KAGREE 1]]
}

# ---------------------------------------------------------------- summary
proc f3 {x} { if {$x eq ""} { return - }; return [format %.3f $x] }
# the points run, and the index values of ours (from the kit's templates)
if {![dict size $PSEL]} { set ptxt "all (every kit index point)" } else {
    set ptxt "subset [join [lmap pk $PKEYS { expr {[dict exists $PSEL $pk] ? "$pk {[dict get $PSEL $pk]}" : "$pk all"} }] {, }]"
}
set vtxt {}
foreach {tm ax} {TIMING_DELAY_7x7ds1 1 TIMING_DELAY_7x7ds1 2 CONSTRAINT_4x4 1 mpw_CONSTRAINT_4x4 1 passive_POWER_7x1ds1 1} {
    set pos [sel_positions $tm $ax]
    if {[string match !* $pos]} { problem "points: [string range $pos 1 end]"; continue }
    set full [tmpl_index $tm $ax]
    lappend vtxt "$TAXIS($tm,$ax) ([join [lmap p $pos {lindex $full [expr {$p - 1}]}] {, }]) of [llength $full]"
}
puts "C13 $CORNER points: $ptxt; index values [join $vtxt {; }]"
puts "C13 $CORNER points setting: [regsub -all {\s+} [string trim $POINTS] { }]"
set md {}
lappend md "| entry kind | limit | points compared | of these under the floor | kit points not characterised (subset) | least ours/kit | greatest ours/kit | worst point: ours, kit (ns, pF, pJ, pW) | verdict |"
lappend md "|---|---|---|---|---|---|---|---|---|"
foreach k $KINDS {
    set n [llength $RES($k)]
    if {!$n} {
        puts "C13 $CORNER $k: no points compared; $NSUB($k) kit points not characterised (subset)"
        problem "$KTITLE($k): no points compared"
        lappend md "| $KTITLE($k) | [limtext $k] | 0 | | $NSUB($k) | | | | FAIL |"
        continue
    }
    set lo ""; set hi ""; set nf 0; set nout 0; set worst ""; set wu -1
    foreach p $RES($k) {
        lassign $p name desc o q ratio usage floor
        if {$floor} { incr nf } elseif {$ratio ne ""} {
            if {$lo eq "" || $ratio < $lo} { set lo $ratio }
            if {$hi eq "" || $ratio > $hi} { set hi $ratio }
        }
        if {$usage > 1} { incr nout }
        if {$usage > $wu} { set wu $usage; set worst $p }
    }
    lassign $worst wname wdesc wo wq wr wuse wfl
    set wrt [expr {$wr eq "" ? "no ratio" : [format "ratio %.4g" $wr]}]
    set range [expr {$lo eq "" ? "no ratio" : [format "%.4g .. %.4g" $lo $hi]}]
    set v [expr {$nout ? "FAIL ($nout out)" : "PASS"}]
    set lab [expr {$k eq "power_share" ? {ours/ours %s; worst %s%s ours %.6g against ours %.6g} : {ours/kit %s; worst %s%s ours %.6g kit %.6g}}]
    puts [format "C13 %s %s: %d points (%d under the floor), %d kit points not characterised (subset), $lab %s, %.2f of the limit (%s): %s" \
        $CORNER $k $n $nf $NSUB($k) $range $wname [expr {$wdesc ne "" ? " ($wdesc)" : ""}] $wo $wq $wrt $wuse [limtext $k] $v]
    lappend md [format "| %s | %s | %d | %d | %d | %s | %s | %s: %.4g, %.4g (%s) | %s |" \
        $KTITLE($k) [limtext $k] $n $nf $NSUB($k) [f3 $lo] [f3 $hi] "$wname[expr {$wdesc ne "" ? " ($wdesc)" : ""}]" $wo $wq $wrt $v]
}
foreach x $NOTCMP {
    lassign $x ent why
    puts "  not compared: $ent: $why"
}
puts "C13 $CORNER not compared: [llength $NOTCMP] kit entries by the project's stated convention (listed above); $OUTSCOPE(kit) entries of the kit's file and $OUTSCOPE(ours) of ours (pins tied by the cell data and their arcs, states that contradict the ties, kinds outside C13); input-pin internal power without \"when\": $SUMMARY(kit) tables of the kit's file, $SUMMARY(ours) of ours"
if {$mdfile ne ""} {
    set fh [open $mdfile w]
    puts $fh [join $md \n]
    close $fh
}
verdict_exit
