# What a kit KLayout LVS run found unequal (test code, not product code): reads the run's
# cross-reference (<run dir>/<top>.lvsdb, written by the kit's run_lvs.py) and prints one
# line for each circuit, device, net and pin pair whose status is not "Match", for each net
# or pin found on one side only (a pin lost in the layout is paired with nothing), and for
# each net or pin paired with one of another name (labels swapped in the layout), so that a
# test of a planted LVS fault (tests/t/90_fault_*.sh) can require that the mismatch is the
# planted one (the device and its W, the cut node, the lost or swapped pins), not another:
#     LVSDB circuit <layout>/<schematic>: <status>
#     LVSDB device <schematic name> (layout <name>): <status>: W layout <a>, schematic <b>; ...
#     LVSDB net <schematic>/<layout>: <status>[, on one side only | , names differ]
#     LVSDB pin <schematic>/<layout>: <status>[, on one side only | , names differ]
# A MOS device of the schematic is named as in the CDL (M<n>); only parameters that differ
# are listed (W and L for a MOS device, the ones its LVS compares). Names are compared
# without case (the kit's deck reads the CDL in upper case). Usage:
#     $PYTHON_EXE lvsdb_report.py <lvsdb>
# Exit 1 when the file cannot be read or holds no cross-reference (a missing report is never
# an empty one).
import sys

import klayout.db as db


def name(obj, mos=False):
    if obj is None:
        return "(none)"
    n = obj.expanded_name()
    return ("M" + n) if mos and n and n[0].isdigit() else n


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: lvsdb_report.py <lvsdb>")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(sys.argv[1])
    except Exception as e:
        print("LVSDB FAIL: cannot read %s: %s" % (sys.argv[1], e))
        sys.exit(1)
    x = lvs.xref()
    if x is None or x.circuit_count() == 0:
        print("LVSDB FAIL: no cross-reference in %s" % sys.argv[1])
        sys.exit(1)
    st = {db.NetlistCrossReference.Match: "match", db.NetlistCrossReference.MatchWithWarning: "match with warning",
          db.NetlistCrossReference.Mismatch: "mismatch", db.NetlistCrossReference.NoMatch: "no match",
          db.NetlistCrossReference.Skipped: "skipped", db.NetlistCrossReference.None_: "none"}
    ok = db.NetlistCrossReference.Match
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if cp.status() != ok:
            print("LVSDB circuit %s/%s: %s" % (a.name if a else "(none)", b.name if b else "(none)", st.get(cp.status(), "?")))
        for dp in x.each_device_pair(cp):
            if dp.status() == ok:
                continue
            la, sb = dp.first(), dp.second()
            cls = (sb or la).device_class()
            pn = [p.name for p in cls.parameter_definitions()]
            mos = "W" in pn and "L" in pn
            diff = []
            if la is not None and sb is not None:
                for p in (["W", "L"] if mos else pn):   # a MOS compare is of W and L only
                    va, vb = la.parameter(p), sb.parameter(p)
                    if va != vb:
                        diff.append("%s layout %.9g, schematic %.9g" % (p, va, vb))
            print("LVSDB device %s (layout %s): %s%s" % (name(sb, mos), name(la), st.get(dp.status(), "?"),
                                                         (": " + "; ".join(diff)) if diff else ""))
        for kind, pairs in (("net", x.each_net_pair(cp)), ("pin", x.each_pin_pair(cp))):
            for pr in pairs:
                la, sb = pr.first(), pr.second()
                if la is None or sb is None:
                    note = ", on one side only"
                elif name(la).upper() != name(sb).upper() and not name(la).startswith("$"):
                    note = ", names differ"
                else:
                    note = ""
                if pr.status() != ok or note:
                    print("LVSDB %s %s/%s: %s%s" % (kind, name(sb), name(la), st.get(pr.status(), "?"), note))


if __name__ == "__main__":
    main()
