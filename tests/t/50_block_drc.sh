#!/usr/bin/env bash
# C6 (the DITAP specification, §10), kit DRC of the spine block's merged GDS: the verdict of
# block/drc_verdict.py on the marker database of `make block-build` (run_drc.py
# --no_density, build/block/drc) must be PASS, 0 errors. It must fail on: a copy of that
# database with one marker added (tests/cases/block/drc_item.xml, one over the limit); a
# missing, cut-short or garbled database; one naming another top cell; one with the pSD.b
# category (the extra deck) taken out. And the kit DRC itself, run on a copy of the GDS
# with the planted fault tests/patches/block/drc_m2_spacing.py (a Metal2 gap of 0.10 um),
# must give M2.b markers and fail, where the same table on the undamaged GDS gives none.
# reads: build/block/drc.rc build/block/flow/results/ihp-sg13g2/ditap_spine/base/6_final.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/50_block_drc}
mkdir -p "$D"
PY=${PYTHON_EXE:-python3}
V="$PY $TOP/block/drc_verdict.py"
DB=build/block/drc/6_final_ditap_spine_full.lyrdb
GDS=build/block/flow/results/ihp-sg13g2/ditap_spine/base/6_final.gds
KT=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }
. "$TOP/tests/cases/block/lib.sh"

# expect NAME pass|fail FILE [REGEX ...]
expect() {
  local name=$1 want=$2 file=$3; shift 3
  $V "$file" ditap_spine > "$D/$name.out" 2>&1
  judge DRC "$name" "$want" $? "$@"
}

# ---- the real run --------------------------------------------------------------------------
expect real pass "$DB" '^markers total 0$'
cat "$D/real.out"

# ---- planted databases ---------------------------------------------------------------------
if [ -s "$DB" ]; then
  awk -v item=tests/cases/block/drc_item.xml '
    /^ *<\/items>/ { while ((getline l < item) > 0) print l }
    { print }' "$DB" > "$D/one_marker.lyrdb"
  expect one_marker fail "$D/one_marker.lyrdb" '^markers M2.b 1$' '^FAIL 1 DRC markers \(limit: 0 errors\)$'
  head -c 20000 "$DB" > "$D/cut.lyrdb"
  expect cut fail "$D/cut.lyrdb" 'cut short'
  sed 's/<categories>/<categoriez>/' "$DB" > "$D/garbled.lyrdb"
  expect garbled fail "$D/garbled.lyrdb" 'does not load'
  sed 's|<top-cell>ditap_spine</top-cell>|<top-cell>other</top-cell>|' "$DB" > "$D/topcell.lyrdb"
  expect topcell fail "$D/topcell.lyrdb" "^FAIL top cell 'other'"
  python3 -c 'import re,sys; t=open(sys.argv[1]).read(); n=re.sub(r"<category>\s*<name>pSD\.b</name>.*?</category>\s*", "", t, count=1, flags=re.S); sys.exit(n == t) if n == t else open(sys.argv[2], "w").write(n)' "$DB" "$D/no_psdb.lyrdb" \
    || bad "no_psdb: the pSD.b category was not found to take out"
  expect no_psdb fail "$D/no_psdb.lyrdb" '^FAIL rule category pSD.b not in the database'
else
  bad "no marker database at $DB (make block-build)"
fi
expect missing fail "$D/none.lyrdb" 'cannot read marker database'

# ---- the kit DRC on a damaged copy of the GDS -------------------------------------------
if [ -s "$GDS" ]; then
  if "$PY" tests/patches/block/drc_m2_spacing.py "$GDS" "$D/m2.gds" ditap_spine > "$D/m2_patch.out" 2>&1; then
    cp "$GDS" "$D/clean.gds"
    for g in clean m2; do
      timeout 600 python3 "$KT/drc/run_drc.py" --path="$D/$g.gds" --topcell=ditap_spine --no_density \
        --table=metaln --run_dir="$D/drc_$g" > "$D/drc_$g.log" 2>&1 < /dev/null
    done
    # one table only: the verdict also refuses the missing categories; the markers are read here
    expect m2_table_clean fail "$D/drc_clean/clean_ditap_spine_metaln.lyrdb" '^markers total 0$' \
      '^FAIL rule category [^ ]+ not in the database'
    expect m2_table_fault fail "$D/drc_m2/m2_ditap_spine_metaln.lyrdb" '^markers M2.b [1-9][0-9]*$' \
      '^FAIL [1-9][0-9]* DRC markers'
  else
    bad "the planted fault drc_m2_spacing.py did not apply"; cat "$D/m2_patch.out"
  fi
else
  bad "no merged GDS at $GDS (make block-build)"
fi

echo "$fails failure(s)"
[ "$fails" -eq 0 ]
