import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import chain
from detector import decap, detector
from devices import Kit, Placed, at
from route import LANE, Router, metal3_of
from shapes import Canvas
from spice import read_subckt

CELL = "wakeup_fe"
GAP = 1.0
CLEAR = 1.2
PROBES = ["det", "ref", "vg", "vc"]


def pack(blocks, regions, bottom, height, stack=True):
    """Blocks from the left of each region on a skyline, each as low as it fits under height, or on the floor only."""
    placed, waiting = [], list(blocks)
    for left, right in regions:
        skyline = [(left, right, bottom)]
        for block in list(waiting):
            box = block.box()
            best = None
            for start, _, _ in skyline:
                end = start + box.width()
                if end > right + 1e-6:
                    continue
                level = max(top for one, other, top in skyline if one < end and other > start)
                if not stack and level > bottom + 1e-6:
                    continue
                if level + box.height() <= bottom + height + 1e-6 and (best is None or level < best[1]):
                    best = (start, level)
            if best is None:
                continue
            start, level = best
            placed.append(at(block, start, level))
            waiting.remove(block)
            end, top = start + box.width() + GAP, level + box.height() + GAP
            cut = []
            for one, other, high in skyline:
                if other <= start or one >= end:
                    cut.append((one, other, high))
                    continue
                if one < start:
                    cut.append((one, start, high))
                if other > end:
                    cut.append((end, other, high))
            cut.append((start, min(end, right), top))
            skyline = sorted(cut)
    return placed, waiting


def carve(regions, columns):
    """The regions less room around each riser that rises through them."""
    pieces = []
    for left, right in regions:
        for x in sorted(columns):
            if left < x + CLEAR and x - CLEAR < right:
                pieces.append((left, x - CLEAR))
                left = max(left, x + CLEAR)
        pieces.append((left, right))
    return [(left, right) for left, right in pieces if right > left]


def requests_of(lower, side, upper, ports, channel):
    """A riser for every pin of a net that leaves its block: up from below the channel, down from above it."""
    names = {}
    for one in lower + side + upper:
        for name in one.pins:
            names.setdefault(name, set()).add(id(one))
    requests = []
    for one in lower + side + upper:
        for name, pins in one.pins.items():
            if len(names[name]) < 2 and name not in ports:
                continue
            seen = set()
            rising = lambda pin: one in lower or (one in side and pin.box.center().y < channel)
            for pin in sorted(pins, key=lambda pin: -pin.box.center().y if rising(pin) else pin.box.center().y):
                if pin.group is not None and (pin.group, rising(pin)) in seen:
                    continue
                seen.add((pin.group, rising(pin)))
                requests.append((name, pin, rising(pin)))

    # fixed risers first, then the shortest tracks
    requests.sort(key=lambda request: (request[1].metal != "metal3", request[1].box.width()))
    return requests


class Plan:
    """One placement of the blocks around the channel, routed and measured."""

    def __init__(self, canvas, obstacles, lower, side, upper, channel, ports):
        self.lower, self.side, self.upper, self.channel = lower, side, upper, channel
        self.router = Router(canvas, obstacles, channel)
        requests = requests_of(lower, side, upper, ports, channel)
        for name, pin, rising in requests:
            self.router.riser(name, pin, rising)
        self.height = self.router.trunks(channel)

        # blocks beside the detector must reach past the channel, pins below it and above it
        beside = {id(pin) for one in side for pins in one.pins.values() for pin in pins}
        for name, pin, rising in requests:
            if id(pin) in beside and not rising and pin.box.bottom < channel + self.height:
                raise ValueError(f"{name}: a pin beside the detector lies in the channel")
        self.lift = channel + self.height + GAP - min(one.box().bottom for one in upper)
        boxes = [one.box() for one in lower + side] + [one.box().moved(pya.DVector(0, self.lift)) for one in upper]
        self.box = pya.DBox(min(box.left for box in boxes), min(box.bottom for box in boxes),
                            max(box.right for box in boxes), max(box.top for box in boxes))
        self.area = self.box.width() * self.box.height()


def plans(canvas, obstacles, front, band, upper, ports):
    """Every placement tried: the band beside the detector's loads, tall blocks beside the detector, the rest above the channel."""
    ring, load, bias = front.ring, front.loads, front.side
    edge = ring.left - 10.0
    floor = ring.top + 3.2
    regions = carve(((edge, load.left - GAP), (load.right + GAP, bias.left - GAP)),
                    [pin.x for pins in front.pins.values() for pin in pins if pin.metal == "metal3"])
    right = bias.right + 2 * GAP
    tallest_small = max(block.box().height() for block in band)
    tall = sorted(upper, key=lambda block: -block.box().height())
    seen = set()
    for stack in (True, False):
        for limit in sorted({load.top - floor, tallest_small}):
            lower, waiting = pack(band, regions, floor, limit, stack)
            lower = [Placed(front, pya.DTrans())] + lower
            channel = max(one.box().top for one in lower) + GAP
            far = channel + 1000.0
            for count in range(len(upper)):
                side, _ = pack(tall[:count], ((right + GAP, 1e4),), front.box().bottom, 1e4, False)
                rest = [block for block in upper if block not in tall[:count]] + waiting
                tallest = max(block.box().height() for block in rest)
                for order in (rest, sorted(rest, key=lambda block: -block.box().height())):
                    for step in range(16):
                        top = tallest + 1.0 + step * 1.5
                        above, left_over = pack(order, ((edge, right),), far, top, stack)
                        if left_over:
                            more, _ = pack(left_over, ((edge, 1e4),), far + top + GAP, tallest, stack)
                            above += more
                        key = tuple(sorted((one.block.cell.name, round(one.box().left, 3), round(one.box().bottom - channel, 3))
                                           for one in lower + side + above))
                        if key in seen:
                            continue
                        seen.add(key)
                        try:
                            yield Plan(canvas, obstacles, lower, side, above, channel, ports)
                        except ValueError:
                            continue


def main(netlist, out):
    ports, devices = read_subckt(netlist, CELL)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    canvas, kit = Canvas(layout, top), Kit(layout)

    supply = devices["xmc"].nets[0]
    ground = devices["xm1"].nets[2]
    stages = chain.stages(devices)
    front = detector(kit, devices, chain.first_stage(devices))
    rings = [chain.stage(kit, devices, k, ground) for k in stages]
    capacitors = chain.capacitors(kit, devices, ground)
    switches = chain.switches(kit, devices, supply)
    first_loads = chain.resistors(kit, "loads1", [chain.by_prefix(devices, "xl1a"), chain.by_prefix(devices, "xl1b")])
    stage_loads = [chain.loads(kit, devices, k) for k in stages]
    capacitor = decap(kit, devices["xmc"])

    # the smallest placement that routes
    obstacles = metal3_of(layout, Placed(front, pya.DTrans()))
    best = None
    for plan in plans(canvas, obstacles, front, rings + [switches, capacitors], stage_loads + [first_loads, capacitor], ports):
        if best is None or plan.area < best.area - 1e-6:
            best = plan
    if best is None:
        raise ValueError("no placement of the blocks routes")
    placed, above, router, channel, lift = best.lower + best.side, best.upper, best.router, best.channel, best.lift

    # the upper blocks moved down onto the channel
    far = min(one.box().bottom for one in above)
    for one in above:
        one.trans = pya.DTrans(pya.DVector(0, lift)) * one.trans
    router.draw(lambda pin: lift if pin.box.center().y >= far - 1e-6 else 0.0)
    for one in placed + above:
        canvas.place(one.block.cell, one.trans)

    # labels on metal in the top cell
    probes = set(ports + PROBES + [net for k in [1] + stages for net in chain.outputs(devices, k)])
    for name, (left, right) in router.spans.items():
        if name in probes:
            canvas.label("metal4", name, (left + right) / 2, router.lane[name] + LANE / 2)
    for name, (metal, box) in front.tags.items():
        if name in probes and name not in router.spans:
            canvas.dbox(metal, box)
            canvas.label(metal, name, box.center().x, box.center().y)
    missing = probes - set(router.spans) - set(front.tags)
    if missing:
        raise ValueError(f"no metal to label {' '.join(sorted(missing))} on")

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


main(netlist, out)
