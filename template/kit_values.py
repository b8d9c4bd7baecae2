# Kit values of the DITAP row template, read from the kit at build time (the DITAP
# specification, section 3): nothing here is typed in.
#   - site width and row height: the CoreSite of the kit's sg13g2_stdcell LEF;
#   - rail width and rail centre: the VDD/VSS rail rectangles of the reference cell's LEF;
#   - NWell, pSD and tie (Activ, Cont) geometry: the reference cell in the kit's GDS.
# The reference cell is sg13g2_inv_1, the smallest kit cell with both ties.
# Usage: $PYTHON_EXE kit_values.py <kit dir> <out.tcl>
# Writes a Tcl file of `set kit(<name>) <value>` lines (microns). Stops with an error
# when a value cannot be read.
import re
import sys

import klayout.db as db

REF = "sg13g2_inv_1"


def die(msg):
    sys.stderr.write("kit_values: ERROR: %s\n" % msg)
    sys.exit(1)


def main():
    if len(sys.argv) != 3:
        die("usage: kit_values.py <kit dir> <out.tcl>")
    kit, out = sys.argv[1], sys.argv[2]
    lef_path = kit + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    gds_path = kit + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    try:
        lef = open(lef_path).read()
    except OSError as e:
        die("cannot read the kit LEF: %s" % e)

    v = {}
    m = re.search(r"SITE\s+CoreSite\b(.*?)END\s+CoreSite", lef, re.S)
    if not m:
        die("no SITE CoreSite in the kit LEF")
    sz = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not sz:
        die("CoreSite has no SIZE")
    v["site_w"], v["row_h"] = float(sz.group(1)), float(sz.group(2))

    m = re.search(r"MACRO\s+%s\b(.*?)END\s+%s\b" % (REF, REF), lef, re.S)
    if not m:
        die("no MACRO %s in the kit LEF" % REF)
    macro = m.group(1)
    cw = float(re.search(r"SIZE\s+([\d.]+)\s+BY", macro).group(1))
    for pin, key in (("VDD", "vdd"), ("VSS", "vss")):
        pm = re.search(r"PIN\s+%s\b(.*?)END\s+%s\b" % (pin, pin), macro, re.S)
        if not pm:
            die("%s has no pin %s" % (REF, pin))
        rails = []
        for r in re.finditer(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", pm.group(1)):
            x1, y1, x2, y2 = map(float, r.groups())
            if abs(x1) < 1e-6 and abs(x2 - cw) < 1e-6:  # full-width rail
                rails.append((y1, y2))
        if len(rails) != 1:
            die("%s pin %s: expected one full-width rail, found %d" % (REF, pin, len(rails)))
        v[key + "_rail_y1"], v[key + "_rail_y2"] = rails[0]
    v["rail_w"] = round(v["vss_rail_y2"] - v["vss_rail_y1"], 4)
    if abs((v["vdd_rail_y2"] - v["vdd_rail_y1"]) - v["rail_w"]) > 1e-6:
        die("VDD and VSS rails differ in width")

    ly = db.Layout()
    try:
        ly.read(gds_path)
    except RuntimeError as e:
        die("cannot read the kit GDS: %s" % e)
    cell = ly.cell(REF)
    if cell is None:
        die("no cell %s in the kit GDS" % REF)
    dbu = ly.dbu

    def region(layer, dt):
        li = ly.find_layer(layer, dt)
        if li is None:
            die("layer %d/%d missing in the kit GDS" % (layer, dt))
        return db.Region(cell.begin_shapes_rec(li)).merged()

    def boxes(layer, dt):
        return sorted([p.bbox() for p in region(layer, dt).each()], key=lambda b: b.bottom)

    prb = boxes(189, 4)
    if len(prb) != 1:
        die("%s: expected one prBoundary" % REF)
    W = prb[0].width() * dbu
    nw = boxes(31, 0)
    if len(nw) != 1:
        die("%s: expected one NWell shape" % REF)
    v["nwell_x_ext"] = round(-nw[0].left * dbu, 4)
    v["nwell_y1"], v["nwell_y2"] = nw[0].bottom * dbu, nw[0].top * dbu
    if abs(nw[0].right * dbu - W - v["nwell_x_ext"]) > 1e-6:
        die("%s: NWell overhang not symmetric" % REF)
    psd = boxes(14, 0)
    if len(psd) != 2:
        die("%s: expected two pSD shapes (tie band and PMOS band)" % REF)
    tie, band = psd
    v["psd_x_ext"] = round(-band.left * dbu, 4)
    v["psd_band_y1"], v["psd_band_y2"] = band.bottom * dbu, band.top * dbu
    v["psd_tie_y1"], v["psd_tie_y2"] = tie.bottom * dbu, tie.top * dbu
    act = boxes(1, 0)
    lo = [b for b in act if b.bottom < 0]
    hi = [b for b in act if b.top * dbu > v["row_h"]]
    if len(lo) != 1 or len(hi) != 1:
        die("%s: expected one tie Activ under each rail" % REF)
    v["ptie_y1"], v["ptie_y2"] = lo[0].bottom * dbu, lo[0].top * dbu
    v["ntie_y1"], v["ntie_y2"] = hi[0].bottom * dbu, hi[0].top * dbu
    cnt = [b for b in boxes(6, 0) if b.bottom < 0]
    if len(cnt) < 2:
        die("%s: expected tie contacts under VSS" % REF)
    xs = sorted(b.left * dbu for b in cnt)
    v["tie_cnt_size"] = cnt[0].width() * dbu
    v["tie_cnt_x0"] = round(xs[0], 4)
    v["tie_cnt_pitch"] = round(xs[1] - xs[0], 4)
    v["tie_cnt_y1"] = cnt[0].bottom * dbu
    topc = [b for b in boxes(6, 0) if b.top * dbu > v["row_h"]]
    if not topc:
        die("%s: expected tie contacts under VDD" % REF)
    v["ntie_cnt_y1"] = topc[0].bottom * dbu

    with open(out, "w") as f:
        f.write("# Written by template/kit_values.py from the kit's sg13g2_stdcell LEF and GDS\n")
        f.write("# (reference cell %s). Do not edit; rebuilt by make.\n" % REF)
        for k in sorted(v):
            f.write("set kit(%s) %s\n" % (k, ("%.4f" % v[k]).rstrip("0").rstrip(".")))


if __name__ == "__main__":
    main()
