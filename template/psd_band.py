# Add the template's pSD bands to a cell GDS written by Magic (KLayout Python).
#
# Magic derives pSD from p+ diffusion and cannot paint it; its own GDS writer hides the
# gaps between neighbours only inside arrays that Magic writes. Kit cells carry pSD across
# the whole PMOS band and the whole substrate-tie band, a little past both cell edges, so
# that cells abut as a P&R tool places them. This script adds the same two bands, with the
# edges read from the kit GDS (build/template/kit.tcl, written by template/kit_values.py),
# and merges pSD. It also checks that the cell's prBoundary is a whole number of sites.
#
# Magic writes every Metal1 label on the kit's Metal1 text layer (8/25), the names of inner
# nodes too (N1, N2: template/template.tcl, tmpl::node). The kit's LVS deck takes each text
# on 8/25 as a net name of the top cell and makes it a pin, so that a cell would show more
# pins than its CDL has. A text on 8/25 that stands on no Metal1 pin shape (8/2, written by
# Magic for ports only) is moved to the kit's TEXT layer (63/0), which no deck reads.
# Usage: $PYTHON_EXE psd_band.py <kit.tcl> <in.gds> <cell> <out.gds>
import re
import sys

import klayout.db as db


def die(msg):
    sys.stderr.write("psd_band: ERROR: %s\n" % msg)
    sys.exit(1)


def main():
    if len(sys.argv) != 5:
        die("usage: psd_band.py <kit.tcl> <in.gds> <cell> <out.gds>")
    kit_tcl, gin, name, gout = sys.argv[1:]
    kit = {}
    for line in open(kit_tcl):
        m = re.match(r"set kit\((\w+)\) (\S+)", line)
        if m:
            kit[m.group(1)] = float(m.group(2))
    for k in ("psd_x_ext", "psd_band_y1", "psd_band_y2", "psd_tie_y1", "psd_tie_y2", "site_w", "row_h"):
        if k not in kit:
            die("kit value %s missing in %s" % (k, kit_tcl))
    ly = db.Layout()
    ly.read(gin)
    cell = ly.cell(name)
    if cell is None:
        die("no cell %s in %s" % (name, gin))
    prb = ly.find_layer(189, 4)
    if prb is None or db.Region(cell.begin_shapes_rec(prb)).is_empty():
        die("%s has no prBoundary (189/4)" % name)
    bb = db.Region(cell.begin_shapes_rec(prb)).bbox()
    w, h = bb.width() * ly.dbu, bb.height() * ly.dbu
    if bb.left != 0 or bb.bottom != 0 or abs(h - kit["row_h"]) > 1e-6:
        die("%s prBoundary %s is not (0,0) x row height" % (name, bb))
    sites = w / kit["site_w"]
    if abs(sites - round(sites)) > 1e-6:
        die("%s width %.3f is not a whole number of sites" % (name, w))
    psd = ly.layer(14, 0)
    r = db.Region(cell.shapes(psd))
    e = kit["psd_x_ext"]
    for y1, y2 in ((kit["psd_band_y1"], kit["psd_band_y2"]), (kit["psd_tie_y1"], kit["psd_tie_y2"])):
        r.insert(db.DBox(-e, y1, w + e, y2).to_itype(ly.dbu))
    cell.shapes(psd).clear()
    cell.shapes(psd).insert(r.merged())
    m1_text = ly.find_layer(8, 25)
    m1_pin = ly.find_layer(8, 2)
    if m1_text is None or m1_pin is None:
        die("%s has no Metal1 pin shapes (8/2) or no Metal1 texts (8/25)" % name)
    pins = db.Region(cell.shapes(m1_pin))
    text = ly.layer(63, 0)
    inner = [s for s in cell.shapes(m1_text).each()
             if s.is_text() and not pins.interacting(db.Region(db.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1))).count()]
    for s in inner:
        cell.shapes(text).insert(s.text)
        cell.shapes(m1_text).erase(s)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    ly.write(gout, opt)


if __name__ == "__main__":
    main()
