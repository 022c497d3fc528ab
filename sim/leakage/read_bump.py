"""VSSA peak when one row of 16 cells is read at once through the footer."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

NETLISTS = ["build/dubhe_bitcell.spice", "build/dubhe_power_switch.spice"]
BITLINE_LOAD = "40f"


def deck(corner, footer):
    lines = [f"* read of one row at {corner}", kit.header(corner)]
    lines += [f".include {kit.ROOT / path}" for path in NETLISTS]
    lines += [f".include {kit.STDCELL}", "vsupply supply 0 {vdd}", "rsupply supply vdd 1",
              "vbench bench_supply 0 {vdd}", "rbench bench_supply bench_vdd 1"]

    # wordline 0 pulse 1.5 ns, precharge released just before it
    lines += ["vwl_in wl_in 0 pwl(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0)",
              "vpch_in pch_in 0 pwl(0 0 0.8n 0 0.9n {vdd} 2.8n {vdd} 2.9n 0)",
              "xbuf_wl wl0 wl_in bench_vdd 0 sg13g2_buf_2",
              "xbuf_pch pch_b pch_in bench_vdd 0 sg13g2_buf_2",
              "vftr_in ftr_in 0 {vdd}", "xbuf_ftr ftr ftr_in bench_vdd 0 sg13g2_buf_2",
              "vhdr hdr_b 0 0"]
    if footer:
        lines.append(f"xfooter vssa ftr 0 0 sg13_lv_nmos w={footer}u l=0.13u ng={max(1, round(footer / 2))} m=1")
        lines.append("xheader vddp hdr_b vdd vdd sg13_lv_pmos w=9u l=0.18u ng=6 m=1")
    else:
        lines.append("xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch")
    lines.append("cvssa_wire vssa 0 100f")

    for row in range(16):
        for column in range(16):
            wordline = "wl0" if row == 0 else "0"
            lines.append(f"xcell_r{row}_c{column} bl{column} blb{column} {wordline} vdd vssa 0 dubhe_bitcell")
    for column in range(16):
        for side in ("bl", "blb"):
            lines.append(f"xpch_{side}{column} {side}{column} pch_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1")
            lines.append(f"c{side}{column} {side}{column} 0 {BITLINE_LOAD}")
    for row in range(16):
        for column in range(16):
            high, low = ("{vdd}", "0") if (row + column) % 2 == 0 else ("0", "{vdd}")
            lines.append(f".ic v(xcell_r{row}_c{column}.q)={high} v(xcell_r{row}_c{column}.qb)={low}")

    lines += [".control", "save v(vssa) v(bl1) v(wl0)", "tran 5p 4n",
              "meas tran vssa_peak_mv max v(vssa) from=1n to=3n",
              "meas tran bitline_drop max v(bl1) from=0.5n to=0.9n",
              "meas tran bitline_low min v(bl1) from=1n to=3n",
              "let vssa_peak_mv = vssa_peak_mv*1e3",
              "let split_mv = (bitline_drop - bitline_low)*1e3",
              "print vssa_peak_mv", "print split_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--footer", type=float, action="append", help="a bare footer of this width (um) in place of the power switch")
    parser.add_argument("--out", default=str(kit.ROOT / "build/leakage"))
    arguments = parser.parse_args()
    print("| corner | footer | VSSA peak (mV) | bitline 1 swing (mV) |", "|---|---|---:|---:|", sep="\n")
    for corner in arguments.corner or ["ff", "tt", "ss"]:
        for footer in arguments.footer or [0]:
            found = kit.values(kit.run(deck(corner, footer), Path(arguments.out), f"read_bump_{corner}_{footer:g}"))
            label = f"bare {footer:g} um" if footer else "dubhe_power_switch"
            print(f"| {corner} | {label} | {found['vssa_peak_mv']:.1f} | {found['split_mv']:.0f} |")


if __name__ == "__main__":
    main()
