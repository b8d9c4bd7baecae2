# C4 co-simulation corners (the DITAP specification, §10 C4: tt and ss).
# The MOS section, VDD and temperature of each corner are read from the project's corner
# table, char/corners.txt (the specification's §2 corners; tests/t/40_c4_corners.sh compares
# what C4 reads with §2). The clock period is this bench's choice: 2.0 ns at tt (the spine
# block clock of §12), 3.0 ns at ss, for the slower corner.
set ::c4_periods {tt 2.0e-9 ss 3.0e-9}
if {![info exists ::c4_corner_file]} {
    set ::c4_corner_file [file join [file dirname [file normalize [info script]]] .. .. char corners.txt]
}
# Stimulus constants (the same for every corner and cell; the active clock edge, rise or
# fall, is the cell's, from its characterisation data):
#  - cycles: 40 active clock edges, a sample after each clock edge (80 samples);
#  - seed: fixed, for the pseudo-random D sequence;
#  - ramp: 100 ps, 0 to 100 %, for CLK and D (the input transition of §12);
#  - D changes 0.3 period after an active edge (0.2 period before the inactive edge, 0.7
#    period before the edge that captures it): the longest setup and hold that a Verilog
#    view's specify block may state for the comparison to hold are 0.7 and 0.3 period;
#  - the output is sampled 0.2 period after each clock edge (0.3 period before the next):
#    a Verilog view's clock-to-output delays must be shorter than 0.2 period;
#  - output load: 10 fF (the output load of §12).
set ::c4_cycles      40
set ::c4_seed        20261217
set ::c4_ramp        1.0e-10
set ::c4_dchange     0.3
set ::c4_sample      0.2
set ::c4_load        10e-15
# The least number of compared samples for a verdict: 32 cycles, two samples each.
set ::c4_min_samples 64

# The C4 corners, each {name section vdd temp period}, in the order of ::c4_periods.
proc c4_corners {} {
    set path $::c4_corner_file
    if {![file isfile $path]} { error "corner table '$path' not found" }
    set f [open $path r]
    set rows [dict create]
    foreach l [split [read $f] "\n"] {
        if {[regexp {^\s*(#|$)} $l]} { continue }
        set tok [regexp -all -inline {\S+} $l]
        if {[llength $tok] != 5} { error "corner table line not parsed: '$l'" }
        lassign $tok name lib section vdd temp
        if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
            error "corner table line not parsed: '$l'"
        }
        dict set rows $name [list $section $vdd $temp]
    }
    close $f
    set out {}
    foreach {name period} $::c4_periods {
        if {![dict exists $rows $name]} { error "corner $name is not in '$path'" }
        lappend out [concat $name [dict get $rows $name] $period]
    }
    return $out
}

proc c4_corner {name} {
    foreach row [c4_corners] {
        if {[lindex $row 0] eq $name} { return $row }
    }
    error "C4: unknown corner '$name'"
}
