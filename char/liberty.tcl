#!/usr/bin/env tclsh
# DITAP Liberty writer: one library file for one corner of the DITAP specification, §2,
# from the results of char/char.tcl and the kit's sg13g2_stdcell Liberty of the same
# corner (units, thresholds, nom_* and operating conditions are read from it).
#
#   tclsh char/liberty.tcl -corner tt -resdir build/char/pex -cells "dfpt_tspc_1"
#                          -lefdir build -kitdir $PDK_ROOT/ihp-sg13g2 -out build/lib/X.lib
#
# Area: SIZE of build/<cell>/<cell>.lef (width x height); no LEF, no Liberty.
# Choices written here (each is one procedure of char/lib/util.tcl, tested on unequal
# inputs in both orders by tests/t/30_char_reduce.sh):
#  - rise_capacitance / fall_capacitance: the greatest over the measured states,
#    *_capacitance_range (least, greatest); capacitance: the greater of the two;
#  - Q_N max_capacitance: the greatest load of the table; min_capacitance: the least;
#  - CLK max_transition: the CLK slew limit of char/char.tcl (the DITAP specification
#    §7, F5), the greatest passing slew;
#  - cell_leakage_power and the internal power entries without "when": the mean of the
#    states.

set here [file dirname [file normalize [info script]]]
source [file join $here lib util.tcl]
source [file join $here lib kitlib.tcl]

proc usage {} { puts stderr "usage: liberty.tcl -corner C -resdir D -cells {..} -lefdir D -kitdir D -out F"; exit 2 }
if {[llength $argv] % 2} usage
array set opt $argv
foreach k {-corner -resdir -cells -lefdir -kitdir -out} { if {![info exists opt($k)]} usage }

proc die {msg} { puts stderr "ERROR: $msg"; exit 1 }

set corners [::ditap::kitlib::corners [file join $here corners.txt]]
if {![dict exists $corners $opt(-corner)]} { die "unknown corner $opt(-corner)" }
set c [dict get $corners $opt(-corner)]
set kitlib [dict get $c kitlib]
set hdr [::ditap::kitlib::header [file join $opt(-kitdir) libs.ref sg13g2_stdcell lib $kitlib.lib]]
set A [dict get $hdr attrs]
set O [dict get $hdr opcond]
if {![string match "sg13g2_stdcell_*" $kitlib]} { die "kit Liberty name $kitlib" }
set libname "ditap_[string range $kitlib [string length sg13g2_stdcell_] end]"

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
        if {[catch {llength $l} n] || $n != 2} { die "$file: unparsed line '$l'" }
        dict set d [lindex $l 0] [lindex $l 1]
    }
    return $d
}

proc lefsize {file cell} {
    if {![file readable $file]} { die "no LEF $file: the area is read from its SIZE (make lef CELL=$cell)" }
    set f [open $file r]; set text [read $f]; close $f
    if {![regexp "MACRO\\s+$cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> w h]} { die "$file: no SIZE for MACRO $cell" }
    foreach x [list $w $h] { if {![string is double -strict $x] || $x <= 0} { die "$file: SIZE $w BY $h" } }
    return [list $w $h]
}

proc fmt {x} { return [format %.6g $x] }
proc q {s} { return "\"$s\"" }
proc idx {l} { return "([q [join $l {, }]])" }
# Capacitance lines of an input pin from its rise (rl, rh) and fall (fl, fh) ranges: each
# range least first, the pin's rise/fall capacitance its greatest, the pin capacitance the
# greater of the two greatest.
proc pin_caps {rl rh fl fh} {
    set g ::ditap::util::greatest; set l ::ditap::util::least
    set out "      capacitance : [fmt [$g [list $rh $fh]]];\n"
    append out "      rise_capacitance : [fmt [$g [list $rl $rh]]];\n"
    append out "      rise_capacitance_range ([fmt [$l [list $rl $rh]]], [fmt [$g [list $rl $rh]]]);\n"
    append out "      fall_capacitance : [fmt [$g [list $fl $fh]]];\n"
    append out "      fall_capacitance_range ([fmt [$l [list $fl $fh]]], [fmt [$g [list $fl $fh]]]);\n"
    return $out
}

# table text: name template rows (list of rows) with index lists
proc table {ind name tmpl i1 i2 rows} {
    set s "$ind$name ($tmpl) \{\n"
    append s "$ind  index_1 [idx $i1];\n"
    if {$i2 ne ""} { append s "$ind  index_2 [idx $i2];\n" }
    set rs {}
    foreach r $rows {
        set fr {}
        foreach x $r { lappend fr [fmt $x] }
        lappend rs "$ind    [q [join $fr {, }]]"
    }
    append s "$ind  values ( \\\n[join $rs ", \\\n"] \\\n$ind  );\n"
    append s "$ind\}\n"
    return $s
}

set out {}
append out "/* DITAP library $libname: written by char/liberty.tcl from ngspice runs of\n"
append out "   char/char.tcl (models cornerMOSlv.lib [dict get $c section], [dict get $c vdd] V, [dict get $c temp] C).\n"
append out "   Units, thresholds and operating conditions as in the kit's $kitlib.\n"
append out "   Measured so: delay CLK 50 % to Q_N 50 %; transition 20-80 %; input slews are 20-80 %\n"
append out "   times of rail-to-rail ramps. Setup and hold: 12-step bisection of the D-to-CLK skew; a\n"
append out "   capture passes when Q_N takes the value with a CLK->Q_N delay at most 10 % above the\n"
append out "   delay with D 1 ns from the edge and still holds it 1.2 ns after the edge (load\n"
append out "   0.010 pF). Internal energy: supply energy of the event less leakage over the window,\n"
append out "   less C_load*VDD^2 for a rising Q_N. Pin capacitance: charge from the pin's source\n"
append out "   over its ramp / VDD, the greatest of the measured states. Leakage: supply power over\n"
append out "   0.80-0.95 us of a 1 us hold of each state. CLK max_transition: the greatest CLK slew\n"
append out "   (up to the kit's greatest slew index) at which captures 1,0,0,1,1,0 are right.\n"
append out "   Regenerate with make char-build; do not edit. */\n"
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

set cells $opt(-cells)
if {![llength $cells]} { die "no cells" }
set R0 [readres [file join $opt(-resdir) $opt(-corner) [lindex $cells 0].res]]
set slews [dict get $R0 slews]; set loads [dict get $R0 loads]
append out "  lu_table_template (ditap_delay_3x3) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 [idx $slews];\n    index_2 [idx $loads];\n  \}\n"
append out "  lu_table_template (ditap_constraint_3x3) \{\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1 [idx $slews];\n    index_2 [idx $slews];\n  \}\n"
append out "  power_lut_template (ditap_power_3x3) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n    index_1 [idx $slews];\n    index_2 [idx $loads];\n  \}\n"
append out "  power_lut_template (ditap_passive_3) \{\n    variable_1 : input_transition_time;\n    index_1 [idx $slews];\n  \}\n"

foreach cell $cells {
    set cfgfile [file join $here cells $cell.tcl]
    if {![file exists $cfgfile]} { die "no characterisation data for cell $cell" }
    source $cfgfile
    set R [readres [file join $opt(-resdir) $opt(-corner) $cell.res]]
    if {[dict get $R corner] ne $opt(-corner) || [dict get $R cell] ne $cell} { die "results file of $cell at $opt(-corner) names [dict get $R cell] at [dict get $R corner]" }
    if {[dict get $R slews] ne $slews || [dict get $R loads] ne $loads} { die "$cell: table indices differ from the library's" }
    lassign [lefsize [file join $opt(-lefdir) $cell $cell.lef] $cell] w h
    set clk [dict get $cellcfg clock]; set dp [dict get $cellcfg data]; set qp [dict get $cellcfg out]
    lassign [dict get $cellcfg ff] iq iqn
    append out "  cell ($cell) \{\n"
    append out "    area : [fmt [expr {$w * $h}]];\n"
    append out "    cell_footprint : [q [dict get $cellcfg footprint]];\n"
    set lk [dict get $R leakage]
    append out "    cell_leakage_power : [fmt [::ditap::util::mean [dict values $lk]]];\n"
    foreach st [lsort [dict keys $lk]] {
        lassign [split $st ""] sc sd sq
        set when [join [list [expr {$sc ? $clk : "!$clk"}] [expr {$sd ? $dp : "!$dp"}] [expr {$sq ? $qp : "!$qp"}]] "&"]
        append out "    leakage_power () \{\n      value : [fmt [dict get $lk $st]];\n      when : [q $when];\n    \}\n"
    }
    # output pin
    append out "    pin ($qp) \{\n"
    append out "      direction : \"output\";\n"
    append out "      function : [q [dict get $cellcfg out_func]];\n"
    append out "      min_capacitance : [fmt [::ditap::util::least $loads]];\n"
    append out "      max_capacitance : [fmt [::ditap::util::greatest $loads]];\n"
    append out "      timing () \{\n        related_pin : [q $clk];\n        timing_sense : non_unate;\n        timing_type : rising_edge;\n"
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        append out [table "        " $k ditap_delay_3x3 $slews $loads [dict get $R $k]]
    }
    append out "      \}\n"
    append out "      internal_power () \{\n        related_pin : [q $clk];\n"
    append out [table "        " rise_power ditap_power_3x3 $slews $loads [dict get $R rise_power]]
    append out [table "        " fall_power ditap_power_3x3 $slews $loads [dict get $R fall_power]]
    append out "      \}\n"
    append out "    \}\n"
    # clock pin
    set slim [dict get $R clk_slew_limit]
    lassign [dict get $R clk_cap_rise] crl crh
    lassign [dict get $R clk_cap_fall] cfl cfh
    append out "    pin ($clk) \{\n      clock : true;\n      direction : \"input\";\n"
    append out "      max_transition : [fmt $slim];\n"
    append out [pin_caps $crl $crh $cfl $cfh]
    # by the state (D, Q_N) at the CLK edge; a rise that changes Q_N (D differs from the
    # captured value) is 0 here: its energy is the Q_N arc's internal power
    set mr {}; set mf {}
    foreach st {d0qn1 d1qn0 d1qn1 d0qn0} {
        lassign [split [string map {d "" qn " "} $st]] sd sq
        set when "[expr {$sd ? $dp : "!$dp"}]&[expr {$sq ? $qp : "!$qp"}]"
        append out "      internal_power () \{\n        when : [q $when];\n"
        append out [table "        " rise_power ditap_passive_3 $slews "" [list [dict get $R clk_rise_$st]]]
        append out [table "        " fall_power ditap_passive_3 $slews "" [list [dict get $R clk_fall_$st]]]
        append out "      \}\n"
        lappend mr [dict get $R clk_rise_$st]; lappend mf [dict get $R clk_fall_$st]
    }
    # without "when": the mean of the four states
    set dr {}; set df {}
    foreach i [lsearch -all $slews *] {
        set xs {}; foreach r $mr { lappend xs [lindex $r $i] }; lappend dr [::ditap::util::mean $xs]
        set xs {}; foreach r $mf { lappend xs [lindex $r $i] }; lappend df [::ditap::util::mean $xs]
    }
    append out "      internal_power () \{\n"
    append out [table "        " rise_power ditap_passive_3 $slews "" [list $dr]]
    append out [table "        " fall_power ditap_passive_3 $slews "" [list $df]]
    append out "      \}\n"
    append out "    \}\n"
    # data pin
    lassign [dict get $R d_cap_rise] drl drh
    lassign [dict get $R d_cap_fall] dfl dfh
    append out "    pin ($dp) \{\n      direction : \"input\";\n      nextstate_type : \"data\";\n"
    append out [pin_caps $drl $drh $dfl $dfh]
    foreach kind {hold setup} {
        append out "      timing () \{\n        related_pin : [q $clk];\n        timing_type : ${kind}_rising;\n"
        append out [table "        " rise_constraint ditap_constraint_3x3 $slews $slews [dict get $R ${kind}_rise]]
        append out [table "        " fall_constraint ditap_constraint_3x3 $slews $slews [dict get $R ${kind}_fall]]
        append out "      \}\n"
    }
    foreach {when rk fk} [list $clk d_rise_clk1 d_fall_clk1 "!$clk" d_rise_clk0 d_fall_clk0] {
        append out "      internal_power () \{\n        when : [q $when];\n"
        append out [table "        " rise_power ditap_passive_3 $slews "" [list [dict get $R $rk]]]
        append out [table "        " fall_power ditap_passive_3 $slews "" [list [dict get $R $fk]]]
        append out "      \}\n"
    }
    set mr {}; set mf {}
    foreach a [dict get $R d_rise_clk1] b [dict get $R d_rise_clk0] { lappend mr [::ditap::util::mean [list $a $b]] }
    foreach a [dict get $R d_fall_clk1] b [dict get $R d_fall_clk0] { lappend mf [::ditap::util::mean [list $a $b]] }
    append out "      internal_power () \{\n"
    append out [table "        " rise_power ditap_passive_3 $slews "" [list $mr]]
    append out [table "        " fall_power ditap_passive_3 $slews "" [list $mf]]
    append out "      \}\n"
    append out "    \}\n"
    append out "    ff ($iq,$iqn) \{\n      clocked_on : [q $clk];\n      next_state : [q $dp];\n    \}\n"
    append out "  \}\n"
}
append out "\}\n"
file mkdir [file dirname $opt(-out)]
set f [open $opt(-out).tmp w]; puts -nonewline $f $out; close $f
file rename -force $opt(-out).tmp $opt(-out)
