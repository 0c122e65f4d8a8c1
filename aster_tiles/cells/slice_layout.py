"""Amplifier slice layout"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from aster_tiles.block import Assembly, BlockError, BlockSpec, Floorplan, Member, build_block
from aster_tiles.builder import build_one, run_each
from aster_tiles.cells.slice import PORTS
from aster_tiles.cells.slice_cells import Placed, cells
from aster_tiles.params import ParamError, Slice
from aster_tiles.views.lef import write_one

# Nets that slices share run on met4 across the slice as a palindrome about vcmc, with a supply
# track between every two signal tracks (R30). en, enb and ibias are each slice's own and stay on
# met2 trunks.
SHARED = ("vss", "outp", "vdda", "ccp", "vss", "inp", "vdda", "vcmc", "vdda", "inn", "vss", "ccn", "vdda", "outn",
          "vss")

# Inner nets that the benches probe, labelled in the top cell
LABELS = ("s1l", "s1r", "rcl", "rcr", "tail", "fl", "fr")


def key_of(placed: Placed, prefix: str) -> str:
    return placed.cell.name.removeprefix(f"{prefix}__")


def spec(params: Slice, name: str = "slice") -> tuple[BlockSpec, list[Placed]]:
    """The block that the assembler builds for a slice object, and the cells it places."""
    placed = cells(params, name)
    members = tuple(Member(key_of(p, name), p.cell.name, dict(p.nets)) for p in placed)
    block = BlockSpec(name=name, members=members, floorplan=Floorplan(tuple(tuple(r) for r in params.floorplan)),
                      ports=tuple(PORTS), shared=SHARED, labels=LABELS)
    return block, placed


def build(params: Slice, build_dir: Path, name: str = "slice", jobs: int = 2) -> Assembly:
    """Draw every cell of the slice, write their LEF abstracts and assemble the slice."""
    block, placed = spec(params, name)
    calls = {p.cell.name: (p.cell, build_dir) for p in placed}
    if run_each("slice cell", jobs, build_one, calls, lambda result: f"in {result[1]:.1f} s"):
        raise RuntimeError("a slice cell failed to build")
    lef_dir = build_dir / "block" / name / "lef"
    lefs = {p.cell.name: (p.cell.name, list(p.cell.ports), build_dir, lef_dir) for p in placed}
    if run_each("slice lef", jobs, write_one, lefs, lambda result: f"in {result[1]:.1f} s"):
        raise RuntimeError("a slice cell's LEF failed")
    cell_dirs = [build_dir / "cells" / p.cell.name for p in placed]
    return build_block(block, lef_dir, cell_dirs, build_dir / "block" / name / "work",
                       build_dir / "gds" / f"{name}.gds")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Draw the default amplifier slice and write its GDS.")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--name", default="slice")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--picture", type=Path, help="draw the layout into this PNG file")
    args = parser.parse_args(argv)
    try:
        assembly = build(Slice(), args.build, args.name, args.jobs)
    except (ParamError, BlockError) as error:
        print(f"slice layout: {error}", file=sys.stderr)
        return 2
    x1, y1, x2, y2 = assembly.outline
    print(f"slice layout: {args.build}/gds/{args.name}.gds, {(x2 - x1) * 0.005:.2f} x {(y2 - y1) * 0.005:.2f} um, "
          f"{assembly.area_um2():.0f} um2")
    if args.picture:
        from aster_tiles.views.datasheet import draw

        draw(args.build / "gds" / f"{args.name}.gds", args.picture)
        print(f"slice layout: drew {args.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
