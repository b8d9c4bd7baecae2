# The spine block's constraints and STA corners against the DITAP specification: §12 (clock,
# uncertainties, I/O delays, input transition, load, derates, limits) and §2 (each STA
# corner pairs the kit Liberty with the RC rules of the same row). Both tables are
# machine-read from the specification.
#   tclsh block/spec_values.tcl SPEC SDC CORNERS [STA_DIR]
# SDC is evaluated in a Tcl interpreter whose SDC commands only record their arguments (an
# SDC command not known here is an error), so the values compared are the ones the file
# sets, however it writes them. CORNERS is block/corners.tcl. STA_DIR, when given, holds
# the per-corner STA reports (<corner>.rpt) and extraction logs (<corner>.ext.log) of a run:
# the Liberty and RC rules files they name must be the pair of the same row of §2.
# Prints each comparison and "SPEC VALUES: PASS" (exit 0) or "SPEC VALUES: FAIL" (exit 1).

set problems {}
proc bad {m} { lappend ::problems $m; puts "FAIL $m" }
proc ok {m} { puts "ok   $m" }
proc same {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] &&
          abs($a - $b) <= 1e-9 * max(1.0, abs($b))}
}

# ---- the specification's tables ----------------------------------------------------------
proc section_rows {text sec} {
    set in 0; set rows {}
    foreach l [split $text \n] {
        if {[regexp {^## §([0-9]+)\M} $l -> n]} { set in [expr {$n == $sec}]; continue }
        if {$in && [regexp {^\|(.*)\|\s*$} $l -> body]} {
            set cells {}
            foreach c [split $body |] { lappend cells [string trim $c] }
            if {[regexp {^-+$} [lindex $cells 0]]} continue
            lappend rows $cells
        }
    }
    return $rows
}

proc read_spec {spec} {
    if {![file readable $spec]} { bad "cannot read the DITAP specification at '$spec'"; return 0 }
    set f [open $spec]; set text [read $f]; close $f
    # §2 corners
    set rows [section_rows $text 2]
    set head {corner {kit Liberty of sg13g2_stdcell} {MOS section} {VDD (V)} {T (C)} {RC rules for OpenRCX}}
    if {[lindex $rows 0] ne $head} {
        bad "§2 corner table header is '[lindex $rows 0]', expected '$head'"; return 0
    }
    foreach r [lrange $rows 1 end] {
        if {[llength $r] != 6} { bad "§2 row '$r' has [llength $r] columns, expected 6"; continue }
        dict set ::spec2 [lindex $r 0] $r
    }
    if {![info exists ::spec2] || [dict size $::spec2] == 0} { bad "no corner rows in §2"; return 0 }
    # §12 constraints
    set rows [section_rows $text 12]
    if {[lindex $rows 0] ne {name value unit}} {
        bad "§12 table header is '[lindex $rows 0]', expected 'name value unit'"; return 0
    }
    foreach r [lrange $rows 1 end] {
        if {[llength $r] != 3} { bad "§12 row '$r' has [llength $r] columns, expected 3"; continue }
        dict set ::spec12 [lindex $r 0] [lrange $r 1 2]
    }
    if {![info exists ::spec12]} { bad "no rows in §12"; return 0 }
    return 1
}

# value of a §12 row, with its unit checked
proc spec12 {name unit} {
    if {![dict exists $::spec12 $name]} { bad "§12 has no row '$name'"; return "" }
    lassign [dict get $::spec12 $name] v u
    if {$u ne $unit} { bad "§12 '$name' unit is '$u', expected '$unit'"; return "" }
    if {![string is double -strict $v]} { bad "§12 '$name' value '$v' is not a number"; return "" }
    return $v
}

# ---- the SDC, evaluated with recording stubs --------------------------------------------
proc eval_sdc {sdc} {
    if {![file readable $sdc]} { bad "cannot read SDC '$sdc'"; return 0 }
    set i [interp create -safe]
    set ::rec {}
    foreach {cmd body} {
        current_design  {return DESIGN}
        get_ports       {return "PORTS([join $args])"}
        get_clocks      {return "CLOCKS([join $args])"}
        all_inputs      {if {$args eq "-no_clocks"} {return INPUTS_NOCLK}; if {$args eq ""} {return INPUTS}; error "all_inputs $args"}
        all_outputs     {if {$args eq ""} {return OUTPUTS}; error "all_outputs $args"}
    } { $i eval [list proc $cmd args $body] }
    foreach cmd {create_clock set_clock_uncertainty set_input_delay set_output_delay
                 set_input_transition set_load set_timing_derate set_max_transition
                 set_max_capacitance set_max_fanout} {
        $i alias $cmd record $cmd
    }
    if {[llength [$i eval {info commands unknown}]]} { $i eval {rename unknown {}} }
    set f [open $sdc]; set text [read $f]; close $f
    if {[catch {$i eval $text} e]} { bad "SDC '$sdc' does not evaluate: $e"; interp delete $i; return 0 }
    interp delete $i
    return 1
}
proc record {cmd args} { lappend ::rec [list $cmd $args]; return "" }

# the recorded calls of one command
proc calls {cmd} {
    set out {}
    foreach r $::rec { if {[lindex $r 0] eq $cmd} { lappend out [lindex $r 1] } }
    return $out
}
# one call of cmd whose arguments match the pattern list: returns the value bound to VALUE
proc one {what cmd pattern} {
    set found {}
    foreach a [calls $cmd] {
        if {[llength $a] != [llength $pattern]} continue
        set v ""; set hit 1
        foreach x $a p $pattern {
            if {$p eq "VALUE"} { set v $x } elseif {$x ne $p} { set hit 0; break }
        }
        if {$hit} { lappend found $v }
    }
    if {[llength $found] != 1} {
        bad "$what: [llength $found] '$cmd $pattern' commands in the SDC, expected 1"; return ""
    }
    return [lindex $found 0]
}
proc compare {what have want} {
    if {$have eq "" || $want eq ""} return
    if {[same $have $want]} { ok "$what: SDC $have, specification $want" } else {
        bad "$what: SDC $have, specification $want"
    }
}

proc check_sdc {} {
    set clocks [calls create_clock]
    if {[llength $clocks] != 1} { bad "[llength $clocks] create_clock commands, expected 1"; return }
    set c [lindex $clocks 0]
    if {[llength $c] != 5 || [lindex $c 0] ne "-name" || [lindex $c 2] ne "-period" ||
        [lindex $c 4] ne "PORTS(clk)"} {
        bad "create_clock '$c', expected '-name N -period P \[get_ports clk\]'"; return
    }
    set name [lindex $c 1]; set period [lindex $c 3]
    set clk "CLOCKS($name)"
    compare "spine block clk period (ns)" $period [spec12 "spine block clk period" ns]
    compare "clock uncertainty, setup (ns)" [one "uncertainty setup" set_clock_uncertainty [list -setup VALUE $clk]] \
        [spec12 "clock uncertainty, setup" ns]
    compare "clock uncertainty, hold (ns)" [one "uncertainty hold" set_clock_uncertainty [list -hold VALUE $clk]] \
        [spec12 "clock uncertainty, hold" ns]
    foreach {what cmd objs row} {"input delay" set_input_delay INPUTS_NOCLK "input delay"
                                 "output delay" set_output_delay OUTPUTS "output delay"} {
        set pct [spec12 $row "% of period"]
        set want [expr {$pct eq "" || ![string is double -strict $period] ? "" : $period * $pct / 100.0}]
        compare "$what (ns, $pct % of $period)" [one $what $cmd [list VALUE -clock $name $objs]] $want
    }
    compare "input transition (ns)" [one "input transition" set_input_transition [list VALUE INPUTS]] \
        [spec12 "input transition" ns]
    compare "output load (pF)" [one "output load" set_load [list VALUE OUTPUTS]] [spec12 "output load" pF]
    compare "timing derate, late" [one "derate late" set_timing_derate [list -late VALUE]] \
        [spec12 "timing derate, late" ""]
    compare "timing derate, early" [one "derate early" set_timing_derate [list -early VALUE]] \
        [spec12 "timing derate, early" ""]
    compare "max transition, data nets (ns)" [one "max transition" set_max_transition [list -data_path VALUE $clk]] \
        [spec12 "max transition, data nets" ns]
    compare "max capacitance (pF)" [one "max capacitance" set_max_capacitance [list VALUE DESIGN]] \
        [spec12 "max capacitance" pF]
    compare "max fanout" [one "max fanout" set_max_fanout [list VALUE DESIGN]] [spec12 "max fanout" ""]
    # nothing else may set these: each command is used exactly as compared above
    foreach {cmd n} {set_clock_uncertainty 2 set_input_delay 1 set_output_delay 1 set_input_transition 1
                     set_load 1 set_timing_derate 2 set_max_transition 1 set_max_capacitance 1
                     set_max_fanout 1} {
        set k [llength [calls $cmd]]
        if {$k != $n} { bad "$k $cmd commands in the SDC, expected $n" }
    }
}

# ---- corners: block/corners.tcl against §2 ----------------------------------------------
proc vt_of {libname} {
    # sg13g2_stdcell_typ_1p20V_25C -> {1.20 25}; ditap_slow_1p08V_125C -> {1.08 125}
    if {![regexp {_(\d+)p(\d+)V_(m?)(\d+)C$} $libname -> vi vf neg t]} { return "" }
    return [list "$vi.$vf" [expr {$neg eq "m" ? -$t : $t}]]
}
proc check_corners {file} {
    if {[catch {namespace eval ::cfg [list source $file]} e]} { bad "cannot read '$file': $e"; return 0 }
    if {![info exists ::cfg::ditap_corners]} { bad "'$file' sets no ditap_corners"; return 0 }
    set table $::cfg::ditap_corners
    if {[catch {dict size $table}]} { bad "ditap_corners is not a corner table"; return 0 }
    if {[lsort [dict keys $table]] ne [lsort [dict keys $::spec2]]} {
        bad "STA corners '[dict keys $table]', §2 corners '[dict keys $::spec2]'"
    }
    dict for {c row} $table {
        if {![dict exists $::spec2 $c]} continue
        lassign [dict get $::spec2 $c] - skit - svdd st srules
        if {[llength $row] != 3} { bad "$c: corner row '$row', expected {kit ditap rules}"; continue }
        lassign $row kit ditap rules
        foreach {what have want} [list "kit Liberty" $kit $skit "RC rules" $rules $srules] {
            if {$have eq $want} { ok "$c: $what $have" } else { bad "$c: $what $have, §2 says $want" }
        }
        set want "ditap_[string range $skit [string length sg13g2_stdcell_] end]"
        if {$ditap eq $want} { ok "$c: DITAP Liberty $ditap" } else { bad "$c: DITAP Liberty $ditap, expected $want (the kit Liberty's corner of §2)" }
        foreach lib [list $kit $ditap] {
            set vt [vt_of $lib]
            if {$vt eq "" || ![same [lindex $vt 0] $svdd] || ![same [lindex $vt 1] $st]} {
                bad "$c: $lib is not at VDD $svdd V and T $st C of §2"
            }
        }
    }
    return 1
}

# ---- the files named by an STA run -------------------------------------------------------
proc check_run {dir} {
    dict for {c row} $::cfg::ditap_corners {
        if {![dict exists $::spec2 $c]} continue
        lassign [dict get $::spec2 $c] - skit - - - srules
        set sditap "ditap_[string range $skit [string length sg13g2_stdcell_] end]"
        set rpt [file join $dir $c.rpt]
        set ext [file join $dir $c.ext.log]
        foreach f [list $rpt $ext] {
            if {![file readable $f]} { bad "$c: cannot read $f"; return }
        }
        set f [open $rpt]; set t [read $f]; close $f
        set libs [regexp -all -inline -line {^== liberty (\S+)$} $t]
        set names {}
        foreach {- p} $libs { lappend names [file rootname [file tail $p]] }
        if {$names eq [list $skit $sditap]} { ok "$c: STA read $names" } else {
            bad "$c: STA read Liberty '$names', §2 pairs '$skit' (and '$sditap')"
        }
        set r [regexp -all -inline -line {^== rc_rules (\S+)$} $t]
        if {[llength $r] == 2 && [file tail [lindex $r 1]] eq $srules} { ok "$c: STA report names $srules" } else {
            bad "$c: STA report names RC rules '[lindex $r 1]', §2 pairs '$srules'"
        }
        set f [open $ext]; set t [read $f]; close $f
        set r [regexp -all -inline -line {^== rc_rules (\S+)$} $t]
        if {[llength $r] == 2 && [file tail [lindex $r 1]] eq $srules} { ok "$c: parasitics extracted with $srules" } else {
            bad "$c: parasitics extracted with '[lindex $r 1]', §2 pairs '$srules'"
        }
    }
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts "usage: tclsh spec_values.tcl SPEC SDC CORNERS \[STA_DIR\]"; puts "SPEC VALUES: FAIL"; exit 1
}
lassign $argv spec sdc corners stadir
if {[catch {
    if {[read_spec $spec]} {
        if {[eval_sdc $sdc]} { check_sdc }
        if {[check_corners $corners] && $stadir ne ""} { check_run $stadir }
    }
} e]} { bad "checker error: $e" }
if {[llength $problems] == 0} { puts "SPEC VALUES: PASS"; exit 0 }
puts "SPEC VALUES: FAIL"; exit 1
