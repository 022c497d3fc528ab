"""Where VSSA settles against the clamp width, from one cell's current scaled to the array."""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

CLAMP_WIDTHS = [0.15, 0.3, 0.5, 0.7, 1.0, 1.5]
FOOTER_WIDTH = 40
CELLS = 256


def deck(corner, table):
    lines = [f"* clamp width at {corner}", kit.header(corner), f".include {kit.ROOT / 'build/dubhe_bitcell.spice'}",
             "vdd vdd 0 {vdd}", "vvssa vssa 0 0.4",
             "xcell vdd vdd 0 vdd cell_vssa 0 dubhe_bitcell", "vcell vssa cell_vssa 0",
             ".nodeset v(xcell.q)={vdd} v(xcell.qb)=0.4",
             "vfooter vssa footer 0", "xfooter footer 0 0 0 sg13_lv_nmos w=1u l=0.13u"]
    for index, width in enumerate(CLAMP_WIDTHS):
        lines += [f"vclamp{index} vssa clamp{index} 0",
                  f"xclamp_top{index} clamp{index} clamp{index} mid{index} 0 sg13_lv_nmos w={width}u l=0.13u",
                  f"xclamp_bottom{index} mid{index} mid{index} 0 0 sg13_lv_nmos w={width}u l=0.13u"]
    currents = ["-i(vcell)", "i(vfooter)", *(f"i(vclamp{index})" for index in range(len(CLAMP_WIDTHS)))]
    lines += [".control", "dc vvssa 0.2 0.8 2.5m", f"wrdata {table} " + " ".join(currents), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(volts, surplus):
    index = numpy.nonzero(numpy.diff(numpy.sign(surplus)))[0]
    if not len(index):
        return float("nan")
    low = index[0]
    return volts[low] - surplus[low] * (volts[low + 1] - volts[low]) / (surplus[low + 1] - surplus[low])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(kit.ROOT / "build/leakage"))
    arguments = parser.parse_args()
    corners = ["ff", "tt", "ss", "sf", "fs"]
    settled = {}
    for corner in corners:
        table = Path(arguments.out, f"clamp_width_{corner}.txt")
        kit.run(deck(corner, table), Path(arguments.out), f"clamp_width_{corner}")
        data = numpy.loadtxt(table)
        volts, array, footer = data[:, 0], data[:, 1] * CELLS, data[:, 3] * FOOTER_WIDTH
        settled[corner] = [crossing(volts, array - footer - data[:, 5 + 2 * index]) for index in range(len(CLAMP_WIDTHS))]
    print(f"Settled VSSA (mV) for two diode-connected lv NMOS of L = 0.13 um in series, {CELLS} cells and a {FOOTER_WIDTH} um footer off", "",
          "| clamp W (um) | " + " | ".join(corners) + " |", "|---:|" + "---:|" * len(corners), sep="\n")
    for index, width in enumerate(CLAMP_WIDTHS):
        print(f"| {width:g} | " + " | ".join(f"{settled[corner][index] * 1e3:.0f}" for corner in corners) + " |")


if __name__ == "__main__":
    main()
