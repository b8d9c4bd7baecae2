#!/usr/bin/env bash
# The corners C4 runs (signoff/cosim/corners.tcl, which reads section, VDD and temperature
# from char/corners.txt) against the corner table of the DITAP specification, §2
# (machine-read), read beside the repository (../shared/spec): every C4 corner's MOS section,
# VDD and temperature must be the specification's, and C4's corners tt and ss (§10 C4) must
# both be there. Damaged copies must be refused: the ss VDD changed and the tt section changed
# in the corner table, ss dropped from the C4 list, the corner table missing, and a
# specification without §2; each refusal must name its planted fault.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/40_c4_corners}
mkdir -p "$D"
SPEC=${DITAP_SPEC:-$TOP/../shared/spec/ditap-specification.md}
. tests/cases/faults/harness.sh

cat > "$D/check.tcl" <<'TCL'
# tclsh check.tcl SPEC CORNERS.TCL CORNER-TABLE -> exit 0 when C4's corners are §2's, else 1
lassign $argv spec corners table
proc fail {m} { puts "C4 CORNERS FAIL: $m"; exit 1 }
if {![file readable $spec]} { fail "cannot read the DITAP specification at '$spec'" }
set ::c4_corner_file $table
if {[catch {source $corners} e]} { fail "cannot read $corners: $e" }
if {[catch {c4_corners} c4]} { fail "C4 corners not read: $c4" }
set f [open $spec]; set text [read $f]; close $f
set in 0; set rows [dict create]
foreach l [split $text \n] {
  if {[regexp {^## §([0-9]+) } $l -> n]} { set in [expr {$n == 2}]; continue }
  if {$in && [regexp {^\| *([a-z]+) *\| *[^|]+\| *(mos_[a-z]+) *\| *([-0-9.]+) *\| *([-0-9.]+) *\|} $l -> c s v t]} {
    dict set rows $c [list $s $v $t]
  }
}
if {![dict size $rows]} { fail "no corner rows found in §2 of the specification" }
set names {}
foreach r $c4 { lappend names [lindex $r 0] }
foreach need {tt ss} {
  if {$need ni $names} { fail "corner $need of §10 C4 is not a C4 corner" }
}
foreach r $c4 {
  lassign $r c s v t
  if {![dict exists $rows $c]} { fail "C4 corner $c is not a corner of §2" }
  lassign [dict get $rows $c] ss sv st
  if {$s ne $ss} { fail "$c: section $s, §2 says $ss" }
  if {abs($v - $sv) > 1e-9} { fail "$c: VDD $v, §2 says $sv" }
  if {abs($t - $st) > 1e-9} { fail "$c: T $t, §2 says $st" }
  puts "C4 corner $c: $s, $v V, $t C: as in §2"
}
puts "C4 CORNERS PASS"
TCL

C4C=signoff/cosim/corners.tcl
TAB=char/corners.txt
tclsh "$D/check.tcl" "$SPEC" $C4C $TAB > "$D/real.out" 2>&1; rc=$?
cat "$D/real.out"
[ $rc -eq 0 ] && grep -q '^C4 CORNERS PASS' "$D/real.out" || bad "the C4 corners differ from §2"

planted() {  # NAME SED-EXPR WHICH(corners|table|spec) REGEX: a damaged copy must be refused,
             # its "C4 CORNERS FAIL" line matching REGEX (naming the planted fault)
  local name=$1 expr=$2 which=$3 re=$4 c=$C4C t=$TAB s=$SPEC src copy
  [ -n "$re" ] || { bad "$name: bad case: no REGEX names the planted fault"; return; }
  case $which in
    corners) src=$C4C;  c=$D/$name.tcl; copy=$c ;;
    table)   src=$TAB;  t=$D/$name.txt; copy=$t ;;
    spec)    src=$SPEC; s=$D/$name.md;  copy=$s ;;
  esac
  sed "$expr" "$src" > "$copy"
  cmp -s "$copy" "$src" && { bad "$name: the copy is unchanged"; return; }
  if tclsh "$D/check.tcl" "$s" "$c" "$t" > "$D/$name.out" 2>&1; then bad "$name: accepted"; cat "$D/$name.out"
  elif grep '^C4 CORNERS FAIL' "$D/$name.out" | grep -qE -- "$re"; then echo "ok: $name refused: $(tail -n 1 "$D/$name.out")"
  else bad "$name: refused for another reason than /$re/"; cat "$D/$name.out"; fi
}
planted ss_vdd_changed 's/^\(ss .* mos_ss *\)1\.08 /\11.10 /' table 'ss: VDD 1\.10, §2 says 1\.08$'
planted tt_section_changed 's/^\(tt .*\) mos_tt / \1 mos_ff /' table 'tt: section mos_ff, §2 says mos_tt$'
planted ss_dropped 's/^set ::c4_periods {tt 2.0e-9 ss 3.0e-9}$/set ::c4_periods {tt 2.0e-9}/' corners 'corner ss of §10 C4 is not a C4 corner'
planted spec_without_s2 's/^## §2 /## §2x /' spec 'no corner rows found in §2'
if tclsh "$D/check.tcl" "$SPEC" $C4C "$D/absent.txt" > "$D/table_missing.out" 2>&1; then bad "table_missing: accepted"
elif grep -qE "^C4 CORNERS FAIL: .*corner table '.*/absent\.txt' not found" "$D/table_missing.out"; then echo "ok: table_missing refused: $(tail -n 1 "$D/table_missing.out")"
else bad "table_missing: refused for another reason than the missing corner table"; cat "$D/table_missing.out"; fi

echo "40_c4_corners: $fails failed checks"
[ "$fails" -eq 0 ]
