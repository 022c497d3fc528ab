#!/usr/bin/env python3
"""Types out benches/column_rw.sp: the drawn column, extracted, written and read on its own.

One extracted column is simulated. The other fifteen columns of the array are their capacitance on
each net that they share with it (wordlines, PCH_B, SAE, WEN, the write clock, ISO, ISO_B, VDDP and
VSSA), drawn as kit MIM capacitors to VSS. The controls come from PWL sources with 100 ps edges
through kit buffers, with the edges of the macro's own access cycle; VDDP and VSSA come through the
power switch. Run `make benches` after editing it.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cell_netlist  # noqa: E402
from stimulus import EDGE, LAUNCH, PERIOD, WORDS, format_pwl, ns  # noqa: E402

COLUMN = ROOT / "spice" / "dubhe_column.sp"
OTHER_COLUMNS = 15
START = 40e-9

# edges of an accepted cycle after CLK rises, as the macro's timing block makes them at tt
PRECHARGE_OFF = 0.4e-9
WORDLINE_ON = 0.9e-9
SENSE_ON = 1.7e-9
READ_WORDLINE_OFF = 2.2e-9
HIGH_PHASE_END = PERIOD / 2
CONTROL_OFF = HIGH_PHASE_END + 0.6e-9
SAMPLE = 15e-9

# Capacitance of one column on each shared net, in fF: wire (sum of the extracted capacitors on the
# net), devices (ngspice operating point of the extracted column without its capacitors, 1 V AC at
# 1 MHz on the net alone, the larger of its two levels, largest of the five corners) and total (the
# same with the capacitors kept, the largest corner; on VDDP and VSSA it also holds the inner nodes
# that follow the supply through a transistor that is on). The total is the load. Typed from
# sim/column_loads/measure.py on build/extracted/dubhe_column.spice, working tree of 2026-12-26.
COLUMN_LOADS = {
    "WL[0]": (2.057, 0.349, 2.445),
    "WL[1]": (2.133, 0.349, 2.520),
    "WL[2]": (2.133, 0.349, 2.521),
    "WL[3]": (2.132, 0.349, 2.520),
    "WL[4]": (2.133, 0.349, 2.521),
    "WL[5]": (2.132, 0.349, 2.520),
    "WL[6]": (2.132, 0.349, 2.521),
    "WL[7]": (2.132, 0.349, 2.520),
    "WL[8]": (2.132, 0.349, 2.521),
    "WL[9]": (2.132, 0.349, 2.520),
    "WL[10]": (2.132, 0.349, 2.521),
    "WL[11]": (2.132, 0.349, 2.520),
    "WL[12]": (2.132, 0.349, 2.521),
    "WL[13]": (2.132, 0.349, 2.520),
    "WL[14]": (2.132, 0.349, 2.521),
    "WL[15]": (2.049, 0.349, 2.437),
    "PCH_B": (1.213, 1.559, 2.772),
    "SAE": (4.196, 6.434, 10.696),
    "WEN": (1.311, 3.425, 4.931),
    "CLK": (1.411, 1.715, 3.126),
    "ISO": (5.265, 5.220, 10.486),
    "ISO_B": (1.454, 1.899, 3.352),
    "VDDP": (14.758, 56.761, 82.432),
    "VSSA": (22.409, 34.755, 68.683),
}

# kit MIM capacitor (cap_cmim) at the typical corner: 1.5 fF/um2 of plate and 0.04 fF/um of edge
MIM_AREA = 1.5
MIM_EDGE = 0.04
MIM_GRID = 0.01

# the bench's net on each port of the column
PORT_NETS = {"BL": "bl", "BLB": "blb", "PCH_B": "pch_b", "D": "dd", "WEN": "wen", "CLK": "wclk", "SAE": "sae",
             "ISO": "iso", "ISO_B": "iso_b", "Q": "q", "VDD": "vdd", "VDDP": "vddp", "VSSA": "vssa", "VSS": "0"}
PORT_NETS.update({f"WL[{r}]": f"wl{r}" for r in range(WORDS)})


def cycles():
    """Every cell of the column holds 1 at the start, so writing 0 flips it and writing 1 flips it back."""
    scramble = [(5 * k + 7) % WORDS for k in range(WORDS)]
    plan = [("idle", None, None)] * 2
    for value in (0, 1):
        plan += [("write", row, value) for row in range(WORDS)]
        plan += [("read", row, value) for row in scramble]
    plan += [("idle", None, None)]
    return plan


def waveforms(plan):
    levels = {name: [(0.0, 0)] for name in ["clk", "pch_b", "wen", "sae", "d"] + [f"wl{r}" for r in range(WORDS)]}

    def pulse(name, rise, fall, high=1):
        levels[name] += [(rise, high), (fall, 1 - high)]

    edges = []
    data = 0
    for k, (kind, row, value) in enumerate(plan):
        edge = START + k * PERIOD
        edges.append(edge)
        pulse("clk", edge, edge + HIGH_PHASE_END)
        if kind == "idle":
            continue
        # precharge is on (PCH_B low) except while an access holds the bitlines
        pulse("pch_b", edge + PRECHARGE_OFF, edge + CONTROL_OFF)
        if kind == "write":
            if value != data:
                levels["d"].append((edge - PERIOD + LAUNCH, value))
                data = value
            pulse(f"wl{row}", edge + WORDLINE_ON, edge + CONTROL_OFF)
            pulse("wen", edge + WORDLINE_ON, edge + CONTROL_OFF)
        else:
            pulse(f"wl{row}", edge + WORDLINE_ON, edge + READ_WORDLINE_OFF)
            pulse("sae", edge + SENSE_ON, edge + CONTROL_OFF)
    end = START + len(plan) * PERIOD
    return levels, edges, end


def pwl_points(history):
    points = [(0.0, history[0][1])]
    for when, value in sorted(history[1:]):
        points += [(when, 1 - value), (when + EDGE, value)]
    return points


def column_ports(path=COLUMN):
    """Port names of dubhe_column, in order, from the hand-written level."""
    ports, _ = cell_netlist.subcircuit(Path(path).read_text(), "dubhe_column")
    return list(ports)


def column_instance(ports):
    missing = [port for port in ports if port not in PORT_NETS]
    if missing:
        raise ValueError(f"no bench net for the column's ports {missing}")
    return "xdut " + " ".join(PORT_NETS[port] for port in ports) + " dubhe_column"


def mim_side(femtofarads):
    """Side in um of a square kit MIM capacitor of this many fF at the typical corner."""
    if not femtofarads > 0:
        raise ValueError(f"no MIM capacitor for {femtofarads} fF")
    side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_AREA * femtofarads)) / (2 * MIM_AREA)
    return round(side / MIM_GRID) * MIM_GRID


def mim_capacitance(side):
    return MIM_AREA * side * side + MIM_EDGE * 4 * side


def loads(ports):
    """One kit MIM capacitor from each shared net to VSS, fifteen columns' worth."""
    lines = ["* the other fifteen columns: their capacitance on each shared net, as kit MIM",
             "* capacitors to VSS (benches/column_rw.py lists the source of each value)"]
    shared = [port for port in ports if port in COLUMN_LOADS]
    unloaded = [net for net in COLUMN_LOADS if net not in ports]
    if unloaded:
        raise ValueError(f"loads for nets that the column does not have: {unloaded}")
    for port in shared:
        wire, devices, total = COLUMN_LOADS[port]
        if total <= 0:
            raise ValueError(f"no measured capacitance on {port}")
        side = mim_side(OTHER_COLUMNS * total)
        lines.append(f"* {port}: 15 x {total:.3f} fF (wire {wire:.3f}, devices {devices:.3f},"
                     f" rest {total - wire - devices:.3f}), drawn {mim_capacitance(side):.1f} fF")
        net = PORT_NETS[port]
        lines.append(f"xload_{re.sub(r'[^a-z0-9]', '', net)} {net} 0 cap_cmim w={side:.2f}u l={side:.2f}u")
    return lines


def deck(plan, ports=None):
    ports = ports or column_ports()
    levels, edges, end = waveforms(plan)
    out = ["dubhe-retain column_rw: extracted column written 0 then 1 and read back, fifteen columns as loads",
           "* generated by benches/column_rw.py; edit the script, not this deck",
           ".include spice/dubhe_column.sp",
           ".include build/dubhe_power_switch.spice",
           "",
           "* supplies through 1 ohm; VDDP and VSSA through the power switch, header and footer on",
           "vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 1", "cdecouple_vdd vdd 0 100p",
           "vbench vbench 0 {vdd}",
           "xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch",
           "xheader_gate hdr_b 0 vbench 0 sg13g2_buf_2",
           "xfooter_gate ftr vbench vbench 0 sg13g2_buf_2",
           "* awake: ISO low, ISO_B high",
           "xisolation iso 0 vbench 0 sg13g2_buf_2",
           "xisolation_b iso_b 0 vbench 0 sg13g2_inv_2",
           "",
           "* controls: PWL with 100 ps edges through kit buffers of the macro's strengths: PCH_B buf_8,",
           "* WEN and SAE buf_4 as in the isolation block, wordlines buf_2 for the row driver's",
           "* 2 um / 1 um output stage"]
    drivers = {"clk": "sg13g2_buf_4", "pch_b": "sg13g2_buf_8", "wen": "sg13g2_buf_4",
               "sae": "sg13g2_buf_4", "d": "sg13g2_buf_2"}
    drivers.update({f"wl{r}": "sg13g2_buf_2" for r in range(WORDS)})
    for name, cell in drivers.items():
        out.append(format_pwl(name, pwl_points(levels[name])))
        out.append(f"xdrive_{name} {name} {name}_src vbench 0 {cell}")
    out += ["* write-data latches open once WEN has fallen, and D passes a delay cell, as in the macro",
            "xwrite_clock wclk clk wen vbench 0 sg13g2_or2_2",
            "xdata_delay dd d vbench 0 sg13g2_dlygate4sd1_1", ""]
    out.append(column_instance(ports))
    out += ["xload_q qload q vbench 0 sg13g2_inv_1", "cload_q q 0 5f", ""]
    out += loads(ports)
    out += ["", "* every cell starts holding 1"]
    for row in range(WORDS):
        out.append(f".ic v(xdut.xcell{row}.q)=1 v(xdut.xcell{row}.qb)=0")
    body = ["let bits_correct = 0", "let half = vddsample / 2"]
    n = 0
    for (kind, row, value), edge in zip(plan, edges):
        if kind != "read":
            continue
        body.append(f"meas tran qs{n} find v(q) at={ns(edge + SAMPLE)}")
        body.append(f"let bits_correct = bits_correct + (qs{n} {'gt' if value else 'lt'} half)")
        n += 1
    body += [f"meas tran vddp_min min v(vddp) from={ns(edges[2])} to={ns(end)}",
             "let vddp_min_mv = 1000 * vddp_min",
             "print bits_correct vddp_min_mv"]
    out += ["", ".control", "set num_threads=1",
            "save v(q) v(vdd) v(vddp) v(vssa)",
            "* steps up to 2 ns: without a limit ngspice keeps them under the 100 ps print step",
            f"tran 100p {ns(end)} 0 2n uic",
            "rusage time tranpoints traniter",
            f"meas tran vddsample find v(vdd) at={ns(edges[-1])}"]
    out += body + [".endc", ".end"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    Path(args.out).write_text("\n".join(deck(cycles())) + "\n")


if __name__ == "__main__":
    sys.exit(main())
