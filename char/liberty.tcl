#!/usr/bin/env tclsh
# DITAP Liberty writer: one library file for one corner of the DITAP specification, §2,
# from the results of char/char.tcl and the kit's sg13g2_stdcell Liberty of the same
# corner (units, thresholds, nom_* values, operating conditions and the table templates
# with their index values are read from it).
#
#   tclsh char/liberty.tcl -corner tt -resdir build/char/pex -cells "dfpt_tspc_1"
#                          -kitdir $PDK_ROOT/ihp-sg13g2 -out build/lib/X.lib
#                          [-lefdir build | -lef FILE] [-cfg FILE] [-name LIBNAME]
#
# Area: SIZE of the cell's MACRO in build/<cell>/<cell>.lef (-lefdir) or in one LEF file
# (-lef); no LEF, no Liberty. Cell data: cells/<cell>/char.tcl, or -cfg for a single cell.
# Choices written here (each is one procedure of char/lib/util.tcl, tested on unequal
# inputs in both orders by tests/t/30_char_reduce.sh):
#  - rise_capacitance / fall_capacitance: the greatest over the measured states,
#    *_capacitance_range (least, greatest); capacitance: the greater of the two;
#  - output min_capacitance / max_capacitance: the least / greatest load index;
#  - cell_leakage_power: the mean of the states.

set here [file dirname [file normalize [info script]]]
source [file join $here lib util.tcl]
source [file join $here lib kitlib.tcl]

proc usage {} { puts stderr "usage: liberty.tcl -corner C -resdir D -cells {..} -kitdir D -out F \[-lefdir D | -lef F\] \[-cfg F\] \[-name L\]"; exit 2 }
if {[llength $argv] % 2} usage
array set opt {-lefdir {} -lef {} -cfg {} -name {}}
array set opt $argv
foreach k {-corner -resdir -cells -kitdir -out} { if {![info exists opt($k)]} usage }
if {$opt(-lefdir) eq "" && $opt(-lef) eq ""} usage

proc die {msg} { puts stderr "ERROR: $msg"; exit 1 }

set corners [::ditap::kitlib::corners [file join $here corners.txt]]
if {![dict exists $corners $opt(-corner)]} { die "unknown corner $opt(-corner)" }
set c [dict get $corners $opt(-corner)]
set kitlib [dict get $c kitlib]
set hdr [::ditap::kitlib::header [file join $opt(-kitdir) libs.ref sg13g2_stdcell lib $kitlib.lib]]
set A [dict get $hdr attrs]
set O [dict get $hdr opcond]
set TP [dict get $hdr templates]
if {![string match "sg13g2_stdcell_*" $kitlib]} { die "kit Liberty name $kitlib" }
set libname [expr {$opt(-name) ne "" ? $opt(-name) : "ditap_[string range $kitlib [string length sg13g2_stdcell_] end]"}]

# The benches measure with these thresholds and units; a kit file that says otherwise stops
# the writer (the numbers would be wrong, not just labelled differently).
set expect {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1
    time_unit {"1ns"} voltage_unit {"1V"} leakage_power_unit {"1pW"} capacitive_load_unit {(1,pf)}
}
dict for {k v} $expect {
    if {![dict exists $A $k]} { die "$kitlib: no $k" }
    set have [string map {" " ""} [dict get $A $k]]
    if {$have ne $v} { die "$kitlib: $k is $have, the benches measure with $v" }
}
if {abs([dict get $O voltage] - [dict get $c vdd]) > 1e-9 || abs([dict get $O temperature] - [dict get $c temp]) > 1e-9} {
    die "$kitlib operating conditions ([dict get $O voltage] V, [dict get $O temperature] C) differ from the corner table ([dict get $c vdd] V, [dict get $c temp] C)"
}

proc readres {file} {
    if {![file readable $file]} { die "no characterisation results $file" }
    set f [open $file r]; set text [read $f]; close $f
    set d [dict create]
    foreach l [split $text \n] {
        if {[string trim $l] eq "" || [string index [string trim $l] 0] eq "#"} continue
        if {[catch {llength $l} n] || $n != 2} { die "$file: unparsed line '[string range $l 0 80]'" }
        dict set d [lindex $l 0] [lindex $l 1]
    }
    foreach k {corner cell kind grid leakage cell_leakage arc clk_power clk_cap d_power d_cap setup hold mpw clk_max_transition d_max_transition} {
        if {![dict exists $d $k]} { die "$file: no '$k'" }
    }
    return $d
}

proc lefsize {file cell} {
    if {![file readable $file]} { die "no LEF $file: the area is read from its SIZE (make lef CELL=$cell)" }
    set f [open $file r]; set text [read $f]; close $f
    # the MACRO's own text (a regexp over a whole library LEF with a lazy .* is slow in Tcl)
    if {![regexp -indices -line "^\\s*MACRO\\s+$cell\\s*\$" $text m]} { die "$file: no MACRO $cell" }
    set rest [string range $text [lindex $m 1] end]
    set e [string first "\nEND $cell" $rest]
    if {$e < 0} { die "$file: no END $cell" }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $rest 0 $e] -> w h]} { die "$file: no SIZE for MACRO $cell" }
    foreach x [list $w $h] { if {![string is double -strict $x] || $x <= 0} { die "$file: SIZE $w BY $h" } }
    return [list $w $h]
}

proc fmt {x} {
    if {![string is double -strict $x]} { die "not a number: '$x'" }
    return [format %.6g $x]
}
proc q {s} { return "\"$s\"" }
proc idx {l} { set o {}; foreach x $l { lappend o [fmt $x] }; return "([q [join $o {, }]])" }
# "when" text of a state: dict pin -> 0|1
proc when {st} {
    set o {}
    dict for {p v} $st { lappend o [expr {$v ? $p : "!$p"}] }
    return [join $o "&"]
}
# Capacitance lines of an input pin from its rise and fall ranges {least greatest}: each
# range least first, the pin's rise/fall capacitance its greatest, the pin capacitance the
# greater of the two greatest.
proc pin_caps {rr fr} {
    set g ::ditap::util::greatest; set l ::ditap::util::least
    set out "      capacitance : [fmt [$g [list [$g $rr] [$g $fr]]]];\n"
    append out "      rise_capacitance : [fmt [$g $rr]];\n"
    append out "      rise_capacitance_range ([fmt [$l $rr]], [fmt [$g $rr]]);\n"
    append out "      fall_capacitance : [fmt [$g $fr]];\n"
    append out "      fall_capacitance_range ([fmt [$l $fr]], [fmt [$g $fr]]);\n"
    return $out
}
# table text: name template rows (list of rows) with index lists; i2 "" for one index
proc table {ind name tmpl i1 i2 rows} {
    set s "$ind$name ($tmpl) \{\n"
    append s "$ind  index_1 [idx $i1];\n"
    if {$i2 ne ""} { append s "$ind  index_2 [idx $i2];\n" }
    set rs {}
    foreach r $rows {
        if {[llength $r] != ($i2 eq "" ? [llength $i1] : [llength $i2])} { die "$name: a row of [llength $r] values for [expr {$i2 eq "" ? [llength $i1] : [llength $i2]}] index values" }
        set fr {}
        foreach x $r { lappend fr [fmt $x] }
        lappend rs "$ind    [q [join $fr {, }]]"
    }
    if {[llength $rows] != ($i2 eq "" ? 1 : [llength $i1])} { die "$name: [llength $rows] rows" }
    append s "$ind  values ( \\\n[join $rs ", \\\n"] \\\n$ind  );\n"
    append s "$ind\}\n"
    return $s
}
# ---- templates: the kit's names and index values ----
set TMPL {
    TIMING_DELAY_7x7ds1  {lu_table_template  input_net_transition total_output_net_capacitance}
    POWER_7x7ds1         {power_lut_template input_transition_time total_output_net_capacitance}
    CONSTRAINT_4x4       {lu_table_template  constrained_pin_transition related_pin_transition}
    mpw_CONSTRAINT_4x4   {lu_table_template  constrained_pin_transition {}}
    passive_POWER_7x1ds1 {power_lut_template input_transition_time {}}
}
dict for {t v} $TMPL {
    if {![dict exists $TP $t index_1]} { die "$kitlib: no template $t" }
    lassign $v kind v1 v2
    if {[dict get $TP $t kind] ne $kind || [dict get $TP $t variable_1] ne $v1 || ($v2 ne "" && [dict get $TP $t variable_2] ne $v2)} {
        die "$kitlib: template $t is not a $kind of $v1 $v2"
    }
}
set I1 [dict get $TP TIMING_DELAY_7x7ds1 index_1]; set I2 [dict get $TP TIMING_DELAY_7x7ds1 index_2]
if {[dict get $TP POWER_7x7ds1 index_1] ne $I1 || [dict get $TP POWER_7x7ds1 index_2] ne $I2} { die "$kitlib: POWER_7x7ds1 and TIMING_DELAY_7x7ds1 differ in their indices" }
set CI [dict get $TP CONSTRAINT_4x4 index_1]
set MI [dict get $TP mpw_CONSTRAINT_4x4 index_1]
set PI [dict get $TP passive_POWER_7x1ds1 index_1]
set TI1 $I1; set TI2 $I2; set TCI $CI; set TMI $MI; set TPI $PI

set cells $opt(-cells)
if {![llength $cells]} { die "no cells" }
if {$opt(-cfg) ne "" && [llength $cells] != 1} { die "-cfg is for one cell" }

set out {}
set H {/* DITAP library @LIB@, written by char/liberty.tcl from ngspice runs of char/char.tcl
   (models cornerMOSlv.lib @SEC@, @VDD@ V, @T@ C, .option reltol=1e-4
   trtol=1 method=gear, largest time step 50 ps, one thread). Units, thresholds, operating
   conditions and table templates (names and index values) as in the kit's @KIT@.
   Regenerate with make char-build; do not edit.
   How each entry was measured (char/kinds/flop.tcl):
   - delay: clock 50 % to output 50 %; transition: 20-80 %; input slews are 20-80 % times of
     rail-to-rail ramps (slew/0.6 from rail to rail).
   - output tables: at each (clock slew, load) the worst (greatest) delay, transition and
     internal energy over the data histories of a 14-edge sequence: each change of the
     captured value arrives in the phase after the previous active edge or in the phase
     before the edge, after a cycle that also changed the output or one that did not (four
     histories per output direction); D slew 0.100 ns; each clock phase flat for
     max(2 ns, 80 ns/pF x load). Other outputs of the cell carry the least load index.
     Rows at clock slews above the CLK max_transition (the clock slew limit) are measured
     over the histories that still capture right; no timing tool reads them below the limit.
   - internal power and the output load: internal energy = VDD supply energy of the event
     window (from the clock ramp to the middle of the next flat part) less the mean leakage
     over the window, less C_load x VDD^2 for every output that rises in the event, shared
     equally among the outputs that switch. A timing tool adds 0.5 x C x VDD^2 per output
     transition, so a rise and a fall together give the supply energy of both events.
   - clock pin internal power: per state (D and outputs at the edge) on edges that move no
     output, the greatest over the sequence; 0 for a state whose edge moves the output (that
     energy is in the output's internal power).
   - D pin internal power: per state of the outputs, a D change in the phase after the
     active clock edge, where D driven by a flop of the same clock changes (window: the D
     ramp to 1 ns after it), the greater of two histories: after an active edge that
     changed the outputs and after one that captured the value they held. A D change in
     the other phase draws more (its first stage switches at the D change instead of at
     the next clock edge); those energies are in the results file of char/char.tcl, not
     here.
   - the input pins have no internal_power group without "when": the states of each pin
     cover every case, and OpenSTA 3.1.0 adds a group without "when" to the state groups
     (weight 1), which would count the pin's energy twice.
   - pin capacitance: charge from the pin's source from the start of its ramp to 1 ns after
     its end, / VDD, at slew 0.100 ns and load 0.010 pF (the DITAP specification, §12), per
     state; rise/fall_capacitance the greatest state, ranges (least, greatest), capacitance
     the greater of rise and fall.
   - setup and hold: 13-step bisection of the D-to-clock 50 % skew between -ref and +ref
     (ref = 1 ns + half of both ramps, whose delays are the reference); a step passes when
     every output crosses VDD/2 towards the captured value with a delay at most 1.10 x the
     reference delay and stays on that side until 0.5 ns after the ramp of the clock edge
     that ends the phase after the judged edge; that phase lasts 5.0 ns (half of the §12
     ref_clk period, the slowest clock of the specification); load 0.010 pF. The value is
     the passing end of the final interval.
   - min_pulse_width: the least width (50 % to 50 %) of the pulse, at whose edges captures of
     1 and of 0 pass as setup and hold do (the phase after the judged edge: 5.0 ns);
     12-step bisection between the triangular pulse (width = slew/0.6) and 5 ns + slew/0.6;
     a triangular pulse that passes gives its width.
   - CLK max_transition: the lesser of 0.95 x the clock slew limit (a guard: another data
     history may fail slightly below the limit this sequence finds) and the greatest table
     slew. The limit: the greatest clock slew (10-step bisection of log(slew) between the
     least index and 20 ns) at which the history sequence (D moving in either clock phase,
     least load index) captures every value right at VDD/2 and holds it to the next active
     edge, with no other output crossing of VDD/2, with every clock phase flat for 2 ns
     and, at a corner below 125 C, also with every clock phase as long as the longest phase
     of the lowest clock rate the datasheet states for this corner's MOS section and VDD
     (F4, at 125 C): after a slow clock edge a dynamic output can drift through the phase
     that follows, so the limit holds for every clock from that rate up. At the corner at
     125 C the datasheet's lowest clock rate is found at this CLK max_transition instead
     (the results file of char/char.tcl holds both, f4 and slew_long_phase).
   - D max_transition: the greatest index of its constraint and power tables.
   - leakage: each state set by a capture and held up to 81.92 us, outputs loaded with 0.010 pF
     (the §12 output load); the supply power mean over
     doubling windows from [10, 20] ns; the value is the first window mean within 5 % of the
     next one while the outputs are still right (a state that does not settle so takes the
     least mean while the outputs are right, and is a listed miss).
   - cell_leakage_power: the mean of the states. */
}
append out [string map [list @LIB@ $libname @SEC@ [dict get $c section] @VDD@ [dict get $c vdd] @T@ [dict get $c temp] @KIT@ $kitlib] $H]
append out "library ($libname) \{\n"
append out "  comment : [q "DITAP dual-edge TSPC timing cells for ihp-sg13g2"];\n"
append out "  delay_model : table_lookup;\n"
foreach k {capacitive_load_unit current_unit leakage_power_unit pulling_resistance_unit time_unit voltage_unit
           default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap
           default_leakage_power_density default_max_capacitance default_max_fanout default_max_transition
           default_output_pin_cap input_threshold_pct_fall input_threshold_pct_rise nom_process nom_temperature
           nom_voltage output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
           slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall
           slew_upper_threshold_pct_rise} {
    if {![dict exists $A $k]} { die "$kitlib: no $k" }
    if {$k eq "capacitive_load_unit"} {
        append out "  capacitive_load_unit [dict get $A $k];\n"
    } else {
        append out "  $k : [dict get $A $k];\n"
    }
}
append out "  operating_conditions ($libname) \{\n"
foreach k {process temperature voltage} {
    if {![dict exists $O $k]} { die "$kitlib: operating_conditions has no $k" }
    append out "    $k : [dict get $O $k];\n"
}
append out "  \}\n"
append out "  default_operating_conditions : $libname;\n"
dict for {t v} $TMPL {
    lassign $v kind v1 v2
    append out "  $kind ($t) \{\n    variable_1 : $v1;\n"
    if {$v2 ne ""} { append out "    variable_2 : $v2;\n" }
    append out "    index_1 [idx [dict get $TP $t index_1]];\n"
    if {$v2 ne ""} { append out "    index_2 [idx [dict get $TP $t index_2]];\n" }
    append out "  \}\n"
}

foreach cell $cells {
    set cfgfile [expr {$opt(-cfg) ne "" ? $opt(-cfg) : [file join [file dirname $here] cells $cell char.tcl]}]
    if {![file exists $cfgfile]} { die "no characterisation data for cell $cell ($cfgfile)" }
    unset -nocomplain cellcfg
    source $cfgfile
    if {[dict get $cellcfg kind] ne "flop"} { die "$cell: the writer knows the kind flop only" }
    set R [readres [file join $opt(-resdir) $opt(-corner) $cell.res]]
    if {[dict get $R corner] ne $opt(-corner) || [dict get $R cell] ne $cell} { die "results file of $cell at $opt(-corner) names [dict get $R cell] at [dict get $R corner]" }
    # the results' table indices: the kit's template indices, or a subset of them in order
    # (char.tcl -points); each table is written with its own index values
    set G [dict get $R grid]
    foreach {k full} [list slews $TI1 loads $TI2 cslews $TCI mslews $TMI pslews $TPI] {
        set sub [dict get $G $k]
        set j 0
        foreach x $sub {
            while {$j < [llength $full] && [lindex $full $j] != $x} { incr j }
            if {$j >= [llength $full]} { die "$cell: results index $k value $x is not an index value of the kit's template, in order" }
        }
    }
    set I1 [dict get $G slews]; set I2 [dict get $G loads]; set CI [dict get $G cslews]; set MI [dict get $G mslews]; set PI [dict get $G pslews]
    lassign [lefsize [expr {$opt(-lef) ne "" ? $opt(-lef) : [file join $opt(-lefdir) $cell $cell.lef]}] $cell] w h
    set clk [dict get $cellcfg clock]; set dp [dict get $cellcfg data]
    set pol [expr {[dict get $cellcfg edge] eq "rise"}]
    set edge [dict get $cellcfg edge]
    lassign [dict get $cellcfg ff] iq iqn
    append out "  cell ($cell) \{\n"
    append out "    area : [fmt [expr {$w * $h}]];\n"
    append out "    cell_footprint : [q [dict get $cellcfg footprint]];\n"
    set lk [dict get $R leakage]
    append out "    cell_leakage_power : [fmt [dict get $R cell_leakage]];\n"
    foreach sv $lk {
        lassign $sv st v
        append out "    leakage_power () \{\n      value : [fmt $v];\n      when : [q [when $st]];\n    \}\n"
    }
    # outputs
    dict for {qp func} [dict get $cellcfg outputs] {
        set T [dict get $R arc $qp]
        append out "    pin ($qp) \{\n"
        append out "      direction : \"output\";\n"
        append out "      function : [q $func];\n"
        append out "      min_capacitance : [fmt [::ditap::util::least $I2]];\n"
        append out "      max_capacitance : [fmt [::ditap::util::greatest $I2]];\n"
        append out "      timing () \{\n        related_pin : [q $clk];\n        timing_sense : non_unate;\n        timing_type : [expr {$pol ? "rising_edge" : "falling_edge"}];\n"
        foreach k {cell_rise rise_transition cell_fall fall_transition} {
            append out [table "        " $k TIMING_DELAY_7x7ds1 $I1 $I2 [dict get $T $k]]
        }
        append out "      \}\n"
        append out "      internal_power () \{\n        related_pin : [q $clk];\n"
        append out [table "        " rise_power POWER_7x7ds1 $I1 $I2 [dict get $T rise_power]]
        append out [table "        " fall_power POWER_7x7ds1 $I1 $I2 [dict get $T fall_power]]
        append out "      \}\n"
        append out "    \}\n"
    }
    # clock pin
    append out "    pin ($clk) \{\n      clock : true;\n      direction : \"input\";\n"
    append out "      max_transition : [fmt [dict get $R clk_max_transition]];\n"
    append out [pin_caps [dict get $R clk_cap rise] [dict get $R clk_cap fall]]
    set mact [dict get $R mpw active]; set minact [dict get $R mpw inactive]
    append out "      timing () \{\n        related_pin : [q $clk];\n        timing_type : min_pulse_width;\n"
    append out [table "        " rise_constraint mpw_CONSTRAINT_4x4 $MI "" [list [expr {$pol ? $mact : $minact}]]]
    append out [table "        " fall_constraint mpw_CONSTRAINT_4x4 $MI "" [list [expr {$pol ? $minact : $mact}]]]
    append out "      \}\n"
    foreach x [dict get $R clk_power] {
        lassign $x st r f
        append out "      internal_power () \{\n        when : [q [when $st]];\n"
        append out [table "        " rise_power passive_POWER_7x1ds1 $PI "" [list $r]]
        append out [table "        " fall_power passive_POWER_7x1ds1 $PI "" [list $f]]
        append out "      \}\n"
    }
    append out "    \}\n"
    # data pin
    append out "    pin ($dp) \{\n      direction : \"input\";\n      nextstate_type : \"data\";\n"
    append out "      max_transition : [fmt [dict get $R d_max_transition]];\n"
    append out [pin_caps [dict get $R d_cap rise] [dict get $R d_cap fall]]
    set ce [expr {$pol ? "rising" : "falling"}]
    foreach kind {hold setup} {
        append out "      timing () \{\n        related_pin : [q $clk];\n        timing_type : ${kind}_$ce;\n"
        append out [table "        " rise_constraint CONSTRAINT_4x4 $CI $CI [dict get $R $kind rise]]
        append out [table "        " fall_constraint CONSTRAINT_4x4 $CI $CI [dict get $R $kind fall]]
        append out "      \}\n"
    }
    # D pin: the states of the phase after the active edge (clock at its active level), by
    # the outputs; the inactive phase's energies stay in the results file
    set nd 0
    foreach x [dict get $R d_power] {
        lassign $x st r f
        if {[dict get $st $clk] != $pol} continue
        set st [dict remove $st $clk]
        append out "      internal_power () \{\n        when : [q [when $st]];\n"
        append out [table "        " rise_power passive_POWER_7x1ds1 $PI "" [list $r]]
        append out [table "        " fall_power passive_POWER_7x1ds1 $PI "" [list $f]]
        append out "      \}\n"
        incr nd
    }
    if {$nd == 0} { die "$cell: no D pin energy in the phase after the active edge" }
    append out "    \}\n"
    # tied pins: held at their level by the characterisation, not characterised
    dict for {tp tv} [dict get $cellcfg ties] {
        append out "    pin ($tp) \{\n      direction : \"input\";\n    \}\n"
    }
    append out "    ff ($iq,$iqn) \{\n      clocked_on : [q [expr {$pol ? $clk : "!$clk"}]];\n      next_state : [q $dp];\n    \}\n"
    append out "  \}\n"
}
append out "\}\n"
file mkdir [file dirname $opt(-out)]
set f [open $opt(-out).tmp w]; puts -nonewline $f $out; close $f
file rename -force $opt(-out).tmp $opt(-out)
