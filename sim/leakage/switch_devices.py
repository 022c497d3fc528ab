"""Footer and header candidates: off current against on resistance, and the cell read current that the footer carries."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

HEADER_LENGTHS = [0.13, 0.15, 0.18, 0.2, 0.25, 0.3]
VSSA = 0.42
READ_ROW = 16


def deck(corner):
    lines = [f"* switch devices at {corner}", kit.header(corner), f".include {kit.ROOT / 'build/dubhe_bitcell.spice'}",
             "vdd vdd 0 {vdd}"]

    # footers per um: off at VSSA, on at 20 mV
    lines += [f"vlv_off lv_off 0 {VSSA}", "xlv_off lv_off 0 0 0 sg13_lv_nmos w=1u l=0.13u",
              "vlv_on lv_on 0 0.02", "xlv_on lv_on vdd 0 0 sg13_lv_nmos w=1u l=0.13u",
              f"vstack_off stack_off 0 {VSSA}", "xstack_off_top stack_off 0 stack_off_mid 0 sg13_lv_nmos w=1u l=0.13u",
              "xstack_off_bottom stack_off_mid 0 0 0 sg13_lv_nmos w=1u l=0.13u",
              "vstack_on stack_on 0 0.02", "xstack_on_top stack_on vdd stack_on_mid 0 sg13_lv_nmos w=1u l=0.13u",
              "xstack_on_bottom stack_on_mid vdd 0 0 sg13_lv_nmos w=1u l=0.13u",
              f"vhv_off hv_off 0 {VSSA}", "xhv_off hv_off 0 0 0 sg13_hv_nmos w=1u l=0.45u",
              "vhv_on hv_on 0 0.02", "xhv_on hv_on vdd 0 0 sg13_hv_nmos w=1u l=0.45u"]

    # headers per um: off at Vds = VDD, on at 50 mV
    for index, length in enumerate(HEADER_LENGTHS):
        lines += [f"vheader_off{index} header_off{index} 0 0", f"xheader_off{index} header_off{index} vdd vdd vdd sg13_lv_pmos w=1u l={length}u",
                  f"vheader_on{index} header_on{index} 0 {{vdd-0.05}}", f"xheader_on{index} header_on{index} 0 vdd vdd sg13_lv_pmos w=1u l={length}u"]

    # read current of one cell, VSSA at 20 mV
    lines += ["vbl bl 0 {vdd}", "vblb blb 0 {vdd}", "vread_vssa read_vssa 0 0.02",
              "xcell bl blb vdd vdd read_vssa 0 dubhe_bitcell", ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}"]

    names = {"lv_off": "-i(vlv_off)", "lv_on": "0.02/(-i(vlv_on))", "stack_off": "-i(vstack_off)", "stack_on": "0.02/(-i(vstack_on))",
             "hv_off": "-i(vhv_off)", "hv_on": "0.02/(-i(vhv_on))", "read": "-i(vbl)"}
    for index in range(len(HEADER_LENGTHS)):
        names[f"header_off{index}"] = f"i(vheader_off{index})"
        names[f"header_on{index}"] = f"0.05/i(vheader_on{index})"
    lines += [".control", "op", *(f"let {name} = {expression}" for name, expression in names.items()),
              *(f"print {name}" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default=str(kit.ROOT / "build/leakage"))
    arguments = parser.parse_args()
    corners = arguments.corner or ["ff", "tt", "ss", "sf", "fs"]
    found = {corner: kit.values(kit.run(deck(corner), Path(arguments.out), f"switch_devices_{corner}")) for corner in corners}

    print(f"Footer candidates per um of width: off current at Vds = {VSSA} V, on resistance at Vgs = VDD and Vds = 20 mV, "
          f"and the width that keeps a read of {READ_ROW} cells to 20 mV on VSSA", "",
          "| corner | cell read current (uA) | lv 0.13: off (pA/um), Ron (ohm um), width (um) | two lv 0.13 stacked: off, Ron, width of each | hv 0.45: off, Ron, width |",
          "|---|---:|---|---|---|", sep="\n")
    for corner, value in found.items():
        load = READ_ROW * value["read"]
        cells = [f"{value[f'{kind}_off'] * 1e12:.3g}, {value[f'{kind}_on']:.0f}, {load * value[f'{kind}_on'] / 0.02:.0f}"
                 for kind in ("lv", "stack", "hv")]
        print(f"| {corner} | {value['read'] * 1e6:.1f} | " + " | ".join(cells) + " |")

    print("", "Header candidates per um of width: off current at Vds = VDD, on resistance at 50 mV", "",
          "| corner | " + " | ".join(f"L {length:g} um: off (pA/um), Ron (ohm um)" for length in HEADER_LENGTHS) + " |",
          "|---|" + "---|" * len(HEADER_LENGTHS), sep="\n")
    for corner, value in found.items():
        print(f"| {corner} | " + " | ".join(f"{value[f'header_off{index}'] * 1e12:.3g}, {value[f'header_on{index}']:.0f}"
                                           for index in range(len(HEADER_LENGTHS))) + " |")


if __name__ == "__main__":
    main()
