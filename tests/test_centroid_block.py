"""Common-centroid check inside the slice"""

import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from aster_tiles.cells.slice_layout import build, spec
from aster_tiles.checks.centroid import (MATCHED, CentroidError, block_groups, block_members, check_block,
                                         check_file, group_keys, main)
from aster_tiles.checks.layout import LAYERS, NAME_PROPERTY
from aster_tiles.params import Slice
from aster_tiles.place import DUMMY, centroid
from aster_tiles.route import Chain, Plate, Unit

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds" / "slice.gds"


def show(result):
    print("\n".join(result.report()))


def current(path):
    """True when a GDS exists and is newer than every source file of the library."""
    if not path.is_file():
        return False
    newest = max(source.stat().st_mtime for source in (ROOT / "aster_tiles").rglob("*.py"))
    return path.stat().st_mtime > newest


@pytest.fixture(scope="module")
def slice_gds(tmp_path_factory):
    if current(BUILT):
        print(f"using {BUILT}")
        return BUILT

    # Build into the session folder to leave build/ to make
    folder = tmp_path_factory.mktemp("slice")
    print(f"{BUILT} is missing or older than the sources, building the slice in {folder}")
    build(Slice(), folder, jobs=3)
    return folder / "gds" / "slice.gds"


@pytest.fixture(scope="module")
def members():
    return {key: (cell, nets) for key, cell, nets in block_members(*spec(Slice()), MATCHED)}


def check(gds, members, key):
    cell, nets = members[key]
    return check_block(gds, key, cell, nets, "slice")


# Slice as built

def test_matched_members_pass(slice_gds, members):
    for key in MATCHED:
        result = check(slice_gds, members, key)
        show(result)
        assert result.passed
        assert result.order == members[key][0].pattern
        assert result.ring
    print(f"{len(MATCHED)} members pass")


def test_odd_load_groups_sit_a_tenth_off_and_pass(slice_gds, members):
    cell = members["load"][0]
    centre_row = Fraction(len(cell.pattern) - 1, 2)
    offsets = {name: abs(centroid(cell.pattern, name)[1] - centre_row) for name in ("M6L", "M6R", "M7L", "M7R")}
    print(f"row offsets of the load groups: {offsets}")
    assert offsets == {"M6L": 0, "M6R": 0, "M7L": Fraction(1, 10), "M7R": Fraction(1, 10)}

    result = check(slice_gds, members, "load")
    assert result.passed
    assert result.worst == Fraction(1, 10) and result.worst_group in ("M7L", "M7R")


def test_slice_cells_pass_on_their_own(slice_gds, members):
    for key in MATCHED:
        cell = members[key][0]
        result = check_file(slice_gds.parent / f"{cell.name}.gds", cell)
        print(result.report()[-1])
        assert result.passed
        assert result.order == cell.pattern


def test_cell_name_finds_the_member(slice_gds, members):
    cell, nets = members["pair"]
    result = check_block(slice_gds, cell.name, cell, nets, "slice")
    print(result.report()[-1])
    assert result.passed


def test_ports_left_unmapped_fail(slice_gds, members):
    # The pair's own labels name ga, da and s, which the top cell calls inp, fl and tail
    cell = members["pair"][0]
    result = check_block(slice_gds, "pair", cell, None, "slice")
    show(result)
    assert not result.passed
    assert len(result.unclassified) == 16
    assert any("short of inp+ga" in line for line in result.unclassified)


# Load units that trade places

def trade(source, target, cell_name, first, second, wiring=True):
    """Swap two unit instances of a cell, with their met1 stubs and via1 drops when wiring is set."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    units = {instance.property(NAME_PROPERTY): instance for instance in cell.each_inst()}
    a, b = units[first], units[second]
    step = b.trans.disp - a.trans.disp

    # Move the stubs that touch each unit and the drops on them
    if wiring:
        metal_layer = layout.layer(*LAYERS["met1"])
        via_layer = layout.layer(*LAYERS["via"])
        metal = kdb.Region(cell.shapes(metal_layer))
        cuts = kdb.Region(cell.shapes(via_layer))
        stubs = [metal.interacting(kdb.Region(unit.bbox())) for unit in (a, b)]
        drops = [cuts.interacting(stub) for stub in stubs]
        metal = metal - stubs[0] - stubs[1] + stubs[0].moved(step) + stubs[1].moved(-step)
        cuts = cuts - drops[0] - drops[1] + drops[0].moved(step) + drops[1].moved(-step)
        for index, region in ((metal_layer, metal), (via_layer, cuts)):
            cell.shapes(index).clear()
            cell.shapes(index).insert(region)

    a_trans, b_trans = a.trans, b.trans
    a.trans, b.trans = b_trans, a_trans
    layout.write(str(target))


def load_sites(cell, nearest):
    """Row and the columns of one M6L and one M6R unit in the lowest row holding both, nearest or farthest apart."""
    for row, line in enumerate(cell.pattern):
        lefts = [col for col, name in enumerate(line) if name == "M6L"]
        rights = [col for col, name in enumerate(line) if name == "M6R"]
        if lefts and rights:
            pairs = sorted(((abs(l - r), l, r) for l in lefts for r in rights), reverse=not nearest)
            _, left, right = pairs[0]
            return row, left, right
    raise AssertionError("no row holds both M6L and M6R")


def test_moving_instances_alone_reads_the_same(slice_gds, members, tmp_path):
    # Every unit is an instance of one subcell, so only the wiring tells two units apart
    cell = members["load"][0]
    row, left, right = load_sites(cell, nearest=False)
    target = tmp_path / "slice.gds"
    trade(slice_gds, target, cell.name, f"u{row}_{left}", f"u{row}_{right}", wiring=False)
    result = check(target, members, "load")
    show(result)
    assert result.passed
    assert result.order == cell.pattern


@pytest.mark.parametrize("nearest", [True, False], ids=["nearest", "farthest"])
def test_traded_load_units_fail(slice_gds, members, tmp_path, nearest):
    cell = members["load"][0]
    row, left, right = load_sites(cell, nearest)
    target = tmp_path / "slice.gds"
    trade(slice_gds, target, cell.name, f"u{row}_{left}", f"u{row}_{right}")
    print(f"M6L at row {row}, column {left} trades places with M6R at column {right}")

    result = check(target, members, "load")
    show(result)
    assert not result.passed and not result.unclassified
    assert sorted(result.mismatches) == sorted([f"row {row}, column {left}: read M6R, pattern has M6L",
                                                f"row {row}, column {right}: read M6L, pattern has M6R"])

    # Each M6 group moves by the distance over its unit count
    size = sum(line.count("M6L") for line in cell.pattern)
    shift = Fraction(abs(left - right), size)
    assert result.worst == max(shift, Fraction(1, 10))
    if nearest:
        assert shift < 1 and all("centroid" not in error for error in result.errors)
    else:
        assert shift >= 1
        assert result.worst_group in ("M6L", "M6R")
        assert f"centroid of {result.worst_group} is {float(shift):.2f} steps off centre" in result.errors[0]

    # The other members of the copy still pass
    assert check(target, members, "pair").passed
    assert check(target, members, "st2").passed


# Unreadable inputs

def test_missing_gds_fails(tmp_path, members):
    result = check(tmp_path / "slice.gds", members, "load")
    show(result)
    assert not result.passed
    assert "no such GDS file" in result.errors[0]


def test_garbled_gds_fails(tmp_path, members):
    path = tmp_path / "slice.gds"
    path.write_text("this is not a GDS stream\n" * 20)
    result = check(path, members, "load")
    show(result)
    assert not result.passed
    assert "unreadable GDS" in result.errors[0]


def test_member_missing_from_the_block_fails(slice_gds, members):
    cell, nets = members["load"]
    result = check_block(slice_gds, "slice__absent", cell, nets, "slice")
    show(result)
    assert not result.passed
    assert "slice has no instance or cell named slice__absent" in result.errors[0]


def test_other_top_cell_fails(slice_gds, members):
    cell, nets = members["load"]
    result = check_block(slice_gds, "load", cell, nets, "nokit_slice")
    show(result)
    assert not result.passed
    assert "top cell is slice, expected nokit_slice" in result.errors[0]


# Renaming ports to block nets

def test_block_groups_rename_every_kind():
    nets = {"ga": "inp", "s": "tail", "da": "fl", "b": "tail", "t": "cip", "p1": "s1l", "n1": "rcl"}
    groups = {"A": Unit("ga", "s", "da"), DUMMY: Unit("b", "b", "b"), "C": Plate("t", "b"), "R": Chain("p1", "n1")}
    renamed = block_groups(groups, nets)
    print(renamed)
    assert renamed == {"A": Unit("inp", "tail", "fl"), DUMMY: Unit("tail", "tail", "tail"),
                       "C": Plate("cip", "tail"), "R": Chain("s1l", "rcl")}


def test_block_groups_refuse_an_unmapped_port():
    with pytest.raises(CentroidError, match="group B: port db has no block net"):
        block_groups({"A": Unit("ga", "s", "da"), "B": Unit("gb", "s", "db")},
                     {"ga": "inp", "gb": "inn", "s": "tail", "da": "fl"})


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_groups_that_a_block_joins_are_refused(order):
    units = {"A": Unit("ga", "s", "da"), "B": Unit("gb", "s", "db")}
    cell = type("Cell", (), {"groups": {name: units[name] for name in order}})()
    assert len(group_keys(cell)) == 2
    with pytest.raises(CentroidError, match=f"groups {order[0]} and {order[1]} have the same nets"):
        group_keys(cell, {"ga": "in", "gb": "in", "s": "tail", "da": "out", "db": "out"})


def test_block_members_follow_the_spec():
    picked = block_members(*spec(Slice()), ["load", "pair"])
    assert [(key, cell.name) for key, cell, _ in picked] == [("load", "slice__load"), ("pair", "slice__pair")]
    assert picked[1][2] == {"ga": "inp", "gb": "inn", "da": "fl", "db": "fr", "s": "tail", "b": "tail"}
    with pytest.raises(CentroidError, match="block slice has no member absent"):
        block_members(*spec(Slice()), ["load", "absent"])


# Command line

def test_cli_passes_the_slice(slice_gds, capsys):
    assert main(["--block", str(slice_gds), "slice"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "centroid: 3 of 3 members of slice pass"
    assert [line.strip() for line in lines if line.strip().endswith("PASS")] == ["pair: PASS", "load: PASS",
                                                                                  "st2: PASS"]


def test_cli_names_the_traded_group(slice_gds, members, tmp_path, capsys):
    cell = members["load"][0]
    row, left, right = load_sites(cell, nearest=True)
    target = tmp_path / "slice.gds"
    trade(slice_gds, target, cell.name, f"u{row}_{left}", f"u{row}_{right}")
    assert main(["--block", str(target), "slice"]) == 1
    out = capsys.readouterr().out
    assert "load: FAIL: 2 of 52 sites differ from the pattern" in out
    assert "read M6R, pattern has M6L" in out
    assert out.splitlines()[-1] == "centroid: 2 of 3 members of slice pass"


def test_cli_fails_on_a_missing_gds(tmp_path, capsys):
    assert main(["--block", str(tmp_path / "slice.gds"), "slice", "--members", "load"]) == 1
    assert "centroid: 0 of 1 members of slice pass" in capsys.readouterr().out


def test_cli_refuses_an_unknown_member(slice_gds, capsys):
    assert main(["--block", str(slice_gds), "slice", "--members", "load", "absent"]) == 2
    assert "block slice has no member absent" in capsys.readouterr().err


def test_cli_command_line(slice_gds):
    command = [sys.executable, "-m", "aster_tiles.checks.centroid", "--block", str(slice_gds), "slice"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout.splitlines()[-1])
    assert result.returncode == 0
