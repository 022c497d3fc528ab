"""Settled sleep point of the 16 x 16 array and the power switch, and the current of each path."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

NETLISTS = ["build/dubhe_bitcell.spice", "build/dubhe_power_switch.spice"]
ARRAY = "benches/hold_sleep_array.inc"
SENSE_INPUTS = 32


def deck(corner, vddp):
    lines = [f"* settled sleep at {corner}", kit.header(corner)]
    lines += [f".include {kit.ROOT / path}" for path in NETLISTS + [ARRAY]]
    lines += [
        "vcells vdd_array 0 {vdd}",
        "vprecharge vdd_precharge 0 {vdd}",
        "vheader vdd_header 0 {vdd}",
        "vhdr_b hdr_b 0 {vdd}",
        "vftr ftr 0 0",
        # VDDP held where the periphery would let it sit; 0 is the worst case for the header
        f"vvddp vddp 0 {vddp}",
        "xswitch vdd_header vddp vssa 0 hdr_b ftr dubhe_power_switch",
        # one sense-amplifier input device, gate on a bitline over grounded source and drain
        "vsense sense 0 {vdd}",
        "xsense 0 sense 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        ".control", "op",
        "let vssa_mv = v(vssa)*1e3",
        "let cells_na = -i(vcells)*1e9",
        "let bitlines_na = -i(vprecharge)*1e9",
        "let header_na = -i(vheader)*1e9",
        "let footer_na = (@n.xswitch.xmfooter.nsg13_lv_nmos[ide])*1e9",
        "let clamp_na = (@n.xswitch.xmclamp_top.nsg13_lv_nmos[ide] + @n.xswitch.xmclamp_top.nsg13_lv_nmos[ige])*1e9",
        "let clamp_mid_mv = v(xswitch.clamp_mid)*1e3",
        f"let sense_gates_na = {SENSE_INPUTS}*abs(i(vsense))*1e9",
        "let precharge_gates_na = 32*abs(@n.xpch_bl0.nsg13_lv_pmos[ige])*1e9",
        "let access_gates_na = 256*abs(@n.xcell_r0_c0.xmaxl.nsg13_lv_nmos[ige] + @n.xcell_r0_c0.xmaxr.nsg13_lv_nmos[ige])*1e9",
        "let q_mv = v(xcell_r0_c0.q)*1e3",
        "let qb_mv = v(xcell_r0_c0.qb)*1e3",
    ]
    names = ["vssa_mv", "cells_na", "bitlines_na", "header_na", "footer_na", "clamp_na", "clamp_mid_mv",
             "sense_gates_na", "precharge_gates_na", "access_gates_na", "q_mv", "qb_mv"]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--vddp", type=float, default=0.0)
    parser.add_argument("--out", default=str(kit.ROOT / "build/leakage"))
    arguments = parser.parse_args()
    print(f"Settled sleep, 256 cells checkerboard, WL at 0, BL and BLB at VDD, header and footer off, VDDP held at {arguments.vddp} V", "",
          "| corner | VSSA (mV) | cells (nA) | bitlines (nA) | header (nA) | footer (nA) | clamp (nA) | footer share | clamp mid (mV) | sense gates, 32 x 1 um2 (nA) | precharge gates (nA) | access gates (nA) | q, qb of r0 c0 (mV) |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|", sep="\n")
    for corner in arguments.corner or ["ff", "tt", "ss", "sf", "fs"]:
        text, names = deck(corner, arguments.vddp)
        found = kit.values(kit.run(text, Path(arguments.out), f"settle_{corner}"))
        process, vdd, temp = kit.CORNERS[corner]
        share = found["footer_na"] / (found["footer_na"] + found["clamp_na"])
        print(f"| {corner} {vdd} V {temp} C | {found['vssa_mv']:.0f} | {found['cells_na']:.2f} | {found['bitlines_na']:.3f} | "
              f"{found['header_na']:.2f} | {found['footer_na']:.2f} | {found['clamp_na']:.2f} | {share:.0%} | {found['clamp_mid_mv']:.0f} | "
              f"{found['sense_gates_na']:.1f} | {found['precharge_gates_na']:.2f} | {found['access_gates_na']:.2f} | {found['q_mv']:.0f}, {found['qb_mv']:.0f} |")


if __name__ == "__main__":
    main()
