#!/usr/bin/env bash
# Check of an extracted netlist with parasitics: the capacitance of each named net of a cell's
# .pex.spice against an estimate from the cell's GDS with the kit's interconnect stack
# (signoff/pex_estimate.py: the terms used and left out are listed in its header), then the
# verdict (signoff/pex_verdict.py: no capacitor, a named net or the total below half or above
# twice the estimate, anything missing or unparsed: FAIL).
# Usage: signoff/pex_check.sh <netlist> <gds> <cell> <run dir> [<itf>]
#   <itf> defaults to the kit's $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf.
# Writes <run dir>/estimate.txt and <run dir>/verdict.txt (the whole report; its last line
# is the verdict); exit 0 on PASS.
set -u
if [ $# -lt 4 ] || [ $# -gt 5 ]; then
    echo "PEX FAIL: usage: pex_check.sh <netlist> <gds> <cell> <run dir> [<itf>]"; exit 2
fi
net=$1; gds=$2; cell=$3; run=$4
itf=${5:-${PDK_ROOT:?PDK_ROOT not set}/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf}
here=$(cd "$(dirname "$0")" && pwd)
PY=${PYTHON_EXE:-python3}
rm -rf "$run"; mkdir -p "$run"
fail() { { echo "  FAIL $net: $1"; echo "PEX FAIL $cell: $net: $1"; } | tee "$run/verdict.txt"; exit 1; }
[ -f "$net" ] || fail "no netlist $net"
[ -f "$gds" ] || fail "no GDS $gds"
[ -f "$itf" ] || fail "no interconnect stack (ITF) $itf"
if ! "$PY" "$here/pex_estimate.py" "$gds" "$cell" "$itf" "$run/estimate.txt" > "$run/estimate.out" 2>&1; then
    fail "no estimate from the layout $gds: $(tail -n 1 "$run/estimate.out")"
fi
python3 "$here/pex_verdict.py" "$net" "$run/estimate.txt" "$cell" > "$run/verdict.txt" 2>&1
rc=$?
cat "$run/verdict.txt"
# a verdict parser that crashed, or that printed no verdict line, is no pass
if [ $rc -eq 0 ] && [ "$(tail -n 1 "$run/verdict.txt" | cut -d' ' -f1-2)" = "PEX PASS" ]; then exit 0; fi
[ $rc -eq 0 ] && rc=1
tail -n 1 "$run/verdict.txt" | grep -q '^PEX FAIL ' || fail "the verdict parser stopped without a verdict (exit $rc)"
exit $rc
