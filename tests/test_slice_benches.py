"""Slice benches against hand calculations"""

import math
import os
import re
import statistics
import subprocess
from pathlib import Path
from typing import NamedTuple

import pytest

from figures import parse_figures
from test_benches import kit_parameter, sample_number

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/slice.toml"
CORNER = "tt_1v80_27c"
SAMPLES = 40
CORES = min(4, os.cpu_count() or 1)
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
EPSILON_0 = 8.8541878128e-12

# Decks of tests/cases, run as further benches of the slice's configuration
CASES = {"case_devices": "tests/cases/slice_devices.sp", "case_slew": "tests/cases/slice_slew.sp"}

# Loads of the benches, and the slices of the slew deck
CC = 2.4e-12
CLOAD = 1.1e-12
SLICES = 4

AC_FIGURES = ("gain_db", "gbw_mhz", "vocm_mv")
OP_FIGURES = ("idd_ua", "idd_off_ua", "vocm_mv", "cin_ff", "cin_off_ff", "c1_ff")
OFFSET_FIGURES = ("vos_mv", "vout_uv")
SLEW_FIGURES = ("step_v", "rise_v_us", "fall_v_us", "settled_high_v", "settled_low_v")

# Groups that slice_devices.sp sums, and the fingers of the pair's left side among its dummies
SIGNAL = ("m1l", "m3l", "m4l", "m5l", "m6l", "m7l", "m8l", "m8cl", "m9l")
SUPPLY = ("mref", "m0", "m3l", "m3r", "mh9l", "mh9r", "mbn", "mb8", "mbs", "mbpl",
          "mth_ibias", "mth_vbp", "mth_xbp", "mth_p3l", "mth_p3r")
QUANTITIES = ("fingers", "gm_us", "gds_ns", "id_ua")
DEVICE_FIGURES = tuple(f"{group}_{quantity}" for group in dict.fromkeys(SIGNAL + SUPPLY)
                       for quantity in QUANTITIES) + ("m1l_cgg_ff",)
PAIR_LEFT = tuple(f"XM{number}" for number in (*range(40, 48), *range(80, 88)))

# Bound of each comparison
BOUNDS = {
    "gain_db": {"absolute": 3.0},
    "gbw_mhz": {"relative": 0.25},
    "idd_ua": {"relative": 0.02},
    "cin_ff": {"relative": 0.20},
    "offset_sigma_mv": {"ratio": (0.6, 1.6)},
    "slew_v_us": {"relative": 0.35},
}


class Miss(AssertionError):
    """A simulated figure outside its bound of the hand value."""


class Device(NamedTuple):
    """Operating point of a group, summed over its fingers, in S and A."""

    fingers: int
    gm: float
    gds: float
    current: float


class Group(NamedTuple):
    """A group of equal fingers in the netlist."""

    device: str
    w: float
    l: float
    fingers: int
    nets: tuple[str, ...]
    names: tuple[str, ...]


def within(name: str, figure: float, hand: float, unit: str) -> None:
    """Print a figure against its hand value; raise Miss past the bound or on a swapped sign."""
    bound = BOUNDS[name]
    assert math.isfinite(figure) and math.isfinite(hand) and hand != 0, f"{name}: {figure} against {hand}"
    if "absolute" in bound:
        inside = abs(figure - hand) <= bound["absolute"]
        shown = f"{figure - hand:+.2f} {unit} (limit {bound['absolute']:g} {unit})"
    elif "relative" in bound:
        inside = abs(figure / hand - 1) <= bound["relative"]
        shown = f"{100 * (figure / hand - 1):+.1f} % (limit {100 * bound['relative']:g} %)"
    else:
        low, high = bound["ratio"]
        inside = low < figure / hand < high
        shown = f"ratio {figure / hand:.3f} (limit {low:g} to {high:g})"
    text = f"{name}: {figure:.5g} {unit} simulated, {hand:.5g} {unit} worked out, {shown}"
    print(text, flush=True)
    if figure * hand <= 0 or not inside:
        raise Miss(text)


def parse_log(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    assert path.is_file(), f"{path} is missing"
    return parse_figures(path.read_text(), names, str(path))


def assert_logs_refused(folder: Path, logs: dict[str, str | None], names: tuple[str, ...]) -> None:
    """Each log, written under `folder` unless it is None for a missing one, must fail to parse."""
    for reason, text in logs.items():
        path = folder / f"{reason.replace(' ', '_')}.log"
        if text is not None:
            path.write_text(text)
        print(f"refusing the log: {reason}", flush=True)
        with pytest.raises(AssertionError):
            parse_log(path, names)


def case_config(directory: Path, cases: dict[str, str] = CASES) -> Path:
    """The slice's configuration with the decks of tests/cases as more benches; signoff reads its paths from
    the project's root, wherever the file lies."""
    lines = [f'include = "{CONFIG}"']
    for bench, deck in cases.items():
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"']
    path = directory / "slice.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    cache = {}
    cases = case_config(tmp_path_factory.mktemp("config"))

    def run(bench: str, names: tuple[str, ...], samples: int = 0) -> list[dict[str, float]]:
        key = (bench, samples)
        if key in cache:
            return cache[key]
        out = tmp_path_factory.mktemp(bench)
        config = str(cases) if bench in CASES else CONFIG
        command = ["signoff", "sim", config, bench, "--corner", CORNER, "--schematic", "--out", str(out),
                   "-j", str(CORES)]
        if samples:
            command += ["--samples", str(samples)]
        print("running:", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout.strip(), flush=True)
        assert result.returncode == 0, f"{bench} failed:\n{result.stdout}\n{result.stderr}"

        # Keep the mismatch samples, or the nominal run alone
        pattern = f"{CORNER}_sample_*/run.log" if samples else f"{CORNER}/run.log"
        logs = sorted((out / "spec" / bench).glob(pattern), key=sample_number)
        assert len(logs) == max(samples, 1), f"{bench}: {len(logs)} run logs under {out}"
        cache[key] = [parse_log(log, names) for log in logs]
        return cache[key]

    return run


def subcircuits(text: str) -> dict[str, list[list[str]]]:
    """Instance lines of each subcircuit, split into fields."""
    cells: dict[str, list[list[str]]] = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        assert not head.startswith("+"), f"line {number}: continuation lines are not written here"
        if head == ".subckt":
            assert current is None and len(fields) > 2, f"line {number}: {line}"
            current = fields[1]
            cells[current] = []
        elif head == ".ends":
            assert current is not None, f"line {number}: .ends outside a subcircuit"
            current = None
        else:
            assert current is not None, f"line {number}: {fields[0]} outside a subcircuit"
            cells[current].append(fields)
    assert current is None, f"{current} has no .ends"
    return cells


def finger_group(name: str, rows: list[list[str]]) -> Group:
    shapes = set()
    for fields in rows:
        assert len(fields) >= 9, f"{fields[0]}: too few fields"
        sizes = dict(field.upper().split("=", 1) for field in fields[6:] if "=" in field)
        assert {"W", "L", "NF"} <= sizes.keys(), f"{fields[0]}: no W, L or nf"
        assert float(sizes["NF"]) == 1, f"{fields[0]}: nf={sizes['NF']}"
        shapes.add((fields[5].removeprefix("sky130_fd_pr__"), float(sizes["W"]), float(sizes["L"]),
                    tuple(fields[1:5])))
    assert len(shapes) == 1, f"{name}: fingers of several sizes or nets: {sorted(shapes)}"
    device, w, l, nets = shapes.pop()
    return Group(device, w, l, len(rows), nets, tuple(sorted(fields[0] for fields in rows)))


def netlist_groups(text: str) -> dict[str, Group]:
    """MOS finger groups of the slice and its load group, and the pair's two sides as m1l and m1r."""
    cells = subcircuits(text)
    for cell in ("slice", "slice_load", "slice_pair"):
        assert cell in cells, f"no subcircuit {cell}"
    rows: dict[str, list[list[str]]] = {}
    for cell in ("slice", "slice_load"):
        for fields in cells[cell]:
            if len(fields) < 6 or not re.fullmatch(r"sky130_fd_pr__[np]fet\w*", fields[5]):
                continue
            found = re.fullmatch(r"X(\w+)_(\d+)", fields[0])
            assert found, f"{cell}: {fields[0]} is not named X<group>_<finger>"
            rows.setdefault(found.group(1).lower(), []).append(fields)
    sides = {("da", "ga"): "m1l", ("db", "gb"): "m1r"}
    for fields in cells["slice_pair"]:
        if tuple(fields[1:3]) in sides:
            rows.setdefault(sides[tuple(fields[1:3])], []).append(fields)
    return {name: finger_group(name, group) for name, group in rows.items()}


def oxide_capacitance(text: str, device: str) -> float:
    """Cox in F/m2 from epsrox and toxe, which every bin of the kit device must share."""
    start = text.find(f".subckt  sky130_fd_pr__{device} ")
    assert start >= 0, f"{device} not found in the kit's models"
    end = text.find(".ends", start)
    assert end > start, f"{device} has no .ends"
    block = text[start:end]
    values = {}
    for name in ("toxe", "epsrox"):
        found = {float(value) for value in re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", block)}
        assert len(found) == 1, f"{device}: {name} {sorted(found)}"
        values[name] = found.pop()
    return values["epsrox"] * EPSILON_0 / values["toxe"]


def device_groups(figures: dict[str, float]) -> dict[str, Device]:
    return {group: Device(round(figures[f"{group}_fingers"]), 1e-6 * figures[f"{group}_gm_us"],
                          1e-9 * figures[f"{group}_gds_ns"], 1e-6 * figures[f"{group}_id_ua"])
            for group in dict.fromkeys(SIGNAL + SUPPLY)}


def parallel(first: float, second: float) -> float:
    return first * second / (first + second)


@pytest.fixture(scope="module")
def netlist():
    return netlist_groups((ROOT / "netlist" / "slice.spice").read_text())


@pytest.fixture(scope="module")
def devices(simulate, netlist):
    found = device_groups(simulate("case_devices", DEVICE_FIGURES)[0])

    # Match the deck's finger counts and the pair's left fingers with the netlist
    for name, device in found.items():
        assert device.fingers == netlist[name].fingers, \
            f"{name}: {device.fingers} fingers summed of {netlist[name].fingers}"
    assert netlist["m1l"].names == tuple(sorted(PAIR_LEFT)), f"the pair's left fingers are {netlist['m1l'].names}"
    print(f"slice_devices.sp sums all fingers of its {len(found)} groups", flush=True)
    return found


# Comparisons

def stage1_conductance(devices: dict[str, Device]) -> tuple[float, float, float]:
    """1/Rd of eq. 3.26 of the reference design, the pfet cascode's gm4 ro4 ro3, and their sum in S."""
    pair, m3, m4, m5, m6, m7 = (devices[name] for name in ("m1l", "m3l", "m4l", "m5l", "m6l", "m7l"))
    fold = pair.gds + m6.gds + m7.gds
    load = m6.gm - m7.gm + m5.gds * fold / (m5.gds + fold + m5.gm)
    cascode = m4.gm / m4.gds / m3.gds
    return load, cascode, load + 1 / cascode


def test_dc_gain_from_the_operating_point(simulate, devices):
    pair, m6, m7 = (devices[name] for name in ("m1l", "m6l", "m7l"))
    m8, m8c, m9 = (devices[name] for name in ("m8l", "m8cl", "m9l"))

    # Stage 1: eq. 3.26 of the reference design beside the pfet cascode's gm4 ro4 ro3
    load, cascode, conductance = stage1_conductance(devices)
    stage1 = pair.gm / conductance
    print(f"stage 1: gm1 {1e6 * pair.gm:.2f} uS, gm6 - gm7 {1e6 * (m6.gm - m7.gm):.3f} uS, 1/Rd {1e6 * load:.3f} uS, "
          f"cascode {cascode / 1e9:.3f} Gohm: {20 * math.log10(stage1):.2f} dB", flush=True)

    # Stage 2: gm8 into the M8C cascode beside the M9 load
    high = m8c.gm / m8c.gds / m8.gds
    stage2 = m8.gm * parallel(high, 1 / m9.gds)
    print(f"stage 2: gm8 {1e6 * m8.gm:.2f} uS, cascode {high / 1e6:.1f} Mohm, ro9 {1e-6 / m9.gds:.1f} Mohm: "
          f"{20 * math.log10(stage2):.2f} dB", flush=True)

    gain_db = simulate("ac", AC_FIGURES)[0]["gain_db"]
    within("gain_db", gain_db, 20 * math.log10(stage1 * stage2), "dB")


@pytest.mark.xfail(strict=True, raises=Miss,
                   reason="ac.gbw_mhz reads 3.63 MHz against gm1 / (2 pi Cc2) = 5.03 MHz, 28 % under")
def test_gbw_from_pair_gm(simulate, devices):
    hand_mhz = devices["m1l"].gm / (2 * math.pi * CC) / 1e6
    print(f"gm1 {1e6 * devices['m1l'].gm:.2f} uS over {devices['m1l'].fingers} fingers, Cc {1e12 * CC:g} pF",
          flush=True)
    within("gbw_mhz", simulate("ac", AC_FIGURES)[0]["gbw_mhz"], hand_mhz, "MHz")


def test_gbw_with_the_stage1_conductance(simulate, devices):
    # Take the stage-1 conductance against the Miller admittance gm8 Cc / (Cc + CL), which is what
    # holds the stage-1 output still above the output pole
    _, _, conductance = stage1_conductance(devices)
    miller = devices["m8l"].gm * CC / (CC + CLOAD)
    hand_mhz = devices["m1l"].gm / (2 * math.pi * CC) * miller / (miller + conductance) / 1e6
    print(f"stage-1 conductance {1e6 * conductance:.3f} uS against gm8 Cc / (Cc + CL) {1e6 * miller:.3f} uS",
          flush=True)
    within("gbw_mhz", simulate("ac", AC_FIGURES)[0]["gbw_mhz"], hand_mhz, "MHz")


def test_supply_current_from_drain_currents(simulate, devices, netlist):
    # Find every group whose source is on vdda
    on_supply = sorted(name for name, group in netlist.items() if group.nets[2] == "vdda")
    print(f"sources on vdda: {', '.join(on_supply)}", flush=True)
    assert on_supply == sorted(SUPPLY)

    # Add their drain currents
    for name in SUPPLY:
        print(f"{name}: {1e6 * devices[name].current:.4f} uA", flush=True)
    hand_ua = 1e6 * sum(devices[name].current for name in SUPPLY)
    within("idd_ua", simulate("op", OP_FIGURES)[0]["idd_ua"], hand_ua, "uA")


def test_input_capacitance_from_pair_cgg(simulate, netlist):
    cgg_ff = simulate("case_devices", DEVICE_FIGURES)[0]["m1l_cgg_ff"]
    cin_ff = simulate("op", OP_FIGURES)[0]["cin_ff"]
    within("cin_ff", cin_ff, cgg_ff, "fF")

    # Stay under the whole oxide capacitance of the side
    pair = netlist["m1l"]
    cox_ff_um2 = 1e3 * oxide_capacitance((MODELS / "continuous" / "models_fet.spice").read_text(), pair.device)
    ceiling_ff = cox_ff_um2 * pair.w * pair.l * pair.fingers
    print(f"Cox {cox_ff_um2:.3f} fF/um2 x {pair.fingers} x {pair.w:g} x {pair.l:g} um = {ceiling_ff:.1f} fF; "
          f"cin {cin_ff:.1f} fF is {cin_ff / ceiling_ff:.3f} of it", flush=True)
    assert 0 < cin_ff < ceiling_ff


def test_offset_sigma_from_matching_constants(simulate, devices, netlist):
    # Refer each group's threshold mismatch to the input through its gm
    terms = []
    for name in ("m1l", "m6l", "m7l", "m3l"):
        group = netlist[name]
        matching_mv = 1e3 * kit_parameter(f"sw_mm_vth0_sky130_fd_pr__{group.device}")
        side_mv = matching_mv / math.sqrt(group.w * group.l * group.fingers)
        ratio = devices[name].gm / devices["m1l"].gm
        terms.append(side_mv * ratio)
        print(f"{name}: {group.device} {matching_mv:.3f} mV um over {group.fingers} x {group.w:g} x {group.l:g} um "
              f"is {side_mv:.3f} mV a side, gm ratio {ratio:.3f}: {terms[-1]:.3f} mV at the input", flush=True)

    # Add the groups in quadrature, and both sides
    sigma_hand_mv = math.sqrt(2) * math.hypot(*terms)
    offsets = [run["vos_mv"] for run in simulate("offset", OFFSET_FIGURES, SAMPLES)]
    sigma_mv = statistics.stdev(offsets)
    print(f"{len(offsets)} samples: mean {statistics.mean(offsets):.3f} mV, sigma {sigma_mv:.3f} mV; "
          f"hand sigma {sigma_hand_mv:.3f} mV", flush=True)
    within("offset_sigma_mv", sigma_mv, sigma_hand_mv, "mV")


def test_slew_rate_from_cascode_and_load_currents(simulate, devices):
    cascode_v_us = SLICES * devices["m4l"].current / CC / 1e6
    load_v_us = SLICES * devices["m9l"].current / (CLOAD + CC) / 1e6
    print(f"I4 {1e6 * devices['m4l'].current:.3f} uA: N I4 / Cc = {cascode_v_us:.3f} V/us; "
          f"I2 {1e6 * devices['m9l'].current:.3f} uA: N I2 / (CL + Cc) = {load_v_us:.3f} V/us", flush=True)
    slew = simulate("case_slew", SLEW_FIGURES)[0]

    # Check that the output settled at the input before each step, which a positive loop would not
    step = slew["step_v"]
    print(f"settled at {slew['settled_high_v']:.4f} V and {slew['settled_low_v']:.4f} V for +-{step / 2:g} V",
          flush=True)
    assert slew["settled_high_v"] == pytest.approx(step / 2, rel=0.02)
    assert slew["settled_low_v"] == pytest.approx(-step / 2, rel=0.02)

    # Halve the differential rate, because the formula gives the rate of each output
    lesser = min(slew["rise_v_us"], slew["fall_v_us"])
    print(f"differential output rising {slew['rise_v_us']:.3f} V/us, falling {slew['fall_v_us']:.3f} V/us; "
          f"each output at half the lesser, {lesser / 2:.3f} V/us", flush=True)
    within("slew_v_us", lesser / 2, min(cascode_v_us, load_v_us), "V/us")


# Helpers on bad input

@pytest.mark.parametrize("name", list(BOUNDS))
def test_bounds_refuse_a_factor_of_two_and_a_swapped_sign(name):
    hand = 40.0
    within(name, hand, hand, "unit")
    # Take a factor of 2 in dB for the gain
    if name == "gain_db":
        wrong = (hand + 20 * math.log10(2), hand - 20 * math.log10(2), -hand)
    else:
        wrong = (2 * hand, hand / 2, -hand)
    for figure in wrong:
        with pytest.raises(Miss):
            within(name, figure, hand, "unit")


def test_parsers_refuse_garbled_or_missing_input(tmp_path):
    # Refuse a missing log, a garbled figure and a missing group
    good = "".join(f"{name} = 1.0\n" for name in DEVICE_FIGURES)
    (tmp_path / "good.log").write_text(good)
    assert device_groups(parse_log(tmp_path / "good.log", DEVICE_FIGURES))["m6l"].fingers == 1
    logs = {"missing": None, "garbled": good.replace("m6l_gm_us = 1.0", "m6l_gm_us = 7.1x9e+01"),
            "no m9l": "".join(line + "\n" for line in good.splitlines() if not line.startswith("m9l_")),
            "cut short": good[:len(good) // 2]}
    assert_logs_refused(tmp_path, logs, DEVICE_FIGURES)

    # Refuse garbled netlists
    netlist = (".subckt slice_pair ga gb da db s b\nXM0 da ga s b sky130_fd_pr__pfet_01v8_lvt L=1.5 W=7 nf=1\n"
               ".ends slice_pair\n.subckt slice_load fl fr s1l s1r vss\n"
               "XM6L_0 fl s1l vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1\n.ends slice_load\n"
               ".subckt slice inp vdda vss\nXM0_0 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1\n"
               "XM0_1 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1\n.ends slice\n")
    groups = netlist_groups(netlist)
    assert groups["m0"].fingers == 2 and groups["m1l"].w == 7 and groups["m6l"].nets[1] == "s1l"
    cases = {"no slice": netlist.replace(".subckt slice inp", ".subckt other inp"),
             "no .ends": netlist.replace(".ends slice\n", ""),
             "no W": netlist.replace("L=2 W=4 nf=1\n.ends", "L=2 nf=1\n.ends"),
             "two sizes": netlist.replace("L=2 W=4 nf=1\n.ends", "L=2 W=8 nf=1\n.ends"),
             "two fingers an instance": netlist.replace("W=2 nf=1", "W=2 nf=2"),
             "unnamed finger": netlist.replace("XM6L_0", "XM6L")}
    for reason, text in cases.items():
        print(f"refusing the netlist: {reason}", flush=True)
        with pytest.raises(AssertionError):
            netlist_groups(text)

    # Refuse a model card without one oxide thickness
    card = ".subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b\n+ epsrox = 3.9 toxe = 4.23E-9\n.ends\n"
    assert oxide_capacitance(card, "pfet_01v8_lvt") == pytest.approx(3.9 * EPSILON_0 / 4.23e-9)
    for reason, text in {"no device": card.replace("lvt  d", "hvt  d"), "no toxe": card.replace("toxe", "tox"),
                         "two toxe": card.replace(".ends", "+ toxe = 4.1e-9\n.ends"),
                         "no .ends": card.replace(".ends", "")}.items():
        print(f"refusing the card: {reason}", flush=True)
        with pytest.raises(AssertionError):
            oxide_capacitance(text, "pfet_01v8_lvt")
