"""The ring check on blocks that place library cells, each with its own pin labels, as instances."""

import klayout.db as kdb
import pytest

from islib import cells, tech
from islib.checks.rings import check
from islib.draw import Canvas, nm
from islib.ring import CLEARANCE, Ring, draw_ring, pin_box

# library cells side by side, 2 um apart
SPACE = 2000


def place(canvas, name, x, y=0):
    """Place a library cell as an instance at (x, y) nm and return its pins there."""
    return canvas.instance(cells.draw(name), kdb.Trans(x, y))


def moved(ring, dx, dy):
    left, bottom, right, top = ring.inner
    return Ring(ring.kind, (left + dx / 1000, bottom + dy / 1000, right + dx / 1000, top + dy / 1000),
                ring.width, ring.pitch, ring.net, body=ring.body)


def label(canvas, net, pins):
    """A label of `net` in the top cell over the first pin shape in `pins`."""
    metal, box = pins[0]
    canvas.port(net, metal, box)


def write(canvas, tmp_path):
    path = tmp_path / f"{canvas.cell.name}.gds"
    canvas.write(path)
    return path


# ring_dnw beside mirror_p, the block's VDD on the mirror's rail

def dnw_beside_mirror(top_labels):
    canvas = Canvas("block")
    ring_pins = place(canvas, "ring_dnw", 0)
    width = cells.draw("ring_dnw").bbox().width()
    mirror_pins = place(canvas, "mirror_p", width + SPACE)
    label(canvas, "VDD", mirror_pins["VDD"])
    if top_labels:
        label(canvas, "VDD", ring_pins["VDD"])
        label(canvas, "S", ring_pins["S"])
    return canvas, cells.CELLS["ring_dnw"].rings()


def test_ring_tied_only_by_its_own_labels_in_a_child(tmp_path):
    canvas, rings = dnw_beside_mirror(top_labels=False)
    assert check(write(canvas, tmp_path), rings) == [
        "block: ptap ring on S is not tied to a S label; its net carries no label",
        "block: ntap ring on VDD is not tied to a VDD label; its net carries no label"]


def test_ring_tied_by_the_block_labels_on_its_pins(tmp_path):
    canvas, rings = dnw_beside_mirror(top_labels=True)
    assert check(write(canvas, tmp_path), rings) == []


# mos_n in a ptap ring on VSS drawn in the block, its body rail joined to the ring on met1

def mos_in_ring():
    canvas = Canvas("block")
    gap = nm(tech.snap(CLEARANCE))
    pins = place(canvas, "mos_n", 3000, 3000)
    box = canvas.bbox()
    ring = Ring("ptap", tuple(value / 1000 for value in (box.left - gap, box.bottom - gap,
                                                         box.right + gap, box.top + gap)), 0.29, 0.5, "VSS")
    bands = draw_ring(canvas, ring)
    _, rail = pins["B"][0]
    canvas.box("met1", rail.left, bands["VSS"][0][1], rail.right, rail.bottom)
    canvas.port("VSS", "met1", pin_box(bands["VSS"], 290))
    return canvas, ring, pins, bands


def test_body_rail_joined_to_the_ring_with_the_part_own_b_label(tmp_path):
    canvas, ring, _, _ = mos_in_ring()
    assert check(write(canvas, tmp_path), [ring]) == []


def test_block_label_on_the_joined_body_rail(tmp_path):
    canvas, ring, pins, _ = mos_in_ring()
    label(canvas, "B", pins["B"])
    assert check(write(canvas, tmp_path), [ring]) == ["block: ptap ring on VSS is shorted to B"]


def test_block_label_of_another_net_on_the_ring(tmp_path):
    canvas, ring, _, bands = mos_in_ring()
    inner, outer = bands["VSS"]
    canvas.port("VDD", "met1", kdb.Box(inner[2], inner[1] + 1000, outer[2], inner[1] + 1290))
    assert check(write(canvas, tmp_path), [ring]) == ["block: ptap ring on VSS is shorted to VDD"]


# a ring drawn in a mirrored child, labelled in the child only or in the block too

@pytest.mark.parametrize("top_label", [False, True])
def test_ring_in_a_mirrored_child(tmp_path, top_label):
    guard = Canvas("guard")
    drawn = Ring("ptap", (2, 2, 8.21, 8.21), 0.29, 0.5, "VSS")
    pin = pin_box(draw_ring(guard, drawn)["VSS"], 290)
    guard.port("VSS", "met1", pin)
    canvas = Canvas("block")
    trans = kdb.Trans(kdb.Trans.M45, 1000, 3000)
    canvas.instance(guard, trans)
    if top_label:
        canvas.port("VSS", "met1", pin.transformed(trans))
    inner = kdb.Box(*drawn.taps()[0].inner).transformed(trans)
    ring = Ring("ptap", tuple(value / 1000 for value in (inner.left, inner.bottom, inner.right, inner.top)),
                0.29, 0.5, "VSS")
    expected = [] if top_label else ["block: ptap ring on VSS is not tied to a VSS label; its net carries no label"]
    assert check(write(canvas, tmp_path), [ring]) == expected


def test_ring_cell_one_level_down_with_its_pins_labelled_in_the_block(tmp_path):
    canvas = Canvas("block")
    wrapper = Canvas("wrapper")
    inner_pins = place(wrapper, "ring_ptap", 0)
    canvas.instance(wrapper, kdb.Trans(1000, 2000))
    metal, box = inner_pins["VSS"][0]
    canvas.port("VSS", metal, box.moved(1000, 2000))
    rings = [moved(ring, 1000, 2000) for ring in cells.CELLS["ring_ptap"].rings()]
    assert check(write(canvas, tmp_path), rings) == []
    canvas.cell.shapes(canvas.layer("met1_label")).clear()
    assert check(write(canvas, tmp_path), rings) == [
        "block: ptap ring on VSS is not tied to a VSS label; its net carries no label"]
