"""Slice sizing study"""

from __future__ import annotations

import argparse
import csv
import dataclasses
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aster_tiles.cells import slice as slice_cell
from aster_tiles.params import DiffPair, ParamError, Slice
from aster_tiles.sizing import figures as study_figures
from aster_tiles.sizing import runner
from aster_tiles.sizing.figures import FigureError, TARGETS

GENERATOR = "aster_tiles/sizing/study.py"
SEED = 20
TRIALS = 200
OUT = Path("build/size")

# Search space: name, choices (categorical) or (low, high, step) for integers
SPACE = {
    "tail_fingers": (24, 48, 2),
    "source_fingers": (6, 12, 1),
    "pair_w": [5.0, 6.0, 7.0, 8.0],
    "pair_l": [1.0, 1.5, 2.0],
    "pair_fingers": [4, 6, 8],
    "load_w": [1.5, 2.0, 2.5, 3.0],
    "load_l": [0.5, 0.75, 1.0, 1.5, 2.0],
    "m6_fingers": (4, 10, 1),
    "m7_less": [1, 2],
    "m8_fingers": (3, 8, 1),
    "m8c_fingers": (3, 8, 1),
    "m9_l": [4.0, 6.0, 8.0],
    "rc_length": (120, 300, 1),
    "cc2_tenths": (20, 36, 1),
    "dcc_tenths": (4, 24, 1),
    "cascode": [True, False],
}

# Sizing s4 of the architecture's probe, where every study starts
S4 = {"tail_fingers": 36, "source_fingers": 8, "pair_w": 7.0, "pair_l": 1.5, "pair_fingers": 8, "load_w": 2.0,
      "load_l": 1.0, "m6_fingers": 6, "m7_less": 1, "m8_fingers": 5, "m8c_fingers": 6, "m9_l": 6.0,
      "rc_length": 189, "cc2_tenths": 32, "dcc_tenths": 8, "cascode": True}

# Figures that each deck prints
OPEN = ("idd_ua", "vocm_mv", "gain_db", "gbw_mhz", "rc_kohm", "cin_ff", "gds_us", "c1_ff", "swing_db")
OFF = ("idd_off_ua", "cin_off_ff")
LOOPS = tuple(f"{case}_{quantity}" for case in ("p1_four", "p1_one", "p2") for quantity in ("pm_deg", "ugf_mhz"))
SLEW = ("v_per_us",)
VOCM_TOLERANCE_MV = 10.0


def slice_of(values: dict) -> Slice:
    """The Slice of one point of the search space."""
    base = Slice()
    load = dataclasses.replace(base.load, w=values["load_w"], l=values["load_l"])
    return dataclasses.replace(
        base,
        tail=dataclasses.replace(base.tail, fingers=values["tail_fingers"]),
        source=dataclasses.replace(base.source, fingers=values["source_fingers"]),
        pair=DiffPair(device="pfet_01v8_lvt", w=values["pair_w"], l=values["pair_l"], fingers=values["pair_fingers"]),
        load=load,
        m6_fingers=values["m6_fingers"],
        m7_fingers=values["m6_fingers"] - values["m7_less"],
        m8_fingers=values["m8_fingers"],
        cascode=values["cascode"],
        m8c=dataclasses.replace(base.m8c, fingers=values["m8c_fingers"]),
        m9=dataclasses.replace(base.m9, l=values["m9_l"]),
        rc=dataclasses.replace(base.rc, length=values["rc_length"] / 100),
        cc2=values["cc2_tenths"] / 10,
        dcc=values["dcc_tenths"] / 10,
    )


def values_of(params: Slice) -> dict:
    """The point of the search space that a Slice stands at."""
    return {"tail_fingers": params.tail.fingers, "source_fingers": params.source.fingers,
            "pair_w": params.pair.w, "pair_l": params.pair.l, "pair_fingers": params.pair.fingers,
            "load_w": params.load.w, "load_l": params.load.l, "m6_fingers": params.m6_fingers,
            "m7_less": params.m6_fingers - params.m7_fingers, "m8_fingers": params.m8_fingers,
            "m8c_fingers": params.m8c.fingers, "m9_l": params.m9.l, "rc_length": round(100 * params.rc.length),
            "cc2_tenths": round(10 * params.cc2), "dcc_tenths": round(10 * params.dcc),
            "cascode": params.cascode}


def suggest(trial) -> dict:
    values = {}
    for name, space in SPACE.items():
        if isinstance(space, list):
            values[name] = trial.suggest_categorical(name, space)
        else:
            low, high, step = space
            values[name] = trial.suggest_int(name, low, high, step=step)
    return values


def pair_finger(netlist: str) -> str:
    """Instance name of one finger of the pair's left side."""
    match = re.search(r"^\.subckt slice_pair .*?$(.*?)^\.ends", netlist, flags=re.M | re.S)
    if not match:
        raise runner.RunError("the netlist has no slice_pair")
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[1:3] == ["da", "ga"]:
            return fields[0].lower()
    raise runner.RunError("slice_pair has no finger on da and ga")


def readout(params: Slice, netlist: str) -> list[str]:
    """Control lines that print the operating point of the first finger of each group."""
    paths = {"m0": ("xm0_0", params.tail.device), "m1l": (f"xm1.{pair_finger(netlist)}", params.pair.device),
             "m3l": ("xm3l_0", params.source.device), "m4l": ("xm4l_0", params.pcascode.device),
             "m5l": ("xm5l_0", params.ncascode.device), "m6l": ("xm6.xm6l_0", params.load.device),
             "m7l": ("xm6.xm7l_0", params.load.device), "m8l": ("xm8l_0", params.load.device),
             "m9l": ("xm9l_0", params.m9.device)}
    if params.cascode:
        paths["m8cl"] = ("xm8cl_0", params.m8c.device)
    lines = []
    for name, (path, device) in paths.items():
        for quantity in study_figures.QUANTITIES:
            lines += [f"let {name}_{quantity} = @m.xdut.{path}.msky130_fd_pr__{device}[{quantity}]",
                      f"print {name}_{quantity}"]
    return lines


def readout_names(params: Slice) -> tuple[str, ...]:
    groups = [name for name in study_figures.SIGNAL_GROUPS if params.cascode or name != "m8cl"]
    return tuple(f"{name}_{quantity}" for name in groups for quantity in study_figures.QUANTITIES)


def corner_decks(params: Slice, netlist: str) -> dict[str, str]:
    """The decks of a trial that need nothing from another run."""
    cc = f"{params.cc2:g}p"
    marker = "* Print the operating point of one finger of each group"
    return {"open": runner.bench("size_open", {"cc": cc}, {marker: readout(params, netlist)}),
            "off": runner.bench("size_off"),
            "slew": runner.bench("slice_slew", {"cc": cc})}


def loops_deck(params: Slice, cin_off_ff: float, slices: int = 4) -> str:
    """The loop deck, with the three disabled slices of the coarse setting as capacitance on each summing node."""
    return runner.bench("size_loops", {"cc": f"{params.cc2:g}p", "dcc": f"{params.dcc:g}p", "slices": str(slices),
                                       "cextra": f"{3 * cin_off_ff:.3f}f"})


def evaluate(params: Slice, corners: list[runner.Corner], folder: Path, jobs: int,
             matching: dict[str, float]) -> dict[str, dict[str, float]]:
    """The study's figures of one Slice at every corner; a failed run raises RunError."""
    netlist = slice_cell.spice("slice", params)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "slice.spice").write_text(netlist)
    decks = corner_decks(params, netlist)
    names = {"open": OPEN + readout_names(params), "off": OFF, "slew": SLEW}

    def off_then_loops(corner: runner.Corner) -> dict[str, float]:
        found = runner.simulate(folder / corner.name / "off", corner, decks["off"], netlist, OFF)
        found.update(runner.simulate(folder / corner.name / "loops", corner, loops_deck(params, found["cin_off_ff"]),
                                     netlist, LOOPS))
        return found

    # Start the longest chains first: the open-loop deck and the disabled slice with its loops
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for corner in corners:
            futures.append((corner.name, pool.submit(runner.simulate, folder / corner.name / "open", corner,
                                                     decks["open"], netlist, names["open"])))
            futures.append((corner.name, pool.submit(off_then_loops, corner)))
        for corner in corners:
            futures.append((corner.name, pool.submit(runner.simulate, folder / corner.name / "slew", corner,
                                                     decks["slew"], netlist, names["slew"])))
        printed: dict[str, dict[str, float]] = {corner.name: {} for corner in corners}
        for name, future in futures:
            printed[name].update(future.result())
    for name, found in printed.items():
        if abs(found["vocm_mv"] - 1e3 * 0.75) > VOCM_TOLERANCE_MV:
            raise runner.RunError(f"{folder / name}: the output common mode is {found['vocm_mv']:.1f} mV")
    try:
        return {name: study_figures.corner_figures(params, found, matching) for name, found in printed.items()}
    except FigureError as error:
        raise runner.RunError(f"{folder}: {error}") from None


SETTLE = ("step_v", "settle_ns", "slew_ns")
SIXTEEN = 16


def settle_deck(params: Slice) -> str:
    """The settling deck without its readout of the default pair's fingers, which another pair lacks."""
    text = runner.bench("size_settle", {"cc2": f"{params.cc2:g}p"})
    text, count = re.subn(r"^\* Sum the pair's.*?^print gm1_fingers[^\n]*\n", "", text, flags=re.M | re.S)
    if count != 1:
        raise runner.RunError("size_settle.sp: no single readout block of the pair")
    return text


def confirm(params: Slice, corners: list[runner.Corner], folder: Path, jobs: int,
            matching: dict[str, float]) -> dict:
    """Settling of the mid step, the sixteen-slice p1 margin and the slice with the cascode flipped."""
    netlist = slice_cell.spice("slice", params)

    def one(corner: runner.Corner) -> dict[str, float]:
        found = runner.simulate(folder / corner.name / "settle", corner, settle_deck(params), netlist, SETTLE)
        off = runner.simulate(folder / corner.name / "off", corner, runner.bench("size_off"), netlist, OFF)
        sixteen = runner.simulate(folder / corner.name / "sixteen", corner,
                                  loops_deck(params, off["cin_off_ff"], SIXTEEN), netlist, LOOPS)
        return {**found, "p1_pm16_deg": sixteen["p1_four_pm_deg"], "p1_ugf16_mhz": sixteen["p1_four_ugf_mhz"]}

    print(f"confirm: settling and sixteen slices at {len(corners)} corners", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(one, corner) for corner in corners}
        per_corner = {name: future.result() for name, future in futures.items()}
    settle, settle_corner = study_figures.worst(per_corner, "settle_ns", "max")
    sixteen, sixteen_corner = study_figures.worst(per_corner, "p1_pm16_deg", "min")
    steps = [item["step_v"] for item in per_corner.values()]

    print("confirm: the same slice with the stage-2 cascode flipped", flush=True)
    flipped = dataclasses.replace(params, cascode=not params.cascode)
    try:
        flipped_results = study_figures.judge(evaluate(flipped, corners, folder / "flipped", jobs, matching))
        flipped_summary = {name: {"worst": item["worst"], "corner": item["corner"], "met": item["constraint"] <= 0}
                           for name, item in flipped_results.items()}
    except runner.RunError as error:
        flipped_summary = {"failure": str(error)}
    return {"corners": per_corner, "settle_ns": settle, "settle_corner": settle_corner,
            "step_v": [min(steps), max(steps)], "p1_pm16_deg": sixteen, "p1_pm16_corner": sixteen_corner,
            "cascode": not params.cascode, "flipped": flipped_summary}


def matching_constants() -> dict[str, float]:
    return {device: study_figures.kit_matching(device)
            for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")}


class Study:
    """An Optuna study of the slice over the locked corners, resumable from its journal."""

    def __init__(self, out: Path, corners: list[runner.Corner], jobs: int, seed: int, keep: bool = False):
        import optuna

        self.optuna = optuna
        self.out = out
        self.corners = corners
        self.jobs = jobs
        self.keep = keep
        self.matching = matching_constants()
        out.mkdir(parents=True, exist_ok=True)
        storage = optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(str(out / "journal")))
        sampler = optuna.samplers.TPESampler(seed=seed, constraints_func=self.constraints_of)
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        self.study = optuna.create_study(study_name="slice", storage=storage, sampler=sampler, direction="minimize",
                                         load_if_exists=True)
        self.started = time.monotonic()

    @staticmethod
    def constraints_of(trial) -> list[float]:
        return trial.user_attrs.get("constraints", [1.0] * len(TARGETS))

    def seed_points(self) -> None:
        """Start a new study from the probe's sizing s4 at its own Cc and at the split of the C2V probe."""
        if self.study.trials:
            return
        self.study.enqueue_trial(S4)
        self.study.enqueue_trial({**S4, "cc2_tenths": 24, "dcc_tenths": 16})

    def objective(self, trial) -> float:
        number = trial.number
        folder = self.out / "trials" / f"{number:04d}"
        try:
            params = slice_of(suggest(trial))
        except ParamError as error:
            trial.set_user_attr("failure", f"parameters: {error}")
            raise self.optuna.TrialPruned(str(error)) from None
        try:
            per_corner = evaluate(params, self.corners, folder, self.jobs, self.matching)
        except runner.RunError as error:
            trial.set_user_attr("failure", f"simulation: {error}")
            raise self.optuna.TrialPruned(str(error)) from None
        results = study_figures.judge(per_corner)
        trial.set_user_attr("results", results)
        trial.set_user_attr("corners", per_corner)
        trial.set_user_attr("constraints", [results[target.name]["constraint"] if target.name in results else 0.0
                                            for target in TARGETS])
        trial.set_user_attr("judged", sorted(results))
        if not self.keep:
            shutil.rmtree(folder, ignore_errors=True)
        return results["idd_ua"]["worst"]

    def progress(self, study, trial) -> None:
        elapsed = time.monotonic() - self.started
        if trial.state != self.optuna.trial.TrialState.COMPLETE:
            print(f"trial {trial.number}: {trial.state.name.lower()} ({trial.user_attrs.get('failure', '')}), "
                  f"{elapsed:.0f} s", flush=True)
            return
        results = trial.user_attrs["results"]
        missed = [name for name, item in results.items() if item["constraint"] > 0]
        best = best_trial(study)
        shown = "none feasible yet" if best is None else f"best trial {best.number} at {best.value:.2f} uA"
        print(f"trial {trial.number}: {trial.value:.2f} uA, "
              f"{'feasible' if not missed else 'misses ' + ', '.join(missed)}; {shown}; {elapsed:.0f} s", flush=True)

    def run(self, trials: int) -> None:
        self.seed_points()
        waiting = self.optuna.trial.TrialState.WAITING
        started = [trial for trial in self.study.trials if trial.state != waiting]
        remaining = trials - len(started)
        print(f"study: {len(started)} trials in {self.out / 'journal'}, {max(remaining, 0)} to run on "
              f"{len(self.corners)} corners with {self.jobs} workers", flush=True)
        if remaining > 0:
            self.study.optimize(self.objective, n_trials=remaining, callbacks=[self.progress])


def complete(study) -> list:
    import optuna

    return [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]


def best_trial(study):
    """The feasible trial of least current, or None."""
    chosen = [trial for trial in complete(study) if all(value <= 0 for value in trial.user_attrs["constraints"])]
    return min(chosen, key=lambda trial: (trial.value, trial.number)) if chosen else None


def closest_trial(study):
    """The trial of least summed constraint excess, for a study with no feasible trial."""
    trials = complete(study)
    if not trials:
        return None
    return min(trials, key=lambda trial: (sum(max(0.0, value) for value in trial.user_attrs["constraints"]),
                                          trial.value, trial.number))


def front(points: list[tuple[float, float, int]]) -> list[tuple[float, float, int]]:
    """Points not dominated when both coordinates are minimised, in order of the first."""
    chosen = []
    for point in sorted(points):
        if not chosen or point[1] < chosen[-1][1]:
            chosen.append(point)
    return chosen


def study_minutes(study) -> float:
    """Minutes from the first trial's start to the last trial's end, over every resumed run."""
    starts = [trial.datetime_start for trial in study.trials if trial.datetime_start]
    ends = [trial.datetime_complete for trial in study.trials if trial.datetime_complete]
    return (max(ends) - min(starts)).total_seconds() / 60 if starts and ends else 0.0


def meets_all_but(trial, name: str) -> bool:
    """True when a trial meets every target other than `name`."""
    return all(value <= 0 for target, value in zip(TARGETS, trial.user_attrs["constraints"]) if target.name != name)


def four_slice_margin(trial) -> float:
    """The least four-slice p1 margin of a trial over its corners."""
    return min(corner["p1_pm4_deg"] for corner in trial.user_attrs["corners"].values())


def report(study, out: Path, corners: list[runner.Corner], seed: int, elapsed: float) -> dict:
    """Write report.json and trials.csv, and return the report."""
    import optuna

    states = {}
    for trial in study.trials:
        states[trial.state.name.lower()] = states.get(trial.state.name.lower(), 0) + 1
    failures = {trial.number: trial.user_attrs.get("failure", "") for trial in study.trials
                if trial.state != optuna.trial.TrialState.COMPLETE}
    trials = complete(study)
    best = best_trial(study)
    chosen = best if best is not None else closest_trial(study)
    # Trace each front over the trials that meet every other target, which shows what the axis costs
    fronts = {
        "offset": front([(trial.value, trial.user_attrs["results"]["offset_3sigma_mv"]["worst"], trial.number)
                         for trial in trials if meets_all_but(trial, "offset_3sigma_mv")]),
        "p1_margin": front([(trial.value, -four_slice_margin(trial), trial.number) for trial in trials
                            if meets_all_but(trial, "p1_pm_deg")]),
    }
    summary = {
        "seed": seed, "trials": len(study.trials), "states": states, "failures": failures,
        "corners": [corner.name for corner in corners], "elapsed_s": round(elapsed, 1), "study_min": round(study_minutes(study), 1),
        "commit": commit(), "feasible": best is not None,
        "chosen": None if chosen is None else {
            "number": chosen.number, "value": chosen.value, "params": chosen.params,
            "results": chosen.user_attrs["results"], "corners": chosen.user_attrs["corners"]},
        "fronts": {name: [{"number": number, "idd_ua": first, "second": second} for first, second, number in points]
                   for name, points in fronts.items()},
        "cascode": {str(flag): cascode_best(trials, flag) for flag in (True, False)},
        "s4": next(({"number": trial.number, "value": trial.value, "results": trial.user_attrs["results"],
                     "nominal": trial.user_attrs["corners"][study_figures.NOMINAL]}
                    for trial in trials if trial.params == S4), None),
    }
    if chosen is not None:
        summary["chosen"]["nominal"] = chosen.user_attrs["corners"].get(study_figures.NOMINAL)
    (out / "report.json").write_text(json.dumps(summary, indent=1) + "\n")
    with (out / "trials.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["number", "state", "idd_ua", *(target.name for target in TARGETS), *SPACE])
        for trial in study.trials:
            results = trial.user_attrs.get("results", {})
            writer.writerow([trial.number, trial.state.name.lower(), "" if trial.value is None else f"{trial.value:.4f}",
                             *(f"{results[target.name]['worst']:.4g}" if target.name in results else ""
                               for target in TARGETS),
                             *(trial.params.get(name, "") for name in SPACE)])
    return summary


def cascode_best(trials: list, flag: bool) -> dict | None:
    """The best trial with or without the stage-2 cascode: feasible first, then least excess."""
    chosen = [trial for trial in trials if trial.params.get("cascode") == flag]
    if not chosen:
        return None
    trial = min(chosen, key=lambda item: (sum(max(0.0, value) for value in item.user_attrs["constraints"]),
                                          item.value, item.number))
    results = trial.user_attrs["results"]
    return {"number": trial.number, "idd_ua": trial.value,
            "excess": sum(max(0.0, value) for value in trial.user_attrs["constraints"]),
            "gain_db": results["gain_db"]["worst"], "swing_gain_db": results["swing_gain_db"]["worst"],
            "missed": [name for name, item in results.items() if item["constraint"] > 0]}


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=runner.ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=runner.ROOT,
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def plot(summary: dict, trials: list, out: Path) -> Path:
    """Scatter of every complete trial, current against offset and against the four-slice margin."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(10, 4))
    for axis, name, label in ((axes[0], "offset", "3-sigma offset estimate at tt (mV)"),
                              (axes[1], "margin", "least four-slice p1 margin (deg)")):
        for trial in trials:
            shown = trial.user_attrs["results"]["offset_3sigma_mv"]["worst"] if name == "offset" \
                else four_slice_margin(trial)
            good = all(value <= 0 for value in trial.user_attrs["constraints"])
            axis.scatter(shown, trial.value, s=12, c="tab:green" if good else "tab:gray")
        axis.set_xlabel(label)
        axis.set_ylabel("worst-corner current (uA)")
    figure.tight_layout()
    path = out / "pareto.png"
    figure.savefig(path, dpi=100)
    return path


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    """A reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def space_rows() -> list[list[str]]:
    rows = []
    for name, space in SPACE.items():
        shown = ", ".join(f"{value:g}" if isinstance(value, float) else str(value) for value in space) \
            if isinstance(space, list) else f"{space[0]} to {space[1]} in steps of {space[2]}"
        rows.append([f"``{name}``", shown])
    return rows


# Slice figures of the reference thesis
THESIS = {"idd_ua": 22.7, "gain_db": 88.3, "gbw_mhz": 3.7}


def thesis_lines(s4: dict, chosen: dict) -> list[str]:
    """The chosen trial beside the probe's sizing s4 and the reference thesis slice."""
    lines = ["Beside s4 and the reference thesis", "----------------------------------", "",
             f"The s4 column is trial {s4['number']} of the same run, with Cc2 = 3.2 pF and dCc = 0.8 pF. "
             "Worst values are over the 13 corners, and the nominal ones are at tt_1v80_27c.", ""]
    rows = []
    for label, key, unit, thesis in (("worst current", "idd_ua", "uA", THESIS["idd_ua"]),
                                     ("worst DC gain", "gain_db", "dB", THESIS["gain_db"]),
                                     ("worst gain at 1 V", "swing_gain_db", "dB", None),
                                     ("3-sigma offset estimate", "offset_3sigma_mv", "mV", None),
                                     ("least p1 margin", "p1_pm_deg", "deg", None),
                                     ("least slew rate", "slew_v_per_us", "V/us", None),
                                     ("least p2 crossover", "p2_ugf_mhz", "MHz", None)):
        rows.append([label, f"{s4['results'][key]['worst']:.4g} {unit}", f"{chosen['results'][key]['worst']:.4g} {unit}",
                     "" if thesis is None else f"{thesis:g} {unit}"])
    for label, key, unit, thesis in (("nominal current", "idd_ua", "uA", THESIS["idd_ua"]),
                                     ("nominal DC gain", "gain_db", "dB", THESIS["gain_db"])):
        rows.append([label, f"{s4['nominal'][key]:.4g} {unit}", f"{chosen['nominal'][key]:.4g} {unit}",
                     f"{thesis:g} {unit}"])
    rows.append(["nominal GBW of one slice at its p2 Cc", f"{s4['nominal']['gbw4_mhz'] / 4:.3g} MHz",
                 f"{chosen['nominal']['gbw4_mhz'] / 4:.3g} MHz", f"{THESIS['gbw_mhz']:g} MHz"])
    return lines + table(["figure", "s4", f"trial {chosen['number']}", "reference thesis"], rows)


def write_doc(summary: dict, confirmed: dict | None, path: Path, command: str) -> None:
    """The generated part of the sizing report."""
    chosen = summary["chosen"]
    lines = [f".. Generated by {GENERATOR} from build/size/report.json and build/size/confirm.json; do not edit.",
             "", "Study run", "---------", "",
             f"The run was ``{command}`` on commit {summary['commit']}. It held {summary['trials']} trials "
             f"(seed {summary['seed']}, {len(summary['corners'])} corners) and took "
             f"{summary['study_min']:.0f} minutes from the first trial to the last.", ""]
    lines += table(["state", "trials"], [[state, str(count)] for state, count in sorted(summary["states"].items())])
    if summary["failures"]:
        lines += ["The trials that did not complete:", ""]
        lines += table(["trial", "reason"], [[number, reason.replace("`", "'")[:160]]
                                              for number, reason in summary["failures"].items()])
    lines += ["Search space", "------------", ""] + table(["variable", "values"], space_rows())
    word = "best" if summary["feasible"] else "closest (no trial met every target)"
    lines += ["Chosen trial", "------------", "", f"The {word} trial is number {chosen['number']}, at "
              f"{chosen['value']:.2f} uA worst-corner current.", ""]
    lines += table(["variable", "value"], [[f"``{name}``", str(value)] for name, value in chosen["params"].items()])
    rows = []
    for target in TARGETS:
        item = chosen["results"].get(target.name)
        if item is None:
            continue
        rows.append([target.name, f"{item['worst']:.4g} {target.unit}".strip(), item["corner"],
                     f"{'at most' if target.kind == 'max' else 'at least'} {target.value:g} {target.unit}".strip(),
                     "met" if item["constraint"] <= 0 else "missed"])
    lines += table(["target", "worst", "corner", "study target", "result"], rows)
    for name, label in (("offset", "3-sigma offset estimate (mV)"),
                        ("p1_margin", "least four-slice p1 margin (deg)")):
        lines += [f"Pareto front of current against the {label.split(' (')[0]}, over the trials that meet "
                  "every other target:", ""]
        rows = [[str(point["number"]), f"{point['idd_ua']:.2f}",
                 f"{point['second'] if name == 'offset' else -point['second']:.2f}"]
                for point in summary["fronts"][name]]
        lines += table(["trial", "worst current (uA)", label], rows)
    lines += ["The best trials with and without the stage-2 cascode:", ""]
    rows = []
    for flag, item in summary["cascode"].items():
        if item is None:
            rows.append([flag, "no trial", "", "", "", ""])
            continue
        rows.append([flag, str(item["number"]), f"{item['idd_ua']:.2f}", f"{item['gain_db']:.2f}",
                     f"{item['swing_gain_db']:.2f}", ", ".join(item["missed"]) or "none"])
    lines += table(["cascode", "trial", "current (uA)", "gain (dB)", "gain at 1 V (dB)", "missed targets"], rows)
    if summary.get("s4") is not None and chosen.get("nominal") is not None:
        lines += thesis_lines(summary["s4"], chosen)
    if confirmed is not None:
        lines += ["Confirmation", "------------", "",
                  f"The mid step of four slices settled within {confirmed['settle_ns']:.0f} ns at "
                  f"{confirmed['settle_corner']} (step {confirmed['step_v'][0]:.3f} V to {confirmed['step_v'][1]:.3f} V). "
                  f"The sixteen-slice p1 margin is {confirmed['p1_pm16_deg']:.1f} deg at "
                  f"{confirmed['p1_pm16_corner']}, printed and not a constraint.", ""]
        flipped = confirmed["flipped"]
        if "failure" in flipped:
            lines += [f"With the cascode flipped the slice did not simulate: {flipped['failure']}", ""]
        else:
            rows = [[name, f"{item['worst']:.4g}", item["corner"], "met" if item["met"] else "missed"]
                    for name, item in flipped.items()]
            lines += [f"The chosen trial with the cascode {'on' if confirmed['cascode'] else 'off'}:", ""]
            lines += table(["target", "worst", "corner", "result"], rows)
    path.write_text("\n".join(lines).rstrip() + "\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Size the amplifier slice with Optuna over the locked corners.")
    parser.add_argument("--trials", type=int, default=TRIALS, help="trials the study holds when it ends")
    parser.add_argument("--corners", default="", help="comma-separated corners, all locked corners by default")
    parser.add_argument("--jobs", "-j", type=int, default=1)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--keep", action="store_true", help="keep every trial's run folders")
    parser.add_argument("--plot", action="store_true", help="write pareto.png (needs matplotlib)")
    parser.add_argument("--smoke", action="store_true", help="fail unless every trial completed")
    parser.add_argument("--doc", type=Path, help="write the generated part of the sizing report here")
    parser.add_argument("--confirm", action="store_true",
                        help="run the settling, sixteen-slice and flipped-cascode runs of the chosen trial")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.jobs < 1:
        parser.error("--trials and --jobs must be at least 1")
    try:
        corners = runner.pick([name for name in args.corners.split(",") if name])
        study = Study(args.out, corners, args.jobs, args.seed, args.keep)
        study.run(args.trials)
    except runner.RunError as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    summary = report(study.study, args.out, corners, args.seed, time.monotonic() - study.started)
    if args.plot:
        print(f"size: wrote {plot(summary, complete(study.study), args.out)}")
    print(f"size: {summary['trials']} trials ({summary['states']}), report in {args.out / 'report.json'}")
    chosen = summary["chosen"]
    if chosen is None:
        print("size: no trial completed", file=sys.stderr)
        return 1
    print(f"size: {'best' if summary['feasible'] else 'closest (none feasible)'} trial {chosen['number']} at "
          f"{chosen['value']:.2f} uA")
    for name, item in chosen["results"].items():
        print(f"  {name}: {item['worst']:.4g} at {item['corner']} ({item['kind']} {item['target']:g})")
    if args.confirm:
        params = slice_of({**chosen["params"]})
        try:
            checked = confirm(params, corners, args.out / "confirm", args.jobs, study.matching)
        except runner.RunError as error:
            print(f"size: confirmation failed: {error}", file=sys.stderr)
            return 1
        checked["number"] = chosen["number"]
        (args.out / "confirm.json").write_text(json.dumps(checked, indent=1) + "\n")
        print(f"size: settling {checked['settle_ns']:.1f} ns at {checked['settle_corner']}, sixteen-slice p1 "
              f"margin {checked['p1_pm16_deg']:.1f} deg at {checked['p1_pm16_corner']}")
    if args.doc:
        found = args.out / "confirm.json"
        confirmed = json.loads(found.read_text()) if found.is_file() else None
        if confirmed is not None and confirmed.get("number") != chosen["number"]:
            confirmed = None
        write_doc(summary, confirmed, args.doc, " ".join(["python -m aster_tiles.sizing.study", *sys.argv[1:]]))
        print(f"size: wrote {args.doc}")
    if args.smoke and summary["states"].get("complete", 0) != summary["trials"]:
        print(f"size: smoke run with trials that did not complete: {summary['failures']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
