"""Tail current and saturation margins of one slice"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from aster_tiles import devices as netlist_devices
from aster_tiles.params import Slice

CIRCUIT = """\
.param vcm = 0.75
.param cload = 1.1p

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u
vinp inp 0 {vcm}
vinn inn 0 {vcm}

xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice
cl1 outp 0 {cload}
cl2 outn 0 {cload}
ecm vcmc 0 value={max(0, min(vdd, 0.9 + 1000 * ((v(outp) + v(outn)) / 2 - vcm)))}
"""

# Lines of an ngspice log that void the run, although ngspice still exits with 0
FAILURE = re.compile(r"error|no such vector|not available|aborted|no convergence|iteration limit|"
                     r"timestep too small|singular matrix", re.IGNORECASE)
VALUE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(RuntimeError):
    pass


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def probes(params: Slice, netlist: Path, branches: bool) -> dict:
    """The devices to read: every tail finger, one finger of each signal-path group, and of each branch."""
    devices = netlist_devices.read(netlist)
    groups = netlist_devices.slice_groups(params)

    # Find every group with the finger count of the Slice object, the tail's among them
    found = {name: group.find(devices) for name, group in groups.items()}
    print(f"slice_tail: {len(devices)} kit devices in {netlist}, {len(found['M0'])} tail fingers, "
          f"{len(groups)} groups found", flush=True)
    return {"tail": found["M0"],
            "saturation": {name: found[name][0] for name in netlist_devices.signal_path(params)},
            "branches": {name: fingers[0] for name, fingers in found.items()} if branches else {}}


def deck(header: str, netlist: str, probe: dict) -> tuple[str, dict[str, str]]:
    """The deck and the vectors that it prints, each with the quantity it holds."""
    reads: dict[str, str] = {}
    for index, device in enumerate(probe["tail"]):
        reads[f"tail{index}_id"] = f"@{device.path}[id]"
    for name, device in probe["saturation"].items():
        reads[f"sat_{name.lower()}_vds"] = f"@{device.path}[vds]"
        reads[f"sat_{name.lower()}_vdsat"] = f"@{device.path}[vdsat]"
    for name, device in probe["branches"].items():
        reads[f"branch_{name.lower()}_id"] = f"@{device.path}[id]"
    reads["vout_p"] = "v(outp)"
    reads["vout_n"] = "v(outn)"
    reads["vdd_current"] = "i(vdd)"

    lines = ["* Tail current and saturation margins of one slice", f".include {header}", f".include {netlist}", "",
             CIRCUIT, ".control", "set num_threads=1", "set numdgt=10", "",
             "* Start with gmin stepping, because the direct Newton step fails on the slice",
             "option noopiter", "op"]
    lines += [f"let {vector} = {quantity}" for vector, quantity in reads.items()]
    lines += [f"print {vector}" for vector in reads]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), reads


def run(directory: Path, text: str, reads: dict[str, str]) -> dict[str, float]:
    """Run ngspice once and return every vector that the deck prints."""
    path = directory / "slice_tail.sp"
    log = directory / "slice_tail.log"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise BenchError(f"ngspice failed in {log}: {failures[0].strip()}")

    values: dict[str, float] = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if not match or match.group(1) not in reads:
            continue
        if match.group(1) in values:
            raise BenchError(f"{log}: {match.group(1)} printed twice")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{log}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(values[match.group(1)]):
            raise BenchError(f"{log}: {match.group(1)} is {match.group(2)}")
    missing = [vector for vector in reads if vector not in values]
    if missing:
        raise BenchError(f"{log}: ngspice printed no {', '.join(missing[:3])}")
    return values


def figures(probe: dict, values: dict[str, float]) -> dict[str, float]:
    result = {"tail_ua": 1e6 * sum(abs(values[f"tail{index}_id"]) for index in range(len(probe["tail"])))}

    # Take the least |vds| - |vdsat| over the signal path
    margins = {name: 1e3 * (abs(values[f"sat_{name.lower()}_vds"]) - abs(values[f"sat_{name.lower()}_vdsat"]))
               for name in probe["saturation"]}
    worst = min(margins, key=margins.get)
    result["sat_mv"] = margins[worst]
    result["vocm_mv"] = 1e3 * (values["vout_p"] + values["vout_n"]) / 2
    print(f"slice_tail: least saturation margin on {worst} ({probe['saturation'][worst].instance})", flush=True)

    # Add one finger's drain current of every group and the vdda current
    for name in probe["branches"]:
        result[f"i_{name.lower()}_ua"] = 1e6 * abs(values[f"branch_{name.lower()}_id"])
    if probe["branches"]:
        result["idd_ua"] = -1e6 * values["vdd_current"]
    return result


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Tail current and saturation margins of the slice, on the "
                                                 "netlist that signoff hands over.")
    parser.add_argument("--branches", action="store_true",
                        help="also print one finger's drain current of every device group and the vdda current")
    args = parser.parse_args(argv)
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        directory = Path(environment("SIGNOFF_DIR"))
        probe = probes(Slice(), Path(netlist), args.branches)
        text, reads = deck(header, netlist, probe)
        values = run(directory, text, reads)
        result = figures(probe, values)
    except (BenchError, netlist_devices.NetlistError, OSError) as error:
        # Keep the message free of '=', which signoff would read as a figure
        print(f"slice_tail failed: {error}".replace("=", " "), file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
