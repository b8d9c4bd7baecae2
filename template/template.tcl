# DITAP row template and shared placing/wiring procedures (Magic 8.3, ihp-sg13g2 tech).
#
# The template is the DITAP specification, section 3: rows of the kit's CoreSite height,
# widths a whole number of sites, VDD rail on top and VSS at the bottom on Metal1, a p+ tie
# (psd) under VSS and an n+ tie (nsd) in NWell under VDD, as the kit's cells carry them.
# Every kit number (site, row height, rail width and position, NWell and tie geometry) comes
# from build/template/kit.tcl, which template/kit_values.py reads from the kit's LEF and GDS.
# The pSD band that lets cells abut as a P&R tool places them is added to the written GDS by
# template/psd_band.py (Magic derives pSD and cannot paint it).
#
# Units: microns everywhere. A rectangle is {x1 y1 x2 y2}.

namespace eval tmpl {
    variable cell ""
    variable width 0
    variable devs {}
    # the floor plan of the cell being built (tmpl::rows) and its placed devices
    variable fp
    variable placed
    # Geometry of the kit's design rules that the procedures below rely on. These are the
    # rule values of the kit's DRC deck (sg13g2_tech_default.json); the kit DRC run on every
    # cell (check C1) is what judges the result.
    variable rule
    array set rule {
        m1_w 0.16  m1_s 0.18  cnt 0.16  cnt_poly_enc 0.07  m1_cnt_enc 0.05
        poly_w 0.13  poly_s 0.18  gate_pitch 0.51  sd_from_activ 0.15
    }
}

proc tmpl::um {v} { return "[format %.4f $v]um" }

proc tmpl::rect {layer r} {
    lassign $r x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} { error "empty rectangle on $layer: $r" }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Validate device parameters (gencell_makecell skips the generator's own check).
proc tmpl::check_dev {type w l} {
    if {$type ni {sg13_lv_nmos sg13_lv_pmos}} { error "device type $type is not a 1.2 V core device" }
    if {$l < 0.13 - 1e-9} { error "$type: L=$l below 0.13 um" }
    if {$w < 0.15 - 1e-9} { error "$type: W=$w below 0.15 um" }
    # whole 5 nm grid
    foreach v [list $w $l] {
        if {abs($v*200.0 - round($v*200.0)) > 1e-6} { error "$type: $v not on the 5 nm grid" }
    }
}

# Make (once) a generator device cell without gate contacts, Metal1-only, and return its
# name and the offset from its origin to the lower-left corner of its Activ.
proc tmpl::device_cell {type w {l 0.13}} {
    variable devs
    check_dev $type $w $l
    set key "$type/$w/$l"
    if {[dict exists $devs $key]} { return [dict get $devs $key] }
    set p [list l $l w $w m 1 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 \
               ccols 1 diffcov 100 topc 0 botc 0]
    set name [magic::gencell_makecell sg13g2::$type {*}$p]
    # Activ of the generated cell, in its own coordinates.
    select clear
    load $name
    select top cell
    select clear
    select area ndiff,pdiff,nmos,pmos,ndc,pdc
    set bb [select bbox]
    select clear
    set r [list $name [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] [lindex $bb 3]]
    dict set devs $key $r
    return $r
}

# Start a new cell `name` of `nsites` sites: NWell, rails, ties (kit geometry).
proc tmpl::begin {name nsites} {
    variable cell; variable width
    global kit
    set cell $name
    set width [expr {$nsites * $kit(site_w)}]
    variable placed; array unset placed
    # Devices are placed in ${name}_h; finish flattens it into the cell itself.
    select clear
    load ${name}_h
    units microns
    set W $width
    # NWell first, then the ties and rails.
    rect nwell [list [expr {-$kit(nwell_x_ext)}] $kit(nwell_y1) [expr {$W + $kit(nwell_x_ext)}] $kit(nwell_y2)]
    rect psd [list 0 $kit(ptie_y1) $W $kit(ptie_y2)]
    rect nsd [list 0 $kit(ntie_y1) $W $kit(ntie_y2)]
    rect m1 [list 0 $kit(vss_rail_y1) $W $kit(vss_rail_y2)]
    rect m1 [list 0 $kit(vdd_rail_y1) $W $kit(vdd_rail_y2)]
    set c $kit(tie_cnt_size)
    for {set x $kit(tie_cnt_x0)} {$x + $c <= $W - $kit(tie_cnt_x0) + 1e-9} {set x [expr {$x + $kit(tie_cnt_pitch)}]} {
        rect psc [list $x $kit(tie_cnt_y1) [expr {$x + $c}] [expr {$kit(tie_cnt_y1) + $c}]]
        rect nsc [list $x $kit(ntie_cnt_y1) [expr {$x + $c}] [expr {$kit(ntie_cnt_y1) + $c}]]
    }
}

# Place device `inst` of `type`/`w` with the lower-left corner of its Activ at (ax, ay).
# Returns a dict: gate x (centre), Activ box, and the S/D column centres (left, right).
proc tmpl::place {inst type w ax ay} {
    variable cell
    lassign [device_cell $type $w] dc x1 y1 x2 y2
    select clear
    load ${cell}_h
    box values [um $ax] [um $ay] [um $ax] [um $ay]
    getcell $dc child [um $x1] [um $y1] parent [um $ax] [um $ay]
    identify $inst
    select clear
    set aw [expr {$x2 - $x1}]
    set ah [expr {$y2 - $y1}]
    return [dict create gate [expr {$ax + $aw/2.0}] \
                activ [list $ax $ay [expr {$ax + $aw}] [expr {$ay + $ah}]] \
                sdl [expr {$ax + 0.15}] sdr [expr {$ax + $aw - 0.15}]]
}

# A contact on poly: the Cont cut at (cx1, cy1) of the kit size, its poly head (enclosure
# 0.07 on all sides) and a Metal1 pad `m1r` given by the caller.
proc tmpl::polycont {cx1 cy1 {m1r {}}} {
    variable rule
    set c $rule(cnt); set e $rule(cnt_poly_enc)
    rect poly [list [expr {$cx1 - $e}] [expr {$cy1 - $e}] [expr {$cx1 + $c + $e}] [expr {$cy1 + $c + $e}]]
    rect pc [list $cx1 $cy1 [expr {$cx1 + $c}] [expr {$cy1 + $c}]]
    if {$m1r ne {}} { rect m1 $m1r }
}

# Name an inner node (a Metal1 label that is not a port), so that extracted netlists keep
# the CDL's node names.
proc tmpl::node {name r} {
    lassign $r x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal1
    select clear
}

# Metal1 port: label, port number, class and use.
proc tmpl::pin {name r num class use} {
    lassign $r x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal1
    select clear
    select area label
    port make $num
    port class $class
    port use $use
    if {$use in {power ground}} { port shape abutment }
    select clear
}

# Finish the cell: boundary and LEF properties, flatten, Magic DRC over the whole cell,
# write Magic's GDS to `gds_out`. Returns the Magic DRC error count.
proc tmpl::finish {gds_out} {
    variable cell; variable width
    global kit
    set H $kit(row_h)
    select clear
    load ${cell}_h
    flatten $cell
    load $cell
    property FIXED_BBOX "0 0 $width $H"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    gds write $gds_out
    return $n
}

# ---- the two-row floor plan ------------------------------------------------------------
# A flop cell is two device rows, NMOS at the bottom and PMOS at the top, each as close to
# its rail as the kit's pSD edges allow, with a band of three Metal1 tracks between them:
# track 1 (next to the NMOS row), track 2 (the middle), track 3 (next to the PMOS row).
# Devices stand on gate columns at the contacted gate pitch; two devices on neighbouring
# columns of one row share the diffusion between them (one S/D column). A cell's layout
# source names its columns, places its devices on them and wires with the procs below.

# Set up the rows for the widest NMOS and PMOS of the cell (um).
proc tmpl::rows {wn wp} {
    variable rule; variable fp
    global kit
    # NMOS Activ bottom and PMOS Activ top: 0.30 um from the kit's pSD tie band top and PMOS
    # band top (kit rules pSD.j and pSD.i: pSD to an NFET gate, pSD enclosure of a PFET gate).
    set fp(yn0) [expr {$kit(psd_tie_y2) + 0.30}]
    set fp(yp1) [expr {$kit(psd_band_y2) - 0.30}]
    # band edges: tallest NMOS top and lowest PMOS bottom
    set fp(ynt) [expr {$fp(yn0) + $wn}]
    set fp(ypb) [expr {$fp(yp1) - $wp}]
    # tracks: Metal1 pads 0.26 tall; S/D straps end 0.07 inside Activ; 0.18 Metal1 space
    set y [expr {$fp(ynt) - 0.07 + $rule(m1_s)}]
    foreach k {1 2 3} {
        set fp(t$k) [list $y [expr {$y + 0.26}]]
        set y [expr {$y + 0.26 + $rule(m1_s)}]
    }
    if {[lindex $fp(t3) 1] + $rule(m1_s) > $fp(ypb) + 0.07 + 1e-9} {
        error "band does not fit: track 3 top [lindex $fp(t3) 1], PMOS bottom $fp(ypb)"
    }
}

# Gate columns: the first at x0, then one step per entry of `steps`, in contacted gate
# pitches (1: shared diffusion, 2: a diffusion break). Returns the list of x (um).
proc tmpl::columns {x0 steps} {
    variable rule
    set xs [list $x0]
    foreach s $steps { lappend xs [expr {[lindex $xs end] + $s * $rule(gate_pitch)}] }
    return $xs
}

# Track k: {y1 y2}, and the y of a contact cut centred in its pad.
proc tmpl::track {k} { variable fp; return $fp(t$k) }
proc tmpl::cut_y {k} { variable fp; return [expr {[lindex $fp(t$k) 0] + 0.05}] }

# Place device `inst` of `type` (sg13_lv_nmos in the NMOS row, sg13_lv_pmos in the PMOS
# row) and width w on the gate column at x. Returns the place dict (gate, activ, sdl, sdr).
proc tmpl::device {inst type w x} {
    variable fp; variable placed
    set ax [expr {$x - 0.405}]
    if {$type eq "sg13_lv_nmos"} { set ay $fp(yn0) } else { set ay [expr {$fp(yp1) - $w}] }
    set d [place $inst $type $w $ax $ay]
    dict set d type $type
    set placed($inst) $d
    return $d
}
# S/D column centre (left or right) of a placed device, and its Activ edge towards the band.
proc tmpl::sd {inst side} { variable placed; return [dict get $placed($inst) sd[string index $side 0]] }
proc tmpl::band_edge {inst} {
    variable placed
    lassign [dict get $placed($inst) activ] x1 y1 x2 y2
    return [expr {[dict get $placed($inst) type] eq "sg13_lv_nmos" ? $y2 : $y1}]
}

# GatPoly of the gate column at x from y1 to y2 (the gate's own poly is the generator's).
proc tmpl::gate_poly {x y1 y2} {
    variable rule
    set h [expr {$rule(poly_w) / 2.0}]
    rect poly [list [expr {$x - $h}] $y1 [expr {$x + $h}] $y2]
}
# A gate column joining an NMOS and a PMOS gate across the band.
proc tmpl::gate_join {x ninst pinst} { gate_poly $x [band_edge $ninst] [band_edge $pinst] }
# A gate column of one device running into the band as far as its contact on track k.
proc tmpl::gate_stub {x inst k} {
    variable placed; variable rule
    set c [cut_y $k]; set e $rule(cnt_poly_enc)
    if {[dict get $placed($inst) type] eq "sg13_lv_nmos"} {
        gate_poly $x [band_edge $inst] [expr {$c + $rule(cnt) + $e}]
    } else {
        gate_poly $x [expr {$c - $e}] [band_edge $inst]
    }
}
# Gate contact on track k with its cut's left edge at x1 (the caller's Metal1 covers it).
proc tmpl::gate_contact {x1 k} { polycont $x1 [cut_y $k] }

# The rectangle of track k from x1 to x2, and a Metal1 run along it (returns the rectangle).
proc tmpl::span {k x1 x2} {
    lassign [track $k] y1 y2
    return [list $x1 $y1 $x2 $y2]
}
proc tmpl::run {k x1 x2} {
    set r [span $k $x1 $x2]
    rect m1 $r
    return $r
}
# Metal1 drop, 0.16 um wide from x1, from the S/D strap of a device row ("n" or "p") to
# the far edge of track k (straps reach 0.30 um into Activ); returns its rectangle.
proc tmpl::drop {x1 row k} {
    variable fp; variable rule
    lassign [track $k] y1 y2
    set x2 [expr {$x1 + $rule(m1_w)}]
    if {$row eq "n"} { set r [list $x1 [expr {$fp(ynt) - 0.3}] $x2 $y2] } \
    else             { set r [list $x1 $y1 $x2 [expr {$fp(ypb) + 0.3}]] }
    rect m1 $r
    return $r
}
# Strap of the S/D column at x to its rail: VSS from the NMOS row, VDD from the PMOS row.
proc tmpl::rail_strap {x row} {
    variable fp
    global kit
    if {$row eq "n"} { rect m1 [list [expr {$x - 0.13}] $kit(vss_rail_y2) [expr {$x + 0.13}] [expr {$fp(yn0) + 0.3}]] } \
    else             { rect m1 [list [expr {$x - 0.13}] [expr {$fp(yp1) - 0.3}] [expr {$x + 0.13}] $kit(vdd_rail_y1)] }
}
# The rails as ports (after the signal ports, numbers n and n+1).
proc tmpl::rail_pins {n} {
    variable width
    global kit
    pin VDD [list 0 $kit(vdd_rail_y1) $width $kit(vdd_rail_y2)] $n inout power
    pin VSS [list 0 $kit(vss_rail_y1) $width $kit(vss_rail_y2)] [expr {$n + 1}] inout ground
}
