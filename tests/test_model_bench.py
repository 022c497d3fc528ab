import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import access_bench  # noqa: E402
import margin  # noqa: E402
import model_bench  # noqa: E402
import model_decks  # noqa: E402
import stimulus  # noqa: E402


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.partition("#")[0].strip()
        if line:
            name, _, value = line.partition("=")
            value = value.strip()
            values[name.strip()] = value if value == model_decks.UNMEASURED else float(value)
    return values


def model_names():
    """The names that the model's parameter_name function returns, in its order."""
    text = (ROOT / "rtl" / "dubhe_retain_model.sv").read_text()
    body = re.search(r"function automatic string parameter_name.*?endfunction", text, re.S)[0]
    return re.findall(r'^\s*\d+: return "(\w+)";', body, re.M)


def margin_case(path):
    values = read_parameters(path)
    fit = margin.Fit(*(values[f"margin_{name}"] for name in ("k", "a1", "a2", "a3", "a4", "a5")))
    devices = margin.Devices(*(values[name] for name in ("vth_p", "vth_n", "vth_ax", "sigma_p", "sigma_n", "sigma_ax",
                                                         "body_n")))
    return fit, devices, values["vssa_read"]


# parameter file

def test_writer_covers_every_name_the_model_reads():
    names = model_names()
    assert len(names) == 24
    assert list(model_decks.PARAMETERS) == names


def test_writer_and_model_allow_the_same_unmeasured_names():
    text = (ROOT / "rtl" / "dubhe_retain_model.sv").read_text()
    last = int(re.search(r"localparam int LAST_UNMEASURED = (\d+);", text)[1])
    assert model_decks.MAY_BE_UNMEASURED == set(model_names()[:last + 1])


def test_written_file_holds_each_value_once(tmp_path):
    values = read_parameters(CASES / "model_round.params")
    path = model_decks.write_parameters(tmp_path / "model.params", values, "tt")
    text = path.read_text()
    for name in model_names():
        assert len(re.findall(rf"(?m)^{name} = ", text)) == 1
    assert read_parameters(path) == pytest.approx(values, rel=1e-9)


def test_written_numbers_keep_their_sign_and_size(tmp_path):
    values = read_parameters(CASES / "model_round.params") | {"margin_a4": -0.375125757, "c_bitline": 9.14209e-15}
    written = read_parameters(model_decks.write_parameters(tmp_path / "model.params", values))
    assert written["margin_a4"] == -0.375125757
    assert written["c_bitline"] == 9.14209e-15


def test_unmeasured_names_are_written_as_such(tmp_path):
    values = read_parameters(CASES / "model_round.params")
    values |= {name: model_decks.UNMEASURED for name in model_decks.SLEEP_PARAMETERS}
    path = model_decks.write_parameters(tmp_path / "model.params", values, "tt", unmeasured_reason="no sleep deck")
    written = read_parameters(path)
    assert [name for name, value in written.items() if value == model_decks.UNMEASURED] == \
        list(model_decks.SLEEP_PARAMETERS)
    assert re.search(r"(?m)^t_header_on = unmeasured  # .*; no sleep deck$", path.read_text())


@pytest.mark.parametrize("name", ["margin_k", "sigma_ax", "body_n", "vssa_read"])
def test_unmeasured_flag_coefficient_fails(tmp_path, name):
    values = read_parameters(CASES / "model_round.params") | {name: model_decks.UNMEASURED}
    with pytest.raises(model_decks.ModelBenchError, match=f"{name} must be measured"):
        model_decks.write_parameters(tmp_path / "model.params", values)
    assert not (tmp_path / "model.params").exists()


@pytest.mark.parametrize("name", ["t_decode_wordline", "v_split", "i_header_off", "body_n", "vssa_read"])
def test_missing_figure_fails(tmp_path, name):
    values = read_parameters(CASES / "model_round.params")
    del values[name]
    with pytest.raises(model_decks.ModelBenchError, match=f"no figure for {name}"):
        model_decks.write_parameters(tmp_path / "model.params", values)
    assert not (tmp_path / "model.params").exists()


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2e-9", "Unmeasured", None, True])
def test_figure_that_is_no_number_fails(tmp_path, value):
    values = read_parameters(CASES / "model_round.params") | {"t_sense_output": value}
    with pytest.raises(model_decks.ModelBenchError, match="t_sense_output is"):
        model_decks.write_parameters(tmp_path / "model.params", values)


def test_negative_current_fails(tmp_path):
    values = read_parameters(CASES / "model_round.params") | {"i_header_off": -1e-12}
    with pytest.raises(model_decks.ModelBenchError, match="i_header_off is -1e-12, below zero"):
        model_decks.write_parameters(tmp_path / "model.params", values)


def test_unknown_name_fails(tmp_path):
    values = read_parameters(CASES / "model_round.params") | {"t_precharge": 1e-9}
    with pytest.raises(model_decks.ModelBenchError, match="no parameter t_precharge"):
        model_decks.write_parameters(tmp_path / "model.params", values)


# floor points

@pytest.mark.parametrize("floor", [0.49000887, 0.862])
def test_floor_points_surround_the_floor(floor):
    points = model_bench.floor_points(floor)
    near_below = [point for point in points if floor - 0.010 - 1e-12 <= point < floor]
    near_above = [point for point in points if floor < point <= floor + 0.010 + 1e-12]
    assert len(near_below) + len(near_above) >= 5
    assert near_below and near_above
    assert any(abs(point - (floor - 0.1)) < 1e-9 for point in points)
    assert any(abs(point - (floor + 0.1)) < 1e-9 for point in points)
    assert all(abs(point - floor) >= 0.001 - 1e-12 for point in points)
    assert points == sorted(points)


@pytest.mark.parametrize("floor", [0.05, -0.2, math.nan])
def test_floor_with_no_room_below_fails(floor):
    with pytest.raises(model_decks.ModelBenchError, match="leaves no supply points"):
        model_bench.floor_points(floor)


def test_floor_parameters_hold_only_what_the_flag_needs(tmp_path):
    fit, devices, _ = margin_case(CASES / "model_round.params")
    values = model_bench.floor_parameters(fit, devices, 0.025)
    assert {name for name, value in values.items() if value == model_decks.UNMEASURED} == \
        set(model_decks.ACCESS_PARAMETERS) | set(model_decks.SLEEP_PARAMETERS)
    assert values["vssa_read"] == 0.025
    assert values["margin_a4"] == fit.a4 and values["body_n"] == devices.body_n
    written = read_parameters(model_decks.write_parameters(tmp_path / "model.params", values))
    assert written["margin_k"] == pytest.approx(fit.k, rel=1e-9)


# the margin model's verdict, on both sides of its floor

@pytest.mark.parametrize("case, at_model_limit", [("model_round.params", True), ("model_wide_sigma.params", False)])
@pytest.mark.parametrize("offset, fails", [(-0.002, True), (0.002, False), (-0.1, True), (0.1, False)])
def test_margin_verdict_on_both_sides_of_the_floor(case, at_model_limit, offset, fails):
    fit, devices, vssa = margin_case(CASES / case)
    floor, limit = margin.supply_floor(fit, devices, vssa)
    assert limit == at_model_limit
    assert model_bench.python_fails(fit, devices, vssa, floor + offset, floor, limit) == fails


def test_floor_misses_counts_each_disagreement():
    fit, devices, vssa = margin_case(CASES / "model_wide_sigma.params")
    floor, limit = margin.supply_floor(fit, devices, vssa)
    points = model_bench.floor_points(floor)
    agreeing = {round(point, 9): "1" if point < floor else "0" for point in points}
    assert model_bench.floor_misses(fit, devices, vssa, floor, limit, points, agreeing) == 0
    below, above = round(points[3], 9), round(points[-2], 9)
    flipped = agreeing | {below: "0", above: "1"}
    assert model_bench.floor_misses(fit, devices, vssa, floor, limit, points, flipped) == 2


@pytest.mark.parametrize("flag", [None, "x"])
def test_floor_point_without_a_flag_fails(flag):
    fit, devices, vssa = margin_case(CASES / "model_round.params")
    floor, limit = margin.supply_floor(fit, devices, vssa)
    points = model_bench.floor_points(floor)
    flags = {round(point, 9): "0" for point in points}
    if flag is None:
        del flags[round(points[0], 9)]
    else:
        flags[round(points[0], 9)] = flag
    with pytest.raises(model_decks.ModelBenchError, match="gave no read_fail flag"):
        model_bench.floor_misses(fit, devices, vssa, floor, limit, points, flags)


# the model in its testbench, with unmeasured parameters

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_decks.build_model(tmp_path_factory.mktemp("model_bench"))


@pytest.mark.parametrize("case", ["model_round.params", "model_wide_sigma.params"])
def test_floor_check_runs_on_the_fit_alone(program, tmp_path, case):
    fit, devices, vssa = margin_case(CASES / case)
    parameters = model_decks.write_parameters(tmp_path / "model.params", model_bench.floor_parameters(fit, devices, vssa))
    floor, limit = margin.supply_floor(fit, devices, vssa)
    points = model_bench.floor_points(floor)
    _, flags = model_decks.run_model(tmp_path, parameters, 1.2, points, program)
    assert len(flags) == len(points)
    assert [flags[round(point, 9)] for point in points] == ["1" if point < floor else "0" for point in points]
    assert model_bench.floor_misses(fit, devices, vssa, floor, limit, points, flags) == 0


def test_read_without_sleep_parameters(program, tmp_path):
    values = read_parameters(CASES / "model_round.params")
    values |= {name: model_decks.UNMEASURED for name in model_decks.SLEEP_PARAMETERS}
    parameters = model_decks.write_parameters(tmp_path / "model.params", values)
    figures, flags = model_decks.run_model(tmp_path, parameters, 1.2, program=program)
    assert not flags
    # model_round.params: t_sense_enable 2.0 ns plus t_sense_output 0.4 ns
    assert access_bench.model_access(figures) == pytest.approx(2.4e-9, abs=1e-15)
    log = (tmp_path / "model_bench_tb.log").read_text()
    assert "t_wake is not a number" in log and "the sleep currents that need them are not a number" in log


def test_read_without_access_parameters_stops(program, tmp_path):
    fit, devices, vssa = margin_case(CASES / "model_round.params")
    parameters = model_decks.write_parameters(tmp_path / "model.params", model_bench.floor_parameters(fit, devices, vssa))
    with pytest.raises(model_decks.sequencer_bench.BenchError, match="needs t_decode_wordline, .*v_split, which"):
        model_decks.run_model(tmp_path, parameters, 1.2, program=program)


def test_unmeasured_flag_coefficient_stops_the_model(program, tmp_path):
    text = (CASES / "model_round.params").read_text()
    path = tmp_path / "model.params"
    path.write_text(re.sub(r"(?m)^sigma_n = \S+", "sigma_n = unmeasured", text))
    with pytest.raises(model_decks.sequencer_bench.BenchError, match="sigma_n must be measured"):
        model_decks.run_model(tmp_path, path, 1.2, [0.5], program)


# bitline capacitance from the extracted column

def test_bitline_capacitance_sums_the_larger_side():
    # BL: 1 + 2 + 0.5 fF, BLB: 1 + 4 fF; the capacitor between them counts on both
    assert model_decks.bitline_capacitance(CASES / "model_bench_column.spice") == pytest.approx(5e-15)


def test_bitline_capacitance_needs_the_extracted_column(tmp_path):
    text = (CASES / "model_bench_column.spice").read_text()
    plain = tmp_path / "schematic.spice"
    plain.write_text("\n".join(line for line in text.splitlines() if not line.startswith("C")))
    with pytest.raises(model_decks.ModelBenchError, match="not the extracted column"):
        model_decks.bitline_capacitance(plain)


def test_sense_devices_found_by_their_nets():
    devices = model_decks.sense_devices(CASES / "model_bench_column.spice")
    assert [name for name, _, _ in devices["input"]] == ["x1", "x2"]
    assert [name for name, _, _ in devices["latch_n"]] == ["x4"]
    assert [name for name, _, _ in devices["latch_p"]] == ["x6"]
    assert devices["input"][0][1:] == pytest.approx((2e-6, 0.13e-6))


# the model's access time from its own read, and its error against the transistors

FIGURES = {"access_clock_ns": "2.100000000", "t_decode_wordline_ns": "0.750000000",
           "t_access_wordline_ns": "1.350000000", "q_read": "a5c3", "read_fail": "0", "sense_fail": "0"}


def test_model_access_from_the_read():
    assert access_bench.model_access(FIGURES) == pytest.approx(1.35e-9, abs=1e-18)


@pytest.mark.parametrize("change, message", [
    ({"q_read": "xxxx", "read_fail": "1"}, "the model read xxxx where a5c3 was written"),
    ({"access_clock_ns": "2.300000000"}, "not its own t_access_wordline"),
])
def test_model_access_refuses_a_wrong_read(change, message):
    with pytest.raises(model_decks.ModelBenchError, match=message):
        access_bench.model_access(FIGURES | change)


def test_model_access_needs_every_figure():
    figures = dict(FIGURES)
    del figures["t_access_wordline_ns"]
    with pytest.raises(model_decks.ModelBenchError, match="printed no t_access_wordline_ns"):
        access_bench.model_access(figures)


@pytest.mark.parametrize("model, transistors, error", [(1.5e-9, 1.2e-9, 25.0), (0.9e-9, 1.2e-9, 25.0),
                                                       (1.2e-9, 1.5e-9, 20.0), (1.2e-9, 1.2e-9, 0.0)])
def test_model_error_against_the_transistors(model, transistors, error):
    assert access_bench.model_error_pct(model, transistors) == pytest.approx(error, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("transistors", [0.0, -1.2e-9, math.nan])
def test_model_error_needs_a_transistor_time(transistors):
    with pytest.raises(model_decks.ModelBenchError, match="not above zero"):
        access_bench.model_error_pct(1.2e-9, transistors)


# the access deck as the bench runs it

def header(tmp_path, *lines):
    path = tmp_path / "header.spice"
    path.write_text("\n".join(["* corner", ".param vdd=1.2", *lines]) + "\n")
    return path


def test_access_body_drops_title_include_and_end(tmp_path):
    body = access_bench.access_body(header(tmp_path))
    deck = (ROOT / "benches" / "access.sp").read_text().splitlines()
    assert deck[0] not in body
    assert not [line for line in body if line.lower().startswith(".include") or line.lower() == ".end"]
    assert ".endc" in body
    assert ".param load_scale=1" in body
    assert len(body) == len(deck) - 3


def test_access_body_takes_the_headers_load_scale(tmp_path):
    body = access_bench.access_body(header(tmp_path, ".param load_scale=0.7"))
    assert not [line for line in body if line.startswith(".param load_scale")]
    assert "cload_q0 q0 0 {5e-15*load_scale}" in body


@pytest.mark.parametrize("includes", [0, 2])
def test_access_body_needs_one_include_of_the_macro(tmp_path, includes):
    lines = [line for line in (ROOT / "benches" / "access.sp").read_text().splitlines()
             if line != ".include spice/dubhe_retain.sp"]
    deck = tmp_path / "access.sp"
    deck.write_text("\n".join(lines[:1] + [".include spice/dubhe_retain.sp"] * includes + lines[1:]) + "\n")
    with pytest.raises(model_decks.ModelBenchError, match="does not include spice/dubhe_retain.sp once"):
        access_bench.access_body(header(tmp_path), deck)


def access_control():
    """The control section of benches/access.sp, measures and all."""
    lines = (ROOT / "benches" / "access.sp").read_text().splitlines()
    return lines[lines.index(".control"):lines.index(".endc") + 1]


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{when * 1e9:.4f}n {level:.6g}" for when, level in points) + ")"


def pulse(base, times_levels):
    """A base level with a triangle at each (time, level)."""
    points = [(0.0, base)]
    for when, level in times_levels:
        points += [(when - 0.5e-9, base), (when, level), (when + 0.5e-9, base)]
    return points + [(200e-9, base)]


def probe_deck(read_q, splits, vssa, vddp, missing_fall=None):
    """Sources in place of the macro, with the access deck's node names: each read's WL 50 % 1 ns after its
    edge, SAE 50 % wl_to_sae later, Q j at its time after the edge, BL minus BLB of each column held at its
    split around SAE, and a VSSA peak and a VDDP dip in each read's cycle and in the write's."""
    s = stimulus.access_bench()
    one, write, zero = s.marks["read_one"], s.marks["write_zero"], s.marks["read_zero"]
    vdd = 1.2
    edges = {"one": one, "zero": zero}
    wl, sae = [(0.0, 0)], [(0.0, 0)]
    for tag, edge in edges.items():
        wl += [(edge + 0.95e-9, 0), (edge + 1.05e-9, vdd), (edge + 3e-9, vdd), (edge + 3.1e-9, 0)]
        rise = edge + 1e-9 + read_q[tag]["sae"]
        sae += [(rise - 0.05e-9, 0), (rise + 0.05e-9, vdd), (edge + 10e-9, vdd), (edge + 10.1e-9, 0)]
    array, top = [], [f"vvdd vdd 0 {vdd}", "vready ready 0 1.2", pwl("vclk", "clk", [(0, 0), (1e-9, vdd)])]
    for j in range(16):
        high = read_q["one"]["q"][j]
        falls = [] if j == missing_fall else [(zero + read_q["zero"]["q"][j] - 0.05e-9, vdd),
                                              (zero + read_q["zero"]["q"][j] + 0.05e-9, 0)]
        top.append(pwl(f"vq{j}", f"q{j}", [(0.0, 0), (one + high - 0.05e-9, 0), (one + high + 0.05e-9, vdd), *falls]))
        low_one, low_zero = vdd - splits["one"][j], vdd - splits["zero"][j]
        blb = [(0.0, vdd), (one + 0.5e-9, vdd), (one + 0.6e-9, low_one), (one + 5e-9, low_one), (one + 5.1e-9, vdd)]
        bl = [(0.0, vdd), (zero + 0.5e-9, vdd), (zero + 0.6e-9, low_zero), (zero + 5e-9, low_zero),
              (zero + 5.1e-9, vdd)]
        array += [pwl(f"vbl{j}", f"bl{j}", bl), pwl(f"vblb{j}", f"blb{j}", blb)]
    macro = [pwl("vwl", "wl15", wl), pwl("vsae", "sae_i", sae),
             pwl("vvssa", "vssa", pulse(0.0, [(one + 2e-9, vssa["one"]), (write + 2e-9, vssa["write"]),
                                              (zero + 2e-9, vssa["zero"])])),
             pwl("vvddp", "vddp", pulse(vdd, [(one + 2e-9, vddp["one"]), (write + 2e-9, vddp["write"]),
                                              (zero + 2e-9, vddp["zero"])]))]
    return [".subckt probe_array", *array, ".ends probe_array",
            ".subckt probe_macro", "xarray probe_array", *macro, ".ends probe_macro",
            "xdut probe_macro", *top, *access_control()]


def read_times(slow_one):
    """Q times after the edge: the last Q of one read at 2.6 ns, of the other at 2.4 ns, in other columns."""
    one = [2.0e-9 + 0.01e-9 * j for j in range(16)]
    zero = [2.0e-9 + 0.01e-9 * j for j in range(16)]
    one[7], zero[3] = (2.6e-9, 2.4e-9) if slow_one else (2.4e-9, 2.6e-9)
    return {"one": {"q": one, "sae": 0.8e-9 if slow_one else 0.9e-9},
            "zero": {"q": zero, "sae": 0.9e-9 if slow_one else 0.8e-9}}


def run_probe(tmp_path, body):
    empty = tmp_path / "netlist.spice"
    empty.write_text("* nothing\n")
    return model_decks.run_deck(tmp_path, "access", "* access deck's measures on sources", body, header(tmp_path),
                                empty)


@pytest.mark.parametrize("worst_first", [True, False])
def test_access_deck_takes_the_worse_read(tmp_path, worst_first):
    splits = {"one": [0.30] * 16, "zero": [0.30] * 16}
    small, smaller = (splits["zero"], splits["one"]) if worst_first else (splits["one"], splits["zero"])
    small[4], smaller[9] = 0.15, 0.12
    vssa = {"one": 0.030 if worst_first else 0.018, "zero": 0.018 if worst_first else 0.030, "write": 0.080}
    vddp = {"one": 1.08 if worst_first else 1.14, "zero": 1.14 if worst_first else 1.08, "write": 0.90}
    values = run_probe(tmp_path, probe_deck(read_times(worst_first), splits, vssa, vddp))
    figures = dict(zip(access_bench.TRANSISTOR_FIGURES, model_decks.need(values, list(access_bench.TRANSISTOR_FIGURES),
                                                                         "access")))
    # WL 50 % 1.0 ns after the edge, the last Q 2.6 ns after it; the write's cycle is no read
    assert figures == pytest.approx({"t_access_ns": 1.6, "split_mv": 120.0, "wl_to_sae_ns": 0.9, "vssa_read_mv": 30.0,
                                     "vddp_min_mv": 1080.0, "vddp_droop_pct": 10.0}, rel=1e-4)
    assert (tmp_path / "access_waveforms.txt").is_file()


def test_access_deck_fails_on_a_q_that_never_moves(tmp_path):
    splits = {"one": [0.30] * 16, "zero": [0.30] * 16}
    body = probe_deck(read_times(True), splits, {"one": 0.02, "zero": 0.02, "write": 0.02},
                      {"one": 1.1, "zero": 1.1, "write": 1.1}, missing_fall=5)
    with pytest.raises(model_decks.ModelBenchError, match="ngspice failed on access.sp"):
        run_probe(tmp_path, body)


# the split that the sense amplifier needs, from the offset searches

def test_split_needed_by_hand():
    # shifts of 3.0, 1.5 and 0.3 mV from the drawn -2.8 mV: sigma sqrt(2 (9 + 2.25 + 0.09)) mV
    split, sigma_mv = access_bench.split_needed(0, -2.8, [0.2, -1.3, -3.1])
    assert sigma_mv == pytest.approx(math.sqrt(22.68), rel=1e-12)
    assert split == pytest.approx((2.8 + 5 * math.sqrt(22.68)) * 1e-3, rel=1e-12)
    assert access_bench.split_needed(0, 2.8, [-0.2, 1.3, 3.1]) == pytest.approx((split, sigma_mv), rel=1e-12)


@pytest.mark.parametrize("undecided, drawn, shifted, message", [
    (1, -2.8, [0.2, -1.3, -3.1], "left undecided 1 times by an input more than 0.5 mV from the offset found"),
    (0, -99.95, [0.2, -1.3, -3.1], "drawn offset -99.95 mV is at the search's span"),
    (0, -2.8, [7.2, -1.3, -3.1], "shifted offset 7.20 mV is at its search's span"),
    (0, -2.8, [0.2, -1.3, -12.8], "shifted offset -12.80 mV is at its search's span"),
])
def test_split_needed_refuses_an_unfinished_search(undecided, drawn, shifted, message):
    with pytest.raises(model_decks.ModelBenchError, match=message):
        access_bench.split_needed(undecided, drawn, shifted)


# the decks follow the hand-written levels

def test_array_instance_follows_the_array_ports():
    ports, _ = model_decks.subcircuit(ROOT / "spice" / "dubhe_array.sp", "dubhe_array")
    line = model_decks.array()[0].split()
    assert line[0] == "xarray" and line[-1] == "dubhe_array" and len(line) == len(ports) + 2
    nets = dict(zip(ports, line[1:-1]))
    assert nets["WL[15]"] == "wl15" and nets["WL[0]"] == "wl0" and nets["Q[3]"] == "qp3"
    assert nets["D[7]"] == "dd" and nets["CLK"] == "wclk" and nets["VSS"] == "0"


def test_instance_connects_by_port_name(tmp_path):
    level = tmp_path / "level.sp"
    level.write_text(".subckt block A[1] A[0] EN\n+ Y VSS\nx1 Y A[0] VSS sg13g2_inv_1\n.ends block\n")
    assert model_decks.instance("xb", "block", level, {"A": "a{}", "EN": "en", "Y": "y", "VSS": "0"}) == \
        "xb a1 a0 en y 0 block"
    assert model_decks.instance("xb", "block", level, {"A": "a", "EN": "en", "Y": "y", "VSS": "0"}) == \
        "xb a a en y 0 block"
    with pytest.raises(model_decks.ModelBenchError, match="no net for port EN of block"):
        model_decks.instance("xb", "block", level, {"A": "a{}", "Y": "y", "VSS": "0"})


TOP = """.subckt dubhe_retain CLK VSS
xsequencer CLK ISO_S VDDC VSS dubhe_sequencer
xiso_drive ISO ISO_S VDDC VSS sg13g2_buf_8
xiso_b_drive ISO_B ISO_S VDDC VSS sg13g2_inv_2
{gate}
xisolation ISO WEN WEN_I VDDC VSS dubhe_isolation
.ends dubhe_retain
"""


@pytest.mark.parametrize("gate, expected", [
    ("xwrite_clock WCLK CLK WEN_I VDDP VSS sg13g2_or2_2", ["xwrite_clock wclk clk wen_i vddp 0 sg13g2_or2_2"]),
    ("xwrite_open WOPEN CLK WEN_I VDDP VSS sg13g2_nor2_1\nxwrite_clock WCLK WOPEN ISO VDDP VSS sg13g2_nor2_2",
     ["xwrite_clock wclk wopen iso vddp 0 sg13g2_nor2_2", "xwrite_open wopen clk wen_i vddp 0 sg13g2_nor2_1"]),
])
def test_write_gates_copied_from_the_top_level(tmp_path, gate, expected):
    top = tmp_path / "top.sp"
    top.write_text(TOP.format(gate=gate))
    gates = model_decks.macro_gates(top=top)
    assert [line for line in gates if "wclk" in line or "wopen" in line] == expected
    assert "xiso_drive iso iso_s vddc 0 sg13g2_buf_8" in gates
    assert "xiso_b_drive iso_b iso_s vddc 0 sg13g2_inv_2" in gates
    assert not [line for line in gates if "dubhe_" in line]


def test_write_gate_without_a_driver_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(TOP.format(gate="* no write gate"))
    with pytest.raises(model_decks.ModelBenchError, match="no kit gate drives WCLK"):
        model_decks.macro_gates(top=top)


def test_access_bench_lists_the_kit_cells_that_its_decks_instance():
    """Every kit cell that the hand-written levels, the access deck or the block decks instance directly is in
    the access bench's cell list."""
    import tomllib
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "dubhe.toml").read_text())["bench"]}
    listed = set(benches["access"]["cell"])
    texts = [(ROOT / "spice" / name).read_text() for name in ("dubhe_retain.sp", "dubhe_array.sp", "dubhe_decoder.sp",
                                                              "dubhe_isolation.sp")]
    texts.append((ROOT / "benches" / "access.sp").read_text())
    import sleep_decks
    netlist = ROOT / "build" / "dubhe_power_switch.spice"
    switch = sleep_decks.Switch(netlist)
    texts += ["\n".join(deck) for deck in (model_decks.decode_deck(), model_decks.sense_deck(1e-9),
                                           model_decks.cell_read_deck(), sleep_decks.sweep_deck(switch),
                                           sleep_decks.vssa_charge_deck(0.4), sleep_decks.vddp_charge_deck(),
                                           sleep_decks.footer_deck(0.4, 1e-12, ""), sleep_decks.header_deck(1e-12, ""),
                                           sleep_decks.always_on_deck(0.4))]
    used = set(re.findall(r"\bsg13g2_\w+", "\n".join(texts)))
    assert used <= listed, sorted(used - listed)
