"""3x3 vertical pnp array"""

from __future__ import annotations

from pathlib import Path

from aster_tiles.cells.array import KIT_PREFIX, ArrayCell
from aster_tiles.magic import DeviceView, PnpView, Rect, Tcl, kit_cell, numbers, read_pnp
from aster_tiles.params import PnpArray
from aster_tiles.place import DUMMY, surround
from aster_tiles.route import Bipolar, centred

PORTS = ["e1", "e8", "base", "c"]
CORE = [["E8", "E8", "E8"], ["E8", "E1", "E8"], ["E8", "E8", "E8"]]

# mcon and its met1 pad in 5 nm units, with the met1 enclosure that mcon needs
MCON = 34
PAD_W = 52
PAD_H = 74


def pattern(params: PnpArray) -> list[list[str]]:
    return surround(CORE, params.dummy_ring) if params.dummy_ring else [list(row) for row in CORE]


def base_pads(view: PnpView) -> list[Rect]:
    """met1 pads over the first and last base contacts of the bottom row."""
    pads = []
    for contact in (view.base_contacts[0], view.base_contacts[-1]):
        x = (contact[0] + contact[2]) // 2
        y = (contact[1] + contact[3]) // 2
        pads.append(centred(x, y, PAD_W, PAD_H))
    return pads


class PnpCell(ArrayCell):
    """The kit's fixed pnp cells, each in a unit that adds met1 pads on its base ring."""

    tap_strips = False
    dummy_ring_asked = False

    @property
    def kit_name(self) -> str:
        return f"{KIT_PREFIX}rf_{self.device}"

    @property
    def unit_name(self) -> str:
        return f"{self.name}__{self.device}"

    def kit_view(self) -> PnpView:
        return read_pnp(kit_cell(self.kit_name))

    def device_tcl(self) -> str:
        view = self.kit_view()
        generator = f"sky130::{KIT_PREFIX}{self.device}"
        tcl = Tcl(f"{self.name} device unit")
        tcl.raw("drc off")
        tcl.raw("snap internal")
        tcl.raw(f"load {self.unit_name} -silent")
        tcl.comment("Place the fixed cell as the kit's device generator does")
        tcl.raw("box values 0 0 0 0")
        tcl.raw(f"{generator}_draw [{generator}_defaults]")
        tcl.comment("Contact the base ring on met1")
        for pad in base_pads(view):
            x, y = (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2
            tcl.paint("viali", centred(x, y, MCON, MCON))
            tcl.paint("metal1", pad)
        self.save_unit(tcl)
        return tcl.text()

    def in_well(self) -> bool:
        return False

    def read_view(self, workdir: Path) -> DeviceView:
        view = self.kit_view()
        bbox_file = workdir / f"{self.unit_name}.bbox"
        bbox = tuple(numbers(bbox_file.read_text().split(), 4, bbox_file, 1))
        return DeviceView(self.unit_name, bbox, view.emitter, tuple(base_pads(view)), (view.emitter,))

    def unit_line(self, index: int, unit: Bipolar) -> str:
        return f"XQ{index} {self.body} {unit.base} {unit.emitter} {KIT_PREFIX}{self.device}"


def make(name: str, params: PnpArray) -> PnpCell:
    units = {"E1": Bipolar("e1", "base"), "E8": Bipolar("e8", "base"), DUMMY: Bipolar("c", "c")}
    names = pattern(params)
    grid = [[units[kind] for kind in row] for row in names]
    ring = " in a ring of dummies" if params.dummy_ring else ""
    cell = PnpCell(name=name, device=params.device, w=0.0, l=0.0, nf=1, grid=grid, ring=params.ring,
                   ports=PORTS, body="c", title=f"3 x 3 {params.device}, centre unit e1 and eight around it as e8{ring}",
                   params=params.as_dict(), pattern=names, groups=units)
    cell.dummy_ring_asked = bool(params.dummy_ring)
    return cell
