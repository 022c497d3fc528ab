import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sequencer_bench.py"

spec = importlib.util.spec_from_file_location("sequencer_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_bench_prints_exactly_its_two_figures(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    # three steps from either end of the ladder, reached by the fixed seed
    assert done.stdout.splitlines() == ["failures = 0", "worst_cycles = 3"]
    assert "wakes" in done.stderr and "reversals" in done.stderr


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="RTL not found"):
        bench.main(tmp_path, rtl=tmp_path / "absent.sv")


def test_garbled_rtl_fails(tmp_path):
    rtl = tmp_path / "garbled.sv"
    rtl.write_text("module dubhe_sequencer (input logic CLK;\n  always_ff @(posedge\n")
    with pytest.raises(bench.BenchError, match="yosys failed"):
        bench.main(tmp_path, rtl=rtl)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot open parameter file"):
        bench.main(tmp_path, parameters=tmp_path / "absent.params")


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="is not a number"):
        bench.main(tmp_path, parameters=ROOT / "tests" / "cases" / "model_garbled.params")
