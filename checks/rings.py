"""Guard-ring check of a cell against the taps of its kit.

usage: python3 checks/rings.py --kit sky130|sg13g2 GDS CELL
"""

import argparse
import os
import sys

import klayout.db as db

# layers from sky130A libs.tech/klayout/tech/sky130A.lyp and ihp-sg13g2 libs.tech/klayout/tech/sg13g2.lyp
KITS = {
    "sky130": {
        "nwell": (64, 20),
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "contact": (66, 44),
        "nplus": (93, 44),
        "pplus": (94, 20),
    },
    "sg13g2": {
        "nwell": (31, 0),
        "active": (1, 0),
        "poly": (5, 0),
        "contact": (6, 0),
        "pplus": (14, 0),
        "nblock": (7, 21),
    },
}

# A ring may be drawn from tap bars set apart by the kit's minimum diffusion spacing (difftap.3 on
# sky130, Act.b on sg13g2), so a gap up to that spacing still closes the ring.
RING_GAP = {"sky130": 0.27, "sg13g2": 0.21}

# uncovered nfet diffusion closer than this is reported as one group
GROUP_SPACE = 1.0


class RingError(Exception):
    pass


def read_cell(path, name):
    if not os.path.isfile(path):
        raise RingError(f"no GDS file {path}")
    if os.path.getsize(path) == 0:
        raise RingError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingError(f"{path} is not a readable GDS file ({str(error).splitlines()[0]})")
    if layout.cells() == 0:
        raise RingError(f"{path} holds no cells")
    if not layout.has_cell(name):
        names = sorted(cell.name for cell in layout.each_cell())
        raise RingError(f"cell {name} is not in {path} (cells: {' '.join(names[:8])})")
    return layout, layout.cell(name)


def layers(layout, cell, kit):
    regions = {}
    for name, (number, datatype) in KITS[kit].items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def classify(regions, kit, dbu):
    nwell = regions["nwell"]
    contact = regions["contact"]
    if kit == "sky130":
        device = regions["diff"]
        tap = regions["tap"]
        nplus = regions["nplus"]
        pplus = regions["pplus"]
    else:
        # sg13g2 has no tap layer and no n implant mask, so active under a gate is taken as device
        # diffusion and active without pSD (or the nSD block) as n+, as the kit's LVS derives them
        device = regions["active"].interacting(regions["poly"])
        tap = regions["active"].not_interacting(regions["poly"])
        pplus = regions["pplus"]
        nplus = regions["active"] - pplus - regions["nblock"]

    ndev = device & nplus
    pdev = device & pplus
    bare = device - nplus - pplus
    if not bare.is_empty():
        raise RingError(f"device diffusion without implant at {box(bare, dbu)}")
    stray = pdev.not_inside(nwell)
    if not stray.is_empty():
        raise RingError(f"p+ device diffusion outside n-well at {box(stray, dbu)}")
    stray = ndev.not_outside(nwell)
    if not stray.is_empty():
        raise RingError(f"n+ device diffusion in n-well at {box(stray, dbu)}")

    ntap = (tap & nplus & nwell).interacting(contact)
    ptap = ((tap & pplus) - nwell).interacting(contact)
    return {"device": device, "pfet": pdev, "nfet": ndev, "ntap": ntap, "ptap": ptap, "nwell": nwell}


def box(region, dbu):
    bbox = region.bbox().to_dtype(dbu)
    return f"{bbox.left:.3f} {bbox.bottom:.3f} {bbox.right:.3f} {bbox.top:.3f} um"


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def enclosed(inner, ring):
    """True when inner lies in the holes of ring and cannot be left without crossing it."""
    return (inner - ring.holes()).is_empty()


def in_order(region):
    polygons = list(region.each())
    polygons.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    return polygons


def check(layout, cell, kit):
    regions = layers(layout, cell, kit)
    shapes = classify(regions, kit, layout.dbu)
    if shapes["device"].is_empty():
        raise RingError(f"cell {cell.name} holds no device diffusion on the {kit} layers")

    half = int(round(RING_GAP[kit] / 2 / layout.dbu))
    lines = []
    misses = 0

    def found(name, kind, region):
        lines.append(f"ring {name} ({box(region, layout.dbu)}): closed {kind} ring")

    def missing(name, kind, region, note=""):
        nonlocal misses
        misses += 1
        lines.append(f"missing: {name} {kind} ring ({box(region, layout.dbu)}){note}")

    # n ring in every p-group n-well
    pfet = shapes["pfet"]
    wells = shapes["nwell"].interacting(pfet)
    for number, well in enumerate(in_order(wells), 1):
        well = db.Region(well)
        taps = shapes["ntap"] & well
        ring = taps.sized(half).merged()
        name = f"n-well {number}"
        if enclosed(pfet & well, ring):
            found(name, "n", well)
        elif taps.is_empty():
            missing(name, "n", well, ", no contacted n tap in the well")
        else:
            note = f", its n taps leave a gap over {RING_GAP[kit]} um around the pfet diffusion"
            missing(name, "n", well, note)

    # p ring around every nfet group
    nfet = shapes["nfet"]
    pring = shapes["ptap"].sized(half).merged()
    pockets = []
    for polygon in pring.each():
        for hole in holes(polygon):
            pocket = db.Region(hole)
            if (pocket & shapes["nwell"]).is_empty() and not (pocket & nfet).is_empty():
                pockets.append(pocket)
    pockets.sort(key=lambda pocket: pocket.area())
    groups = []
    left = nfet.dup()
    for pocket in pockets:
        group = left.inside(pocket)
        if not group.is_empty():
            groups.append((group, True))
            left -= group
    space = int(round(GROUP_SPACE / 2 / layout.dbu))
    for cluster in left.sized(space).merged().each():
        groups.append((left.interacting(db.Region(cluster)), False))
    groups.sort(key=lambda item: (item[0].bbox().bottom, item[0].bbox().left))
    for number, (group, ringed) in enumerate(groups, 1):
        if ringed:
            found(f"nfet group {number}", "p", group)
        else:
            missing(f"nfet group {number}", "p", group)

    # core, p ring inside n ring
    device = shapes["device"]
    inner = None
    for polygon in in_order(pring):
        ring = db.Region(polygon)
        if enclosed(device, ring):
            inner = ring
            break
    if inner is None:
        missing("core", "p", device)
    else:
        found("core", "p", device)
    nring = shapes["ntap"].sized(half).merged()
    outer = None
    guarded = device if inner is None else device + (shapes["ptap"] & inner)
    for polygon in in_order(nring):
        ring = db.Region(polygon)
        if enclosed(guarded, ring):
            outer = ring
            break
    if outer is None:
        note = ""
        if inner is not None and any(enclosed(device, db.Region(polygon)) for polygon in nring.each()):
            note = ", the n ring lies inside the p ring"
        missing("core", "n", device, note)
    else:
        found("core", "n", device)

    return lines, misses


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True)
    parser.add_argument("gds")
    parser.add_argument("cell")
    options = parser.parse_args(arguments)

    try:
        if options.kit not in KITS:
            raise RingError(f"unknown kit {options.kit} (known: {' '.join(KITS)})")
        layout, cell = read_cell(options.gds, options.cell)
        lines, misses = check(layout, cell, options.kit)
    except RingError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    verdict = "fail" if misses else "pass"
    print(f"rings {options.cell} on {options.kit}: {len(lines) - misses} closed, {misses} missing, {verdict}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
