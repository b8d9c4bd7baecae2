#!/usr/bin/env bash
# The committed library CDL (views/cdl/ditap.cdl, a view of the DITAP specification, §5:
# the CDL schematic kept as source) against its sources:
#  - it equals the CDL regenerated from the cells' sources (build/views/ditap.cdl,
#    `make cdl-lib`), line by line;
#  - each cell of `make list-cells` has exactly one .SUBCKT there, and it equals the
#    .SUBCKT of cells/<cell>/<cell>.cdl: the same ports in the same order, the same device
#    lines (comment lines and blank lines aside, "+" continuations joined, spaces squeezed),
#    in the same order; and no .SUBCKT there is of no cell.
# The check prints one failure line per difference, naming the cell, the device and the
# differing words, then "CDL PASS|FAIL view: ...". Planted copies of the committed CDL (under
# this test's folder) must each fail naming what differs (expect_fail,
# tests/cases/expect_fail.sh): one device's W changed, the cell's .SUBCKT removed, two ports
# swapped in the .SUBCKT line, a device line removed, a device added, two device lines in
# the other order, the .ENDS line removed, an extra .SUBCKT of no cell, a comment changed
# (the sources still match, the regenerated file does not); a missing committed file and a
# missing regenerated file fail.
# reads: build/views/ditap.cdl
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_cdl_view}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
VIEW=views/cdl/ditap.cdl
REG=build/views/ditap.cdl

# cdl_norm FILE: the netlist lines of FILE: no comment or blank lines, "+" continuation lines
# joined to the line above, words separated by one space
cdl_norm() {
  awk '/^[ \t]*\*/ || /^[ \t]*$/ { next }
       /^[ \t]*\+/ { sub(/^[ \t]*\+/, " "); buf = buf $0; next }
       { if (buf != "") print buf; buf = $0 }
       END { if (buf != "") print buf }' "$1" | awk '{ $1 = $1; print }'
}

# cdl_check VIEW REGENERATED CELL...: the check described above; exit 0 only on PASS
cdl_check() {
  local view=$1 reg=$2 c n=0 src; shift 2
  [ -r "$view" ] || { echo "CDL FAIL view: cannot read the committed CDL $view"; return 1; }
  [ -r "$reg" ] || { echo "CDL FAIL view: cannot read the regenerated CDL $reg"; return 1; }
  [ $# -gt 0 ] || { echo "CDL FAIL view: no cell to check"; return 1; }
  if ! cmp -s "$view" "$reg"; then
    awk 'NR == FNR { a[FNR] = $0; na = FNR; next } { b[FNR] = $0; nb = FNR }
         END { n = (na > nb) ? na : nb
               for (i = 1; i <= n; i++) if (!(i in a) || !(i in b) || a[i] != b[i]) {
                 printf "  FAIL differs from the regenerated CDL at line %d: %s vs %s\n", i,
                   (i in a) ? "\047" a[i] "\047" : "(end of file)", (i in b) ? "\047" b[i] "\047" : "(end of file)"; exit } }' "$view" "$reg"
    n=$((n + 1))
  fi
  local norm=$TEST_DIR/cdl_norm.$$
  mkdir -p "$norm"; cdl_norm "$view" > "$norm/view"
  local args=()
  for c in "$@"; do
    src=cells/$c/$c.cdl
    [ -r "$src" ] || { echo "  FAIL cell $c: no CDL source $src"; n=$((n + 1)); continue; }
    cdl_norm "$src" > "$norm/src_$c"; args+=("$c" "$norm/src_$c")
  done
  local m
  m=$(awk -v cells="$*" -v vf="$norm/view" '
    function word1(s) { sub(/^ */, "", s); sub(/ .*$/, "", s); return s }
    BEGIN { nc = split(cells, C, " "); for (i = 1; i <= nc; i++) isCell[C[i]] = 1 }
    FNR == 1 { cur = ""; who = (FILENAME == vf) ? "view" : "src" }
    toupper($1) == ".SUBCKT" {
      cur = $2; cnt[who, cur]++
      p = ""; for (i = 3; i <= NF; i++) if ($i !~ /=/) p = p (p == "" ? "" : " ") $i
      ports[who, cur] = p; nd[who, cur] = 0; ends[who, cur] = 0; if (who == "view") vorder[++nv] = cur
      next
    }
    toupper($1) == ".ENDS" { if (cur != "") ends[who, cur] = 1; cur = ""; next }
    cur != "" { d = $1; nd[who, cur]++; dev[who, cur, nd[who, cur]] = d; line[who, cur, d] = $0; seen[who, cur, d]++ }
    function diffwords(a, b,   na, nb, x, y, i, s) {
      na = split(a, x, " "); nb = split(b, y, " "); s = ""
      for (i = 1; i <= (na > nb ? na : nb); i++) if (x[i] != y[i]) s = s sprintf(" %s (source %s)", (i <= na) ? x[i] : "nothing", (i <= nb) ? y[i] : "nothing")
      return s
    }
    END {
      bad = 0
      for (k = 1; k <= nc; k++) {
        c = C[k]; S = "cells/" c "/" c ".cdl"
        if (cnt["src", c] != 1) { printf "  FAIL cell %s: %d .SUBCKT %s in %s\n", c, cnt["src", c], c, S; bad++; continue }
        if (cnt["view", c] == 0) { printf "  FAIL cell %s: no .SUBCKT %s in the view\n", c, c; bad++; continue }
        if (cnt["view", c] > 1) { printf "  FAIL cell %s: .SUBCKT %s %d times in the view\n", c, c, cnt["view", c]; bad++; continue }
        if (ports["view", c] != ports["src", c]) { printf "  FAIL cell %s: port order differs: .SUBCKT ports \047%s\047 in the view, \047%s\047 in %s\n", c, ports["view", c], ports["src", c], S; bad++ }
        if (!ends["view", c]) { printf "  FAIL cell %s: no .ENDS after .SUBCKT %s in the view\n", c, c; bad++ }
        own = 0
        for (i = 1; i <= nd["src", c]; i++) {
          d = dev["src", c, i]
          if (!(("view", c, d) in seen)) { printf "  FAIL cell %s: device %s missing in the view (source: \047%s\047)\n", c, d, line["src", c, d]; bad++; own++; continue }
          if (line["view", c, d] != line["src", c, d]) { printf "  FAIL cell %s: device %s differs:%s\n", c, d, diffwords(line["view", c, d], line["src", c, d]); bad++; own++ }
        }
        for (i = 1; i <= nd["view", c]; i++) {
          d = dev["view", c, i]
          if (!(("src", c, d) in seen)) { printf "  FAIL cell %s: device %s in the view is not in %s: \047%s\047\n", c, d, S, line["view", c, d]; bad++; own++ }
          else if (seen["view", c, d] > 1) { printf "  FAIL cell %s: device %s %d times in the view\n", c, d, seen["view", c, d]; bad++; own++ }
        }
        if (!own) {
          same = (nd["view", c] == nd["src", c])
          for (i = 1; same && i <= nd["src", c]; i++) if (dev["view", c, i] != dev["src", c, i]) same = 0
          if (!same) { printf "  FAIL cell %s: device lines in another order than in %s\n", c, S; bad++ }
        }
        if (!bad) printf "  ok   cell %s: .SUBCKT %s, %d device lines, as in %s\n", c, ports["src", c], nd["src", c], S
      }
      for (i = 1; i <= nv; i++) if (!(vorder[i] in isCell)) { printf "  FAIL .SUBCKT %s in the view is of no cell of cells/\n", vorder[i]; bad++ }
      print bad
    }' "$norm/view" $(for ((i = 1; i < ${#args[@]}; i += 2)); do echo "${args[$i]}"; done))
  rm -rf "$norm"
  echo "$m" | sed '$d'
  n=$((n + $(echo "$m" | tail -n 1)))
  if [ "$n" -gt 0 ]; then echo "CDL FAIL view: $n difference(s) in $view"; return 1; fi
  echo "CDL PASS view: $view equals $reg; $# cell(s), each .SUBCKT as in its source"
}

CELLS=$(cells)
[ -n "$CELLS" ] || { echo "FAIL: no cell listed by make list-cells"; exit 1; }
expect real PASS cdl_check "$VIEW" "$REG" $CELLS
c=$(echo "$CELLS" | awk '{ print $1 }')

# planted copies of the committed CDL
P=$TEST_DIR/p; mkdir -p "$P"
plant() {   # plant NAME SED-EXPR: a copy of the view changed by SED-EXPR (it must change)
  sed "$2" "$VIEW" > "$P/$1.cdl"
  cmp -s "$P/$1.cdl" "$VIEW" && { echo "FAIL: $1: the planted copy equals the view"; fails=$((fails + 1)); return 1; }
  return 0
}
# the first device line of the cell, with its W
dl=$(awk -v c="$c" 'toupper($1) == ".SUBCKT" { s = ($2 == c); next } toupper($1) == ".ENDS" { s = 0 } s && /^[A-Za-z]/ && / W=/ { print; exit }' "$VIEW")
dn=${dl%% *}; w=$(echo "$dl" | sed -n 's/.* W=\([0-9.]*\)u.*/\1/p')
[ -n "$dn" ] && [ -n "$w" ] || { echo "FAIL: no device line with W=...u in .SUBCKT $c of $VIEW"; exit 1; }
w2=$(awk -v w="$w" 'BEGIN { printf "%.2f", w + 0.01 }')
ports=$(awk -v c="$c" 'toupper($1) == ".SUBCKT" && $2 == c { for (i = 3; i <= NF; i++) printf "%s%s", $i, (i < NF ? " " : ""); exit }' "$VIEW")
set -- $ports; p1=$2; p2=$3   # two inputs (the second and third port)
sw=$(echo "$ports" | awk -v a="$p1" -v b="$p2" '{ for (i = 1; i <= NF; i++) { if ($i == a) $i = b; else if ($i == b) $i = a }; print }')

plant device_w "/^\.SUBCKT $c /,/^\.ENDS/s/^\($dn .* W=\)${w}u/\1${w2}u/" && \
  expect_fail device_w "FAIL cell $c: device $dn differs: W=${w2}u \\(source W=${w}u\\)" cdl_check "$P/device_w.cdl" "$REG" $CELLS
plant subckt_missing "/^\.SUBCKT $c /,/^\.ENDS/d" && \
  expect_fail subckt_missing "FAIL cell $c: no \\.SUBCKT $c in the view" cdl_check "$P/subckt_missing.cdl" "$REG" $CELLS
plant port_order "s/^\.SUBCKT $c $ports\$/.SUBCKT $c $sw/" && \
  expect_fail port_order "FAIL cell $c: port order differs: \\.SUBCKT ports '$sw' in the view, '$ports' in cells/$c/$c\\.cdl" cdl_check "$P/port_order.cdl" "$REG" $CELLS
plant device_missing "/^\.SUBCKT $c /,/^\.ENDS/{/^$dn /d}" && \
  expect_fail device_missing "FAIL cell $c: device $dn missing in the view" cdl_check "$P/device_missing.cdl" "$REG" $CELLS
plant device_added "/^\.SUBCKT $c /,/^\.ENDS/s/^\.ENDS/MX99 VSS VSS VSS VSS sg13_lv_nmos W=0.56u L=0.13u\n.ENDS/" && \
  expect_fail device_added "FAIL cell $c: device MX99 in the view is not in cells/$c/$c\\.cdl" cdl_check "$P/device_added.cdl" "$REG" $CELLS
plant ends_missing "/^\.SUBCKT $c /,/^\.ENDS/{/^\.ENDS/d}" && \
  expect_fail ends_missing "FAIL cell $c: no \\.ENDS after \\.SUBCKT $c in the view" cdl_check "$P/ends_missing.cdl" "$REG" $CELLS
plant extra_subckt "\$a\\
.SUBCKT nokit_cell A B\\
.ENDS" && \
  expect_fail extra_subckt "FAIL \\.SUBCKT nokit_cell in the view is of no cell of cells/" cdl_check "$P/extra_subckt.cdl" "$REG" $CELLS
# the first two device lines of the cell in the other order
awk -v c="$c" 'toupper($1) == ".SUBCKT" { s = ($2 == c); n = 0 } s && /^[A-Za-z]/ && ++n == 1 { h = $0; next } { print } s && n == 2 && h != "" { print h; h = "" }' "$VIEW" > "$P/device_order.cdl"
cmp -s "$P/device_order.cdl" "$VIEW" && { echo "FAIL: device_order: the planted copy equals the view"; fails=$((fails + 1)); }
expect_fail device_order "FAIL cell $c: device lines in another order than in cells/$c/$c\.cdl" cdl_check "$P/device_order.cdl" "$REG" $CELLS
# the committed view changed in a comment only: the sources still match, the regenerated file does not
plant comment_changed "1s/\$/ (changed)/" && \
  expect_fail comment_changed "FAIL differs from the regenerated CDL at line 1: " cdl_check "$P/comment_changed.cdl" "$REG" $CELLS
expect_fail view_missing "CDL FAIL view: cannot read the committed CDL .*/none\\.cdl" cdl_check "$P/none.cdl" "$REG" $CELLS
expect_fail regen_missing "CDL FAIL view: cannot read the regenerated CDL .*/none\\.cdl" cdl_check "$VIEW" "$P/none.cdl" $CELLS
finish
