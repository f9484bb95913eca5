"""MiM capacitor arrays of cap_mim_m3_1 units: a matched pair in a ring of dummies, or one plain capacitor."""

from dataclasses import dataclass

import klayout.db as kdb

from islib import tech
from islib.draw import Canvas, cut_positions, nm, rule
from islib.params import check_int, snapped_length
from islib.placement import MAX_UNITS, numbered, place

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# The kit's generator for cap_mim_m3_1 draws units of 2 to 30 um a side.
UNIT_RANGE = (2.0, 30.0)

# met3 plate beyond the capm on every side. It holds a row of via2 at capm.8 from the capm,
# or a dummy's shorting via3 at capm.5.
MARGIN = 500

# Units with plates of their own sit 2 um apart. That keeps each plate 1.5 um from any other
# capm (capm.11 as Magic checks it asks 1.34) and leaves a 1 um bus in the middle of each
# channel with 0.5 um to the top plates on either side (m4.5b).
GAP = 2000
BUS = 1000

# Units of one capacitor share one plate, so only the capm spacing holds them apart.
SHARED_GAP = rule("capm.2a")

VIA3_PITCH = 1000


@dataclass(frozen=True)
class MimArray:
    """Units of w x l um. `units` holds one count for a single capacitor on one shared plate,
    or two counts for a matched pair placed in common centroid, each unit on its own plate.
    """

    w: float
    l: float
    units: tuple
    ring: bool = True
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        for name in ("w", "l"):
            object.__setattr__(self, name, snapped_length(name, getattr(self, name), *UNIT_RANGE))
        if not isinstance(self.units, tuple) or len(self.units) not in (1, 2):
            raise ValueError(f"units: {self.units!r} is not one count, or a pair of counts such as (2, 2)")
        if not isinstance(self.ring, bool):
            raise ValueError(f"ring: {self.ring!r} is not True or False")
        if len(self.units) == 1:
            check_int("units", self.units[0], 1, MAX_UNITS)
            if self.ring:
                raise ValueError("ring: a single capacitor is one plate with nothing to match, "
                                 "so it takes no dummy ring")
        else:
            place(self.units, "common_centroid")

    @property
    def matched(self):
        return len(self.units) == 2

    @property
    def ports(self):
        if not self.matched:
            return ["TOP", "BOT"]
        return ["TOPA", "BOTA", "TOPB", "BOTB"] + (["VSS"] if self.ring else [])

    @property
    def grid(self):
        """Rows of labels from the bottom up: A, B, D for a matched pair, C for a single capacitor."""
        if not self.matched:
            count = self.units[0]
            rows = max(divisor for divisor in range(1, count + 1)
                       if count % divisor == 0 and divisor * divisor <= count)
            return tuple(("C",) * (count // rows) for _ in range(rows))
        row = place(self.units, "common_centroid")[0]
        if not self.ring:
            return (tuple(label for label in row if label != "D"),)
        dummies = ("D",) * len(row)
        return (dummies, row, dummies)

    def nets(self, label):
        """(top, bottom) plate nets of a unit."""
        if label == "C":
            return "TOP", "BOT"
        if label == "D":
            return "VSS", "VSS"
        return f"TOP{label}", f"BOT{label}"

    def instances(self):
        lines = []
        for label, number in numbered(self.grid):
            top, bottom = self.nets(label)
            lines.append(f"X{label}{number} {top} {bottom} {MODEL} w={self.w:.6g} l={self.l:.6g}")
        return lines


def _capm_boxes(mim, gap):
    width, length = nm(mim.w), nm(mim.l)
    boxes = []
    for row_index, row in enumerate(mim.grid):
        for column, label in enumerate(row):
            left, bottom = column * (width + gap), row_index * (length + gap)
            boxes.append((row_index, column, label, kdb.Box(left, bottom, left + width, bottom + length)))
    return boxes


def _top_contacts(canvas, capm):
    size = rule("via3.1")
    inset = rule("capm.4")
    xs = cut_positions(capm.left + inset, capm.right - inset, size, VIA3_PITCH - size)
    ys = cut_positions(capm.bottom + inset, capm.top - inset, size, VIA3_PITCH - size)
    for x in xs:
        for y in ys:
            canvas.box("via3", x, y, x + size, y + size)


def _unit(canvas, capm):
    canvas.box("capm", capm.left, capm.bottom, capm.right, capm.top)
    canvas.box("met4", capm.left, capm.bottom, capm.right, capm.top)
    _top_contacts(canvas, capm)


def _draw_single(mim, canvas):
    units = _capm_boxes(mim, SHARED_GAP)
    area = kdb.Box()
    for _, _, _, capm in units:
        canvas.box("capm", capm.left, capm.bottom, capm.right, capm.top)
        _top_contacts(canvas, capm)
        area += capm
    canvas.box("met4", area.left, area.bottom, area.right, area.top)
    plate = area.enlarged(MARGIN, MARGIN)
    canvas.box("met3", plate.left, plate.bottom, plate.right, plate.top)
    canvas.port("TOP", "met4", kdb.Box(area.right - MARGIN, area.bottom, area.right, area.top))
    canvas.port("BOT", "met3", kdb.Box(plate.left, plate.bottom, area.left, plate.top))


def _short_dummy(canvas, capm, side):
    """A via3 column in the plate margin on `side`, under the top plate drawn out to it."""
    size = rule("via3.1")
    near, far = rule("capm.5"), rule("capm.5") + size
    if side in ("left", "right"):
        left, right = (capm.left - far, capm.left - near) if side == "left" else (capm.right + near, capm.right + far)
        for y in cut_positions(capm.bottom, capm.top, size, rule("via3.2")):
            canvas.box("via3", left, y, right, y + size)
        cover = kdb.Box(min(left - rule("m4.3"), capm.left), capm.bottom,
                        max(right + rule("m4.3"), capm.right), capm.top)
    else:
        bottom, top = (capm.bottom - far, capm.bottom - near) if side == "down" else (capm.top + near, capm.top + far)
        for x in cut_positions(capm.left, capm.right, size, rule("via3.2")):
            canvas.box("via3", x, bottom, x + size, top)
        cover = kdb.Box(capm.left, min(bottom - rule("m4.3"), capm.bottom),
                        capm.right, max(top + rule("m4.3"), capm.top))
    canvas.box("met4", cover.left, cover.bottom, cover.right, cover.top)


def _bottom_contacts(canvas, capm, side, bus):
    """A via2 row in the plate margin on `side` ("up" or "down"), and met2 from it into `bus`."""
    size = rule("via2.1a")
    enclosure = rule("via2.4")
    xs = cut_positions(capm.left, capm.right, size, rule("via2.2"))
    if side == "down":
        bottom, top = capm.bottom - rule("capm.8") - size, capm.bottom - rule("capm.8")
    else:
        bottom, top = capm.top + rule("capm.8"), capm.top + rule("capm.8") + size
    for x in xs:
        canvas.box("via2", x, bottom, x + size, top)
    left, right = xs[0] - enclosure, xs[-1] + size + enclosure
    if side == "down":
        canvas.box("met2", left, bus.bottom, right, top + rule("via2.5"))
    else:
        canvas.box("met2", left, bottom - rule("via2.5"), right, bus.top)


def _draw_matched(mim, canvas):
    units = _capm_boxes(mim, GAP)
    last_row = len(mim.grid) - 1
    last_column = len(mim.grid[0]) - 1

    # a bus in the middle of the channel on each side of the row, from its first unit to past the array
    first = next(capm for _, _, label, capm in units if label != "D")
    end = max(capm.right for _, _, _, capm in units) + MARGIN + GAP // 2
    channels = {
        "up": kdb.Box(first.left, first.top + (GAP - BUS) // 2, end, first.top + (GAP + BUS) // 2),
        "down": kdb.Box(first.left, first.bottom - (GAP + BUS) // 2, end, first.bottom - (GAP - BUS) // 2),
    }

    # A's top plate goes up and its bottom plate down, B's the other way round
    routes = {"A": ("up", "down"), "B": ("down", "up")}
    for row, column, label, capm in units:
        _unit(canvas, capm)
        plate = capm.enlarged(MARGIN, MARGIN)
        canvas.box("met3", plate.left, plate.bottom, plate.right, plate.top)
        if label == "D":
            side = ("down" if row == 0 else "up" if row == last_row
                    else "left" if column == 0 else "right" if column == last_column else None)
            _short_dummy(canvas, capm, side)
            continue
        top_side, bottom_side = routes[label]
        bus = channels[top_side]
        stub = kdb.Box(capm.left, capm.top, capm.right, bus.top) if top_side == "up" else \
            kdb.Box(capm.left, bus.bottom, capm.right, capm.bottom)
        canvas.box("met4", stub.left, stub.bottom, stub.right, stub.top)
        _bottom_contacts(canvas, capm, bottom_side, channels[bottom_side])

    # buses, with their pins past the last column
    nets = {"up": ("TOPA", "BOTB"), "down": ("TOPB", "BOTA")}
    for side, channel in channels.items():
        top_net, bottom_net = nets[side]
        for metal, net in (("met4", top_net), ("met2", bottom_net)):
            canvas.box(metal, channel.left, channel.bottom, channel.right, channel.top)
            canvas.port(net, metal, kdb.Box(channel.right - GAP // 2, channel.bottom, channel.right, channel.top))

    if mim.ring:
        _ring_plate(canvas, units, last_row, last_column)


def _ring_plate(canvas, units, last_row, last_column):
    """Join the dummies' plates into one met3 ring, which crosses the channels at both ends."""
    plates = {(row, column): capm.enlarged(MARGIN, MARGIN) for row, column, _, capm in units}
    for row in (0, last_row):
        first, last = plates[(row, 0)], plates[(row, last_column)]
        canvas.box("met3", first.left, first.bottom, last.right, first.top)
    for column in (0, last_column):
        low, high = plates[(0, column)], plates[(last_row, column)]
        canvas.box("met3", low.left, low.bottom, low.right, high.top)
    low, high = plates[(0, 0)], plates[(last_row, 0)]
    canvas.port("VSS", "met3", kdb.Box(low.left, low.top, low.right, high.bottom))


def draw(mim: MimArray, name: str) -> Canvas:
    canvas = Canvas(name)
    if mim.matched:
        _draw_matched(mim, canvas)
    else:
        _draw_single(mim, canvas)
    canvas.move_to_origin()
    return canvas
