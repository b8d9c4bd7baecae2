#!/usr/bin/env bash
# DITAP check C8 (the DITAP specification, §10): committed Liberty figures against the
# regenerated ones, within 1 % of the regenerated figure, or 0.5 ps for times, whichever is
# larger. Strings (functions, timing types, units) must be equal; every figure of one file
# must be in the other. Check code, independent of the Liberty writer (libflat.awk).
#
#   char/check/libcmp.sh COMMITTED.lib REGENERATED.lib      one file
#   char/check/libcmp.sh -dir COMMITTED_DIR REGENERATED_DIR every corner of char/corners.txt
# Prints "C8 PASS|FAIL <name>: ..." and exits 0 only on PASS. A missing or unreadable file,
# an unbalanced file or a token that is not a number where one belongs is a FAIL.
set -u
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
flat=$here/libflat.awk

cmp_one() {
  local c=$1 r=$2 name fc fr
  name=$(basename "$c")
  [ -r "$c" ] || { echo "C8 FAIL $name: committed file $c not found"; return 1; }
  [ -r "$r" ] || { echo "C8 FAIL $name: regenerated file $r not found"; return 1; }
  fc=$(mktemp); fr=$(mktemp)
  if ! awk -f "$flat" "$c" > "$fc" 2> "$fc.err"; then echo "C8 FAIL $name: committed file unreadable: $(head -n 1 "$fc.err")"; rm -f "$fc"* "$fr"*; return 1; fi
  if ! awk -f "$flat" "$r" > "$fr" 2> "$fr.err"; then echo "C8 FAIL $name: regenerated file unreadable: $(head -n 1 "$fr.err")"; rm -f "$fc"* "$fr"*; return 1; fi
  awk -F'\t' -v name="$name" '
    function abs(x) { return x < 0 ? -x : x }
    FNR == 1 { fileno++ }
    fileno == 1 { if ($2 in rk) { dup = dup " " $2 }; rk[$2] = $1; rv[$2] = $3; next }
    fileno == 2 { if ($2 in ck) { dup = dup " " $2 }; ck[$2] = $1; cv[$2] = $3; next }
    END {
      n = 0; bad = 0; worst = 0; wkey = ""
      if (dup != "") { printf "  duplicate key:%s\n", dup; bad++ }
      if (!("library(" "x" ")" in rk)) {}
      tu = 0
      for (k in rk) if (k ~ /\/time_unit$/) { tu = 1; if (rv[k] != "1ns") { printf "  regenerated time_unit %s, not 1ns\n", rv[k]; bad++ } }
      for (k in ck) if (k ~ /\/time_unit$/) { if (cv[k] != "1ns") { printf "  committed time_unit %s, not 1ns\n", cv[k]; bad++ } }
      if (!tu) { print "  no time_unit"; bad++ }
      for (k in rk) {
        if (!(k in ck)) { printf "  missing in the committed file: %s\n", k; bad++; continue }
        if (rk[k] == "bad" || ck[k] == "bad") { printf "  not a number: %s (committed %s, regenerated %s)\n", k, cv[k], rv[k]; bad++; continue }
        if (rk[k] != ck[k]) { printf "  kind differs: %s (%s, %s)\n", k, ck[k], rk[k]; bad++; continue }
        if (rk[k] == "str") { if (rv[k] != cv[k]) { printf "  differs: %s committed \"%s\" regenerated \"%s\"\n", k, cv[k], rv[k]; bad++ }; continue }
        n++
        tol = 0.01 * abs(rv[k] + 0)
        if (rk[k] == "time" && tol < 0.0005) tol = 0.0005
        d = abs((cv[k] + 0) - (rv[k] + 0))
        if (d > tol) { printf "  out of tolerance: %s committed %s regenerated %s (off %.6g, limit %.6g)\n", k, cv[k], rv[k], d, tol; bad++ }
        q = (tol > 0) ? d / tol : (d > 0 ? 1e9 : 0)
        if (q > worst) { worst = q; wkey = k }
      }
      for (k in ck) if (!(k in rk)) { printf "  missing in the regenerated file: %s\n", k; bad++ }
      if (n == 0) { print "  no figures compared"; bad++ }
      if (bad) { printf "C8 FAIL %s: %d difference(s) out of %d figures\n", name, bad, n; exit 1 }
      printf "C8 PASS %s: %d figures within 1 %% or 0.5 ps; largest use of the limit %.3f (%s)\n", name, n, worst, wkey
    }' "$fr" "$fc"
  local rc=$?
  rm -f "$fc"* "$fr"*
  return $rc
}

if [ "${1:-}" = "-dir" ]; then
  [ $# -eq 3 ] || { echo "usage: libcmp.sh -dir COMMITTED_DIR REGENERATED_DIR"; exit 2; }
  cdir=$2; rdir=$3
  corners=$here/../corners.txt
  [ -r "$corners" ] || { echo "C8 FAIL library: no corner table $corners"; exit 1; }
  names=$(awk '!/^#/ && NF == 5 { sub(/^sg13g2_stdcell_/, "ditap_", $2); print $2 ".lib" }' "$corners")
  [ -n "$names" ] || { echo "C8 FAIL library: no corners in $corners"; exit 1; }
  fails=0; n=0
  for f in $names; do
    n=$((n + 1))
    cmp_one "$cdir/$f" "$rdir/$f" || fails=$((fails + 1))
  done
  for f in "$cdir"/*.lib "$rdir"/*.lib; do
    [ -e "$f" ] || continue
    echo "$names" | grep -qx "$(basename "$f")" || { echo "  a Liberty file of no corner: $f"; fails=$((fails + 1)); }
  done
  if [ $fails -gt 0 ]; then echo "C8 FAIL library: $fails of $n corner file(s) differ"; exit 1; fi
  echo "C8 PASS library: $n corner files"
  exit 0
fi
[ $# -eq 2 ] || { echo "usage: libcmp.sh COMMITTED.lib REGENERATED.lib | -dir CDIR RDIR"; exit 2; }
cmp_one "$1" "$2"
