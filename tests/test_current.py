import math
from pathlib import Path

import pytest

from islib.current import (DERATING, LefError, Limits, cut_count, kit_limits, read_limits,
                           tech_lef_path, wire_width)

CASES = Path(__file__).parent / "cases"

KIT_FIGURES = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8,
               "via": 0.29, "via2": 0.48, "via3": 0.48}
EXCERPT_FIGURES = {"met1": 2.1, "met2": 2.2, "met3": 6.3, "met4": 6.4,
                   "via": 0.25, "via2": 0.46, "via3": 0.47}

# Just above an exact step, yet far above the reader's rounding slack
HAIR = 1e-6


@pytest.fixture(scope="module")
def excerpt():
    return Limits(read_limits(CASES / "tlef_limits.lef"))


# Reading

def test_kit_figures():
    assert read_limits(tech_lef_path()) == KIT_FIGURES
    assert kit_limits().stated == KIT_FIGURES


def test_excerpt_figures_go_to_their_own_layers():
    # every figure differs, so a swap between layers shows up
    assert read_limits(CASES / "tlef_limits.lef") == EXCERPT_FIGURES


def test_derating_applies_to_every_layer(excerpt):
    for layer, figure in EXCERPT_FIGURES.items():
        assert excerpt.density(layer) == pytest.approx(figure / 3.1)
    assert DERATING == 3.1


@pytest.mark.parametrize("name, error", [
    ("no_limit", r"no DCCURRENTDENSITY AVERAGE for via2$"),
    ("not_a_number", r":34: limit of met2 is not a number: '2,2'"),
    ("zero", r":28: limit of via is 0.0, not a positive figure"),
    ("second", r":48: met3 states a second limit"),
    ("other_basis", r":60: limit of met4 is not stated at Tj = 90oC"),
    ("unparsed", r":54: unreadable limit of via3"),
])
def test_garbled_excerpt_fails(name, error):
    with pytest.raises(LefError, match=error):
        read_limits(CASES / f"tlef_limits_{name}.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="no such technology LEF"):
        read_limits(tmp_path / "absent.tlef")


def test_unknown_kit_fails():
    with pytest.raises(LefError, match="nokit"):
        kit_limits("nokit")


# Wire width

def test_width_by_hand():
    # 2 mA on met1: 2.8 / 3.1 = 0.9032 mA/um, 2 / 0.9032 = 2.2143 um, up to 2.22 um
    assert wire_width("met1", 2.0) == 2.22


@pytest.mark.parametrize("layer, width", [("met1", 0.14), ("met1", 2.22), ("met3", 0.30), ("met4", 7.5)])
def test_width_steps_just_past_an_exact_width(layer, width):
    exact = width * KIT_FIGURES[layer] / 3.1
    assert wire_width(layer, exact) == width
    assert wire_width(layer, exact + HAIR) == round(width + 0.01, 2)


def test_width_takes_the_greater_of_rule_and_current():
    assert wire_width("met3", 0.05) == 0.30
    assert wire_width("met3", 1.0) == 0.46
    assert wire_width("met1", 0.0) == 0.14


def test_width_uses_the_limits_given(excerpt):
    # 2 mA on met1 at 2.1 / 3.1 mA/um is 2.9524 um
    assert wire_width("met1", 2.0, excerpt) == 2.96


# Cut count

@pytest.mark.parametrize("layer, count", [("via", 1), ("via", 4), ("via2", 1), ("via3", 7)])
def test_cuts_step_just_past_an_exact_count(layer, count):
    exact = count * KIT_FIGURES[layer] / 3.1
    assert cut_count(layer, exact) == count
    assert cut_count(layer, exact + HAIR) == count + 1


def test_cuts_take_the_greater_of_one_and_current():
    assert cut_count("via", 0.0) == 1
    assert cut_count("via", 0.05) == 1
    # 1 mA through via at 0.29 / 3.1 mA per cut is 10.69 cuts
    assert cut_count("via", 1.0) == 11


def test_cuts_use_the_limits_given(excerpt):
    # 1 mA through via at 0.25 / 3.1 mA per cut is 12.4 cuts
    assert cut_count("via", 1.0, excerpt) == 13


# Refused inputs

@pytest.mark.parametrize("current", [-0.001, math.nan, math.inf, True, "1"])
@pytest.mark.parametrize("sizer, layer", [(wire_width, "met1"), (cut_count, "via")])
def test_bad_current_is_refused(sizer, layer, current):
    with pytest.raises(ValueError, match="current"):
        sizer(layer, current)


@pytest.mark.parametrize("layer", ["li1", "met5", "via4", "poly", "via", "mcon"])
def test_wire_on_another_layer_is_refused(layer):
    with pytest.raises(ValueError, match="not a routing layer"):
        wire_width(layer, 1.0)


@pytest.mark.parametrize("layer", ["li1", "met5", "via4", "poly", "met1", "mcon"])
def test_cut_on_another_layer_is_refused(layer):
    with pytest.raises(ValueError, match="not a via layer"):
        cut_count(layer, 1.0)
