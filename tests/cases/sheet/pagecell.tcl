# Test code: read or set one cell of a Markdown table of a datasheet page (a planted copy).
#   tclsh pagecell.tcl get PAGE HEADER ROW COLUMN
#   tclsh pagecell.tcl set PAGE OUT HEADER ROW COLUMN VALUE
# HEADER: the start of the table's header line; ROW: the first cell of the row; COLUMN: the
# header text of the column. Exit 1 when the table, the row or the column is not found once.
# the output in UTF-8 whatever the locale (CI runs with LC_ALL=C)
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8
lassign $argv mode page
if {$mode eq "get"} { lassign [lrange $argv 2 end] head row col } else { lassign [lrange $argv 2 end] out head row col val }
set f [open $page r]; fconfigure $f -encoding utf-8; set lines [split [read $f] \n]; close $f
set hits [lsearch -all $lines "$head*"]
if {[llength $hits] != 1} { puts stderr "pagecell: [llength $hits] table headers start with '$head'"; exit 1 }
set i [lindex $hits 0]
set hcells [lmap x [lrange [split [lindex $lines $i] |] 1 end-1] {string trim $x}]
set ci [lsearch -exact $hcells $col]
if {$ci < 0} { puts stderr "pagecell: no column '$col' in '$head'"; exit 1 }
set found -1
for {set j [expr {$i + 2}]} {$j < [llength $lines] && [string match "|*" [lindex $lines $j]]} {incr j} {
    set cells [lrange [split [lindex $lines $j] |] 1 end-1]
    if {[string trim [lindex $cells 0]] eq $row} { set found $j; break }
}
if {$found < 0} { puts stderr "pagecell: no row '$row' in the table '$head'"; exit 1 }
if {$mode eq "get"} { puts [string trim [lindex $cells $ci]]; exit 0 }
lset cells $ci " $val "
lset lines $found "|[join $cells |]|"
set f [open $out w]; fconfigure $f -encoding utf-8 -translation lf; puts -nonewline $f [join $lines \n]; close $f
