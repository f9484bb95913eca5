"""Checks that the cell dataclasses run on their fields."""

import math
from dataclasses import fields

from islib import tech


def _value(cell, name):
    return getattr(cell, name)


def _set(cell, name, value):
    object.__setattr__(cell, name, value)


def check_choice(cell, name, choices):
    value = _value(cell, name)
    if not isinstance(value, str) or value not in choices:
        raise ValueError(f"{name}: {value!r} is not one of {', '.join(sorted(choices))}")


def check_int(cell, name, low, high):
    value = _value(cell, name)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name}: {value!r} is not a whole number (limit {low} to {high})")
    if not low <= value <= high:
        raise ValueError(f"{name}: {value} is outside the limit {low} to {high}")


def check_length(cell, name, low, high):
    """A length in um, snapped to the grid and held to [low, high]."""
    value = _value(cell, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a length in um (limit {low} to {high})")
    snapped = tech.snap(value)
    if not low <= snapped <= high:
        raise ValueError(f"{name}: {value} um is outside the limit {low} to {high} um")
    _set(cell, name, snapped)


def describe(cell):
    return ", ".join(f"{field.name}={getattr(cell, field.name)!r}" for field in fields(cell))
