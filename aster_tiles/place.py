"""Placement patterns"""

from __future__ import annotations

from fractions import Fraction

DUMMY = "dummy"


def cross_quad(dummy_ring: int = 1) -> list[list[str]]:
    """AB/BA core inside full rings of dummy units; rows listed bottom to top."""
    core = [["A", "B"], ["B", "A"]]
    size = 2 + 2 * dummy_ring
    grid = [[DUMMY] * size for _ in range(size)]
    for row in range(2):
        for col in range(2):
            grid[row + dummy_ring][col + dummy_ring] = core[row][col]
    return grid


def spread(count_a: int, count_b: int, name_a: str, name_b: str) -> list[str]:
    """Interleave two groups as evenly as their counts allow (a Bresenham line)."""
    total = count_a + count_b
    order = []
    for index in range(total):
        # Take A where the rounded running share of A steps up
        step = (2 * (index + 1) * count_a + total) // (2 * total) - (2 * index * count_a + total) // (2 * total)
        order.append(name_a if step else name_b)
    return order


def interdigitate(fingers: int, ratio: int, end_dummies: int) -> list[str]:
    """Reference R and output O fingers in a mirror-symmetric row with end dummies."""
    count_r = fingers
    count_o = fingers * ratio
    if count_r % 2 and count_o % 2:
        raise ValueError(f"groups of {count_r} and {count_o} cannot share a centroid")
    middle = []
    if count_r % 2:
        middle = ["R"]
    elif count_o % 2:
        middle = ["O"]
    half = spread(count_r // 2, count_o // 2, "R", "O")
    row = half + middle + half[::-1]
    return [DUMMY] * end_dummies + row + [DUMMY] * end_dummies


def centroid(grid: list[list[str]], name: str) -> tuple[Fraction, Fraction]:
    """Mean column and row of every unit of one group."""
    points = [(col, row) for row, line in enumerate(grid) for col, unit in enumerate(line) if unit == name]
    if not points:
        raise ValueError(f"no unit named {name}")
    count = len(points)
    return (Fraction(sum(p[0] for p in points), count), Fraction(sum(p[1] for p in points), count))


def dummy_ring_complete(grid: list[list[str]], depth: int = 1) -> bool:
    """True when the outer `depth` rows and columns hold only dummies."""
    rows = len(grid)
    cols = len(grid[0])
    for row in range(rows):
        for col in range(cols):
            edge = row < depth or col < depth or row >= rows - depth or col >= cols - depth
            if edge and grid[row][col] != DUMMY:
                return False
    return True


def worst_centroid_offset(grid: list[list[str]], names: list[str]) -> Fraction:
    """Largest distance, in grid steps along either axis, of a group centroid from the array centre."""
    rows = len(grid)
    cols = len(grid[0])
    centre = (Fraction(cols - 1, 2), Fraction(rows - 1, 2))
    worst = Fraction(0)
    for name in names:
        x, y = centroid(grid, name)
        worst = max(worst, abs(x - centre[0]), abs(y - centre[1]))
    return worst


def surround(core: list[list[str]], depth: int) -> list[list[str]]:
    """Wrap a core in `depth` full rings of dummy units."""
    columns = len(core[0]) + 2 * depth
    grid = [[DUMMY] * columns for _ in range(depth)]
    for line in core:
        grid.append([DUMMY] * depth + list(line) + [DUMMY] * depth)
    grid += [[DUMMY] * columns for _ in range(depth)]
    return grid


def common_centroid(groups: list[tuple[str, int]], rows: int, columns: int, depth: int) -> list[list[str]]:
    """Deal groups onto point-symmetric site pairs so every centroid sits on the centre."""
    sites = rows * columns
    total = sum(count for _, count in groups)
    if total > sites:
        raise ValueError(f"{total} units do not fit {rows} x {columns} sites")
    core = [[DUMMY] * columns for _ in range(rows)]

    # Give the centre site to the odd group
    odd = [name for name, count in groups if count % 2]
    if len(odd) > 1 or (odd and sites % 2 == 0):
        raise ValueError("odd groups cannot share the centre")
    if odd:
        core[rows // 2][columns // 2] = odd[0]
    pairs = {name: count // 2 for name, count in groups}

    # Walk the lower half row by row and deal each pair to the group furthest behind its share
    half = [(row, col) for row in range(rows) for col in range(columns)
            if row * columns + col < sites // 2]
    wanted = sum(pairs.values())
    dealt = {name: 0 for name in pairs}
    for step, (row, col) in enumerate(half[:wanted]):
        name = max(pairs, key=lambda n: Fraction((step + 1) * pairs[n], wanted) - dealt[n])
        dealt[name] += 1
        core[row][col] = name
        core[rows - 1 - row][columns - 1 - col] = name
    return surround(core, depth)
