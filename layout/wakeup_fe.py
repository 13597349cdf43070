import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from shapes import Canvas, box_of, shapes_of
from spice import microns, read_subckt

CELL = "wakeup_fe"
LIBRARY = "SG13_dev"

RING = 0.6
UNIT_GAP = 0.8
CLEARANCE = 1.0
# gate tracks in the channel, kept clear of both gate bars so that a stub from either row
# passes the far bar
CHANNEL_MARGIN = 0.7
CHANNEL_GAP = 0.35
TRACK_GAP = 0.4
GATE_TRACK = 0.5
RF_TRACK = 0.8
RISER_OFFSET = 0.6
PIN_VIAS = 6
PIN_TOP_VIAS = 2
PIN_SHIFT = 2.0
PIN_DISTANCE = 3.0
COLUMN = 0.8
RESISTOR_PITCH = {"rhigh": 2.0, "bias": 1.6}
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


def transistor(kit, instance, fingers=None):
    if instance.model not in TRANSISTORS:
        raise ValueError(f"{instance.name}: no PCell for {instance.model}")
    width, count = microns(instance.params["w"]), int(instance.params.get("ng", "1"))
    if fingers is not None:
        width, count = width / count * fingers, fingers
    return kit.cell(TRANSISTORS[instance.model], model=instance.model, w=f"{width:g}u", l=instance.params["l"], ng=str(count))


def gate_bar(canvas, frame, geometry, origin, tie=False):
    activ, gates = geometry["activ"], geometry["poly"]
    left, right = origin.x + gates[0].left - activ.left, origin.x + gates[-1].right - activ.left
    top = origin.y + activ.height()
    canvas.dbox("poly", frame * box_of(left, top + 0.18, right, top + 0.62))
    canvas.cuts_in(frame, "cont", left + 0.07, top + 0.32, right - 0.07, top + 0.48)
    if tie:
        left, right = origin.x + 0.02, origin.x + activ.width() - 0.02
    metal = box_of(left, top + 0.27, right, top + 0.53)
    canvas.dbox("metal1", frame * metal)
    return metal


def detector(canvas, kit, devices):
    pair, replica, bias = (devices["xm1"], devices["xm2"]), (devices["xm3"], devices["xm4"]), devices["xmb"]
    cascodes, diode = (devices["xmc1"], devices["xmc3"]), devices["xmcb"]
    source = pair[0].nets[2]
    sizes = {(one.model, one.params["w"], one.params["l"], one.params.get("ng", "1"), one.params.get("m", "1"))
             for one in (*pair, *replica, bias)}
    if len(sizes) != 1 or int(pair[0].params.get("m", "1")) != 2:
        raise ValueError("the array needs one device size for the pair, replica and bias diode, each with m=2")
    for one in (*pair, *replica, bias):
        if one.nets[2] != source or one.nets[3] != source:
            raise ValueError(f"{one.name}: the array needs its source and bulk on {source}")
    if len({(one.params["w"], one.params["l"], one.params.get("ng", "1")) for one in cascodes}) != 1 \
            or any(int(one.params.get("m", "1")) != 2 for one in cascodes) or int(diode.params.get("m", "1")) != 4:
        raise ValueError("the array needs two cascodes of one size with m=2 and a cascode diode with m=4")
    finger = {round(microns(one.params["w"]) / int(one.params.get("ng", "1")), 6) for one in (pair[0], cascodes[0], diode)}
    if len(finger) != 1:
        raise ValueError("the array needs one finger width for every device")

    # one row, point-mirrored into the second; mirror-symmetric in unit size, so the
    # gate stubs of the two rows never meet
    order = [None, pair[0], diode, replica[0], cascodes[0], bias, cascodes[1], replica[1], diode, pair[1], None]

    dummy = transistor(kit, pair[0], fingers=1)
    units = {None: dummy}
    for instance in order[1:-1]:
        units[instance.name] = transistor(kit, instance)
    cell_of = lambda instance: units[None if instance is None else instance.name]
    height = kit.geometry(units[pair[0].name])["activ"].height()

    columns, x = [], 0.0
    for instance in order:
        geometry = kit.geometry(cell_of(instance))
        columns.append((instance, x, geometry))
        x += geometry["activ"].width() + UNIT_GAP
    width = x - UNIT_GAP

    # drain and source tracks over each row, gate tracks in the channel between the rows
    outputs = [cascodes[0].nets[0], cascodes[1].nets[0]]
    nets = [pair[0].nets[0], replica[0].nets[0], bias.nets[0], diode.nets[0], *outputs, source]
    span = (height - 2 * 0.3 - (len(nets) - 1) * TRACK_GAP) / len(nets)
    tracks = {net: (0.3 + n * (span + TRACK_GAP), 0.3 + n * (span + TRACK_GAP) + span) for n, net in enumerate(nets)}
    gates = [pair[0].nets[1], bias.nets[1], pair[1].nets[1], diode.nets[1]]
    channel, y = {}, height + CHANNEL_MARGIN
    for net in gates:
        wide = RF_TRACK if net in (pair[0].nets[1], pair[1].nets[1]) else GATE_TRACK
        channel[net] = (y, y + wide)
        y += wide + CHANNEL_GAP
    total = y - CHANNEL_GAP + CHANNEL_MARGIN + height
    turn = pya.DTrans(2, False, width, total)
    frames = (pya.DTrans(), turn)

    # guard ring and tracks
    ring = box_of(-CLEARANCE - RING, -CLEARANCE - RING, width + CLEARANCE + RING, total + CLEARANCE + RING)
    canvas.ring(ring, RING, "p")

    for frame in frames:
        for net, (bottom, top) in tracks.items():
            if net == source:
                canvas.dbox("metal2", frame * box_of(ring.left, bottom, ring.right, top))
                for side in (ring.left, ring.right - RING):
                    canvas.cuts_in(frame, "via1", side + 0.05, bottom + 0.05, side + RING - 0.05, top - 0.05)
            else:
                canvas.dbox("metal2", frame * box_of(0, bottom, width, top))

    # units, gate bars and stubs
    for instance, left, geometry in columns:
        activ = geometry["activ"]
        origin = pya.DPoint(left, 0)
        place = pya.DTrans(left - activ.left, -activ.bottom)
        for frame in frames:
            canvas.place(cell_of(instance), frame * place)
            metal = gate_bar(canvas, frame, geometry, origin, tie=instance is None)
            for n, strip in enumerate(geometry["metal1"]):
                middle = left + strip.center().x - activ.left
                canvas.dbox("metal1", frame * box_of(middle - 0.13, 0, middle + 0.13, height))
                if instance is None:
                    canvas.dbox("metal1", frame * box_of(middle - 0.13, height - 0.1, middle + 0.13, metal.top))
                    net = source
                else:
                    net = instance.nets[2] if n % 2 == 0 else instance.nets[0]
                bottom, top = tracks[net]
                canvas.cuts_in(frame, "via1", middle - 0.1, bottom + 0.1, middle + 0.1, top - 0.1)
            if instance is not None:
                bar = frame * metal
                stub = frame * box_of(left + 0.5, 0, left + 0.8, 1)
                low, high = channel[instance.nets[1]]
                middle = (low + high) / 2
                spread = (high - low) / 2 - 0.05
                canvas.box("metal1", stub.left, min(bar.bottom, middle - spread), stub.right, max(bar.top, middle + spread))
                canvas.cuts("via1", stub.left, middle - spread + 0.05, stub.right, middle + spread - 0.05)

    # risers join each net of the two rows, one column per net of a unit
    risers = {}
    for instance, left, geometry in columns:
        if instance is None:
            continue
        joined = [net for net in (instance.nets[0], instance.nets[2]) if net != source]
        centre = left + geometry["activ"].width() / 2
        offsets = [0.0] if len(joined) == 1 else [-RISER_OFFSET, RISER_OFFSET]
        for net, offset in zip(joined, offsets):
            middle = centre + offset
            spots = [frame * box_of(0, tracks[net][0], 1, tracks[net][1]) for frame in frames]
            if net in channel:
                spots.append(box_of(0, channel[net][0], 1, channel[net][1]))
            for spot in spots:
                canvas.cuts("via2", middle - COLUMN / 2 + 0.05, spot.bottom + 0.05, middle + COLUMN / 2 - 0.05, spot.top - 0.05)
            risers.setdefault(net, []).append((middle, min(spot.bottom for spot in spots), max(spot.top for spot in spots)))

    return {"ring": ring, "width": width, "height": height, "total": total, "channel": channel, "risers": risers,
            "source": source, "gates": gates, "outputs": outputs}


def heads(kit, cell):
    metal = kit.geometry(cell)["metal1"]
    return sorted(metal, key=lambda shape: shape.bottom)


def chain(segments, start):
    ordered, net, left = [], start, list(segments)
    while left:
        found = next(segment for segment in left if net in segment.nets[:2])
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


def resistor(kit, instance):
    params = {key: instance.params[key] for key in ("w", "l", "b") if key in instance.params}
    return kit.cell(instance.model, **params)


def loads(canvas, kit, first, second, supply, middle, base):
    """Two series loads as A B B A, each joined across the top."""
    placed, outputs = [], []
    for segments in (first, second):
        outputs.append(next(net for net in ends(segments) if net != supply))
        placed.append(chain(segments, outputs[-1]))
    order = [placed[0][0], placed[1][1], placed[1][0], placed[0][1]]
    pitch = RESISTOR_PITCH["rhigh"]
    body = kit.geometry(resistor(kit, order[0]))["box"]
    left = middle - (3 * pitch + body.width()) / 2 - body.left
    bottoms, tops = [], []
    for n, segment in enumerate(order):
        cell = resistor(kit, segment)
        trans = pya.DTrans(left + n * pitch, base)
        canvas.place(cell, trans)
        low, high = (trans * head for head in heads(kit, cell))
        bottoms.append(low)
        tops.append(high)

    def via_on(head):
        canvas.cuts("via1", head.left + 0.05, head.bottom + 0.03, head.right - 0.05, head.top - 0.03)

    canvas.box("metal2", tops[0].left, tops[0].bottom, tops[3].right, tops[3].top)
    via_on(tops[0])
    via_on(tops[3])
    canvas.box("metal1", tops[1].left, tops[1].bottom, tops[2].right, tops[2].top)
    canvas.box("metal2", bottoms[1].left, bottoms[1].bottom, bottoms[3].right, bottoms[3].top)
    via_on(bottoms[1])
    via_on(bottoms[3])
    return {"outputs": {outputs[0]: bottoms[0], outputs[1]: bottoms[2]}, "supply": bottoms[3], "top": base + body.top}


def bias_resistor(canvas, kit, segments, gate_net, left, base):
    ordered = chain(segments, gate_net)
    pitch = RESISTOR_PITCH["bias"]
    placed = []
    for n, segment in enumerate(ordered):
        cell = resistor(kit, segment)
        body = kit.geometry(cell)["box"]
        trans = pya.DTrans(left - body.left + n * pitch, base)
        canvas.place(cell, trans)
        placed.append([trans * head for head in heads(kit, cell)])
    for n in range(len(placed) - 1):
        side = 0 if n % 2 == 0 else 1
        one, other = placed[n][side], placed[n + 1][side]
        canvas.box("metal1", one.left, one.bottom, other.right, other.top)
    last = 1 if (len(placed) - 1) % 2 == 1 else 0
    return {"gate": placed[0][1], "supply": placed[-1][last], "right": left + (len(placed) - 1) * pitch + body.width(),
            "top": base + body.top}


def terminations(canvas, kit, first, second, right, middle):
    """Two rppd resistors, the second mirrored above the first, with their gate ends joined."""
    cell = resistor(kit, first)
    box = kit.geometry(cell)["box"]
    low, high = heads(kit, cell)
    left = right - box.right
    span = 2 * box.top + 0.38
    bottom = middle - span / 2
    lower = pya.DTrans(left, bottom)
    upper = pya.DTrans(0, True, left, bottom + span)
    canvas.place(cell, lower)
    canvas.place(resistor(kit, second), upper)
    joined = (lower * high) + (upper * high)
    canvas.dbox("metal1", joined)
    return {"lower": lower * low, "upper": upper * low, "joined": joined}


def decap(canvas, kit, instance, right, bottom):
    """PMOS capacitor units in two rows facing a shared gate bar, inside an ntap ring in one NWell."""
    count = int(instance.params.get("m", "1"))
    cell = transistor(kit, instance)
    geometry = kit.geometry(cell)
    activ, gates = geometry["activ"], geometry["poly"]
    height, spacing, gap, clearance = activ.height(), 1.2, 0.6, 0.8
    columns = (count + 1) // 2
    inner = columns * activ.width() + (columns - 1) * gap
    ring = box_of(right - inner - 2 * (clearance + RING), bottom, right, bottom + 2 * (clearance + RING) + 2 * height + spacing)
    start = ring.left + RING + clearance
    low = ring.bottom + RING + clearance
    middle = low + height + spacing / 2
    for n in range(count):
        column, row = n % columns, n // columns
        x = start + column * (activ.width() + gap)
        place = pya.DTrans(x - activ.left, low - activ.bottom)
        frame = pya.DTrans() if row == 0 else pya.DTrans(0, True, 0, 2 * middle)
        canvas.place(cell, frame * place)
        canvas.dbox("poly", frame * box_of(x + gates[0].left - activ.left, low + height + 0.18,
                                           x + gates[-1].right - activ.left, low + height + spacing - 0.18))
        canvas.cuts_in(frame, "cont", x + gates[0].left - activ.left + 0.07, middle - 0.08, x + gates[-1].right - activ.left - 0.07, middle + 0.08)
        for strip in geometry["metal1"]:
            centre = x + strip.center().x - activ.left
            canvas.dbox("metal1", frame * box_of(centre - 0.15, ring.bottom + RING / 2, centre + 0.15, low + 0.1))
    bar = box_of(start + gates[0].left - activ.left, middle - 0.25, start + inner - (activ.right - gates[-1].right), middle + 0.25)
    canvas.dbox("metal1", bar)
    canvas.box("psd", start - 0.18, low - 0.3, start + inner + 0.18, low + 2 * height + spacing + 0.3)
    canvas.ring(ring, RING, "n")
    canvas.dbox("nwell", ring.enlarged(0.4, 0.4))
    return {"ring": ring, "bar": bar}


def pin(canvas, kit, name, x, y):
    # arrays at every level, because single top vias put tens of ohms before the termination
    stack = kit.cell("via_stack", b_layer="Metal2", t_layer="TopMetal2", vn_columns=PIN_VIAS, vn_rows=PIN_VIAS,
                     vt1_columns=PIN_TOP_VIAS, vt1_rows=PIN_TOP_VIAS, vt2_columns=PIN_TOP_VIAS, vt2_rows=PIN_TOP_VIAS)
    canvas.place(stack, pya.DTrans(x, y))
    canvas.label("topmetal2", name, x, y)
    return kit.geometry(stack)["box"].moved(pya.DVector(x, y))


def main(netlist, out):
    ports, devices = read_subckt(netlist, CELL)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    canvas, kit = Canvas(layout, top), Kit(layout)

    array = detector(canvas, kit, devices)
    ring, channel, width = array["ring"], array["channel"], array["width"]
    output, replica_out = array["outputs"]
    source = array["source"]
    plus, gate_net, minus, cascode_net = array["gates"]
    supply = devices["xmc"].nets[0]
    if {supply, source, plus, minus} != set(ports):
        raise ValueError(f"the ports {' '.join(ports)} are not the supplies and rf inputs that the layout labels")
    by_prefix = lambda prefix: [devices[name] for name in sorted(devices) if name.startswith(prefix)]

    # loads and their straps
    lower_strap = (ring.top + 0.6, ring.top + 1.2)
    upper_strap = (ring.top + 1.6, ring.top + 2.2)
    straps = {replica_out: lower_strap, output: upper_strap}
    load = loads(canvas, kit, by_prefix("xrl1"), by_prefix("xrl2"), supply, width / 2, upper_strap[1] + 0.6 + 0.45)
    for net, head in load["outputs"].items():
        low, high = straps[net]
        canvas.box("metal1", head.left, low, head.right, head.top)
        canvas.cuts("via1", head.left + 0.05, low + 0.05, head.right - 0.05, high - 0.05)
    for net, (low, high) in straps.items():
        xs = [x for x, _, _ in array["risers"][net]]
        head = load["outputs"][net]
        canvas.box("metal2", min(xs + [head.left]) - COLUMN / 2, low, max(xs + [head.right]) + COLUMN / 2, high)
        for x in xs:
            canvas.cuts("via2", x - COLUMN / 2 + 0.05, low + 0.05, x + COLUMN / 2 - 0.05, high - 0.05)
        canvas.label("metal2", net, (xs[0] + xs[-1]) / 2, (low + high) / 2)
    for net, risers in array["risers"].items():
        for x, low, high in risers:
            canvas.box("metal3", x - COLUMN / 2, low, x + COLUMN / 2, straps[net][1] if net in straps else high)

    # bias resistor into the cascode diode, and the risers beside the array
    riser = box_of(ring.right + 0.6, channel[gate_net][0], ring.right + 0.6 + COLUMN, channel[gate_net][1])
    cascode_left = riser.right + 0.6
    bias = bias_resistor(canvas, kit, by_prefix("xrb"), cascode_net, cascode_left + COLUMN + 0.8, ring.bottom + 0.45)
    head = bias["gate"]
    low, high = channel[cascode_net]
    cascode_riser = box_of(cascode_left, min(low, head.bottom), cascode_left + COLUMN, max(high, head.top))
    canvas.dbox("metal3", cascode_riser)
    canvas.box("metal2", cascode_riser.left, head.bottom, head.right, head.top)
    canvas.cuts("via1", head.left + 0.03, head.bottom + 0.03, head.right - 0.03, head.top - 0.03)
    canvas.cuts("via2", cascode_riser.left + 0.05, head.bottom, cascode_riser.right - 0.05, head.top)
    canvas.box("metal2", 0, low, cascode_riser.right, high)
    canvas.cuts("via2", cascode_riser.left + 0.05, low + 0.05, cascode_riser.right - 0.05, high - 0.05)
    canvas.label("metal2", cascode_net, width / 2, (low + high) / 2)

    # channel tracks out to the terminations and the riser
    ends_on = {net: next(one for one in by_prefix("xrt") if net in one.nets[:2] and gate_net in one.nets[:2]) for net in (plus, minus)}
    terminal = terminations(canvas, kit, ends_on[plus], ends_on[minus], ring.left - 1.2, sum(channel[gate_net]) / 2)
    lower, upper, joined = terminal["lower"], terminal["upper"], terminal["joined"]
    for net, head in ((plus, lower), (minus, upper)):
        low, high = channel[net]
        canvas.box("metal2", head.left, low, width, high)
        canvas.box("metal2", head.left, min(low, head.bottom), head.right, max(high, head.top))
        canvas.cuts("via1", head.left + 0.05, head.bottom + 0.05, head.right - 0.05, head.top - 0.05)
    low, high = channel[gate_net]
    canvas.box("metal2", joined.left, low, riser.right, high)
    canvas.cuts("via1", joined.left + 0.1, low + 0.05, joined.right - 0.1, high - 0.05)
    canvas.cuts("via2", riser.left + 0.05, low + 0.05, riser.right - 0.05, high - 0.05)
    canvas.label("metal2", gate_net, (ring.left + joined.right) / 2, (low + high) / 2)

    # rf pins on the left edge, each strapped to its termination as wide as its via stack
    for net, head, shift in ((plus, lower, -PIN_SHIFT), (minus, upper, PIN_SHIFT)):
        y = head.center().y + shift
        pad = pin(canvas, kit, net, joined.left - PIN_DISTANCE, y)
        canvas.box("metal2", pad.left, min(pad.bottom, head.bottom), head.right, max(pad.top, head.top))

    # decoupling capacitor on top
    cap = decap(canvas, kit, devices["xmc"], bias["right"] + 0.2, max(load["top"], bias["top"]) + 0.8)
    bar, well = cap["bar"], cap["ring"]
    canvas.box("metal3", riser.left, riser.bottom, riser.right, bar.top)
    canvas.stack(1, 3, riser.left, bar.bottom, riser.right, bar.top)
    for head, side in ((load["supply"], 0.8), (bias["supply"], 0.0)):
        canvas.box("metal2", head.left, head.bottom, head.right + side + 0.6, head.top)
        canvas.cuts("via1", head.left + 0.03, head.bottom + 0.03, head.right - 0.03, head.top - 0.03)
        canvas.box("metal2", head.right + side, head.bottom, head.right + side + 0.6, well.bottom + RING)
        canvas.cuts("via1", head.right + side + 0.05, well.bottom + 0.05, head.right + side + 0.55, well.bottom + RING - 0.05)
    canvas.label("metal1", supply, well.center().x, well.bottom + RING / 2)
    canvas.label("metal1", source, ring.center().x, ring.bottom + RING / 2)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


main(netlist, out)
