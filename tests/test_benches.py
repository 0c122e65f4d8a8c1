"""Datasheet benches against hand calculations"""

import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives.toml"
CORNER = "tt_1v80_27c"
SAMPLES = 40
CORES = min(4, os.cpu_count() or 1)
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
FIGURE = re.compile(r"^(\w+) = (.*)$")
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def parse_log(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            pytest.fail(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}")
        assert math.isfinite(value), f"{path}: {match.group(1)} = {value}"
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    assert not missing, f"{path}: no figure {', '.join(missing)}"
    return figures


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
