#!/usr/bin/env bash
# DITAP check C9 (the DITAP specification, §10): the specify delays of the Verilog view are
# the Liberty file's, to the printed precision (three decimals, ns). Check code, independent
# of the Verilog writer: its own Liberty reading (libflat.awk) and its own interpolation.
# The table point is read from the DITAP specification, §12 (input transition, output
# load): CLK->output delays at (input transition, output load), setup and hold at (input
# transition, input transition), bilinear in the tables.
#
#   char/check/vcheck.sh VERILOG LIBERTY SPEC
# Every Liberty cell with a rising_edge (falling_edge) arc needs its path line on posedge
# (negedge) of the clock; every pin with setup_rising/hold_rising (setup_falling/
# hold_falling) needs both $setuphold lines on posedge (negedge) of the clock (posedge and
# negedge of the pin). A specify line on the other clock edge than the Liberty's timing
# group is a FAIL (no timing group of that type).
# Prints "C9 PASS|FAIL <verilog>: ..."; exit 0 only on PASS.
set -u
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
[ $# -eq 3 ] || { echo "usage: vcheck.sh VERILOG LIBERTY SPEC"; exit 2; }
v=$1; lib=$2; spec=$3; name=$(basename "$v")
[ -r "$v" ] || { echo "C9 FAIL $name: no Verilog file $v"; exit 1; }
[ -r "$lib" ] || { echo "C9 FAIL $name: no Liberty file $lib"; exit 1; }
[ -r "$spec" ] || { echo "C9 FAIL $name: no specification $spec"; exit 1; }
slew=$(awk -F'|' '/^## §12/ {s = 1; next} /^## / {s = 0} s && $2 ~ /^ *input transition *$/ {gsub(/ /, "", $3); print $3}' "$spec")
load=$(awk -F'|' '/^## §12/ {s = 1; next} /^## / {s = 0} s && $2 ~ /^ *output load *$/ {gsub(/ /, "", $3); print $3}' "$spec")
[[ "$slew" =~ ^[0-9.]+$ ]] && [[ "$load" =~ ^[0-9.]+$ ]] || { echo "C9 FAIL $name: input transition '$slew' / output load '$load' not read from the specification §12"; exit 1; }
flat=$(mktemp)
trap 'rm -f "$flat"' EXIT
awk -f "$here/libflat.awk" "$lib" > "$flat" 2>&1 || { echo "C9 FAIL $name: Liberty file unreadable: $(head -n 1 "$flat")"; exit 1; }
awk -F'\t' -v SLEW="$slew" -v LOAD="$load" -v name="$name" '
  function abs(x) { return x < 0 ? -x : x }
  # bilinear with linear extrapolation from the nearest two points of each axis
  function seg(ax, n, x,   i) { i = 1; while (i < n - 1 && x > ax[i + 1]) i++; return i }
  function lookup(t, a, b,   i, j, fa, fb, n1, n2, v00, v01, v10, v11, k) {
    n1 = 0; n2 = 0
    for (k = 1; (t "/index_1[" k "]") in V; k++) { ax1[k] = V[t "/index_1[" k "]"]; n1 = k }
    for (k = 1; (t "/index_2[" k "]") in V; k++) { ax2[k] = V[t "/index_2[" k "]"]; n2 = k }
    if (n1 < 2 || n2 < 2) { err = err "\n  table " t " has no 2-D index"; return "" }
    i = seg(ax1, n1, a); j = seg(ax2, n2, b)
    fa = (a - ax1[i]) / (ax1[i + 1] - ax1[i]); fb = (b - ax2[j]) / (ax2[j + 1] - ax2[j])
    v00 = t "/values[" i "][" j "]"; v01 = t "/values[" i "][" j + 1 "]"
    v10 = t "/values[" i + 1 "][" j "]"; v11 = t "/values[" i + 1 "][" j + 1 "]"
    if (!(v00 in V) || !(v01 in V) || !(v10 in V) || !(v11 in V)) { err = err "\n  table " t " lacks values"; return "" }
    return sprintf("%.3f", (1 - fa) * (1 - fb) * V[v00] + (1 - fa) * fb * V[v01] + fa * (1 - fb) * V[v10] + fa * fb * V[v11])
  }
  # the table group KIND of the timing group of CELL/PIN with related pin REL and type TYPE
  function table(cell, pin, rel, type, kind,   k, tg, base, hits, found) {
    hits = 0
    for (k in T) {
      if (index(k, "cell(" cell ")/pin(" pin ")/timing#") && T[k] == rel && TT[k] == type) { tg = k; hits++ }
    }
    if (hits != 1) { err = err sprintf("\n  %d timing groups %s %s->%s in %s", hits, type, rel, pin, cell); return "" }
    found = ""
    for (k in TAB) if (index(k, tg "/" kind "(") == 1) found = k
    if (found == "") err = err sprintf("\n  no %s table in %s", kind, tg)
    return found
  }
  FNR == 1 { fileno++ }
  fileno == 1 {
    if ($1 == "bad") { err = err "\n  not a number in the Liberty file: " $2 " = " $3; next }
    V[$2] = $3
    if ($2 ~ /\/timing#[0-9]+\/related_pin$/) { k = $2; sub(/\/related_pin$/, "", k); T[k] = $3 }
    if ($2 ~ /\/timing#[0-9]+\/timing_type$/) { k = $2; sub(/\/timing_type$/, "", k); TT[k] = $3 }
    if ($2 ~ /\/timing#[0-9]+\/[a-z_]+\([^)]*\)\/values\[1\]\[1\]$/) { k = $2; sub(/\/values\[1\]\[1\]$/, "", k); TAB[k] = 1 }
    next
  }
  # Verilog
  /^[ \t]*module[ \t]/ { mod = $0; sub(/^[ \t]*module[ \t]+/, "", mod); sub(/[ \t(;].*$/, "", mod); modules[mod] = 1; next }
  /^[ \t]*\((posedge|negedge) [A-Za-z_0-9]+ => \(/ {
    s = $0; gsub(/[ \t]/, "", s)
    if (!match(s, /^\((posedge|negedge)([A-Za-z_0-9]+)=>\(([A-Za-z_0-9]+):[A-Za-z_0-9]+\)\)=\(([-0-9.]+),([-0-9.]+)\);$/)) { err = err "\n  unparsed specify line in " mod ": " $0; next }
    ce = substr(s, 2, 7); ty = (ce == "posedge") ? "rising_edge" : "falling_edge"
    rel = substr(s, 9); sub(/=>.*/, "", rel)
    pin = s; sub(/^.*=>\(/, "", pin); sub(/:.*/, "", pin)
    vals = s; sub(/^.*\)\)=\(/, "", vals); sub(/\);$/, "", vals); split(vals, vv, ",")
    seen[mod "|" pin "|" rel "|" ty]++
    tr = table(mod, pin, rel, ty, "cell_rise"); tf = table(mod, pin, rel, ty, "cell_fall")
    if (tr == "" || tf == "") next
    er = lookup(tr, SLEW, LOAD); ef = lookup(tf, SLEW, LOAD)
    nchk += 2
    if (sprintf("%.3f", vv[1]) != vv[1] || vv[1] != er) { err = err sprintf("\n  %s %s %s->%s rise: Verilog %s, Liberty %s", mod, ce, rel, pin, vv[1], er) }
    if (sprintf("%.3f", vv[2]) != vv[2] || vv[2] != ef) { err = err sprintf("\n  %s %s %s->%s fall: Verilog %s, Liberty %s", mod, ce, rel, pin, vv[2], ef) }
    next
  }
  /^[ \t]*\$setuphold[ \t]*\(/ {
    s = $0; gsub(/[ \t]/, "", s)
    if (!match(s, /^\$setuphold\((posedge|negedge)[A-Za-z_0-9]+,(posedge|negedge)[A-Za-z_0-9]+,[-0-9.]+,[-0-9.]+,/)) { err = err "\n  unparsed $setuphold in " mod ": " $0; next }
    ce = substr(s, 12, 7); ec = (ce == "posedge") ? "rising" : "falling"
    s = substr(s, 19); n = split(s, f, ",")
    rel = f[1]; edge = substr(f[2], 1, 7); pin = substr(f[2], 8)
    kind = (edge == "posedge") ? "rise_constraint" : "fall_constraint"
    seen[mod "|" pin "|" rel "|" ec "|" edge]++
    ts = table(mod, pin, rel, "setup_" ec, kind); th = table(mod, pin, rel, "hold_" ec, kind)
    if (ts == "" || th == "") next
    es = lookup(ts, SLEW, SLEW); eh = lookup(th, SLEW, SLEW)
    nchk += 2
    if (sprintf("%.3f", f[3]) != f[3] || f[3] != es) err = err sprintf("\n  %s setup %s %s: Verilog %s, Liberty %s", mod, edge, pin, f[3], es)
    if (sprintf("%.3f", f[4]) != f[4] || f[4] != eh) err = err sprintf("\n  %s hold %s %s: Verilog %s, Liberty %s", mod, edge, pin, f[4], eh)
    next
  }
  END {
    # every arc of the Liberty file has its specify line (once)
    for (k in T) {
      c = k; sub(/^.*\/cell\(/, "", c); sub(/\).*$/, "", c)
      p = k; sub(/^.*\/pin\(/, "", p); sub(/\).*$/, "", p)
      if (!(c in modules)) { miss[c] = 1; continue }
      if (TT[k] == "rising_edge" || TT[k] == "falling_edge") { if (seen[c "|" p "|" T[k] "|" TT[k]] != 1) err = err sprintf("\n  %s: %d specify path lines for %s %s->%s", c, seen[c "|" p "|" T[k] "|" TT[k]] + 0, (TT[k] == "rising_edge") ? "posedge" : "negedge", T[k], p) }
      if (TT[k] == "setup_rising" || TT[k] == "setup_falling") {
        ec = substr(TT[k], 7)
        for (e = 1; e <= 2; e++) { ed = (e == 1) ? "posedge" : "negedge"; if (seen[c "|" p "|" T[k] "|" ec "|" ed] != 1) err = err sprintf("\n  %s: %d $setuphold lines for %s %s, %s %s", c, seen[c "|" p "|" T[k] "|" ec "|" ed] + 0, (ec == "rising") ? "posedge" : "negedge", T[k], ed, p) }
      }
    }
    for (c in miss) err = err "\n  no module for Liberty cell " c
    if (nchk == 0) err = err "\n  no specify delay compared"
    if (err != "") { printf "C9 FAIL %s:%s\n", name, err; exit 1 }
    printf "C9 PASS %s: %d specify delays equal to the Liberty tables at %s ns, %s pF\n", name, nchk, SLEW, LOAD
  }' "$flat" "$v"
