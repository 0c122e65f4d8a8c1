"""Amplifier slice cells"""

from __future__ import annotations

import itertools
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache

from aster_tiles.cells import diffpair, resistor
from aster_tiles.cells.array import ArrayCell
from aster_tiles.params import Fet, GuardRing, ParamError, Slice, device_info, tap_for
from aster_tiles.place import DUMMY, common_centroid, spread, surround
from aster_tiles.route import Unit


@dataclass(frozen=True)
class Placed:
    """One cell of a block: the cell and the block net on each of its ports."""

    cell: ArrayCell
    nets: dict[str, str]
    ring_net: str


# Nets of the two sides, whose spines each cell mirrors about its own centre (R30)
SIDE_PAIRS = (("s1l", "s1r"), ("fl", "fr"), ("n8l", "n8r"), ("outp", "outn"), ("h9l", "h9r"), ("p3l", "p3r"),
              ("rcl", "rcr"), ("ccp", "ccn"))


def group_cell(name: str, fet: Fet, pattern: list[list[str]], groups: dict[str, Unit], body: str,
               title: str) -> ArrayCell:
    """An array of nf=1 units of one kit device, each unit on the nets of its group."""
    polarity = device_info(fet.device)["polarity"]
    units = dict(groups)
    units[DUMMY] = Unit(body, body, body)
    grid = [[units[kind] for kind in row] for row in pattern]
    nets: list[str] = []
    for unit in groups.values():
        for net in (unit.gate, unit.source, unit.drain):
            if net not in nets and net != body:
                nets.append(net)
    mirrored = tuple((right, left) for left, right in SIDE_PAIRS if left in nets and right in nets)
    return ArrayCell(name=name, device=fet.device, w=fet.w, l=fet.l, nf=1, grid=grid,
                     ring=GuardRing(tap=tap_for(polarity)), ports=nets + [body], body=body, title=title,
                     params={"device": fet.device, "w": fet.w, "l": fet.l}, pattern=pattern, groups=units,
                     mirrored=mirrored)


def abba(count_a: int, count_b: int, a: str = "A", b: str = "B", end_dummies: int = 1) -> list[list[str]]:
    """One row of two matched groups, mirror-symmetric, with end dummies."""
    half = spread(count_a // 2, count_b // 2, a, b)
    middle = [a] * (count_a % 2) + [b] * (count_b % 2)
    return [[DUMMY] * end_dummies + half + middle + half[::-1] + [DUMMY] * end_dummies]


def swap_side(name: str) -> str:
    return name[:-1] + {"L": "R", "R": "L"}[name[-1]]


def row_score(order: list[str], names: list[str]) -> tuple[Fraction, int]:
    """Worst centroid offset of the two-row pattern that a lower row gives, then its runs of one group."""
    upper = [swap_side(name) for name in reversed(order)]
    centre = Fraction(len(order) - 1, 2)
    worst = Fraction(0)
    for name in names:
        xs = [i for i, n in enumerate(order) if n == name] + [i for i, n in enumerate(upper) if n == name]
        rows = [0] * order.count(name) + [1] * upper.count(name)
        worst = max(worst, abs(Fraction(sum(xs), len(xs)) - centre),
                    abs(Fraction(sum(rows), len(rows)) - Fraction(1, 2)))
    runs = sum(1 for left, right in itertools.pairwise(order) if left == right)
    return worst, runs


@lru_cache(maxsize=None)
def cross_rows(count_a: int, count_b: int) -> tuple[tuple[str, ...], ...]:
    """Two rows of the groups AL, BL, AR and BR (count_a of each A, count_b of each B).

    The upper row is the lower one turned by 180 degrees with the sides swapped, so each A group
    mirrors the other through the centre and so does each B group. The lower row starts as an even
    spread and takes the best swap of two units while a swap lowers the worst centroid offset or
    the count of neighbours of one group."""
    counts = {"AL": (count_a + 1) // 2, "AR": count_a // 2, "BL": (count_b + 1) // 2, "BR": count_b // 2}
    names = list(counts)
    a_side = spread(counts["AL"], counts["AR"], "AL", "AR")
    b_side = spread(counts["BL"], counts["BR"], "BL", "BR")
    order = []
    for pick in spread(count_a, count_b, "A", "B"):
        order.append(a_side.pop(0) if pick == "A" else b_side.pop(0))
    score = row_score(order, names)
    while True:
        best = None
        for i, j in itertools.combinations(range(len(order)), 2):
            if order[i] == order[j]:
                continue
            trial = list(order)
            trial[i], trial[j] = trial[j], trial[i]
            trial_score = row_score(trial, names)
            if trial_score < score and (best is None or trial_score < best[0]):
                best = (trial_score, trial)
        if best is None:
            break
        score, order = best
    upper = tuple(swap_side(name) for name in reversed(order))
    return tuple(order), upper


def load_cell(name: str, params: Slice) -> tuple[ArrayCell, dict[str, str]]:
    """M6 and M7 of both sides as one matched group of two rows inside a ring of dummies."""
    rows = cross_rows(params.m6_fingers, params.m7_fingers)
    rename = {"AL": "M6L", "AR": "M6R", "BL": "M7L", "BR": "M7R"}
    pattern = surround([[rename[n] for n in row] for row in rows], 1)
    groups = {"M6L": Unit("s1l", "vss", "fl"), "M7L": Unit("s1r", "vss", "fl"),
              "M6R": Unit("s1r", "vss", "fr"), "M7R": Unit("s1l", "vss", "fr")}
    cell = group_cell(name, params.load, pattern, groups, "vss",
                      f"M6 and M7 of both sides, {params.m6_fingers} and {params.m7_fingers} fingers a side")
    return cell, {net: net for net in cell.ports}


def stage2_cell(name: str, params: Slice) -> ArrayCell:
    """M8 and its cascode M8C of both sides as one matched group."""
    rows = cross_rows(params.m8c.fingers, params.m8_fingers)
    rename = {"AL": "M8CL", "AR": "M8CR", "BL": "M8L", "BR": "M8R"}
    pattern = surround([[rename[n] for n in row] for row in rows], 1)
    groups = {"M8L": Unit("s1l", "vss", "n8l"), "M8R": Unit("s1r", "vss", "n8r"),
              "M8CL": Unit("vb8c", "n8l", "outp"), "M8CR": Unit("vb8c", "n8r", "outn")}
    fet = same_unit("stage-2", {"load": params.load, "m8c": params.m8c})
    return group_cell(name, fet, pattern, groups, "vss",
                      f"M8 and M8C of both sides, {params.m8_fingers} and {params.m8c.fingers} fingers a side")


def source_cell(name: str, params: Slice) -> ArrayCell:
    """The reference diode, the tail and both M3 sources as one common-centroid mirror."""
    counts = [("REF", params.reference.fingers), ("M0", params.tail.fingers),
              ("M3L", params.source.fingers), ("M3R", params.source.fingers)]
    total = sum(count for _, count in counts)
    columns = 14 if total % 14 == 0 else 16
    rows = -(-total // columns)
    pattern = common_centroid(counts, rows, columns, 1)
    groups = {"REF": Unit("ibias", "vdda", "ibias"), "M0": Unit("ibias", "vdda", "tail"),
              "M3L": Unit("ibias", "vdda", "p3l"), "M3R": Unit("ibias", "vdda", "p3r")}
    fet = same_unit("source", {"reference": params.reference, "tail": params.tail, "source": params.source})
    return group_cell(name, fet, pattern, groups, "vdda",
                      f"reference diode, tail and M3 sources, {total} fingers of {params.tail.device}")


def pair_of(name: str, fet: Fet, left: Unit, right: Unit, body: str, title: str) -> ArrayCell:
    """Two matched groups of one device in one mirror-symmetric row."""
    pattern = abba(fet.fingers, fet.fingers, "L", "R")
    return group_cell(name, fet, pattern, {"L": left, "R": right}, body, title)


def row_of(name: str, fet: Fet, units: list[tuple[str, Unit]], body: str, title: str) -> ArrayCell:
    """Unmatched devices of one kit device side by side: switches, ties and bias devices."""
    pattern = [[label for label, _ in units]]
    # Add a dummy where no device reaches the body, so that the ring's net gets a spine
    if all(body not in (u.gate, u.source, u.drain) for _, u in units):
        pattern[0].append(DUMMY)
    return group_cell(name, fet, pattern, dict(units), body, title)


def same_unit(cell: str, fets: dict[str, Fet]) -> Fet:
    """The one unit device of a cell; fields of the slice that share a cell must share their unit."""
    first_name, first = next(iter(fets.items()))
    for name, fet in fets.items():
        if (fet.device, fet.w, fet.l) != (first.device, first.w, first.l):
            raise ParamError(name, f"{fet.device} {fet.w:g}/{fet.l:g} um where {first_name} in the same "
                                   f"{cell} cell is {first.device} {first.w:g}/{first.l:g} um")
    return first


def cells(params: Slice, prefix: str = "slice") -> list[Placed]:
    """Every cell of the slice with the slice net on each of its ports."""
    from aster_tiles.cells.slice import TIED_HIGH, TIED_LOW

    p = params
    out: list[Placed] = []

    def add(cell: ArrayCell, nets: dict[str, str] | None = None) -> None:
        mapping = nets or {net: net for net in cell.ports}
        out.append(Placed(cell, mapping, mapping[cell.body]))

    # Stage 1 pair: its ring and n-well on the tail
    pair = diffpair.make(f"{prefix}__pair", p.pair)
    pair.mirrored = (("gb", "ga"), ("db", "da"))
    add(pair, {"ga": "inp", "gb": "inn", "da": "fl", "db": "fr", "s": "tail", "b": "tail"})
    add(source_cell(f"{prefix}__src", p))
    add(pair_of(f"{prefix}__m4", p.pcascode, Unit("vbp", "p3l", "s1l"), Unit("vbp", "p3r", "s1r"), "vdda",
                "M4 cascodes of both sides"))
    add(pair_of(f"{prefix}__m9", p.m9, Unit("vcmc", "h9l", "outp"), Unit("vcmc", "h9r", "outn"), "vdda",
                "M9 loads of both sides"))
    add(pair_of(f"{prefix}__mh9", p.header, Unit("enb", "vdda", "h9l"), Unit("enb", "vdda", "h9r"), "vdda",
                "M9 headers of both sides"))
    add(pair_of(f"{prefix}__swp", p.rc_switch_p, Unit("enb", "ccp", "rcl"), Unit("enb", "ccn", "rcr"), "vdda",
                "p halves of both Rc switches"))
    add(row_of(f"{prefix}__tiep", p.tie_p, [(f"T{k}", Unit("en", "vdda", node)) for k, node in enumerate(TIED_HIGH)],
               "vdda", "enable ties to vdda"))
    add(row_of(f"{prefix}__bsrc", p.branch_source, [("BN", Unit("ibias", "vdda", "vbn")),
                                                    ("B8", Unit("ibias", "vdda", "vb8c")),
                                                    ("BS", Unit("ibias", "vdda", "vbs"))],
               "vdda", "sources of the three bias branches"))
    add(row_of(f"{prefix}__bpl", p.pcascode_long, [("BPL", Unit("vbp", "vdda", "xbp"))], "vdda",
               "long device of the M4 cascode bias"))
    add(row_of(f"{prefix}__bpc", p.pcascode_bias, [("BPC", Unit("vbp", "xbp", "vbp"))], "vdda",
               "copy of M4 in the M4 cascode bias"))

    add(*load_cell(f"{prefix}__load", p))
    add(stage2_cell(f"{prefix}__st2", p))
    add(pair_of(f"{prefix}__m5", p.ncascode, Unit("vbn", "fl", "s1l"), Unit("vbn", "fr", "s1r"), "vss",
                "M5 cascodes of both sides"))
    add(pair_of(f"{prefix}__swn", p.rc_switch_n, Unit("en", "ccp", "rcl"), Unit("en", "ccn", "rcr"), "vss",
                "n halves of both Rc switches"))
    ties = [(f"T{k}", Unit("enb", "vss", node)) for k, node in enumerate(TIED_LOW)]
    add(row_of(f"{prefix}__tien", same_unit("tie", {"tie_n": p.tie_n, "ncascode_bias": p.ncascode_bias}), ties + [("BNC", Unit("vbn", "xbn", "vbn"))], "vss",
               "enable ties to vss and the copy of M5 in its cascode bias"))
    add(row_of(f"{prefix}__bnl", p.bias_long, [("BNL", Unit("vbn", "vss", "xbn")), ("B8L", Unit("vb8c", "vss", "x8"))],
               "vss", "long devices of the M5 and M8C cascode biases"))
    add(row_of(f"{prefix}__bn2", same_unit("bias", {"sink": p.sink, "m8c_replica": p.m8c_replica}), [("B8C", Unit("vb8c", "x8", "vb8c")), ("BSD", Unit("vbs", "vss", "vbs")),
                                          ("BPS", Unit("vbs", "vss", "vbp"))],
               "vss", "M8C replica, the n sink diode and the M4 bias sink"))
    rc = resistor.make(f"{prefix}__rc", p.rc)
    add(rc, {"p1": "s1l", "n1": "rcl", "p2": "s1r", "n2": "rcr", "b": "vss"})
    return out
