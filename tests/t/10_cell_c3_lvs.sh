#!/usr/bin/env bash
# Check C3 of the DITAP specification, section 10: LVS with the kit's KLayout deck
# (run_lvs.py --run_mode=deep) of each cell against its CDL source, and in context: a parent
# that instantiates the cell by position in its Verilog model's port order (signoff/lvs_ctx.py),
# so that the order of the ports of the .SUBCKT line is compared too. Verdict: match.
# Cases, per cell: the cell PASS; the context PASS. The verdict parser, on copies of the real
# run: the verdict line removed FAIL; a "Netlists don't match" line FAIL; a pin missing from
# the extracted top subcircuit FAIL; an inner node added as a pin of the extracted top
# subcircuit FAIL (the kit's LVS makes a pin of every Metal1 text, so an inner node's name
# on the pin text layer shows this way); the log removed FAIL. lvs_ctx.py without a Verilog
# model FAIL; lvs.sh on a GDS that does not exist FAIL. (Damaged designs: faults D2, D3, D4,
# D7 and D8 in tests/t/90_fault_*.sh.) Each FAIL case counts only when its verdict names the
# planted fault (expect_fail, tests/cases/expect_fail.sh).
# reads: build/<cell>/<cell>.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_c3_lvs}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
names=()
for c in $(cells); do
  expect_bg "${c}_lvs" PASS signoff/lvs.sh "build/$c/$c.gds" "cells/$c/$c.cdl" "$c" "$TEST_DIR/run_$c"
  mkdir -p "$TEST_DIR/ctx_$c"
  if $PY signoff/lvs_ctx.py "build/$c/$c.gds" "$c" "cells/$c/$c.cdl" "cells/$c/$c.v" "$TEST_DIR/ctx_$c" > "$TEST_DIR/ctx_$c.gen" 2>&1; then
    expect_bg "${c}_context" PASS signoff/lvs.sh "$TEST_DIR/ctx_$c/ctx_$c.gds" "$TEST_DIR/ctx_$c/ctx_$c.cdl" "ctx_$c" "$TEST_DIR/run_ctx_$c"
  else
    echo "FAIL: ${c}_context: lvs_ctx.py: $(tail -1 "$TEST_DIR/ctx_$c.gen")" > "$TEST_DIR/${c}_context.res"
  fi
  names+=("${c}_lvs" "${c}_context")
done
collect "${names[@]}"
c=$(cells | awk '{print $1}')
run=$TEST_DIR/run_$c
[ -f "$run/$c.log" ] || { echo "FAIL: no LVS log of $c to plant cases in"; exit 1; }
mk() { rm -rf "$TEST_DIR/p_$1"; cp -r "$run" "$TEST_DIR/p_$1"; echo "$TEST_DIR/p_$1"; }
d=$(mk noverdict); sed -i '/Congratulations! Netlists match./d' "$d/$c.log"
expect_fail verdict_line_removed "LVS FAIL $c: no verdict line in the LVS log" $PY signoff/lvs_verdict.py "$d" "$c" "cells/$c/$c.cdl"
d=$(mk mismatch); echo "ERROR : Netlists don't match" >> "$d/$c.log"
expect_fail mismatch_line "LVS FAIL $c: netlists don't match" $PY signoff/lvs_verdict.py "$d" "$c" "cells/$c/$c.cdl"
d=$(mk pin); sed -i -E "s/^(\.SUBCKT $c .*) D( |$)/\1\2/" "$d/${c}_extracted.cir"
grep -q "^.SUBCKT $c .* D\b" "$d/${c}_extracted.cir" && { echo "FAIL: could not remove pin D from the copy"; fails=$((fails+1)); }
expect_fail pin_missing "LVS FAIL $c: pins not found in the layout: D\$" $PY signoff/lvs_verdict.py "$d" "$c" "cells/$c/$c.cdl"
d=$(mk extra_pin); sed -i -E "s/^(\.SUBCKT $c )/\1XN1 /" "$d/${c}_extracted.cir"
grep -q "^.SUBCKT $c XN1 " "$d/${c}_extracted.cir" || { echo "FAIL: could not add pin XN1 to the copy"; fails=$((fails+1)); }
expect_fail extra_pin "LVS FAIL $c: pins in the layout that the reference does not have: XN1\$" $PY signoff/lvs_verdict.py "$d" "$c" "cells/$c/$c.cdl"
d=$(mk nolog); rm -f "$d/$c.log"
expect_fail log_removed "LVS FAIL $c: no LVS log" $PY signoff/lvs_verdict.py "$d" "$c" "cells/$c/$c.cdl"
mkdir -p "$TEST_DIR/nomodel"
if $PY signoff/lvs_ctx.py "build/$c/$c.gds" "$c" "cells/$c/$c.cdl" "$TEST_DIR/none.v" "$TEST_DIR/nomodel" > "$TEST_DIR/nomodel.out" 2>&1; then
  echo "FAIL: lvs_ctx.py ran without a Verilog model"; fails=$((fails+1))
elif grep -q 'ERROR: cannot read the Verilog model' "$TEST_DIR/nomodel.out"; then echo "ok: lvs_ctx.py without a Verilog model fails: $(tail -1 "$TEST_DIR/nomodel.out")"
else echo "FAIL: lvs_ctx.py without a Verilog model fails for another reason: $(tail -1 "$TEST_DIR/nomodel.out")"; fails=$((fails+1)); fi
expect_fail no_gds "LVS FAIL $c: no file .*/none\.gds" signoff/lvs.sh "$TEST_DIR/none.gds" "cells/$c/$c.cdl" "$c" "$TEST_DIR/run_none"
finish
