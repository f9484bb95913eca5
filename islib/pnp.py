"""PNP 1:8 array of pnp_05v5 devices in common centroid, inside a ring of dummies."""

import math
from dataclasses import dataclass, replace

import klayout.db as kdb

from islib import tech
from islib.draw import Canvas, nm, rule
from islib.params import check_int
from islib.placement import numbered, place
from islib.ring import Ring, TapRing, draw_tap_ring, pin_box, spread

# The kit's two fixed devices, by emitter size in um
MODELS = {0.68: "sky130_fd_pr__pnp_05v5_W0p68L0p68", 3.4: "sky130_fd_pr__pnp_05v5_W3p40L3p40"}

# Emitter to base ring, and the base ring's width, in nm. Both are as the kit's characterised
# devices are drawn, because the model's base resistance assumes them; difftap.3 alone
# would allow a gap of 0.27 um.
BASE_GAP = 345
BASE_WIDTH = 360

# collector ring round the array and the contact pitch of every ring, in um
RING_WIDTH = 0.5
PITCH = 0.5

# width of the E1, E8 and B lines in nm
LINE = 400

# A met3 pad over a 3.4 um emitter is kept under 3 um wide, so that the B line beside it
# needs only the plain spacing (m3.3d).
MET3_PAD = 2800

DEVICE_NETS = {"A": ("VSS", "B", "E1"), "B": ("VSS", "B", "E8"), "D": ("VSS", "VSS", "VSS")}


@dataclass(frozen=True)
class PnpArray:
    """Nine devices of one emitter size in a 3 x 3 block, the 1 (A) in the centre and the 8 (B)
    round it, inside `dummies` rings of dummy devices.

    The bases are common. Every collector is the substrate, contacted by a ptap mesh between
    the devices and a ring round them on VSS. A dummy has its emitter and base on VSS too.
    """

    emitter: float
    ratio: tuple = (1, 8)
    dummies: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        value = self.emitter
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"emitter: {value!r} is not a length in um (the kit has 0.68 and 3.4)")
        if tech.snap(value) not in MODELS:
            raise ValueError(f"emitter: {value} um is not one of the kit's pnp_05v5 emitters, 0.68 or 3.4 um")
        object.__setattr__(self, "emitter", tech.snap(value))
        ratio = self.ratio
        if (not isinstance(ratio, tuple) or any(isinstance(count, bool) for count in ratio)
                or ratio != (1, 8)):
            raise ValueError(f"ratio: {ratio!r} is not 1:8, the only ratio drawn")
        check_int("dummies", self.dummies, 1, 2)
        if not isinstance(self.kit, str):
            raise ValueError(f"kit: {self.kit!r} is not a kit name")
        tech.check_kit(self.kit)

    @property
    def model(self):
        return MODELS[self.emitter]

    @property
    def grid(self):
        """Rows of labels from the bottom up: A for the 1, B for the 8 and D for a dummy."""
        return place(self.ratio, "common_centroid", self.dummies, rows=3, ring=True)

    @property
    def ports(self):
        return ["E1", "E8", "B", "VSS"]

    def instances(self):
        """One kit device per site, row by row from the bottom, as collector, base and emitter."""
        return [f"X{label}{number} {' '.join(DEVICE_NETS[label])} {self.model}"
                for label, number in numbered(self.grid)]

    def rings(self):
        """The collector ring and every base ring, as the cell's GDS has them."""
        canvas = Canvas("rings")
        shift = _draw(self, canvas)
        found = []
        for ring in _rings(self):
            inner = tuple(round(value + offset / 1000, 3) for value, offset in zip(ring.inner, shift + shift))
            found.append(replace(ring, inner=inner))
        return found


@dataclass(frozen=True)
class Sites:
    """Site pitch and half sizes in nm, out from each emitter's centre."""

    emitter: int        # half the emitter
    base: int           # inner edge of the base ring
    well: int           # n-well edge
    collector: int      # where the collector tap starts
    pitch: int
    count: int          # sites along each side

    def centre(self, index):
        return index * self.pitch

    def inner(self):
        """The hole of the collector ring, which every n-well sits in."""
        far = self.centre(self.count - 1) + self.collector
        return (-self.collector, -self.collector, far, far)


def sites(array: PnpArray):
    emitter = nm(array.emitter) // 2
    base = emitter + BASE_GAP
    well = base + BASE_WIDTH + rule("difftap.10")
    pitch = 2 * well + rule("nwell.2a")
    return Sites(emitter, base, well, well + rule("difftap.11"), pitch, 3 + 2 * array.dummies)


def _rings(array):
    """Collector and base rings in drawing coordinates, before the cell moves to the origin."""
    layout = sites(array)
    found = [Ring("ptap", tuple(value / 1000 for value in layout.inner()), RING_WIDTH, PITCH, "VSS",
                  kit=array.kit)]
    for row_index, row in enumerate(array.grid):
        for column, label in enumerate(row):
            x, y = layout.centre(column), layout.centre(row_index)
            hole = (x - layout.base, y - layout.base, x + layout.base, y + layout.base)
            net = "VSS" if label == "D" else "B"
            found.append(Ring("ntap", tuple(value / 1000 for value in hole), BASE_WIDTH / 1000, PITCH, net,
                              kit=array.kit))
    return found


def _box(canvas, layer, box):
    canvas.box(layer, box.left, box.bottom, box.right, box.top)


def _square(x, y, half):
    return kdb.Box(x - half, y - half, x + half, y + half)


def _emitter(canvas, x, y, layout):
    """Emitter diffusion with its contacts up to a met1 pad; returns the pad."""
    box = _square(x, y, layout.emitter)
    _box(canvas, "diff", box)
    _box(canvas, "psdm", box.enlarged(rule("n/psd.5a"), rule("n/psd.5a")))
    inset = rule("licon.5c")
    canvas.cuts("licon", box.left + inset, box.bottom + inset, box.right - inset, box.top - inset)
    _box(canvas, "li", box)
    canvas.cuts("mcon", box.left, box.bottom, box.right, box.top)
    _box(canvas, "met1", box)
    return box


def _mesh(canvas, layout):
    """Collector tap bands between the sites, with li and met1, contacted along their centre lines."""
    left, bottom, right, top = layout.inner()
    bands = []
    for index in range(layout.count - 1):
        low = layout.centre(index) + layout.collector
        high = layout.centre(index + 1) - layout.collector
        bands.append(kdb.Box(left, low, right, high))
        bands.append(kdb.Box(low, bottom, high, top))
    implant = rule("n/psd.5b")
    for band in bands:
        for layer in ("tap", "li", "met1"):
            _box(canvas, layer, band)
        _box(canvas, "psdm", band.enlarged(implant, implant))

    # One contact on every crossing and an even spread between. The ends stay one mcon pitch
    # from the ring's own contacts on its centre line.
    least = rule("ct.1") + rule("ct.2")
    end = max(0, least - nm(RING_WIDTH) // 2)
    lines = [layout.centre(index) + layout.pitch // 2 for index in range(layout.count - 1)]
    stops = [left + end] + lines + [right - end]
    centres = set()
    for line in lines:
        for start, stop in zip(stops, stops[1:]):
            for offset in spread(stop - start, nm(PITCH)):
                centres.add((start + offset, line))
                centres.add((line, start + offset))
    for cut, size in (("licon", rule("licon.1")), ("mcon", rule("ct.1"))):
        for x, y in sorted(centres):
            _box(canvas, cut, _square(x, y, size // 2))


def _via_stack(canvas, x, y):
    """A via with a via2 on it, on one met2 pad at (x, y)."""
    half = max(rule("via2.1a") // 2 + rule("via2.5"), rule("via.1a") // 2 + rule("m2.5"))
    _box(canvas, "met2", _square(x, y, half))
    _box(canvas, "via", _square(x, y, rule("via.1a") // 2))
    _box(canvas, "via2", _square(x, y, rule("via2.1a") // 2))


def _draw(array: PnpArray, canvas: Canvas):
    """Every shape in drawing coordinates; returns the shift that puts the cell at the origin."""
    layout = sites(array)
    grid = array.grid
    low, high = array.dummies, array.dummies + 2
    middle = array.dummies + 1

    # devices
    pads = {}
    for row_index, row in enumerate(grid):
        for column, label in enumerate(row):
            x, y = layout.centre(column), layout.centre(row_index)
            pads[column, row_index] = _emitter(canvas, x, y, layout)
            _box(canvas, "nwell", _square(x, y, layout.well))
            if label == "D":
                _box(canvas, "met1", _square(x, y, layout.collector))
    rings = _rings(array)
    for ring in rings[1:]:
        draw_tap_ring(canvas, ring.taps()[0], nm(PITCH))

    # collector mesh, ring and the marker over every base
    _mesh(canvas, layout)
    collector = rings[0].taps()[0]
    draw_tap_ring(canvas, collector, nm(PITCH))
    _box(canvas, "pnpid", kdb.Box(*layout.inner()))
    outer = kdb.Box(*collector.outer())

    # Emitters up to met2. The E8 loop runs through the eight emitters on met2, and E1 leaves
    # the centre on met3 above it.
    via_inset = max(rule("via.5a"), rule("m2.5"))
    for column in range(low, high + 1):
        for row_index in range(low, high + 1):
            pad = pads[column, row_index]
            _box(canvas, "met2", pad)
            canvas.cuts("via", pad.left + via_inset, pad.bottom + via_inset,
                        pad.right - via_inset, pad.top - via_inset)
    half = LINE // 2
    first, last = layout.centre(low), layout.centre(high)
    for position in (first, last):
        _box(canvas, "met2", kdb.Box(first - half, position - half, last + half, position + half))
        _box(canvas, "met2", kdb.Box(position - half, first - half, position + half, last + half))
    e8 = kdb.Box(last - half, outer.bottom, last + half, outer.bottom + LINE)
    _box(canvas, "met2", kdb.Box(last - half, outer.bottom, last + half, first))

    centre = layout.centre(middle)
    met3_pad = _square(centre, centre, min(layout.emitter, MET3_PAD // 2))
    _box(canvas, "met3", met3_pad)
    inset = max(rule("m3.4"), rule("via2.5"))
    canvas.cuts("via2", met3_pad.left + inset, met3_pad.bottom + inset, met3_pad.right - inset, met3_pad.top - inset)
    _box(canvas, "met3", kdb.Box(outer.left, centre - half, centre, centre + half))
    e1 = kdb.Box(outer.left, centre - half, outer.left + LINE, centre + half)

    # Bases up to met3 on the top side of each ring, clear of the E8 loop, joined by a bar
    # right of the block
    rise = layout.base + BASE_WIDTH // 2
    bar = last + layout.pitch // 2
    for row_index in range(low, high + 1):
        y = layout.centre(row_index) + rise
        for column in range(low, high + 1):
            for side in (-1, 1):
                _via_stack(canvas, layout.centre(column) + side * layout.base, y)
        start = first - layout.base - half
        _box(canvas, "met3", kdb.Box(start, y - half, bar + half, y + half))
    _box(canvas, "met3", kdb.Box(bar - half, first + rise - half, bar + half, last + rise + half))
    exit_y = centre + rise
    _box(canvas, "met3", kdb.Box(bar, exit_y - half, outer.right, exit_y + half))
    base = kdb.Box(outer.right - LINE, exit_y - half, outer.right, exit_y + half)

    # ports
    canvas.port("E1", "met3", e1)
    canvas.port("E8", "met2", e8)
    canvas.port("B", "met3", base)
    canvas.port("VSS", "met1", pin_box((collector.inner, collector.outer()), collector.width))
    box = canvas.bbox()
    return (-box.left, -box.bottom)


def draw(array: PnpArray, name: str) -> Canvas:
    canvas = Canvas(name)
    _draw(array, canvas)
    canvas.move_to_origin()
    return canvas
