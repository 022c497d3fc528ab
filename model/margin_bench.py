"""Fits the read-margin model at one corner and checks it against fixed-seed mismatch populations at the
corner's supply, at the supply floor and at 0.8 VDD.

Run by signoff once per corner (bench margin_model); prints name = number figures.
"""

import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell_netlist  # noqa: E402
import margin  # noqa: E402
import margin_decks  # noqa: E402

POPULATION = 400
POPULATION_SEED = 7
SHIFTS = (-0.05, -0.025, 0.025, 0.05)
SUPPLY_FACTORS = (0.75, 0.85, 0.95, 1.0, 1.05, 1.15)
RAISED_VSSA = (0.025, 0.05, 0.1)
BODY_VSB = 0.1
# rungs of the ladder above the end of the model's range; 0.8 VDD, where the model is checked, lies between two
LADDER_FACTORS = (0.6, 0.7, 0.9, 1.0, 1.15)
LADDER_VSSA = (0.025, 0.05)
LOW_FACTOR = 0.8

VALUE = re.compile(r"^\s*(?:dc\d+\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"undefined parameter|unable to open|cannot open|too (few|many) parameters|failed!?\s*$", re.I)


class SimulationError(RuntimeError):
    pass


def run_deck(folder, name, body, header, netlist):
    """Run one deck in folder; return its printed values, or raise if ngspice failed."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([f"* read-margin model: {name}", f".include {header}",
                               f".include {netlist}", *body, ".end", ""]))
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit status {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    values = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing[:5])}")
    return [values[name] for name in names]


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed, as signoff's sample runs write it."""
    changed, count = re.subn(r"^(\.lib\s+\S+cornerMOS[lh]v\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text, flags=re.M)
    if count == 0:
        raise SimulationError("the header loads no cornerMOSlv section to switch to mismatch")
    changed, count = re.subn(r"^(\.option\s+seed=)\d+", rf"\g<1>{seed}", changed, flags=re.M)
    if count != 1:
        raise SimulationError("the header sets no seed")
    return changed


def conditions(vdd):
    """Fit cells: the supply swept, each role's threshold shifted on both halves, and VSSA raised."""
    found = [margin_decks.Condition(vdd * factor) for factor in SUPPLY_FACTORS]
    for shift in SHIFTS:
        for trip_role, read_role in (("p", "n"), ("n", "ax"), ("ax", "n")):
            found.append(margin_decks.Condition(vdd, 0.0, {("Q", trip_role): shift, ("QB", read_role): shift}))
    found += [margin_decks.Condition(vdd, vssa) for vssa in RAISED_VSSA]
    return found


def read_vssa():
    """VSSA during a read: the corner's SIGNOFF_VSSA, or the access bench's bound."""
    return float(os.environ.get("SIGNOFF_VSSA") or margin_decks.READ_VSSA)


def ladder_supplies(vdd, devices, vssa):
    """The end of the model's range at the read VSSA, and each ladder factor of VDD at least 20 mV above it."""
    end = margin.range_end(devices, vssa)
    return [end] + [vdd * factor for factor in LADDER_FACTORS if vdd * factor > end + 0.02]


def ladder_conditions(supplies):
    """At each rung: the nominal cell, each role's threshold shifted on both halves, and VSSA raised."""
    found = []
    for supply in supplies:
        found.append(margin_decks.Condition(supply))
        for shift in SHIFTS:
            for trip_role, read_role in (("p", "n"), ("n", "ax"), ("ax", "n")):
                found.append(margin_decks.Condition(supply, 0.0, {("Q", trip_role): shift, ("QB", read_role): shift}))
        found += [margin_decks.Condition(supply, vssa) for vssa in LADDER_VSSA]
    return found


def fit_rows(found, values, devices):
    """Read rows (vdd, vssa, vth_ax, vth_n, body_n, v_read) and trip rows (vdd, vssa, vth_p, vth_n, vth_ax, v_trip)."""
    reads, trips = [], []
    for i, condition in enumerate(found, 1):
        for node in ("Q", "QB"):
            def vth(role):
                return devices.vth(role) + condition.shifts.get((node, role), 0.0)

            name = node.lower()
            read, trip = need(values, [f"read_{name}{i}", f"trip_{name}{i}"], "the fit deck")
            reads.append((condition.vdd, condition.vssa, vth("ax"), vth("n"), devices.body_n, read))
            trips.append((condition.vdd, condition.vssa, vth("p"), vth("n"), vth("ax"), trip))
    return reads, trips


def characterise(folder, header, netlist, vdd):
    """The cell's roles, its thresholds and sigmas at the corner, the reference's k and a1 to a5 fitted
    over the supply sweep, and the knee and ladder fitted from the end of the model's range up."""
    bitcell = cell_netlist.load(netlist)
    cell_netlist.check_symmetric(bitcell)
    avt = cell_netlist.kit_mismatch(os.environ["PDK_ROOT"])
    side = bitcell.sides["Q"]
    values = run_deck(folder, "thresholds", margin_decks.thresholds(bitcell, vdd, BODY_VSB), header, netlist)
    vth_p, vth_n, vth_ax, vth_nb = need(values, ["vth_p", "vth_n", "vth_ax", "vth_nb"], "the threshold deck")
    devices = margin.Devices(vth_p, vth_n, vth_ax,
                             cell_netlist.threshold_sigma(side.pull_up, avt["p"]),
                             cell_netlist.threshold_sigma(side.pull_down, avt["n"]),
                             cell_netlist.threshold_sigma(side.access, avt["n"]),
                             (vth_nb - vth_n) / BODY_VSB)
    found = conditions(vdd)
    values = run_deck(folder, "fit", margin_decks.fit_sweeps(bitcell, found), header, netlist)
    reads, trips = fit_rows(found, values, devices)
    fit = margin.fit_trip(trips)
    fit = margin.Fit(margin.fit_read(reads), fit.a1, fit.a2, fit.a3, fit.a4, fit.a5)
    supplies = ladder_supplies(vdd, devices, read_vssa())
    found = ladder_conditions(supplies)
    values = run_deck(folder, "ladder", margin_decks.fit_sweeps(bitcell, found), header, netlist)
    reads, trips = fit_rows(found, values, devices)
    # the knee comes from the lowest rung, whose tail cells are below threshold
    knee = margin.fit_knee([row for row in reads if row[0] == supplies[0]])
    fit = replace(fit, knee=knee, ladder=margin.fit_ladder(reads, trips, knee))
    return bitcell, devices, fit


def simulate_population(folder, header, netlist, bitcell, seed, vssa=0.0, weak_pull_up=0.0, count=POPULATION, name="population", vdd=None):
    """Mean and sigma (mV) of the per-cell minimum margin, and the mean of each side, over count cells with mismatch."""
    mismatch = folder / f"{name}_header.spice"
    mismatch.write_text(mismatch_header(Path(header).read_text(), seed))
    body = [f".param vssa={vssa:.6g}"]
    if vdd is not None:
        body.append(f".param vdd={vdd:.6g}")
    body += margin_decks.population(bitcell, count, weak_pull_up)
    values = run_deck(folder, name, body, mismatch, netlist)
    return need(values, ["rm_mean_mv", "rm_sigma_mv", "side_q_mean_mv", "side_qb_mean_mv"], f"the {name} deck")


def error_pct(predicted_volts, simulated_mv):
    """The model's error against the population, as a share of the population's figure."""
    return abs(1000 * predicted_volts - simulated_mv) / abs(simulated_mv) * 100


def main():
    start = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vssa = read_vssa()
    seed = int(os.environ.get("SIGNOFF_SEED") or POPULATION_SEED)
    temp = float(os.environ["SIGNOFF_TEMP"])
    if not re.search(rf"(?m)^\.temp\s+{temp:g}\s*$", header.read_text()):
        raise SimulationError(f"the header of corner {os.environ['SIGNOFF_CORNER']} does not set .temp {temp:g}")

    bitcell, devices, fit = characterise(folder, header, netlist, vdd)
    predicted = margin.predict(fit, devices, vdd, vssa)
    floor, floor_at_model_limit = margin.supply_floor(fit, devices, vssa)
    mean_mv, sigma_mv, side_q_mv, side_qb_mv = simulate_population(folder, header, netlist, bitcell, seed, vssa)
    # the same cells at the floor and at 0.8 VDD: same seed, same count, only the supply differs
    away = {}
    for label, supply in (("floor", floor), ("low", LOW_FACTOR * vdd)):
        simulated = simulate_population(folder, header, netlist, bitcell, seed, vssa, name=f"population_{label}", vdd=supply)
        away[label] = (supply, margin.predict(fit, devices, supply, vssa), simulated[:2])

    figures = {
        "mean_error_pct": error_pct(predicted.mean, mean_mv),
        "sigma_error_pct": error_pct(predicted.sigma, sigma_mv),
        "predicted_mean_mv": 1000 * predicted.mean,
        "predicted_sigma_mv": 1000 * predicted.sigma,
        "predicted_m4s_mv": 1000 * predicted.mean_minus_4sigma,
        "simulated_mean_mv": mean_mv,
        "simulated_sigma_mv": sigma_mv,
        "simulated_m4s_mv": mean_mv - 4 * sigma_mv,
        "predicted_side_mean_mv": 1000 * predicted.side_q.mean,
        "predicted_side_sigma_mv": 1000 * predicted.side_q.sigma,
        "simulated_side_mean_mv": (side_q_mv + side_qb_mv) / 2,
        "side_correlation": predicted.correlation,
        "k": fit.k, "a1": fit.a1, "a2": fit.a2, "a3": fit.a3, "a4": fit.a4, "a5": fit.a5,
        "vth_p_mv": 1000 * devices.vth_p, "vth_n_mv": 1000 * devices.vth_n, "vth_ax_mv": 1000 * devices.vth_ax,
        "sigma_p_mv": 1000 * devices.sigma_p, "sigma_n_mv": 1000 * devices.sigma_n, "sigma_ax_mv": 1000 * devices.sigma_ax,
        "predicted_aged_m4s_mv": 1000 * margin.predict(fit, devices, vdd, vssa, margin_decks.AGEING_SHIFT).mean_minus_4sigma,
        "predicted_m4s_vssa20_mv": 1000 * margin.predict(fit, devices, vdd, 0.02).mean_minus_4sigma,
        "predicted_m4s_vssa50_mv": 1000 * margin.predict(fit, devices, vdd, 0.05).mean_minus_4sigma,
        "floor_mv": 1000 * floor,
        "floor_at_model_limit": int(floor_at_model_limit),
        "knee_mv": 1000 * fit.knee,
        "ladder_rungs": len(fit.ladder),
    }
    for label, (supply, model, (away_mean_mv, away_sigma_mv)) in away.items():
        figures |= {
            f"{label}_vdd_mv": 1000 * supply,
            f"{label}_mean_mv": away_mean_mv,
            f"{label}_sigma_mv": away_sigma_mv,
            f"{label}_m4s_mv": away_mean_mv - 4 * away_sigma_mv,
            f"{label}_predicted_mean_mv": 1000 * model.mean,
            f"{label}_predicted_sigma_mv": 1000 * model.sigma,
            f"{label}_mean_error_pct": error_pct(model.mean, away_mean_mv),
            f"{label}_sigma_error_pct": error_pct(model.sigma, away_sigma_mv),
        }
    figures |= {
        "population_cells": POPULATION,
        "run_s": time.monotonic() - start,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, cell_netlist.NetlistError, FileNotFoundError, ValueError, KeyError) as error:
        print(f"margin_bench: {error}", file=sys.stderr)
        sys.exit(1)
