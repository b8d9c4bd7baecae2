# LVS in context (part of check C3 of the DITAP specification, section 10). The kit's
# KLayout LVS matches a cell's pins by name, so the order of the ports in the cell's
# .SUBCKT line is not compared by a cell-level run. Here a parent is built:
#   - layout: two instances of the cell (orientations N and FS, sharing VDD), and on the
#     parent, labels p1_<pin>/p2_<pin> on each instance's signal pins (VDD and VSS keep
#     their names);
#   - netlist: the cell's CDL source, and a parent .SUBCKT that instantiates the cell by
#     position in the port order of the cell's Verilog model (module ports, then VDD VSS).
# A CDL .SUBCKT line whose ports are not in the Verilog model's order then connects the
# parent's nets to the wrong pins and the parent fails LVS.
# Usage: $PYTHON_EXE lvs_ctx.py <cell gds> <cell> <cell cdl> <verilog model> <out dir>
# Writes <out dir>/ctx_<cell>.gds and <out dir>/ctx_<cell>.cdl.
import re
import sys

import klayout.db as db


def die(msg):
    sys.stderr.write("lvs_ctx: ERROR: %s\n" % msg)
    sys.exit(1)


def verilog_ports(path, cell):
    try:
        src = open(path).read()
    except OSError as e:
        die("cannot read the Verilog model: %s" % e)
    src = re.sub(r"//[^\n]*", "", src)
    src = re.sub(r"/\*.*?\*/", "", src, flags=re.S)
    m = re.search(r"\bmodule\s+%s\s*\(([^)]*)\)\s*;" % re.escape(cell), src)
    if not m:
        die("no 'module %s (...);' in %s" % (cell, path))
    ports = [p.strip() for p in m.group(1).split(",") if p.strip()]
    for p in ports:
        if not re.match(r"^[A-Za-z_]\w*$", p):
            die("cannot read port %r of the Verilog model (ANSI port declarations are not read)" % p)
    return ports


def main():
    if len(sys.argv) != 6:
        die("usage: lvs_ctx.py <cell gds> <cell> <cell cdl> <verilog model> <out dir>")
    gds, cell, cdl, vmodel, out = sys.argv[1:]
    ports = verilog_ports(vmodel, cell)
    try:
        cdl_text = open(cdl).read()
    except OSError as e:
        die("cannot read the CDL: %s" % e)
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        die("no cell %s in %s" % (cell, gds))
    txt = ly.find_layer(8, 25)
    if txt is None:
        die("no Metal1 text layer (8/25) in %s" % gds)
    labels = {}
    for s in c.shapes(txt).each():
        if s.is_text():
            labels.setdefault(s.text.string, db.Point(s.text.trans.disp.x, s.text.trans.disp.y))
    for p in ports + ["VDD", "VSS"]:
        if p not in labels:
            die("pin %s of the Verilog model has no label in the layout" % p)
    top = ly.create_cell("ctx_" + cell)
    H = int(round(3.78 / ly.dbu))
    trans = [db.Trans(db.Trans.R0, 0, 0), db.Trans(db.Trans.M0, 0, 2 * H)]
    for i, t in enumerate(trans, 1):
        top.insert(db.CellInstArray(c.cell_index(), t))
        for p in ports:
            top.shapes(txt).insert(db.Text("p%d_%s" % (i, p), db.Trans(t * labels[p] - db.Point())))
    # The rows share VDD. The two VSS rails are one net: both carry substrate ties, and the
    # kit's LVS joins everything tied to the p substrate.
    top.shapes(txt).insert(db.Text("VDD", db.Trans(trans[0] * labels["VDD"] - db.Point())))
    top.shapes(txt).insert(db.Text("VSS", db.Trans(trans[0] * labels["VSS"] - db.Point())))
    ly.write("%s/ctx_%s.gds" % (out, cell))
    nets = ["p%d_%s" % (i, p) for i in (1, 2) for p in ports]
    with open("%s/ctx_%s.cdl" % (out, cell), "w") as f:
        f.write("* LVS in context of %s: parent instantiating the cell by position in the\n" % cell)
        f.write("* Verilog model's port order (%s), then VDD VSS.\n" % " ".join(ports))
        f.write(cdl_text.rstrip() + "\n\n")
        f.write(".SUBCKT ctx_%s %s VDD VSS\n" % (cell, " ".join(nets)))
        for i in (1, 2):
            f.write("X%d %s VDD VSS %s\n" % (i, " ".join("p%d_%s" % (i, p) for p in ports), cell))
        f.write(".ENDS\n")


if __name__ == "__main__":
    main()
