# KLayout batch script (tests/test_figures_apf.py): the bounding box of every top cell of a GDS,
# in um, read by KLayout itself (all layers, all shapes), one line per cell:
#   BBOX <cell> <left> <bottom> <right> <top>
# Run: klayout -b -r bbox.py -rd gds=/abs/file.gds
import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821 (given with -rd gds=...)
for cell in layout.top_cells():
    b = cell.dbbox()
    print(f"BBOX {cell.name} {b.left} {b.bottom} {b.right} {b.top}")
