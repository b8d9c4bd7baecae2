# Layout source of dfpt_tspc_1 (Magic Tcl): positive-edge TSPC D flop, inverting.
# Netlist: dfpt_tspc_1.cdl. The rows, tracks, columns and the placing and wiring procs are
# the template's (template/template.tcl); this file is the floor plan.
#
#   columns  g1   g2   g3   g4  |  g5   g6       (one diffusion break between g4 and g5)
#   PMOS : N1 |M2 CLK| N3 |M1 D| VDD |M4 CLK| a |M5 N1| N2  ..  VDD |M8 N2| Q_N
#   NMOS :              N1 |M3 D| VSS |M7 CLK| b |M6 N1| N2  ..  VSS |M10 N2| n9 |M9 CLK| Q_N
#   track 3 (upper):  D on g2; N2 from the PMOS drain to g5; Q_N from the PMOS drain to its drop
#   track 2 (middle): CLK, contacts on g1, g3, g6 (the CLK pin)
#   track 1 (lower):  N1 from both drains to g4; N2 from the NMOS drain to g5
# N1 and N2 cross track 2 on GatPoly (g4 and g5 join the rows); Q_N drops to the NMOS row
# right of the last CLK contact.

set cellname dfpt_tspc_1
set nsites 9

# Device widths (um), L = 0.13 um; must equal dfpt_tspc_1.cdl (LVS, check C3, compares them).
# Devices that share a diffusion have one width: a step in Activ next to a gate that runs on
# into the band breaks the kit's rule Gat.d (GatPoly to Activ, 0.07 um).
set wp 0.90
set wn 0.56

tmpl::begin $cellname $nsites
tmpl::rows $wn $wp
lassign [tmpl::columns 0.60 {1 1 1 2 1}] g1 g2 g3 g4 g5 g6

# --- devices ---
tmpl::device M2  sg13_lv_pmos $wp $g1
tmpl::device M1  sg13_lv_pmos $wp $g2
tmpl::device M4  sg13_lv_pmos $wp $g3
tmpl::device M5  sg13_lv_pmos $wp $g4
tmpl::device M8  sg13_lv_pmos $wp $g5
tmpl::device M3  sg13_lv_nmos $wn $g2
tmpl::device M7  sg13_lv_nmos $wn $g3
tmpl::device M6  sg13_lv_nmos $wn $g4
tmpl::device M10 sg13_lv_nmos $wn $g5
tmpl::device M9  sg13_lv_nmos $wn $g6

# --- gate columns ---
tmpl::gate_stub $g1 M2 2
foreach {g n p} [list $g2 M3 M1  $g3 M7 M4  $g4 M6 M5  $g5 M10 M8] { tmpl::gate_join $g $n $p }
tmpl::gate_stub $g6 M9 2

# --- rails ---
tmpl::rail_strap [tmpl::sd M1 r] p
tmpl::rail_strap [tmpl::sd M8 l] p
tmpl::rail_strap [tmpl::sd M3 r] n
tmpl::rail_strap [tmpl::sd M10 l] n

# --- N1: both drains on track 1, to the g4 contact ---
set n1x [expr {[tmpl::sd M2 l] - 0.13}]
tmpl::drop $n1x p 1
tmpl::drop [expr {[tmpl::sd M3 l] - 0.13}] n 1
set c4x [expr {$g4 - 0.115}]
tmpl::gate_contact $c4x 1
tmpl::run 1 $n1x [expr {$c4x + 0.16}]

# --- N2: the NMOS side on track 1 and the PMOS side on track 3, each to a g5 contact ---
set n2x [expr {[tmpl::sd M5 r] + 0.015}]
set c5x [expr {$g5 - 0.115}]
foreach {row k} {n 1 p 3} {
    tmpl::drop $n2x $row $k
    tmpl::run $k $n2x [expr {$c5x + 0.16}]
    tmpl::gate_contact $c5x $k
}

# --- CLK: track 2 from the g1 contact to the g6 contact, the g3 contact between ---
set c1x [expr {$n1x + 0.34}]
set c6x [expr {$g6 - 0.115}]
foreach x [list $c1x [expr {$g3 - 0.08}] $c6x] { tmpl::gate_contact $x 2 }
set clk_r [tmpl::run 2 $c1x [expr {$c6x + 0.16}]]

# --- D: contact on g2 at track 3, pad along track 3 ---
set c2x [expr {$g2 - 0.08}]
tmpl::gate_contact $c2x 3
set d_r [tmpl::run 3 [expr {$c2x - 0.14}] [expr {$c2x + 0.56}]]

# --- Q_N: PMOS drain to track 3, along it past g6, down to the NMOS drain ---
set qx1 [expr {[tmpl::sd M8 r] - 0.03}]
set qx2 [expr {[tmpl::sd M9 r] + 0.13}]
tmpl::drop $qx1 p 3
tmpl::run 3 $qx1 $qx2
tmpl::drop [expr {$qx2 - 0.16}] n 3
set qn_r [list [expr {$qx2 - 0.16}] [lindex [tmpl::track 1] 0] $qx2 [lindex [tmpl::track 3] 1]]

# --- inner node names of the CDL ---
tmpl::node N1 [tmpl::span 1 [expr {$g3 - 0.08}] [expr {$g3 + 0.08}]]
tmpl::node N2 [tmpl::span 1 [expr {$g5 - 0.60}] [expr {$g5 - 0.44}]]

# --- ports, in the CDL's .SUBCKT order ---
tmpl::pin Q_N $qn_r  1 output signal
tmpl::pin CLK $clk_r 2 input signal
tmpl::pin D   $d_r   3 input signal
tmpl::rail_pins 4
