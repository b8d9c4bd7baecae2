# LEF checks (check C7 of the DITAP specification, section 10, and the LEF check that fault
# D5, a LEF pin moved off its shape, must fail).
#   compare <committed.lef> <regenerated.lef>
#       PASS when the two files are equal, byte for byte.
#   pins <lef> <gds>
#       for every MACRO of the LEF that the GDS holds: every RECT of every PIN lies inside
#       the Metal1 (8/0) island that carries the pin's label (8/25) in the GDS, and every
#       pin of the LEF has such a label. A pin moved off its shape, onto another net's metal
#       or into empty space, is a FAIL.
# A missing, empty or unreadable file is a FAIL. Prints one verdict line; exit 0 on PASS.
import re
import sys

import klayout.db as db


def compare(a, b):
    try:
        ta, tb = open(a, "rb").read(), open(b, "rb").read()
    except OSError as e:
        return False, "cannot read: %s" % e
    if not ta or not tb:
        return False, "empty LEF"
    if b"END LIBRARY" not in ta or b"END LIBRARY" not in tb:
        return False, "a LEF has no END LIBRARY (cut short)"
    if ta != tb:
        la, lb = ta.decode(errors="replace").splitlines(), tb.decode(errors="replace").splitlines()
        for i, (x, y) in enumerate(zip(la, lb)):
            if x != y:
                return False, "differ at line %d: %r vs %r" % (i + 1, x.strip(), y.strip())
        return False, "differ in length (%d vs %d lines)" % (len(la), len(lb))
    return True, "equal (%d bytes)" % len(ta)


def parse_lef(path):
    text = open(path).read()
    if "END LIBRARY" not in text:
        raise ValueError("no END LIBRARY (cut short)")
    macros = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", text, re.S | re.M):
        pins = {}
        for p in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", m.group(2), re.S | re.M):
            rects, layer = [], None
            for line in p.group(2).splitlines():
                t = line.split()
                if not t:
                    continue
                if t[0] == "LAYER":
                    layer = t[1]
                elif t[0] == "RECT":
                    if len(t) < 5:
                        raise ValueError("unparsed RECT line %r" % line.strip())
                    rects.append((layer, tuple(float(v) for v in t[1:5])))
            pins[p.group(1)] = rects
        macros[m.group(1)] = pins
    if not macros:
        raise ValueError("no MACRO")
    return macros


def pins(lef, gds):
    try:
        macros = parse_lef(lef)
    except (OSError, ValueError) as e:
        return False, "LEF unreadable: %s" % e
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        return False, "GDS unreadable: %s" % e
    m1, txt = ly.find_layer(8, 0), ly.find_layer(8, 25)
    if m1 is None or txt is None:
        return False, "GDS lacks Metal1 (8/0) or its text layer (8/25)"
    checked = 0
    for name, pinmap in macros.items():
        c = ly.cell(name)
        if c is None:
            continue
        metal = db.Region(c.begin_shapes_rec(m1)).merged()
        labels = {}
        for s in c.shapes(txt).each():
            if s.is_text():
                labels.setdefault(s.text.string, []).append(s.text.trans.disp)
        for pin, rects in pinmap.items():
            if pin not in labels:
                return False, "%s: pin %s has no label in the GDS" % (name, pin)
            if not rects:
                return False, "%s: pin %s has no RECT" % (name, pin)
            island = db.Region()
            for poly in metal.each():
                for v in labels[pin]:
                    if poly.inside(db.Point(v.x, v.y)):
                        island.insert(poly)
            if island.is_empty():
                return False, "%s: label %s is not on Metal1" % (name, pin)
            for layer, (x1, y1, x2, y2) in rects:
                if layer != "Metal1":
                    return False, "%s: pin %s has a shape on %s" % (name, pin, layer)
                box = db.Region(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
                if not (box - island).is_empty():
                    return False, "%s: pin %s RECT %s %s %s %s is off its shape" % (name, pin, x1, y1, x2, y2)
                checked += 1
    if checked == 0:
        return False, "no pin of the LEF found in the GDS"
    return True, "%d pin rectangles on their shapes" % checked


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("compare", "pins"):
        print("LEF FAIL usage: lef_check.py compare <committed> <regenerated> | pins <lef> <gds>")
        sys.exit(2)
    ok, msg = (compare if sys.argv[1] == "compare" else pins)(sys.argv[2], sys.argv[3])
    print("LEF %s %s: %s" % ("PASS" if ok else "FAIL", sys.argv[1], msg))
    sys.exit(0 if ok else 1)
