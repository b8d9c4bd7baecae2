#!/usr/bin/env tclsh
# Device count and clocked-device count (the DITAP specification, §6): read from a cell's
# LVS-extracted netlist (signoff/cosim/spicenet.tcl reads it), printed beside the source
# paper's 24 devices and 8 clocked devices of its dual-edge flop. Reported, not judged.
# A device is a kit MOS (sg13_lv_nmos / sg13_lv_pmos, M-line or X-line). Devices in parallel
# (same type, same L, same gate and bulk, same source/drain pair in either order), such as
# the fingers of one transistor and m= copies, count as one device, as LVS merges them; the
# device lines (an m=N line counted N times) are printed too. A device is clocked when its
# gate is on the clock net.
# Any element line that is not a kit MOS device is not parsed, and the count fails (exit 1).
# Usage: tclsh devcount.tcl <netlist> <cell> [<clock-net>]
source [file join [file dirname [info script]] cosim spicenet.tcl]

proc main {argv} {
    if {[llength $argv] ni {2 3}} { error "usage: devcount.tcl <netlist> <cell> \[<clock-net>\]" }
    lassign $argv net cell clk
    if {$clk eq ""} { set clk CLK }
    set x [spicenet_subckt $net $cell]
    set lines 0
    set groups [dict create]
    foreach d [dict get $x mos] {
        set p [dict get $d params]
        set m 1
        if {[dict exists $p m]} {
            set m [spicenet_num [dict get $p m]]
            if {$m < 1 || $m != int($m)} { error "line [dict get $d lineno]: m=[dict get $p m] is not a whole number" }
            set m [expr {int($m)}]
        }
        incr lines $m
        set sd [lsort -nocase [list [string tolower [dict get $d s]] [string tolower [dict get $d d]]]]
        set l [format %.4g [expr {[spicenet_num [dict get $p l]] * [dict get $x scale]}]]
        set key [list [dict get $d model] $l [string tolower [dict get $d g]] [string tolower [dict get $d b]] $sd]
        dict incr groups $key $m
    }
    if {$lines == 0} { error "no kit MOS device in .subckt $cell" }
    set dev [dict size $groups]
    set ck 0
    set cklines 0
    dict for {key n} $groups {
        if {[string equal -nocase [lindex $key 2] $clk]} {
            incr ck
            incr cklines $n
        }
    }
    puts "DEVCOUNT $cell: $dev devices, $ck clocked (gate on $clk); device lines $lines, clocked $cklines"
    puts "DEVCOUNT $cell: source paper's dual-edge flop: 24 devices, 8 clocked (reported beside, not judged)"
}

if {[catch {main $argv} e]} { puts "DEVCOUNT FAIL: $e"; exit 1 }
