# Verdict of the check of an extracted netlist with parasitics (signoff/pex_check.sh): the
# capacitance in a cell's .pex.spice against the estimate from the cell's layout
# (signoff/pex_estimate.py, from the GDS and the kit's interconnect stack).
# A net's capacitance is the sum of the capacitors on it (to the substrate and to other nets),
# in the netlist as in the estimate. Nets are matched by name, without regard to case: the
# layout's names are its labels (pins and inner nodes); the netlist's unnamed nodes (Magic's
# a_<x>_<y># and w_<x>_<y>#) and the layout's unnamed nets are reported, not judged one by one.
# PASS only when every one of these holds:
#   - the netlist has a .subckt <cell> ... .ends holding at least one capacitor, and every
#     capacitor line in it parses (name, two nodes, a value that is a number, >= 0);
#   - the estimate file parses and ends with END;
#   - every named net of the layout is a node of the netlist's subcircuit, and every named
#     node of the netlist is a named net of the layout;
#   - every named net of the layout is judged: its estimate is at least FLOOR_FF (below it
#     the terms the estimate leaves out are of the size of the net's figure, see FLOOR_FF),
#     and its netlist capacitance is at least LOW and at most HIGH times its estimate;
#   - the cell's total (every capacitor once) is within the same limits.
# Anything else is FAIL, with one "FAIL ..." line per fault, each naming the netlist, the net
# and the figure. Usage: python3 pex_verdict.py <netlist> <estimate> <cell>; exit 0 on PASS.
import re
import sys

LOW, HIGH = 0.5, 2.0
# The floor, 0.05 fF: a little below the estimate of a lone Metal1 pad of the kit's least
# area (rule M1.d, 0.09 um2, 0.16 um wide: 0.003 fF of plate and 0.057 fF of fringe with the
# values of the stack in the estimate, 0.060 fF). A net smaller than that is made of fringe
# alone, where the terms the estimate leaves out (shielding of fringe, fringe onto other
# layers, Cont sides) weigh most: a factor of 2 on it would judge those terms, not the
# wiring. A named net below the floor is not judged, and fails the check (every named net
# must be judged).
FLOOR_FF = 0.05
UNNAMED = re.compile(r"^[a-z]+_n?\d+_n?\d+#$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class Bad(Exception):
    pass


def spice_value_ff(tok):
    """A SPICE capacitance value in fF, or None when it does not parse."""
    m = NUM.match(tok)
    if not m:
        return None
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0) * 1e15


def read_netlist(path, cell):
    """Ports, every node of the subcircuit, and its capacitors [(name, a, b, fF)]."""
    try:
        raw = open(path).read().splitlines()
    except OSError as e:
        raise Bad("netlist unreadable: %s" % e)
    lines = []
    for ln, line in enumerate(raw, 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((ln, line))
    ports, nodes, caps, inside, found, ended = None, set(), [], False, False, False
    errors = []
    for ln, line in lines:
        s = line.split("$")[0].split(";")[0].strip()
        if not s or s.startswith("*"):
            continue
        w = s.split()
        key = w[0].lower()
        if key == ".subckt":
            if len(w) > 1 and w[1].lower() == cell.lower():
                if found:
                    raise Bad("two .subckt %s in the netlist" % cell)
                found, inside = True, True
                ports = [p for p in w[2:] if "=" not in p]
                nodes.update(ports)
            continue
        if not inside:
            continue
        if key == ".ends":
            inside, ended = False, True
            continue
        if key[0] == "c":
            if len(w) < 4:
                errors.append("unparsed capacitor line %d: '%s'" % (ln, line.strip()))
                continue
            v = spice_value_ff(w[3])
            if v is None:
                errors.append("unparsed capacitor line %d: value '%s' in '%s'" % (ln, w[3], line.strip()))
                continue
            if v < 0:
                errors.append("capacitor line %d: negative value %s" % (ln, w[3]))
                continue
            caps.append((w[0], w[1], w[2], v))
            nodes.update(w[1:3])
        elif key[0] in "xm":
            terms = [t for t in w[1:] if "=" not in t]
            nodes.update(terms[:-1])  # the last is the model (or subcircuit) name
        elif key[0] in "rdlvi":
            nodes.update(w[1:3])
    if not found:
        raise Bad("no .subckt %s in the netlist" % cell)
    if not ended:
        raise Bad("no .ends for .subckt %s in the netlist" % cell)
    return ports, nodes, caps, errors


def read_estimate(path):
    try:
        text = open(path).read().splitlines()
    except OSError as e:
        raise Bad("estimate unreadable: %s" % e)
    nets, caps, end = {}, [], False
    for ln, line in enumerate(text, 1):
        w = line.split()
        if not w or line.startswith("#") or w[0] in ("LAYER", "GROUND"):
            continue
        if end:
            raise Bad("estimate line %d after END: '%s'" % (ln, line))
        if w[0] == "NET" and len(w) == 3 and w[2] in ("named", "unnamed"):
            nets[w[1]] = w[2] == "named"
        elif w[0] == "CAP" and len(w) == 6:
            try:
                v = float(w[3])
            except ValueError:
                raise Bad("estimate line %d unparsed: '%s'" % (ln, line))
            if w[1] not in nets or w[2] not in nets or v < 0:
                raise Bad("estimate line %d: unknown net or negative value: '%s'" % (ln, line))
            caps.append((w[1], w[2], v, w[4]))
        elif w == ["END"]:
            end = True
        else:
            raise Bad("estimate line %d unparsed: '%s'" % (ln, line))
    if not end:
        raise Bad("estimate has no END line (not finished)")
    if not any(nets.values()):
        raise Bad("estimate names no net")
    return nets, caps


def judge(c_net, c_est):
    """(ok, ratio, why)"""
    if c_est <= 0:
        return False, None, "estimate 0"
    r = c_net / c_est
    if r < LOW:
        return False, r, "ratio %.3f below %g" % (r, LOW)
    if r > HIGH:
        return False, r, "ratio %.3f above %g" % (r, HIGH)
    return True, r, "ratio %.3f" % r


def verdict(netlist, estimate, cell):
    fails, rows = [], []
    ports, nodes, ncaps, errors = read_netlist(netlist, cell)
    fails += errors
    if not ncaps and not errors:
        fails.append("no capacitor in .subckt %s: not an extraction with parasitics" % cell)
    nets, ecaps = read_estimate(estimate)
    by_upper = {}
    for n in nodes:
        by_upper.setdefault(n.upper(), set()).add(n)
    lay_named = {n.upper(): n for n, k in nets.items() if k}
    for u, spell in sorted(by_upper.items()):
        named = [s for s in spell if not UNNAMED.match(s)]
        if named and u not in lay_named:
            fails.append("node %s of the netlist is no named net of the layout" % sorted(named)[0])
    sum_net, sum_est = {}, {}
    for _, a, b, v in ncaps:
        for n in {a.upper(), b.upper()}:
            sum_net[n] = sum_net.get(n, 0.0) + v
    for a, b, v, _ in ecaps:
        for n in {a.upper(), b.upper()}:
            sum_est[n] = sum_est.get(n, 0.0) + v
    ratios = []
    for u, name in sorted(lay_named.items()):
        e, c = sum_est.get(u, 0.0), sum_net.get(u, 0.0)
        if u not in by_upper:
            fails.append("net %s of the layout is not in the netlist" % name)
            rows.append("  net %s: not in the netlist; estimate %.5f fF" % (name, e))
            continue
        if e < FLOOR_FF:
            fails.append("net %s: estimate %.5f fF below the floor %g fF: cannot be judged" % (name, e, FLOOR_FF))
            rows.append("  net %s: netlist %.5f fF, estimate %.5f fF, below the floor, not judged" % (name, c, e))
            continue
        ok, r, why = judge(c, e)
        rows.append("  net %s: netlist %.5f fF, estimate %.5f fF, %s%s" % (name, c, e, why, "" if ok else ", out of limit"))
        if r is not None:
            ratios.append(r)
        if not ok:
            fails.append("net %s: netlist %.5f fF, estimate from the layout %.5f fF, %s" % (name, c, e, why))
    tn, te = sum(v for _, _, _, v in ncaps), sum(v for _, _, v, _ in ecaps)
    ok, r, why = judge(tn, te)
    rows.append("  total: netlist %.5f fF (%d capacitors), estimate %.5f fF, %s%s" % (tn, len(ncaps), te, why, "" if ok else ", out of limit"))
    if r is not None:
        ratios.append(r)
    if not ok:
        fails.append("total: netlist %.5f fF, estimate from the layout %.5f fF, %s" % (tn, te, why))
    un_n = sorted(n for n in nodes if UNNAMED.match(n))
    un_l = sorted(n for n, k in nets.items() if not k)
    for n in un_n:
        rows.append("  unnamed node %s (not judged): netlist %.5f fF" % (n, sum_net.get(n.upper(), 0.0)))
    for n in un_l:
        rows.append("  unnamed net %s of the layout (not judged): estimate %.5f fF" % (n, sum_est.get(n.upper(), 0.0)))
    return fails, rows, ratios, len(lay_named)


def main():
    if len(sys.argv) != 4:
        print("PEX FAIL usage: pex_verdict.py <netlist> <estimate> <cell>")
        return 2
    netlist, estimate, cell = sys.argv[1:]
    try:
        fails, rows, ratios, n = verdict(netlist, estimate, cell)
    except Bad as e:
        print("  FAIL %s: %s" % (netlist, e))
        print("PEX FAIL %s: %s: %s" % (cell, netlist, e))
        return 1
    print("PEX %s: netlist %s, estimate %s, limits %g..%g, floor %g fF" % (cell, netlist, estimate, LOW, HIGH, FLOOR_FF))
    for r in rows:
        print(r)
    for f in fails:
        print("  FAIL %s: %s" % (netlist, f))
    if fails:
        print("PEX FAIL %s: %s: %d fault(s), first: %s" % (cell, netlist, len(fails), fails[0]))
        return 1
    print("PEX PASS %s: %s: %d named nets and the total within %g..%g of the layout's estimate (ratios %.3f..%.3f)"
          % (cell, netlist, n, LOW, HIGH, min(ratios), max(ratios)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
