# ------------------------------------------------------------------
# finish_gds.py  EXTBlock over Magic's rppd, then the final GDS
# ------------------------------------------------------------------
# klayout -zz -r layout/finish_gds.py -rd source=RAW.gds -rd target=FINAL.gds

import sys
import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(source)
index = {name: layout.layer(*name) for name in (POLYRES, PSD, SALBLOCK, EXTBLOCK)}

# Magic writes no EXTBlock; it covers each resistor's implant and salicide block, as in the kit's rppd cell
merge = int(round(0.155 / layout.dbu))
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(index[POLYRES]))
    if bodies.is_empty():
        continue
    cover = (db.Region(cell.shapes(index[PSD])) + db.Region(cell.shapes(index[SALBLOCK]))).interacting(bodies)
    cover = cover.merged().sized(merge).sized(-merge)
    cell.shapes(index[EXTBLOCK]).insert(cover)

if layout.top_cells()[0].name not in target:
    sys.exit(f"finish_gds: the top cell {layout.top_cells()[0].name} does not name {target}")
layout.write(target)
