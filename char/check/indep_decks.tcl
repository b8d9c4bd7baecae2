# DITAP independent simulation, deck writer and result reader (called by char/check/indep.sh;
# check code, written apart from the characteriser: no code of char/char.tcl or char/lib/).
#
#   tclsh indep_decks.tcl write PARAMS OUTDIR    writes OUTDIR/<deck>/check.sp and
#                                                OUTDIR/decks.list
#   tclsh indep_decks.tcl read PARAMS OUTDIR     reads OUTDIR/<deck>/check.out and writes
#                                                OUTDIR/sim.txt ("name value" per line)
#   tclsh indep_decks.tcl probe PARAMS OUTDIR    writes the edge probe deck
#                                                OUTDIR/edge_probe/check.sp
#   tclsh indep_decks.tcl proberes PARAMS OUTDIR prints the clock edge at which the cell
#                                                captures (rise or fall); exit 1 if neither
# PARAMS holds "name value" lines written by indep.sh (corner, table points and Liberty
# values). Units: ns, pF, V; sim.txt energies in pJ, charges in pC, powers in pW.
#
# Decks (each its own ngspice run; the definitions are those the Liberty header states):
#   arcN_a, arcN_b  the CLK->Q_N arc at table point N: a sequence of captures in which each
#                   output direction is judged after each of the four data histories
#                   (D arrives in the middle of the flat high phase after the previous edge
#                   (a) or of the flat low phase before the edge (b); the previous edge
#                   changed the output (c) or not (d)); no D change falls in the high phase
#                   of a judged edge; phases flat max(2 ns, 80 ns/pF x load).
#   pinsX           CLK and D pin events in every state (pin capacitance at the §12 input
#                   transition; pin energies at the passive table points), §12 output load;
#                   pinsXh: the D events of the high phase after the other kind of capture
#   leak_CDQ        one leakage state, set by a capture and held 81.92 us (doubling windows
#                   from 10 ns)
#   setup_*, hold_*  setup and hold at the point [3][2] (part cons; c2_setup_*, c2_hold_* at
#                   [1][1], part cons2): a reference, the safe and the unsafe side of the value
#   mpw_*           high and low pulses, both captured values
#   slew_*          the CLK slew limit (least load index); dslew: the D max_transition
#   edge_probe      which CLK edge captures D (run first, by indep.sh, before the Liberty
#                   file is read): CLK with 3 ns flat phases, D moving in the middle of
#                   every phase (in the low phases 0 1 1 0 1 0 0 1, in the high phases the
#                   complement), Q_N read at the end of every phase; "rise" when every
#                   reading is the complement of the D value before the rising edge that
#                   precedes it, "fall" when of the D value before the falling edge, else
#                   neither (the cell captures on no edge as an inverting D flop).
# The decks below are written for a cell that captures at the rising CLK edge. For a cell
# that captures at the falling edge (PARAMS "pol fall", from the edge probe), every deck's
# CLK source is the complement (VDD - v): "rising edge", "high phase" and "high pulse"
# below then read "the capturing edge", "the phase after it" and "a pulse of that phase".
# The results in sim.txt are named by the physical pins: CLK rise/fall events and CLK
# levels of the pin and leakage states are those of the CLK pin, a "high" pulse (mpw) is a
# pulse of CLK high; "edge" says which edge captured.
set mode [lindex $argv 0]
set pfile [lindex $argv 1]
set out [lindex $argv 2]
set f [open $pfile]
while {[gets $f line] >= 0} {
  if {[regexp {^(\S+)\s+(.*)$} $line -> k v]} { set P($k) $v }
}
close $f
proc p {k} { global P; if {![info exists P($k)]} { error "indep_decks: parameter $k missing" }; return $P($k) }
proc t {x} { return [format %.9g $x] }
proc tn {x} { return "[format %.9g $x]n" }
proc max2 {a b} { expr {$a > $b ? $a : $b} }

set VDD [p vdd]
set VH [expr {$VDD / 2.0}]
set V2 [expr {$VDD * 0.2}]
set V8 [expr {$VDD * 0.8}]
set parts [p parts]
proc want {part} { global parts; expr {[lsearch -exact $parts $part] >= 0} }
# the figures of parts cons, cons2 and mpw to simulate: every one, or (PARAMS "only", a
# list of deck name prefixes) those named
proc sel {name} {
  global P
  if {![info exists P(only)] || [string trim $P(only)] eq ""} { return 1 }
  foreach x $P(only) { if {[string match "$x*" $name]} { return 1 } }
  return 0
}

# ---------------------------------------------------------------------------------------
# a piecewise-linear source: list of "time value" pairs, each ramp appended in time order
proc pwl_new {v0} { return [list 0 $v0] }
proc pwl_ramp {var ts dur v1} {
  upvar $var w
  set tl [lindex $w end-1]; set vl [lindex $w end]
  if {$ts < $tl - 1e-9} { error "indep_decks: ramps overlap at $ts ns (last point $tl ns)" }
  if {$ts > $tl + 1e-9} { lappend w $ts $vl }
  lappend w [expr {$ts + $dur}] $v1
}
proc pwl_text {w} {
  set s ""
  foreach {a b} $w { append s " [tn $a] [t $b]" }
  return "PWL([string trim $s])"
}
proc lv {b} { global VDD; expr {$b ? $VDD : 0} }

# the CLK source line for the capturing edge: for "pol fall" its values complemented
# (PULSE(0 V ...) -> PULSE(V 0 ...), PWL values v -> VDD - v)
proc cksource {sources} {
  global P VDD
  if {![info exists P(pol)] || $P(pol) eq "rise"} { return $sources }
  if {$P(pol) ne "fall"} { error "indep_decks: pol '$P(pol)'" }
  set out {}; set n 0
  foreach l [split $sources \n] {
    if {[regexp {^Vck ck 0 PULSE\(0 (\S+) (.*)\)$} $l -> v rest]} {
      set l "Vck ck 0 PULSE($v 0 $rest)"; incr n
    } elseif {[regexp {^Vck ck 0 PWL\((.*)\)$} $l -> pts]} {
      set o {}
      foreach {a b} $pts { lappend o $a [t [expr {$VDD - $b}]] }
      set l "Vck ck 0 PWL([join $o { }])"; incr n
    }
    lappend out $l
  }
  if {$n != 1} { error "indep_decks: $n CLK sources in a deck" }
  return [join $out \n]
}
# the deck kind of a pulse of CLK high or low (min_pulse_width): the pulse of the phase
# after the capturing edge is "high" in the decks' terms
proc dkind {c} {
  global P
  if {$c ni {high low} || ![info exists P(pol)] || $P(pol) eq "rise"} { return $c }
  return [expr {$c eq "high" ? "low" : "high"}]
}
# the physical name of a pin event (pins decks) for the capturing edge: ckr.* <-> ckf.*,
# the CLK level of a D event's state complemented; of a leakage state CDQ: C complemented
proc physname {nm} {
  global P
  if {![info exists P(pol)] || $P(pol) eq "rise"} { return $nm }
  if {[regexp {^ck([rf])\.(.*)$} $nm -> e st]} { return "ck[expr {$e eq "r" ? "f" : "r"}].$st" }
  if {[regexp {^d([rf])\.([01])([01])$} $nm -> e c q]} { return "d$e.[expr {1 - $c}]$q" }
  if {[regexp {^([01])([01])([01])$} $nm -> c d q]} { return "[expr {1 - $c}]$d$q" }
  error "indep_decks: event name $nm"
}

# deck NAME TITLE SOURCES MEASURES TSTOP TMAX
proc deck {name title sources meas tstop tmax} {
  global out VDD
  set sources [cksource $sources]
  file mkdir $out/$name
  set f [open $out/$name/.spiceinit w]
  puts $f "set num_threads=1\nosdi [p kit]/libs.tech/ngspice/osdi/psp103.osdi\nosdi [p kit]/libs.tech/ngspice/osdi/psp103_nqs.osdi"
  close $f
  set f [open $out/$name/check.sp w]
  puts $f "* DITAP independent check: $title"
  puts $f ".lib [p kit]/libs.tech/ngspice/models/cornerMOSlv.lib [p sec]"
  puts $f ".include [p simnet]"
  puts $f ".temp [p temp]"
  puts $f ".options reltol=1e-4 trtol=1 method=gear"
  puts $f "Vsup vsup 0 $VDD"
  puts $f $sources
  puts $f "Xdut [p nodes] [p cell]"
  puts $f ".tran 10p [tn $tstop] 0 $tmax"
  puts $f ".control"
  puts $f "run"
  puts $f "let psup = -$VDD*i(vsup)"
  puts $f "let ick = -i(vck)"
  puts $f "let idn = -i(vdin)"
  puts $f [string trimright $meas]
  puts $f "quit"
  puts $f ".endc"
  puts $f ".end"
  close $f
  set f [open $out/decks.list a]; puts $f $name; close $f
  set f [open $out/$name/info w]; puts $f "tstop [t $tstop]"; close $f
}
# deck facts for the reader
proc info_put {name args} {
  global out
  set f [open $out/$name/info a]
  foreach {k v} $args { puts $f "$k $v" }
  close $f
}

# ---------------------------------------------------------------------------------------
# output arc: sequences of captures (c_k = value of D captured at edge k; Q_N = !c_k).
# Judged edges "k:history": the direction is that of Q_N (rise when c_k = 0).
#   a: every D change in the middle of the flat high phase after the previous edge; each
#      judged edge is followed by an edge that captures the same value (no D change in its
#      high phase)
#   b: every D change in the middle of the flat low phase before its edge
# Each phase is flat for max(2 ns, 80 ns/pF x load) after its ramp.
set SEQ(a) {0 1 0 0 1 1 0 0 1 0 1 1}
set JUDGE(a) {2 c 4 d 6 d 10 c}
set SEQ(b) {0 1 0 1 1 0 0 1}
set JUDGE(b) {2 c 3 c 5 d 7 d}
proc arcdeck {name sc cl hist} {
  global SEQ JUDGE VDD VH V2 V8
  set rc [expr {$sc / 0.6}]
  set rd [expr {[p dslew] / 0.6}]
  set F [max2 2.0 [expr {80.0 * $cl}]]
  set Per [expr {2.0 * ($rc + $F)}]
  set t0 [expr {$F + 0.5}]
  set seq $SEQ($hist)
  set n [llength $seq]
  set d [pwl_new [lv [lindex $seq 0]]]
  for {set k 1} {$k < $n} {incr k} {
    set c [lindex $seq $k]
    if {$c == [lindex $seq [expr {$k - 1}]]} continue
    set Rp [expr {$t0 + ($k - 1) * $Per}]
    if {$hist eq "a"} { set tm [expr {$Rp + $rc + $F / 2.0}] } else { set tm [expr {$t0 + $k * $Per - $F / 2.0}] }
    pwl_ramp d [expr {$tm - $rd / 2.0}] $rd [lv $c]
  }
  set m ""
  for {set k 0} {$k < $n} {incr k} {
    set R [expr {$t0 + $k * $Per}]
    append m "meas tran q$k find v(qn) at=[tn [expr {$R + $rc + $F - 0.05}]]\n"
    if {$k < $n - 1} { append m "meas tran ql$k find v(qn) at=[tn [expr {$R + $Per - 0.02}]]\n" }
  }
  set judged {}
  foreach {k h} $JUDGE($hist) {
    set R [expr {$t0 + $k * $Per}]
    set dir [expr {[lindex $seq $k] == 0 ? "rise" : "fall"}]
    set lo [expr {$dir eq "rise" ? $V2 : $V8}]
    set hi [expr {$dir eq "rise" ? $V8 : $V2}]
    append m "meas tran d$k when v(qn)=$VH $dir=1 td=[tn $R]\n"
    append m "meas tran a$k when v(qn)=$lo $dir=1 td=[tn $R]\n"
    append m "meas tran b$k when v(qn)=$hi $dir=1 td=[tn $R]\n"
    append m "meas tran e$k integ psup from=[tn $R] to=[tn [expr {$R + $rc + $F}]]\n"
    lappend judged $k $dir $hist$h [t [expr {$R + $rc / 2.0}]] [t [expr {$rc + $F}]]
  }
  deck $name "CLK->Q_N arc, CLK slew $sc ns, load $cl pF, D arrival $hist" \
    "Vck ck 0 PULSE(0 $VDD [tn $t0] [tn $rc] [tn $rc] [tn $F] [tn $Per])\nVdin dd 0 [pwl_text $d]\nCl qn 0 [t $cl]p" \
    $m [expr {$t0 + ($n - 1) * $Per + $rc + $F + 0.1}] 50p
  info_put $name seq $seq judged $judged
}

# ---------------------------------------------------------------------------------------
# pin events. Phases in order; in each phase (after the CLK ramp) two D slots. Names: CLK
# events ckr.<D><Q_N> / ckf.<D><Q_N>, D events dr.<CLK><Q_N> / df.<CLK><Q_N> (the state at
# the event); "-" is an event that is not measured. Each measured event has the plainest
# history its state allows: no D event since the last clock edge before it, and none in
# the phase before a measured clock edge, except where the state needs one (a CLK fall with
# D unlike the captured value follows one D change in the high phase; a rise that changes
# Q_N follows a D change in the low phase; a D event back to the captured value in a high
# phase follows the one that left it; a D event in a low phase with D unlike the captured
# value follows a change in the high phase before). A first capture of 1 sets every node
# from the operating point. Q_N after the captures: 0 1 0 1 1 1 1 0 0 0.
set PHASES {
  {E 1 -} {H} {F -} {L {f -}}
  {E 0 -} {H} {F ckf.01} {L {r dr.01}}
  {E 1 ckr.11} {H} {F ckf.10} {L {f df.00}}
  {E 0 ckr.00} {H {r dr.11}} {F ckf.11} {L {f df.01}}
  {E 0 -} {H} {F -} {L}
  {E 0 ckr.01} {H {r -} {f df.11}} {F -} {L}
  {E 0 -} {H} {F -} {L {r -}}
  {E 1 -} {H} {F -} {L}
  {E 1 ckr.10} {H {f df.10}} {F ckf.00} {L {r dr.00}}
  {E 1 -} {H {f -} {r dr.10}}
}
# A second sequence (the pins decks at the passive table points, names ending in h) in
# which each D event of the high phase measured above follows the other kind of capture:
# dr.11 after an edge that captured the value held (above: one that changed it); df.11,
# df.10 and dr.10 after an edge that changed it (above: one that held it). The energy of
# each of these events is the greater of the two sequences (the worst of two data
# histories).
set PHASES2 {
  {E 1 -} {H} {F -} {L {f -}}
  {E 0 -} {H} {F -} {L}
  {E 0 -} {H {r dr.11}} {F -} {L}
  {E 1 -} {H} {F -} {L {f -}}
  {E 0 -} {H {r -} {f df.11}} {F -} {L {r -}}
  {E 1 -} {H {f df.10}} {F -} {L}
  {E 0 -} {H} {F -} {L {r -}}
  {E 1 -} {H {f -} {r dr.10}}
}
proc pindeck {name s cl {seq PHASES}} {
  global VDD VH
  upvar #0 $seq PHASES
  set r [expr {$s / 0.6}]
  set G 2.5
  set F [expr {3 * $G + 2 * $r}]
  set dv [lindex $PHASES 0 1]
  set ck [pwl_new 0]; set d [pwl_new [lv $dv]]
  set t 1.0
  set m ""; set ev {}; set chk {}
  set qn x; set np 0
  foreach ph $PHASES {
    set kind [lindex $ph 0]
    incr np
    if {$kind eq "E" || $kind eq "F"} {
      set nm [lindex $ph end]
      pwl_ramp ck $t $r [expr {$kind eq "E" ? $VDD : 0}]
      if {$kind eq "E"} {
        if {[lindex $ph 1] != $dv} { error "indep_decks: pin sequence: D is $dv at a capture of [lindex $ph 1]" }
        set qn [expr {1 - $dv}]
      }
      if {$nm ne "-"} {
        append m "meas tran e_[string map {. _} $nm] integ psup from=[tn $t] to=[tn [expr {$t + $r + $G}]]\n"
        append m "meas tran q_[string map {. _} $nm] integ ick from=[tn $t] to=[tn [expr {$t + $r + 1.0}]]\n"
        lappend ev $nm [t [expr {$r + $G}]]
      }
      set t [expr {$t + $r}]
      continue
    }
    # H or L: flat phase of length F with up to two D events
    set ts [expr {$t + $G}]
    foreach e [lrange $ph 1 end] {
      lassign $e dir nm
      set dv [expr {$dir eq "r" ? 1 : 0}]
      pwl_ramp d $ts $r [lv $dv]
      if {$nm ne "-"} {
        append m "meas tran e_[string map {. _} $nm] integ psup from=[tn $ts] to=[tn [expr {$ts + $r + $G}]]\n"
        append m "meas tran q_[string map {. _} $nm] integ idn from=[tn $ts] to=[tn [expr {$ts + $r + 1.0}]]\n"
        lappend ev $nm [t [expr {$r + $G}]]
      }
      set ts [expr {$ts + $r + $G}]
    }
    if {$kind eq "H"} {
      append m "meas tran qp$np find v(qn) at=[tn [expr {$t + $F - 0.05}]]\n"
      lappend chk qp$np $qn
    }
    set t [expr {$t + $F}]
  }
  deck $name "CLK and D pin events, slews $s ns, load $cl pF" \
    "Vck ck 0 [pwl_text $ck]\nVdin dd 0 [pwl_text $d]\nCl qn 0 [t $cl]p" $m $t 50p
  info_put $name events $ev checks $chk
}

# ---------------------------------------------------------------------------------------
# leakage state CLK D Q_N: the opposite value captured first, then the state's value; CLK
# and D then set to the state; the state is set when the last ramp ends (time T) and held
# until T + 81.92 us. Supply power means over the doubling windows T + [10, 20] ns, T +
# [20, 40] ns ... T + [40.96, 81.92] us (lw0 .. lw12), Q_N at the end of each (lq0 ..
# lq12). Time steps: at most 20 ns, with time points forced (the corners of a PWL source
# on a node of its own, Vbrk) every 50 ps until T + 10 ns and 40 to a window after it.
# ngspice runs of 2026-12-17 at tt, states 000 and 011: the window means within 1.5 % of a
# run with a largest step of 20 ps ([10, 20] to [80, 160] ns) and of one with 0.5 ns (the
# later windows); a largest step of 2 ns alone put the [10, 20] ns mean 15 % low.
set LEAK_T0 10.0
set LEAK_NW 13
proc leakdeck {name st cl} {
  global VDD LEAK_T0 LEAK_NW
  lassign [split $st ""] sc sd sq
  set c [expr {1 - $sq}]
  set r [expr {[p dslew] / 0.6}]
  set ck [pwl_new 0]; set d [pwl_new [lv [expr {1 - $c}]]]
  pwl_ramp ck 1.0 $r $VDD
  pwl_ramp d 3.0 $r [lv $c]
  pwl_ramp ck 4.0 $r 0
  pwl_ramp ck 7.0 $r $VDD
  if {$sc} {
    set T [expr {7.0 + $r}]
    if {$sd != $c} { pwl_ramp d 8.5 $r [lv $sd]; set T [expr {8.5 + $r}] }
  } else {
    pwl_ramp ck 9.0 $r 0
    set T [expr {9.0 + $r}]
    if {$sd != $c} { pwl_ramp d 10.5 $r [lv $sd]; set T [expr {10.5 + $r}] }
  }
  # forced time points: a source toggling between 0 and 1 mV on its own node
  set bk "0n 0"; set v 0
  for {set i 1} {$i * 0.05 < $T + $LEAK_T0} {incr i} { set v [expr {1e-3 - $v}]; append bk " [tn [expr {$i * 0.05}]] [t $v]" }
  set m ""
  set a $LEAK_T0
  for {set k 0} {$k < $LEAK_NW} {incr k} {
    for {set i 0} {$i < 40} {incr i} { set v [expr {1e-3 - $v}]; append bk " [tn [expr {$T + $a + $a * $i / 40.0}]] [t $v]" }
    append m "meas tran lw$k avg psup from=[tn [expr {$T + $a}]] to=[tn [expr {$T + 2 * $a}]]\n"
    append m "meas tran lq$k find v(qn) at=[tn [expr {$T + 2 * $a}]]\n"
    set a [expr {2 * $a}]
  }
  deck $name "leakage state CLK D Q_N = $sc $sd $sq" \
    "Vck ck 0 [pwl_text $ck]\nVdin dd 0 [pwl_text $d]\nCl qn 0 [t $cl]p\nVbrk nbrk 0 PWL($bk)\nRbrk nbrk 0 1meg" \
    $m [expr {$T + $a + 0.5}] 20n
  info_put $name state $st T [t $T]
}

# ---------------------------------------------------------------------------------------
# one judged rising edge E1 after a capture of the opposite value at E0.
#   kind setup: D = !cap until te1 - skew (D 50 %), then cap
#   kind hold:  D = !cap, takes cap in the flat low phase before E1 (its 50 % point 2 ns
#               + half its ramp before E1's ramp, or earlier so that its ramp ends 0.5 ns
#               before D leaves), leaves it at te1 + skew
#   kind high:  (min_pulse_width rise_constraint) D takes cap in the low phase (as for
#               hold); E1 is a high pulse of 50-50 width W; watched until 5.0 ns after the
#               pulse's falling 50 % point (the end of a 5 ns low phase; CLK stays low)
#   kind low:   (fall_constraint) D takes cap in the middle of the high phase after E0; a
#               low phase of 50-50 width W ends at E1; watched until 5.0 ns after te1
# setup and hold: the high phase after E1 lasts 5.0 ns (50 % to 50 %); watched until 0.5 ns
# after the end of the ramp of the falling edge that ends it.
# The first Q_N crossing of VDD/2 after the start of E1's ramp is the capture; a second
# crossing before the end of the watch fails it.
proc edgedeck {name kind cap sc sd skew {W 0}} {
  global VDD VH
  set rc [expr {$sc / 0.6}]; set rd [expr {$sd / 0.6}]
  set ck [pwl_new 0]; set d [pwl_new [lv [expr {1 - $cap}]]]
  set R0 1.0
  pwl_ramp ck $R0 $rc $VDD
  if {$kind eq "low"} {
    set Hf [expr {4.0 + $rd}]
    pwl_ramp d [expr {$R0 + $rc + $Hf / 2.0 - $rd / 2.0}] $rd [lv $cap]
    set Fs [expr {$R0 + $rc + $Hf}]
    pwl_ramp ck $Fs $rc 0
    set R1 [expr {$Fs + $W}]
    if {$W < $rc - 1e-9} { error "indep_decks: $name: low pulse $W ns narrower than the ramp $rc ns" }
    pwl_ramp ck $R1 $rc $VDD
    set te1 [expr {$R1 + $rc / 2.0}]
    set tw [expr {$te1 + 5.0}]
  } else {
    set Fs [expr {$R0 + $rc + 2.0}]
    pwl_ramp ck $Fs $rc 0
    set Lf [expr {4.0 + 3.0 * $rd}]
    set R1 [expr {$Fs + $rc + $Lf}]
    set te1 [expr {$R1 + $rc / 2.0}]
    set tmid [expr {$R1 - 2.0 - $rd / 2.0}]
    switch $kind {
      setup { pwl_ramp d [expr {$te1 - $skew - $rd / 2.0}] $rd [lv $cap] }
      hold  { # D takes the value 2 ns before E1's ramp (its ramp's middle), or 0.5 ns
              # before it leaves the value when that is earlier
              set tl [expr {$te1 + $skew - $rd / 2.0}]
              set tk [expr {min($tmid - $rd / 2.0, $tl - 0.5 - $rd)}]
              if {$tk < $Fs + $rc + 0.2} { error "indep_decks: $name: hold skew $skew ns leaves no low phase before it" }
              pwl_ramp d $tk $rd [lv $cap]
              pwl_ramp d $tl $rd [lv [expr {1 - $cap}]] }
      high  { pwl_ramp d [expr {$tmid - $rd / 2.0}] $rd [lv $cap] }
    }
    pwl_ramp ck $R1 $rc $VDD
    if {$kind eq "high"} {
      if {$W < $rc - 1e-9} { error "indep_decks: $name: high pulse $W ns narrower than the ramp $rc ns" }
      pwl_ramp ck [expr {$R1 + $W}] $rc 0
      set tw [expr {$te1 + $W + 5.0}]
    } else {
      if {$rc > 5.0} { error "indep_decks: $name: CLK ramp $rc ns longer than the 5 ns high phase" }
      pwl_ramp ck [expr {$te1 + 5.0 - $rc / 2.0}] $rc 0
      set tw [expr {$te1 + 5.0 + $rc / 2.0 + 0.5}]
    }
  }
  set m "meas tran qb find v(qn) at=[tn $R1]\n"
  append m "meas tran x1 when v(qn)=$VH cross=1 td=[tn $R1]\n"
  append m "meas tran x2 when v(qn)=$VH cross=2 td=[tn $R1]\n"
  deck $name "$kind, captured $cap, CLK slew $sc ns, D slew $sd ns, skew [t $skew] ns, width [t $W] ns" \
    "Vck ck 0 [pwl_text $ck]\nVdin dd 0 [pwl_text $d]\nCl qn 0 [t [p cload]]p" $m $tw 50p
  info_put $name te1 [t $te1] cap $cap tw [t $tw]
}

# ---------------------------------------------------------------------------------------
# capture sequence for the slew limits: captures 0 1 0 1 0 0 at edges 0..5; D changes in
# the middle of the flat part of a phase: edge 1 high phase (D rises), edge 2 low (falls),
# edge 3 low (rises), edge 4 high (falls). Q_N must be right at the end of every phase
# after edge 0 and cross VDD/2 exactly 4 times after the end of edge 0's high phase.
#   kind clk: CLK slew sc, load the least load index of the delay table, every phase flat
#             for max(2 ns, 80 ns/pF x load) after its ramp (as in the history sequence of
#             the output arc), or for long - ramp where long (ns, 50 % to 50 %) is given,
#             D slew = the §12 input transition
#   kind d:   CLK slew = the §12 input transition, phases 5.0 ns (50 % to 50 %), D slew sd
set SSEQ {0 1 0 1 0 0}
set SPH {- H L L H -}
proc slewdeck {name kind sc sd {long 0}} {
  global SSEQ SPH VDD VH
  set rc [expr {$sc / 0.6}]; set rd [expr {$sd / 0.6}]
  if {$kind eq "clk"} { set F [max2 2.0 [expr {80.0 * [p lmin]}]]; set cl [p lmin] } else { set F [expr {5.0 - $rc}]; set cl [p cload] }
  if {$long > 0} { set F [max2 $F [expr {$long - $rc}]] }
  set Per [expr {2.0 * ($rc + $F)}]
  set t0 1.0
  set n [llength $SSEQ]
  set d [pwl_new [lv [lindex $SSEQ 0]]]
  set m ""
  for {set k 1} {$k < $n} {incr k} {
    set Rp [expr {$t0 + ($k - 1) * $Per}]
    if {[lindex $SPH $k] eq "H"} { set mid [expr {$Rp + $rc + $F / 2.0}] } else { set mid [expr {$Rp + 2 * $rc + 1.5 * $F}] }
    if {[lindex $SSEQ $k] != [lindex $SSEQ [expr {$k - 1}]]} {
      set w [lindex $d end-1]
      set ts [expr {$mid - $rd / 2.0}]
      if {$ts < $w} { set ts $w }
      pwl_ramp d $ts $rd [lv [lindex $SSEQ $k]]
    }
  }
  for {set k 0} {$k < $n} {incr k} {
    set R [expr {$t0 + $k * $Per}]
    append m "meas tran qh$k find v(qn) at=[tn [expr {$R + $rc + $F - 0.02}]]\n"
    append m "meas tran ql$k find v(qn) at=[tn [expr {$R + 2 * $rc + 2 * $F - 0.02}]]\n"
  }
  set tx [expr {$t0 + $rc + $F - 0.02}]
  for {set j 1} {$j <= 6} {incr j} { append m "meas tran x$j when v(qn)=$VH cross=$j td=[tn $tx]\n" }
  set tstop [expr {$t0 + $n * $Per - 0.01}]
  deck $name "capture sequence, CLK slew $sc ns, D slew $sd ns, load $cl pF" \
    "Vck ck 0 PULSE(0 $VDD [tn $t0] [tn $rc] [tn $rc] [tn $F] [tn $Per])\nVdin dd 0 [pwl_text $d]\nCl qn 0 [t $cl]p" $m $tstop [expr {$F > 100.0 ? "[t [expr {$F / 2000.0}]]n" : "50p"}]
  info_put $name seq $SSEQ tstop [t $tstop]
}

# ---------------------------------------------------------------------------------------
# edge probe: which CLK edge captures D (physical CLK: the source is never complemented)
set PA {0 1 1 0 1 0 0 1}
proc probedeck {name} {
  global PA VDD
  set r [expr {[p dslew] / 0.6}]
  set F 3.0
  set Per [expr {2.0 * ($r + $F)}]
  set t0 [expr {1.0 + $F}]
  set n [llength $PA]
  # D: a_k in the low phase before rising edge k (from the middle of that phase), its
  # complement in the high phase after it (from the middle of that phase)
  set d [pwl_new [lv [lindex $PA 0]]]
  set cur [lindex $PA 0]
  set m ""
  for {set k 0} {$k < $n} {incr k} {
    set R [expr {$t0 + $k * $Per}]
    set a [lindex $PA $k]
    if {$k > 0 && $a != $cur} { pwl_ramp d [expr {$R - $F / 2.0 - $r / 2.0}] $r [lv $a]; set cur $a }
    set b [expr {1 - $a}]
    pwl_ramp d [expr {$R + $r + $F / 2.0 - $r / 2.0}] $r [lv $b]; set cur $b
    append m "meas tran ph$k find v(qn) at=[tn [expr {$R + $r + $F - 0.05}]]\n"
    append m "meas tran pl$k find v(qn) at=[tn [expr {$R + $Per - 0.05}]]\n"
  }
  deck $name "edge probe: which CLK edge captures D" \
    "Vck ck 0 PULSE(0 $VDD [tn $t0] [tn $r] [tn $r] [tn $F] [tn $Per])\nVdin dd 0 [pwl_text $d]\nCl qn 0 [t [p cload]]p" \
    $m [expr {$t0 + $n * $Per - 0.01}] 50p
}
if {$mode eq "probe"} {
  file delete $out/decks.list
  unset -nocomplain P(pol)
  probedeck edge_probe
  exit 0
}

# ---------------------------------------------------------------------------------------
proc margin {v} { set m [expr {0.1 * abs($v)}]; if {$m < 0.004} { set m 0.004 }; return $m }

if {$mode eq "write"} {
  file delete $out/decks.list
  if {[want arcs]} {
    foreach a {1 2 3 4} {
      foreach h {a b} { arcdeck arc${a}_$h [p arc$a.s] [p arc$a.l] $h }
    }
  }
  if {[want pins]} {
    pindeck pinsc [p dslew] [p cload]
    foreach x [p pas.list] { pindeck pins$x [p pas$x.s] [p cload]; pindeck pins${x}h [p pas$x.s] [p cload] PHASES2 }
  }
  if {[want leak]} {
    foreach st {000 001 010 011 100 101 110 111} { leakdeck leak_$st $st [p cload] }
  }
  foreach {part pre} {cons "" cons2 c2_} {
    if {![want $part]} continue
    set sd [p ${pre}con.sd]; set sc [p ${pre}con.sc]
    set ref [expr {1.0 + $sd / 1.2 + $sc / 1.2}]
    foreach {c kind cap} {setup_rise setup 1 setup_fall setup 0 hold_rise hold 0 hold_fall hold 1} {
      if {![sel $pre${c}_]} continue
      set v [p $pre$c]; set mg [margin $v]
      edgedeck $pre${c}_ref $kind $cap $sc $sd $ref
      edgedeck $pre${c}_safe $kind $cap $sc $sd [expr {$v + $mg}]
      edgedeck $pre${c}_unsafe $kind $cap $sc $sd [expr {$v - $mg}]
    }
  }
  if {[want mpw]} {
    foreach x [p mpw.list] {
      set sc [p mpw$x.s]; set rc [expr {$sc / 0.6}]
      foreach c {high low} {
        if {![sel mpw${x}_$c]} continue
        set kind [dkind $c]
        set v [p mpw$x.$c]; set mg [margin $v]
        foreach cap {0 1} {
          edgedeck mpw${x}_${c}${cap}_ref $kind $cap $sc [p dslew] 0 [expr {5.0 + $rc}]
          edgedeck mpw${x}_${c}${cap}_safe $kind $cap $sc [p dslew] 0 [max2 $rc [expr {$v + $mg}]]
          # the unsafe side: a margin narrower; none when that is narrower than the
          # triangular pulse; the triangular pulse itself when the value is that pulse
          # (within 0.1 %)
          if {$v - $mg >= $rc} {
            edgedeck mpw${x}_${c}${cap}_unsafe $kind $cap $sc [p dslew] 0 [expr {$v - $mg}]
          } elseif {abs($v - $rc) <= 0.001 * $rc} {
            edgedeck mpw${x}_${c}${cap}_tri $kind $cap $sc [p dslew] 0 $rc
          }
        }
      }
    }
  }
  if {[want slew]} {
    slewdeck slew_at clk [p ckmax] [p dslew]
    if {[p ckmax] < [p smax] * (1 - 1e-6)} { slewdeck slew_over clk [expr {[p ckmax] * 1.1}] [p dslew] }
    if {[p cklong] > 0} {
      slewdeck slew_atl clk [p ckmax] [p dslew] [p cklong]
      if {[p ckmax] < [p smax] * (1 - 1e-6)} { slewdeck slew_overl clk [expr {[p ckmax] * 1.1}] [p dslew] [p cklong] }
    }
  }
  if {[want dslew]} {
    slewdeck dslew_at d [p dslew] [p dmax]
  }
  exit 0
}

# one judged-edge deck (for char/check/indep_bisect.sh):
#   tclsh indep_decks.tcl edge PARAMS OUTDIR NAME KIND CAP CLKSLEW DSLEW SKEW [WIDTH]
if {$mode eq "edge"} {
  file delete $out/decks.list
  lassign [lrange $argv 3 end] name kind cap sc sd skew W
  if {$W eq ""} { set W 0 }
  edgedeck $name [dkind $kind] $cap $sc $sd $skew $W
  exit 0
}

# =======================================================================================
# read: results into sim.txt (or, with mode edgeres NAME, one judged edge: "delay held")
if {$mode ni {read edgeres proberes}} { puts stderr "usage: indep_decks.tcl write|read|edge|edgeres|probe|proberes PARAMS OUTDIR ..."; exit 2 }
set res {}
proc put {k v} { global res; lappend res "$k $v" }
proc fail {msg} { puts stderr "indep.sh: $msg"; exit 1 }
proc deckinfo {name} {
  global out
  set f [open $out/$name/info]; set I {}
  while {[gets $f line] >= 0} { if {[regexp {^(\S+)\s+(.*)$} $line -> k v]} { dict set I $k $v } }
  close $f; return $I
}
# measured values of a deck (ngspice "name = value" lines); a name not printed is absent
proc meas {name} {
  global out
  set f [open $out/$name/check.out]; set M {}
  while {[gets $f line] >= 0} {
    if {[regexp {^\s*(\w+)\s+=\s+(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> k v]} { dict set M $k $v }
  }
  close $f; return $M
}
proc need {M deck k} {
  if {![dict exists $M $k]} { fail "measure $k did not print in $deck" }
  return [dict get $M $k]
}
proc side {v} { global VH; expr {$v > $VH ? 1 : 0} }

# the edge probe: Q_N at the end of the high phase after rising edge k (ph) and of the low
# phase after it (pl). Capture at the rising edge: both are !a_k. Capture at the falling
# edge: ph is !b_(k-1) = a_(k-1) (from the falling edge before), pl is !b_k = a_k.
if {$mode eq "proberes"} {
  set M [meas edge_probe]
  set wr ""; set wf ""
  for {set k 1} {$k < [llength $PA]} {incr k} {
    set a [lindex $PA $k]; set ap [lindex $PA [expr {$k - 1}]]
    set h [side [need $M edge_probe ph$k]]; set l [side [need $M edge_probe pl$k]]
    if {$h != 1 - $a || $l != 1 - $a} { append wr " $k" }
    if {$h != $ap || $l != $a} { append wf " $k" }
  }
  if {$wr eq "" && $wf ne ""} { puts rise; exit 0 }
  if {$wf eq "" && $wr ne ""} { puts fall; exit 0 }
  set q {}
  for {set k 1} {$k < [llength $PA]} {incr k} { lappend q [format %.2f [need $M edge_probe ph$k]] [format %.2f [need $M edge_probe pl$k]] }
  puts stderr "indep.sh: edge probe: Q_N captured D at neither CLK edge as an inverting flop (Q_N at the phase ends: $q V; cycles off a rising-edge capture:$wr, off a falling-edge capture:$wf)"
  exit 1
}
put vdd $VDD
put edge [p pol]
if {[want arcs]} {
  foreach a {1 2 3 4} {
    put arc$a.slew [p arc$a.s]; put arc$a.load [p arc$a.l]; put arc$a.i [p arc$a.i]; put arc$a.j [p arc$a.j]
    foreach h {a b} {
      set dn arc${a}_$h; set M [meas $dn]; set I [deckinfo $dn]
      set seq [dict get $I seq]
      # every capture of the sequence right, else its histories are not the ones intended
      set why ""
      # (Q_N at the end of the high and of the low phase after each edge)
      for {set k 0} {$k < [llength $seq]} {incr k} {
        set q [need $M $dn q$k]
        if {[side $q] != 1 - [lindex $seq $k]} { append why ",edge${k}_high:[format %.3g $q]V" }
        if {$k == [llength $seq] - 1} continue
        set q [need $M $dn ql$k]
        if {[side $q] != 1 - [lindex $seq $k]} { append why ",edge${k}_low:[format %.3g $q]V" }
      }
      # each judged edge crosses 50 %, then 20 % and 80 % (in its direction) after its ramp
      # starts: an output already past the first threshold before the edge (a sag of a
      # floating output) has no transition to measure; the sequence then counts as one
      # whose captures are not right
      foreach {k dir hh te win} [dict get $I judged] {
        set miss_ {}
        set lvl [dict create d 50% a [expr {$dir eq "rise" ? "20%" : "80%"}] b [expr {$dir eq "rise" ? "80%" : "20%"}]]
        foreach x {d a b} { if {![dict exists $M $x$k]} { lappend miss_ [dict get $lvl $x] } }
        if {[llength $miss_]} {
          set before [expr {$k > 0 && [dict exists $M ql[expr {$k - 1}]] ? "(Q_N:[format %.3g [dict get $M ql[expr {$k - 1}]]]V_before)" : ""}]
          append why ",edge${k}_no_${dir}_crossing_of_[join $miss_ _]$before"
        }
      }
      put arc$a.valid.$h [expr {$why eq "" ? 1 : 0}]
      if {$why ne ""} { put arc$a.why.$h [string range $why 1 end]; continue }
      foreach {k dir hh te win} [dict get $I judged] {
        set tr [expr {$dir eq "rise" ? "rise_transition" : "fall_transition"}]
        put arc$a.cell_$dir.$hh [t [expr {[need $M $dn d$k] * 1e9 - $te}]]
        put arc$a.$tr.$hh [t [expr {([need $M $dn b$k] - [need $M $dn a$k]) * 1e9}]]
        put arc$a.e_$dir.$hh [t [expr {[need $M $dn e$k] * 1e12}]]
        put arc$a.w_$dir.$hh $win
      }
    }
  }
}
if {[want pins]} {
  foreach x [concat c [p pas.list]] {
    if {$x eq "c"} { put pinsc.slew [p dslew] } else { put pins$x.slew [p pas$x.s]; put pins$x.i $x }
    # the decks of this point: the first sequence, and at the passive table points the
    # second (its D events' energies: the greater of the two)
    set E [dict create]
    foreach dn [expr {$x eq "c" ? [list pins$x] : [list pins$x pins${x}h]}] {
      set M [meas $dn]; set I [deckinfo $dn]
      foreach {k want} [dict get $I checks] {
        set q [need $M $dn $k]
        if {[side $q] != $want} { fail "$dn: Q_N is $q V at the end of high phase [string range $k 2 end], not [expr {$want ? "high" : "low"}]" }
      }
      foreach {nm win} [dict get $I events] {
        set mn [string map {. _} $nm]
        set pn [physname $nm]
        set e [expr {[need $M $dn e_$mn] * 1e12}]
        if {$dn eq "pins${x}h"} {
          if {![dict exists $E $pn]} { fail "$dn: event $nm is not in the first sequence" }
          put pins$x.e2_$pn [t $e]
          if {$e > [dict get $E $pn]} { dict set E $pn $e }
          continue
        }
        dict set E $pn $e
        put pins$x.w_$pn $win
        set q [expr {[need $M $dn q_$mn] / $VDD * 1e12}]
        if {[string match *f.* $pn]} { set q [expr {-$q}] }
        put pins$x.c_$pn [t $q]
      }
    }
    dict for {pn e} $E { put pins$x.e_$pn [t $e] }
  }
}
# leakage of a state: the first window whose mean is within 5 % of the next window's mean
# (|m_k - m_k+1| <= 0.05 |m_k+1|) with Q_N right at the end of the next window; else
# (unsettled) the least window mean while Q_N is right. leak.S the value (pW), leakset.S
# 1 settled or 0, leakwin.S the window (ns, from the state's setting), leaknr.S the number
# of windows at whose end Q_N is still right (from the first), leakwrong.S the time Q_N
# was first seen wrong ("none"), leakw.S the window means (pW, comma-separated)
if {[want leak]} {
  foreach ds {000 001 010 011 100 101 110 111} {
    set dn leak_$ds; set M [meas $dn]; set st [physname $ds]
    set ms {}; set nr 0; set wrong none; set a $LEAK_T0
    for {set k 0} {$k < $LEAK_NW} {incr k} {
      lappend ms [expr {[need $M $dn lw$k] * 1e12}]
      set q [need $M $dn lq$k]
      if {$wrong eq "none"} { if {[side $q] == [string index $st 2]} { incr nr } else { set wrong "[t [expr {2 * $a}]]ns:[format %.3g $q]V" } }
      set a [expr {2 * $a}]
    }
    set val ""; set set_ 0; set win ""
    for {set k 0} {$k + 1 < $nr} {incr k} {
      set m0 [lindex $ms $k]; set m1 [lindex $ms [expr {$k + 1}]]
      if {abs($m0 - $m1) <= 0.05 * abs($m1)} { set val $m0; set set_ 1; break }
    }
    if {!$set_} {
      for {set k 0} {$k < $nr} {incr k} { if {$val eq "" || [lindex $ms $k] < $val} { set val [lindex $ms $k]; set kk $k } }
      if {$nr > 0} { set k $kk }
    }
    if {$val eq ""} { put leak.$st none; put leakwin.$st none } else {
      put leak.$st [t $val]
      put leakwin.$st [t [expr {$LEAK_T0 * 2 ** $k}]]-[t [expr {$LEAK_T0 * 2 ** ($k + 1)}]]
    }
    put leakset.$st $set_; put leaknr.$st $nr; put leakwrong.$st $wrong
    set l {}; foreach x $ms { lappend l [format %.4g $x] }
    put leakw.$st [join $l ,]
  }
}
# a judged edge deck: delay from te1 to the first crossing (none if absent), held (no
# second crossing before the end of the watch)
proc edge_res {key dn} {
  set M [meas $dn]; set I [deckinfo $dn]
  set qb [need $M $dn qb]
  # Q_N must hold the previous capture until the judged edge
  put $key.before [expr {[side $qb] == [dict get $I cap] ? 1 : 0}]
  if {[dict exists $M x1]} { put $key.delay [t [expr {[dict get $M x1] * 1e9 - [dict get $I te1]}]] } else { put $key.delay none }
  put $key.held [expr {[dict exists $M x2] ? 0 : 1}]
}
if {$mode eq "edgeres"} {
  edge_res e [lindex $argv 3]
  foreach r $res { set E([lindex $r 0]) [lindex $r 1] }
  # a Q_N that left the previous value before the judged edge is no capture
  if {!$E(e.before)} { puts "none 0" } else { puts "$E(e.delay) $E(e.held)" }
  exit 0
}
foreach {part pre} {cons "" cons2 c2_} {
  if {![want $part]} continue
  put ${pre}con.i [p ${pre}con.i]; put ${pre}con.j [p ${pre}con.j]; put ${pre}con.sd [p ${pre}con.sd]; put ${pre}con.sc [p ${pre}con.sc]
  foreach c {setup_rise setup_fall hold_rise hold_fall} {
    if {![sel $pre${c}_]} continue
    foreach s {ref safe unsafe} { edge_res $pre${c}_$s $pre${c}_$s }
    put $pre$c.at [p $pre$c]; put $pre$c.margin [t [margin [p $pre$c]]]
  }
}
if {[want mpw]} {
  foreach x [p mpw.list] {
    put mpw$x.slew [p mpw$x.s]
    foreach c {high low} {
      if {![sel mpw${x}_$c]} continue
      put mpw$x.$c.at [p mpw$x.$c]; put mpw$x.$c.margin [t [margin [p mpw$x.$c]]]
      put mpw$x.$c.floor [t [expr {[p mpw$x.s] / 0.6}]]
      foreach cap {0 1} {
        foreach s {ref safe unsafe tri} {
          if {[file exists $out/mpw${x}_${c}${cap}_$s/check.out]} { edge_res mpw$x.$c$cap.$s mpw${x}_${c}${cap}_$s }
        }
      }
    }
  }
}
# capture sequence: pass when Q_N is right at the end of every phase and crosses VDD/2
# exactly as often as the captured value changes
proc seq_res {key dn} {
  global SSEQ
  set M [meas $dn]; set I [deckinfo $dn]
  set why ""
  for {set k 0} {$k < [llength $SSEQ]} {incr k} {
    foreach ph {h l} {
      set q [need $M $dn q$ph$k]
      if {[side $q] != 1 - [lindex $SSEQ $k]} { append why " edge${k}_[expr {$ph eq "h" ? "high" : "low"}]:[format %.3g $q]V" }
    }
  }
  set nx 0; foreach j {1 2 3 4 5 6} { if {[dict exists $M x$j]} { incr nx } }
  set want 0
  for {set k 1} {$k < [llength $SSEQ]} {incr k} { if {[lindex $SSEQ $k] != [lindex $SSEQ [expr {$k - 1}]]} { incr want } }
  if {$nx != $want} { append why " crossings:$nx/$want" }
  put $key.pass [expr {$why eq "" ? 1 : 0}]
  if {$why ne ""} { put $key.why [string map {" " ,} [string trim $why]] }
}
if {[want slew]} {
  put slew.at [p ckmax]; put slew.smax [p smax]
  seq_res slew.at slew_at
  if {[file exists $out/slew_over/check.out]} { put slew.over [t [expr {[p ckmax] * 1.1}]]; seq_res slew.over slew_over }
  # with the long phases (the datasheet's long phase searched, cklong ns; 0: none)
  put slew.long [p cklong]
  if {[p cklong] > 0} {
    seq_res slew.atl slew_atl
    if {[file exists $out/slew_over/check.out]} { seq_res slew.overl slew_overl }
  }
}
if {[want dslew]} {
  put dslew.at [p dmax]
  seq_res dslew.at dslew_at
}
set f [open $out/sim.txt w]; puts $f [join $res \n]; close $f
