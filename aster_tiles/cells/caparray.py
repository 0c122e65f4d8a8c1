"""Common-centroid MiM capacitor array"""

from __future__ import annotations

from pathlib import Path

from aster_tiles.cells.array import KIT_PREFIX, ArrayCell
from aster_tiles.magic import DeviceView, read_capacitor
from aster_tiles.params import CapArray
from aster_tiles.place import DUMMY, common_centroid
from aster_tiles.route import CAP_STACK, Plate

DEVICE = "cap_mim_m3_1"


def ports(params: CapArray) -> list[str]:
    names = []
    for group, _ in params.groups:
        names += [f"{group}_top", f"{group}_bot"]
    return names + ["b"]


def pattern(params: CapArray) -> list[list[str]]:
    rows, columns = params.core
    return common_centroid(list(params.groups), rows, columns, params.dummy_ring)


class CapArrayCell(ArrayCell):
    """Unit capacitors from the kit generator, top plates on met4 stubs, bottom plates on met3 stubs."""

    stack = CAP_STACK
    tap_strips = False

    @property
    def unit_name(self) -> str:
        size = f"w{self.w:g}_l{self.l:g}".replace(".", "p")
        return f"{self.name}__{DEVICE}_{size}"

    def generator_call(self) -> str:
        return (f"magic::gencell_makecell sky130::{KIT_PREFIX}{DEVICE} "
                f"w {self.w} l {self.l} nx 1 ny 1 bconnect 0 tconnect 0")

    def in_well(self) -> bool:
        return False

    def read_view(self, workdir: Path) -> DeviceView:
        return read_capacitor(workdir / f"{self.unit_name}.mag", workdir / f"{self.unit_name}.bbox")

    def unit_line(self, index: int, unit: Plate) -> str:
        return f"XC{index} {unit.top} {unit.bottom} {KIT_PREFIX}{DEVICE} W={self.w:g} L={self.l:g}"


def make(name: str, params: CapArray) -> CapArrayCell:
    units = {group: Plate(f"{group}_top", f"{group}_bot") for group, _ in params.groups}
    units[DUMMY] = Plate("b", "b")
    names = pattern(params)
    grid = [[units[kind] for kind in row] for row in names]
    counts = ", ".join(f"{group} {count}" for group, count in params.groups)
    return CapArrayCell(name=name, device=DEVICE, w=params.unit_w, l=params.unit_l, nf=1, grid=grid,
                        ring=params.ring, ports=ports(params),
                        title=f"{params.unit_w:g} x {params.unit_l:g} um MiM units ({counts})",
                        params=params.as_dict(), pattern=names, groups=units)
