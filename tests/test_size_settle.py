"""Mid settling of the four-slice stage"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from test_slice_benches import CORNER, ROOT, assert_logs_refused, case_config, netlist_groups, parse_log

BENCH = "settle"
DECK = ROOT / "benches" / "size_settle.sp"
FIGURES = ("step_v", "settle_ns", "slew_ns", "gm1_fingers", "gm1_us", "i4_fingers", "i4_ua")
MEASURED = ("step_v", "settle_ns", "slew_ns")

# Four-slice values of the deck, and one slice's input capacitance
SLICES = 4
CC2 = 2.4e-12
CI = 800e-15
CS0 = 350e-15
CP = 1.5e-12
CCMFB = 600e-15
CIN = 0.4e-12

# Step of each output, the settling band and p2, as the deck holds them
SIDE_STEP_V = 0.5
BAND_V = 1e-3
P2_NS = 1500.0

STEP_TOLERANCE_V = 0.02
ESTIMATE_RATIO = (0.5, 2.0)

# Runs at the deck's Cc2 and at double
RUNS = {"default": (), "double": ("--at", "cc2=4.8p")}

# Known waveforms for the deck's measurement: a step with a 50 ns time constant from the proof
# mass edge at 503 ns, and a flat kick of the given height that starts at the given time and ends
# 10 ns later, with 1 ns edges
TAU_NS = 50.0
EDGE_NS = 503.0
KICK_NS = 10.0
TIME_STEP_NS = 1.0
STANDIN = """Known differential waveforms for the settle measurement

bstep rise 0 v = {step} * (1 - exp(-max(0, time - %(edge)gn) / %(tau)gn))
vkick od rise pwl(0 0 {start} 0 {start + 1n} {kick} {start + %(flat)gn} {kick} {start + %(end)gn} 0)
eoutp outp 0 value={0.75 + v(od) / 2}
eoutn outn 0 value={0.75 - v(od) / 2}
"""
STANDIN_CASES = {
    "plain step": (1.0, 0.0, 1000.0),
    "kick inside the band": (1.0, 0.9e-3, 1500.0),
    "kick out of the band": (1.0, 1.1e-3, 1500.0),
    "kick ending just inside p2": (1.0, 2e-3, 1979.0),
    "kick ending in the last 10 ns": (1.0, 2e-3, 1980.0),
    "step just over 0.1 V": (0.101, 0.0, 1000.0),
    "step just under 0.1 V": (0.099, 0.0, 1000.0),
    "wrong way": (-1.0, 0.0, 1000.0),
}


class Estimate:
    """Slewing of one output at N I4 / Cc2, then linear settling to the band at tau = Cc2 / (N gm1 beta)."""

    def __init__(self, gm1: float, i4: float, cc2: float):
        for name, value in {"gm1": gm1, "i4": i4, "cc2": cc2}.items():
            assert math.isfinite(value) and value > 0, f"{name} = {value}"
        self.slew_v_per_us = SLICES * i4 / cc2 / 1e6
        self.slewing_ns = SIDE_STEP_V / self.slew_v_per_us * 1e3
        self.beta = CI / (CI + CS0 + CP + CCMFB + SLICES * CIN)
        self.crossover_mhz = SLICES * gm1 * self.beta / (2 * math.pi * cc2) / 1e6
        self.tau_ns = 1e3 / (2 * math.pi * self.crossover_mhz)
        self.constants = math.log(SIDE_STEP_V / BAND_V)
        self.settle_ns = self.slewing_ns + self.constants * self.tau_ns


def run_figures(stdout: str, out: Path) -> dict[str, float]:
    # Refuse a voided run, whose log can still hold figures
    lines = [line for line in stdout.splitlines() if line.startswith(f"{BENCH} {CORNER}")]
    assert len(lines) == 1 and "ngspice" not in lines[0] and "failed" not in lines[0], f"{BENCH}: {lines}"
    logs = sorted((out / "spec" / BENCH).glob(f"{CORNER}*/run.log"))
    assert len(logs) == 1, f"{BENCH}: {len(logs)} run logs under {out}"
    return parse_log(logs[0], FIGURES)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    config = case_config(tmp_path_factory.mktemp("config"), {BENCH: str(DECK.relative_to(ROOT))})

    # Start both runs at once, one core each
    started = {}
    for name, extra in RUNS.items():
        out = tmp_path_factory.mktemp(name)
        command = ["signoff", "sim", str(config), BENCH, "--corner", CORNER, "--schematic", "--samples", "0",
                   "--out", str(out), "-j", "1", *extra]
        print("running:", " ".join(command), flush=True)
        started[name] = (subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                          text=True), out)

    found = {}
    for name, (process, out) in started.items():
        stdout, stderr = process.communicate()
        print(stdout.strip(), flush=True)
        assert process.returncode == 0, f"{name} failed:\n{stdout}\n{stderr}"
        found[name] = run_figures(stdout, out)
    return found


def measurement_block() -> str:
    """The deck's control block without the device sums, which need the slice."""
    text = DECK.read_text()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, flags=re.M | re.S)
    assert found, f"{DECK.name} has no control block"
    block, count = re.subn(r"^\* Sum the pair's.*?^print gm1_fingers[^\n]*\n", "", found.group(0), flags=re.M | re.S)
    assert count == 1, f"{DECK.name}: {count} device sections"
    return block


def run_standin(folder: Path, step: float, kick: float, start_ns: float) -> dict[str, float]:
    netlist = STANDIN % {"edge": EDGE_NS, "tau": TAU_NS, "flat": KICK_NS, "end": KICK_NS + 1}
    parameters = f".param step = {step:g}\n.param kick = {kick:g}\n.param start = {start_ns:g}n\n"
    deck = folder / "standin.sp"
    deck.write_text(netlist + parameters + "\n" + measurement_block() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / "standin.log").write_text(result.stdout)
    return parse_log(folder / "standin.log", MEASURED)


def standin_expected(step: float, kick: float, start_ns: float) -> tuple[float, float]:
    """settle_ns and slew_ns that the deck must print for a stand-in waveform."""
    if step < 0.1:
        return P2_NS, P2_NS
    settle_ns = EDGE_NS - 500 + TAU_NS * math.log(step / BAND_V)
    if kick > BAND_V:
        settle_ns = max(settle_ns, start_ns + KICK_NS + 1 - BAND_V / kick - 500)
    if settle_ns >= P2_NS - 10:
        settle_ns = P2_NS
    return settle_ns, EDGE_NS - 500 + TAU_NS * math.log(10)


# The slice in the stage

def test_step_and_settling_against_the_estimate(runs):
    figures = runs["default"]
    print(f"step_v {figures['step_v']:.5f} V, settle_ns {figures['settle_ns']:.1f}, slew_ns {figures['slew_ns']:.1f}",
          flush=True)
    assert abs(figures["step_v"] - 1) <= STEP_TOLERANCE_V
    assert 0 < figures["slew_ns"] < figures["settle_ns"] < P2_NS

    # Match the fingers that the deck summed with the netlist
    netlist = netlist_groups((ROOT / "netlist" / "slice.spice").read_text())
    for figure, group in {"gm1_fingers": "m1l", "i4_fingers": "m4l"}.items():
        assert round(figures[figure]) == netlist[group].fingers, f"{figure}: {figures[figure]} of {group}"

    estimate = Estimate(1e-6 * figures["gm1_us"], 1e-6 * figures["i4_ua"], CC2)
    print(f"one slice: gm1 {figures['gm1_us']:.2f} uS, I4 {figures['i4_ua']:.3f} uA", flush=True)
    print(f"slewing: {SIDE_STEP_V:g} V at {SLICES} I4 / Cc2 = {estimate.slew_v_per_us:.3f} V/us takes "
          f"{estimate.slewing_ns:.1f} ns", flush=True)
    print(f"beta {estimate.beta:.4f}, f_c {estimate.crossover_mhz:.3f} MHz, tau {estimate.tau_ns:.2f} ns, "
          f"{estimate.constants:.2f} time constants", flush=True)
    ratio = figures["settle_ns"] / estimate.settle_ns
    low, high = ESTIMATE_RATIO
    print(f"settle_ns: {figures['settle_ns']:.1f} simulated, {estimate.settle_ns:.1f} estimated, ratio {ratio:.3f} "
          f"(limit {low:g} to {high:g})", flush=True)
    assert low < ratio < high


def test_double_cc2_settles_later(runs):
    default, double = runs["default"], runs["double"]
    print(f"settle_ns {default['settle_ns']:.1f} at Cc2 {1e12 * CC2:g} pF, {double['settle_ns']:.1f} at "
          f"{2e12 * CC2:g} pF", flush=True)
    print(f"slew_ns {default['slew_ns']:.1f} and {double['slew_ns']:.1f}", flush=True)
    assert abs(double["step_v"] - 1) <= STEP_TOLERANCE_V
    assert double["settle_ns"] > default["settle_ns"]
    assert double["slew_ns"] > default["slew_ns"]


# The measurement on known waveforms

@pytest.mark.parametrize("case", list(STANDIN_CASES))
def test_measurement_on_known_waveforms(tmp_path, case):
    step, kick, start_ns = STANDIN_CASES[case]
    figures = run_standin(tmp_path, step, kick, start_ns)
    settle_ns, slew_ns = standin_expected(step, kick, start_ns)
    print(f"{case}: settle_ns {figures['settle_ns']:.2f} printed, {settle_ns:.2f} expected; slew_ns "
          f"{figures['slew_ns']:.2f} printed, {slew_ns:.2f} expected", flush=True)
    assert figures["step_v"] == pytest.approx(step, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(settle_ns, abs=1.5 * TIME_STEP_NS)
    assert figures["slew_ns"] == pytest.approx(slew_ns, abs=1.5 * TIME_STEP_NS)


# Helpers on bad input

def test_logs_and_estimate_refuse_bad_input(tmp_path):
    # Refuse a missing log, a garbled figure and a missing figure
    good = "".join(f"{name} = 1.0\n" for name in FIGURES)
    (tmp_path / "good.log").write_text(good)
    assert parse_log(tmp_path / "good.log", FIGURES)["settle_ns"] == 1.0
    logs = {"missing": None, "garbled": good.replace("settle_ns = 1.0", "settle_ns = 5.9x6e+02"),
            "no settle_ns": good.replace("settle_ns = 1.0\n", ""), "cut short": good[:len(good) // 2],
            "not a number": good.replace("step_v = 1.0", "step_v = nan"),
            "printed twice": good + "slew_ns = 1.0\n"}
    assert_logs_refused(tmp_path, logs, FIGURES)

    # Refuse a voided run and a run without its log
    (tmp_path / "spec" / BENCH / CORNER).mkdir(parents=True)
    (tmp_path / "spec" / BENCH / CORNER / "run.log").write_text(good)
    assert run_figures(f"{BENCH} {CORNER}: step_v=1.0\n", tmp_path)["step_v"] == 1.0
    for reason, stdout, folder in (("voided", f"{BENCH} {CORNER}: ngspice: Error: no such vector\n", tmp_path),
                                   ("no line", "", tmp_path), ("no log", f"{BENCH} {CORNER}: step_v=1.0\n",
                                                               tmp_path / "elsewhere")):
        print(f"refusing the run: {reason}", flush=True)
        with pytest.raises(AssertionError):
            run_figures(stdout, folder)

    # Refuse terms that no slice can have
    assert Estimate(75e-6, 2e-6, CC2).settle_ns > 0
    typical = {"gm1": 75e-6, "i4": 2e-6, "cc2": CC2}
    for name in typical:
        for value in (0, -1, math.nan, math.inf):
            print(f"refusing {name} = {value}", flush=True)
            with pytest.raises(AssertionError):
                Estimate(**(typical | {name: value}))
