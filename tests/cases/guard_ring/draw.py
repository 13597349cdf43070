import math
import os

import pya

activ_layer = (1, 0)
gatpoly_layer = (5, 0)
cont_layer = (6, 0)
metal1_layer = (8, 0)
psd_layer = (14, 0)

# ptap ring as drawn: contacts on the centre line, Activ, Metal1 and pSD around them
contact_size = 0.16
activ_width = 0.36
metal1_width = 0.26
psd_margin = 0.03


def start():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def place(layout, top, device, x, y, **params):
    defaults = {"w": "2u", "l": "0.5u", "ng": "2"}
    defaults.update(params)
    cell = layout.create_cell(device, "SG13_dev", defaults)
    if cell is None:
        raise RuntimeError(f"no {device} PCell, is KLAYOUT_PATH set to the kit's klayout folder?")
    transform = pya.DCplxTrans(x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell.dbbox().transformed(transform)


# Contacts sit on every corner and at one exact pitch along each side, so spacing is
# the edge to edge distance of every pair of neighbours. gap cuts the whole ring and
# metal_gap only Metal1, both across the middle contact of the right side. poly_across
# lays GatPoly of that width over the same spot and drops the contact there. metal_offset
# moves the Metal1 band outward. point_corner keeps two opposite quadrants of the top left
# Activ corner, so the left and top sides meet only at points.
def ring(layout, top, around, clearance=1.0, spacing=0.18, contacts=True, psd=True,
         gap=None, metal_gap=None, poly_across=None, metal_offset=0, point_corner=False):
    dbu = layout.dbu
    pitch = round((contact_size + spacing) / dbu)
    half = round(activ_width / 2 / dbu)
    inside = around.enlarged(clearance, clearance)
    centre = inside.center()

    # centre line, a whole number of pitches on each side
    steps_x = math.ceil((inside.width() / dbu + 2 * half) / pitch)
    steps_y = math.ceil((inside.height() / dbu + 2 * half) / pitch)
    left = round(centre.x / dbu) - steps_x * pitch // 2
    bottom = round(centre.y / dbu) - steps_y * pitch // 2
    right = left + steps_x * pitch
    top_edge = bottom + steps_y * pitch
    line = pya.Box(left, bottom, right, top_edge)

    def band(width, offset=0):
        middle = line.enlarged(round(offset / dbu), round(offset / dbu))
        margin = round(width / 2 / dbu)
        return pya.Region(middle.enlarged(margin, margin)) - pya.Region(middle.enlarged(-margin, -margin))

    activ = band(activ_width)
    metal1 = band(metal1_width, metal_offset)
    psd_shape = band(activ_width + 2 * psd_margin)

    size = round(contact_size / dbu)
    points = set()
    for step in range(steps_x + 1):
        points.add((left + step * pitch, bottom))
        points.add((left + step * pitch, top_edge))
    for step in range(steps_y + 1):
        points.add((left, bottom + step * pitch))
        points.add((right, bottom + step * pitch))
    cont = pya.Region()
    for x, y in sorted(points):
        cont.insert(pya.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    # cuts
    middle = bottom + (steps_y // 2) * pitch

    def across(length):
        return pya.Region(pya.Box(right - 2 * half, middle, right + 2 * half, middle).enlarged(0, round(length / 2 / dbu)))

    if gap is not None:
        cut = across(gap)
        activ -= cut
        psd_shape -= cut
        metal1 -= cut
        cont = cont.not_interacting(cut)
    if metal_gap is not None:
        cut = across(metal_gap)
        metal1 -= cut
        cont = cont.not_interacting(cut)
    poly = pya.Region()
    if poly_across is not None:
        poly = across(poly_across)
        cont = cont.not_interacting(poly)
    if point_corner:
        activ -= pya.Region(pya.Box(left, top_edge - half, left + half, top_edge))
        activ -= pya.Region(pya.Box(left - half, top_edge, left, top_edge + half))
        cont = cont.not_interacting(pya.Region(pya.Box(left - half, top_edge - half, left + half, top_edge + half)))
    if not contacts:
        cont = pya.Region()

    shapes = [(activ_layer, activ), (gatpoly_layer, poly), (metal1_layer, metal1), (cont_layer, cont)]
    if psd:
        shapes.append((psd_layer, psd_shape))
    for layer, region in shapes:
        top.shapes(layout.layer(*layer)).insert(region)
    return pya.DBox(left * dbu, bottom * dbu, right * dbu, top_edge * dbu).enlarged(activ_width / 2, activ_width / 2)


def write(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
