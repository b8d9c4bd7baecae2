# Deliberate test bug (tests/t/50_block_drc.sh): a Metal2 rectangle 0.10 um from the
# rightmost Metal2 shape of the routed block, below the kit's M2.b spacing (0.21 um).
# tests/t/50_block_drc.sh applies it to a copy of the block's merged GDS; the kit DRC and
# block/drc_verdict.py must then report an M2.b marker and fail.
#   $PYTHON_EXE drc_m2_spacing.py IN.gds OUT.gds TOPCELL
import sys
import klayout.db as db

src, dst, top = sys.argv[1:4]
ly = db.Layout()
ly.read(src)
cell = ly.cell(top)
m2 = ly.layer(10, 0)  # Metal2 drawing
boxes = sorted((s.bbox() for s in cell.shapes(m2).each()), key=lambda b: (b.right, b.bottom))
if not boxes:
    sys.exit("no Metal2 shape in the top cell")
b = boxes[-1]
gap, w, h = 100, 200, 1000  # database units of 1 nm: 0.10 um gap, 0.20 x 1.00 um rectangle
cell.shapes(m2).insert(db.Box(b.right + gap, b.bottom, b.right + gap + w, b.bottom + h))
ly.write(dst)
print("added Metal2 box at x %.3f um, %.3f um right of the shape %s" % ((b.right + gap) * ly.dbu, gap * ly.dbu, b))
