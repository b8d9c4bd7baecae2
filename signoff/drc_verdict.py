# Verdict of one kit KLayout DRC run (checks C1 and C2 of the DITAP specification, section
# 10: 0 errors). Reads the run's <gds>_<top>_full.lyrdb, which holds both of the kit's
# decks (main and maximal). PASS only when the report parses, names the expected top cell,
# holds the categories of both decks (M1.b from the main deck, pSD.b from the maximal deck)
# and has no marker. Anything else is FAIL: a missing or garbled report is never a pass.
# Usage: python3 drc_verdict.py <run dir> <top cell>; prints one line, exit 0 on PASS.
import glob
import sys
import xml.etree.ElementTree as ET


def verdict(run_dir, top):
    files = glob.glob("%s/*_%s_full.lyrdb" % (run_dir, top))
    if len(files) != 1:
        return False, "no single *_%s_full.lyrdb in %s (found %d)" % (top, run_dir, len(files))
    try:
        root = ET.parse(files[0]).getroot()
    except (ET.ParseError, OSError) as e:
        return False, "report unreadable: %s" % e
    if root.tag != "report-database":
        return False, "not a report database"
    tc = root.findtext("top-cell")
    if tc != top:
        return False, "report top cell %r, expected %r" % (tc, top)
    cats = set()
    cat_root = root.find("categories")
    if cat_root is None:
        return False, "report has no categories section"
    for c in cat_root.iter("category"):
        n = c.findtext("name")
        if n:
            cats.add(n)
    for need in ("M1.b", "pSD.b", "Gat.b", "LU.a"):
        if need not in cats:
            return False, "category %s missing: a deck did not run" % need
    items = root.find("items")
    if items is None:
        return False, "report has no items section"
    count = {}
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip("'")
        count[cat] = count.get(cat, 0) + 1
    total = sum(count.values())
    if total:
        detail = ", ".join("%s:%d" % kv for kv in sorted(count.items()))
        return False, "%d DRC errors (%s)" % (total, detail)
    return True, "0 DRC errors, %d rule categories" % len(cats)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("DRC FAIL usage: drc_verdict.py <run dir> <top cell>")
        sys.exit(2)
    ok, msg = verdict(sys.argv[1], sys.argv[2])
    print("DRC %s %s: %s" % ("PASS" if ok else "FAIL", sys.argv[2], msg))
    sys.exit(0 if ok else 1)
