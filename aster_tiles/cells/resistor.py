"""Segmented poly resistor"""

from __future__ import annotations

from pathlib import Path

from aster_tiles.cells.array import KIT_PREFIX, ArrayCell, plural
from aster_tiles.magic import DeviceView, read_resistor
from aster_tiles.params import RESISTOR_NAMES, Resistor, interleave
from aster_tiles.place import DUMMY
from aster_tiles.route import Chain, Routed, Segment, route_series


def ports(params: Resistor) -> list[str]:
    names = []
    for index in range(1, params.resistors + 1):
        names += [f"p{index}", f"n{index}"]
    return names + ["b"]


def pattern(params: Resistor) -> list[str]:
    row = interleave(params.resistors, params.segments, params.order)
    return [DUMMY] * params.end_dummies + row + [DUMMY] * params.end_dummies


def chain(names: list[str], params: Resistor) -> list[Segment]:
    """Nets of every segment: each resistor runs left to right, its links alternating top and bottom."""
    seen = {name: 0 for name in RESISTOR_NAMES}
    row = []
    for name in names:
        if name == DUMMY:
            row.append(Segment("b", "b"))
            continue
        index = RESISTOR_NAMES.index(name) + 1
        step = seen[name]
        seen[name] += 1

        def node(k: int) -> str:
            if k == 0:
                return f"p{index}"
            if k == params.segments:
                return f"n{index}"
            return f"r{index}_{k}"

        # Enter at the bottom on even steps and at the top on odd ones
        start, end = node(step), node(step + 1)
        row.append(Segment(start, end) if step % 2 == 0 else Segment(end, start))
    return row


class ResistorCell(ArrayCell):
    """res_xhigh_po segments from the kit generator, joined in series by met2 links."""

    tap_strips = False

    @property
    def unit_name(self) -> str:
        size = f"l{self.l:g}".replace(".", "p")
        return f"{self.name}__{self.device}_{size}"

    def generator_call(self) -> str:
        return (f"magic::gencell_makecell sky130::{KIT_PREFIX}{self.device} "
                f"w {self.w} l {self.l} nx 1 m 1 guard 0 full_metal 1 snake 0")

    def in_well(self) -> bool:
        return False

    def read_view(self, workdir: Path) -> DeviceView:
        return read_resistor(workdir / f"{self.unit_name}.mag", workdir / f"{self.unit_name}.bbox")

    def route(self, view: DeviceView) -> Routed:
        return route_series(view, self.grid[0], self.net_order())

    def unit_line(self, index: int, unit: Segment) -> str:
        return f"XR{index} {unit.top} {unit.bottom} {self.body} {KIT_PREFIX}{self.device} L={self.l:g}"


def make(name: str, params: Resistor) -> ResistorCell:
    names = pattern(params)
    groups = {RESISTOR_NAMES[k]: Chain(f"p{k + 1}", f"n{k + 1}") for k in range(params.resistors)}
    groups[DUMMY] = Chain("b", "b")
    count = f"{params.resistors} x " if params.resistors > 1 else ""
    return ResistorCell(name=name, device=params.device, w=params.width, l=params.length, nf=1,
                        grid=[chain(names, params)], ring=params.ring, ports=ports(params),
                        title=f"{count}{params.segments} segment{plural(params.segments)} of {params.device} {params.length:g} um",
                        params=params.as_dict(), pattern=[names], groups=groups)
