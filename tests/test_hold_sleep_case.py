import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = PDK / "libs.tech/ngspice/models"
CELLS = ["dubhe_bitcell", "dubhe_power_switch"]


def run_at_tt(case, folder):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert (MODELS / "cornerMOSlv.lib").is_file(), f"no kit models under {MODELS}"
    stdcells = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert stdcells.is_file(), f"no kit standard cells at {stdcells}"

    netlists = [ROOT / "build" / f"{cell}.spice" for cell in CELLS]
    made = subprocess.run(["make", "-C", str(ROOT), *(str(path.relative_to(ROOT)) for path in netlists)],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr

    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    assert osdi, "no compiled device models in the kit"
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n")

    deck = folder / "case.sp"
    deck.write_text("\n".join([
        f"* {case.stem} at tt",
        f".include {case}",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        ".temp 27",
        ".param vdd=1.2",
        ".option method=gear reltol=1e-4",
        f".include {stdcells}",
        *(f".include {path}" for path in netlists),
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK_ROOT": str(PDK.parent), "PDK": PDK.name})
    return done.stdout + done.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_short_hold_fails_the_settle_check(tmp_path):
    text = run_at_tt(ROOT / "tests/cases/hold_sleep_short_hold.sp", tmp_path)
    found = figures(text)

    # the hold ran and the settled point was found
    assert "vssa_mv" in found and "vssa_end_mv" in found, text[-3000:]
    assert 300 < found["vssa_mv"] < 500

    # the run is voided and no margin is given
    assert found.get("settled") == 0
    assert found["settle_error_mv"] > 5
    assert re.search(r"(?m)^Error: VSSA is .* from its settled value", text)
    assert "hnm_mv" not in found
    assert "lobe_high_mv" not in found


def transfer(x, threshold, low=0.2, high=1.2, gain=20):
    return low + (high - low) * 0.5 * (1 - math.tanh(gain * (x - threshold)))


def largest_square(outer, inner, low=0.2, high=1.2):
    """Side of the largest axis-aligned square below the curve y = outer(x) and right of the curve x = inner(y)."""

    def fits(start, side):
        return start[1] + side <= outer(start[0] + side)

    best = 0.0
    for step in range(2001):
        y0 = low + (high - low) * step / 2000
        x0 = inner(y0)
        if not fits((x0, y0), 0.0):
            continue
        short, long = 0.0, high - low
        for _ in range(60):
            side = (short + long) / 2
            short, long = (side, long) if fits((x0, y0), side) else (short, side)
        best = max(best, short)
    return best


def expected_lobes(threshold_a, threshold_b):
    # qb = fa(q), q = fb(qb); one lobe in the (q, qb) plane, the other with the axes swapped
    fa = lambda x: transfer(x, threshold_a)
    fb = lambda y: transfer(y, threshold_b)
    return sorted([largest_square(fa, fb), largest_square(fb, fa)])


def run_known(folder, threshold_a, threshold_b):
    assert shutil.which("ngspice"), "ngspice is not installed"
    case = ROOT / "tests/cases/hold_sleep_known_butterfly.sp"
    deck = folder / "known.sp"
    deck.write_text(f"* known butterfly\n.include {case}\n.param threshold_a={threshold_a}\n.param threshold_b={threshold_b}\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return figures(done.stdout + done.stderr), done.stdout + done.stderr


def test_known_butterfly_in_both_orders(tmp_path):
    results = {}
    for thresholds in ((0.6, 0.8), (0.8, 0.6)):
        found, text = run_known(tmp_path, *thresholds)
        assert found.get("settled") == 1, text[-3000:]
        small, large = expected_lobes(*thresholds)
        assert large - small > 0.05
        assert abs(found["hnm_mv"] - small * 1e3) < 2, (found, small, large)
        assert abs(max(found["lobe_high_mv"], found["lobe_low_mv"]) - large * 1e3) < 2, (found, small, large)
        results[thresholds] = found

    # the smaller lobe changes sides when the thresholds swap
    first, second = results[(0.6, 0.8)], results[(0.8, 0.6)]
    assert (first["lobe_high_mv"] < first["lobe_low_mv"]) != (second["lobe_high_mv"] < second["lobe_low_mv"])


def test_symmetric_butterfly_is_half_the_swing_at_most(tmp_path):
    found, text = run_known(tmp_path, 0.7, 0.7)
    small, large = expected_lobes(0.7, 0.7)
    assert abs(found["hnm_mv"] - small * 1e3) < 2, (found, small)
    assert found["hnm_mv"] < 500
