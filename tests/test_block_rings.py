"""Block guard ring check"""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from aster_tiles.block import assemble
from aster_tiles.cells.slice_layout import spec
from aster_tiles.checks import block_rings
from aster_tiles.checks.layout import LAYERS, TEXTS
from aster_tiles.params import Slice

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "build" / "gds" / "slice.gds"
LEF = ROOT / "build" / "block" / "slice" / "lef"

# Assembler units and the via3 cut that Magic writes, in nm
UNIT = 5
CUT = 200


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A private copy of the slice GDS and the assembly that drew it."""
    if not SLICE.is_file() or not LEF.is_dir():
        command = [sys.executable, "-m", "aster_tiles.cells.slice_layout", "--build", "build", "--jobs", "2"]
        print("building the slice:", " ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=True)

    # Copy the GDS, because a rebuild of build/ during the session would change it under the tests
    copy = tmp_path_factory.mktemp("block") / "slice.gds"
    shutil.copyfile(SLICE, copy)
    block, _ = spec(Slice())
    return copy, assemble(block, LEF)


@pytest.fixture(scope="session")
def slice_gds(built):
    return built[0]


@pytest.fixture(scope="session")
def assembly(built):
    return built[1]


def nm(rect):
    return kdb.Box(*(value * UNIT for value in rect))


def drop_of(assembly, instance, net):
    """The block-level met3 drop from one cell's spine to its trunk or track, in nm."""
    pin = next(p for p in assembly.pins if p.key == instance and p.net == net)
    x = (pin.rect[0] + pin.rect[2]) // 2
    return next(nm(rect) for layer, rect, owner in assembly.shapes
                if layer == "metal3" and owner == net and (rect[0] + rect[2]) // 2 == x)


def edit(source, target, change):
    """Copy a GDS with one change to its top cell."""
    layout = kdb.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def remove(layout, top, layer, box, inside=False):
    """Delete top-cell shapes of one layer that overlap a box, or lie inside it; return the count."""
    shapes = top.shapes(layout.layer(*layer))
    doomed = [s for s in shapes.each() if (s.bbox().inside(box) if inside else s.bbox().overlaps(box))]
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def run(gds, capsys, code):
    """Run the command line on one GDS and return its output."""
    print(f"block_rings on {gds.name}", flush=True)
    assert block_rings.main(["--gds", str(gds), "--block", "slice"]) == code
    out = capsys.readouterr().out
    print(out, flush=True)
    return out


def failures(gds):
    results = block_rings.check_block(gds, "slice", block_rings.slice_rings("slice"), cell_checks=False)
    for result in results:
        print(result.line(), flush=True)
    return {result.instance: result for result in results if not result.passed}


def on_vss():
    return {ring.instance for ring in block_rings.slice_rings("slice") if ring.net == "vss"}


def test_built_slice_passes(slice_gds, capsys):
    out = run(slice_gds, capsys, 0)
    count = len(block_rings.slice_rings("slice"))
    assert f"block rings: {count} of {count} rings of slice pass" in out
    results = block_rings.check_block(slice_gds, "slice", block_rings.slice_rings("slice"))
    assert all(result.cell_check == "PASS" for result in results)
    assert {result.instance: result.reached for result in results}["pair"] == ["tail"]


def test_module_command(slice_gds):
    command = [sys.executable, "-m", "aster_tiles.checks.block_rings", "--gds", str(slice_gds),
               "--block", "slice"]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("PASS") >= len(block_rings.slice_rings("slice"))


def test_unwired_p_ring_fails(slice_gds, assembly, tmp_path, capsys):
    drop = drop_of(assembly, "bn2", "vss")
    removed = []
    cut = edit(slice_gds, tmp_path / "slice.gds",
               lambda layout, top: removed.append(remove(layout, top, LAYERS["met3"], drop)))
    assert removed == [1]

    # The ring still sits in the substrate as a p+ tap, which LVS would take as vss
    failed = failures(cut)
    assert list(failed) == ["bn2"]
    assert failed["bn2"].tap == "p+" and failed["bn2"].reached == []
    assert "not joined by metal to vss" in failed["bn2"].problems[0]
    out = run(cut, capsys, 1)
    count = len(block_rings.slice_rings("slice"))
    assert f"block rings: {count - 1} of {count} rings of slice pass" in out


@pytest.mark.parametrize("keep", [False, True], ids=["moved", "shorted"])
def test_ring_on_wrong_port_fails(slice_gds, assembly, tmp_path, capsys, keep):
    drop = drop_of(assembly, "bn2", "vss")
    x = drop.center().x
    y = next(track * UNIT for track in assembly.tracks["vdda"] if drop.bottom < track * UNIT < drop.top)
    via = kdb.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)

    def rewire(layout, top):
        if not keep:
            assert remove(layout, top, LAYERS["via3"], drop, inside=True) >= 1
        top.shapes(layout.layer(*LAYERS["via3"])).insert(via)

    failed = failures(edit(slice_gds, tmp_path / "slice.gds", rewire))
    assert "bn2" in failed
    if keep:
        assert "also joined to vdda" in "; ".join(failed["bn2"].problems)
        assert {"src", "load"} <= set(failed)
    else:
        # The moved drop also puts the sources on bn2's vss pin on vdda, which the vdda rings show
        assert failed["bn2"].reached == ["vdda"]
        assert "not joined by metal to vss" in failed["bn2"].problems[0]
        assert "ring is also joined to vss at pin vss of bn2" in failed["src"].problems
    assert "bn2" in run(tmp_path / "slice.gds", capsys, 1)


def test_short_to_unlabelled_net_fails(slice_gds, assembly, tmp_path):
    vss, vbp = drop_of(assembly, "bn2", "vss"), drop_of(assembly, "bn2", "vbp")
    y = (assembly.channel[0] + 20) * UNIT
    strap = kdb.Box(vbp.left, y - 100, vss.right, y + 100)
    cut = edit(slice_gds, tmp_path / "slice.gds",
               lambda layout, top: top.shapes(layout.layer(*LAYERS["met3"])).insert(strap))

    # vbp carries no top-cell label, so only the pin labels of the cells show the short
    failed = failures(cut)
    assert failed["bn2"].reached == ["vss"]
    assert failed["bn2"].problems[0].startswith("ring is also joined to vbp at pin vbp of ")
    assert set(failed) == on_vss()


def test_open_ring_in_a_cell_fails(slice_gds, tmp_path):
    def open_ring(layout, top):
        cell = layout.cell("slice__bn2")
        tap = cell.shapes(layout.layer(*LAYERS["tap"]))
        ring = block_rings.largest_tap(layout, cell).bbox()
        notch = kdb.Box(ring.center().x - 500, ring.bottom - 10, ring.center().x + 500, ring.bottom + 2000)
        cut = (kdb.Region(tap) - kdb.Region(notch)).merged()
        tap.clear()
        tap.insert(cut)

    gds = edit(slice_gds, tmp_path / "slice.gds", open_ring)
    results = block_rings.check_block(gds, "slice", block_rings.slice_rings("slice"))
    failed = {result.instance: result for result in results if not result.passed}
    for result in failed.values():
        print(result.line(), flush=True)
    assert list(failed) == ["bn2"] and failed["bn2"].cell_check == "FAIL"
    assert "cell check: ring is cut open" in failed["bn2"].problems[0]


def test_missing_instance_fails(slice_gds, tmp_path, capsys):
    def drop_instance(layout, top):
        instance = next(i for i in top.each_inst() if block_rings.instance_name(i) == "bn2")
        layout.prune_cell(instance.cell_index, -1)

    out = run(edit(slice_gds, tmp_path / "slice.gds", drop_instance), capsys, 1)
    assert "no instance bn2 in slice" in out


def test_unlisted_instance_fails(slice_gds):
    asked = [ring for ring in block_rings.slice_rings("slice") if ring.instance != "bn2"]
    results = block_rings.check_block(slice_gds, "slice", asked, cell_checks=False)
    failed = [result for result in results if not result.passed]
    print(*(result.line() for result in failed), sep="\n")
    assert [result.instance for result in failed] == ["bn2"]
    assert failed[0].problems == ["instance bn2 has no assigned ring net"]


def test_missing_label_fails(slice_gds, tmp_path):
    def unlabel(layout, top):
        texts = top.shapes(layout.layer(*TEXTS["met4"]))
        doomed = [s for s in texts.each() if s.is_text() and s.text_string == "vss"]
        assert doomed
        for shape in doomed:
            texts.erase(shape)

    failed = failures(edit(slice_gds, tmp_path / "slice.gds", unlabel))
    assert set(failed) == on_vss()
    assert all("no top-cell label vss" in result.problems for result in failed.values())


def test_missing_and_garbled_gds_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream\n")
    for gds in (tmp_path / "none.gds", garbled):
        print(f"block_rings on {gds.name}", flush=True)
        assert block_rings.main(["--gds", str(gds), "--block", "slice"]) == 2
        err = capsys.readouterr().err
        print(err.strip())
        assert "no such GDS file" in err or "unreadable GDS" in err


def test_wrong_top_cell_fails(slice_gds, tmp_path):
    other = edit(slice_gds, tmp_path / "other.gds", lambda layout, top: top.__setattr__("name", "other"))
    print("block_rings on a block whose top cell is other", flush=True)
    assert block_rings.main(["--gds", str(other), "--block", "slice"]) == 2
