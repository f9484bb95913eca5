from fractions import Fraction

import klayout.db as kdb
import pytest

from islib import cells, inverter, mirror
from islib.inverter import InverterPair
from islib.mirror import Mirror
from islib.mos import Mos
from islib.placement import check_pattern

from geometry import gates, region


def pin(canvas, name):
    metal, box = canvas.pins[name][0]
    return region(canvas, metal).interacting(kdb.Region(box))


def drain_nets(canvas, rail):
    """Net of every diffusion contact column left to right, read from the metal alone.

    A column whose met1 joins the gate strap is IN, one with a via up to the met2 strap is
    OUT, one whose met1 reaches the rail is the rail, and one without met1 is the rail
    through li and the tap.
    """
    met1 = region(canvas, "met1")
    via = region(canvas, "via")
    out_met1 = met1.interacting(via.interacting(pin(canvas, "OUT")))
    columns = {}
    for cut in (region(canvas, "licon") & region(canvas, "diff")).each():
        box = cut.bbox()
        columns[box.left] = columns.get(box.left, box) + box
    nets = []
    for left in sorted(columns):
        probe = kdb.Region(columns[left])
        if not (probe & pin(canvas, "IN")).is_empty():
            nets.append("IN")
        elif not (probe & out_met1).is_empty():
            nets.append("OUT")
        elif not (probe & pin(canvas, rail)).is_empty() or (probe & met1).is_empty():
            nets.append(rail)
        else:
            nets.append("?")
    return nets


MIRRORS = sorted(name for name, cell in cells.CELLS.items() if isinstance(cell, Mirror))
PROBES = [
    Mirror("nfet_01v8", w=1, l=0.5, fingers=2, ratio=(3, 5), pattern="interdigitated", dummies=2),
    Mirror("pfet_01v8", w=1, l=0.5, fingers=4, ratio=(2, 2), pattern="common_centroid"),
]


@pytest.mark.parametrize("cell", [cells.CELLS[name] for name in MIRRORS] + PROBES,
                         ids=MIRRORS + ["probe_3_5", "probe_2_2"])
def test_mirror_drawing_follows_its_row(cell):
    canvas = mirror.draw(cell, "probe")
    found = gates(canvas)
    units = sum(cell.ratio)
    assert len(found) == units * cell.fingers + 2 * cell.dummies
    pitch = {right.left - left.left for left, right in zip(found, found[1:])}
    assert len(pitch) == 1

    # every drain region as the row asks, read from the metal
    nets = drain_nets(canvas, cell.rail)
    assert nets == list(cell.plan().regions)

    # gates labelled by the drain beside them, and the row rebuilt from the layout
    labels = []
    for index in range(len(found)):
        beside = {nets[index], nets[index + 1]} - {cell.rail}
        labels.append({"IN": "A", "OUT": "B"}[beside.pop()] if beside else "D")
    inner = labels[cell.dummies:len(labels) - cell.dummies]
    units_row = labels[:cell.dummies] + inner[::cell.fingers] + labels[len(labels) - cell.dummies:]
    assert all(set(inner[start:start + cell.fingers]) == {inner[start]} for start in range(0, len(inner), cell.fingers))
    assert check_pattern((tuple(units_row),), cell.pattern, cell.dummies, cell.ratio) == cell.ratio
    assert tuple(units_row) == cell.row


@pytest.mark.parametrize("name", [name for name in MIRRORS if cells.CELLS[name].pattern == "common_centroid"])
def test_common_centroid_mirror_gates_share_their_centre(name):
    cell = cells.CELLS[name]
    canvas = mirror.draw(cell, name)
    nets = drain_nets(canvas, cell.rail)
    centres = {"IN": [], "OUT": []}
    for index, box in enumerate(gates(canvas)):
        beside = {nets[index], nets[index + 1]} - {cell.rail}
        if beside:
            centres[beside.pop()].append(box.center().x)
    means = [Fraction(sum(xs), len(xs)) for xs in centres.values()]
    assert means[0] == means[1]


def test_mirror_dummies_sit_on_the_rail():
    cell = cells.CELLS["mirror_n"]
    plan = cell.plan()
    dummies = [index for index, label in enumerate(plan.labels) if label == "D"]
    assert dummies == [0, len(plan.gates) - 1]
    for index in dummies:
        assert {plan.gates[index], plan.regions[index], plan.regions[index + 1]} == {cell.rail}


@pytest.mark.parametrize("name", sorted(name for name, cell in cells.CELLS.items() if isinstance(cell, InverterPair)))
def test_inverter_halves(name):
    pair = cells.CELLS[name]
    canvas = inverter.draw(pair, name)
    well = region(canvas, "nwell")
    p_gates = gates(canvas, within=well)
    n_gates = [box for box in gates(canvas) if (kdb.Region(box) & well).is_empty()]
    assert len(p_gates) == pair.p.gates and len(n_gates) == pair.n.gates
    assert {box.height() for box in p_gates} == {round(pair.p.w * 1000)}
    assert {box.height() for box in n_gates} == {round(pair.n.w * 1000)}
    assert max(box.top for box in n_gates) < min(box.bottom for box in p_gates)

    # nwell over every pfet diffusion and none of the nfet's
    diffusion = region(canvas, "diff")
    assert ((diffusion & region(canvas, "psdm")) - well).is_empty()
    assert (diffusion & region(canvas, "nsdm") & well).is_empty()

    # drains joined by met2 across both gate straps, each column with a via at each end
    met2 = region(canvas, "met2")
    assert met2.count() >= 1
    assert all(via_count == 2 for via_count in
               (region(canvas, "via").interacting(kdb.Region(column.bbox())).count() for column in met2.each()))
    for net in set(pair.inputs.values()):
        assert pin(canvas, net).count() == 1


def test_m1_size():
    pair = cells.CELLS["inverter_m1"]
    assert pair.n.active * pair.n.w == pytest.approx(164)
    assert pair.p.active * pair.p.w == pytest.approx(76)
    assert (pair.n.l, pair.p.l) == (0.15, 0.15)
    assert pair.gates == "split"
    # fingers of 4 um or less keep the gate resistance low
    assert max(pair.n.w, pair.p.w) <= 4


def gates_reached(canvas, net):
    """Gate areas that the met1 under pin `net` reaches through mcon, li, licon and poly."""
    metal = pin(canvas, net)
    li = region(canvas, "li").interacting(region(canvas, "mcon") & metal)
    poly = region(canvas, "poly").interacting(region(canvas, "licon") & li)
    return gates(canvas, within=poly)


SPLIT = {
    "inverter_m1": cells.CELLS["inverter_m1"],
    "probe_short_p": InverterPair(Mos("nfet_01v8", w=1, l=0.15, fingers=6),
                                  Mos("pfet_01v8", w=2, l=0.15, fingers=2, dummies=2), gates="split"),
    "probe_short_n": InverterPair(Mos("nfet_01v8", w=0.42, l=0.5, fingers=1),
                                  Mos("pfet_01v8", w=1, l=0.15, fingers=5), gates="split"),
}


@pytest.mark.parametrize("name", sorted(SPLIT))
def test_split_gates_reach_their_own_half(name):
    """INN reaches every active nfet gate and no pfet gate, INP the reverse, and OUT is one net."""
    pair = SPLIT[name]
    canvas = inverter.draw(pair, name)
    well = region(canvas, "nwell")
    n_gates = gates_reached(canvas, "INN")
    p_gates = gates_reached(canvas, "INP")
    assert len(n_gates) == pair.n.active and len(p_gates) == pair.p.active
    assert all((kdb.Region(box) & well).is_empty() for box in n_gates)
    assert all(not (kdb.Region(box) & well).is_empty() for box in p_gates)
    assert (pin(canvas, "INN") & pin(canvas, "INP")).is_empty()
    assert not pin(canvas, "INN").interacting(pin(canvas, "INP")).count()

    # one OUT: every met2 column lands on both drain straps
    met2 = region(canvas, "met2")
    straps = region(canvas, "met1").interacting(region(canvas, "via") & met2)
    assert straps.count() == 2
    assert all(straps.interacting(kdb.Region(column.bbox())).count() == 2 for column in met2.each())
    assert not met2.interacting(pin(canvas, "OUT")).is_empty()
    assert set(canvas.pins) == {"INN", "INP", "OUT", "VDD", "VSS"}


def test_joined_gates_reach_both_halves():
    pair = cells.CELLS["inverter"]
    canvas = inverter.draw(pair, "inverter")
    assert len(gates_reached(canvas, "IN")) == pair.n.active + pair.p.active
    assert set(canvas.pins) == {"IN", "OUT", "VDD", "VSS"}


@pytest.mark.parametrize("n_fingers, p_fingers", [(10, 2), (2, 10)])
def test_drain_columns_follow_the_half_with_fewer_drains(n_fingers, p_fingers):
    pair = InverterPair(Mos("nfet_01v8", w=1, l=0.15, fingers=n_fingers),
                        Mos("pfet_01v8", w=1, l=0.15, fingers=p_fingers))
    canvas = inverter.draw(pair, "probe")
    fewer = min(plan.regions.count("OUT") for plan in (pair.plan("n"), pair.plan("p")))
    assert fewer == 1
    assert region(canvas, "met2").count() == fewer
    assert region(canvas, "via").count() == 2 * fewer
