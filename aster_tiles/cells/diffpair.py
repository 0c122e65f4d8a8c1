"""Cross-quad differential pair"""

from __future__ import annotations

from aster_tiles.cells.array import ArrayCell, plural
from aster_tiles.params import DiffPair
from aster_tiles.place import DUMMY, cross_quad
from aster_tiles.route import Unit

PORTS = ["ga", "gb", "da", "db", "s", "b"]


def pattern(params: DiffPair) -> list[list[str]]:
    return cross_quad(params.dummy_ring)


def make(name: str, params: DiffPair) -> ArrayCell:
    units = {"A": Unit("ga", "s", "da"), "B": Unit("gb", "s", "db"), DUMMY: Unit("b", "b", "b")}
    names = pattern(params)
    grid = [[units[kind] for kind in row] for row in names]
    return ArrayCell(name=name, device=params.device, w=params.w, l=params.l, nf=params.fingers,
                     grid=grid, ring=params.ring, ports=PORTS,
                     title=f"{params.device} cross-quad pair, {params.fingers} finger{plural(params.fingers)} a unit",
                     params=params.as_dict(), pattern=names, groups=units)
