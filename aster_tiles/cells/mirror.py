"""Interdigitated current mirror"""

from __future__ import annotations

from aster_tiles.cells.array import ArrayCell, plural
from aster_tiles.params import Mirror
from aster_tiles.place import DUMMY, interdigitate
from aster_tiles.route import Unit

PORTS = ["ref", "out", "s", "b"]


def pattern(params: Mirror) -> list[str]:
    return interdigitate(params.fingers, params.ratio, params.end_dummies)


def make(name: str, params: Mirror) -> ArrayCell:
    units = {"R": Unit("ref", "s", "ref"), "O": Unit("ref", "s", "out"), DUMMY: Unit("b", "b", "b")}
    names = pattern(params)
    row = [units[kind] for kind in names]
    return ArrayCell(name=name, device=params.device, w=params.w, l=params.l, nf=1, grid=[row],
                     ring=params.ring, ports=PORTS,
                     title=f"{params.device} mirror 1:{params.ratio}, {params.fingers} reference finger{plural(params.fingers)}",
                     params=params.as_dict(), pattern=[names], groups=units)
