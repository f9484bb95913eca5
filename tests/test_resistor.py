import re
from fractions import Fraction

import klayout.db as kdb
import pytest

from islib import cells, resistor, tech
from islib.resistor import ResistorArray, arrange, check_order

from fields import assert_refused
from geometry import region
from spice_run import run, setting

CELLS = {name: cell for name, cell in cells.CELLS.items() if isinstance(cell, ResistorArray)}
PROBES = {
    "probe_four": ResistorArray("res_high_po", w=0.35, l=0.51, segments=(3, 2, 4, 8), dummies=4),
    "probe_wide": ResistorArray("res_xhigh_po", w=5.73, l=2, segments=(2, 2), dummies=0),
}


def make(**changes):
    fields = dict(device="res_high_po", w=1.41, l=4, segments=(1, 2, 4))
    fields.update(changes)
    return ResistorArray(**fields)


# dataclass

@pytest.mark.parametrize("field, value, limit", [
    ("w", 0.5, "0.35, 0.69, 1.41, 2.85, 5.73"),
    ("w", 1.4, "0.35, 0.69, 1.41, 2.85, 5.73"),
    ("l", 0.505, "0.51 to 50.0"),
    ("l", 50.005, "0.51 to 50.0"),
    ("segments", (0,), "1 to 16"),
    ("segments", (2, -2), "1 to 16"),
    ("segments", (17,), "1 to 16"),
    ("segments", (1, 2, 2, 2, 2), "1 to 4"),
    ("segments", (), "1 to 4"),
    ("dummies", -1, "0 to 4"),
    ("dummies", 5, "0 to 4"),
])
def test_value_just_past_limit(field, value, limit):
    assert_refused(make, field, value, limit)


@pytest.mark.parametrize("field, value", [
    ("w", 0.35), ("w", 0.69), ("w", 2.85), ("w", 5.73), ("l", 0.51), ("l", 50.0),
    ("segments", (1,)), ("segments", (16,)), ("segments", (1, 2, 4, 16)), ("dummies", 0), ("dummies", 4),
])
def test_value_at_limit(field, value):
    make(**{field: value})


def test_unknown_device():
    with pytest.raises(ValueError, match="device: 'res_generic_po'"):
        make(device="res_generic_po")


def test_unknown_kit():
    with pytest.raises(ValueError, match="kit: 'nokit' is not installed"):
        make(kit="nokit")


@pytest.mark.parametrize("field, value", [
    ("w", "1.41"), ("w", None), ("w", True), ("l", "4u"), ("l", float("nan")), ("l", False),
    ("segments", [1, 2]), ("segments", (1.0, 2)), ("segments", (True, 2)), ("segments", ("1",)),
    ("segments", 4), ("segments", None), ("dummies", 1.5), ("dummies", None), ("device", 1), ("kit", None),
])
def test_garbled_type(field, value):
    with pytest.raises(ValueError, match=f"^{field}:"):
        make(**{field: value})


def test_two_odd_counts_point_to_the_doubled_counts():
    with pytest.raises(ValueError, match=r"^segments: \(1, 1\) has 2 odd counts.*use \(2, 2\)"):
        make(segments=(1, 1))
    with pytest.raises(ValueError, match=r"^segments: \(9, 3\).*\(18, 6\) would be needed, over the limit"):
        make(segments=(9, 3))


def test_lengths_snap_to_grid():
    cell = make(w=1.4101, l=4.0012)
    assert (cell.w, cell.l) == (1.41, 4.0)


def test_frozen():
    with pytest.raises(AttributeError):
        make().l = 3


def test_ports_and_model():
    assert CELLS["res_bias"].ports == ["A", "B", "VSS"]
    assert CELLS["res_ratio"].ports == ["A1", "B1", "A2", "B2", "A3", "B3", "VSS"]
    assert CELLS["res_ratio"].model == "sky130_fd_pr__res_high_po_1p41"
    assert CELLS["res_bias"].model == "sky130_fd_pr__res_xhigh_po_0p69"


# order of segments

@pytest.mark.parametrize("segments, dummies, order", [
    ((1, 2, 4), 1, ("D", 3, 2, 3, 1, 3, 2, 3, "D")),
    ((2,), 1, ("D", 1, 1, "D")),
    ((1,), 0, (1,)),
    ((2, 6), 2, ("D", "D", 2, 2, 1, 2, 2, 1, 2, 2, "D", "D")),
    ((6, 2), 0, (1, 1, 2, 1, 1, 2, 1, 1)),
])
def test_order(segments, dummies, order):
    assert arrange(segments, dummies) == order
    assert check_order(order, segments, dummies) == segments


@pytest.mark.parametrize("segments", [(1, 2, 4), (3, 2, 4, 8), (16, 1), (2, 2, 2, 2), (5, 8, 16, 4), (7,)])
def test_every_centroid_on_the_centre(segments):
    order = arrange(segments, 1)
    centre = Fraction(len(order) - 1, 2)
    for number in range(1, len(segments) + 1):
        places = [index for index, label in enumerate(order) if label == number]
        assert len(places) == segments[number - 1]
        assert Fraction(sum(places), len(places)) == centre
    assert order == order[::-1]


@pytest.mark.parametrize("order, segments, dummies, message", [
    (("D", 1, 2, 2, 1, "D"), (2, 1), 1, "places"),
    (("D", 2, 1, 1, 2, "D"), (1, 2), 1, "places"),
    (("D", 1, 1, 2, "D"), (2, 1), 1, "centroid of resistor 1 at place 1.5, not the centre 2.0"),
    (("D", 1, 2, 1, 1, "D"), (3, 1), 1, "centroid of resistor 1"),
    ((1, 1, 2, 1, 1, 2), (4, 2), 0, "centroid of resistor 1 at place 2.0, not the centre 2.5"),
    ((2, 2, 1), (1, 2), 0, "centroid of resistor 1 at place 2.0, not the centre 1.0"),
    (("D", 1, "D", 1, "D"), (2,), 1, "exactly 1 dummies"),
    ((1, 1), (2,), 1, "exactly 1 dummies"),
    (("D", 1, 1, "D"), (2,), 0, "exactly 0 dummies"),
    (("D", 1, 3, 1, "D"), (2,), 1, "not a row"),
    (("D", True, "D"), (1,), 1, "not a row"),
    ("D11D", (2,), 1, "not a row"),
    (None, (2,), 1, "not a row"),
])
def test_order_refused(order, segments, dummies, message):
    with pytest.raises(ValueError, match=f"^order: .*{re.escape(message)}"):
        check_order(order, segments, dummies)


def test_order_with_garbled_counts():
    with pytest.raises(ValueError, match="^segments:"):
        check_order(("D", 1, "D"), [1], 1)
    with pytest.raises(ValueError, match="^dummies:"):
        check_order(("D", 1, "D"), (1,), "1")


def test_unequal_counts_in_both_orders():
    for segments in ((2, 6), (6, 2)):
        order = arrange(segments, 1)
        assert check_order(order, segments, 1) == segments
        swapped = tuple({1: 2, 2: 1}.get(label, label) for label in order)
        with pytest.raises(ValueError, match="places"):
            check_order(swapped, segments, 1)


# layout

def connections(canvas):
    """The layout's resistor segments as a graph on merged met1 shapes.

    Returns the poly box of every segment left to right and, for each, the indices of the
    met1 shapes that its two heads reach through licon, li and mcon.
    """
    metal = list(region(canvas, "met1").each())
    mcon = region(canvas, "mcon")
    licon = region(canvas, "licon")
    poly = sorted((polygon.bbox() for polygon in region(canvas, "poly").each()), key=lambda box: box.left)
    heads = []
    for box in poly:
        reached = []
        for li in region(canvas, "li").interacting(licon & kdb.Region(box)).each():
            cuts = mcon & kdb.Region(li)
            reached.append({index for index, shape in enumerate(metal)
                            if not (kdb.Region(shape) & cuts).is_empty()})
        heads.append(reached)
    return metal, poly, heads


def pin_metal(canvas, metal, name):
    _, box = canvas.pins[name][0]
    return {index for index, shape in enumerate(metal) if kdb.Region(shape).interacting(kdb.Region(box)).count()}


def walk(canvas, metal, heads, first, last):
    """Places of the segments met on the way from pin `first` to pin `last`."""
    here = pin_metal(canvas, metal, first)
    goal = pin_metal(canvas, metal, last)
    places = []
    while not here & goal:
        step = [(place, end) for place, reached in enumerate(heads) for end, shapes in enumerate(reached)
                if shapes & here and place not in places]
        assert len(step) == 1, f"{first}: {len(step)} segments leave the metal after {places}"
        place, end = step[0]
        places.append(place)
        here = heads[place][1 - end]
    return places


SHOWN = {**CELLS, **PROBES}


@pytest.mark.parametrize("name", sorted(SHOWN))
def test_segments_follow_the_order(name):
    cell = SHOWN[name]
    canvas = resistor.draw(cell, name)
    metal, poly, heads = connections(canvas)
    order = cell.order
    assert len(poly) == len(order)
    assert len({right.left - left.left for left, right in zip(poly, poly[1:])}) <= 1
    assert {box.width() for box in poly} == {round(cell.w * 1000)}

    # every marker is l long and as wide as its segment
    markers = sorted((polygon.bbox() for polygon in region(canvas, "poly_res").each()), key=lambda box: box.left)
    assert [(box.left, box.width(), box.height()) for box in markers] == \
        [(box.left, box.width(), round(cell.l * 1000)) for box in poly]

    # every head on one met1 shape, and every port on its own
    assert all(len(shapes) == 1 for reached in heads for shapes in reached)
    pins = [pin_metal(canvas, metal, port) for port in cell.ports]
    assert all(len(shapes) == 1 for shapes in pins) and len(set().union(*pins)) == len(pins)

    # each resistor from its A pin to its B pin, read from the metal
    for number in range(1, len(cell.segments) + 1):
        first, last = cell.terminals(number)
        places = walk(canvas, metal, heads, first, last)
        assert len(places) == cell.segments[number - 1]
        assert places == sorted(places)
        assert all(order[place] == number for place in places)

    # both heads of every dummy on VSS
    vss = pin_metal(canvas, metal, "VSS")
    for place, label in enumerate(order):
        if label == "D":
            assert all(reached == vss for reached in heads[place])


@pytest.mark.parametrize("name", sorted(SHOWN))
def test_heads_and_implants(name):
    cell = SHOWN[name]
    canvas = resistor.draw(cell, name)
    poly = region(canvas, "poly")
    marker = region(canvas, "poly_res")

    # the kit's slot count and size in every head, none over a marker
    slots = region(canvas, "licon") & poly
    assert slots.count() == 2 * len(cell.order) * tech.RES_WIDTHS[cell.w]
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in slots.each())} == {(190, 2000)}
    assert (slots & marker).is_empty()
    assert (slots & marker.sized(80)).is_empty()

    implant = region(canvas, cell.implant)
    other = region(canvas, "urpm" if cell.implant == "rpm" else "rpm")
    assert implant.count() == 1 and other.is_empty()
    assert (poly.sized(200) - implant).is_empty()
    assert min(implant.bbox().width(), implant.bbox().height()) >= 1270
    assert (poly.sized(110) - region(canvas, "psdm")).is_empty()
    assert (poly.sized(95) - region(canvas, "npc")).is_empty()

    # a tap strip on each side, poly.9 from every resistor
    taps = region(canvas, "tap")
    assert taps.count() == 2
    assert poly.separation_check(taps, 480).is_empty()
    assert (taps & poly.sized(480)).is_empty()


# simulation

DECK = """resistance check of {name}
.lib {lib} tt
.include {netlist}
.temp 27
Xarray {nodes} 0 {name}
{sources}
.control
op
print {currents}
.endc
.end
"""

# Hand value of one segment, body plus both heads. The res_high_po figures are rsheet
# (ohm per um of length) and rcon of sky130_fd_pr__res_high_po_1p41.model.spice; the
# res_xhigh_po ones are 2000 ohm per square and rcon from sky130_fd_pr__res_xhigh_po__base.model.spice.
HAND = {
    ("res_high_po", 1.41): lambda l: 230.05 * l + 254.77,
    ("res_xhigh_po", 0.69): lambda l: 2000 * l / 0.69 + (-46.62 / 0.69 ** 2 + 331.73 / 0.69 + 20.576),
}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_resistance_at_tt(tmp_path, name):
    """1 V across each resistor, B and VSS grounded, gives the hand value within 15 %."""
    cell = CELLS[name]
    count = len(cell.segments)
    deck = DECK.format(**setting(tmp_path, name),
                       nodes=" ".join(f"a{number} 0" for number in range(1, count + 1)),
                       sources="\n".join(f"V{number} a{number} 0 1" for number in range(1, count + 1)),
                       currents=" ".join(f"i(V{number})" for number in range(1, count + 1)))
    output = run(tmp_path, deck)
    found = dict(re.findall(r"^i\(v(\d+)\) = (\S+)", output, re.MULTILINE))
    assert len(found) == count, output
    segment = HAND[(cell.device, cell.w)](cell.l)
    for number, segments in enumerate(cell.segments, 1):
        current = float(found[str(number)])
        assert current < 0
        assert -1 / current == pytest.approx(segments * segment, rel=0.15)


def test_netlist_lines():
    assert CELLS["res_bias"].instances() == [
        "XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.3",
        "XR1_1 A R1_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.3",
        "XR1_2 R1_1 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.3",
        "XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.3",
    ]
    lines = CELLS["res_ratio"].instances()
    assert len(lines) == 9 and all(" m=" not in line for line in lines)
    assert lines[4] == "XR1_1 A1 B1 VSS sky130_fd_pr__res_high_po_1p41 l=4"
