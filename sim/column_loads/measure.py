"""Capacitance that one drawn column puts on each net that it shares with the other columns.

Usage: python3 sim/column_loads/measure.py [--netlist build/extracted/dubhe_column.spice]
       [--corners tt,ss,ff,sf,fs] [--out build/column_loads]

Wire capacitance is the sum of the extracted capacitors on the net (to ground and to every other net).
Device capacitance comes from ngspice: the extracted column without its capacitors, biased at an
operating point, with a 1 V AC source on the net alone at 1 MHz, C = -Im(I) / (2 pi f). The total is
the same measurement with the capacitors kept. Each control net is measured at both of its levels,
every other net idle (ISO and ISO_B opposite), and the larger is kept; VDDP is measured at VDD and
VSSA at 0. Every corner is run, and the column_rw bench's loads are typed from the printed table:
the largest total.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import cell_netlist  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/osdi")

# the column's locked corners: process, supply (V), temperature (C)
LIMITS = ROOT / "signoff" / "dubhe_column.limits.toml"
CORNERS = {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in tomllib.loads(LIMITS.read_text())["corner"]}
WORDS = 16
CONTROLS = [f"WL[{r}]" for r in range(WORDS)] + ["PCH_B", "SAE", "WEN", "CLK", "ISO", "ISO_B"]
SUPPLIES = {"VDDP": 1, "VSSA": 0}
NETS = CONTROLS + list(SUPPLIES)
# an idle column between accesses: precharge on, wordlines, sense and write off, isolation open
IDLE = {net: 0 for net in CONTROLS} | {"ISO_B": 1, "D": 0, "VDD": 1} | SUPPLIES
# nets that are always opposite: measuring one sets the other to the other level
COMPLEMENT = {"ISO": "ISO_B", "ISO_B": "ISO"}
FREQUENCY = 1e6
PIN_INDUCTANCE = 1e6
PIN_CURRENT = 1e-6

# kit MIM capacitor at the typical corner: 1.5 fF/um2 of plate and 0.04 fF/um of edge (cmim_core)
MIM_AREA = 1.5e-15
MIM_EDGE = 0.04e-15
MIM_GRID = 0.01

def wire_capacitance(text, nets=NETS):
    """Farads on each net: every capacitor of the extracted column that touches it."""
    ports, body = cell_netlist.subcircuit(text, "dubhe_column")
    missing = [net for net in nets if net not in ports]
    if missing:
        raise ValueError(f"not ports of the column: {missing}")
    total = {net: 0.0 for net in nets}
    for line in body:
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor without a value: {line!r}")
        value = cell_netlist.number(words[3])
        if value < 0:
            raise ValueError(f"negative capacitor: {line!r}")
        for net in set(words[1:3]):
            if net in total and words[1] != words[2]:
                total[net] += value
    empty = [net for net, value in total.items() if value == 0]
    if empty:
        raise ValueError(f"no extracted capacitance on {empty}")
    return total


def node(net):
    return "n_" + re.sub(r"\W", "", net).lower()


def source(net):
    return "v" + node(net)[2:]


def deck(text, corner, net, level, keep_wires=False):
    """The column at an operating point with a 1 V AC source on `net`, whose DC level is `level` (0 or 1)."""
    process, vdd, temp = CORNERS[corner]
    ports, body = cell_netlist.subcircuit(text, "dubhe_column")
    if not keep_wires:
        body = [line for line in body if line[0] not in "cC"]
    levels = IDLE | {net: level}
    if net in COMPLEMENT:
        levels[COMPLEMENT[net]] = 1 - level
    lines = [f"column load of {net} at {level} ({corner})",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".temp {temp}", f".param vdd={vdd}", ".option method=gear reltol=1e-4",
             ".subckt dubhe_column " + " ".join(ports)] + body + [".ends dubhe_column"]
    wiring = []
    for port in ports:
        if port in levels:
            ac = " ac 1" if port == net else ""
            lines.append(f"{source(port)} {node(port)} 0 dc {{{levels[port]}*vdd}}{ac}")
            wiring.append(node(port))
        elif port == "VSS":
            wiring.append("0")
        else:
            wiring.append(node(port))
    lines.append("xdut " + " ".join(wiring) + " dubhe_column")
    # Every cell holds 1, the sense latch its cleared state and the write latch 0. A latch left to
    # the operating point can settle at its balance point, nodesets or not, so one node of each is
    # pinned through 1 MH: a short at DC, and at 1 MHz an admittance worth -2.5e-20 F.
    lines += ["vpin_high pin_high 0 dc {vdd}", "vpin_low pin_low 0 dc 0"]
    pins = [(f"xcell{row}_q", "high") for row in range(WORDS)]
    pins += [("xsense_qn", "high"), ("xsense_outl", "high"), ("xwrite_xlatch_qint", "low")]
    for name, side in pins:
        lines.append(f"lpin_{name} xdut.{name} pin_{side} {PIN_INDUCTANCE:g}")
    # the other side of each latch must sit at its rail and the pins must carry no current
    others = [f"xdut.xcell{row}_qb" for row in range(WORDS)] + ["xdut.xsense_qs", "xdut.xsense_outr", "xdut.xwrite_dlb"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let vnode{k} = v({name}) / {vdd}" for k, name in enumerate(others)]
    lines += ["let pin_current = " + " + ".join(f"abs(i(lpin_{name}))" for name, _ in pins)]
    lines += ["print " + " ".join(f"vnode{k}" for k in range(len(others))) + " pin_current",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let cin = -imag(i({source(net)})) / (2 * pi * {FREQUENCY:g})",
              "print cin", ".endc", ".end"]
    return "\n".join(lines) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_log(log):
    """The measured capacitance in farads; fails on a missing or garbled figure or a latch at mid-rail."""
    found = dict(re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log))
    if "cin" not in found:
        raise ValueError("no cin in the log")
    value = float(found["cin"])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"capacitance {value} is not a positive number")
    middle = [name for name, level in found.items() if name.startswith("vnode") and 0.2 < float(level) < 0.8]
    if middle:
        raise ValueError(f"latch nodes near mid-rail at the operating point: {middle}")
    if "pin_current" not in found:
        raise ValueError("no pin_current in the log")
    if abs(float(found["pin_current"])) > PIN_CURRENT:
        raise ValueError(f"the pins hold the latches with {found['pin_current']} A")
    return value


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:|Fatal)|no such vector", line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp: {bad[:3] or done.returncode}")
    try:
        return read_log(log)
    except ValueError as error:
        raise RuntimeError(f"{folder / name}.log: {error}") from error


def device_capacitance(text, corner, folder, keep_wires=False):
    """Farads on each net at `corner`: the larger of its two levels for a control net."""
    found = {}
    for net in NETS:
        levels = [SUPPLIES[net]] if net in SUPPLIES else [0, 1]
        tag = "total" if keep_wires else "devices"
        found[net] = max(simulate(deck(text, corner, net, level, keep_wires), folder,
                                  f"{tag}_{corner}_{node(net)[2:]}_{level}") for level in levels)
    return found


def mim_side(farads):
    """Side in um of a square kit MIM capacitor of `farads` at the typical corner, on a 10 nm grid."""
    if not farads > 0:
        raise ValueError(f"no MIM capacitor for {farads} F")
    area, edge = MIM_AREA / 1e-15, MIM_EDGE / 1e-15
    femto = farads / 1e-15
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * femto)) / (2 * area)
    return round(side / MIM_GRID) * MIM_GRID


def mim_capacitance(width, length):
    """Farads of a kit MIM capacitor of `width` by `length` um at the typical corner."""
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/dubhe_column.spice"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build/column_loads"))
    args = parser.parse_args(argv)
    text = Path(args.netlist).read_text()
    corners = args.corners.split(",")
    wires = wire_capacitance(text)
    devices = {corner: device_capacitance(text, corner, args.out) for corner in corners}
    totals = {corner: device_capacitance(text, corner, args.out, keep_wires=True) for corner in corners}
    print("net wire_fF " + " ".join(f"devices_{corner}_fF" for corner in corners) + " "
          + " ".join(f"total_{corner}_fF" for corner in corners))
    for net in NETS:
        print(f"{net} {wires[net] * 1e15:.3f} " + " ".join(f"{devices[c][net] * 1e15:.3f}" for c in corners) + " "
              + " ".join(f"{totals[c][net] * 1e15:.3f}" for c in corners))
    # the load is the largest total: nodes that follow the net through a transistor that is on
    # bring their own capacitance, so on VDDP and VSSA the total exceeds wire plus devices
    print("# per column in fF: wire, devices (largest), total (largest) and its corner")
    for net in NETS:
        device = max(devices[c][net] for c in corners)
        corner = max(corners, key=lambda c: totals[c][net])
        print(f'    "{net}": ({wires[net] * 1e15:.3f}, {device * 1e15:.3f}, {totals[corner][net] * 1e15:.3f}),'
              f'  # {corner}')
    return 0


if __name__ == "__main__":
    sys.exit(main())
