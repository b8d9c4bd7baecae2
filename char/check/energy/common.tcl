# Energy end to end (the DITAP specification, §5: total energy from OpenSTA with the Liberty
# file agrees with ngspice on the extracted netlist within 10 % on a fixed-seed random
# stimulus). Shared by char/check/energy/run.tcl (the runs and the summary) and
# char/check/energy/judge.tcl (the verdict on a summary): the specification reader, the
# designs, the stimulus, the ratio limit and the verdict function.
#
# What is compared (both sides, the same cycles):
#  - OpenSTA: report_power of the one cell instance, with the activity of a VCD from Icarus
#    Verilog: internal power + switching power of its output nets (0.5 C V^2 per output
#    transition, C = the set_load of the output port) + leakage.
#  - ngspice: the energy drawn from the cell's VDD source over the same cycles (it holds the
#    cell's internal energy, its leakage and the charging of the output loads) / their time.
#  - Left out of both: the charging of the input pins (CLK, D) comes from their drivers
#    (OpenSTA gives no instance the switching power of a top-level input net; in ngspice
#    the CLK and D sources are apart from VDD).

namespace eval ::energy {}

# The stimulus (the same for every design and corner).
#  - seed: fixed, for the pseudo-random D bits (Park-Miller generator, the top bit of each
#    number, as the C4 stimulus does).
#  - clock: the dco_clk period of §12 (1.000 ns: 1 GHz), 50 % duty, the first capturing
#    edge one period after time 0: a rising edge for a design whose cell captures at the
#    rising CLK edge (CLK starts low), a falling edge for one that captures at the falling
#    edge (CLK starts high). "Edge k" below is the capturing edge k.
#  - D: one bit a cycle, changing (when the new bit differs) at the input delay of §12
#    (20 % of the period: 0.2 ns) after each capturing CLK edge's 50 % point, as an
#    upstream flop of the same clock would; so 1 Gb/s.
#  - input transition (CLK, D) and output load (each output): §12. The slew is the 20-80 %
#    time of a linear rail-to-rail ramp that lasts slew/0.6 (the Liberty header's
#    definition); OpenSTA gets the slew itself.
#  - warm-up cycles, then the measured cycles. A measured cycle k runs from 1/8 period
#    before capturing edge k (after the other edge has settled, before the capturing ramp
#    starts) to 1/8 period before capturing edge k+1: its active phase (from the capturing
#    edge) and its inactive phase (from the other edge).
set ::energy::seed    20261217
set ::energy::warmup  4
set ::energy::cycles  200
# The least measured cycles a result may have (the judge refuses fewer).
set ::energy::min_cycles 200
# Largest ngspice time step (s). The characteriser's benches use 5 ps (char/lib/sim.tcl);
# ngspice 45 stopped with "Timestep too small" at 2 ps on some extracted TSPC decks.
set ::energy::maxstep 5e-12
# Ratio OpenSTA / ngspice: PASS within 10 % (the DITAP specification, §5).
set ::energy::tol 0.10
# Liberty sources of the DITAP cells: name, root (top: the repository; build: its build
# folder) and folder under it.
set ::energy::libsrcs {views top views/lib build build lib}

# The designs: a top module holding one cell. kind ditap: DITAP Liberty (every source of
# ::energy::libsrcs), every corner of §2; kind kit: the kit's own Liberty, Verilog model and
# a Magic extraction of the kit GDS, at tt and ss. ties: inputs held at a level (as top-level
# ports driven so by the bench); edge: the capturing CLK edge (rise or fall).
# The DITAP designs are the characterised cells (cells/<cell>/char.tcl, as char/char.mk
# finds them), each with the edge, outputs and ties of its characterisation data; then the
# kit's cell.
proc ::energy::cell_designs {} {
    set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $top cells] */char.tcl]] {
        set cell [file tail [file dirname $f]]
        set i [interp create -safe]
        set fd [open $f r]; set text [read $fd]; close $fd
        if {[catch {$i eval $text; $i eval {set cellcfg}} cfg]} { interp delete $i; error "$f: $cfg" }
        interp delete $i
        foreach k {kind edge outputs ties} { if {![dict exists $cfg $k]} { error "$f: no $k" } }
        if {[dict get $cfg kind] ne "flop" || [dict get $cfg edge] ni {rise fall}} { error "$f: not a flop capturing at one clock edge" }
        lappend out $cell [dict create kind ditap corners all outputs [dict keys [dict get $cfg outputs]] \
                               ties [dict get $cfg ties] edge [dict get $cfg edge]]
    }
    if {![llength $out]} { error "no characterised cell (cells/*/char.tcl)" }
    return $out
}
set ::energy::designs [concat [::energy::cell_designs] {
    sg13g2_dfrbp_1 {kind kit   corners {tt ss} outputs {Q Q_N} ties {RESET_B 1} edge rise}
}]

# The DITAP designs (kind ditap), in order.
proc ::energy::ditap_designs {} {
    set out {}
    dict for {d v} $::energy::designs { if {[dict get $v kind] eq "ditap"} { lappend out $d } }
    return $out
}

proc ::energy::slurp {path} {
    if {![file isfile $path]} { error "[file tail $path] missing" }
    set f [open $path r]
    set s [read $f]
    close $f
    return $s
}

proc ::energy::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Rows of a machine-read table of section number sec of the specification: lists of cells.
# (A heading is "## §<n> ...": the section sign is not matched, whatever the encoding.)
proc ::energy::spec_rows {spec sec} {
    set rows {}
    set in 0
    foreach l [split [slurp $spec] "\n"] {
        if {[regexp {^## [^0-9 ]*([0-9]+)\M} $l -> s]} { set in [expr {$s == $sec}]; continue }
        if {[string match "## *" $l]} { set in 0; continue }
        if {!$in || ![regexp {^\|(.*)\|\s*$} $l -> body]} { continue }
        set cells {}
        foreach c [split $body |] { lappend cells [string trim $c] }
        if {[regexp {^-+$} [lindex $cells 0]]} { continue }
        lappend rows $cells
    }
    if {![llength $rows]} { error "specification §$sec: no table found" }
    return $rows
}

# The corners of §2: list of {name kitlib section vdd temp}, in the table's order.
proc ::energy::spec_corners {spec} {
    set out {}
    foreach r [spec_rows $spec 2] {
        lassign $r name kitlib section vdd temp
        if {$name eq "corner"} { continue }
        if {![regexp {^[a-z]+$} $name] || ![regexp {^sg13g2_stdcell_\S+$} $kitlib] || ![regexp {^mos_[a-z]+$} $section]
            || ![string is double -strict $vdd] || ![string is double -strict $temp]} {
            error "specification §2: corner row not parsed: '[join $r { | }]'"
        }
        lappend out [list $name $kitlib $section $vdd $temp]
    }
    if {![llength $out]} { error "specification §2: no corner rows" }
    return $out
}

proc ::energy::spec_corner {spec name} {
    foreach c [spec_corners $spec] {
        if {[lindex $c 0] eq $name} { return $c }
    }
    error "corner '$name' is not in the specification §2"
}

# One value of §12 by its name; unit checked.
proc ::energy::spec_value {spec name unit} {
    foreach r [spec_rows $spec 12] {
        if {[lindex $r 0] eq $name} {
            set v [lindex $r 1]
            if {![string is double -strict $v]} { error "specification §12: '$name' value '$v' is not a number" }
            if {[lindex $r 2] ne $unit} { error "specification §12: '$name' unit '[lindex $r 2]', '$unit' expected" }
            return $v
        }
    }
    error "specification §12: no row '$name'"
}

# The stimulus figures from §12 as a dict (ns, pF).
proc ::energy::spec_stim {spec} {
    set p [spec_value $spec "dco_clk period" ns]
    set slew [spec_value $spec "input transition" ns]
    set load [spec_value $spec "output load" pF]
    set din [spec_value $spec "input delay" "% of period"]
    return [dict create period $p slew $slew load $load doff [expr {$p * $din / 100.0}]]
}

# Corners of a design: every corner of §2, or its own list.
proc ::energy::design_corners {spec design} {
    set c [dict get $::energy::designs $design corners]
    if {$c ne "all"} { return $c }
    set out {}
    foreach r [spec_corners $spec] { lappend out [lindex $r 0] }
    return $out
}

# Liberty sources of a design at a corner: list of {source-name file}. top: the
# repository top; kit: the kit folder ($PDK_ROOT/ihp-sg13g2); build: the build folder
# (default top/build).
proc ::energy::design_libs {spec design corner top kit {build ""}} {
    if {$build eq ""} { set build [file join $top build] }
    set kitlib [lindex [spec_corner $spec $corner] 1]
    if {[dict get $::energy::designs $design kind] eq "kit"} {
        return [list [list kit [file join $kit libs.ref sg13g2_stdcell lib $kitlib.lib]]]
    }
    regsub {^sg13g2_stdcell_} $kitlib ditap_ name
    set out {}
    foreach {src root dir} $::energy::libsrcs {
        lappend out [list $src [file join [expr {$root eq "top" ? $top : $build}] $dir $name.lib]]
    }
    return $out
}

proc ::energy::lcg_next {x} { return [expr {($x * 48271) % 2147483647}] }

# n pseudo-random bits from the fixed seed.
proc ::energy::bits {n} {
    set x $::energy::seed
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set x [lcg_next $x]
        lappend out [expr {$x >= 1073741824 ? 1 : 0}]
    }
    return $out
}

# The stimulus as a dict (times in ns): period slew load doff ramp seed warmup cycles
# edges (capturing-edge count), bits (bit k is D before capturing edge k, so edge k
# captures it; one more than edges), t0 (capturing edge 0), win0 win1 (the measured
# window), tstop.
proc ::energy::stimulus {spec} {
    set s [spec_stim $spec]
    set p [dict get $s period]
    set n [expr {$::energy::warmup + $::energy::cycles}]
    dict set s ramp [expr {[dict get $s slew] / 0.6}]
    dict set s seed $::energy::seed
    dict set s warmup $::energy::warmup
    dict set s cycles $::energy::cycles
    dict set s edges $n
    dict set s bits [bits [expr {$n + 1}]]
    dict set s t0 $p
    dict set s win0 [expr {$p + $::energy::warmup * $p - $p / 8.0}]
    dict set s win1 [expr {$p + $n * $p - $p / 8.0}]
    dict set s tstop [dict get $s win1]
    if {[dict get $s doff] + [dict get $s ramp] / 2.0 >= $p / 2.0 - [dict get $s ramp] / 2.0} {
        error "stimulus: D ramp overlaps the falling CLK ramp (period $p ns, D at [dict get $s doff] ns)"
    }
    return $s
}

# Time (ns) of capturing edge k.
proc ::energy::edge {s k} { return [expr {[dict get $s t0] + $k * [dict get $s period]}] }

# CLK level of the phase after the capturing edge (1 for edge rise, 0 for edge fall).
proc ::energy::clk_active {edge} {
    if {$edge ni {rise fall}} { error "clock edge '$edge' (rise or fall)" }
    return [expr {$edge eq "rise" ? 1 : 0}]
}

# Events {t50_ns signal value}, sorted: CLK edges (the capturing edge to the level
# clk_active of edge), D changes.
proc ::energy::events {s edge} {
    set p [dict get $s period]
    set b [dict get $s bits]
    set a [clk_active $edge]
    set ev {}
    for {set k 0} {$k < [dict get $s edges]} {incr k} {
        set t [edge $s $k]
        lappend ev [list $t CLK $a] [list [expr {$t + $p / 2.0}] CLK [expr {1 - $a}]]
        if {[lindex $b [expr {$k + 1}]] != [lindex $b $k]} {
            lappend ev [list [expr {$t + [dict get $s doff]}] D [lindex $b [expr {$k + 1}]]]
        }
    }
    return [lsort -real -index 0 $ev]
}

# ---- the two parsers of the run outputs (run.tcl writes the summary from them, judge.tcl
# checks the summary against them) ----

# The ngspice output of a run folder: dict threads tot (C) cyc (k -> {qh ql o...}).
proc ::energy::read_spice {dir run} {
    set rc [string trim [slurp [file join $dir spice.rc]]]
    set text [slurp [file join $dir spice.out]]
    if {$rc ne "0"} {
        set last ""
        foreach l [split $text \n] { if {[string trim $l] ne ""} { set last [string trim $l] } }
        error "ngspice exited with '$rc' ($last)"
    }
    if {[regexp -line {^.*(Timestep too small|aborted|[Ee]rror).*$} $text line]} { error "ngspice: [string trim $line]" }
    set s [dict get $run stim]
    set nout [llength [dict get $run outputs]]
    set cyc [dict create]
    set tot ""
    set threads ""
    set endn ""
    foreach l [split $text \n] {
        set l [string trim $l]
        if {[regexp {^ENTHREADS (\S+)$} $l -> th]} { set threads $th
        } elseif {[regexp {^ENTOT (\S+)$} $l -> v]} {
            if {![string is double -strict $v]} { error "ngspice total not a number: '$l'" }
            set tot $v
        } elseif {[string match "ENCYC *" $l]} {
            set tok [regexp -all -inline {\S+} $l]
            if {[llength $tok] != 4 + $nout} { error "ngspice line not parsed: '$l'" }
            foreach v [lrange $tok 2 end] { if {![string is double -strict $v]} { error "ngspice value not a number: '$l'" } }
            dict set cyc [lindex $tok 1] [lrange $tok 2 end]
        } elseif {[regexp {^ENEND (\d+)$} $l -> endn]} {
        } elseif {[string match "EN*" $l]} { error "ngspice line not parsed: '$l'" }
    }
    if {$threads ne "1"} { error "ngspice ran with num_threads '$threads', 1 expected" }
    if {$tot eq ""} { error "ngspice printed no total" }
    if {$endn eq ""} { error "ngspice output has no end line (run did not finish)" }
    if {[dict size $cyc] != [dict get $s cycles]} { error "ngspice printed [dict size $cyc] cycles, [dict get $s cycles] expected" }
    return [dict create tot $tot cyc $cyc]
}

# The power report of instance u0 in an OpenSTA output: dict internal switching leakage
# total (W). Every pin must be annotated from the VCD.
proc ::energy::read_sta {path} {
    set text [slurp $path]
    if {![regexp -line {^ENERGY_STA END$} $text]} { error "[file tail $path]: OpenSTA did not finish" }
    if {[regexp -line {^(Error|Warning).*$} $text line]} { error "[file tail $path]: OpenSTA: $line" }
    if {![regexp -line {^unannotated\s+0$} $text]} { error "[file tail $path]: pins without VCD activity" }
    set hits [regexp -all -inline -line {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u0$} $text]
    if {[llength $hits] != 5} { error "[file tail $path]: no single power row of instance u0" }
    set r [dict create]
    foreach k {internal switching leakage total} v [lrange $hits 1 4] {
        if {![string is double -strict $v]} { error "[file tail $path]: $k power '$v' not a number" }
        dict set r $k $v
    }
    return $r
}

# Average power (W) drawn from VDD over the measured cycles, from read_spice's dict.
proc ::energy::spice_power {run sp} {
    set s [dict get $run stim]
    return [expr {-[dict get $run vdd] * [dict get $sp tot] / ([dict get $s cycles] * [dict get $s period] * 1e-9)}]
}

# Mean energy (fJ) per class: dict class -> {count mean}.
proc ::energy::class_means {pairs} {
    set acc [dict create]
    foreach {c e} $pairs {
        dict lappend acc $c $e
    }
    set out {}
    foreach c [lsort [dict keys $acc]] {
        set l [dict get $acc $c]
        set sum 0.0
        foreach e $l { set sum [expr {$sum + $e}] }
        lappend out $c [list [llength $l] [expr {$sum / [llength $l]}]]
    }
    return $out
}

proc ::energy::edgename {a b} {
    if {$a == $b} { return none }
    return [expr {$b > $a ? "rise" : "fall"}]
}

# The verdict on one ratio: PASS within ::energy::tol (inclusive), else FAIL.
proc ::energy::verdict {ratio} {
    if {![string is double -strict $ratio]} { return FAIL }
    if {$ratio >= 1.0 - $::energy::tol && $ratio <= 1.0 + $::energy::tol} { return PASS }
    return FAIL
}
