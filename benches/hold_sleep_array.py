"""Types out benches/hold_sleep_array.inc: the 16 x 16 array in sleep, checkerboard."""

from pathlib import Path

ROWS = COLUMNS = 16


def lines():
    out = ["* 16 x 16 bitcells in sleep, checkerboard, typed out by benches/hold_sleep_array.py",
           "* cells: BL BLB WL VDD VSSA VSS, wordlines held at VSS"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            out.append(f"xcell_r{row}_c{column} bl{column} blb{column} 0 vdd_array vssa 0 dubhe_bitcell")

    out.append("* precharge held on (PCH_B at 0), sources on VDD")
    for column in range(COLUMNS):
        out.append(f"xpch_bl{column} bl{column} 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1")
        out.append(f"xpch_blb{column} blb{column} 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1")

    out.append("* checkerboard: q high where row + column is even")
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("{vdd}", "0") if (row + column) % 2 == 0 else ("0", "{vdd}")
            out.append(f".nodeset v(xcell_r{row}_c{column}.q)={high} v(xcell_r{row}_c{column}.qb)={low}")
    return out


if __name__ == "__main__":
    Path(__file__).with_suffix(".inc").write_text("\n".join(lines()) + "\n")
