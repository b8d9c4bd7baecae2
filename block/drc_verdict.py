"""Verdict of the kit DRC of the spine block's merged GDS (C6, the DITAP specification, §10:
0 errors), read from the marker database that the kit's run_drc.py writes
(<run_dir>/<gds>_<top>_full.lyrdb).

    $PYTHON_EXE block/drc_verdict.py REPORT.lyrdb TOPCELL

The database must load, name TOPCELL as its top cell and hold the rule categories listed in
REQUIRED (FEOL, BEOL and the extra deck's pSD.b, so that a run with tables left out does not
pass); every marker (item) counts as an error. Prints the categories that hold markers and
"DRC VERDICT: PASS" (exit 0) only for 0 markers; otherwise "DRC VERDICT: FAIL" (exit 1).
A missing, truncated or garbled database is a FAIL.
"""
import os
import sys

REQUIRED = ["Act.a", "Gat.a", "Cnt.a", "pSD.b", "NW.b", "M1.b", "M2.b", "V1.a", "LU.a"]


def verdict(path, top):
    problems = []
    if not os.path.isfile(path):
        return ["cannot read marker database '%s'" % path], 0
    with open(path, "rb") as f:
        text = f.read()
    if not text.rstrip().endswith(b"</report-database>"):
        return ["marker database '%s' does not end with </report-database> (cut short?)" % path], 0
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    try:
        db.load(path)
    except Exception as e:  # a garbled file
        return ["marker database '%s' does not load: %s" % (path, e)], 0
    if db.top_cell_name != top:
        problems.append("top cell '%s', expected '%s'" % (db.top_cell_name, top))
    names = {}
    stack = [(c, c.name()) for c in db.each_category()]
    while stack:
        c, name = stack.pop()
        names[name] = c
        stack.extend((s, name + "." + s.name()) for s in c.each_sub_category())
    for r in REQUIRED:
        if r not in names:
            problems.append("rule category %s not in the database (deck tables left out?)" % r)
    total = 0
    per_cat = {}
    for item in db.each_item():
        total += 1
        cname = db.category_by_id(item.category_id()).name()
        per_cat[cname] = per_cat.get(cname, 0) + 1
    if total != db.num_items():
        problems.append("%d items read, database says %d" % (total, db.num_items()))
    for cname in sorted(per_cat):
        print("markers %s %d" % (cname, per_cat[cname]))
    if total:
        problems.append("%d DRC markers (limit: 0 errors)" % total)
    return problems, total


def main(argv):
    if len(argv) != 3:
        print("usage: drc_verdict.py REPORT.lyrdb TOPCELL")
        print("DRC VERDICT: FAIL")
        return 1
    try:
        problems, total = verdict(argv[1], argv[2])
    except Exception as e:  # a crash of the parser is a failure, never a pass
        problems, total = ["parser error: %r" % (e,)], 0
    print("markers total %d" % total)
    for p in problems:
        print("FAIL " + p)
    if problems:
        print("DRC VERDICT: FAIL")
        return 1
    print("DRC VERDICT: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
