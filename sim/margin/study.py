"""Read-margin studies outside CI: the model against mismatch populations over supply, VSSA and corner.

    python3 sim/margin/study.py supply --corner tt --vdd 0.5,0.6,0.8,1.0,1.2
    python3 sim/margin/study.py vssa --corner ss --vssa 0,0.02,0.05
    python3 sim/margin/study.py supply --corner ss --widths pull_down=0.2   (a what-if copy of the cell)
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root / "model"))

import cell_netlist  # noqa: E402
import margin  # noqa: E402
import margin_bench  # noqa: E402

CORNERS = {"tt": (1.2, 27), "ss": (1.08, 0), "ff": (1.32, 70), "sf": (1.08, 0), "fs": (1.08, 70)}


def header(folder, corner):
    """The models of a corner as signoff loads them, without mismatch."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    vdd, temp = CORNERS[corner]
    path = folder / "header.spice"
    path.write_text(f".lib {models}/cornerMOSlv.lib mos_{corner}\n.option seed=1 method=gear reltol=1e-4\n"
                    f".temp {temp}\n.param vdd={vdd}\n")
    return path


def spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n" + "".join(f"osdi {path}\n" for path in osdi))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ.setdefault("PDK", "ihp-sg13g2")


def resized(netlist, folder, widths):
    """A what-if copy of the cell netlist with some roles at other widths (um), for this study alone."""
    text = Path(netlist).read_text()
    bitcell = cell_netlist.read(text)
    for pair in widths.split(","):
        role, width = pair.split("=")
        for side in bitcell.sides.values():
            for device in getattr(side, role):
                text = re.sub(rf"(?im)^({re.escape(device.name)}\s.*?\bw=)\S+", rf"\g<1>{float(width)}u", text)
    path = folder / "resized.spice"
    path.write_text(text)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["supply", "vssa"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", default="")
    parser.add_argument("--vssa", default="0")
    parser.add_argument("--weak-pull-up", type=float, default=0.0)
    parser.add_argument("--cells", type=int, default=200)
    parser.add_argument("--seed", type=int, default=margin_bench.POPULATION_SEED)
    parser.add_argument("--netlist", default=str(root / "build/dubhe_bitcell.spice"))
    parser.add_argument("--widths", default="", help="role=um pairs: pull_up, pull_down, access")
    parser.add_argument("--out", default=str(root / "build/margin_study"))
    args = parser.parse_args()
    folder = Path(args.out, f"{args.study}_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    corner_vdd = CORNERS[args.corner][0]
    supplies = [float(word) for word in args.vdd.split(",")] if args.vdd else [corner_vdd]
    clamps = [float(word) for word in args.vssa.split(",")]
    netlist = resized(args.netlist, folder, args.widths) if args.widths else Path(args.netlist)
    head = header(folder, args.corner)
    bitcell, devices, fit = margin_bench.characterise(folder, head, netlist, corner_vdd)
    print(f"corner {args.corner}: k {fit.k:.4f} a1 {fit.a1:.4f} a2 {fit.a2:.4f} a3 {fit.a3:.4f} a4 {fit.a4:.4f} a5 {fit.a5:.4f}")
    print(f"thresholds p {devices.vth_p * 1000:.1f} n {devices.vth_n * 1000:.1f} ax {devices.vth_ax * 1000:.1f} mV, "
          f"sigmas {devices.sigma_p * 1000:.2f} {devices.sigma_n * 1000:.2f} {devices.sigma_ax * 1000:.2f} mV, body {devices.body_n:.3f}")
    print("vdd_v vssa_mv model_mean_mv model_sigma_mv model_m4s_mv sim_mean_mv sim_sigma_mv sim_m4s_mv seconds")
    for vdd in supplies:
        for vssa in clamps:
            start = time.monotonic()
            try:
                model = margin.predict(fit, devices, vdd, vssa, args.weak_pull_up)
                shown = f"{model.mean * 1000:.1f} {model.sigma * 1000:.2f} {model.mean_minus_4sigma * 1000:.1f}"
            except ValueError:
                shown = "- - -"
            mean, sigma, _, _ = margin_bench.simulate_population(
                folder, head, netlist, bitcell, args.seed, vssa, args.weak_pull_up, args.cells, name=f"population_{vdd}_{vssa}", vdd=vdd)
            print(f"{vdd:.3f} {vssa * 1000:.0f} {shown} {mean:.1f} {sigma:.2f} {mean - 4 * sigma:.1f} {time.monotonic() - start:.0f}",
                  flush=True)


if __name__ == "__main__":
    main()
