import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from islib import route
from islib.draw import Canvas
from islib.route import Net, RoutingError, Search, Terminal

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from route_layouts import canvas, stepped_strips, straight  # noqa: E402
from test_route import METALS, SPACE, WIDE_SPACE, check_nets  # noqa: E402

MET2 = route.LAYERS.index("met2")
VIA, VIA2 = 0, 1


# Hop rule

def searcher(current, pitch=0.1):
    """A Search for a net of `current` mA on the small canvas of `straight`, built as `plan` builds it."""
    layout, net = straight(current)
    grid = route.grid_for(layout, 1.0, pitch)
    shapes, cuts = route.obstacles(layout, [net])
    return Search(grid, shapes, cuts, net, route.sizes(current), route.MAX_POINTS)


# At 1.2 mA both met2 pads are 1.33 um, so the pads of a via and a via2 that leave met2
# 19 steps of 0.07 um apart just abut, and 21 steps leave exactly the 0.14 um spacing.
# A grid of half the spacing puts both limits on grid points for one size, with a step
# between them.
ONE_SIZE = 1.2


def test_one_size_pads_as_reckoned():
    found = route.sizes(ONE_SIZE)
    assert found.pad("via", MET2) == found.pad("via2", MET2) == 1330
    assert searcher(ONE_SIZE, 0.07).grid.pitch == 70


@pytest.mark.parametrize("since, kept", [(19, True), (20, False), (21, True)],
                         ids=["abutting", "one_step_apart", "at_the_spacing"])
@pytest.mark.parametrize("through, via", [(VIA, VIA2), (VIA2, VIA)], ids=["via_then_via2", "via2_then_via"])
def test_hop_just_past_each_limit(since, kept, through, via):
    assert searcher(ONE_SIZE, 0.07).hop(MET2, through, since, via) is kept


def test_same_via_layer_keeps_its_cuts_apart():
    search = searcher(ONE_SIZE, 0.07)
    apart = search.apart(VIA)
    # the pads on met2 and on met1 overlap at both counts, so only the cut arrays decide
    assert apart * 70 <= 1330
    assert search.hop(MET2, VIA, apart - 1, VIA) is False
    assert search.hop(MET2, VIA, apart, VIA) is True


def test_same_via_layer_keeps_its_other_pads_apart():
    # Back up through via2 from met2: the two 1.13 um pads on met3 are joined by nothing,
    # so from 1.13 um apart they must keep met3's 0.30 um, 1.43 um, which is 21 steps of 70 nm.
    search = searcher(ONE_SIZE, 0.07)
    assert search.sizes.pad("via2", MET2 + 1) == 1130
    apart = search.apart(VIA2)
    assert apart * 70 > 1130
    assert search.hop(MET2, VIA2, apart, VIA2) is False
    assert search.hop(MET2, VIA2, 20, VIA2) is False
    assert search.hop(MET2, VIA2, 21, VIA2) is True


def test_stacked_via_is_allowed():
    search = searcher(ONE_SIZE, 0.07)
    assert search.hop(MET2, VIA, 0, VIA2) is True
    assert search.hop(MET2, VIA2, 0, VIA) is True


@pytest.mark.parametrize("current, since, kept", [
    # 1.26 mA: 1.40 um pads, 14 steps abut and 15 leave 0.1 um
    (1.26, 14, True),
    (1.26, 15, False),
    # 1.12 mA: 1.28 and 1.24 um pads, 14 steps leave 0.14 um and 13 leave 0.04 um
    (1.12, 14, True),
    (1.12, 13, False),
], ids=["abutting", "one_step_apart", "at_the_spacing", "under_the_spacing"])
def test_hop_on_the_routing_grid(current, since, kept):
    assert searcher(current).hop(MET2, VIA, since, VIA2) is kept


@pytest.mark.parametrize("current, since, kept", [
    # 2.72 mA: 3.02 um pads, 33 steps leave 0.28 um and 32 leave 0.18 um
    (2.72, 33, True),
    (2.72, 32, False),
    # 3.5 mA: 3.88 um pads, 41 steps leave 0.22 um, over 0.14 but under 0.28
    (3.5, 42, True),
    (3.5, 41, False),
], ids=["wide_at_the_spacing", "wide_under_the_spacing", "3p5_clear", "3p5_over_the_narrow_spacing"])
def test_pad_over_3_um_takes_the_wide_spacing(current, since, kept):
    search = searcher(current)
    assert search.sizes.pad("via", MET2) > 3000
    assert search.hop(MET2, VIA, since, VIA2) is kept


# Merged metal

def own_search(*boxes, current=0.0):
    """A Search for net A whose own met1 is the given boxes (nm).

    Every box is a terminal, so that each is the net's own, and the first is given twice,
    because a net needs two terminals.
    """
    layout = Canvas("fits_case")
    for box in boxes:
        layout.box("met1", *box)
    terminals = tuple(Terminal("met1", tuple(value / 1000 for value in box)) for box in boxes)
    net = Net("A", terminals + terminals[:1], current)
    grid = route.grid_for(layout, 5.0, 0.1)
    shapes, cuts = route.obstacles(layout, [net])
    return Search(grid, shapes, cuts, net, route.sizes(current), route.MAX_POINTS)


def fits(search, first, last, y, height):
    """Search.fits on met1 for a horizontal run `height` nm tall whose centre line runs
    from x `first` to x `last` at `y`."""
    grid = search.grid

    def point(x):
        assert (x - grid.x0) % grid.pitch == 0 and (y - grid.y0) % grid.pitch == 0
        return (x - grid.x0) // grid.pitch * grid.ny + (y - grid.y0) // grid.pitch

    return search.fits(0, height // 2, point(first), point(last))


@pytest.mark.parametrize("height", [140, 3500], ids=["narrow", "wide"])
def test_run_inside_own_metal_fits(height):
    search = own_search((0, 0, 6000, 4000))
    assert fits(search, 1000, 5000, 2000, height)


@pytest.mark.parametrize("gap, kept", [(100, False), (135, False), (140, True)])
def test_run_beside_own_metal_keeps_the_spacing(gap, kept):
    # run y 1.13 to 1.27 um, own metal below it
    search = own_search((0, 0, 6000, 1130 - gap))
    assert fits(search, 1000, 5000, 1200, 140) is kept


@pytest.mark.parametrize("gap, kept", [(50, False), (135, False), (140, True)])
def test_run_from_a_via_pad_keeps_the_spacing_beyond_the_pad(gap, kept):
    # A 0.14 um run from a 0.32 um via pad at x 1 um: own metal lies below the run from
    # x 3 um on, where the pad is far behind, so only the run's own edge counts.
    search = own_search((3000, 0, 6000, 1130 - gap))
    grid = search.grid

    def point(x):
        return (x - grid.x0) // grid.pitch * grid.ny + (1200 - grid.y0) // grid.pitch

    assert search.fits(0, 70, point(1000), point(5000), pad=160) is kept


# A strap along x with a column standing on it at x 1.55 to 1.85 um, and a run whose left
# edge is at x 2.05 um and whose top edge, at 0.35 um, ends `sliver` nm above the strap's.
# The sliver leaves a notch 0.20 um wide between the run and the column, which Magic
# (met1.3b) and the KLayout deck (m1.3ab) flag beside a run over 3 um wide.
TOP = 350


def strap_and_column(sliver):
    strap_top = TOP - sliver
    return (0, strap_top - 300, 10000, strap_top), (1550, strap_top, 1850, 3000)


@pytest.mark.parametrize("sliver, height, kept", [
    (0, 3500, True),
    (5, 3500, False),
    (10, 3500, False),
    (10, 2900, True),
], ids=["wide_flush", "wide_5nm", "wide_10nm", "narrow_10nm"])
def test_sliver_past_a_strap_beside_a_column(sliver, height, kept):
    search = own_search(*strap_and_column(sliver))
    assert fits(search, 2050 + height // 2, 8000, TOP - height // 2, height) is kept


def test_run_made_wide_by_own_metal_takes_the_wide_spacing():
    # run x 2.0 to 8.0 um and y 0.6 to 3.4 um on a strap y 0 to 1.8 um: 3.4 um of merged metal
    search = own_search((0, 0, 10000, 1800), (1500, 1800, 1800, 4000))
    assert fits(search, 3400, 6600, 2000, 2800) is False


def test_legal_own_metal_near_a_wide_run_fits():
    search = own_search((3000, TOP + 300, 3300, 3000), (3500, TOP + 300, 3800, 3000))
    assert fits(search, 3800, 8000, TOP - 1750, 3500)


# Routes

def spacing_errors(layout):
    """Gaps and notches of each merged metal under the kit's spacing, or its wide spacing
    next to metal over 3 um wide, as (layer, box) pairs."""
    found = []
    for layer in METALS:
        metal = layout.region(layer).merged()
        pairs = list(metal.space_check(SPACE[layer]).each())
        wide = metal.sized(-1500).sized(1500) & metal
        if not wide.is_empty():
            near = metal & wide.sized(WIDE_SPACE[layer])
            pairs += list(near.space_check(WIDE_SPACE[layer]).each())
        found += [(layer, pair.bbox()) for pair in pairs]
    return found


def test_spacing_errors_finds_a_notch_and_a_wide_gap():
    layout = Canvas("notch")
    layout.box("met3", 0, 0, 1000, 1000)
    layout.box("met3", 1290, 0, 2000, 1000)
    layout.box("met3", 0, 1000, 2000, 1300)
    assert [layer for layer, _ in spacing_errors(layout)] == ["met3"]
    layout = Canvas("wide")
    layout.box("met1", 0, 0, 3500, 3500)
    layout.box("met1", 3770, 0, 4000, 3500)
    assert [layer for layer, _ in spacing_errors(layout)] == ["met1"]
    layout = Canvas("clear")
    layout.box("met1", 0, 0, 3500, 3500)
    layout.box("met1", 3780, 0, 4000, 3500)
    assert spacing_errors(layout) == []


def plain_via2_gap(layout, net, margin):
    """The met3 gap between the via2 pads of the path that the search finds without the hop rule."""
    grid = route.grid_for(layout, margin, 0.1)
    shapes, cuts = route.obstacles(layout, [net])
    search = Search(grid, shapes, cuts, net, route.sizes(net.current), route.MAX_POINTS)
    sources, targets = (search.access(terminal) for terminal in net.terminals)
    path = search.search(sources, targets, "B", hops=False)
    xs = [grid.x(there[1]) for here, there in zip(path, path[1:]) if {here[0], there[0]} == {1, 2}]
    assert len(xs) == 2
    return abs(xs[1] - xs[0]) - search.sizes.pad("via2", 2)


MARGIN = 2.0


@pytest.mark.parametrize("offset, gap", [(0.6, 110), (0.7, 210), (0.8, 310)])
def test_plain_search_hops_as_reckoned(offset, gap):
    # 0 mA: via2 pads 0.49 um on met3
    layout, net = stepped_strips(offset)
    assert plain_via2_gap(layout, net, MARGIN) == gap


@pytest.mark.parametrize("strips", [
    pytest.param((0.8,), id="met3_0p31_clear"),
    # the plain search would leave the met3 pads 0.11 and 0.21 um apart
    pytest.param((0.6,), id="met3_0p11"),
    pytest.param((0.7,), id="met3_0p21"),
    # 2 mA: 2.22 um wires and met2 pads, 1.53 um met3 pads
    pytest.param((2.6, 2.0, 2.4, 3, 6), id="met2_2ma_clear"),
    # two via2 arrays 2.3 um apart along met3 would leave their met2 pads 0.08 um apart
    pytest.param((2.5, 2.0, 2.4, 3, 6), id="met2_2ma_0p08"),
])
def test_short_hop_leaves_no_gap_under_the_spacing(strips):
    layout, net = stepped_strips(*strips)
    route.route(layout, [net], margin=MARGIN)
    check_nets(layout, [net])
    assert spacing_errors(layout) == []


# Landing on a thin strap

def thin_strap(width, bottom):
    """A 3 um met1 strap `width` um tall at `bottom`, and a wide pad to route it to."""
    strap = Terminal("met1", (0, bottom, 3, round(bottom + width, 3)))
    pad = Terminal("met1", (8, 0, 9, 1))
    return canvas(("met1", strap.box), ("met1", pad.box)), Net("A", (strap, pad), 0.0)


@pytest.mark.parametrize("bottom", [0.0, 0.005, 0.03, 0.055, 0.095])
def test_strap_of_0p24_um_is_reached_wherever_it_lies(bottom):
    layout, net = thin_strap(0.24, bottom)
    route.route(layout, [net], margin=1)
    check_nets(layout, [net])


def test_strap_of_0p2_um_off_the_grid_has_no_landing():
    # the wire's centre must lie 0.07 um inside either edge, 0.105 to 0.165 um here
    layout, net = thin_strap(0.2, 0.035)
    with pytest.raises(RoutingError, match=r"^net A: terminal met1 \(0, 0.035, 3, 0.235\) has no point of the "
                                           r"0.1 um grid where a 0.14 um wire lands on it"):
        route.route(layout, [net], margin=1)


# Holes

def test_route_never_closes_a_slot_into_a_small_hole():
    # a 0.3 um slot in the net's own metal, with the terminal on its left arm: a wire straight
    # across the slot's mouth would close it into a hole of 0.3 x 0.25 um, under m1.7
    terminals = (Terminal("met1", (0, 0.7, 0.5, 1.2)), Terminal("met1", (12, 0.5, 13, 1.5)))
    net = Net("A", terminals, 0.4)
    layout = canvas(("met1", (0, 0, 1.3, 0.5)), ("met1", (0, 0.5, 0.5, 1.2)), ("met1", (0.8, 0.5, 1.3, 1.2)),
                    ("met1", terminals[1].box))
    route.route(layout, [net], margin=1)
    check_nets(layout, [net])
    holes = [hole.area() for hole in layout.region("met1").merged().holes().each()]
    assert all(area >= 140_000 for area in holes), holes


# Another net's metal made wide by merging

# Net S runs a met2 wire straight up from its pad onto its own 0.26 um strap and stops at
# the first landing, 0.1 um short of the strap's top edge. A wire over 3 um wide makes the
# strap wide above it, up to that edge. Net F then comes along a met1 channel at y 11.2 um
# and lands a via on its pin above the strap, whose met2 pad would sit 0.255 um from the
# strap's top, as FBN's pad sat from res_ratio's VSS strap.
STRAP = (0, 10.045, 12, 10.305)
CHANNEL = 11.2


def merged_strap(current, above=0.54):
    pin = round(STRAP[3] + above, 3)
    s = Net("S", (Terminal("met2", (4, 0, 7.2, 4)), Terminal("met2", STRAP)), current)
    f = Net("F", (Terminal("met1", (-8, CHANNEL - 0.555, -6.5, CHANNEL + 0.555)),
                  Terminal("met2", (5.5, pin, 6.55, round(pin + 0.26, 3)))), 1.0)
    low, high = round(CHANNEL - 0.695, 3), round(CHANNEL + 0.695, 3)
    walls = [("met1", (-5, low - 1, 3, low)), ("met1", (-5, high, 3, high + 1))]
    return canvas(*[(terminal.layer, terminal.box) for net in (s, f) for terminal in net.terminals], *walls), [s, f]


def least_gap(first, second, limit=1000):
    """Least distance in nm between two regions, or `limit` where none is nearer."""
    pairs = first.separation_check(second, limit)
    return min((pair.distance() for pair in pairs.each()), default=limit)


def routed_gap(current):
    """Route S at `current` mA and then F, and return the canvas and the least met2 gap between them."""
    layout, nets = merged_strap(current)
    routes = route.route(layout, nets, margin=2.0)
    check_nets(layout, nets)
    s = kdb.Region(kdb.Box(*(round(value * 1000) for value in STRAP))) + drawn_met2(routes[0])
    return layout, least_gap(s.merged(), drawn_met2(routes[1]))


def drawn_met2(found):
    return kdb.Region([box for layer, box in found.shapes() if layer == "met2"])


def test_via_pad_keeps_the_wide_spacing_from_a_strap_made_wide_by_a_route():
    # 3.8 mA: a 4.21 um wire, as VSS's
    layout, found = routed_gap(3.8)
    assert route.sizes(3.8).wire["met2"] == 4210
    assert found >= 280
    assert route.spacing_faults(layout.region("met2").merged(), 140, 280, 140_000) == 0
    assert spacing_errors(layout) == []


@pytest.mark.parametrize("current, width, gap", [
    # 2.99 um: no part of S is over 3 um wide, so F's pad may sit at 0.255 um
    (2.692, 2990, 255),
    # 3.01 um: the strap above the wire is wide metal
    (2.71, 3010, None),
], ids=["inside_2p99", "past_3p01"])
def test_merged_width_just_inside_and_past_the_threshold(current, width, gap):
    assert route.sizes(current).wire["met2"] == width
    layout, found = routed_gap(current)
    if gap is None:
        assert found >= 280
    else:
        assert found == gap
    assert route.spacing_faults(layout.region("met2").merged(), 140, 280, 140_000) == 0
    assert spacing_errors(layout) == []


# A 0.3 um strap of net S with a wire of S under it, its top 0.1 um below the strap's,
# and a square of net F's least wire above the strap, over the middle of the wire unless
# `x` is given (nm).
def square_blocked(layer, width, gap, x=None):
    grid = route.Grid(0, 0, 5, 1700, 1400)
    strap = kdb.Box(0, 4000, 8000, 4300)
    wire = kdb.Box(2000, 0, 2000 + width, 4200)
    shapes = [route.Shape(layer, strap, "S", False), route.Shape(layer, wire, "S", width >= route.WIDE)]
    half = route.rule(route.WIDTH[layer]) // 2
    found = route.maps(grid, shapes, "F", layer, half)
    x, y = 2000 + width // 2 if x is None else x, 4300 + gap + half
    return bool(found.blocked[x // 5 * grid.ny + y // 5])


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("width", [2990, 3010], ids=["inside_2p99", "past_3p01"])
def test_wide_part_of_merged_metal_on_every_layer(layer, width):
    space, wide = SPACE[layer], WIDE_SPACE[layer]
    assert square_blocked(layer, width, space - 5)
    assert square_blocked(layer, width, wide - 5) is (width > 3000)
    assert not square_blocked(layer, width, wide)
    # along the strap, well past the wire, the plain spacing holds
    assert not square_blocked(layer, width, space, x=7500)


@pytest.mark.xfail(strict=True, reason="a run is checked against its own net's merged metal only, so a wire "
                                       "that makes its own strap wide keeps only the plain spacing from "
                                       "metal of another net that is already beside the strap")
def test_route_made_wide_by_merging_keeps_clear_of_metal_already_there():
    # F's pin sits 0.2 um above S's strap, over the wire that S will land on it
    layout, (s, _) = merged_strap(3.8, above=0.2)
    try:
        route.route(layout, [s], margin=2.0)
    except RoutingError:
        return
    assert route.spacing_faults(layout.region("met2").merged(), 140, 280, 140_000) == 0


# The merged-metal check itself, just past each limit (nm)

def boxes(*found):
    return kdb.Region([kdb.Box(*box) for box in found]).merged()


@pytest.mark.parametrize("gap, faults", [(140, 0), (135, 1)])
def test_spacing_faults_at_the_plain_spacing(gap, faults):
    metal = boxes((0, 0, 1000, 1000), (1000 + gap, 0, 2000 + gap, 1000))
    assert (route.spacing_faults(metal, 140, 280, 140_000) > 0) == bool(faults)


@pytest.mark.parametrize("gap, faults", [(280, 0), (275, 1)])
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_left", "wide_right"])
def test_spacing_faults_beside_wide_metal(gap, faults, wide_first):
    wide, narrow = (0, 0, 3500, 3500), (3500 + gap, 0, 3800 + gap, 3500)
    if not wide_first:
        wide, narrow = (300 + gap, 0, 3800 + gap, 3500), (0, 0, 300, 3500)
    metal = boxes(wide, narrow)
    assert (route.spacing_faults(metal, 140, 280, 140_000) > 0) == bool(faults)


@pytest.mark.parametrize("side, faults", [(375, 0), (370, 1)])
def test_spacing_faults_on_a_small_hole(side, faults):
    # a square hole of 0.375 um a side has 0.1406 um2, one of 0.37 um 0.1369 um2
    ring = [(0, 0, 1000 + side, 500), (0, 500 + side, 1000 + side, 1000 + side),
            (0, 500, 500, 500 + side), (500 + side, 500, 1000 + side, 500 + side)]
    assert (route.spacing_faults(boxes(*ring), 140, 280, 140_000) > 0) == bool(faults)


def test_front_of_a_run_that_goes_on_is_not_counted():
    # a run heading right stops 0.13 um short of the net's own column
    metal = boxes((0, 0, 2000, 500), (2130, -1000, 2500, 1500))
    assert route.spacing_faults(metal, 140, 280, 140_000) > 0
    ahead = kdb.Box(1999, -1, 2001, 501)
    assert route.spacing_faults(metal, 140, 280, 140_000, ahead) == 0
    # the side of the run is still held
    beside = boxes((0, 0, 2000, 500), (500, 630, 1500, 1000))
    assert route.spacing_faults(beside, 140, 280, 140_000, ahead) > 0


def test_garbled_metal_is_refused():
    with pytest.raises(AttributeError):
        route.spacing_faults(None, 140, 280, 140_000)
