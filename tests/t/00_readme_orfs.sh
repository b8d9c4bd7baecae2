#!/usr/bin/env bash
# The ORFS lines of README.md (section "Using the library in OpenROAD-flow-scripts", its
# ```make block) are the lines that the spine block uses (block/config.mk): the lines that
# name $(DITAP_HOME), whitespace squeezed, are the same, in the same order, in both files.
# Both files set DITAP_HOME; the lines set ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS,
# ADDITIONAL_SLOW_LIBS, ADDITIONAL_FAST_LIBS and ADDITIONAL_GDS; no line sets
# ADDITIONAL_LIBS (the ihp-sg13g2 platform does not read it, README.md says why); every file
# named is a library view: under views/ and present, or under build/views/ and a file target
# of a make rule (make's database, `make -pq`); no per-cell build file (build/<cell>/).
# Cases: the real files PASS. Planted README copies, each FAIL naming what differs: one line
# changed (ADDITIONAL_GDS naming a per-cell GDS), a line removed (ADDITIONAL_SLOW_LIBS), two
# lines in the other order, an ADDITIONAL_LIBS line added; README and config.mk copies naming
# a Liberty file that does not exist, and a GDS under build/views/ that no rule writes; the
# section removed; README.md missing (expect_fail,
# tests/cases/expect_fail.sh).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_readme_orfs}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
# orfs_lines README CONFIG: the comparison; prints failure lines, then "ORFS LINES PASS|FAIL: ..."
orfs_lines() {
  $PY - "$1" "$2" "$TOP" <<'PY'
import os, re, subprocess, sys
readme, config, top = sys.argv[1:]
SECTION = "## Using the library in OpenROAD-flow-scripts"
NEED = ["ADDITIONAL_LEFS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS",
        "ADDITIONAL_GDS"]
def verdict(fails):
    for f in fails:
        print("  " + f)
    if fails:
        print("ORFS LINES FAIL " + readme + ": %d difference(s); first: %s" % (len(fails), fails[0]))
        sys.exit(1)
    print("ORFS LINES PASS %s: %s and %s give the same %d lines" % (readme, readme, config, n))
    sys.exit(0)
DB = None
def made_by_rule(path):
    """path is a file target of an explicit rule in make's database (make -pq)"""
    global DB
    if DB is None:
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        DB = subprocess.run(["make", "-pq", "-C", top, "--eval=.ditap-orfs-db: ;", ".ditap-orfs-db"],
                            capture_output=True, text=True, env=env).stdout.splitlines()
    for k, l in enumerate(DB):
        if l.startswith(path + ":") and (k == 0 or DB[k - 1] != "# Not a target:"):
            return True
    return False
def squeeze(l):
    return " ".join(l.split())
try:
    rt, ct = open(readme).read(), open(config).read()
except OSError as e:
    print("ORFS LINES FAIL " + readme + ": cannot read: %s" % e); sys.exit(1)
i = rt.find(SECTION + "\n")
if i < 0:
    print("ORFS LINES FAIL " + readme + ": README has no section %r" % SECTION); sys.exit(1)
sec = rt[i + len(SECTION):]
j = sec.find("\n## ")
sec = sec if j < 0 else sec[:j]
m = re.search(r"^```make\n(.*?)^```", sec, re.S | re.M)
if not m:
    print("ORFS LINES FAIL " + readme + ": README section has no ```make block"); sys.exit(1)
fails = []
r_all = [squeeze(l) for l in m.group(1).splitlines() if l.strip() and not l.strip().startswith("#")]
c_all = [squeeze(l) for l in ct.splitlines() if l.strip() and not l.strip().startswith("#")]
r = [l for l in r_all if "$(DITAP_HOME)" in l]
c = [l for l in c_all if "$(DITAP_HOME)" in l]
n = len(r)
for name, lines in (("README", r_all), ("config.mk", c_all)):
    if not any(re.match(r"^DITAP_HOME\s*:?=", l) for l in lines):
        fails.append("%s: no DITAP_HOME line" % name)
    for l in lines:
        if re.match(r"^(export\s+)?ADDITIONAL_LIBS\b", l):
            fails.append("%s: sets ADDITIONAL_LIBS, which the ihp-sg13g2 platform does not read: %r" % (name, l))
for k in range(max(len(r), len(c))):
    a = r[k] if k < len(r) else "(none)"
    b = c[k] if k < len(c) else "(none)"
    if a != b:
        fails.append("line %d differs: README %r, config.mk %r" % (k + 1, a, b))
        break
sets = {}
for l in r:
    mm = re.match(r"^export\s+(\w+)\s*\+?=\s*(.*)$", l)
    if not mm:
        fails.append("README: unparsed line %r" % l); continue
    sets.setdefault(mm.group(1), []).append(mm.group(2))
for v in NEED:
    if v not in sets:
        fails.append("README: no %s line" % v)
for v, vals in sets.items():
    if not v.startswith("ADDITIONAL_"):
        continue
    for val in vals:
        for w in val.split():
            if not w.startswith("$(DITAP_HOME)/"):
                fails.append("%s: %r is not under $(DITAP_HOME)" % (v, w)); continue
            rel = w[len("$(DITAP_HOME)/"):]
            p = os.path.join(top, rel)
            if rel.startswith("views/"):
                if not os.path.isfile(p):
                    fails.append("%s: %s does not exist" % (v, rel))
            elif rel.startswith("build/views/"):
                if not made_by_rule(p):
                    fails.append("%s: no make rule writes %s" % (v, rel))
            else:
                fails.append("%s: %s is no library view (views/ or build/views/)" % (v, rel))
verdict(fails)
PY
}
R=README.md C=block/config.mk
expect real PASS orfs_lines "$R" "$C"
# planted copies
plant() {  # NAME SED-EXPRESSION: a README copy
  sed -e "$2" "$R" > "$TEST_DIR/$1.md"
  cmp -s "$R" "$TEST_DIR/$1.md" && { echo "FAIL: $1: the planted change did not apply"; fails=$((fails + 1)); }
}
plant gds_line 's|^export ADDITIONAL_GDS \(.*\)/build/views/ditap.gds$|export ADDITIONAL_GDS \1/build/dfpt_tspc_1/dfpt_tspc_1.gds|'
expect_fail gds_line "line [0-9]+ differs: README 'export ADDITIONAL_GDS \+= \\\$\(DITAP_HOME\)/build/dfpt_tspc_1/dfpt_tspc_1\.gds'" orfs_lines "$TEST_DIR/gds_line.md" "$C"
plant slow_removed '/^export ADDITIONAL_SLOW_LIBS/d'
expect_fail slow_removed "line [0-9]+ differs: README .*config\.mk 'export ADDITIONAL_SLOW_LIBS" orfs_lines "$TEST_DIR/slow_removed.md" "$C"
plant order '/^export ADDITIONAL_TYP_LIBS/{h;d};/^export ADDITIONAL_SLOW_LIBS/G'
expect_fail order "line [0-9]+ differs: README 'export ADDITIONAL_SLOW_LIBS" orfs_lines "$TEST_DIR/order.md" "$C"
plant libs_added '/^export ADDITIONAL_GDS/a export ADDITIONAL_LIBS += $(DITAP_HOME)/views/lib/ditap_typ_1p20V_25C.lib'
expect_fail libs_added "README: sets ADDITIONAL_LIBS" orfs_lines "$TEST_DIR/libs_added.md" "$C"
sed -e 's|ditap_fast_1p32V_m40C.lib|ditap_fast_1p32V_m41C.lib|' "$C" > "$TEST_DIR/config_nofile.mk"
sed -e 's|ditap_fast_1p32V_m40C.lib|ditap_fast_1p32V_m41C.lib|' "$R" > "$TEST_DIR/readme_nofile.md"
expect_fail no_such_lib "ADDITIONAL_FAST_LIBS: views/lib/ditap_fast_1p32V_m41C\.lib does not exist" orfs_lines "$TEST_DIR/readme_nofile.md" "$TEST_DIR/config_nofile.mk"
sed -e 's|build/views/ditap.gds|build/views/other.gds|' "$C" > "$TEST_DIR/config_norule.mk"
sed -e 's|build/views/ditap.gds|build/views/other.gds|' "$R" > "$TEST_DIR/readme_norule.md"
expect_fail no_rule "ADDITIONAL_GDS: no make rule writes build/views/other\.gds" orfs_lines "$TEST_DIR/readme_norule.md" "$TEST_DIR/config_norule.mk"
plant no_section 's|^## Using the library in OpenROAD-flow-scripts$|## Other|'
expect_fail no_section "ORFS LINES FAIL .*: README has no section" orfs_lines "$TEST_DIR/no_section.md" "$C"
expect_fail readme_missing "ORFS LINES FAIL .*: cannot read: .*none\.md" orfs_lines "$TEST_DIR/none.md" "$C"
finish
