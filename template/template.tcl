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
