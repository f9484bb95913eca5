"""Manhattan router on met1 to met4, with wire widths and via arrays set by each net's current.

Every net is searched with A* on one grid of points shared by the four layers. met1 and
met3 run only horizontally and met2 and met4 only vertically, and a via joins two layers
at a point. Every shape of another net is an obstacle at the kit's spacing. Nets are
routed in order of falling current, and nothing is drawn until every net has its route.
"""

import heapq
import math
from dataclasses import dataclass, field

import klayout.db as kdb

from islib import current as em
from islib.draw import Canvas, cut_positions, nm, rule
from islib.ring import check_net
from islib.tech import RULES

LAYERS = ("met1", "met2", "met3", "met4")
HORIZONTAL = {"met1": True, "met2": False, "met3": True, "met4": False}
VIAS = ("via", "via2", "via3")

WIDTH = {"met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
SPACE = {"met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}
WIDE_SPACE = {"met1": "m1.3b", "met2": "m2.3b", "met3": "m3.3d", "met4": "m4.5b"}
AREA = {"met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}
HOLE = {"met1": "m1.7", "met2": "m2.7", "met3": "m3.7", "met4": "m4.7"}

# cut size, cut spacing, and the larger one-direction enclosure of the two metals,
# which we keep on every side
CUT = {"via": ("via.1a", "via.2", ("via.5a", "m2.5")),
       "via2": ("via2.1a", "via2.2", ("via2.5", "m3.4")),
       "via3": ("via3.1", "via3.2", ("via3.5", "m4.3"))}

# Shapes on other layers that keep a routing layer or a cut away. MiM plates keep met3 out
# (capm.11 as Magic checks it, which also covers capm.2b), and via2 and via3 too.
KEEP_OUT = {"met3": (("capm", "capm.11"),)}
CUT_KEEP_OUT = {"via2": (("capm", "capm.8"),), "via3": (("capm", "capm.5"),)}

# Every MiM plate, its met3 with the capm on it, keeps the wires of other nets this far away
# on all four layers, so that none runs under a plate. It is the spacing a wide met3 plate
# asks of other met3. Magic counts 82 aF/um from a 0.14 um met2 wire under a plate, 32 aF/um
# at 0.4 um beside it and 15 aF/um at 1 um, and on met1 38, 22 and 16 aF/um.
PLATE_MARGIN = "m3.3d"

# The wide-metal spacing applies to metal over 3 um wide.
WIDE = 3000

VIA_COST = 10           # grid steps
MAX_POINTS = 4_000_000  # points expanded per search
RETRIES = 50            # searches per branch while vias crowd each other


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    """A box (left, bottom, right, top in um) of a net's metal that the route must reach."""

    layer: str
    box: tuple

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise ValueError(f"terminal layer: {self.layer!r} is not a routing layer ({', '.join(LAYERS)})")
        if not isinstance(self.box, tuple) or len(self.box) != 4:
            raise ValueError(f"terminal box: {self.box!r} is not (left, bottom, right, top)")
        for value in self.box:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"terminal box: {self.box!r} holds {value!r}, which is not a length in um")
        left, bottom, right, top = (nm(value) for value in self.box)
        if right <= left or top <= bottom:
            raise ValueError(f"terminal box: {self.box!r} is empty")

    def nm_box(self):
        return kdb.Box(*(nm(value) for value in self.box))

    def describe(self):
        return f"{self.layer} ({', '.join(f'{value:g}' for value in self.box)})"


@dataclass(frozen=True)
class Net:
    """A net to route: its terminals and its DC current in mA at the worst corner."""

    name: str
    terminals: tuple
    current: float

    def __post_init__(self):
        check_net("net", self.name)
        if not isinstance(self.terminals, tuple) or len(self.terminals) < 2:
            raise ValueError(f"net {self.name}: needs a tuple of two or more terminals")
        for terminal in self.terminals:
            if not isinstance(terminal, Terminal):
                raise ValueError(f"net {self.name}: {terminal!r} is not a Terminal")
        em.check_current(self.current)


@dataclass(frozen=True)
class Sizes:
    """In nm: wire width per layer, and per via the pad side on the metal below and above,
    the side of the square that holds its cuts, and the cuts its current needs."""

    wire: dict
    pads: dict
    cut_side: dict
    cuts: dict

    def pad(self, via, k):
        """Pad side of a via on layer k, which is one of its two metals."""
        below, above = self.pads[via]
        return below if k == VIAS.index(via) else above


def sizes(current, limits=None):
    limits = limits or em.kit_limits()
    wire = {layer: nm(em.wire_width(layer, current, limits)) for layer in LAYERS}
    pads, cut_side, cuts = {}, {}, {}
    for index, via in enumerate(VIAS):
        size, space, enclosures = CUT[via]
        size, space = rule(size), rule(space)
        needed = em.cut_count(via, current, limits)
        side = math.ceil(math.sqrt(needed))
        array = side * size + (side - 1) * space
        found = []
        for layer, enclosure in zip(LAYERS[index:index + 2], enclosures):
            area = math.ceil(round(math.sqrt(RULES[AREA[layer]]) * 100, 6)) * 10
            found.append(_even(max(wire[layer], array + 2 * rule(enclosure), area)))
        pads[via] = tuple(found)
        cut_side[via] = min(pad - 2 * rule(enclosure) for pad, enclosure in zip(found, enclosures))
        cuts[via] = needed
    return Sizes(wire, pads, cut_side, cuts)


def _even(value):
    """Up to the next 10 nm, so that a half-width stays on the 5 nm grid."""
    return -(-value // 10) * 10


def _cut_lows(via, low, high):
    return cut_positions(low, high, rule(CUT[via][0]), rule(CUT[via][1]))


def cut_reach(via, side):
    """Half the span of the cut array that a square of `side` holds round its centre."""
    lows = _cut_lows(via, -side // 2, side // 2)
    return max(-lows[0], lows[-1] + rule(CUT[via][0]))


def _cut_boxes(via, x, y, side):
    size = rule(CUT[via][0])
    lows_x = _cut_lows(via, x - side // 2, x + side // 2)
    lows_y = _cut_lows(via, y - side // 2, y + side // 2)
    return [kdb.Box(left, bottom, left + size, bottom + size) for left in lows_x for bottom in lows_y]


# Obstacles

@dataclass
class Shape:
    layer: str
    box: kdb.Box
    net: str          # "" where the shape belongs to no net being routed
    wide: bool
    space: int = 0    # a keep-out distance of its own, which binds other nets only, or 0
    exempt: tuple = ()  # further nets that a keep-out lets through


@dataclass
class Grid:
    x0: int
    y0: int
    pitch: int
    nx: int
    ny: int

    def open_range(self, low, high, origin, count):
        """Indices of the points strictly between `low` and `high`."""
        first = (low - origin) // self.pitch + 1
        last = -((origin - high) // self.pitch) - 1
        return max(first, 0), min(last, count - 1)

    def closed_range(self, low, high, origin, count):
        first = -((origin - low) // self.pitch)
        last = (high - origin) // self.pitch
        return max(first, 0), min(last, count - 1)

    def x(self, i):
        return self.x0 + i * self.pitch

    def y(self, j):
        return self.y0 + j * self.pitch


def _fill(array, grid, left, right, bottom, top):
    """Set the points strictly inside (left, right) x (bottom, top), in nm."""
    i0, i1 = grid.open_range(left, right, grid.x0, grid.nx)
    j0, j1 = grid.open_range(bottom, top, grid.y0, grid.ny)
    if i1 < i0 or j1 < j0:
        return
    ones = b"\x01" * (j1 - j0 + 1)
    for i in range(i0, i1 + 1):
        start = i * grid.ny
        array[start + j0:start + j1 + 1] = ones


def _grown(array, grid, box, grow):
    _fill(array, grid, box.left - grow, box.right + grow, box.bottom - grow, box.top + grow)


def _space(layer, shape, half):
    if shape.space:
        return shape.space
    wide = shape.wide or 2 * half >= WIDE
    return rule(WIDE_SPACE[layer] if wide else SPACE[layer])


def _wide_parts(shapes, net, layer):
    """Boxes of the parts over 3 um wide of other nets' merged metal on one layer.

    They are found by the KLayout deck's opening, 1 nm smaller as in `obstacles`. A route
    can make a narrow strap of its net wide where it merges into it, which no single box shows.
    """
    metal = kdb.Region([shape.box for shape in shapes
                        if shape.layer == layer and shape.net != net and not shape.space]).merged()
    reach = WIDE // 2 - 1
    wide = metal.sized(-reach).sized(reach) & metal
    return [part.bbox() for polygon in wide.each() for part in polygon.decompose_trapezoids()]


@dataclass
class Maps:
    """Where a square of half-side `half` may sit on one layer, for one net.

    `beside_x` marks a square whose left or right edge lies within the spacing of an edge
    of the net's own metal that faces it, `beside_y` the same above or below, and `corner`
    one near a corner. Clear of the metal, such a square is fine where the wire runs
    straight at it and wrong where it runs along it, because the gap would be a notch.
    Overlapping it, the square is decided by `Search.fits`.
    """

    blocked: bytearray   # too near another net's metal
    over: bytearray      # overlapping the net's own metal
    beside_x: bytearray
    beside_y: bytearray
    corner: bytearray

    def near(self, index):
        return self.beside_x[index] or self.beside_y[index] or self.corner[index]

    def clear(self, index):
        """Free of other nets, and either clear of the net's own metal or overlapping it.

        A square that overlaps some of the net's own metal and sits near more of it may
        still leave a notch, which `Search.fits` decides from the metal itself.
        """
        return not self.blocked[index] and (self.over[index] or not self.near(index))


def maps(grid, shapes, net, layer, half):
    size = grid.nx * grid.ny
    found = Maps(*(bytearray(size) for _ in range(5)))
    for shape in shapes:
        if shape.layer != layer:
            continue
        if shape.space and (shape.net == net or net in shape.exempt):
            continue
        space = _space(layer, shape, half)
        box = shape.box
        if shape.net != net:
            _grown(found.blocked, grid, box, half + space)
            continue
        left, right = box.left - half, box.right + half
        bottom, top = box.bottom - half, box.top + half
        _fill(found.over, grid, left, right, bottom, top)
        # The bands reach a spacing into the metal as well, so that a square overlapping it
        # by a sliver is looked at too, because the jog it leaves can break Magic's rules.
        for edge in (left, right):
            _fill(found.beside_x, grid, edge - space, edge + space, bottom, top)
        for edge in (bottom, top):
            _fill(found.beside_y, grid, left, right, edge - space, edge + space)
        for edge in (left, right):
            for edge_y in (bottom, top):
                _fill(found.corner, grid, edge - space, edge + space, edge_y - space, edge_y + space)
    # Where an edge runs on past a wide part, Magic holds the wide spacing for a spacing
    # beyond each end of the part too, so the whole grown box is barred.
    wide = rule(WIDE_SPACE[layer])
    for box in _wide_parts(shapes, net, layer):
        _grown(found.blocked, grid, box, half + wide)
    return found


def cut_map(grid, cuts, via, side):
    """Points where a via array would sit too near a cut, or a shape that keeps cuts away."""
    reach = cut_reach(via, side)
    blocked = bytearray(grid.nx * grid.ny)
    for layer, box, space in cuts:
        if layer == via:
            _grown(blocked, grid, box, reach + space)
    return blocked


def spacing_faults(metal, space, wide, hole, ahead=None):
    """Gaps, notches and small holes in merged metal, as the kit's two decks see them.

    Edges of metal over 3 um wide keep `wide` from every other edge (m1.3ab in the KLayout
    deck), other edges keep `space`, and Magic also keeps the metal within `wide` of the
    wide part (its halo, met1.3a) that far apart, which catches small jogs. A hole must
    have an area of `hole` (nm2) at least. A fault on an edge inside the box `ahead` is
    not counted: that is the front of a run that goes on.
    """
    def count(pairs):
        if ahead is None:
            return pairs.count()
        return sum(1 for pair in pairs.each()
                   if not (pair.first.bbox().inside(ahead) or pair.second.bbox().inside(ahead)))

    faults = sum(1 for found in metal.holes().each() if found.area() < hole)
    huge = metal.sized(-(WIDE // 2)).sized(WIDE // 2) & metal
    edges = metal.edges()
    huge_edges = huge.edges().outside_part(metal)
    other = edges - huge_edges
    faults += count(other.space_check(space))
    if not huge.is_empty():
        faults += count(huge_edges.separation_check(other, wide)) + count(huge_edges.space_check(wide))
        faults += count(((huge.sized(wide) - huge) & metal).space_check(wide))
    return faults


# Search

@dataclass
class Route:
    """One net's route: wire boxes per layer, via pads and cut boxes, all in nm."""

    net: Net
    sizes: Sizes
    wires: list = field(default_factory=list)   # (layer, box)
    vias: list = field(default_factory=list)    # (via, centre x, centre y)
    cuts: list = field(default_factory=list)    # (via, box)
    points: int = 0                             # points that its searches expanded

    def shapes(self):
        found = list(self.wires)
        for via, x, y in self.vias:
            index = VIAS.index(via)
            for k in (index, index + 1):
                half = self.sizes.pad(via, k) // 2
                found.append((LAYERS[k], kdb.Box(x - half, y - half, x + half, y + half)))
        return found


class Search:
    """A* over (layer, i, j) for one net, from its connected metal to the nearest other terminal."""

    def __init__(self, grid, shapes, cuts, net, net_sizes, max_points):
        self.grid, self.net, self.sizes, self.max_points = grid, net, net_sizes, max_points
        self.points = 0
        self.barred = [set() for _ in VIAS]
        self.refresh(shapes, cuts)

    def refresh(self, shapes, cuts):
        """Take new metal and cuts, the net's own included, into the maps."""
        self.shapes = shapes
        self.cache = {}
        self.own = [kdb.Region([shape.box for shape in shapes if shape.layer == layer and shape.net == self.net.name
                                and not shape.space]).merged() for layer in LAYERS]
        self.fitted = {}
        self.cut_blocked = {via: cut_map(self.grid, cuts, via, self.sizes.cut_side[via]) for via in VIAS}

    def maps(self, k, half):
        key = (k, half)
        if key not in self.cache:
            self.cache[key] = maps(self.grid, self.shapes, self.net.name, LAYERS[k], half)
        return self.cache[key]

    def fits(self, k, half, first, last, pad=0, going=False):
        """Whether a run of half-width `half` from point `first` to point `last` on layer k,
        with a pad of half-side `pad` at `first` where the run starts at a via, joined with
        the net's own metal there, leaves no gap, notch or small hole. Where the run is
        `going` on, its front edge at `last` is no edge yet and is left out."""
        key = (k, half, first, last, pad, going)
        if key not in self.fitted:
            grid = self.grid
            i0, j0 = divmod(min(first, last), grid.ny)
            i1, j1 = divmod(max(first, last), grid.ny)
            run = kdb.Region(kdb.Box(grid.x(i0) - half, grid.y(j0) - half, grid.x(i1) + half, grid.y(j1) + half))
            if pad:
                x, y = grid.x(first // grid.ny), grid.y(first % grid.ny)
                run.insert(kdb.Box(x - pad, y - pad, x + pad, y + pad))
            layer = LAYERS[k]
            space, wide = rule(SPACE[layer]), rule(WIDE_SPACE[layer])
            window = run.bbox().enlarged(2 * wide, 2 * wide)
            # whole pieces of the net's own metal, so that no piece is cut short at the window
            metal = self.own[k].interacting(kdb.Region(window)) + run
            hole = round(RULES[HOLE[layer]] * 1e6)
            ahead = None
            if going and first != last:
                x, y = grid.x(last // grid.ny), grid.y(last % grid.ny)
                step_x, step_y = x - grid.x(first // grid.ny), y - grid.y(first % grid.ny)
                front_x = x + (half if step_x > 0 else -half if step_x < 0 else 0)
                front_y = y + (half if step_y > 0 else -half if step_y < 0 else 0)
                reach_x, reach_y = (1, half + 1) if step_x else (half + 1, 1)
                ahead = kdb.Box(front_x - reach_x, front_y - reach_y, front_x + reach_x, front_y + reach_y)
            fits = not spacing_faults(metal.merged(), space, wide, hole, ahead)
            self.fitted[key] = fits
        return self.fitted[key]

    def run_fits(self, key, next_index, parent, decode):
        """`fits` for the whole straight run that a step extends, back to where it began,
        so that the run's own start is not taken for an edge beside the net's metal."""
        k, start = decode(key)[:2]
        pad = 0
        while parent[key] is not None:
            before_k, before = decode(parent[key])[:2]
            if before_k != k:
                pad = self.sizes.pad(VIAS[min(k, before_k)], k) // 2
                break
            start, key = before, parent[key]
        return self.fits(k, self.sizes.wire[LAYERS[k]] // 2, start, next_index, pad, going=True)

    def wire_maps(self, k):
        return self.maps(k, self.sizes.wire[LAYERS[k]] // 2)

    def landings(self, terminal):
        """Points on the terminal's layer where the wire lands on its box, free or not.

        Along each axis the wire must overlap the box by its own width, or by the box's
        where that is less, and by a minimum width at least, so that the current enters
        through the full wire and a thin strap is covered across. The overlap may fall one
        grid pitch short of the widths, which leaves a box 0.24 um wide or more a grid
        point for a 0.14 um wire wherever it lies.
        """
        grid = self.grid
        width = self.sizes.wire[terminal.layer]
        half = width // 2
        least = rule(WIDTH[terminal.layer])
        box = terminal.nm_box()
        along_x = max(least, min(width, box.width()) - grid.pitch)
        along_y = max(least, min(width, box.height()) - grid.pitch)
        i0, i1 = grid.closed_range(box.left - half + along_x, box.right + half - along_x, grid.x0, grid.nx)
        j0, j1 = grid.closed_range(box.bottom - half + along_y, box.top + half - along_y, grid.y0, grid.ny)
        return [(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

    def access(self, terminal):
        """The free landing points of a terminal, as (k, i, j)."""
        grid = self.grid
        k = LAYERS.index(terminal.layer)
        half = self.sizes.wire[terminal.layer] // 2
        wire = self.wire_maps(k)
        found = []
        for i, j in self.landings(terminal):
            index = i * grid.ny + j
            if wire.clear(index) and (not wire.near(index) or self.fits(k, half, index, index)):
                found.append((k, i, j))
        return found

    def via_open(self, k, index):
        """A via from layer k to layer k + 1 at one point: both pads clear and no cut too near."""
        via = VIAS[k]
        if self.cut_blocked[via][index] or index in self.barred[k]:
            return False
        for layer in (k, k + 1):
            half = self.sizes.pad(via, layer) // 2
            pad = self.maps(layer, half)
            if not pad.clear(index) or (pad.near(index) and not self.fits(layer, half, index, index)):
                return False
        return True

    def apart(self, k):
        """Grid steps that two arrays of via layer k must keep between their centres on either axis."""
        via = VIAS[k]
        reach = cut_reach(via, self.sizes.cut_side[via])
        return -(-(2 * reach + rule(CUT[via][1])) // self.grid.pitch)

    def hop(self, k, through, since, via):
        """Whether a via may leave layer k `since` steps after the path landed there through
        via layer `through`: the two pads must overlap or keep the spacing, and two arrays of
        one via layer must keep their cuts apart."""
        if via == through and since < self.apart(via):
            return False
        if since == 0:
            return True
        distance = since * self.grid.pitch
        pairs = [(k, self.sizes.pad(VIAS[through], k), self.sizes.pad(VIAS[via], k))]
        if via == through:
            # both arrays also put a pad on the via's other metal, where nothing joins them
            other = via if k == via + 1 else via + 1
            pairs.append((other, self.sizes.pad(VIAS[via], other), self.sizes.pad(VIAS[via], other)))
        for layer, first, second in pairs:
            gap = distance - (first + second) // 2
            wide = max(first, second) >= WIDE
            if 0 < gap < rule(WIDE_SPACE[LAYERS[layer]] if wide else SPACE[LAYERS[layer]]):
                return False
        return True

    def settle(self):
        """For each layer and via layer landed through, the steps after which every via may leave."""
        found = {}
        for k in range(len(LAYERS)):
            for through in (k - 1, k):
                if not 0 <= through < len(VIAS):
                    continue
                steps = 0
                for via in (k - 1, k):
                    if 0 <= via < len(VIAS):
                        limit = self.apart(via) + (self.sizes.pad(VIAS[through], k) + self.sizes.pad(VIAS[via], k)) \
                            // self.grid.pitch + rule(WIDE_SPACE[LAYERS[k]]) // self.grid.pitch + 2
                        steps = max(steps, 1 + max((since for since in range(limit)
                                                    if not self.hop(k, through, since, via)), default=0))
                found[k, through] = steps
        return found

    def crowded(self, path):
        """The first via of the path that sits too near an earlier via of its own layer, as (k, i, j) of the earlier one."""
        vias = [(min(a[0], b[0]), b[1], b[2]) for a, b in zip(path, path[1:]) if a[0] != b[0]]
        for later, (k, i, j) in enumerate(vias):
            for other_k, other_i, other_j in vias[:later]:
                if other_k == k and abs(other_i - i) < self.apart(k) and abs(other_j - j) < self.apart(k):
                    return other_k, other_i, other_j
        return None

    def keep_apart(self, earlier):
        """Bar vias of one layer from the points round an earlier via that their arrays would crowd."""
        k, i, j = earlier
        apart = self.apart(k)
        for other_i in range(max(i - apart + 1, 0), min(i + apart, self.grid.nx)):
            for other_j in range(max(j - apart + 1, 0), min(j + apart, self.grid.ny)):
                if (other_i, other_j) != (i, j):
                    self.barred[k].add(other_i * self.grid.ny + other_j)

    def run(self, sources, targets, goal_name=""):
        """Cheapest path from any source point to any target point, as a list of (k, i, j).

        The search knows nothing of the path behind a point, so two vias of one layer can
        come out too close for their cut arrays. The points round the earlier one are then
        barred to that layer's vias and the search runs again, a bounded number of times.
        """
        self.barred = [set() for _ in VIAS]
        for _ in range(RETRIES):
            # the search without the hop rule is cheaper, and its path stands if it keeps the rule
            path = self.search(sources, targets, goal_name, hops=False)
            if path and not self.hops_kept(path):
                path = self.search(sources, targets, goal_name, hops=True)
            crowded = self.crowded(path) if path else None
            if crowded is None:
                return path
            self.keep_apart(crowded)
        raise RoutingError(f"net {self.net.name}: the vias to {goal_name} stayed too close after {RETRIES} searches")

    def hops_kept(self, path):
        """Whether every via of the path keeps the hop rule with the landing before it."""
        through, since = None, 0
        for here, there in zip(path, path[1:]):
            if here[0] == there[0]:
                since += 1
                continue
            via = min(here[0], there[0])
            if through is not None and not self.hop(here[0], through, since, via):
                return False
            through, since = via, 0
        return True

    def search(self, sources, targets, goal_name, hops=True):
        """A* whose state also holds the via layer that the path last landed through and the
        steps it has run since, so that the next via keeps its pad and cuts clear of that one."""
        grid = self.grid
        cells = grid.nx * grid.ny
        goal = set(targets)
        low_i = min(i for _, i, _ in goal)
        high_i = max(i for _, i, _ in goal)
        low_j = min(j for _, _, j in goal)
        high_j = max(j for _, _, j in goal)
        layers = {k for k, _, _ in goal}

        def estimate(k, i, j):
            di = low_i - i if i < low_i else i - high_i if i > high_i else 0
            dj = low_j - j if j < low_j else j - high_j if j > high_j else 0
            return di + dj + VIA_COST * min(abs(k - other) for other in layers)

        settle = self.settle() if hops else {key: 0 for key in self.settle()}
        slots = max(settle.values()) + 1
        none = len(VIAS)

        def encode(k, index, since, through):
            return ((k * cells + index) * slots + since) * (none + 1) + through

        def decode(key):
            rest, through = divmod(key, none + 1)
            rest, since = divmod(rest, slots)
            k, index = divmod(rest, cells)
            return k, index, since, through

        wires = [self.wire_maps(k) for k in range(len(LAYERS))]
        cost, parent, heap, order = {}, {}, [], 0
        for point in sources:
            key = encode(point[0], point[1] * grid.ny + point[2], 0, none)
            if key not in cost:
                cost[key] = 0
                parent[key] = None
                heapq.heappush(heap, (estimate(*point), estimate(*point), order, key))
                order += 1
        done = set()
        # a point reached with no via behind it needs no other state there
        settled = set()
        while heap:
            _, _, _, key = heapq.heappop(heap)
            if key in done:
                continue
            done.add(key)
            k, index, since, through = decode(key)
            point = k * cells + index
            if point in settled:
                continue
            if through == none:
                settled.add(point)
            i, j = divmod(index, grid.ny)
            if (k, i, j) in goal:
                self.points += len(done)
                path = []
                while key is not None:
                    k, index, _, _ = decode(key)
                    path.append((k, *divmod(index, grid.ny)))
                    key = parent[key]
                return path[::-1]
            if len(done) > self.max_points:
                raise RoutingError(f"net {self.net.name}: the search for {goal_name} stopped after "
                                   f"{self.max_points} points")
            here = cost[key]
            wire = wires[k]
            later, onward = (since + 1, through) if through != none and since + 1 < settle[k, through] else (0, none)
            steps = []
            if HORIZONTAL[LAYERS[k]]:
                along = wire.beside_y
                if i > 0:
                    steps.append((k, index - grid.ny, 1, later, onward))
                if i < grid.nx - 1:
                    steps.append((k, index + grid.ny, 1, later, onward))
            else:
                along = wire.beside_x
                if j > 0:
                    steps.append((k, index - 1, 1, later, onward))
                if j < grid.ny - 1:
                    steps.append((k, index + 1, 1, later, onward))
            for via, next_k in ((k - 1, k - 1), (k, k + 1)):
                if 0 <= via < len(VIAS) and (not hops or through == none or self.hop(k, through, since, via)) \
                        and self.via_open(via, index):
                    steps.append((next_k, index, VIA_COST, 0, via if hops else none))
            before = parent[key]
            came_from = decode(before)[:2] if before is not None else None
            for next_k, next_index, step, next_since, next_through in steps:
                next_key = encode(next_k, next_index, next_since, next_through)
                if next_key in done:
                    continue
                if next_k == k:
                    # a run never turns back, so the steps since a via measure its distance
                    if came_from == (k, next_index):
                        continue
                    if wire.blocked[next_index]:
                        continue
                    # A run must not pass along the net's own metal at less than the spacing.
                    # Where it overlaps that metal near an edge, the merged metal decides,
                    # which also finds a slot that the run would close into a small hole.
                    touching = wire.over[index] or wire.over[next_index]
                    if not touching and (along[index] or along[next_index]
                                         or wire.corner[index] or wire.corner[next_index]):
                        continue
                    if touching and (wire.near(index) or wire.near(next_index)) and not self.run_fits(
                            key, next_index, parent, decode):
                        continue
                total = here + step
                if total < cost.get(next_key, math.inf):
                    cost[next_key] = total
                    parent[next_key] = key
                    next_i, next_j = divmod(next_index, grid.ny)
                    # Among equal totals the point nearest the goal goes first, so the search
                    # runs toward the goal instead of filling the box between the terminals.
                    remaining = estimate(next_k, next_i, next_j)
                    heapq.heappush(heap, (total + remaining, remaining, order, next_key))
                    order += 1
        self.points += len(done)
        return None


def _geometry(grid, route, path):
    """Runs of one layer become wire boxes, and each change of layer a via."""
    runs, start = [], 0
    for position in range(1, len(path) + 1):
        if position == len(path) or path[position][0] != path[start][0]:
            runs.append(path[start:position])
            if position < len(path):
                k, i, j = path[position - 1]
                below = min(k, path[position][0])
                via, x, y = VIAS[below], grid.x(i), grid.y(j)
                route.vias.append((via, x, y))
                route.cuts += [(via, box) for box in _cut_boxes(via, x, y, route.sizes.cut_side[via])]
            start = position
    for run in runs:
        layer = LAYERS[run[0][0]]
        half = route.sizes.wire[layer] // 2
        xs = [grid.x(i) for _, i, _ in run]
        ys = [grid.y(j) for _, _, j in run]
        route.wires.append((layer, kdb.Box(min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)))


# Obstacles from the canvas

def _components(canvas, nets):
    """Net of every merged metal polygon, through the via cuts that join them to a net's terminal."""
    polygons = []
    for layer in LAYERS:
        polygons += [(layer, polygon) for polygon in canvas.region(layer).merged().each()]
    parent = list(range(len(polygons)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_layer = {layer: [index for index, (name, _) in enumerate(polygons) if name == layer] for layer in LAYERS}
    plates = canvas.region("capm")
    for k, via in enumerate(VIAS):
        cuts = canvas.region(via).merged()
        if via == "via3":
            # a via3 on a MiM capacitor joins its top plate to met4, not the met3 below
            cuts = cuts.not_interacting(plates)
        for cut in cuts.each():
            centre = cut.bbox().center()
            joined = [index for layer in LAYERS[k:k + 2] for index in by_layer[layer]
                      if polygons[index][1].bbox().contains(centre) and polygons[index][1].inside(centre)]
            for index in joined[1:]:
                parent[root(index)] = root(joined[0])
    owners = {}
    for net in nets:
        for terminal in net.terminals:
            box = terminal.nm_box()
            for index in by_layer[terminal.layer]:
                if polygons[index][1].bbox().overlaps(box) and not (
                        kdb.Region(polygons[index][1]) & kdb.Region(box)).is_empty():
                    owners.setdefault(root(index), set()).add(net.name)
    found = []
    for index, (layer, polygon) in enumerate(polygons):
        names = owners.get(root(index), set())
        if len(names) > 1:
            raise RoutingError(f"nets {' and '.join(sorted(names))} have terminals on one piece of metal "
                               f"({layer} at {polygon.bbox()})")
        found.append((layer, polygon, next(iter(names), "")))
    return found


def obstacles(canvas: Canvas, nets):
    """Every metal shape of the canvas as boxes, each with the net whose terminal it reaches."""
    for net in nets:
        for terminal in net.terminals:
            box = terminal.nm_box()
            if (canvas.region(terminal.layer) & kdb.Region(box)).area() != box.area():
                raise RoutingError(f"net {net.name}: terminal {terminal.describe()} is not covered by {terminal.layer}")
    shapes = []
    pieces = _components(canvas, nets)
    for layer, polygon, net in pieces:
        wide = not kdb.Region(polygon).sized(-(WIDE // 2 - 1)).is_empty()
        for part in polygon.decompose_trapezoids():
            shapes.append(Shape(layer, part.bbox(), net, wide))
    for layer in LAYERS:
        for other, distance in KEEP_OUT.get(layer, ()):
            for polygon in canvas.region(other).merged().each():
                # the net of the plate under a MiM capacitor may join that plate
                under = [net for name, piece, net in pieces if name == layer and net
                         and not (kdb.Region(piece) & kdb.Region(polygon)).is_empty()]
                shapes.append(Shape(layer, polygon.bbox(), next(iter(under), ""), True, rule(distance)))
    shapes += _plates(canvas, pieces)
    cuts = _spaced((via, polygon.bbox()) for via in VIAS for polygon in canvas.region(via).each())
    for via, keep_out in CUT_KEEP_OUT.items():
        for other, distance in keep_out:
            cuts += [(via, polygon.bbox(), rule(distance)) for polygon in canvas.region(other).merged().each()]
    return shapes, cuts


def _plates(canvas, pieces):
    """Keep-outs over every MiM plate on met1 to met4, which bind every net but the plate's own.

    The plate is the met3 piece under a capm, with that capm. Its own nets are the net of that
    met3 and the net of any met4 over the capm, its top plate.
    """
    capm = canvas.region("capm").merged()
    if capm.is_empty():
        return []
    plates = []
    for layer, polygon, net in pieces:
        if layer == "met3":
            inside = capm.overlapping(kdb.Region(polygon))
            if not inside.is_empty():
                plates.append((kdb.Region(polygon) + inside, inside, net))
    # a capm with no met3 under it still keeps other nets away
    plates += [(kdb.Region(polygon), kdb.Region(polygon), "") for polygon in
               capm.not_overlapping(canvas.region("met3")).each()]
    tops = [(kdb.Region(polygon), net) for layer, polygon, net in pieces if layer == "met4" and net]
    found = []
    for outline, inside, bottom in plates:
        top = tuple(sorted({net for metal, net in tops if net != bottom and not inside.overlapping(metal).is_empty()}))
        for polygon in outline.merged().each():
            for part in polygon.decompose_trapezoids():
                found += [Shape(layer, part.bbox(), bottom, True, rule(PLATE_MARGIN), top) for layer in LAYERS]
    return found


def _spaced(cuts):
    """Cuts with the kit's spacing between cuts of one layer."""
    return [(via, box, rule(CUT[via][1])) for via, box in cuts]


def grid_for(canvas, margin, pitch):
    box = canvas.bbox()
    step = nm(pitch)
    grow = nm(margin)
    left = (box.left - grow) // step * step
    bottom = (box.bottom - grow) // step * step
    right = -(-(box.right + grow) // step) * step
    top = -(-(box.top + grow) // step) * step
    return Grid(left, bottom, step, (right - left) // step + 1, (top - bottom) // step + 1)


def plan(canvas: Canvas, nets, margin=5.0, pitch=0.1, limits=None, max_points=MAX_POINTS):
    """Route every net without drawing; raise RoutingError naming the net and terminal that failed."""
    nets = tuple(nets)
    names = [net.name for net in nets]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"net {', '.join(repeated)} is given twice")
    if pitch < 0.05:
        raise ValueError(f"pitch: {pitch} um is under 0.05 um")
    limits = limits or em.kit_limits()
    grid = grid_for(canvas, margin, pitch)
    for layer in LAYERS:
        half_width = rule(WIDTH[layer]) // 2
        if grid.pitch > 2 * (half_width + rule(SPACE[layer])):
            raise ValueError(f"pitch: {pitch} um would let a {layer} wire step over a gap")
    shapes, cuts = obstacles(canvas, nets)
    routes = []
    for net in sorted(nets, key=lambda item: (-item.current, item.name)):
        route = Route(net, sizes(net.current, limits))
        search = Search(grid, shapes, cuts, net, route.sizes, max_points)
        terminals = net.terminals
        reach = [search.access(terminal) for terminal in terminals]
        for terminal, points in zip(terminals, reach):
            width = route.sizes.wire[terminal.layer] / 1000
            if not search.landings(terminal):
                raise RoutingError(f"net {net.name}: terminal {terminal.describe()} has no point of the "
                                   f"{pitch:g} um grid where a {width:g} um wire lands on it")
            if not points:
                raise RoutingError(f"net {net.name}: terminal {terminal.describe()} is blocked: "
                                   f"no free point for a {width:g} um wire")
        connected = {0}
        tree = set(reach[0])
        while len(connected) < len(terminals):
            targets = [point for index, points in enumerate(reach) if index not in connected for point in points]
            missing = " or ".join(terminals[index].describe() for index in range(len(terminals))
                                  if index not in connected)
            path = search.run(sorted(tree), targets, f"terminal {missing}")
            if path is None:
                raise RoutingError(f"net {net.name}: no path to terminal {missing} from {terminals[0].describe()}")
            connected |= {index for index, points in enumerate(reach) if path[-1] in points}
            for index in connected:
                tree |= set(reach[index])
            tree |= set(path)
            _geometry(grid, route, path)
            search.refresh(shapes + _own(route), cuts + _spaced(route.cuts))
        route.points = search.points
        shapes = shapes + _own(route)
        cuts = cuts + _spaced(route.cuts)
        routes.append(route)
    return routes


def _own(route):
    return [Shape(layer, box, route.net.name, min(box.width(), box.height()) >= WIDE)
            for layer, box in route.shapes()]


def draw(canvas: Canvas, routes):
    for route in routes:
        for layer, box in route.shapes():
            canvas.box(layer, box.left, box.bottom, box.right, box.top)
        for via, box in route.cuts:
            canvas.box(via, box.left, box.bottom, box.right, box.top)


def route(canvas: Canvas, nets, **options):
    """Route every net and draw the wires into the canvas, or draw nothing and raise."""
    routes = plan(canvas, nets, **options)
    draw(canvas, routes)
    return routes
