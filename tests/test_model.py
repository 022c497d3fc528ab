import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROUND = CASES / "model_round.params"
WIDE_SIGMA = CASES / "model_wide_sigma.params"
HARNESS = ROOT / "tests" / "model_tb.sv"

sys.path.insert(0, str(ROOT / "model"))
import margin  # noqa: E402

spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# model_round.params by hand, with the harness's 20 ns clock and PD falling 0.1 ns after an edge
T_BITLINE = 50e-15 * 0.1 / 20e-6 * 1e9
T_WORDLINE_TO_Q = 2.0 + 0.4
T_CLOCK_TO_Q = 1.0 + T_WORDLINE_TO_Q
T_WAKE = 4 * 20 - 0.1 + T_CLOCK_TO_Q
I_RETENTION = 256 * 0.1 + 16 * 0.5 + 4.0
I_ALWAYS_ON = 100.0


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return bench.build(tmp_path_factory.mktemp("model"), "model_tb", [HARNESS, bench.MODEL])


def run(program, parameters, **plusargs):
    text = bench.simulate(program, f"+params={parameters}", *(f"+{name}={value}" for name, value in plusargs.items()))
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = value.strip()
    return figures


def number(figures, name):
    return float(figures[name])


def fatal(program, parameters):
    done = subprocess.run(["vvp", "-n", str(program), f"+params={parameters}"], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def variant(tmp_path, **values):
    lines = []
    for line in ROUND.read_text().splitlines():
        name = line.partition("=")[0].strip()
        lines.append(f"{name} = {values.pop(name)!r}" if name in values else line)
    assert not values, f"no such lines: {values}"
    path = tmp_path / "variant.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.partition("#")[0].strip()
        if line:
            name, _, value = line.partition("=")
            values[name.strip()] = float(value)
    fit = margin.Fit(*(values[f"margin_{name}"] for name in ("k", "a1", "a2", "a3", "a4", "a5")))
    devices = margin.Devices(*(values[name] for name in ("vth_p", "vth_n", "vth_ax", "sigma_p", "sigma_n", "sigma_ax", "body_n")))
    return fit, devices, values["vssa_read"]


# known answers

def test_round_case_by_hand(program):
    figures = run(program, ROUND)
    assert number(figures, "t_bitline_ns") == pytest.approx(T_BITLINE, abs=1e-9)
    assert number(figures, "t_access_wordline_ns") == pytest.approx(T_WORDLINE_TO_Q, abs=1e-9)
    assert number(figures, "t_access_clock_ns") == pytest.approx(T_CLOCK_TO_Q, abs=1e-9)
    assert number(figures, "access_ns") == pytest.approx(T_CLOCK_TO_Q, abs=1e-6)
    assert number(figures, "unknown_from_edge_ns") == pytest.approx(0.0, abs=1e-6)
    assert number(figures, "wake_ns") == pytest.approx(T_WAKE, abs=1e-6)
    assert number(figures, "model_wake_ns") == pytest.approx(T_WAKE, abs=1e-6)
    assert number(figures, "i_retention_na") == pytest.approx(I_RETENTION, abs=1e-9)
    assert number(figures, "i_always_on_na") == pytest.approx(I_ALWAYS_ON, abs=1e-9)
    assert figures["q_read"] == "a5c3"
    assert figures["q_asleep"] == "0000"
    assert figures["read_fail"] == "0"
    assert figures["sense_fail"] == "0"


# each term doubled or more, alone: (name, value, figure, expected)
TERMS = [
    ("t_decode_wordline", 3e-9, "access_ns", T_CLOCK_TO_Q + 2.0),
    ("t_decode_wordline", 3e-9, "t_access_wordline_ns", T_WORDLINE_TO_Q),
    ("t_sense_enable", 5e-9, "access_ns", T_CLOCK_TO_Q + 3.0),
    ("t_sense_enable", 5e-9, "t_access_wordline_ns", T_WORDLINE_TO_Q + 3.0),
    ("t_sense_output", 1.6e-9, "access_ns", T_CLOCK_TO_Q + 1.2),
    ("t_sense_output", 1.6e-9, "t_access_wordline_ns", T_WORDLINE_TO_Q + 1.2),
    ("c_bitline", 100e-15, "t_bitline_ns", 2 * T_BITLINE),
    ("c_bitline", 100e-15, "access_ns", T_CLOCK_TO_Q),
    ("i_cell_read", 40e-6, "t_bitline_ns", T_BITLINE / 2),
    ("v_split", 0.3, "t_bitline_ns", 3 * T_BITLINE),
    # footer on at the first edge after PD falls, ready 75 ns later, after the read edge at 80 ns
    ("t_footer_on", 75e-9, "wake_ns", 20 + 75 - 0.1 + T_CLOCK_TO_Q),
    # header on at the second edge, ready 50 ns later
    ("t_header_on", 50e-9, "wake_ns", 40 + 50 - 0.1 + T_CLOCK_TO_Q),
    ("t_header_on", 50e-9, "model_wake_ns", 40 + 50 - 0.1 + T_CLOCK_TO_Q),
    ("i_cell_leak", 0.2e-9, "i_retention_na", I_RETENTION + 256 * 0.1),
    ("i_column_leak", 1e-9, "i_retention_na", I_RETENTION + 16 * 0.5),
    ("i_header_off", 8e-9, "i_retention_na", I_RETENTION + 4.0),
    ("i_always_on_leak", 200e-9, "i_retention_na", I_RETENTION),
    ("i_always_on_leak", 200e-9, "i_always_on_na", 2 * I_ALWAYS_ON),
]


@pytest.mark.parametrize("name, value, figure, expected", TERMS, ids=[f"{t[0]}-{t[2]}" for t in TERMS])
def test_each_term_by_hand(program, tmp_path, name, value, figure, expected):
    figures = run(program, variant(tmp_path, **{name: value}))
    assert number(figures, figure) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("plusargs, expected", [
    ({"period": 30}, 4 * 30 - 0.1 + T_CLOCK_TO_Q),
    ({"pd_delay": 5}, 4 * 20 - 5 + T_CLOCK_TO_Q),
])
def test_wake_counts_sequencer_cycles(program, plusargs, expected):
    figures = run(program, ROUND, **plusargs)
    assert number(figures, "wake_ns") == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("c_bitline, failed", [(0.39e-12, 0), (0.41e-12, 1)])
def test_sense_failure_on_both_sides(program, tmp_path, c_bitline, failed):
    # t_bitline = C * 0.1 V / 20 uA against SAE at 2 ns: 1.95 ns passes, 2.05 ns fails
    figures = run(program, variant(tmp_path, c_bitline=c_bitline))
    assert figures["sense_fail"] == str(failed)
    assert figures["q_unknown"] == str(failed)


# read margin against model/margin.py

@pytest.mark.parametrize("case", [ROUND, WIDE_SIGMA], ids=["round", "wide_sigma"])
@pytest.mark.parametrize("vdd", [0.9, 1.2, 1.32])
def test_margin_matches_python(program, case, vdd):
    fit, devices, vssa = read_parameters(case)
    predicted = margin.predict(fit, devices, vdd, vssa)
    figures = run(program, case, vdd=vdd)
    assert number(figures, "margin_mean_mv") == pytest.approx(1000 * predicted.mean, abs=1e-4)
    assert number(figures, "margin_sigma_mv") == pytest.approx(1000 * predicted.sigma, abs=1e-4)
    assert number(figures, "margin_m4s_mv") == pytest.approx(1000 * predicted.mean_minus_4sigma, abs=1e-4)


@pytest.mark.parametrize("case, at_model_limit", [(ROUND, True), (WIDE_SIGMA, False)], ids=["round", "wide_sigma"])
@pytest.mark.parametrize("offset, failed", [(-0.002, 1), (0.002, 0)], ids=["below", "above"])
def test_read_failure_on_both_sides_of_the_floor(program, case, at_model_limit, offset, failed):
    fit, devices, vssa = read_parameters(case)
    floor, limit = margin.supply_floor(fit, devices, vssa)
    assert limit == at_model_limit
    figures = run(program, case, vdd=floor + offset)
    assert figures["read_fail"] == str(failed)
    assert figures["q_unknown"] == str(failed)


def test_read_failure_follows_the_supply(program):
    fit, devices, vssa = read_parameters(WIDE_SIGMA)
    floor, _ = margin.supply_floor(fit, devices, vssa)
    figures = run(program, WIDE_SIGMA, vdd=1.2, vdd_late=floor - 0.01)
    assert figures["read_fail"] == "0"
    assert figures["q_read"] == "a5c3"
    assert figures["read_fail_late"] == "1"
    assert figures["q_late"] == "xxxx"


# parameter files that must stop the model

def test_missing_file_fails(program, tmp_path):
    absent = tmp_path / "absent.params"
    status, text = fatal(program, absent)
    assert status != 0
    assert f"cannot open parameter file {absent}" in text


def test_no_plusarg_fails(program):
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no parameter file" in done.stdout + done.stderr


@pytest.mark.parametrize("case, message", [
    ("model_garbled.params", "line 3: \"2.0 ns\" is not a number"),
    ("model_no_equals.params", "line 3: expected 'name = number'"),
    ("model_unknown_name.params", "line 3: unknown parameter t_precharge"),
    ("model_duplicate_name.params", "line 4: t_decode_wordline already given on line 2"),
    ("model_negative.params", "line 2: i_cell_read must be above zero"),
    ("model_missing_name.params", "has no line for vssa_read"),
])
def test_bad_file_fails(program, case, message):
    path = CASES / case
    status, text = fatal(program, path)
    assert status != 0
    assert f"{path} {message}" in text
