import sys

import klayout.db as db

# KIT LAYERS (IHP SG13G2, tech/drc/rule_decks/layers_def.drc)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# Wide-metal spacing: (layer, rule, wider than, parallel run above, space), in um
WIDE_RULES = [("Metal1", "M1.e", 0.3, 1.0, 0.22), ("Metal1", "M1.f", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"Metal{number}", f"M{number}.e", 0.39, 1.0, 0.24),
                   (f"Metal{number}", f"M{number}.f", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))


class Garbled(Exception):
    pass


def flat_regions(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Garbled(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if not tops:
        raise Garbled(f"{path}: no cell")
    regions = {}
    for spec in {ACTIV, GATPOLY, CONT, PSD, NWELL, *METALS.values()}:
        index = layout.find_layer(*spec)
        region = db.Region()
        if index is not None:
            for top in tops:
                region.insert(db.Region(top.begin_shapes_rec(index)))
        regions[spec] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise Garbled(f"{path}: no shape on any layer that the rules read")
    return regions, layout.dbu


# LU.B
def latch_up(regions, dbu):
    """Worst distance in um from any part of N+ active outside an NWell to a substrate tie."""
    outside = regions[ACTIV] - regions[NWELL]
    nplus = outside - regions[PSD]
    ties = (outside & regions[PSD]).interacting(regions[CONT])
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")

    # Bisection on the growth of the ties that covers every N+ point
    low, high = 0, max(nplus.bbox().width(), nplus.bbox().height()) + LU_B_UM / dbu
    if not (nplus - ties.sized(int(high))).is_empty():
        return float("inf")
    while high - low > 5:
        middle = (low + high) // 2
        if (nplus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


# WIDE METAL
def wide_spacing(metal, wider, run, space, dbu):
    """Smallest space in um beside lines wider than wider over a parallel run above run, searched up to twice space."""
    half = int(round(wider / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, int(round(2 * space / dbu)), False, db.Metrics.Euclidian, None,
                                   int(round(run / dbu)) + 1, None)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * dbu if distances else None


def check(path):
    regions, dbu = flat_regions(path)
    failed = False

    worst = latch_up(regions, dbu)
    verdict = "ok" if worst <= LU_B_UM else "VIOLATION"
    failed |= worst > LU_B_UM
    print(f"LU.b: worst N+ to substrate tie {worst:.2f} um, limit {LU_B_UM:.2f} um: {verdict}")

    for name, rule, wider, run, space in WIDE_RULES:
        found = wide_spacing(regions[METALS[name]], wider, run, space, dbu)
        if found is None:
            print(f"{rule} ({name} beside lines wider than {wider} um, run above {run} um): none closer than {2 * space:.2f} um: ok")
            continue
        verdict = "ok" if found >= space else "VIOLATION"
        failed |= found < space
        print(f"{rule} ({name} beside lines wider than {wider} um, run above {run} um): worst {found:.3f} um, "
              f"limit {space} um: {verdict}")
    return failed


def main(paths):
    if not paths:
        print("usage: rules.py GDS ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        print(f"== {path}")
        try:
            status = max(status, 1 if check(path) else 0)
        except Garbled as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
