import os
import sys

import pya

# layers, from the kit's sg13g2.lyp
activ_layer = (1, 0)
gatpoly_layer = (5, 0)
cont_layer = (6, 0)
metal1_layer = (8, 0)
psd_layer = (14, 0)
nwell_layer = (31, 0)

# One contact pitch of the kit (Cnt.a 0.16 um plus Cnt.b 0.18 um). A stretch of ring
# farther than this from every contact fails, so contacts along the ring may stand at
# most 0.68 um apart, edge to edge.
contact_reach = 0.34


def give_up(reason):
    print(f"guard ring: cannot check: {reason}")
    sys.exit(2)


def open_layout():
    path = globals().get("gds")
    if not path:
        give_up("no layout given (-rd gds=PATH)")
    if not os.path.isfile(path):
        give_up(f"no file {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        give_up(f"unreadable {path}: {str(error).splitlines()[0]}")

    name = globals().get("cell")
    if name:
        if not layout.has_cell(name):
            give_up(f"no cell {name} in {path}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(sorted(cell.name for cell in tops)) or "none"
        give_up(f"{len(tops)} top cells in {path} ({names}), name one with -rd cell=TOP")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


# Minimum coherence keeps shapes that touch only at a corner point apart. The default
# merge joins them, which would close a ring through a single vertex.
def pieces(region):
    return list(region.merged(True, 0).each())


def hole_polygons(polygon):
    return [pya.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]


def encloses(hole, gate):
    return gate.bbox().inside(hole.bbox()) and (gate - pya.Region(hole)).is_empty()


def stretch_without_contacts(ring, hole, contacts, reach):
    # Square sizing keeps the test along the ring and ignores its width: a stretch
    # fails only where the uncovered part of the ring reaches from the hole to the outside.
    body = pya.Region(ring)
    uncovered = body - (contacts & body).sized(reach)
    inner = pya.Region(hole)
    outer = pya.Region(ring.bbox().enlarged(10 * reach, 10 * reach)) - (body + inner)
    for piece in uncovered.each_merged():
        grown = pya.Region(piece).sized(1)
        if not (grown & inner).is_empty() and not (grown & outer).is_empty():
            return True
    return False


# Metal1 over the ring that closes a loop around the gate
def metal_loop(ring, metal1, gate):
    loop = pya.Region()
    for polygon in pieces(metal1 & pya.Region(ring)):
        if any(encloses(hole, gate) for hole in hole_polygons(polygon)):
            loop.insert(polygon)
    return loop


def surrounded(tap, gate):
    box = gate.bbox()
    far = tap.bbox() + box
    bands = [
        pya.Box(far.left, box.bottom, box.left, box.top),
        pya.Box(box.right, box.bottom, far.right, box.top),
        pya.Box(box.left, far.bottom, box.right, box.bottom),
        pya.Box(box.left, box.top, box.right, far.top),
    ]
    return all(not (tap & pya.Region(band)).is_empty() for band in bands)


def main():
    layout, top = open_layout()
    dbu = layout.dbu
    reach = round(contact_reach / dbu)

    activ = shapes(layout, top, activ_layer)
    gatpoly = shapes(layout, top, gatpoly_layer)
    cont = shapes(layout, top, cont_layer)
    metal1 = shapes(layout, top, metal1_layer)
    psd = shapes(layout, top, psd_layer)
    nwell = shapes(layout, top, nwell_layer)

    # nmos devices and ptap rings
    gates = (gatpoly & activ) - nwell - psd
    diffusion = (activ - psd - nwell).merged()
    devices = list(diffusion.interacting(gates).each_merged())
    # ptap as the kit's LVS deck takes it, with no tap under GatPoly
    tap = (activ & psd) - gatpoly - nwell
    rings = []
    for ring in pieces(tap):
        for hole in hole_polygons(ring):
            rings.append((hole.area(), ring, hole))
    rings.sort(key=lambda item: item[0])

    if not devices:
        give_up(f"no nmos device in {top.name}")

    failures = 0
    for device in devices:
        gate = gates & pya.Region(device)
        center = device.bbox().center()
        where = f"nmos at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"

        enclosing = [(ring, hole) for _, ring, hole in rings if encloses(hole, gate)]
        if not enclosing:
            reasons = ["gap in ring" if surrounded(tap, gate) else "no ring"]
        else:
            reasons = None
            for ring, hole in enclosing:
                faults = []
                loop = metal_loop(ring, metal1, gate)
                # only contacts under the loop's own Metal1 tie the ring
                if stretch_without_contacts(ring, hole, cont, reach):
                    faults.append("no contacts over a stretch of ring")
                elif not loop.is_empty() and stretch_without_contacts(ring, hole, cont & loop, reach):
                    faults.append("contacts off Metal1 over a stretch of ring")
                if loop.is_empty():
                    faults.append("broken Metal1 over ring")
                if not faults:
                    reasons = []
                    break
                if reasons is None:
                    reasons = faults

        for reason in reasons:
            print(f"{where}: {reason}")
        if reasons:
            failures += 1

    verdict = "fail" if failures else "pass"
    print(f"guard ring: {verdict}, {failures} of {len(devices)} nmos devices outside a good ring")
    sys.exit(1 if failures else 0)


try:
    main()
except Exception as error:
    give_up(f"crashed: {type(error).__name__}: {error}")
