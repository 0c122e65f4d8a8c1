"""LEF abstract writer"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from aster_tiles.builder import read_cells, run_each
from aster_tiles.checks.layout import LayoutError, read_gds
from aster_tiles.magic import Rect, Tcl, pdk_root, run_magic
from aster_tiles.params import GRID_UM, ParamError

# A pin is drawn on its net's top metal alone (the trunk or ring the cell routes the port on) and
# everything below, the net's own straps included, becomes OBS. A router then lands on the trunk and
# never on a device strap, which would bypass the matched routing. Without -nomaster Magic puts the
# n-well into pin b as a shape.
WRITE_OPTIONS = "-nomaster -toplayer"

USE_LINE = re.compile(r"^use\s+(\S+)\s+\S+(?:\s+(\S+))?\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class LefError(Exception):
    """A LEF abstract that cannot be written or does not describe its cell."""


@dataclass
class Abstract:
    """What the checks read back from one LEF macro, in microns."""

    name: str
    size: tuple[float, float]
    origin: tuple[float, float]
    pins: dict[str, set[str]] = field(default_factory=dict)
    obstructions: set[str] = field(default_factory=set)
    cell_class: str = ""
    # Rectangles as (layer, x1, y1, x2, y2) in microns, relative to the macro's origin point
    pin_shapes: dict[str, list[tuple[str, float, float, float, float]]] = field(default_factory=dict)
    obstruction_shapes: list[tuple[str, float, float, float, float]] = field(default_factory=list)


# Reading and checking

def strip_comment(line: str) -> str:
    """A LEF line without its comment; a '#' inside a quoted string stays."""
    quoted = False
    for index, char in enumerate(line):
        if char == '"':
            quoted = not quoted
        elif char == "#" and not quoted:
            return line[:index]
    return line


def stable_text(text: str, workdir: Path | None = None) -> str:
    """Drop comments and blank lines, which is where a writer puts dates and host names."""
    lines = []
    for line in text.splitlines():
        kept = strip_comment(line).rstrip()
        if kept.strip():
            lines.append(kept)
    result = "\n".join(lines) + "\n"

    # Refuse a folder name left in a statement, because it would differ between checkouts
    folders = [str(Path.cwd().resolve())]
    if workdir is not None:
        folders.append(str(workdir.resolve()))
    for folder in folders:
        if folder != "/" and folder in result:
            raise LefError(f"the LEF names the folder {folder}")
    return result


def statement(words: list[str], where: str) -> list[str]:
    if words[-1] != ";":
        raise LefError(f"{where}: statement does not end with ';'")
    return words[:-1]


def numbers(words: list[str], count: int, where: str) -> list[float]:
    if len(words) != count or not all(NUMBER.match(word) for word in words):
        raise LefError(f"{where}: expected {count} numbers, got '{' '.join(words)}'")
    return [float(word) for word in words]


def read_geometry(lines: list[tuple[int, list[str]]], start: int, end_word: str, path: str,
                  shapes: list | None = None) -> tuple[int, set[str]]:
    """Layers of a PORT or OBS block, its rectangles added to `shapes`; returns the index after its END line."""
    layers: set[str] = set()
    layer = None
    index = start
    while index < len(lines):
        number, words = lines[index]
        where = f"{path}:{number}"
        if words == ["END"]:
            if layer is None:
                raise LefError(f"{where}: {end_word} holds no LAYER")
            return index + 1, layers
        body = statement(words, where)
        if body[0] == "LAYER" and len(body) == 2:
            layer = body[1]
        elif body[0] == "RECT":
            if layer is None:
                raise LefError(f"{where}: RECT before any LAYER")
            x1, y1, x2, y2 = numbers(body[1:], 4, where)
            if x2 <= x1 or y2 <= y1:
                raise LefError(f"{where}: empty RECT")
            layers.add(layer)
            if shapes is not None:
                shapes.append((layer, x1, y1, x2, y2))
        elif body[0] == "POLYGON":
            if layer is None or len(body) < 7 or len(body) % 2 == 0:
                raise LefError(f"{where}: garbled POLYGON")
            numbers(body[1:], len(body) - 1, where)
            layers.add(layer)
        else:
            raise LefError(f"{where}: unexpected '{' '.join(words)}' in {end_word}")
        index += 1
    raise LefError(f"{path}: {end_word} block is not closed")


def read_lef(text: str, path: str = "LEF") -> Abstract:
    """One macro from a LEF text; any line outside the expected structure fails."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = strip_comment(line).replace(";", " ; ").split()
        if words:
            lines.append((number, words))

    abstract = None
    ended = False
    index = 0
    while index < len(lines):
        number, words = lines[index]
        where = f"{path}:{number}"
        if ended:
            raise LefError(f"{where}: text after END LIBRARY")
        if words == ["END", "LIBRARY"]:
            ended = True
            index += 1
        elif words[0] == "MACRO":
            if abstract is not None:
                raise LefError(f"{where}: a second MACRO")
            if len(words) != 2:
                raise LefError(f"{where}: garbled MACRO line")
            abstract, index = read_macro(lines, index + 1, words[1], path)
        else:
            statement(words, where)
            index += 1
    if abstract is None:
        raise LefError(f"{path}: no MACRO")
    if not ended:
        raise LefError(f"{path}: no END LIBRARY, the file is cut short")
    return abstract


def read_macro(lines: list[tuple[int, list[str]]], start: int, name: str, path: str) -> tuple[Abstract, int]:
    size = origin = None
    cell_class = ""
    pins: dict[str, set[str]] = {}
    obstructions: set[str] = set()
    pin_shapes: dict[str, list] = {}
    obstruction_shapes: list = []
    index = start
    while index < len(lines):
        number, words = lines[index]
        where = f"{path}:{number}"
        if words[0] == "END":
            if words != ["END", name]:
                raise LefError(f"{where}: '{' '.join(words)}' where END {name} is expected")
            if size is None:
                raise LefError(f"{path}: macro {name} has no SIZE")
            return Abstract(name, size, origin or (0.0, 0.0), pins, obstructions, cell_class, pin_shapes,
                            obstruction_shapes), index + 1
        if words[0] == "PIN":
            if len(words) != 2:
                raise LefError(f"{where}: garbled PIN line")
            if words[1] in pins:
                raise LefError(f"{where}: pin {words[1]} listed twice")
            pin_shapes[words[1]] = []
            pins[words[1]], index = read_pin(lines, index + 1, words[1], path, pin_shapes[words[1]])
            continue
        if words == ["OBS"]:
            index, layers = read_geometry(lines, index + 1, "OBS", path, obstruction_shapes)
            obstructions |= layers
            continue
        body = statement(words, where)
        if body[0] == "SIZE":
            if len(body) != 4 or body[2] != "BY":
                raise LefError(f"{where}: garbled SIZE")
            width, height = numbers([body[1], body[3]], 2, where)
            if width <= 0 or height <= 0:
                raise LefError(f"{where}: SIZE {width} by {height} is empty")
            size = (width, height)
        elif body[0] == "ORIGIN":
            origin = tuple(numbers(body[1:], 2, where))
        elif body[0] == "CLASS":
            cell_class = " ".join(body[1:])
        index += 1
    raise LefError(f"{path}: macro {name} is not closed")


def read_pin(lines: list[tuple[int, list[str]]], start: int, name: str, path: str,
             shapes: list | None = None) -> tuple[set[str], int]:
    layers: set[str] = set()
    index = start
    while index < len(lines):
        number, words = lines[index]
        where = f"{path}:{number}"
        if words[0] == "END":
            if words != ["END", name]:
                raise LefError(f"{where}: '{' '.join(words)}' where END {name} is expected")
            if not layers:
                raise LefError(f"{path}: pin {name} has no shape")
            return layers, index + 1
        if words == ["PORT"]:
            index, found = read_geometry(lines, index + 1, "PORT", path, shapes)
            layers |= found
            continue
        statement(words, where)
        index += 1
    raise LefError(f"{path}: pin {name} is not closed")


def check_abstract(abstract: Abstract, name: str, ports: list[str], outline: Rect | None = None) -> list[str]:
    """Problems of a read-back macro against its cell; an empty list passes."""
    problems = []
    if abstract.name != name:
        problems.append(f"MACRO is {abstract.name}, not {name}")
    if abstract.cell_class != "BLOCK":
        problems.append(f"CLASS is '{abstract.cell_class}', not BLOCK")
    missing = [port for port in ports if port not in abstract.pins]
    extra = [pin for pin in abstract.pins if pin not in ports]
    if missing:
        problems.append(f"no PIN for port {', '.join(missing)}")
    if extra:
        problems.append(f"PIN {', '.join(extra)} is no port of the cell")
    if outline is not None:
        width = (outline[2] - outline[0]) * GRID_UM
        height = (outline[3] - outline[1]) * GRID_UM
        origin = (-outline[0] * GRID_UM, -outline[1] * GRID_UM)
        if abs(abstract.size[0] - width) > GRID_UM / 2 or abs(abstract.size[1] - height) > GRID_UM / 2:
            problems.append(f"SIZE {abstract.size[0]:.3f} by {abstract.size[1]:.3f} where the GDS "
                            f"spans {width:.3f} by {height:.3f} um")
        if any(abs(a - b) > GRID_UM / 2 for a, b in zip(abstract.origin, origin)):
            problems.append(f"ORIGIN {abstract.origin[0]:.3f} {abstract.origin[1]:.3f} where "
                            f"{origin[0]:.3f} {origin[1]:.3f} is expected")
    return problems


# Inputs

def gds_outline(path: Path, name: str) -> Rect:
    """Bounding box of the cell's GDS in internal units of 5 nm."""
    if not path.is_file():
        raise LefError(f"no GDS at {path}")
    try:
        layout = read_gds(path)
    except LayoutError as error:
        raise LefError(str(error)) from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise LefError(f"{path}: top cells {tops} where {name} alone is expected")
    box = layout.top_cell().dbbox()
    if box.empty():
        raise LefError(f"{path}: {name} is empty")
    edges = (box.left, box.bottom, box.right, box.top)
    units = tuple(round(edge / GRID_UM) for edge in edges)
    if any(abs(unit * GRID_UM - edge) > 1e-6 for unit, edge in zip(units, edges)):
        raise LefError(f"{path}: bounding box {edges} is off the {GRID_UM} um grid")
    return units


def subcells(mag: Path) -> list[tuple[str, str | None]]:
    found = []
    for line in mag.read_text(errors="replace").splitlines():
        match = USE_LINE.match(line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def gather(cell_dir: Path, name: str, workdir: Path) -> list[Path]:
    """Copy the cell's .mag and its units into the work folder; returns the kit cells it places."""
    top = cell_dir / f"{name}.mag"
    if not top.is_file():
        raise LefError(f"no layout at {top}")
    kit_cells = []
    pending = [name]
    copied = set()
    while pending:
        current = pending.pop()
        if current in copied:
            continue
        source = cell_dir / f"{current}.mag"
        if not source.is_file():
            raise LefError(f"subcell {current} has no .mag in {cell_dir}")
        shutil.copy2(source, workdir / source.name)
        copied.add(current)
        for child, folder in subcells(source):
            if folder is None:
                pending.append(child)
                continue
            kit_path = Path(folder.replace("$PDKPATH", str(pdk_root() / "sky130A"))) / f"{child}.mag"
            if not kit_path.is_file():
                raise LefError(f"subcell {child} not found at {kit_path}")
            kit_cells.append(kit_path)
    return kit_cells


def kit_state(kit_cells: list[Path]) -> dict[Path, float]:
    """Modification times of every file beside a kit cell that shares its name."""
    state = {}
    for mag in kit_cells:
        for path in mag.parent.glob(f"{mag.stem}.*"):
            state[path] = path.stat().st_mtime
    return state


def kit_changes(before: dict[Path, float], after: dict[Path, float]) -> list[str]:
    return sorted(str(path) for path in set(before) | set(after) if before.get(path) != after.get(path))


# Magic run

def lef_tcl(name: str, outline: Rect) -> str:
    tcl = Tcl(f"{name} LEF abstract")
    tcl.raw("drc off")
    tcl.raw(f"load {name} -silent")

    # Take the outline from the GDS, because the implants there reach past Magic's own bounding box.
    # Magic reads FIXED_BBOX in the current units, which must be internal ones for these numbers.
    tcl.comment("Set the outline to the GDS extent")
    tcl.raw("units internal")
    tcl.raw(f"property FIXED_BBOX \"{' '.join(str(value) for value in outline)}\"")

    tcl.comment("Write the abstract")
    tcl.raw(f"lef write {name} {WRITE_OPTIONS}")
    tcl.raw("puts ASTER_DONE")
    tcl.raw("quit -noprompt")
    return tcl.text()


def write_one(name: str, ports: list[str], build: Path, out: Path) -> tuple[str, float, Abstract]:
    start = time.monotonic()
    workdir = out / "work" / name
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)

    outline = gds_outline(build / "gds" / f"{name}.gds", name)
    kit_cells = gather(build / "cells" / name, name, workdir)
    before = kit_state(kit_cells)
    (workdir / "lef.tcl").write_text(lef_tcl(name, outline))
    run_magic(workdir / "lef.tcl", workdir, workdir / "lef.log")

    # Fail on any file Magic wrote beside a kit cell, because the kit must stay as installed
    touched = kit_changes(before, kit_state(kit_cells))
    if touched:
        raise LefError(f"Magic wrote into the kit: {', '.join(touched)}")

    log = (workdir / "lef.log").read_text(errors="replace")
    unread = [line for line in log.splitlines() if "couldn't be read" in line]
    if unread:
        raise LefError(f"Magic could not read a subcell: {unread[0].strip()}")
    written = workdir / f"{name}.lef"
    if not written.is_file():
        raise LefError(f"Magic wrote no {written.name}")

    text = stable_text(written.read_text(errors="replace"), workdir)
    abstract = read_lef(text, str(written))
    problems = check_abstract(abstract, name, ports, outline)
    if problems:
        raise LefError("; ".join(problems))
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.lef").write_text(text)
    return name, time.monotonic() - start, abstract


def describe(result: tuple[str, float, Abstract]) -> str:
    _, seconds, abstract = result
    layers = ", ".join(sorted(abstract.obstructions)) or "none"
    return (f"in {seconds:.1f} s, {abstract.size[0]:.3f} x {abstract.size[1]:.3f} um, "
            f"{len(abstract.pins)} pins, OBS on {layers}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write a LEF abstract of every cell with Magic.")
    parser.add_argument("files", nargs="+", type=Path, help="grid or library files with [[cell]] tables")
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder with gds/ and cells/")
    parser.add_argument("--out", type=Path, default=Path("build/lef"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="write these cells alone")
    args = parser.parse_args(argv)

    try:
        cells = read_cells(args.files)
    except (ParamError, ValueError, OSError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 2
    if args.cells:
        unknown = sorted(set(args.cells) - {cell.name for cell in cells})
        if unknown:
            print(f"lef: no cell {', '.join(unknown)} in the files", file=sys.stderr)
            return 2
        cells = [cell for cell in cells if cell.name in args.cells]

    # Clear earlier abstracts so that a cell dropped from the files leaves no LEF behind
    args.out.mkdir(parents=True, exist_ok=True)
    stale = [args.out / f"{cell.name}.lef" for cell in cells] if args.cells else args.out.glob("*.lef")
    for path in stale:
        path.unlink(missing_ok=True)

    calls = {cell.name: (cell.name, list(cell.ports), args.build, args.out) for cell in cells}
    if run_each("lef", args.jobs, write_one, calls, describe):
        return 1
    print(f"lef: {len(cells)} abstracts written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
