"""Unit arrays inside a guard ring"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from aster_tiles.magic import DeviceView, Tcl, read_device, run_magic
from aster_tiles.params import GuardRing, device_info
from aster_tiles.ring import LICON, NWELL_OVER_TAP, draw_ring, tap_layers
from aster_tiles.route import MOS_STACK, VIA1, VIA2, Routed, Unit, centred, route_array

KIT_PREFIX = "sky130_fd_pr__"
TAP_STRIP = 82


def plural(count: int) -> str:
    return "" if count == 1 else "s"


@dataclass
class ArrayCell:
    """A cell made of identical device units, a channel router and a guard ring."""

    name: str
    device: str
    w: float
    l: float
    nf: int
    grid: list[list[Unit | None]]
    ring: GuardRing
    ports: list[str]
    body: str = "b"
    title: str = ""
    params: dict = field(default_factory=dict)
    pattern: list[list[str]] = field(default_factory=list)
    groups: dict[str, Unit] = field(default_factory=dict)
    mirrored: tuple[tuple[str, str], ...] = ()

    stack = MOS_STACK
    tap_strips = True
    dummy_ring_asked = True

    @property
    def unit_name(self) -> str:
        size = f"w{self.w:g}_l{self.l:g}_nf{self.nf}".replace(".", "p")
        return f"{self.name}__{self.device}_{size}"

    def generator_call(self) -> str:
        return (f"magic::gencell_makecell sky130::{KIT_PREFIX}{self.device} "
                f"w {self.w} l {self.l} nf {self.nf} m 1 guard 0 full_metal 1 topc 1 botc 0")

    def in_well(self) -> bool:
        return device_info(self.device)["polarity"] == "p"

    def read_view(self, workdir: Path) -> DeviceView:
        return read_device(workdir / f"{self.unit_name}.mag", workdir / f"{self.unit_name}.bbox")

    def unit_line(self, index: int, unit: Unit) -> str:
        # Write one nf=1 instance a finger, because the kit's models bin by total W but evaluate W/nf
        return (f"XM{index} {unit.drain} {unit.gate} {unit.source} {self.body} "
                f"{KIT_PREFIX}{self.device} L={self.l:g} W={self.w:g} nf=1")

    def device_tcl(self) -> str:
        tcl = Tcl(f"{self.name} device unit")
        tcl.raw("drc off")
        tcl.raw(f"set dev [{self.generator_call()}]")
        tcl.raw(f"cellname rename $dev {self.unit_name}")
        tcl.raw(f"load {self.unit_name}")
        tcl.raw("snap internal")
        self.save_unit(tcl)
        return tcl.text()

    def save_unit(self, tcl: Tcl) -> None:
        """Record the unit's bounding box in internal units, save it and end the script."""
        tcl.raw("select top cell")
        tcl.comment("Record the bounding box in internal units")
        tcl.raw(f"set handle [open {self.unit_name}.bbox w]")
        tcl.raw("puts $handle [box values]")
        tcl.raw("close $handle")
        tcl.raw(f"save {self.unit_name}")
        tcl.raw("puts ASTER_DONE")
        tcl.raw("quit -noprompt")

    def net_order(self) -> list[str]:
        return [p for p in self.ports if p != self.body] + [self.body]

    def route(self, view: DeviceView) -> Routed:
        return route_array(view, self.grid, self.net_order(), stack=self.stack, mirrored=self.mirrored)

    def top_tcl(self, view: DeviceView, gds_path: str) -> str:
        routed = self.route(view)
        tcl = Tcl(f"{self.name} layout")
        tcl.raw("drc off")
        tcl.raw("snap internal")
        tcl.raw(f"load {self.unit_name}")
        tcl.raw(f"load {self.name} -silent")
        tcl.raw("box values 0 0 0 0")

        tcl.comment("Place units")
        for instance, x, y in routed.instances:
            tcl.raw(f"getcell {self.unit_name} child 0 0 parent {x} {y}")
            tcl.raw(f"identify {instance}")

        tcl.comment("Draw stubs, trunks, vias and spines")
        for layer in ("metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3"):
            for shape in routed.shapes:
                if shape.layer == layer:
                    tcl.paint(layer, shape.rect)

        outer, sides = draw_ring(tcl, self.ring, routed.extent)
        if self.in_well():
            tcl.comment("Cover units and ring with one n-well")
            tcl.paint("nwell", (outer[0] - NWELL_OVER_TAP, outer[1] - NWELL_OVER_TAP,
                                outer[2] + NWELL_OVER_TAP, outer[3] + NWELL_OVER_TAP))

        tap, contact = tap_layers(self.ring)
        channels = routed.channels if self.tap_strips else []
        if channels:
            tcl.comment("Tap strips along the channels keep every diffusion near a tap")
        for bottom, top in channels:
            centre = (bottom + top) // 2
            strip = (outer[0], centre - TAP_STRIP // 2, outer[2], centre + TAP_STRIP // 2)
            tcl.paint(tap, strip)
            tcl.paint("locali", strip)
            tcl.paint(contact, (outer[0] + 40, centre - LICON // 2, outer[2] - 40, centre + LICON // 2))

        if self.body in routed.spines:
            tcl.comment("Drop the body spine onto the ring")
            spine = routed.spines[self.body]
            x = (spine[0] + spine[2]) // 2
            bottom = sides[0]
            y = (bottom[1] + bottom[3]) // 2
            tcl.paint("metal3", (spine[0], y - VIA2 // 2 - 10, spine[2], spine[1]))
            tcl.paint("metal2", (x - 60, y - 30, x + 60, y + 30))
            tcl.paint("via1", centred(x, y, VIA1, VIA1))
            tcl.paint("via2", centred(x, y, VIA2, VIA2))

        tcl.comment("Label ports")
        for net in self.ports:
            if net == self.body:
                side = sides[0]
                x = (side[0] + side[2]) // 2
                tcl.label(net, "metal1", (x - 20, side[1] + 10, x + 20, side[3] - 10))
            else:
                spine = routed.spines[net]
                tcl.label(net, "metal3", (spine[0] + 10, spine[3] - 60, spine[2] - 10, spine[3] - 10))
        for index, net in enumerate(self.ports):
            tcl.raw(f"port {net} index {index + 1}")
            tcl.raw(f"port {net} make {index + 1}")

        tcl.comment("Write the cell")
        tcl.raw("select top cell")
        tcl.raw(f"save {self.name}")
        tcl.raw(f"gds write {gds_path}")
        tcl.raw("puts ASTER_DONE")
        tcl.raw("quit -noprompt")
        return tcl.text()

    def spice(self, generator: str) -> str:
        lines = [f"* {self.name}: {self.title}",
                 f"* Generated by {generator} from its parameter object; do not edit.",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        count = 0
        for row_index, row in enumerate(self.grid):
            for col_index, unit in enumerate(row):
                if unit is None:
                    continue
                for _ in range(self.nf):
                    lines.append(self.unit_line(count, unit))
                    count += 1
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def build_layout(cell: ArrayCell, workdir: Path, gds_path: Path) -> Routed:
    """Generate the device unit, read it back, and write the routed top cell as GDS."""
    workdir.mkdir(parents=True, exist_ok=True)
    gds_path.parent.mkdir(parents=True, exist_ok=True)

    # Remove earlier views, because Magic would load and paint over a stale top cell
    for stale in workdir.glob("*.mag"):
        stale.unlink()
    (workdir / "device.tcl").write_text(cell.device_tcl())
    run_magic(workdir / "device.tcl", workdir, workdir / "device.log")
    view = cell.read_view(workdir)
    (workdir / "top.tcl").write_text(cell.top_tcl(view, str(gds_path.resolve())))
    run_magic(workdir / "top.tcl", workdir, workdir / "top.log")
    return cell.route(view)
