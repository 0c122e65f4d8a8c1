"""Channel router"""

import re
from pathlib import Path

import pytest

from aster_tiles.cells import diffpair, guardring, mirror
from aster_tiles.ring import ring_geometry
from aster_tiles.magic import DeviceView, read_device
from aster_tiles.params import DiffPair, GuardRing, Mirror
from aster_tiles.route import strip_nets

UNIT = Path(__file__).parent / "fixtures" / "mirror_ds__nfet_01v8_w2_l2_nf1"
VIA_LAYERS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3")}


def fixture_view():
    return read_device(UNIT.with_suffix(".mag"), UNIT.with_suffix(".bbox"))


def finger_view(fingers, pitch=158, strip=46):
    """A device unit shaped like the generator's, with a strip each side of every finger."""
    half = fingers * pitch // 2
    strips = tuple((x - strip // 2, -131, x + strip // 2, 69)
                   for x in range(-half, half + 1, pitch))
    gates = tuple((x + strip // 2 + 10, 101, x + pitch - strip // 2 - 10, 147)
                  for x in range(-half, half, pitch))
    diff = (-half - strip // 2 - 6, -131, half + strip // 2 + 6, 69)
    bbox = (diff[0], -157, diff[2], 157)
    return DeviceView(f"finger_view_nf{fingers}", bbox, diff, strips, gates)


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def shift(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def placed_units(cell, routed):
    """Each placed instance with its unit and origin."""
    units = []
    for name, x, y in routed.instances:
        row, col = (int(part) for part in re.fullmatch(r"u(\d+)_(\d+)", name).groups())
        units.append((cell.grid[row][col], x, y))
    return units


def device_metal(cell, routed, view):
    """Metal1 of every placed unit, tagged with the net it must carry."""
    shapes = []
    for unit, x, y in placed_units(cell, routed):
        for strip, net in zip(view.strips, strip_nets(unit, len(view.strips))):
            shapes.append(("metal1", shift(strip, x, y), net))
        for pad in view.gates:
            shapes.append(("metal1", shift(pad, x, y), unit.gate))
    return shapes


def all_shapes(cell, routed, view):
    return device_metal(cell, routed, view) + [(s.layer, s.rect, s.net) for s in routed.shapes]


def components(shapes):
    """Groups of shapes joined by same-layer contact or by a via."""
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(a, b):
        parent[find(a)] = find(b)

    by_layer = {}
    for index, (layer, rect, _) in enumerate(shapes):
        by_layer.setdefault(layer, []).append(index)

    # Join touching metal on each layer
    for layer, members in by_layer.items():
        if layer.startswith("via"):
            continue
        members = sorted(members, key=lambda index: shapes[index][1][0])
        for position, a in enumerate(members):
            for b in members[position + 1:]:
                if shapes[b][1][0] > shapes[a][1][2]:
                    break
                if touching(shapes[a][1], shapes[b][1]):
                    join(a, b)

    # Join each via to the metal it touches above and below
    for via_layer, metals in VIA_LAYERS.items():
        for via in by_layer.get(via_layer, []):
            for metal in metals:
                for index in by_layer.get(metal, []):
                    if touching(shapes[via][1], shapes[index][1]):
                        join(via, index)

    groups = {}
    for index in range(len(shapes)):
        groups.setdefault(find(index), []).append(index)
    return list(groups.values())


def case_list():
    cases = []
    for dummy_ring in (1, 2):
        for fingers in (2, 4, 6, 8):
            cases.append((f"diffpair_ring{dummy_ring}_nf{fingers}",
                          diffpair.make("dut", DiffPair(fingers=fingers, dummy_ring=dummy_ring)),
                          finger_view(fingers)))
        cases.append((f"diffpair_ring{dummy_ring}_fixture",
                      diffpair.make("dut", DiffPair(dummy_ring=dummy_ring)), fixture_view()))
    for fingers, ratio, end_dummies in [(2, 4, 1), (1, 2, 1), (16, 1, 1), (1, 30, 2), (4, 3, 4), (3, 2, 2)]:
        cases.append((f"mirror_{fingers}x{ratio}_e{end_dummies}",
                      mirror.make("dut", Mirror(fingers=fingers, ratio=ratio, end_dummies=end_dummies)),
                      fixture_view()))
    cases.append(("mirror_pfet_nf1", mirror.make("dut", Mirror(device="pfet_01v8", fingers=2, ratio=3)),
                  finger_view(1)))
    cases.append(("ring_p", guardring.make("dut", GuardRing(tap="p")), finger_view(2)))
    cases.append(("ring_n", guardring.make("dut", GuardRing(tap="n", width=2.0, clearance=5.0)),
                  fixture_view()))
    return cases


CASES = case_list()
CASE_IDS = [name for name, _, _ in CASES]
DIFFPAIRS = [case for case in CASES if case[0].startswith("diffpair")]
MIRRORS = [case for case in CASES if case[0].startswith("mirror")]


# Matched lengths

@pytest.mark.parametrize("name, cell, view", DIFFPAIRS, ids=[case[0] for case in DIFFPAIRS])
def test_diffpair_matched_nets(name, cell, view):
    routed = cell.route(view)
    for first, second in (("da", "db"), ("ga", "gb")):
        lengths = routed.wire_length(first), routed.wire_length(second)
        vias = routed.via_count(first), routed.via_count(second)
        print(f"{name}: {first}/{second} length {lengths[0]}/{lengths[1]}, vias {vias[0]}/{vias[1]}")
        assert lengths[0] > 0
        assert lengths[0] == lengths[1]
        assert vias[0] > 0
        assert vias[0] == vias[1]


@pytest.mark.parametrize("name, cell, view", DIFFPAIRS, ids=[case[0] for case in DIFFPAIRS])
def test_diffpair_matched_shapes(name, cell, view):
    """Equal totals could hide different shapes, so compare the drawn pieces as well."""
    routed = cell.route(view)
    for first, second in (("da", "db"), ("ga", "gb")):
        pieces = []
        for net in (first, second):
            sizes = sorted((s.layer, s.rect[2] - s.rect[0], s.rect[3] - s.rect[1])
                           for s in routed.shapes if s.net == net)
            pieces.append(sizes)
        assert pieces[0] == pieces[1]


@pytest.mark.parametrize("name, cell, view", CASES, ids=CASE_IDS)
def test_spines_share_one_span(name, cell, view):
    routed = cell.route(view)
    spans = {(rect[1], rect[3]) for rect in routed.spines.values()}
    assert len(spans) == 1
    assert len({rect[2] - rect[0] for rect in routed.spines.values()}) == 1


# Spines and labels

@pytest.mark.parametrize("name, cell, view", CASES, ids=CASE_IDS)
def test_every_net_has_its_own_spine(name, cell, view):
    routed = cell.route(view)
    spines = list(routed.spines.items())
    for index, (net, rect) in enumerate(spines):
        for other, other_rect in spines[index + 1:]:
            assert not touching(rect, other_rect), f"spines {net} and {other} touch"
    for unit, _, _ in placed_units(cell, routed):
        for net in (unit.gate, unit.source, unit.drain):
            assert net in routed.spines, net


@pytest.mark.parametrize("name, cell, view", MIRRORS, ids=[case[0] for case in MIRRORS])
def test_mirror_drains_on_separate_spines(name, cell, view):
    routed = cell.route(view)
    assert {"ref", "out"} <= set(routed.spines)
    assert routed.spines["ref"] != routed.spines["out"]
    assert not touching(routed.spines["ref"], routed.spines["out"])

    # Check each spine drops onto trunks of its own net only
    for net in ("ref", "out"):
        spine = routed.spines[net]
        drops = [s for s in routed.shapes if s.layer == "via2" and touching(s.rect, spine)]
        assert drops
        assert all(s.net == net for s in drops)


def labels_in(tcl):
    """Port labels and the box each is placed in."""
    labels = {}
    box = None
    for line in tcl.splitlines():
        words = line.split()
        if words[:2] == ["box", "values"]:
            box = tuple(int(word) for word in words[2:6])
        elif words[:1] == ["label"]:
            labels.setdefault(words[1], []).append((words[3], box))
    return labels


@pytest.mark.parametrize("name, cell, view", CASES, ids=CASE_IDS)
def test_every_port_has_spine_or_label(name, cell, view):
    routed = cell.route(view)
    tcl = cell.top_tcl(view, "/tmp/aster_tiles_test/dut.gds")
    labels = labels_in(tcl)
    _, sides = ring_geometry(cell.ring, routed.extent)
    for index, port in enumerate(cell.ports, 1):
        assert port in routed.spines or port == cell.body, f"{port} has no spine"
        assert len(labels.get(port, [])) == 1, f"{port} is labelled {len(labels.get(port, []))} times"
        layer, box = labels[port][0]
        if port in routed.spines and port != cell.body:
            assert layer == "metal3"
            assert inside(box, routed.spines[port])
        else:
            assert layer == "metal1"
            assert inside(box, sides[0])
        assert f"port {port} make {index}" in tcl.splitlines()
    print(f"{name}: ports {', '.join(cell.ports)} labelled")


# Connectivity

@pytest.mark.parametrize("name, cell, view", CASES, ids=CASE_IDS)
def test_strips_land_on_their_net(name, cell, view):
    routed = cell.route(view)
    metal1 = [s for s in routed.shapes if s.layer == "metal1"]
    checked = 0
    for unit, x, y in placed_units(cell, routed):
        for strip, net in zip(view.strips, strip_nets(unit, len(view.strips))):
            placed = shift(strip, x, y)
            reached = [s.net for s in metal1 if touching(s.rect, placed)]
            assert reached, f"strip at {placed} has no stub"
            assert set(reached) == {net}, f"strip at {placed} of {net} meets {reached}"
            checked += 1
        pads = [shift(pad, x, y) for pad in view.gates]
        for pad in pads:
            reached = {s.net for s in metal1 if touching(s.rect, pad)}
            assert reached == {unit.gate}, f"gate pad at {pad} of {unit.gate} meets {reached}"
    print(f"{name}: {checked} strips on their nets")


@pytest.mark.parametrize("name, cell, view", MIRRORS, ids=[case[0] for case in MIRRORS])
def test_mirror_drain_strips(name, cell, view):
    row = cell.grid[0]
    pattern = mirror.pattern(Mirror(**{key: value for key, value in cell.params.items() if key != "ring"}))
    for kind, unit in zip(pattern, row):
        expected = {"R": ("ref", "ref"), "O": ("ref", "out")}.get(kind, ("b", "b"))
        assert (unit.gate, unit.drain) == expected
    assert any(unit.drain == "ref" for unit in row)
    assert any(unit.drain == "out" for unit in row)


@pytest.mark.parametrize("name, cell, view", CASES, ids=CASE_IDS)
def test_vias_sit_on_their_own_net(name, cell, view):
    routed = cell.route(view)
    shapes = all_shapes(cell, routed, view)
    for via_layer, metals in VIA_LAYERS.items():
        for layer, rect, net in shapes:
            if layer != via_layer:
                continue
            for metal in metals:
                covers = [other for other_layer, other, other_net in shapes
                          if other_layer == metal and other_net == net and inside(rect, other)]
                assert covers, f"{via_layer} of {net} at {rect} not enclosed by {metal}"
                strangers = {other_net for other_layer, other, other_net in shapes
                             if other_layer == metal and other_net != net and touching(rect, other)}
                assert not strangers, f"{via_layer} of {net} at {rect} touches {strangers}"


@pytest.mark.parametrize("name, cell, view", CASES, ids=CASE_IDS)
def test_no_shorts_and_no_opens(name, cell, view):
    routed = cell.route(view)
    shapes = all_shapes(cell, routed, view)
    groups = components(shapes)

    # Check no group holds two nets
    for group in groups:
        nets = {shapes[index][2] for index in group}
        assert len(nets) == 1, f"short between {sorted(nets)}"

    # Check each net is one piece that reaches its spine
    pieces = {}
    for group in groups:
        pieces.setdefault(shapes[group[0]][2], []).append(group)
    for net, found in pieces.items():
        assert len(found) == 1, f"{net} is drawn in {len(found)} pieces"
        layers = {shapes[index][0] for index in found[0]}
        assert "metal3" in layers, f"{net} never reaches its spine"
    print(f"{name}: {len(shapes)} shapes, {len(pieces)} nets, no shorts or opens")


# Spines of matched pairs mirrored about the cell centre

def mirrored_pair_cell(mirrored):
    cell = diffpair.make("pair_mirrored", DiffPair(device="pfet_01v8_lvt", w=5.0, l=1.0, fingers=4))
    cell.mirrored = mirrored
    return cell


def test_mirrored_spines_are_images_through_the_array_centre():
    view = fixture_view()
    cell = mirrored_pair_cell((("gb", "ga"), ("db", "da")))
    routed = cell.route(view)
    units = [x for _, x, _ in routed.instances]
    centre2 = min(units) + max(units) + view.bbox[0] + view.bbox[2]
    for right, left in (("gb", "ga"), ("db", "da")):
        r, l = routed.spines[right], routed.spines[left]
        print(f"{right} spine at {(r[0] + r[2]) / 2}, {left} at {(l[0] + l[2]) / 2}, centre {centre2 / 2}")
        assert r[0] + l[2] == centre2 and r[2] + l[0] == centre2
        assert l[2] < min(units) + view.bbox[0] < max(units) + view.bbox[2] < r[0]
    spans = {net: (rect[1], rect[3]) for net, rect in routed.spines.items()}
    assert len(set(spans.values())) == 1
    trunks = [s.rect for s in routed.shapes if s.layer == "metal2"]
    assert all(t[0] <= routed.spines["ga"][0] and t[2] >= routed.spines["gb"][2] for t in trunks)


def test_mirrored_pair_of_one_net_or_unknown_net_is_refused():
    view = fixture_view()
    for mirrored in ((("ga", "ga"),), (("ga", "nowhere"),), (("ga", "gb"), ("gb", "da"))):
        with pytest.raises(ValueError, match="mirrored pair"):
            mirrored_pair_cell(mirrored).route(view)
