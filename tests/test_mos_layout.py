import klayout.db as kdb
import pytest

from islib import cells
from islib.mos import Mos, draw
from islib.tech import LAYERS


def region(canvas, name):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[name])))


def gates(canvas):
    """Gate areas (poly over diffusion), left to right."""
    return sorted((poly.bbox() for poly in (region(canvas, "poly") & region(canvas, "diff")).merged().each()),
                  key=lambda box: box.left)


def labels(canvas):
    layer = canvas.layout.layer(*LAYERS["met1_label"])
    return {shape.text_string: shape.text_pos for shape in canvas.cell.shapes(layer).each()}


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_finger_and_dummy_count(name):
    mos = cells.CELLS[name]
    canvas = cells.draw(name)
    found = gates(canvas)
    assert len(found) == mos.active + 2 * mos.dummies
    assert all(box.width() == round(mos.l * 1000) for box in found)
    assert all(box.height() == round(mos.w * 1000) for box in found)
    islands = list(region(canvas, "diff").merged().each())
    assert len(islands) == 3


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_finger_pitch(name):
    mos = cells.CELLS[name]
    active = gates(cells.draw(name))[mos.dummies:-mos.dummies]
    steps = {right.left - left.left for left, right in zip(active, active[1:])}
    assert steps == {round(mos.l * 1000) + 280}


def test_dummies_sit_outside_the_active_strip():
    mos = Mos("nfet_01v8", w=1, l=0.15, fingers=3, dummies=2)
    canvas = draw(mos, "probe")
    found = gates(canvas)
    strips = sorted((poly.bbox() for poly in region(canvas, "diff").merged().each()), key=lambda b: b.left)
    assert [sum(strip.contains(box.center()) for box in found) for strip in strips] == [2, 3, 2]


def test_multiplier_repeats_fingers():
    canvas = draw(Mos("nfet_01v8", w=1, l=0.15, fingers=2, multiplier=3), "probe")
    assert len(gates(canvas)) == 6 + 2


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_pins_on_met1(name):
    canvas = cells.draw(name)
    found = labels(canvas)
    assert set(found) == {"D", "G", "S", "B"}
    met1 = region(canvas, "met1")
    pins = region(canvas, "met1_pin")
    for position in found.values():
        probe = kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert not (probe & met1).is_empty()
        assert not (probe & pins).is_empty()


def test_pfet_sits_in_nwell_with_ntap():
    canvas = cells.draw("mos_p")
    well = region(canvas, "nwell")
    assert (region(canvas, "diff") - well).is_empty()
    assert (region(canvas, "tap") - well).is_empty()
    assert not (region(canvas, "tap") & region(canvas, "nsdm")).is_empty()


def test_nfet_has_ptap_and_no_nwell():
    canvas = cells.draw("mos_n")
    assert region(canvas, "nwell").is_empty()
    assert (region(canvas, "tap") - region(canvas, "psdm")).is_empty()
    assert (region(canvas, "diff") - region(canvas, "nsdm")).is_empty()


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_layout_starts_at_origin(name):
    box = cells.draw(name).bbox()
    assert (box.left, box.bottom) == (0, 0)
