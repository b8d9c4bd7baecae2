#!/usr/bin/env bash
# Energy end to end (the DITAP specification, §5): OpenSTA's total energy of every
# characterised cell (the DITAP designs of char/check/energy/common.tcl: cells/<cell>/char.tcl)
# with the Liberty file against ngspice on the extracted netlist, within 10 %, on the
# fixed-seed random stimulus of char/check/energy/common.tcl (its clock captures on the
# cell's own edge). Judges the results of `make e-energy` in build/e/energy with
# char/check/energy/judge.tcl (it never simulates what the build made): every cell, every
# corner of §2 and each Liberty source (views/lib, build/lib) must pass; the kit's
# sg13g2_dfrbp_1 lines must be there (a kit ratio outside 10 % is a finding about the kit's
# file, printed, not a failure).
# Planted cases, on copies under this test's folder (the scaled Liberty files, the base and
# the one-corner cases for every DITAP cell; the missing and garbled inputs on the first):
#  - the verdict function at the limit: ratios 1.099, 0.901, 1.100 and 0.900 pass, 1.101
#    and 0.899 fail;
#  - a copy of the DITAP Liberty file of each corner with every internal power value x1.25,
#    and x0.8 (OpenSTA run again on the build's VCD; the ngspice result is the build's):
#    must fail naming the corner and the planted ratio, and OpenSTA's internal power must
#    be 1.25 (0.8) times the unplanted one;
#  - on a planted base (the build's run folders with each OpenSTA report's total set to
#    1.000 x the ngspice power, so that every DITAP line passes; a Liberty source missing
#    from the build is given the views/lib file and its report, so that every line has a
#    result; the summary written again by char/check/energy/run.tcl):
#      the base passes; every DITAP line at 1.099 and at 0.901 passes;
#      one corner at 1.101 (and one at 0.899) while the others pass fails naming that
#      corner and its ratio;
#      a missing summary, a cut summary, a missing corner (its ENERGY lines removed), an
#      unparsed number, a ratio that is not sta/spice, a missing VCD and a missing OpenSTA
#      report fail, each naming what was planted.
# reads: build/e/energy/summary.rc
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
TEST_DIR=${TEST_DIR:-$TOP/build/tests/40_energy}
mkdir -p "$TEST_DIR"
D=$TEST_DIR
. tests/cases/char/lib.sh
VERDICT_RE='^ENERGY JUDGE (PASS|FAIL)'
NAME=40_energy
E=${ENERGY_RESULTS:-build/e/energy}
JUDGE=char/check/energy/judge.tcl
RUN=char/check/energy/run.tcl

judge() { tclsh $JUDGE "$1/summary.txt" "$SPEC"; }                  # DIR
# DIR: summary.txt again (exit 0 PASS or 1 FAIL of the summary is fine; 2 is an error)
resum() { tclsh $RUN summary -out "$1" -spec "$SPEC" > "$1.summary.out" 2>&1; [ $? -le 1 ] || { bad "run.tcl summary on $1: $(tail -n 1 "$1.summary.out")"; return 1; }; }
# tcl SCRIPT: runs SCRIPT as a file (an error stops it with a non-zero exit)
tcl() { printf '%s\n' "$1" | tclsh /dev/stdin; }
verdict_of() { tcl "source char/check/energy/common.tcl; puts [::energy::verdict $1]"; }
# the DITAP cells, and their corners from the specification §2
CELLS=$(tcl "source char/check/energy/common.tcl; puts [::energy::ditap_designs]")
[ -n "$CELLS" ] || bad "no DITAP design in char/check/energy/common.tcl"
CELL=${CELLS%% *}
corners=$(tcl "source char/check/energy/common.tcl; puts [::energy::design_corners {$SPEC} $CELL]")
srcs="views build"
[ -n "$corners" ] || bad "no corners read from the specification §2 ($SPEC)"
for c in $CELLS; do
  [ "$(tcl "source char/check/energy/common.tcl; puts [::energy::design_corners {$SPEC} $c]")" = "$corners" ] || bad "$c: its corners are not every corner of §2"
done
for f in $JUDGE $RUN "$E/summary.txt" "$E/summary.rc"; do [ -f "$f" ] || bad "missing $f (make e-energy)"; done
[ "$fails" -eq 0 ] || finish $NAME

# field LINE KEY: the value of KEY= in a summary line
field() { printf '%s\n' "$1" | tr ' ' '\n' | sed -n "s/^$2=//p"; }
eline() { grep -E "^ENERGY $2 $3 $4 " "$1/summary.txt" | head -n 1; }   # DIR DESIGN CORNER SRC

# ---- the build's results ---------------------------------------------------------------------
expect pass real judge "$E"
sed 's/^/    /' "$D/real.out"
grep -E '^(ENERGY|VERDICT|KIT) ' "$E/summary.txt" | sed -E 's/ (vcd|report|spice|lib|internal_uW|switching_uW|leakage_uW)=[^ ]*//g; s/^/    /'
rc=$(tr -d ' \n' < "$E/summary.rc")
want=$(grep -qx 'ENERGY PASS' "$E/summary.txt" && echo 0 || echo 1)
[ "$rc" = "$want" ] || bad "summary.rc is '$rc', its verdict line gives $want"

# ---- the verdict function at the limit -------------------------------------------------------
for r in 1.099 0.901 1.100 0.900; do
  v=$(verdict_of $r); [ "$v" = PASS ] && ok "ratio $r passes" || bad "ratio $r gives '$v', PASS expected"
done
for r in 1.101 0.899; do
  v=$(verdict_of $r); [ "$v" = FAIL ] && ok "ratio $r fails" || bad "ratio $r gives '$v', FAIL expected"
done

# ---- the Liberty file with every internal power value scaled ----------------------------------
# scale_internal IN OUT FACTOR: every number of every values(...) table inside an
# internal_power group multiplied by FACTOR (indices, timing and leakage unchanged)
scale_internal() {
  awk -v f="$3" '
    function scale(s,   out, m) {
      out = ""
      while (match(s, /-?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?/)) {
        out = out substr(s, 1, RSTART - 1) sprintf("%.9g", substr(s, RSTART, RLENGTH) * f)
        s = substr(s, RSTART + RLENGTH)
      }
      return out s
    }
    { line = $0 }
    ip == 0 && line ~ /^[ \t]*internal_power[ \t]*\(/ { ip = 1; depth = 0 }
    ip && line ~ /^[ \t]*values[ \t]*\(/ { inval = 1 }
    ip && inval {
      if (line ~ /^[ \t]*values[ \t]*\(/) { pre = line; sub(/\(.*/, "(", pre); rest = line; sub(/^[^(]*\(/, "", rest); line = pre scale(rest) }
      else line = scale(line)
      n++
    }
    ip && inval && $0 ~ /\)[ \t]*;/ { inval = 0 }
    { print line }
    ip { t = $0; depth += gsub(/\{/, "{", t); t = $0; depth -= gsub(/\}/, "}", t); if (depth <= 0 && $0 ~ /\}/) ip = 0 }
    END { if (!n) { print "scale_internal: no internal power values" > "/dev/stderr"; exit 1 } }' "$1" > "$2"
}
for fac in 1.25 0.8; do
  P=$D/lib_x$fac
  rm -rf "$P"; cp -r "$E" "$P" || { bad "cannot copy $E"; continue; }
  for CELL in $CELLS; do
  for k in $corners; do
    base=$(eline "$E" $CELL $k views)
    lib=$(field "$base" lib); bint=$(field "$base" internal_uW)
    if [ -z "$lib" ] || [ ! -f "$lib" ] || [ -z "$bint" ]; then bad "x$fac $k: the build has no views result to plant on: ${base:-no line}"; continue; fi
    scale_internal "$lib" "$P/planted_$k.lib" "$fac" || { bad "x$fac $k: scaling failed"; continue; }
    cmp -s "$lib" "$P/planted_$k.lib" && { bad "x$fac $k: nothing scaled"; continue; }
    tclsh $RUN sta -run "$P/$CELL/$k" -src views -lib "$P/planted_$k.lib" > "$P/sta_$k.out" 2>&1 || bad "x$fac $k: OpenSTA step failed: $(tail -n 1 "$P/sta_$k.out")"
  done
  done
  resum "$P"
  for CELL in $CELLS; do
  for k in $corners; do
    l=$(eline "$P" $CELL $k views)
    r=$(field "$l" ratio); pint=$(field "$l" internal_uW)
    base=$(eline "$E" $CELL $k views); bint=$(field "$base" internal_uW)
    [ -n "$r" ] && [ -n "$pint" ] && [ -n "$bint" ] || { bad "x$fac $k: no planted result: ${l:-no line}"; continue; }
    awk -v p="$pint" -v b="$bint" -v f="$fac" 'BEGIN { exit !(b > 0 && p / b > f * 0.999 && p / b < f * 1.001) }' \
      && ok "x$fac $k: OpenSTA internal power $bint -> $pint uW" \
      || bad "x$fac $k: OpenSTA internal power $bint -> $pint uW, not x$fac"
    expect_fail "lib_x${fac}_${CELL}_$k" "$CELL $k views: ratio $(re_quote "$r")" judge "$P"
  done
  done
done

# ---- the planted base ------------------------------------------------------------------------
B=$D/base
rm -rf "$B"; cp -r "$E" "$B" || { bad "cannot copy $E"; finish $NAME; }
# set_total RUNDIR SRC RATIO: the OpenSTA report's total of u0 set to RATIO x the ngspice
# power of the run folder (internal power takes the difference)
set_total() {
  local sp; sp=$(awk '$1 == "spice_power_uW" { print $2 }' "$1/results.txt")
  [ -n "$sp" ] || { echo "set_total: no ngspice power in $1/results.txt" >&2; return 1; }
  awk -v r="$3" -v sp="$sp" '
    $NF == "u0" && NF == 5 { t = r * sp * 1e-6; printf " %e %e %e %e u0\n", t - $2 - $3, $2, $3, t; n++; next }
    { print }
    END { if (n != 1) exit 1 }' "$1/sta_$2.rpt" > "$1/sta_$2.rpt.new" && mv "$1/sta_$2.rpt.new" "$1/sta_$2.rpt"
}
for CELL in $CELLS; do
for k in $corners; do
  rd=$B/$CELL/$k
  [ -f "$rd/run.txt" ] || { bad "base: no run folder $rd"; continue; }
  # a Liberty source without a file in the build: the views file and its report stand in
  tcl "set rd {$rd}
set f [open [file join \$rd run.txt]]; set d [read \$f]; close \$f
set views {}
foreach l [dict get \$d libs] { if {[lindex \$l 0] eq {views}} { set views [lindex \$l 1] } }
set libs {}
foreach l [dict get \$d libs] {
    lassign \$l s p
    if {![file isfile \$p]} {
        set p \$views
        file copy -force [file join \$rd sta_views.rpt] [file join \$rd sta_\$s.rpt]
        file copy -force [file join \$rd sta_views.rc] [file join \$rd sta_\$s.rc]
    }
    lappend libs [list \$s \$p]
}
dict set d libs \$libs
set f [open [file join \$rd run.txt] w]; puts \$f \$d; close \$f" || bad "base $k: run.txt not rewritten"
  for s in $srcs; do set_total "$rd" $s 1.000 || bad "base $CELL $k $s: report not planted"; done
done
done
resum "$B"
expect pass base judge "$B"
# planted DIR CORNER RATIO: a copy of the base with the views line of CORNER at RATIO
planted() {
  rm -rf "$1"; cp -r "$B" "$1" && set_total "$1/$CELL/$2" views "$3" && resum "$1"
}
for r in 1.099 0.901; do
  P=$D/all_$r; rm -rf "$P"; cp -r "$B" "$P"
  for CELL in $CELLS; do for k in $corners; do for s in $srcs; do set_total "$P/$CELL/$k" $s $r || bad "all_$r: $CELL $k $s not planted"; done; done; done
  resum "$P"
  expect pass "all_$r" judge "$P"
done
n=0
for CELL in $CELLS; do
for k in $corners; do
  r=$([ $((n % 2)) -eq 0 ] && echo 1.101 || echo 0.899); n=$((n + 1))
  planted "$D/one_${CELL}_$k" $k $r || { bad "one_${CELL}_$k: not planted"; continue; }
  expect_fail "one_out_${CELL}_$k" "$CELL $k views: ratio $(re_quote "$r")" judge "$D/one_${CELL}_$k"
  for c2 in $CELLS; do for o in $corners; do
    [ "$c2 $o" = "$CELL $k" ] || ! grep -qE "^  $c2 $o " "$D/one_out_${CELL}_$k.out" || bad "one_out_${CELL}_$k: $c2 $o named too"
  done; done
done
done
CELL=${CELLS%% *}

# ---- missing and garbled inputs, on copies of the base ----------------------------------------
k1=$(echo $corners | awk '{ print $1 }'); k2=$(echo $corners | awk '{ print $NF }')
P=$D/no_summary; rm -rf "$P"; cp -r "$B" "$P"; rm -f "$P/summary.txt"
expect_fail no_summary 'summary\.txt missing' judge "$P"
P=$D/cut_summary; rm -rf "$P"; cp -r "$B" "$P"; n=$(wc -l < "$P/summary.txt"); head -n $((n / 2)) "$B/summary.txt" > "$P/summary.txt"
expect_fail cut_summary 'no (ENERGY|VERDICT|KIT) line|no verdict line' judge "$P"
P=$D/no_corner; rm -rf "$P"; cp -r "$B" "$P"; grep -vE "^(ENERGY|VERDICT) $CELL $k2 " "$B/summary.txt" > "$P/summary.txt"
expect_fail no_corner "$CELL $k2 views: no ENERGY line" judge "$P"
P=$D/bad_number; rm -rf "$P"; cp -r "$B" "$P"; sed -E "/^ENERGY $CELL $k1 views /s/ spice_uW=[^ ]+/ spice_uW=9.39.2/" "$B/summary.txt" > "$P/summary.txt"
expect_fail bad_number "$CELL $k1 views: spice_uW '9\\.39\\.2' is not a number" judge "$P"
P=$D/bad_ratio; rm -rf "$P"; cp -r "$B" "$P"; sed -E "/^ENERGY $CELL $k1 views /s/ ratio=[^ ]+/ ratio=1.0500/" "$B/summary.txt" > "$P/summary.txt"
expect_fail bad_ratio "$CELL $k1 views: ratio 1\\.0500 is not sta_uW/spice_uW" judge "$P"
P=$D/no_vcd; rm -rf "$P"; cp -r "$B" "$P"; rm -f "$P/$CELL/$k1/sim.vcd"
expect_fail no_vcd "$CELL $k1 views: VCD $CELL/$k1/sim\\.vcd missing" judge "$P"
P=$D/no_report; rm -rf "$P"; cp -r "$B" "$P"; rm -f "$P/$CELL/$k2/sta_views.rpt"
expect_fail no_report "$CELL $k2 views: OpenSTA report $CELL/$k2/sta_views\\.rpt missing" judge "$P"

finish $NAME
