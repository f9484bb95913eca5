import math

import pytest

from islib.measure.mirror import TOLERANCE, WINDOWS, check, measure

INPUT = 10e-6
RATIO = 4
WINDOW = (0.3, 1.2)


def sweep(errors, start=0.3, step=0.1):
    """Points from start in steps, each carrying the given ratio error."""
    return [(round(start + index * step, 6), RATIO * INPUT * (1 + error)) for index, error in enumerate(errors)]


def flat(count=10, start=0.3):
    return sweep([0.0] * count, start)


def judged(points, window=WINDOW, tolerance=TOLERANCE, rail=0.0):
    return check("mirror_n", "ss_hot", points, INPUT, RATIO, window, tolerance, rail)


# tolerance

@pytest.mark.parametrize("error", [0.0801, -0.0801])
def test_one_point_just_past_the_tolerance_fails(error):
    errors = [0.0] * 10
    errors[4] = error
    with pytest.raises(ValueError) as refused:
        judged(sweep(errors))
    message = str(refused.value)
    assert "mirror_n at ss_hot" in message
    assert "V_OUT = 0.700 V" in message
    assert f"{error:+.2%}" in message
    assert "1 of 10 points" in message


@pytest.mark.parametrize("error", [0.0799, -0.0799])
def test_one_point_just_inside_the_tolerance_passes(error):
    errors = [0.0] * 10
    errors[4] = error
    result = judged(sweep(errors))
    assert result.worst_error == pytest.approx(error)
    assert result.worst_voltage == pytest.approx(0.7)


def test_points_outside_the_window_are_not_judged():
    errors = [0.5, 0.3] + [0.0] * 10 + [-0.4]
    result = judged(sweep(errors, start=0.1))
    assert result.voltages[0] == pytest.approx(0.3)
    assert result.voltages[-1] == pytest.approx(1.2)
    assert result.worst_error == 0.0


# worst point

@pytest.mark.parametrize("errors, voltage", [
    ([-0.05, -0.02, 0.0, 0.01, 0.01, 0.02, 0.02, 0.03, 0.03, 0.03], 0.3),
    ([-0.03, -0.02, 0.0, 0.01, 0.01, 0.02, 0.02, 0.03, 0.04, 0.05], 1.2),
])
def test_worst_point_is_the_largest_error_at_either_end(errors, voltage):
    result = measure(sweep(errors), INPUT, RATIO, WINDOW)
    assert result.worst_voltage == pytest.approx(voltage)
    assert abs(result.worst_error) == pytest.approx(0.05)
    assert result.errors == pytest.approx(errors)


@pytest.mark.parametrize("errors, named", [
    ([-0.09] + [0.0] * 8 + [0.10], "+10.00% at V_OUT = 1.200 V"),
    ([-0.10] + [0.0] * 8 + [0.09], "-10.00% at V_OUT = 0.300 V"),
])
def test_refusal_names_the_worst_point(errors, named):
    with pytest.raises(ValueError, match="2 of 10 points") as refused:
        judged(sweep(errors))
    assert named in str(refused.value)


# output resistance

def test_output_resistance_of_a_sinking_line():
    points = [(voltage, 38e-6 + (voltage - 0.3) / 250e3) for voltage, _ in flat()]
    assert measure(points, INPUT, RATIO, WINDOW).r_out == pytest.approx(250e3, rel=1e-9)


def test_output_resistance_of_a_sourcing_line_to_the_upper_rail():
    points = [(voltage, 20e-6 - (voltage - 0.4) / 1.5e6) for voltage, _ in flat(11, start=0.4)]
    result = measure(points, INPUT, 2, (0.4, 1.4), rail=1.8)
    assert result.r_out == pytest.approx(1.5e6, rel=1e-9)


def test_output_resistance_fits_the_window_only():
    points = [(voltage, 38e-6 + (voltage - 0.3) / 250e3) for voltage, _ in flat()]
    points = [(0.1, 1e-6), (0.2, 20e-6)] + points + [(1.3, 80e-6)]
    assert measure(points, INPUT, RATIO, WINDOW).r_out == pytest.approx(250e3, rel=1e-9)


def test_flat_output_has_infinite_resistance():
    assert measure(flat(), INPUT, RATIO, WINDOW).r_out == math.inf


def test_windows_and_tolerance():
    assert WINDOWS == {"nfet_01v8": (0.3, 1.2), "pfet_01v8": (0.4, 1.4)}
    assert TOLERANCE == 0.08


# garbled or missing input

def replaced(index, point):
    points = flat()
    points[index] = point
    return points


@pytest.mark.parametrize("points, words", [
    ([], "no points"),
    (None, "no points"),
    (replaced(3, (0.6, math.nan)), "I_OUT: nan"),
    (replaced(3, (math.nan, 40e-6)), "V_OUT: nan"),
    (replaced(3, (0.6, math.inf)), "I_OUT: inf"),
    ([(0.1, math.nan)] + flat(), "I_OUT: nan"),
    (replaced(3, (0.6, "40u")), "not a number"),
    (replaced(3, (0.6,)), "not a (V_OUT, I_OUT) pair"),
    (replaced(3, 0.6), "not a (V_OUT, I_OUT) pair"),
    (replaced(3, (0.45, 40e-6)), "follows 0.5 V"),
    (replaced(3, (0.5, 40e-6)), "follows 0.5 V"),
    (flat()[::-1], "follows 1.2 V"),
    (flat(9, start=0.4), "no point at 0.3 V"),
    (flat(9), "no point at 1.2 V"),
    (sweep([0.0] * 11, start=0.25), "no point at 0.3 V"),
    (replaced(3, (0.6, -40e-6)), "not in the mirror's direction"),
    ([(voltage, -current) for voltage, current in flat()], "not in the mirror's direction"),
    (replaced(3, (0.6, 0.0)), "not in the mirror's direction"),
])
def test_garbled_points_are_refused(points, words):
    with pytest.raises(ValueError, match=words.replace("(", r"\(").replace(")", r"\)")):
        judged(points)


@pytest.mark.parametrize("change, words", [
    ({"input_current": 0}, "input current: 0.0 must be above 0"),
    ({"input_current": -10e-6}, "input current"),
    ({"input_current": math.nan}, "input current: nan"),
    ({"input_current": None}, "input current: None is not a number"),
    ({"ratio": 0}, "ratio: 0.0 must be above 0"),
    ({"ratio": math.inf}, "ratio: inf"),
    ({"window": (1.2, 0.3)}, "does not rise"),
    ({"window": (0.3,)}, "not a \\(low, high\\) pair"),
    ({"window": None}, "not a \\(low, high\\) pair"),
    ({"window": 0.3}, "not a \\(low, high\\) pair"),
    ({"window": (0.3, math.nan)}, "window: nan"),
    ({"rail": 0.7}, "rail: 0.7 V lies inside"),
    ({"tolerance": 0}, "tolerance: 0.0 must be above 0"),
    ({"tolerance": 8}, "tolerance: 8.0 is a fraction"),
    ({"tolerance": math.nan}, "tolerance: nan"),
])
def test_garbled_settings_are_refused(change, words):
    settings = {"input_current": INPUT, "ratio": RATIO, "window": WINDOW, "tolerance": TOLERANCE, "rail": 0.0}
    settings.update(change)
    with pytest.raises(ValueError, match=words):
        check("mirror_n", "tt", flat(), **settings)


def test_too_few_points_inside_for_a_fit():
    with pytest.raises(ValueError, match="holds 1 point"):
        measure([(0.3, 40e-6), (0.5, 40e-6)], INPUT, RATIO, (0.3, 0.3000005))
