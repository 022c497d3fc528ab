"""Read access on the transistors and in the real-number model at one corner, and the model's wake time and
sleep current.

Runs benches/access.sp on the corner's header and netlist, the block decks that the model's read and sleep terms
need, and the model in Icarus, and prints the access deck's figures with the model's error against them and the
model's wake and sleep figures. Run by signoff once per corner (bench access); prints name = number figures.
"""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell_netlist  # noqa: E402
import margin_bench  # noqa: E402
import model_decks  # noqa: E402
import sleep_decks  # noqa: E402
from model_decks import ModelBenchError, need, run_deck  # noqa: E402

ACCESS_DECK = model_decks.ROOT / "benches" / "access.sp"
TOP_INCLUDE = re.compile(r"(?i)^\.include\s+spice/dubhe_retain\.sp\s*$")
# the access deck's figures, each a row's or reported beside them
TRANSISTOR_FIGURES = ("t_access_ns", "split_mv", "wl_to_sae_ns", "vssa_read_mv", "vddp_min_mv", "vddp_droop_pct")
SWITCHES_LATER = "measured after the model has found the sleep VSSA from the sweeps"
# the model's sleep figures, printed in nA, mV and ns
SLEEP_FIGURES = {"model_wake_ns": "model_wake_ns", "model_retention_na": "i_retention_na",
                 "model_always_on_na": "i_always_on_na", "model_vssa_sleep_mv": "vssa_sleep_mv",
                 "model_cell_leak_na": "i_cell_leak_na", "model_column_leak_na": "i_column_leak_na",
                 "model_clamp_na": "i_clamp_na", "model_footer_na": "i_footer_na"}


def access_body(header, deck=ACCESS_DECK):
    """benches/access.sp less its title, its include of the top level (which levels.spice replaces) and any
    .param that the corner's header sets for a row's `at` conditions."""
    lines = Path(deck).read_text().splitlines()
    include = [i for i, line in enumerate(lines) if TOP_INCLUDE.match(line)]
    if len(include) != 1:
        raise ModelBenchError(f"{deck} does not include spice/dubhe_retain.sp once")
    given = model_decks.header_parameters(header)
    body = []
    for i, line in enumerate(lines[1:], 1):
        match = model_decks.PARAMETER_LINE.match(line)
        if i in include or line.strip().lower() == ".end" or (match and match[1].lower() in given):
            continue
        body.append(line)
    return body


def model_access(figures, word=model_decks.MODEL_WORD):
    """The model's access time from the wordline (s), from a read that it returned correctly."""
    names = ("access_clock_ns", "t_decode_wordline_ns", "t_access_wordline_ns", "q_read", "read_fail", "sense_fail")
    for name in names:
        if name not in figures:
            raise ModelBenchError(f"the model's testbench printed no {name}")
    if figures["q_read"].lower() != f"{word:04x}":
        raise ModelBenchError(f"the model read {figures['q_read']} where {word:04x} was written "
                              f"(read_fail {figures['read_fail']}, sense_fail {figures['sense_fail']})")
    from_q = float(figures["access_clock_ns"]) - float(figures["t_decode_wordline_ns"])
    composed = float(figures["t_access_wordline_ns"])
    if abs(from_q - composed) > 1e-6:
        raise ModelBenchError(f"the model's read took {from_q:.6f} ns from the wordline, not its own "
                              f"t_access_wordline {composed:.6f} ns")
    return from_q * 1e-9


def model_error_pct(model_time, transistor_time):
    """abs(model - transistors) / transistors, in percent."""
    if not transistor_time > 0:
        raise ModelBenchError(f"the transistors' access time is {transistor_time!r}, not above zero")
    return abs(model_time - transistor_time) / transistor_time * 100


def split_needed(undecided_far, drawn_mv, shifted_mv):
    """The split that the sense amplifier needs (V) and its offset sigma (mV), from the drawn offset and the
    offsets with one device of each pair shifted by its role's sigma; a search that ended at its span, or a
    latch left undecided by an input far from the offset found, fails."""
    if undecided_far:
        raise ModelBenchError(f"sense_offset_sensitivity: the latch was left undecided {undecided_far:.0f} times by "
                              f"an input more than {model_decks.UNDECIDED_NEAR * 1e3:g} mV from the offset found")
    if abs(drawn_mv) >= model_decks.SEARCH_SPAN * 1e3 * 0.99:
        raise ModelBenchError(f"sense_offset_sensitivity: the drawn offset {drawn_mv:.2f} mV is at the search's span")
    for value in shifted_mv:
        if abs(value - drawn_mv) >= model_decks.SHIFT_SPAN * 1e3 * 0.99:
            raise ModelBenchError(f"sense_offset_sensitivity: a shifted offset {value:.2f} mV is at its search's span "
                                  f"around the drawn {drawn_mv:.2f} mV")
    # each pair has two devices of independent mismatch
    sigma_mv = sum(2 * (value - drawn_mv) ** 2 for value in shifted_mv) ** 0.5
    return (abs(drawn_mv) + model_decks.SPLIT_SIGMAS * sigma_mv) * 1e-3, sigma_mv


def block_parameters(folder, header, netlist, levels, vdd):
    """The access parameters from block decks, the margin coefficients, and the block decks' own figures."""
    values, figures = {}, {}

    read = run_deck(folder, "cell_read", "* model: bitcell read current", model_decks.cell_read_deck(), header,
                    netlist, operating_point=True)
    current_ua, read_node_mv, other_mv = need(read, ["read_current_ua", "read_node_mv", "other_node_mv"], "cell_read")
    if not read_node_mv < other_mv / 2:
        raise ModelBenchError(f"cell_read: the cell flipped (q {read_node_mv:.1f} mV, qb {other_mv:.1f} mV)")
    values["i_cell_read"] = current_ua * 1e-6

    values["c_bitline"] = model_decks.bitline_capacitance(netlist)

    devices = model_decks.sense_devices(netlist)
    coefficients = cell_netlist.kit_mismatch(os.environ["PDK_ROOT"])
    roles = model_decks.SENSE_ROLES
    sigmas = {role: model_decks.role_sigma(devices[role], roles[role][0], coefficients) for role in roles}
    offsets = run_deck(folder, "sense_offset_sensitivity", "* model: sense-amplifier offset",
                       model_decks.split_deck(devices, sigmas), header, netlist)
    undecided, undecided_far, drawn, *shifted = need(
        offsets, ["undecided", "undecided_far", "offset_drawn_mv"] + [f"offset_{role}_mv" for role in roles],
        "sense_offset_sensitivity")
    values["v_split"], sigma_mv = split_needed(undecided_far, drawn, shifted)
    figures |= {"sense_offset_sigma_mv": sigma_mv, "sense_offset_drawn_mv": drawn, "sense_offset_undecided": undecided}

    _, cell_devices, fit = margin_bench.characterise(folder, header, netlist, vdd)
    values |= model_decks.margin_parameters(fit, cell_devices)

    decode = run_deck(folder, "decode_wordline", "* model: decoder and wordline", model_decks.decode_deck(), header,
                      netlist, levels)
    decode_ns, enable_ns, lead_ns = need(
        decode, ["clock_to_wordline_ns", "wordline_to_sense_ns", "timing_sense_lead_ns"], "decode_wordline")
    values["t_decode_wordline"] = decode_ns * 1e-9
    values["t_sense_enable"] = enable_ns * 1e-9

    # SAE's source leads WLEN's as the timing block's outputs do; a second run corrects what remains
    delay = lead_ns * 1e-9
    for _ in range(2):
        sense = run_deck(folder, "sense_output", "* model: sense amplifier and output", model_decks.sense_deck(delay),
                         header, netlist, levels)
        output_ns, gap_ns, split_mv, vssa_mv = need(
            sense, ["sense_to_output_ns", "wordline_to_sense_ns", "split_mv", "vssa_read_peak_mv"], "sense_output")
        if abs(gap_ns - enable_ns) * 1e-9 <= model_decks.SENSE_PLACEMENT:
            break
        delay += (enable_ns - gap_ns) * 1e-9
    else:
        raise ModelBenchError(f"sense_output fired SAE {gap_ns:.3f} ns after the wordline, not {enable_ns:.3f} ns")
    values["t_sense_output"] = output_ns * 1e-9
    values["vssa_read"] = vssa_mv * 1e-3
    figures["sense_split_mv"] = split_mv
    return values, figures


def main():
    start = time.monotonic()
    folder, header, netlist, vdd, corner = model_decks.environment("model/access_bench.py")
    if not ACCESS_DECK.is_file():
        raise ModelBenchError(f"{ACCESS_DECK} is missing")

    levels = model_decks.write_levels(folder, netlist)
    switch = sleep_decks.Switch(netlist)
    decks = [model_decks.decode_deck(), model_decks.sense_deck(1e-9), model_decks.cell_read_deck(),
             access_body(header), sleep_decks.sweep_deck(switch), sleep_decks.vssa_charge_deck(0.4),
             sleep_decks.vddp_charge_deck(), sleep_decks.footer_deck(0.4, 1e-12, ""),
             sleep_decks.header_deck(1e-12, ""), sleep_decks.always_on_deck(0.4)]
    model_decks.check_cells(decks, netlist, levels, "access")

    values, figures = block_parameters(folder, header, netlist, levels, vdd)
    program = model_decks.build_model(folder)

    def first_pass(table):
        unmeasured = {name: model_decks.UNMEASURED for name in model_decks.SLEEP_PARAMETERS}
        parameters = model_decks.write_parameters(folder / "model_vssa.params", values | unmeasured, corner,
                                                  "model/access_bench.py", SWITCHES_LATER)
        return model_decks.run_model(folder, parameters, vdd, program=program, sleep=table)[0]

    sleep_values, table, sleep_figures = sleep_decks.sleep_parameters(folder, header, netlist, levels, vdd, corner,
                                                                      switch, first_pass)
    values |= sleep_values
    parameters = model_decks.write_parameters(folder / "model.params", values, corner, "model/access_bench.py")
    model_figures, _ = model_decks.run_model(folder, parameters, vdd, program=program, sleep=table)
    model_time = model_access(model_figures)
    model_sleep = {name: float(model_figures.get(printed, "nan")) for name, printed in SLEEP_FIGURES.items()}

    transistors = run_deck(folder, "access", "* access: benches/access.sp on the transistors", access_body(header),
                           header, netlist, levels)
    measured = dict(zip(TRANSISTOR_FIGURES, need(transistors, list(TRANSISTOR_FIGURES), "access")))

    printed = {
        **measured,
        "model_error_pct": model_error_pct(model_time, measured["t_access_ns"] * 1e-9),
        "model_access_ns": model_time * 1e9,
        "t_decode_wordline_ns": values["t_decode_wordline"] * 1e9,
        "t_sense_enable_ns": values["t_sense_enable"] * 1e9,
        "t_sense_output_ns": values["t_sense_output"] * 1e9,
        "c_bitline_ff": values["c_bitline"] * 1e15,
        "i_cell_read_ua": values["i_cell_read"] * 1e6,
        "v_split_mv": values["v_split"] * 1e3,
        "model_vssa_read_mv": values["vssa_read"] * 1e3,
        **model_sleep,
        "t_footer_on_ns": values["t_footer_on"] * 1e9,
        "t_header_on_ns": values["t_header_on"] * 1e9,
        "i_header_off_na": values["i_header_off"] * 1e9,
        **sleep_figures,
        **figures,
        "transistor_deck_s": transistors["run_s"],
        "run_s": time.monotonic() - start,
    }
    model_decks.print_figures(printed)


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, margin_bench.SimulationError, model_decks.sequencer_bench.BenchError,
            cell_netlist.NetlistError, FileNotFoundError, ValueError, KeyError) as error:
        print(f"access_bench: {error}", file=sys.stderr)
        sys.exit(1)
