#!/usr/bin/env tclsh
# DITAP Verilog view: the cells' model sources (cells/<cell>/<cell>.v) with the numbers
# of their specify blocks taken from the typical Liberty file (the DITAP specification,
# §5 and check C9).
#
#   tclsh char/verilog.tcl -lib build/lib/ditap_typ_1p20V_25C.lib -cells "dfpt_tspc_1" -out build/verilog/ditap.v
#
# Table point: bilinear interpolation in the Liberty tables (as a timing tool reads them)
#  - (posedge CLK => (Q_N : D)) = (rise, fall): cell_rise and cell_fall of the Q_N arc
#    related to CLK with timing_type rising_edge, at input transition 0.100 ns and output
#    load 0.010 pF (the DITAP specification, §12: input transition, output load);
#    (negedge CLK => ...) the same of the falling_edge arc;
#  - $setuphold (posedge CLK, posedge|negedge D, setup, hold, ...): rise_constraint
#    (posedge D) or fall_constraint (negedge D) of setup_rising and hold_rising, at D and
#    CLK transitions of 0.100 ns; $setuphold (negedge CLK, ...) those of setup_falling and
#    hold_falling.
# The clock edge of a specify line must be the edge of the Liberty's timing group: a
# model source whose edge has no such group stops the writer.
# Printed with three decimals (ns; the view's `timescale is 1ns/1ps). A specify line
# that the writer does not know stops it.

set here [file dirname [file normalize [info script]]]
source [file join $here lib util.tcl]
source [file join $here lib libparse.tcl]

set NOM_SLEW 0.100   ;# ns, the DITAP specification §12 input transition
set NOM_LOAD 0.010   ;# pF, the DITAP specification §12 output load

proc die {msg} { puts stderr "ERROR: $msg"; exit 1 }
if {[llength $argv] % 2} { die "usage: verilog.tcl -lib F -cells {..} -out F" }
array set opt $argv
foreach k {-lib -cells -out} { if {![info exists opt($k)]} { die "usage: verilog.tcl -lib F -cells {..} -out F" } }
if {![file readable $opt(-lib)]} { die "no Liberty file $opt(-lib)" }
if {[catch {::ditap::lib::parse $opt(-lib)} L]} { die "$opt(-lib): $L" }
set top [file dirname $here]

proc tabval {g a b} {
    lassign [::ditap::lib::table $g] i1 i2 rows
    return [format %.3f [::ditap::util::interp2 $i1 $i2 $rows $a $b]]
}

# Liberty timing_type of a specify clock edge (posedge|negedge): kind edge (the arc),
# setup or hold
proc edgetype {cedge kind} {
    set e [expr {$cedge eq "posedge" ? "rising" : "falling"}]
    return [expr {$kind eq "edge" ? "${e}_edge" : "${kind}_$e"}]
}

proc timing_of {pin related type} {
    set hit {}
    foreach t [::ditap::lib::children $pin timing] {
        if {[::ditap::lib::attr $t related_pin] eq $related && [::ditap::lib::attr $t timing_type] eq $type} { lappend hit $t }
    }
    if {[llength $hit] != 1} { error "[llength $hit] timing groups $type related to $related on pin [dict get $pin args]" }
    return [lindex $hit 0]
}

set out "// DITAP library Verilog view: written by char/verilog.tcl from the cells' model sources,\n"
append out "// with specify delays from [file tail $opt(-lib)] (bilinear in its tables at input\n"
append out "// transition $NOM_SLEW ns and output load $NOM_LOAD pF, the DITAP specification §12).\n"
append out "// Regenerate with make char-build; do not edit.\n"
foreach cell $opt(-cells) {
    set src [file join $top cells $cell $cell.v]
    if {![file readable $src]} { die "no Verilog model source $src" }
    if {[catch {::ditap::lib::child $L cell $cell} C]} { die "$opt(-lib): $C" }
    set f [open $src r]; set text [read $f]; close $f
    set lines {}
    set inspec 0; set nspec 0
    foreach l [split $text \n] {
        set t [string trim $l]
        if {$t eq "specify"} { set inspec 1; lappend lines $l; continue }
        if {$t eq "endspecify"} { set inspec 0; lappend lines $l; continue }
        if {!$inspec || $t eq "" || [string match "//*" $t]} { lappend lines $l; continue }
        set ind [string range $l 0 [expr {[string first [string index $t 0] $l] - 1}]]
        if {[regexp {^\((posedge|negedge) (\w+) => \((\w+) : (\w+)\)\) = \(\s*[-0-9.]+\s*,\s*[-0-9.]+\s*\);$} $t -> cedge rel outp dat]} {
            if {[catch {
                set tg [timing_of [::ditap::lib::child $C pin $outp] $rel [edgetype $cedge edge]]
                set r [tabval [::ditap::lib::child $tg cell_rise] $NOM_SLEW $NOM_LOAD]
                set fv [tabval [::ditap::lib::child $tg cell_fall] $NOM_SLEW $NOM_LOAD]
            } e]} { die "$cell: $e" }
            lappend lines "${ind}($cedge $rel => ($outp : $dat)) = ($r, $fv);"
            incr nspec
        } elseif {[regexp {^\$setuphold \((posedge|negedge) (\w+), (posedge|negedge) (\w+), [-0-9.]+, [-0-9.]+, (.*)$} $t -> cedge rel edge dp rest]} {
            set which [expr {$edge eq "posedge" ? "rise_constraint" : "fall_constraint"}]
            if {[catch {
                set pin [::ditap::lib::child $C pin $dp]
                set s [tabval [::ditap::lib::child [timing_of $pin $rel [edgetype $cedge setup]] $which] $NOM_SLEW $NOM_SLEW]
                set h [tabval [::ditap::lib::child [timing_of $pin $rel [edgetype $cedge hold]] $which] $NOM_SLEW $NOM_SLEW]
            } e]} { die "$cell: $e" }
            lappend lines "$ind\$setuphold ($cedge $rel, $edge $dp, $s, $h, $rest"
            incr nspec
        } else {
            die "$src: specify line not known to the writer: $t"
        }
    }
    if {$nspec == 0} { die "$src: no specify delays" }
    append out "\n// ---- $cell (from cells/$cell/$cell.v) ----\n"
    append out [string trimright [join $lines \n]]\n
}
file mkdir [file dirname $opt(-out)]
set f [open $opt(-out).tmp w]; puts -nonewline $f $out; close $f
file rename -force $opt(-out).tmp $opt(-out)
