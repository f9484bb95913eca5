"""Placement of matched devices as rows of labels: A and B for the two devices, D for a dummy."""

from fractions import Fraction

from islib.params import check_choice, check_int

PATTERNS = ("interdigitated", "common_centroid")
MAX_UNITS = 64


def _check_ratio(ratio):
    if not isinstance(ratio, tuple) or len(ratio) != 2:
        raise ValueError(f"ratio: {ratio!r} is not a pair of unit counts such as (1, 4)")
    for count in ratio:
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"ratio: {ratio!r} holds {count!r}, not a whole number (limit 1 to {MAX_UNITS})")
        if not 1 <= count <= MAX_UNITS:
            raise ValueError(f"ratio: {ratio!r} holds {count}, outside the limit 1 to {MAX_UNITS}")


def spread(slots, count):
    """Indices of `count` of `slots` places, as evenly spread as whole places allow."""
    return [((2 * index + 1) * slots) // (2 * count) for index in range(count)]


def mirrorable(a, b):
    """True where an interdigitated row of a and b units can be mirror-symmetric.

    The majority then splits into palindromic runs, which needs unequal counts, not both odd.
    """
    return a != b and not (a % 2 and b % 2)


def _interdigitated(a, b):
    minority, majority = ("A", "B") if a <= b else ("B", "A")
    few, many = min(a, b), max(a, b)

    # The majority in few + 1 runs that differ by at most one. Where the counts allow,
    # the longer runs go out in mirrored pairs from the centre, so that both centroids
    # sit on the centre of the row. Otherwise they go nearest the centre first.
    gaps = few + 1
    runs = [many // gaps] * gaps
    extra = many % gaps
    if mirrorable(a, b):
        if extra % 2:
            runs[gaps // 2] += 1
        for gap in range(gaps // 2 - 1, gaps // 2 - 1 - extra // 2, -1):
            runs[gap] += 1
            runs[gaps - 1 - gap] += 1
    else:
        order = sorted(range(gaps), key=lambda gap: (abs(2 * gap - few), gap))
        for gap in order[:extra]:
            runs[gap] += 1

    row = [majority] * runs[0]
    for run in runs[1:]:
        row += [minority] + [majority] * run
    return [row]


def _common_centroid(a, b, rows):
    size = a + b
    if size % rows:
        raise ValueError(f"rows: {a + b} units do not fill {rows} rows")
    if a % 2 and b % 2:
        raise ValueError(f"ratio: {a}:{b} has no common centroid because both counts are odd; "
                         f"use {2 * a}:{2 * b}")
    columns = size // rows
    cells = [(row, column) for row in range(rows) for column in range(columns)]

    # Every unit has a twin mirrored through the centre, so each device's centroid is the
    # centre. An odd count takes the centre cell itself.
    grid = [[None] * columns for _ in range(rows)]
    half = cells[:size // 2]
    if size % 2:
        middle = cells[size // 2]
        grid[middle[0]][middle[1]] = "A" if a % 2 else "B"
    pairs_a = a // 2
    chosen = set(spread(len(half), pairs_a)) if pairs_a else set()
    for index, (row, column) in enumerate(half):
        label = "A" if index in chosen else "B"
        grid[row][column] = label
        grid[rows - 1 - row][columns - 1 - column] = label
    return grid


def place(ratio, pattern, dummies=1, rows=1, ring=False):
    """Rows of labels for `ratio` units of A and B, with `dummies` D at both ends of every row.

    With `ring`, as many rows of D below and above close a ring of dummies round the units.
    A ratio that the pattern cannot hold exactly is refused, never rounded.
    """
    _check_ratio(ratio)
    check_choice("pattern", pattern, PATTERNS)
    check_int("dummies", dummies, 1, 4)
    check_int("rows", rows, 1, MAX_UNITS)
    _check_ring(ring)
    a, b = ratio
    if pattern == "interdigitated":
        if rows != 1:
            raise ValueError(f"rows: an interdigitated pattern is one row, not {rows}")
        units = _interdigitated(a, b)
    else:
        units = _common_centroid(a, b, rows)
    placed = tuple(tuple(["D"] * dummies + row + ["D"] * dummies) for row in units)
    if ring:
        closing = (("D",) * len(placed[0]),) * dummies
        placed = closing + placed + closing
    check_pattern(placed, pattern, dummies, ratio, ring)
    return placed


def _check_ring(ring):
    if not isinstance(ring, bool):
        raise ValueError(f"ring: {ring!r} is not True or False")


def numbered(rows):
    """Each label of the rows in order, with its count among the labels before it."""
    counts = {}
    for row in rows:
        for label in row:
            number = counts.get(label, 0)
            counts[label] = number + 1
            yield label, number


def _centroid(rows, label):
    points = [(column, row) for row, labels in enumerate(rows) for column, name in enumerate(labels)
              if name == label]
    return tuple(Fraction(sum(point[axis] for point in points), len(points)) for axis in (0, 1))


def _runs(row):
    runs = []
    for label in row:
        if runs and runs[-1][0] == label:
            runs[-1][1] += 1
        else:
            runs.append([label, 1])
    return runs


def check_pattern(rows, pattern, dummies, ratio=None, ring=False):
    """Hold placed rows to their pattern's rule and return the unit counts (A, B).

    Every row carries `dummies` D at each end and none inside. With `ring`, the first and
    last `dummies` rows are all D as well. Common centroid needs equal centroids of A and B
    in x and in y. Interdigitated is one row in which no unit of the smaller device touches
    another and the larger device's runs differ by at most one, with equal centroids
    wherever the counts allow a mirror-symmetric row.
    """
    check_choice("pattern", pattern, PATTERNS)
    check_int("dummies", dummies, 1, 4)
    _check_ring(ring)
    if not isinstance(rows, (tuple, list)) or not rows:
        raise ValueError(f"rows: {rows!r} holds no row")
    if ring:
        if len(rows) <= 2 * dummies:
            raise ValueError(f"rows: {len(rows)} rows leave none inside a ring of {dummies} dummy rows")
        for number in list(range(dummies)) + list(range(len(rows) - dummies, len(rows))):
            row = rows[number]
            if not isinstance(row, (tuple, list)) or set(row) != {"D"} or len(row) != len(rows[dummies]):
                raise ValueError(f"row {number}: {row!r} is not a full row of dummies closing the ring")
        rows = rows[dummies:len(rows) - dummies]
    first = dummies if ring else 0
    width = None
    for number, row in enumerate(rows, first):
        if not isinstance(row, (tuple, list)) or any(label not in ("A", "B", "D") for label in row):
            raise ValueError(f"row {number}: {row!r} is not a row of A, B and D")
        if width is not None and len(row) != width:
            raise ValueError(f"row {number}: {len(row)} places against {width} in row {first}")
        width = len(row)
        ends = list(row[:dummies]) + list(row[len(row) - dummies:])
        inner = row[dummies:len(row) - dummies]
        if len(row) <= 2 * dummies or ends != ["D"] * 2 * dummies or "D" in inner:
            raise ValueError(f"row {number}: {' '.join(row)} does not have exactly {dummies} "
                             f"dummies at each end and none inside")

    counts = tuple(sum(row.count(label) for row in rows) for label in ("A", "B"))
    if 0 in counts:
        raise ValueError(f"rows: {counts[0]} units of A and {counts[1]} of B; both must be placed")
    if ratio is not None and counts != tuple(ratio):
        raise ValueError(f"rows: {counts[0]}:{counts[1]} units placed for a ratio of {ratio[0]}:{ratio[1]}")

    if pattern == "common_centroid":
        centre_a, centre_b = _centroid(rows, "A"), _centroid(rows, "B")
        if centre_a != centre_b:
            raise ValueError(f"rows: centroid of A at {tuple(map(float, centre_a))} and of B at "
                             f"{tuple(map(float, centre_b))} (column, row)")
        return counts

    if len(rows) != 1:
        raise ValueError(f"rows: an interdigitated pattern is one row, not {len(rows)}")
    minority = "A" if counts[0] <= counts[1] else "B"
    runs = _runs(rows[0][dummies:len(rows[0]) - dummies])
    if any(label == minority and length > 1 for label, length in runs):
        raise ValueError(f"rows: {' '.join(rows[0])} places units of {minority} side by side")
    majority = [length for label, length in runs if label != minority]
    gaps = len([1 for label, _ in runs if label == minority]) + 1
    majority += [0] * (gaps - len(majority))
    if max(majority) - min(majority) > 1:
        raise ValueError(f"rows: {' '.join(rows[0])} has runs of {len(majority)} lengths "
                         f"{min(majority)} to {max(majority)}, more than one apart")
    centre_a, centre_b = _centroid(rows, "A")[0], _centroid(rows, "B")[0]
    if mirrorable(*counts) and centre_a != centre_b:
        raise ValueError(f"rows: {' '.join(rows[0])} puts the centroid of A at {float(centre_a)} and of B "
                         f"at {float(centre_b)}, although {counts[0]}:{counts[1]} has a mirror-symmetric row")
    return counts
