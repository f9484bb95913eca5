import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from islib import cells, mim
from islib.draw import nm, rule
from islib.mim import MimArray

from geometry import region
from spice_run import run, setting, values

# the kit's typical MiM figures (camimc in F/um2, cpmimc in F/um) and its plate shrink (m3_dw)
RC_FILE = "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
SHRINK = 0.025


# fields

def test_unit_limits():
    for side in (2, 30):
        MimArray(w=side, l=side, units=(4,), ring=False)
    for field in ("w", "l"):
        for value in (1.995, 30.005, 0, -5, "10", None, float("nan"), True):
            sizes = {"w": 10, "l": 10, field: value}
            with pytest.raises(ValueError, match=f"^{field}:"):
                MimArray(**sizes, units=(4,), ring=False)


def test_unit_counts():
    MimArray(w=10, l=10, units=(64,), ring=False)
    MimArray(w=10, l=10, units=(1,), ring=False)
    for units in ((0,), (65,), (-1,), ("4",), (4.0,), (True,), 4, [4], (), (2, 2, 2)):
        with pytest.raises(ValueError, match="^units:"):
            MimArray(w=10, l=10, units=units, ring=False)


def test_matched_pair_needs_a_common_centroid():
    with pytest.raises(ValueError, match="use 2:2"):
        MimArray(w=10, l=10, units=(1, 1))
    with pytest.raises(ValueError, match="ratio:"):
        MimArray(w=10, l=10, units=(0, 2))
    assert MimArray(w=10, l=10, units=(2, 4)).units == (2, 4)


def test_ring():
    with pytest.raises(ValueError, match="^ring: a single capacitor"):
        MimArray(w=10, l=10, units=(4,))
    for ring in (1, "yes", None):
        with pytest.raises(ValueError, match="^ring:"):
            MimArray(w=10, l=10, units=(2, 2), ring=ring)


def test_kit():
    with pytest.raises(ValueError, match="^kit: 'nokit'"):
        MimArray(w=10, l=10, units=(2, 2), kit="nokit")


def test_sizes_snap_to_the_grid():
    assert MimArray(w=10.002, l=9.998, units=(2, 2)).w == 10.0


# grids and netlists

def test_single_capacitor_grid_is_nearest_to_square():
    assert [len(row) for row in MimArray(w=5, l=5, units=(60,), ring=False).grid] == [10] * 6
    assert [len(row) for row in MimArray(w=5, l=5, units=(7,), ring=False).grid] == [7]
    assert [len(row) for row in MimArray(w=5, l=5, units=(16,), ring=False).grid] == [4] * 4


def test_matched_grid_has_a_ring():
    grid = MimArray(w=5, l=5, units=(2, 2)).grid
    assert grid == (("D",) * 6, ("D", "B", "A", "A", "B", "D"), ("D",) * 6)
    assert MimArray(w=5, l=5, units=(2, 2), ring=False).grid == (("B", "A", "A", "B"),)


def test_netlist_lists_every_unit_top_plate_first():
    lines = MimArray(w=10, l=12, units=(2, 4)).instances()
    nets = [tuple(line.split()[1:3]) for line in lines]
    assert nets.count(("TOPA", "BOTA")) == 2
    assert nets.count(("TOPB", "BOTB")) == 4
    assert nets.count(("VSS", "VSS")) == len(lines) - 6 == 2 * 8 + 2
    assert all(line.endswith(f"{mim.MODEL} w=10 l=12") for line in lines)
    assert not any(" m=" in line for line in lines)


# layout

@pytest.fixture(scope="module", params=["mim_array", "mim_dcblock"])
def drawn(request):
    return request.param, cells.CELLS[request.param], cells.draw(request.param)


def capms(canvas):
    return sorted((polygon.bbox() for polygon in region(canvas, "capm").each()),
                  key=lambda box: (box.bottom, box.left))


def test_every_unit_is_drawn_at_its_size(drawn):
    _, array, canvas = drawn
    boxes = capms(canvas)
    assert len(boxes) == sum(len(row) for row in array.grid)
    assert {(box.width(), box.height()) for box in boxes} == {(nm(array.w), nm(array.l))}


def test_units_keep_their_spacing(drawn):
    _, array, canvas = drawn
    gap = mim.GAP if array.matched else rule("capm.2a")
    boxes = capms(canvas)
    lefts = sorted({box.left for box in boxes})
    bottoms = sorted({box.bottom for box in boxes})
    assert {right - left for left, right in zip(lefts, lefts[1:])} == {nm(array.w) + gap}
    assert {top - bottom for bottom, top in zip(bottoms, bottoms[1:])} <= {nm(array.l) + gap}


def test_top_contacts_lie_inside_the_capm(drawn):
    _, array, canvas = drawn
    capm = region(canvas, "capm")
    inside = region(canvas, "via3") & capm
    assert (capm.sized(-rule("capm.4")) & inside).area() == inside.area()
    assert not inside.is_empty()
    outside = region(canvas, "via3") - capm
    # only dummies short their top plate down, and never within capm.5 of a capm
    if not array.matched:
        assert outside.is_empty()
    assert (outside & capm.sized(rule("capm.5") - 1)).is_empty()


def test_bottom_contacts_sit_in_the_plate_margin():
    canvas = cells.draw("mim_array")
    vias = region(canvas, "via2")
    assert vias.count() > 0
    assert (vias & region(canvas, "capm").sized(rule("capm.8") - 1)).is_empty()
    assert (vias - region(canvas, "met3").sized(-rule("m3.4"))).is_empty()
    assert (vias - region(canvas, "met2").sized(-rule("via2.4"))).is_empty()


def net_of_plates(canvas, metal, pin_name):
    metal_region = region(canvas, metal)
    pin_metal, box = canvas.pins[pin_name][0]
    assert pin_metal == metal
    return metal_region.interacting(kdb.Region(box))


def test_single_capacitor_is_one_plate_each_side():
    canvas = cells.draw("mim_dcblock")
    capm = region(canvas, "capm")
    top = net_of_plates(canvas, "met4", "TOP")
    bottom = net_of_plates(canvas, "met3", "BOT")
    assert top.count() == 1 and region(canvas, "met4").count() == 1
    assert bottom.count() == 1 and region(canvas, "met3").count() == 1
    assert (capm - top).is_empty() and (capm - bottom.sized(-rule("capm.3"))).is_empty()


def plates_reached(canvas, pin_name):
    """capm units whose top plate (met4) or bottom plate (met3, through via2 and met2) reaches a pin."""
    capm = region(canvas, "capm")
    metal = canvas.pins[pin_name][0][0]
    if metal == "met4":
        return capm.interacting(net_of_plates(canvas, "met4", pin_name))
    vias = region(canvas, "via2").interacting(net_of_plates(canvas, "met2", pin_name))
    return capm.interacting(region(canvas, "met3").interacting(vias))


def test_matched_units_reach_their_own_pins():
    array = cells.CELLS["mim_array"]
    canvas = cells.draw("mim_array")
    boxes = capms(canvas)
    labels = [label for row in array.grid for label in row]
    for label in ("A", "B"):
        units = kdb.Region([box for box, name in zip(boxes, labels) if name == label])
        for pin_name in (f"TOP{label}", f"BOT{label}"):
            reached = plates_reached(canvas, pin_name)
            assert (reached ^ units).is_empty(), pin_name


def test_matched_plates_are_apart_and_dummies_are_one_ring():
    array = cells.CELLS["mim_array"]
    canvas = cells.draw("mim_array")
    plates = region(canvas, "met3")
    active = sum(label != "D" for row in array.grid for label in row)
    assert plates.count() == active + 1
    ring = plates.interacting(kdb.Region(canvas.pins["VSS"][0][1]))
    dummies = sum(label == "D" for row in array.grid for label in row)
    assert region(canvas, "capm").interacting(ring).count() == dummies
    # every plate of its own keeps capm.11 to any other capm
    for plate in plates.each():
        others = region(canvas, "capm").not_interacting(kdb.Region(plate))
        assert others.separation_check(kdb.Region(plate), rule("capm.11")).is_empty()


# capacitance against the kit's figures per area and perimeter

def kit_figures():
    text = (Path(os.environ["PDK_ROOT"]) / RC_FILE).read_text()
    found = dict(re.findall(r"\b(camimc|cpmimc)\s*=\s*(\S+)", text))
    assert set(found) == {"camimc", "cpmimc"}, f"no MiM figures in {RC_FILE}"
    return float(found["camimc"]), float(found["cpmimc"])


def hand_capacitance(array, units):
    per_area, per_perimeter = kit_figures()
    w, l = array.w - SHRINK, array.l - SHRINK
    return units * (per_area * w * l + per_perimeter * 2 * (w + l))


AC_DECK = """capacitance of {name}
.lib {lib} tt
.include {netlist}
Xarray {nodes} {name}
Vdrive drive 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let farad = mag(i(Vdrive)) / (2 * pi * 1e6)
print farad
.endc
.end
"""


@pytest.mark.parametrize("name,plate", [("mim_dcblock", "TOP"), ("mim_array", "TOPA"), ("mim_array", "TOPB")])
def test_capacitance_matches_the_hand_value(tmp_path, name, plate):
    """1 V at 1 MHz on one top plate with every other port grounded."""
    array = cells.CELLS[name]
    nodes = " ".join("drive" if port == plate else "0" for port in array.ports)
    output = run(tmp_path, AC_DECK.format(**setting(tmp_path, name), nodes=nodes))
    measured = values(output, ["farad"])["farad"]
    label = plate[3:] or "C"
    units = sum(row.count(label) for row in array.grid)
    assert measured == pytest.approx(hand_capacitance(array, units), rel=0.02)


def test_dc_block_is_60_pf():
    assert hand_capacitance(cells.CELLS["mim_dcblock"], 60) == pytest.approx(60e-12, rel=0.01)


def test_hand_value_refuses_a_file_without_figures(tmp_path, monkeypatch):
    (tmp_path / RC_FILE).parent.mkdir(parents=True)
    (tmp_path / RC_FILE).write_text("* no figures here\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AssertionError, match="no MiM figures"):
        kit_figures()
