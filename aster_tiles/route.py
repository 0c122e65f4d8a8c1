"""Channel router"""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from operator import attrgetter

from aster_tiles.magic import DeviceView, Rect

# Sizes in internal units of 5 nm
VIA1 = 52
VIA2 = 56
VIA3 = 64
TRUNK = 60
TRACK = 100
STUB_END = 30
SPINE = 80
SPINE_PITCH = 140
COLUMN_GAP = 100
CHANNEL_MARGIN = 60
TRUNK_OVERHANG = 60


@dataclass(frozen=True)
class Unit:
    """One device instance: its gate, source and drain nets."""

    gate: str
    source: str
    drain: str


@dataclass(frozen=True)
class Plate:
    """One capacitor unit: its top-plate (capm) and bottom-plate (met3) nets."""

    top: str
    bottom: str

    # Route the top plate as a gate and the bottom plate as both strips
    gate = property(attrgetter("top"))
    source = drain = property(attrgetter("bottom"))


@dataclass(frozen=True)
class Bipolar:
    """One bipolar unit: its emitter and base nets; the collector is the substrate."""

    emitter: str
    base: str

    # Route the emitter pad as a gate and the base pads as both strips
    gate = property(attrgetter("emitter"))
    source = drain = property(attrgetter("base"))


@dataclass(frozen=True)
class Stack:
    """Stub layers of the strips and gates, and the vias that drop each stub onto its met2 trunk."""

    strip: str = "metal1"
    strip_vias: tuple[str, ...] = ("via1",)
    gate: str = "metal1"
    gate_vias: tuple[str, ...] = ("via1",)
    width: int = VIA1
    strap: bool = True
    pad: tuple[str, int, int] | None = None
    margin: int = CHANNEL_MARGIN
    overhang: int = TRUNK_OVERHANG
    column_gap: int = COLUMN_GAP


MOS_STACK = Stack()

# MiM plates need 1.2 um to any other met3 (capm.2b) and capm 1.34 um to it (capm.11), so channel
# margins, column gaps and the spine offset grow to 1.3 um. A met3 pad meets the met3 area rule
# where via3 lands on via2.
CAP_STACK = Stack(strip="metal3", strip_vias=("via2",), gate="metal4", gate_vias=("via3", "via2"),
                  width=80, strap=False, pad=("metal3", 120, 100), margin=260, overhang=260,
                  column_gap=240)
VIA_SIZE = {"via1": VIA1, "via2": VIA2, "via3": VIA3}


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str


@dataclass
class Routed:
    """Everything the top cell draws besides the ring."""

    instances: list[tuple[str, int, int]] = field(default_factory=list)
    shapes: list[Shape] = field(default_factory=list)
    labels: list[tuple[str, str, Rect]] = field(default_factory=list)
    spines: dict[str, Rect] = field(default_factory=dict)
    channels: list[tuple[int, int]] = field(default_factory=list)
    extent: Rect = (0, 0, 0, 0)

    def wire_length(self, net: str) -> int:
        """Drawn centre-line length of a net's trunks, spines and stubs, in internal units."""
        total = 0
        for shape in self.shapes:
            if shape.net == net and shape.layer.startswith("metal"):
                x1, y1, x2, y2 = shape.rect
                total += max(x2 - x1, y2 - y1)
        return total

    def via_count(self, net: str) -> int:
        return sum(1 for s in self.shapes if s.net == net and s.layer.startswith("via"))


def shift(rect: Rect, dx: int, dy: int) -> Rect:
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def centred(x: int, y: int, width: int, height: int) -> Rect:
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def row_nets(row: list[Unit | None]) -> tuple[list[str], list[str]]:
    """Gate nets and source/drain nets of one row, in first-seen order."""
    gates: list[str] = []
    strips: list[str] = []
    for unit in row:
        if unit is None:
            continue
        if unit.gate not in gates:
            gates.append(unit.gate)
        for net in (unit.source, unit.drain):
            if net not in strips:
                strips.append(net)
    return gates, strips


def strip_nets(unit: Unit, count: int) -> list[str]:
    """Alternate source and drain along the strips, source first."""
    return [unit.source if index % 2 == 0 else unit.drain for index in range(count)]


def route_array(device: DeviceView, grid: list[list[Unit | Plate | Bipolar | None]], net_order: list[str],
                origin: tuple[int, int] = (0, 0), stack: Stack = MOS_STACK,
                mirrored: tuple[tuple[str, str], ...] = ()) -> Routed:
    """Place units on a pitch grid (rows bottom to top) and draw trunks, stubs and spines.

    Each pair (right, left) of `mirrored` puts the left net's spine left of the array, at the mirror
    image of the right net's spine through the array centre."""
    routed = Routed()
    bx1, by1, bx2, by2 = device.bbox
    width = bx2 - bx1
    height = by2 - by1
    pitch = width + stack.column_gap
    columns = max(len(row) for row in grid)
    left_of = {left: right for right, left in mirrored}
    for right, left in mirrored:
        if right not in net_order or left not in net_order or right in left_of or left == right:
            raise ValueError(f"mirrored pair {right}/{left} is not two distinct nets of the cell")
    right_nets = [net for net in net_order if net not in left_of]
    left_columns = max((right_nets.index(right) + 1 for right in left_of.values()), default=0)
    x_left = origin[0] + stack.overhang
    if left_columns:
        x_left += left_columns * SPINE_PITCH + stack.overhang
    y = origin[1]

    # Allocate channel tracks: gate nets of the row below, a spare track, strip nets of the row above
    tracks: dict[tuple[int, str], int] = {}
    row_base: list[int] = []
    for channel in range(len(grid) + 1):
        below = row_nets(grid[channel - 1])[0] if channel > 0 else []
        above = row_nets(grid[channel])[1] if channel < len(grid) else []
        names = [("gate", net) for net in below]
        if below and above:
            names.append(("spare", ""))
        names += [("strip", net) for net in above]
        channel_start = y
        y += stack.margin
        for kind, net in names:
            centre = y + TRACK // 2
            if kind == "gate":
                tracks[(channel, "g:" + net)] = centre
            elif kind == "strip":
                tracks[(channel, "s:" + net)] = centre
            y += TRACK
        y += stack.margin
        routed.channels.append((channel_start, y))
        if channel < len(grid):
            row_base.append(y)
            y += height
    y_top = y

    array_right = x_left + columns * pitch - stack.column_gap
    spine_x = {net: array_right + stack.overhang + SPINE_PITCH // 2 + index * SPINE_PITCH
               for index, net in enumerate(right_nets)}
    for left, right in left_of.items():
        spine_x[left] = x_left + array_right - spine_x[right]
    trunk_x1 = origin[0]
    trunk_x2 = max(spine_x.values()) + SPINE // 2 + TRUNK_OVERHANG

    def add(layer: str, rect: Rect, net: str) -> None:
        routed.shapes.append(Shape(layer, rect, net))

    def drop(x: int, y: int, vias: tuple[str, ...], net: str) -> None:
        if stack.pad and len(vias) > 1:
            add(stack.pad[0], centred(x, y, stack.pad[1], stack.pad[2]), net)
        for via in vias:
            add(via, centred(x, y, VIA_SIZE[via], VIA_SIZE[via]), net)

    half = stack.width // 2

    # Place units and draw their stubs
    for row_index, row in enumerate(grid):
        for col_index, unit in enumerate(row):
            if unit is None:
                continue
            ox = x_left + col_index * pitch - bx1
            oy = row_base[row_index] - by1
            routed.instances.append((f"u{row_index}_{col_index}", ox, oy))
            for strip, net in zip(device.strips, strip_nets(unit, len(device.strips))):
                sx1, sy1, sx2, sy2 = shift(strip, ox, oy)
                cx = (sx1 + sx2) // 2
                ty = tracks[(row_index, "s:" + net)]
                add(stack.strip, (cx - half, ty - half - STUB_END, cx + half, sy1 + (sy2 - sy1) // 2), net)
                drop(cx, ty, stack.strip_vias, net)
            pads = [shift(g, ox, oy) for g in device.gates]
            strap = (pads[0][0], min(p[1] for p in pads), pads[-1][2], max(p[3] for p in pads))
            if stack.strap:
                add(stack.gate, strap, unit.gate)
            middle = pads[len(pads) // 2]
            gx = (middle[0] + middle[2]) // 2
            ty = tracks[(row_index + 1, "g:" + unit.gate)]
            add(stack.gate, (gx - half, strap[1], gx + half, ty + half + STUB_END), unit.gate)
            drop(gx, ty, stack.gate_vias, unit.gate)

    # Draw trunks at full width and drop them onto their spines
    used: dict[str, list[int]] = defaultdict(list)
    for (channel, key), ty in sorted(tracks.items(), key=lambda item: item[1]):
        net = key[2:]
        used[net].append(ty)
        add("metal2", (trunk_x1, ty - TRUNK // 2, trunk_x2, ty + TRUNK // 2), net)
        add("via2", centred(spine_x[net], ty, VIA2, VIA2), net)

    # Draw spines over one common span so that matched nets get equal lengths
    all_tracks = [ty for ys in used.values() for ty in ys]
    span = (min(all_tracks) - TRUNK // 2 - 20, max(all_tracks) + TRUNK // 2 + 20)
    for net in net_order:
        if net not in used:
            continue
        x = spine_x[net]
        rect = (x - SPINE // 2, span[0], x + SPINE // 2, span[1])
        add("metal3", rect, net)
        routed.spines[net] = rect

    routed.extent = (origin[0], origin[1], trunk_x2, y_top)
    return routed


@dataclass(frozen=True)
class Segment:
    """One resistor segment: the nets at its bottom and top ends."""

    bottom: str
    top: str


@dataclass(frozen=True)
class Chain:
    """A resistor of segments in series between two ports."""

    first: str
    last: str


# The kit's generator spaces res_xhigh_po segments 0.48 um apart
SEGMENT_GAP = 96
RES_STACK = Stack(column_gap=SEGMENT_GAP)


def pack_links(links: list[tuple[int, int, str]]) -> list[list[tuple[int, int, str]]]:
    """Put links (first column, last column, net) on as few tracks as leave a free column between them."""
    tracks: list[list[tuple[int, int, str]]] = []
    for link in sorted(links):
        for track in tracks:
            if track[-1][1] < link[0]:
                track.append(link)
                break
        else:
            tracks.append([link])
    return tracks


def route_series(device: DeviceView, row: list[Segment], net_order: list[str],
                 origin: tuple[int, int] = (0, 0), stack: Stack = RES_STACK) -> Routed:
    """Place segments in one row and join their ends in series on met2 links above and below."""
    routed = Routed()
    bx1, by1, bx2, by2 = device.bbox
    width = bx2 - bx1
    height = by2 - by1
    pitch = width + stack.column_gap
    x_left = origin[0] + stack.overhang
    ports = set(net_order)

    # Sort the ends of each channel into links between two segments and port trunks
    ends: list[dict[str, list[int]]] = [defaultdict(list), defaultdict(list)]
    for col, segment in enumerate(row):
        ends[0][segment.bottom].append(col)
        ends[1][segment.top].append(col)
    layouts = []
    for channel in ends:
        links, trunks = [], []
        for net, cols in channel.items():
            if net in ports:
                trunks.append(net)
            elif len(cols) == 2:
                links.append((cols[0], cols[1], net))
            else:
                raise ValueError(f"net {net} joins {len(cols)} segment ends in one channel, a link needs two")
        trunks.sort(key=net_order.index)
        layouts.append((pack_links(links), trunks))

    # Stack port trunks outside and links next to the row
    tracks: dict[tuple[int, str], int] = {}
    y = origin[1]

    def stack_tracks(channel: int, names: list[str]) -> None:
        nonlocal y
        start = y
        y += stack.margin
        for name in names:
            tracks[(channel, name)] = y + TRACK // 2
            y += TRACK
        y += stack.margin
        routed.channels.append((start, y))

    link_tracks = [[f"link{index}" for index in range(len(layouts[c][0]))] for c in range(2)]
    stack_tracks(0, layouts[0][1] + link_tracks[0][::-1])
    row_base = y
    y += height
    stack_tracks(1, link_tracks[1] + layouts[1][1][::-1])
    y_top = y

    array_right = x_left + len(row) * pitch - stack.column_gap
    spine_x = {net: array_right + stack.overhang + SPINE_PITCH // 2 + index * SPINE_PITCH
               for index, net in enumerate(net_order)}
    trunk_x1 = origin[0]
    trunk_x2 = max(spine_x.values()) + SPINE // 2 + TRUNK_OVERHANG
    half = stack.width // 2

    def add(layer: str, rect: Rect, net: str) -> None:
        routed.shapes.append(Shape(layer, rect, net))

    # Place segments and draw a stub from each end pad to its track
    centres = []
    for col, segment in enumerate(row):
        ox = x_left + col * pitch - bx1
        oy = row_base - by1
        routed.instances.append((f"u0_{col}", ox, oy))
        bottom, top = (shift(pad, ox, oy) for pad in device.strips)
        cx = (bottom[0] + bottom[2]) // 2
        centres.append(cx)
        for channel, pad, net in ((0, bottom, segment.bottom), (1, top, segment.top)):
            if net in ports:
                ty = tracks[(channel, net)]
            else:
                index = next(i for i, track in enumerate(layouts[channel][0]) if any(l[2] == net for l in track))
                ty = tracks[(channel, f"link{index}")]
            middle = (pad[1] + pad[3]) // 2
            if channel == 0:
                add(stack.strip, (cx - half, ty - half - STUB_END, cx + half, middle), net)
            else:
                add(stack.strip, (cx - half, middle, cx + half, ty + half + STUB_END), net)
            add("via1", centred(cx, ty, VIA1, VIA1), net)

    # Draw links between their two segments
    for channel in range(2):
        for index, track in enumerate(layouts[channel][0]):
            ty = tracks[(channel, f"link{index}")]
            for first, last, net in track:
                add("metal2", (centres[first] - half - STUB_END, ty - TRUNK // 2,
                                      centres[last] + half + STUB_END, ty + TRUNK // 2), net)

    # Draw port trunks at full width and drop them onto spines of one common span
    used = []
    for channel in range(2):
        for net in layouts[channel][1]:
            ty = tracks[(channel, net)]
            used.append(ty)
            add("metal2", (trunk_x1, ty - TRUNK // 2, trunk_x2, ty + TRUNK // 2), net)
            add("via2", centred(spine_x[net], ty, VIA2, VIA2), net)
    span = (min(used) - TRUNK // 2 - 20, max(used) + TRUNK // 2 + 20)
    for net in net_order:
        if any(net in layouts[c][1] for c in range(2)):
            x = spine_x[net]
            rect = (x - SPINE // 2, span[0], x + SPINE // 2, span[1])
            add("metal3", rect, net)
            routed.spines[net] = rect

    routed.extent = (origin[0], origin[1], trunk_x2, y_top)
    return routed
