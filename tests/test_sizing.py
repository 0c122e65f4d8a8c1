"""Sizing study constraints and figures"""

import json
import math
import re
import statistics
import subprocess
from pathlib import Path

import pytest

from aster_tiles.cells import resistor, slice as slice_cell
from aster_tiles.params import Slice
from aster_tiles.sizing import figures, runner, study
from figures import parse_figures
from test_benches import sample_number

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = "tt_1v80_27c"
CORES = 4

# Figures of a corner that meets every target with room
PASSING = {"idd_ua": 20.0, "gain_db": 78.0, "offset_3sigma_mv": 6.0, "latch_us": 5.0, "p1_pm_deg": 62.0,
           "swing_gain_db": 65.0, "slew_v_per_us": 2.5, "rc_gm8": 2.4, "gbw_ratio": 1.2, "p2_ugf_mhz": 2.3,
           "sat_mv": 60.0, "tail_ua": 9.0, "p1_pm4_deg": 62.0}


def corners_with(changes: dict[str, dict[str, float]]) -> dict[str, dict[str, float]]:
    """Every locked corner at the passing figures, with some figures changed at some corners."""
    found = {corner.name: dict(PASSING) for corner in runner.corners()}
    for corner, values in changes.items():
        found[corner].update(values)
    return found


# Constraints

@pytest.mark.parametrize("target", figures.TARGETS, ids=lambda target: target.name)
def test_each_target_just_inside_and_just_past(target):
    # Put the figure at the corner that the target reads, just inside and just past its value
    corner = {"offset_3sigma_mv": NOMINAL, "rc_gm8": "ss_1v62_125c", "tail_shift": "ff_1v98_125c"}.get(
        target.name, "ff_1v62_m40c")
    step = 1e-3 * max(abs(target.value), 1.0)
    for sign, expected in ((-1, True), (1, False)):
        offset = sign * step if target.kind == "max" else -sign * step
        if target.name == "tail_shift":
            changes = {corner: {"tail_ua": PASSING["tail_ua"] * (1 + target.value + offset)}}
        else:
            changes = {corner: {target.name: target.value + offset}}
        results = figures.judge(corners_with(changes))
        item = results[target.name]
        print(f"{target.name}: {item['worst']:.6g} at {item['corner']} against {target.kind} {target.value:g}, "
              f"constraint {item['constraint']:+.2e}", flush=True)
        assert item["corner"] == corner
        assert (item["constraint"] <= 0) is expected
        assert figures.feasible(results) is expected


@pytest.mark.parametrize("name", ["gain_db", "idd_ua", "p1_pm_deg"])
def test_worst_corner_in_both_orders(name):
    kind = next(target.kind for target in figures.TARGETS if target.name == name)
    low, high = PASSING[name] * 0.99, PASSING[name] * 1.01
    for first, second in ((low, high), (high, low)):
        found = corners_with({"ss_1v62_m40c": {name: first}, "ff_1v98_125c": {name: second}})
        value, corner = figures.worst(found, name, kind)
        expected = max(first, second) if kind == "max" else min(first, second)
        expected_corner = "ss_1v62_m40c" if expected == first else "ff_1v98_125c"
        print(f"{name}: {first:g} and {second:g} give {value:g} at {corner}", flush=True)
        assert (value, corner) == (expected, expected_corner)


def test_tail_shift_in_both_directions():
    for factor in (0.79, 1.21):
        results = figures.judge(corners_with({"ss_1v62_m40c": {"tail_ua": PASSING["tail_ua"] * factor}}))
        assert results["tail_shift"]["corner"] == "ss_1v62_m40c"
        assert results["tail_shift"]["constraint"] > 0


def test_judge_needs_the_nominal_corner():
    found = corners_with({})
    del found[NOMINAL]
    with pytest.raises(figures.FigureError):
        figures.judge(found)


def test_beta_and_gbw_target_by_hand():
    # 0.8 pF over Ci, Ccmfb, Cp + Cs0 and four slices of 400 fF
    hand_beta = 0.8 / (0.8 + 0.6 + 1.85 + 4 * 0.4)
    hand_mhz = 1 / (2 * math.pi * 80e-9 * hand_beta) / 1e6
    print(f"beta {figures.beta(400):.5f} against {hand_beta:.5f}; target {figures.gbw_target_mhz(400):.3f} MHz "
          f"against {hand_mhz:.3f} MHz", flush=True)
    assert figures.beta(400) == pytest.approx(0.164948, rel=1e-5)
    assert figures.gbw_target_mhz(400) == pytest.approx(12.06, abs=0.01)
    assert figures.gbw_target_mhz(500) > figures.gbw_target_mhz(400)


def test_front_and_best_in_both_orders():
    points = [(20.0, 7.0, 1), (21.0, 6.0, 2), (22.0, 6.5, 3), (19.5, 8.0, 4)]
    assert study.front(points) == [(19.5, 8.0, 4), (20.0, 7.0, 1), (21.0, 6.0, 2)]
    assert study.front(list(reversed(points))) == study.front(points)


# Figures from garbled or missing input

def test_parse_refuses_garbled_or_missing_figures():
    good = "gain_db = 7.8e+01\nidd_ua = 2.07e+01\n"
    assert runner.parse(good, ("gain_db", "idd_ua"), "good") == {"gain_db": 78.0, "idd_ua": 20.7}
    cases = {"missing": "gain_db = 7.8e+01\n", "garbled": good.replace("7.8e+01", "7.8x+01"),
             "nan": good.replace("7.8e+01", "nan"), "twice": good + "gain_db = 7.9e+01\n",
             "error line": "Error: no such vector gain\n" + good, "time step": "doAnalyses: Timestep too small\n" + good}
    for reason, text in cases.items():
        print(f"refusing: {reason}", flush=True)
        with pytest.raises(runner.RunError):
            runner.parse(text, ("gain_db", "idd_ua"), reason)


def test_corner_figures_refuse_a_missing_figure():
    params = Slice()
    printed = {name: 1.0 for name in study.OPEN + study.OFF + study.LOOPS + study.SLEW + study.readout_names(params)}
    matching = study.matching_constants()
    figures.corner_figures(params, printed, matching)
    for name in ("cin_ff", "m6l_gm", "p1_one_pm_deg"):
        broken = {key: value for key, value in printed.items() if key != name}
        with pytest.raises(figures.FigureError):
            figures.corner_figures(params, broken, matching)
    with pytest.raises(figures.FigureError):
        figures.corner_figures(params, {**printed, "m7l_id": 0.0}, matching)


def test_unknown_corner_and_bench_edits_fail():
    with pytest.raises(runner.RunError):
        runner.pick(["nokit_1v80_27c"])
    with pytest.raises(runner.RunError):
        runner.bench("size_open", {"nothing": "1"})
    with pytest.raises(runner.RunError):
        runner.bench("size_open", insert={"* no such marker": ["print x"]})


# Trials that fail

def test_failed_and_garbled_trials_are_pruned_and_counted(tmp_path, monkeypatch):
    calls = []

    def fake_evaluate(params, corners, folder, jobs, matching):
        calls.append(len(calls))
        if len(calls) == 1:
            raise runner.RunError("ngspice exited with 1")
        if len(calls) == 2:
            raise runner.RunError("gain_db = 7.8x+01 is not a number")
        return corners_with({})

    monkeypatch.setattr(study, "evaluate", fake_evaluate)
    code = study.main(["--trials", "3", "--out", str(tmp_path), "--smoke"])
    summary = json.loads((tmp_path / "report.json").read_text())
    print(f"states {summary['states']}, failures {summary['failures']}", flush=True)
    assert summary["states"] == {"pruned": 2, "complete": 1}
    assert set(summary["failures"]) == {"0", "1"}
    assert all(text.startswith("simulation:") for text in summary["failures"].values())
    assert summary["chosen"]["number"] == 2
    assert code == 1


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    corner = runner.pick([NOMINAL])[0]
    text = runner.bench("size_off").replace("xdut inp", "xdut nowhere inp")
    with pytest.raises(runner.RunError):
        runner.simulate(tmp_path / "broken", corner, text, slice_cell.spice("slice", Slice()), study.OFF)


# Second simulations of the study's figures

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """The study's figures of the default slice at tt_1v80_27c."""
    params = Slice()
    corner = runner.pick([NOMINAL])
    folder = tmp_path_factory.mktemp("nominal")
    print("running the study's decks at tt_1v80_27c", flush=True)
    per_corner = study.evaluate(params, corner, folder, CORES, study.matching_constants())
    return per_corner[NOMINAL]


@pytest.fixture(scope="module")
def signoff_sim(tmp_path_factory):
    cache = {}

    def run(bench: str, names: tuple[str, ...], corner: str = NOMINAL, samples: int = 0,
            at: str = "") -> list[dict[str, float]]:
        key = (bench, corner, samples, at)
        if key not in cache:
            out = tmp_path_factory.mktemp(bench)
            command = ["signoff", "sim", "signoff/slice.toml", bench, "--corner", corner, "--schematic",
                       "--out", str(out), "-j", str(CORES)]
            if samples:
                command += ["--samples", str(samples)]
            if at:
                command += ["--at", at]
            print("running:", " ".join(command), flush=True)
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            assert result.returncode in (0, 1) and "Not a sign-off." in result.stdout, result.stdout + result.stderr
            folder = corner + ("_" + at.replace("=", "_") if at else "")
            pattern = f"{folder}_sample_*/run.log" if samples else f"{folder}/run.log"
            logs = sorted((out / "spec" / bench).glob(pattern), key=sample_number)
            assert len(logs) == max(samples, 1), f"{bench}: {len(logs)} logs"
            cache[key] = [parse_figures(log.read_text(), names, str(log)) for log in logs]
        return cache[key]

    return run


def test_study_figures_equal_the_signoff_benches(nominal, signoff_sim):
    ac = signoff_sim("ac", ("gain_db",))[0]
    op = signoff_sim("op", ("idd_ua", "cin_ff", "cin_off_ff", "c1_ff"))[0]
    swing = signoff_sim("swing", ("gain_db",))[0]
    p1loop = signoff_sim("p1loop", ("pm4_deg", "pm1_deg"))[0]
    pairs = [("gain_db", nominal["gain_db"], ac["gain_db"], 0.001), ("idd_ua", nominal["idd_ua"], op["idd_ua"], 0.001),
             ("cin_ff", nominal["cin_ff"], op["cin_ff"], 0.02), ("c1_ff", nominal["c1_ff"], op["c1_ff"], 0.001),
             ("cin_off_ff", nominal["cin_off_ff"], op["cin_off_ff"], 0.001),
             ("swing_gain_db", nominal["swing_gain_db"], swing["gain_db"], 0.001),
             ("p1_pm4_deg", nominal["p1_pm4_deg"], p1loop["pm4_deg"], 0.005),
             ("p1_pm1_deg", nominal["p1_pm1_deg"], p1loop["pm1_deg"], 0.05)]
    for name, mine, theirs, bound in pairs:
        print(f"{name}: study {mine:.5g}, signoff bench {theirs:.5g} ({100 * (mine / theirs - 1):+.2f} %, "
              f"limit {100 * bound:g} %)", flush=True)
        assert abs(mine / theirs - 1) <= bound, name


def test_p2_crossover_from_gbw_and_beta(nominal):
    # Four slices cross at their GBW times the p2 feedback factor, Cc2 being what the ac deck ran with
    hand_mhz = nominal["gbw4_mhz"] * nominal["beta"]
    print(f"p2 crossover {nominal['p2_ugf_mhz']:.3f} MHz, 4 GBW beta {hand_mhz:.3f} MHz", flush=True)
    assert nominal["p2_ugf_mhz"] == pytest.approx(hand_mhz, rel=0.25)


def test_rc_from_the_resistor_and_its_switch(nominal, tmp_path):
    # Add the resistor alone at tt and the switch's 1.0 kohm at tt from the rcsw hand check
    params = Slice()
    cell = resistor.make("rc_probe", params.rc)
    deck = ("Rc of one side\nva p 0 0.8\nvb n 0 0.7\nxr p n q q 0 rc_probe\nvq q 0 0\n"
            ".control\nop\nlet r_ohm = 0.1 / abs(i(va))\nprint r_ohm\n.endc\n.end\n")
    alone = runner.simulate(tmp_path, runner.pick([NOMINAL])[0], deck, cell.spice("test"), ("r_ohm",))["r_ohm"]
    hand_kohm = alone / 1e3 + 1.0
    print(f"Rc with its switch {nominal['rc_kohm']:.3f} kohm, resistor {alone / 1e3:.3f} kohm + 1.0 kohm", flush=True)
    assert nominal["rc_kohm"] == pytest.approx(hand_kohm, rel=0.05)


def test_offset_estimate_against_monte_carlo(nominal, signoff_sim):
    offsets = [run["vos_mv"] for run in signoff_sim("offset", ("vos_mv",), samples=40)]
    three_sigma = 3 * statistics.stdev(offsets)
    ratio = three_sigma / nominal["offset_3sigma_mv"]
    print(f"40 samples: 3 sigma {three_sigma:.3f} mV; estimate {nominal['offset_3sigma_mv']:.3f} mV; "
          f"ratio {ratio:.3f}", flush=True)
    assert 0.6 < ratio < 1.6


def test_conductance_sigma_against_monte_carlo(tmp_path, signoff_sim):
    corner = "ss_1v62_m40c"
    params = Slice()
    found = study.evaluate(params, runner.pick([corner]), tmp_path, CORES, study.matching_constants())[corner]
    conductances = [run["gds_us"] for run in signoff_sim("latch", ("gds_us",), corner, samples=40)]
    sigma = statistics.stdev(conductances)
    ratio = sigma / found["gds_sigma_us"]
    print(f"40 samples at {corner}: mean {statistics.mean(conductances):.3f} uS, sigma {sigma:.3f} uS; estimate "
          f"{found['gds_us']:.3f} uS with sigma {found['gds_sigma_us']:.3f} uS; ratio {ratio:.3f}", flush=True)
    assert found["gds_us"] == pytest.approx(statistics.mean(conductances), rel=0.15)
    assert 0.5 < ratio < 2.0


def test_settle_deck_drops_the_default_pair_readout():
    text = study.settle_deck(Slice())
    assert "gm1_fingers" not in text and "print settle_ns" in text


def test_search_space_holds_s4():
    # Start every study at the probe's sizing s4, on the grid of each variable
    point = study.S4
    assert set(point) == set(study.SPACE)
    for name, space in study.SPACE.items():
        if isinstance(space, list):
            assert point[name] in space, name
        else:
            low, high, step = space
            assert low <= point[name] <= high and (point[name] - low) % step == 0, name
    params = study.slice_of(point)
    assert params.pair_area == pytest.approx(168) and params.rc.length == pytest.approx(1.89)
    assert study.values_of(params) == point


def test_benches_use_the_default_miller_capacitance():
    # Run the p2 benches at Cc2 and the p1 benches at Cc2 + dCc of the default slice
    params = Slice()
    p2 = ["slice_ac", "slice_gain_mc", "slice_latch", "slice_offset", "slice_swing", "slice_slew",
          "size_open", "size_loops", "../tests/cases/slice_slew", "../tests/cases/slice_swing_sweep"]
    p1 = ["slice_p1loop", "slice_overload", "../tests/cases/slice_p1loop_devices"]
    for names, expected in ((p2, params.cc2), (p1, params.cc_p1)):
        for name in names:
            text = (ROOT / "benches" / f"{name}.sp").read_text()
            found = [float(value.removesuffix("p")) for value in
                     re.findall(r"^\.param cc2? = (\S+)$", text, flags=re.M)]
            print(f"{name}: cc {found} pF, expected {expected:g} pF", flush=True)
            assert found == [pytest.approx(expected)], name
    loops = (ROOT / "benches" / "size_loops.sp").read_text()
    assert f".param dcc = {params.dcc:g}p" in loops
    settle = (ROOT / "benches" / "size_settle.sp").read_text()
    assert f".param cc2 = {params.cc2:g}p" in settle


@pytest.mark.xfail(strict=True, reason="with Cc2 = 2.4 pF alone, sample 25 at ss_1v62_m40c stays at +1.63 V "
                                        "differential after the first overdrive and never recovers")
def test_overload_recovers_with_cc2_alone(signoff_sim):
    # Run the unity-feedback overload with the p2 Miller capacitance instead of the p1 one
    runs = signoff_sim("overload", ("recovery_ns",), "ss_1v62_m40c", samples=25, at="cc=2.4p")
    worst = max(run["recovery_ns"] for run in runs)
    print(f"25 samples at ss_1v62_m40c with Cc2 alone: longest recovery {worst:.0f} ns", flush=True)
    assert worst < 4900
