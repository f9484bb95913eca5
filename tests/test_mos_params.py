import pytest

from islib.mos import Mos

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
])
def test_value_just_past_limit(field, value, limit):
    assert_refused(make, field, value, limit)


@pytest.mark.parametrize("field, value", [
    ("w", 0.42), ("w", 10.0), ("l", 0.15), ("l", 20.0),
    ("fingers", 1), ("fingers", 200), ("multiplier", 64), ("dummies", 4),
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


def test_lengths_snap_to_grid():
    mos = make(w=2.0012, l=0.1526)
    assert (mos.w, mos.l) == (2.0, 0.155)


def test_frozen():
    mos = make()
    with pytest.raises(AttributeError):
        mos.w = 3
