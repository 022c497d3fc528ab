import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import margin  # noqa: E402
import model_bench  # noqa: E402


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.partition("#")[0].strip()
        if line:
            name, _, value = line.partition("=")
            values[name.strip()] = float(value)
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
    assert len(names) == 26
    assert list(model_bench.PARAMETERS) == names


def test_written_file_holds_each_value_once(tmp_path):
    values = read_parameters(CASES / "model_round.params")
    path = model_bench.write_parameters(tmp_path / "model.params", values, "tt")
    text = path.read_text()
    for name in model_names():
        assert len(re.findall(rf"(?m)^{name} = ", text)) == 1
    assert read_parameters(path) == pytest.approx(values, rel=1e-9)


def test_written_numbers_keep_their_sign_and_size(tmp_path):
    values = read_parameters(CASES / "model_round.params") | {"margin_a4": -0.375125757, "c_bitline": 9.14209e-15}
    written = read_parameters(model_bench.write_parameters(tmp_path / "model.params", values))
    assert written["margin_a4"] == -0.375125757
    assert written["c_bitline"] == 9.14209e-15


@pytest.mark.parametrize("name", ["t_decode_wordline", "v_split", "i_column_leak", "body_n", "vssa_read"])
def test_missing_figure_fails(tmp_path, name):
    values = read_parameters(CASES / "model_round.params")
    del values[name]
    with pytest.raises(model_bench.ModelBenchError, match=f"no figure for {name}"):
        model_bench.write_parameters(tmp_path / "model.params", values)
    assert not (tmp_path / "model.params").exists()


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2e-9"])
def test_figure_that_is_no_number_fails(tmp_path, value):
    values = read_parameters(CASES / "model_round.params") | {"t_sense_output": value}
    with pytest.raises(model_bench.ModelBenchError, match="t_sense_output is"):
        model_bench.write_parameters(tmp_path / "model.params", values)


def test_negative_current_fails(tmp_path):
    values = read_parameters(CASES / "model_round.params") | {"i_column_leak": -1e-12}
    with pytest.raises(model_bench.ModelBenchError, match="i_column_leak is -1e-12, below zero"):
        model_bench.write_parameters(tmp_path / "model.params", values)


def test_unknown_name_fails(tmp_path):
    values = read_parameters(CASES / "model_round.params") | {"t_precharge": 1e-9}
    with pytest.raises(model_bench.ModelBenchError, match="no parameter t_precharge"):
        model_bench.write_parameters(tmp_path / "model.params", values)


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
    with pytest.raises(model_bench.ModelBenchError, match="leaves no supply points"):
        model_bench.floor_points(floor)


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
    with pytest.raises(model_bench.ModelBenchError, match="gave no read_fail flag"):
        model_bench.floor_misses(fit, devices, vssa, floor, limit, points, flags)


# bitline capacitance from the extracted column

def test_bitline_capacitance_sums_the_larger_side():
    # BL: 1 + 2 + 0.5 fF, BLB: 1 + 4 fF; the capacitor between them counts on both
    assert model_bench.bitline_capacitance(CASES / "model_bench_column.spice") == pytest.approx(5e-15)


def test_bitline_capacitance_needs_the_extracted_column(tmp_path):
    text = (CASES / "model_bench_column.spice").read_text()
    plain = tmp_path / "schematic.spice"
    plain.write_text("\n".join(line for line in text.splitlines() if not line.startswith("C")))
    with pytest.raises(model_bench.ModelBenchError, match="not the extracted column"):
        model_bench.bitline_capacitance(plain)


def test_sense_devices_found_by_their_nets():
    devices = model_bench.sense_devices(CASES / "model_bench_column.spice")
    assert [name for name, _, _ in devices["input"]] == ["x1", "x2"]
    assert [name for name, _, _ in devices["latch_n"]] == ["x4"]
    assert [name for name, _, _ in devices["latch_p"]] == ["x6"]
    assert devices["input"][0][1:] == pytest.approx((2e-6, 0.13e-6))


# the model's access time from its own read

FIGURES = {"access_clock_ns": "2.100000000", "t_decode_wordline_ns": "0.750000000",
           "t_access_wordline_ns": "1.350000000", "q_read": "a5c3", "read_fail": "0", "sense_fail": "0",
           "i_retention_na": "1.500000000"}


def test_model_access_from_the_read():
    assert model_bench.model_access(FIGURES) == pytest.approx(1.35e-9, abs=1e-18)


@pytest.mark.parametrize("change, message", [
    ({"q_read": "xxxx", "read_fail": "1"}, "the model read xxxx where a5c3 was written"),
    ({"access_clock_ns": "2.300000000"}, "the switches had not settled"),
])
def test_model_access_refuses_a_wrong_read(change, message):
    with pytest.raises(model_bench.ModelBenchError, match=message):
        model_bench.model_access(FIGURES | change)


def test_model_access_needs_every_figure():
    figures = dict(FIGURES)
    del figures["t_access_wordline_ns"]
    with pytest.raises(model_bench.ModelBenchError, match="printed no t_access_wordline_ns"):
        model_bench.model_access(figures)
