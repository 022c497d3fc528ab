"""The real-number model's read-failure flag against the read-margin model's floor at one corner.

Fits the read-margin model at the corner, writes a parameter file with the fit, runs the model in Icarus at
supplies around the floor and counts the supplies where its flag and margin.py disagree. It simulates no
array: VSSA during a read is the bound that margin_model uses, and the access and sleep parameters are
written as unmeasured, which the model refuses to read with.
Run by signoff once per corner (bench model); prints name = number figures.
"""

import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell_netlist  # noqa: E402
import margin  # noqa: E402
import margin_bench  # noqa: E402
import model_decks  # noqa: E402
from model_decks import ModelBenchError  # noqa: E402

# supply points around the read-margin floor (V from the floor)
FLOOR_OFFSETS = (-0.1, -0.01, -0.005, -0.002, -0.001, 0.001, 0.002, 0.005, 0.01, 0.1)
NOT_RUN = "not measured: the floor check needs only the read-failure flag (design note Real-number model, section Floor check)"


def floor_points(floor):
    """Supplies on both sides of the floor: four within 10 mV on each side, and one at 100 mV on each side."""
    if not math.isfinite(floor) or floor + min(FLOOR_OFFSETS) <= 0:
        raise ModelBenchError(f"a floor of {floor!r} V leaves no supply points below it")
    return [round(floor + offset, 9) for offset in FLOOR_OFFSETS]


def python_fails(fit, devices, vssa, supply, floor, at_model_limit):
    """The margin model's verdict at a supply: below the end of its range it holds no margin (supply_floor's rule),
    elsewhere a read fails where mean minus 4 sigma is at or below zero."""
    if at_model_limit and supply < floor:
        return True
    try:
        return not margin.predict(fit, devices, supply, vssa).mean_minus_4sigma > 0
    except ValueError:
        return True


def floor_misses(fit, devices, vssa, floor, at_model_limit, points, flags):
    misses = 0
    for point in points:
        key = round(point, 9)
        if flags.get(key) not in ("0", "1"):
            raise ModelBenchError(f"the model's testbench gave no read_fail flag at {point:.6f} V")
        if (flags[key] == "1") != python_fails(fit, devices, vssa, point, floor, at_model_limit):
            print(f"model_bench: read_fail {flags[key]} at {point:.6f} V disagrees with margin.py", file=sys.stderr)
            misses += 1
    return misses


def floor_parameters(fit, devices, vssa):
    """A parameter file's values for the flag alone: the fit, the read VSSA, and every other name unmeasured."""
    values = {name: model_decks.UNMEASURED for name in model_decks.MAY_BE_UNMEASURED}
    return values | model_decks.margin_parameters(fit, devices) | {"vssa_read": vssa}


def main():
    start = time.monotonic()
    folder, header, netlist, vdd, corner = model_decks.environment("model/model_bench.py")
    vssa = margin_bench.read_vssa()

    _, devices, fit = margin_bench.characterise(folder, header, netlist, vdd)
    parameters = model_decks.write_parameters(folder / "model.params", floor_parameters(fit, devices, vssa), corner,
                                              "model/model_bench.py", NOT_RUN)
    floor, at_model_limit = margin.supply_floor(fit, devices, vssa)
    points = floor_points(floor)
    _, flags = model_decks.run_model(folder, parameters, vdd, points)
    misses = floor_misses(fit, devices, vssa, floor, at_model_limit, points, flags)

    model_decks.print_figures({
        "floor_misses": misses,
        "floor_points": len(points),
        "floor_mv": floor * 1e3,
        "floor_at_model_limit": int(at_model_limit),
        "vssa_read_mv": vssa * 1e3,
        "run_s": time.monotonic() - start,
    })


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, margin_bench.SimulationError, model_decks.sequencer_bench.BenchError,
            cell_netlist.NetlistError, FileNotFoundError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
