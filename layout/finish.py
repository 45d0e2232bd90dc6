import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) out of its rhigh and rppd cells and nSD (7/0) out of rhigh. Both are
# drawn here as the resistor's poly grown by 0.18 um, the margin Magic's own output rules use.
POLY, POLYRES, PSD = (5, 0), (128, 0), (14, 0)
EXTBLOCK, NSD = (111, 0), (7, 0)
GROW_NM = 180


def finish(path):
    layout = db.Layout()
    layout.read(path)
    layer = {spec: layout.layer(*spec) for spec in (POLY, POLYRES, PSD, EXTBLOCK, NSD)}
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(layer[POLYRES]))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(layer[POLY])).interacting(body)
        marker = (body + heads).merged().sized(GROW_NM).merged()
        cell.shapes(layer[EXTBLOCK]).insert(marker)
        if cell.name.startswith("rhigh"):
            cell.shapes(layer[NSD]).insert(marker)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: finish.py GDS ...")
    for path in sys.argv[1:]:
        finish(path)
