#!/usr/bin/env bash
# DITAP: compare a Liberty file with the independent simulation of char/check/indep.sh.
#
#   char/check/indep_cmp.sh SIM.txt LIBERTY CELL c10       check C10 (the DITAP
#       specification, §10): the CLK->Q_N arc (cell_rise, cell_fall, rise_transition,
#       fall_transition) at two table points, (slew 1, load 1) and (slew 2, load 2), within
#       5 % of the table value or 2 ps, whichever is larger.
#   char/check/indep_cmp.sh SIM.txt LIBERTY CELL entries   every Liberty entry type against
#       the independent simulation:
#       delay, transition   as C10;
#       setup, hold         at (D slew 2, CLK slew 2): the simulation with the D change
#                           a margin (10 % of the value, at least 4 ps) on the safe side of
#                           the Liberty value passes, the one a margin on the other side fails;
#       pin capacitance     rise/fall_capacitance (the greatest state), the ranges (least,
#                           greatest) and capacitance (the greater), within 5 %;
#       internal power      Q_N arc at (2,2), CLK and D pins per "when" state and the
#                           default, within 10 % or 0.2 fJ, whichever is larger;
#       leakage             each state and cell_leakage_power (the mean), within 20 %;
#       max_transition      the captures pass at the CLK max_transition;
#       sense and edge      Q_N function IQN with next_state D and clocked_on CLK (Q_N rose
#                           after the capture of 0), arcs rising_edge, setup_rising,
#                           hold_rising, related to CLK.
# Prints one line per comparison and "C10|ENTRIES PASS|FAIL CELL: ..."; exit 0 only on PASS.
# A figure missing on either side is a FAIL.
set -u
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
[ $# -eq 4 ] || { echo "usage: indep_cmp.sh SIM.txt LIBERTY CELL c10|entries"; exit 2; }
sim=$1; lib=$2; cell=$3; mode=$4
tag=$( [ "$mode" = c10 ] && echo C10 || echo ENTRIES )
[ "$mode" = c10 ] || [ "$mode" = entries ] || { echo "usage: mode c10 or entries"; exit 2; }
[ -r "$sim" ] || { echo "$tag FAIL $cell: no simulation results $sim"; exit 1; }
[ -r "$lib" ] || { echo "$tag FAIL $cell: no Liberty file $lib"; exit 1; }
flat=$(mktemp); trap 'rm -f "$flat"' EXIT
awk -f "$here/libflat.awk" "$lib" > "$flat" 2>&1 || { echo "$tag FAIL $cell: Liberty file unreadable: $(head -n 1 "$flat")"; exit 1; }
awk -F'\t' -v cell="$cell" -v mode="$mode" -v tag="$tag" '
  function abs(x) { return x < 0 ? -x : x }
  function isnum(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  function S(k) { if (!(k in SIM) || !isnum(SIM[k])) { miss = miss " sim:" k; return "" }; return SIM[k] + 0 }
  function L(k) { if (!(k in LIB)) { miss = miss " lib:" k; return "" }; if (LK[k] == "bad") { miss = miss " not-a-number:" k; return "" }; return LIB[k] }
  # key prefix of the timing group of pin P with timing_type T related to CLK
  function tg(p, t,   k, g, n) {
    n = 0
    for (k in LIB) if (k ~ ("cell\\(" cell "\\)/pin\\(" p "\\)/timing#[0-9]+/timing_type$") && LIB[k] == t) { g = k; n++ }
    if (n != 1) { miss = miss " timing:" p "/" t "(" n ")"; return "" }
    sub(/\/timing_type$/, "", g)
    if (LIB[g "/related_pin"] != "CLK") { miss = miss " related_pin:" g; return "" }
    return g
  }
  # table (group key prefix) of kind W under prefix G
  function tab(g, w,   k, f) {
    f = ""
    for (k in LIB) if (index(k, g "/" w "(") == 1) { f = k; sub(/\/(values|index_[12]).*$/, "", f) }
    if (f == "") miss = miss " table:" g "/" w
    return f
  }
  # internal_power group of pin P with "when" W ("" = the one without when)
  function ipg(p, w,   k, g, n, base) {
    n = 0; base = "cell(" cell ")/pin(" p ")/internal_power#"
    for (k in LIB) {
      if (k ~ /\/rise_power\(/ && index(k, base)) {
        g = k; sub(/\/rise_power\(.*$/, "", g)
        if (!(g in seen_ip)) { seen_ip[g] = 1; ipw[g] = ((g "/when") in LIB) ? LIB[g "/when"] : "" }
      }
    }
    for (g in ipw) if (index(g, base) && ipw[g] == w) { hit = g; n++ }
    if (n != 1) { miss = miss " internal_power:" p "/" w "(" n ")"; return "" }
    return hit
  }
  function cmp(name, t, s, rel, absl,   tol, d) {
    if (t == "" || s == "") return
    tol = rel * abs(t); if (tol < absl) tol = absl
    d = abs(t - s); n++
    if (d > tol) { bad++; printf "  FAIL %s: Liberty %s, simulation %.6g (off %.3g, limit %.3g)\n", name, t, s, d, tol }
    else printf "  ok   %s: Liberty %s, simulation %.6g (off %.3g, limit %.3g)\n", name, t, s, d, tol
  }
  function check(name, cond, msg) { n++; if (!cond) { bad++; printf "  FAIL %s: %s\n", name, msg } else printf "  ok   %s: %s\n", name, msg }
  function passes(c, v,   d, r) {
    d = SIM[c "_" v ".delay"]; r = SIM[c "_ref.delay"]
    if (!((c "_" v ".delay") in SIM) || !((c "_ref.delay") in SIM) || !isnum(r)) { miss = miss " sim:" c "_" v; return -1 }
    return (isnum(d) && d + 0 <= 1.0 && d + 0 <= 1.1 * r && SIM[c "_" v ".held"] == 1) ? 1 : 0
  }
  function mx(a, b) { return a > b ? a : b }
  function mn(a, b) { return a < b ? a : b }
  FNR == 1 { fileno++ }
  fileno == 1 { LK[$2] = $1; p = $2; sub(/^library\([^)]*\)\//, "", p); LIB[p] = $3; LK[p] = $1; next }
  fileno == 2 { SIM[$1] = $2; next }
  END {
    n = 0; bad = 0; miss = ""
    vdd = S("vdd")
    q = tg("Q_N", "rising_edge")
    if (q != "") {
      for (pt = 1; pt <= 2; pt++) {
        a = "arc" pt pt
        for (w = 1; w <= 4; w++) {
          kind = (w == 1) ? "cell_rise" : (w == 2) ? "cell_fall" : (w == 3) ? "rise_transition" : "fall_transition"
          t = tab(q, kind)
          if (t != "") cmp(kind "[" pt "][" pt "]", L(t "/values[" pt "][" pt "]"), S(a "." kind), 0.05, 0.002)
        }
      }
    }
    if (mode == "entries") {
      # sense and edge
      check("Q_N function", L("cell(" cell ")/pin(Q_N)/function") == "IQN", "function \"" LIB["cell(" cell ")/pin(Q_N)/function"] "\" (inverting: Q_N rose " S("arc11.cell_rise") " ns after the capture of 0)")
      ffk = ""; for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/ff\\([^)]*\\)/next_state$")) ffk = k
      if (ffk == "") miss = miss " ff"
      else {
        g = ffk; sub(/\/next_state$/, "", g)
        check("ff", LIB[g "/next_state"] == "D" && LIB[g "/clocked_on"] == "CLK" && g ~ /ff\(IQ,IQN\)$/, "ff " g ": next_state " LIB[g "/next_state"] ", clocked_on " LIB[g "/clocked_on"])
      }
      s = S("arc11.cell_rise"); if (s != "") check("capture edge", s > 0 && s < 1.0, "Q_N moved " s " ns after the rising CLK edge")
      # setup and hold
      for (kk = 1; kk <= 2; kk++) {
        kind = (kk == 1) ? "setup" : "hold"
        g = tg("D", kind "_rising")
        if (g == "") continue
        for (d = 1; d <= 2; d++) {
          dir = (d == 1) ? "rise" : "fall"
          t = tab(g, dir "_constraint"); if (t == "") continue
          v = L(t "/values[2][2]")
          c = kind "_" dir
          if (v == "") continue
          if (!((c ".margin") in SIM)) { miss = miss " sim:" c; continue }
          pl = passes(c, "late"); pe = passes(c, "early")
          if (pl < 0 || pe < 0) continue
          check(c, pl == 1 && pe == 0, sprintf("Liberty %s ns: D %s ns on the safe side %s, %s ns on the other side %s", v, SIM[c ".margin"], pl ? "captures" : "does not capture", SIM[c ".margin"], pe ? "still captures" : "fails"))
        }
      }
      # pin capacitance
      rmax = 0; rmin = 1e9; fmax = 0; fmin = 1e9
      split("r11 r01 r10 r00", rs, " "); split("f11 f01 f10 f00", fs, " ")
      for (i = 1; i <= 4; i++) { x = S("dpins.c_" rs[i]); y = -S("dpins.c_" fs[i]); rmax = mx(rmax, x); rmin = mn(rmin, x); fmax = mx(fmax, y); fmin = mn(fmin, y) }
      P = "cell(" cell ")/pin(D)/"
      cmp("D rise_capacitance", L(P "rise_capacitance"), rmax, 0.05, 0); cmp("D fall_capacitance", L(P "fall_capacitance"), fmax, 0.05, 0)
      cmp("D rise_capacitance_range min", L(P "rise_capacitance_range[1]"), rmin, 0.05, 0); cmp("D rise_capacitance_range max", L(P "rise_capacitance_range[2]"), rmax, 0.05, 0)
      cmp("D fall_capacitance_range min", L(P "fall_capacitance_range[1]"), fmin, 0.05, 0); cmp("D fall_capacitance_range max", L(P "fall_capacitance_range[2]"), fmax, 0.05, 0)
      cmp("D capacitance", L(P "capacitance"), mx(rmax, fmax), 0.05, 0)
      rmax = 0; rmin = 1e9; fmax = 0; fmin = 1e9
      for (i = 1; i <= 4; i++) { x = S("pinhi.cr" i); rmax = mx(rmax, x); rmin = mn(rmin, x) }
      for (i = 0; i <= 3; i++) { y = S("pinhi.cf" i); fmax = mx(fmax, y); fmin = mn(fmin, y) }
      P = "cell(" cell ")/pin(CLK)/"
      cmp("CLK rise_capacitance", L(P "rise_capacitance"), rmax, 0.05, 0); cmp("CLK fall_capacitance", L(P "fall_capacitance"), fmax, 0.05, 0)
      cmp("CLK rise_capacitance_range min", L(P "rise_capacitance_range[1]"), rmin, 0.05, 0); cmp("CLK rise_capacitance_range max", L(P "rise_capacitance_range[2]"), rmax, 0.05, 0)
      cmp("CLK fall_capacitance_range min", L(P "fall_capacitance_range[1]"), fmin, 0.05, 0); cmp("CLK fall_capacitance_range max", L(P "fall_capacitance_range[2]"), fmax, 0.05, 0)
      cmp("CLK capacitance", L(P "capacitance"), mx(rmax, fmax), 0.05, 0)
      # leakage: states "CLK D Q_N" -> when
      ls = 0; ln = 0
      for (k in SIM) if (k ~ /^leak\.[01][01][01]$/) {
        st = substr(k, 6); ln++; ls += SIM[k]
        w = (substr(st, 1, 1) == "1" ? "CLK" : "!CLK") "&" (substr(st, 2, 1) == "1" ? "D" : "!D") "&" (substr(st, 3, 1) == "1" ? "Q_N" : "!Q_N")
        hit = ""
        for (kk2 in LIB) if (kk2 ~ ("^cell\\(" cell "\\)/leakage_power#[0-9]+/when$") && LIB[kk2] == w) { hit = kk2; sub(/\/when$/, "", hit) }
        if (hit == "") { miss = miss " leakage_power:" w; continue }
        cmp("leakage " w, L(hit "/value"), SIM[k] + 0, 0.20, 0)
      }
      if (ln != 8) miss = miss " sim:leakage(" ln " states)"
      else cmp("cell_leakage_power", L("cell(" cell ")/cell_leakage_power"), ls / ln, 0.20, 0)
      pleak = (ln ? ls / ln : 0) * 1e-12   # W; energy pJ = W * ns * 1e3
      # internal power
      g = ""; n2 = 0
      for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/pin\\(Q_N\\)/internal_power#[0-9]+/related_pin$") && LIB[k] == "CLK") { g = k; n2++ }
      if (n2 != 1) miss = miss " internal_power:Q_N(" n2 ")"
      else {
        sub(/\/related_pin$/, "", g)
        cl = S("load.arc22")
        cmp("Q_N rise_power[2][2]", L(tab(g, "rise_power") "/values[2][2]"), S("arc22.er1") - cl * vdd * vdd - pleak * 1.8e3, 0.10, 0.0002)
        cmp("Q_N fall_power[2][2]", L(tab(g, "fall_power") "/values[2][2]"), S("arc22.er3") - pleak * 1.8e3, 0.10, 0.0002)
      }
      # CLK pin, by the state (D, Q_N) at the edge: rise without output change from edges
      # 2 (D 0, Q_N 1) and 4 (D 1, Q_N 0), 0 where the rise changes Q_N; falls after edge 1
      # (0, 1), edge 3 (1, 0), edge 0 (0, 0: D fell in the high phase), edge 2 (1, 1: D rose)
      split("!D&Q_N|D&!Q_N|D&Q_N|!D&!Q_N", wl, "|")
      rv[1] = S("pinhi.er2") - pleak * 1.8e3; rv[2] = S("pinhi.er4") - pleak * 1.8e3; rv[3] = 0; rv[4] = 0
      fv[1] = S("pinhi.ef1") - pleak * 1.2e3; fv[2] = S("pinhi.ef3") - pleak * 1.2e3
      fv[3] = S("pinhi.ef2") - pleak * 1.2e3; fv[4] = S("pinhi.ef0") - pleak * 1.2e3
      rv[5] = (rv[1] + rv[2] + rv[3] + rv[4]) / 4; fv[5] = (fv[1] + fv[2] + fv[3] + fv[4]) / 4; wl[5] = ""
      for (i = 1; i <= 5; i++) {
        g = ipg("CLK", wl[i]); if (g == "") continue
        cmp("CLK rise_power[2] when \"" wl[i] "\"", L(tab(g, "rise_power") "/values[1][2]"), rv[i], 0.10, 0.0002)
        cmp("CLK fall_power[2] when \"" wl[i] "\"", L(tab(g, "fall_power") "/values[1][2]"), fv[i], 0.10, 0.0002)
      }
      dr1 = (S("dpins.e_r11") + S("dpins.e_r10")) / 2 - pleak * 0.75e3; df1 = (S("dpins.e_f11") + S("dpins.e_f10")) / 2 - pleak * 0.75e3
      dr0 = (S("dpins.e_r01") + S("dpins.e_r00")) / 2 - pleak * 0.75e3; df0 = (S("dpins.e_f01") + S("dpins.e_f00")) / 2 - pleak * 0.75e3
      split("CLK|!CLK|", wl, "|")
      for (i = 1; i <= 3; i++) {
        g = ipg("D", wl[i]); if (g == "") continue
        er = (i == 1) ? dr1 : (i == 2) ? dr0 : (dr1 + dr0) / 2
        ef = (i == 1) ? df1 : (i == 2) ? df0 : (df1 + df0) / 2
        cmp("D rise_power[2] when \"" wl[i] "\"", L(tab(g, "rise_power") "/values[1][2]"), er, 0.10, 0.0002)
        cmp("D fall_power[2] when \"" wl[i] "\"", L(tab(g, "fall_power") "/values[1][2]"), ef, 0.10, 0.0002)
      }
      # CLK slew limit
      mt = L("cell(" cell ")/pin(CLK)/max_transition")
      if (mt != "") check("CLK max_transition", S("slew.pass") == 1 && abs(S("slew.at") - mt) < 1e-9, "captures at " SIM["slew.at"] " ns CLK slew: " (SIM["slew.pass"] == 1 ? "pass" : "fail") " (Liberty " mt ")")
    }
    if (miss != "") { printf "%s FAIL %s: missing:%s\n", tag, cell, miss; exit 1 }
    if (n == 0) { printf "%s FAIL %s: nothing compared\n", tag, cell; exit 1 }
    if (bad) { printf "%s FAIL %s: %d of %d comparisons out of limit\n", tag, cell, bad, n; exit 1 }
    printf "%s PASS %s: %d comparisons within their limits\n", tag, cell, n
  }' "$flat" <(tr ' ' '\t' < "$sim")
