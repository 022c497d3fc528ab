import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import cell_netlist
import margin_bench
import margin_decks
from test_cell_netlist import NETLIST

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


def test_population_deck_has_every_cell_and_both_forces():
    cell = cell_netlist.read(NETLIST)
    text = "\n".join(margin_decks.population(cell, 200))
    assert len(re.findall(r"(?m)^xcell\d+ vdd vdd vdd vdd vssa 0 dubhe_bitcell$", text)) == 200
    assert len(re.findall(r"(?m)^bforce_qb?\d+ ", text)) == 400
    assert "delvto" not in text
    assert "vssa vssa 0 {vssa}" in text


def test_aged_deck_shifts_only_the_pull_up_on_q():
    cell = cell_netlist.read(NETLIST)
    text = "\n".join(margin_decks.population(cell, 200, 0.05))
    shifted = re.findall(r"(?m)^alter @n\.(xcell\d+)\.(\w+)\.nsg13_lv_pmos\[delvto\] = \$&shifted$", text)
    assert len(shifted) == 200
    assert {device for _, device in shifted} == {"xmpul"}
    assert text.count("+ 0.05\n") == 200


def test_fit_deck_shifts_the_named_roles():
    cell = cell_netlist.read(NETLIST)
    conditions = [margin_decks.Condition(1.2), margin_decks.Condition(1.2, 0.0, {("Q", "ax"): 0.05, ("QB", "n"): -0.025})]
    text = "\n".join(margin_decks.fit_sweeps(cell, conditions))
    assert "let shifted = @n.xcell2.xmaxl.nsg13_lv_nmos[delvto] + 0.05" in text
    assert "let shifted = @n.xcell2.xmpdr.nsg13_lv_nmos[delvto] + -0.025" in text
    assert "xcell1." not in "".join(line for line in text.splitlines() if "delvto" in line)


def test_mismatch_header_switches_sections_and_seed():
    text = margin_bench.mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt_mismatch\n" in text
    assert ".option seed=7 method=gear" in text
    with pytest.raises(margin_bench.SimulationError):
        margin_bench.mismatch_header(HEADER.replace("cornerMOSlv.lib mos_tt\n", "").replace("cornerMOShv.lib mos_tt\n", ""), 7)
    with pytest.raises(margin_bench.SimulationError):
        margin_bench.mismatch_header(HEADER.replace("seed=1 ", ""), 7)


def test_missing_printed_value_raises():
    with pytest.raises(margin_bench.SimulationError):
        margin_bench.need({"read_q1": 0.1}, ["read_q1", "trip_q1"], "a deck")


def fake_ngspice(folder, script):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    return tool.parent


def bench_environment(tmp_path, tools):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    kit = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice/models"
    kit.mkdir(parents=True)
    (kit / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_pmos_delvto_mm = 0.0022\n")
    return os.environ | {
        "PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "",
        "PDK_ROOT": str(tmp_path / "kit")}


@pytest.mark.parametrize("script", [
    "echo 'Error: unknown subckt: dubhe_bitcell'\nexit 0\n",
    "echo 'vth_p = 0.39'\nexit 1\n",
    "echo 'vth_p = 0.39'\necho 'vth_n = 0.45'\nexit 0\n",
])
def test_bench_exits_non_zero_when_a_simulation_fails(tmp_path, script):
    environment = bench_environment(tmp_path, fake_ngspice(tmp_path, script))
    done = subprocess.run([sys.executable, str(Path(margin_bench.__file__))], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "_error_pct" not in done.stdout


def run_ngspice(tmp_path, lines):
    """Needs ngspice: runs a deck with no devices and returns its printed values."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(["* check", *lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_crossing_of_a_known_curve_needs_ngspice(tmp_path):
    # free = 1.2 (1 - forced^2) crosses forced at 2/3 V
    lines = ["vsweep forced 0 1", "bfree free 0 v='1.2*(1-v(forced)^2)'", ".control",
             "dc vsweep 1 0 -0.004", *margin_decks.crossing("trip", "forced", "free"), "print trip", ".endc"]
    assert run_ngspice(tmp_path, lines)["trip"] == pytest.approx(2 / 3, abs=2e-4)


def test_worse_side_in_both_orders_needs_ngspice(tmp_path):
    lines = ["vone one 0 1", ".control", "op", "let first = vector(2)", "let second = vector(2)",
             "let first[0] = 0.3", "let second[0] = 0.4", "let first[1] = 0.5", "let second[1] = 0.2",
             margin_decks.worse("lower", "first", "second"), "let lower_0 = lower[0]", "let lower_1 = lower[1]",
             "print lower_0", "print lower_1", ".endc"]
    found = run_ngspice(tmp_path, lines)
    assert found["lower_0"] == pytest.approx(0.3)
    assert found["lower_1"] == pytest.approx(0.2)
