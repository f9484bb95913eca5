"""IIP3 of the LNA from the two-tone bench's records at two input levels."""

import cmath
import math
import sys

from islib.measure.ac import check_header, folder, numbers, read_lines

TONES = (490e6, 510e6)                  # Hz
PRODUCTS = (470e6, 530e6)               # 2 f1 - f2 and 2 f2 - f1, each beside its own tone
STEP = 10e-12                           # s, the grid that the record is resampled to
SOURCE_RESISTANCE = 50.0
SLOPE = (2.7, 3.3)                      # dB/dB, the IM3 slope that a weakly cubic LNA must show
LEVEL_MATCH_DB = 0.1                    # the two tones of one record must agree this well

# A record must hold a whole number of cycles of every tone and product within this much of
# a cycle, or the rectangular window leaks and the IM3 reads wrong.
CYCLE_MATCH = 1e-3

FILES = ("tone_30.txt", "tone_25.txt")
COLUMNS = ("time", "v(e)", "v(rfout)")


# Readers

def read_record(path):
    """Times and the v(e) and v(rfout) columns of a wrdata file of a transient."""
    lines = read_lines(path)
    check_header(path, lines, COLUMNS)

    times, emf, output = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        row = numbers(path, number, line.split(), len(COLUMNS))
        if times and row[0] <= times[-1]:
            raise ValueError(f"{path} line {number}: time {row[0]:g} s follows {times[-1]:g} s")
        times.append(row[0])
        emf.append(row[1])
        output.append(row[2])
    if len(times) < 2:
        raise ValueError(f"{path}: too few points ({len(times)})")
    return times, emf, output


# Spectrum

def window(times, step=STEP):
    """(start, count) of the uniform grid that ends one step before the record's last time and
    spans the record to the nearest step. ngspice saves its first point a little after the
    start that the transient asks for, so the grid may begin up to one step before it."""
    span = times[-1] - times[0]
    count = round(span / step)
    if count < 2:
        raise ValueError(f"a record of {span:g} s holds fewer than two steps of {step:g} s")
    start = times[-1] - count * step
    if abs(start - times[0]) >= step:
        raise ValueError(f"a record of {span:g} s is not a whole number of {step:g} s steps")
    return start, count


def resample(times, values, step=STEP):
    """The record on the grid of window(), by linear interpolation (and extrapolation from the
    first interval for a grid point before the first time)."""
    start, count = window(times, step)
    grid, index = [], 0
    for point in range(count):
        time = start + point * step
        while index + 2 < len(times) and times[index + 1] < time:
            index += 1
        left, right = times[index], times[index + 1]
        share = (time - left) / (right - left)
        grid.append(values[index] + share * (values[index + 1] - values[index]))
    return grid


def check_whole_cycles(span, frequencies):
    """Refuse a window that does not hold a whole number of cycles of every frequency."""
    for frequency in frequencies:
        cycles = span * frequency
        if abs(cycles - round(cycles)) > CYCLE_MATCH:
            raise ValueError(f"the record of {span * 1e9:.6g} ns holds {cycles:.4f} cycles of "
                             f"{frequency / 1e6:g} MHz, not a whole number")


def amplitude(samples, frequency, step=STEP):
    """Peak amplitude at one frequency by a rectangular-window Fourier sum."""
    count = len(samples)
    total = sum(value * cmath.exp(-2j * math.pi * frequency * index * step) for index, value in enumerate(samples))
    return 2 * abs(total) / count


def db(value):
    if value <= 0:
        raise ValueError(f"an amplitude of {value:g} has no level in dB")
    return 20 * math.log10(value)


def available_dbm(peak):
    """Available power of an EMF of this peak behind 50 ohm, in dBm."""
    return 10 * math.log10(peak ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


# Figures

def levels(times, emf, output):
    """Per-tone input power in dBm and the output amplitudes at each tone and product."""
    check_whole_cycles(window(times)[1] * STEP, TONES + PRODUCTS)
    source, out = resample(times, emf), resample(times, output)
    powers = [available_dbm(amplitude(source, tone)) for tone in TONES]
    if abs(powers[0] - powers[1]) > LEVEL_MATCH_DB:
        raise ValueError(f"the tones are at {powers[0]:.3f} and {powers[1]:.3f} dBm, not equal")
    return (sum(powers) / 2, [amplitude(out, tone) for tone in TONES],
            [amplitude(out, product) for product in PRODUCTS])


def intercepts(power, fundamentals, products):
    """IIP3 in dBm from each IM3 product and the tone beside it: P_in + (P_fund - P_IM3)/2."""
    return [power + (db(fundamental) - db(product)) / 2 for fundamental, product in zip(fundamentals, products)]


def slopes(low, high):
    """IM3 slope of each product in dB/dB between two levels, each (power, fundamentals, products)."""
    rise = high[0] - low[0]
    if rise <= 0:
        raise ValueError(f"the second level ({high[0]:.3f} dBm) is not above the first ({low[0]:.3f} dBm)")
    return [(db(upper) - db(lower)) / rise for lower, upper in zip(low[2], high[2])]


def iip3(low, high):
    """(iip3_dbm, im3_slope): the lesser intercept at the lower level, and the slope furthest
    from 3, which must lie within SLOPE or the IM3 is not third-order."""
    found = slopes(low, high)
    worst = max(found, key=lambda slope: abs(slope - 3))
    if not SLOPE[0] <= worst <= SLOPE[1]:
        raise ValueError(f"IM3 slope {worst:.3f} dB/dB lies outside {SLOPE[0]} to {SLOPE[1]}, so the "
                         f"intercept would not be a third-order one")
    return min(intercepts(*low)), worst


def main():
    try:
        low, high = (levels(*read_record(folder() / name)) for name in FILES)
        intercept, slope = iip3(low, high)
        upper = min(intercepts(*high))
    except ValueError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1

    print(f"iip3_dbm = {intercept:.6g}")
    print(f"im3_slope = {slope:.6g}")
    print(f"iip3_at_25_dbm = {upper:.6g}")
    print(f"pin_dbm = {low[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
