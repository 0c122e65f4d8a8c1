"""Datasheet benches against hand calculations"""

import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

from figures import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives.toml"
CORNER = "tt_1v80_27c"
SAMPLES = 40
CORES = min(4, os.cpu_count() or 1)
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def parse_log(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    return parse_figures(path.read_text(), names, str(path))


def sample_number(log: Path) -> int:
    found = re.search(r"_sample_(\d+)$", log.parent.name)
    return int(found.group(1)) if found else 0


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    cache = {}

    def run(bench: str, names: tuple[str, ...], samples: int = 0, schematic: bool = False) -> list[dict[str, float]]:
        key = (bench, samples, schematic)
        if key in cache:
            return cache[key]
        out = tmp_path_factory.mktemp(bench)
        command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out),
                   "-j", str(CORES)]
        if samples:
            command += ["--samples", str(samples)]
        if schematic:
            command.append("--schematic")
        print("running:", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout.strip())
        assert result.returncode == 0, f"{bench} failed:\n{result.stdout}\n{result.stderr}"

        # Keep the mismatch samples, or the nominal run alone
        pattern = f"{CORNER}_sample_*/run.log" if samples else f"{CORNER}/run.log"
        logs = sorted((out / "spec" / bench).glob(pattern), key=sample_number)
        assert len(logs) == max(samples, 1), f"{bench}: {len(logs)} run logs under {out}"
        cache[key] = [parse_log(log, names) for log in logs]
        return cache[key]

    return run


def netlist_devices(cell: str) -> list[list[str]]:
    lines = (ROOT / "netlist" / f"{cell}.spice").read_text().splitlines()
    return [line.split() for line in lines if line.upper().startswith("X")]


def device_area_um2(fields: list[str]) -> float:
    sizes = {key.upper(): float(value) for key, value in
             (field.split("=") for field in fields if "=" in field)}
    return sizes["W"] * sizes["L"]


def kit_parameter(name: str, source: str = "models_global.spice") -> float:
    text = (MODELS / "continuous" / source).read_text()
    # Read the nominal term of a value such as {2e-15+corner_factor*0.0}
    found = re.search(rf"\b{re.escape(name)}\s*=\s*\{{?([-+0-9.eE]+?)(?=[-+]?corner|[\s}}]|$)", text)
    assert found, f"{name} not found in the kit's {source}"
    return float(found.group(1))


def test_mirror_ratio_from_finger_count(simulate):
    # Count the fingers of each side
    devices = netlist_devices("mirror_ds")
    outputs = sum(1 for fields in devices if fields[1:3] == ["out", "ref"])
    references = sum(1 for fields in devices if fields[1:3] == ["ref", "ref"])
    print(f"mirror_ds: {references} reference and {outputs} output fingers")
    assert (references, outputs) == (2, 8)

    # Compare the simulated ratio with the finger ratio
    error_pct = simulate("mirror_ratio", ("err_pct",))[0]["err_pct"]
    ratio = 4 * (1 + error_pct / 100)
    print(f"ratio {ratio:.4f} simulated, {outputs / references:.4f} from the fingers")

    # Expect a small positive excess, because the output drain sits above the diode.
    assert 0 < ratio / (outputs / references) - 1 < 0.10


def test_diffpair_gm_from_bias_current(simulate):
    # Work out the weak-inversion ceiling at 3 uA a side
    drain_current = 6e-6 / 2

    # Take n from the subthreshold slope of the lvt pfet with its body 0.6 V above the source.
    slope_factor = 1.35
    ceiling_us = 1e6 * drain_current / (slope_factor * THERMAL_VOLTAGE)

    gm_us = simulate("diffpair_gm", ("gm_us",))[0]["gm_us"]
    print(f"gm1 {gm_us:.2f} uS simulated, Id/(n Ut) = {ceiling_us:.2f} uS with n = {slope_factor}")

    # The pair runs in moderate inversion, so gm1 lands at about 0.6 of the ceiling.
    assert 0.45 < gm_us / ceiling_us < 0.80


def test_diffpair_offset_from_matching_constant(simulate):
    # Sum the gate area of side A
    devices = netlist_devices("diffpair_ds")
    side_area = sum(device_area_um2(fields) for fields in devices if fields[1:3] == ["da", "ga"])
    print(f"diffpair_ds: {side_area:g} um2 of gate a side")
    assert side_area == pytest.approx(40)

    # Scale the kit's threshold matching to the pair
    matching_mv_um = 1e3 * kit_parameter("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt")
    sigma_hand_mv = math.sqrt(2) * matching_mv_um / math.sqrt(side_area)
    print(f"sw_mm_vth0 {matching_mv_um:.2f} mV um gives sigma {sigma_hand_mv:.3f} mV")

    runs = simulate("diffpair_offset", ("vos_mv", "imbalance_na"), SAMPLES)
    offsets = [run["vos_mv"] for run in runs]
    sigma_mv = statistics.stdev(offsets)
    print(f"{len(runs)} samples: mean {statistics.mean(offsets):.3f} mV, sigma {sigma_mv:.3f} mV")
    assert 0.7 < sigma_mv / sigma_hand_mv < 1.3

    # Check the sign from the zero-input imbalance, since gm1 moves Ida - Idb back to zero.
    gm_us = simulate("diffpair_gm", ("gm_us",))[0]["gm_us"]
    for number, run in enumerate(runs, start=1):
        estimate_mv = run["imbalance_na"] / gm_us
        if abs(estimate_mv) > 0.2:
            assert run["vos_mv"] / estimate_mv == pytest.approx(1, abs=0.1), f"sample {number}"
    print("every sample agrees in sign and size with imbalance / gm1")


CAP_FIGURES = ("cip_ff", "cin_ff", "ccp_ff", "ccn_ff", "ci_ratio_err_pct", "ccmfb_ratio_err_pct")


def test_caparray_from_plate_area(simulate):
    # Count the units of each group and read their plate size
    devices = netlist_devices("caparray_ds")
    counts = {}
    for fields in devices:
        if fields[1] != "b":
            group = fields[1].removesuffix("_top")
            assert fields[2] == f"{group}_bot", f"unit {fields[0]} joins {fields[1]} to {fields[2]}"
            counts[group] = counts.get(group, 0) + 1
    print(f"caparray_ds units: {counts}")
    assert counts == {"cip": 8, "cin": 8, "ccp": 6, "ccn": 6}
    side = math.sqrt(device_area_um2(devices[0]))

    # Take the kit's area capacitance with its edge growth, which stands for the perimeter term
    area_ff = 1e15 * kit_parameter("sw_cap_mim_ca", "parameters_cap_nom.spice")
    growth_um = 1e6 * kit_parameter("sw_cap_mim_dw", "parameters_cap_nom.spice")
    unit_ff = area_ff * (side + growth_um) ** 2
    print(f"unit {side:g} um: {area_ff:g} fF/um2 x ({side:g} + {growth_um:g} um)^2 = {unit_ff:.3f} fF")

    # Match the schematic to the hand value
    schematic = simulate("caparray_cap", CAP_FIGURES, schematic=True)[0]
    for group, count in counts.items():
        print(f"{group}: {schematic[group + '_ff']:.2f} fF on the schematic, {count * unit_ff:.2f} fF from the kit's area constant")
        assert schematic[f"{group}_ff"] == pytest.approx(count * unit_ff, rel=1e-3)

    # Check the area-and-perimeter form of the kit's ngspice library against the same groups
    library = MODELS.parent / "ngspice"
    perimeter_form = (library / "r+c" / "res_typical__cap_typical__lin.spice").read_text()
    carea = float(re.search(r"camimc\s*=\s*([-+0-9.eE]+)", perimeter_form).group(1)) * 1e15
    cperi = float(re.search(r"cpmimc\s*=\s*([-+0-9.eE]+)", perimeter_form).group(1)) * 1e15
    shrink = float(re.search(r"m3_dw\s*=\s*([-+0-9.eE]+)u",
                             (library / "sky130_fd_pr__model__r+c.model.spice").read_text()).group(1))
    drawn = side + shrink
    unit_perimeter_ff = carea * drawn ** 2 + cperi * 4 * drawn
    print(f"{carea:g} fF/um2 and {cperi:g} fF/um on {drawn:g} um give {unit_perimeter_ff:.3f} fF a unit")
    assert unit_perimeter_ff == pytest.approx(unit_ff, rel=0.01)

    # Expect extraction to add only a few percent of routing and overlap
    extracted = simulate("caparray_cap", CAP_FIGURES)[0]
    for group, count in counts.items():
        excess = extracted[f"{group}_ff"] / (count * unit_ff) - 1
        print(f"{group}: {extracted[group + '_ff']:.2f} fF extracted, {100 * excess:+.2f} % over the value from the kit's area constant")
        assert 0 < excess < 0.08

    # Recompute each ratio from the printed capacitances, so a swapped pair shows as a sign error
    for name, plus, minus in (("ci", "cip", "cin"), ("ccmfb", "ccp", "ccn")):
        again = 100 * (extracted[f"{plus}_ff"] / extracted[f"{minus}_ff"] - 1)
        print(f"{name} ratio error {extracted[name + '_ratio_err_pct']:.5f} % printed, {again:.5f} % recomputed")
        assert extracted[f"{name}_ratio_err_pct"] == pytest.approx(again, abs=2e-4)


def test_caparray_mismatch_from_matching_constant(simulate):
    # Scale the kit's MiM matching to a ratio of two groups of 8
    side = math.sqrt(device_area_um2(netlist_devices("caparray_ds")[0]))
    growth_um = 1e6 * kit_parameter("sw_cap_mim_dw", "parameters_cap_nom.spice")
    matching = kit_parameter("sw_mm_cmim")
    sigma_hand_pct = 100 * math.sqrt(2) * matching / (side + growth_um) / math.sqrt(8)
    print(f"sw_mm_cmim {matching:g} gives a Ci ratio sigma of {sigma_hand_pct:.4f} %")

    runs = simulate("caparray_cap", CAP_FIGURES, SAMPLES)
    sigma_pct = statistics.stdev(run["ci_ratio_err_pct"] for run in runs)
    print(f"{len(runs)} samples: Ci ratio sigma {sigma_pct:.4f} %")
    assert 0.6 < sigma_pct / sigma_hand_pct < 1.5


RES_FIGURES = ("ra_kohm", "rb_kohm", "ratio_err_pct")
NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"


def kit_model_text(source: str) -> str:
    return (MODELS / "continuous" / source).read_text()


def number_after(pattern: str, text: str, what: str) -> list[float]:
    found = re.search(pattern, text)
    assert found, f"{what} not found in the kit's models"
    return [float(group) for group in found.groups()]


def xhigh_segment(width: float, length: float) -> tuple[float, float]:
    """Body and head resistance of one res_xhigh_po segment at the model's tnom, from the kit's equations."""
    text = kit_model_text("models_resistors.spice")
    block = text[text.index(".subckt  sky130_fd_pr__res_xhigh_po "):]
    block = block[:block.index(".ends")]
    sheet = kit_parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "parameters_res_nom.spice")
    (length_cut,) = number_after(r"leff = \{l-([0-9.]+)\}", block, "leff")
    (width_cut,) = number_after(r"weff = \{w-([0-9.]+)\+", block, "weff")
    head, crowding, knee, spread = number_after(
        r"rhead0 = \{([0-9.]+)/\(weff-([0-9.]+)\*max\(([0-9.]+)-w,0\)\+([0-9.]+)\)\}", block, "rhead0")
    narrow = width - width_cut - crowding * max(knee - width, 0)
    body = sheet * (length - length_cut) / narrow
    return body, head / (narrow + spread)


def resistor_chains(cell: str) -> tuple[float, float, dict[int, int]]:
    """Width, length and the segment count of each resistor of a resistor cell's netlist."""
    counts: dict[int, int] = {}
    sizes = set()
    for fields in netlist_devices(cell):
        nets = [net for net in fields[1:3] if net != "b"]
        if not nets:
            continue
        owners = {int(re.match(r"[pnr](\d+)", net).group(1)) for net in nets}
        assert len(owners) == 1, f"{fields[0]} joins two resistors"
        owner = owners.pop()
        counts[owner] = counts.get(owner, 0) + 1
        width = float(re.search(r"_(\d+)p(\d+)$", fields[4]).group(0)[1:].replace("p", "."))
        sizes.add((width, float(fields[5].split("=")[1])))
    assert len(sizes) == 1, f"{cell}: segments of several sizes {sizes}"
    width, length = sizes.pop()
    return width, length, counts


def test_resistor_from_sheet_and_end_resistance(simulate):
    # Count the segments of each resistor and read their size
    width, length, counts = resistor_chains("resistor_ds")
    print(f"resistor_ds: {counts} segments of {width} x {length} um")
    assert counts == {1: 8, 2: 8}

    # Add the kit's body and head resistance of every segment
    body, head = xhigh_segment(width, length)
    hand_kohm = counts[1] * (body + 2 * head) / 1e3
    print(f"segment: body {body:.1f} ohm, two heads of {head:.2f} ohm; resistor {hand_kohm:.3f} kohm")

    # Match the schematic to the hand value
    schematic = simulate("resistor_r", RES_FIGURES, schematic=True)[0]
    for name in ("ra_kohm", "rb_kohm"):
        print(f"{name}: {schematic[name]:.3f} kohm on the schematic")
        assert schematic[name] == pytest.approx(hand_kohm, rel=0.005)

    # Expect extraction to add the wiring and contact resistance of a few percent
    extracted = simulate("resistor_r", RES_FIGURES)[0]
    for name in ("ra_kohm", "rb_kohm"):
        excess = extracted[name] / hand_kohm - 1
        print(f"{name}: {extracted[name]:.3f} kohm extracted, {100 * excess:+.2f} % over the hand value")
        assert 0 < excess < 0.03
    again = 100 * (extracted["ra_kohm"] / extracted["rb_kohm"] - 1)
    print(f"ratio error {extracted['ratio_err_pct']:.5f} % printed, {again:.5f} % recomputed")
    assert extracted["ratio_err_pct"] == pytest.approx(again, abs=2e-3)


def test_resistor_band_holds_the_model_card_drift():
    # Apply the model card's coefficients, which ngspice leaves out of a resistor given by an equation
    width, length, counts = resistor_chains("resistor_ds")
    body, head = xhigh_segment(width, length)
    text = kit_model_text("models_resistors.spice")
    sheet = kit_parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "parameters_res_nom.spice")
    base, per_sheet, body_tc2, tnom = number_after(
        rf"\.model resbody r tc1 = \{{({NUMBER})-({NUMBER})\*sw_sky130_fd_pr__res_xhigh_po_rs\}} "
        rf"tc2 = ({NUMBER}) tnom = ({NUMBER})", text, "resbody")
    head_tc1, head_tc2 = number_after(rf"\.model reshead r tc1 = ({NUMBER}) tc2 = ({NUMBER})", text, "reshead")
    body_tc1 = base - per_sheet * sheet
    print(f"body tc1 {body_tc1:.3e}/K, tc2 {body_tc2:.2e}/K2; head tc1 {head_tc1:.2e}/K")
    assert body_tc1 == pytest.approx(-2.47e-3)

    for temp in (-40, 27, 125):
        delta = temp - tnom
        ohms = counts[1] * (body * (1 + body_tc1 * delta + body_tc2 * delta ** 2)
                            + 2 * head * (1 + head_tc1 * delta + head_tc2 * delta ** 2))
        print(f"{temp} C: {ohms / 1e3:.2f} kohm with the model card's coefficients")
        assert 30 < ohms / 1e3 < 50


def test_resistor_mismatch_from_matching_constants(simulate):
    # Scale the kit's body and head matching to a ratio of two chains of equal segments
    width, length, counts = resistor_chains("resistor_ds")
    body, head = xhigh_segment(width, length)
    body_mm = kit_parameter("sw_mm_sky130_fd_pr__res_xhigh_po")
    head_mm = kit_parameter("sw_mm_sky130_fd_pr__res_generic_po_head")
    segment_sigma = math.hypot(body * body_mm / math.sqrt(width * length), 2 * head * head_mm / math.sqrt(width))
    segments = counts[1]
    sigma_hand_pct = 100 * math.sqrt(2) * segment_sigma * math.sqrt(segments) / (segments * (body + 2 * head))
    print(f"body {body_mm:g}, head {head_mm:g}: ratio sigma {sigma_hand_pct:.3f} %")

    runs = simulate("resistor_r", RES_FIGURES, SAMPLES)
    sigma_pct = statistics.stdev(run["ratio_err_pct"] for run in runs)
    print(f"{len(runs)} samples: ratio sigma {sigma_pct:.3f} %")
    assert 0.6 < sigma_pct / sigma_hand_pct < 1.5


PNP_FIGURES = ("vbe_mv", "dvbe_mv", "ideal_mv", "dvbe_err_pct", "density_dvbe_mv")
BOLTZMANN_EV = 8.617333262e-5


def pnp_card() -> dict[str, float]:
    """Saturation current, gain and temperature terms of the 3.40 um pnp from the kit's card."""
    text = kit_model_text("models_bjt.spice")
    block = text[text.index(".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 "):]
    block = block[:block.index(".ends")]
    values = {}
    for name, pattern in (("dkis", r"dkispp5x = ([0-9.e+-]+)"), ("dkbf", r"dkbfpp5x = ([0-9.e+-]+)"),
                          ("is", r"\+ is = '([0-9.e+-]+)\*"), ("bf", r"\+ bf = '([0-9.e+-]+)\*"),
                          ("tref", r"tref = ([0-9.]+)"), ("eg", r"eg = ([0-9.]+)"),
                          ("xti", r"xti = '([0-9.]+)\*")):
        (values[name],) = number_after(pattern, block, name)
    return values


def test_pnp_vbe_from_saturation_current(simulate):
    # Scale the card's Is from its reference temperature to 27 C and solve for 1 uA of emitter current
    card = pnp_card()
    temp, tref = 300.15, card["tref"] + 273.15
    thermal = BOLTZMANN_EV * temp
    saturation = card["is"] * card["dkis"] * (temp / tref) ** card["xti"] * math.exp(
        card["eg"] / BOLTZMANN_EV * (1 / tref - 1 / temp))
    gain = card["bf"] * card["dkbf"]
    collector = 1e-6 * gain / (1 + gain)
    hand_mv = 1e3 * thermal * math.log(collector / saturation)
    print(f"Is {saturation:.3e} A at 27 C, beta {gain:.2f}: Vbe {hand_mv:.2f} mV")

    schematic = simulate("pnp3x3_vbe", PNP_FIGURES, schematic=True)[0]
    print(f"Vbe {schematic['vbe_mv']:.2f} mV on the schematic")
    assert schematic["vbe_mv"] == pytest.approx(hand_mv, rel=0.02)


def test_pnp_dvbe_against_thermal_voltage(simulate):
    # Compare with kT/q ln 8 at 27 C, 53.7 mV
    ideal_mv = 1e3 * BOLTZMANN_EV * 300.15 * math.log(8)
    schematic = simulate("pnp3x3_vbe", PNP_FIGURES, schematic=True)[0]
    print(f"kT/q ln 8 = {ideal_mv:.3f} mV worked out, {schematic['ideal_mv']:.3f} mV printed by the bench")
    assert schematic["ideal_mv"] == pytest.approx(ideal_mv, rel=1e-4)
    assert ideal_mv == pytest.approx(53.7, abs=0.1)

    # Expect the group a little above, because its current gain is lower at an eighth of the density
    excess = schematic["dvbe_mv"] / ideal_mv - 1
    print(f"dVbe {schematic['dvbe_mv']:.3f} mV on the schematic, {100 * excess:+.3f} % from kT/q ln 8")
    assert 0 < excess < 0.03
    assert schematic["dvbe_err_pct"] == pytest.approx(100 * (schematic["dvbe_mv"] / schematic["ideal_mv"] - 1),
                                                      abs=1e-3)

    # Check that equal density leaves nothing on the schematic and little after extraction
    extracted = simulate("pnp3x3_vbe", PNP_FIGURES)[0]
    print(f"equal density: {schematic['density_dvbe_mv']:.2e} mV on the schematic, "
          f"{extracted['density_dvbe_mv']:.4f} mV extracted")
    assert abs(schematic["density_dvbe_mv"]) < 1e-3
    assert abs(extracted["density_dvbe_mv"]) < 0.1


def test_pnp_mismatch_from_matching_constants(simulate):
    # Add the Is and gain matching of one unit, then of the unit against the mean of eight
    card = pnp_card()
    saturation_mm = 0.13 * kit_parameter("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is")
    gain_mm = 0.45 * kit_parameter("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf")
    gain = card["bf"] * card["dkbf"]
    unit = math.hypot(saturation_mm, gain_mm / (1 + gain))
    sigma_hand_mv = 1e3 * BOLTZMANN_EV * 300.15 * unit * math.sqrt(1 + 1 / 8)
    print(f"Is {100 * saturation_mm:.3f} %, gain {100 * gain_mm:.2f} %: sigma {sigma_hand_mv:.4f} mV")

    runs = simulate("pnp3x3_vbe", PNP_FIGURES, SAMPLES)
    sigma_mv = statistics.stdev(run["density_dvbe_mv"] for run in runs)
    print(f"{len(runs)} samples: sigma {sigma_mv:.4f} mV at equal density")
    assert 0.7 < sigma_mv / sigma_hand_mv < 1.4
