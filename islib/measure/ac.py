"""Gain, bandwidth and input match of the LNA from the ac bench's sweep."""

import math
import os
import sys
from pathlib import Path

GAIN_BAND = (0.2e9, 1e9)        # Hz, for the least gain and the in-band peak
S11_BAND = (0.1e9, 1.5e9)       # Hz
DROP_DB = 3.0

# A band edge closer than this fraction to a sweep point is that point. wrdata rounds the
# frequency, so a point of an ngspice lin sweep can miss its nominal value in the last digit.
END_MATCH = 1e-6

# readers refuse fewer points than this, or a step coarser than 20 points per decade
MIN_POINTS = 2
MAX_STEP = 10 ** (1 / 20)

FILE = "ac.txt"
COLUMNS = ("frequency", "v(e)", "v(e)", "v(rfin)", "v(rfin)", "v(rfout)", "v(rfout)")


# Readers

def read_lines(path):
    """The lines of a bench's output file; a missing or unreadable file is refused."""
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None


def check_header(path, lines, columns):
    """Refuse a file whose first line is not the expected wrdata header."""
    if not lines or tuple(lines[0].split()) != tuple(columns):
        found = lines[0].split() if lines else "nothing"
        raise ValueError(f"{path}: the header reads {found}, where {list(columns)} is expected")


def numbers(path, number, words, count):
    """One row of `count` finite numbers, or ValueError naming the line."""
    if len(words) != count:
        raise ValueError(f"{path} line {number}: {len(words)} columns, where {count} are expected")
    row = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path} line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {word} is not finite")
        row.append(value)
    return row


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames, frequency first."""
    path = Path(path)
    lines = read_lines(path)
    check_header(path, lines, columns)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        row = numbers(path, number, line.split(), len(columns))
        if rows:
            before = rows[-1][0]
            if row[0] <= before:
                raise ValueError(f"{path} line {number}: frequency {row[0]:g} Hz follows "
                                 f"{before:g} Hz, where the sweep must rise")
            if row[0] / before > MAX_STEP * (1 + END_MATCH):
                raise ValueError(f"{path} line {number}: the step from {before:g} to {row[0]:g} Hz "
                                 f"is coarser than 20 points per decade")
        elif row[0] <= 0:
            raise ValueError(f"{path} line {number}: frequency {row[0]:g} Hz is not above 0")
        rows.append(row)

    if len(rows) < MIN_POINTS:
        raise ValueError(f"{path}: too few points ({len(rows)}, at least {MIN_POINTS})")
    return rows


def read_ac(path):
    """Frequencies and the complex v(e), v(rfin) and v(rfout) of the ac bench."""
    rows = read_table(path, COLUMNS)
    frequencies = [row[0] for row in rows]
    emf, rfin, rfout = ([complex(row[column], row[column + 1]) for row in rows]
                        for column in (1, 3, 5))
    return frequencies, emf, rfin, rfout


def ratios(frequencies, numerator, denominator, what):
    """numerator / denominator at each frequency, refused where the denominator is 0."""
    for frequency, value in zip(frequencies, denominator):
        if value == 0:
            raise ValueError(f"{what}: the source EMF is 0 at {frequency / 1e9:.6g} GHz")
    return [top / bottom for top, bottom in zip(numerator, denominator)]


# Band values

def band(frequencies, values, edges, what):
    """(frequency, value) at each band edge and at every sweep point between them.

    Between sweep points a value is taken linear in log f, on the complex ratio for ac (so a
    deep S11 null is not flattened in dB) and on the power density for noise.
    """
    frequencies, values = _checked_sweep(frequencies, values, what)
    low, high = edges
    if frequencies[0] > low * (1 + END_MATCH) or frequencies[-1] < high * (1 - END_MATCH):
        raise ValueError(f"{what}: the sweep from {frequencies[0] / 1e9:.6g} to "
                         f"{frequencies[-1] / 1e9:.6g} GHz does not cover the band "
                         f"{low / 1e9:g} to {high / 1e9:g} GHz")

    inside = [(frequency, value) for frequency, value in zip(frequencies, values)
              if low * (1 + END_MATCH) < frequency < high * (1 - END_MATCH)]
    return ([(low, interpolated(frequencies, values, low))] + inside
            + [(high, interpolated(frequencies, values, high))])


def interpolated(frequencies, values, frequency):
    """The value at a frequency inside the sweep, linear in log f between its neighbours."""
    for index, point in enumerate(frequencies):
        if abs(point - frequency) <= END_MATCH * frequency:
            return values[index]
    for index in range(len(frequencies) - 1):
        below, above = frequencies[index], frequencies[index + 1]
        if below < frequency < above:
            share = math.log(frequency / below) / math.log(above / below)
            return values[index] + share * (values[index + 1] - values[index])
    raise ValueError(f"frequency: {frequency / 1e9:.6g} GHz is outside the sweep")


def decibels(ratio, what, frequency):
    magnitude = abs(ratio)
    if magnitude == 0:
        raise ValueError(f"{what}: the ratio is 0 at {frequency / 1e9:.6g} GHz, which has no dB value")
    return 20 * math.log10(magnitude)


# Figures

def gain_min_db(frequencies, gains):
    """Least of 20 log|v(rfout)/e| over the gain band, in dB, and its frequency in Hz."""
    points = band(frequencies, gains, GAIN_BAND, "gain")
    return min(((decibels(gain, "gain", frequency), frequency) for frequency, gain in points),
               key=lambda pick: pick[0])


def gain_peak_db(frequencies, gains):
    """Greatest gain over the gain band, in dB, and its frequency in Hz."""
    points = band(frequencies, gains, GAIN_BAND, "gain")
    return max(((decibels(gain, "gain", frequency), frequency) for frequency, gain in points),
               key=lambda pick: pick[0])


def bandwidth_ghz(frequencies, gains):
    """First frequency above the in-band peak where the gain is DROP_DB under the peak, in GHz."""
    frequencies, gains = list(frequencies), list(gains)
    peak, peak_frequency = gain_peak_db(frequencies, gains)
    target = 10 ** ((peak - DROP_DB) / 20)

    previous = (peak_frequency, interpolated(frequencies, gains, peak_frequency))
    for frequency, gain in zip(frequencies, gains):
        if frequency <= peak_frequency * (1 + END_MATCH):
            continue
        if abs(gain) <= target:
            return _crossing(previous, (frequency, gain), target) / 1e9
        previous = (frequency, gain)
    raise ValueError(f"bandwidth: the gain never falls {DROP_DB:g} dB under its peak of "
                     f"{peak:.3f} dB at {peak_frequency / 1e9:.6g} GHz before the sweep ends at "
                     f"{frequencies[-1] / 1e9:.6g} GHz")


def s11_max_db(frequencies, inputs):
    """Greatest of 20 log|2 v(rfin)/e - 1| over the S11 band, in dB, and its frequency in Hz.

    inputs are v(rfin)/e at each frequency.
    """
    points = band(frequencies, inputs, S11_BAND, "S11")
    return max(((decibels(2 * value - 1, "S11", frequency), frequency) for frequency, value in points),
               key=lambda pick: pick[0])


def _crossing(above, below, target):
    """Frequency between two points where |ratio| meets target, on the chord linear in log f."""
    (low, start), (high, end) = above, below
    step = end - start
    a = abs(step) ** 2
    b = 2 * (start * step.conjugate()).real
    c = abs(start) ** 2 - target ** 2
    # |start + t step|^2 falls through target^2 once on 0 < t <= 1, at the smaller root
    share = 2 * c / (-b + math.sqrt(max(b * b - 4 * a * c, 0.0)))
    return low * (high / low) ** share


def _checked_sweep(frequencies, values, what):
    frequencies, values = list(frequencies), list(values)
    if len(frequencies) != len(values):
        raise ValueError(f"{what}: {len(frequencies)} frequencies for {len(values)} values")
    if len(frequencies) < MIN_POINTS:
        raise ValueError(f"{what}: too few points ({len(frequencies)}, at least {MIN_POINTS})")
    for frequency, value in zip(frequencies, values):
        if not (math.isfinite(frequency) and math.isfinite(abs(value))):
            raise ValueError(f"{what}: {value} at {frequency} Hz is not finite")
    if frequencies[0] <= 0:
        raise ValueError(f"{what}: frequency {frequencies[0]:g} Hz is not above 0")
    for before, after in zip(frequencies, frequencies[1:]):
        if after <= before:
            raise ValueError(f"{what}: frequency {after:g} Hz follows {before:g} Hz, where the "
                             f"sweep must rise")
    return frequencies, values


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise ValueError("SIGNOFF_DIR is not set") from None


def main():
    try:
        frequencies, emf, rfin, rfout = read_ac(folder() / FILE)
        gains = ratios(frequencies, rfout, emf, "gain")
        inputs = ratios(frequencies, rfin, emf, "S11")
        gain, gain_frequency = gain_min_db(frequencies, gains)
        bandwidth = bandwidth_ghz(frequencies, gains)
        s11, s11_frequency = s11_max_db(frequencies, inputs)
    except ValueError as error:
        print(f"ac: {error}", file=sys.stderr)
        return 1

    print(f"gain_min_db = {gain:.6g}")
    print(f"gain_min_at_ghz = {gain_frequency / 1e9:.6g}")
    print(f"bw_ghz = {bandwidth:.6g}")
    print(f"s11_max_db = {s11:.6g}")
    print(f"s11_max_at_ghz = {s11_frequency / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
