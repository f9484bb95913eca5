"""Guard rings: closed tap rings contacted up to met1, and the deep n-well with its rings."""

import math
from dataclasses import dataclass, replace

import klayout.db as kdb

from islib import tech
from islib.draw import Canvas, NM_GRID, floor_grid, nm, rule
from islib.mos import Mos, Plan, draw_plan
from islib.params import check_choice, snapped_length

KINDS = ("ptap", "ntap", "dnw")

# One row of contacts runs along the ring's centre line, so a wider tap adds conductance
# along the ring but no contacts. Under a pitch of 0.5 um some side lengths take no spread
# of contacts between the mcon pitch and the stated pitch (side_offsets).
WIDTH_RANGE = (tech.snap(tech.RULES["licon.1"] + 2 * tech.RULES["licon.5c"]), 1.0)
PITCH_RANGE = (0.5, 2.0)
INNER_RANGE = (1.0, 1000.0)


@dataclass(frozen=True)
class TapRing:
    """One closed tap ring in nm: its type, the hole it leaves, its width and its net."""

    tap: str            # "ptap" or "ntap"
    inner: tuple        # left, bottom, right, top of the hole
    width: int
    net: str

    def outer(self):
        left, bottom, right, top = self.inner
        return (left - self.width, bottom - self.width, right + self.width, top + self.width)

    def centre_line(self):
        """Corners of the line midway across the tap, anticlockwise from the lower left."""
        half = self.width // 2
        left, bottom, right, top = self.inner
        return [(left - half, bottom - half), (right + half, bottom - half),
                (right + half, top + half), (left - half, top + half)]


def _grown(box, amount):
    left, bottom, right, top = box
    return (left - amount, bottom - amount, right + amount, top + amount)


def check_net(name, value):
    if not isinstance(value, str) or not value.isidentifier() or not value.isupper():
        raise ValueError(f"{name}: {value!r} is not an upper-case net name")


@dataclass(frozen=True)
class Ring:
    """A closed guard ring round the box `inner` (um), which is the hole of its innermost tap.

    `ptap` and `ntap` draw one tap ring on `net`. `dnw` draws the deep n-well under the
    whole box with an n-well ring and an ntap on `net` over its edge, and a ptap ring on
    `body` inside it, which ties the isolated p-well.
    """

    kind: str
    inner: tuple
    width: float
    pitch: float
    net: str
    body: str = ""
    kit: str = tech.KIT

    def __post_init__(self):
        check_choice("kind", self.kind, KINDS)
        if not isinstance(self.inner, tuple) or len(self.inner) != 4:
            raise ValueError(f"inner: {self.inner!r} is not a box (left, bottom, right, top)")
        for value in self.inner:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"inner: {self.inner!r} holds {value!r}, which is not a length in um")
        inner = tuple(tech.snap(value) for value in self.inner)
        left, bottom, right, top = inner
        for name, size in (("width", right - left), ("height", top - bottom)):
            if not INNER_RANGE[0] <= round(size, 4) <= INNER_RANGE[1]:
                raise ValueError(f"inner: {name} {size:.3f} um is outside the limit "
                                 f"{INNER_RANGE[0]} to {INNER_RANGE[1]} um")
        object.__setattr__(self, "inner", inner)
        object.__setattr__(self, "width", snapped_length("width", self.width, *WIDTH_RANGE))
        if round(self.width / tech.GRID) % 2:
            raise ValueError(f"width: {self.width} um puts the centre line off the "
                             f"{tech.GRID} um grid; use a multiple of {2 * tech.GRID} um")
        object.__setattr__(self, "pitch", snapped_length("pitch", self.pitch, *PITCH_RANGE))
        check_net("net", self.net)
        if self.kind == "dnw":
            check_net("body", self.body)
            if self.body == self.net:
                raise ValueError(f"body: {self.body} is the n-well's net; the p-well inside is isolated")
        elif self.body:
            raise ValueError(f"body: {self.body!r} is given for a {self.kind} ring; only dnw has a body")
        if not isinstance(self.kit, str):
            raise ValueError(f"kit: {self.kit!r} is not a kit name")
        tech.check_kit(self.kit)
        for ring in self.taps():
            contact_centres(ring, nm(self.pitch))

    def taps(self):
        """Every tap ring drawn, inside out, in nm."""
        width = nm(self.width)
        inner = tuple(nm(value) for value in self.inner)
        if self.kind != "dnw":
            return [TapRing(self.kind, inner, width, self.net)]
        ptap = TapRing("ptap", inner, width, self.body)
        inside, outside, _ = self.dnw_well()
        middle = inside + floor_grid((outside - inside - width) // 2)
        return [ptap, TapRing("ntap", _grown(inner, middle), width, self.net)]

    def dnw_well(self):
        """How far a dnw ring's n-well starts and ends, and where the deep n-well ends, out
        from the inner box in nm. The n-well straddles the deep n-well's edge."""
        inside = nm(self.width) + rule("difftap.11")
        edge = inside + rule("nwell.6")
        return inside, edge + rule("nwell.5a"), edge

    def outer(self):
        """The box that everything drawn fits in, in nm."""
        inner = tuple(nm(value) for value in self.inner)
        if self.kind == "dnw":
            return _grown(inner, self.dnw_well()[1])
        tap = self.taps()[0]
        return _grown(tap.outer(), _well_enclosure(tap.width) if self.kind == "ntap" else rule("n/psd.5b"))


def _well_enclosure(width):
    """n-well beyond each side of an ntap ring: difftap.10, or more to make nwell.1."""
    half_short = -(-(rule("nwell.1") - width) // (2 * NM_GRID)) * NM_GRID
    return max(rule("difftap.10"), half_short)


def sides(ring: TapRing):
    """Each side of the centre line as (start, end), anticlockwise from the lower left."""
    corners = ring.centre_line()
    return [(corners[index], corners[(index + 1) % 4]) for index in range(4)]


def corner_offsets(width):
    """How far the contacts nearest a corner sit from it along the centre line, in nm.

    A contact in the corner itself would have the tap's outer edges on two sides only
    licon.5c away, which fails licon.7 and li.5. So each side starts `near` past its
    first corner, far enough for licon.7 along the side, and ends `far` before its last,
    far enough that the two contacts at a corner keep ct.2 (Magic measures it square).
    """
    near = max(0, rule("licon.7") + rule("licon.1") // 2 - width // 2)
    far = rule("ct.1") + rule("ct.2")
    return near, far


def spread(length, pitch):
    """Offsets of evenly spread contacts from 0 to `length`, both ends included.

    The fewest positions on the grid whose gaps are at most `pitch` and at least the mcon
    pitch (ct.1 + ct.2).
    """
    least = rule("ct.1") + rule("ct.2")
    if length < 0:
        raise ValueError(f"length: {length} nm is negative")
    if length == 0:
        return [0]
    count = max(1, -(-length // pitch))
    while length / count >= least - NM_GRID:
        positions = [floor_grid(index * length // count) for index in range(count)] + [length]
        gaps = [b - a for a, b in zip(positions, positions[1:])]
        if max(gaps) <= pitch and min(gaps) >= least:
            return positions
        count += 1
    raise ValueError(f"length: {length / 1000:.3f} um takes no spread of contacts between "
                     f"{least / 1000} and {pitch / 1000} um apart")


def side_offsets(length, width, pitch):
    """Offsets of the contacts along one side of the centre line, from its first corner.

    The first contact may move on from `near` by as much as the corner's gap allows, which
    closes the lengths that no even spread would fit between the mcon pitch and `pitch`.
    """
    near, far = corner_offsets(width)
    for start in range(near, pitch - far + 1, NM_GRID):
        try:
            return [start + offset for offset in spread(length - start - far, pitch)]
        except ValueError:
            continue
    raise ValueError(f"pitch: a side of {length / 1000:.3f} um takes no spread of contacts "
                     f"at {pitch / 1000} um")


def contact_centres(ring: TapRing, pitch):
    """Centre of every contact on the ring, anticlockwise from the lower left corner."""
    centres = []
    for (x0, y0), (x1, y1) in sides(ring):
        length = abs(x1 - x0) + abs(y1 - y0)
        dx, dy = (x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)
        for offset in side_offsets(length, ring.width, pitch):
            centres.append((x0 + dx * offset, y0 + dy * offset))
    return centres


def _band(canvas, layer, inner, outer):
    """A closed band between two boxes, drawn as four boxes."""
    canvas.box(layer, outer[0], outer[1], outer[2], inner[1])
    canvas.box(layer, outer[0], inner[3], outer[2], outer[3])
    canvas.box(layer, outer[0], inner[1], inner[0], inner[3])
    canvas.box(layer, inner[2], inner[1], outer[2], inner[3])


def draw_tap_ring(canvas: Canvas, ring: TapRing, pitch):
    """Tap, implant, li and met1 in one band, with a licon and an mcon at every contact."""
    outer = ring.outer()
    for layer in ("tap", "li", "met1"):
        _band(canvas, layer, ring.inner, outer)
    implant = rule("n/psd.5b")
    _band(canvas, "psdm" if ring.tap == "ptap" else "nsdm", _grown(ring.inner, -implant), _grown(outer, implant))
    for cut in ("licon", "mcon"):
        half = rule("licon.1" if cut == "licon" else "ct.1") // 2
        for x, y in contact_centres(ring, pitch):
            canvas.box(cut, x - half, y - half, x + half, y + half)


def draw_ring(canvas: Canvas, ring: Ring):
    """Every layer of the ring; returns the met1 band of each net as (inner, outer) in nm."""
    pitch = nm(ring.pitch)
    bands = {}
    for tap in ring.taps():
        draw_tap_ring(canvas, tap, pitch)
        bands[tap.net] = (tap.inner, tap.outer())
    inner = tuple(nm(value) for value in ring.inner)
    if ring.kind == "ntap":
        tap = ring.taps()[0]
        enclosure = _well_enclosure(tap.width)
        _band(canvas, "nwell", _grown(tap.inner, -enclosure), _grown(tap.outer(), enclosure))
    if ring.kind == "dnw":
        inside, outside, edge = ring.dnw_well()
        _band(canvas, "nwell", _grown(inner, inside), _grown(inner, outside))
        canvas.box("dnwell", *_grown(inner, edge))
    return bands


def pin_box(band, width):
    """A square of the band's width in the middle of its lower side, for a port."""
    inner, outer = band
    middle = floor_grid((inner[0] + inner[2]) // 2)
    return kdb.Box(middle - width // 2, outer[1], middle + width // 2, inner[1])


# The ring's implant reaches n/psd.5b into its hole, and the array's implant of the same
# type must stay n/psd.1 from it.
CLEARANCE = tech.RULES["n/psd.5b"] + tech.RULES["n/psd.1"]

# rail and body net of the array in each kind of ring
GUARDED_NETS = {"ptap": ("VSS", "VSS"), "ntap": ("VDD", "VDD"), "dnw": ("VDD", "S")}


@dataclass(frozen=True)
class GuardedMos:
    """A MOS array inside a guard ring, with its body tied to the ring on met1.

    An nfet sits in a ptap ring on VSS, or in the isolated p-well of a dnw ring with its
    body on its source. A pfet sits in an ntap ring on VDD, which shares its n-well.
    """

    mos: Mos
    kind: str
    width: float = 0.29
    pitch: float = 0.5

    def __post_init__(self):
        check_choice("kind", self.kind, KINDS)
        want = "pfet" if self.kind == "ntap" else "nfet"
        if not isinstance(self.mos, Mos) or not self.mos.device.startswith(want):
            raise ValueError(f"mos: {self.mos!r} is not a {want} Mos, which a {self.kind} ring needs")
        self.rings()

    @property
    def rail(self):
        return GUARDED_NETS[self.kind][0]

    @property
    def body(self):
        return GUARDED_NETS[self.kind][1]

    @property
    def ports(self):
        return ["D", "G", "S", self.rail]

    def plans(self):
        return (self.plan(),)

    def plan(self):
        plan = self.mos.plan()
        regions = tuple(self.body if net == "B" else net for net in plan.regions)
        gates = tuple(self.body if net == "B" else net for net in plan.gates)
        return Plan(plan.device, plan.w, plan.l, regions, gates, plan.labels, body=self.body,
                    source="S", straps=plan.straps, gate_ends=plan.gate_ends)

    def ring_round(self, box):
        """The ring round an array whose box (nm) is `box`, in the same coordinates."""
        gap = nm(tech.snap(CLEARANCE))
        inner = (box.left - gap, box.bottom - gap, box.right + gap, box.top + gap)
        return Ring(self.kind, tuple(value / 1000 for value in inner), self.width, self.pitch, self.rail,
                    body=self.body if self.kind == "dnw" else "", kit=self.mos.kit)

    def rings(self):
        """The ring as the cell's GDS has it, with its outer box at the origin."""
        array = Canvas("array")
        draw_plan(array, self.plan())
        ring = self.ring_round(array.bbox())
        left, bottom = (value / 1000 for value in ring.outer()[:2])
        inner = (ring.inner[0] - left, ring.inner[1] - bottom, ring.inner[2] - left, ring.inner[3] - bottom)
        return [replace(ring, inner=inner)]


def draw_guarded(cell: GuardedMos, name: str) -> Canvas:
    canvas = Canvas(name)
    terminals = draw_plan(canvas, cell.plan())
    ring = cell.ring_round(canvas.bbox())
    bands = draw_ring(canvas, ring)
    if (canvas.bbox().left, canvas.bbox().bottom) != ring.outer()[:2]:
        raise ValueError(f"{name}: the ring is not the outermost shape")

    # one n-well for the pfet and its ring
    if cell.kind == "ntap":
        canvas.box("nwell", *(nm(value) for value in ring.inner))

    # body rail down to the ring that ties it
    _, rail = terminals[cell.body]
    canvas.box("met1", rail.left, bands[cell.body][0][1], rail.right, rail.bottom)

    for net in ("D", "G", "S"):
        canvas.port(net, *terminals[net])
    canvas.port(cell.rail, "met1", pin_box(bands[cell.rail], nm(ring.width)))
    canvas.move_to_origin()
    return canvas
