import re
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from islib import cells, resistor, tech
from islib.resistor import ResistorArray, arrange, check_order

from fields import assert_refused
from geometry import region
from resistor_checks import WiringError, check_equal_heads, check_vss_clear, metal_nets
from spice_run import setting

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases"))
sys.path.insert(0, str(HERE.parent / "studies" / "res_wiring"))
import resistor_faults  # noqa: E402
import wiring  # noqa: E402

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
    """The layout's resistor segments as a graph on metal nets, met1 and met2 joined by vias.

    Returns the merged metal shapes with the net of each, the poly box of every segment left to
    right and, for each, the nets that its two heads reach through licon, li and mcon.
    """
    shapes, nets = metal_nets(canvas)
    mcon = region(canvas, "mcon")
    licon = region(canvas, "licon")
    poly = sorted((polygon.bbox() for polygon in region(canvas, "poly").each()), key=lambda box: box.left)
    heads = []
    for box in poly:
        reached = []
        for li in region(canvas, "li").interacting(licon & kdb.Region(box)).each():
            cuts = mcon & kdb.Region(li)
            reached.append({nets[index] for index, (metal, shape) in enumerate(shapes)
                            if metal == "met1" and not (kdb.Region(shape) & cuts).is_empty()})
        heads.append(reached)
    return (shapes, nets), poly, heads


def pin_metal(canvas, metal, name):
    shapes, nets = metal
    layer, box = canvas.pins[name][0]
    return {nets[index] for index, (kind, shape) in enumerate(shapes)
            if kind == layer and kdb.Region(shape).interacting(kdb.Region(box)).count()}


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

    # every head on one net, and every port on its own
    assert all(len(reached) == 2 for reached in heads)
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


# head wiring and VSS

PAIR = ResistorArray("res_high_po", w=2.85, l=2, segments=(2, 2))
WIRED = {"res_ratio": CELLS["res_ratio"], "res_pair": PAIR}
CHECKED = {**SHOWN, "res_pair": PAIR}


def drawn_poly(canvas):
    return sorted((polygon.bbox() for polygon in region(canvas, "poly").each()), key=lambda box: box.left)


@pytest.mark.parametrize("name", sorted(CHECKED))
def test_every_head_wired_alike(name):
    cell = CHECKED[name]
    canvas = resistor.draw(cell, name)
    _, beyond, _, row = check_equal_heads(canvas, cell, name)
    assert (beyond, row) == (290, 145)

    # the met1 from every active head's mcon row is one shape with one via row, the same at every head
    metal = region(canvas, "met1")
    sizes = set()
    for box, label in zip(drawn_poly(canvas), cell.order):
        if label != "D":
            heads = region(canvas, "li").interacting(region(canvas, "licon") & kdb.Region(box))
            for li in heads.each():
                reached = list(metal.interacting(region(canvas, "mcon") & kdb.Region(li)).each())
                assert len(reached) == 1 and reached[0].is_box()
                vias = (region(canvas, "via") & kdb.Region(reached[0])).count()
                sizes.add((reached[0].bbox().width(), reached[0].bbox().height(), vias))
    assert len(sizes) == 1 and sizes.pop()[2] > 0


@pytest.mark.parametrize("name", sorted(CHECKED))
def test_no_vss_met1_over_an_active_segment(name):
    cell = CHECKED[name]
    canvas = resistor.draw(cell, name)
    assert len(check_vss_clear(canvas, cell, name)) == 2

    # one met2 strap on VSS, below every track
    shapes, nets = metal_nets(canvas)
    metal, strap = canvas.pins["VSS"][0]
    assert metal == "met2"
    vss = {nets[index] for index, (kind, shape) in enumerate(shapes) if kind == "met2" and shape.bbox() == strap}
    met2 = [(shape.bbox(), nets[index] in vss) for index, (kind, shape) in enumerate(shapes) if kind == "met2"]
    assert [box for box, on_vss in met2 if on_vss] == [strap]
    assert strap.top < min(box.bottom for box, on_vss in met2 if not on_vss)


@pytest.mark.parametrize("name", sorted(WIRED))
def test_vss_bar_over_the_row_is_refused(name):
    cell = WIRED[name]
    canvas = resistor.draw(cell, name)
    resistor_faults.vss_bar_over_row(canvas)
    first = cell.order[cell.dummies]
    with pytest.raises(WiringError, match=rf"^{name}: VSS met1 from x = .* lies over "
                                          rf"segment {cell.dummies} \(resistor {first}\), "):
        check_vss_clear(canvas, cell, name)
    check_equal_heads(canvas, cell, name)


@pytest.mark.parametrize("side", ["left", "right"])
def test_vss_met1_up_to_an_active_segment(side):
    cell = CELLS["res_ratio"]
    poly = drawn_poly(resistor.draw(cell, "res_ratio"))
    place = 1 if side == "left" else len(poly) - 2
    edge = poly[place].left if side == "left" else poly[place].right
    step = 5 if side == "left" else -5

    canvas = resistor.draw(cell, "res_ratio")
    resistor_faults.vss_reach(canvas, side, edge)
    check_vss_clear(canvas, cell, "res_ratio")

    canvas = resistor.draw(cell, "res_ratio")
    resistor_faults.vss_reach(canvas, side, edge + step)
    with pytest.raises(WiringError, match=rf"lies over segment {place} \(resistor 3\)$"):
        check_vss_clear(canvas, cell, "res_ratio")


@pytest.mark.parametrize("name", sorted(WIRED))
@pytest.mark.parametrize("place, end", [(0, "bottom"), (-1, "top"), (3, "top"), (4, "bottom")])
def test_longer_stub_is_refused(name, place, end):
    cell = WIRED[name]
    place %= len(cell.order)
    label = "dummy" if cell.order[place] == "D" else f"resistor {cell.order[place]}"
    canvas = resistor.draw(cell, name)
    resistor_faults.longer_stub(canvas, place, end, 5)
    with pytest.raises(WiringError, match=rf"^head wiring differs: {name}: segment {place} \({label}\), {end} head "
                                          rf"has li \d+ nm wide reaching 295 nm beyond the poly, \d+ mcon in a row "
                                          rf"145 nm beyond it; the other {2 * len(cell.order) - 1} heads have "
                                          rf"li \d+ nm wide reaching 290 nm"):
        check_equal_heads(canvas, cell, name)


def test_unequal_heads_without_a_majority_are_all_named():
    cell = ResistorArray("res_high_po", w=1.41, l=4, segments=(1,), dummies=0)
    for end in ("bottom", "top"):
        canvas = resistor.draw(cell, "probe")
        resistor_faults.longer_stub(canvas, 0, end, 400)
        with pytest.raises(WiringError) as error:
            check_equal_heads(canvas, cell, "probe")
        message = str(error.value)
        assert "bottom head has" in message and "top head has" in message and "the other" not in message


def test_head_short_of_an_mcon_is_refused():
    cell = CELLS["res_ratio"]
    canvas = resistor.draw(cell, "res_ratio")
    resistor_faults.mcon_missing(canvas, 4, "top")
    with pytest.raises(WiringError, match=r"segment 4 \(resistor 1\), top head has li 1050 nm wide reaching "
                                          r"290 nm beyond the poly, 2 mcon"):
        check_equal_heads(canvas, cell, "res_ratio")


def test_checks_refuse_a_broken_layout():
    cell = CELLS["res_ratio"]
    canvas = resistor.draw(cell, "res_ratio")
    resistor_faults.li_missing(canvas, 2, "bottom")
    with pytest.raises(WiringError, match=r"segment 2 \(resistor 2\), bottom head: the li on the slots is 0 shapes"):
        check_equal_heads(canvas, cell, "res_ratio")

    with pytest.raises(WiringError, match=r"^res_ratio: 4 segments drawn, the row .* has 9"):
        check_equal_heads(resistor.draw(CELLS["res_bias"], "res_bias"), cell, "res_ratio")
    with pytest.raises(WiringError, match=r"^res_ratio: 4 segments drawn"):
        check_vss_clear(resistor.draw(CELLS["res_bias"], "res_bias"), cell, "res_ratio")

    canvas = resistor.draw(cell, "res_ratio")
    del canvas.pins["VSS"]
    with pytest.raises(WiringError, match="^no VSS pin"):
        check_vss_clear(canvas, cell, "res_ratio")

    canvas = resistor.draw(cell, "res_ratio")
    resistor_faults.vias_missing(canvas)
    with pytest.raises(WiringError, match="^res_ratio: no met1 on the VSS net"):
        check_vss_clear(canvas, cell, "res_ratio")

    canvas = resistor.draw(cell, "res_ratio")
    resistor_faults.stray_via(canvas)
    with pytest.raises(WiringError, match=r"lands on \['met1'\], not on one met1 and one met2"):
        check_vss_clear(canvas, cell, "res_ratio")


# wiring study

EXTRACTED = (HERE / "cases" / "res_wiring_probe.spice").read_text()
TWO = ResistorArray("res_high_po", w=1.41, l=4, segments=(2,), dummies=0)


def read(text, cell=TWO):
    return wiring.wiring(cell, *wiring.parse(text, cell.model))


def test_study_reads_each_wire():
    found = read(EXTRACTED)
    assert [wire for wire, _ in found[1]] == ["A", "link 1", "B"]
    assert [ohms for _, ohms in found[1]] == [pytest.approx(20), pytest.approx(30), pytest.approx(5)]


@pytest.mark.parametrize("old, new, message", [
    ("R6 B B.t0 5", "R6 B B.t0 5ohm", "unparsed value '5ohm'"),
    ("R6 B B.t0 5", "R6 B B.t0 0", "wire resistor B B.t0 of 0.0 ohm"),
    ("R6 B B.t0 5\n", "", "B: no extracted wire resistor reaches it"),
    ("R1 A.n0 A.t0 20\nR2 A.t0 A.n0 20\n", "R1 A.n1 A.t0 20\n", "A: not joined to A.t0"),
    (".subckt probe A B VSS\n", "", "no .subckt line"),
    (".ends", ".subckt other A B\n.ends", "a second .subckt"),
    ("C0 A VSS 0.4f", ".option scale=1u", "unparsed line: .option"),
    ("+ sky130_fd_pr__res_high_po_1p41", "+ sky130_fd_pr__res_high_po_2p85", "unexpected device"),
    ("R8 VSS.t0 VSS.t1 2", "R8 A B 1", "wire resistor A B joins two nets"),
    ("X0 A.t0 mid.t0", "X0 A.t0 B.t1", "B: 2 device terminals, not 1"),
])
def test_study_refuses_a_garbled_netlist(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(wiring.StudyError, match=re.escape(message)):
        read(EXTRACTED.replace(old, new))


def test_study_refuses_a_short_chain():
    with pytest.raises(wiring.StudyError, match="A: reaches B through 2 segments, not 3"):
        read(EXTRACTED, ResistorArray("res_high_po", w=1.41, l=4, segments=(3,), dummies=0))


@pytest.mark.parametrize("extracted, hand, passes", [
    (14, 10, True), (14.1, 10, False), (10, 14, True), (10, 14.1, False), (10, 0, False), (0, 10, False),
])
def test_study_hand_comparison_limit(extracted, hand, passes):
    if passes:
        wiring.compare("probe A", extracted, hand, "by hand")
    else:
        with pytest.raises(wiring.StudyError, match="not within a factor 1.4"):
            wiring.compare("probe A", extracted, hand, "by hand")


def test_study_hand_figure(tmp_path):
    tech_file = Path(tech.pdk_root()) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    kit = wiring.kit_figures(tech_file)
    assert kit == {"li": 12.8, "licon": 152, "mcon": 9.3, "via": 4.5}

    # res_ratio's A1: li from the slots' inner end (80 nm below the marker) to the mcon row's
    # middle (145 nm beyond the poly, whose head is 2160 nm long), two slots, three mcon and vias
    canvas = resistor.draw(CELLS["res_ratio"], "res_ratio")
    ohms, _ = wiring.hand(canvas, kit, "A1")
    squares = (2160 + 145 - 80) / 1050
    assert ohms == pytest.approx(squares * 12.8 + 152 / (2 * 190 * 2000 / 170 ** 2) + 9.3 / 3 + 4.5 / 3)

    resistor_faults.li_missing(canvas, 4, "bottom")
    with pytest.raises(wiring.StudyError, match="A1: head wiring not found"):
        wiring.hand(canvas, kit, "A1")

    garbled = tmp_path / "sky130A.tech"
    garbled.write_text(tech_file.read_text().replace("contact mcon", "contact mcn"))
    with pytest.raises(wiring.StudyError, match="no mcon figure"):
        wiring.kit_figures(garbled)


NGSPICE = "Compatibility modes selected: hs a\n\ni(v1) = -8.33333e-04\ni(v2) = -4.00000e-04\n"


def test_study_reads_the_currents():
    assert wiring.currents(NGSPICE, 2) == [pytest.approx(1200), pytest.approx(2500)]


@pytest.mark.parametrize("old, new, message", [
    ("Compatibility modes selected: hs a", "", "hsa is not in effect"),
    ("i(v2) = -4.00000e-04\n", "", "not for 1 to 2"),
    ("i(v2) = -4.00000e-04", "i(v2) = 4.00000e-04", "resistor 2: current 4.00000e-04 A does not flow"),
    ("i(v1) = -8.33333e-04", "i(v1) = -0.00000e+00", "resistor 1: current -0.00000e+00 A does not flow"),
    ("i(v1) = -8.33333e-04", "i(v1) = nan", "unparsed value 'nan'"),
])
def test_study_refuses_garbled_currents(old, new, message):
    with pytest.raises(wiring.StudyError, match=re.escape(message)):
        wiring.currents(NGSPICE.replace(old, new), 2)


def test_study_keeps_a_foreign_folder(tmp_path):
    (tmp_path / "keep").write_text("")
    with pytest.raises(wiring.StudyError, match="is not a run folder of this study"):
        wiring.main([str(tmp_path)])
    assert (tmp_path / "keep").exists()


# simulation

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
    library = setting(tmp_path, name)["lib"]
    ohms = wiring.simulate(tmp_path, name, cell, library)
    segment = HAND[(cell.device, cell.w)](cell.l)
    assert len(ohms) == len(cell.segments)
    for resistance, segments in zip(ohms, cell.segments):
        assert resistance == pytest.approx(segments * segment, rel=0.15)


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
