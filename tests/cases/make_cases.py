import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0)


def box(cell, layout, spec, x1, y1, x2, y2):
    cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, layout, x, y):
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def write(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell, layout)
    layout.write(str(folder / f"{name}.gds"))


# CASES
def clean(cell, layout):
    box(cell, layout, ACTIV, 0, 0, 4, 2)
    tie(cell, layout, 10, 0)
    box(cell, layout, ACTIV, 40, 0, 42, 2)  # N+ far away but inside an NWell
    box(cell, layout, NWELL, 39, -1, 43, 3)
    box(cell, layout, METAL1, 0, 5, 0.5, 8)  # wide, with 0.25 um beside it
    box(cell, layout, METAL1, 0.75, 5, 0.95, 8)
    box(cell, layout, METAL1, 2, 5, 2.5, 5.8)  # wide, 0.2 um beside it over a 0.8 um run only
    box(cell, layout, METAL1, 2.7, 5, 2.9, 8)
    box(cell, layout, METAL2, 0, 10, 12, 22)  # over 10 um wide and long, 0.6 um beside it
    box(cell, layout, METAL2, 12.6, 10, 13, 22)
    box(cell, layout, TOPMETAL2, 0, 30, 6, 90)
    box(cell, layout, TOPMETAL2, 11, 30, 14, 90)


def far_tie(cell, layout):
    box(cell, layout, ACTIV, 0, 0, 30, 2)  # its left end is 32 um from the tie
    tie(cell, layout, 32, 0)


def uncontacted_tie(cell, layout):
    box(cell, layout, ACTIV, 0, 0, 2, 2)
    box(cell, layout, ACTIV, 4, 0, 5, 1)
    box(cell, layout, PSD, 3.9, -0.1, 5.1, 1.1)


def metal1_wide(cell, layout):
    tie(cell, layout, 0, -5)
    box(cell, layout, METAL1, 0, 0, 0.5, 3)
    box(cell, layout, METAL1, 0.7, 0, 0.9, 3)


def metal3_wide(cell, layout):
    box(cell, layout, METAL3, 0, 0, 0.5, 3)
    box(cell, layout, METAL3, 0.73, 0, 0.93, 3)


def metal4_very_wide(cell, layout):
    box(cell, layout, METAL4, 0, 0, 12, 12)
    box(cell, layout, METAL4, 12.5, 0, 13, 12)


def topmetal2_wide(cell, layout):
    box(cell, layout, TOPMETAL2, 0, 0, 6, 60)
    box(cell, layout, TOPMETAL2, 10, 0, 13, 60)


CASES = {"clean": clean, "far_tie": far_tie, "uncontacted_tie": uncontacted_tie, "metal1_wide": metal1_wide,
         "metal3_wide": metal3_wide, "metal4_very_wide": metal4_very_wide, "topmetal2_wide": topmetal2_wide}

if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        write(folder, name, draw)
    (folder / "garbled.gds").write_bytes(b"this is not a GDS stream\n")
