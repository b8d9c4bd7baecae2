# DITAP check code: the Liberty entries of one flop against the independent simulation
# (char/check/indep.sh). Called by char/check/indep_cmp.sh, which states the comparisons.
#   awk -F'\t' -v cell=CELL -v mode=c10|entries -v tag=C10|ENTRIES -f indep_cmp.awk FLAT SIM
# FLAT: libflat.awk output; SIM: sim.txt with tabs. One line per comparison ("  ok   NAME:
# ..." or "  FAIL NAME: ..."), then the verdict line.
function abs(x) { return x < 0 ? -x : x }
function isnum(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function mx(a, b) { return a > b ? a : b }
function mn(a, b) { return a < b ? a : b }
# a simulated figure; absent or not a number: listed as missing
function S(k) { if (!(k in SIM) || !isnum(SIM[k])) { miss = miss " sim:" k; return "" }; return SIM[k] + 0 }
function has(k) { return (k in SIM) }
# a Liberty figure; absent or garbled: listed as missing
function L(k) {
  if (!(k in LIB)) { miss = miss " lib:" k; return "" }
  if (LK[k] == "bad") { miss = miss " not-a-number:" k; return "" }
  return LIB[k]
}
function C(k) { return "cell(" cell ")/" k }
# the timing groups of pin P related to CLK: the one with a table of kind W (arc) or whose
# timing_type matches RE; "" (listed as missing) unless exactly one
function tg_by_table(p, w,   k, g, n, G) {
  n = 0
  for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/pin\\(" p "\\)/timing#[0-9]+/related_pin$") && LIB[k] == "CLK") {
    g = k; sub(/\/related_pin$/, "", g)
    if (tab_quiet(g, w) != "" && !(g in G)) { G[g] = 1; n++; hit = g }
  }
  if (n != 1) { miss = miss " timing:" p "/" w "(" n " groups)"; return "" }
  return hit
}
function tg_by_type(p, re, what,   k, g, n) {
  n = 0
  for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/pin\\(" p "\\)/timing#[0-9]+/timing_type$") && LIB[k] ~ re) { g = k; n++ }
  if (n != 1) { miss = miss " timing:" p "/" what "(" n " groups)"; return "" }
  sub(/\/timing_type$/, "", g)
  return g
}
# the table of kind W under group G: its key prefix ("" if none)
function tab_quiet(g, w,   k, f) {
  f = ""
  for (k in LIB) if (index(k, g "/" w "(") == 1) { f = k; sub(/\/(values|index_[12])\[.*$/, "", f); return f }
  return ""
}
function tab(g, w,   f) { f = tab_quiet(g, w); if (f == "") miss = miss " table:" g "/" w; return f }
# the data histories of arc point A with D arrival X (a or b) ran with every capture
# right. When not, and the point's CLK slew is within the Liberty CLK max_transition, the
# cell fails where the Liberty says it works: a FAIL (once per point and arrival)
function histok(a, x,   v, sl, mt) {
  v = S("arc" a ".valid." x); if (v == "") return 0
  if (v == 1) return 1
  sl = SIM["arc" a ".slew"]; mt = LIB[C("pin(CLK)/max_transition")]
  if (!((a "." x) in HW)) {
    HW[a "." x] = 1
    if (!isnum(mt) || sl + 0 <= mt + 0) check("arc point " a " data history " x, 0, "CLK slew " sl " ns (CLK max_transition " mt " ns): captures wrong: " SIM["arc" a ".why." x])
  }
  return 0
}
function hnote(a,   x, s) {
  s = ""
  for (x = 0; x <= 1; x++) if (SIM["arc" a ".valid." (x ? "b" : "a")] == 0) s = s "; D arrival " (x ? "b" : "a") " left out: captures wrong (" SIM["arc" a ".why." (x ? "b" : "a")] ") above the CLK max_transition " LIB[C("pin(CLK)/max_transition")] " ns"
  return s
}
# "when" normalised: terms sorted, "*" and " " read as "&", outer parentheses dropped
function normwhen(w,   n, a, i, j, t, s) {
  gsub(/[ ()]/, "", w); gsub(/\*/, "\\&", w)
  n = split(w, a, "&")
  for (i = 2; i <= n; i++) { t = a[i]; for (j = i - 1; j >= 1 && key1(a[j]) > key1(t); j--) a[j + 1] = a[j]; a[j + 1] = t }
  s = ""; for (i = 1; i <= n; i++) s = s (i > 1 ? "&" : "") a[i]
  return s
}
function key1(t) { return (t ~ /^!/ ? substr(t, 2) : t) }
# a space-separated set of words, sorted
function setnorm(s,   n, a, i, j, t, r) {
  n = split(s, a, " ")
  for (i = 2; i <= n; i++) { t = a[i]; for (j = i - 1; j >= 1 && a[j] > t; j--) a[j + 1] = a[j]; a[j + 1] = t }
  r = ""; for (i = 1; i <= n; i++) r = r (i > 1 ? " " : "") a[i]
  return r
}
# internal_power group of pin P with "when" W ("" = the one without when)
function ipg(p, w,   k, g, n, base, G) {
  n = 0; base = "cell(" cell ")/pin(" p ")/internal_power#"
  for (k in LIB) if (index(k, base) == 1 && k ~ /\/(rise|fall)_power\(/) {
    g = k; sub(/\/(rise|fall)_power\(.*$/, "", g)
    if (g in G) continue
    G[g] = 1
    if ((((g "/when") in LIB) ? normwhen(LIB[g "/when"]) : "") == normwhen(w)) { n++; hit = g }
  }
  if (n != 1) { miss = miss " internal_power:" p "/when=\"" w "\"(" n " groups)"; return "" }
  return hit
}
# NAME: Liberty T, simulation S (off, limit)[; NOTE]
function cmp(name, t, s, rel, absl, note,   tol, d) {
  if (t == "" || s == "") return
  tol = rel * abs(t); if (tol < absl) tol = absl
  d = abs(t - s); n++
  if (note != "") note = "; " note
  if (d > tol) { bad++; printf "  FAIL %s: Liberty %s, simulation %.6g (off %.3g, limit %.3g)%s\n", name, t, s, d, tol, note }
  else printf "  ok   %s: Liberty %s, simulation %.6g (off %.3g, limit %.3g)%s\n", name, t, s, d, tol, note
}
function check(name, cond, msg) { n++; if (!cond) { bad++; printf "  FAIL %s: %s\n", name, msg } else printf "  ok   %s: %s\n", name, msg }
# a simulated capture: passes when the output crossed VDD/2 towards the captured value
# within 1.10 x the reference delay and did not cross again before the end of the watch
function passes(k, ref,   d) {
  if (!has(k ".delay") || !has(k ".held") || !has(k ".before")) { miss = miss " sim:" k; return -1 }
  d = SIM[k ".delay"]
  return (isnum(d) && isnum(ref) && d + 0 <= 1.10 * ref && SIM[k ".held"] == 1 && SIM[k ".before"] == 1) ? 1 : 0
}
function pdesc(k, ref,   d) {
  d = SIM[k ".delay"]
  if (SIM[k ".before"] != 1) return "Q_N left the previous value before the judged edge"
  if (!isnum(d)) return "no capture"
  return sprintf("delay %.4g ns%s%s", d, (d + 0 > 1.10 * ref) ? " (over 1.10 x " sprintf("%.4g", ref) ")" : "", SIM[k ".held"] == 1 ? "" : ", output crossed back before the end of the phase")
}
# the reference capture (D far from the edge, or the widest pulse) must be right: else
# nothing at that point can pass, a FAIL of the figure NAME
function refok(k, name) {
  if (!has(k ".delay") || !has(k ".held") || !has(k ".before")) { miss = miss " sim:" k; return 0 }
  if (isnum(SIM[k ".delay"]) && SIM[k ".held"] == 1 && SIM[k ".before"] == 1) return 1
  check(name, 0, "the reference capture fails: " (SIM[k ".before"] != 1 ? "Q_N left the previous value before the judged edge" : !isnum(SIM[k ".delay"]) ? "no capture" : "output crossed back before the end of the phase"))
  return 0
}
# index value A[i] of table T agrees with the simulated point X (within 1e-6 relative)
function idxok(t, a, i, x, name,   v) {
  v = L(t "/index_" a "[" i "]"); if (v == "" || x == "") return
  check(name " index_" a "[" i "]", abs(v - x) <= 1e-6 * abs(x) + 1e-12, "Liberty " v ", simulated at " x)
}
FNR == 1 { fileno++ }
fileno == 1 { p = $2; sub(/^library\([^)]*\)\//, "", p); LIB[p] = $3; LK[p] = $1; next }
fileno == 2 { SIM[$1] = $2; next }
END {
  n = 0; bad = 0; miss = ""
  vdd = S("vdd")
  # ---- the output arc at three table points: the worst over the data histories
  split("ac ad bc bd", H, " ")
  q = tg_by_table("Q_N", "cell_rise")
  if (q != "") {
    for (a = 1; a <= 4; a++) {
      i = S("arc" a ".i"); j = S("arc" a ".j"); sl = S("arc" a ".slew"); ld = S("arc" a ".load")
      if (i == "" || j == "") continue
      pt = "[" i "][" j "]"; ptd = "CLK slew " sl " ns, load " ld " pF,"
      for (w = 1; w <= 4; w++) {
        kind = (w == 1) ? "cell_rise" : (w == 2) ? "cell_fall" : (w == 3) ? "rise_transition" : "fall_transition"
        dir = (w == 1 || w == 3) ? "rise" : "fall"
        t = tab(q, kind); if (t == "") continue
        if (w == 1) { idxok(t, 1, i, sl, kind pt); idxok(t, 2, j, ld, kind pt) }
        worst = ""; wh = ""; nv = 0
        for (h = 1; h <= 4; h++) {
          if (!histok(a, substr(H[h], 1, 1))) continue
          nv++; s = S("arc" a "." kind "." H[h]); if (s != "" && (worst == "" || s > worst)) { worst = s; wh = H[h] }
        }
        if (nv == 0) { check(kind pt, 0, ptd " no data history captured right (" SIM["arc" a ".why.a"] " " SIM["arc" a ".why.b"] ")"); continue }
        cmp(kind pt, L(t "/values" pt), worst, 0.05, 0.002, ptd " worst of " nv " data histories (" wh ")" hnote(a))
      }
    }
  }
  if (mode == "entries") {
    # ---- the capturing clock edge, found by the independent simulation's edge probe: the
    # Liberty entries named by the edge (timing types, clocked_on) must be those of that
    # edge; the CLK level of the phase after it (act) and the CLK pin's direction at it
    # (aed) place the D pin states and the CLK pin energies
    pol = SIM["edge"]
    if (pol != "rise" && pol != "fall") { miss = miss " sim:edge"; pol = "rise" }
    ce = (pol == "rise") ? "rising" : "falling"; act = (pol == "rise") ? "1" : "0"
    # ---- function, sense and edge
    check("Q_N function", L(C("pin(Q_N)/function")) == "IQN", "function \"" LIB[C("pin(Q_N)/function")] "\" (inverting: Q_N rose after the capture of 0)")
    ffk = ""; for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/ff\\([^)]*\\)/next_state$")) ffk = k
    if (ffk == "") miss = miss " ff"
    else {
      g = ffk; sub(/\/next_state$/, "", g)
      check("ff", LIB[g "/next_state"] == "D" && LIB[g "/clocked_on"] == (pol == "rise" ? "CLK" : "!CLK") && g ~ /ff\(IQ,IQN\)$/, "ff " g ": next_state " LIB[g "/next_state"] ", clocked_on " LIB[g "/clocked_on"] " (the simulated capture is on the " ce " CLK edge: clocked_on \"" (pol == "rise" ? "CLK" : "!CLK") "\")")
    }
    check("CLK clock", LIB[C("pin(CLK)/clock")] == "true", "clock : " LIB[C("pin(CLK)/clock")])
    s = S("arc2.cell_rise.bd"); s2 = S("arc2.cell_fall.bd")
    if (q != "" && s != "" && s2 != "") {
      check("Q_N timing_type", LIB[q "/timing_type"] == ce "_edge", "timing_type " LIB[q "/timing_type"] " (Q_N moved " s " and " s2 " ns after the " ce " CLK edge: " ce "_edge)")
      check("Q_N timing_sense", LIB[q "/timing_sense"] == "non_unate", "timing_sense " LIB[q "/timing_sense"] " (a " ce " CLK edge made Q_N rise and fall: non_unate)")
      check("Q_N related_pin", LIB[q "/related_pin"] == "CLK", "related_pin " LIB[q "/related_pin"])
    }
    # ---- setup and hold at the constraint points ([3][2]; [1][1], names with c2_)
    for (kk = 1; kk <= 2; kk++) {
      kind = (kk == 1) ? "setup" : "hold"
      g = tg_by_type("D", "^" kind, kind)
      if (g == "") continue
      check("D " kind " timing_type", LIB[g "/timing_type"] == kind "_" ce, "timing_type " LIB[g "/timing_type"] " (the capture is on the " ce " CLK edge: " kind "_" ce ")")
      check("D " kind " related_pin", LIB[g "/related_pin"] == "CLK", "related_pin " LIB[g "/related_pin"])
      for (cp = 1; cp <= 2; cp++) {
        pre = (cp == 1) ? "" : "c2_"
        # [3][2] is always compared; [1][1] where the simulation has it (part cons2)
        if (cp == 2 && !has(pre "con.i")) continue
        for (d = 1; d <= 2; d++) {
          dir = (d == 1) ? "rise" : "fall"
          c = pre kind "_" dir
          t = tab(g, dir "_constraint"); if (t == "") continue
          i = S(pre "con.i"); j = S(pre "con.j"); if (i == "" || j == "") continue
          pt = "[" i "][" j "]"
          idxok(t, 1, i, S(pre "con.sd"), kind "_" dir pt); idxok(t, 2, j, S(pre "con.sc"), kind "_" dir pt)
          v = L(t "/values" pt); if (v == "") continue
          if (!has(c ".at")) { miss = miss " sim:" c; continue }
          if (!refok(c "_ref", kind " " dir "_constraint" pt)) continue
          ref = SIM[c "_ref.delay"]
          if (abs(SIM[c ".at"] - v) > 1e-9) { miss = miss " sim:" c "(simulated at " SIM[c ".at"] ", Liberty " v ")"; continue }
          ps = passes(c "_safe", ref); pu = passes(c "_unsafe", ref)
          if (ps < 0 || pu < 0) continue
          mg = SIM[c ".margin"]
          check(kind " " dir "_constraint" pt, ps == 1 && pu == 0, sprintf("Liberty %s ns (D slew %s ns, CLK slew %s ns; reference delay %.4g ns): %s ns on the safe side %s (%s), %s ns on the other side %s (%s)", v, SIM[pre "con.sd"], SIM[pre "con.sc"], ref, mg, ps ? "captures" : "does not capture", pdesc(c "_safe", ref), mg, pu ? "still captures" : "fails", pdesc(c "_unsafe", ref)))
        }
      }
    }
    # ---- min_pulse_width at its table points
    g = tg_by_type("CLK", "^min_pulse_width$", "min_pulse_width")
    if (g != "") {
      check("CLK min_pulse_width related_pin", LIB[g "/related_pin"] == "CLK", "related_pin " LIB[g "/related_pin"])
      for (x = 1; x <= 7; x++) if (has("mpw" x ".slew")) {
        for (hl = 1; hl <= 2; hl++) {
          c = (hl == 1) ? "high" : "low"; w = (hl == 1) ? "rise_constraint" : "fall_constraint"
          t = tab(g, w); if (t == "") continue
          idxok(t, 1, x, S("mpw" x ".slew"), "min_pulse_width " w "[" x "]")
          v = L(t "/values[1][" x "]"); if (v == "") continue
          if (abs(S("mpw" x "." c ".at") - v) > 1e-9) { miss = miss " sim:mpw" x "." c "(simulated at " SIM["mpw" x "." c ".at"] ", Liberty " v ")"; continue }
          fl = S("mpw" x "." c ".floor"); mg = S("mpw" x "." c ".margin")
          name = "min_pulse_width " w "[" x "] (" c " pulse, CLK slew " SIM["mpw" x ".slew"] " ns)"
          atfloor = abs(v - fl) <= 1e-3 * fl
          # a value within a margin of the triangular pulse: no narrower pulse to simulate
          nonarrow = !atfloor && v - mg < fl
          if (!atfloor && v < fl) { check(name, 0, sprintf("Liberty %s ns is narrower than the triangular pulse %.6g ns", v, fl)); continue }
          okall = 1; msg = ""; nfail = 0
          for (cap = 0; cap <= 1; cap++) {
            base = "mpw" x "." c cap
            if (!refok(base ".ref", name " capture of " cap)) { okall = -1; continue }
            ref = SIM[base ".ref.delay"]
            ps = passes(base ".safe", ref)
            pu = nonarrow ? 0 : passes(base (atfloor ? ".tri" : ".unsafe"), ref)
            if (ps < 0 || pu < 0) { okall = -1; continue }
            if (ps != 1 || (atfloor && pu != 1)) okall = 0
            if (pu == 0) nfail++
            msg = msg sprintf("; capture of %d: %s ns wider %s (%s)", cap, mg, ps ? "captures" : "fails", pdesc(base ".safe", ref))
            if (!nonarrow) msg = msg sprintf(", %s %s (%s)", atfloor ? "the triangular pulse" : mg " ns narrower", pu ? "captures" : "fails", pdesc(base (atfloor ? ".tri" : ".unsafe"), ref))
          }
          if (okall < 0) continue
          # narrower than the least width, at least one of the two values is lost
          if (!atfloor && !nonarrow && nfail == 0) okall = 0
          if (nonarrow) msg = msg sprintf("; within a margin of the triangular pulse %.6g ns: no narrower pulse simulated", fl)
          check(name, okall == 1, sprintf("Liberty %s ns%s%s", v, atfloor ? " (the triangular pulse)" : "", msg))
        }
      }
    }
    # ---- pin capacitance at the input transition: the greatest and least state
    split("ckr ckf dr df", EV, " ")
    for (e = 1; e <= 4; e++) {
      pin = (e <= 2) ? "CLK" : "D"; rf = (e % 2) ? "rise" : "fall"
      hi[e] = -1e9; lo[e] = 1e9
      for (st = 0; st <= 3; st++) { b = sprintf("%d%d", int(st / 2), st % 2); x = S("pinsc.c_" EV[e] "." b); if (x != "") { hi[e] = mx(hi[e], x); lo[e] = mn(lo[e], x) } }
      P = C("pin(" pin ")/")
      cmp(pin " " rf "_capacitance", L(P rf "_capacitance"), hi[e], 0.05, 0)
      cmp(pin " " rf "_capacitance_range least", L(P rf "_capacitance_range[1]"), lo[e], 0.05, 0)
      cmp(pin " " rf "_capacitance_range greatest", L(P rf "_capacitance_range[2]"), hi[e], 0.05, 0)
      if (e % 2 == 0) cmp(pin " capacitance", L(P "capacitance"), mx(hi[e - 1], hi[e]), 0.05, 0)
    }
    # ---- leakage: each state (the settling rule of the Liberty header on the independent
    # doubling windows) and cell_leakage_power (the mean of the states), within 20 %; the
    # states that do not settle, beside those the characteriser's results file names
    ls = 0; ln = 0; un = ""
    for (st = 0; st <= 7; st++) {
      b = sprintf("%d%d%d", int(st / 4), int(st / 2) % 2, st % 2)
      w = (substr(b, 1, 1) == "1" ? "CLK" : "!CLK") "&" (substr(b, 2, 1) == "1" ? "D" : "!D") "&" (substr(b, 3, 1) == "1" ? "Q_N" : "!Q_N")
      if (!has("leak." b) || !has("leakset." b) || !has("leaknr." b)) { miss = miss " sim:leak." b; continue }
      if (SIM["leaknr." b] + 0 < 1 || !isnum(SIM["leak." b])) { check("leakage when \"" w "\" held", 0, "independent simulation: Q_N wrong at the end of the first window (" SIM["leakwrong." b] "): no leakage value"); continue }
      x = SIM["leak." b] + 0
      ln++; ls += x
      if (SIM["leakset." b] != 1) un = un (un == "" ? "" : " ") b
      hit = ""; nh = 0
      for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/leakage_power#[0-9]+/when$") && normwhen(LIB[k]) == normwhen(w)) { hit = k; nh++ }
      if (nh != 1) { miss = miss " leakage_power:when=\"" w "\"(" nh ")"; continue }
      sub(/\/when$/, "", hit)
      cmp("leakage when \"" w "\"", L(hit "/value"), x, 0.20, 0, sprintf("window %s ns, %s; Q_N right to %s ns%s; window means (pW) %s", SIM["leakwin." b], SIM["leakset." b] == 1 ? "settled" : "unsettled (the least mean)", 10 * 2 ^ SIM["leaknr." b], SIM["leakwrong." b] == "none" ? "" : ", wrong at " SIM["leakwrong." b], SIM["leakw." b]))
    }
    if (ln == 8) cmp("cell_leakage_power", L(C("cell_leakage_power")), ls / ln, 0.20, 0)
    # (reported, not judged: a state near the 5 % settling limit may fall on either side)
    if (res == "") printf "  info leakage unsettled states (CLK D Q_N): independent {%s}; no results file of the characteriser given\n", un
    else printf "  info leakage unsettled states (CLK D Q_N): independent {%s}; characteriser results file {%s}: %s\n", un, resun, (setnorm(un) == setnorm(resun)) ? "agree" : "differ"
    # the leakage taken off the energies: the Liberty's cell_leakage_power (a timing tool
    # adds it x time, so internal energy and leakage add up to the supply energy; the
    # leakage itself is compared above), pJ per ns
    pl = L(C("cell_leakage_power")); if (pl != "") pl = pl * 1e-9
    # ---- internal power of the output arc: the worst over the histories
    g = ""; n2 = 0
    for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/pin\\(Q_N\\)/internal_power#[0-9]+/related_pin$") && LIB[k] == "CLK") { g = k; n2++ }
    if (n2 != 1) miss = miss " internal_power:Q_N/related_pin=CLK(" n2 ")"
    else if (pl != "") {
      sub(/\/related_pin$/, "", g)
      for (a = 1; a <= 4; a++) {
        i = S("arc" a ".i"); j = S("arc" a ".j"); ld = S("arc" a ".load"); sl = S("arc" a ".slew")
        pt = "[" i "][" j "]"
        for (d = 1; d <= 2; d++) {
          dir = (d == 1) ? "rise" : "fall"
          t = tab(g, dir "_power"); if (t == "") continue
          idxok(t, 1, i, sl, dir "_power" pt); idxok(t, 2, j, ld, dir "_power" pt)
          worst = ""; nv = 0
          for (h = 1; h <= 4; h++) {
            if (!histok(a, substr(H[h], 1, 1))) continue
            nv++
            e = S("arc" a ".e_" dir "." H[h]) - pl * S("arc" a ".w_" dir "." H[h]) - (d == 1 ? ld * vdd * vdd : 0)
            if (worst == "" || e > worst) { worst = e; wh = H[h] }
          }
          if (nv == 0) continue
          cmp("Q_N " dir "_power" pt, L(t "/values" pt), worst, 0.10, 0.0002, "CLK slew " sl " ns, load " ld " pF, worst of " nv " data histories (" wh ")" hnote(a))
        }
      }
    }
    # ---- input pins: every internal_power group names one state of its pin (CLK: D and
    # Q_N at the edge; D: Q_N), none is without "when" (OpenSTA 3.1.0 adds such a group to
    # the state groups of the pin, weight 1: the pin's energy counted twice), and no state
    # has two groups
    split("D&Q_N D&!Q_N !D&Q_N !D&!Q_N", WC, " "); split("Q_N !Q_N", WD, " ")
    for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/pin\\([^)]*\\)/direction$") && LIB[k] == "input") {
      pin = k; sub(/^.*\/pin\(/, "", pin); sub(/\)\/direction$/, "", pin)
      delete G; ng = 0; bad_ = ""; delete SEEN
      for (k2 in LIB) if (index(k2, C("pin(" pin ")/internal_power#")) == 1) {
        g = k2; sub(/^.*\/internal_power#/, "", g); sub(/\/.*$/, "", g)
        if (g in G) continue
        G[g] = 1; ng++
        gk = C("pin(" pin ")/internal_power#" g)
        if (!((gk "/when") in LIB)) { check(pin " internal_power without when", 0, "internal_power#" g " of pin " pin " has no \"when\" (OpenSTA 3.1.0 adds it to the state groups: the energy counted twice)"); continue }
        wn = normwhen(LIB[gk "/when"]); okw = 0
        if (pin == "CLK") { for (i = 1; i <= 4; i++) if (wn == normwhen(WC[i])) okw = 1 }
        else if (pin == "D") { for (i = 1; i <= 2; i++) if (wn == normwhen(WD[i])) okw = 1 }
        if (!okw) bad_ = bad_ " \"" LIB[gk "/when"] "\""
        if (wn in SEEN) bad_ = bad_ " \"" LIB[gk "/when"] "\" (twice)"
        SEEN[wn] = 1
      }
      if (pin == "CLK" || pin == "D") check(pin " internal_power states", bad_ == "", ng " groups" (bad_ == "" ? ", each on one state of " (pin == "CLK" ? "D and Q_N" : "Q_N") : "; not a state of the pin:" bad_))
    }
    # ---- CLK pin energy by state (D, Q_N) at the edge; D pin energy by Q_N for a D change
    # in the phase after the capturing edge (CLK high for a rising-edge capture, low for a
    # falling-edge one)
    if (pl != "") for (x = 1; x <= 7; x++) if (has("pins" x ".slew")) {
      for (pp = 1; pp <= 2; pp++) {
        pin = (pp == 1) ? "CLK" : "D"
        for (d = 1; d <= 2; d++) {
          dir = (d == 1) ? "rise" : "fall"
          ev = (pp == 1 ? "ck" : "d") substr(dir, 1, 1)
          for (st = 0; st <= (pp == 1 ? 3 : 1); st++) {
            if (pp == 1) {
              b = sprintf("%d%d", int(st / 2), st % 2)
              w = (substr(b, 1, 1) == "1" ? "D" : "!D") "&" (substr(b, 2, 1) == "1" ? "Q_N" : "!Q_N")
            } else { b = act (1 - st); w = (st == 0 ? "Q_N" : "!Q_N") }
            # a capturing CLK edge that changes Q_N (D equal to Q_N) is in the output arc: 0 here
            if (pp == 1 && d == (pol == "rise" ? 1 : 2) && substr(b, 1, 1) == substr(b, 2, 1)) e = 0
            else e = S("pins" x ".e_" ev "." b) - pl * S("pins" x ".w_" ev "." b)
            gg = ipg(pin, w); if (gg == "") continue
            t = tab(gg, dir "_power"); if (t == "") continue
            # a scalar table (no index) holds one value for every slew
            if (t ~ /\(scalar\)$/ && !((t "/index_1[1]") in LIB)) vk = t "/values[1][1]"
            else { idxok(t, 1, x, S("pins" x ".slew"), pin " " dir "_power when \"" w "\""); vk = t "/values[1][" x "]" }
            cmp(pin " " dir "_power[" x "] when \"" w "\"", L(vk), e, 0.10, 0.0002, "slew " SIM["pins" x ".slew"] " ns" (pp == 2 ? ", D " (d == 1 ? "rising" : "falling") " with CLK " (act == "1" ? "high" : "low") : ""))
          }
        }
      }
    }
    # ---- CLK max_transition: not above the greatest slew index; captures right at the
    # value; when below that index, 1.1 x the value fails (it is then the slew limit)
    mt = L(C("pin(CLK)/max_transition")); sm = S("slew.smax")
    if (mt != "" && sm != "") {
      if (abs(S("slew.at") - mt) > 1e-9) miss = miss " sim:slew(simulated at " SIM["slew.at"] ", Liberty " mt ")"
      else {
        check("CLK max_transition cap", mt <= sm * (1 + 1e-6), "Liberty " mt " ns, greatest slew index of the delay table " sm " ns")
        lg = S("slew.long") + 0
        check("CLK max_transition capture", S("slew.at.pass") == 1, "captures at a CLK slew of " mt " ns with D changing in either phase, phases flat 2 ns: " (SIM["slew.at.pass"] == 1 ? "all right" : "fail (" SIM["slew.at.why"] ")"))
        if (lg > 0) check("CLK max_transition capture, long phases", S("slew.atl.pass") == 1, "captures at a CLK slew of " mt " ns with D changing in either phase, phases of " lg " ns: " (SIM["slew.atl.pass"] == 1 ? "all right" : "fail (" SIM["slew.atl.why"] ")"))
        if (mt < sm * (1 - 1e-6)) {
          ov = (S("slew.over.pass") == 0) || (lg > 0 && S("slew.overl.pass") == 0)
          check("CLK max_transition limit", ov, "Liberty " mt " ns is below the greatest slew index, so it is the slew limit: at " SIM["slew.over"] " ns (10 % above) captures " (SIM["slew.over.pass"] == 1 ? "are still all right" : "fail (" SIM["slew.over.why"] ")") " with phases flat 2 ns" (lg > 0 ? ", " (SIM["slew.overl.pass"] == 1 ? "are still all right" : "fail (" SIM["slew.overl.why"] ")") " with phases of " lg " ns" : ""))
        }
      }
    }
    # ---- D max_transition: the greatest index of the constraint and power tables;
    # captures right at the value
    mt = L(C("pin(D)/max_transition"))
    if (mt != "") {
      gi = 0
      for (k in LIB) if (k ~ ("^cell\\(" cell "\\)/pin\\(D\\)/(timing|internal_power)#[0-9]+/[a-z_]+\\([^)]*\\)/index_1\\[[0-9]+\\]$") && LK[k] != "bad" && LIB[k] + 0 > gi) gi = LIB[k] + 0
      if (gi == 0) miss = miss " D table indices"
      else check("D max_transition index", abs(mt - gi) <= 1e-3 * gi, "Liberty " mt " ns, greatest D slew index of the constraint and power tables " gi " ns")
      if (abs(S("dslew.at") - mt) > 1e-9) miss = miss " sim:dslew(simulated at " SIM["dslew.at"] ", Liberty " mt ")"
      else check("D max_transition capture", S("dslew.at.pass") == 1, "captures at a D slew of " mt " ns with D changing in either phase (10 ns clock): " (SIM["dslew.at.pass"] == 1 ? "all right" : "fail (" SIM["dslew.at.why"] ")"))
    }
  }
  if (miss != "") { printf "%s FAIL %s: missing:%s\n", tag, cell, miss; exit 1 }
  if (n == 0) { printf "%s FAIL %s: nothing compared\n", tag, cell; exit 1 }
  if (bad) { printf "%s FAIL %s: %d of %d comparisons out of limit\n", tag, cell, bad, n; exit 1 }
  printf "%s PASS %s: %d comparisons within their limits\n", tag, cell, n
}
