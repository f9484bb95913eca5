"""Field checks for the cell dataclasses. Each raises ValueError with the field, the value and the limit."""

import math

from islib import tech


def check_choice(name, value, choices):
    if not isinstance(value, str) or value not in choices:
        raise ValueError(f"{name}: {value!r} is not one of {', '.join(sorted(choices))}")


def check_int(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name}: {value!r} is not a whole number (limit {low} to {high})")
    if not low <= value <= high:
        raise ValueError(f"{name}: {value} is outside the limit {low} to {high}")


def snapped_length(name, value, low, high):
    """A length in um on the manufacturing grid, refused outside [low, high]."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a length in um (limit {low} to {high})")
    snapped = tech.snap(value)
    if not low <= snapped <= high:
        raise ValueError(f"{name}: {value} um is outside the limit {low} to {high} um")
    return snapped
