"""Parameter objects"""

from __future__ import annotations

import math
from dataclasses import dataclass, asdict

from aster_tiles.place import worst_centroid_offset

KIT = "sky130A"
GRID_UM = 0.005

# Shortest gate the generator takes. The kit allows 0.15 um on most 1.8 V devices, but below
# 0.35 um its generator staggers the gate contacts between the top and bottom of the fingers,
# which leaves no free side for the source and drain straps.
GENERATOR_MIN_L = 0.35

DEVICES = {
    "nfet_01v8": {"polarity": "n", "kit_min_l": 0.15, "min_w": 0.42},
    "nfet_01v8_lvt": {"polarity": "n", "kit_min_l": 0.15, "min_w": 0.42},
    "pfet_01v8": {"polarity": "p", "kit_min_l": 0.15, "min_w": 0.42},
    "pfet_01v8_lvt": {"polarity": "p", "kit_min_l": 0.35, "min_w": 0.42},
}

MAX_L = 4.0
MAX_W = 8.0
MAX_UNIT_FINGERS = 8
MAX_MIRROR_UNITS = 32


class ParamError(ValueError):
    """A parameter outside what the generator can build."""

    def __init__(self, field_name: str, message: str):
        super().__init__(f"{field_name}: {message}")
        self.field = field_name


def on_grid(value: float) -> bool:
    steps = round(value / GRID_UM)
    return abs(steps * GRID_UM - value) < 1e-9


def check_kit(kit: str) -> None:
    if kit != KIT:
        raise ParamError("kit", f"unknown kit '{kit}', only {KIT} is installed")


def check_size(name: str, value: float, low: float, high: float, reason: str) -> None:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ParamError(name, f"{value!r} is not a finite number")
    if not on_grid(value):
        raise ParamError(name, f"{value} um is off the {GRID_UM * 1000:.0f} nm grid")
    if value < low - 1e-9:
        raise ParamError(name, f"{value} um is below {low} um, {reason}")
    if value > high + 1e-9:
        raise ParamError(name, f"{value} um is above {high} um, the largest the generator draws")


def check_centred(name: str, value: float, what: str) -> None:
    """Refuse an odd count of grid steps, because the generator centres the shape on its origin and
    Magic snaps each half of an odd count to the 5 nm grid, which draws it one step larger."""
    if round(value / GRID_UM) % 2:
        raise ParamError(name, f"{value} um is off the 10 nm {what} grid, because the generator centres it "
                               "on its origin")


def check_count(name: str, value: int, low: int, high: int) -> None:
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParamError(name, f"{value!r} is not a whole number")
    if value < low or value > high:
        raise ParamError(name, f"{value} is outside {low} to {high}")


def short_device(device: str) -> str:
    if not isinstance(device, str):
        raise ParamError("device", f"{device!r} is not a device name")
    return device.removeprefix("sky130_fd_pr__")


def device_info(device: str) -> dict:
    name = short_device(device)
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ParamError("device", f"unknown device '{device}', known: {known}")
    return DEVICES[name]


def check_device(device: str, w: float, l: float, max_l: float = MAX_L) -> dict:
    info = device_info(device)
    min_l = max(info["kit_min_l"], GENERATOR_MIN_L)
    check_size("l", l, min_l, max_l, f"the shortest gate of {device} in this generator")
    check_centred("l", l, "gate")
    check_size("w", w, info["min_w"], MAX_W, f"the narrowest finger of {device}")
    check_centred("w", w, "gate")
    return info


@dataclass(frozen=True)
class GuardRing:
    """Closed tap ring: p+ in the substrate or n+ in an n-well."""

    tap: str = "p"
    width: float = 0.5
    clearance: float = 1.0
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if self.tap not in ("p", "n"):
            raise ParamError("tap", f"unknown tap '{self.tap}', use 'p' (substrate) or 'n' (n-well)")
        check_size("width", self.width, 0.45, 2.0, "the narrowest ring that holds a contact row")
        check_size("clearance", self.clearance, 0.5, 5.0, "the least space inside the ring")


def tap_for(polarity: str) -> str:
    """p+ ring for n devices, n+ ring in an n-well for p devices."""
    return "p" if polarity == "n" else "n"


def ring_for(polarity: str, ring: GuardRing | None) -> GuardRing:
    tap = tap_for(polarity)
    if ring is None:
        return GuardRing(tap=tap)
    if ring.tap != tap:
        raise ParamError("ring", f"{polarity} devices need a {tap} ring, not a {ring.tap} ring")
    return ring


@dataclass(frozen=True)
class DiffPair:
    """Cross-quad differential pair (AB/BA) inside a ring of dummy units."""

    device: str = "nfet_01v8"
    w: float = 1.0
    l: float = 0.5
    fingers: int = 2
    dummy_ring: int = 1
    ring: GuardRing | None = None
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        info = check_device(self.device, self.w, self.l)
        object.__setattr__(self, "device", short_device(self.device))
        check_count("fingers", self.fingers, 2, MAX_UNIT_FINGERS)
        if self.fingers % 2:
            # Even counts put source strips at both ends of every unit, so A and B see the same
            # drain surroundings in both orientations of the quad.
            raise ParamError("fingers", f"{self.fingers} is odd, the cross-quad unit needs an even count")
        check_count("dummy_ring", self.dummy_ring, 1, 2)
        object.__setattr__(self, "ring", ring_for(info["polarity"], self.ring))

    @property
    def polarity(self) -> str:
        return device_info(self.device)["polarity"]

    def as_dict(self) -> dict:
        return asdict(self)


@dataclass(frozen=True)
class Mirror:
    """Interdigitated current mirror, ratio 1:M, dummy fingers at both ends."""

    device: str = "nfet_01v8"
    w: float = 1.0
    l: float = 1.0
    fingers: int = 2
    ratio: int = 1
    end_dummies: int = 1
    ring: GuardRing | None = None
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        info = check_device(self.device, self.w, self.l)
        object.__setattr__(self, "device", short_device(self.device))
        check_count("fingers", self.fingers, 1, MAX_MIRROR_UNITS)
        check_count("ratio", self.ratio, 1, MAX_MIRROR_UNITS)
        check_count("end_dummies", self.end_dummies, 1, 4)
        units = self.fingers * (1 + self.ratio)
        if units > MAX_MIRROR_UNITS:
            raise ParamError(
                "fingers",
                f"{self.fingers} fingers at 1:{self.ratio} make {units} units, more than the {MAX_MIRROR_UNITS} of one row",
            )
        if self.fingers % 2 and self.ratio % 2:
            raise ParamError(
                "ratio",
                f"1:{self.ratio} with {self.fingers} reference fingers gives two odd groups, whose centroids cannot coincide",
            )
        object.__setattr__(self, "ring", ring_for(info["polarity"], self.ring))

    @property
    def polarity(self) -> str:
        return device_info(self.device)["polarity"]

    def as_dict(self) -> dict:
        return asdict(self)


# Plate sizes that the kit's cap_mim_m3_1 generator draws
CAP_MIN = 2.0
CAP_MAX = 30.0
MAX_CAP_GROUPS = 8
MAX_CAP_UNITS = 64
MAX_CAP_COLUMNS = 16
RESERVED_NETS = ("b", "dummy")


def check_group_name(name) -> None:
    if not isinstance(name, str) or not name.isidentifier() or not name.isascii() or name != name.lower():
        raise ParamError("groups", f"{name!r} is not a lower-case name")
    if name in RESERVED_NETS:
        raise ParamError("groups", f"'{name}' is reserved for the ring and the dummies")


def core_shape(total: int, columns: int, odd_group: bool) -> tuple[int, int]:
    """Rows and columns of the unit core; an odd group needs a centre site."""
    if columns == 0:
        columns = math.ceil(math.sqrt(total))
        if odd_group and columns % 2 == 0:
            columns += 1
    rows = math.ceil(total / columns)
    if odd_group:
        if columns % 2 == 0:
            raise ParamError("columns", f"{columns} columns leave no centre site for the odd group")
        if rows % 2 == 0:
            rows += 1
    return rows, columns


@dataclass(frozen=True)
class CapArray:
    """MiM unit capacitors in named groups, common-centroid, inside a ring of dummy units."""

    unit_w: float = 5.0
    unit_l: float = 5.0
    groups: tuple = (("a", 2), ("c", 2))
    columns: int = 0
    dummy_ring: int = 1
    ring: GuardRing | None = None
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        for name in ("unit_w", "unit_l"):
            value = getattr(self, name)
            check_size(name, value, CAP_MIN, CAP_MAX, "the smallest plate of cap_mim_m3_1")
            check_centred(name, value, "plate")
        groups = self.groups.items() if isinstance(self.groups, dict) else self.groups
        try:
            groups = tuple((name, count) for name, count in groups)
        except (TypeError, ValueError):
            raise ParamError("groups", f"{self.groups!r} is not a list of names with unit counts") from None
        if not 2 <= len(groups) <= MAX_CAP_GROUPS:
            raise ParamError("groups", f"{len(groups)} groups, use 2 to {MAX_CAP_GROUPS}")
        names = [name for name, _ in groups]
        for name, count in groups:
            check_group_name(name)
            check_count(f"groups.{name}", count, 1, MAX_CAP_UNITS)
        if len(set(names)) != len(names):
            raise ParamError("groups", "a group name is used twice")
        total = sum(count for _, count in groups)
        if total > MAX_CAP_UNITS:
            raise ParamError("groups", f"{total} units, more than {MAX_CAP_UNITS}")
        odd = [name for name, count in groups if count % 2]
        if len(odd) > 1:
            raise ParamError("groups", f"{', '.join(odd)} have odd counts; only one group can take the centre site")
        check_count("columns", self.columns, 0, MAX_CAP_COLUMNS)
        check_count("dummy_ring", self.dummy_ring, 1, 2)
        object.__setattr__(self, "groups", groups)
        rows, columns = core_shape(total, self.columns, bool(odd))
        if rows > MAX_CAP_COLUMNS:
            raise ParamError("columns", f"{columns} columns make {rows} rows, more than {MAX_CAP_COLUMNS}")
        # Take a p+ substrate ring, as for n devices
        object.__setattr__(self, "ring", ring_for("n", self.ring))

    @property
    def core(self) -> tuple[int, int]:
        """Rows and columns of units inside the dummy ring."""
        total = sum(count for _, count in self.groups)
        return core_shape(total, self.columns, any(count % 2 for _, count in self.groups))

    def as_dict(self) -> dict:
        return asdict(self)


# Kit widths of res_xhigh_po and the segment lengths that the generator draws here. The kit allows
# 0.5 um, but the generator then draws a 0.34 um body, which fails P+poly.1a.
RES_WIDTHS = {0.35: "res_xhigh_po_0p35", 0.69: "res_xhigh_po_0p69", 1.41: "res_xhigh_po_1p41",
              2.85: "res_xhigh_po_2p85", 5.73: "res_xhigh_po_5p73"}
RES_MIN_L = 0.51
RES_MAX_L = 40.0
MAX_RES_SEGMENTS = 32
MAX_ROW_SEGMENTS = 64
MAX_RESISTORS = 4
RESISTOR_NAMES = "ABCD"


def interleave(resistors: int, segments: int, order: str) -> list[str]:
    """Segment order of matched resistors A, B, ... in one row, without the end dummies."""
    names = list(RESISTOR_NAMES[:resistors])
    row = []
    for block in range(segments):
        row += names[::-1] if order == "abba" and block % 2 else names
    return row


@dataclass(frozen=True)
class Resistor:
    """Matched res_xhigh_po resistors of series segments, interleaved in one row between dummy segments."""

    width: float = 0.35
    length: float = 2.0
    segments: int = 4
    resistors: int = 1
    order: str = "abba"
    end_dummies: int = 1
    ring: GuardRing | None = None
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if self.width not in RES_WIDTHS or isinstance(self.width, bool):
            widths = ", ".join(f"{w:g}" for w in RES_WIDTHS)
            raise ParamError("width", f"{self.width!r} um is not a res_xhigh_po width of the kit ({widths})")
        check_size("length", self.length, RES_MIN_L, RES_MAX_L, "the shortest segment whose body meets P+poly.1a")
        check_centred("length", self.length, "segment")
        check_count("segments", self.segments, 1, MAX_RES_SEGMENTS)
        check_count("resistors", self.resistors, 1, MAX_RESISTORS)
        check_count("end_dummies", self.end_dummies, 1, 4)
        if self.order not in ("abba", "abab"):
            raise ParamError("order", f"unknown order '{self.order}', use 'abba' or 'abab'")
        total = self.segments * self.resistors
        if total > MAX_ROW_SEGMENTS:
            raise ParamError("segments", f"{self.resistors} resistors of {self.segments} segments make "
                                         f"{total}, more than the {MAX_ROW_SEGMENTS} of one row")
        if self.resistors > 1:
            row = interleave(self.resistors, self.segments, self.order)
            offset = worst_centroid_offset([row], list(RESISTOR_NAMES[:self.resistors]))
            if offset >= 1:
                if self.order == "abab":
                    raise ParamError("order", f"'abab' puts a centroid {float(offset):g} segments off the "
                                              f"centre of {self.resistors} resistors, use 'abba'")
                raise ParamError("segments", f"{self.resistors} resistors of one segment put a centroid "
                                             f"{float(offset):g} segments off the centre, use two or more")
        # Take a p+ substrate ring, as for n devices
        object.__setattr__(self, "ring", ring_for("n", self.ring))

    @property
    def device(self) -> str:
        return RES_WIDTHS[self.width]

    def as_dict(self) -> dict:
        return asdict(self)


# The kit's two pnp_05v5 cells
PNP_DEVICES = ("pnp_05v5_W3p40L3p40", "pnp_05v5_W0p68L0p68")


@dataclass(frozen=True)
class PnpArray:
    """3x3 vertical pnp array: one centre unit and the eight around it as one device."""

    device: str = "pnp_05v5_W3p40L3p40"
    dummy_ring: int = 0
    ring: GuardRing | None = None
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        name = short_device(self.device)
        if name not in PNP_DEVICES:
            raise ParamError("device", f"unknown pnp '{self.device}', known: {', '.join(PNP_DEVICES)}")
        object.__setattr__(self, "device", name)
        check_count("dummy_ring", self.dummy_ring, 0, 1)
        # Take a p+ substrate ring, which also collects the collector current
        object.__setattr__(self, "ring", ring_for("n", self.ring))

    def as_dict(self) -> dict:
        return asdict(self)


# Amplifier slice

# Longest gate of a slice device; the array primitives stop at 4 um, but the bias branches and the
# stage-2 loads need long devices
SLICE_MAX_L = 8.0
MAX_GROUP_FINGERS = 64
# Least input-pair gate area a side, which holds the pair's 3-sigma offset near 4.5 mV
MIN_PAIR_AREA = 30.0
# Miller capacitance of one amplifier, Cc2 and Cc2 + dCc, in pF
MIN_CC2_PF = 0.5
MAX_MILLER_PF = 8.0
REGULAR_VT = ("nfet_01v8", "pfet_01v8")
LVT = ("nfet_01v8_lvt", "pfet_01v8_lvt")


@dataclass(frozen=True)
class Fet:
    """A group of equal nf=1 fingers of one kit device."""

    device: str
    w: float
    l: float
    fingers: int = 1

    def check(self, name: str, polarity: str, devices: tuple[str, ...] | None = None) -> None:
        """Validate the group as field `name` of a block."""
        try:
            info = check_device(self.device, self.w, self.l, SLICE_MAX_L)
            check_count("fingers", self.fingers, 1, MAX_GROUP_FINGERS)
        except ParamError as error:
            raise ParamError(f"{name}.{error.field}", str(error).split(": ", 1)[1]) from None
        device = short_device(self.device)
        if info["polarity"] != polarity:
            raise ParamError(f"{name}.device", f"{self.device} is a {info['polarity']} device where "
                                               f"the slice needs a {polarity} device")
        if devices is not None and device not in devices:
            raise ParamError(f"{name}.device", f"{self.device} where the slice takes {' or '.join(devices)}")
        object.__setattr__(self, "device", device)

    @property
    def width(self) -> float:
        """Total gate width in um."""
        return self.w * self.fingers


@dataclass(frozen=True)
class Slice:
    """One two-stage fully differential amplifier slice with its bias and enable devices."""

    # Bias reference and current sources, all from the reference diode's gate
    reference: Fet = Fet("pfet_01v8", 4.0, 2.0, 4)
    tail: Fet = Fet("pfet_01v8", 4.0, 2.0, 36)
    source: Fet = Fet("pfet_01v8", 4.0, 2.0, 8)
    # Stage 1
    pair: DiffPair = DiffPair(device="pfet_01v8_lvt", w=7.0, l=1.5, fingers=8)
    pcascode: Fet = Fet("pfet_01v8_lvt", 4.0, 1.0, 2)
    ncascode: Fet = Fet("nfet_01v8", 4.0, 0.5, 2)
    load: Fet = Fet("nfet_01v8", 2.0, 1.0)
    m6_fingers: int = 6
    m7_fingers: int = 5
    # Stage 2
    m8_fingers: int = 5
    cascode: bool = True
    m8c: Fet = Fet("nfet_01v8", 2.0, 1.0, 6)
    m9: Fet = Fet("pfet_01v8", 6.0, 6.0, 2)
    # Compensation resistor, one per side, and its switch to the shared Cc node
    rc: Resistor = Resistor(width=0.69, length=1.89, segments=8, resistors=2)
    rc_switch_n: Fet = Fet("nfet_01v8_lvt", 2.0, 0.35, 4)
    rc_switch_p: Fet = Fet("pfet_01v8_lvt", 2.0, 0.35, 4)
    # Cascode bias branches
    branch_source: Fet = Fet("pfet_01v8", 4.0, 2.0, 1)
    ncascode_bias: Fet = Fet("nfet_01v8", 1.0, 0.5, 1)
    m8c_replica: Fet = Fet("nfet_01v8", 2.0, 1.0, 1)
    bias_long: Fet = Fet("nfet_01v8", 0.42, 8.0, 1)
    sink: Fet = Fet("nfet_01v8", 2.0, 1.0, 1)
    pcascode_bias: Fet = Fet("pfet_01v8_lvt", 1.0, 1.0, 1)
    pcascode_long: Fet = Fet("pfet_01v8", 0.42, 8.0, 1)
    # Enable devices of a disabled slice
    header: Fet = Fet("pfet_01v8", 4.0, 0.5, 2)
    tie_n: Fet = Fet("nfet_01v8", 1.0, 0.5, 1)
    tie_p: Fet = Fet("pfet_01v8", 1.0, 0.5, 1)
    # Shared Miller capacitance that the slice is sized for, in pF: Cc2 in p2 and Cc2 + dCc in p1
    cc2: float = 2.4
    dcc: float = 1.6
    # Floorplan of the layout: rows of cells bottom to top, each left to right
    floorplan: tuple[tuple[str, ...], ...] = (
        ("bpc", "bpl", "bsrc", "tiep", "bnl", "bn2", "swn", "rc", "st2", "tien", "load", "m5"),
        ("mh9", "m9", "swp", "src", "pair", "m4"))
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        for name, polarity, devices in (
                ("reference", "p", REGULAR_VT), ("tail", "p", REGULAR_VT), ("source", "p", REGULAR_VT),
                ("pcascode", "p", None), ("ncascode", "n", None), ("load", "n", None),
                ("m8c", "n", None), ("m9", "p", REGULAR_VT),
                ("rc_switch_n", "n", LVT), ("rc_switch_p", "p", LVT),
                ("branch_source", "p", REGULAR_VT), ("ncascode_bias", "n", None), ("m8c_replica", "n", None),
                ("bias_long", "n", None), ("sink", "n", None), ("pcascode_bias", "p", None),
                ("pcascode_long", "p", None),
                ("header", "p", REGULAR_VT), ("tie_n", "n", REGULAR_VT), ("tie_p", "p", REGULAR_VT)):
            group = getattr(self, name)
            if not isinstance(group, Fet):
                raise ParamError(name, f"{group!r} is not a Fet")
            group.check(name, polarity, devices)
        if self.load.fingers != 1:
            raise ParamError("load.fingers", "the load unit is one finger; m6_fingers, m7_fingers and "
                                             "m8_fingers count the fingers")
        check_count("m6_fingers", self.m6_fingers, 2, MAX_GROUP_FINGERS)
        check_count("m7_fingers", self.m7_fingers, 1, MAX_GROUP_FINGERS)
        check_count("m8_fingers", self.m8_fingers, 1, MAX_GROUP_FINGERS)
        if self.m7_fingers >= self.m6_fingers:
            # Keep gm6 above gm7 in every mismatch sample, or stage 1 can latch
            raise ParamError("m7_fingers", f"{self.m7_fingers} fingers where M6 has {self.m6_fingers}; M7 "
                                           "must have fewer, or the stage-1 conductance can turn negative")
        if not isinstance(self.cascode, bool):
            raise ParamError("cascode", f"{self.cascode!r} is not true or false")
        if not isinstance(self.pair, DiffPair):
            raise ParamError("pair", f"{self.pair!r} is not a DiffPair")
        if self.pair.device != "pfet_01v8_lvt":
            raise ParamError("pair.device", f"{self.pair.device} where the input pair must be pfet_01v8_lvt; a "
                                            "regular-Vt pair starves its tail at ss, 1.62 V and -40 C")
        area = self.pair_area
        if area < MIN_PAIR_AREA - 1e-9:
            raise ParamError("pair", f"{area:g} um2 of gate a side, below the {MIN_PAIR_AREA:g} um2 that the "
                                     "offset budget needs")
        if not isinstance(self.rc, Resistor) or self.rc.resistors != 2:
            raise ParamError("rc", "Rc is one resistor a side, two matched resistors in one Resistor")
        for name, low in (("cc2", MIN_CC2_PF), ("dcc", 0.0)):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ParamError(name, f"{value!r} is not a finite number of pF")
            if not low <= value <= MAX_MILLER_PF:
                raise ParamError(name, f"{value:g} pF is outside {low:g} pF to {MAX_MILLER_PF:g} pF")
        if self.cc2 + self.dcc > MAX_MILLER_PF:
            raise ParamError("dcc", f"Cc2 + dCc is {self.cc2 + self.dcc:g} pF, above {MAX_MILLER_PF:g} pF")

    @property
    def cc_p1(self) -> float:
        """Miller capacitance of p1, Cc2 + dCc, in pF."""
        return self.cc2 + self.dcc

    @property
    def pair_fingers(self) -> int:
        """Fingers of each side of the pair: two cross-quad units."""
        return 2 * self.pair.fingers

    @property
    def pair_area(self) -> float:
        """Gate area of each side of the pair in um2."""
        return self.pair_fingers * self.pair.w * self.pair.l

    def as_dict(self) -> dict:
        return asdict(self)
