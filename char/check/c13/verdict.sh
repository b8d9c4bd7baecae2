#!/usr/bin/env bash
# DITAP check C13 (the DITAP specification, §10 C13), the verdict over the corners: reads
# DIR/points.txt (the points run, C13_POINTS of char/check/c13/c13.mk), and DIR/<corner>.txt
# (the output of char/check/c13/compare.tcl) and DIR/<corner>.rc of each corner, and prints
# "C13 PASS: ... (points: ...)" when every corner passed, else "C13 FAIL: ... (points: ...)"
# naming each corner that failed, with its own verdict line. A missing or unreadable file, a
# file without its corner's verdict line, an exit status that disagrees with the verdict
# line, or a comparison of other points than points.txt names (a stale result) is a FAIL.
#   bash char/check/c13/verdict.sh DIR "tt ss"
set -u
[ $# -eq 2 ] || { echo "usage: verdict.sh DIR CORNERS"; exit 2; }
dir=$1; corners=$2
[ -n "$corners" ] || { echo "C13 FAIL: no corners given"; exit 1; }
norm() { tr -s ' \t\n' '   ' | sed 's/^ //; s/ $//'; }
pts=""; failed=(); other=()
if [ -r "$dir/points.txt" ]; then pts=$(norm < "$dir/points.txt"); fi
[ -n "$pts" ] || other+=("no points setting in $dir/points.txt (make e-c13)")
case "$pts" in "") ptxt=unknown ;; all) ptxt="all, every kit index point" ;; *) ptxt="subset $pts" ;; esac
pass=()
for k in $corners; do
  f=$dir/$k.txt; r=$dir/$k.rc
  if [ ! -r "$f" ]; then failed+=("$k: no result $f"); continue; fi
  if [ ! -r "$r" ]; then failed+=("$k: no exit status $r"); continue; fi
  v=$(grep -E "^C13 (PASS|FAIL) $k:" "$f" | tail -n 1)
  rc=$(tr -d ' \n' < "$r")
  if [ -z "$v" ]; then failed+=("$k: no verdict line in $f"); continue; fi
  p=$(sed -n "s/^C13 $k points setting: //p" "$f" | tail -n 1 | norm)
  if [ -n "$pts" ] && [ "$p" != "$pts" ]; then failed+=("$k: the comparison in $f is of points '${p:-none}', $dir/points.txt has '$pts' (stale; make e-c13)"); continue; fi
  case "$rc" in
    0) [[ "$v" == "C13 PASS "* ]] || { failed+=("$k: exit status 0 with a FAIL verdict: $v"); continue; } ;;
    [1-9]*) [[ "$v" == "C13 FAIL "* ]] || { failed+=("$k: exit status $rc with a PASS verdict"); continue; } ;;
    *) failed+=("$k: exit status '$rc' is not a number"); continue ;;
  esac
  if [ "$rc" = 0 ]; then pass+=("$k"); else failed+=("$v"); fi
done
if [ ${#failed[@]} -gt 0 ] || [ ${#other[@]} -gt 0 ]; then
  printf 'C13 FAIL: %d of %d corner(s) failed' ${#failed[@]} $(echo $corners | wc -w)
  [ ${#pass[@]} -gt 0 ] && printf ' (passed: %s)' "${pass[*]}"
  printf ' (points: %s)\n' "$ptxt"
  for x in "${other[@]}" "${failed[@]}"; do echo "  $x"; done
  exit 1
fi
echo "C13 PASS: ${pass[*]} (points: $ptxt)"
