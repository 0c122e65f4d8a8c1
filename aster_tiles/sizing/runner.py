"""Batch ngspice runner"""

from __future__ import annotations

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "slice.limits.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)


class RunError(RuntimeError):
    """A simulation that failed or printed a figure that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path: Path = LIMITS) -> list[Corner]:
    """The locked corners of the slice, in their file's order."""
    found = tomllib.loads(path.read_text()).get("corner", [])
    if not found:
        raise RunError(f"{path}: no corners")
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in found]


def pick(names: list[str] | None, path: Path = LIMITS) -> list[Corner]:
    """The named corners, or all of them."""
    every = corners(path)
    if not names:
        return every
    known = {corner.name: corner for corner in every}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise RunError(f"unknown corners: {', '.join(unknown)}")
    return [known[name] for name in names]


def header(corner: Corner) -> str:
    """Model includes, temperature and supply of one corner, at the kit's typical resistors and capacitors."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not (kit / "continuous" / "models_fet.spice").is_file():
        raise RunError(f"the kit's models are not under {kit}")
    models = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
              "models_capacitors"]
    lines = [f"* run at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{corner.process}.spice",
             f".include {kit}/continuous/parameters_res_nom.spice",
             f".include {kit}/continuous/parameters_cap_nom.spice",
             *(f".include {kit}/continuous/{name}.spice" for name in models),
             f".include {kit}/corners/{corner.process}.spice",
             f".include {kit}/corners/{corner.process}/specialized_cells.spice",
             f".include {kit}/rescap/res_typical__cap_typical.spice",
             f".include {kit}/rescap/res_typical__cap_typical__lin.spice",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".include cells.spice"]
    return "\n".join(lines) + "\n"


def bench(name: str, params: dict[str, str] | None = None, insert: dict[str, list[str]] | None = None) -> str:
    """A deck of benches/ with its .param values replaced and lines inserted after marker comments."""
    path = ROOT / "benches" / f"{name}.sp"
    text = path.read_text()
    for key, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(key)}\s*=.*$", re.M)
        if len(pattern.findall(text)) != 1:
            raise RunError(f"{path.name}: no single .param {key}")
        text = pattern.sub(f".param {key} = {value}", text)
    for marker, lines in (insert or {}).items():
        if text.count(f"\n{marker}\n") != 1:
            raise RunError(f"{path.name}: no single line '{marker}'")
        text = text.replace(f"\n{marker}\n", "\n" + "\n".join([marker, *lines]) + "\n")
    return text


def deck(corner: Corner, text: str) -> str:
    """A bench with the corner's header after its title line."""
    title, _, body = text.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise RunError("a bench must begin with its title line")
    return f"{title}\n{header(corner)}{body}"


def parse(text: str, names: tuple[str, ...], where: str) -> dict[str, float]:
    """The named figures of a log; an error line, a garbled or missing figure or a repeated name fails."""
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error") or "timestep too small" in line.lower():
            raise RunError(f"{where}: {line.strip()}")
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise RunError(f"{where}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise RunError(f"{where}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise RunError(f"{where}: {name} = {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{where}: no {', '.join(missing)}")
    return found


def simulate(folder: Path, corner: Corner, text: str, netlist: str, names: tuple[str, ...]) -> dict[str, float]:
    """Run one deck in its own folder with one ngspice thread and read its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck(corner, text))
    result = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, capture_output=True,
                            text=True)
    log = folder / "run.log"
    if not log.is_file():
        raise RunError(f"{folder}: ngspice wrote no log (exit {result.returncode})")
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {result.returncode}")
    return parse(log.read_text(), names, str(log))
