"""Every node and device that a whole-macro or column bench names exists in the netlist that is simulated.

Once the column is drawn, the sign-off simulates its extracted netlist, which is flat (xcell3.q becomes
the net xcell3_q) and renumbers its devices. The sign-off renames nodes only for a cell instanced in the
deck itself, so the benches write the flat names below xdut.xarray.xcolN themselves. These tests walk
each name through the hand-written levels, the leaf netlists and the extracted column.
"""
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EXTRACTED = ROOT / "build" / "extracted" / "dubhe_column.spice"
HAND_WRITTEN = ["spice/dubhe_retain.sp", "spice/dubhe_array.sp", "spice/dubhe_decoder.sp", "spice/dubhe_isolation.sp"]
LEAVES = ["dubhe_bitcell", "dubhe_precharge", "dubhe_write_driver", "dubhe_sense_amp", "dubhe_predecoder",
          "dubhe_row_driver", "dubhe_timing", "dubhe_power_switch", "dubhe_switch_driver"]
MACRO_BENCHES = ["func", "access", "read_power", "read_power_fine_step", "wake", "retention", "startup"]
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def read_subcircuits(path, table):
    """Adds each .subckt of `path` to `table`: name -> {"nets": set, "instances": {name: cell}}."""
    current = None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"nets": {w.lower() for w in words[2:] if "=" not in w}, "instances": {}}
            table[words[1].lower()] = current
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head[0] in "xmcr":
            fields = [w for w in words[1:] if "=" not in w]
            if head[0] == "x":
                current["instances"][head] = fields[-1].lower()
                current["nets"].update(f.lower() for f in fields[:-1])
            else:
                current["nets"].update(f.lower() for f in fields[:2 if head[0] in "cr" else 4])
    return table


def macro_netlist(column_netlist):
    table = {}
    read_subcircuits(KIT_CELLS, table)
    for leaf in LEAVES:
        read_subcircuits(ROOT / "build" / f"{leaf}.spice", table)
    read_subcircuits(ROOT / "rtl" / "dubhe_sequencer.spice", table)
    for path in HAND_WRITTEN:
        read_subcircuits(ROOT / path, table)
    read_subcircuits(column_netlist, table)
    return table


def deck_instances(deck):
    top = {"nets": set(), "instances": {}}
    for line in logical_lines(Path(deck).read_text()):
        words = line.split()
        if words[0][0] in "xX":
            fields = [w for w in words[1:] if "=" not in w]
            top["instances"][words[0].lower()] = fields[-1].lower()
    return top


def resolve(table, top, name):
    """Returns None when the node or device exists, else the reason it does not."""
    device = name.startswith("@")
    path = name.lstrip("@").split("[")[0].lower()
    if device:
        path = path[2:]  # @n.
    parts = path.split(".")
    scope = top
    for k, part in enumerate(parts[:-1]):
        cell = scope["instances"].get(part)
        if cell is None:
            return f"{name}: no instance {part} at level {k}"
        if cell in DEVICES:
            rest = parts[k + 1:]
            if device and rest == [f"n{cell}"]:
                return None
            return f"{name}: {part} is a {cell}, not a level"
        if cell not in table:
            return f"{name}: no subcircuit {cell}"
        scope = table[cell]
    if device:
        return f"{name}: ends at no device"
    if parts[-1] not in scope["nets"]:
        return f"{name}: no net {parts[-1]}"
    return None


NAME = re.compile(r"v\((xdut\.[^)]+)\)|(@n\.xdut\.[\w.]+\[\w+\])", re.I)


def named(deck):
    names = set()
    for match in NAME.finditer(Path(deck).read_text()):
        names.add(match.group(1) or match.group(2))
    return sorted(names)


@pytest.fixture(scope="module")
def extracted():
    # a missing extraction fails: the names must be checked against the netlist that is simulated
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run signoff extract signoff/dubhe_column.toml dubhe_column"
    return EXTRACTED


def test_benches_write_flat_names_for_the_drawn_column():
    assert stimulus.COLUMN_DRAWN
    assert stimulus.column_node(3, "xcell5.q") == "xdut.xarray.xcol3.xcell5_q"
    assert stimulus.column_node(0, "xwrite.dl") == "xdut.xarray.xcol0.xwrite_dl"


@pytest.mark.parametrize("bench", MACRO_BENCHES)
def test_every_named_node_exists(extracted, bench):
    deck = ROOT / "benches" / f"{bench}.sp"
    table = macro_netlist(extracted)
    # a deck may define its own top level, as retention does with its meters
    read_subcircuits(deck, table)
    top = deck_instances(deck)
    names = named(deck)
    assert names, f"{bench} names no inner node"
    missing = [reason for reason in (resolve(table, top, n) for n in names) if reason]
    assert not missing, "\n".join(missing[:10])


def test_column_bench_names_exist(extracted):
    """column_rw and sense_offset instance the column in the deck itself, where the sign-off renames
    xdut.xcell3.q to xdut.xcell3_q; the flat net must exist."""
    table = macro_netlist(extracted)
    nets = table["dubhe_column"]["nets"]
    for deck in ("column_rw", "sense_offset"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        inner = re.findall(r"v\(x\w+\.(\w+)\.(\w+)\)", text)
        assert inner, deck
        missing = [f"{a}_{b}" for a, b in inner if f"{a}_{b}".lower() not in nets]
        assert not missing, f"{deck}: {missing[:5]}"


def test_hierarchical_name_fails_on_the_extracted_column(extracted):
    table = macro_netlist(extracted)
    top = {"nets": set(), "instances": {"xdut": "dubhe_retain"}}
    assert resolve(table, top, "xdut.xarray.xcol0.xcell0_q") is None
    assert resolve(table, top, "xdut.xarray.xcol0.xcell0.q") is not None
    assert resolve(table, top, "@n.xdut.xarray.xcol0.xprecharge.xmbl.nsg13_lv_pmos[ids]") is not None
    assert resolve(table, top, "@n.xdut.xswitch.xmheader.nsg13_hv_pmos[ids]") is None
    assert resolve(table, top, "@n.xdut.xswitch.xmheader.nsg13_lv_pmos[ids]") is not None


def test_missing_net_and_instance_are_reported(tmp_path):
    netlist = tmp_path / "column.spice"
    netlist.write_text(".subckt dubhe_column BL VSS\nX0 BL xcell0_q VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    table = read_subcircuits(netlist, {})
    top = {"nets": set(), "instances": {"xcol": "dubhe_column"}}
    assert resolve(table, top, "xcol.xcell0_q") is None
    assert "no net" in resolve(table, top, "xcol.xcell1_q")
    assert "no instance" in resolve(table, top, "xrow.xcell0_q")


def pair_fingers(netlist):
    """Input-pair fingers of the extracted sense amplifier: NMOS gated by xsense_inl or xsense_inr."""
    fingers = {"xsense_inl": [], "xsense_inr": []}
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if words[0][0] not in "xX" or len(words) < 6 or words[5] != "sg13_lv_nmos":
            continue
        gate = words[2].lower()
        if gate in fingers and "xsense_tail" in (words[1].lower(), words[3].lower()):
            fingers[gate].append({w.split("=")[0]: w.split("=")[1] for w in words[6:] if "=" in w})
    return fingers


def test_each_input_finger_is_its_own_device(extracted):
    """sense_offset's sigma needs one mismatch draw per finger; an m= copy would share one."""
    fingers = pair_fingers(extracted)
    for gate, devices in fingers.items():
        assert len(devices) == 4, f"{gate}: {len(devices)} fingers"
        for device in devices:
            assert device.get("w") == "2u" and device.get("l") == "0.13u", f"{gate}: {device}"
            assert device.get("m", "1") == "1", f"{gate}: {device}"


def test_finger_count_sees_a_merged_pair(tmp_path):
    netlist = tmp_path / "column.spice"
    netlist.write_text(".subckt dubhe_column VSS\n"
                       "X1 xsense_x1 xsense_inl xsense_tail VSS sg13_lv_nmos w=8u l=0.13u m=1\n"
                       "X2 xsense_x2 xsense_inr xsense_tail VSS sg13_lv_nmos w=2u l=0.13u m=4\n.ends\n")
    fingers = pair_fingers(netlist)
    assert len(fingers["xsense_inl"]) == 1
    assert fingers["xsense_inr"][0]["m"] == "4"


CELL_STATE = re.compile(r"^\.ic v\(xdut\.xarray\.xcol(\d+)\.xcell(\d+)_(q|qb)\)=(\S+) "
                        r"v\(xdut\.xarray\.xcol\1\.xcell\2_(q|qb)\)=(\S+)$", re.M)


def test_far_word_is_the_row_farthest_from_the_sense_amplifier():
    """The drawn column stacks its rows upward from the sense amplifier, so row 15 is the far word."""
    script = (ROOT / "layout" / "dubhe_column.tcl").read_text()
    assert re.search(r"place dubhe_sense_amp 0 0 n xsense", script)
    assert re.search(r"place dubhe_bitcell 0 \[expr \{\$cells_bottom \+ \$row \* \$pitch\}\] \$orient xcell\$row", script)
    assert re.search(r"set cells_bottom \[expr \{\$write_top \+", script)


def test_access_reads_a_one_and_then_a_zero_at_the_far_word():
    s = stimulus.access_bench()
    far = stimulus.WORDS - 1
    assert [(address, expect) for _, address, expect in s.reads] == [(far, 0xFFFF), (far, 0x0000)]
    assert s.marks["read_one"] < s.marks["write_zero"] < s.marks["read_zero"]
    deck = (ROOT / "benches" / "access.sp").read_text()
    assert re.findall(r"meas tran wl_(\w+) when v\(xdut\.wl(\d+)\)", deck) == [("one", str(far)), ("zero", str(far))]
    # every column holds a 1 in the far word and a 0 in every other word
    states = {}
    for column, row, first, first_level, second, second_level in CELL_STATE.findall(deck):
        levels = {first: float(first_level), second: float(second_level)}
        states[int(column), int(row)] = int(levels["q"] > levels["qb"])
    assert len(states) == stimulus.WORDS * stimulus.BITS
    assert all(bit == (row == far) for (_, row), bit in states.items())


def test_access_inputs_change_after_the_edge():
    """R1: every input of the access deck changes 0.3 ns after a rising edge of CLK (RST_N's release, before
    the first edge, is the one change with no edge before it)."""
    s = stimulus.access_bench()
    for pin, history in s.levels.items():
        for when, _ in history[1:]:
            if pin == "rst_n" and when < s.edges[0]:
                continue
            assert any(abs(when - (edge + stimulus.LAUNCH)) < 1e-15 for edge in s.edges), (pin, when)
