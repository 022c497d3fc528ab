import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "sequencer_reset.sh"
CASES = ROOT / "tests" / "cases"


def run(tmp_path, netlist):
    return subprocess.run(["sh", str(SCRIPT), str(netlist), str(tmp_path / "work")], capture_output=True, text=True)


def figure(done):
    lines = [l for l in done.stdout.splitlines() if l.startswith("unknown_outputs = ")]
    assert len(lines) == 1, done.stdout + done.stderr
    return int(lines[0].split("=")[1])


def test_reset_netlist_has_no_unknown_output(tmp_path):
    done = run(tmp_path, CASES / "sequencer_gates.v")
    assert done.returncode == 0, done.stderr
    assert figure(done) == 0


def test_flop_without_reset_counts_its_outputs(tmp_path):
    done = run(tmp_path, CASES / "sequencer_no_reset.v")
    assert done.returncode == 0, done.stderr
    assert figure(done) == 2


def test_garbled_netlist_fails(tmp_path):
    done = run(tmp_path, CASES / "sequencer_garbled.v")
    assert done.returncode != 0
    assert "Icarus failed to build" in done.stderr
    assert "unknown_outputs" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, tmp_path / "absent.v")
    assert done.returncode != 0
    assert "no netlist" in done.stderr
