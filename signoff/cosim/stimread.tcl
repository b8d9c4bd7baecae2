# Reader of the C4 stimulus file (format 1, written by stim.tcl), for deck.tcl and
# compare.tcl: the '# key value' header, the '# sample <k> <time_s> <rise|fall> <cycle>' list
# (k counting up from 0, as many as '# samples' says) and the data rows '<time_s> <CLK> <D>'.
# Returns a dict of the header keys, with sample_list and rows added.
proc c4_read_stim {path} {
    if {![file isfile $path]} { error "[file tail $path] missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    set h [dict create]
    set samples {}
    set rows {}
    foreach l [split $text "\n"] {
        if {[regexp {^# sample (\d+) (\S+) (rise|fall) (\d+)$} $l -> k t e c]} {
            if {$k != [llength $samples]} { error "stimulus sample $k out of order" }
            lappend samples [list $k $t $e $c]
        } elseif {[regexp {^# ([a-z_]+) (\S+)} $l -> key v]} {
            dict set h $key $v
        } elseif {[regexp {^(\S+) ([01]) ([01])$} $l -> t c d] && [string is double -strict $t]} {
            lappend rows [list $t $c $d]
        } elseif {[string trim $l] ne "" && [string index $l 0] ni {# *}} {
            error "stimulus row not parsed: '$l'"
        }
    }
    foreach key {vdd samples} {
        if {![dict exists $h $key]} { error "stimulus header has no '$key'" }
    }
    if {[dict get $h samples] != [llength $samples]} {
        error "stimulus lists [llength $samples] samples, its header says [dict get $h samples]"
    }
    dict set h sample_list $samples
    dict set h rows $rows
    return $h
}
