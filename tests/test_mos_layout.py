import klayout.db as kdb
import pytest

from islib import cells
from islib.mos import Mos, draw, region_nets, strip
from islib.tech import LAYERS

from geometry import gates, region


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
