"""Trial figures and constraints"""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from aster_tiles.params import Slice

# Mid feedback network of each side in pF (architecture, C2V stage and Budgets)
CI_PF = 0.8
CCMFB_PF = 0.6
CP_PF = 1.5
CS0_PF = 0.35
MID_SLICES = 4
# Time constant that the mid settling row leaves after 0.25 us of slewing at 2 V/us
SETTLE_TAU_S = 80e-9

# Worst switch resistance that signoff/slice.toml's rc_switch_kohm row read on the s4 slice
RC_SWITCH_KOHM = 2.46

NOMINAL = "tt_1v80_27c"
TAIL_CORNERS = ("ss_1v62_m40c", "ff_1v98_125c")
TAIL_BAND = 0.20
HOT_SLOW = ("ss_1v62_125c", "ss_1v98_125c")
SIGMAS = 4


class FigureError(ValueError):
    """A figure that a constraint needs is missing or not a number."""


@dataclass(frozen=True)
class Target:
    """A study target: a row's limit with its margin, or a budget of the architecture."""

    name: str
    kind: str
    value: float
    unit: str
    about: str


TARGETS = (
    Target("idd_ua", "max", 24.0, "uA", "supply current with its bias, 1 uA under the 25 uA row"),
    Target("gain_db", "min", 72.0, "dB", "DC gain, 2 dB over the 70 dB row"),
    Target("offset_3sigma_mv", "max", 7.5, "mV", "3-sigma offset from the matching constants at tt_1v80_27c; "
                                               "the offset row read 8.17 mV on the s4 slice where this "
                                               "estimate gives 6.51 mV, so 7.5 mV keeps the 10 mV row"),
    Target("latch_us", "min", 0.0, "uS", "stage-1 differential conductance less four sigma of its mismatch"),
    Target("p1_pm_deg", "min", 57.0, "deg", "p1 margin, the lesser of one and four slices, 2 deg over the row"),
    Target("swing_gain_db", "min", 61.0, "dB", "DC gain at 1 V differential output, 1 dB over the row"),
    Target("slew_v_per_us", "min", 2.1, "V/us", "four-slice slew with Cc2, 5 % over the row"),
    Target("rc_gm8", "min", 2.0, "", "Rc gm8 at ss and 125 C"),
    Target("gbw_ratio", "min", 1.0, "", "four-slice GBW over 1 / (2 pi 80 ns beta)"),
    Target("p2_ugf_mhz", "min", 1.8, "MHz", "p2 loop crossover of four slices with Cc2 and the mid network"),
    Target("sat_mv", "min", 20.0, "mV", "least vds - vdsat of the signal path, inputs at vcm"),
    Target("tail_shift", "max", TAIL_BAND, "", "tail current shift from tt_1v80_27c at ss_1v62_m40c and ff_1v98_125c"),
)

# Groups whose first finger the open-loop bench prints
SIGNAL_GROUPS = ("m0", "m1l", "m3l", "m4l", "m5l", "m6l", "m7l", "m8l", "m8cl", "m9l")
QUANTITIES = ("gm", "gds", "id", "vds", "vdsat")


def beta(cin_ff: float, slices: int = MID_SLICES) -> float:
    """Feedback factor of the mid setting with `slices` inputs on each summing node."""
    return CI_PF / (CI_PF + CCMFB_PF + CP_PF + CS0_PF + slices * cin_ff / 1e3)


def gbw_target_mhz(cin_ff: float) -> float:
    """Four-slice GBW that the mid settling asks at the trial's own beta."""
    return 1 / (2 * math.pi * SETTLE_TAU_S * beta(cin_ff)) / 1e6


def kit_matching(device: str) -> float:
    """The kit's threshold matching constant of a device in mV um."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    found = re.search(rf"\bsw_mm_vth0_sky130_fd_pr__{re.escape(device)}\s*=\s*([-+0-9.eE]+)", models.read_text())
    if not found:
        raise FigureError(f"no matching constant of {device} in {models}")
    return 1e3 * float(found.group(1))


def group_sizes(params: Slice) -> dict[str, tuple[str, float, float, int]]:
    """Device, W, L and fingers of each group on one side."""
    load = params.load
    sizes = {"m0": params.tail, "m3l": params.source, "m4l": params.pcascode, "m5l": params.ncascode,
             "m9l": params.m9}
    found = {name: (group.device, group.w, group.l, group.fingers) for name, group in sizes.items()}
    found["m1l"] = (params.pair.device, params.pair.w, params.pair.l, params.pair_fingers)
    found["m6l"] = (load.device, load.w, load.l, params.m6_fingers)
    found["m7l"] = (load.device, load.w, load.l, params.m7_fingers)
    found["m8l"] = (load.device, load.w, load.l, params.m8_fingers)
    if params.cascode:
        found["m8cl"] = (params.m8c.device, params.m8c.w, params.m8c.l, params.m8c.fingers)
    return found


def value(figures: dict[str, float], name: str) -> float:
    if name not in figures:
        raise FigureError(f"no {name}")
    number = figures[name]
    if not isinstance(number, (int, float)) or not math.isfinite(number):
        raise FigureError(f"{name} = {number!r}")
    return float(number)


def group(figures: dict[str, float], name: str, fingers: int) -> dict[str, float]:
    """gm, gds and id of a whole group from its first finger, and vds and vdsat of that finger."""
    finger = {quantity: value(figures, f"{name}_{quantity}") for quantity in QUANTITIES}
    return {"gm": fingers * finger["gm"], "gds": fingers * finger["gds"], "id": fingers * abs(finger["id"]),
            "vds": abs(finger["vds"]), "vdsat": abs(finger["vdsat"])}


def sigma_vt(params: Slice, name: str, matching: dict[str, float]) -> float:
    """Threshold mismatch sigma of one group in mV."""
    device, w, l, fingers = group_sizes(params)[name]
    return matching[device] / math.sqrt(w * l * fingers)


def offset_3sigma_mv(params: Slice, figures: dict[str, float], matching: dict[str, float]) -> float:
    """3-sigma input offset of both sides from the threshold mismatch of the pair, M3, M6, M7 and stage 2."""
    sizes = group_sizes(params)
    groups = {name: group(figures, name, sizes[name][3]) for name in ("m1l", "m3l", "m6l", "m7l", "m8l", "m9l")}
    gm1 = groups["m1l"]["gm"]
    stage1 = gm1 / (1e-6 * value(figures, "gds_us"))
    if gm1 <= 0 or stage1 <= 0:
        raise FigureError(f"gm1 {gm1} S and stage-1 gain {stage1}")

    # Refer stage 1 through gm and stage 2 through the stage-1 gain
    terms = [sigma_vt(params, "m1l", matching)]
    terms += [groups[name]["gm"] / gm1 * sigma_vt(params, name, matching) for name in ("m3l", "m6l", "m7l")]
    stage2 = math.hypot(sigma_vt(params, "m8l", matching),
                        groups["m9l"]["gm"] / groups["m8l"]["gm"] * sigma_vt(params, "m9l", matching))
    terms.append(stage2 / stage1)
    return 3 * math.sqrt(2) * math.hypot(*terms)


def conductance_sigma_us(params: Slice, figures: dict[str, float], matching: dict[str, float]) -> float:
    """Sigma of the stage-1 differential conductance from the threshold mismatch of M6 and M7.

    On each side the fold current splits between M6 and M7, so a threshold step moves current from
    one to the other, and both gm move the same way in the difference. gm is taken in proportion
    to the current, which is the weak-inversion bound and gives the larger sigma."""
    sizes = group_sizes(params)
    m6 = group(figures, "m6l", sizes["m6l"][3])
    m7 = group(figures, "m7l", sizes["m7l"][3])
    if min(m6["gm"], m7["gm"], m6["id"], m7["id"]) <= 0:
        raise FigureError("M6 or M7 carries no current")
    split = m6["gm"] * m7["gm"] / (m6["gm"] + m7["gm"])
    threshold = 1e-3 * math.hypot(sigma_vt(params, "m6l", matching), sigma_vt(params, "m7l", matching))
    side = (m6["gm"] / m6["id"] + m7["gm"] / m7["id"]) * split * threshold
    return 1e6 * side / math.sqrt(2)


def corner_figures(params: Slice, figures: dict[str, float], matching: dict[str, float]) -> dict[str, float]:
    """The study's figures at one corner from the printed ones."""
    sizes = group_sizes(params)
    groups = {name: group(figures, name, sizes[name][3]) for name in SIGNAL_GROUPS if name in sizes}
    cin_ff = value(figures, "cin_ff")
    gbw4 = MID_SLICES * value(figures, "gbw_mhz")
    sigma = conductance_sigma_us(params, figures, matching)
    return {
        "idd_ua": value(figures, "idd_ua"),
        "gain_db": value(figures, "gain_db"),
        "swing_gain_db": value(figures, "swing_db"),
        "offset_3sigma_mv": offset_3sigma_mv(params, figures, matching),
        "gds_us": value(figures, "gds_us"),
        "gds_sigma_us": sigma,
        "latch_us": value(figures, "gds_us") - SIGMAS * sigma,
        "p1_pm4_deg": value(figures, "p1_four_pm_deg"),
        "p1_pm1_deg": value(figures, "p1_one_pm_deg"),
        "p1_pm_deg": min(value(figures, "p1_four_pm_deg"), value(figures, "p1_one_pm_deg")),
        "p1_ugf4_mhz": value(figures, "p1_four_ugf_mhz"),
        "p2_ugf_mhz": value(figures, "p2_ugf_mhz"),
        "p2_pm_deg": value(figures, "p2_pm_deg"),
        "slew_v_per_us": value(figures, "v_per_us"),
        "cin_ff": cin_ff,
        "cin_off_ff": value(figures, "cin_off_ff"),
        "c1_ff": value(figures, "c1_ff"),
        "rc_kohm": value(figures, "rc_kohm"),
        "rc_gm8": 1e3 * value(figures, "rc_kohm") * groups["m8l"]["gm"],
        "gm1_us": 1e6 * groups["m1l"]["gm"],
        "i4_ua": 1e6 * groups["m4l"]["id"],
        "tail_ua": 1e6 * groups["m0"]["id"],
        "beta": beta(cin_ff),
        "gbw4_mhz": gbw4,
        "gbw_target_mhz": gbw_target_mhz(cin_ff),
        "gbw_ratio": gbw4 / gbw_target_mhz(cin_ff),
        "sat_mv": 1e3 * min(item["vds"] - item["vdsat"] for item in groups.values()),
    }


def worst(per_corner: dict[str, dict[str, float]], name: str, kind: str,
          corners: tuple[str, ...] | None = None) -> tuple[float, str]:
    """The worst value of a figure over the corners and the corner that gives it."""
    chosen = [corner for corner in per_corner if corners is None or corner in corners]
    if not chosen:
        raise FigureError(f"no corner for {name}")
    pick = max if kind == "max" else min
    corner = pick(chosen, key=lambda key: per_corner[key][name])
    return per_corner[corner][name], corner


def judge(per_corner: dict[str, dict[str, float]]) -> dict[str, dict]:
    """Each target's worst value, its corner and its constraint value, which is positive when missed."""
    if NOMINAL not in per_corner:
        raise FigureError(f"the study needs {NOMINAL}")
    results = {}
    for target in TARGETS:
        if target.name == "offset_3sigma_mv":
            found = (per_corner[NOMINAL][target.name], NOMINAL)
        elif target.name == "rc_gm8":
            hot = tuple(corner for corner in HOT_SLOW if corner in per_corner)
            if not hot:
                continue
            found = worst(per_corner, target.name, target.kind, hot)
        elif target.name == "tail_shift":
            ends = [corner for corner in TAIL_CORNERS if corner in per_corner]
            if not ends:
                continue
            nominal = per_corner[NOMINAL]["tail_ua"]
            shifts = {corner: abs(per_corner[corner]["tail_ua"] / nominal - 1) for corner in ends}
            corner = max(shifts, key=shifts.get)
            found = (shifts[corner], corner)
        else:
            found = worst(per_corner, target.name, target.kind)
        figure, corner = found
        scale = abs(target.value) if target.value else 1.0
        excess = (figure - target.value) if target.kind == "max" else (target.value - figure)
        results[target.name] = {"worst": figure, "corner": corner, "target": target.value, "kind": target.kind,
                                "constraint": excess / scale}
    return results


def feasible(results: dict[str, dict]) -> bool:
    return all(item["constraint"] <= 0 for item in results.values())
