"""Slice Monte Carlo report"""

import importlib.util
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("slice_mc", ROOT / "scripts" / "slice_mc.py")
mc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mc)

CORES = min(2, os.cpu_count() or 1)

# Hand values of 2, 5 and 11: mean 6, squares about it 16 + 1 + 25 = 42, sigma sqrt(42 / 2)
HAND = [2.0, 5.0, 11.0]
HAND_MEAN = 6.0
HAND_SIGMA = math.sqrt(21.0)


def write_log(out: Path, bench: str, number: int, text: str) -> Path:
    log = out / bench / "spec" / bench / f"{mc.CORNER}_sample_{number}" / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("Circuit: * run at tt, 1.8 v, 27 c\n\nNo. of Data Rows : 1\n" + text
                   + "Note: Simulation executed from .control section \n")
    return log


def write_run(out: Path, values: dict[str, list[float]], outputs: list[float] = (0.01, -0.02, 0.005)) -> None:
    for bench, (name, _, _) in mc.FIGURES.items():
        for number, value in enumerate(values.get(bench, [1.0, 2.0, 3.0]), start=1):
            text = f"{name} = {value:.10e}\nother_mv = 1.0\n"
            if bench == "gain_mc":
                text = f"{mc.BALANCE} = {outputs[number - 1]:.10e}\n" + text
            write_log(out, bench, number, text)
    (out / "commit").write_text("abc1234\n")


def test_spread_against_hand_values():
    found = mc.spread(HAND)
    assert found.count == 3
    assert found.mean == pytest.approx(HAND_MEAN, rel=1e-12)
    assert found.sigma == pytest.approx(HAND_SIGMA, rel=1e-12)
    assert found.low == pytest.approx(6.0 - 3 * 4.58257569, rel=1e-8)
    assert found.high == pytest.approx(6.0 + 3 * 4.58257569, rel=1e-8)
    assert (found.least, found.least_sample, found.greatest, found.greatest_sample) == (2.0, 1, 11.0, 3)
    print(f"2, 5, 11: mean {found.mean}, sigma {found.sigma:.6f}, 3 sigma {found.low:.4f} to {found.high:.4f}")

    backward = mc.spread(HAND[::-1])
    assert (backward.least, backward.least_sample, backward.greatest, backward.greatest_sample) == (2.0, 3, 11.0, 1)
    assert backward.sigma == pytest.approx(HAND_SIGMA, rel=1e-12)
    print("11, 5, 2: least at sample 3, greatest at sample 1")


def test_spread_needs_two_samples():
    with pytest.raises(mc.RunError, match="no sigma"):
        mc.spread([1.0])
    print("one sample is refused")


def test_samples_are_read_in_order(tmp_path):
    write_run(tmp_path, {"offset": HAND})
    assert mc.read_samples(tmp_path, "offset", 3) == pytest.approx(HAND, rel=1e-9)
    print("three offset logs read as 2, 5, 11")


def test_missing_sample_log_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "gain_mc" / "spec" / "gain_mc" / f"{mc.CORNER}_sample_2" / "run.log").unlink()
    with pytest.raises(mc.RunError, match="2 of 3 sample logs .*sample 2 has none"):
        mc.read_samples(tmp_path, "gain_mc", 3)
    print("a lost log of sample 2 is refused")


def test_short_count_fails(tmp_path):
    write_run(tmp_path, {})
    with pytest.raises(mc.RunError, match="3 of 4 sample logs .*sample 4 has none"):
        mc.read_samples(tmp_path, "op", 4)
    print("3 logs where 4 are asked for are refused")


def test_samples_beyond_the_count_fail(tmp_path):
    write_run(tmp_path, {})
    with pytest.raises(mc.RunError, match="beyond 2"):
        mc.read_samples(tmp_path, "op", 2)
    print("a third log where 2 are asked for is refused")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(mc.RunError, match="no runs"):
        mc.read_samples(tmp_path, "offset", 3)
    print("a bench without runs is refused")


@pytest.mark.parametrize("text, message", [
    ("vos_mv = 1.2.3\n", "not a number"),
    ("vos_mv = 1.25e+00 mV\n", "not a number"),
    ("vos_mv = nan\n", "vos_mv = nan"),
    ("vos_mv = \n", "not a number"),
    ("vos_mv = 1.0\nvos_mv = 2.0\n", "printed 2 times"),
    ("vout_uv = 1.0\n", "no figure vos_mv"),
    ("Error: no such vector id\nvos_mv = 1.0\n", "ngspice reported an error: Error: no such vector id"),
    ("ERROR: singular matrix\nvos_mv = 1.0\n", "ngspice reported an error"),
    ("Fatal error: out of memory\nvos_mv = 1.0\n", "ngspice reported an error"),
    ("doAnalyses: TRAN:  Timestep too small\nvos_mv = 1.0\n", "ngspice reported an error"),
])
def test_bad_log_fails(tmp_path, text, message):
    write_run(tmp_path, {})
    write_log(tmp_path, "offset", 2, text)
    with pytest.raises(mc.RunError, match=message):
        mc.read_samples(tmp_path, "offset", 3)
    print(f"{text.splitlines()[0]!r} is refused")


def test_negative_gain_is_counted_as_regenerative(tmp_path):
    write_run(tmp_path, {"gain_mc": [78.0, -30.0, 77.0]})
    gains = mc.read_samples(tmp_path, "gain_mc", 3)
    assert mc.regenerative(gains) == [2]
    found = mc.spread(gains)
    assert (found.count, found.least, found.least_sample) == (3, -30.0, 2)
    assert mc.regenerative([1.0, -0.001, -2.0, 0.0]) == [2, 3]
    print("sample 2 with -30 dB is counted as regenerative and kept in the spread")


@pytest.mark.parametrize("output, accepted", [
    (1.001, False), (-1.001, False), (0.999, True), (-0.999, True), (1.0, True),
])
def test_off_balance_sample_fails(output, accepted):
    outputs = [0.01, output, -0.02]
    if accepted:
        mc.check_balance(outputs)
    else:
        with pytest.raises(mc.RunError, match=rf"1 of 3 samples off balance.*at its clamp.*sample 2 \(vod_mv = {output:g}\)"):
            mc.check_balance(outputs)
    print(f"vod_mv = {output} mV: {'accepted' if accepted else 'refused'}")


def test_off_balance_samples_are_all_named():
    with pytest.raises(mc.RunError, match=r"2 of 4 samples.*sample 1 \(vod_mv = 1200\), sample 4 \(vod_mv = -1.5\)"):
        mc.check_balance([1200.0, 0.1, -0.3, -1.5])
    print("samples 1 and 4 off balance are both named")


def test_off_balance_run_writes_no_report(tmp_path):
    write_run(tmp_path, {}, outputs=[0.01, 1.2, 0.02])
    page = tmp_path / "page.md"
    with pytest.raises(mc.RunError, match="off balance.*sample 2"):
        mc.main(["--reuse", "--samples", "3", "--out", str(tmp_path), "--report", str(page)])
    assert not page.exists()
    print("a run with sample 2 off balance writes no report")


@pytest.mark.parametrize("text, message", [
    ("gain_db = 78.0\n", "no figure vod_mv"),
    ("vod_mv = 0.0.1\ngain_db = 78.0\n", "vod_mv is not a number"),
    ("vod_mv = inf\ngain_db = 78.0\n", "vod_mv = inf"),
])
def test_missing_or_garbled_balance_fails(tmp_path, text, message):
    write_run(tmp_path, {})
    write_log(tmp_path, "gain_mc", 3, text)
    with pytest.raises(mc.RunError, match=message):
        mc.main(["--reuse", "--samples", "3", "--out", str(tmp_path), "--report", str(tmp_path / "page.md")])
    assert not (tmp_path / "page.md").exists()
    print(f"{text.splitlines()[0]!r} in sample 3 is refused")


def test_report_from_reused_logs(tmp_path):
    write_run(tmp_path, {"offset": HAND, "gain_mc": [78.0, -30.0, 77.0]})
    page = tmp_path / "slice_mc.md"
    assert mc.main(["--reuse", "--samples", "3", "--out", str(tmp_path), "--report", str(page)]) == 0
    text = page.read_text()
    assert text.startswith("# Slice Monte Carlo spread\n")
    assert "3 mismatch samples" in text
    assert "commit abc1234" in text
    assert "not a sign-off" in text and "40 samples in `signoff run signoff/slice.toml`" in text
    assert "| `offset.vos_mv` | input-referred offset | mV | 3 | 6 | 4.583 | -7.748 to 19.75 | 2 | 1 | 11 | 3 |" in text
    assert "| `gain_mc.gain_db` | gain at 1 Hz at a balanced output | dB | 3 | 41.67 |" in text
    assert "largest |`gain_mc.vod_mv`| is 0.02 mV, at sample 2" in text
    assert "Sample 2 of 3 regenerates." in text
    print(text)


def test_report_names_several_regenerative_samples():
    spreads = {bench: mc.spread(HAND) for bench in mc.FIGURES}
    assert "Samples 4, 9 and 12 regenerate, 3 of 20." in mc.report(spreads, [4, 9, 12], [0.1, -0.2], 20, "abc1234")
    assert "None of the 20 samples regenerates." in mc.report(spreads, [], [0.1, -0.2], 20, "abc1234")
    print("three and no regenerative samples are worded")


def test_reuse_without_commit_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "commit").unlink()
    with pytest.raises(mc.RunError, match="no finished run"):
        mc.main(["--reuse", "--samples", "3", "--out", str(tmp_path), "--report", str(tmp_path / "page.md")])
    assert not (tmp_path / "page.md").exists()
    print("logs without their commit are refused")


def test_reuse_with_a_short_run_writes_no_report(tmp_path):
    write_run(tmp_path, {})
    with pytest.raises(mc.RunError, match="3 of 5 sample logs"):
        mc.main(["--reuse", "--samples", "5", "--out", str(tmp_path), "--report", str(tmp_path / "page.md")])
    assert not (tmp_path / "page.md").exists()
    print("a run short of its count writes no report")


@pytest.mark.parametrize("argv", [["--samples", "1"], ["--jobs", "0"]])
def test_bad_options_fail(tmp_path, argv):
    with pytest.raises(SystemExit) as stop:
        mc.main([*argv, "--reuse", "--out", str(tmp_path)])
    assert stop.value.code != 0
    print(f"{' '.join(argv)} is refused")


@pytest.mark.parametrize("output, code, accepted", [
    ("offset tt_1v80_27c mismatch: vos_mv=0.42..2.5\nNot a sign-off. Schematic of slice\n", 0, True),
    ("row offset_3sigma_mv, missed on the schematic\nNot a sign-off. Schematic of slice\n", 1, True),
    ("offset tt_1v80_27c mismatch: 1 of 3 runs failed: ngspice: singular matrix\nNot a sign-off.\n", 1, False),
    ("offset tt_1v80_27c mismatch: ngspice: timestep too small\nNot a sign-off.\n", 1, False),
    ("there is no bench offset\n", 2, False),
    ("row offset_3sigma_mv, missed on the schematic\n", 1, False),
])
def test_signoff_outcome_is_judged(tmp_path, monkeypatch, output, code, accepted):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    (tmp_path / "said.txt").write_text(output)
    tool.write_text(f"#!/bin/sh\ncat {tmp_path / 'said.txt'}\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    config = mc.write_config(tmp_path)
    if accepted:
        mc.simulate(config, tmp_path, "offset", 3, 1)
    else:
        with pytest.raises(mc.RunError, match="voided runs|exited with"):
            mc.simulate(config, tmp_path, "offset", 3, 1)
    print(f"exit {code} with {output.splitlines()[0]!r}: {'accepted' if accepted else 'refused'}")


def test_three_gain_samples_through_signoff(tmp_path):
    config = mc.write_config(tmp_path)
    mc.simulate(config, tmp_path, "gain_mc", 3, CORES)
    gains = mc.read_samples(tmp_path, "gain_mc", 3)
    outputs = mc.read_samples(tmp_path, "gain_mc", 3, mc.BALANCE)
    mc.check_balance(outputs)
    assert all(gain > 70 for gain in gains)
    print(f"gains of samples 1 to 3: {gains} dB, vod_mv {outputs}")


def test_servo_leaves_the_nominal_gain(tmp_path):
    config = mc.write_config(tmp_path)
    command = ["signoff", "sim", str(config), "gain_mc", "ac", "--corner", mc.CORNER, "--schematic",
               "--out", str(tmp_path / "nominal"), "-j", str(CORES)]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert "Not a sign-off." in result.stdout, result.stdout + result.stderr
    logs = {bench: tmp_path / "nominal" / "spec" / bench / mc.CORNER / "run.log" for bench in ("gain_mc", "ac")}
    balanced = mc.figure_of(logs["gain_mc"].read_text(), "gain_db", "gain_mc")
    open_loop = mc.figure_of(logs["ac"].read_text(), "gain_db", "ac")
    output = mc.figure_of(logs["gain_mc"].read_text(), mc.BALANCE, "gain_mc")
    assert abs(balanced - open_loop) < 0.05
    assert abs(output) < 1e-3
    print(f"nominal gain {balanced} dB with the servo, {open_loop} dB without, vod_mv {output}")


def test_broken_run_leaves_no_stamp(tmp_path, monkeypatch):
    write_run(tmp_path, {})
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'offset tt_1v80_27c mismatch: 1 of 3 runs failed: ngspice: singular matrix'\nexit 1\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(mc.RunError, match="voided runs"):
        mc.main(["--samples", "3", "--out", str(tmp_path), "--report", str(tmp_path / "page.md")])
    assert not (tmp_path / "commit").exists()
    with pytest.raises(mc.RunError, match="no finished run"):
        mc.main(["--reuse", "--samples", "3", "--out", str(tmp_path), "--report", str(tmp_path / "page.md")])
    print("a voided run removes the stamp of the last one, and --reuse then refuses its logs")
