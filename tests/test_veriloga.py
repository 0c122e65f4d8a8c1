"""Verilog-A models against the extracted primitives"""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from figures import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "osdi"
EXTRACTED = ROOT / "build" / "extracted"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CONFIG = "signoff/primitives.toml"
# Compiled model of each cell, named after its source under va/
MODELS = {"mirror_ds": "mirror", "diffpair_ds": "diffpair", "caparray_ds": "caparray",
           "resistor_ds": "resistor", "pnp3x3_ds": "pnp3x3", "guardring_ds": "guardring"}
PROBLEM = re.compile(r"error|singular|interrupted|could not|unable|unknown|not found|aborted", re.IGNORECASE)
SIMULATION_TIMEOUT = 120
BOLTZMANN_EV = 8.617333262e-5

# Tolerances of the comparison, relative unless given in the figure's own unit
TOLERANCES = {
    "mirror_iout": {"relative": 0.05},
    "mirror_rout": {"relative": 0.30},
    "diffpair_gm": {"relative": 0.10},
    "caparray_c": {"relative": 0.05},
    "caparray_cbot": {"relative": 0.30},
    "caparray_ctop": {"relative": 0.30},
    "resistor_r": {"relative": 0.03},
    "pnp_vbe_mv": {"absolute": 10.0},
    "pnp_dvbe": {"relative": 0.03},
    "guardring_tie": {"relative": 0.30},
}


def agree(name: str, model: float, reference: float) -> float:
    """Difference of a model figure from the extracted one; fails past the tolerance or on a sign change."""
    tolerance = TOLERANCES[name]
    assert math.isfinite(model) and math.isfinite(reference), f"{name}: {model} against {reference}"
    assert reference != 0, f"{name}: the extracted figure is zero"
    difference = model - reference
    if "relative" in tolerance:
        limit = tolerance["relative"] * abs(reference)
        shown = f"{100 * difference / reference:+.2f} % (limit {100 * tolerance['relative']:g} %)"
    else:
        limit = tolerance["absolute"]
        shown = f"{difference:+.3f} (limit {limit:g})"
    print(f"{name}: model {model:.6g}, extracted {reference:.6g}, {shown}", flush=True)
    assert model * reference > 0, f"{name}: model {model:.6g} has the other sign from {reference:.6g}"
    assert abs(difference) <= limit, f"{name}: model {model:.6g} against {reference:.6g}, {shown}"
    return difference


def wrapper(cell: str) -> Path:
    """Subcircuit with the cell's ports around its models; the ring's tie is a test case."""
    return CASES / "va_guardring_ds.spice" if cell == "guardring_ds" else ROOT / "va" / f"{cell}.spice"


def model_netlist(cell: str, osdi: Path = OSDI) -> str:
    """Netlist that loads the compiled model and wraps it in the cell's ports."""
    model = MODELS[cell]
    compiled = osdi / f"{model}.osdi"
    source = ROOT / "va" / f"{model}.va"
    assert compiled.is_file(), f"{compiled} is missing; run make osdi"
    assert source.is_file(), f"{source} is missing"
    assert compiled.stat().st_mtime >= source.stat().st_mtime, f"{compiled} is older than {source}; run make osdi"
    return (f".include {wrapper(cell)}\n"
            f".control\npre_osdi {compiled}\n.endc\n")


def extracted_netlist(cell: str) -> str:
    return f".lib {KIT / 'sky130.lib.spice'} tt\n.include {EXTRACTED / f'{cell}.spice'}\n"


def run_deck(bench: str, netlist: str, names: tuple[str, ...], directory: Path,
             temperature: float = 27) -> dict[str, float]:
    """Run a case deck with dut.spice beside it and return the printed figures."""
    directory.mkdir(parents=True, exist_ok=True)
    deck = (CASES / f"va_{bench}.sp").read_text()
    assert deck.count(".temp 27\n") == 1, f"va_{bench}.sp has no single .temp line"
    deck = deck.replace(".temp 27\n", f".temp {temperature:g}\n")
    (directory / "deck.sp").write_text(deck)
    (directory / "dut.spice").write_text(netlist)

    print(f"running ngspice on {directory / 'deck.sp'}", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory, capture_output=True, text=True,
                            timeout=SIMULATION_TIMEOUT)
    output = result.stdout + result.stderr
    (directory / "run.log").write_text(output)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{output}"
    problems = [line for line in output.splitlines() if PROBLEM.search(line)]
    assert not problems, "ngspice reported:\n" + "\n".join(problems)
    return parse_figures(output, names)


def tie_network(text: str) -> str:
    """Subcircuit tie(b, body) of the resistors that join port b to the MOS body terminals."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            assert lines, "continuation without a line before it"
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    assert len(starts) == 1 and len(ends) == 1, "expected exactly one .subckt and one .ends"
    ports = lines[starts[0]].split()[2:]
    assert "b" in ports, f"no port b in {ports}"

    # Collect the body terminals and the resistors
    bodies = set()
    resistors = []
    for line in lines[starts[0] + 1:ends[0]]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "X" and "fet" in line.lower():
            assert len(fields) >= 6, f"MOS line too short: {line}"
            bodies.add(fields[4])
        elif kind == "R":
            assert len(fields) >= 4, f"resistor line too short: {line}"
            resistors.append(fields[:4])
        elif kind not in "CX":
            raise AssertionError(f"unexpected line: {line}")
    assert bodies, "no MOS body terminal"
    assert "b" not in bodies, "a MOS body is port b itself"

    # Keep the resistors reachable from b, with every body terminal joined and the ones between bodies dropped
    reached = {"b"}
    grown = True
    while grown:
        grown = False
        for _, first, second, _ in resistors:
            if (first in reached) != (second in reached):
                reached.update((first, second))
                grown = True
    assert bodies <= reached, f"body terminals {sorted(bodies - reached)} have no resistive path to b"
    rename = {node: "body" for node in bodies}
    kept = [f"{name} {rename.get(first, first)} {rename.get(second, second)} {value}"
            for name, first, second, value in resistors
            if first in reached and rename.get(first, first) != rename.get(second, second)]
    return ".subckt tie b body\n" + "\n".join(kept) + "\n.ends tie\n"


@pytest.fixture(scope="module")
def extracted():
    """Extract all six datasheet instances once."""
    cells = list(MODELS)
    started = time.time()
    command = ["signoff", "extract", CONFIG, *cells]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout.strip(), flush=True)
    assert result.returncode == 0, f"extraction failed:\n{result.stdout}\n{result.stderr}"
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice"
        assert path.is_file(), f"{path} was not written"
        assert path.stat().st_mtime >= started - 1, f"{path} was not rewritten"
    return cells


def compare(cell: str, bench: str, names: tuple[str, ...], tmp_path: Path) -> tuple[dict, dict]:
    model = run_deck(bench, model_netlist(cell), names, tmp_path / "model")
    reference = run_deck(bench, extracted_netlist(cell), names, tmp_path / "extracted")
    return model, reference


# Comparison function

@pytest.mark.parametrize("name", list(TOLERANCES))
def test_agree_limits(name):
    tolerance = TOLERANCES[name]
    reference = 40.0 if "relative" in tolerance else 600.0
    allowed = tolerance.get("relative", 0) * reference + tolerance.get("absolute", 0)
    print(f"{name}: reference {reference}, allowed {allowed:g}", flush=True)

    # Accept just inside either side, and the reference itself
    for model in (reference, reference + 0.99 * allowed, reference - 0.99 * allowed):
        agree(name, model, reference)

    # Refuse just past either side, twice the reference and the sign swapped
    for model in (reference + 1.01 * allowed, reference - 1.01 * allowed, 2 * reference, -reference):
        with pytest.raises(AssertionError):
            agree(name, model, reference)
    with pytest.raises(AssertionError):
        agree(name, reference, -reference)


def test_agree_refuses_a_missing_figure():
    for model, reference in ((math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)):
        with pytest.raises(AssertionError):
            agree("resistor_r", model, reference)


# Helpers on bad input

def test_parse_figures_refuses_bad_output():
    good = "gm_us = 5.138e+01\nother = 1\n"
    assert parse_figures(good, ("gm_us",)) == {"gm_us": 51.38}
    for text in ("", "gm_us = 5.1x8e+01\n", "gm_us = nan\n", "gm_us = 1\ngm_us = 2\n", "gm = 51\n"):
        print(f"refusing {text!r}", flush=True)
        with pytest.raises(AssertionError):
            parse_figures(text, ("gm_us",))


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        model_netlist("mirror_ds", osdi=tmp_path)


def test_stale_osdi_fails(tmp_path):
    # Give a compiled library the oldest possible time
    stale = tmp_path / "mirror.osdi"
    stale.write_bytes(b"")
    os.utime(stale, (0, 0))
    with pytest.raises(AssertionError, match="older"):
        model_netlist("mirror_ds", osdi=tmp_path)


def test_ngspice_error_fails(tmp_path):
    # Point the wrapper at a compiled library that is not there
    netlist = f".include {wrapper('mirror_ds')}\n.control\npre_osdi {tmp_path / 'nokit.osdi'}\n.endc\n"
    with pytest.raises(AssertionError):
        run_deck("mirror", netlist, ("iout_ua",), tmp_path / "run")


def test_ngspice_missing_figure_fails(tmp_path):
    with pytest.raises(AssertionError, match="no figure"):
        run_deck("guardring", ".subckt tie b body\nr1 b body 50\n.ends tie\n", ("tie_ohm", "tie_mohm"), tmp_path)


def test_tie_network_refuses_garbled_netlists():
    good = (".subckt guardring_ds d g s b\n"
            "X0 d g s bx0 sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
            "X1 d g s bx1 sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
            "R0 b bx0 100\nR1 b\n+ bx1 300\nR2 d dx 5\nC0 b d 1e-15\n.ends guardring_ds\n")
    network = tie_network(good)
    print(network, flush=True)
    assert "R0 b body 100" in network and "R1 b body 300" in network and "R2" not in network

    cases = {
        "no subckt": good.replace(".subckt guardring_ds d g s b\n", ""),
        "no port b": good.replace("d g s b\n", "d g s bulk\n"),
        "no MOS": "".join(line + "\n" for line in good.splitlines() if not line.startswith("X")),
        "unconnected body": good.replace("R1 b\n+ bx1 300\n", ""),
        "short line": good.replace("R2 d dx 5", "R2 d"),
        "unknown device": good.replace("C0 b d", "Q0 b d"),
        "body on b": good.replace("s bx0", "s b"),
    }
    for reason, text in cases.items():
        print(f"refusing: {reason}", flush=True)
        with pytest.raises(AssertionError):
            tie_network(text)


# Models against the extracted netlists at 27 C

def test_mirror(extracted, tmp_path):
    model, reference = compare("mirror_ds", "mirror", ("iout_ua", "rout_mohm"), tmp_path)
    agree("mirror_iout", model["iout_ua"], reference["iout_ua"])
    agree("mirror_rout", model["rout_mohm"], reference["rout_mohm"])


def test_diffpair(extracted, tmp_path):
    model, reference = compare("diffpair_ds", "diffpair", ("gm_us", "idiff_10mv_na"), tmp_path)
    agree("diffpair_gm", model["gm_us"], reference["gm_us"])
    print(f"Ida - Idb at +10 mV: model {model['idiff_10mv_na']:.2f} nA, "
          f"extracted {reference['idiff_10mv_na']:.2f} nA", flush=True)
    assert reference["idiff_10mv_na"] < 0, "a rising ga must lower Ida of the pfet pair"
    assert model["idiff_10mv_na"] * reference["idiff_10mv_na"] > 0


def test_caparray(extracted, tmp_path):
    model, reference = compare("caparray_ds", "caparray", ("cip_ff", "cbot_ff", "ctop_ff"), tmp_path)
    agree("caparray_c", model["cip_ff"], reference["cip_ff"])
    agree("caparray_cbot", model["cbot_ff"], reference["cbot_ff"])
    agree("caparray_ctop", model["ctop_ff"], reference["ctop_ff"])


def test_resistor(extracted, tmp_path):
    model, reference = compare("resistor_ds", "resistor", ("ra_kohm",), tmp_path)
    agree("resistor_r", model["ra_kohm"], reference["ra_kohm"])


def test_pnp(extracted, tmp_path):
    model, reference = compare("pnp3x3_ds", "pnp3x3", ("vbe_mv", "dvbe_mv"), tmp_path)
    agree("pnp_vbe_mv", model["vbe_mv"], reference["vbe_mv"])
    agree("pnp_dvbe", model["dvbe_mv"], reference["dvbe_mv"])


def test_guardring(extracted, tmp_path):
    network = tie_network((EXTRACTED / "guardring_ds.spice").read_text())
    print(network, flush=True)
    model = run_deck("guardring", model_netlist("guardring_ds"), ("tie_ohm",), tmp_path / "model")
    reference = run_deck("guardring", network, ("tie_ohm",), tmp_path / "extracted")
    agree("guardring_tie", model["tie_ohm"], reference["tie_ohm"])


# Temperature terms against the kit's cards at 125 C

def card_block(source: str, start: str) -> str:
    text = (KIT / "continuous" / source).read_text()
    assert start in text, f"{start.strip()} not found in the kit's {source}"
    block = text[text.index(start):]
    return block[:block.index(".ends")]


def card_number(pattern: str, text: str, what: str) -> list[float]:
    found = re.search(pattern, text)
    assert found, f"{what} not found in the kit's card"
    return [float(group) for group in found.groups()]


NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"


def test_resistor_model_at_125c(tmp_path):
    # Work out resistor A from the kit's card at 125 C
    block = card_block("models_resistors.spice", ".subckt  sky130_fd_pr__res_xhigh_po ")
    (sheet,) = card_number(rf"sw_sky130_fd_pr__res_xhigh_po_rs = \{{{NUMBER}",
                           (KIT / "continuous" / "parameters_res_nom.spice").read_text(), "sheet resistance")
    base, per_sheet, body_tc2, tnom = card_number(
        rf"\.model resbody r tc1 = \{{{NUMBER}-{NUMBER}\*sw_sky130_fd_pr__res_xhigh_po_rs\}} "
        rf"tc2 = {NUMBER} tnom = {NUMBER}", block, "resbody")
    end_tc1, end_tc2, end_tnom = card_number(rf"\.model reshead r tc1 = {NUMBER} tc2 = {NUMBER} tnom = {NUMBER}",
                                             block, "reshead")
    assert end_tnom == tnom
    segments, width, length = 8, 0.69, 1.59
    narrow = width - 0.056
    body = sheet * (length - 0.0592) / narrow
    head = 188.2 / (narrow + 1.41)
    delta = 125 - tnom
    hand_kohm = segments * (body * (1 + (base - per_sheet * sheet) * delta + body_tc2 * delta ** 2)
                            + 2 * head * (1 + end_tc1 * delta + end_tc2 * delta ** 2)) / 1e3
    print(f"card: tnom {tnom:g} C, body tc1 {base - per_sheet * sheet:.3e}/K; {hand_kohm:.3f} kohm at 125 C",
          flush=True)

    model = run_deck("resistor", model_netlist("resistor_ds"), ("ra_kohm",), tmp_path, temperature=125)
    print(f"model {model['ra_kohm']:.3f} kohm at 125 C", flush=True)
    assert model["ra_kohm"] == pytest.approx(hand_kohm, rel=1e-3)


def test_pnp_model_at_125c(tmp_path):
    # Work out Vbe of the centre unit from the kit's card at 125 C
    block = card_block("models_bjt.spice", ".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 ")
    (is_scale,) = card_number(r"dkispp5x = ([0-9.e+-]+)", block, "dkispp5x")
    (bf_scale,) = card_number(r"dkbfpp5x = ([0-9.e+-]+)", block, "dkbfpp5x")
    (nf_scale,) = card_number(r"dknfpp5x = ([0-9.e+-]+)", block, "dknfpp5x")
    (saturation,) = card_number(r"\+ is = '([0-9.e+-]+)\*", block, "is")
    (gain,) = card_number(r"\+ bf = '([0-9.e+-]+)\*", block, "bf")
    (ideality,) = card_number(r"\+ nf = '([0-9.e+-]+)\*", block, "nf")
    (tref,) = card_number(r"tref = ([0-9.]+)", block, "tref")
    (gap,) = card_number(r"eg = ([0-9.]+)", block, "eg")
    (xti,) = card_number(r"xti = '([0-9.]+)\*", block, "xti")
    (xtb,) = card_number(r"xtb = ([0-9.]+)", block, "xtb")
    (early,) = card_number(r"var = ([0-9.]+)", block, "var")

    temp, reference = 125 + 273.15, tref + 273.15
    slope = ideality * nf_scale * BOLTZMANN_EV * temp
    saturation *= is_scale * (temp / reference) ** xti * math.exp(gap / BOLTZMANN_EV * (1 / reference - 1 / temp))
    gain *= bf_scale * (temp / reference) ** xtb

    # Solve 1 uA = Is exp(Veb / n Vt) (1 - Veb / var + 1 / beta) for each area by iteration
    def emitter_voltage(area: float) -> float:
        voltage = 0.5
        for _ in range(50):
            voltage = slope * math.log(1e-6 / (area * saturation * (1 - voltage / early + 1 / gain)) + 1)
        return voltage

    hand_mv = 1e3 * emitter_voltage(1)
    hand_dvbe_mv = hand_mv - 1e3 * emitter_voltage(8)
    print(f"card: Is {saturation:.3e} A, beta {gain:.2f}, var {early:g} V at 125 C; Vbe {hand_mv:.2f} mV, "
          f"dVbe {hand_dvbe_mv:.3f} mV", flush=True)

    model = run_deck("pnp3x3", model_netlist("pnp3x3_ds"), ("vbe_mv", "dvbe_mv"), tmp_path, temperature=125)
    print(f"model Vbe {model['vbe_mv']:.2f} mV, dVbe {model['dvbe_mv']:.3f} mV at 125 C", flush=True)
    assert model["vbe_mv"] == pytest.approx(hand_mv, abs=0.5)
    assert model["dvbe_mv"] == pytest.approx(hand_dvbe_mv, rel=1e-3)
