from fractions import Fraction
from itertools import combinations

import pytest

from islib.placement import MAX_UNITS, PATTERNS, check_pattern, mirrorable, numbered, place


def rows_of(*lines):
    return tuple(tuple(line.split()) for line in lines)


def counts(rows):
    return tuple(sum(row.count(label) for row in rows) for label in ("A", "B"))


def centroid(rows, label):
    points = [(column, number) for number, row in enumerate(rows)
              for column, name in enumerate(row) if name == label]
    return tuple(Fraction(sum(point[axis] for point in points), len(points)) for axis in (0, 1))


def units(row, dummies=1):
    assert row[:dummies] == row[len(row) - dummies:] == ("D",) * dummies
    inner = row[dummies:len(row) - dummies]
    assert "D" not in inner
    return inner


def alternates(row):
    """Whether no two minority units touch and the majority runs differ by at most one."""
    inner = "".join(units(row))
    minority = "A" if inner.count("A") <= inner.count("B") else "B"
    runs = [len(run) for run in inner.split(minority)]
    return 0 not in runs[1:-1] and max(runs) - min(runs) <= 1


def swapped(rows):
    swap = {"A": "B", "B": "A", "D": "D"}
    return tuple(tuple(swap[label] for label in row) for row in rows)


# patterns that place

@pytest.mark.parametrize("ratio, pattern, rows", [
    ((1, 1), "interdigitated", 1),
    ((1, 4), "interdigitated", 1),
    ((4, 1), "interdigitated", 1),
    ((1, 8), "interdigitated", 1),
    ((3, 5), "interdigitated", 1),
    ((1, 4), "common_centroid", 1),
    ((4, 1), "common_centroid", 1),
    ((1, 8), "common_centroid", 1),
    ((1, 8), "common_centroid", 3),
    ((2, 2), "common_centroid", 1),
    ((6, 10), "common_centroid", 1),
])
def test_pattern_places(ratio, pattern, rows):
    placed = place(ratio, pattern, rows=rows)
    assert len(placed) == rows
    assert counts(placed) == ratio
    assert check_pattern(placed, pattern, 1, ratio) == ratio
    if pattern == "common_centroid" or mirrorable(*ratio):
        assert centroid(placed, "A") == centroid(placed, "B")
    if pattern == "interdigitated":
        assert alternates(placed[0])


# Only rows that no other arrangement satisfies are pinned here.
@pytest.mark.parametrize("ratio, pattern, rows, expected", [
    ((1, 4), "interdigitated", 1, ["D B B A B B D"]),
    ((1, 4), "common_centroid", 1, ["D B B A B B D"]),
    ((4, 1), "common_centroid", 1, ["D A A B A A D"]),
    ((1, 8), "interdigitated", 1, ["D B B B B A B B B B D"]),
    ((1, 8), "common_centroid", 1, ["D B B B B A B B B B D"]),
    ((1, 8), "common_centroid", 3, ["D B B B D",
                                    "D B A B D",
                                    "D B B B D"]),
])
def test_pattern_by_hand(ratio, pattern, rows, expected):
    assert place(ratio, pattern, rows=rows) == rows_of(*expected)


@pytest.mark.parametrize("ratio, doubled", [((1, 1), "2:2"), ((3, 5), "6:10"), ((5, 3), "10:6")])
def test_common_centroid_of_odd_counts_names_doubled_ratio(ratio, doubled):
    with pytest.raises(ValueError, match=f"^ratio: .*use {doubled}$"):
        place(ratio, "common_centroid")

    ratio = tuple(2 * count for count in ratio)
    placed = place(ratio, "common_centroid")
    assert counts(placed) == ratio
    assert centroid(placed, "A") == centroid(placed, "B")


@pytest.mark.parametrize("dummies", [1, 2, 4])
def test_dummies_at_both_ends(dummies):
    for pattern in PATTERNS:
        (row,) = place((2, 4), pattern, dummies=dummies)
        assert len(units(row, dummies)) == 6


@pytest.mark.parametrize("ratio, pattern, rows", [
    ((1, MAX_UNITS), "interdigitated", 1),
    ((MAX_UNITS, MAX_UNITS), "common_centroid", 1),
    ((MAX_UNITS, MAX_UNITS), "common_centroid", MAX_UNITS),
])
def test_largest_counts_place(ratio, pattern, rows):
    assert counts(place(ratio, pattern, rows=rows)) == ratio


# both orders of an unequal ratio

@pytest.mark.parametrize("ratio", [(1, 4), (3, 5), (2, 5), (2, 8), (4, 7)])
def test_interdigitated_orders_are_label_swapped(ratio):
    forward = place(ratio, "interdigitated")
    backward = place(ratio[::-1], "interdigitated")
    assert counts(forward) == ratio
    assert counts(backward) == ratio[::-1]
    assert alternates(forward[0]) and alternates(backward[0])
    assert backward == swapped(forward)


@pytest.mark.parametrize("ratio, row", [
    ((2, 5), "D B B A B A B B D"),
    ((5, 2), "D A A B A B A A D"),
    ((2, 8), "D B B B A B B A B B B D"),
    ((8, 2), "D A A A B A A B A A A D"),
    ((4, 7), "D B A B B A B A B B A B D"),
    ((7, 4), "D A B A A B A B A A B A D"),
])
def test_interdigitated_rows_that_can_be_symmetric_are(ratio, row):
    placed = place(ratio, "interdigitated")
    assert placed == rows_of(row)
    assert placed[0] == placed[0][::-1]
    assert centroid(placed, "A") == centroid(placed, "B")


# The common centroid construction spreads the pairs of A, not of the smaller device, so
# 6:10 and 10:6 are not label-swapped images. Both must still share one centroid.
@pytest.mark.parametrize("ratio", [(1, 4), (6, 10)])
def test_common_centroid_orders_share_centroid(ratio):
    for order in (ratio, ratio[::-1]):
        placed = place(order, "common_centroid")
        assert counts(placed) == order
        assert centroid(placed, "A") == centroid(placed, "B")


# common centroid rule

@pytest.mark.parametrize("rows", [
    rows_of("D B B B A B D"),
    rows_of("D B A B D",
            "D B B B D",
            "D B B B D"),
])
def test_centroid_off_by_one_unit_is_refused(rows):
    with pytest.raises(ValueError, match="^rows: centroid of A"):
        check_pattern(rows, "common_centroid", 1, counts(rows))


# interdigitated rule

@pytest.mark.parametrize("row, reason", [
    ("D B B A A B B D", "side by side"),
    ("D B A A B D", "side by side"),
    ("D B B B A B D", "more than one apart"),
    ("D B A B B B A B D", "more than one apart"),
    ("D A B B A D", "more than one apart"),
])
def test_interdigitated_rule_is_held(row, reason):
    with pytest.raises(ValueError, match=f"^rows: .*{reason}"):
        check_pattern(rows_of(row), "interdigitated", 1)


# Each row below keeps the run rule, but its centroids sit one place or less apart
# although its counts have a mirror-symmetric row.
@pytest.mark.parametrize("row", [
    "D B B A B B A B D",
    "D B A B B A B B D",
    "D B B A B A B D",
    "D B B B A B B A B B D",
    "D B A B B A B A B B A B B D",
])
def test_interdigitated_asymmetric_row_is_refused(row):
    with pytest.raises(ValueError, match="^rows: .*has a mirror-symmetric row"):
        check_pattern(rows_of(row), "interdigitated", 1)


# Odd against odd and equal counts have no mirror-symmetric row, so an offset is accepted.
@pytest.mark.parametrize("row", ["D B A B B A B A B D", "D B A B A D", "D A B A B D", "D B A D"])
def test_interdigitated_without_symmetric_row_is_accepted(row):
    rows = rows_of(row)
    assert not mirrorable(*counts(rows))
    assert centroid(rows, "A") != centroid(rows, "B")
    check_pattern(rows, "interdigitated", 1)


@pytest.mark.parametrize("ratio, expected", [
    ((2, 5), True), ((5, 2), True), ((1, 2), True), ((3, 4), True), ((4, 3), True),
    ((3, 5), False), ((5, 3), False), ((2, 2), False), ((1, 1), False), ((5, 5), False),
])
def test_mirrorable_counts(ratio, expected):
    assert mirrorable(*ratio) is expected


@pytest.mark.parametrize("count", [1, 2, 3])
def test_equal_counts_alternate_strictly(count):
    size = 2 * count
    accepted = set()
    for places in combinations(range(size), count):
        inner = ["A" if index in places else "B" for index in range(size)]
        row = tuple(["D"] + inner + ["D"])
        try:
            check_pattern((row,), "interdigitated", 1, (count, count))
        except ValueError:
            continue
        accepted.add(" ".join(inner))
    assert accepted == {" ".join("AB" * count), " ".join("BA" * count)}


def test_interdigitated_is_one_row():
    with pytest.raises(ValueError, match="^rows: an interdigitated pattern is one row"):
        check_pattern(rows_of("D A B D", "D B A D"), "interdigitated", 1)


# refused arguments

@pytest.mark.parametrize("changes, field", [
    (dict(ratio=(0, 4)), "ratio"),
    (dict(ratio=(1, -4)), "ratio"),
    (dict(ratio=[1, 4]), "ratio"),
    (dict(ratio="1:4"), "ratio"),
    (dict(ratio=(1, 4, 2)), "ratio"),
    (dict(ratio=(1, 2.5)), "ratio"),
    (dict(ratio=(1, MAX_UNITS + 1)), "ratio"),
    (dict(dummies=0), "dummies"),
    (dict(dummies=5), "dummies"),
    (dict(rows=0), "rows"),
    (dict(pattern="nopattern"), "pattern"),
    (dict(pattern="common_centroid", rows=2), "rows"),
    (dict(ratio=(2, 2), pattern="common_centroid", rows=3), "rows"),
    (dict(rows=2), "rows"),
])
def test_refused(changes, field):
    arguments = dict(ratio=(1, 4), pattern="interdigitated")
    arguments.update(changes)
    with pytest.raises(ValueError, match=f"^{field}:"):
        place(**arguments)


# garbled rows

@pytest.mark.parametrize("rows, ratio, reason", [
    ((), None, "holds no row"),
    ("D B A D", None, "holds no row"),
    (("D B A D",), None, "not a row of A, B and D"),
    (rows_of("D B A C D"), None, "not a row of A, B and D"),
    (rows_of("D B A A B D", "D A B D"), None, "4 places against 6"),
    (rows_of("B B A B B D"), None, "dummies at each end"),
    (rows_of("D B B A B B"), None, "dummies at each end"),
    (rows_of("D B D A D"), None, "dummies at each end"),
    (rows_of("D B A A B D", "D D D D D D"), None, "dummies at each end"),
    (rows_of("D D"), None, "dummies at each end"),
    (rows_of("D B B D"), None, "both must be placed"),
    (rows_of("D B B A B B D"), (1, 3), "1:4 units placed for a ratio of 1:3"),
])
def test_garbled_rows_refused(rows, ratio, reason):
    with pytest.raises(ValueError, match=f"^rows?.*{reason}"):
        check_pattern(rows, "common_centroid", 1, ratio)


# sweep

@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("ratio", [(a, b) for a in range(1, 13) for b in range(1, 13)])
def test_sweep(ratio, pattern):
    if pattern == "common_centroid" and ratio[0] % 2 and ratio[1] % 2:
        with pytest.raises(ValueError, match="both counts are odd"):
            place(ratio, pattern)
        return

    placed = place(ratio, pattern)
    assert check_pattern(placed, pattern, 1, ratio) == ratio
    assert counts(placed) == ratio
    if pattern == "common_centroid" or mirrorable(*ratio):
        assert centroid(placed, "A") == centroid(placed, "B")
    if pattern == "interdigitated":
        assert alternates(placed[0])


# rings of dummies

def test_ring_closes_the_block_with_dummy_rows():
    assert place((1, 8), "common_centroid", rows=3, ring=True) == rows_of(
        "D D D D D", "D B B B D", "D B A B D", "D B B B D", "D D D D D")
    placed = place((1, 8), "common_centroid", dummies=2, rows=3, ring=True)
    assert len(placed) == 7 and placed[:2] == placed[-2:] == rows_of("D D D D D D D", "D D D D D D D")
    assert check_pattern(placed, "common_centroid", 2, (1, 8), ring=True) == (1, 8)


@pytest.mark.parametrize("ratio", [(1, 8), (8, 1), (4, 4), (2, 6)])
def test_ring_keeps_the_centroid(ratio):
    placed = place(ratio, "common_centroid", rows=2 if sum(ratio) % 2 == 0 else 3, ring=True)
    assert counts(placed) == ratio
    assert centroid(placed, "A") == centroid(placed, "B")


@pytest.mark.parametrize("rows, dummies, reason", [
    (rows_of("D D D D D", "D B A B D", "D D B D D"), 1, r"row 2: .* is not a full row of dummies"),
    (rows_of("D B D D D", "D B A B D", "D D D D D"), 1, r"row 0: .* is not a full row of dummies"),
    (rows_of("D D D D", "D B A B D", "D D D D"), 1, r"row 0: .* is not a full row of dummies"),
    (rows_of("D D D D D", "D D D D D"), 1, "rows: 2 rows leave none inside"),
    (rows_of("D D D D D", "D B A B D", "D D D D D"), 2, "rows: 3 rows leave none inside"),
    (rows_of("D D D D D", "D B B B D", "D A B B D", "D B B B D", "D D D D D"), 1, "rows: centroid of A"),
])
def test_ring_rows_refused(rows, dummies, reason):
    with pytest.raises(ValueError, match=f"^{reason}"):
        check_pattern(rows, "common_centroid", dummies, ring=True)


def test_block_without_its_ring_is_refused_as_a_ring():
    with pytest.raises(ValueError, match=r"^row 0: .* is not a full row of dummies"):
        check_pattern(rows_of("D B B B D", "D B A B D", "D B B B D"), "common_centroid", 1, (1, 8), ring=True)


@pytest.mark.parametrize("ring", [1, "yes", None])
def test_ring_must_be_true_or_false(ring):
    with pytest.raises(ValueError, match="^ring:"):
        place((1, 8), "common_centroid", rows=3, ring=ring)


def test_numbered_counts_each_label_in_row_order():
    assert list(numbered(rows_of("D B D", "D A B"))) == [
        ("D", 0), ("B", 0), ("D", 1), ("D", 2), ("A", 0), ("B", 1)]
