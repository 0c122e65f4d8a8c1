"""Extracted slice against its schematic"""

import math
import subprocess
from pathlib import Path

import pytest

from aster_tiles import devices
from aster_tiles.params import Slice
from figures import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/slice.toml"
CORNER = "tt_1v80_27c"
LAYOUT = ROOT / "build" / "gds" / "slice.gds"
EXTRACTED = ROOT / "build" / "extracted" / "slice.spice"
SCHEMATIC = ROOT / "netlist" / "slice.spice"
BENCH = ".venv/bin/python benches/slice_tail.py --branches"

# Design review R18: every branch current of the extracted slice within 2 % of the schematic
TOLERANCE = 0.02
BRANCHES = tuple(f"i_{name.lower()}_ua" for name in devices.slice_groups()) + ("idd_ua",)
FIGURES = ("tail_ua", "sat_mv", "vocm_mv") + BRANCHES


def build(command: list[str], what: str) -> None:
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, (f"could not build {what} with {' '.join(command)}:\n"
                                    f"{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


def extracted_netlist() -> Path:
    """The flat extracted slice, built from the layout when it is missing or older than the GDS."""
    if not LAYOUT.is_file():
        build([".venv/bin/python", "-m", "aster_tiles.cells.slice_layout", "--build", "build"], "the slice layout")
    assert LAYOUT.is_file(), f"the layout build wrote no {LAYOUT}"
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < LAYOUT.stat().st_mtime:
        build(["signoff", "extract", CONFIG, "slice"], "the extracted slice")
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    return EXTRACTED


def operating_point(out: Path, schematic: bool) -> dict[str, float]:
    """Every figure of the tail bench with its branch currents, through signoff."""
    out.mkdir(parents=True, exist_ok=True)
    config = out / "branches.toml"
    config.write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname = "branches"\ncommand = "{BENCH}"\ncell = "slice"\n')
    command = ["signoff", "sim", str(config), "branches", "--corner", CORNER, "--out", str(out / "run")]
    command += ["--schematic"] if schematic else []
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"branches failed:\n{result.stdout}\n{result.stderr}"
    logs = sorted((out / "run" / "spec" / "branches").glob(f"{CORNER}*/command.log"))
    assert len(logs) == 1, f"{len(logs)} logs of the branches bench under {out}"

    # Hold the extracted run to the netlist just built
    if not schematic:
        cells = (logs[0].parent / "cells.spice").read_text()
        assert EXTRACTED.read_text().strip() in cells, f"signoff simulated another netlist than {EXTRACTED}"
    return parse_figures(logs[0].read_text(), FIGURES, str(logs[0]))


def compare(schematic: dict[str, float], extracted: dict[str, float], tolerance: float = TOLERANCE,
            show: bool = True) -> float:
    """Print each branch of both netlists and fail on any error above the tolerance; return the worst."""
    missing = sorted(set(schematic) ^ set(extracted))
    assert not missing, f"branches on one side only: {', '.join(missing)}"
    assert schematic, "no branches to compare"

    if show:
        print(f"{'branch':<12} {'schematic':>12} {'extracted':>12} {'error':>9}")
    failed = []
    worst = 0.0
    for name in schematic:
        reference, value = schematic[name], extracted[name]
        assert math.isfinite(reference) and math.isfinite(value), f"{name}: {reference} and {value}"
        assert reference != 0, f"{name}: no current in the schematic"
        error = value / reference - 1
        worst = max(worst, abs(error))
        flag = "" if abs(error) <= tolerance else "  over"
        if show:
            print(f"{name:<12} {reference:12.6g} {value:12.6g} {100 * error:+8.3f} %{flag}", flush=True)
        if flag:
            failed.append(f"{name} {100 * error:+.2f} %")
    assert not failed, f"branches off by more than {100 * tolerance:g} %: {', '.join(failed)}"
    return worst


@pytest.fixture(scope="module")
def points(tmp_path_factory) -> dict[str, dict[str, float]]:
    extracted_netlist()
    out = tmp_path_factory.mktemp("extracted")
    return {"schematic": operating_point(out / "schematic", True),
            "extracted": operating_point(out / "extracted", False)}


# Operating point

def test_extracted_branches_match_the_schematic(points):
    schematic, extracted = ({name: side[name] for name in BRANCHES} for side in points.values())
    worst = compare(schematic, extracted)
    print(f"worst branch error {100 * worst:.4f} % over {len(BRANCHES)} branches at {CORNER}")
    for name in ("tail_ua", "sat_mv", "vocm_mv"):
        print(f"{name}: schematic {points['schematic'][name]:.5g}, extracted {points['extracted'][name]:.5g}")
    assert points["extracted"]["tail_ua"] == pytest.approx(points["schematic"]["tail_ua"], rel=TOLERANCE)


def test_comparison_fails_on_a_planted_difference(points):
    schematic = {name: points["schematic"][name] for name in BRANCHES}

    # Move one branch just inside and just past the tolerance
    near = dict(schematic, i_m5l_ua=schematic["i_m5l_ua"] * 1.019)
    assert compare(schematic, near, show=False) == pytest.approx(0.019)
    for factor in (1.03, 0.97, 1.021):
        with pytest.raises(AssertionError, match="i_m5l_ua"):
            compare(schematic, dict(schematic, i_m5l_ua=schematic["i_m5l_ua"] * factor), show=False)

    # Drop a branch on either side
    fewer = {name: value for name, value in schematic.items() if name != "i_mbpc_ua"}
    for left, right in ((schematic, fewer), (fewer, schematic)):
        with pytest.raises(AssertionError, match="one side only: i_mbpc_ua"):
            compare(left, right, show=False)
    with pytest.raises(AssertionError):
        compare({}, {}, show=False)
    print("a branch 1.9 % off passes; 2.1 % or 3 % off, or missing on one side, fails")


def test_every_group_is_found_in_both_netlists():
    params = Slice()
    groups = devices.slice_groups(params)
    for path in (SCHEMATIC, extracted_netlist()):
        found = devices.read(path)
        counts = {name: len(group.find(found)) for name, group in groups.items()}
        assert counts["M0"] == params.tail.fingers
        print(f"{path.name} ({path.parent.name}): {len(found)} kit devices, {len(groups)} groups, "
              f"{sum(counts.values())} fingers in them")

    # Refuse a tail with one finger gone
    text = EXTRACTED.read_text()
    tail = next(line for line in text.splitlines() if line.split()[1:4] in (["tail", "ibias", "vdda"],
                                                                           ["vdda", "ibias", "tail"]))
    short = devices.flatten(devices.parse(text.replace(tail + "\n", ""), "short"), "slice")
    with pytest.raises(devices.NetlistError, match="M0: 35 fingers where the slice has 36"):
        groups["M0"].find(short)
    print("a tail with 35 fingers is refused")


# Netlist reader

def test_reader_flattens_a_small_netlist():
    found = devices.read(CASES / "devices_small.sp", top="small")
    by_name = {device.instance: device for device in found}
    assert sorted(by_name) == ["xdut.xk.xd0", "xdut.xk.xm0", "xdut.xk.xm1", "xdut.xmp", "xdut.xms", "xdut.xr0"]

    # Follow the nets into the mirror and read sizes across a continuation line
    mirror = by_name["xdut.xk.xm1"]
    assert (mirror.d, mirror.g, mirror.s, mirror.b) == ("out", "mid", "vss", "vss")
    assert mirror.path == "m.xdut.xk.xm1.msky130_fd_pr__nfet_01v8"
    assert (by_name["xdut.xmp"].w, by_name["xdut.xmp"].l) == (4.0, 0.5)

    # Find a device whose source and drain are swapped, and the resistor only among all devices
    swapped = devices.find(found, "in", ("out", "vss"), body="vss", model="nfet_01v8_lvt")
    assert [device.instance for device in swapped] == ["xdut.xms"]
    assert devices.find(found, "mid", ("mid", "vss"), body="vss") == [by_name["xdut.xk.xm0"]]
    assert devices.find(found, "vss", ("vss", "vss")) == [by_name["xdut.xk.xd0"]]
    assert by_name["xdut.xr0"].nets == ("in", "mid", "vss") and not by_name["xdut.xr0"].is_fet
    with pytest.raises(devices.NetlistError, match="not a transistor"):
        by_name["xdut.xr0"].path
    print(f"{len(found)} devices read, the swapped nfet_01v8_lvt found by its nets")


def test_reader_refuses_a_bad_netlist():
    with pytest.raises(devices.NetlistError, match="devices_garbled.sp:3: garbled parameter"):
        devices.read(CASES / "devices_garbled.sp", top="small")
    with pytest.raises(devices.NetlistError, match="small_mirror, which is not defined"):
        devices.read(CASES / "devices_missing_subckt.sp", top="small")
    with pytest.raises(devices.NetlistError, match="no subcircuit nokit"):
        devices.read(CASES / "devices_small.sp", top="nokit")
    with pytest.raises(devices.NetlistError, match="no such netlist"):
        devices.read(CASES / "no_such_netlist.sp", top="small")

    # Garble the good case one way at a time
    text = (CASES / "devices_small.sp").read_text()
    for old, new, message in (
            ("XK mid out vss small_mirror", "XK mid out small_mirror", "has 2 nets, small_mirror has 3 ports"),
            ("XK mid out vss small_mirror", "XK mid out vss small_mirror m=2", "repeat the instance"),
            ("L=1 W=2 nf=1\nXM1", "L=1 W=2 nf=2\nXM1", "nf=2"),
            ("L=1.89", "L=1.8x9", "is not a number"),
            ("w=1", "w={wn}", "is not a number"),
            ("Cw0 in out 1.5e-16", "Cw0 in", "too few nodes"),
            ("Cw0 in out 1.5e-16", "Q0 in out vss npn", "neither a subcircuit"),
            (".ends small\n", "", "has no .ends"),
            (".ends small_mirror", ".ends small", "closes no open subcircuit"),
            ("XMS vss in out vss sky130_fd_pr__nfet_01v8_lvt", "XMS vss in out sky130_fd_pr__nfet_01v8_lvt",
             "has 3 nets, a transistor has 4")):
        assert old in text, old
        with pytest.raises(devices.NetlistError, match=message):
            devices.flatten(devices.parse(text.replace(old, new), "case"), "small")
    with pytest.raises(devices.NetlistError, match="nothing to continue"):
        devices.parse("+ L=1\n")

    # Refuse an empty match
    found = devices.read(CASES / "devices_small.sp", top="small")
    for gate, ends, body in (("in", ("out", "vdd"), None), ("in", ("out", "vss"), "vdd"), ("nokit", ("a", "b"), None)):
        with pytest.raises(devices.NetlistError, match="no transistor"):
            devices.find(found, gate, ends, body)
    print("garbled lines, missing subcircuits, wrong port counts and empty matches are refused")
