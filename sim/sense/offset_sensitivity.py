#!/usr/bin/env python3
"""Input-referred offset of dubhe_sense_amp per device threshold, on nominal models.

Each transistor in turn gets a 10 mV threshold shift (a source in series with its
gate), the bench's bisection finds the offset, and the shift's effect times the
kit's sigma(VT) for that device gives its share of the offset sigma.
"""

import argparse
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CORNERS = {
    "tt": (1.2, 27, "typ"),
    "ss": (1.08, 0, "wcs"),
    "ff": (1.32, 70, "bcs"),
    "sf": (1.08, 0, "typ"),
    "fs": (1.08, 70, "typ"),
}
SHIFT = 0.01

CONTROL = """.control
set num_threads=1
option method=gear reltol=1e-4
save v(q)
let lo = -0.1
let hi = 0.1
let step = 0
while step < 11
  let mid = (lo + hi)/2
  alterparam din = $&mid
  alterparam dpre = -0.06
  reset
  tran 10p 4.4n
  let qlast = v(q)[length(v(q))-1]
  set qs = "$&qlast"
  destroy all
  if $qs gt {half}
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset = 1000*(lo + hi)/2
echo "offset_result $&offset"
.endc
.end
"""


def avt():
    """Threshold mismatch coefficient in mV um, by device flavour and type."""
    values = {}
    for flavour in ("lv", "hv"):
        text = (MODELS / f"sg13g2_mos{flavour}_mismatch.lib").read_text()
        for kind in ("n", "p"):
            found = re.search(rf"\.param\s+sg13g2_{flavour}_{kind}mos_delvto_mm\s*=\s*(\S+)", text)
            values[f"{flavour}_{kind}"] = float(found.group(1)) * 1e3
    return values


def size(value):
    number = float(re.match(r"[0-9.eE+-]+", value).group())
    return number * (1e-3 if value.endswith("n") else 1.0)


def variants(netlist):
    """The subcircuit as built, once unchanged and once per transistor with its gate shifted."""
    lines = netlist.splitlines()
    devices = [l.split() for l in lines if re.match(r"XM\S+ .* sg13_[lh]v_[np]mos ", l)]
    yield "none", None, netlist
    for words in devices:
        name, gate, model = words[0], words[2], words[5]
        kind = model[-4]
        flavour = model[5:7]
        sign = -1 if kind == "n" else 1
        params = dict(w.split("=") for w in words[6:])
        shifted = []
        for l in lines:
            if l.split()[:1] == [name]:
                parts = l.split()
                parts[2] = f"{gate}_{name}"
                shifted.append(f"v{name} {gate} {gate}_{name} {sign * SHIFT}")
                l = " ".join(parts)
            shifted.append(l)
        yield name, (f"{flavour}_{kind}", size(params["w"]) * size(params["l"])), "\n".join(shifted)


def run(job):
    name, corner, text, work = job
    vdd, temp, cap = CORNERS[corner]
    folder = work / f"{corner}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    bench = (ROOT / "benches" / "sense_offset.sp").read_text().splitlines()
    body = bench[1:bench.index(".control")]
    deck = "\n".join([
        f"offset sensitivity, {name}",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".lib cornerMOShv.lib mos_{corner}",
        f".lib cornerCAP.lib cap_{cap}",
        ".include sg13g2_stdcell.spice",
        f".param vdd={vdd}",
        f".temp {temp}",
        text,
        *body,
        CONTROL.replace("{half}", str(vdd / 2)),
    ])
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text((PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    found = re.search(r"offset_result (\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"{name} at {corner}: no offset, see {folder}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--netlist", default=ROOT / "build" / "dubhe_sense_amp.spice")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    netlist = Path(args.netlist).read_text()
    work = ROOT / "build" / "sim_sense" / "sensitivity"
    cases = list(variants(netlist))
    with ThreadPoolExecutor(args.jobs) as pool:
        offsets = list(pool.map(run, [(name, args.corner, text, work) for name, _, text in cases]))
    base = offsets[0]
    coefficient = avt()
    total = 0.0
    print(f"corner {args.corner}, nominal offset {base:+.2f} mV")
    print("device  type   W*L um2  d(offset)/d(VT)  sigma(VT) mV  share mV")
    for (name, info, _), offset in zip(cases[1:], offsets[1:]):
        kind, area = info
        gain = (offset - base) / (SHIFT * 1e3)
        sigma = coefficient[kind] / math.sqrt(area)
        total += (gain * sigma) ** 2
        print(f"{name:6s}  {kind}   {area:6.3f}   {gain:+6.2f}           {sigma:5.2f}         {gain * sigma:+6.2f}")
    print(f"offset sigma from thresholds alone: {math.sqrt(total):.2f} mV")


if __name__ == "__main__":
    main()
