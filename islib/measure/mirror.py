"""Ratio error and output resistance of a current mirror over its output window."""

import math
from dataclasses import dataclass

# Output window of each mirror kind in the LNA, in V from OUT to VSS. An NMOS mirror sinks the
# M2 source and feeds PMOS diodes, and a PMOS mirror feeds NMOS diodes and the M2 replica stack,
# whose top is VG2.
WINDOWS = {"nfet_01v8": (0.3, 1.2), "pfet_01v8": (0.4, 1.4)}

# ratio error allowed anywhere in the window, as a fraction of B/A
TOLERANCE = 0.08

# a window end must be a sweep point to within this, in V
END_MATCH = 1e-6


@dataclass(frozen=True)
class RatioSweep:
    voltages: tuple     # V_OUT of each point inside the window
    errors: tuple       # I_OUT / (B/A x I_IN) - 1 at each of them
    worst_error: float
    worst_voltage: float
    r_out: float        # ohm, from a straight-line fit over the window


def measure(points, input_current, ratio, window, rail=0.0):
    """Ratio error at each point of the window, the worst of them and the output resistance.

    points are (V_OUT, I_OUT) in rising V_OUT, with I_OUT positive in the direction that the
    mirror drives (sunk by an NMOS mirror, sourced by a PMOS one). rail is the voltage of the
    mirror's own rail, which sets the sign of r_out.
    """
    points = _checked_points(points)
    input_current = _positive("input current", input_current)
    ratio = _positive("ratio", ratio)
    low, high = _checked_window(window)
    rail = _finite("rail", rail)
    if low < rail < high:
        raise ValueError(f"rail: {rail} V lies inside the window {low} to {high} V")

    _check_ends(points, low, high)
    inside = [(voltage, current) for voltage, current in points
              if low - END_MATCH <= voltage <= high + END_MATCH]
    if len(inside) < 2:
        raise ValueError(f"window: {low} to {high} V holds {len(inside)} point, too few for a fit")
    for voltage, current in inside:
        if current <= 0:
            raise ValueError(f"I_OUT: {current} A at V_OUT = {voltage} V is not in the mirror's "
                             f"direction")

    target = ratio * input_current
    voltages = tuple(voltage for voltage, _ in inside)
    errors = tuple(current / target - 1 for _, current in inside)
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))

    # fit I_OUT over V_OUT, then turn the conductance into a resistance across the device
    mean_voltage = sum(voltages) / len(voltages)
    mean_current = sum(current for _, current in inside) / len(inside)
    spread = sum((voltage - mean_voltage) ** 2 for voltage in voltages)
    slope = sum((voltage - mean_voltage) * (current - mean_current) for voltage, current in inside) / spread
    direction = 1 if rail <= low else -1
    r_out = math.inf if slope == 0 else direction / slope

    return RatioSweep(voltages, errors, errors[worst], voltages[worst], r_out)


def check(name, corner, points, input_current, ratio, window, tolerance, rail=0.0):
    """The measurement, refused with a ValueError if any point of the window is out of tolerance."""
    tolerance = _positive("tolerance", tolerance)
    if tolerance >= 1:
        raise ValueError(f"tolerance: {tolerance} is a fraction and must be under 1")
    sweep = measure(points, input_current, ratio, window, rail)
    outside = sum(abs(error) > tolerance for error in sweep.errors)
    if outside:
        raise ValueError(f"{name} at {corner}: ratio error {sweep.worst_error:+.2%} at "
                         f"V_OUT = {sweep.worst_voltage:.3f} V is outside ±{tolerance:.1%} "
                         f"({outside} of {len(sweep.errors)} points)")
    return sweep


def _finite(what, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: {value} is not finite")
    return value


def _positive(what, value):
    value = _finite(what, value)
    if value <= 0:
        raise ValueError(f"{what}: {value} must be above 0")
    return value


def _checked_points(points):
    if not points:
        raise ValueError("points: the sweep has no points")
    checked = []
    for point in points:
        if not isinstance(point, (tuple, list)) or len(point) != 2:
            raise ValueError(f"points: {point!r} is not a (V_OUT, I_OUT) pair")
        checked.append((_finite("V_OUT", point[0]), _finite("I_OUT", point[1])))
    for (before, _), (after, _) in zip(checked, checked[1:]):
        if after <= before:
            raise ValueError(f"V_OUT: {after} V follows {before} V, where the sweep must rise "
                             f"with no repeats")
    return checked


def _checked_window(window):
    if not isinstance(window, (tuple, list)) or len(window) != 2:
        raise ValueError(f"window: {window!r} is not a (low, high) pair")
    low, high = _finite("window", window[0]), _finite("window", window[1])
    if low >= high:
        raise ValueError(f"window: {low} to {high} V does not rise")
    return low, high


def _check_ends(points, low, high):
    voltages = [voltage for voltage, _ in points]
    for end in (low, high):
        if not any(abs(voltage - end) <= END_MATCH for voltage in voltages):
            raise ValueError(f"window: the sweep from {voltages[0]} to {voltages[-1]} V has no "
                             f"point at {end} V, so it does not cover the window {low} to {high} V")
