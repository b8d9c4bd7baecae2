#!/usr/bin/env bash
# The check of the extracted netlist with parasitics (signoff/pex_check.sh): the capacitance
# of each named net of build/<cell>/<cell>.pex.spice, and the total, within a factor of 2 of
# the estimate from build/<cell>/<cell>.gds and the kit's interconnect stack
# (signoff/pex_estimate.py, signoff/pex_verdict.py). `make pex` runs it and writes no
# <cell>.pex.spice on FAIL. That netlist is the one check C4 of the DITAP specification, §10
# ("ngspice on the extracted netlist with parasitics") simulates; this test establishes the
# "with parasitics" of C4, test 40_c4_cosim the rest.
# Cases, per cell: the built netlist PASS, every named net judged (its per-net figures are
# printed). Planted copies (tests/cases/cell/pex_plant.py), each FAIL naming its reason: every
# capacitor removed; every capacitor times 0.49 and times 2.05. Scaled by 0.51 and 1.95 the
# real netlists fail too (their ratios to the estimate spread from about 0.85 to 1.37), so
# the cases just past each limit are placed on the measured ratios instead: every capacitor
# times 0.98 * 0.5 / (least ratio) FAIL naming that net (or the total) and times
# 1.02 * 0.5 / (least ratio) PASS; times 1.02 * 2 / (greatest ratio) FAIL and
# 0.98 * 2 / (greatest ratio) PASS. One net alone: the capacitors on CLK times
# 0.98 * 0.5 / (CLK's ratio), and times 1.02 * 2 / (CLK's ratio), each FAIL naming CLK and
# no other net. The PASS line's range of ratios is the least and greatest of its rows, as
# built (the greatest first) and with CLK's capacitors alone at 0.7 / (CLK's ratio), CLK then
# the least and first. Bad input: the netlist missing, the GDS missing, the stack (ITF) missing; a
# capacitor value with a comma for the point, a capacitor line without a value (unparsed);
# the node CLK renamed CLKX (no named net of the layout; CLK not in the netlist); a GDS with
# a Metal2 shape (a layer the estimate has no term for); the verdict parser on an estimate
# with a garbled value, and one without its END line; a named net's estimate set to 0.049 fF,
# below the floor of 0.05 fF: FAIL (every named net must be judged).
# The issue's own case: tests/patches/cell/pex_no_capacitance.patch applied to a copy of
# signoff/magic_views.tcl (`extract no capacitance`, `extract no coupling`); the copy's
# extraction of each cell (Magic, on a copy of build/<cell>/<cell>.mag, in TEST_DIR) FAIL
# with "no capacitor"; the unpatched copy's extraction the same way PASS. And through make,
# on the first cell, in copies of the tree (tests/cases/faults/harness.sh): `make pex`
# PASS in the clean copy; FAIL with the patch, and no <cell>.pex.spice left behind.
# Each FAIL case counts only when its failure line names the planted fault (expect_fail).
# reads: build/<cell>/<cell>.pex.spice build/<cell>/<cell>.gds build/<cell>/<cell>.mag
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_pex}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/faults/harness.sh
chk() { signoff/pex_check.sh "$@"; }
plant() { python3 tests/cases/cell/pex_plant.py "$@" > /dev/null || { echo "FAIL: could not plant: pex_plant.py $*"; fails=$((fails + 1)); }; }
# range_ok LABEL: the PASS line of LABEL's output reports "ratios LEAST..GREATEST" as the least
# and the greatest ratio of its rows (nets and total)
range_ok() {
  local f=$TEST_DIR/$1.out want got
  want=$(awk '/^  (net [^ ]+|total): netlist .* ratio [0-9.]+$/ { r = $NF + 0; if (n++ == 0 || r < lo) lo = r; if (n == 1 || r > hi) hi = r }
              END { if (n) printf "%.3f..%.3f", lo, hi }' "$f")
  got=$(sed -n 's/^PEX PASS .*(ratios \([0-9.]*\.\.[0-9.]*\))$/\1/p' "$f")
  if [ -n "$want" ] && [ "$got" = "$want" ]; then echo "ok: $1: the PASS line reports the least and greatest ratio, $got"
  else echo "FAIL: $1: the PASS line reports '$got', the rows give '$want'"; fails=$((fails + 1)); fi
}
# scale K RATIO-FACTOR: K * FACTOR / RATIO with 6 digits
kx() { awk -v a="$1" -v b="$2" -v r="$3" 'BEGIN { printf "%.6f", a * b / r }'; }
KITDIR=$PDK_ROOT/ihp-sg13g2
MAGIC=(magic -dnull -noconsole -rcfile "$KITDIR/libs.tech/magic/ihp-sg13g2.magicrc")

# the patched and the unpatched copies of signoff/magic_views.tcl
P=tests/patches/cell/pex_no_capacitance.patch
for v in clean nocap; do rm -rf "$TEST_DIR/views_$v"; mkdir -p "$TEST_DIR/views_$v/signoff"; cp signoff/magic_views.tcl "$TEST_DIR/views_$v/signoff/"; done
fault_apply "$TEST_DIR/views_nocap" "$P" > "$TEST_DIR/patch.out" 2>&1 || { echo "FAIL: $(tail -n 1 "$TEST_DIR/patch.out")"; exit 1; }

first=""
for c in $(cells); do
  [ -n "$first" ] || first=$c
  net=build/$c/$c.pex.spice gds=build/$c/$c.gds D=$TEST_DIR/$c
  rm -rf "$D"; mkdir -p "$D"
  expect "${c}_built" PASS chk "$net" "$gds" "$c" "$D/run"
  echo "  figures of $c (netlist and estimate, fF):"; grep -E '^  (net|total|unnamed)' "$TEST_DIR/${c}_built.out" | sed 's/^/  /'
  # every label of the layout is judged
  nlab=$($PY - "$gds" "$c" <<'PY'
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell(sys.argv[2]); names = set()
for l, d in ((8, 25), (63, 0)):
    li = ly.find_layer(l, d)
    if li is not None:
        names |= {s.text.string for s in top.shapes(li).each() if s.is_text()}
print(len(names))
PY
)
  njudged=$(grep -cE '^  net [^ ]+: netlist [0-9.]+ fF, estimate [0-9.]+ fF, ratio [0-9.]+$' "$TEST_DIR/${c}_built.out")
  if [ -n "$nlab" ] && [ "$nlab" -gt 0 ] && [ "$njudged" = "$nlab" ]; then echo "ok: ${c}: all $nlab labelled nets judged"
  else echo "FAIL: ${c}: $njudged nets judged, $nlab labels in the layout"; fails=$((fails + 1)); fi
  # the measured ratios: least and greatest (net or total), and CLK's
  read -r rmin imin rmax imax < <(awk '
    /^  (net [^ ]+|total): netlist .* ratio [0-9.]+$/ {
      r = $NF; it = ($1 == "total:") ? "total" : "net " substr($2, 1, length($2) - 1)
      if (min == "" || r < min) { min = r; imin = it }; if (max == "" || r > max) { max = r; imax = it } }
    END { gsub(/ /, "_", imin); gsub(/ /, "_", imax); print min, imin, max, imax }' "$TEST_DIR/${c}_built.out")
  rclk=$(awk '/^  net CLK: netlist .* ratio [0-9.]+$/ { print $NF }' "$TEST_DIR/${c}_built.out")
  if [ -z "${rmin:-}" ] || [ -z "${rmax:-}" ] || [ -z "$rclk" ]; then
    echo "FAIL: ${c}: no ratios read from the built netlist's report"; fails=$((fails + 1)); continue
  fi
  imin=${imin//_/ }; imax=${imax//_/ }
  echo "  ${c}: least ratio $rmin ($imin), greatest $rmax ($imax), CLK $rclk"
  nq=$(re_quote "$net")
  plant nocap "$net" "$D/nocap.pex.spice"
  expect_fail "${c}_no_capacitor" "FAIL .*/nocap\.pex\.spice: no capacitor in \.subckt $c" chk "$D/nocap.pex.spice" "$gds" "$c" "$D/run_nocap"
  plant scale "$net" "$D/x049.pex.spice" 0.49
  expect_fail "${c}_all_x0.49" "FAIL .*/x049\.pex\.spice: (net [^ ]+|total): netlist .*, ratio 0\.[0-9]+ below 0\.5$" chk "$D/x049.pex.spice" "$gds" "$c" "$D/run_x049"
  plant scale "$net" "$D/x205.pex.spice" 2.05
  expect_fail "${c}_all_x2.05" "FAIL .*/x205\.pex\.spice: (net [^ ]+|total): netlist .*, ratio [0-9.]+ above 2$" chk "$D/x205.pex.spice" "$gds" "$c" "$D/run_x205"
  k=$(kx 0.98 0.5 "$rmin"); plant scale "$net" "$D/low_past.pex.spice" "$k"
  expect_fail "${c}_all_low_past_x$k" "FAIL .*/low_past\.pex\.spice: $imin: netlist .*, ratio 0\.4(8|9)[0-9]* below 0\.5$" chk "$D/low_past.pex.spice" "$gds" "$c" "$D/run_low_past"
  k=$(kx 1.02 0.5 "$rmin"); plant scale "$net" "$D/low_in.pex.spice" "$k"
  expect "${c}_all_low_within_x$k" PASS chk "$D/low_in.pex.spice" "$gds" "$c" "$D/run_low_in"
  k=$(kx 1.02 2 "$rmax"); plant scale "$net" "$D/high_past.pex.spice" "$k"
  expect_fail "${c}_all_high_past_x$k" "FAIL .*/high_past\.pex\.spice: $imax: netlist .*, ratio 2\.0[0-9]* above 2$" chk "$D/high_past.pex.spice" "$gds" "$c" "$D/run_high_past"
  k=$(kx 0.98 2 "$rmax"); plant scale "$net" "$D/high_in.pex.spice" "$k"
  expect "${c}_all_high_within_x$k" PASS chk "$D/high_in.pex.spice" "$gds" "$c" "$D/run_high_in"
  # the reported range, in both orders: as built the greatest ratio (CLK) comes before the
  # least among the rows; with CLK's capacitors alone at 0.7 / (CLK's ratio) CLK is the least
  range_ok "${c}_built"
  k=$(kx 0.7 1 "$rclk"); plant scale "$net" "$D/clk_least.pex.spice" "$k" CLK
  expect "${c}_clk_least_x$k" PASS chk "$D/clk_least.pex.spice" "$gds" "$c" "$D/run_clk_least" && range_ok "${c}_clk_least_x$k"
  for side in low high; do
    if [ $side = low ]; then k=$(kx 0.98 0.5 "$rclk"); re="ratio 0\.4(8|9)[0-9]* below 0\.5$"; else k=$(kx 1.02 2 "$rclk"); re="ratio 2\.0[0-9]* above 2$"; fi
    plant scale "$net" "$D/clk_$side.pex.spice" "$k" CLK
    if expect_fail "${c}_clk_alone_${side}_x$k" "FAIL .*/clk_$side\.pex\.spice: net CLK: netlist .*, $re" chk "$D/clk_$side.pex.spice" "$gds" "$c" "$D/run_clk_$side"; then
      others=$(grep '^  FAIL ' "$TEST_DIR/${c}_clk_alone_${side}_x$k.out" | grep -v ': net CLK: ')
      if [ -n "$others" ]; then echo "FAIL: ${c}_clk_alone_${side}: other nets fail too: $others"; fails=$((fails + 1)); else echo "ok: ${c}_clk_alone_${side}: CLK alone fails"; fi
    fi
  done
  # bad input
  expect_fail "${c}_netlist_missing" "PEX FAIL $c: .*: no netlist .*/none\.pex\.spice" chk "$D/none.pex.spice" "$gds" "$c" "$D/run_nonet"
  expect_fail "${c}_gds_missing" "PEX FAIL $c: $nq: no GDS .*/none\.gds" chk "$net" "$D/none.gds" "$c" "$D/run_nogds"
  expect_fail "${c}_itf_missing" "PEX FAIL $c: $nq: no interconnect stack \(ITF\) .*/none\.itf" chk "$net" "$gds" "$c" "$D/run_noitf" "$D/none.itf"
  plant garble "$net" "$D/garbled.pex.spice"
  expect_fail "${c}_garbled_value" "FAIL .*/garbled\.pex\.spice: unparsed capacitor line [0-9]+: value '[0-9]*,[0-9]+f'" chk "$D/garbled.pex.spice" "$gds" "$c" "$D/run_garbled"
  plant novalue "$net" "$D/novalue.pex.spice"
  expect_fail "${c}_capacitor_without_value" "FAIL .*/novalue\.pex\.spice: unparsed capacitor line [0-9]+: 'C[^ ]* [^ ]+ [^ ]+'" chk "$D/novalue.pex.spice" "$gds" "$c" "$D/run_novalue"
  plant rename "$net" "$D/renamed.pex.spice" CLK CLKX
  expect_fail "${c}_clk_renamed" "FAIL .*/renamed\.pex\.spice: node CLKX of the netlist is no named net of the layout" chk "$D/renamed.pex.spice" "$gds" "$c" "$D/run_renamed"
  grep -q 'FAIL .*: net CLK of the layout is not in the netlist' "$TEST_DIR/${c}_clk_renamed.out" \
    && echo "ok: ${c}_clk_renamed: CLK of the layout is named as missing" || { echo "FAIL: ${c}_clk_renamed: CLK not named as missing from the netlist"; fails=$((fails + 1)); }
  $PY - "$gds" "$c" "$D/metal2.gds" <<'PY' || { echo "FAIL: could not write the Metal2 copy"; fails=$((fails + 1)); }
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell(sys.argv[2])
top.shapes(ly.layer(10, 0)).insert(db.Box(0, 1000, 2000, 1300))
ly.write(sys.argv[3])
PY
  expect_fail "${c}_metal2_in_gds" "no estimate from the layout .*metal2\.gds: .*layer 10/0 holds shapes; the estimate has no term for it" chk "$net" "$D/metal2.gds" "$c" "$D/run_metal2"
  est=$D/run/estimate.txt
  plant est_garble "$est" "$D/est_garbled.txt"
  expect_fail "${c}_estimate_garbled" "PEX FAIL $c: $nq: estimate line [0-9]+ unparsed: 'CAP " python3 signoff/pex_verdict.py "$net" "$D/est_garbled.txt" "$c"
  plant est_noend "$est" "$D/est_noend.txt"
  expect_fail "${c}_estimate_no_end" "PEX FAIL $c: $nq: estimate has no END line" python3 signoff/pex_verdict.py "$net" "$D/est_noend.txt" "$c"
  plant est_scale "$est" "$D/est_floor.txt" D 0.049
  expect_fail "${c}_estimate_below_floor" "FAIL $nq: net D: estimate 0\.049[0-9]* fF below the floor 0\.05 fF: cannot be judged" python3 signoff/pex_verdict.py "$net" "$D/est_floor.txt" "$c"
  # the issue's case: the extraction of the patched copy of magic_views.tcl
  for v in clean nocap; do
    X=$D/extract_$v; rm -rf "$X"; mkdir -p "$X"; cp "build/$c/$c.mag" "$X/"
    (cd "$X" && DITAP_CELL=$c DITAP_OUT=$X DITAP_VIEW=pex "${MAGIC[@]}" "$TEST_DIR/views_$v/signoff/magic_views.tcl" > "$X/magic.out" 2>&1) \
      || { echo "FAIL: ${c}: Magic extraction with the $v copy of magic_views.tcl: $(tail -n 1 "$X/magic.out")"; fails=$((fails + 1)); }
  done
  expect "${c}_extract_clean_copy" PASS chk "$D/extract_clean/$c.pex.unchecked.spice" "$gds" "$c" "$D/run_extract_clean"
  expect_fail "${c}_extract_no_capacitance" "FAIL .*/extract_nocap/$c\.pex\.unchecked\.spice: no capacitor in \.subckt $c" chk "$D/extract_nocap/$c.pex.unchecked.spice" "$gds" "$c" "$D/run_extract_nocap"
done
# through make, in copies of the tree: the rule of the .pex.spice fails on FAIL
if [ -n "$first" ]; then
  check_case make_pex_clean - PASS "" PEX "$first" make --no-print-directory pex CELL="$first"
  [ -s "$TEST_DIR/make_pex_clean/build/$first/$first.pex.spice" ] && ok "make_pex_clean: build/$first/$first.pex.spice written" \
    || bad "make_pex_clean: no build/$first/$first.pex.spice"
  check_case make_pex_no_capacitance "$TOP/$P" FAIL "no capacitor in \.subckt $first" PEX "$first" make --no-print-directory pex CELL="$first"
  [ -e "$TEST_DIR/make_pex_no_capacitance/build/$first/$first.pex.spice" ] && bad "make_pex_no_capacitance: build/$first/$first.pex.spice written on FAIL" \
    || ok "make_pex_no_capacitance: no build/$first/$first.pex.spice written"
fi
if [ $fails -eq 0 ]; then echo "all cases as expected"; exit 0; fi
echo "$fails case(s) not as expected"; exit 1
