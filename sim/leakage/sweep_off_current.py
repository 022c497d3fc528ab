"""Off current against length for sg13_lv NMOS and PMOS, and lv NMOS gate tunnelling."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

LENGTHS = [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0]
WIDTH = 1.0
NARROW = 0.3
GATES = [(1.0, 1.0), (2.0, 0.5), (0.5, 2.0), (4.0, 0.25)]


def deck(corner):
    _, vdd, _ = kit.CORNERS[corner]
    lines = [f"* off current at {corner}", kit.header(corner), f"vsup sup 0 {vdd}"]
    names = []

    # off devices, gate on source, one drain source each
    for kind in ("n", "p"):
        for width, tag in ((WIDTH, "w"), (NARROW, "nw")):
            for index, length in enumerate(LENGTHS):
                for vds, label in ((vdd, "vdd"), (0.45, "045")):
                    if tag == "nw" and label == "045":
                        continue
                    name = f"{kind}{tag}_{index}_{label}"
                    drain = vds if kind == "n" else vdd - vds
                    lines.append(f"vd_{name} d_{name} 0 {drain}")
                    if kind == "n":
                        lines.append(f"x_{name} d_{name} 0 0 0 sg13_lv_nmos w={width}u l={length}u")
                    else:
                        lines.append(f"x_{name} d_{name} sup sup sup sg13_lv_pmos w={width}u l={length}u")
                    names.append((f"i_{name}", f"abs(i(vd_{name}))/{width}"))

    # gate tunnelling, gate at vdd over grounded source, drain and body
    for index, (width, length) in enumerate(GATES):
        name = f"g_{index}"
        lines.append(f"vg_{name} g_{name} 0 {vdd}")
        lines.append(f"x_{name} 0 g_{name} 0 0 sg13_lv_nmos w={width}u l={length}u")
        names.append((f"i_{name}", f"abs(i(vg_{name}))/{width * length}"))

    # the same at 0.9 V of gate bias, as an on pull-down sees it over a raised source
    lines.append("vg_half g_half 0 0.9")
    lines.append("x_half 0 g_half 0 0 sg13_lv_nmos w=1u l=1u")
    names.append(("i_g_half", "abs(i(vg_half))"))

    # alternatives for a sense-amplifier input: lv PMOS with its well on a collapsed VDDP, hv NMOS
    lines.append(f"vg_pmos g_pmos 0 {vdd}")
    lines.append("x_pmos 0 g_pmos 0 0 sg13_lv_pmos w=1u l=1u")
    names.append(("i_g_pmos", "abs(i(vg_pmos))"))
    lines.append(f"vg_hv g_hv 0 {vdd}")
    lines.append("x_hv 0 g_hv 0 0 sg13_hv_nmos w=2u l=0.5u")
    names.append(("i_g_hv", "abs(i(vg_hv))"))

    lines += [".control", "op"]
    lines += [f"let {name} = {expression}" for name, expression in names]
    lines += [f"print {name}" for name, _ in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(found, corner):
    _, vdd, temp = kit.CORNERS[corner]
    out = [f"Off current per um of width at {corner}, {vdd} V, {temp} C (Vgs = 0, pA/um)", "",
           f"| L (um) | N, Vds {vdd} V | N, Vds 0.45 V | N W=0.3, Vds {vdd} V | P, Vds {vdd} V | P, Vds 0.45 V | P W=0.3, Vds {vdd} V |",
           "|---:|---:|---:|---:|---:|---:|---:|"]
    for index, length in enumerate(LENGTHS):
        cells = [found[f"i_nw_{index}_vdd"], found[f"i_nw_{index}_045"], found[f"i_nnw_{index}_vdd"],
                 found[f"i_pw_{index}_vdd"], found[f"i_pw_{index}_045"], found[f"i_pnw_{index}_vdd"]]
        out.append(f"| {length:g} | " + " | ".join(f"{value * 1e12:.1f}" for value in cells) + " |")
    out += ["", f"lv NMOS gate current, gate at {vdd} V over grounded source, drain and body, at {corner} (pA/um2)", "",
            "| W x L (um) | pA/um2 |", "|---|---:|"]
    for index, (width, length) in enumerate(GATES):
        out.append(f"| {width:g} x {length:g} | {found[f'i_g_{index}'] * 1e12:.0f} |")
    out.append(f"| 1 x 1, gate at 0.9 V | {found['i_g_half'] * 1e12:.0f} |")
    out.append(f"| lv PMOS 1 x 1, gate at {vdd} V, well at 0 | {found['i_g_pmos'] * 1e12:.1f} |")
    out.append(f"| hv NMOS 2 x 0.5, gate at {vdd} V | {found['i_g_hv'] * 1e12:.3g} |")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default=str(kit.ROOT / "build/leakage"))
    arguments = parser.parse_args()
    for corner in arguments.corner or ["ff", "tt"]:
        text = kit.run(deck(corner), Path(arguments.out), f"off_current_{corner}")
        print(table(kit.values(text), corner))


if __name__ == "__main__":
    main()
