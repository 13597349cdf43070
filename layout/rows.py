import pya

from devices import Block, fingers_of, transistor
from shapes import box_of

RING = 0.6
CLEARANCE = 1.0
UNIT_GAP = 0.8
TRACK = 0.5
TRACK_GAP = 0.4
STRIP = 0.13
STUB = 0.15
MIN_TRACK = 4.2
COLUMN = 1.4
RISER_REACH = 0.3


class Unit:
    """One PCell in a row, with the net of each Metal1 strip from the left and its gate net."""

    def __init__(self, cell, strips, gate):
        self.cell, self.strips, self.gate = cell, strips, gate


def device_unit(kit, instance, fingers=None):
    drain, gate, source = instance.nets[:3]
    count = fingers_of(instance) if fingers is None else fingers
    return Unit(transistor(kit, instance, fingers), [source if n % 2 == 0 else drain for n in range(count + 1)], gate)


def dummy_unit(kit, instance, tap_net):
    return Unit(transistor(kit, instance, fingers=1), [tap_net, tap_net], None)


def halves(instance):
    count = fingers_of(instance)
    return [count - count // 2, count // 2] if count > 1 else [1]


def span(net, xs, margin, width):
    """A track's extent over its strips, at least long enough for a riser to find room beside its neighbours."""
    left, right = min(xs) - margin, max(xs) + margin
    grow = max(0.0, MIN_TRACK - (right - left)) / 2
    left, right = left - grow, right + grow
    shift = max(0.0, -0.5 - left) - max(0.0, right - width - 0.5)
    return net, left + shift, right + shift


def columns(centres, width):
    """A riser column for each net, as near its own devices as the pitch allows and inside the row."""
    order = sorted(centres, key=centres.get)
    chosen, last = {}, None
    for net in order:
        chosen[net] = last = centres[net] if last is None else max(centres[net], last + COLUMN)
    limit = width - COLUMN / 2
    for net in reversed(order):
        chosen[net] = limit = min(chosen[net], limit)
        limit -= COLUMN
    return chosen


def lanes(spans):
    """Greedy interval colouring: a lane number for each (name, left, right)."""
    ends, chosen = [], {}
    for name, left, right in sorted(spans, key=lambda span: span[1]):
        for lane, end in enumerate(ends):
            if end + TRACK_GAP <= left:
                ends[lane] = right
                chosen[name] = lane
                break
        else:
            chosen[name] = len(ends)
            ends.append(right)
    return chosen, len(ends)


def ringed_row(kit, name, units, tap, tap_net):
    """Units in one row inside a closed tap ring; source and drain tracks below, gate tracks above."""
    block = Block(kit.layout, name)
    canvas = block.canvas
    layout = kit.layout

    # spread small rows so that every net can rise out of the block in a column of its own
    nets = {net for unit in units for net in unit.strips + [unit.gate] if net not in (None, tap_net)}
    natural = sum(kit.geometry(unit.cell)["activ"].width() for unit in units)
    gap = max(UNIT_GAP, (COLUMN * (len(nets) + 1) - natural) / max(len(units) - 1, 1))

    placed, x = [], 0.0
    for unit in units:
        geometry = kit.geometry(unit.cell)
        activ = geometry["activ"]
        canvas.place(unit.cell, pya.DTrans(x - activ.left, -activ.bottom))
        placed.append((unit, x, geometry))
        x += activ.width() + gap
    width = x - gap
    height = max(geometry["activ"].height() for _, _, geometry in placed)

    # gate bars and the spans of every track
    strips, stubs = [], []
    for unit, left, geometry in placed:
        activ, gates = geometry["activ"], geometry["poly"]
        top = activ.height()
        low, high = left + gates[0].left - activ.left, left + gates[-1].right - activ.left
        middle = (low + high) / 2
        low, high = min(low, middle - 0.25), max(high, middle + 0.25)
        if unit.gate is None:
            bar = box_of(left + 0.02, top + 0.27, left + activ.width() - 0.02, top + 0.53)
        else:
            bar = box_of(low, top + 0.27, high, top + 0.53)
        canvas.box("poly", low, top + 0.18, high, top + 0.62)
        canvas.cuts("cont", low + 0.07, top + 0.32, high - 0.07, top + 0.48)
        canvas.dbox("metal1", bar)
        if unit.gate is not None:
            stubs.append((unit.gate, middle, bar))
        for strip, net in zip(geometry["metal1"], unit.strips):
            centre = left + strip.center().x - activ.left
            strips.append((net, centre, top))
            if unit.gate is None:
                canvas.box("metal1", centre - STRIP, top - 0.1, centre + STRIP, bar.top)

    # one riser column per net, so that the nets of a row never compete for room
    spots = [(net, centre) for net, centre, _ in strips if net != tap_net] + [(net, middle) for net, middle, _ in stubs]
    centres = {net: sum(x for n, x in spots if n == net) / sum(1 for n, _ in spots if n == net) for net, _ in spots}
    column = columns(centres, width)
    reach = lambda net: [column[net] - RISER_REACH, column[net] + RISER_REACH]
    below = [span(net, [c for n, c, _ in strips if n == net] + reach(net), 0.3, width)
             for net in dict.fromkeys(n for n, _, _ in strips if n != tap_net)]
    above = [span(net, [c for n, c, _ in stubs if n == net] + reach(net), 0.35, width) for net in dict.fromkeys(n for n, _, _ in stubs)]
    lower, lower_count = lanes(below)
    upper, upper_count = lanes(above)
    first = height + 0.53 + TRACK_GAP
    band_of = lambda lane: (-0.6 - lane * (TRACK + TRACK_GAP) - TRACK, -0.6 - lane * (TRACK + TRACK_GAP))
    gate_band_of = lambda lane: (first + lane * (TRACK + TRACK_GAP), first + lane * (TRACK + TRACK_GAP) + TRACK)

    bottom = band_of(lower_count - 1)[0] if lower_count else -0.3
    ceiling = gate_band_of(upper_count - 1)[1] if upper_count else height + 0.62
    inner = box_of(-CLEARANCE, bottom - CLEARANCE, width + CLEARANCE, ceiling + CLEARANCE)
    ring = inner.enlarged(RING, RING)
    canvas.ring(ring, RING, tap)
    if tap == "n":
        canvas.dbox("nwell", ring.enlarged(0.4, 0.4))
        canvas.box("psd", -0.3, -0.3, width + 0.3, height + 0.3)

    # source and drain tracks, strips down to them or to the ring
    for net, left, right in below:
        low, high = band_of(lower[net])
        track = canvas.box("metal2", left, low, right, high)
        block.pin(net, "metal2", track, column[net])
    for net, centre, top in strips:
        if net == tap_net:
            canvas.box("metal1", centre - STRIP, inner.bottom - 0.1, centre + STRIP, top)
            continue
        low, high = band_of(lower[net])
        canvas.box("metal1", centre - STRIP, low, centre + STRIP, top)
        canvas.cuts("via1", centre - 0.1, low + 0.1, centre + 0.1, high - 0.1)

    # gate tracks and stubs up to them
    for net, left, right in above:
        low, high = gate_band_of(upper[net])
        track = canvas.box("metal2", left, low, right, high)
        block.pin(net, "metal2", track, column[net])
    for net, middle, bar in stubs:
        low, high = gate_band_of(upper[net])
        canvas.box("metal1", middle - STUB, bar.bottom, middle + STUB, high)
        canvas.cuts("via1", middle - 0.1, low + 0.1, middle + 0.1, high - 0.1)

    block.pin(tap_net, "metal1", box_of(ring.left, ring.top - RING, ring.right, ring.top), group="ring")
    block.pin(tap_net, "metal1", box_of(ring.left, ring.bottom, ring.right, ring.bottom + RING), group="ring")
    block.ring = ring
    return block

