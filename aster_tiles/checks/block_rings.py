"""Block guard ring check"""

from __future__ import annotations

import argparse
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from aster_tiles.checks import rings
from aster_tiles.checks.layout import LAYERS, NAME_PROPERTY, TEXTS, Label, LayoutError, load, read_gds

# Conductors that the block check follows and the cuts between them. Poly, diffusion, the wells
# and the substrate are left out, because Magic makes every p+ tap one substrate net and a ring
# joined to its port through the substrate alone must fail.
METALS = ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")
CHAIN = [("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"),
         ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3_m3"), ("via3_m3", "met4"),
         ("capm", "via3_capm"), ("via3_capm", "met4")]

# Label purposes of the top cell, text and pin
LABEL_PURPOSES = (5, 16)


@dataclass(frozen=True)
class BlockRing:
    """One cell instance of a block and the block net that its guard ring must reach."""

    instance: str
    cell: object
    net: str
    ports: dict[str, str] = field(default_factory=dict, hash=False)

    @property
    def cell_name(self) -> str:
        return self.cell if isinstance(self.cell, str) else self.cell.name


@dataclass
class BlockRingResult:
    instance: str
    cell: str
    net: str
    tap: str = "?"
    reached: list[str] = field(default_factory=list)
    cell_check: str = "-"
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems

    def line(self) -> str:
        verdict = "PASS" if self.passed else "FAIL: " + "; ".join(self.problems)
        reached = "+".join(self.reached) or "-"
        return (f"{self.instance:<8} {self.cell:<16} {self.tap:<2} assigned {self.net:<6} "
                f"metal reaches {reached:<8} cell {self.cell_check:<4}  {verdict}")


def instance_name(instance: kdb.Instance) -> str | None:
    value = instance.property(NAME_PROPERTY)
    return None if value is None else str(value)


def cell_labels(layout: kdb.Layout, cell: kdb.Cell, trans: kdb.DCplxTrans | None = None) -> list[Label]:
    """Labels drawn in one cell itself, in the coordinates of its parent when a transformation is given."""
    found = []
    for layer, (number, _) in TEXTS.items():
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    disp = shape.dtext.trans.disp
                    point = kdb.DPoint(disp.x, disp.y)
                    if trans is not None:
                        point = trans * point
                    found.append(Label(shape.text_string, layer, point.x, point.y))
    return found


def largest_tap(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Polygon | None:
    """The tap polygon of a cell with the largest bounding box, which is its guard ring."""
    index = layout.find_layer(*LAYERS["tap"])
    if index is None:
        return None
    taps = kdb.Region(cell.begin_shapes_rec(index)).merged()
    if taps.is_empty():
        return None
    return max(taps.each(), key=lambda polygon: polygon.bbox().area())


def tap_kind(layout: kdb.Layout, cell: kdb.Cell, ring: kdb.Polygon) -> str:
    regions = {}
    for name in ("psdm", "nsdm"):
        index = layout.find_layer(*LAYERS[name])
        regions[name] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
    found = rings.implant_of(kdb.Region(ring), regions["psdm"], regions["nsdm"])
    return "?" if found is None else f"{found}+"


def metal_netlist(layout: kdb.Layout, top: kdb.Cell) -> tuple[kdb.LayoutToNetlist, dict[str, kdb.Region]]:
    """Nets of the flattened top cell over tap and metal only."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in METALS}

    # Split via3 at the MiM top plate, because a via3 on capm does not touch met3
    derived = {"via3_m3": regions["via3"] - regions["capm"], "via3_capm": regions["via3"] & regions["capm"]}
    for name, region in derived.items():
        l2n.register(region, name)
        regions[name] = region

    for name in ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3_m3", "met4",
                 "capm", "via3_capm"):
        l2n.connect(regions[name])
    for a, b in CHAIN:
        l2n.connect(regions[a], regions[b])
    l2n.extract_netlist()
    return l2n, regions


def cell_result(layout: kdb.Layout, cell: kdb.Cell, asked: object, folder: Path) -> rings.RingResult:
    """The cell-level ring check on the copy of a cell that the block GDS holds."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    path = folder / f"{cell.name}.gds"
    layout.write(str(path), options)
    try:
        return rings.check_ring(load(path, cell.name), asked)
    except LayoutError as error:
        return rings.RingResult(cell.name, problems=[str(error)])
    except Exception as error:  # a crash fails this cell, and the block is still checked
        first = "".join(str(error).splitlines()[:1])
        return rings.RingResult(cell.name, problems=[f"check crashed: {type(error).__name__} {first}".strip()])


def find_instances(top: kdb.Cell, asked: list[BlockRing]) -> tuple[dict, list[tuple[str, str]]]:
    """Match every asked ring to one instance of the top cell; also list instances that none asks for."""
    instances = list(top.each_inst())
    by_name: dict[str, list[kdb.Instance]] = {}
    for instance in instances:
        by_name.setdefault(instance_name(instance) or "", []).append(instance)

    matched: dict[str, kdb.Instance | str] = {}
    used: set[int] = set()
    for ring in asked:
        candidates = by_name.get(ring.instance, [])
        if not candidates:
            # Fall back on the cell name when the writer gave no instance names
            candidates = [i for i in instances if instance_name(i) is None and i.cell.name == ring.cell_name]
        if len(candidates) != 1:
            matched[ring.instance] = (f"no instance {ring.instance} in {top.name}" if not candidates
                                      else f"{len(candidates)} instances named {ring.instance}")
            continue
        instance = candidates[0]
        if instance.cell.name != ring.cell_name:
            matched[ring.instance] = (f"instance {ring.instance} is a {instance.cell.name}, "
                                      f"{ring.cell_name} asked")
            continue
        if instance.size() != 1:
            matched[ring.instance] = f"instance {ring.instance} is an array of {instance.size()}"
            continue
        matched[ring.instance] = instance
        used.add(id(instance))

    extra = [(instance_name(i) or i.cell.name, i.cell.name) for i in instances if id(i) not in used]
    return matched, extra


def check_block(gds: str | Path, block: str, asked: list[BlockRing],
                cell_checks: bool = True) -> list[BlockRingResult]:
    """Prove that the ring of every instance of a block reaches its assigned port by metal alone.

    Raises LayoutError on a GDS that is missing, unreadable or holds another top cell."""
    path = Path(gds)
    layout = read_gds(path)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != block:
        names = ", ".join(c.name for c in tops) or "none"
        raise LayoutError(f"{path}: top cell is {names}, expected {block}")
    top = tops[0]

    # Find the instances and their rings before flattening
    matched, extra = find_instances(top, asked)
    results = []
    rings_found: dict[str, kdb.Polygon] = {}
    pins: list[tuple[str, str, Label]] = []
    with tempfile.TemporaryDirectory(prefix="block_rings_") as scratch:
        for ring in asked:
            result = BlockRingResult(ring.instance, ring.cell_name, ring.net)
            results.append(result)
            instance = matched[ring.instance]
            if isinstance(instance, str):
                result.problems.append(instance)
                continue
            child = instance.cell
            polygon = largest_tap(layout, child)
            if polygon is None:
                result.problems.append(f"{child.name} has no tap, so no guard ring")
                continue
            result.tap = tap_kind(layout, child, polygon)
            rings_found[ring.instance] = polygon.transformed(instance.cplx_trans)
            for label in cell_labels(layout, child, instance.dcplx_trans):
                if label.text in ring.ports:
                    pins.append((ring.instance, ring.ports[label.text], label))
            if cell_checks and not isinstance(ring.cell, str):
                checked = cell_result(layout, child, ring.cell, Path(scratch))
                result.cell_check = "PASS" if checked.passed else "FAIL"
                result.problems += [f"cell check: {problem}" for problem in checked.problems]

    # Extract metal nets of the whole block
    labels = cell_labels(layout, top)
    top.flatten(-1, True)
    l2n, regions = metal_netlist(layout, top)
    label_nets: list[tuple[Label, int | None]] = []
    for label in labels:
        net = l2n.probe_net(regions[label.layer], kdb.DPoint(label.x, label.y))
        label_nets.append((label, None if net is None else net.cluster_id))

    pin_nets = []
    for instance, net_name, label in pins:
        net = l2n.probe_net(regions[label.layer], kdb.DPoint(label.x, label.y))
        if net is not None:
            pin_nets.append((instance, net_name, label.text, net.cluster_id))

    # Follow each ring to the labels on its net
    dbu = layout.dbu
    for result in results:
        polygon = rings_found.get(result.instance)
        if polygon is None:
            continue
        point = rings.micron(rings.inner_point(polygon), dbu)
        net = l2n.probe_net(regions["tap"], point)
        if net is None:
            result.problems.append(f"ring tap at ({point.x:.3f}, {point.y:.3f}) is on no net")
            continue
        for label, cluster in label_nets:
            if cluster == net.cluster_id and label.text not in result.reached:
                result.reached.append(label.text)
        own = [(label, cluster) for label, cluster in label_nets if label.text == result.net]
        if not own:
            result.problems.append(f"no top-cell label {result.net}")
        for label, cluster in own:
            if cluster is None:
                result.problems.append(f"label {label.text} at ({label.x:.3f}, {label.y:.3f}) touches no "
                                       f"{label.layer}")
            elif cluster != net.cluster_id:
                result.problems.append(f"ring is not joined by metal to {label.text} at "
                                       f"({label.x:.3f}, {label.y:.3f})")
        others = [text for text in result.reached if text != result.net]
        if others:
            result.problems.append(f"ring is also joined to {', '.join(others)}")

        # Catch shorts to block nets that carry no top-cell label through the cells' own pin labels
        for instance, net_name, port, cluster in pin_nets:
            if cluster == net.cluster_id and net_name != result.net and net_name not in others:
                result.problems.append(f"ring is also joined to {net_name} at pin {port} of {instance}")
                others.append(net_name)

    for name, cell in extra:
        result = BlockRingResult(name, cell, "?", problems=[f"instance {name} has no assigned ring net"])
        results.append(result)
    return results


def slice_rings(name: str) -> list[BlockRing]:
    """The rings of the default amplifier slice and the nets that its floorplan assigns them."""
    from aster_tiles.cells.slice_layout import key_of, spec
    from aster_tiles.params import Slice

    _, placed = spec(Slice(), name)
    return [BlockRing(key_of(p, name), p.cell, p.ring_net, dict(p.nets)) for p in placed]


BLOCKS = {"slice": slice_rings}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m aster_tiles.checks.block_rings",
        description="Check that the guard ring of every cell of a block reaches its assigned block port "
                    "through metal alone, and no other port.")
    parser.add_argument("--gds", type=Path, required=True, help="block GDS file")
    parser.add_argument("--block", required=True, choices=sorted(BLOCKS), help="block, also its top cell")
    parser.add_argument("--no-cell-checks", action="store_true",
                        help="skip the cell-level ring check of each instance")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    asked = BLOCKS[args.block](args.block)
    try:
        results = check_block(args.gds, args.block, asked, cell_checks=not args.no_cell_checks)
    except LayoutError as error:
        print(f"block rings: {error}", file=sys.stderr)
        return 2
    failed = 0
    for result in results:
        print(result.line(), flush=True)
        failed += not result.passed
    print(f"block rings: {len(results) - failed} of {len(results)} rings of {args.block} pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
