import pya

from devices import Block, by_prefix, ends, finger_width, fingers_of, heads, resistor, series, transistor
from rows import halves
from shapes import box_of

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
# room between the detector and the first stage for the risers of det and ref
GUEST_GAP = 2.8
OUTLET_PITCH = 1.4
STUB = 0.3
STUB_SPACE = 0.25
RESISTOR_PITCH = {"rhigh": 2.0, "bias": 1.6}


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


def check(devices, first):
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
    if len({finger_width(one) for one in (pair[0], cascodes[0], diode, *first)}) != 1:
        raise ValueError("the array needs one finger width for every device, the first stage's too")
    a, b, cascode, tail = first
    if (a.params["w"], a.params["l"], a.params.get("ng", "1")) != (b.params["w"], b.params["l"], b.params.get("ng", "1")) \
            or any(int(one.params.get("m", "1")) != 2 for one in (a, b)) \
            or any(int(one.params.get("m", "1")) != 1 for one in (cascode, tail) if one is not None):
        raise ValueError("the first stage needs a pair of one size with m=2, a cascode and a tail with m=1")
    fed = a.nets[2] if cascode is None else cascode.nets[2]
    if a.nets[2] != b.nets[2] or tail.nets[0] != fed or tail.nets[2] != source \
            or (cascode is not None and cascode.nets[0] != a.nets[2]):
        raise ValueError("the first stage needs its pair, cascode and tail stacked, the tail's source on the array's")
    return pair, replica, bias, cascodes, diode, source


def array(canvas, kit, devices, first):
    pair, replica, bias, cascodes, diode, source = check(devices, first)
    a, b, cascode, tail = first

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
        columns.append((instance, x, geometry, (cell_of(instance),) * 2, (instance,) * 2))
        x += geometry["activ"].width() + UNIT_GAP
    width = x - UNIT_GAP

    # first stage point-mirrored about its own centre, cascode and tail split between the rows
    guest_dummy = transistor(kit, a, fingers=1)
    guest_order = [((guest_dummy, guest_dummy), (None, None)), ((transistor(kit, a),) * 2, (a, a))]
    for one in (cascode, tail):
        if one is None:
            continue
        # a single finger stays whole in the first row, with a dummy of its size in the second
        if fingers_of(one) == 1:
            guest_order.append(((transistor(kit, one),) * 2, (one, None)))
        else:
            guest_order.append((tuple(transistor(kit, one, fingers=count) for count in halves(one)), (one, one)))
    guest_order += [((transistor(kit, b),) * 2, (b, b)), ((guest_dummy, guest_dummy), (None, None))]
    guest, x = [], width + GUEST_GAP
    for cells, instances in guest_order:
        geometry = kit.geometry(cells[0])
        slot = max(kit.geometry(cell)["activ"].width() for cell in cells)
        guest.append((instances[0], x, geometry, cells, instances))
        x += slot + UNIT_GAP
    guest_left, guest_right = width + GUEST_GAP, x - UNIT_GAP

    # drain and source tracks over each row, gate tracks in the channel between the rows
    outputs = [cascodes[0].nets[0], cascodes[1].nets[0]]
    nets = [pair[0].nets[0], replica[0].nets[0], bias.nets[0], diode.nets[0], *outputs, source]
    span = (height - 2 * 0.3 - (len(nets) - 1) * TRACK_GAP) / len(nets)
    bands = [(0.3 + n * (span + TRACK_GAP), 0.3 + n * (span + TRACK_GAP) + span) for n in range(len(nets))]
    tracks = dict(zip(nets, bands))
    gates = [pair[0].nets[1], bias.nets[1], pair[1].nets[1], diode.nets[1]]
    channel, y = {}, height + CHANNEL_MARGIN
    for net in gates:
        wide = RF_TRACK if net in (pair[0].nets[1], pair[1].nets[1]) else GATE_TRACK
        channel[net] = (y, y + wide)
        y += wide + CHANNEL_GAP
    total = y - CHANNEL_GAP + CHANNEL_MARGIN + height
    frames = (pya.DTrans(), pya.DTrans(2, False, width, total))
    guest_frames = (pya.DTrans(), pya.DTrans(2, False, guest_left + guest_right, total))

    # the first stage shares out the bands of the detector's own tracks
    outer = bands[:-1]
    guest_nets = [a.nets[0], b.nets[0], a.nets[2]] + ([cascode.nets[2]] if cascode is not None else [])
    share = [len(outer) // len(guest_nets) + (1 if n < len(outer) % len(guest_nets) else 0) for n in range(len(guest_nets))]
    starts = [sum(share[:n]) for n in range(len(share))]
    guest_tracks = {net: (outer[start][0], outer[start + count - 1][1]) for net, start, count in zip(guest_nets, starts, share)}
    guest_tracks[source] = tracks[source]
    guest_channel = {a.nets[1]: channel[pair[0].nets[1]], b.nets[1]: channel[pair[1].nets[1]], tail.nets[1]: channel[bias.nets[1]]}
    if cascode is not None:
        guest_channel[cascode.nets[1]] = channel[diode.nets[1]]

    # the first stage's outputs leave from the upper row's tracks beyond the last dummy, clear of the band above
    first = (a.nets[0], b.nets[0])
    outlets = {net: guest_right + UNIT_GAP + COLUMN / 2 + n * OUTLET_PITCH for n, net in enumerate(first)}
    inner_right = max(outlets.values()) + COLUMN / 2 + 0.1

    # guard ring and tracks
    ring = box_of(-CLEARANCE - RING, -CLEARANCE - RING, inner_right + CLEARANCE + RING, total + CLEARANCE + RING)
    canvas.ring(ring, RING, "p")

    for frame in frames:
        for net, (bottom, top) in tracks.items():
            if net == source:
                band = frame * box_of(0, bottom, 1, top)
                canvas.box("metal2", ring.left, band.bottom, ring.right, band.top)
                for side in (ring.left, ring.right - RING):
                    canvas.cuts("via1", side + 0.05, band.bottom + 0.05, side + RING - 0.05, band.top - 0.05)
            else:
                canvas.dbox("metal2", frame * box_of(0, bottom, width, top))
    for frame in guest_frames:
        for net, (bottom, top) in guest_tracks.items():
            if net != source:
                canvas.dbox("metal2", frame * box_of(guest_left, bottom, guest_right, top))

    # units, gate bars and stubs
    risers, stubs = {}, []
    for placed, frames_here, gate_tracks in ((columns, frames, channel), (guest, guest_frames, guest_channel)):
        for _, left, geometry, cells, instances in placed:
            for frame, cell, instance in zip(frames_here, cells, instances):
                geometry = kit.geometry(cell)
                activ = geometry["activ"]
                origin = pya.DPoint(left, 0)
                place = pya.DTrans(left - activ.left, -activ.bottom)
                canvas.place(cell, frame * place)
                metal = gate_bar(canvas, frame, geometry, origin, tie=instance is None)
                for n, strip in enumerate(geometry["metal1"]):
                    middle = left + strip.center().x - activ.left
                    canvas.dbox("metal1", frame * box_of(middle - 0.13, 0, middle + 0.13, height))
                    if instance is None:
                        canvas.dbox("metal1", frame * box_of(middle - 0.13, height - 0.1, middle + 0.13, metal.top))
                        net = source
                    else:
                        net = instance.nets[2] if n % 2 == 0 else instance.nets[0]
                    bottom, top = (tracks if placed is columns else guest_tracks)[net]
                    canvas.cuts_in(frame, "via1", middle - 0.1, bottom + 0.1, middle + 0.1, top - 0.1)
                if instance is not None:
                    stub = frame * box_of(left + 0.5, 0, left + 0.8, 1)
                    stubs.append((frame is frames_here[1], frame * metal, stub.left, gate_tracks[instance.nets[1]]))

        # risers join each net of the two rows, one column per net of a unit
        own = tracks if placed is columns else guest_tracks
        for instance, left, geometry, _, _ in placed:
            if instance is None:
                continue
            joined = [net for net in (instance.nets[0], instance.nets[2]) if net != source]
            centre = left + geometry["activ"].width() / 2
            offsets = [0.0] if len(joined) == 1 else [-RISER_OFFSET, RISER_OFFSET]
            for net, offset in zip(joined, offsets):
                middle = centre + offset
                spots = [frame * box_of(0, own[net][0], 1, own[net][1]) for frame in frames_here]
                if net in channel and placed is columns:
                    spots.append(box_of(0, channel[net][0], 1, channel[net][1]))
                for spot in spots:
                    canvas.cuts("via2", middle - COLUMN / 2 + 0.05, spot.bottom + 0.05, middle + COLUMN / 2 - 0.05, spot.top - 0.05)
                risers.setdefault(net, []).append((middle, min(spot.bottom for spot in spots), max(spot.top for spot in spots)))

    for net, x in outlets.items():
        spot = guest_frames[1] * box_of(guest_left, guest_tracks[net][0], guest_right, guest_tracks[net][1])
        canvas.box("metal2", guest_right - 0.5, spot.bottom, inner_right, spot.top)
        canvas.cuts("via2", x - COLUMN / 2 + 0.05, spot.bottom + 0.05, x + COLUMN / 2 - 0.05, spot.top - 0.05)
        outlets[net] = (x, spot.bottom)

    # gate stubs into the channel; the first stage is not mirror-symmetric, so a stub of the second row
    # slides along its bar where it would meet one of the first row
    firsts = [x for second, _, x, _ in stubs if not second]
    for second, bar, x, (low, high) in stubs:
        if second:
            spots = [x] + sorted((bar.left + n * 0.05 for n in range(int((bar.width() - STUB) / 0.05) + 1)), key=lambda spot: abs(spot - x))
            x = next((spot for spot in spots if all(abs(spot - other) >= STUB + STUB_SPACE for other in firsts)), None)
            if x is None:
                raise ValueError(f"no room for a gate stub on the bar at {bar}")
        middle = (low + high) / 2
        spread = (high - low) / 2 - 0.05
        canvas.box("metal1", x, min(bar.bottom, middle - spread), x + STUB, max(bar.top, middle + spread))
        canvas.cuts("via1", x, middle - spread + 0.05, x + STUB, middle + spread - 0.05)

    # det and ref down to the first stage's gate tracks, between the two groups
    feeds = {}
    for n, net in enumerate((a.nets[1], b.nets[1])):
        low, high = guest_channel[net]
        middle = width + 0.8 + n * 1.2
        canvas.box("metal2", middle - COLUMN / 2, low, guest_right, high)
        canvas.cuts("via2", middle - COLUMN / 2 + 0.05, low + 0.05, middle + COLUMN / 2 - 0.05, high - 0.05)
        feeds[net] = (middle, low)

    return {"ring": ring, "width": width, "height": height, "total": total, "channel": channel, "risers": risers,
            "source": source, "gates": gates, "outputs": outputs, "feeds": feeds, "first": first, "outlets": outlets}


def loads(canvas, kit, first, second, supply, middle, base):
    """Two series loads as A B B A, each joined across the top."""
    placed, outputs = [], []
    for segments in (first, second):
        outputs.append(next(net for net in ends(segments) if net != supply))
        placed.append(series(segments, outputs[-1]))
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
    return {"outputs": {outputs[0]: bottoms[0], outputs[1]: bottoms[2]}, "supply": bottoms[3], "top": base + body.top,
            "box": box_of(left + body.left, base + body.bottom, left + 3 * pitch + body.right, base + body.top)}


def bias_resistor(canvas, kit, segments, gate_net, left, base):
    ordered = series(segments, gate_net)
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


def pin(canvas, kit, x, y):
    # arrays at every level, because single top vias put tens of ohms before the termination
    stack = kit.cell("via_stack", b_layer="Metal2", t_layer="TopMetal2", vn_columns=PIN_VIAS, vn_rows=PIN_VIAS,
                     vt1_columns=PIN_TOP_VIAS, vt1_rows=PIN_TOP_VIAS, vt2_columns=PIN_TOP_VIAS, vt2_rows=PIN_TOP_VIAS)
    canvas.place(stack, pya.DTrans(x, y))
    return kit.geometry(stack)["box"].moved(pya.DVector(x, y))


def detector(kit, devices, first):
    """The detector array with the first stage's pair and tail inside its ring, its loads, bias and rf feed."""
    block = Block(kit.layout, "detector")
    canvas = block.canvas
    array_of = array(canvas, kit, devices, first)
    ring, channel, width = array_of["ring"], array_of["channel"], array_of["width"]
    output, replica_out = array_of["outputs"]
    source = array_of["source"]
    plus, gate_net, minus, cascode_net = array_of["gates"]
    supply = devices["xmc"].nets[0]

    # loads and their straps, carried on to the first stage's gate feeds
    lower_strap = (ring.top + 0.6, ring.top + 1.2)
    upper_strap = (ring.top + 1.6, ring.top + 2.2)
    straps = {replica_out: lower_strap, output: upper_strap}
    load = loads(canvas, kit, by_prefix(devices, "xrl1"), by_prefix(devices, "xrl2"), supply, width / 2, upper_strap[1] + 0.6 + 0.45)
    for net, head in load["outputs"].items():
        low, high = straps[net]
        canvas.box("metal1", head.left, low, head.right, head.top)
        canvas.cuts("via1", head.left + 0.05, low + 0.05, head.right - 0.05, high - 0.05)
    for net, (low, high) in straps.items():
        xs = [x for x, _, _ in array_of["risers"][net]]
        head = load["outputs"][net]
        feed, bottom = array_of["feeds"][net]
        strap = canvas.box("metal2", min(xs + [head.left]) - COLUMN / 2, low, feed + COLUMN / 2, high)
        for x in xs + [feed]:
            canvas.cuts("via2", x - COLUMN / 2 + 0.05, low + 0.05, x + COLUMN / 2 - 0.05, high - 0.05)
        canvas.box("metal3", feed - COLUMN / 2, bottom, feed + COLUMN / 2, high)
        block.tag(net, "metal2", box_of((xs[0] + xs[-1]) / 2 - 0.5, low, (xs[0] + xs[-1]) / 2 + 0.5, high))
    for net, risers in array_of["risers"].items():
        for x, low, high in risers:
            canvas.box("metal3", x - COLUMN / 2, low, x + COLUMN / 2, straps[net][1] if net in straps else high)

    # first stage outputs up out of the ring, one riser each
    for net in array_of["first"]:
        x, low = array_of["outlets"][net]
        riser = canvas.box("metal3", x - COLUMN / 2, low, x + COLUMN / 2, ring.top + 2.8)
        block.pin(net, "metal3", box_of(riser.left, riser.top - 0.8, riser.right, riser.top), x)

    # bias resistor into the cascode diode, and the risers beside the array
    riser = box_of(ring.right + 0.6, channel[gate_net][0], ring.right + 0.6 + COLUMN, channel[gate_net][1])
    cascode_left = riser.right + 0.6
    bias = bias_resistor(canvas, kit, by_prefix(devices, "xrb"), cascode_net, cascode_left + COLUMN + 0.8, ring.bottom + 0.45)
    head = bias["gate"]
    low, high = channel[cascode_net]
    top = max(load["top"], bias["top"])
    cascode_riser = box_of(cascode_left, min(low, head.bottom), cascode_left + COLUMN, top)
    canvas.dbox("metal3", cascode_riser)
    canvas.box("metal2", cascode_riser.left, head.bottom, head.right, head.top)
    canvas.cuts("via1", head.left + 0.03, head.bottom + 0.03, head.right - 0.03, head.top - 0.03)
    canvas.cuts("via2", cascode_riser.left + 0.05, head.bottom, cascode_riser.right - 0.05, head.top)
    canvas.box("metal2", 0, low, cascode_riser.right, high)
    canvas.cuts("via2", cascode_riser.left + 0.05, low + 0.05, cascode_riser.right - 0.05, high - 0.05)
    block.pin(cascode_net, "metal3", box_of(cascode_riser.left, top - 0.8, cascode_riser.right, top))
    block.tag(cascode_net, "metal2", box_of(width / 2 - 0.5, low, width / 2 + 0.5, high))

    # channel tracks out to the terminations and the riser
    ends_on = {net: next(one for one in by_prefix(devices, "xrt") if net in one.nets[:2] and gate_net in one.nets[:2])
               for net in (plus, minus)}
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
    canvas.box("metal3", riser.left, riser.bottom, riser.right, top)
    block.pin(gate_net, "metal3", box_of(riser.left, top - 0.8, riser.right, top))
    block.tag(gate_net, "metal2", box_of(ring.left, low, joined.right, high))

    # rf pins on the left edge, each strapped to its termination as wide as its via stack
    for net, head, shift in ((plus, lower, -PIN_SHIFT), (minus, upper, PIN_SHIFT)):
        y = head.center().y + shift
        pad = pin(canvas, kit, joined.left - PIN_DISTANCE, y)
        canvas.box("metal2", pad.left, min(pad.bottom, head.bottom), head.right, max(pad.top, head.top))
        block.tag(net, "topmetal2", box_of(pad.left, pad.bottom, pad.right, pad.top))

    # supply heads strapped out on Metal2
    for head in (load["supply"], bias["supply"]):
        canvas.box("metal2", head.left, head.bottom, head.right, head.top)
        canvas.cuts("via1", head.left + 0.03, head.bottom + 0.03, head.right - 0.03, head.top - 0.03)
        block.pin(supply, "metal2", head)
    block.pin(source, "metal1", box_of(ring.left, ring.top - RING, ring.right, ring.top))

    block.ring = ring
    block.loads = load["box"].enlarged(1.0, 1.0)
    block.side = box_of(riser.left - 0.6, ring.bottom, bias["right"] + 0.6, top)
    return block


def decap(kit, instance):
    """PMOS capacitor units in two rows facing a shared gate bar, inside an ntap ring in one NWell."""
    block = Block(kit.layout, "decap")
    canvas = block.canvas
    count = int(instance.params.get("m", "1"))
    cell = transistor(kit, instance)
    geometry = kit.geometry(cell)
    activ, gates = geometry["activ"], geometry["poly"]
    height, spacing, gap, clearance = activ.height(), 1.2, 0.6, 0.8
    columns = (count + 1) // 2
    inner = columns * activ.width() + (columns - 1) * gap
    ring = box_of(0, 0, inner + 2 * (clearance + RING), 2 * (clearance + RING) + 2 * height + spacing)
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
    block.pin(instance.nets[1], "metal1", bar)
    block.pin(instance.nets[0], "metal1", box_of(ring.left, ring.top - RING, ring.right, ring.top), group="ring")
    block.pin(instance.nets[0], "metal1", box_of(ring.left, ring.bottom, ring.right, ring.bottom + RING), group="ring")
    return block
