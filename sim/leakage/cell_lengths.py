"""Bitcell sleep current and read-margin proxy against the pull-up length."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

PULL_UP_LENGTHS = [0.13, 0.3, 0.5, 1.0, 2.0]
VSSA = 0.42


def cell(pull_up_length):
    return f"""
.subckt trial_cell BL BLB WL VDD VSSA VSS
xpdl q qb VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
xpdr qb q VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
xaxl BL WL q VSS sg13_lv_nmos w=0.15u l=0.13u
xaxr BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u
xpul q qb VDD VDD sg13_lv_pmos w=0.15u l={pull_up_length}u
xpur qb q VDD VDD sg13_lv_pmos w=0.15u l={pull_up_length}u
.ends
"""


def deck(corner, pull_up_length):
    # sleep: q high over VSSA; read: WL high, q low; trip: one inverter with input tied to output
    return f"""* pull-up length {pull_up_length} at {corner}
{kit.header(corner)}
{cell(pull_up_length)}
vdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vvssa vssa 0 {VSSA}
xsleep bl bl 0 vdd vssa 0 trial_cell
.nodeset v(xsleep.q)={{vdd}} v(xsleep.qb)={VSSA}
xread bl bl vdd vdd 0 0 trial_cell
vread_force xread.qb 0 {{vdd}}
xtrip bl bl 0 vdd 0 0 trial_cell
etrip xtrip.q 0 xtrip.qb 0 1
.control
op
let sleep_pa = i(vvssa)*1e12
let read_mv = v(xread.q)*1e3
let trip_mv = v(xtrip.q)*1e3
let pull_down_pa = @n.xsleep.xpdl.nsg13_lv_nmos[ids]*1e12
let pull_up_pa = @n.xsleep.xpur.nsg13_lv_pmos[ids]*1e12
print pull_down_pa
print pull_up_pa
print sleep_pa
print read_mv
print trip_mv
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(kit.ROOT / "build/leakage"))
    arguments = parser.parse_args()
    corners = ["ff", "tt", "ss", "sf", "fs"]
    print(f"Pull-down 0.3/0.13 um, access 0.15/0.13 um, pull-up width 0.15 um. Sleep current into VSSA at {VSSA} V; "
          "read voltage of the low node with WL at VDD; trip voltage of the inverter; the proxy margin is their difference", "",
          "| pull-up L (um) | sleep ff (pA) | off pull-down ff (pA) | off pull-up ff (pA) | sleep tt (pA) | " + " | ".join(f"read, trip, margin {corner} (mV)" for corner in corners) + " |",
          "|---:|---:|---:|---:|---:|" + "---|" * len(corners), sep="\n")
    for length in PULL_UP_LENGTHS:
        found = {corner: kit.values(kit.run(deck(corner, length), Path(arguments.out), f"cell_length_{corner}")) for corner in corners}
        proxies = [f"{found[c]['read_mv']:.0f}, {found[c]['trip_mv']:.0f}, {found[c]['trip_mv'] - found[c]['read_mv']:.0f}" for c in corners]
        print(f"| {length:g} | {found['ff']['sleep_pa']:.0f} | {found['ff']['pull_down_pa']:.0f} | {found['ff']['pull_up_pa']:.0f} | {found['tt']['sleep_pa']:.1f} | " + " | ".join(proxies) + " |")


if __name__ == "__main__":
    main()
