import math
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from islib import cells, mim, route, spice
from islib.assembly import Assembly, Link, Part, place_and_route
from islib.mirror import Mirror
from islib.route import Net, RoutingError, Terminal

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from route_layouts import (GAP_WALLS, INSIDE, LEFT, OUTSIDE, RIGHT, WALL, WIDE_WALL, beside,  # noqa: E402
                           boxed, canvas, gap, jog, sealed, stack, straight, walled)

METALS = ("met1", "met2", "met3", "met4")
CUTS = ("via", "via2", "via3")

# kit spacing in nm, and for metal over 3 um wide (m1.2, m2.2, m3.2, m4.2; m1.3b, m2.3b, m3.3d, m4.5b)
SPACE = {"met1": 140, "met2": 140, "met3": 300, "met4": 300}
WIDE_SPACE = {"met1": 280, "met2": 280, "met3": 400, "met4": 400}

# cut enclosure in nm by the metal below and above, all round and on two opposite sides
# (via.4a and via.5a, m2.4 and m2.5; via2.4 and via2.5, m3.4; via3.4 and via3.5, m4.3)
ENCLOSURE = {"via": ((55, 85), (55, 85)), "via2": ((40, 85), (65, 65)), "via3": ((60, 90), (65, 65))}
CUT_SIZE = {"via": 150, "via2": 200, "via3": 200}
CUT_SPACE = {"via": 170, "via2": 200, "via3": 200}

# derated densities: 2.8 / 3.1 mA/um on met1 and met2, 6.8 / 3.1 on met3 and met4
J_LOW = 2.8 / 3.1


def um(box):
    return kdb.Box(*(round(value * 1000) for value in box))


# Connectivity

class Metal:
    """The merged metal of a canvas, joined through every via cut that both its metals cover."""

    def __init__(self, canvas):
        self.polygons = [(layer, polygon) for layer in METALS
                         for polygon in canvas.region(layer).merged().each()]
        self.parent = list(range(len(self.polygons)))
        self.loose = []
        for below, via in enumerate(CUTS):
            for cut in canvas.region(via).each():
                found = [self.covering(layer, cut.bbox()) for layer in METALS[below:below + 2]]
                if None in found:
                    self.loose.append((via, cut.bbox()))
                else:
                    self.parent[self.root(found[0])] = self.root(found[1])

    def covering(self, layer, box):
        """Index of the polygon of `layer` that covers the whole box, or None."""
        for index, (name, polygon) in enumerate(self.polygons):
            if name == layer and box.inside(polygon.bbox()) and (
                    kdb.Region(box) - kdb.Region(polygon)).is_empty():
                return index
        return None

    def root(self, index):
        while self.parent[index] != index:
            index = self.parent[index]
        return index

    def piece(self, layer, box):
        index = self.covering(layer, box)
        assert index is not None, f"{layer} {box} is not covered by metal"
        return self.root(index)


def check_nets(canvas, nets):
    """Every net's terminals on one piece of metal, and every net on a piece of its own."""
    metal = Metal(canvas)
    assert not metal.loose, f"cuts without metal on both sides: {metal.loose}"
    pieces = {}
    for net in nets:
        found = {metal.piece(terminal.layer, terminal.nm_box()) for terminal in net.terminals}
        assert len(found) == 1, f"net {net.name} is split in {len(found)} pieces"
        pieces[net.name] = found.pop()
    assert len(set(pieces.values())) == len(nets), f"nets touch: {pieces}"


def near(shapes, other, space):
    """Whether two regions overlap, touch or come closer than `space` (nm)."""
    return shapes.interacting(other).count() > 0 or shapes.separation_check(other, space).count() > 0


def drawn(routes, layer, names=None):
    return kdb.Region([box for found in routes if names is None or found.net.name in names
                       for name, box in found.shapes() if name == layer])


def widths(found, layer):
    return [min(box.width(), box.height()) for name, box in found.wires if name == layer]


def snapshot(canvas):
    """Every shape and text of the canvas, flattened, per layer."""
    found = {}
    for index in canvas.layout.layer_indexes():
        shapes = []
        walk = canvas.cell.begin_shapes_rec(index)
        while not walk.at_end():
            shape = walk.shape()
            item = shape.text if shape.is_text() else shape.polygon
            shapes.append(str(item.transformed(walk.trans())))
            walk.next()
        if shapes:
            found[str(canvas.layout.get_info(index))] = sorted(shapes)
    return found


def geometry(routes):
    return {found.net.name: (sorted(map(str, found.wires)), sorted(found.vias), sorted(map(str, found.cuts)))
            for found in routes}


def test_check_nets_finds_a_short_and_a_split():
    layout, a, b = gap(0.4, 1.2)
    with pytest.raises(AssertionError, match="net A is split"):
        check_nets(layout, [a, b])
    layout.box("met1", 0, 500, 11000, 1500)
    layout.box("met1", 0, 3500, 11000, 4500)
    check_nets(layout, [a, b])
    layout.box("met1", 0, 1500, 1000, 3500)
    with pytest.raises(AssertionError, match="nets touch"):
        check_nets(layout, [a, b])


def test_near_holds_the_spacing_exactly():
    wall = kdb.Region(um(WALL))
    assert near(kdb.Region(kdb.Box(4640, 0, 5000, 1000)), wall, 140) is False
    assert near(kdb.Region(kdb.Box(4635, 0, 5000, 1000)), wall, 140) is True
    assert near(kdb.Region(kdb.Box(4500, 0, 5000, 1000)), wall, 140) is True


# Width by current

def straight_widths(current):
    layout, net = straight(current)
    routes = route.route(layout, [net])
    check_nets(layout, [net])
    (found,) = routes
    assert [name for name, _ in found.wires] == ["met1"] and not found.vias
    top = [shape.box for shape in layout.cell.shapes(layout.layer("met1")).each()]
    assert all(box in top for _, box in found.wires)
    return widths(found, "met1")


def test_met1_wire_steps_just_past_the_minimum_width():
    exact = 0.14 * J_LOW
    assert straight_widths(exact) == [140]
    assert straight_widths(exact + 1e-4) == [150]


def test_met1_wire_at_2_mA_by_hand():
    # 2 / 0.9032 = 2.214 um, up to 2.22 um
    assert straight_widths(2.0) == [2220]


# Routing order

@pytest.fixture(scope="module", params=[(0.4, 1.2), (1.2, 0.4)], ids=["b_higher", "a_higher"])
def gap_plans(request):
    layout, a, b = gap(*request.param)
    return a, b, route.plan(layout, [a, b], margin=1.5), route.plan(layout, [b, a], margin=1.5)


def test_order_given_changes_nothing(gap_plans):
    _, _, forward, backward = gap_plans
    assert geometry(forward) == geometry(backward)


def test_higher_current_is_routed_first_and_wider(gap_plans):
    a, b, forward, _ = gap_plans
    high, low = (a, b) if a.current > b.current else (b, a)
    assert [found.net.name for found in forward] == [high.name, low.name]

    # 1.2 / 0.9032 = 1.329 um, up to 1.33; 0.4 / 0.9032 = 0.443 um, up to 0.45
    assert set(widths(forward[0], "met1")) == {1330}
    assert set(widths(forward[1], "met1")) == {450}


def test_first_net_takes_the_gap_and_second_goes_round(gap_plans):
    _, _, forward, _ = gap_plans
    wall = kdb.Region([um(box) for _, box in GAP_WALLS])
    span = wall.bbox()
    first, second = forward
    assert all(span.bottom < box.bottom and box.top < span.top for _, box in first.wires)
    assert any(box.top > span.top or box.bottom < span.bottom for _, box in second.wires)


def test_nets_keep_apart(gap_plans):
    a, b, forward, _ = gap_plans
    layout, _, _ = gap(a.current, b.current)
    route.draw(layout, forward)
    check_nets(layout, [a, b])
    for layer in METALS:
        pads = [kdb.Region([terminal.nm_box() for terminal in net.terminals if terminal.layer == layer])
                for net in (a, b)]
        assert not near(drawn(forward, layer, {"A"}) + pads[0], drawn(forward, layer, {"B"}) + pads[1],
                        SPACE[layer])


@pytest.mark.parametrize("given", ["AB", "BA"])
def test_equal_currents_go_by_name(given):
    layout, a, b = gap(0.8, 0.8)
    nets = {"A": a, "B": b}
    routes = route.plan(layout, [nets[name] for name in given], margin=1.5)
    assert [found.net.name for found in routes] == ["A", "B"]


# Obstacles

@pytest.mark.parametrize("layers", [("met1",), ("met1", "met2"), METALS], ids=["met1", "met1_met2", "all"])
def test_route_keeps_clear_of_a_wall(layers):
    layout, net = walled(layers)
    routes = route.route(layout, [net])
    check_nets(layout, [net])
    for layer in layers:
        assert not near(drawn(routes, layer), kdb.Region(um(WALL)), SPACE[layer])


def test_route_keeps_the_wide_spacing_from_a_wide_wall():
    layout, net = walled(("met1", "met2"), WIDE_WALL)
    routes = route.route(layout, [net])
    check_nets(layout, [net])
    for layer in ("met1", "met2"):
        assert not near(drawn(routes, layer), kdb.Region(um(WIDE_WALL)), WIDE_SPACE[layer])


def test_hand_route_through_the_gap_is_clear():
    # 1.33 um wires and via pads at 1.2 mA: met1 from the left pad to x 4.1, met2 down to y 1.0,
    # met1 through the gap to x 6.4, met2 back up and met1 on to the right pad
    layout, net = jog(1.2)
    half = 665
    wires = {"met1": [(600 - half, 3000 - half, 4100 + half, 3000 + half),
                      (4100 - half, 1000 - half, 6400 + half, 1000 + half),
                      (6400 - half, 3000 - half, 10400 + half, 3000 + half)],
             "met2": [(4100 - half, 1000 - half, 4100 + half, 3000 + half),
                      (6400 - half, 1000 - half, 6400 + half, 3000 + half)]}
    for x, y in ((4100, 3000), (4100, 1000), (6400, 1000), (6400, 3000)):
        for layer in ("met1", "met2"):
            wires[layer].append((x - half, y - half, x + half, y + half))
        layout.cuts("via", x - half + 85, y - half + 85, x + half - 85, y + half - 85)
    for layer, boxes in wires.items():
        for box in boxes:
            layout.box(layer, *box)
    check_nets(layout, [net])
    for layer in ("met1", "met2"):
        own = kdb.Region([kdb.Box(*box) for box in wires[layer]])
        assert not near(own, kdb.Region([um(box) for name, box in GAP_WALLS if name == layer]), SPACE[layer])


def test_route_jogs_through_a_gap():
    # a margin of 0.5 um leaves no way round the ends of the wall
    layout, net = jog(1.2)
    route.route(layout, [net], margin=0.5)
    check_nets(layout, [net])


# MiM plates

# other nets keep 0.4 um off a MiM plate on every layer (m3.3d)
PLATE_MARGIN = 400

# 5 x 5 um of capm on a 6 x 6 um met3 plate, with TOP on its met4 and BOT on its met3
CAPACITOR = mim.draw(mim.MimArray(w=5, l=5, units=(1,), ring=False), "mim_case")


def with_capacitor(corner, *shapes):
    """A canvas holding the shapes and the capacitor with its plate's lower left corner at `corner` (um),
    with the plate's box and the capacitor's pins as terminal boxes in um."""
    layout = canvas(*shapes)
    move = kdb.Trans(*(round(value * 1000) for value in corner))
    layout.place(CAPACITOR, move)
    plate = CAPACITOR.region("met3").bbox().transformed(move)
    pins = {}
    for name, ((metal, box),) in CAPACITOR.pins.items():
        box = box.transformed(move)
        pins[name] = (metal, tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top)))
    return layout, plate, pins


@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_other_net_goes_round_a_mim_plate(layer):
    # the pads face each other across the plate along the layer's direction
    far, corner = ((16, 0, 17, 1), (5, -2.5)) if layer == "met1" else ((0, 16, 1, 17), (-2.5, 5))
    terminals = (Terminal(layer, LEFT), Terminal(layer, far))
    layout, plate, _ = with_capacitor(corner, *[(terminal.layer, terminal.box) for terminal in terminals])
    assert (um(LEFT) + um(far)).overlaps(plate)
    net = Net("A", terminals, 0.1)
    routes = route.route(layout, [net])
    check_nets(layout, [net])
    for name in METALS:
        assert not near(drawn(routes, name), kdb.Region(plate), PLATE_MARGIN), name


def without_top_plate_cuts(layout):
    """Erase the via3 on the capm, which joins the top plate to the capm and not to the met3 below."""
    cuts = layout.cell.shapes(layout.layer("via3"))
    capm = layout.region("capm")
    for shape in [shape for shape in cuts.each() if not capm.interacting(kdb.Region(shape.box)).is_empty()]:
        cuts.erase(shape)


@pytest.mark.parametrize("start", ["beside", "under"])
def test_plate_nets_land_on_their_own_plate(start):
    # met1 pads left of the plate, or under it, where only the plate's own nets may run
    pads = {"beside": {"TOP": (0, 2, 1, 3), "BOT": (0, -2, 1, -1)},
            "under": {"TOP": (6.5, 1, 7.5, 2), "BOT": (8.5, -1, 9.5, 0)}}[start]
    layout, plate, pins = with_capacitor((5, -2.5), *[("met1", box) for box in pads.values()])
    assert all(um(box).inside(plate) is (start == "under") for box in pads.values())
    nets = [Net(name, (Terminal("met1", pads[name]), Terminal(*pins[name])), 0.1) for name in ("TOP", "BOT")]
    routes = route.route(layout, nets)
    without_top_plate_cuts(layout)
    check_nets(layout, nets)
    for found in routes:
        metal, box = pins[found.net.name]
        assert drawn([found], metal).interacting(kdb.Region(um(box))).count() > 0


# Unroutable nets

@pytest.mark.parametrize("first", [True, False], ids=["boxed_first", "boxed_second"])
def test_boxed_terminal_is_named_and_nothing_is_drawn(first):
    layout = boxed()
    terminals = (Terminal("met1", INSIDE), Terminal("met1", OUTSIDE))
    net = Net("A", terminals if first else terminals[::-1], 0.1)
    before = snapshot(layout)
    with pytest.raises(RoutingError, match=r"^net A: .*met1 \(0, 0, 1, 1\)"):
        route.route(layout, [net], margin=1)
    assert snapshot(layout) == before


def test_terminal_with_no_landing_is_named():
    layout = sealed()
    net = Net("A", (Terminal("met1", OUTSIDE), Terminal("met1", INSIDE)), 1.0)
    before = snapshot(layout)
    with pytest.raises(RoutingError, match=r"^net A: terminal met1 \(0, 0, 1, 1\) is blocked"):
        route.route(layout, [net], margin=1)
    assert snapshot(layout) == before


@pytest.mark.parametrize("given", ["AC", "CA"])
def test_second_net_failing_leaves_no_wire_of_the_first(given):
    layout = boxed()
    nets = {"A": Net("A", (Terminal("met1", OUTSIDE), Terminal("met1", INSIDE)), 0.1), "C": beside(layout)}
    before = snapshot(layout)
    assert [found.net.name for found in route.plan(layout, [nets["C"]], margin=1)] == ["C"]
    with pytest.raises(RoutingError, match=r"^net A: .*met1 \(0, 0, 1, 1\)"):
        route.route(layout, [nets[name] for name in given], margin=1)
    assert snapshot(layout) == before


def test_search_limit_names_the_terminal():
    layout, net = straight(0.1)
    with pytest.raises(RoutingError, match=r"^net A: .*met1 \(10, 0, 11, 1\)"):
        route.route(layout, [net], max_points=20)


# Refused inputs

@pytest.mark.parametrize("layer", ["li", "met5", "poly"])
def test_terminal_on_another_layer_is_refused(layer):
    with pytest.raises(ValueError, match="not a routing layer"):
        Terminal(layer, LEFT)


@pytest.mark.parametrize("current", [-0.001, math.nan, True, "1"])
def test_bad_current_is_refused(current):
    with pytest.raises(ValueError, match="current"):
        Net("A", (Terminal("met1", LEFT), Terminal("met1", RIGHT)), current)


def test_net_of_one_terminal_is_refused():
    with pytest.raises(ValueError, match="two or more terminals"):
        Net("A", (Terminal("met1", LEFT),), 0.1)


def test_uncovered_terminal_is_refused():
    layout, _ = straight(0.1)
    net = Net("A", (Terminal("met1", LEFT), Terminal("met1", (10, 0, 11.5, 1))), 0.1)
    before = snapshot(layout)
    with pytest.raises(RoutingError, match=r"^net A: terminal met1 \(10, 0, 11.5, 1\) is not covered"):
        route.route(layout, [net])
    assert snapshot(layout) == before


@pytest.mark.parametrize("joined", ["bar", "via"])
@pytest.mark.parametrize("given", ["AB", "BA"])
def test_two_nets_on_one_metal_are_refused(joined, given):
    if joined == "bar":
        layout = canvas(("met1", (0, 0, 11, 1)), ("met1", (0, 5, 1, 6)), ("met1", (10, 5, 11, 6)))
        b_layer = "met1"
    else:
        layout = canvas(("met1", (0, 0, 1, 1)), ("met2", (0, 0, 11, 1)), ("met1", (0, 5, 1, 6)),
                        ("met1", (10, 5, 11, 6)))
        layout.cuts("via", 200, 200, 800, 800)
        b_layer = "met2"
    nets = {"A": Net("A", (Terminal("met1", (0, 0, 1, 1)), Terminal("met1", (0, 5, 1, 6))), 1.0),
            "B": Net("B", (Terminal(b_layer, (10, 0, 11, 1)), Terminal("met1", (10, 5, 11, 6))), 0.1)}
    with pytest.raises(RoutingError, match="nets A and B have terminals on one piece of metal"):
        route.plan(layout, [nets[name] for name in given])


def test_net_given_twice_is_refused():
    layout, net = straight(0.1)
    with pytest.raises(ValueError, match="given twice"):
        route.plan(layout, [net, net])


# Via arrays

@pytest.mark.parametrize("current, needed", [
    # 2 mA at 0.29 / 3.1 = 0.0935 mA per via cut is 21.4, and at 0.48 / 3.1 = 0.155 per via2 or via3 cut 12.9
    (2.0, {"via": 22, "via2": 13, "via3": 13}),
    # 0.4 mA: 4.28 and 2.58
    (0.4, {"via": 5, "via2": 3, "via3": 3}),
])
def test_via_arrays_carry_the_current(current, needed):
    layout, net = stack(current)
    (found,) = route.route(layout, [net])
    check_nets(layout, [net])
    assert sorted({via for via, _, _ in found.vias}) == list(CUTS)
    counted = 0
    for via, x, y in found.vias:
        below, above = (kdb.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)
                        for side in found.sizes.pads[via])
        inside = [box for name, box in found.cuts if name == via and box.overlaps(below)]
        assert len(inside) >= needed[via]
        assert all(enclosed(box, below, ENCLOSURE[via][:1]) for box in inside)
        assert all(enclosed(box, above, ENCLOSURE[via][1:]) for box in inside)
        assert all(box.width() == box.height() == CUT_SIZE[via] for box in inside)
        assert kdb.Region(inside).space_check(CUT_SPACE[via]).is_empty()
        counted += len(inside)
    assert counted == len(found.cuts)


def enclosed(cut, pad, rules):
    sides = (cut.left - pad.left, pad.right - cut.right, cut.bottom - pad.bottom, pad.top - cut.top)
    return all(min(sides) >= around and (min(sides[:2]) >= opposite or min(sides[2:]) >= opposite)
               for around, opposite in rules)


# route_demo

DEMO = cells.CELLS["route_demo"]

# VSS at 2 mA: 2.22 um on met1 and met2, 2 / 2.194 = 0.912 um up to 0.92 on met3 and met4.
# IN at 0.4 mA: 0.4 / 0.9032 = 0.443 um up to 0.45 on met1 and met2, the 0.30 um minimum on met3 and met4.
DEMO_WIDTH = {"VSS": {"met1": 2220, "met2": 2220, "met3": 920, "met4": 920},
              "IN": {"met1": 450, "met2": 450, "met3": 300, "met4": 300}}
DEMO_CUTS = {"VSS": {"via": 22, "via2": 13, "via3": 13}, "IN": {"via": 5, "via2": 3, "via3": 3}}


@pytest.fixture(scope="module")
def demo():
    return cells.draw("route_demo"), cells.draw("route_demo")


def labelled_pieces(layout, metal):
    """Piece of metal under every label, by net: part pins through the assembly's nets, ports by name."""
    parts = {part.cell_name: part.name for part in DEMO.parts}
    nets = DEMO.pin_nets()
    found = {}
    for layer in METALS:
        walk = layout.cell.begin_shapes_rec(layout.layer(f"{layer}_label"))
        while not walk.at_end():
            text = walk.shape().text.transformed(walk.trans())
            cell = walk.cell().name
            net = nets[parts[cell], text.string] if cell in parts else text.string
            point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            found.setdefault(net, set()).add(metal.piece(layer, point))
            walk.next()
    return found


def test_demo_nets_are_joined_and_apart(demo):
    layout = demo[0]
    metal = Metal(layout)
    assert not metal.loose
    pieces = labelled_pieces(layout, metal)
    assert {"VSS", "IN"} <= set(pieces)
    assert all(len(found) == 1 for found in pieces.values()), pieces
    assert len({found.pop() for found in pieces.values()}) == len(pieces)


def demo_wiring(layout):
    """Top-cell metal boxes by layer with the net of each, from the labels."""
    metal = Metal(layout)
    owner = {found.pop(): net for net, found in labelled_pieces(layout, metal).items()}
    wiring = {}
    for layer in METALS:
        for shape in layout.cell.shapes(layout.layer(layer)).each():
            wiring.setdefault(layer, []).append((owner[metal.piece(layer, shape.box)], shape.box))
    return wiring


def test_demo_wires_carry_their_current(demo):
    wiring = demo_wiring(demo[0])
    assert {net for boxes in wiring.values() for net, _ in boxes} == {"VSS", "IN"}
    for layer, boxes in wiring.items():
        for net, box in boxes:
            assert min(box.width(), box.height()) >= DEMO_WIDTH[net][layer], (net, layer, box)


def covered(box, metal):
    return (kdb.Region(box) - metal).is_empty()


def held(cut, metal, rules):
    """Whether the metal encloses the cut all round and, on two opposite sides, by the one-direction rule."""
    around, opposite = rules
    return covered(cut.enlarged(around, around), metal) and (
        covered(cut.enlarged(opposite, 0), metal) or covered(cut.enlarged(0, opposite), metal))


def test_demo_via_arrays_hold_enough_cuts(demo):
    layout = demo[0]
    wiring = demo_wiring(layout)
    arrays = set()
    for below, via in enumerate(CUTS):
        metal = [kdb.Region([box for _, box in wiring.get(METALS[below + side], [])]).merged() for side in (0, 1)]
        cuts = kdb.Region(layout.cell.shapes(layout.layer(via))) & metal[0]
        for array in cuts.sized(CUT_SPACE[via]).merged().each():
            inside = [cut.bbox() for cut in cuts.each() if cut.bbox().inside(array.bbox())]
            owners = {net for net, box in wiring[METALS[below]] if any(box.overlaps(cut) for cut in inside)}
            assert len(owners) == 1, (via, array)
            net = owners.pop()
            assert len(inside) >= DEMO_CUTS[net][via], (net, via, array)
            assert all(held(cut, metal[0], ENCLOSURE[via][0]) and held(cut, metal[1], ENCLOSURE[via][1])
                       for cut in inside), (net, via)
            arrays.add((net, via))
    assert {("VSS", "via"), ("IN", "via"), ("IN", "via2")} <= arrays


def test_demo_is_drawn_the_same_twice(demo):
    assert snapshot(demo[0]) == snapshot(demo[1])


# Assembly inputs

def assembly(**change):
    fields = {"parts": DEMO.parts, "links": DEMO.links, "port_pins": DEMO.port_pins}
    fields.update(change)
    return Assembly(**fields)


VSS, IN = DEMO.links
PORTS = DEMO.port_pins


@pytest.mark.parametrize("change, error", [
    ({"links": (Link("VSS", (("MN", "VSS"), ("RX", "VSS")), 2.0), IN)}, "no part 'RX'"),
    ({"links": (Link("VSS", (("MN", "VSS"), ("RES", "VDD")), 2.0), IN)},
     r"part RES \(res_ratio\) has no pin 'VDD'"),
    ({"port_pins": PORTS + (("OUT2", "MN", "OUT"),)}, r"pin MN.OUT is on both OUT and OUT2"),
    ({"port_pins": tuple(port for port in PORTS if port[0] != "A2")}, "part RES: pin A2 is on no link or port"),
    ({"parts": DEMO.parts + DEMO.parts[:1]}, "a name is given twice"),
], ids=["unknown_part", "unknown_pin", "pin_on_two_nets", "pin_on_no_net", "part_twice"])
def test_garbled_assembly_is_refused(change, error):
    with pytest.raises(ValueError, match=error):
        assembly(**change)


@pytest.mark.parametrize("ports", [
    tuple(port for port in PORTS if port[0] != "OUT") + (("VSS", "MN", "OUT"),),
    tuple(port for port in PORTS if port[0] != "A2") + (("B2", "RES", "A2"),),
], ids=["link_name_on_another_pin", "one_port_on_two_pins"])
def test_one_net_on_unjoined_pins_is_refused(ports):
    with pytest.raises(ValueError):
        assembly(port_pins=ports)


@pytest.mark.parametrize("name, current", [("IN", -0.4), ("in", 0.4)], ids=["negative_current", "lower_case"])
def test_garbled_link_is_refused(name, current):
    with pytest.raises(ValueError):
        Link(name, IN.pins, current)


def test_two_cells_under_one_name_are_refused():
    other = Mirror("nfet_01v8", w=2, l=1, fingers=2, ratio=(1, 4), pattern="interdigitated")
    parts = DEMO.parts + (Part("MX", "mirror_n", other, (0, 30)),)
    ports = PORTS + (("INX", "MX", "IN"), ("OUTX", "MX", "OUT"), ("VSSX", "MX", "VSS"))
    with pytest.raises(ValueError):
        assembly(parts=parts, port_pins=ports)


# pads in the assembly's top cell

def test_pads_join_a_link_and_carry_a_port():
    """A VSS pad joins the VSS link at its 2 mA, and an OUT pad takes the mirror's OUT pin at 0.1 mA."""
    pads = (("VSS", (-10, 0, -5, 5), 2.0), ("OUT", (0, 20, 3, 23), 0.1))
    layout, routes = place_and_route(DEMO, "padded", cells.draw_cell, pads)
    by_net = {found.net.name: found for found in routes}
    assert set(by_net) == {"VSS", "IN", "OUT"}
    assert by_net["VSS"].net.current == 2.0 and by_net["OUT"].net.current == 0.1
    assert Terminal("met4", (-10, 0, -5, 5)) in by_net["VSS"].net.terminals
    assert layout.pins["OUT"][0][0] == "met4"
    assert layout.pins["REF"][0][0] != "met4"


@pytest.mark.parametrize("pads, message", [
    ((("NONE", (-10, 0, -5, 5), 1.0),), "no link or port"),
    ((("OUT", (-10, 0, -5, 5), 0.1), ("OUT", (0, 20, 3, 23), 0.1)), "a pad already"),
])
def test_bad_pads_are_refused(pads, message):
    with pytest.raises(ValueError, match=message):
        place_and_route(DEMO, "padded", cells.draw_cell, pads)


def test_draw_without_pads_is_place_and_route():
    plain = cells.draw("route_demo")
    layout, _ = place_and_route(DEMO, "route_demo", cells.draw_cell)
    for layer in METALS:
        assert (plain.region(layer) ^ layout.region(layer)).is_empty()
