# Layout source of dfpt_tspc_1 (Magic Tcl): positive-edge TSPC D flop, inverting.
# Devices come from Magic's sg13g2 generators (template/template.tcl, tmpl::place); this
# file places them and wires them on Metal1 and GatPoly. Netlist: dfpt_tspc_1.cdl.
#
# Floor plan (x grows to the right; gate columns g1..g6, 0.51 um contacted pitch, one
# diffusion break between g4 and g5):
#
#   PMOS row : N1 |g1 M2 CLK| N3 |g2 M1 D| VDD |g3 M4 CLK| a |g4 M5 N1| N2  ..  VDD |g5 M8 N2| Q_N
#   NMOS row :                N1 |g2 M3 D| VSS |g3 M7 CLK| b |g4 M6 N1| N2  ..  VSS |g5 M10 N2| n9 |g6 M9 CLK| Q_N
#
# Between the rows three Metal1 tracks run: R1 (lower), R2 (CLK, the CLK pin) and R3 (upper).
# Nets that join the PMOS and NMOS rows inside the CLK span cross R2 on GatPoly: N1 through
# the g4 column (contact on R1 only; the PMOS N1 drain reaches R1 at the left, outside the
# span), N2 through the g5 column (contacts on R1 and R3). Q_N joins the rows right of the
# last CLK contact. D is a contact on g2 at R3, the D pin.

set cellname dfpt_tspc_1
set nsites 9

# Device widths (um), L = 0.13 um; must equal dfpt_tspc_1.cdl (LVS, check C3, compares them).
# Devices that share a diffusion have one width: a step in Activ next to a gate that runs on
# into the band breaks the kit's rule Gat.d (GatPoly to Activ, 0.07 um).
array set W {
    M1 0.90  M2 0.90  M4 0.90  M5 0.90  M8 0.90
    M3 0.56  M6 0.56  M7 0.56  M9 0.56  M10 0.56
}

# Rows: NMOS Activ bottom and PMOS Activ top. With the kit's pSD edges (pSD tie band top
# and PMOS band top, build/template/kit.tcl) and the kit's rules pSD.j and pSD.i (0.30 um
# from pSD to an NFET gate, pSD enclosure of a PFET gate) these are the outermost rows.
set yn0 [expr {$kit(psd_tie_y2) + 0.30}]
set yp1 [expr {$kit(psd_band_y2) - 0.30}]

# Band tracks: tallest NMOS top and lowest PMOS bottom.
set ynt [expr {$yn0 + max($W(M3),$W(M6),$W(M7),$W(M9),$W(M10))}]
set ypb [expr {$yp1 - max($W(M1),$W(M2),$W(M4),$W(M5),$W(M8))}]
# Metal1 pads 0.26 tall; S/D straps end 0.07 inside Activ; 0.18 Metal1 space.
set r1 [list [expr {$ynt - 0.07 + 0.18}] [expr {$ynt - 0.07 + 0.18 + 0.26}]]
set r2 [list [expr {[lindex $r1 1] + 0.18}] [expr {[lindex $r1 1] + 0.44}]]
set r3 [list [expr {[lindex $r2 1] + 0.18}] [expr {[lindex $r2 1] + 0.44}]]
if {[lindex $r3 1] + 0.18 > $ypb + 0.07 + 1e-9} {
    error "band does not fit: R3 top [lindex $r3 1], PMOS bottom $ypb"
}
# Contact (0.16) centred in each 0.26 pad.
proc cy {r} { return [expr {[lindex $r 0] + 0.05}] }

# Gate columns.
set g1 0.60
set g2 [expr {$g1 + 0.51}]
set g3 [expr {$g2 + 0.51}]
set g4 [expr {$g3 + 0.51}]
set g5 [expr {$g4 + 1.02}]
set g6 [expr {$g5 + 0.51}]

tmpl::begin $cellname $nsites

# --- devices (Activ lower-left = gate - 0.405) ---
proc nplace {inst g w} { global yn0; return [tmpl::place $inst sg13_lv_nmos $w [expr {$g - 0.405}] $yn0] }
proc pplace {inst g w} { global yp1; return [tmpl::place $inst sg13_lv_pmos $w [expr {$g - 0.405}] [expr {$yp1 - $w}]] }
set d(M2)  [pplace M2  $g1 $W(M2)]
set d(M1)  [pplace M1  $g2 $W(M1)]
set d(M4)  [pplace M4  $g3 $W(M4)]
set d(M5)  [pplace M5  $g4 $W(M5)]
set d(M8)  [pplace M8  $g5 $W(M8)]
set d(M3)  [nplace M3  $g2 $W(M3)]
set d(M7)  [nplace M7  $g3 $W(M7)]
set d(M6)  [nplace M6  $g4 $W(M6)]
set d(M10) [nplace M10 $g5 $W(M10)]
set d(M9)  [nplace M9  $g6 $W(M9)]

proc top {inst}  { global d; return [lindex [dict get $d($inst) activ] 3] }
proc bot {inst}  { global d; return [lindex [dict get $d($inst) activ] 1] }

# --- gate poly: extend each gate into the band as far as its contacts need ---
set pw 0.065
# g1 (M2, PMOS only): down to the R2 head.
tmpl::rect poly [list [expr {$g1-$pw}] [expr {[cy $r2]-0.07}] [expr {$g1+$pw}] [bot M2]]
# g2, g3, g4, g5: one poly line from the NMOS gate to the PMOS gate.
foreach {g n p} [list $g2 M3 M1  $g3 M7 M4  $g4 M6 M5  $g5 M10 M8] {
    tmpl::rect poly [list [expr {$g-$pw}] [top $n] [expr {$g+$pw}] [bot $p]]
}
# g6 (M9, NMOS only): up to the R2 head.
tmpl::rect poly [list [expr {$g6-$pw}] [top M9] [expr {$g6+$pw}] [expr {[cy $r2]+0.16+0.07}]]

# --- S/D columns (centres) ---
set s(N1p) [dict get $d(M2) sdl]
set s(N1n) [dict get $d(M3) sdl]
set s(VDD1) [dict get $d(M1) sdr]
set s(VSS1) [dict get $d(M3) sdr]
set s(N2)  [dict get $d(M5) sdr]
set s(VDD2) [dict get $d(M8) sdl]
set s(QNp) [dict get $d(M8) sdr]
set s(VSS2) [dict get $d(M10) sdl]
set s(QNn) [dict get $d(M9) sdr]

# --- rails: VDD and VSS straps to the rails ---
foreach c [list $s(VDD1) $s(VDD2)] {
    tmpl::rect m1 [list [expr {$c-0.13}] [expr {$yp1-0.3}] [expr {$c+0.13}] $kit(vdd_rail_y1)]
}
foreach c [list $s(VSS1) $s(VSS2)] {
    tmpl::rect m1 [list [expr {$c-0.13}] $kit(vss_rail_y2) [expr {$c+0.13}] [expr {$yn0+0.3}]]
}

# --- N1: PMOS drain (far left) down to R1; NMOS drain up to R1; R1 to the g4 contact ---
lassign $r1 r1a r1b
lassign $r2 r2a r2b
lassign $r3 r3a r3b
set n1x1 [expr {$s(N1p)-0.13}]
tmpl::rect m1 [list $n1x1 $r1a [expr {$n1x1+0.16}] [expr {$ypb+0.3}]]
tmpl::rect m1 [list [expr {$s(N1n)-0.13}] [expr {$ynt-0.3}] [expr {$s(N1n)+0.03}] $r1b]
set c4x [expr {$g4-0.115}]
tmpl::polycont $c4x [cy $r1]
tmpl::rect m1 [list $n1x1 $r1a [expr {$c4x+0.16}] $r1b]

# --- N2: both drains at s(N2); NMOS side on R1 and PMOS side on R3 to the g5 contacts ---
set n2x1 [expr {$s(N2)+0.015}]
set c5x [expr {$g5-0.115}]
tmpl::rect m1 [list $n2x1 [expr {$ynt-0.3}] [expr {$n2x1+0.16}] $r1b]
tmpl::rect m1 [list $n2x1 $r1a [expr {$c5x+0.16}] $r1b]
tmpl::polycont $c5x [cy $r1]
tmpl::rect m1 [list $n2x1 $r3a [expr {$n2x1+0.16}] [expr {$ypb+0.3}]]
tmpl::rect m1 [list $n2x1 $r3a [expr {$c5x+0.16}] $r3b]
tmpl::polycont $c5x [cy $r3]

# --- CLK: R2 from the g1 contact to the g6 contact, with the g3 contact between ---
set c1x [expr {$n1x1+0.16+0.18}]
set c3x [expr {$g3-0.08}]
set c6x [expr {$g6-0.115}]
tmpl::polycont $c1x [cy $r2]
tmpl::polycont $c3x [cy $r2]
tmpl::polycont $c6x [cy $r2]
set clk_r [list $c1x $r2a [expr {$c6x+0.16}] $r2b]
tmpl::rect m1 $clk_r

# --- D: contact on g2 at R3, pad along R3 ---
set c2x [expr {$g2-0.08}]
tmpl::polycont $c2x [cy $r3]
set d_r [list [expr {$c2x-0.14}] $r3a [expr {$c2x+0.16+0.40}] $r3b]
tmpl::rect m1 $d_r

# --- Q_N: PMOS drain down to R3, along R3 past g6, down to the NMOS drain ---
set qx1 [expr {$s(QNp)-0.03}]
tmpl::rect m1 [list $qx1 $r3a [expr {$s(QNp)+0.13}] [expr {$ypb+0.3}]]
set qx2 [expr {$s(QNn)+0.13}]
tmpl::rect m1 [list $qx1 $r3a $qx2 $r3b]
tmpl::rect m1 [list [expr {$qx2-0.16}] [expr {$ynt-0.3}] $qx2 $r3b]
set qn_r [list [expr {$qx2-0.16}] $r1a $qx2 $r3b]

# --- inner node names of the CDL ---
tmpl::node N1 [list [expr {$g3-0.08}] $r1a [expr {$g3+0.08}] $r1b]
tmpl::node N2 [list [expr {$g5-0.60}] $r1a [expr {$g5-0.44}] $r1b]

# --- ports, in the CDL's .subckt order ---
set Wc [expr {$nsites * $kit(site_w)}]
tmpl::pin Q_N $qn_r 1 output signal
tmpl::pin CLK $clk_r 2 input signal
tmpl::pin D   $d_r   3 input signal
tmpl::pin VDD [list 0 $kit(vdd_rail_y1) $Wc $kit(vdd_rail_y2)] 4 inout power
tmpl::pin VSS [list 0 $kit(vss_rail_y1) $Wc $kit(vss_rail_y2)] 5 inout ground
