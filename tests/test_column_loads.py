"""The column loads: wire capacitance read from an extracted netlist, the operating-point log read back,
the MIM capacitors sized from them, and column_rw's constants against the extracted column."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim" / "column_loads"))
sys.path.insert(0, str(ROOT / "benches"))
import column_rw  # noqa: E402
import measure  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "dubhe_column.spice"
SMALL = """* two nets
.subckt dubhe_column WL[0] SAE VSS
X0 a WL[0] b VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 WL[0] VSS 1.5e-15
Cw1 WL[0] SAE 0.25f
Cw2 SAE VSS
+ 2f
Cw3 a b 9f
.ends dubhe_column
"""


def test_wire_capacitance_sums_every_capacitor_on_the_net():
    wires = measure.wire_capacitance(SMALL, ["WL[0]", "SAE"])
    assert wires["WL[0]"] == pytest.approx(1.75e-15)
    assert wires["SAE"] == pytest.approx(2.25e-15)


@pytest.mark.parametrize("text, reason", [
    (SMALL.replace("1.5e-15", "1.5x-15"), "is not a number"),
    (SMALL.replace("dubhe_column WL[0]", "other_cell WL[0]"), "0 definitions of subcircuit dubhe_column"),
    (SMALL.replace(".ends dubhe_column\n", ""), "no .ends"),
    (SMALL.replace("Cw2 SAE VSS\n+ 2f\n", "Cw2 SAE VSS\n"), "without a value"),
])
def test_garbled_netlist_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        measure.wire_capacitance(text, ["WL[0]", "SAE"])


def test_net_without_capacitance_or_port_fails():
    with pytest.raises(ValueError, match="no extracted capacitance"):
        measure.wire_capacitance(SMALL.replace("Cw1 WL[0] SAE 0.25f\nCw2 SAE VSS\n+ 2f\n", ""), ["WL[0]", "SAE"])
    with pytest.raises(ValueError, match="not ports"):
        measure.wire_capacitance(SMALL, ["WL[0]", "PCH_B"])


GOOD_LOG = """vnode0 = 9.99e-01
vnode1 = 1.0e-07
pin_current = 5.2e-08
cin = 3.4216e-16
"""


def test_log_gives_the_capacitance():
    assert measure.read_log(GOOD_LOG) == pytest.approx(3.4216e-16)


@pytest.mark.parametrize("log, reason", [
    (GOOD_LOG.replace("cin = 3.4216e-16\n", ""), "no cin"),
    (GOOD_LOG.replace("cin = 3.4216e-16", "cin = nan"), "no cin"),
    (GOOD_LOG.replace("cin = 3.4216e-16", "cin = -3.4216e-16"), "not a positive"),
    (GOOD_LOG.replace("vnode1 = 1.0e-07", "vnode1 = 4.9e-01"), "mid-rail"),
    (GOOD_LOG.replace("pin_current = 5.2e-08", "pin_current = 2.0e-04"), "pins hold"),
    (GOOD_LOG.replace("pin_current = 5.2e-08\n", ""), "no pin_current"),
])
def test_bad_log_fails(log, reason):
    with pytest.raises(ValueError, match=reason):
        measure.read_log(log)


def test_deck_drives_one_net_and_pins_the_latches():
    deck = measure.deck(SMALL.replace("WL[0] SAE VSS\n", "WL[0] SAE ISO ISO_B VSS\n", 1), "ss", "ISO", 1)
    assert "mos_ss" in deck and ".temp 0" in deck
    assert "viso n_iso 0 dc {1*vdd} ac 1" in deck
    assert "viso_b n_iso_b 0 dc {0*vdd}\n" in deck
    assert "vsae n_sae 0 dc {0*vdd}\n" in deck
    assert "Cw0" not in deck and "X0 a WL[0]" in deck
    assert "Cw0" in measure.deck(SMALL, "tt", "SAE", 0, keep_wires=True)
    assert "lpin_xcell5_q xdut.xcell5_q pin_high" in deck


@pytest.mark.parametrize("femtofarads", [36.7, 157.4, 1236.7])
def test_mim_side_gives_the_capacitance(femtofarads):
    side = column_rw.mim_side(femtofarads)
    assert column_rw.mim_capacitance(side) == pytest.approx(femtofarads, abs=0.05)
    assert measure.mim_side(femtofarads * 1e-15) == pytest.approx(side)
    assert measure.mim_capacitance(side, side) == pytest.approx(column_rw.mim_capacitance(side) * 1e-15)


def test_mim_of_nothing_fails():
    with pytest.raises(ValueError):
        column_rw.mim_side(0)


def test_unknown_port_fails():
    with pytest.raises(ValueError, match="no bench net"):
        column_rw.column_instance(["BL", "BLB", "SPARE"])


def test_load_for_a_missing_net_fails():
    with pytest.raises(ValueError, match="does not have"):
        column_rw.loads(["BL", "BLB", "VSS"])


@pytest.fixture(scope="module")
def extracted():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run signoff extract signoff/dubhe_column.toml dubhe_column"
    return EXTRACTED.read_text()


def test_bench_instances_the_extracted_ports_in_order(extracted):
    ports, _ = measure.cell_netlist.subcircuit(extracted, "dubhe_column")
    assert column_rw.column_ports() == list(ports)
    words = column_rw.column_instance(ports).split()
    assert len(words) == len(ports) + 2


def test_every_shared_net_is_loaded(extracted):
    ports, _ = measure.cell_netlist.subcircuit(extracted, "dubhe_column")
    shared = [p for p in ports if p not in ("BL", "BLB", "D", "Q", "VDD", "VSS")]
    assert sorted(column_rw.COLUMN_LOADS) == sorted(shared) == sorted(measure.NETS)


def test_typed_wire_capacitance_matches_the_extraction(extracted):
    """A layout change that moves a net's wire capacitance by more than 5% needs the loads measured again."""
    wires = measure.wire_capacitance(extracted)
    stale = {net: (typed[0], round(wires[net] * 1e15, 3)) for net, typed in column_rw.COLUMN_LOADS.items()
             if abs(typed[0] - wires[net] * 1e15) > 0.05 * typed[0]}
    assert not stale, f"run sim/column_loads/measure.py again: {stale}"
