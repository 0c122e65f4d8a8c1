"""Guard ring check"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from aster_tiles.checks.layout import LAYERS, Layout, LayoutError, cell_arguments, load

# A stretch of ring longer than about three licon pitches (0.34 um) without a cut is a broken contact row
MAX_CUT_GAP = 1.0

CONTENT_LAYERS = [name for name in LAYERS if name not in ("tap", "nwell", "nsdm", "psdm")]
FRAME_MARGIN = 1.0


@dataclass
class RingResult:
    """What the check found on one cell's guard ring; lengths in microns."""

    cell: str
    tap: str = "?"
    closed: bool = False
    width: float | None = None
    licon_gap: float | None = None
    mcon_gap: float | None = None
    net: str | None = None
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems

    def line(self) -> str:
        def um(value):
            return "-" if value is None else f"{value:.3f}"

        verdict = "PASS" if self.passed else "FAIL: " + "; ".join(self.problems)
        return (f"{self.cell:<16} {self.tap:<2} {'closed' if self.closed else 'open':<6} "
                f"width {um(self.width)}  licon gap {um(self.licon_gap)}  mcon gap {um(self.mcon_gap)}  "
                f"net {self.net or '-'}  {verdict}")


def inner_point(polygon: kdb.Polygon) -> kdb.Point:
    """A point strictly inside a polygon, taken from its first trapezoid."""
    box = polygon.decompose_trapezoids()[0].bbox()
    return box.center()


def micron(point: kdb.Point, dbu: float) -> kdb.DPoint:
    return kdb.DPoint(point.x * dbu, point.y * dbu)


def where(polygon: kdb.Polygon, dbu: float) -> str:
    point = micron(inner_point(polygon), dbu)
    return f"({point.x:.3f}, {point.y:.3f})"


def implant_of(tap: kdb.Region, psdm: kdb.Region, nsdm: kdb.Region) -> str | None:
    """'p' or 'n' when the tap lies wholly under exactly one select implant."""
    under_p = (tap - psdm).is_empty() and (tap & nsdm).is_empty()
    under_n = (tap - nsdm).is_empty() and (tap & psdm).is_empty()
    return "p" if under_p else "n" if under_n else None


def loop_width(holes: kdb.Region, outside: kdb.Region, reach: int) -> tuple[int, kdb.Point] | None:
    """Narrowest tap between the ring's holes and the outside, in dbu, with its place."""
    pairs = holes.separation_check(outside, reach)
    if pairs.is_empty():
        return None
    narrowest = min(pairs.each(), key=lambda pair: pair.distance())
    return narrowest.distance(), narrowest.bbox().center()


def ring_path(path: kdb.Polygon) -> tuple[list[tuple[int, int, int, int]], list[float]]:
    """Segments of a closed path and the path length at the start of each."""
    points = list(path.each_point_hull())
    segments, starts, length = [], [], 0.0
    for index, a in enumerate(points):
        b = points[(index + 1) % len(points)]
        segments.append((a.x, a.y, b.x, b.y))
        starts.append(length)
        length += math.hypot(b.x - a.x, b.y - a.y)
    starts.append(length)
    return segments, starts


def position(segments, starts, x: int, y: int) -> float:
    """Distance along the path to the point of the path nearest (x, y)."""
    best, place = None, 0.0
    for index, (x1, y1, x2, y2) in enumerate(segments):
        size = math.hypot(x2 - x1, y2 - y1)
        if size == 0:
            continue
        t = ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / (size * size)
        t = min(1.0, max(0.0, t))
        px, py = x1 + t * (x2 - x1), y1 + t * (y2 - y1)
        distance = (px - x) ** 2 + (py - y) ** 2
        if best is None or distance < best:
            best, place = distance, starts[index] + t * size
    return place


def worst_gap(cuts: kdb.Region, segments, starts) -> int | None:
    """Longest stretch of path between neighbouring cuts, edge to edge, all round; None without cuts."""
    perimeter = starts[-1]
    spans = []
    for cut in cuts.each():
        places = [position(segments, starts, p.x, p.y) for p in cut.each_point_hull()]

        # Unwrap a cut that straddles the path start
        if max(places) - min(places) > perimeter / 2:
            places = [p + perimeter if p < perimeter / 2 else p for p in places]
        spans.append((min(places), max(places)))
    if not spans:
        return None

    spans.sort()
    worst, reach = 0.0, spans[0][1]
    for start, end in spans[1:]:
        worst = max(worst, start - reach)
        reach = max(reach, end)
    worst = max(worst, spans[0][0] + perimeter - reach)
    return round(worst)


def check_ring(layout: Layout, cell) -> RingResult:
    """Prove that a cell's guard ring is closed, of its kind, contacted all round and on the body net."""
    result = RingResult(cell.name)
    problems = result.problems
    if cell.ring is None:
        problems.append("cell table gives no guard ring")
        return result
    dbu = layout.dbu
    regions = {name: layout.region(name).merged() for name in LAYERS}
    tap = regions["tap"]
    if tap.is_empty():
        problems.append("no tap, so no guard ring")
        return result

    # Set aside taps wholly inside a unit, such as a pnp's own base and collector rings
    units = [kdb.DBox(*p.box).to_itype(dbu) for p in layout.placements if p.cell == cell.unit_name]
    pieces = [polygon for polygon in tap.each() if not any(polygon.bbox().inside(box) for box in units)]
    if not pieces:
        problems.append("no tap outside the units, so no guard ring")
        return result

    # Take the largest tap as the ring
    pieces.sort(key=lambda polygon: polygon.bbox().area(), reverse=True)
    ring = kdb.Region(pieces[0])
    for stray in pieces[1:]:
        problems.append(f"tap at {where(stray, dbu)} is not part of the ring")

    # Classify taps by implant and well
    for piece in pieces:
        if implant_of(kdb.Region(piece), regions["psdm"], regions["nsdm"]) is None:
            problems.append(f"tap at {where(piece, dbu)} is not wholly under one of psdm and nsdm")
    found = implant_of(ring, regions["psdm"], regions["nsdm"])
    if found is not None:
        result.tap = f"{found}+"
        if found != cell.ring.tap:
            problems.append(f"{found}+ ring where {cell.ring.tap}+ is asked")
        elif found == "p" and not (ring & regions["nwell"]).is_empty():
            problems.append("p+ ring lies in an n-well")
        elif found == "n" and not (ring - regions["nwell"]).is_empty():
            problems.append("n+ ring is not wholly inside an n-well")

    # Find the outside and the holes
    hull = kdb.Region(kdb.Polygon(list(pieces[0].each_point_hull())))
    holes = hull - ring
    frame = layout.layout.top_cell().bbox().enlarged(round(FRAME_MARGIN / dbu))
    outside = kdb.Region(frame) - hull

    # Every ring is drawn as a rectangle, so a notch in its outer edge is a cut side even where a
    # channel tap strip behind the cut still closes a smaller loop
    outline = hull.bbox()
    notches = kdb.Region(outline) - hull
    edge = kdb.Region(outline) - kdb.Region(outline.enlarged(-round(cell.ring.width / dbu)))
    if holes.is_empty():
        problems.append("tap has no closed loop")
    elif not notches.is_empty():
        opening = next((notches & edge).each(), None) or next(notches.each())
        problems.append(f"ring is cut open or not rectangular at {where(opening, dbu)}")
    else:
        result.closed = True
        for name in CONTENT_LAYERS:
            exposed = (regions[name] - tap) - hull
            if not exposed.is_empty():
                result.closed = False
                problems.append(f"{name} at {where(next(exposed.each()), dbu)} is outside the ring loop")
    if not result.closed:
        return result

    # Measure the loop width
    narrowest = loop_width(holes, outside, frame.width() + frame.height())
    if narrowest is None:
        problems.append("cannot measure the ring width")
        return result
    width, place = narrowest
    result.width = width * dbu
    asked = round(cell.ring.width / dbu)
    if width < asked:
        problems.append(f"ring is {width * dbu:.3f} um wide at ({place.x * dbu:.3f}, {place.y * dbu:.3f}), "
                        f"{cell.ring.width:.3f} um asked")

    # Measure cut gaps along the centre line
    band = hull - hull.sized(-width)
    path = list(hull.sized(-(width // 2)).each())
    if len(path) != 1:
        problems.append("cannot trace the centre line of the ring")
        return result
    segments, starts = ring_path(path[0])
    limit = round(MAX_CUT_GAP / dbu)
    licon = regions["licon"].inside(band).inside(ring).inside(regions["li"])
    mcon = regions["mcon"].inside(band).inside(regions["li"]).inside(regions["met1"])
    for name, cuts in (("licon", licon), ("mcon", mcon)):
        gap = worst_gap(cuts, segments, starts)
        if gap is None:
            problems.append(f"no {name} cuts on the ring")
            continue
        setattr(result, f"{name}_gap", gap * dbu)
        if gap > limit:
            problems.append(f"{name} gap of {gap * dbu:.3f} um over the {MAX_CUT_GAP:.3f} um limit")

    # Check that the ring is one net
    ring_net = layout.l2n.probe_net(layout.region("tap"), micron(inner_point(pieces[0]), dbu))
    if ring_net is None:
        problems.append("ring tap is on no net")
        return result
    for name in ("li", "met1"):
        covered = (regions[name] & band).merged()
        if covered.is_empty():
            problems.append(f"no {name} on the ring")
        for piece in covered.each():
            net = layout.l2n.probe_net(layout.region(name), micron(inner_point(piece), dbu))
            if net is None or net.cluster_id != ring_net.cluster_id:
                problems.append(f"ring {name} at {where(piece, dbu)} is not on the ring tap's net")

    # Check the port labels
    labels = layout.net_labels(ring_net)
    result.net = "+".join(labels) or None
    if cell.body not in labels:
        problems.append(f"ring net does not carry the body label {cell.body}")
    for text in labels:
        if text != cell.body:
            problems.append(f"ring net also carries the port label {text}")
    for label in layout.labels:
        if label.text == cell.body:
            net = layout.net_at(label.layer, label.x, label.y)
            if net is None or net.cluster_id != ring_net.cluster_id:
                problems.append(f"label {label.text} at ({label.x:.3f}, {label.y:.3f}) is not on the ring")
    return result


def check_cell(cell, folder: Path) -> RingResult:
    """Read one cell's GDS from a folder and check its ring; every error is a failure of that cell."""
    try:
        return check_ring(load(Path(folder) / f"{cell.name}.gds", cell.name), cell)
    except LayoutError as error:
        return RingResult(cell.name, problems=[str(error)])
    except Exception as error:  # a crash fails this cell, and the other cells are still checked
        first = "".join(str(error).splitlines()[:1])
        return RingResult(cell.name, problems=[f"check crashed: {type(error).__name__} {first}".strip()])


def main(argv: list[str] | None = None) -> int:
    try:
        cells, folder = cell_arguments("rings", "Check that each guard ring is one closed loop of tap, "
                                       "contacted along its length, and on the net of its port.", argv)
    except SystemExit as stop:
        return stop.code

    failed = 0
    for cell in cells:
        result = check_cell(cell, folder)
        print(result.line(), flush=True)
        failed += not result.passed
    print(f"rings: {len(cells) - failed} of {len(cells)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
