import os
import re
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/osdi")
STDCELL = Path(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
ROOT = Path(__file__).resolve().parents[2]

# the locked corners, as process, supply and temperature
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss": ("ss", 1.08, 0),
    "ff": ("ff", 1.32, 70),
    "sf": ("sf", 1.08, 0),
    "fs": ("fs", 1.08, 70),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def header(corner, mismatch=False):
    process, vdd, temp = CORNERS[corner]
    end = "_mismatch" if mismatch else ""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}{end}",
             f".temp {temp}", f".param vdd={vdd}",
             ".option method=gear reltol=1e-4"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder=None, name="deck"):
    """Run a deck in batch mode and return its log. Fails on any ngspice error."""
    folder = Path(folder or tempfile.mkdtemp(prefix="leakage-"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.split("\n")
           if re.search(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed on {path}: {bad[:3] or done.returncode}")
    return text


def values(text):
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_][\w]*)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    return found
