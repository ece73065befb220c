# generates the GDS cases of the ring check tests into a folder (python3 tests/cases/rings/make_cases.py FOLDER)

import os
import sys

import klayout.db as db


LAYERS = {
    "sky130": {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
               "contact": (66, 44), "nplus": (93, 44), "pplus": (94, 20)},
    "sg13g2": {"nwell": (31, 0), "diff": (1, 0), "tap": (1, 0), "poly": (5, 0),
               "contact": (6, 0), "pplus": (14, 0)},
}

# difftap.3 and Act.b
RULE = {"sky130": 0.27, "sg13g2": 0.21}
GRID = 0.005

IMPLANT_MARGIN = 0.125
BAR = 0.3
CONTACT = 0.17
WELL_MARGIN = 0.6

CASES = [
    "closed",
    "well_gap_wide",
    "well_gap_at_rule",
    "nfet_gap_wide",
    "nfet_gap_at_rule",
    "well_no_ring",
    "nfet_no_ring",
    "well_ring_uncontacted",
    "core_no_n",
    "core_no_p",
    "core_swapped",
]


class Drawing:
    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def add(self, layer, region):
        number, datatype = LAYERS[self.kit][layer]
        index = self.layout.layer(number, datatype)
        self.cell.shapes(index).insert(region)

    def box(self, x0, y0, x1, y1):
        return db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))

    def frame(self, x0, y0, x1, y1, width):
        return self.box(x0, y0, x1, y1) - self.box(x0 + width, y0 + width, x1 - width, y1 - width)

    def implant(self, kind, region):
        if kind == "p":
            self.add("pplus", region.sized(int(IMPLANT_MARGIN / self.layout.dbu)))
        elif "nplus" in LAYERS[self.kit]:
            self.add("nplus", region.sized(int(IMPLANT_MARGIN / self.layout.dbu)))

    def device(self, kind, x0, y0, x1, y1):
        diffusion = self.box(x0, y0, x1, y1)
        self.add("diff", diffusion)
        self.implant(kind, diffusion)
        middle = (x0 + x1) / 2
        self.add("poly", self.box(middle - 0.1, y0 - 0.4, middle + 0.1, y1 + 0.4))

    def ring(self, kind, x0, y0, x1, y1, gap=None, contacts=True):
        taps = self.frame(x0, y0, x1, y1, BAR)
        if gap is not None:
            # the cut starts at the middle of the top bar, between the contacts
            middle = round((x0 + x1) / 2 / GRID) * GRID
            taps -= self.box(middle, y1 - BAR, middle + gap, y1)
        self.add("tap", taps)
        self.implant(kind, self.frame(x0, y0, x1, y1, BAR))
        if contacts:
            half = CONTACT / 2
            for fraction in (0.25, 0.75):
                x = x0 + fraction * (x1 - x0)
                y = y0 + fraction * (y1 - y0)
                for cx, cy in ((x, y0 + BAR / 2), (x, y1 - BAR / 2), (x0 + BAR / 2, y), (x1 - BAR / 2, y)):
                    self.add("contact", self.box(cx - half, cy - half, cx + half, cy + half))

    def well_ring(self, x0, y0, x1, y1):
        self.ring("n", x0, y0, x1, y1)
        self.add("nwell", self.frame(x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN,
                                     BAR + 2 * WELL_MARGIN))


def draw(kit, case):
    drawing = Drawing(kit, case)
    rule = RULE[kit]

    # pfet in its own n-well
    drawing.add("nwell", drawing.box(0, 0, 6, 5))
    drawing.device("p", 2, 1.6, 4, 3.4)
    if case != "well_no_ring":
        gap = {"well_gap_wide": rule + GRID, "well_gap_at_rule": rule}.get(case)
        drawing.ring("n", 0.6, 0.6, 5.4, 4.4, gap, contacts=case != "well_ring_uncontacted")

    # nfet group
    drawing.device("n", 10, 1.6, 12, 3.4)
    if case != "nfet_no_ring":
        gap = {"nfet_gap_wide": rule + GRID, "nfet_gap_at_rule": rule}.get(case)
        drawing.ring("p", 8.6, 0.6, 13.4, 4.4, gap)

    # core rings, p inside n
    inner = (-1.5, -1.5, 15.5, 6.5)
    outer = (-3, -3, 17, 8)
    if case == "core_swapped":
        inner, outer = outer, inner
        drawing.ring("p", *inner)
        drawing.well_ring(*outer)
        return drawing.layout
    if case != "core_no_p":
        drawing.ring("p", *inner)
    if case != "core_no_n":
        drawing.well_ring(*outer)
    return drawing.layout


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(path, options)


def main(folder):
    paths = []
    for kit in LAYERS:
        for case in CASES:
            path = os.path.join(folder, f"{kit}_{case}.gds")
            write(draw(kit, case), path)
            paths.append(path)
    empty = db.Layout()
    empty.create_cell("empty")
    path = os.path.join(folder, "empty.gds")
    write(empty, path)
    paths.append(path)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    for path in main(sys.argv[1]):
        print(path)
