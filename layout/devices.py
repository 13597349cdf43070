import pya

from shapes import Canvas, shapes_of
from spice import microns

LIBRARY = "SG13_dev"
TRANSISTORS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, LIBRARY, params)
        return self.cells[key]

    def geometry(self, cell):
        unique = lambda boxes: sorted(set(boxes), key=lambda shape: (shape.left, shape.bottom))
        activ = shapes_of(cell, self.layout, "activ")
        return {
            "activ": max(activ, key=lambda shape: shape.area()) if activ else None,
            "metal1": unique(shapes_of(cell, self.layout, "metal1")),
            "poly": unique(shapes_of(cell, self.layout, "poly")),
            "box": cell.dbbox(),
        }


class Block:
    """A cell of its own with named pins, each a metal box and the x where a riser may leave it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.pins = {}
        self.tags = {}

    def pin(self, name, metal, box, x=None, group=None):
        self.pins.setdefault(name, []).append(Pin(name, metal, box, box.center().x if x is None else x, group))

    def tag(self, name, metal, box):
        self.tags[name] = (metal, box)

    def box(self):
        return self.cell.dbbox()


class Pin:
    def __init__(self, name, metal, box, x, group=None):
        self.name, self.metal, self.box, self.x, self.group = name, metal, box, x, group

    def moved(self, trans):
        box = trans * self.box
        return Pin(self.name, self.metal, box, (trans * pya.DPoint(self.x, self.box.center().y)).x, self.group)


class Placed:
    def __init__(self, block, trans):
        self.block, self.trans = block, trans
        self.pins = {name: [pin.moved(trans) for pin in pins] for name, pins in block.pins.items()}
        self.tags = {name: (metal, trans * box) for name, (metal, box) in block.tags.items()}

    def box(self):
        return self.trans * self.block.box()


def at(block, left, bottom):
    """The block with the lower left corner of its bounding box at (left, bottom)."""
    box = block.box()
    return Placed(block, pya.DTrans(left - box.left, bottom - box.bottom))


def fingers_of(instance):
    return int(instance.params.get("ng", "1"))


def finger_width(instance):
    return round(microns(instance.params["w"]) / fingers_of(instance), 6)


def transistor(kit, instance, fingers=None):
    if instance.model not in TRANSISTORS:
        raise ValueError(f"{instance.name}: no PCell for {instance.model}")
    width, count = microns(instance.params["w"]), fingers_of(instance)
    if fingers is not None:
        width, count = width / count * fingers, fingers
    return kit.cell(TRANSISTORS[instance.model], model=instance.model, w=f"{width:g}u", l=instance.params["l"], ng=str(count))


def resistor(kit, instance):
    params = {key: instance.params[key] for key in ("w", "l", "b") if key in instance.params}
    return kit.cell(instance.model, **params)


def heads(kit, cell):
    metal = kit.geometry(cell)["metal1"]
    return sorted(metal, key=lambda shape: shape.bottom)


def series(segments, start):
    ordered, net, left = [], start, list(segments)
    while left:
        found = next((segment for segment in left if net in segment.nets[:2]), None)
        if found is None:
            raise ValueError(f"{' '.join(one.name for one in left)}: not in series from {start}")
        left.remove(found)
        ordered.append(found)
        net = found.nets[1] if found.nets[0] == net else found.nets[0]
    return ordered


def ends(segments):
    count = {}
    for segment in segments:
        for net in segment.nets[:2]:
            count[net] = count.get(net, 0) + 1
    return [net for net, seen in count.items() if seen == 1]


def by_prefix(devices, prefix):
    return [devices[name] for name in sorted(devices) if name.startswith(prefix)]

