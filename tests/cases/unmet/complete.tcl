# Completeness of UNMET.md, the list of misses (test 00_unmet_complete).
#
#   tclsh tests/cases/unmet/complete.tcl SPEC TOP [UNMET [MET [SCOPE]]]
#
# Reads the DITAP specification (SPEC): the cells of its §4 table, the corners of §2, the
# ids of its §8, §10 and §11 tables; the scope of each item (SCOPE, default
# TOP/tests/cases/unmet/scope.txt), the claims of what is met (MET, default
# TOP/tests/cases/unmet/met.txt), and UNMET.md (default TOP/UNMET.md). What "met" means:
#   §4 cell      built: cells/<cell>/<cell>.cdl and cells/<cell>/<cell>.tcl exist under TOP;
#   §5 views     of a built cell, each present under TOP: CDL (a .SUBCKT of the cell in
#                views/cdl/ditap.cdl), layout source (cells/<cell>/<cell>.tcl), LEF (a MACRO
#                in views/lef/ditap.lef), Verilog model (a module with a specify block in
#                views/verilog/ditap.v), Liberty (a cell group in views/lib/ditap_<x>.lib for
#                each corner of §2 whose kit Liberty is sg13g2_stdcell_<x>, and in every other
#                views/lib/*.lib), datasheet (views/doc/<cell>.md linking at least one plot
#                file that exists); an unbuilt cell has none;
#   §6, §7, figures, checks, faults: an item and cell (or "-") with a claim in MET whose
#                tests exist, mention the id and are not listed in UNMET.md as failing.
# Everything else must have a row in UNMET.md (outside "## Failing test cases"):
#   §4 cell          a row "- §4 ..." naming the cell;
#   §5 view          a row "- §5 ..." naming the cell and the view's word (CDL, layout source,
#                    LEF, Verilog, Liberty with the corner name, datasheet) and saying it is
#                    absent (no view, not present, missing, not built, not written, holds
#                    none); for an unbuilt cell a row "- §5 ..." naming the cell;
#   §6, §7 and cell  a row "- §6 ..." ("- §7 ...") naming the cell;
#   id and cell      a row that holds the id (or a range "C7 to C11", "D1..D8") and names the
#                    cell, or a group of SCOPE by its phrase, or "cells other than A, B"
#                    (every §4 cell but those named); a row that holds the id and names no
#                    cell, group or "cells other than" is about the whole item and covers
#                    every cell of its scope; an item of the library ("-") needs the id only.
# Cell names are whole words. Prints one line per miss and exits 1; any input that cannot be
# read or parsed stops the check with exit 1 ("UNMET COMPLETE ERROR: ...").

# The files hold "§" (UTF-8): read them and write the report as UTF-8 whatever the locale
# (CI runs with LC_ALL=C); tclsh must read this script as UTF-8 too (tclsh -encoding utf-8).
encoding system utf-8
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8
if {[string length "§"] != 1} { puts "UNMET COMPLETE ERROR: this script was not read as UTF-8 (run it with tclsh -encoding utf-8)"; exit 1 }
lassign $argv spec top unmet met scope
if {$top eq ""} { puts "UNMET COMPLETE ERROR: usage: complete.tcl SPEC TOP \[UNMET \[MET \[SCOPE\]\]\]"; exit 1 }
if {$unmet eq ""} { set unmet [file join $top UNMET.md] }
if {$met eq ""}   { set met   [file join $top tests cases unmet met.txt] }
if {$scope eq ""} { set scope [file join $top tests cases unmet scope.txt] }

proc die {msg} { puts "UNMET COMPLETE ERROR: $msg"; exit 1 }
proc slurp {path what} {
  if {![file readable $path]} { die "cannot read $what at '$path'" }
  set f [open $path]; set t [read $f]; close $f
  return $t
}
set misses {}
proc miss {msg} { lappend ::misses $msg }
# whole-word search of a name made of letters, digits and underscores (cell names are)
proc has_word {text w} {
  regexp -- "(^|\[^A-Za-z0-9_\])${w}(\$|\[^A-Za-z0-9_\])" $text
}

# ---- the specification -------------------------------------------------------------------
set stext [slurp $spec "the DITAP specification"]
set sec ""; set cells {}; set cellgroup [dict create]; set corners [dict create]
set ids {}; set idtext [dict create]; set sections {}
foreach line [split $stext \n] {
  if {[regexp {^## §([0-9]+)[ ]} $line -> n]} { set sec $n; lappend sections $n; continue }
  if {[regexp {^## } $line]} { set sec ""; continue }
  if {$sec eq "2" && [regexp {^\| *([a-z]+) *\| *sg13g2_stdcell_([A-Za-z0-9_]+) *\|} $line -> k x]} {
    dict set corners $k $x
  }
  if {$sec eq "4" && [regexp {^\| *([0-9]+) *\| *([^|]*[^ |]) *\|} $line -> g names]} {
    foreach c [split $names ,] {
      set c [string trim $c]
      if {![regexp {^[a-z][a-z0-9_]*$} $c]} { die "§4 table: '$c' is not a cell name (line: $line)" }
      if {$c in $cells} { die "§4 table: cell $c listed twice" }
      lappend cells $c; dict set cellgroup $c $g
    }
  }
  if {$sec in {8 10 11} && [regexp {^\| *([FCPD][0-9]+) *\| *([^|]*[^ |]) *\|} $line -> id text]} {
    if {$id in $ids} { die "§$sec table: id $id listed twice" }
    lappend ids $id; dict set idtext $id $text
  }
}
foreach n {2 4 5 6 7 8 10 11} {
  if {$n ni $sections} { die "the specification has no section '## §$n ': cannot read what it asks for" }
}
if {![llength $cells]} { die "no cell read from the §4 table of the specification" }
if {![dict size $corners]} { die "no corner read from the §2 table of the specification" }
foreach {p sn} {F 8 C 10 P 11 D 11} {
  if {![llength [lsearch -all -regexp $ids "^$p\[0-9\]+\$"]]} { die "no $p id read from the §$sn table of the specification" }
}

# ---- scope --------------------------------------------------------------------------------
set groups [dict create]; set scopes [dict create]; set lineno 0
foreach line [split [slurp $scope "the scope table"] \n] {
  incr lineno
  set t [string trim $line]
  if {$t eq "" || [string index $t 0] eq "#"} continue
  if {[regexp {^group +([A-Za-z0-9_]+) *\| *([^|]*[^ |]) *\| *(.*)$} $t -> gname phrase gcells]} {
    if {[dict exists $groups $gname]} { die "scope line $lineno: group $gname defined twice" }
    if {![llength $gcells]} { die "scope line $lineno: group $gname has no cell" }
    foreach c $gcells { if {$c ni $cells} { die "scope line $lineno: group $gname: $c is not a cell of the §4 table" } }
    dict set groups $gname [list $phrase $gcells]
  } elseif {[regexp {^scope +(§[0-9]+|[FCPD][0-9]+) *\| *(.*)$} $t -> id toks]} {
    if {[dict exists $scopes $id]} { die "scope line $lineno: $id has two scope rows" }
    if {![llength $toks]} { die "scope line $lineno: $id has an empty scope" }
    dict set scopes $id $toks
  } else {
    die "scope line $lineno: not a 'group NAME | PHRASE | CELLS' or 'scope ID | TOKENS' line: $t"
  }
}
set items [concat {§6 §7} $ids]
foreach id $items {
  if {![dict exists $scopes $id]} { die "$id of the specification has no scope row in the scope table: cannot tell which cells it applies to" }
}
dict for {id toks} $scopes {
  if {$id ni $items} { die "the scope table has a row for $id, which is not an id of the specification (§6, §7, §8, §10, §11)" }
}
# the cells of an item: a list of cells, or {-} for an item of the library
set scell [dict create]
dict for {id toks} $scopes {
  set cs {}
  foreach tk $toks {
    if {$tk eq "-"} {
      if {[llength $toks] != 1} { die "scope of $id: '-' stands alone" }
      set cs {-}
    } elseif {$tk eq "every"} { set cs [concat $cs $cells]
    } elseif {[dict exists $groups $tk]} { set cs [concat $cs [lindex [dict get $groups $tk] 1]]
    } elseif {$tk in $cells} { lappend cs $tk
    } else { die "scope of $id: '$tk' is not a §4 cell, a group, 'every' or '-'" }
  }
  dict set scell $id [lsort -unique $cs]
}
# cross-check with the table text: a §4 cell or a group phrase named there is in the scope
dict for {id text} $idtext {
  set cs [dict get $scell $id]
  foreach c $cells {
    if {[has_word $text $c] && $c ni $cs} { die "scope of $id leaves out $c, which the specification's row of $id names" }
  }
  dict for {gname g} $groups {
    lassign $g phrase gcells
    if {[string first [string tolower $phrase] [string tolower $text]] >= 0} {
      foreach c $gcells { if {$c ni $cs} { die "scope of $id leaves out $c of '$phrase', which the specification's row of $id names" } }
    }
  }
}

# ---- UNMET.md ----------------------------------------------------------------------------
set utext [slurp $unmet "UNMET.md"]
set rows {}; set failing {}; set in 0; set cursec ""; set cur ""
proc endrow {} {
  global cur rows cursec
  if {$cur ne "" && $cursec ne "Failing test cases"} { lappend rows $cur }
  set cur ""
}
foreach line [split $utext \n] {
  if {[regexp {^## (.*)$} $line -> h]} { endrow; set in 1; set cursec [string trim $h]; continue }
  if {!$in} continue
  if {[regexp {^- (.*)$} $line -> body]} {
    endrow; set cur $body
    if {$cursec eq "Failing test cases" && [regexp {^test `([^`]+)`} $body -> tn]} { lappend failing $tn }
  } elseif {[regexp {^  \S} $line] && $cur ne ""} {
    append cur " " [string trim $line]
  } else { endrow }
}
endrow
if {!$in} { die "UNMET.md has no '## ' section" }

# what a row names: its leading id, the F/C/P/D ids it holds (ranges expanded), the cells it
# names by name, the cells of the groups and "cells other than" phrases it holds
proc row_parse {body} {
  global cells groups
  set lead ""
  regexp {^(§[0-9]+|[FCPD][0-9]+)} $body -> lead
  set ids {}
  foreach {m p a q b} [regexp -all -inline {([FCPD])([0-9]+) *(?:to|\.\.|-|–) *([FCPD])([0-9]+)} $body] {
    if {$p eq $q} { for {set i $a} {$i <= $b} {incr i} { lappend ids $p$i } }
  }
  foreach {m id} [regexp -all -inline {(?:^|[^A-Za-z0-9_])([FCPD][0-9]+)(?![A-Za-z0-9_])} $body] { lappend ids $id }
  # "cells other than A, B and C": every cell but those; the names in it are not named cells
  set text $body; set gcells {}; set anygroup 0
  while {[regexp -indices {cells other than } $text head]} {
    set i [expr {[lindex $head 1] + 1}]; set end [lindex $head 1]; set excl {}
    while {[regexp -start $i -indices {\A([a-z][a-z0-9_]*)(, |,? and |,? or )?} $text all w sep]} {
      if {[string range $text {*}$w] ni $cells} break
      lappend excl [string range $text {*}$w]; set end [lindex $w 1]
      if {[lindex $sep 0] < 0} break
      set i [expr {[lindex $all 1] + 1}]
    }
    set text [string replace $text [lindex $head 0] $end " "]
    if {![llength $excl]} continue
    foreach c $cells { if {$c ni $excl} { lappend gcells $c } }
    set anygroup 1
  }
  dict for {gname g} $groups {
    lassign $g phrase cs
    if {[string first [string tolower $phrase] [string tolower $text]] >= 0} {
      set gcells [concat $gcells $cs]; set anygroup 1
    }
  }
  set named {}
  foreach c $cells { if {[has_word $text $c]} { lappend named $c } }
  return [dict create lead $lead ids [lsort -unique $ids] named $named gcells [lsort -unique $gcells] \
            anycell [expr {$anygroup || [llength $named]}] text $text body $body]
}
set prow {}
foreach r $rows { lappend prow [row_parse $r] }

# a row for §N naming the cell (and, if given, matching the regexp of a view)
# (a row for a missing view must also say that it is absent: "no view", "not present",
# "missing", "not built", "not written" or "holds none"; a row about a property of a view
# that is there does not stand for the view itself)
proc listed_sec {n cell {viewre ""}} {
  set ::by ""
  foreach p $::prow {
    if {[dict get $p lead] ne "§$n" || $cell ni [dict get $p named]} continue
    if {$viewre ne "" && ![regexp -nocase -- $viewre [dict get $p text]]} continue
    if {$viewre ne "" && ![regexp -nocase -- {\m(no views?|not present|missing|not built|not written|holds none)\M} [dict get $p text]]} continue
    set ::by [dict get $p body]
    return 1
  }
  return 0
}
# a row for an id and a cell ("-": an item of the library)
proc listed_id {id cell} {
  set ::by ""
  foreach p $::prow {
    if {$id ne [dict get $p lead] && $id ni [dict get $p ids]} continue
    set ::by [dict get $p body]
    if {$cell eq "-" || ![dict get $p anycell]} { return 1 }
    if {$cell in [dict get $p named] || $cell in [dict get $p gcells]} { return 1 }
    set ::by ""
  }
  return 0
}

# ---- claims ------------------------------------------------------------------------------
proc built {c} {
  expr {[file isfile [file join $::top cells $c $c.cdl]] && [file isfile [file join $::top cells $c $c.tcl]]}
}
set claims [dict create]; set lineno 0; set nclaim 0
foreach line [split [slurp $met "the table of claims"] \n] {
  incr lineno
  set t [string trim $line]
  if {$t eq "" || [string index $t 0] eq "#"} continue
  if {![regexp {^(§[0-9]+|[FCPD][0-9]+) +(\S+) +(\S.*)$} $t -> id cell tests]} {
    die "claims line $lineno: not 'ID CELL TEST ...': $t"
  }
  if {![dict exists $scell $id]} { miss "claim $id $cell (claims line $lineno): $id is not an item of the scope table"; continue }
  set cs [dict get $scell $id]
  if {$cs eq "-" && $cell ne "-"} { miss "claim $id $cell (claims line $lineno): $id is the library's, claim it with cell '-'"; continue }
  if {$cs ne "-" && $cell ni $cs} { miss "claim $id $cell (claims line $lineno): $cell is not in the scope of $id"; continue }
  if {$cell ne "-" && ![built $cell]} { miss "claim $id $cell (claims line $lineno): $cell is not built (no cells/$cell/$cell.cdl and .tcl)"; continue }
  if {[dict exists $claims "$id $cell"]} { miss "claim $id $cell (claims line $lineno): claimed twice"; continue }
  set ok 1
  foreach tn $tests {
    set tf [file join $top tests t $tn.sh]
    if {![file isfile $tf]} { miss "claim $id $cell (claims line $lineno): test '$tn' does not exist (tests/t/$tn.sh)"; set ok 0; continue }
    set f [open $tf]; set tt [read $f]; close $f
    if {![regexp "(^|\[^A-Za-z0-9_\])${id}(\$|\[^A-Za-z0-9_\])" $tt]} { miss "claim $id $cell (claims line $lineno): test '$tn' does not mention $id"; set ok 0 }
    if {$tn in $::failing} { miss "claim $id $cell (claims line $lineno): test '$tn' is listed in UNMET.md as a failing test case"; set ok 0 }
  }
  if {$ok} { dict set claims "$id $cell" $tests; incr nclaim }
}

# ---- §4 cells and §5 views ---------------------------------------------------------------
proc readall {path} {
  if {![file isfile $path]} { return "" }
  set f [open $path]; set t [read $f]; close $f; return $t
}
set lef  [readall [file join $top views lef ditap.lef]]
set cdl  [readall [file join $top views cdl ditap.cdl]]
set vlog [readall [file join $top views verilog ditap.v]]
set libs [dict create]
dict for {k x} $corners { dict set libs [file join $top views lib ditap_$x.lib] $k }
foreach f [glob -nocomplain -directory [file join $top views lib] *.lib] {
  if {![dict exists $libs $f]} { dict set libs $f "" }
}
set nbuilt 0; set nviews 0; set nlisted 0
# one line per item listed in UNMET.md, with the row that lists it
proc listed {what} {
  incr ::nlisted
  set r $::by
  if {[string length $r] > 90} { set r "[string range $r 0 86]..." }
  puts "LISTED $what: - $r"
}
foreach c $cells {
  if {![built $c]} {
    if {[listed_sec 4 $c]} { listed "§4 $c" } else { miss "§4 $c: not built (no cells/$c/$c.cdl and cells/$c/$c.tcl) and no row '- §4 ...' naming $c in UNMET.md" }
    if {[listed_sec 5 $c]} { listed "§5 $c" } else { miss "§5 $c: no view (the cell is not built) and no row '- §5 ...' naming $c in UNMET.md" }
    continue
  }
  incr nbuilt
  set views {}
  lappend views CDL {\mCDL\M} "views/cdl/ditap.cdl .SUBCKT $c" \
    [regexp -nocase -line "^\\.SUBCKT\[ \t\]+${c}(\[ \t\]|\$)" $cdl]
  lappend views "layout source" {layout source} "cells/$c/$c.tcl" 1
  lappend views LEF {\mLEF\M} "views/lef/ditap.lef MACRO $c" \
    [expr {[regexp -line "^MACRO\[ \t\]+$c\[ \t\]*\$" $lef] && [regexp -line "^END\[ \t\]+$c\[ \t\]*\$" $lef]}]
  set vhave 0
  if {[regexp -indices -line "^\[ \t\]*module\[ \t\]+$c\[ \t(;\]" $vlog m]} {
    set rest [string range $vlog [lindex $m 1] end]
    set e [string first "endmodule" $rest]
    if {$e > 0 && [regexp -line {^[ \t]*specify[ \t]*$} [string range $rest 0 $e]]} { set vhave 1 }
  }
  lappend views Verilog {Verilog} "views/verilog/ditap.v module $c with a specify block" $vhave
  dict for {f k} $libs {
    set t [readall $f]
    set have [regexp "(^|\n)\[ \t\]*cell\[ \t\]*\\(\[ \t\]*\"?$c\"?\[ \t\]*\\)" $t]
    set re {\mLiberty\M}
    if {$k ne ""} { append re ".*\\m$k\\M" }
    lappend views "Liberty[expr {$k ne "" ? " $k" : ""}]" $re "views/lib/[file tail $f] cell $c" $have
  }
  set doc [file join $top views doc $c.md]
  set dhave 0
  if {[file isfile $doc]} {
    foreach {m img} [regexp -all -inline {!\[[^\]]*\]\(([^)\s]+)\)} [readall $doc]] {
      if {[file isfile [file join $top views doc $img]]} { set dhave 1 }
    }
  }
  lappend views datasheet {datasheet} "views/doc/$c.md with a plot" $dhave
  foreach {vname re where have} $views {
    if {$have} { incr nviews; puts "PRESENT §5 $c $vname: $where"; continue }
    if {[listed_sec 5 $c $re]} { listed "§5 $c $vname"; continue }
    miss "§5 $c $vname: not present ($where) and no row '- §5 ...' naming $c and the $vname in UNMET.md"
  }
}
foreach d [glob -nocomplain -type d -directory [file join $top cells] *] {
  set c [file tail $d]
  if {[built $c] && $c ni $cells} { miss "cells/$c: a built cell that is not in the §4 table of the specification" }
}

# ---- §6, §7, figures, checks, faults -----------------------------------------------------
set nitems 0
foreach id $items {
  foreach c [dict get $scell $id] {
    incr nitems
    if {[dict exists $claims "$id $c"]} { puts "MET $id $c: tests [dict get $claims "$id $c"]"; continue }
    if {[string match §* $id]} {
      if {[listed_sec [string range $id 1 end] $c]} { listed "$id $c"; continue }
      miss "$id $c: not claimed met (tests/cases/unmet/met.txt) and no row '- $id ...' naming $c in UNMET.md"
    } else {
      if {[listed_id $id $c]} { listed "$id $c"; continue }
      if {$c eq "-"} {
        miss "$id: not claimed met (tests/cases/unmet/met.txt) and no row of UNMET.md holds $id"
      } else {
        miss "$id $c: not claimed met (tests/cases/unmet/met.txt) and no row of UNMET.md holds $id and names $c"
      }
    }
  }
}

puts "UNMET COMPLETE: [llength $cells] cells in §4 ($nbuilt built), [dict size $corners] corners in §2, [llength $ids] ids in §8, §10, §11; $nitems item-cell pairs, $nclaim claimed met; $nviews views present; $nlisted listed in UNMET.md"
if {[llength $misses]} {
  foreach m $misses { puts "UNMET COMPLETE MISS: $m" }
  puts "UNMET COMPLETE FAIL: [llength $misses] item(s) neither met nor listed"
  exit 1
}
puts "UNMET COMPLETE PASS"
exit 0
