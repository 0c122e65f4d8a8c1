"""Block assembler"""

import dataclasses
import shutil
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from aster_tiles import block
from aster_tiles.block import BlockError, BlockSpec, Floorplan, Member, assemble, check_clear, read_abstract
from aster_tiles.cells import slice_layout
from aster_tiles.params import Slice

CASES = Path(__file__).parent / "cases"
CELLS = {"block_left": "block_left.lef", "block_right": "block_right.lef", "block_upper": "block_upper.lef"}

LEFT = Member("left", "block_left", {"a": "a", "b": "b"})
RIGHT = Member("right", "block_right", {"a": "a", "c": "c"})
UPPER = Member("upper", "block_upper", {"a": "a", "d": "d"})
TINY = BlockSpec(name="tiny", members=(LEFT, RIGHT, UPPER), floorplan=Floorplan((("left", "right"), ("upper",))),
                 ports=("a", "b", "c", "d"), shared=("a",))


def lef_folder(tmp_path: Path, cells: dict[str, str] = CELLS) -> Path:
    folder = tmp_path / "lef"
    folder.mkdir(exist_ok=True)
    for cell, case in cells.items():
        shutil.copy(CASES / case, folder / f"{cell}.lef")
    return folder


def refused(spec: BlockSpec, folder: Path, *words: str) -> str:
    with pytest.raises(BlockError) as caught:
        assemble(spec, folder)
    message = str(caught.value)
    print(f"refused: {message}", flush=True)
    for word in words:
        assert word in message, f"'{word}' is not named in: {message}"
    return message


def um(value: int) -> str:
    return f"{value * 0.005:.3f} um"


def drops(assembly) -> tuple[list, list]:
    """Met3 drops of the lower and the upper row, told apart by the channel edge they cross."""
    bottom, top = assembly.channel
    shapes = [(rect, net) for layer, rect, net in assembly.shapes if layer == "metal3"]
    lower = [shape for shape in shapes if shape[0][1] < bottom]
    upper = [shape for shape in shapes if shape[0][3] > top]
    assert len(lower) + len(upper) == len(shapes), "a drop crosses neither channel edge"
    return lower, upper


def centre(rect) -> int:
    return (rect[0] + rect[2]) // 2


def channel_problems(assembly) -> list[str]:
    bottom, top = assembly.channel
    left, _, right, _ = assembly.outline
    problems = []
    for layer, rect, net in assembly.shapes:
        if layer not in ("metal2", "metal4"):
            continue
        if rect[1] < bottom or rect[3] > top or rect[0] < left or rect[2] > right:
            problems.append(f"{layer} of {net} at {um(rect[0])}, {um(rect[1])} to {um(rect[2])}, {um(rect[3])}")
    for net, (start, end, y) in assembly.trunks.items():
        if y - block.TRUNK // 2 < bottom or y + block.TRUNK // 2 > top:
            problems.append(f"trunk of {net} at y {um(y)}")
    return problems


# Tiny block

def test_tiny_block_assembles(tmp_path):
    start = time.monotonic()
    assembly = assemble(TINY, lef_folder(tmp_path))
    x1, y1, x2, y2 = assembly.outline
    print(f"tiny: {um(x2 - x1)} x {um(y2 - y1)}, channel {um(assembly.channel[0])} to {um(assembly.channel[1])}, "
          f"tracks {assembly.tracks}, trunks {assembly.trunks}, in {time.monotonic() - start:.3f} s", flush=True)
    assert assembly.tracks.keys() == {"a"}
    assert assembly.trunks.keys() == {"b", "c", "d"}
    assert {label[0] for label in assembly.labels} == {"a", "b", "c", "d"}

    # Check the rows against the channel, lower row top-aligned and upper row bottom-aligned
    bottom, top = assembly.channel
    assert all(i.outline[3] == bottom for i in assembly.instances if i.row == 0)
    assert all(i.outline[1] == top for i in assembly.instances if i.row == 1)
    left, right = sorted((i for i in assembly.instances if i.row == 0), key=lambda i: i.outline[0])
    assert left.outline[0] == block.EDGE and right.outline[0] - left.outline[2] == block.GAP
    assert x2 == max(i.outline[2] for i in assembly.instances) + block.EDGE


# Floorplan

@pytest.mark.parametrize("rows, words", [
    ((("left", "right"), ("upper", "right")), ("overlap", "right")),
    ((("left", "right", "ghost"), ("upper",)), ("row 0", "ghost")),
    ((("left",), ("upper",)), ("no row places", "right")),
    ((("left",), ("right",), ("upper",)), ("3 rows",)),
    ((("left", "right", "upper"), ()), ("row 1 of the floorplan is empty",)),
], ids=["overlap", "unknown_key", "unplaced", "three_rows", "empty_row"])
def test_floorplan_refused(tmp_path, rows, words):
    refused(dataclasses.replace(TINY, floorplan=Floorplan(rows)), lef_folder(tmp_path), *words)


def test_empty_row_named(tmp_path):
    spec = dataclasses.replace(TINY, floorplan=Floorplan((("left", "right", "upper"), ())))
    refused(spec, lef_folder(tmp_path), "row 1 of the floorplan is empty")


# Pins and nets

def test_undeclared_pin_refused(tmp_path):
    stray = Member("left", "block_left", {"a": "a", "b": "b", "z": "b"})
    spec = dataclasses.replace(TINY, members=(stray, RIGHT, UPPER))
    refused(spec, lef_folder(tmp_path), "block_left", "pin z")


def test_unmapped_pin_refused(tmp_path):
    short = Member("left", "block_left", {"a": "a"})
    spec = dataclasses.replace(TINY, members=(short, RIGHT, UPPER), ports=("a", "c", "d"))
    refused(spec, lef_folder(tmp_path), "block_left", "pin b", "no block net")


def test_net_without_route_refused(tmp_path):
    refused(dataclasses.replace(TINY, ports=("a", "c", "d")), lef_folder(tmp_path), "net b", "no route")


@pytest.mark.parametrize("changes", [{"ports": ("a", "b", "c", "d", "ghost")}, {"shared": ("a", "ghost")}],
                         ids=["port", "shared"])
def test_port_on_no_pin_refused(tmp_path, changes):
    refused(dataclasses.replace(TINY, **changes), lef_folder(tmp_path), "ghost", "on no cell's pin")


# LEF inputs

def test_missing_lef_refused(tmp_path):
    cells = {cell: case for cell, case in CELLS.items() if cell != "block_right"}
    refused(TINY, lef_folder(tmp_path, cells), "cell block_right:", "no LEF abstract")


@pytest.mark.parametrize("case, says", [
    ("block_cut_short.lef", "not closed"),
    ("block_garbled_rect.lef", "expected 4 numbers"),
    ("block_right.lef", "describes block_right"),
], ids=["cut_short", "garbled_rect", "other_macro"])
def test_garbled_lef_refused(tmp_path, case, says):
    message = refused(TINY, lef_folder(tmp_path, {**CELLS, "block_left": case}), says)
    assert message.startswith("cell block_left:")


# Clearance of the wiring

def one_cell(cell: str, nets: dict[str, str]) -> BlockSpec:
    return BlockSpec(name="clear", members=(Member("only", cell, nets),), floorplan=Floorplan((("only",),)),
                     ports=tuple(nets))


@pytest.mark.parametrize("case, cell, nets, what", [
    ("block_obs_cross.lef", "block_obs", {"a": "a"}, "an obstruction"),
    ("block_obs_near.lef", "block_obs", {"a": "a"}, "an obstruction"),
    ("block_pin_near.lef", "block_pin", {"a": "a", "b": "b"}, "its pin on b"),
], ids=["obs_crossed", "obs_near", "pin_near"])
def test_wiring_into_cell_refused(tmp_path, case, cell, nets, what):
    message = refused(one_cell(cell, nets), lef_folder(tmp_path, {cell: case}), "met3 of net a", what,
                      f"only ({cell})")
    assert "runs into" in message


@pytest.mark.parametrize("case, cell, nets, blocker", [
    ("block_obs_clear.lef", "block_obs", {"a": "a"}, None),
    ("block_pin_clear.lef", "block_pin", {"a": "a", "b": "b"}, "b"),
], ids=["obs", "pin"])
def test_wiring_just_clear_passes(tmp_path, case, cell, nets, blocker):
    folder = lef_folder(tmp_path, {cell: case})
    assembly = assemble(one_cell(cell, nets), folder)
    abstract = read_abstract(folder / f"{cell}.lef", cell)
    dx = assembly.instances[0].offset[0]

    # Measure from the drop of a to the met3 shape beside it, which is 5 nm nearer in the refused case
    drop = next(rect for layer, rect, net in assembly.shapes if layer == "metal3" and net == "a")
    shapes = abstract.obstruction_shapes if blocker is None else abstract.pin_shapes[blocker]
    x1 = min(block.to_internal(shape[1]) for shape in shapes if shape[0] == "met3") + dx
    print(f"{case}: drop of a ends at {um(drop[2])}, met3 of {blocker or 'OBS'} starts at {um(x1)}", flush=True)
    assert x1 - drop[2] == block.CLEAR["met3"]


def test_check_clear_refuses_moved_drop(tmp_path):
    folder = lef_folder(tmp_path, {"block_obs": "block_obs_clear.lef"})
    assembly = assemble(one_cell("block_obs", {"a": "a"}), folder)
    abstracts = {"only": read_abstract(folder / "block_obs.lef", "block_obs")}
    check_clear(assembly, abstracts)

    # Widen the drop by one 5 nm step towards the obstruction
    index = next(i for i, (layer, _, _) in enumerate(assembly.shapes) if layer == "metal3")
    layer, rect, net = assembly.shapes[index]
    assembly.shapes[index] = (layer, (rect[0], rect[1], rect[2] + 1, rect[3]), net)
    with pytest.raises(BlockError, match="runs into an obstruction in only"):
        check_clear(assembly, abstracts)
    print("check_clear refuses the drop 5 nm wider", flush=True)


# Trunk packing

@pytest.mark.parametrize("left_nets, right_nets, tracks", [
    ({"a": "n1", "b": "n1"}, {"a": "n2", "c": "n2"}, 1),
    ({"a": "n1", "b": "n2"}, {"a": "n1", "c": "n2"}, 2),
], ids=["apart", "overlapping"])
def test_trunk_packing(tmp_path, left_nets, right_nets, tracks):
    folder = lef_folder(tmp_path)
    results = []
    for order in ("listed", "reversed"):
        members = [Member("left", "block_left", left_nets), Member("right", "block_right", right_nets)]
        if order == "reversed":
            members = [Member(m.key, m.cell, dict(reversed(m.nets.items()))) for m in reversed(members)]
        spec = BlockSpec(name="pack", members=tuple(members), floorplan=Floorplan((("left", "right"),)), ports=())
        assembly = assemble(spec, folder)
        spans = {net: f"{um(start)} to {um(end)} at y {um(y)}" for net, (start, end, y) in assembly.trunks.items()}
        print(f"{order}: {spans}", flush=True)
        assert len({y for _, _, y in assembly.trunks.values()}) == tracks
        results.append(assembly.trunks)
    assert results[0] == results[1]

    # Check that trunks on one track keep the pitch end to start
    (start1, end1, y1), (start2, end2, y2) = sorted(results[0].values())
    if y1 == y2:
        assert end1 + block.TRUNK_PITCH <= start2
    else:
        assert end1 + block.TRUNK_PITCH > start2


# Drops and channel of the tiny block

def test_tiny_upper_row_clears_lower_drops(tmp_path):
    assembly = assemble(TINY, lef_folder(tmp_path))
    lower, upper = drops(assembly)
    upper_cell = next(i for i in assembly.instances if i.row == 1)
    closest = min(abs(centre(a) - centre(b)) for a, _ in lower for b, _ in upper)
    print(f"upper row starts at {um(upper_cell.outline[0])}, closest drops {um(closest)} apart", flush=True)
    assert upper_cell.outline[0] > block.EDGE
    assert closest >= block.DROP_PITCH


def test_tiny_wiring_inside_channel(tmp_path):
    assert channel_problems(assemble(TINY, lef_folder(tmp_path))) == []


# Slice

@pytest.fixture(scope="module")
def slices(tmp_path_factory):
    built = []
    for run in ("first", "second"):
        folder = tmp_path_factory.mktemp(f"slice_{run}")
        print(f"building the {run} slice into {folder}", flush=True)
        start = time.monotonic()
        assembly = slice_layout.build(Slice(), folder, jobs=2)
        print(f"{run} slice built in {time.monotonic() - start:.1f} s", flush=True)
        built.append((folder / "gds" / "slice.gds", assembly))
    return built


def geometry(path: Path) -> tuple[list[str], dict, list]:
    """Cell names, merged region of each layer of the flattened top cell, and every label."""
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["slice"], f"{path}: top cells {[cell.name for cell in tops]}"
    top = tops[0]
    regions = {}
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        regions[key] = kdb.Region(top.begin_shapes_rec(index)).merged()
        texts = top.begin_shapes_rec(index)
        texts.shape_flags = kdb.Shapes.STexts
        while not texts.at_end():
            text = texts.shape().text.transformed(texts.trans())
            labels.append((key, text.string, text.x, text.y))
            texts.next()
    return sorted(cell.name for cell in layout.each_cell()), regions, sorted(labels)


def differences(first: Path, second: Path) -> list[str]:
    cells1, regions1, labels1 = geometry(first)
    cells2, regions2, labels2 = geometry(second)
    found = []
    if cells1 != cells2:
        found.append(f"cells {sorted(set(cells1) ^ set(cells2))}")
    for key in sorted(regions1.keys() | regions2.keys()):
        if not (regions1.get(key, kdb.Region()) ^ regions2.get(key, kdb.Region())).is_empty():
            found.append(f"layer {key[0]}/{key[1]}")
    if labels1 != labels2:
        found.append(f"labels {sorted(set(labels1) ^ set(labels2))[:4]}")
    print(f"{len(cells1)} cells, {len(regions1)} layers, {len(labels1)} labels: {found or 'equal'}", flush=True)
    return found


def test_slice_gds_repeats(slices):
    (first_gds, first), (second_gds, second) = slices
    start = time.monotonic()
    assert differences(first_gds, second_gds) == []
    _, _, labels = geometry(first_gds)
    assert any(label[1] == "inp" for label in labels)
    same_bytes = first_gds.read_bytes() == second_gds.read_bytes()
    print(f"compared in {time.monotonic() - start:.1f} s, files byte-equal: {same_bytes}", flush=True)

    # Compare the assembly figures
    assert first.outline == second.outline
    assert first.channel == second.channel
    assert first.tracks == second.tracks
    assert first.trunks == second.trunks
    assert first.shapes == second.shapes


def test_gds_compare_sees_one_step(slices, tmp_path):
    first_gds = slices[0][0]
    layout = kdb.Layout()
    layout.read(str(first_gds))
    top = layout.top_cell()
    step = kdb.Trans(0, 5)

    # Move one wiring shape of the top cell, then one label, by 5 nm
    moved = {}
    for kind, flags in (("shape", kdb.Shapes.SBoxes | kdb.Shapes.SPolygons), ("label", kdb.Shapes.STexts)):
        for index in layout.layer_indexes():
            shapes = list(top.shapes(index).each(flags))
            if shapes:
                shapes[0].transform(step)
                path = tmp_path / f"{kind}.gds"
                layout.write(str(path))
                moved[kind] = path
                shapes[0].transform(step.inverted())
                break
    assert moved.keys() == {"shape", "label"}
    assert any(item.startswith("layer") for item in differences(first_gds, moved["shape"]))
    assert any(item.startswith("labels") for item in differences(first_gds, moved["label"]))


def test_slice_drops_keep_pitch(slices):
    assembly = slices[0][1]
    lower, upper = drops(assembly)
    checked = 0
    closest = None
    close = []
    for low, low_net in lower:
        for high, high_net in upper:
            if low_net == high_net or not (low[1] < high[3] and high[1] < low[3]):
                continue
            checked += 1
            apart = abs(centre(low) - centre(high))
            closest = apart if closest is None else min(closest, apart)
            if apart < block.DROP_PITCH:
                close.append(f"{low_net} and {high_net} {um(apart)} apart at x {um(centre(low))}")
    print(f"{len(lower)} lower and {len(upper)} upper drops, {checked} pairs overlap in y, "
          f"closest {um(closest) if closest is not None else 'none'}", flush=True)
    assert checked > 0
    assert close == []


def test_slice_wiring_inside_channel(slices):
    assembly = slices[0][1]
    problems = channel_problems(assembly)
    print(f"{len(assembly.trunks)} trunks and {sum(map(len, assembly.tracks.values()))} met4 tracks in "
          f"{um(assembly.channel[0])} to {um(assembly.channel[1])}: {problems or 'inside'}", flush=True)
    assert problems == []
