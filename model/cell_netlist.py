"""The bitcell's devices by role, read from its SPICE netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

CELL = "dubhe_bitcell"
PORTS = ("BL", "BLB", "WL", "VDD", "VSSA", "VSS")
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int
    copies: int

    @property
    def area_um2(self):
        return self.width * self.length * self.copies * 1e12

    def terminals(self):
        return {self.drain, self.source}


@dataclass(frozen=True)
class Side:
    """One storage node with the devices that drive it."""
    node: str
    bitline: str
    pull_up: tuple
    pull_down: tuple
    access: tuple


@dataclass(frozen=True)
class Bitcell:
    ports: tuple
    sides: dict

    def devices(self):
        return [device for side in self.sides.values() for role in (side.pull_up, side.pull_down, side.access) for device in role]

    def other(self, node):
        (name,) = [key for key in self.sides if key != node]
        return name


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def subcircuit(text, name=CELL):
    """The joined lines of one subcircuit, and its ports."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line + " ", re.I)]
    if len(start) != 1:
        raise NetlistError(f"{len(start)} definitions of subcircuit {name}")
    body = []
    for line in lines[start[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        body.append(line)
    else:
        raise NetlistError(f"subcircuit {name} has no .ends")
    words = lines[start[0]].split()[2:]
    ports = tuple(word for word in words if "=" not in word)
    return ports, body


def read(text, name=CELL):
    ports, body = subcircuit(text, name)
    if tuple(port.upper() for port in ports) != PORTS:
        raise NetlistError(f"{name} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    devices = []
    for line in body:
        words = line.split()
        if line.startswith("."):
            raise NetlistError(f"unexpected card in {name}: {line}")
        model = next((word for word in words[1:] if word.lower() in MODELS), None)
        if not words[0].lower().startswith("x") or model is None or words.index(model) != 5:
            raise NetlistError(f"{name} holds a device that is not an sg13_lv transistor: {line}")
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{words[0]} has no w or l")
        devices.append(Device(words[0].lower(), MODELS[model.lower()], words[1].upper(), words[2].upper(), words[3].upper(),
                              number(values["w"]), number(values["l"]), int(number(values.get("ng", "1"))),
                              int(number(values.get("m", "1")))))
    return classify(tuple(port.upper() for port in ports), devices)


def classify(ports, devices):
    """Sort devices into pull-up, pull-down and access for each storage node."""
    gates = {device.gate for device in devices if device.gate not in ports}
    if gates != {"Q", "QB"}:
        raise NetlistError(f"expected storage nodes q and qb driving gates, found {' '.join(sorted(gates)) or 'none'}")
    sides = {}
    for node in sorted(gates):
        other = (gates - {node}).pop()
        pull_up = [d for d in devices if d.kind == "p" and d.gate == other and d.terminals() == {node, "VDD"}]
        pull_down = [d for d in devices if d.kind == "n" and d.gate == other and d.terminals() == {node, "VSSA"}]
        access = [d for d in devices if d.kind == "n" and d.gate == "WL" and node in d.terminals()
                  and d.terminals() - {node} <= {"BL", "BLB"}]
        if not (pull_up and pull_down and access):
            raise NetlistError(f"node {node} lacks a pull-up, pull-down or access device")
        bitline = (access[0].terminals() - {node}).pop()
        sides[node] = Side(node, bitline, tuple(pull_up), tuple(pull_down), tuple(access))
    used = {device.name for side in sides.values() for role in (side.pull_up, side.pull_down, side.access) for device in role}
    if stray := [device.name for device in devices if device.name not in used]:
        raise NetlistError(f"devices with no role in a 6T cell: {' '.join(stray)}")
    if {side.bitline for side in sides.values()} != {"BL", "BLB"}:
        raise NetlistError("the two access devices do not reach BL and BLB")
    return Bitcell(ports, sides)


def load(path, name=CELL):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist at {path}")
    return read(path.read_text(errors="replace"), name)


def mismatch_coefficients(text):
    """Threshold mismatch A_VT in V um for n and p, from the kit's lv mismatch parameters."""
    found = {}
    for kind in ("n", "p"):
        match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}mos_delvto_mm\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise NetlistError(f"no sg13g2_lv_{kind}mos_delvto_mm in the mismatch parameters")
        found[kind] = number(match[1])
    return found


def kit_mismatch(pdk_root):
    path = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    if not path.is_file():
        raise FileNotFoundError(f"no kit mismatch parameters at {path}")
    return mismatch_coefficients(path.read_text())


def threshold_sigma(devices, coefficient):
    """One role's threshold sigma, A_VT over the root of its total gate area; parallel devices average their draws."""
    area = sum(device.area_um2 for device in devices)
    return coefficient / area ** 0.5


def check_symmetric(bitcell):
    """The model takes one size per role, so both halves must match."""
    def sizes(side):
        return [sorted((d.width, d.length, d.fingers, d.copies) for d in role) for role in (side.pull_up, side.pull_down, side.access)]

    if sizes(bitcell.sides["Q"]) != sizes(bitcell.sides["QB"]):
        raise NetlistError("the two halves of the cell differ in size")
