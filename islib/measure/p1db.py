"""Input 1 dB compression point of the LNA from the compression bench's bisection table."""

import sys
from pathlib import Path

from islib.measure.ac import check_header, folder, numbers, read_lines

DROP_DB = 1.0
RESOLUTION_DB = 0.25

# A step may read this much above the small-signal gain. More than that is gain expansion, where
# the fall from the small-signal gain no longer measures compression, so the figure is refused.
EXPANSION_DB = 0.1

# The reference must sit this far under the figure. A cubic 15 dB under its 1 dB point is down
# 0.03 dB, which moves the figure by about 0.12 dB, half the resolution.
REFERENCE_MARGIN_DB = 15.0

# The deck writes the available power it set and the one it measured from the EMF. The figure
# uses the first. The second reads about 0.001 dB low, the loss of linearize's interpolation.
SOURCE_MATCH_DB = 0.01

# The deck prints six significant digits, so a whole number of cycles reads as one to 1e-4.
CYCLE_MATCH = 1e-4

FILE = "p1db.txt"
COLUMNS = ("step", "set_dbm", "source_dbm", "gain_db", "cycles")


# Reader

def read_steps(path):
    """(available power in dBm, gain in dB) of each step, the small-signal reference first."""
    path = Path(path)
    lines = read_lines(path)
    check_header(path, lines, COLUMNS)

    points = []
    for number, line in enumerate(lines[1:], start=2):
        step, set_dbm, source_dbm, gain_db, cycles = numbers(path, number, line.split(), len(COLUMNS))

        if step != len(points):
            raise ValueError(f"{path} line {number}: step {step:g} where step {len(points)} "
                             f"is expected")
        if abs(cycles - round(cycles)) > CYCLE_MATCH or round(cycles) < 1:
            raise ValueError(f"{path} line {number}: the window holds {cycles:g} cycles of the "
                             f"tone, where a whole number is needed")
        if abs(source_dbm - set_dbm) > SOURCE_MATCH_DB:
            raise ValueError(f"{path} line {number}: the source reads {source_dbm:g} dBm, where "
                             f"{set_dbm:g} dBm was set")
        points.append((set_dbm, gain_db))

    if len(points) < 2:
        raise ValueError(f"{path}: {len(points)} steps, where the reference and at least one "
                         f"more are needed")
    return points


# Figure

def compression_point(reference, points):
    """Input power in dBm where the gain is DROP_DB under the reference's, and its bracket.

    reference and points are (available power in dBm, gain in dB). The bracket is the greatest
    power still short of the drop and the least power at or past it, which must lie within
    RESOLUTION_DB of each other. Between them the drop in dB is taken linear in dBm.
    """
    reference_dbm, reference_db = reference
    points = list(points)
    if not points:
        raise ValueError("no steps beyond the reference")

    for power, gain in points:
        if power <= reference_dbm:
            raise ValueError(f"the step at {power:g} dBm is not above the small-signal "
                             f"reference at {reference_dbm:g} dBm")
        if gain - reference_db > EXPANSION_DB:
            raise ValueError(f"the gain at {power:g} dBm is {gain - reference_db:.3f} dB "
                             f"above its small-signal value of {reference_db:.4f} dB, more than "
                             f"the {EXPANSION_DB:g} dB allowed, so the gain expands and a fall "
                             f"of {DROP_DB:g} dB is no compression point")

    short = [(power, reference_db - gain) for power, gain in points
             if reference_db - gain < DROP_DB]
    past = [(power, reference_db - gain) for power, gain in points
            if reference_db - gain >= DROP_DB]
    highest = max(power for power, _ in points)
    if not past:
        raise ValueError(f"the gain never falls {DROP_DB:g} dB under its small-signal "
                         f"value up to {highest:g} dBm, the highest step, so the 1 dB point "
                         f"lies above the search")

    low = max(short + [(reference_dbm, 0.0)], key=lambda point: point[0])
    high = min(past, key=lambda point: point[0])
    if high[0] <= low[0]:
        raise ValueError(f"the gain is {high[1]:.3f} dB down at {high[0]:g} dBm but only "
                         f"{low[1]:.3f} dB at {low[0]:g} dBm, so it does not fall steadily")
    if high[0] - low[0] > RESOLUTION_DB * (1 + 1e-6):
        if not short:
            raise ValueError(f"the gain is already {high[1]:.3f} dB down at {high[0]:g} "
                             f"dBm, the lowest step, so the 1 dB point lies under the search")
        raise ValueError(f"the 1 dB point lies between {low[0]:g} and {high[0]:g} dBm, "
                         f"wider than the {RESOLUTION_DB:g} dB needed")
    if high[0] - reference_dbm < REFERENCE_MARGIN_DB:
        raise ValueError(f"the small-signal reference at {reference_dbm:g} dBm is less "
                         f"than {REFERENCE_MARGIN_DB:g} dB under the 1 dB point near "
                         f"{high[0]:g} dBm")

    share = (DROP_DB - low[1]) / (high[1] - low[1])
    return low[0] + share * (high[0] - low[0]), low[0], high[0]


def main():
    try:
        points = read_steps(folder() / FILE)
        figure, _, _ = compression_point(points[0], points[1:])
    except ValueError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1

    print(f"ip1db_dbm = {figure:.6g}")
    print(f"gain_ss_db = {points[0][1]:.6g}")
    print(f"steps = {len(points) - 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
