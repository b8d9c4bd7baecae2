#!/usr/bin/env bash
# Check C1 of the DITAP specification, section 10: the kit's KLayout DRC (run_drc.py
# --no_density, main and maximal decks) of each cell rebuilt from source: 0 errors.
# Cases: each cell's GDS (build/<cell>/<cell>.gds) must PASS. The verdict parser, on copies
# of the real report: one marker added (just past the limit of 0) FAIL; the report removed
# FAIL; the report cut short FAIL; the maximal deck's categories missing FAIL; another top
# cell FAIL; drc.sh on a GDS that does not exist FAIL; drc.sh with a run mode that run_drc.py
# does not have FAIL. Each FAIL case counts only when
# its verdict names the planted fault (the rule, the report, the top cell, the GDS:
# expect_fail, tests/cases/expect_fail.sh).
# reads: build/<cell>/<cell>.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_c1_drc}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
for c in $(cells); do
  expect "$c" PASS signoff/drc.sh "build/$c/$c.gds" "$c" "$TEST_DIR/run_$c"
done
c=$(cells | awk '{print $1}')
src=$(ls "$TEST_DIR/run_$c"/*_full.lyrdb 2>/dev/null | head -1)
if [ -z "$src" ]; then echo "FAIL: no report of $c to plant cases in"; exit 1; fi
mk() { rm -rf "$TEST_DIR/p_$1"; mkdir -p "$TEST_DIR/p_$1"; cp "$src" "$TEST_DIR/p_$1/"; echo "$TEST_DIR/p_$1/$(basename "$src")"; }
f=$(mk one); $PY - "$f" <<'PY'
import sys
p = sys.argv[1]; s = open(p).read()
item = ("<item><tags/><category>'M1.b'</category><cell>%s</cell><visited>false</visited>"
        "<multiplicity>1</multiplicity><values><value>edge-pair: (0,0;0,1)/(0.1,0;0.1,1)</value></values></item>")
top = s.split("<top-cell>")[1].split("</top-cell>")[0]
if "<items/>" in s:
    s = s.replace("<items/>", "<items>" + item % top + "</items>")
else:
    s = s.replace("<items>", "<items>" + item % top, 1)
open(p, "w").write(s)
PY
expect_fail one_marker "DRC FAIL $c: 1 DRC errors \(M1\.b:1\)" $PY signoff/drc_verdict.py "$TEST_DIR/p_one" "$c"
f=$(mk removed); rm -f "$f"
expect_fail report_removed "DRC FAIL $c: no single \*_${c}_full\.lyrdb in .*p_removed \(found 0\)" $PY signoff/drc_verdict.py "$TEST_DIR/p_removed" "$c"
f=$(mk cut); head -c 3000 "$src" > "$f"
expect_fail report_cut "DRC FAIL $c: report unreadable" $PY signoff/drc_verdict.py "$TEST_DIR/p_cut" "$c"
f=$(mk nomax); $PY - "$f" <<'PY'
import re, sys
p = sys.argv[1]; s = open(p).read()
s = re.sub(r"<category>\s*<name>pSD\.b</name>.*?</category>", "", s, flags=re.S)
open(p, "w").write(s)
PY
expect_fail maximal_deck_missing "DRC FAIL $c: category pSD\.b missing" $PY signoff/drc_verdict.py "$TEST_DIR/p_nomax" "$c"
f=$(mk top); sed -i "s#<top-cell>$c</top-cell>#<top-cell>other</top-cell>#" "$f"
expect_fail other_top "DRC FAIL $c: report top cell 'other', expected '$c'" $PY signoff/drc_verdict.py "$TEST_DIR/p_top" "$c"
expect_fail no_gds "DRC FAIL $c: no GDS .*/none\.gds" signoff/drc.sh "$TEST_DIR/none.gds" "$c" "$TEST_DIR/run_none"
expect_fail bad_run_mode "DRC FAIL $c: run mode 'fast' \(deep or flat\)" signoff/drc.sh "build/$c/$c.gds" "$c" "$TEST_DIR/run_mode" fast
finish
