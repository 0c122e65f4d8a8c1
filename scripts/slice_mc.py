"""Slice Monte Carlo spread"""

from __future__ import annotations

import argparse
import math
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/slice.toml"
GAIN_DECK = "benches/slice_gain_mc.sp"
CORNER = "tt_1v80_27c"
REPORT = ROOT / "doc" / "slice_mc.md"
FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")
ERROR = re.compile(r"^[ \t]*(error|fatal)\b|timestep too small", re.I | re.M)
SAMPLE = re.compile(rf"^{CORNER}_sample_(\d+)$")

# Figure of each bench, with its unit and meaning
FIGURES = {"offset": ("vos_mv", "mV", "input-referred offset"),
           "gain_mc": ("gain_db", "dB", "gain at 1 Hz at a balanced output"),
           "op": ("idd_ua", "uA", "vdda current")}

# A sample whose differential output sits further from zero has its servo at the clamp
BALANCE = "vod_mv"
BALANCE_MV = 1.0


class RunError(RuntimeError):
    """A run or a sample log that can't be read as a whole."""


class Spread(NamedTuple):
    count: int
    mean: float
    sigma: float
    least: float
    least_sample: int
    greatest: float
    greatest_sample: int

    @property
    def low(self) -> float:
        return self.mean - 3 * self.sigma

    @property
    def high(self) -> float:
        return self.mean + 3 * self.sigma


def figure_of(text: str, name: str, where: str) -> float:
    """The one `name = number` line of a log; an error line, a repeat or a garbled number is refused."""
    error = ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise RunError(f"{where}: ngspice reported an error: {line}")
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            found.append(match.group(2).strip())
    if not found:
        raise RunError(f"{where}: no figure {name}")
    if len(found) > 1:
        raise RunError(f"{where}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{where}: {name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {name} = {value}")
    return value


def sample_logs(out: Path, bench: str, samples: int) -> list[Path]:
    """The run log of each sample 1 to `samples` of a bench, in sample order."""
    folder = out / bench / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{bench}: no runs under {folder}")
    numbers = {}
    for path in folder.glob(f"{CORNER}_sample_*"):
        match = SAMPLE.match(path.name)
        if not match:
            raise RunError(f"{bench}: {path} is not a sample folder")
        numbers[int(match.group(1))] = path / "run.log"
    logs = [numbers[number] for number in sorted(numbers) if numbers[number].is_file()]

    # Name the first absent sample, so a short run and a lost log read the same way
    absent = [number for number in range(1, samples + 1) if number not in numbers or not numbers[number].is_file()]
    if absent:
        raise RunError(f"{bench}: {len(logs)} of {samples} sample logs under {folder}; sample {absent[0]} has none")
    extra = sorted(number for number in numbers if number > samples)
    if extra:
        raise RunError(f"{bench}: samples beyond {samples} under {folder}, from sample {extra[0]}")
    return logs


def read_samples(out: Path, bench: str, samples: int, name: str = "") -> list[float]:
    """The bench's figure, or the figure `name`, in every sample, sample 1 first."""
    name = name or FIGURES[bench][0]
    return [figure_of(log.read_text(errors="replace"), name, str(log)) for log in sample_logs(out, bench, samples)]


def spread(values: list[float]) -> Spread:
    if len(values) < 2:
        raise RunError(f"{len(values)} samples give no sigma")
    least = min(range(len(values)), key=values.__getitem__)
    greatest = max(range(len(values)), key=values.__getitem__)
    return Spread(len(values), statistics.mean(values), statistics.stdev(values), values[least], least + 1,
                  values[greatest], greatest + 1)


def regenerative(gains: list[float]) -> list[int]:
    """Sample numbers whose gain reads negative, which the bench prints for a wrong-sign gain."""
    return [number for number, gain in enumerate(gains, start=1) if gain < 0]


def check_balance(outputs: list[float]) -> None:
    """Refuse the run when any sample's differential output sits more than BALANCE_MV from zero."""
    beyond = [(number, output) for number, output in enumerate(outputs, start=1) if abs(output) > BALANCE_MV]
    if not beyond:
        return
    named = ", ".join(f"sample {number} ({BALANCE} = {output:.4g})" for number, output in beyond)
    raise RunError(f"gain_mc: {len(beyond)} of {len(outputs)} samples off balance, |{BALANCE}| above "
                   f"{BALANCE_MV:g} mV, so the servo sits at its clamp and the gain is not read at balance: {named}")


def write_config(out: Path) -> Path:
    """The slice's configuration with the gain bench added; signoff reads its paths from the project's root."""
    path = out / "slice_mc.toml"
    path.write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname = "gain_mc"\ndeck = "{GAIN_DECK}"\n')
    return path


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    if head.returncode != 0 or dirty.returncode != 0:
        raise RunError("git rev-parse or git status failed")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def simulate(config: Path, out: Path, bench: str, samples: int, jobs: int) -> None:
    """Run the bench's mismatch samples through signoff sim into out/BENCH."""
    command = ["signoff", "sim", str(config), bench, "--corner", CORNER, "--schematic", "--samples", str(samples),
               "--out", str(out / bench), "-j", str(jobs)]
    print("running:", " ".join(command), flush=True)
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print("  " + line.rstrip(), flush=True)
        lines.append(line)
    code = process.wait()
    text = "".join(lines)

    voided = [line.strip() for line in lines if "runs failed" in line or "ngspice:" in line]
    if voided:
        raise RunError(f"{bench}: signoff sim voided runs: " + " ".join(voided))

    # Accept a whole run whose row missed, since a wide spread is what this report is for
    finished = code == 1 and "Not a sign-off." in text
    if code != 0 and not finished:
        raise RunError(f"{bench}: signoff sim exited with {code}")
    print(f"{bench}: {samples} samples ran in {time.monotonic() - start:.0f} s", flush=True)


def report(spreads: dict[str, Spread], latched: list[int], outputs: list[float], samples: int,
           revision: str) -> str:
    worst = max(range(len(outputs)), key=lambda index: abs(outputs[index]))
    lines = ["# Slice Monte Carlo spread", "",
             "This page is written by `scripts/slice_mc.py` from the run it describes. Run `make mc N=300` to "
             "repeat that run, or `scripts/slice_mc.py --reuse --samples N` to rewrite the page from its logs "
             "under `build/mc`.", "",
             f"You find here the spread of one slice over {samples} mismatch samples at tt, 1.8 V and 27 C, "
             "simulated on the schematic by `signoff sim` with the offset and op benches of "
             f"`signoff/slice.toml` and the gain bench `{GAIN_DECK}`. The run was made on commit {revision}.", "",
             "The gain bench servos each sample's DC input through a 1 Gohm and 1 F filter, so its output sits at "
             "balance at DC while the 1 Hz gain stays open loop. `gain_mc.gain_db` is therefore the gain at a "
             f"balanced output. A sample whose differential output sits more than {BALANCE_MV:g} mV from zero has "
             "its servo at the clamp, and the script refuses the run. In this run the largest "
             f"|`gain_mc.{BALANCE}`| is {abs(outputs[worst]):.3g} mV, at sample {worst + 1}. "
             "The offset bench servos its output to zero.", "",
             "This report is not a sign-off. The signed-off offset row, `offset_3sigma_mv`, is 3 sigma about the "
             "mean of 40 samples in `signoff run signoff/slice.toml`.", "",
             "## Spread", "",
             "| figure | meaning | unit | samples | mean | sigma | 3 sigma about the mean | least | sample | "
             "greatest | sample |",
             "|---" * 11 + "|"]
    for bench, (name, unit, meaning) in FIGURES.items():
        found = spreads[bench]
        lines.append(f"| `{bench}.{name}` | {meaning} | {unit} | {found.count} | {found.mean:.4g} | {found.sigma:.4g} | "
                     f"{found.low:.4g} to {found.high:.4g} | {found.least:.4g} | {found.least_sample} | "
                     f"{found.greatest:.4g} | {found.greatest_sample} |")
    lines += ["", "## Regenerative samples", "",
              "The gain bench prints a gain of the wrong sign negated, as the ac bench does, because stage 1 "
              "then regenerates. "
              "Such a sample stays in the table above with its negative gain."]
    if len(latched) == 1:
        lines += ["", f"Sample {latched[0]} of {samples} regenerates."]
    elif latched:
        numbers = ", ".join(str(number) for number in latched[:-1]) + f" and {latched[-1]}"
        lines += ["", f"Samples {numbers} regenerate, {len(latched)} of {samples}."]
    else:
        lines += ["", f"None of the {samples} samples regenerates."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the slice's Monte Carlo spread at tt; not a sign-off.")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mc")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--reuse", action="store_true", help="rewrite the report from the logs of an earlier run")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples takes 2 or more")
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    out = args.out.resolve()

    # Stamp the commit only once every bench has run, so --reuse refuses the logs of a broken run
    stamp = out / "commit"
    if not args.reuse:
        revision = commit()
        out.mkdir(parents=True, exist_ok=True)
        stamp.unlink(missing_ok=True)
        config = write_config(out)
        for bench in ("gain_mc", "offset", "op"):
            simulate(config, out, bench, args.samples, args.jobs)
        stamp.write_text(revision + "\n")
    if not stamp.is_file():
        raise RunError(f"{stamp} is missing, so no finished run stands under {out}")
    revision = stamp.read_text().strip()
    if not revision:
        raise RunError(f"{stamp} is empty")

    # Read every sample log of each bench
    spreads = {}
    gains = []
    for bench, (name, unit, _) in FIGURES.items():
        values = read_samples(out, bench, args.samples)
        spreads[bench] = spread(values)
        if bench == "gain_mc":
            gains = values
        found = spreads[bench]
        print(f"{bench}.{name}: {found.count} samples, mean {found.mean:.4g} {unit}, sigma {found.sigma:.4g} {unit}",
              flush=True)

    # Check that every gain was read at balance
    outputs = read_samples(out, "gain_mc", args.samples, BALANCE)
    print(f"gain_mc.{BALANCE}: largest {max(abs(output) for output in outputs):.3g} mV over {len(outputs)} samples",
          flush=True)
    check_balance(outputs)
    latched = regenerative(gains)
    print(f"{len(latched)} regenerative samples", flush=True)

    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(spreads, latched, outputs, args.samples, revision))
    print(f"slice_mc: wrote {args.report}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"slice_mc: {error}", file=sys.stderr)
        sys.exit(1)
