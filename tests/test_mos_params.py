import pytest

from islib.inverter import InverterPair
from islib.mos import Mos
from islib.ring import GuardedMos

from fields import assert_refused


def make(**changes):
    fields = dict(device="nfet_01v8", w=2, l=0.15, fingers=8)
    fields.update(changes)
    return Mos(**fields)


@pytest.mark.parametrize("field, value, limit", [
    ("w", 0.415, "0.42"),
    ("w", 10.005, "10.0"),
    ("l", 0.145, "0.15"),
    ("l", 20.005, "20.0"),
    ("fingers", 0, "1 to 200"),
    ("fingers", 201, "1 to 200"),
    ("multiplier", 0, "1 to 64"),
    ("multiplier", 65, "1 to 64"),
    ("dummies", 0, "1 to 4"),
    ("dummies", 5, "1 to 4"),
    ("gate_ends", 0, "1 to 2"),
    ("gate_ends", 3, "1 to 2"),
])
def test_value_just_past_limit(field, value, limit):
    assert_refused(make, field, value, limit)


@pytest.mark.parametrize("field, value", [
    ("w", 0.42), ("w", 10.0), ("l", 0.15), ("l", 20.0),
    ("fingers", 1), ("fingers", 200), ("multiplier", 64), ("dummies", 4),
    ("gate_ends", 1), ("gate_ends", 2),
])
def test_value_at_limit(field, value):
    make(**{field: value})


def test_nfet_model_bin_under_the_width_rule_is_refused():
    """The nfet's models start at 0.36 um, but difftap.2 sets 0.42 um for every channel."""
    with pytest.raises(ValueError, match=r"^w: 0.36 um is outside the limit 0.42 to 10.0 um"):
        make(device="nfet_01v8", w=0.36)


def test_unknown_device():
    with pytest.raises(ValueError, match="device: 'nokit'"):
        make(device="nokit")


def test_unknown_kit():
    with pytest.raises(ValueError, match="kit: 'nokit' is not installed"):
        make(kit="nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        make()


@pytest.mark.parametrize("field, value", [
    ("w", "2u"), ("w", None), ("w", float("nan")), ("l", True),
    ("fingers", 2.5), ("fingers", "8"), ("dummies", None), ("device", 1),
])
def test_garbled_type(field, value):
    with pytest.raises(ValueError, match=f"^{field}:"):
        make(**{field: value})


@pytest.mark.parametrize("value", [True, "2", None])
def test_garbled_gate_ends(value):
    with pytest.raises(ValueError, match=rf"^gate_ends: {value!r} is not a whole number \(limit 1 to 2\)"):
        make(gate_ends=value)


def test_gate_ends_default_to_one():
    assert make().gate_ends == 1
    assert make().plan().gate_ends == 1
    assert make(gate_ends=2).plan().gate_ends == 2


def test_guarded_mos_passes_gate_ends_on():
    assert GuardedMos(make(gate_ends=2), "ptap").plan().gate_ends == 2


def test_two_gate_ends_refused_where_the_source_is_the_body():
    """In a dnw ring the body is S, whose columns run down to the body rail, so no bottom
    strap fits."""
    with pytest.raises(ValueError, match=r"^gate_ends: 2 needs a source strap, but the source S is the body"):
        GuardedMos(make(gate_ends=2), "dnw")


@pytest.mark.parametrize("field", ["n", "p"])
def test_inverter_refuses_two_gate_ends(field):
    halves = {"n": make(), "p": make(device="pfet_01v8")}
    halves[field] = Mos(halves[field].device, w=2, l=0.15, fingers=8, gate_ends=2)
    with pytest.raises(ValueError, match=rf"^{field}: gate_ends is 2, but an inverter's sources run down"):
        InverterPair(**halves)


def test_lengths_snap_to_grid():
    mos = make(w=2.0012, l=0.1526)
    assert (mos.w, mos.l) == (2.0, 0.155)


def test_frozen():
    mos = make()
    with pytest.raises(AttributeError):
        mos.w = 3
