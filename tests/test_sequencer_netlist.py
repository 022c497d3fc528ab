import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "synth_sequencer.py"
NETLIST = ROOT / "rtl" / "dubhe_sequencer.spice"

spec = importlib.util.spec_from_file_location("synth_sequencer", SCRIPT)
synth = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synth)
KIT_SPICE = synth.KIT / "spice" / "sg13g2_stdcell.spice"
CASES = ROOT / "tests" / "cases"


def run(tmp_path, *args):
    out = tmp_path / "out.spice"
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "--work", str(tmp_path / "work"), "--out", str(out), *args],
        capture_output=True, text=True,
    )
    return done, out


def test_missing_rtl_fails(tmp_path):
    done, out = run(tmp_path, "--rtl", str(tmp_path / "absent.sv"))
    assert done.returncode != 0
    assert "RTL not found" in done.stderr
    assert not out.exists()


def test_garbled_rtl_fails(tmp_path):
    rtl = tmp_path / "garbled.sv"
    rtl.write_text("module dubhe_sequencer (input logic CLK;\n  always_ff @(posedge\n")
    done, out = run(tmp_path, "--rtl", str(rtl))
    assert done.returncode != 0
    assert "the flow failed" in done.stderr
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    done, out = run(tmp_path, "--netlist", str(tmp_path / "absent.v"))
    assert done.returncode != 0
    assert "netlist not found" in done.stderr
    assert not out.exists()


def test_garbled_netlist_fails(tmp_path):
    done, out = run(tmp_path, "--netlist", str(CASES / "sequencer_garbled.v"))
    assert done.returncode != 0
    assert "yosys failed" in done.stderr
    assert not out.exists()


def test_fill_and_antenna_cells_dropped(tmp_path):
    done, out = run(tmp_path, "--netlist", str(CASES / "sequencer_gates.v"))
    assert done.returncode == 0, done.stderr
    instances = [l.split() for l in out.read_text().splitlines() if l.startswith("x")]
    cells = sorted(words[-1] for words in instances)
    assert cells == ["sg13g2_buf_1"] * 4 + ["sg13g2_dfrbpq_1", "sg13g2_inv_1"]


def test_no_net_becomes_ground(tmp_path):
    done, out = run(tmp_path, "--netlist", str(CASES / "sequencer_gates.v"))
    assert done.returncode == 0, done.stderr
    instances = [l.split() for l in out.read_text().splitlines() if l.startswith("x")]
    nodes = {node for words in instances for node in words[1:-1]}
    assert "0" not in nodes and "n0" in nodes


def test_kit_spice_without_subckts_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text("* nothing here\n.ends\n")
    done, out = run(tmp_path, "--kit-spice", str(kit))
    assert done.returncode != 0
    assert "no .subckt lines" in done.stderr
    assert not out.exists()


def test_kit_spice_missing_the_flop_fails(tmp_path):
    kept = [l for l in KIT_SPICE.read_text().splitlines() if not l.startswith(".subckt sg13g2_dfrbpq_1 ")]
    kit = tmp_path / "kit.spice"
    kit.write_text("\n".join(kept) + "\n")
    done, out = run(tmp_path, "--kit-spice", str(kit), "--netlist", str(CASES / "sequencer_gates.v"))
    assert done.returncode != 0
    assert "sg13g2_dfrbpq_1" in done.stderr
    assert not out.exists()


def fake_module(connections, directions):
    bits = {name: [k + 2] for k, name in enumerate(synth.PORTS)}
    return {"modules": {synth.TOP: {
        "ports": {name: {"direction": "input", "bits": b} for name, b in bits.items()},
        "netnames": {},
        "cells": {"u0": {"type": "sg13g2_inv_1", "connections": connections, "port_directions": directions}},
    }}}


def test_unknown_pin_fails():
    netlist = fake_module({"A": [2], "Y": [3], "Z": [4]}, {"A": "input", "Y": "output", "Z": "output"})
    with pytest.raises(synth.MappingError, match="pins \\['Z'\\]"):
        synth.map_netlist(netlist, {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]})


def test_constant_without_tie_cell_fails():
    netlist = fake_module({"A": ["1"], "Y": [3]}, {"A": "input", "Y": "output"})
    with pytest.raises(synth.MappingError, match="constant"):
        synth.map_netlist(netlist, {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]})


def test_unconnected_input_fails():
    netlist = fake_module({"Y": [3]}, {"A": "input", "Y": "output"})
    with pytest.raises(synth.MappingError, match="pin A is not connected"):
        synth.map_netlist(netlist, {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]})


def test_pin_order_follows_the_kit_line():
    netlist = fake_module({"A": [2], "Y": [3]}, {"A": "input", "Y": "output"})
    instances = synth.map_netlist(netlist, {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]})
    assert instances == [("x0", ["RST_N", "CLK", "VDDC", "VSS"], "sg13g2_inv_1")]
    instances = synth.map_netlist(netlist, {"sg13g2_inv_1": ["A", "VSS", "Y", "VDD"]})
    assert instances == [("x0", ["CLK", "VSS", "RST_N", "VDDC"], "sg13g2_inv_1")]


def test_committed_netlist_matches_kit_pins():
    kit = synth.read_subckts(KIT_SPICE)
    lines = NETLIST.read_text().splitlines()
    assert lines[0].startswith("* generated by `make -C rtl sequencer`")
    header = [l for l in lines if l.startswith(".subckt")]
    assert header == [".subckt dubhe_sequencer CLK RST_N PD HDR_B FTR ISO READY VDDC VSS"]
    instances = [l.split() for l in lines if l.lower().startswith("x")]
    assert instances
    for words in instances:
        cell = words[-1]
        assert cell in kit, f"{cell} is not a kit cell"
        assert len(words) - 2 == len(kit[cell]), f"{words[0]} {cell}: {len(words) - 2} nodes, kit has {kit[cell]}"
        supplies = [words[1 + k] for k, pin in enumerate(kit[cell]) if pin in ("VDD", "VSS")]
        assert supplies == ["VDDC", "VSS"]
    flops = [w for w in instances if w[-1].startswith("sg13g2_dfrbp")]
    assert len(flops) == 2


def test_same_names_get_a_suffix():
    module = {"ports": {"CLK": {"bits": [2]}}, "netnames": {"a.b": {"bits": [3]}, "a_b": {"bits": [4]}, "clk": {"bits": [5]}}}
    names = synth.bit_names(module)
    assert sorted(n.lower() for n in names.values()) == ["a_b", "a_b_1", "clk", "clk_1"]
