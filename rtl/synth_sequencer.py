#!/usr/bin/env python3
"""Take dubhe_sequencer through the stock OpenROAD flow and write its final netlist as a SPICE subcircuit."""

import argparse
import json
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

TOP = "dubhe_sequencer"
PORTS = ["CLK", "RST_N", "PD", "HDR_B", "FTR", "ISO", "READY"]
SUPPLIES = {"VDD": "VDDC", "VSS": "VSS"}
FLOW = ROOT / "flow" / "sequencer_flow.sh"
# no logic: fill cells have only supply pins, and an antenna diode only loads its net
DROPPED = ("sg13g2_fill_", "sg13g2_antennanp")


class MappingError(Exception):
    pass


def read_subckts(path):
    """Port order of every .subckt line, with + continuations."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            if len(words) < 3:
                raise MappingError(f"{path}: short .subckt line: {line!r}")
            cells[words[1]] = words[2:]
        i += 1
    if not cells:
        raise MappingError(f"{path}: no .subckt lines")
    return cells


def run_flow(rtl, work):
    """The final Verilog netlist of the stock flow, run in work."""
    env = dict(os.environ, SEQUENCER_RTL=str(Path(rtl).resolve()))
    done = subprocess.run(["sh", str(FLOW), "--netlist", str(work)], env=env, capture_output=True, text=True)
    if done.returncode != 0:
        raise MappingError(f"the flow failed ({done.returncode}): {done.stderr.strip()[-2000:]}")
    return Path(done.stdout.strip().splitlines()[-1])


def read_netlist(netlist, liberty, json_out, log_out):
    """The gate-level netlist as Yosys JSON, with the cells' pin directions from Liberty."""
    script = "; ".join([
        f"read_liberty -lib {shlex.quote(str(liberty))}",
        f"read_verilog {shlex.quote(str(netlist))}",
        f"hierarchy -check -top {TOP}",
        "check -assert",
        f"stat -liberty {shlex.quote(str(liberty))}",
        f"write_json {shlex.quote(str(json_out))}",
    ])
    with open(log_out, "w") as log:
        done = subprocess.run(["yosys", "-p", script], stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MappingError(f"yosys failed ({done.returncode}), see {log_out}")


def bit_names(module):
    """One name per net bit: the port name, else the shortest readable net name, each unique."""
    names = {}
    taken = set()

    # SPICE names ignore case
    def claim(bit, name):
        unique, suffix = name, 1
        while unique.lower() in taken:
            unique, suffix = f"{name}_{suffix}", suffix + 1
        taken.add(unique.lower())
        names[bit] = unique

    for name, port in module["ports"].items():
        for k, bit in enumerate(port["bits"]):
            claim(bit, name if len(port["bits"]) == 1 else f"{name}_{k}")
    candidates = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), len(item[0])))
    for name, net in candidates:
        for k, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                base = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
                # a leading letter: the flow's net _0_ would otherwise become node 0, the ground
                if not base[:1].isalpha():
                    base = "n" + base
                claim(bit, base if len(net["bits"]) == 1 else f"{base}_{k}")
    return names


def map_netlist(netlist, subckts):
    module = netlist["modules"].get(TOP)
    if module is None:
        raise MappingError(f"no module {TOP} in the netlist")
    if sorted(module["ports"]) != sorted(PORTS):
        raise MappingError(f"ports {sorted(module['ports'])} are not {sorted(PORTS)}")

    port_bits = [module["ports"][p]["bits"][0] for p in PORTS]
    if len(set(port_bits)) != len(port_bits) or any(not isinstance(b, int) for b in port_bits):
        raise MappingError("two ports share a net or a port is tied to a constant")

    names = bit_names(module)
    used = set(names.values())
    instances = []
    cells = [(name, cell) for name, cell in sorted(module["cells"].items()) if not cell["type"].startswith(DROPPED)]
    for index, (cell_name, cell) in enumerate(cells):
        kind = cell["type"]
        if kind not in subckts:
            raise MappingError(f"cell {kind} ({cell_name}) has no .subckt in the kit SPICE")
        pins = subckts[kind]
        extra = set(cell["connections"]) - set(pins)
        if extra:
            raise MappingError(f"{kind} ({cell_name}): pins {sorted(extra)} are not on its .subckt line {pins}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            direction = cell.get("port_directions", {}).get(pin)
            if not bits:
                if direction == "input" or pin not in cell.get("port_directions", {}):
                    raise MappingError(f"{kind} ({cell_name}): pin {pin} is not connected")
                dangling = f"open_{index}_{pin}"
                used.add(dangling)
                nodes.append(dangling)
                continue
            if len(bits) != 1:
                raise MappingError(f"{kind} ({cell_name}): pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise MappingError(f"{kind} ({cell_name}): pin {pin} is tied to constant {bit!r} with no tie cell")
            nodes.append(names[bit])
        instances.append((f"x{index}", nodes, kind))
    if not instances:
        raise MappingError("the netlist has no cells")
    return instances


def write_spice(instances, out, command):
    lines = [
        f"* generated by `{command}`, do not edit",
        f"* from rtl/{TOP}.sv, the final netlist of the stock OpenROAD flow (flow/sequencer_flow.sh)",
        f".subckt {TOP} {' '.join(PORTS)} VDDC VSS",
    ]
    lines += [f"{name} {' '.join(nodes)} {kind}" for name, nodes, kind in instances]
    lines += [f".ends {TOP}", ""]
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=ROOT / "rtl" / f"{TOP}.sv")
    parser.add_argument("--netlist", help="a final netlist to map, in place of a run of the flow")
    parser.add_argument("--liberty", default=KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    parser.add_argument("--kit-spice", default=KIT / "spice" / "sg13g2_stdcell.spice")
    parser.add_argument("--work", default=ROOT / "build" / "sequencer")
    parser.add_argument("--out", default=ROOT / "rtl" / f"{TOP}.spice")
    args = parser.parse_args(argv)

    try:
        inputs = [("Liberty", args.liberty), ("kit SPICE", args.kit_spice)]
        inputs.append(("netlist", args.netlist) if args.netlist else ("RTL", args.rtl))
        for label, path in inputs:
            if not Path(path).is_file():
                raise MappingError(f"{label} not found: {path}")
        subckts = read_subckts(args.kit_spice)
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        netlist = args.netlist or run_flow(args.rtl, work / "flow")
        read_netlist(netlist, args.liberty, work / f"{TOP}.json", work / "yosys.log")
        instances = map_netlist(json.loads((work / f"{TOP}.json").read_text()), subckts)
    except (MappingError, json.JSONDecodeError, OSError) as error:
        print(f"synth_sequencer: {error}", file=sys.stderr)
        return 1

    write_spice(instances, args.out, "make -C rtl sequencer")
    counts = {}
    for _, _, kind in instances:
        counts[kind] = counts.get(kind, 0) + 1
    print(f"{args.out}: {len(instances)} cells, " + ", ".join(f"{n} {k}" for k, n in sorted(counts.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
