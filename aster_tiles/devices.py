"""Kit devices of a SPICE netlist"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from aster_tiles.cells.array import KIT_PREFIX
from aster_tiles.cells.slice import SIDES
from aster_tiles.params import Slice

# Elements that the reader passes over: parasitics, sources, controlled sources and diodes
PASSIVE = set("bcdefghiklrv")
# Cards that declare nothing this reader needs
OTHER_CARDS = {".param", ".include", ".inc", ".lib", ".endl", ".option", ".options", ".model", ".global", ".temp",
               ".end", ".save", ".ic", ".nodeset", ".func", ".csparam"}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
TOKEN = re.compile(r"(?:[^\s{}]+|\{[^{}]*\})+")
FET = re.compile(rf"^{KIT_PREFIX}[np]fet_")


class NetlistError(ValueError):
    """A netlist that cannot be read, or a device that is not in it."""


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple[str, ...]
    model: str
    params: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    instances: list[Instance]
    where: str


@dataclass(frozen=True)
class Device:
    """One kit device with its nets in the top subcircuit's own names."""

    instance: str
    model: str
    nets: tuple[str, ...]
    w: float | None
    l: float | None
    where: str

    @property
    def is_fet(self) -> bool:
        return bool(FET.match(self.model))

    @property
    def path(self) -> str:
        """The ngspice name of the transistor inside the kit's subcircuit, for @path[param]."""
        if not self.is_fet:
            raise NetlistError(f"{self.where}: {self.instance} is a {self.model}, not a transistor")
        return f"m.{self.instance}.m{self.model}"

    def terminal(self, index: int) -> str:
        if not self.is_fet:
            raise NetlistError(f"{self.where}: {self.instance} is a {self.model}, not a transistor")
        return self.nets[index]

    @property
    def d(self) -> str:
        return self.terminal(0)

    @property
    def g(self) -> str:
        return self.terminal(1)

    @property
    def s(self) -> str:
        return self.terminal(2)

    @property
    def b(self) -> str:
        return self.terminal(3)


def spice_number(text: str, where: str) -> float:
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text: str, source: str) -> list[tuple[str, str]]:
    """Lines with their continuations joined and comments dropped, each with its place in the file."""
    lines: list[tuple[str, str]] = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue

        # Skip control blocks, which hold no devices
        if line.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not line.startswith(".endc")
            continue

        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            where, previous = lines[-1]
            lines[-1] = (where, f"{previous} {line[1:].strip()}")
        else:
            lines.append((f"{source}:{number}", line))
    return lines


def tokens(line: str, where: str) -> list[str]:
    line = re.sub(r"\s*=\s*", "=", line)
    if line.count("{") != line.count("}"):
        raise NetlistError(f"{where}: unbalanced braces: {line}")
    found = TOKEN.findall(line)
    if "".join(found) != re.sub(r"\s+", "", line):
        raise NetlistError(f"{where}: garbled line: {line}")
    return found


def split_params(words: list[str], where: str) -> tuple[list[str], dict]:
    """Positional words, then key=value pairs; a positional word after a pair is refused."""
    positional: list[str] = []
    params: dict = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not re.fullmatch(r"[a-z_]\w*", key) or not value or "=" in value:
                raise NetlistError(f"{where}: garbled parameter {word!r}")
            params[key] = value
        elif params:
            raise NetlistError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, params


def parse(text: str, source: str = "netlist") -> dict[str, Subcircuit]:
    """Every subcircuit of a netlist by its lower-case name."""
    subcircuits: dict[str, Subcircuit] = {}
    current: Subcircuit | None = None
    for where, line in logical_lines(text, source):
        words = tokens(line, where)
        head = words[0]

        # Read subcircuit definitions
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            ports, _ = split_params(words[1:], where)
            if not ports:
                raise NetlistError(f"{where}: .subckt without a name")
            if ports[0] in subcircuits:
                raise NetlistError(f"{where}: subcircuit {ports[0]} defined twice")
            current = Subcircuit(ports[0], tuple(ports[1:]), [], where)
            continue
        if head == ".ends":
            if current is None or (len(words) > 1 and words[1] != current.name):
                raise NetlistError(f"{where}: {line} closes no open subcircuit")
            subcircuits[current.name] = current
            current = None
            continue
        if head.startswith("."):
            if head not in OTHER_CARDS:
                raise NetlistError(f"{where}: unknown card {head}")
            continue

        # Read instances and refuse elements that this reader cannot follow
        if head[0] == "x":
            positional, params = split_params(words[1:], where)
            if len(positional) < 2:
                raise NetlistError(f"{where}: instance {head} needs nets and a subcircuit")
            if current is not None:
                current.instances.append(Instance(head, tuple(positional[:-1]), positional[-1], params, where))
        elif head[0] in PASSIVE:
            if len(words) < 3:
                raise NetlistError(f"{where}: element {head} has too few nodes")
        else:
            raise NetlistError(f"{where}: element {head} is neither a subcircuit nor a passive element; "
                               "kit devices are subcircuits")
    if current is not None:
        raise NetlistError(f"{current.where}: subcircuit {current.name} has no .ends")
    return subcircuits


def flatten(subcircuits: dict[str, Subcircuit], top: str, instance: str = "xdut") -> list[Device]:
    """The kit devices under the top subcircuit, instantiated as `instance`."""
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices: list[Device] = []

    def walk(cell: Subcircuit, path: str, scope: str, nets: dict[str, str], stack: tuple[str, ...]) -> None:
        for item in cell.instances:
            mapped = tuple(nets.get(net, f"{scope}.{net}" if scope else net) for net in item.nets)
            name = f"{path}.{item.name}"

            # Stop at kit devices
            if item.model.startswith(KIT_PREFIX):
                size = {key: spice_number(item.params[key], item.where) for key in ("w", "l") if key in item.params}
                device = Device(name, item.model, mapped, size.get("w"), size.get("l"), item.where)
                if device.is_fet:
                    if len(mapped) != 4:
                        raise NetlistError(f"{item.where}: {item.name} has {len(mapped)} nets, a transistor has 4")
                    if "w" not in size or "l" not in size:
                        raise NetlistError(f"{item.where}: {item.name} has no W or L")
                    for key in ("m", "mult", "nf"):
                        if key in item.params and spice_number(item.params[key], item.where) != 1:
                            raise NetlistError(f"{item.where}: {item.name} has {key}={item.params[key]}; "
                                               "every finger is one nf=1 instance")
                devices.append(device)
                continue

            # Descend into the project's own subcircuits
            child = subcircuits.get(item.model)
            if child is None:
                raise NetlistError(f"{item.where}: {item.name} instantiates {item.model}, which is not defined")
            if item.model in stack:
                raise NetlistError(f"{item.where}: {item.model} instantiates itself")
            if item.params:
                raise NetlistError(f"{item.where}: {item.name} passes parameters to the project subcircuit "
                                   f"{item.model}; repeat the instance instead")
            if len(item.nets) != len(child.ports):
                raise NetlistError(f"{item.where}: {item.name} has {len(item.nets)} nets, {item.model} has "
                                   f"{len(child.ports)} ports")
            inner_scope = f"{scope}.{item.name}" if scope else item.name
            walk(child, name, inner_scope, dict(zip(child.ports, mapped)), (*stack, item.model))

    cell = subcircuits[top]
    walk(cell, instance.lower(), "", {port: port for port in cell.ports}, (top,))
    return devices


def read(path: str | Path, top: str = "slice", instance: str = "xdut") -> list[Device]:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return flatten(parse(path.read_text(), str(path)), top, instance)


def find(devices: list[Device], gate: str, ends: tuple[str, str], body: str | None = None,
         model: str | None = None) -> list[Device]:
    """Transistors by gate, the unordered pair of source and drain, and optionally body and model."""
    if model is not None and not model.startswith(KIT_PREFIX):
        model = KIT_PREFIX + model
    pair = sorted(ends)
    found = [device for device in devices
             if device.is_fet and device.g == gate and sorted((device.d, device.s)) == pair
             and (body is None or device.b == body) and (model is None or device.model == model)]
    if not found:
        raise NetlistError(f"no transistor with gate {gate}, source and drain {pair[0]} and {pair[1]}"
                           + (f", body {body}" if body else "") + (f", model {model}" if model else ""))
    return found


@dataclass(frozen=True)
class Group:
    """A group of identical fingers, known by its nets."""

    name: str
    model: str
    w: float
    l: float
    fingers: int
    gate: str
    ends: tuple[str, str]
    body: str

    def find(self, devices: list[Device]) -> list[Device]:
        """The group's fingers; a wrong count or a wrong finger size is refused."""
        try:
            found = find(devices, self.gate, self.ends, self.body, self.model)
        except NetlistError as error:
            raise NetlistError(f"{self.name}: {error}") from None
        if len(found) != self.fingers:
            raise NetlistError(f"{self.name}: {len(found)} fingers where the slice has {self.fingers}")
        for device in found:
            if abs(device.w - self.w) > 1e-6 * self.w or abs(device.l - self.l) > 1e-6 * self.l:
                raise NetlistError(f"{self.name}: {device.instance} is W={device.w:g} L={device.l:g}, "
                                   f"the slice has W={self.w:g} L={self.l:g}")
        return found


def slice_groups(params: Slice | None = None) -> dict[str, Group]:
    """Every transistor group of the slice that carries a bias current, by its schematic name."""
    params = params or Slice()
    groups: dict[str, Group] = {}

    def add(name, fet, gate, ends, body, fingers=None):
        groups[name] = Group(name, KIT_PREFIX + fet.device, fet.w, fet.l,
                             fet.fingers if fingers is None else fingers, gate, ends, body)

    # Bias reference, tail and pair
    add("MREF", params.reference, "ibias", ("ibias", "vdda"), "vdda")
    add("M0", params.tail, "ibias", ("tail", "vdda"), "vdda")
    pair = params.pair
    for side, nets in SIDES.items():
        groups[f"M1{side}"] = Group(f"M1{side}", KIT_PREFIX + pair.device, pair.w, pair.l, params.pair_fingers,
                                    nets["gate"], (nets["fold"], "tail"), "tail")

    # Stage 1 and stage 2 of each side
    for side, nets in SIDES.items():
        lower = side.lower()
        add(f"M3{side}", params.source, "ibias", (f"p3{lower}", "vdda"), "vdda")
        add(f"M4{side}", params.pcascode, "vbp", (nets["stage1"], f"p3{lower}"), "vdda")
        add(f"M5{side}", params.ncascode, "vbn", (nets["stage1"], nets["fold"]), "vss")
        add(f"M6{side}", params.load, nets["stage1"], (nets["fold"], "vss"), "vss", params.m6_fingers)
        add(f"M7{side}", params.load, nets["other"], (nets["fold"], "vss"), "vss", params.m7_fingers)
        if params.cascode:
            add(f"M8{side}", params.load, nets["stage1"], (f"n8{lower}", "vss"), "vss", params.m8_fingers)
            add(f"M8C{side}", params.m8c, "vb8c", (nets["out"], f"n8{lower}"), "vss")
        else:
            add(f"M8{side}", params.load, nets["stage1"], (nets["out"], "vss"), "vss", params.m8_fingers)
        add(f"M9{side}", params.m9, "vcmc", (nets["out"], f"h9{lower}"), "vdda")
        add(f"MH9{side}", params.header, "enb", (f"h9{lower}", "vdda"), "vdda")
        add(f"MSN{side}", params.rc_switch_n, "en", (f"rc{lower}", nets["cc"]), "vss")
        add(f"MSP{side}", params.rc_switch_p, "enb", (f"rc{lower}", nets["cc"]), "vdda")

    # Cascode bias branches
    add("MBN", params.branch_source, "ibias", ("vbn", "vdda"), "vdda")
    add("MBNC", params.ncascode_bias, "vbn", ("vbn", "xbn"), "vss")
    add("MBNL", params.bias_long, "vbn", ("xbn", "vss"), "vss")
    add("MB8", params.branch_source, "ibias", ("vb8c", "vdda"), "vdda")
    add("MB8C", params.m8c_replica, "vb8c", ("vb8c", "x8"), "vss")
    add("MB8L", params.bias_long, "vb8c", ("x8", "vss"), "vss")
    add("MBS", params.branch_source, "ibias", ("vbs", "vdda"), "vdda")
    add("MBSD", params.sink, "vbs", ("vbs", "vss"), "vss")
    add("MBPL", params.pcascode_long, "vbp", ("xbp", "vdda"), "vdda")
    add("MBPC", params.pcascode_bias, "vbp", ("vbp", "xbp"), "vdda")
    add("MBPS", params.sink, "vbs", ("vbp", "vss"), "vss")
    return groups


def signal_path(params: Slice | None = None) -> list[str]:
    """Groups on the signal path of both sides, whose saturation the tail bench holds."""
    params = params or Slice()
    names = ["M0"]
    for stem in ("M1", "M3", "M4", "M5", "M6", "M7", "M8", "M8C", "M9"):
        if stem == "M8C" and not params.cascode:
            continue
        names += [f"{stem}L", f"{stem}R"]
    return names
