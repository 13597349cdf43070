import pya

from devices import Block, by_prefix, ends, heads, resistor, series
from rows import device_unit, dummy_unit, ringed_row
from shapes import box_of

PITCH = 1.6
TAB = 1.6
TAB_GAP = 0.4


def first_stage(devices):
    return devices["xa1a"], devices["xa1b"], devices.get("xc1"), devices["xt1"]


def stages(devices):
    found, k = [], 2
    while f"xa{k}a" in devices:
        found.append(k)
        k += 1
    return found


def outputs(devices, k):
    return devices[f"xa{k}a"].nets[0], devices[f"xa{k}b"].nets[0]


def stage(kit, devices, k, tap_net):
    """The pair as A B B A between dummies, then the cascode, the tail and the settle switch, in one ptap ring."""
    a, b = devices[f"xa{k}a"], devices[f"xa{k}b"]
    cascode, tail, switch = devices[f"xc{k}"], devices[f"xt{k}"], devices[f"xw{k}n"]
    for one in (a, b):
        if int(one.params.get("m", "1")) != 2:
            raise ValueError(f"{one.name}: the stage's pair needs m=2")
    units = [dummy_unit(kit, a, tap_net), device_unit(kit, a), device_unit(kit, b), device_unit(kit, b), device_unit(kit, a),
             dummy_unit(kit, a, tap_net), device_unit(kit, cascode), device_unit(kit, tail), device_unit(kit, switch)]
    return ringed_row(kit, f"stage{k}", units, "p", tap_net)


def capacitors(kit, devices, tap_net):
    """The band-limit capacitors and the inverter's NMOS, in one ptap ring."""
    units = []
    for instance in by_prefix(devices, "xcb"):
        units += [device_unit(kit, instance)] * int(instance.params.get("m", "1"))
    units.append(device_unit(kit, devices["xin"]))
    return ringed_row(kit, "capacitors", units, "p", tap_net)


def switches(kit, devices, supply):
    """The settle switches' PMOS and the inverter's PMOS, in one ntap ring."""
    units = [device_unit(kit, devices[f"xw{k}p"]) for k in stages(devices)]
    units.append(device_unit(kit, devices["xip"]))
    return ringed_row(kit, "switches", units, "n", supply)


def path(pieces):
    """Joins chains that share end nets into one series path: a list of (segments, start net)."""
    first = pieces[0]
    net = next(one for one in ends(first) if all(one not in ends(other) for other in pieces[1:]))
    ordered, left = [], list(pieces)
    while left:
        piece = next(one for one in left if net in ends(one))
        left.remove(piece)
        segments = series(piece, net)
        ordered.append((segments, net))
        net = next(one for one in ends(piece) if one != net)
    return ordered


def resistors(kit, name, pieces):
    """Series chains joined end to end as one row of segments, bridged alternately at the top and bottom."""
    block = Block(kit.layout, name)
    canvas = block.canvas
    ordered = path(pieces)
    segments = [segment for piece, _ in ordered for segment in piece]
    junctions, count = {}, 0
    for (piece, _), (_, start) in zip(ordered, ordered[1:]):
        count += len(piece)
        junctions[count - 1] = start

    placed = []
    for n, segment in enumerate(segments):
        cell = resistor(kit, segment)
        body = kit.geometry(cell)["box"]
        trans = pya.DTrans(n * PITCH - body.left, -body.bottom)
        canvas.place(cell, trans)
        placed.append([trans * head for head in heads(kit, cell)])
    pins = []
    for n in range(len(placed) - 1):
        side = 1 if n % 2 == 0 else 0
        one, other = placed[n][side], placed[n + 1][side]
        bridge = canvas.box("metal1", one.left, one.bottom, other.right, other.top)
        if n in junctions:
            pins.append((junctions[n], bridge, side))

    # free ends, the last one at the bottom after an even count
    piece, start = ordered[-1]
    finish = next(net for net in ends(piece) if net != start)
    pins.append((ordered[0][1], placed[0][0], 0))
    last = 0 if len(placed) % 2 == 0 else 1
    pins.append((finish, placed[-1][last], last))

    # each pin a Metal2 tab over its head, as long as its neighbours on that side allow
    for net, head, side in pins:
        centre = head.center().x
        others = [other.center().x for _, other, where in pins if where == side and other is not head]
        reach = min([TAB] + [(abs(x - centre) - TAB_GAP) / 2 for x in others])
        tab = box_of(centre - reach, head.bottom, centre + reach, head.top)
        canvas.dbox("metal2", tab)
        canvas.cuts("via1", centre - 0.1, head.bottom + 0.03, centre + 0.1, head.top - 0.03)
        block.pin(net, "metal2", tab)
    return block


def loads(kit, devices, k):
    """A stage's loads and shunt halves as one row: shunt, load, load, shunt."""
    pieces = [by_prefix(devices, f"xs{k}a"), by_prefix(devices, f"xl{k}a"), by_prefix(devices, f"xl{k}b"), by_prefix(devices, f"xs{k}b")]
    return resistors(kit, f"loads{k}", [piece for piece in pieces if piece])
