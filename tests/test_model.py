import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROUND = CASES / "model_round.params"
ROUND_SLEEP = CASES / "model_round.sleep"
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
# model_round.sleep: 256 cells of 0.1 nA into VSSA meet the clamp's 100 nA per volt at 256 mV
VSSA_SLEEP = 256 * 0.1 / 100 * 1000
I_RETENTION = 256 * 0.1 + 16 * 0.5 + 4.0
I_ALWAYS_ON = 100.0


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return bench.build(tmp_path_factory.mktemp("model"), "model_tb", [HARNESS, bench.MODEL])


def run(program, parameters, sleep=ROUND_SLEEP, **plusargs):
    arguments = [f"+params={parameters}"] + ([f"+sleep={sleep}"] if sleep else [])
    text = bench.simulate(program, *arguments, *(f"+{name}={value}" for name, value in plusargs.items()))
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = value.strip()
    return figures


def number(figures, name):
    return float(figures[name])


def fatal(program, parameters, sleep=None):
    arguments = [f"+params={parameters}"] + ([f"+sleep={sleep}"] if sleep else [])
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def sleep_variant(tmp_path, column, scale=1.0, offset=0.0):
    """model_round.sleep with one current column scaled and offset (A), the others kept."""
    lines = []
    for line in ROUND_SLEEP.read_text().splitlines():
        if line.startswith("#"):
            lines.append(line)
            continue
        words = line.split()
        words[column] = repr(float(words[column]) * scale + offset)
        lines.append(" ".join(words))
    path = tmp_path / "variant.sleep"
    path.write_text("\n".join(lines) + "\n")
    return path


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
    assert number(figures, "vssa_sleep_mv") == pytest.approx(VSSA_SLEEP, abs=1e-6)
    assert number(figures, "i_cell_leak_na") == pytest.approx(0.1, abs=1e-9)
    assert number(figures, "i_column_leak_na") == pytest.approx(0.5, abs=1e-9)
    assert number(figures, "i_clamp_na") == pytest.approx(25.6, abs=1e-6)
    assert number(figures, "i_footer_na") == pytest.approx(0.0, abs=1e-9)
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
    ("i_header_off", 8e-9, "i_retention_na", I_RETENTION + 4.0),
    ("i_header_off", 8e-9, "vssa_sleep_mv", VSSA_SLEEP),
    ("i_always_on_leak", 200e-9, "i_retention_na", I_RETENTION),
    ("i_always_on_leak", 200e-9, "i_always_on_na", 2 * I_ALWAYS_ON),
]


@pytest.mark.parametrize("name, value, figure, expected", TERMS, ids=[f"{t[0]}-{t[2]}" for t in TERMS])
def test_each_term_by_hand(program, tmp_path, name, value, figure, expected):
    figures = run(program, variant(tmp_path, **{name: value}))
    assert number(figures, figure) == pytest.approx(expected, abs=1e-6)


# each column of the sleep sweeps changed alone: (column, scale, offset in A, figure, expected)
SLEEP_TERMS = [
    (1, 2.0, 0.0, "i_retention_na", I_RETENTION + 256 * 0.1),
    (1, 2.0, 0.0, "vssa_sleep_mv", VSSA_SLEEP),
    (2, 2.0, 0.0, "vssa_sleep_mv", 2 * VSSA_SLEEP),
    (2, 2.0, 0.0, "i_retention_na", I_RETENTION),
    (3, 2.0, 0.0, "i_retention_na", I_RETENTION + 16 * 0.5),
    # 16 columns' paths of 0.4 nA into VSSA add 6.4 nA to the cells' 25.6
    (4, 1.0, 0.4e-9, "vssa_sleep_mv", (25.6 + 6.4) / 100 * 1000),
    (5, 0.5, 0.0, "vssa_sleep_mv", 2 * VSSA_SLEEP),
    (5, 0.5, 0.0, "i_clamp_na", 25.6),
    # a footer of 10 nA leaves 15.6 nA to the clamp
    (6, 1.0, 10e-9, "vssa_sleep_mv", 15.6 / 100 * 1000),
    (6, 1.0, 10e-9, "i_footer_na", 10.0),
]


@pytest.mark.parametrize("column, scale, offset, figure, expected", SLEEP_TERMS,
                         ids=[f"column{t[0]}-x{t[1]}+{t[2]}-{t[3]}" for t in SLEEP_TERMS])
def test_each_sleep_sweep_by_hand(program, tmp_path, column, scale, offset, figure, expected):
    figures = run(program, ROUND, sleep=sleep_variant(tmp_path, column, scale, offset))
    assert number(figures, figure) == pytest.approx(expected, abs=1e-6)


def test_vssa_at_zero_where_the_footer_carries_everything(program, tmp_path):
    figures = run(program, ROUND, sleep=sleep_variant(tmp_path, 6, 1.0, 1e-6))
    assert number(figures, "vssa_sleep_mv") == 0.0
    assert number(figures, "i_retention_na") == pytest.approx(I_RETENTION, abs=1e-9)


def test_no_sleep_vssa_where_the_clamp_never_carries_the_array(program, tmp_path):
    figures = run(program, ROUND, sleep=sleep_variant(tmp_path, 5, 0.0))
    assert figures["vssa_sleep_mv"] == "nan" and figures["i_retention_na"] == "nan"
    assert number(figures, "i_always_on_na") == pytest.approx(I_ALWAYS_ON, abs=1e-9)


def test_no_sleep_file_leaves_the_retention_current_unknown(program):
    figures = run(program, ROUND, sleep=None)
    assert figures["vssa_sleep_mv"] == "nan" and figures["i_retention_na"] == "nan"
    assert number(figures, "wake_ns") == pytest.approx(T_WAKE, abs=1e-6)


@pytest.mark.parametrize("text, message", [
    ("0.0 1e-10 1e-10 5e-10 0 0\n0.1 1e-10 1e-10 5e-10 0 1e-8 0\n", "is not 7 numbers"),
    ("0.0 1e-10 1e-10 5e-10 0 0 0\n0.1 1e-10 1e-10 5e-10 0 1e-8 0 0\n", "is not 7 numbers"),
    ("0.0 1e-10 1e-10 5e-10 0 0 0\n0.1 1e-10 1nA 5e-10 0 1e-8 0\n", "is not 7 numbers"),
    ("0.0 1e-10 1e-10 5e-10 0 0 0\n0.0 1e-10 1e-10 5e-10 0 1e-8 0\n", "must start at 0 and rise"),
    ("0.1 1e-10 1e-10 5e-10 0 0 0\n0.2 1e-10 1e-10 5e-10 0 1e-8 0\n", "must start at 0 and rise"),
    ("0.0 1e-10 1e-10 5e-10 0 0 0\n0.1 1e-10 1e-10 5e-10 0 -1e-8 0\n", "current 5 must not be negative"),
    ("0.0 1e-10 1e-10 5e-10 0 0 0\n", "at least 2 are needed"),
])
def test_bad_sleep_file_fails(program, tmp_path, text, message):
    path = tmp_path / "bad.sleep"
    path.write_text(text)
    code, output = fatal(program, ROUND, path)
    assert code != 0 and message in output


def test_negative_paths_current_into_vssa_is_allowed(program, tmp_path):
    figures = run(program, ROUND, sleep=sleep_variant(tmp_path, 4, 1.0, -0.1e-9))
    assert number(figures, "vssa_sleep_mv") == pytest.approx((25.6 - 1.6) / 100 * 1000, abs=1e-6)


def test_missing_sleep_file_fails(program, tmp_path):
    code, output = fatal(program, ROUND, tmp_path / "none.sleep")
    assert code != 0 and "cannot open sleep sweep file" in output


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
