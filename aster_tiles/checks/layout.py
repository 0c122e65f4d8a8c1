"""GDS reader for the layout checks"""

from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

# GDS layer and datatype of the sky130 drawing layers that the checks read
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Label layers, one for each conductor that carries port names
TEXTS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}


# GDS property that holds an instance name
NAME_PROPERTY = 61


class LayoutError(Exception):
    """A GDS that cannot be read or does not hold the expected cell."""


@dataclass(frozen=True)
class Placement:
    """One instance of a subcell in the top cell, in microns."""

    cell: str
    x: float
    y: float
    box: tuple[float, float, float, float]


@dataclass
class Label:
    text: str
    layer: str
    x: float
    y: float


@dataclass
class Layout:
    """A flattened cell with its connectivity."""

    path: Path
    name: str
    layout: kdb.Layout
    l2n: kdb.LayoutToNetlist
    regions: dict[str, kdb.Region]
    placements: list[Placement] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    @property
    def dbu(self) -> float:
        return self.layout.dbu

    def region(self, name: str) -> kdb.Region:
        """Flat shapes of one drawing or derived layer, in database units; merge before measuring."""
        return self.regions[name]

    def net_at(self, layer: str, x: float, y: float) -> kdb.Net | None:
        """The net under a point (microns) on one conductor."""
        return self.l2n.probe_net(self.regions[layer], kdb.DPoint(x, y))

    def net_name(self, net: kdb.Net | None) -> str | None:
        """The port name of a net, None when it carries no label."""
        if net is None:
            return None
        names = self.net_labels(net)
        return names[0] if len(names) == 1 else None

    def net_labels(self, net: kdb.Net) -> list[str]:
        """Every label that lies on this net."""
        found = []
        for label in self.labels:
            other = self.net_at(label.layer, label.x, label.y)
            if other is not None and other.cluster_id == net.cluster_id and label.text not in found:
                found.append(label.text)
        return found

    def port_net(self, text: str) -> kdb.Net:
        """The net of a port label; raises LayoutError when it is missing or on no metal."""
        for label in self.labels:
            if label.text == text:
                net = self.net_at(label.layer, label.x, label.y)
                if net is None:
                    raise LayoutError(f"{self.path}: label {text} on {label.layer} touches no {label.layer}")
                return net
        raise LayoutError(f"{self.path}: no label {text}")


def read_gds(path: Path) -> kdb.Layout:
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    return layout


def _top(layout: kdb.Layout, path: Path, name: str | None) -> kdb.Cell:
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise LayoutError(f"{path}: expected one top cell, found {names}")
    top = tops[0]
    if name is not None and top.name != name:
        raise LayoutError(f"{path}: top cell is {top.name}, expected {name}")
    return top


def _placements(layout: kdb.Layout, cell: kdb.Cell, outer: kdb.DCplxTrans | None = None) -> list[Placement]:
    found = []
    for instance in cell.each_inst():
        child = instance.cell
        for index in range(instance.size()) if instance.is_regular_array() else [None]:
            trans = instance.dcplx_trans
            if index is not None:
                na = instance.na
                a, b = index % na, index // na
                disp = trans.disp + instance.da * a + instance.db * b
                trans = kdb.DCplxTrans(trans.mag, trans.angle, trans.is_mirror(), disp)
            if outer is not None:
                trans = outer * trans
            box = trans * child.dbbox()
            found.append(Placement(child.name, trans.disp.x, trans.disp.y,
                                   (box.left, box.bottom, box.right, box.top)))
    return found


def _labels(layout: kdb.Layout, cell: kdb.Cell, outer: kdb.DCplxTrans | None = None,
            rename: dict[str, str] | None = None, path: Path | None = None) -> list[Label]:
    found = []
    outer = outer or kdb.DCplxTrans()
    for layer, (number, datatype) in TEXTS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            disp = shape.dtext.trans.disp
            point = outer * kdb.DPoint(disp.x, disp.y)
            text = shape.text_string
            if rename is not None:
                if text not in rename:
                    raise LayoutError(f"{path}: label {text} of {cell.name} has no block net")
                text = rename[text]
            found.append(Label(text, layer, point.x, point.y))
    return found


def _member(top: kdb.Cell, path: Path, name: str) -> kdb.Instance:
    """The one instance of the top cell that carries this instance name or cell name."""
    found = [i for i in top.each_inst() if name in (i.property(NAME_PROPERTY), i.cell.name)]
    if not found:
        raise LayoutError(f"{path}: {top.name} has no instance or cell named {name}")
    if len(found) > 1 or found[0].size() > 1:
        raise LayoutError(f"{path}: {top.name} places {name} more than once")
    return found[0]


def load(path: str | Path, name: str | None = None, member: str | None = None,
         nets: dict[str, str] | None = None) -> Layout:
    """Read one GDS, flatten its top cell and extract its nets.

    With a member, the placements are the units inside that instance of the top cell, and the
    member's own port labels join the top cell's labels, renamed by nets (port to block net)."""
    path = Path(path)
    layout = read_gds(path)
    top = _top(layout, path, name)

    # Read port labels before flattening, because kit cells carry terminal labels of their own. A
    # member's nets take names from both the top cell and the member, so that a block net wired to
    # the wrong port reads as a short.
    if member is None:
        placements = _placements(layout, top)
        labels = _labels(layout, top)
    else:
        instance = _member(top, path, member)
        trans = instance.dcplx_trans
        placements = _placements(layout, instance.cell, trans)
        labels = _labels(layout, top) + _labels(layout, instance.cell, trans, nets, path)
    top.flatten(-1, True)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions: dict[str, kdb.Region] = {}
    for layer, (number, datatype) in LAYERS.items():
        regions[layer] = l2n.make_layer(layout.layer(number, datatype), layer)
    texts = {layer: l2n.make_text_layer(layout.layer(number, datatype), f"{layer}_text")
             for layer, (number, datatype) in TEXTS.items()}

    # Split diffusion at the gates, poly at the resistor marker and via3 at the MiM top plate. The
    # gate layer is geometry only and joins no net, so probe poly_wire for a gate's net.
    derived = {
        "sd": regions["diff"] - regions["poly"],
        "gate": regions["diff"] & regions["poly"],
        "poly_wire": regions["poly"] - regions["poly_res"],
        "via3_m3": regions["via3"] - regions["capm"],
        "via3_capm": regions["via3"] & regions["capm"],
    }
    for layer, region in derived.items():
        l2n.register(region, layer)
        regions[layer] = region

    chain = [("sd", "licon"), ("tap", "licon"), ("poly_wire", "licon"), ("licon", "li"), ("li", "mcon"),
             ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
             ("met3", "via3_m3"), ("via3_m3", "met4"), ("capm", "via3_capm"), ("via3_capm", "met4")]
    for layer in ("sd", "tap", "poly_wire", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
                  "via3_m3", "met4", "capm", "via3_capm"):
        l2n.connect(regions[layer])
    for a, b in chain:
        l2n.connect(regions[a], regions[b])
    for layer, text in texts.items():
        l2n.connect(regions[layer], text)
    l2n.extract_netlist()

    return Layout(path=path, name=top.name, layout=layout, l2n=l2n, regions=regions,
                  placements=placements, labels=labels)


def cell_arguments(tool: str, description: str, argv: list[str] | None) -> tuple[list, Path]:
    """Cells and GDS folder of a check's command line; exits with 2 on tables it cannot read."""
    from aster_tiles.builder import read_cells
    from aster_tiles.params import ParamError

    parser = argparse.ArgumentParser(prog=f"python -m aster_tiles.checks.{tool}", description=description)
    parser.add_argument("tables", nargs="+", type=Path, help="grid or library files with [[cell]] tables")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of {cell}.gds files")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="check only these cells")
    args = parser.parse_args(argv)

    try:
        cells = read_cells(args.tables)
    except (ParamError, ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    if args.only:
        unknown = sorted(set(args.only) - {cell.name for cell in cells})
        if unknown:
            print(f"{tool}: no cell {', '.join(unknown)} in the cell tables", file=sys.stderr)
            raise SystemExit(2)
        cells = [cell for cell in cells if cell.name in args.only]
    return cells, args.gds
