# Capacitance of a cell's nets estimated from its GDS (KLayout Python), for the check of the
# extracted netlist with parasitics (signoff/pex_check.sh, verdict signoff/pex_verdict.py).
#
# Source of the per-layer values: the kit's interconnect stack, libs.tech/parasitics/itf/
# sg13g2_typ.itf (thickness and relative permittivity of every dielectric, thickness of every
# conductor), read at run time. The Magic extraction rules that make the netlist
# (libs.tech/magic/ihp-sg13g2-extract.tech) are not read. Heights follow the ITF's order,
# bottom up: a DIELECTRIC stands on the one below it, a CONDUCTOR's bottom is the top of the
# dielectric below it and its thickness adds no height; the substrate is the bottom of the
# stack. eps0 = 8.854e-3 fF/um.
# Nets: the layout's connectivity (klayout.db.LayoutToNetlist): Activ outside GatPoly
# (source/drain, n+ well tie in NWell, p+ substrate tie under pSD outside NWell), GatPoly,
# Cont, Metal1; the well tie joins NWell, the substrate tie the substrate (the cell's area
# outside NWell). Names: the texts on Metal1 text (8/25, the pins) and on the kit's TEXT
# layer (63/0, the inner node names), on the Metal1 shape under them.
# Terms (every one between two different nets; the ground is the NWell's net inside NWell and
# the substrate's net outside):
#   area      parallel plate to what lies below, eps0 * A / sum(t_i / er_i) over the
#             dielectrics between: Metal1 over GatPoly (gate or field) to that GatPoly's net,
#             Metal1 over Activ outside GatPoly to that Activ's net, Metal1 over neither and
#             GatPoly outside Activ to the ground.
#   fringe    every edge of a net's Metal1, and every edge of its GatPoly outside Activ, to
#             the ground: per unit length eps * 1.40 * (T/H)^0.222 (one edge of the isolated
#             line of T. Sakurai and K. Tamaru, "Simple formulas for two- and three-dimensional
#             capacitances", IEEE Trans. Electron Devices 30(2), 1983), T the conductor's
#             thickness, H its height over the substrate in the dielectric around it
#             (er * sum(t_i / er_i)), eps = eps0 * er of that dielectric.
#   coupling  facing edges of two nets on the same layer (Metal1; GatPoly outside Activ),
#             closer than 2 H, with nothing of that layer between them: per unit length of
#             the facing part eps * (0.03 W/H + 0.83 T/H - 0.07 (T/H)^0.222) * (S/H)^-1.34
#             (the same paper), S the spacing, W the layer's WMIN of the ITF.
# Left out: the capacitance inside devices (gate, junctions: the device models hold them);
# fringe from an edge onto a conductor of another layer (counted to the ground instead);
# the shielding of ground fringe by a neighbour; coupling between gates across a diffusion;
# Cont sidewalls; resistance. Any drawn layer other than those read here (Metal2 and above,
# Via1, ...) stops the estimate: it has no term for them.
# Measured on the two built cells (`make cells-build`, then tests/t/10_cell_pex.sh,
# 2026-12-18): each named net's sum in Magic's netlist is 0.85 to 1.37 times this estimate,
# the cell's total 1.18 times; the capacitance between signal nets alone (neither end on VDD
# or VSS) is 2.25 times it (2.11 against 0.94 fF in each cell). The Magic rules' Metal1
# sidewall value at the 0.18 um spacing, 28.735 / (0.18 - 0.057) = 234 aF/um, is 1.8 times
# the coupling here (130 aF/um), and this estimate gives more to the ground. So the check
# judges each net's sum and the total, not the coupling alone.
# Usage: $PYTHON_EXE pex_estimate.py <gds> <cell> <itf> <out>
# Writes <out>: "LAYER" lines (the values used), "NET <name> named|unnamed", one
# "CAP <net> <net> <fF> <term> <layer>" line per pair, term and layer, and "END". Exit 0 when
# written; on any error, a line "pex_estimate: ERROR: ..." and exit 1 (no <out>).
import re
import sys

import klayout.db as db

EPS0 = 8.854187817e-3  # fF/um
# GDS layers of the kit read here, and those that carry no conductor of the estimate
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "pSD": (14, 0), "NWell": (31, 0)}
TEXTS = {"Metal1.text": (8, 25), "TEXT": (63, 0)}
PASSIVE = {(8, 2), (189, 4)}  # Metal1 pin (drawn on Metal1 as well), prBoundary


def die(msg):
    sys.stderr.write("pex_estimate: ERROR: %s\n" % msg)
    sys.exit(1)


def read_itf(path):
    """The stack, bottom up: dielectric slabs [(z0, z1, er)] and conductors {name: (zb, t, wmin)}."""
    try:
        text = open(path).read()
    except OSError as e:
        die("cannot read the ITF %s: %s" % (path, e))
    items = []
    for ln, line in enumerate(text.splitlines(), 1):
        s = line.split("$")[0].strip()
        if not s or re.match(r"TECHNOLOGY\s*=", s) or s.startswith("VIA "):
            continue
        m = re.match(r"(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}\s*$", s)
        if not m:
            die("%s line %d: unparsed: %s" % (path, ln, s))
        kv = dict(re.findall(r"(\w+)\s*=\s*(\S+)", m.group(3)))
        try:
            t = float(kv["THICKNESS"])
            if m.group(1) == "DIELECTRIC":
                items.append(("D", m.group(2), t, float(kv["ER"])))
            else:
                items.append(("C", m.group(2), t, float(kv.get("WMIN", "nan"))))
        except (KeyError, ValueError) as e:
            die("%s line %d: no THICKNESS/ER/WMIN value: %s" % (path, ln, e))
    slabs, cond, z = [], {}, 0.0
    for kind, name, t, v in reversed(items):
        if kind == "D":
            slabs.append((z, z + t, v))
            z += t
        else:
            cond[name] = (z, t, v)
    for name in ("Activ", "GatPoly", "Metal1"):
        if name not in cond:
            die("%s: no CONDUCTOR %s" % (path, name))
    return slabs, cond


def inv_cap(slabs, z0, z1):
    """sum(t_i / er_i) of the dielectrics between heights z0 < z1 (um)."""
    s = 0.0
    for a, b, er in slabs:
        lo, hi = max(a, z0), min(b, z1)
        if hi > lo:
            s += (hi - lo) / er
    if s <= 0:
        die("no dielectric between %.3f and %.3f um" % (z0, z1))
    return s


def er_around(slabs, z0, z1):
    """Thickness-weighted permittivity of the dielectrics from z0 to z1."""
    num = den = 0.0
    for a, b, er in slabs:
        lo, hi = max(a, z0), min(b, z1)
        if hi > lo:
            num += (hi - lo) * er
            den += hi - lo
    if den <= 0:
        die("no dielectric around %.3f..%.3f um" % (z0, z1))
    return num / den


class Wire:
    """Per-layer values of a conductor (fF/um2, fF/um)."""

    def __init__(self, name, slabs, cond):
        zb, t, wmin = cond[name]
        self.name, self.zb, self.t, self.wmin = name, zb, t, wmin
        self.area = EPS0 / inv_cap(slabs, 0.0, zb)
        self.er = er_around(slabs, zb, zb + t)
        self.h = self.er * inv_cap(slabs, 0.0, zb)
        eps = EPS0 * self.er
        r = self.t / self.h
        self.fringe = eps * 1.40 * r ** 0.222
        self.kc = eps * (0.03 * self.wmin / self.h + 0.83 * r - 0.07 * r ** 0.222)
        self.dmax = 2.0 * self.h
        if not (self.kc > 0 and self.wmin > 0):
            die("%s: no coupling term from the ITF values (WMIN %s)" % (name, wmin))

    def coupling(self, s):
        return self.kc * (s / self.h) ** -1.34


def main():
    if len(sys.argv) != 5:
        die("usage: pex_estimate.py <gds> <cell> <itf> <out>")
    gds, cell, itf, out = sys.argv[1:]
    slabs, cond = read_itf(itf)
    m1w, pw = Wire("Metal1", slabs, cond), Wire("GatPoly", slabs, cond)
    azb, at = cond["Activ"][0], cond["Activ"][1]
    pzb, pt = cond["GatPoly"][0], cond["GatPoly"][1]
    c_m1_poly = EPS0 / inv_cap(slabs, pzb + pt, m1w.zb)
    c_m1_activ = EPS0 / inv_cap(slabs, azb + at, m1w.zb)

    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # klayout raises RuntimeError on a bad file
        die("cannot read the GDS %s: %s" % (gds, e))
    top = ly.cell(cell)
    if top is None:
        die("no cell %s in %s" % (cell, gds))
    known = set(LAYERS.values()) | set(TEXTS.values()) | PASSIVE
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in known and not top.begin_shapes_rec(li).at_end():
            die("%s: layer %d/%d holds shapes; the estimate has no term for it" % (cell, info.layer, info.datatype))
    idx = {}
    for name, (l, d) in list(LAYERS.items()) + list(TEXTS.items()):
        li = ly.find_layer(l, d)
        if li is None:
            li = ly.layer(l, d)  # empty layer
        idx[name] = li
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        if top.begin_shapes_rec(idx[name]).at_end():
            die("%s: no shapes on %s" % (cell, name))

    def flat(name):
        return db.Region(top.begin_shapes_rec(idx[name])).merged()

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    nwell = l2n.make_polygon_layer(idx["NWell"], "nwell")
    activ = l2n.make_polygon_layer(idx["Activ"], "activ")
    psd = l2n.make_polygon_layer(idx["pSD"], "psd")
    poly = l2n.make_polygon_layer(idx["GatPoly"], "poly")
    cont = l2n.make_polygon_layer(idx["Cont"], "cont")
    m1 = l2n.make_polygon_layer(idx["Metal1"], "m1")
    texts = [l2n.make_text_layer(idx[n], n) for n in TEXTS]
    sd = activ - poly
    ntap = (sd & nwell) - psd
    ptap = (sd & psd) - nwell
    sdd = sd - ntap - ptap
    sub = db.Region(top.bbox().enlarged(1000)) - nwell
    for r, n in ((ntap, "ntap"), (ptap, "ptap"), (sdd, "sdd"), (sub, "sub")):
        l2n.register(r, n)
    for r in (nwell, sdd, ntap, ptap, poly, m1, sub):
        l2n.connect(r)
    for r in (sdd, ntap, ptap, poly):
        l2n.connect(r, cont)
    l2n.connect(cont, m1)
    l2n.connect(ntap, nwell)
    l2n.connect(ptap, sub)
    for t in texts:
        l2n.connect(m1, t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    if circ is None:
        die("no circuit %s after extraction" % cell)

    # every label names a net
    labels = {}
    for n, li in ((n, idx[n]) for n in TEXTS):
        for s in top.shapes(li).each():
            if s.is_text():
                labels.setdefault(s.text.string, n)
    nets = []
    for net in circ.each_net():
        nm = net.name or ""
        if "," in nm:
            die("%s: one net carries several names: %s" % (cell, nm))
        name = nm if nm else "$%d" % net.cluster_id
        nets.append((name, net, bool(nm)))
    named = {n for n, _, k in nets if k}
    for lab, layer in sorted(labels.items()):
        if lab not in named:
            die("%s: the label %s (%s) stands on no Metal1 shape" % (cell, lab, layer))

    def shapes(net, layer):
        return l2n.shapes_of_net(net, layer, True).merged()

    ground_in, ground_out = None, None
    for name, net, _ in nets:
        if not shapes(net, nwell).is_empty():
            if ground_in is not None:
                die("%s: NWell belongs to two nets (%s, %s)" % (cell, ground_in, name))
            ground_in = name
        if not shapes(net, sub).is_empty():
            ground_out = name
    well = flat("NWell")
    if ground_out is None:
        die("%s: the substrate belongs to no net" % cell)
    if ground_in is None and not well.is_empty():
        die("%s: NWell belongs to no net" % cell)

    caps = {}

    def add(a, b, c, term, layer):
        if a == b or c <= 0:
            return
        key = (min(a, b), max(a, b), term, layer)
        caps[key] = caps.get(key, 0.0) + c

    def to_ground(name, region, per_area, edges, per_len, layer):
        for g, r, e in ((ground_in, region & well, edges.inside_part(well)),
                        (ground_out, region - well, edges.outside_part(well))):
            if g is None:
                continue
            add(name, g, r.area() * 1e-6 * per_area, "area", layer)
            add(name, g, e.length() * 1e-3 * per_len, "fringe", layer)

    all_poly = flat("GatPoly")
    all_activ = flat("Activ")
    all_sd = all_activ - all_poly
    fpoly, fm1 = {}, {}
    for name, net, _ in nets:
        m = shapes(net, m1)
        p = shapes(net, poly)
        pf = (p - all_activ).merged()
        if not m.is_empty():
            fm1[name] = m
        if not pf.is_empty():
            fpoly[name] = pf
        # Metal1: over GatPoly, over Activ, over the ground
        if not m.is_empty():
            for oname, onet, _ in nets:
                if oname == name:
                    continue
                op = shapes(onet, poly)
                if not op.is_empty():
                    add(name, oname, (m & op).area() * 1e-6 * c_m1_poly, "area", "Metal1/GatPoly")
                osd = shapes(onet, sdd) + shapes(onet, ntap) + shapes(onet, ptap)
                osd = (osd - all_poly).merged()
                if not osd.is_empty():
                    add(name, oname, (m & osd).area() * 1e-6 * c_m1_activ, "area", "Metal1/Activ")
            free = m - all_poly - all_sd
            to_ground(name, free, m1w.area, m.edges(), m1w.fringe, "Metal1")
        # GatPoly outside Activ: area and the edges that are not on Activ
        if not pf.is_empty():
            e = p.edges().outside_part(all_activ)
            to_ground(name, pf, pw.area, e, pw.fringe, "GatPoly")

    # coupling on one layer between nets, nearest facing edges, nothing of the layer between
    for layer, w, per in (("Metal1", m1w, fm1), ("GatPoly", pw, fpoly)):
        names = sorted(per)
        every = db.Region()
        for n in names:
            every += per[n]
        dmax = int(round(w.dmax / ly.dbu))
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                others = every - per[a] - per[b]
                eps_ = per[a].separation_check(per[b], dmax, False, db.Metrics.Projection, None, None, None, True)
                for ep in eps_.each():
                    s = ep.distance() * ly.dbu
                    length = min(ep.first.length(), ep.second.length()) * ly.dbu
                    if s <= 0 or length <= 0:
                        continue
                    gap = db.Region(ep.polygon(0)).sized(-1)
                    if not (gap & others).is_empty():
                        continue
                    add(a, b, length * w.coupling(s), "coupling", layer)

    try:
        with open(out, "w") as f:
            f.write("# capacitance of %s estimated from %s with the stack of %s (signoff/pex_estimate.py)\n" % (cell, gds, itf))
            for w in (pw, m1w):
                f.write("LAYER %s bottom=%.3f t=%.3f er=%.3f h=%.3f area=%.3f fringe=%.3f coupling@wmin=%.3f (aF/um2, aF/um)\n"
                        % (w.name, w.zb, w.t, w.er, w.h, w.area * 1e3, w.fringe * 1e3, w.coupling(w.wmin) * 1e3))
            f.write("LAYER Metal1/GatPoly area=%.3f Metal1/Activ area=%.3f (aF/um2)\n" % (c_m1_poly * 1e3, c_m1_activ * 1e3))
            f.write("GROUND nwell=%s substrate=%s\n" % (ground_in or "-", ground_out))
            for name, _, k in nets:
                f.write("NET %s %s\n" % (name, "named" if k else "unnamed"))
            for (a, b, term, layer), c in sorted(caps.items()):
                f.write("CAP %s %s %.6f %s %s\n" % (a, b, c, term, layer))
            f.write("END\n")
    except OSError as e:
        die("cannot write %s: %s" % (out, e))


if __name__ == "__main__":
    main()
