"""Placement patterns"""

from fractions import Fraction

import pytest

from aster_tiles.cells import diffpair, mirror
from aster_tiles.params import DiffPair, Mirror, ParamError
from aster_tiles.place import (DUMMY, centroid, cross_quad, dummy_ring_complete, interdigitate,
                               worst_centroid_offset)


def buildable_pairs():
    pairs = []
    for fingers in range(1, 33):
        for ratio in range(1, 33):
            try:
                Mirror(fingers=fingers, ratio=ratio)
            except ParamError:
                continue
            pairs.append((fingers, ratio))
    return pairs


PAIRS = buildable_pairs()


def grid_of(*rows):
    """Rows bottom to top, one letter a unit, '.' for a dummy."""
    return [[DUMMY if letter == "." else letter for letter in row] for row in rows]


def test_pair_list_covers_the_limits():
    print(f"{len(PAIRS)} buildable (fingers, ratio) pairs")
    assert len(PAIRS) > 40
    for pair in [(1, 2), (2, 1), (16, 1), (2, 15), (1, 30), (8, 3)]:
        assert pair in PAIRS


# Interdigitated mirror row

@pytest.mark.parametrize("end_dummies", [1, 2, 3, 4])
@pytest.mark.parametrize("fingers, ratio", PAIRS, ids=lambda value: str(value))
def test_mirror_row(fingers, ratio, end_dummies):
    row = interdigitate(fingers, ratio, end_dummies)
    print(f"{fingers}:{ratio} +{end_dummies}: {''.join(unit[0] for unit in row)}")

    # Check counts and end dummies
    assert len(row) == fingers * (1 + ratio) + 2 * end_dummies
    assert row.count("R") == fingers
    assert row.count("O") == fingers * ratio
    assert row[:end_dummies] == [DUMMY] * end_dummies
    assert row[-end_dummies:] == [DUMMY] * end_dummies
    assert DUMMY not in row[end_dummies:-end_dummies]

    # Check common centroid
    grid = [row]
    assert centroid(grid, "R") == centroid(grid, "O")
    assert worst_centroid_offset(grid, ["R", "O"]) == 0
    assert worst_centroid_offset(grid, ["O", "R"]) == 0

    params = Mirror(fingers=fingers, ratio=ratio, end_dummies=end_dummies)
    assert mirror.pattern(params) == row


@pytest.mark.parametrize("fingers, ratio", [(1, 1), (3, 3), (5, 1)])
def test_mirror_row_refuses_odd_groups(fingers, ratio):
    with pytest.raises(ValueError):
        interdigitate(fingers, ratio, 1)


# Cross-quad pair

@pytest.mark.parametrize("dummy_ring", [1, 2])
def test_cross_quad(dummy_ring):
    grid = cross_quad(dummy_ring)
    size = 2 + 2 * dummy_ring
    for row in reversed(grid):
        print(" ".join(unit[0] for unit in row))

    # Check shape and counts
    assert len(grid) == size
    assert all(len(row) == size for row in grid)
    units = [unit for row in grid for unit in row]
    assert units.count("A") == 2
    assert units.count("B") == 2
    assert units.count(DUMMY) == size * size - 4

    # Check common centroid on the array centre
    centre = (Fraction(size - 1, 2), Fraction(size - 1, 2))
    assert centroid(grid, "A") == centre
    assert centroid(grid, "B") == centre
    assert worst_centroid_offset(grid, ["A", "B"]) == 0

    # Check each group sits on a diagonal
    core = [row[dummy_ring:dummy_ring + 2] for row in grid[dummy_ring:dummy_ring + 2]]
    assert core[0][0] == core[1][1]
    assert core[0][1] == core[1][0]
    assert core[0][0] != core[0][1]

    # Check the dummy ring is whole and no deeper
    for depth in range(1, dummy_ring + 1):
        assert dummy_ring_complete(grid, depth)
    assert not dummy_ring_complete(grid, dummy_ring + 1)

    assert diffpair.pattern(DiffPair(dummy_ring=dummy_ring)) == grid


# Worst centroid offset

OFFSET_CASES = [
    # Two columns off against centred
    (grid_of(".....", ".....", "A.B..", ".....", "....."), Fraction(2)),
    (grid_of(".....", ".....", "B.A..", ".....", "....."), Fraction(2)),

    # One column off against two rows off
    (grid_of(".....", ".....", ".A...", ".....", "..B.."), Fraction(2)),
    (grid_of(".....", ".....", ".B...", ".....", "..A.."), Fraction(2)),

    # One row off against two columns off
    (grid_of(".....", "..A..", "B....", ".....", "....."), Fraction(2)),
    (grid_of(".....", "..B..", "A....", ".....", "....."), Fraction(2)),

    # One and a half columns off against one column off
    (grid_of(".....", ".....", "AAB.B", ".....", "....."), Fraction(3, 2)),
    (grid_of(".....", ".....", "BBA.A", ".....", "....."), Fraction(3, 2)),

    # One and a half rows off against centred
    (grid_of("..A..", "..A..", ".B.B.", ".....", "....."), Fraction(3, 2)),
    (grid_of("..B..", "..B..", ".A.A.", ".....", "....."), Fraction(3, 2)),

    # Half a column off against centred, even-sized array
    (grid_of("....", ".A.B", ".BA.", "...."), Fraction(1, 2)),
    (grid_of("....", ".B.A", ".AB.", "...."), Fraction(1, 2)),
]


@pytest.mark.parametrize("names", [["A", "B"], ["B", "A"]])
@pytest.mark.parametrize("grid, expected", OFFSET_CASES)
def test_worst_centroid_offset(grid, expected, names):
    worst = worst_centroid_offset(grid, names)
    print(f"{names}: worst {worst}, expected {expected}")
    assert worst == expected


@pytest.mark.parametrize("grid, expected", OFFSET_CASES)
def test_worst_centroid_offset_covers_each_group(grid, expected):
    singles = [worst_centroid_offset(grid, [name]) for name in ("A", "B")]
    assert singles[0] != singles[1]
    assert max(singles) == expected


def test_centroid_of_missing_group():
    with pytest.raises(ValueError):
        centroid(cross_quad(1), "C")


# Broken dummy rings

def edge_cells(size, depth):
    cells = []
    for row in range(size):
        for col in range(size):
            if min(row, col, size - 1 - row, size - 1 - col) == depth - 1:
                cells.append((row, col))
    return cells


@pytest.mark.parametrize("dummy_ring", [1, 2])
def test_dummy_ring_broken_anywhere(dummy_ring):
    size = 2 + 2 * dummy_ring
    for depth in range(1, dummy_ring + 1):
        for row, col in edge_cells(size, depth):
            grid = cross_quad(dummy_ring)
            grid[row][col] = "A"
            assert not dummy_ring_complete(grid, depth), (row, col)
            assert not dummy_ring_complete(grid, dummy_ring), (row, col)
            if depth > 1:
                assert dummy_ring_complete(grid, depth - 1), (row, col)
        print(f"ring {dummy_ring} depth {depth}: {len(edge_cells(size, depth))} breaks caught")


@pytest.mark.parametrize("grid", [
    grid_of("..B.", ".AB.", ".BA.", "...."),
    grid_of("....", "BAB.", ".BA.", "...."),
    grid_of("....", ".AB.", ".BAA", "...."),
    grid_of("....", ".AB.", ".BA.", "A..."),
    grid_of("....", ".AB.", ".BA.", "...B"),
    grid_of("......", "......", "..AB..", "..BA..", ".....A", "......"),
])
def test_dummy_ring_broken_by_hand(grid):
    assert not dummy_ring_complete(grid, 1)


def test_dummy_ring_whole_by_hand():
    assert dummy_ring_complete(grid_of("....", ".AB.", ".BA.", "...."), 1)
    assert dummy_ring_complete(grid_of("......", "......", "..AB..", "..BA..", "......", "......"), 2)
    assert not dummy_ring_complete(grid_of("......", "......", "..AB..", "..BA..", ".....A", "......"), 2)
