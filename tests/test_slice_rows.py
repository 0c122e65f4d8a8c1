"""Slice tail and Rc switch rows against hand calculations"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from aster_tiles import devices
from aster_tiles.params import Slice
from figures import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/slice.toml"
CORNER = "tt_1v80_27c"
IBIAS_UA = 1.0
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"


def signoff_sim(config: str, bench: str, names: tuple[str, ...], out: Path, extra: tuple[str, ...] = ()) -> dict:
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--schematic", "--out", str(out), *extra]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip(), flush=True)
    assert result.returncode == 0, f"{bench} failed:\n{result.stdout}\n{result.stderr}"

    # Refuse a voided run, whose log can still hold figures
    line = [text for text in result.stdout.splitlines() if text.startswith(f"{bench} {CORNER}")]
    assert len(line) == 1 and "ngspice" not in line[0] and "failed" not in line[0], f"{bench}: {line}"
    # Take the one run, whose folder also names any --at values; a command bench writes command.log
    logs = sorted((out / "spec" / bench).glob(f"{CORNER}*/run.log")) + sorted(
        (out / "spec" / bench).glob(f"{CORNER}*/command.log"))
    assert len(logs) == 1, f"{bench}: {len(logs)} run logs under {out}"
    return parse_figures(logs[0].read_text(), names, str(logs[0]))


def group_fingers(text: str, group: str) -> int:
    return sum(1 for line in text.splitlines() if re.match(rf"X{group}_\d+\s", line))


# Tail bench

def test_tail_bench_counts_the_netlist_fingers():
    netlist = (ROOT / "netlist" / "slice.spice").read_text()
    found = devices.flatten(devices.parse(netlist, "netlist/slice.spice"), "slice")
    params = Slice()
    groups = devices.slice_groups(params)
    tail = groups["M0"].find(found)
    assert len(tail) == params.tail.fingers == group_fingers(netlist, "M0") == 36
    print(f"the tail bench adds {len(tail)} fingers, as many as the netlist's M0")

    # Find every group that the saturation margin reads in the netlist
    names = devices.signal_path(params)
    for name in names:
        groups[name].find(found)
    assert len(names) == 19
    print(f"{len(names)} groups of the saturation margin exist in the netlist")


def test_tail_current_from_the_mirror_ratio(tmp_path):
    figures = signoff_sim(CONFIG, "tailop", ("tail_ua", "sat_mv", "vocm_mv"), tmp_path)
    netlist = (ROOT / "netlist" / "slice.spice").read_text()
    ratio = group_fingers(netlist, "M0") / group_fingers(netlist, "MREF")
    hand_ua = ratio * IBIAS_UA
    error = figures["tail_ua"] / hand_ua - 1
    print(f"tail {figures['tail_ua']:.4f} uA against {ratio:g} x {IBIAS_UA:g} uA = {hand_ua:.4f} uA, {100 * error:+.2f} %")
    assert abs(error) < 0.03
    assert abs(figures["vocm_mv"] - 750) < 10
    assert figures["sat_mv"] > 0

    # Hold the row's band to the tail current at this corner
    config = (ROOT / CONFIG).read_text()
    row = re.search(r'name = "tail_op_ua"\nfigure = "tailop.tail_ua"\nmin = ([\d.]+)\nmax = ([\d.]+)', config)
    assert row, "no tail_op_ua row"
    low, high = (float(value) for value in row.groups())
    centre = figures["tail_ua"]
    print(f"tail_op_ua band {low:g} to {high:g} uA, 20 % about {centre:.3f} uA is {0.8 * centre:.3f} to {1.2 * centre:.3f}")
    assert low == pytest.approx(0.8 * centre, abs=0.01) and high == pytest.approx(1.2 * centre, abs=0.01)


# Rc switch bench

def contact_resistance(models: str, device: str, width: float) -> float:
    """Source plus drain diffusion resistance of one nf=1 finger, rsh (nrs + nrd), from the kit's card."""
    start = models.find(f".subckt  sky130_fd_pr__{device} ")
    assert start >= 0, f"{device} not found in the kit's models"
    block = models[start:models.find(".ends", start)]
    sheet = re.search(r"swx_nrds = \{([\d.]+)\*nf/w\+([\d.]+)\}", block)
    squares = re.search(r"nrd = \{([\d.]+)/w\} nrs = \{([\d.]+)/w\}", block)
    assert sheet and squares, f"{device}: no rsh or nrd and nrs formula"
    rsh = float(sheet.group(1)) / width + float(sheet.group(2))
    return rsh * (float(squares.group(1)) + float(squares.group(2))) / width


def test_switch_resistance_from_finger_conductance(tmp_path):
    figures = signoff_sim(CONFIG, "rcsw", ("r_kohm", "worst_v"), tmp_path / "bench")

    # Read the channel conductance of one finger of each kind at the worst level
    config = tmp_path / "slice.toml"
    config.write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname = "case_gds"\ndeck = "tests/cases/slice_rcsw_gds.sp"\n')
    level = figures["worst_v"]
    channel = signoff_sim(str(config), "case_gds", ("gdsn_us", "gdsp_us"), tmp_path / "gds", ("--at", f"level={level:g}"))

    # Add each finger's diffusion resistance, which the model keeps outside gds, and put the fingers in parallel
    params = Slice()
    models = KIT_MODELS.read_text()
    conductance = 0.0
    for group, gds_us in ((params.rc_switch_n, channel["gdsn_us"]), (params.rc_switch_p, channel["gdsp_us"])):
        series = contact_resistance(models, group.device, group.w)
        finger_ohm = 1e6 / gds_us + series
        print(f"{group.device}: channel {1e6 / gds_us:.1f} ohm and diffusion {series:.1f} ohm a finger, "
              f"{group.fingers} fingers", flush=True)
        conductance += group.fingers / finger_ohm
    hand_kohm = 1e-3 / conductance
    error = figures["r_kohm"] / hand_kohm - 1
    print(f"switch {figures['r_kohm']:.4f} kohm at {level:g} V against {hand_kohm:.4f} kohm from the fingers, "
          f"{100 * error:+.2f} %")
    assert abs(error) < 0.05


def test_contact_resistance_refuses_a_garbled_card():
    card = (".subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1\n+ \n.param  l = 1 w = 1 nf = 1 nrd = {0.14/w} "
            "nrs = {0.14/w} sa = 0\n+ swx_nrds = {89.1*nf/w+443.5}\n.ends\n")
    assert contact_resistance(card, "nfet_01v8_lvt", 2.0) == pytest.approx((89.1 / 2 + 443.5) * 0.14)
    for text in (card.replace("swx_nrds", "swx_other"), card.replace("nrd = {0.14/w}", "nrd = 0"), ""):
        with pytest.raises(AssertionError):
            contact_resistance(text, "nfet_01v8_lvt", 2.0)
    print("a card without the rsh or nrd formula fails")


def test_garbled_switch_log_fails(tmp_path):
    good = "r_kohm = 1.0037\nworst_v = 1.15\n"
    assert parse_figures(good, ("r_kohm", "worst_v")) == {"r_kohm": 1.0037, "worst_v": 1.15}
    for text in ("r_kohm = 1.0037\n", "r_kohm = 1.0o37\nworst_v = 1.15\n", "r_kohm = nan\nworst_v = 1.15\n", ""):
        with pytest.raises(AssertionError):
            parse_figures(text, ("r_kohm", "worst_v"))
    print("a missing, garbled or non-finite figure fails")


# Slew bench against four slice instances

FOUR_SLICES = """iref1 ibias1 0 1u
iref2 ibias2 0 1u
iref3 ibias3 0 1u
iref4 ibias4 0 1u
x1 inp inn outp outn ccp ccn vcmc ibias1 en enb vdda vss slice
x2 inp inn outp outn ccp ccn vcmc ibias2 en enb vdda vss slice
x3 inp inn outp outn ccp ccn vcmc ibias3 en enb vdda vss slice
x4 inp inn outp outn ccp ccn vcmc ibias4 en enb vdda vss slice
cc1 ccp outp {cc}
cc2 ccn outn {cc}
cl1 outp 0 {cload}
cl2 outn 0 {cload}

"""


def test_one_slice_stands_for_four_in_the_slew_bench(tmp_path):
    bench = (ROOT / "benches" / "slice_slew.sp").read_text()
    start, end = bench.index("* Stand one slice"), bench.index("* Hold the output common mode")
    (tmp_path / "four.sp").write_text(bench[:start] + FOUR_SLICES + bench[end:])
    config = tmp_path / "slice.toml"
    config.write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname = "case_four"\ndeck = "{tmp_path / "four.sp"}"\n')
    names = ("rise_v_per_us", "fall_v_per_us", "v_per_us")
    one = signoff_sim(CONFIG, "slew", names, tmp_path / "one")
    four = signoff_sim(str(config), "case_four", names, tmp_path / "four")
    for name in names:
        print(f"{name}: one slice with a quarter of the load {one[name]:.4f}, four slices {four[name]:.4f}")
        assert one[name] == pytest.approx(four[name], rel=0.005)
