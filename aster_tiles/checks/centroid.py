"""Common-centroid check"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field, fields
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from aster_tiles.checks.layout import Layout, LayoutError, cell_arguments, load
from aster_tiles.place import DUMMY, dummy_ring_complete, worst_centroid_offset
from aster_tiles.route import Bipolar, Chain, Plate, Unit

# A group centroid passes while it lies less than this many placement steps from the array centre
CENTROID_LIMIT = Fraction(1)

# Matched members of the slice that the block mode reads by default
MATCHED = ("pair", "load", "st2")

EMPTY = "-"
UNKNOWN = "?"
UNLABELLED = "unlabelled net"
SHORT = {DUMMY: ".", EMPTY: EMPTY, UNKNOWN: UNKNOWN}


class CentroidError(Exception):
    """A unit array that cannot be read back into a group order."""


@dataclass
class Result:
    name: str
    order: list[list[str]] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    unclassified: list[str] = field(default_factory=list)
    mismatches: list[str] = field(default_factory=list)
    worst: Fraction | None = None
    worst_group: str | None = None
    single: bool = False
    ring: bool | None = None
    ring_asked: bool = True

    @property
    def passed(self) -> bool:
        return not self.errors and not self.unclassified and not self.mismatches

    def report(self) -> list[str]:
        lines = [f"{self.name}: order read" if self.order else f"{self.name}: no order read"]
        lines += ["    " + row for row in format_order(self.order)]
        lines += [f"    {line}" for line in self.unclassified + self.mismatches]
        if self.single:
            lines.append("    centroid: one device, no matched group")
        elif self.worst is not None:
            lines.append(f"    centroid: worst offset {float(self.worst):.2f} steps ({self.worst_group}), "
                         f"limit below {CENTROID_LIMIT}")
        if self.ring is not None:
            lines.append(f"    dummy ring: {'complete' if self.ring else 'INCOMPLETE'}")
        elif not self.ring_asked:
            lines.append("    dummy ring: none asked")
        reasons = list(self.errors)
        if self.unclassified:
            units = sum(site != EMPTY for row in self.order for site in row)
            reasons.insert(0, f"{len(self.unclassified)} of {units} units unclassifiable")
        if self.mismatches:
            reasons.append(f"{len(self.mismatches)} of {sum(map(len, self.order))} sites differ from the pattern")
        lines.append(f"    {self.name}: PASS" if self.passed else f"    {self.name}: FAIL: {'; '.join(reasons)}")
        return lines


def format_order(order: list[list[str]]) -> list[str]:
    """Rows top to bottom with their numbers, one short group name a site."""
    width = max((len(SHORT.get(name, name)) for row in order for name in row), default=1)
    lines = [f"row {index:2}: " + " ".join(SHORT.get(name, name).ljust(width) for name in row).rstrip()
             for index, row in enumerate(order)]
    return lines[::-1]


def interior_point(polygon: kdb.Polygon, dbu: float) -> tuple[float, float]:
    """A point inside a polygon, in microns."""
    if not polygon.is_box():
        # Average the corners of the largest trapezoid because the mean of a concave outline can fall outside it
        pieces = polygon.decompose_trapezoids()
        points = list(max(pieces, key=lambda piece: piece.area()).each_point())
    else:
        points = list(polygon.each_point_hull())
    return (sum(p.x for p in points) * dbu / len(points), sum(p.y for p in points) * dbu / len(points))


def block_groups(groups: dict, nets: dict[str, str]) -> dict:
    """Each group's unit with its port nets renamed to the block nets on those ports."""
    renamed = {}
    for name, unit in groups.items():
        values = {}
        for item in fields(unit):
            port = getattr(unit, item.name)
            if port not in nets:
                raise CentroidError(f"group {name}: port {port} has no block net")
            values[item.name] = nets[port]
        renamed[name] = type(unit)(**values)
    return renamed


def group_keys(cell, nets: dict[str, str] | None = None) -> dict[tuple, str]:
    """The nets each group's unit must show, keyed to the group name; nets renames ports to block nets."""
    keys: dict[tuple, str] = {}
    groups = cell.groups if nets is None else block_groups(cell.groups, nets)
    for name, unit in groups.items():
        if isinstance(unit, Plate):
            key = ("plate", unit.top, unit.bottom)
        elif isinstance(unit, Unit):
            key = ("mos", unit.gate, frozenset((unit.source, unit.drain)))
        elif isinstance(unit, Bipolar):
            key = ("bipolar", unit.emitter, unit.base)
        elif isinstance(unit, Chain):
            key = ("chain", unit.first, unit.last)
        else:
            raise CentroidError(f"group {name} is no transistor, capacitor, bipolar or resistor unit")
        if key in keys:
            raise CentroidError(f"groups {keys[key]} and {name} have the same nets")
        keys[key] = name
    kinds = {key[0] for key in keys}
    if not kinds:
        raise CentroidError("the cell table gives no groups")
    if len(kinds) != 1:
        raise CentroidError(f"groups mix unit kinds ({', '.join(sorted(kinds))})")
    return keys


class NetNamer:
    """Port names of probed nets, cached by cluster."""

    def __init__(self, layout: Layout):
        self.layout = layout
        self.names: dict[int, str] = {}

    def __call__(self, net: kdb.Net | None) -> str:
        if net is None:
            return "no net"
        if net.cluster_id not in self.names:
            labels = self.layout.net_labels(net)
            if len(labels) == 1:
                self.names[net.cluster_id] = labels[0]
            elif labels:
                self.names[net.cluster_id] = "short of " + "+".join(labels)
            else:
                self.names[net.cluster_id] = UNLABELLED
        return self.names[net.cluster_id]


def shapes_in(layout: Layout, region: kdb.Region, boxes: list[tuple]) -> list[list[tuple[float, float]]]:
    """Probe points of a region's polygons, sorted into the unit boxes that hold them."""
    found: list[list[tuple[float, float]]] = [[] for _ in boxes]
    for polygon in region.each_merged():
        x, y = interior_point(polygon, layout.dbu)
        for index, (x1, y1, x2, y2) in enumerate(boxes):
            if x1 < x < x2 and y1 < y < y2:
                found[index].append((x, y))
                break
    return found


def unit_key(layout: Layout, namer: NetNamer, kind: str, probes: dict) -> tuple[tuple | None, str]:
    """The nets of one unit as a group key, or None with the reason it cannot be classified."""
    if kind == "plate":
        if not probes["capm"]:
            return None, "no capacitor top plate"
        tops = {namer(layout.net_at("capm", x, y)) for x, y in probes["capm"]}
        bottoms = {namer(layout.net_at("met3", x, y)) for x, y in probes["capm"]}
        if len(tops) != 1 or len(bottoms) != 1:
            return None, f"plates on several nets (top {sorted(tops)}, bottom {sorted(bottoms)})"
        return ("plate", tops.pop(), bottoms.pop()), ""
    if kind == "bipolar":
        if not probes["emitter"]:
            return None, "no emitter diffusion"
        if not probes["base"]:
            return None, "no n+ base tap"
        emitters = {namer(layout.net_at("sd", x, y)) for x, y in probes["emitter"]}
        bases = {namer(layout.net_at("tap", x, y)) for x, y in probes["base"]}
        if len(emitters) != 1 or len(bases) != 1:
            return None, f"terminals on several nets (emitter {sorted(emitters)}, base {sorted(bases)})"
        return ("bipolar", emitters.pop(), bases.pop()), ""
    if not probes["gate"]:
        return None, "no gate"
    gate_nets = {}
    for x, y in probes["gate"]:
        net = layout.net_at("poly_wire", x, y)
        gate_nets[net.cluster_id if net else None] = namer(net)
    if len(gate_nets) != 1:
        return None, f"gates on {len(gate_nets)} nets ({', '.join(sorted(gate_nets.values()))})"
    if not probes["sd"]:
        return None, "no source or drain diffusion"
    strips = frozenset(namer(layout.net_at("sd", x, y)) for x, y in probes["sd"])
    return ("mos", next(iter(gate_nets.values())), strips), ""


def probe_regions(layout: Layout, kind: str) -> dict[str, kdb.Region]:
    """The regions whose pieces inside a unit box carry that unit's nets."""
    if kind == "plate":
        return {"capm": layout.region("capm")}
    if kind == "bipolar":
        # Leave the p+ collector rings out, because they are the substrate and carry no group net
        return {"emitter": layout.region("sd") - layout.region("tap"),
                "base": layout.region("tap") & layout.region("nsdm")}
    return {"gate": layout.region("gate"), "sd": layout.region("sd")}


def walk_chains(layout: Layout, namer: NetNamer, keys: dict[tuple, str],
                ends: list[list[tuple[float, float]]]) -> list[tuple[str | None, str]]:
    """Group of every resistor segment, read by following each chain from its first port, or None and why."""
    reasons: dict[int, str] = {}
    claims: dict[int, list[str]] = {index: [] for index in range(len(ends))}

    # Read the two end nets of every segment
    nets: dict[int, kdb.Net] = {}
    segment_nets: dict[int, tuple[int, int]] = {}
    at_net: dict[int, list[int]] = {}
    for index, points in enumerate(ends):
        if len(points) != 2:
            reasons[index] = f"{len(points)} poly ends in the segment box, two expected"
            continue
        probed = [layout.net_at("poly_wire", x, y) for x, y in points]
        if None in probed:
            reasons[index] = "a poly end is on no net"
            continue
        for net in probed:
            nets[net.cluster_id] = net
            at_net.setdefault(net.cluster_id, []).append(index)
        segment_nets[index] = (probed[0].cluster_id, probed[1].cluster_id)

    def other_end(index: int, net: int) -> int:
        first, last = segment_nets[index]
        return last if first == net else first

    # Mark every segment that meets a branch
    for net, indices in at_net.items():
        if len(indices) >= 3 and namer(nets[net]) == UNLABELLED:
            reason = f"an end shares an unlabelled net with {len(indices) - 1} other segment ends"
            for index in indices:
                reasons.setdefault(index, reason)

    for (_, first, last), group in keys.items():
        # Take segments with both ends on the port of a group that starts and ends there
        if first == last:
            for index, pair in segment_nets.items():
                if all(namer(nets[net]) == first for net in pair):
                    claims[index].append(group)
            continue

        # Follow the chain from its first port
        start = layout.port_net(first).cluster_id
        leaving = at_net.get(start, [])
        if len(leaving) != 1:
            for index in leaving:
                reasons.setdefault(index, f"port {first} meets {len(leaving)} segment ends")
            continue
        path = [leaving[0]]
        net = other_end(path[0], start)
        failure = ""
        while namer(nets[net]) == UNLABELLED:
            onward = [index for index in at_net[net] if index != path[-1]]
            if not onward:
                failure = f"the chain from {first} stops at an unlabelled net"
                break
            if len(onward) > 1:
                failure = f"the chain from {first} branches at an unlabelled net"
                break
            path.append(onward[0])
            net = other_end(onward[0], net)
        if not failure and namer(nets[start]) != first:
            failure = f"port {first} lies on a {namer(nets[start])}"
        elif not failure and namer(nets[net]) != last:
            failure = f"the chain from {first} ends on {namer(nets[net])}, not {last}"
        for index in path:
            if failure:
                reasons.setdefault(index, failure)
            else:
                claims[index].append(group)

    # Give each segment its one group
    found = []
    for index in range(len(ends)):
        if index in reasons:
            found.append((None, reasons[index]))
        elif len(claims[index]) == 1:
            found.append((claims[index][0], ""))
        elif claims[index]:
            found.append((None, f"on the chains of {' and '.join(claims[index])}"))
        else:
            found.append((None, "no chain from a port reaches it"))
    return found


def describe(key: tuple) -> str:
    if key[0] == "plate":
        return f"top {key[1]}, bottom {key[2]}"
    if key[0] == "bipolar":
        return f"emitter {key[1]}, base {key[2]}"
    return f"gate {key[1]}, source/drain {', '.join(sorted(key[2]))}"


def read_sites(layout: Layout, cell, nets: dict[str, str] | None = None) -> tuple[list[list[str]], list[str]]:
    """Group name of every site (rows bottom to top) and the reasons any unit failed to classify."""
    keys = group_keys(cell, nets)
    kind = next(iter(keys))[0]
    placements = [p for p in layout.placements if p.cell == cell.unit_name]
    if not placements:
        raise CentroidError(f"no instance of {cell.unit_name}")

    # Map positions to sites
    dbu = layout.dbu
    xs = sorted({round(p.x / dbu) for p in placements})
    ys = sorted({round(p.y / dbu) for p in placements})
    step = min((b - a for a, b in zip(xs, xs[1:])), default=1)
    off_grid = [x * dbu for x in xs if (x - xs[0]) % step]
    if off_grid:
        listed = ", ".join(f"{x:g}" for x in off_grid)
        raise CentroidError(f"units at x = {listed} um are off the column pitch of {step * dbu:g} um")
    columns = (xs[-1] - xs[0]) // step + 1
    sites = [[EMPTY] * columns for _ in ys]
    where = [(ys.index(round(p.y / dbu)), (round(p.x / dbu) - xs[0]) // step) for p in placements]
    stacked = sorted({site for site in where if where.count(site) > 1})
    if stacked:
        listed = ", ".join(f"row {row}, column {col}" for row, col in stacked)
        raise CentroidError(f"several units placed at {listed}")

    # Probe each unit's nets
    boxes = [p.box for p in placements]
    namer = NetNamer(layout)
    if kind == "chain":
        found = walk_chains(layout, namer, keys, shapes_in(layout, layout.region("poly_wire"), boxes))
    else:
        probes = {name: shapes_in(layout, region, boxes) for name, region in probe_regions(layout, kind).items()}
        found = []
        for index in range(len(placements)):
            key, reason = unit_key(layout, namer, kind, {name: probes[name][index] for name in probes})
            if key is not None and key in keys:
                found.append((keys[key], ""))
            else:
                found.append((None, f"nets match no group ({describe(key)})" if key is not None else reason))

    # Fill the sites
    problems = []
    for (row, col), (group, reason) in zip(where, found):
        sites[row][col] = UNKNOWN if group is None else group
        if group is None:
            problems.append(f"row {row}, column {col}: unclassifiable, {reason}")
    return sites, problems


def read_order(layout: Layout, cell) -> list[list[str]]:
    """Group name of every site, rows bottom to top; raises CentroidError on any unclassifiable unit."""
    sites, problems = read_sites(layout, cell)
    if problems:
        raise CentroidError("; ".join(problems))
    return sites


def worst_group(grid: list[list[str]], names: list[str]) -> tuple[str, Fraction]:
    """The group whose centroid lies farthest from the array centre, with that offset in steps."""
    offsets = [(worst_centroid_offset(grid, [name]), name) for name in names]
    offset, name = max(offsets, key=lambda item: item[0])
    return name, offset


def ring_complete(grid: list[list[str]]) -> bool:
    """Outer rows and columns all dummies; a single row or column needs a dummy at each end."""
    if len(grid) == 1:
        return grid[0][0] == DUMMY and grid[0][-1] == DUMMY
    if len(grid[0]) == 1:
        return grid[0][0] == DUMMY and grid[-1][0] == DUMMY
    return dummy_ring_complete(grid, 1)


def compare(order: list[list[str]], pattern: list[list[str]]) -> list[str]:
    shape = (len(order), len(order[0]))
    asked = (len(pattern), len(pattern[0]))
    if shape != asked:
        return [f"read {shape[0]} x {shape[1]} sites, pattern has {asked[0]} x {asked[1]}"]
    return [f"row {row}, column {col}: read {order[row][col]}, pattern has {pattern[row][col]}"
            for row in range(shape[0]) for col in range(shape[1]) if order[row][col] != pattern[row][col]]


def check_order(name: str, order: list[list[str]], pattern: list[list[str]], groups,
                ring_asked: bool = True) -> Result:
    """Judge an order read back against the pattern, the centroid limit and the dummy ring."""
    result = Result(name, order=order, ring_asked=ring_asked)
    result.mismatches = compare(order, pattern)
    if sum(len(row) for row in pattern) == 1:
        result.single = True
        return result

    # Check matched-group centroids
    matched = [group for group in groups if group != DUMMY]
    missing = [group for group in matched if not any(group in row for row in order)]
    result.errors += [f"group {group} has no unit" for group in missing]
    present = [group for group in matched if group not in missing]
    if present:
        result.worst_group, result.worst = worst_group(order, present)
        if result.worst >= CENTROID_LIMIT:
            result.errors.append(f"centroid of {result.worst_group} is {float(result.worst):.2f} steps "
                                 f"off centre, limit below {CENTROID_LIMIT}")

    # Check the dummy ring
    if not ring_asked:
        return result
    result.ring = ring_complete(order)
    if not result.ring:
        result.errors.append("dummy ring incomplete")
    return result


def check_cell(layout: Layout, cell, nets: dict[str, str] | None = None, name: str | None = None) -> Result:
    """Order, centroids and dummy ring of one cell read back from its layout."""
    name = name or cell.name
    try:
        order, problems = read_sites(layout, cell, nets)
    except (CentroidError, LayoutError) as error:
        return Result(name, errors=[str(error)])
    ring_asked = getattr(cell, "dummy_ring_asked", True)
    result = check_order(name, order, cell.pattern, cell.groups, ring_asked)
    result.unclassified = problems
    return result


def check_file(gds: Path, cell) -> Result:
    try:
        layout = load(gds, cell.name)
    except LayoutError as error:
        return Result(cell.name, errors=[str(error)])
    return check_cell(layout, cell)


def check_block(gds: Path, member: str, cell, nets: dict[str, str] | None = None,
                block: str | None = None) -> Result:
    """Order, centroids and dummy ring of one cell placed in a block, its units named by block nets.

    The member is the instance name or the cell name in the block's top cell, and nets gives the
    block net on each port of the cell (the same names when omitted)."""
    try:
        layout = load(gds, block, member, nets if nets is not None else {port: port for port in cell.ports})
    except LayoutError as error:
        return Result(member, errors=[str(error)])
    return check_cell(layout, cell, nets, member)


def block_members(block, placed, names) -> list[tuple[str, object, dict[str, str]]]:
    """Key, cell object and port nets of each named member of a block spec."""
    members = {member.key: member for member in block.members}
    unknown = [name for name in names if name not in members]
    if unknown:
        raise CentroidError(f"block {block.name} has no member {', '.join(unknown)}")
    cells = {p.cell.name: p.cell for p in placed}
    return [(name, cells[members[name].cell], dict(members[name].nets)) for name in names]


def block_main(argv: list[str]) -> int:
    from aster_tiles.cells.slice_layout import spec
    from aster_tiles.params import Slice

    parser = argparse.ArgumentParser(prog="python -m aster_tiles.checks.centroid --block",
                                     description="Read the matched arrays of a slice back from the block GDS.")
    parser.add_argument("--block", type=Path, required=True, metavar="GDS", help="GDS of the assembled slice")
    parser.add_argument("name", help="top cell of the slice (the --name of slice_layout)")
    parser.add_argument("--members", nargs="+", default=list(MATCHED), metavar="KEY",
                        help=f"instance keys to check (default {' '.join(MATCHED)})")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    try:
        members = block_members(*spec(Slice(), args.name), args.members)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2

    passed = 0
    for key, cell, nets in members:
        try:
            result = check_block(args.block, key, cell, nets, args.name)
        except Exception as error:  # a crash on one member fails it and the run goes on
            result = Result(key, errors=[f"check crashed: {type(error).__name__}: {error}"])
        print("\n".join(result.report()), flush=True)
        passed += result.passed
    print(f"centroid: {passed} of {len(members)} members of {args.name} pass")
    return 0 if passed == len(members) else 1


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if any(arg == "--block" or arg.startswith("--block=") for arg in argv):
        return block_main(argv)
    try:
        cells, folder = cell_arguments("centroid", "Read unit order, centroids and dummy ring back from GDS.", argv)
    except SystemExit as stop:
        return stop.code

    passed = 0
    for cell in cells:
        try:
            result = check_file(folder / f"{cell.name}.gds", cell)
        except Exception as error:  # a crash on one cell fails it and the run goes on
            result = Result(cell.name, errors=[f"check crashed: {type(error).__name__}: {error}"])
        print("\n".join(result.report()), flush=True)
        passed += result.passed
    print(f"centroid: {passed} of {len(cells)} cells pass")
    return 0 if passed == len(cells) else 1


if __name__ == "__main__":
    sys.exit(main())
