import re

import pytest

from islib.inverter import InverterPair
from islib.mirror import Mirror
from islib.mos import Mos

from fields import assert_refused


def mirror(**changes):
    fields = dict(device="nfet_01v8", w=2, l=1, fingers=2, ratio=(1, 4), pattern="interdigitated")
    fields.update(changes)
    return Mirror(**fields)


def mos(device, **changes):
    fields = dict(device=device, w=1, l=0.15, fingers=2)
    fields.update(changes)
    return Mos(**fields)


# Mirror limits

@pytest.mark.parametrize("field, value, limit", [
    ("w", 0.415, "0.42 to 10.0"),
    ("w", 10.005, "0.42 to 10.0"),
    ("l", 0.145, "0.15 to 20.0"),
    ("l", 20.005, "0.15 to 20.0"),
    ("fingers", 0, "2 to 32"),
    ("fingers", 34, "2 to 32"),
    ("fingers", 3, "odd"),
    ("dummies", 0, "1 to 4"),
    ("dummies", 5, "1 to 4"),
])
def test_value_just_past_limit(field, value, limit):
    assert_refused(mirror, field, value, limit)


@pytest.mark.parametrize("ratio, count", [((0, 4), 0), ((4, 0), 0), ((1, 65), 65)])
def test_ratio_count_just_past_limit(ratio, count):
    with pytest.raises(ValueError, match="^" + re.escape(f"ratio: {ratio!r} holds {count}, outside the limit 1 to 64")):
        mirror(ratio=ratio)


@pytest.mark.parametrize("field, value", [
    ("w", 0.42), ("w", 10.0), ("l", 0.15), ("l", 20.0),
    ("fingers", 2), ("fingers", 32), ("dummies", 4), ("ratio", (1, 64)),
])
def test_value_at_limit(field, value):
    assert getattr(mirror(**{field: value}), field) == value


# Mirror garbled values

@pytest.mark.parametrize("field, value", [
    ("device", "nokit"),
    ("kit", "nokit"),
    ("pattern", "nopattern"),
    ("ratio", "1:4"),
    ("ratio", (1, 4, 2)),
    ("fingers", 2.0),
])
def test_garbled_value(field, value):
    with pytest.raises(ValueError, match=f"^{field}: {re.escape(repr(value))} "):
        mirror(**{field: value})


def test_common_centroid_needs_an_even_count():
    assert mirror(ratio=(1, 4), pattern="common_centroid").row == tuple("D B B A B B D".split())
    with pytest.raises(ValueError, match="^ratio: 1:3 has no common centroid.*use 2:6$"):
        mirror(ratio=(1, 3), pattern="common_centroid")


# Mirror nets

@pytest.mark.parametrize("device, rail", [("nfet_01v8", "VSS"), ("pfet_01v8", "VDD")])
def test_rail_and_ports(device, rail):
    cell = mirror(device=device)
    assert cell.rail == rail
    assert cell.ports == ["IN", "OUT", rail]


@pytest.mark.parametrize("device, rail", [("nfet_01v8", "VSS"), ("pfet_01v8", "VDD")])
def test_plan_by_hand(device, rail):
    plan = Mirror(device, w=2, l=1, fingers=2, ratio=(1, 2), pattern="interdigitated").plan()

    # row D B A B D
    assert plan.regions == tuple(f"{rail} {rail} OUT {rail} IN {rail} OUT {rail} {rail}".split())
    assert plan.gates == tuple(f"{rail} IN IN IN IN IN IN {rail}".split())
    assert plan.labels == tuple("D B B A A B B D".split())
    assert (plan.body, plan.source) == (rail, rail)


# InverterPair

@pytest.mark.parametrize("n, p, field, shown, want", [
    ("nfet_01v8", "nfet_01v8", "p", "nfet_01v8", "pfet"),
    ("pfet_01v8", "pfet_01v8", "n", "pfet_01v8", "nfet"),
])
def test_wrong_device_is_refused(n, p, field, shown, want):
    with pytest.raises(ValueError, match=rf"^{field}: Mos\(device='{shown}'.* is not a {want} Mos"):
        InverterPair(mos(n), mos(p))


@pytest.mark.parametrize("field", ["n", "p"])
def test_non_mos_is_refused(field):
    halves = dict(n=mos("nfet_01v8"), p=mos("pfet_01v8"))
    halves[field] = halves[field].device
    with pytest.raises(ValueError, match=f"^{field}: '.fet_01v8' is not a .fet Mos"):
        InverterPair(**halves)


def test_proper_pair_is_accepted():
    pair = InverterPair(mos("nfet_01v8"), mos("pfet_01v8", w=2))
    assert (pair.n.device, pair.p.device) == ("nfet_01v8", "pfet_01v8")


@pytest.fixture
def pair():
    return InverterPair(mos("nfet_01v8", fingers=2), mos("pfet_01v8", w=2, fingers=3))


def test_plan_n_by_hand(pair):
    plan = pair.plan("n")
    assert plan.device == "nfet_01v8"
    assert plan.regions == ("VSS", "VSS", "OUT", "VSS", "VSS")
    assert plan.gates == ("VSS", "IN", "IN", "VSS")
    assert plan.labels == ("ND", "N", "N", "ND")
    assert (plan.body, plan.source) == ("VSS", "VSS")


def test_plan_p_by_hand(pair):
    plan = pair.plan("p")
    assert plan.device == "pfet_01v8"
    assert plan.regions == ("VDD", "VDD", "OUT", "VDD", "OUT", "VDD")
    assert plan.gates == ("VDD", "IN", "IN", "IN", "VDD")
    assert plan.labels == ("PD", "P", "P", "P", "PD")
    assert (plan.body, plan.source) == ("VDD", "VDD")


def test_split_plans_by_hand():
    pair = InverterPair(mos("nfet_01v8", fingers=2), mos("pfet_01v8", w=2, fingers=3), gates="split")
    assert pair.ports == ["INN", "INP", "OUT", "VDD", "VSS"]
    assert pair.plan("n").gates == ("VSS", "INN", "INN", "VSS")
    assert pair.plan("p").gates == ("VDD", "INP", "INP", "INP", "VDD")
    assert pair.plan("p").regions == ("VDD", "VDD", "OUT", "VDD", "OUT", "VDD")


def test_joined_is_the_default(pair):
    assert pair.gates == "joined"
    assert pair.ports == ["IN", "OUT", "VDD", "VSS"]


@pytest.mark.parametrize("value", ["both", "Split", "", None, 2, True])
def test_gates_choice_refused(value):
    with pytest.raises(ValueError, match=f"^gates: {value!r} is not one of joined, split"):
        InverterPair(mos("nfet_01v8"), mos("pfet_01v8"), gates=value)


@pytest.mark.parametrize("half, rail", [("n", "VSS"), ("p", "VDD")])
@pytest.mark.parametrize("shape", [
    dict(fingers=1), dict(fingers=4, dummies=2), dict(fingers=3, multiplier=2),
])
def test_plan_follows_mos_nets(half, rail, shape):
    pair = InverterPair(mos("nfet_01v8", **shape), mos("pfet_01v8", **shape))
    plan = pair.plan(half)
    bare = getattr(pair, half).plan()
    assert plan.regions == tuple({"S": rail, "B": rail, "D": "OUT"}[net] for net in bare.regions)
    assert plan.gates == tuple({"B": rail, "G": "IN"}[net] for net in bare.gates)
