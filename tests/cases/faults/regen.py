# Generator of the planted-fault patches (test code, not product code; it plants nothing
# itself).
#
# What it writes: the eleven patches of tests/patches/faults/ (faults D1, D2, D3, D4, D5, D7,
# D8 and P2 of the DITAP specification, §11): d1_m1_space_clk_n1, d2_d_gate_contact_removed,
# d3_pins_d_clk_swapped, d4_n2_cut, d5_lef_pin_d_moved, d7_m3_w_{over,inside}_{plus,minus},
# d8_subckt_clk_d_swapped and p2_n4_cut (.patch), each with its header ("Deliberate test
# bug ...").
#
# From what: the current files that the patches touch, read from the repository:
# cells/dfpt_tspc_1/dfpt_tspc_1.tcl (D1-D4), cells/dfpt_tspc_1/dfpt_tspc_1.cdl (D7, D8:
# D7's widths are computed from the current W of M3), views/lef/ditap.lef (D5) and
# cells/dfnt_tspc_1/dfnt_tspc_1.tcl (P2). Each
# patch is one edit of one source line (or two), made by a regular expression that must
# match exactly as often as stated, else it stops and writes nothing more.
#
# When it must be run: whenever one of those four files changes, the patches must be made
# again (a patch is a diff of fixed lines; a stale one no longer applies, or plants its
# fault at the wrong place):
#     python3 tests/cases/faults/regen.py                 writes tests/patches/faults/*.patch
#     python3 tests/cases/faults/regen.py --out DIR       writes them into DIR instead
# tests/t/00_fault_harness.sh runs it with --out and fails when a committed patch differs
# from the one written from the current files. The tests tests/t/90_fault_*.sh apply the
# patches to copies of the tree and judge them; this script only writes them.
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
OUT = os.path.join(TOP, "tests", "patches", "faults")   # --out DIR replaces it
TCL = "cells/dfpt_tspc_1/dfpt_tspc_1.tcl"
NTCL = "cells/dfnt_tspc_1/dfnt_tspc_1.tcl"
CDL = "cells/dfpt_tspc_1/dfpt_tspc_1.cdl"
LEF = "views/lef/ditap.lef"

TOL = """The LVS setup's tolerance: the kit's KLayout LVS deck (sg13g2.lvs with its rule decks)
sets a parameter tolerance only for inductors (5 %) and diodes (1 %); MOS devices keep
KLayout's default compare, W and L equal within 1e-6 of their mean. Measured here on
2026-12-17 with run_lvs.py --run_mode=deep on sg13g2_inv_1 cut from the kit GDS: its NMOS W
in the CDL changed by +1.2e-6 or -1.2e-6 of W gave "Netlists don't match", by +0.8e-6 or
-0.8e-6 "Congratulations! Netlists match".
"""


def read(rel):
    with open(os.path.join(TOP, rel)) as f:
        return f.read()


def sub1(text, pattern, repl, count=1):
    new, n = re.subn(pattern, repl, text, flags=re.M)
    if n != count:
        sys.exit("regen: /%s/ matched %d times, expected %d: the source changed shape; edit regen.py" % (pattern, n, count))
    return new


def write_patch(name, rel, new_text, header):
    old = read(rel)
    if old == new_text:
        sys.exit("regen: %s changes nothing" % name)
    with tempfile.TemporaryDirectory() as d:
        a, b = os.path.join(d, "a"), os.path.join(d, "b")
        for p, t in ((a, old), (b, new_text)):
            with open(p, "w") as f:
                f.write(t)
        r = subprocess.run(["diff", "-U0", "--label", "a/" + rel, "--label", "b/" + rel, a, b],
                           capture_output=True, text=True)
    if r.returncode != 1:
        sys.exit("regen: diff failed for %s: %s" % (name, r.stderr))
    with open(os.path.join(OUT, name + ".patch"), "w") as f:
        f.write(header.rstrip("\n") + "\n" + r.stdout)
    print("wrote %s" % os.path.relpath(os.path.join(OUT, name + ".patch"), TOP))


def fmt(v):
    return ("%.7f" % v).rstrip("0")


def main():
    global OUT
    args = sys.argv[1:]
    if args[:1] == ["--out"] and len(args) == 2:
        OUT = os.path.abspath(args[1])
    elif args:
        sys.exit("usage: regen.py [--out DIR]")
    if not os.path.isdir(OUT):
        sys.exit("regen: no folder %s" % OUT)
    tcl, cdl = read(TCL), read(CDL)

    write_patch("d1_m1_space_clk_n1", TCL, sub1(
        tcl, r"^set c1x \[expr \{\$n1x \+ 0\.34\}\]$",
        "set c1x [expr {$n1x + 0.335}]"),
        """Deliberate test bug (the DITAP specification, §11, D1), planted by tests/t/90_fault_d1.sh in
a copy of the tree, never in the product: in the layout source of dfpt_tspc_1 the CLK run
on track 2 (and its contact on gate column g1) starts 0.175 um right of the Metal1 drop of
node N1 instead of 0.18 um, one 0.005 um grid step below the kit's rule M1.b (Metal1 space
or notch, 0.18 um, as the kit's KLayout DRC deck states it). The kit DRC must report M1.b.""")

    write_patch("d2_d_gate_contact_removed", TCL, sub1(
        tcl, r"^tmpl::gate_contact \$c2x 3\n", ""),
        """Deliberate test bug (the DITAP specification, §11, D2), planted by tests/t/90_fault_d2.sh in
a copy of the tree, never in the product: the layout source of dfpt_tspc_1 no longer draws
the contact on gate column g2 at track 3, the only contact between the D pin's Metal1 pad
and the gates of M1 and M3. The gates float apart from D: kit LVS must fail.""")

    t = sub1(tcl, r"^tmpl::pin CLK \$clk_r 2 input signal$", "tmpl::pin CLK $d_r   2 input signal")
    t = sub1(t, r"^tmpl::pin D   \$d_r   3 input signal$", "tmpl::pin D   $clk_r 3 input signal")
    write_patch("d3_pins_d_clk_swapped", TCL, t,
        """Deliberate test bug (the DITAP specification, §11, D3), planted by tests/t/90_fault_d3.sh in
a copy of the tree, never in the product: in the layout source of dfpt_tspc_1 the pins of
the two inputs change places: the CLK port is made on the D pad and the D port on the CLK
track (port numbers unchanged). The cell is not symmetric in D and CLK (four clocked
devices, two on D), so kit LVS must fail.""")

    write_patch("d4_n2_cut", TCL, sub1(
        tcl, r"^    tmpl::drop \$n2x \$row \$k$", '    if {$row ne "p"} { tmpl::drop $n2x $row $k }'),
        """Deliberate test bug (the DITAP specification, §11, D4), planted by tests/t/90_fault_d4.sh in
a copy of the tree, never in the product: the layout source of dfpt_tspc_1 no longer draws
the Metal1 drop from the PMOS drain of node N2 (M5) to track 3, so N2 is cut in two: the
drain of M5 floats apart from the drain of M6 and the gates of M8 and M10. Kit LVS must
fail.""")

    ntcl = read(NTCL)
    write_patch("p2_n4_cut", NTCL, sub1(
        ntcl, r"^tmpl::drop \[expr \{\[tmpl::sd M11 l\] - 0\.13\}\] p 3\n", ""),
        """Deliberate test bug (the DITAP specification, §11, P2), planted by tests/t/90_fault_p2.sh in
a copy of the tree, never in the product: the layout source of dfnt_tspc_1 no longer draws
the Metal1 drop from the PMOS drain of node N4 (M11) to track 3, so N4 is cut: nothing pulls
it up, the drain of M11 floats apart from M12 and the gates of M15 and M17. Kit LVS must
fail, and the extracted netlist must fail the simulation against the Verilog model, naming
the wrong bits.""")

    m = re.search(r"^(M3 \S+ \S+ \S+ \S+ sg13_lv_nmos W=)([0-9.]+)u", cdl, re.M)
    if not m:
        sys.exit("regen: no M3 line with W=...u in the CDL")
    pre, ws = m.group(1), m.group(2)
    w = float(ws)
    for name, rel_dw, over in (("d7_m3_w_over_plus", 1.2e-6, True), ("d7_m3_w_over_minus", -1.2e-6, True),
                               ("d7_m3_w_inside_plus", 0.6e-6, False), ("d7_m3_w_inside_minus", -0.6e-6, False)):
        v = float(fmt(w * (1 + rel_dw)))   # the value as written, 7 decimals of um
        rel = (v - w) / w
        # the kit deck's compare: |a - b| > 1e-6 * mean(a, b) is a mismatch
        if (abs(v - w) > 1e-6 * (v + w) / 2) != over:
            sys.exit("regen: %s: W=%s is on the wrong side of the tolerance" % (name, fmt(v)))
        sense = "wide" if rel_dw > 0 else "narrow"
        if over:
            head = """Deliberate test bug (the DITAP specification, §11, D7), planted by tests/t/90_fault_d7.sh in
a copy of the tree, never in the product: the CDL source gives M3 of dfpt_tspc_1 W=%su
against the %s um of the undamaged CDL (whose LVS matches the layout): %.2fe-6 of W
too %s, just past the tolerance below. LVS alone must fail on it.
""" % (fmt(v), ws, abs(rel) * 1e6, sense)
        else:
            head = """Deliberate test bug kept inside the LVS setup's tolerance (the DITAP specification, §11,
D7: the passing side of its limit), planted by tests/t/90_fault_d7.sh in a copy of the tree,
never in the product: the CDL source gives M3 of dfpt_tspc_1 W=%su against the %s um
of the undamaged CDL: %.2fe-6 of W too %s, inside the tolerance below, so LVS
must still match.
""" % (fmt(v), ws, abs(rel) * 1e6, sense)
        write_patch(name, CDL, sub1(cdl, "^" + re.escape(pre + ws) + "u", pre + fmt(v) + "u"), head + TOL)

    lef = read(LEF)
    m = re.search(r"^MACRO dfpt_tspc_1$.*?^  PIN D$.*?^(\s+RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;$", lef, re.M | re.S)
    if not m:
        sys.exit("regen: no RECT of pin D of dfpt_tspc_1 in %s" % LEF)
    x1, y1, x2, y2 = (float(v) for v in m.group(2, 3, 4, 5))
    moved = "%s%.3f %.3f %.3f %.3f ;" % (m.group(1), x1, y1 + 0.005, x2, y2 + 0.005)
    write_patch("d5_lef_pin_d_moved", LEF, lef[:m.start(1)] + moved + lef[m.end(5) + 2:],
        """Deliberate test bug (the DITAP specification, §11, D5), planted by tests/t/90_fault_d5.sh in
a copy of the tree, never in the product: in the committed LEF (views/lef/ditap.lef) the
rectangle of pin D of dfpt_tspc_1 moves 0.005 um up (one grid step), from y %.3f..%.3f to
%.3f..%.3f, so that its top edge lies off the pin's Metal1 shape in the cell's GDS. The
LEF check (signoff/lef_check.py pins) must fail on it, and so must the C7 compare.""" % (y1, y2, y1 + 0.005, y2 + 0.005))

    m = re.search(r"^\.SUBCKT dfpt_tspc_1 (.*)$", cdl, re.M | re.I)
    if not m:
        sys.exit("regen: no .SUBCKT dfpt_tspc_1 line in the CDL")
    ports = m.group(1).split()
    sw = list(ports)
    i, j = sw.index("CLK"), sw.index("D")
    sw[i], sw[j] = sw[j], sw[i]
    write_patch("d8_subckt_clk_d_swapped", CDL, sub1(
        cdl, r"^\.SUBCKT dfpt_tspc_1 " + re.escape(m.group(1)) + "$", ".SUBCKT dfpt_tspc_1 " + " ".join(sw)),
        """Deliberate test bug (the DITAP specification, §11, D8), planted by tests/t/90_fault_d8.sh in
a copy of the tree, never in the product: CLK and D change places in the .SUBCKT line of the
CDL source of dfpt_tspc_1 (%s becomes %s); the devices are
untouched. The kit's KLayout LVS matches a cell's pins by name, so the port order is judged
where the cell is instantiated by position: LVS in context must fail on it.""" % (" ".join(ports), " ".join(sw)))


if __name__ == "__main__":
    main()
