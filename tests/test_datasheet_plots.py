import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sim" / "plots" / "datasheet_plots.py"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def make_run(root, bench, folder, deck=".param vdd=1.2\n.temp 27\n", log="", files=()):
    run = root / "spec" / bench / folder
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* run\n" + deck)
    (run / "run.log").write_text(log)
    for name, source in files:
        shutil.copy(source, run / name)
    return run


# readers

def test_waveforms_by_name():
    wave = plots.read_waveforms(CASES / "plots_waveforms.txt")
    assert list(wave) == ["time", "v(pd)", "v(q0)"]
    assert wave["v(q0)"][2] == pytest.approx(0.4)
    assert wave["time"][-1] == pytest.approx(3e-9)


@pytest.mark.parametrize("name", ["plots_garbled_waveforms.txt", "plots_short_row.txt"])
def test_garbled_waveforms_fail(name):
    with pytest.raises(plots.PlotError, match=name):
        plots.read_waveforms(CASES / name)


def test_waveforms_without_a_needed_vector_fail():
    with pytest.raises(plots.PlotError, match=r"has no v\(ready\)"):
        plots.read_waveforms(CASES / "plots_waveforms.txt", ["time", "v(ready)"])


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no waveform file: .*absent.txt"):
        plots.read_waveforms(tmp_path / "absent.txt")
    with pytest.raises(plots.PlotError, match="no waveform file: .*absent.txt"):
        plots.read_pairs(tmp_path / "absent.txt")


def test_pairs_need_scale_and_value():
    with pytest.raises(plots.PlotError, match="not scale and value pairs"):
        plots.read_pairs(CASES / "plots_odd_pairs.txt")
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_pairs(CASES / "plots_garbled_waveforms.txt")


def test_figures_from_a_log():
    found = plots.read_figures(CASES / "plots_run.log")
    assert found == {"vssa_mv": pytest.approx(484.56098108), "settled": 1.0, "hnm_mv": pytest.approx(251.56483947)}


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(plots.PlotError, match="t_wake_ns twice"):
        plots.read_figures(CASES / "plots_twice.log")


def test_log_of_a_stopped_run_fails():
    with pytest.raises(plots.PlotError, match="shows a failed run: doAnalyses: TRAN:  Timestep too small"):
        plots.read_figures(CASES / "plots_aborted.log")


def test_waveforms_of_a_stopped_run_are_not_drawn(tmp_path):
    root = tmp_path / "runs"
    run = make_run(root, "wake", "ss", files=[("wake_waveforms.txt", CASES / "plots_waveforms.txt")])
    shutil.copy(CASES / "plots_aborted.log", run / "run.log")
    with pytest.raises(plots.PlotError, match="shows a failed run"):
        plots.plot_wake([root], "ss", tmp_path / "wake.png")
    assert not (tmp_path / "wake.png").exists()


def test_missing_log_and_missing_figure_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no log"):
        plots.read_figures(tmp_path / "run.log")
    run = plots.Run(make_run(tmp_path, "wake", "ss", log="settled = 1\n"), "ss")
    with pytest.raises(plots.PlotError, match="printed no t_wake_ns"):
        run.figure("t_wake_ns")
    (run.folder / "run.log").unlink()
    with pytest.raises(plots.PlotError, match="no run.log or command.log"):
        run.figures()


def test_crossings_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert plots.crossing(time, values, 0.25, falling=False) == pytest.approx(0.25)
    assert plots.crossing(time, values, 0.25, falling=True) == pytest.approx(1.75)
    assert plots.crossing(time, values, 0.25, falling=False, after=1.0) == pytest.approx(2.25)
    with pytest.raises(plots.PlotError, match="never rises"):
        plots.crossing(time, values, 2.0, falling=False)


# run folders

def test_conditions_from_the_deck(tmp_path):
    run = plots.Run(make_run(tmp_path, "wake", "ss", deck=".temp 0\n.param vdd=1.08\n"), "ss")
    assert run.conditions() == (1.08, 0.0)
    assert run.label() == "ss, 1.08 V, 0 C"
    bare = plots.Run(make_run(tmp_path, "wake", "tt", deck=".temp 27\n"), "tt")
    with pytest.raises(plots.PlotError, match="no .param vdd"):
        bare.conditions()


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match=f"no run folder {tmp_path / 'absent'}"):
        plots.find_runs([tmp_path / "absent"], "wake", "ss")
    with pytest.raises(plots.PlotError, match="has no spec/"):
        plots.find_runs([tmp_path], "wake", "ss")
    make_run(tmp_path, "access", "ss")
    with pytest.raises(plots.PlotError, match="no wake run at ss"):
        plots.find_runs([tmp_path], "wake", "ss")


def test_corner_prefix_is_whole(tmp_path):
    make_run(tmp_path, "wake", "ssx")
    with pytest.raises(plots.PlotError, match="no wake run at ss"):
        plots.find_runs([tmp_path], "wake", "ss")


def test_bench_under_two_roots_fails(tmp_path):
    for name in ("one", "two"):
        make_run(tmp_path / name, "wake", "ss")
    with pytest.raises(plots.PlotError, match="more than one folder"):
        plots.one_run([tmp_path / "one", tmp_path / "two"], "wake", "ss")


def test_first_sample_and_temperature_chosen(tmp_path):
    for sample in (2, 1, 10):
        make_run(tmp_path, "read_margin", f"fs_sample_{sample}")
    assert plots.one_run([tmp_path], "read_margin", "fs").folder.name == "fs_sample_1"
    for temp in (70, 0):
        make_run(tmp_path, "retention", f"ff_temp_{temp}.0", deck=f".param vdd=1.32\n.temp {temp}\n")
    assert plots.one_run([tmp_path], "retention", "ff", 70).folder.name == "ff_temp_70.0"
    with pytest.raises(plots.PlotError, match="2 runs under other conditions"):
        plots.one_run([tmp_path], "retention", "ff")


# butterfly

def test_butterfly_lobes_known():
    pairs = plots.read_pairs(CASES / "plots_butterfly.txt")
    _, lobes, _ = plots.butterfly(pairs, vdd=1.2, vssa=0.2)
    assert lobes == pytest.approx((0.2 / math.sqrt(2), 0.1 / math.sqrt(2)))


def test_butterfly_lobes_swap_with_the_sweeps():
    pairs = plots.read_pairs(CASES / "plots_butterfly.txt")
    _, lobes, _ = plots.butterfly(pairs[::-1], vdd=1.2, vssa=0.2)
    assert lobes == pytest.approx((0.1 / math.sqrt(2), 0.2 / math.sqrt(2)))


def test_butterfly_outside_the_rails_is_left_out():
    pairs = plots.read_pairs(CASES / "plots_butterfly.txt")
    _, lobes, _ = plots.butterfly(pairs, vdd=1.5, vssa=0.2)
    assert lobes[0] == pytest.approx(0.5 / math.sqrt(2))


def test_butterfly_square_spans_the_lobe():
    pairs = plots.read_pairs(CASES / "plots_butterfly.txt")
    curves, lobes, corners = plots.butterfly(pairs, vdd=1.2, vssa=0.2)
    # at u = -0.3 the lower curve sits at q = 0.7 / sqrt(2), qb = 1.3 / sqrt(2)
    assert corners[0] == pytest.approx((0.7 / math.sqrt(2), 1.3 / math.sqrt(2)))
    x, y = corners[0]
    assert (x + lobes[0], y + lobes[0]) == pytest.approx((0.9 / math.sqrt(2), 1.5 / math.sqrt(2)))


def butterfly_run(root, high, low, folder="ss", deck=".param vdd=1.2\n.temp 27\n"):
    log = f"vssa_mv = 200\nlobe_high_mv = {high}\nlobe_low_mv = {low}\nhnm_mv = {min(high, low)}\n"
    return make_run(root, "hold_sleep", folder, deck=deck, log=log,
                    files=[("hold_sleep_butterfly.txt", CASES / "plots_butterfly.txt")])


def test_butterfly_plot(tmp_path):
    butterfly_run(tmp_path, 141.42, 70.71)
    plots.plot_butterfly([tmp_path], "ss", tmp_path / "butterfly.png")
    assert (tmp_path / "butterfly.png").stat().st_size > 1000


def test_butterfly_plot_against_other_printed_lobes_fails(tmp_path):
    butterfly_run(tmp_path, 70.71, 141.42)
    with pytest.raises(plots.PlotError, match="the run printed 70.7 and 141.4 mV"):
        plots.plot_butterfly([tmp_path], "ss", tmp_path / "butterfly.png")
    assert not (tmp_path / "butterfly.png").exists()


# read margin

def test_cell_margins_take_the_lower_side():
    margin = plots.cell_margins(CASES / "plots_cells.txt", 320.0, math.sqrt(250))
    assert margin == pytest.approx([300, 320, 340, 330, 310])


def test_cell_margins_against_another_run_fail():
    with pytest.raises(plots.PlotError, match="the run printed 352.00 mV"):
        plots.cell_margins(CASES / "plots_cells.txt", 352.0, math.sqrt(250))


def test_read_margin_without_cells_fails(tmp_path):
    make_run(tmp_path, "read_margin", "fs_sample_1", log="rm_mean_mv = 320\nrm_sigma_mv = 15.81\n")
    make_run(tmp_path, "margin_model", "fs", log="predicted_mean_mv = 321\npredicted_sigma_mv = 15\n")
    with pytest.raises(plots.PlotError, match="no per-cell margins: .*read_margin_cells.txt"):
        plots.plot_read_margin([tmp_path], "fs", tmp_path / "margin.png")



def test_read_margin_plot(tmp_path):
    make_run(tmp_path, "read_margin", "fs_sample_1", log="rm_mean_mv = 320\nrm_sigma_mv = 15.8114\n",
             files=[("read_margin_cells.txt", CASES / "plots_cells.txt")])
    model = make_run(tmp_path, "margin_model", "fs", log="predicted_mean_mv = 321\npredicted_sigma_mv = 15\n")
    plots.plot_read_margin([tmp_path], "fs", tmp_path / "margin.png")
    assert (tmp_path / "margin.png").stat().st_size > 1000
    (model / "run.sp").write_text(".param vdd=1.2\n.temp 70\n")
    with pytest.raises(plots.PlotError, match="other conditions"):
        plots.plot_read_margin([tmp_path], "fs", tmp_path / "margin.png")


# command line

def test_missing_run_folder_fails_the_command(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path), "--plot", "wake"]) == 1
    assert f"no run folder {tmp_path / 'absent'}" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_temperature_chosen_on_the_command_line(tmp_path, capsys):
    root = tmp_path / "runs"
    butterfly_run(root, 141.42, 70.71)
    butterfly_run(root, 141.42, 70.71, folder="ss_temp_70.0", deck=".param vdd=1.2\n.temp 70\n")
    assert plots.main([str(root), "--out", str(tmp_path), "--plot", "butterfly"]) == 1
    assert "2 runs under other conditions" in capsys.readouterr().err
    assert plots.main([str(root), "--out", str(tmp_path), "--plot", "butterfly", "--temp", "butterfly=70"]) == 0
    assert (tmp_path / "butterfly_ss_70c.png").is_file()
