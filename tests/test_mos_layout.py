from pathlib import Path

import klayout.db as kdb
import pytest

from islib import cells
from islib.draw import Canvas
from islib.mos import Mos, draw, region_nets, strip
from islib.tech import LAYERS

from geometry import gates, region
from kit_rules import KlayoutDeck, MagicDeck, klayout_deck_path, magic_deck_path


ROOT = Path(__file__).resolve().parents[1]
MOS_CELLS = sorted(name for name, cell in cells.CELLS.items() if isinstance(cell, Mos))


def labels(canvas):
    """Every port label with its metal and position."""
    found = {}
    for metal in (name[:-len("_label")] for name in LAYERS if name.endswith("_label")):
        layer = canvas.layout.layer(*LAYERS[f"{metal}_label"])
        for shape in canvas.cell.shapes(layer).each():
            found[shape.text_string] = (metal, shape.text_pos)
    return found


@pytest.mark.parametrize("name", MOS_CELLS)
def test_finger_and_dummy_count(name):
    mos = cells.CELLS[name]
    canvas = cells.draw(name)
    found = gates(canvas)
    assert len(found) == mos.active + 2 * mos.dummies
    assert all(box.width() == round(mos.l * 1000) for box in found)
    assert all(box.height() == round(mos.w * 1000) for box in found)
    assert region(canvas, "diff").merged().count() == 1


@pytest.mark.parametrize("name", MOS_CELLS)
def test_every_gate_at_one_pitch(name):
    mos = cells.CELLS[name]
    found = gates(cells.draw(name))
    steps = {right.left - left.left for left, right in zip(found, found[1:])}
    assert steps == {round(mos.l * 1000) + 280}


@pytest.mark.parametrize("mos", [
    Mos("nfet_01v8", w=1, l=0.15, fingers=3, dummies=2),
    Mos("pfet_01v8", w=2, l=0.5, fingers=2, multiplier=2),
])
def test_active_fingers_see_equal_diffusion_on_both_sides(mos):
    canvas = draw(mos, "probe")
    found = gates(canvas)
    diffusion = region(canvas, "diff").merged().bbox()
    edges = [diffusion.left] + [x for box in found for x in (box.left, box.right)] + [diffusion.right]
    widths = [edges[2 * k + 1] - edges[2 * k] for k in range(len(found) + 1)]
    inner = widths[mos.dummies:mos.dummies + mos.active + 1]
    assert set(inner) == {280}
    assert widths[0] == widths[-1] == 285


def test_region_nets_by_hand():
    assert region_nets(Mos("nfet_01v8", w=1, l=0.15, fingers=3, dummies=2)) == \
        ["B", "B", "S", "D", "S", "D", "B", "B"]
    assert region_nets(Mos("nfet_01v8", w=1, l=0.15, fingers=2, multiplier=2)) == \
        ["B", "S", "D", "S", "D", "S", "B"]


def test_dummy_gates_do_not_reach_the_gate_strap():
    mos = Mos("nfet_01v8", w=1, l=0.15, fingers=2, dummies=2)
    canvas = draw(mos, "probe")
    found = gates(canvas)
    strap = kdb.Region(canvas.pins["G"][0][1])
    poly = region(canvas, "poly").merged()
    for index, gate in enumerate(found):
        touching = poly.interacting(kdb.Region(gate))
        reaches = not touching.interacting(strap).is_empty()
        assert reaches == (mos.dummies <= index < mos.dummies + mos.active)


def test_multiplier_repeats_fingers():
    canvas = draw(Mos("nfet_01v8", w=1, l=0.15, fingers=2, multiplier=3), "probe")
    assert len(gates(canvas)) == 6 + 2


def test_length_of_odd_grid_steps_draws_on_grid():
    mos = Mos("nfet_01v8", w=1, l=0.155, fingers=3)
    assert [box.width() for box in gates(draw(mos, "probe"))] == [155] * 5


def test_strip_length_adds_up():
    mos = Mos("pfet_01v8", w=1, l=0.3, fingers=5, dummies=3)
    plan = strip(mos.w, mos.l, mos.gates)
    assert sum(plan.region_widths()) + mos.gates * plan.gate == plan.length


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_one_label_per_port_on_its_pin(name):
    canvas = cells.draw(name)
    found = labels(canvas)
    assert sorted(found) == sorted(cells.ports(name))
    for metal, position in found.values():
        probe = kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert not (probe & region(canvas, metal)).is_empty()
        assert not (probe & region(canvas, f"{metal}_pin")).is_empty()


def test_pfet_sits_in_nwell_with_ntap():
    canvas = cells.draw("mos_p")
    well = region(canvas, "nwell")
    assert (region(canvas, "diff") - well).is_empty()
    assert (region(canvas, "tap") - well).is_empty()
    assert (region(canvas, "tap") - region(canvas, "nsdm")).is_empty()
    assert (region(canvas, "diff") - region(canvas, "psdm")).is_empty()


def test_nfet_has_ptap_and_no_nwell():
    canvas = cells.draw("mos_n")
    assert region(canvas, "nwell").is_empty()
    assert (region(canvas, "tap") - region(canvas, "psdm")).is_empty()
    assert (region(canvas, "diff") - region(canvas, "nsdm")).is_empty()


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_layout_starts_at_origin(name):
    box = cells.draw(name).bbox()
    assert (box.left, box.bottom) == (0, 0)


# Full contact columns, counted against the kit's decks

MOS_KINDS = sorted(name for name, cell in cells.CELLS.items() if hasattr(cell, "plans"))
PROBE_WIDTHS = (0.42, 1, 3.75, 4, 10)

# Listed misses, by the column's W in um. The generator holds licon.5c (0.06 um) along the
# column although the diffusion beside it already meets licon.5c, so licon.5a (0.04 um)
# would do and one more licon fits at W = 4 um. Its mcons stay within the licon run, so the
# li that must enclose the run by li.5 holds one more mcon at W = 1 and 2 um.
LICON_MISSES = set()
MCON_MISSES = set()


def nm_of(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def kit():
    klayout = KlayoutDeck(klayout_deck_path())
    magic = MagicDeck(magic_deck_path())
    return {"licon": nm_of(klayout.value("licon.3")), "licon_space": nm_of(klayout.value("licon.2")),
            "around": nm_of(magic.raw("licon.5a")), "one_way": nm_of(magic.raw("licon.5c")),
            "mcon": nm_of(klayout.value("ct.1_a")), "mcon_space": nm_of(klayout.value("ct.2")),
            "li": nm_of(klayout.value("li.5"))}


def fit(length, size, space):
    return max(0, (length + space) // (size + space))


def contact_columns(canvas, kit):
    """Every licon column on diffusion as (W, licons, licons allowed, mcons, mcons allowed).

    A column whose diffusion reaches licon.5c beyond it on both sides across the row needs
    only licon.5a along it. The mcons are counted where the column's li must reach anyway,
    over the licon run and li.5 beyond each end.
    """
    diffusion = region(canvas, "diff")
    licons = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("licon")))
    mcons = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("mcon")))
    found = []
    for strip_polygon in diffusion.each():
        on_strip = licons.interacting(kdb.Region(strip_polygon))
        by_left = {}
        for cut in on_strip.each():
            by_left.setdefault(cut.bbox().left, []).append(cut.bbox())
        for left, cuts in sorted(by_left.items()):
            cuts.sort(key=lambda box: box.bottom)
            right = max(box.right for box in cuts)
            band = kdb.Region(strip_polygon) & kdb.Region(kdb.Box(left, -10**9, right, 10**9))
            w = band.bbox().height()
            sides = kdb.Region([kdb.Box(box.left - kit["one_way"], box.bottom, box.right + kit["one_way"], box.top)
                                for box in cuts])
            enclosure = kit["around"] if (sides - diffusion).is_empty() else kit["one_way"]
            bottom, top = cuts[0].bottom, cuts[-1].top
            li_reach = kdb.Box(left, bottom - kit["li"], right, top + kit["li"])
            column_mcons = mcons.inside(kdb.Region(li_reach)).count()
            found.append((w, len(cuts), fit(w - 2 * enclosure, kit["licon"], kit["licon_space"]),
                          column_mcons, fit(li_reach.height(), kit["mcon"], kit["mcon_space"])))
    if not found:
        raise AssertionError("no licon on diffusion")
    return found


def judge_columns(columns, misses, count, allowed, what):
    """Fail on a short column; xfail when every short column is a listed miss, and fail
    when a listed width has no short column left."""
    short = [column for column in columns if column[count] != column[allowed]]
    unlisted = [column for column in short if column[0] not in misses]
    assert not unlisted, [f"W {column[0]} nm: {column[count]} {what} where the kit allows {column[allowed]}"
                          for column in unlisted]
    listed_widths = {column[0] for column in columns} & misses
    still_short = {column[0] for column in short}
    assert listed_widths <= still_short, f"listed {what} miss at W {sorted(listed_widths - still_short)} nm now passes"
    if short:
        pytest.xfail(f"listed miss: {what} short at W {sorted(still_short)} nm")


def probe(w):
    return draw(Mos("nfet_01v8", w=w, l=0.15, fingers=2), "probe")


@pytest.mark.parametrize("name", MOS_KINDS)
def test_licon_columns_are_full(name, kit):
    judge_columns(contact_columns(cells.draw(name), kit), LICON_MISSES, 1, 2, "licons")


@pytest.mark.parametrize("w", PROBE_WIDTHS)
def test_licon_columns_are_full_at_probe_width(w, kit):
    judge_columns(contact_columns(probe(w), kit), LICON_MISSES, 1, 2, "licons")


@pytest.mark.parametrize("name", MOS_KINDS)
def test_mcon_columns_are_full(name, kit):
    columns = [column for column in contact_columns(cells.draw(name), kit) if column[3]]
    assert columns, "no diffusion column carries an mcon"
    judge_columns(columns, MCON_MISSES, 3, 4, "mcons")


@pytest.mark.parametrize("w", PROBE_WIDTHS)
def test_mcon_columns_are_full_at_probe_width(w, kit):
    columns = [column for column in contact_columns(probe(w), kit) if column[3]]
    assert columns, "no diffusion column carries an mcon"
    judge_columns(columns, MCON_MISSES, 3, 4, "mcons")


# The column count itself, on columns drawn by hand

HAND_KIT = {"licon": 170, "licon_space": 170, "around": 40, "one_way": 60,
            "mcon": 170, "mcon_space": 190, "li": 80}


def hand_column(w, licons, side, mcons=0):
    """One licon column on a diffusion W nm high, with `side` nm of diffusion either side."""
    canvas = Canvas("hand")
    canvas.box("diff", 0, 0, 170 + 2 * side, w)
    run = 340 * licons - 170
    bottom = (w - run) // 2 // 5 * 5
    for index in range(licons):
        canvas.box("licon", side, bottom + 340 * index, side + 170, bottom + 340 * index + 170)
    for index in range(mcons):
        y = bottom - 80 + 360 * index
        canvas.box("mcon", side, y, side + 170, y + 170)
    return canvas


@pytest.mark.parametrize("licons, short", [(12, False), (11, True)])
def test_column_count_with_the_row_enclosed(licons, short):
    [column] = contact_columns(hand_column(4000, licons, side=60), HAND_KIT)
    assert column[:3] == (4000, licons, 12)
    assert (column[1] != column[2]) == short


@pytest.mark.parametrize("licons, short", [(11, False), (10, True)])
def test_column_count_just_under_the_row_enclosure(licons, short):
    [column] = contact_columns(hand_column(4000, licons, side=55), HAND_KIT)
    assert column[:3] == (4000, licons, 11)
    assert (column[1] != column[2]) == short


@pytest.mark.parametrize("mcons, allowed", [(3, 3), (2, 3)])
def test_mcon_count_over_the_li_reach(mcons, allowed):
    [column] = contact_columns(hand_column(1000, 3, side=60, mcons=mcons), HAND_KIT)
    assert column[3:] == (mcons, allowed)


def test_column_count_fails_without_a_contact():
    canvas = Canvas("hand")
    canvas.box("diff", 0, 0, 1000, 1000)
    with pytest.raises(AssertionError, match="no licon on diffusion"):
        contact_columns(canvas, HAND_KIT)


def test_judge_fails_a_short_column_that_is_not_listed():
    with pytest.raises(AssertionError, match="W 3000 nm: 8 licons where the kit allows 9"):
        judge_columns([(1000, 3, 3, 0, 0), (3000, 8, 9, 0, 0)], {1000}, 1, 2, "licons")


def test_judge_marks_a_listed_miss():
    with pytest.raises(pytest.xfail.Exception, match="listed miss"):
        judge_columns([(1000, 2, 3, 0, 0), (3000, 9, 9, 0, 0)], {1000}, 1, 2, "licons")


def test_judge_fails_a_listed_miss_that_now_passes():
    with pytest.raises(AssertionError, match="now passes"):
        judge_columns([(1000, 3, 3, 0, 0)], {1000}, 1, 2, "licons")


# Gate contacted at both ends of the fingers

def poly_contacts(canvas):
    """Licons on poly, clear of diffusion and tap."""
    licons = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("licon")))
    on_poly = licons.interacting(region(canvas, "poly"))
    return on_poly.not_interacting(region(canvas, "diff")).not_interacting(region(canvas, "tap"))


def label_position(canvas, name):
    metal, position = labels(canvas)[name]
    return metal, kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))


@pytest.fixture(scope="module")
def two_ends():
    return cells.CELLS["mos_n_w4"], cells.draw("mos_n_w4")


def test_two_ends_contact_every_active_finger_at_both_ends(two_ends):
    mos, canvas = two_ends
    found = gates(canvas)
    diffusion = region(canvas, "diff").bbox()
    contacts = [polygon.bbox() for polygon in poly_contacts(canvas).each()]
    for index, gate in enumerate(found):
        mine = [box for box in contacts if box.left < gate.right and box.right > gate.left]
        above = [box for box in mine if box.bottom >= diffusion.top]
        below = [box for box in mine if box.top <= diffusion.bottom]
        if mos.is_dummy(index):
            assert (len(above), len(below)) == (0, 1), index
        else:
            assert (len(above), len(below)) == (1, 1), index
    assert len(contacts) == 2 * mos.active + 2 * mos.dummies


def test_two_ends_every_active_finger_reaches_both_bars(two_ends):
    mos, canvas = two_ends
    found = gates(canvas)
    poly = region(canvas, "poly")
    contacts = poly_contacts(canvas)
    for index in range(mos.dummies, mos.dummies + mos.active):
        gate = found[index]
        band = kdb.Region(kdb.Box(gate.left, -10**9, gate.right, 10**9))
        pieces = list((poly & band).merged().each())
        assert len(pieces) == 1, index
        assert contacts.interacting(kdb.Region(pieces[0])).count() == 2, index


def test_two_ends_straps_are_one_met1_net_with_the_gate_label(two_ends):
    mos, canvas = two_ends
    metal, at_label = label_position(canvas, "G")
    assert metal == "met1"
    gate_metal = region(canvas, "met1").interacting(at_label)
    assert gate_metal.count() == 1
    mcons = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("mcon")))
    bar_mcons = mcons.interacting(poly_contacts(canvas).interacting(
        kdb.Region(kdb.Box(gates(canvas)[mos.dummies].left, -10**9, gates(canvas)[-mos.dummies - 1].right, 10**9))))
    assert bar_mcons.count() == 2 * mos.active
    assert (bar_mcons - gate_metal).is_empty()
    diffusion = region(canvas, "diff").bbox()
    assert {box.bottom > diffusion.top for box in (polygon.bbox() for polygon in bar_mcons.each())} == {True, False}
    for other in ("D", "S", "B"):
        assert gate_metal.interacting(label_position(canvas, other)[1]).is_empty(), other


def test_one_gate_end_draws_no_bottom_bar():
    mos = cells.CELLS["mos_n"]
    canvas = cells.draw("mos_n")
    diffusion = region(canvas, "diff").bbox()
    below = [polygon.bbox() for polygon in poly_contacts(canvas).each() if polygon.bbox().top <= diffusion.bottom]
    assert len(below) == 2 * mos.dummies
    _, at_label = label_position(canvas, "G")
    gate_metal = region(canvas, "met1").interacting(at_label)
    assert gate_metal.bbox().bottom > diffusion.top


@pytest.mark.parametrize("name", ["mos_n", "mos_p", "mos_n_l030", "mos_p_l030", "mos_n_m2", "mos_p_f3",
                                  "ring_ptap", "ring_ntap", "ring_dnw"])
def test_one_gate_end_views_unchanged(name):
    assert cells.netlist(name) == (ROOT / "cells" / f"{name}.spice").read_text()
    assert cells.abstract(name) == (ROOT / "lef" / f"{name}.lef").read_text()
