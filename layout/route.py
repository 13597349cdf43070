import pya

from rows import TRACK_GAP
from shapes import box_of

DROP = 0.25
SPACE = 0.3
STEP = 0.1
LANE = 0.4
LANE_PITCH = 0.65
STACK = {"metal1": 1, "metal2": 2, "metal3": 3}
TOP = 1e6


def metal3_of(layout, placed):
    """The Metal3 shapes of a placed block, in top coordinates."""
    index = layout.find_layer(30, 0)
    found = []
    if index is not None:
        for shape in placed.block.cell.begin_shapes_rec(index).each():
            found.append(placed.trans * shape.shape().dbbox().transformed(shape.dtrans()))
    return found


class Router:
    """Metal3 risers from the pins into a channel of Metal4 trunks, one lane per net where trunks overlap."""

    def __init__(self, canvas, obstacles, floor):
        self.canvas = canvas
        self.fixed = list(obstacles)
        self.floor = floor
        self.risers = []

    def riser(self, net, pin, rising):
        y = pin.box.center().y
        low, high = (y, TOP) if rising else (self.floor, y)
        if pin.metal == "metal3":
            candidates = [pin.x]
        else:
            count = int((pin.box.width() - 2 * (DROP + 0.05)) / STEP) + 1
            candidates = sorted((pin.box.left + DROP + 0.05 + n * STEP for n in range(max(count, 1))), key=lambda x: abs(x - pin.x))

        def clashes(x, crossing):
            room = box_of(x - DROP, low, x + DROP, high).enlarged(SPACE, SPACE)
            if any(room.overlaps(box) and not box.overlaps(pin.box) for box in self.fixed):
                return True
            for other, _, column, up, _ in self.risers:
                near = 1e-6 < abs(column - x) < 2 * DROP + SPACE if other == net else abs(column - x) < 2 * DROP + SPACE
                if near and (up == rising or crossing or other == net):
                    return True
            return False

        for crossing in (True, False):
            for x in candidates:
                if not clashes(x, crossing):
                    self.risers.append((net, pin, x, rising, y))
                    return x
        raise ValueError(f"{net}: no room for a riser from {pin.box}")

    def trunks(self, bottom):
        spans = {}
        for net, _, x, _, _ in self.risers:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))

        # a riser from below may share a column with one from above only if its net's lane lies lower
        under = {net: set() for net in spans}
        for net, _, x, rising, _ in self.risers:
            for other, _, column, up, _ in self.risers:
                if rising and not up and other != net and abs(column - x) < 2 * DROP + SPACE:
                    under[other].add(net)

        lane, rows = {}, []
        while len(lane) < len(spans):
            ready = [net for net in spans if net not in lane and under[net] <= set(lane)]
            if not ready:
                raise ValueError(f"risers of {' '.join(sorted(set(spans) - set(lane)))} cross in a cycle")
            for net in sorted(ready, key=lambda net: spans[net][0]):
                left, right = spans[net][0] - DROP, spans[net][1] + DROP
                start = max([lane[other] + 1 for other in under[net]], default=0)
                row = start
                while row < len(rows) and any(left < end + TRACK_GAP and begin < right + TRACK_GAP for begin, end in rows[row]):
                    row += 1
                while row >= len(rows):
                    rows.append([])
                rows[row].append((left, right))
                lane[net] = row
        self.lane = {net: bottom + 0.5 + row * LANE_PITCH for net, row in lane.items()}
        self.spans = spans
        return 0.5 + len(rows) * LANE_PITCH

    def draw(self, shift):
        """Draws the risers and trunks; shift gives the distance that a pin of a block above has moved."""
        canvas = self.canvas
        for net, pin, x, rising, _ in self.risers:
            box = pin.box.moved(pya.DVector(0, shift(pin)))
            y = box.center().y
            lane = self.lane[net]
            if pin.metal == "metal3":
                low, high = (box.top - 0.1, lane + LANE) if rising else (lane, box.bottom + 0.1)
            else:
                low, high = (y, lane + LANE) if rising else (lane, y)
                canvas.stack(STACK[pin.metal], 3, x - DROP, y - DROP, x + DROP, y + DROP)
            canvas.box("metal3", x - DROP, low, x + DROP, high)
            canvas.cuts("via3", x - DROP + 0.05, lane + 0.05, x + DROP - 0.05, lane + LANE - 0.05)
        for net, (left, right) in self.spans.items():
            lane = self.lane[net]
            canvas.box("metal4", left - DROP, lane, right + DROP, lane + LANE)
