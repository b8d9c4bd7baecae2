#!/usr/bin/env bash
# C6 (the DITAP specification, §10), "OpenSTA reads every Liberty file": the verdict of
# block/libread_verdict.tcl on the logs of `make block-build` (build/block/libread: per
# corner of §2, OpenSTA reads the kit's Liberty and then the DITAP Liberty of the same
# corner, with no message, and finds every DITAP cell in it) must be PASS.
# Then block/libread.tcl is run again on copies of the DITAP Liberty files, each copy with
# one corner damaged while the other two are left as they are; the damaged corner must fail
# and the other two pass: ss cut in half (a syntax error), ff with a port direction OpenSTA
# does not know (a warning), tt with the cell renamed (cell missing), ss file removed.
# And the verdict must fail on a log with a warning line, on a cut-short, empty or missing
# log, and on a log naming another corner.
# reads: build/block/libread.rc
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/50_block_libread}
mkdir -p "$D"
V="tclsh $TOP/block/libread_verdict.tcl"
L=build/block/libread
LIBDIR=${BLOCK_LIBDIR:-$TOP/views/lib}
KITDIR=$PDK_ROOT/ihp-sg13g2
CELLS=$(for f in cells/*/*.tcl; do basename "$(dirname "$f")"; done | sort -u | tr '\n' ' ')
CELLS=${CELLS% }
fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }
. "$TOP/tests/cases/block/lib.sh"
[ -n "$CELLS" ] || { echo "FAIL: no DITAP cell found under cells/"; exit 1; }
first_cell=${CELLS%% *}

# expect NAME pass|fail DIR [REGEX ...]: verdict on DIR/{tt,ss,ff}.log
expect() {
  local name=$1 want=$2 dir=$3; shift 3
  $V "$CELLS" tt="$dir/tt.log" ss="$dir/ss.log" ff="$dir/ff.log" > "$D/$name.out" 2>&1
  judge LIBERTY "$name" "$want" $? "$@"
}

# ---- the real run -------------------------------------------------------------------------
expect real pass "$L" '^corner tt : PASS$' '^corner ss : PASS$' '^corner ff : PASS$'
cat "$D/real.out"

# ---- OpenSTA on damaged copies of the DITAP Liberty files ---------------------------------
libread() {   # $1 case folder (its lib/ holds the copies): one log per corner
  for c in tt ss ff; do
    DITAP_TOP=$TOP DITAP_CELLS="$CELLS" DITAP_LIBDIR="$D/$1/lib" KITDIR=$KITDIR DITAP_CORNER=$c \
      timeout 300 sta -no_init -no_splash -exit "$TOP/block/libread.tcl" > "$D/$1/$c.log" 2>&1 < /dev/null
  done
}
copy_libs() { rm -rf "$D/$1" && mkdir -p "$D/$1/lib" && cp "$LIBDIR"/ditap_*.lib "$D/$1/lib/"; }
S=ditap_slow_1p08V_125C.lib; F=ditap_fast_1p32V_m40C.lib; T=ditap_typ_1p20V_25C.lib
if [ -s "$LIBDIR/$S" ] && [ -s "$LIBDIR/$F" ] && [ -s "$LIBDIR/$T" ]; then
  copy_libs undamaged; libread undamaged
  expect undamaged pass "$D/undamaged"

  copy_libs ss_cut
  n=$(wc -l < "$D/ss_cut/lib/$S"); head -n $((n / 2)) "$LIBDIR/$S" > "$D/ss_cut/lib/$S"; libread ss_cut
  expect ss_cut fail "$D/ss_cut" '^corner tt : PASS$' '^corner ss : FAIL$' '^corner ff : PASS$' \
    "^FAIL ss: message while reading .*$S: '(Error|Warning)"

  copy_libs ff_warning
  sed -i -E '0,/direction *: *"?input"? *;/s//direction : inputx;/' "$D/ff_warning/lib/$F"
  cmp -s "$LIBDIR/$F" "$D/ff_warning/lib/$F" && bad "ff_warning: no input pin direction found to change"
  libread ff_warning
  expect ff_warning fail "$D/ff_warning" '^corner tt : PASS$' '^corner ss : PASS$' '^corner ff : FAIL$' \
    "^FAIL ff: message while reading .*$F: 'Warning"

  copy_libs tt_nocell
  sed -i -E "s/cell *\\( *\"?$first_cell\"? *\\)/cell (${first_cell}_renamed)/" "$D/tt_nocell/lib/$T"
  cmp -s "$LIBDIR/$T" "$D/tt_nocell/lib/$T" && bad "tt_nocell: no cell group of $first_cell found to rename"
  libread tt_nocell
  expect tt_nocell fail "$D/tt_nocell" '^corner tt : FAIL$' '^corner ss : PASS$' '^corner ff : PASS$' \
    "^FAIL tt: cell $first_cell missing from"

  copy_libs ss_gone; rm -f "$D/ss_gone/lib/$S"; libread ss_gone
  expect ss_gone fail "$D/ss_gone" '^corner ss : FAIL$' '^corner tt : PASS$' "^FAIL ss: message while reading .*cannot read file"
else
  bad "DITAP Liberty files missing in $LIBDIR"
fi

# ---- planted logs -------------------------------------------------------------------------
if [ -s "$L/tt.log" ] && [ -s "$L/ss.log" ] && [ -s "$L/ff.log" ]; then
  cp_logs() { rm -rf "$D/$1" && mkdir -p "$D/$1" && cp "$L"/{tt,ss,ff}.log "$D/$1/"; }
  cp_logs log_warning
  sed -i 's/^== cells$/Warning: ditap_typ_1p20V_25C.lib line 40, timing group from output port.\n== cells/' "$D/log_warning/tt.log"
  expect log_warning fail "$D/log_warning" '^corner tt : FAIL$' '^corner ss : PASS$' "^FAIL tt: message while reading"
  cp_logs log_cut; sed -i '/^== end$/d' "$D/log_cut/ff.log"
  expect log_cut fail "$D/log_cut" "^FAIL ff: log cut short"
  cp_logs log_empty; : > "$D/log_empty/ss.log"
  expect log_empty fail "$D/log_empty" "^FAIL ss: first line"
  cp_logs log_missing; rm -f "$D/log_missing/tt.log"
  expect log_missing fail "$D/log_missing" "^FAIL tt: cannot read log"
  cp_logs log_corner; cp "$D/log_corner/tt.log" "$D/log_corner/ff.log"
  expect log_corner fail "$D/log_corner" "^FAIL ff: first line '== ditap_libread corner tt'"
else
  bad "no Liberty read logs in $L (make block-build)"
fi

echo "$fails failure(s)"
[ "$fails" -eq 0 ]
