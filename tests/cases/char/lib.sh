# Shell helpers for the characterisation tests (tests/t/30_char_*.sh). Test code, not
# product code: it makes planted copies of Liberty and Verilog files under TEST_DIR.
# Source it after setting TOP and TEST_DIR.

fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }
ok()  { echo "ok: $*"; }
finish() {
  if [ "$fails" -gt 0 ]; then echo "$1: $fails failure(s)"; exit 1; fi
  echo "$1: all checks passed"; exit 0
}

FLAT="$TOP/char/check/libflat.awk"
PLANT="$TOP/tests/cases/char/plant.awk"
CORNER_LIBS="ditap_typ_1p20V_25C.lib ditap_slow_1p08V_125C.lib ditap_fast_1p32V_m40C.lib"
SPEC=${SPEC:-${DITAP_SPEC:-$TOP/../shared/spec/ditap-specification.md}}

# libval FILE KEYSUFFIX: the value of the one figure whose key ends with KEYSUFFIX
libval() {
  awk -f "$FLAT" "$1" | awk -F'\t' -v k="$2" '
    { n = length($2); m = length(k); if (n >= m && substr($2, n - m + 1) == k) { hits++; v = $3 } }
    END { if (hits != 1) { print "libval: " hits " keys end with " k > "/dev/stderr"; exit 1 }; print v }'
}

# plant IN OUT KEYSUFFIX MODE AMOUNT: copy IN to OUT with the figure KEYSUFFIX changed:
# MODE mul (value * AMOUNT), add (value + AMOUNT) or set (AMOUNT). Returns non-zero when
# the figure is not found once.
plant() {
  local in=$1 out=$2 key=$3 mode=$4 amt=$5 row new
  row=$(awk -f "$FLAT" "$in" | awk -F'\t' -v k="$key" '
    { n = length($2); m = length(k); if (n >= m && substr($2, n - m + 1) == k) { hits++; r = $3 "\t" $4 "\t" $5 } }
    END { if (hits != 1) exit 1; print r }') || { echo "plant: $key not found once in $in" >&2; return 1; }
  local val line k
  IFS=$'\t' read -r val line k <<< "$row"
  case $mode in
    mul) new=$(awk -v v="$val" -v a="$amt" 'BEGIN { printf "%.9g", v * a }');;
    add) new=$(awk -v v="$val" -v a="$amt" 'BEGIN { printf "%.9g", v + a }');;
    set) new=$amt;;
    *) echo "plant: mode $mode" >&2; return 1;;
  esac
  awk -v L="$line" -v K="$k" -v OLD="$val" -v NEW="$new" -f "$PLANT" "$in" > "$out.tmp" || { rm -f "$out.tmp"; return 1; }
  mv "$out.tmp" "$out"
}

# swap IN OUT KEY1 KEY2: copy IN to OUT with the two figures exchanged
swap() {
  local a b
  a=$(libval "$1" "$3") && b=$(libval "$1" "$4") || return 1
  plant "$1" "$2.swap1" "$3" set "$b" && plant "$2.swap1" "$2" "$4" set "$a"
  local rc=$?; rm -f "$2.swap1"; return $rc
}

# expect WANT LABEL CMD...: run CMD (output to TEST_DIR/LABEL.out); WANT pass|fail is the
# exit status wanted (0 or non-zero), and its verdict line is shown
expect() {
  local want=$1 label=$2; shift 2
  local log="$TEST_DIR/$label.out" rc
  "$@" > "$log" 2>&1; rc=$?
  local last; last=$(grep -E '^(C8|C9|C10|ENTRIES) (PASS|FAIL)' "$log" | tail -n 1)
  [ -n "$last" ] || last=$(tail -n 1 "$log")
  if [ "$want" = pass ]; then
    if [ $rc -eq 0 ]; then ok "$label: passes: $last"; else bad "$label: expected to pass, exit $rc: $last"; fi
  else
    if [ $rc -ne 0 ] && [[ "$last" == *FAIL* ]]; then ok "$label: fails: $last"
    else bad "$label: expected a FAIL verdict, exit $rc: $last"; fi
  fi
}

# indep_run NAME WHAT: the independent simulation (char/check/indep.sh, WHAT = arcs or all)
# of dfpt_tspc_1's extracted netlist at tt against the committed typical Liberty file.
# Sets CELL, NET, L and SIM; a missing input or a failed simulation ends the test as failed.
indep_run() {
  CELL=dfpt_tspc_1
  NET=build/$CELL/$CELL.pex.spice
  L=views/lib/ditap_typ_1p20V_25C.lib
  local f
  for f in "$NET" "$L" "$SPEC"; do [ -f "$f" ] || bad "missing $f"; done
  [ "$fails" -eq 0 ] || finish "$1"
  if ! bash char/check/indep.sh "$NET" $CELL tt "$L" "$SPEC" "$TEST_DIR/sim" "$2" > "$TEST_DIR/sim.out" 2>&1; then
    bad "independent simulation failed: $(tail -n 2 "$TEST_DIR/sim.out" | tr '\n' ' ')"; finish "$1"
  fi
  SIM=$TEST_DIR/sim/sim.txt
}
