"""Block assembler"""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from aster_tiles.magic import Rect, Tcl, run_magic
from aster_tiles.route import VIA2, VIA3, centred
from aster_tiles.views.lef import Abstract, LefError, read_lef

# Sizes in internal units of 5 nm. Cell outlines in a row keep 1.4 um, which clears the 1.27 um
# between n-wells at different potentials (nwell.2a), and half of it stands at each block edge,
# so blocks abut at the same spacing.
GAP = 280
EDGE = GAP // 2
CHANNEL_MARGIN = 100
TRUNK = 60
TRUNK_PITCH = 160
TRUNK_END = 60
TRACK4 = 80
TRACK4_PITCH = 280
DROP = 80
DROP_PITCH = 140
LABEL = 40


class BlockError(ValueError):
    """A floorplan, pin or net that the assembler cannot place or route."""


@dataclass(frozen=True)
class Floorplan:
    """Rows of cell keys, bottom to top, each row in its order left to right."""

    rows: tuple[tuple[str, ...], ...]


@dataclass(frozen=True)
class Member:
    """One cell of a block: its cell name, its ports and the block net on each port."""

    key: str
    cell: str
    nets: dict[str, str]


@dataclass(frozen=True)
class BlockSpec:
    """What a block asks of the assembler."""

    name: str
    members: tuple[Member, ...]
    floorplan: Floorplan
    ports: tuple[str, ...]
    shared: tuple[str, ...] = ()
    labels: tuple[str, ...] = ()


@dataclass
class Pin:
    """A cell's spine in block coordinates."""

    key: str
    port: str
    net: str
    rect: Rect
    row: int


@dataclass
class Instance:
    key: str
    cell: str
    offset: tuple[int, int]
    outline: Rect
    row: int


@dataclass
class Assembly:
    """Placement and wiring of a block, everything that its top cell draws."""

    name: str
    instances: list[Instance] = field(default_factory=list)
    shapes: list[tuple[str, Rect, str]] = field(default_factory=list)
    labels: list[tuple[str, str, Rect]] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    tracks: dict[str, list[int]] = field(default_factory=dict)
    trunks: dict[str, tuple[int, int, int]] = field(default_factory=dict)
    channel: tuple[int, int] = (0, 0)
    outline: Rect = (0, 0, 0, 0)

    def area_um2(self) -> float:
        x1, y1, x2, y2 = self.outline
        return (x2 - x1) * (y2 - y1) * 25e-6


def to_internal(value_um: float) -> int:
    return round(value_um / 0.005)


def read_abstract(path: Path, cell: str) -> Abstract:
    """A cell's LEF abstract; a missing, garbled or foreign file is refused."""
    if not path.is_file():
        raise BlockError(f"cell {cell}: no LEF abstract at {path}")
    try:
        abstract = read_lef(path.read_text(errors="replace"), str(path))
    except LefError as error:
        raise BlockError(f"cell {cell}: {error}") from None
    if abstract.name != cell:
        raise BlockError(f"cell {cell}: {path} describes {abstract.name}")
    return abstract


def outline_of(abstract: Abstract) -> Rect:
    ox, oy = abstract.origin
    width, height = abstract.size
    return (-to_internal(ox), -to_internal(oy), to_internal(width - ox), to_internal(height - oy))


def spine_of(abstract: Abstract, port: str) -> Rect:
    """The tallest met3 rectangle of a pin, which is the spine its trunks drop onto."""
    shapes = [s for s in abstract.pin_shapes.get(port, []) if s[0] == "met3"]
    if not shapes:
        raise BlockError(f"cell {abstract.name}: pin {port} has no met3 spine")
    layer, x1, y1, x2, y2 = max(shapes, key=lambda s: (s[4] - s[2], s[1]))
    return (to_internal(x1), to_internal(y1), to_internal(x2), to_internal(y2))


def check_floorplan(spec: BlockSpec) -> None:
    keys = [m.key for m in spec.members]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise BlockError(f"block {spec.name}: cell key {', '.join(twice)} is listed twice")
    if not spec.floorplan.rows:
        raise BlockError(f"block {spec.name}: the floorplan has no row")
    for index, row in enumerate(spec.floorplan.rows):
        if not row:
            raise BlockError(f"block {spec.name}: row {index} of the floorplan is empty")
    if len(spec.floorplan.rows) > 2:
        raise BlockError(f"block {spec.name}: {len(spec.floorplan.rows)} rows where the router joins at most "
                         "two rows through one channel")
    seen: dict[str, int] = {}
    for index, row in enumerate(spec.floorplan.rows):
        for key in row:
            if key in seen:
                raise BlockError(f"block {spec.name}: rows {seen[key]} and {index} overlap in cell {key}")
            if key not in keys:
                raise BlockError(f"block {spec.name}: row {index} places {key}, which is no cell of the block")
            seen[key] = index
    missing = [key for key in keys if key not in seen]
    if missing:
        raise BlockError(f"block {spec.name}: no row places {', '.join(missing)}")


def assemble(spec: BlockSpec, lef_dir: Path) -> Assembly:
    """Place the cells of a block in their rows and route every net through the channel."""
    check_floorplan(spec)
    members = {m.key: m for m in spec.members}
    abstracts = {m.key: read_abstract(lef_dir / f"{m.cell}.lef", m.cell) for m in spec.members}

    # Map every pin to its block net and refuse ports that no cell declares
    for member in spec.members:
        abstract = abstracts[member.key]
        for port in member.nets:
            if port not in abstract.pins:
                raise BlockError(f"cell {member.cell} ({member.key}) declares no pin {port}")
        unmapped = [pin for pin in abstract.pins if pin not in member.nets]
        if unmapped:
            raise BlockError(f"cell {member.cell} ({member.key}): pin {', '.join(unmapped)} has no block net")
    pins_of_net: dict[str, list[tuple[str, str]]] = defaultdict(list)
    for member in spec.members:
        for port, net in member.nets.items():
            pins_of_net[net].append((member.key, port))
    for net in list(spec.ports) + list(spec.shared):
        if net not in pins_of_net:
            raise BlockError(f"block {spec.name}: port {net} is on no cell's pin")
    for net, pins in pins_of_net.items():
        if len(pins) < 2 and net not in spec.ports:
            raise BlockError(f"block {spec.name}: net {net} has no route, it reaches only "
                             f"{pins[0][0]}.{pins[0][1]} and is no block port")

    assembly = Assembly(spec.name)
    rows = spec.floorplan.rows
    heights = [max(outline_of(abstracts[key])[3] - outline_of(abstracts[key])[1] for key in row) for row in rows]

    def place_row(index: int, base: int, align_top: bool, avoid: list[int]) -> None:
        x = EDGE
        for key in rows[index]:
            abstract = abstracts[key]
            ol = outline_of(abstract)
            width = ol[2] - ol[0]
            spines = {port: spine_of(abstract, port) for port in members[key].nets}
            while True:
                dx = x - ol[0]
                clash = [c for c in (((s[0] + s[2]) // 2) + dx for s in spines.values())
                         if any(abs(c - a) < DROP_PITCH for a in avoid)]
                if not clash:
                    break
                x += 10
            dy = (base + heights[index] - ol[3]) if align_top else (base - ol[1])
            outline = (ol[0] + dx, ol[1] + dy, ol[2] + dx, ol[3] + dy)
            assembly.instances.append(Instance(key, members[key].cell, (dx, dy), outline, index))
            for port, net in members[key].nets.items():
                s = spines[port]
                assembly.pins.append(Pin(key, port, net, (s[0] + dx, s[1] + dy, s[2] + dx, s[3] + dy), index))
            x += width + GAP

    # Place the lower row, then the upper row clear of the lower row's drop columns
    place_row(0, 0, True, [])
    lower_drops = [(p.rect[0] + p.rect[2]) // 2 for p in assembly.pins]

    # Pack trunks of the nets that no met4 track carries by the left-edge rule
    shared = list(spec.shared)
    local = [net for net in pins_of_net if net not in shared]

    def trunk_span(net: str) -> tuple[int, int]:
        xs = [(p.rect[0] + p.rect[2]) // 2 for p in assembly.pins if p.net == net]
        return min(xs) - DROP // 2 - TRUNK_END, max(xs) + DROP // 2 + TRUNK_END

    channel_bottom = heights[0]
    if len(rows) == 2:
        # Upper row first, with a provisional base, so that its drop columns are known
        place_row(1, 0, False, lower_drops)
    spans = {net: trunk_span(net) for net in local}
    tracks: list[list[tuple[int, int, str]]] = []
    for net in sorted(local, key=lambda n: (spans[n][0], n)):
        start, end = spans[net]
        for track in tracks:
            if track[-1][1] + TRUNK_PITCH <= start:
                track.append((start, end, net))
                break
        else:
            tracks.append([(start, end, net)])
    height = max(len(tracks) * TRUNK_PITCH, len(shared) * TRACK4_PITCH) + 2 * CHANNEL_MARGIN
    channel_top = channel_bottom + height
    assembly.channel = (channel_bottom, channel_top)

    # Lift the upper row onto the channel
    if len(rows) == 2:
        for instance in assembly.instances:
            if instance.row == 1:
                dx, dy = instance.offset
                instance.offset = (dx, dy + channel_top)
                ol = instance.outline
                instance.outline = (ol[0], ol[1] + channel_top, ol[2], ol[3] + channel_top)
        for pin in assembly.pins:
            if pin.row == 1:
                r = pin.rect
                pin.rect = (r[0], r[1] + channel_top, r[2], r[3] + channel_top)

    right = max(i.outline[2] for i in assembly.instances) + EDGE
    top = max(i.outline[3] for i in assembly.instances)
    bottom = min(i.outline[1] for i in assembly.instances)
    assembly.outline = (0, bottom, right, top)

    def add(layer: str, rect: Rect, net: str) -> None:
        assembly.shapes.append((layer, rect, net))

    # Draw met4 tracks of the shared nets across the whole block
    for index, net in enumerate(shared):
        y = channel_bottom + CHANNEL_MARGIN + TRACK4_PITCH // 2 + index * TRACK4_PITCH
        assembly.tracks.setdefault(net, []).append(y)
        add("metal4", (0, y - TRACK4 // 2, right, y + TRACK4 // 2), net)
    for index, track in enumerate(tracks):
        y = channel_bottom + CHANNEL_MARGIN + TRUNK_PITCH // 2 + index * TRUNK_PITCH
        for start, end, net in track:
            assembly.trunks[net] = (start, end, y)
            add("metal2", (start, y - TRUNK // 2, end, y + TRUNK // 2), net)

    # Drop every spine end into the channel onto its trunk or track
    for pin in assembly.pins:
        x = (pin.rect[0] + pin.rect[2]) // 2
        if pin.net in assembly.tracks:
            # Reach the far track of a net with several, joining each one on the way
            ys = assembly.tracks[pin.net]
            y = max(ys) if pin.row == 0 else min(ys)
            vias = [("via3", VIA3, track) for track in ys]
        else:
            y = assembly.trunks[pin.net][2]
            vias = [("via2", VIA2, y)]
        if pin.row == 0:
            rect = (x - DROP // 2, pin.rect[3] - DROP, x + DROP // 2, y + DROP // 2)
        else:
            rect = (x - DROP // 2, y - DROP // 2, x + DROP // 2, pin.rect[1] + DROP)
        add("metal3", rect, pin.net)
        for via, size, via_y in vias:
            add(via, centred(x, via_y, size, size), pin.net)

    check_clear(assembly, abstracts)

    # Label block ports and the named inner nets on their tracks or trunks
    for net in list(spec.ports) + [n for n in spec.labels if n not in spec.ports]:
        if net in assembly.tracks:
            y = assembly.tracks[net][0]
            assembly.labels.append((net, "metal4", (EDGE, y - LABEL // 2, EDGE + 2 * LABEL, y + LABEL // 2)))
        elif net in assembly.trunks:
            start, end, y = assembly.trunks[net]
            assembly.labels.append((net, "metal2", (start + 10, y - LABEL // 2, start + 10 + 2 * LABEL,
                                                    y + LABEL // 2)))
        else:
            raise BlockError(f"block {spec.name}: net {net} has no track or trunk to carry its label")
    return assembly


# Spacing that block wiring keeps from a cell's obstructions and from its pins on other nets
CLEAR = {"met3": 60, "met4": 60}
LAYER_OF = {"metal3": "met3", "metal4": "met4"}


def bloat(rect: Rect, amount: int) -> Rect:
    return (rect[0] - amount, rect[1] - amount, rect[2] + amount, rect[3] + amount)


def overlaps(a: Rect, b: Rect) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def check_clear(assembly: Assembly, abstracts: dict[str, Abstract]) -> None:
    """Refuse block wiring that enters an obstruction of a cell or comes near its pin on another net."""
    for instance in assembly.instances:
        abstract = abstracts[instance.key]
        dx, dy = instance.offset
        blocked: list[tuple[str, Rect, str | None]] = []
        for layer, x1, y1, x2, y2 in abstract.obstruction_shapes:
            blocked.append((layer, (to_internal(x1) + dx, to_internal(y1) + dy,
                                    to_internal(x2) + dx, to_internal(y2) + dy), None))
        nets = {pin.port: pin.net for pin in assembly.pins if pin.key == instance.key}
        for port, shapes in abstract.pin_shapes.items():
            for layer, x1, y1, x2, y2 in shapes:
                blocked.append((layer, (to_internal(x1) + dx, to_internal(y1) + dy,
                                        to_internal(x2) + dx, to_internal(y2) + dy), nets.get(port)))
        for layer, rect, net in assembly.shapes:
            lef_layer = LAYER_OF.get(layer)
            if lef_layer is None or not overlaps(rect, instance.outline):
                continue
            for other_layer, other, other_net in blocked:
                if other_layer != lef_layer or other_net == net:
                    continue
                if overlaps(bloat(rect, CLEAR[lef_layer]), other):
                    what = "an obstruction" if other_net is None else f"its pin on {other_net}"
                    raise BlockError(f"block {assembly.name}: the {lef_layer} of net {net} at "
                                     f"{rect[0] * 0.005:.3f} {rect[1] * 0.005:.3f} um runs into {what} "
                                     f"in {instance.key} ({instance.cell})")


def top_tcl(spec: BlockSpec, assembly: Assembly, cell_dirs: list[Path], gds_path: Path) -> str:
    """Magic commands that place the cells, draw the wiring and write the block's GDS."""
    tcl = Tcl(f"{spec.name} block")
    tcl.raw("drc off")
    tcl.raw("snap internal")
    for folder in cell_dirs:
        tcl.raw(f"addpath {folder.resolve()}")
    for cell in sorted({i.cell for i in assembly.instances}):
        tcl.raw(f"load {cell}")
    tcl.raw(f"load {spec.name} -silent")
    tcl.raw("box values 0 0 0 0")

    tcl.comment("Place cells")
    for instance in assembly.instances:
        tcl.raw(f"getcell {instance.cell} child 0 0 parent {instance.offset[0]} {instance.offset[1]}")
        tcl.raw(f"identify {instance.key}")

    tcl.comment("Draw trunks, tracks, drops and vias")
    for layer in ("metal2", "metal3", "metal4", "via2", "via3"):
        for shape_layer, rect, _ in assembly.shapes:
            if shape_layer == layer:
                tcl.paint(layer, rect)

    tcl.comment("Label ports")
    for net, layer, rect in assembly.labels:
        tcl.label(net, layer, rect)
    for index, net in enumerate(spec.ports):
        tcl.raw(f"port {net} index {index + 1}")
        tcl.raw(f"port {net} make {index + 1}")

    tcl.comment("Write the block")
    tcl.raw("select top cell")
    tcl.raw(f"save {spec.name}")
    tcl.raw(f"gds write {gds_path.resolve()}")
    tcl.raw("puts ASTER_DONE")
    tcl.raw("quit -noprompt")
    return tcl.text()


def build_block(spec: BlockSpec, lef_dir: Path, cell_dirs: list[Path], workdir: Path, gds_path: Path) -> Assembly:
    """Assemble a block from its cells' LEF abstracts and write its GDS with Magic."""
    assembly = assemble(spec, lef_dir)
    workdir.mkdir(parents=True, exist_ok=True)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob("*.mag"):
        stale.unlink()
    script = workdir / "block.tcl"
    script.write_text(top_tcl(spec, assembly, cell_dirs, gds_path))
    run_magic(script, workdir, workdir / "block.log")
    return assembly
