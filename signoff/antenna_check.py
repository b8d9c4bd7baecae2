# Antenna areas of a cell's LEF MACRO against sources that do not come from Magic's LEF writer.
#   antenna_check.py <lef> <cell> <cell.cdl> <cell.gds>
# For every signal PIN of the MACRO <cell>:
#   - an INPUT pin must carry "ANTENNAMODEL OXIDE1 ;" and, after it, one
#     "ANTENNAGATEAREA <um2> LAYER Metal1 ;", as the kit's sg13g2_stdcell LEF writes them;
#     <um2> must equal the gate area on the pin's net in the CDL source: the sum of W*L (times
#     M, where given) of the MOS devices (M-lines) of the .SUBCKT whose gate is the pin;
#   - an OUTPUT pin must carry one "ANTENNADIFFAREA <um2> LAYER Metal1 ;"; <um2> must equal
#     the diffusion area on the pin's net in the GDS (KLayout Python): the area of Activ (1/0)
#     outside GatPoly (5/0) reached from the pin's label (Metal1 text 8/25) through Metal1
#     (8/0), Cont (6/0) and GatPoly;
#   - a gate or diffusion area written on a pin of another direction is compared in the same way.
# "Equal" is to the LEF's precision: the difference is at most half a unit of the last
# decimal written in the LEF (exact decimal arithmetic; the CDL's W and L and the GDS's
# database units are exact decimals). A missing or unreadable file, a MACRO or .SUBCKT not
# found, a pin that is no .SUBCKT port, an unparsed antenna or device line, a hierarchical
# instance (X-line), a GDS with layers above Metal1 (Via1 ...), a label not on Metal1: FAIL.
# Prints one line per failure ("<cell>: pin <P>: ...", naming the figure), then one verdict
# line "ANTENNA PASS|FAIL <cell>: ..."; exit 0 on PASS.
import re
import sys
from decimal import Decimal, InvalidOperation

SCALE = {"": Decimal(1), "u": Decimal("1e-6"), "n": Decimal("1e-9"), "m": Decimal("1e-3"),
         "p": Decimal("1e-12")}
UM = Decimal("1e-6")
GATE_RE = re.compile(r"^ANTENNAGATEAREA\s+([0-9]+\.[0-9]+)\s+LAYER\s+Metal1\s*;$")
DIFF_RE = re.compile(r"^ANTENNADIFFAREA\s+([0-9]+\.[0-9]+)\s+LAYER\s+Metal1\s*;$")


class Bad(Exception):
    pass


def lef_pins(path, cell):
    """{pin: {"dir", "use", "gate": (text, Decimal) | None, "diff": ..., "model": bool}}"""
    try:
        text = open(path).read()
    except OSError as e:
        raise Bad("LEF unreadable: %s" % e)
    if "END LIBRARY" not in text:
        raise Bad("LEF %s has no END LIBRARY (cut short)" % path)
    m = re.search(r"^MACRO\s+%s\s*$(.*?)^END\s+%s\s*$" % (re.escape(cell), re.escape(cell)),
                  text, re.S | re.M)
    if not m:
        raise Bad("LEF %s has no MACRO %s" % (path, cell))
    pins = {}
    for p in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", m.group(1), re.S | re.M):
        name, d = p.group(1), {"dir": None, "use": None, "gate": None, "diff": None, "model": False}
        in_port = False
        for line in p.group(2).splitlines():
            t = line.strip()
            if not t:
                continue
            w = t.split()
            if w[0] == "PORT":
                in_port = True
            elif w[0] == "DIRECTION":
                d["dir"] = w[1]
            elif w[0] == "USE":
                d["use"] = w[1]
            elif w[0].startswith("ANTENNA"):
                if in_port:
                    raise Bad("pin %s: antenna line inside PORT: %r" % (name, t))
                if t == "ANTENNAMODEL OXIDE1 ;":
                    d["model"] = True
                    continue
                g, f = GATE_RE.match(t), DIFF_RE.match(t)
                if not (g or f):
                    raise Bad("pin %s: unparsed antenna line %r" % (name, t))
                key = "gate" if g else "diff"
                if d[key] is not None:
                    raise Bad("pin %s: two %s lines" % (name, w[0]))
                if key == "gate" and not d["model"]:
                    raise Bad("pin %s: ANTENNAGATEAREA before any ANTENNAMODEL OXIDE1 line" % name)
                v = (g or f).group(1)
                d[key] = (v, Decimal(v))
        pins[name] = d
    if not pins:
        raise Bad("MACRO %s has no PIN" % cell)
    return pins


def value(s, what):
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", s)
    if not m or m.group(2).lower() not in SCALE:
        raise Bad("CDL: unparsed %s value %r" % (what, s))
    try:
        return Decimal(m.group(1)) * SCALE[m.group(2).lower()]
    except InvalidOperation:
        raise Bad("CDL: unparsed %s value %r" % (what, s))


def cdl_gate_areas(path, cell):
    """(ports, {net: (area_um2, [device names])}) of the .SUBCKT <cell>."""
    try:
        raw = open(path).read().splitlines()
    except OSError as e:
        raise Bad("CDL unreadable: %s" % e)
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body, inside = None, [], False
    for line in lines:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1] == cell:
            if ports is not None:
                raise Bad("CDL: two .SUBCKT %s" % cell)
            ports, inside = w[2:], True
        elif inside and w[0].upper() == ".ENDS":
            inside = False
        elif inside:
            body.append(w)
    if ports is None:
        raise Bad("CDL %s has no .SUBCKT %s" % (path, cell))
    if inside:
        raise Bad("CDL: .SUBCKT %s has no .ENDS" % cell)
    gates = {}
    for w in body:
        k = w[0][0].upper()
        if k == "X":
            raise Bad("CDL: hierarchical instance %s is not handled" % w[0])
        if k != "M":
            continue
        if len(w) < 6:
            raise Bad("CDL: unparsed device line %r" % " ".join(w))
        par = {}
        for x in w[6:]:
            if "=" not in x:
                raise Bad("CDL: unparsed device parameter %r of %s" % (x, w[0]))
            a, b = x.split("=", 1)
            par[a.upper()] = b
        if "W" not in par or "L" not in par:
            raise Bad("CDL: device %s has no W or no L" % w[0])
        area = value(par["W"], "W") * value(par["L"], "L") / (UM * UM)
        if "M" in par:
            area *= value(par["M"], "M")
        if area <= 0:
            raise Bad("CDL: device %s has gate area %s" % (w[0], area))
        a, names = gates.get(w[2], (Decimal(0), []))
        gates[w[2]] = (a + area, names + [w[0]])
    return ports, gates


def gds_diff_areas(path, cell, names):
    """{pin: area_um2} diffusion area on the net of each pin's label, from the GDS."""
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise Bad("GDS unreadable: %s" % e)
    c = ly.cell(cell)
    if c is None:
        raise Bad("GDS %s has no cell %s" % (path, cell))
    dbu = Decimal(repr(ly.dbu))

    def reg(l, d):
        i = ly.find_layer(l, d)
        return db.Region() if i is None else db.Region(c.begin_shapes_rec(i))
    # Via1 (19/0) and Metal2 (10/0): the check follows Metal1 only
    for l, d, n in ((19, 0, "Via1"), (10, 0, "Metal2")):
        if not reg(l, d).is_empty():
            raise Bad("GDS has %s shapes: nets above Metal1 are not followed" % n)
    act, poly, cont, m1 = reg(1, 0), reg(5, 0).merged(), reg(6, 0), reg(8, 0).merged()
    if act.is_empty() or cont.is_empty() or m1.is_empty():
        raise Bad("GDS lacks Activ, Cont or Metal1 shapes")
    diff = (act - poly).merged()
    ti = ly.find_layer(8, 25)
    labels = {}
    if ti is not None:
        it = c.begin_shapes_rec(ti)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * s.text.trans.disp
                labels.setdefault(s.text.string, []).append(db.Point(p.x, p.y))
            it.next()
    out = {}
    for pin in names:
        if pin not in labels:
            raise Bad("pin %s has no Metal1 label (8/25) in the GDS" % pin)
        net_m1 = db.Region()
        for poly_ in m1.each():
            if any(poly_.inside(pt) for pt in labels[pin]):
                net_m1.insert(poly_)
        if net_m1.is_empty():
            raise Bad("label %s is not on Metal1 in the GDS" % pin)
        net_poly, net_diff = db.Region(), db.Region()
        while True:
            n = (net_m1.count(), net_poly.count(), net_diff.count())
            cuts = cont.interacting(net_m1) + cont.interacting(net_poly) + cont.interacting(net_diff)
            net_m1 = m1.interacting(cuts) + net_m1
            net_poly = poly.interacting(cuts) + net_poly
            net_diff = diff.interacting(cuts) + net_diff
            net_m1, net_poly, net_diff = net_m1.merged(), net_poly.merged(), net_diff.merged()
            if (net_m1.count(), net_poly.count(), net_diff.count()) == n:
                break
        out[pin] = Decimal(net_diff.area()) * dbu * dbu
    return out


def fmt(x):
    """x as a plain decimal number, no exponent, no trailing zeros"""
    s = format(x.normalize(), "f")
    return s if s != "-0" else "0"


def half_ulp(text):
    return Decimal(1).scaleb(-len(text.split(".")[1])) / 2


def check(lef, cell, cdl, gds):
    fails = []
    pins = lef_pins(lef, cell)
    ports, gates = cdl_gate_areas(cdl, cell)
    sig = {p: d for p, d in pins.items() if d["use"] not in ("POWER", "GROUND")}
    if not sig:
        raise Bad("MACRO %s has no signal pin" % cell)
    for p in sig:
        if p not in ports:
            raise Bad("pin %s is no port of .SUBCKT %s" % (p, cell))
    want_diff = [p for p, d in sig.items() if d["dir"] == "OUTPUT" or d["diff"] is not None]
    diffs = gds_diff_areas(gds, cell, want_diff) if want_diff else {}
    n = 0
    for p, d in sorted(sig.items()):
        if d["dir"] not in ("INPUT", "OUTPUT"):
            fails.append("%s: pin %s: DIRECTION %s is not handled" % (cell, p, d["dir"]))
            continue
        for key, stmt, need, ref, src in (
                ("gate", "ANTENNAGATEAREA", d["dir"] == "INPUT",
                 gates.get(p, (Decimal(0), []))[0],
                 "CDL: W*L of %s" % " ".join(gates.get(p, (0, ["no device"]))[1])),
                ("diff", "ANTENNADIFFAREA", d["dir"] == "OUTPUT", diffs.get(p),
                 "GDS: Activ outside GatPoly on the net")):
            if d[key] is None:
                if need:
                    fails.append("%s: pin %s: no %s line (%s um2 from the %s)"
                                 % (cell, p, stmt, "none" if ref is None else fmt(ref), src))
                continue
            if key == "gate" and not d["model"]:
                fails.append("%s: pin %s: no ANTENNAMODEL OXIDE1 line" % (cell, p))
            text, v = d[key]
            tol = half_ulp(text)
            if abs(v - ref) > tol:
                fails.append("%s: pin %s: %s %s in the LEF, %s um2 from the %s: differs by %s (limit %s)"
                             % (cell, p, stmt, text, fmt(ref), src, fmt(v - ref), fmt(tol)))
            else:
                n += 1
    return fails, n


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("ANTENNA FAIL usage: antenna_check.py <lef> <cell> <cell.cdl> <cell.gds>")
        sys.exit(2)
    lef, cell, cdl, gds = sys.argv[1:]
    try:
        fails, n = check(lef, cell, cdl, gds)
    except Bad as e:
        print("ANTENNA FAIL %s: %s" % (cell, e))
        sys.exit(1)
    for f in fails:
        print("  " + f)
    if fails:
        print("ANTENNA FAIL %s: %d antenna figure(s) differ or are missing; first: %s" % (cell, len(fails), fails[0]))
        sys.exit(1)
    print("ANTENNA PASS %s: %d antenna areas of %s equal to the CDL gate areas and the GDS diffusion areas"
          % (cell, n, lef))
