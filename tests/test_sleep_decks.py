import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_decks  # noqa: E402
import sleep_decks  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
VDD = 1.2

SWITCH = """.subckt dubhe_power_switch VDD VDDP VSSA VSS HDR_B FTR
XMheader VDDP HDR_B VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMfooter VSSA FTR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_top VSSA VSSA clamp_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""

# resistors with currents known by hand, and a switch whose header and footer are kit devices beside a
# resistor each: cell 1 G from VDD and 2 G from each bitline into VSSA, paths 4 G from a bitline into VSSA
# and 8 G from VDD to VSS, clamp 100 M to VSS, header 1 G beside the kit header; the cell's storage
# nodes, which the deck's nodeset names, carry nothing
STUBS = """.subckt dubhe_bitcell BL BLB WL VDD VSSA VSS
rcell VDD VSSA 1g
rbl BL VSSA 2g
rblb BLB VSSA 2g
rq q VSS 1meg
rqb qb VSS 1meg
.ends
.subckt dubhe_precharge BL BLB PCH_B VDD
rbl VDD BL 1
rblb VDD BLB 1
.ends
.subckt dubhe_write_driver BL BLB D WEN CLK VDDP VSSA VSS ISO_B
rpull BL VSSA 4g
.ends
.subckt dubhe_sense_amp BL BLB SAE ISO Q VDD VDDP VSS
rleak VDD VSS 8g
.ends
.subckt dubhe_power_switch VDD VDDP VSSA VSS HDR_B FTR
XMheader VDDP HDR_B VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
rheader VDD VDDP 1g
XMfooter VSSA FTR VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
rclamp VSSA VSS 100meg
.ends
"""


def kit_header(tmp_path):
    (tmp_path / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    path = tmp_path / "header.spice"
    path.write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd={VDD}\n")
    return path


def sweep_row(vssa, footer=0.0):
    cell = (VDD - vssa) / 1e9 + 2 * (VDD - vssa) / 2e9
    return [vssa, cell, cell, (VDD - vssa) / 4e9 + VDD / 8e9, (VDD - vssa) / 4e9, vssa / 100e6, footer]


def sweep_file(tmp_path, rows=None, names=None, header=1e-9):
    rows = rows if rows is not None else [sweep_row(k * sleep_decks.SWEEP_STEP)
                                          for k in range(round(sleep_decks.SWEEP_END / sleep_decks.SWEEP_STEP) + 1)]
    names = names or ["v-sweep", *sleep_decks.SWEEP_COLUMNS[1:], "header"]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in [*row, header]) for row in rows]
    path = tmp_path / sleep_decks.SWEEP_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


# the switch's devices

def test_switch_devices_found_by_their_nets(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(SWITCH)
    switch = sleep_decks.Switch(netlist)
    assert switch.footer == ("xmfooter", "sg13_lv_nmos")
    assert switch.header == ("xmheader", "sg13_lv_pmos")
    assert switch.probe("xswitch", switch.footer) == "@n.xswitch.xmfooter.nsg13_lv_nmos[ids]"


def test_thick_oxide_footer_is_probed_by_its_own_model(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(SWITCH.replace("XMfooter VSSA FTR VSS VSS sg13_lv_nmos", "XMfooter VSSA FTR VSS VSS sg13_hv_nmos"))
    assert sleep_decks.Switch(netlist).probe("x", sleep_decks.Switch(netlist).footer).endswith(".nsg13_hv_nmos[ids]")


@pytest.mark.parametrize("remove", ["XMfooter", "XMheader"])
def test_switch_without_footer_or_header_fails(tmp_path, remove):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n".join(line for line in SWITCH.splitlines() if not line.startswith(remove)))
    with pytest.raises(model_decks.ModelBenchError, match="has no footer"):
        sleep_decks.Switch(netlist)


# the sweep deck on resistors

def test_sweep_deck_by_hand(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(STUBS)
    switch = sleep_decks.Switch(netlist)
    model_decks.run_deck(tmp_path, "sleep_sweep", "* sweep on resistors", sleep_decks.sweep_deck(switch),
                         kit_header(tmp_path), netlist)
    rows, header = sleep_decks.read_sweep(tmp_path / sleep_decks.SWEEP_FILE)
    assert len(rows) == 81
    for row in (rows[0], rows[40], rows[80]):
        vssa = row[0]
        expected = sweep_row(vssa)
        for index in (1, 2, 3, 4):
            assert row[index] == pytest.approx(expected[index], rel=1e-3), (sleep_decks.SWEEP_COLUMNS[index], vssa)
        # the clamp is what leaves VSSA less the footer's own current, so the footer's sign shows here too
        assert row[5] == pytest.approx(expected[5], rel=1e-2, abs=1e-13)
        assert 0 <= row[6] < 0.1 * max(row[5], 1e-12) or vssa == 0
    assert header == pytest.approx(VDD / 1e9, rel=0.02)


# the sweep's data file

def test_read_sweep_gives_rows_and_header(tmp_path):
    rows, header = sleep_decks.read_sweep(sweep_file(tmp_path, header=2e-9))
    assert rows[10] == pytest.approx(sweep_row(0.1))
    assert header == pytest.approx(2e-9)


def test_rounding_below_zero_is_taken_as_zero(tmp_path):
    rows = [sweep_row(k * 0.01) for k in range(81)]
    rows[3][5] = -1e-18
    read, _ = sleep_decks.read_sweep(sweep_file(tmp_path, rows))
    assert read[3][5] == 0.0


def test_negative_paths_current_into_vssa_is_kept(tmp_path):
    rows = [sweep_row(k * 0.01) for k in range(81)]
    rows[50][4] = -2e-13
    read, _ = sleep_decks.read_sweep(sweep_file(tmp_path, rows))
    assert read[50][4] == -2e-13


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[20].__setitem__(6, -1e-9), "footer is -1e-09 A, into its supply"),
    (lambda rows: rows[20].__setitem__(1, -1e-12), "cell_vdd is -1e-12 A"),
    (lambda rows: rows.pop(), "holds 80 points, not 81"),
    (lambda rows: rows[5].pop(), "numbers, not 8"),
])
def test_bad_sweep_fails(tmp_path, change, message):
    rows = [sweep_row(k * 0.01) for k in range(81)]
    change(rows)
    with pytest.raises(model_decks.ModelBenchError, match=message):
        sleep_decks.read_sweep(sweep_file(tmp_path, rows))


def test_sweep_with_other_columns_fails(tmp_path):
    names = ["v-sweep", "cell_vssa", "cell_vdd", *sleep_decks.SWEEP_COLUMNS[3:], "header"]
    with pytest.raises(model_decks.ModelBenchError, match="has the columns"):
        sleep_decks.read_sweep(sweep_file(tmp_path, names=names))


def test_garbled_or_missing_sweep_fails(tmp_path):
    path = sweep_file(tmp_path)
    path.write_text(path.read_text().replace("1.000000000e-01", "1.0e-01x", 1))
    with pytest.raises(model_decks.ModelBenchError, match="is not numbers"):
        sleep_decks.read_sweep(path)
    path.unlink()
    with pytest.raises(model_decks.ModelBenchError, match="wrote no"):
        sleep_decks.read_sweep(path)


def test_header_off_current_must_be_above_zero(tmp_path):
    with pytest.raises(model_decks.ModelBenchError, match="header's off current"):
        sleep_decks.read_sweep(sweep_file(tmp_path, header=0.0))


def test_sleep_table_in_the_models_order(tmp_path):
    rows = [sweep_row(0.0), sweep_row(0.01)]
    text = sleep_decks.write_sleep_table(tmp_path / "model.sleep", rows, "tt").read_text().splitlines()
    assert text[0].startswith("#") and text[1].startswith("#")
    assert [float(word) for word in text[3].split()] == pytest.approx(sweep_row(0.01))


# VDDC's sleep current and the model's VSSA

def test_always_on_current_adds_fifteen_columns():
    assert sleep_decks.always_on_current(290.0, 0.3, 1200.0, 1.0, VDD) == pytest.approx(294.5e-9)


@pytest.mark.parametrize("iso_mv, ftr_mv", [(600.0, 1.0), (1200.0, 600.0)])
def test_always_on_current_needs_the_sleep_state(iso_mv, ftr_mv):
    with pytest.raises(model_decks.ModelBenchError, match="not asleep"):
        sleep_decks.always_on_current(290.0, 0.3, iso_mv, ftr_mv, VDD)


@pytest.mark.parametrize("footer_on_ns, expected", [(0.15, 0.15e-9), (-0.03, 0.0)])
def test_footer_settled_before_ftr_takes_no_time(footer_on_ns, expected):
    assert sleep_decks.footer_settling(footer_on_ns) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("printed", ["nan", "0.000000000", None])
def test_model_without_a_sleep_vssa_fails(printed):
    figures = {} if printed is None else {"vssa_sleep_mv": printed}
    with pytest.raises(model_decks.ModelBenchError, match="no sleep VSSA"):
        sleep_decks.sleep_vssa(figures)


def test_model_sleep_vssa_in_volts():
    assert sleep_decks.sleep_vssa({"vssa_sleep_mv": "413.5"}) == pytest.approx(0.4135)


# the switch decks' and the wake bench's settling measures on sources

def control(lines):
    return lines[lines.index(".control"):lines.index(".endc") + 1]


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{when:.12e} {level:.6g}" for when, level in points) + ")"


def run_sources(tmp_path, name, body):
    empty = tmp_path / "netlist.spice"
    empty.write_text("* nothing\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    return model_decks.run_deck(tmp_path, name, "* measures on sources", body, header, empty)


@pytest.mark.parametrize("settle", [0.1e-9, 0.3e-9])
def test_footer_deck_measures_ftr_to_vssa(tmp_path, settle):
    rise = sleep_decks.EDGE_AT + 0.2e-9
    sources = [f"vvdd vdd 0 {VDD}",
               pwl("vftr", "ftr", [(0, 0), (rise - 0.05e-9, 0), (rise + 0.05e-9, VDD)]),
               # VSSA crosses 40 mV before the FTR edge, then 20 mV settle after it
               pwl("vvssa", "vssa", [(0, 0.4), (rise - 0.1e-9, 0.04), (rise + settle, 0.02), (rise + 2e-9, 0.0)])]
    figures = run_sources(tmp_path, "footer", sources + control(sleep_decks.footer_deck(0.4, 1e-12, "")))
    assert figures["footer_on_ns"] == pytest.approx(settle * 1e9, abs=2e-3)


@pytest.mark.parametrize("settle", [5e-9, 12e-9])
def test_header_deck_measures_hdr_b_to_vddp(tmp_path, settle):
    fall = sleep_decks.EDGE_AT + 0.2e-9
    final = 1.1
    sources = [f"vvdd vdd 0 {VDD}",
               pwl("vhdr_b", "hdr_b", [(0, VDD), (fall - 0.05e-9, VDD), (fall + 0.05e-9, 0)]),
               pwl("vvddp", "vddp", [(0, 0), (fall, 0), (fall + settle, 0.99 * final), (fall + settle + 5e-9, final),
                                     (1e-6, final)])]
    figures = run_sources(tmp_path, "header", sources + control(sleep_decks.header_deck(1e-12, "")))
    assert figures["header_on_ns"] == pytest.approx(settle * 1e9, abs=2e-3)
    assert figures["vddp_final_mv"] == pytest.approx(final * 1000, abs=1e-3)


def wake_measures():
    """The wake bench's settling measures and the lines they need, from benches/wake.sp."""
    lines = (ROOT / "benches" / "wake.sp").read_text().splitlines()
    wanted = ("meas tran vddsample", "let vhalf", "meas tran vddp_final", "let vddp_target",
              "meas tran footer_settle", "meas tran header_settle", "let t_footer_settle_ns",
              "let t_header_settle_ns")
    found = [line for line in lines if line.startswith(wanted)]
    assert len(found) == len(wanted), found
    return found


@pytest.mark.parametrize("footer, header", [(0.15e-9, 14e-9), (0.3e-9, 8e-9)])
def test_wake_bench_settling_measures(tmp_path, footer, header):
    lines = wake_measures()
    first_read = float(next(line for line in lines if "vddp_final" in line).split("at=")[1].rstrip("n")) * 1e-9
    start = float(next(line for line in lines if "footer_settle" in line).split("td=")[1].split("n")[0]) * 1e-9
    ftr_rise, hdr_fall = start + 20e-9 + 0.4e-9, start + 40e-9 + 0.4e-9
    final = 1.07
    sources = [pwl("vvdd", "vdd", [(0, VDD), (1, VDD)]),
               ".subckt probe_macro",
               pwl("vftr", "ftr", [(0, 0), (ftr_rise - 0.05e-9, 0), (ftr_rise + 0.05e-9, VDD)]),
               pwl("vvssa", "vssa", [(0, 0.45), (ftr_rise, 0.45), (ftr_rise + footer, 0.02), (ftr_rise + 2e-9, 0)]),
               pwl("vhdr_b", "hdr_b", [(0, VDD), (hdr_fall - 0.05e-9, VDD), (hdr_fall + 0.05e-9, 0)]),
               pwl("vvddp", "vddp", [(0, 0), (hdr_fall, 0), (hdr_fall + header, 0.99 * final),
                                     (hdr_fall + header + 5e-9, final), (first_read + 1e-6, final)]),
               ".ends probe_macro", "xdut probe_macro",
               ".control", f"tran 1u {first_read + 1e-9:.12e}",
               "let vddsample = 1.2"]
    body = sources + [line for line in lines if not line.startswith("meas tran vddsample")]
    body += ["print t_footer_settle_ns t_header_settle_ns", ".endc"]
    figures = run_sources(tmp_path, "wake", body)
    assert figures["t_footer_settle_ns"] == pytest.approx(footer * 1e9, abs=5e-3)
    assert figures["t_header_settle_ns"] == pytest.approx(header * 1e9, abs=5e-3)
