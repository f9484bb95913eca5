"""Cancellation residue of M1's drain current at RFOUT, from the null bench's IB2 sweep."""

import math
import sys
from pathlib import Path

from islib.measure.ac import END_MATCH, band, decibels, folder, interpolated, numbers, read_lines
from islib.measure.ac import MAX_STEP as MAX_FREQUENCY_STEP

NOMINAL_IB2 = 25e-6             # A, the bench's Ib2
SPAN = 4.0                      # the sweep reaches NOMINAL_IB2 / SPAN and NOMINAL_IB2 * SPAN
MAX_IB2_STEP = 2 ** (1 / 4)     # at least 4 points per octave
MIN_SWEEP = 3
RESIDUE_BAND = (0.2e9, 1e9)     # Hz
NULL_FREQUENCY = 0.5e9          # Hz

FILE = "null.txt"
COLUMNS = ("frequency", "ib2_dc", "g_x1", "g_x1", "g_out", "g_out", "h_x1", "h_x1", "h_out", "h_out")


class Point:
    """One IB2 step: the responses at X1 and RFOUT to the source EMF (g) and to the injection (h)."""

    def __init__(self, ib2, frequencies, g_x1, g_out, h_x1, h_out):
        self.ib2 = ib2
        self.frequencies = frequencies
        self.g_x1, self.g_out, self.h_x1, self.h_out = g_x1, g_out, h_x1, h_out

    def residues(self):
        return residues(self.frequencies, self.g_x1, self.g_out, self.h_x1, self.h_out,
                        f"IB2 {self.ib2 * 1e6:.6g} uA")


# Reader

def read_null(path):
    """The bench's points, one block of null.txt each, in the order written.

    Each block starts with its own header line, because the deck appends one wrdata table
    for each IB2 step.
    """
    path = Path(path)
    lines = read_lines(path)
    if not lines:
        raise ValueError(f"{path}: the file is empty")

    blocks = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words and words[0] == "frequency":
            if tuple(words) != COLUMNS:
                raise ValueError(f"{path} line {number}: the header reads {words}, where "
                                 f"{list(COLUMNS)} is expected")
            blocks.append((number, []))
            continue
        if not blocks:
            raise ValueError(f"{path} line {number}: a row before the first header")
        blocks[-1][1].append((number, numbers(path, number, words, len(COLUMNS))))

    points = [_point(path, start, rows) for start, rows in blocks]
    first = points[0].frequencies
    for (start, _), point in zip(blocks, points):
        if point.frequencies != first:
            raise ValueError(f"{path} line {start}: the block's frequencies differ from the "
                             f"first block's")
    return points


def _point(path, start, rows):
    if len(rows) < 2:
        raise ValueError(f"{path} line {start}: the block has too few rows ({len(rows)}, at "
                         f"least 2)")

    ib2 = rows[0][1][1]
    if ib2 <= 0:
        raise ValueError(f"{path} line {rows[0][0]}: IB2 {ib2:g} A is not above 0")
    previous = None
    for number, row in rows:
        if row[1] != ib2:
            raise ValueError(f"{path} line {number}: IB2 {row[1]:.9g} A in a block of {ib2:.9g} A")
        if previous is None:
            if row[0] <= 0:
                raise ValueError(f"{path} line {number}: frequency {row[0]:g} Hz is not above 0")
        elif row[0] <= previous:
            raise ValueError(f"{path} line {number}: frequency {row[0]:g} Hz follows "
                             f"{previous:g} Hz, where the sweep must rise")
        elif row[0] / previous > MAX_FREQUENCY_STEP * (1 + END_MATCH):
            raise ValueError(f"{path} line {number}: the step from {previous:g} to {row[0]:g} Hz "
                             f"is coarser than 20 points per decade")
        previous = row[0]

    columns = list(zip(*(row for _, row in rows)))
    frequencies = list(columns[0])
    g_x1, g_out, h_x1, h_out = ([complex(real, imaginary) for real, imaginary
                                 in zip(columns[index], columns[index + 1])]
                                for index in (2, 4, 6, 8))
    return Point(ib2, frequencies, g_x1, g_out, h_x1, h_out)


# Residue

def residues(frequencies, g_x1, g_out, h_x1, h_out, what):
    """|H_out/G_out| / |H_x1/G_x1| at each frequency.

    1 when the injected current reaches RFOUT only as the signal at X1 does, 0 when it cancels.
    """
    found = []
    for frequency, signal_x1, signal_out, injected_x1, injected_out in zip(
            frequencies, g_x1, g_out, h_x1, h_out):
        for value, name in ((signal_x1, "G_x1"), (signal_out, "G_out"), (injected_x1, "H_x1")):
            if not math.isfinite(abs(value)):
                raise ValueError(f"{what}: {name} is {value} at {frequency / 1e9:.6g} GHz, "
                                 f"which is not finite")
            if value == 0:
                raise ValueError(f"{what}: {name} is 0 at {frequency / 1e9:.6g} GHz")
        if not math.isfinite(abs(injected_out)):
            raise ValueError(f"{what}: H_out is {injected_out} at {frequency / 1e9:.6g} GHz, "
                             f"which is not finite")
        found.append(abs(injected_out * signal_x1) / abs(injected_x1 * signal_out))
    return found


def residue_max_db(frequencies, values):
    """Greatest residue over the band, in dB, and its frequency in Hz."""
    points = band(frequencies, values, RESIDUE_BAND, "residue")
    return max(((decibels(value, "residue", frequency), frequency) for frequency, value in points),
               key=lambda pick: pick[0])


def residue_at(frequencies, values, frequency):
    """The residue at one frequency, linear in log f between sweep points."""
    if not frequencies[0] * (1 - END_MATCH) <= frequency <= frequencies[-1] * (1 + END_MATCH):
        raise ValueError(f"residue: {frequency / 1e9:.6g} GHz is outside the sweep from "
                         f"{frequencies[0] / 1e9:.6g} to {frequencies[-1] / 1e9:.6g} GHz")
    return interpolated(frequencies, values, frequency)


# IB2 sweep

def check_sweep(currents):
    """Refuse a sweep that does not rise, is too coarse or short, or leaves out nominal IB2."""
    currents = list(currents)
    if len(currents) < MIN_SWEEP:
        raise ValueError(f"sweep: {len(currents)} IB2 points, at least {MIN_SWEEP} are needed")
    for current in currents:
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"sweep: IB2 {current:g} A is not a positive number")
    for before, after in zip(currents, currents[1:]):
        if after <= before:
            raise ValueError(f"sweep: IB2 {after * 1e6:.6g} uA follows {before * 1e6:.6g} uA, "
                             f"where the sweep must rise")
    for before, after in zip(currents, currents[1:]):
        if after / before > MAX_IB2_STEP * (1 + END_MATCH):
            raise ValueError(f"sweep: the step from {before * 1e6:.6g} to {after * 1e6:.6g} uA "
                             f"is coarser than 4 points per octave")

    low, high = NOMINAL_IB2 / SPAN, NOMINAL_IB2 * SPAN
    if currents[0] > low * (1 + END_MATCH) or currents[-1] < high * (1 - END_MATCH):
        raise ValueError(f"sweep: IB2 from {currents[0] * 1e6:.6g} to {currents[-1] * 1e6:.6g} uA "
                         f"does not reach {low * 1e6:g} and {high * 1e6:g} uA")
    return nominal_index(currents)


def nominal_index(currents):
    for index, current in enumerate(currents):
        if abs(current - NOMINAL_IB2) <= END_MATCH * NOMINAL_IB2:
            return index
    raise ValueError(f"sweep: no point at the nominal IB2 of {NOMINAL_IB2 * 1e6:g} uA")


def deepest_null(currents, values):
    """(IB2, residue, inside) at the least residue over the sweep.

    inside is 1 for a null between the ends of the sweep and 0 for one on either end, where
    the sweep cannot tell whether the null lies beyond it.
    """
    currents, values = list(currents), list(values)
    if len(currents) != len(values):
        raise ValueError(f"null: {len(currents)} IB2 points for {len(values)} residues")
    if len(currents) < MIN_SWEEP:
        raise ValueError(f"null: {len(currents)} IB2 points, at least {MIN_SWEEP} are needed")
    for current, value in zip(currents, values):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"null: residue {value} at IB2 {current * 1e6:.6g} uA is not a "
                             f"finite number at or above 0")

    least = min(values)
    picks = [index for index, value in enumerate(values) if value == least]
    if len(picks) > 1:
        tied = ", ".join(f"{currents[index] * 1e6:.6g}" for index in picks)
        raise ValueError(f"null: the least residue {least:.6g} is shared by IB2 {tied} uA, so the "
                         f"deepest null is undecided")
    index = picks[0]
    inside = 0 if index in (0, len(currents) - 1) else 1
    return currents[index], least, inside


# Figures

def figures(points):
    """Every figure of the bench from its points, in print order."""
    currents = [point.ib2 for point in points]
    nominal = points[check_sweep(currents)]

    nominal_residues = nominal.residues()
    worst, worst_frequency = residue_max_db(nominal.frequencies, nominal_residues)
    at_null_frequency = residue_at(nominal.frequencies, nominal_residues, NULL_FREQUENCY)

    sweep = [residue_at(point.frequencies, point.residues(), NULL_FREQUENCY) for point in points]
    ib2, depth, inside = deepest_null(currents, sweep)

    return [
        ("residue_db", worst),
        ("residue_at_ghz", worst_frequency / 1e9),
        ("residue_500mhz_db", decibels(at_null_frequency, "residue", NULL_FREQUENCY)),
        ("null_ib2_ua", ib2 * 1e6),
        ("null_residue_db", decibels(depth, "null", NULL_FREQUENCY)),
        ("null_inside", inside),
    ]


def main():
    try:
        found = figures(read_null(folder() / FILE))
    except ValueError as error:
        print(f"null: {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value}" if name == "null_inside" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
