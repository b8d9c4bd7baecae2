# Layout source of dfnt_tspc_1 (Magic Tcl): negative-edge TSPC D flop, inverting.
# Netlist: dfnt_tspc_1.cdl. The rows, tracks, columns and the placing and wiring procs are
# the template's (template/template.tcl); this file is the floor plan. The cell is the dual
# of dfpt_tspc_1 and so is its floor plan: the stacks change rows and the band's tracks 1
# and 3 change roles.
#
#   columns  g1    g2    g3    g4  |  g5    g6    (one diffusion break between g4 and g5)
#   PMOS :               N4 |M11 D| VDD |M14 CLK| n14 |M15 N4| N5  ..  VDD |M18 N5| n19 |M19 CLK| Q_N
#   NMOS : N4 |M12 CLK| n12 |M13 D| VSS |M16 CLK| n16 |M17 N4| N5  ..  VSS |M20 N5| Q_N
#   track 3 (upper):  N4 from both drains to g4; N5 from the PMOS drain to g5
#   track 2 (middle): CLK, contacts on g1, g3, g6 (the CLK pin)
#   track 1 (lower):  D on g2; N5 from the NMOS drain to g5; Q_N from the NMOS drain to its rise
# N4 and N5 cross track 2 on GatPoly (g4 and g5 join the rows); Q_N rises to the PMOS row
# right of the last CLK contact.

set cellname dfnt_tspc_1
set nsites 9

# Device widths (um), L = 0.13 um; must equal dfnt_tspc_1.cdl (LVS, check C3, compares them).
set wp 0.90
set wn 0.56

tmpl::begin $cellname $nsites
tmpl::rows $wn $wp
lassign [tmpl::columns 0.60 {1 1 1 2 1}] g1 g2 g3 g4 g5 g6

# --- devices ---
tmpl::device M12 sg13_lv_nmos $wn $g1
tmpl::device M13 sg13_lv_nmos $wn $g2
tmpl::device M16 sg13_lv_nmos $wn $g3
tmpl::device M17 sg13_lv_nmos $wn $g4
tmpl::device M20 sg13_lv_nmos $wn $g5
tmpl::device M11 sg13_lv_pmos $wp $g2
tmpl::device M14 sg13_lv_pmos $wp $g3
tmpl::device M15 sg13_lv_pmos $wp $g4
tmpl::device M18 sg13_lv_pmos $wp $g5
tmpl::device M19 sg13_lv_pmos $wp $g6

# --- gate columns ---
tmpl::gate_stub $g1 M12 2
foreach {g n p} [list $g2 M13 M11  $g3 M16 M14  $g4 M17 M15  $g5 M20 M18] { tmpl::gate_join $g $n $p }
tmpl::gate_stub $g6 M19 2

# --- rails ---
tmpl::rail_strap [tmpl::sd M13 r] n
tmpl::rail_strap [tmpl::sd M20 l] n
tmpl::rail_strap [tmpl::sd M11 r] p
tmpl::rail_strap [tmpl::sd M18 l] p

# --- N4: both drains on track 3, to the g4 contact ---
set n4x [expr {[tmpl::sd M12 l] - 0.13}]
tmpl::drop $n4x n 3
tmpl::drop [expr {[tmpl::sd M11 l] - 0.13}] p 3
set c4x [expr {$g4 - 0.115}]
tmpl::gate_contact $c4x 3
tmpl::run 3 $n4x [expr {$c4x + 0.16}]

# --- N5: the NMOS side on track 1 and the PMOS side on track 3, each to a g5 contact ---
set n5x [expr {[tmpl::sd M17 r] + 0.015}]
set c5x [expr {$g5 - 0.115}]
foreach {row k} {n 1 p 3} {
    tmpl::drop $n5x $row $k
    tmpl::run $k $n5x [expr {$c5x + 0.16}]
    tmpl::gate_contact $c5x $k
}

# --- CLK: track 2 from the g1 contact to the g6 contact, the g3 contact between ---
set c1x [expr {$n4x + 0.34}]
set c6x [expr {$g6 - 0.115}]
foreach x [list $c1x [expr {$g3 - 0.08}] $c6x] { tmpl::gate_contact $x 2 }
set clk_r [tmpl::run 2 $c1x [expr {$c6x + 0.16}]]

# --- D: contact on g2 at track 1, pad along track 1 ---
set c2x [expr {$g2 - 0.08}]
tmpl::gate_contact $c2x 1
set d_r [tmpl::run 1 [expr {$c2x - 0.14}] [expr {$c2x + 0.56}]]

# --- Q_N: NMOS drain to track 1, along it past g6, up to the PMOS drain ---
set qx1 [expr {[tmpl::sd M20 r] - 0.03}]
set qx2 [expr {[tmpl::sd M19 r] + 0.13}]
tmpl::drop $qx1 n 1
tmpl::run 1 $qx1 $qx2
tmpl::drop [expr {$qx2 - 0.16}] p 1
set qn_r [list [expr {$qx2 - 0.16}] [lindex [tmpl::track 1] 0] $qx2 [lindex [tmpl::track 3] 1]]

# --- inner node names of the CDL ---
tmpl::node N4 [tmpl::span 3 [expr {$g3 - 0.08}] [expr {$g3 + 0.08}]]
tmpl::node N5 [tmpl::span 1 [expr {$g5 - 0.60}] [expr {$g5 - 0.44}]]

# --- ports, in the CDL's .SUBCKT order ---
tmpl::pin Q_N $qn_r  1 output signal
tmpl::pin CLK $clk_r 2 input signal
tmpl::pin D   $d_r   3 input signal
tmpl::rail_pins 4
