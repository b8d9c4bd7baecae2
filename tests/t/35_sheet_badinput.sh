#!/usr/bin/env bash
# Bad input to the datasheet writers stops them, names the input and writes nothing:
# char/sheet/page.tcl with a garbled line of the datasheet runs' results, results without
# the energy runs, characterisation results without slew_limit, without F4 (f4) and with a
# garbled F4 period, a garbled ripple, a missing Liberty file and a missing LEF; char/sheet/runs.tcl with an unknown part, a missing netlist and a
# cell whose data is not of the kind flop (no simulation is started). The undamaged inputs
# give a page equal to build/doc/<cell>.md but for nothing (the same run files).
# reads: build/sheet/<cell>/sheet.res build/doc/<cell>.md build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib build/char/pex/tt/<cell>.res build/char/pex/ss/<cell>.res build/char/pex/ff/<cell>.res build/<cell>/<cell>.lef
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_badinput}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
cells=$(sheet_cells)
[ -n "$cells" ] || { bad "no cell with a datasheet"; finish 35_sheet_badinput; }
c=$(echo "$cells" | head -n 1)
# refused LABEL REGEX OUTFILE CMD...: CMD exits non-zero, its error names REGEX, OUTFILE not written
refused() {
  local label=$1 re=$2 out=$3; shift 3
  rm -f "$out"
  "$@" > "$TEST_DIR/$label.out" 2>&1; local rc=$?
  if [ $rc -eq 0 ]; then bad "$label: exit 0"
  elif ! grep -qE -- "$re" "$TEST_DIR/$label.out"; then bad "$label: the error does not name /$re/: $(tail -n 1 "$TEST_DIR/$label.out")"
  elif [ -e "$out" ]; then bad "$label: $out was written"
  else ok "$label: refused: $(grep -E -m 1 -- "$re" "$TEST_DIR/$label.out")"; fi
}
page() { tclsh char/sheet/page.tcl -cell "$c" -sheet "${1:-build/sheet/$c/sheet.res}" -resdir "${2:-build/char/pex}" -libdir "${3:-build/lib}" -lef "${4:-build/$c/$c.lef}" -out "$TEST_DIR/${5:-x}/$c.md"; }
resdir() { rm -rf "$TEST_DIR/$1"; mkdir -p "$TEST_DIR/$1"; for k in tt ss ff; do mkdir -p "$TEST_DIR/$1/$k"; cp "build/char/pex/$k/$c.res" "$TEST_DIR/$1/$k/"; done; echo "$TEST_DIR/$1"; }
# the undamaged inputs
if page "" "" "" "" good > "$TEST_DIR/good.out" 2>&1 && [ -s "$TEST_DIR/good/$c.md" ]; then
  if diff -q <(sed -E 's/[0-9]{4}-[0-9]{2}-[0-9]{2}/D/g' "$TEST_DIR/good/$c.md") <(sed -E 's/[0-9]{4}-[0-9]{2}-[0-9]{2}/D/g' "build/doc/$c.md") > /dev/null; then ok "good: the page is written and equals build/doc/$c.md (dates aside)"
  else bad "good: the page differs from build/doc/$c.md"; fi
else bad "good: page.tcl failed on the undamaged inputs: $(tail -n 1 "$TEST_DIR/good.out")"; fi
S=build/sheet/$c/sheet.res
awk 'NR == 5 { print "energy {tt {d0"; next } { print }' "$S" > "$TEST_DIR/garbled.res"
refused garbled "garbled\.res: unparsed line" "$TEST_DIR/a/$c.md" page "$TEST_DIR/garbled.res" "" "" "" a
grep -v '^energy ' "$S" > "$TEST_DIR/noenergy.res"
refused noenergy "noenergy\.res: no 'energy'" "$TEST_DIR/b/$c.md" page "$TEST_DIR/noenergy.res" "" "" "" b
d=$(resdir nof4); sed -i '/^f4 /d' "$d/tt/$c.res"
refused nof4 "tt/$c\.res: no 'f4 nom value'" "$TEST_DIR/h/$c.md" page "" "$d" "" "" h
d=$(resdir f4garbled); awk '$1 == "f4" { sub(/ value [-+0-9.eE]+/, " value 12o4.5") } { print }' "$d/ss/$c.res" > "$d/ss/$c.res.x" && mv "$d/ss/$c.res.x" "$d/ss/$c.res"
grep -q 'value 12o4.5' "$d/ss/$c.res" || bad "f4garbled: the ss results file was not garbled"
refused f4garbled "f4 nom value at ss: '12o4\.5' is not a number" "$TEST_DIR/i/$c.md" page "" "$d" "" "" i
d=$(resdir nolimit); sed -i '/^slew_limit /d' "$d/ss/$c.res"
refused nolimit "ss/$c\.res: no 'slew_limit'" "$TEST_DIR/c/$c.md" page "" "$d" "" "" c
d=$(resdir ripple); sed -i 's/^ripple .*/ripple 0.0x5/' "$d/ff/$c.res"
refused ripple "ripple at ff: '0\.0x5' is not a number" "$TEST_DIR/e/$c.md" page "" "$d" "" "" e
mkdir -p "$TEST_DIR/lib1"; cp build/lib/*.lib "$TEST_DIR/lib1/"; rm -f "$TEST_DIR/lib1/ditap_fast_1p32V_m40C.lib"
refused nolib "no Liberty file .*ditap_fast_1p32V_m40C\.lib" "$TEST_DIR/f/$c.md" page "" "" "$TEST_DIR/lib1" "" f
refused nolef "no LEF .*none\.lef" "$TEST_DIR/g/$c.md" page "" "" "" "$TEST_DIR/none.lef" g
runs() { tclsh char/sheet/runs.tcl -cell "$c" -netlist "${1:-build/$c/$c.pex.spice}" -kitdir "$PDK_ROOT/ihp-sg13g2" -rundir "$TEST_DIR/run" -out "$TEST_DIR/runs.res" "${@:2}"; }
refused part "-parts: unknown part 'f4'" "$TEST_DIR/runs.res" runs "" -parts "hazard f4"
refused nonet "netlist .*none\.spice not found" "$TEST_DIR/runs.res" runs "$TEST_DIR/none.spice"
sed 's/kind *flop/kind       pfd/' "cells/$c/char.tcl" > "$TEST_DIR/cfg.tcl"
refused kind "datasheet runs exist for the kind flop only, not 'pfd'" "$TEST_DIR/runs.res" runs "" -cfg "$TEST_DIR/cfg.tcl"
[ -d "$TEST_DIR/run" ] && ls "$TEST_DIR"/run/*/deck.sp > /dev/null 2>&1 && bad "a refused run started a simulation ($TEST_DIR/run)"
finish 35_sheet_badinput
