# DITAP check code (independent of the Liberty writer): flatten a Liberty file into one line
# per figure, for the Liberty checks (C8, C9, D6):
#   KIND <TAB> KEY <TAB> VALUE <TAB> LINE <TAB> K
# KIND: time (a figure in time units: delay, transition and constraint tables, the slew
#       axes of tables and templates, max_transition), num (another number), str (a word
#       or string), bad (a token in a number's place that is not a number).
# KEY:  the group path and attribute, e.g.
#       library(x)/cell(dfpt_tspc_1)/pin(Q_N)/timing#1/cell_rise/values[2][3]
#       (groups without a name are numbered per parent: timing#1, internal_power#2 ...).
# LINE, K: the source line and the number's place on that line (for planting test copies).
# Exit status 2 when the file cannot be read or its braces do not balance.
#   awk -f libflat.awk FILE
function trim(s) { sub(/^[ \t]+/, "", s); sub(/[ \t]+$/, "", s); return s }
function isnum(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function path(   i, p) { p = ""; for (i = 1; i <= depth; i++) p = p (i > 1 ? "/" : "") g[i]; return p }
function timegroup(   i) {
  for (i = depth; i >= 1; i--) {
    if (g[i] ~ /^(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint)(\(|$)/) return g[i]
  }
  return ""
}
function tmplkind(   i) {
  # template groups: delay and constraint templates have slew axes on index_1 (and on
  # index_2 for constraints); power templates have input_transition_time on index_1
  for (i = depth; i >= 1; i--) if (g[i] ~ /^(lu_table_template|power_lut_template)/) return g[i]
  return ""
}
function emit(kind, key, val, k) { printf "%s\t%s\t%s\t%d\t%d\n", kind, key, val, srcline, k }
function numlist(key, s, cls,   n, a, i, v) {
  n = split(s, a, ",")
  for (i = 1; i <= n; i++) {
    v = trim(a[i])
    if (isnum(v)) emit(cls, key "[" i "]", v + 0, i); else emit("bad", key "[" i "]", v, i)
  }
  return n
}
function axis_class(name, grp,   t) {
  # index_1 of every table here is a slew; index_2 is a slew in constraint tables (a
  # template or table whose name says constraint, in any case, or whose template's
  # variable_2 is a transition), else a load
  if (name == "index_1") return "time"
  if (name != "index_2") return "num"
  if (tolower(grp) ~ /constraint/ || tolower(tmpl[path()]) ~ /constraint/) return "time"
  t = (path() in tmpl) ? tmpl[path()] : grp
  sub(/^[^(]*\(/, "", t); sub(/\)$/, "", t)
  if (var2[t] ~ /transition/) return "time"
  return "num"
}
BEGIN { depth = 0; incomment = 0; buf = ""; ok = 1 }
{
  line = $0
  # comments /* ... */ (possibly over several lines)
  if (incomment) { if (line ~ /\*\//) { sub(/^.*\*\//, "", line); incomment = 0 } else next }
  while (line ~ /\/\*/) {
    if (line ~ /\/\*.*\*\//) { sub(/\/\*[^*]*\*+([^\/*][^*]*\*+)*\//, "", line) }
    else { sub(/\/\*.*$/, "", line); incomment = 1 }
  }
  if (buf == "") startline = NR
  # continuation lines end with a backslash
  if (line ~ /\\[ \t]*$/) { sub(/\\[ \t]*$/, "", line); buf = buf line " "; next }
  line = buf line; buf = ""
  srcline = startline
  s = trim(line)
  if (s == "") next
  if (s ~ /^\}/) { if (depth == 0) { print "unbalanced } at line " NR > "/dev/stderr"; exit 2 }; depth--; next }
  # group opening: name ( args ) {
  if (s ~ /^[A-Za-z_][A-Za-z0-9_]*[ \t]*\([^)]*\)[ \t]*\{$/) {
    name = s; sub(/[ \t]*\(.*$/, "", name)
    arg = s; sub(/^[^(]*\(/, "", arg); sub(/\)[ \t]*\{$/, "", arg); arg = trim(arg); gsub(/"/, "", arg)
    p = path()
    if (arg == "") { cnt[p "/" name]++; label = name "#" cnt[p "/" name] }
    else label = name "(" arg ")"
    depth++; g[depth] = label
    if (name == "lu_table_template" || name == "power_lut_template") tmpl[path()] = arg
    next
  }
  # simple attribute: name : value ;
  if (s ~ /^[A-Za-z_][A-Za-z0-9_]*[ \t]*:/) {
    name = s; sub(/[ \t]*:.*$/, "", name)
    val = s; sub(/^[^:]*:[ \t]*/, "", val); sub(/[ \t]*;[ \t]*$/, "", val); val = trim(val)
    key = path() "/" name
    if (name == "variable_2" && (path() in tmpl)) var2[tmpl[path()]] = val
    if (val ~ /^"/) { gsub(/"/, "", val); emit("str", key, val, 1); next }
    if (isnum(val)) { emit(name == "max_transition" ? "time" : "num", key, val + 0, 1); next }
    if (val ~ /^[-+]?[0-9.]/) { emit("bad", key, val, 1); next }
    emit("str", key, val, 1); next
  }
  # complex attribute: name ( args ) ;
  if (s ~ /^[A-Za-z_][A-Za-z0-9_]*[ \t]*\(.*\)[ \t]*;$/) {
    name = s; sub(/[ \t]*\(.*$/, "", name)
    arg = s; sub(/^[^(]*\(/, "", arg); sub(/\)[ \t]*;$/, "", arg)
    key = path() "/" name
    tg = timegroup()
    if (name == "values") {
      # one quoted string per row: "a, b, c", "d, e, f"
      # (the writer puts each row on its own line after "values ( \": row r is on
      # line start+r when the table spans lines)
      n = split(arg, rows, /"[ \t]*,[ \t]*"/)
      for (r = 1; r <= n; r++) {
        row = rows[r]; gsub(/"/, "", row)
        cls = (tg != "") ? "time" : "num"
        srcline = (NR > startline) ? startline + r : startline
        m = split(row, a, ",")
        for (i = 1; i <= m; i++) {
          v = trim(a[i])
          if (isnum(v)) emit(cls, key "[" r "][" i "]", v + 0, i); else emit("bad", key "[" r "][" i "]", v, i)
        }
      }
      next
    }
    if (name ~ /^index_[0-9]$/) {
      gsub(/"/, "", arg)
      numlist(key, arg, axis_class(name, tg))
      next
    }
    if (arg ~ /"/) { gsub(/"/, "", arg); emit("str", key, trim(arg), 1); next }
    # other complex attributes: numbers (capacitance ranges) or words (units)
    n = split(arg, a, ",")
    allnum = 1
    for (i = 1; i <= n; i++) if (!isnum(trim(a[i]))) allnum = 0
    if (allnum) numlist(key, arg, "num")
    else emit("str", key, trim(arg), 1)
    next
  }
  emit("bad", path() "/line" NR, s, 1)
}
END {
  if (depth != 0) { print "unbalanced braces: depth " depth " at the end" > "/dev/stderr"; exit 2 }
  if (NR == 0) { print "empty file" > "/dev/stderr"; exit 2 }
}
