import math

import pya

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}

# cut layers: size, spacing (the array spacing, which also holds for single rows)
CUTS = {"cont": (0.16, 0.20), "via1": (0.19, 0.29), "via2": (0.19, 0.29), "via3": (0.19, 0.29), "via4": (0.19, 0.29)}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]


def snap(number):
    return round(number / GRID) * GRID


def box_of(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        shape = box_of(x1, y1, x2, y2)
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def dbox(self, name, shape):
        return self.box(name, shape.left, shape.bottom, shape.right, shape.top)

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def cuts(self, name, x1, y1, x2, y2):
        size, space = CUTS[name]
        area = box_of(x1, y1, x2, y2)
        pitch = size + space
        columns = max(1, int((area.width() + space + 1e-6) // pitch))
        rows = max(1, int((area.height() + space + 1e-6) // pitch))
        left = area.center().x - (columns * pitch - space) / 2
        bottom = area.center().y - (rows * pitch - space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * pitch)
                self.box(name, x, y, x + size, y + size)

    def cuts_in(self, frame, name, x1, y1, x2, y2):
        area = frame * box_of(x1, y1, x2, y2)
        self.cuts(name, area.left, area.bottom, area.right, area.top)

    def via(self, level, x1, y1, x2, y2):
        self.box(METALS[level - 1], x1, y1, x2, y2)
        self.box(METALS[level], x1, y1, x2, y2)
        margin = 0.05
        self.cuts(f"via{level}", x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def stack(self, low, high, x1, y1, x2, y2):
        for level in range(low, high):
            self.via(level, x1, y1, x2, y2)

    def place(self, cell, trans):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        layer = self.layout.layer(number, 25)
        self.cell.shapes(layer).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def ring(self, outer, width, tap):
        """A closed tap ring of Activ and Metal1 with contacts all along its centre line."""
        dbu = self.layout.dbu
        inner = outer.enlarged(-width, -width)
        band = pya.Region(outer.to_itype(dbu)) - pya.Region(inner.to_itype(dbu))
        self.region("activ", band)
        self.region("metal1", band)
        if tap == "p":
            self.region("psd", pya.Region(outer.enlarged(0.18, 0.18).to_itype(dbu)) - pya.Region(inner.enlarged(-0.18, -0.18).to_itype(dbu)))
        line = outer.enlarged(-width / 2, -width / 2)
        size, space = CUTS["cont"]
        pitch = size + space
        points = set()
        for start, end in ((line.p1, pya.DPoint(line.right, line.bottom)), (pya.DPoint(line.right, line.bottom), line.p2),
                           (line.p2, pya.DPoint(line.left, line.top)), (pya.DPoint(line.left, line.top), line.p1)):
            length = start.distance(end)
            steps = max(1, math.floor(length / pitch))
            for step in range(steps):
                fraction = step / steps
                points.add((snap(start.x + (end.x - start.x) * fraction), snap(start.y + (end.y - start.y) * fraction)))
        for x, y in points:
            self.box("cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return inner


def shapes_of(cell, layout, name):
    found = [shape.dbbox() for shape in cell.shapes(layout.layer(*LAYERS[name])).each()]
    return sorted(found, key=lambda shape: (shape.left, shape.bottom))
