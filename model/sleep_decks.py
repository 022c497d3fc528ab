"""Sleep decks of the real-number model: the DC sweeps against VSSA from which the model solves the sleep VSSA
and its retention current, the charge on VSSA and VDDP, the footer's and the header's settling into that charge,
and the always-on cells in their sleep state. Used by the access bench (model/access_bench.py)."""

from pathlib import Path

import model_decks
from model_decks import ModelBenchError, drive, need, run_deck
from stimulus import PERIOD, ns

# the sweep: VSSA from 0 in 10 mV steps, past the clamp voltage at every corner
SWEEP_STEP = 0.01
SWEEP_END = 0.8
SWEEP_FILE = "sleep_sweep.txt"
# the sweep's columns, in the order of the model's +sleep file
SWEEP_COLUMNS = ("vssa", "cell_vdd", "cell_vssa", "paths_vdd", "paths_vssa", "clamp", "footer")
# a current this small of the wrong sign is the solver's rounding, not a current
ROUNDING = 1e-15

# the switch decks: the driver's input edge, and how long the header deck runs after it (the wake bench
# takes VDDP's final value at the first read's edge, two cycles after the header's)
EDGE_AT = 2e-9
HEADER_WINDOW = 2 * PERIOD
FOOTER_WINDOW = 3e-9
# VSSA within 20 mV of VSS, VDDP within 1 % of its final value
FOOTER_SETTLED = 0.02
HEADER_SETTLED = 0.99

# the charge decks: each supply ramped across its swing, and the charge taken up to the end of the run
RAMP_START = 0.5e-9
RAMP_TIME = 2e-9
CHARGE_END = 6e-9
# the always-on deck: reset released at RELEASE, the current averaged over the last SETTLE of the run
RELEASE = 5e-9
ALWAYS_ON_END = 20e-9
SETTLE = 5e-9


class Switch:
    """The power switch's devices as the netlist gives them: name and kit model of the footer (gate FTR, drain
    VSSA) and of the header (gate HDR_B, drain VDDP), found by their nets."""

    def __init__(self, netlist):
        body = model_decks.column_subcircuit(netlist, "dubhe_power_switch")
        self.footer = self.header = None
        for line in body:
            words = line.split()
            if not words[0].lower().startswith("x") or len(words) < 6:
                continue
            drain, gate, model = words[1].upper(), words[2].upper(), words[5].lower()
            if drain == "VSSA" and gate == "FTR":
                self.footer = (words[0].lower(), model)
            elif drain == "VDDP" and gate == "HDR_B":
                self.header = (words[0].lower(), model)
        if self.footer is None or self.header is None:
            raise ModelBenchError("the power switch in the netlist has no footer (gate FTR, drain VSSA) or no header "
                                  "(gate HDR_B, drain VDDP)")

    def probe(self, instance, device):
        name, model = device
        return f"@n.{instance}.{name}.n{model}[ids]"


def column(name, nets):
    """The column by its port names; unnamed ports of the column's controls are held at 0."""
    defaults = {"BL": f"{name}_bl", "BLB": f"{name}_blb", "WL": "0", "PCH_B": "0", "D": "0", "WEN": "0", "CLK": "0",
                "SAE": "0", "ISO": "vddc", "ISO_B": "0", "Q": f"{name}_q", "VSS": "0"}
    return model_decks.instance(name, "dubhe_column", model_decks.TOP_LEVEL.parent / "dubhe_column.sp",
                                defaults | nets)


def checkerboard_state(name):
    """Nodesets of a checkerboard in one column, by the extracted column's flat names."""
    lines = []
    for row in range(model_decks.WORDS):
        high, low = ("q", "qb") if row % 2 else ("qb", "q")
        lines.append(f".nodeset v({name}.xcell{row}_{high})={{vdd}} v({name}.xcell{row}_{low})=0")
    return lines


# DC sweeps against VSSA

def sweep_deck(switch):
    """One bitcell, one column's bitline paths (precharge, write driver and sense amplifier, the leaves of the
    column) and the power switch, each in its sleep state with its own ammeters, their VSSA nodes swept together:
    BL and BLB at VDD with the precharge on, every wordline and control low, ISO at VDDC, VDDP held at 0 by the
    discharge device, HDR_B at VDDC and FTR low."""
    vectors = ["cell_vdd", "cell_vssa", "paths_vdd", "paths_vssa", "clamp", "footer", "header"]
    return ["* model block: bitcell, bitline paths and power switch in sleep, VSSA swept",
            "vvdd vdd 0 {vdd}", "vvddc vddc 0 {vdd}", "vsweep vssa 0 0",
            "vcell_vdd cell_vdd vdd 0", "vcell_bl cell_bl vdd 0", "vcell_blb cell_blb vdd 0",
            "vcell_vssa cell_vssa vssa 0",
            "xcell cell_bl cell_blb 0 cell_vdd cell_vssa 0 dubhe_bitcell",
            ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
            "vpaths_vdd paths_vdd vdd 0", "vpaths_vssa paths_vssa vssa 0",
            "xprecharge paths_bl paths_blb 0 paths_vdd dubhe_precharge",
            "xwrite paths_bl paths_blb 0 0 0 0 paths_vssa 0 0 dubhe_write_driver",
            "xsense paths_bl paths_blb 0 vddc paths_q paths_vdd 0 0 dubhe_sense_amp",
            "vswitch_vdd switch_vdd vdd 0", "vswitch_vssa switch_vssa vssa 0",
            "xswitch switch_vdd 0 switch_vssa 0 vddc 0 dubhe_power_switch",
            ".control", "set num_threads=1",
            f"save all {switch.probe('xswitch', switch.footer)}",
            f"dc vsweep 0 {SWEEP_END} {SWEEP_STEP}",
            "let cell_vdd = -(i(vcell_vdd) + i(vcell_bl) + i(vcell_blb))",
            "let cell_vssa = i(vcell_vssa)",
            "let paths_vdd = -i(vpaths_vdd)",
            "let paths_vssa = i(vpaths_vssa)",
            f"let footer = {switch.probe('xswitch', switch.footer)}",
            "let clamp = -i(vswitch_vssa) - footer",
            "let header = -i(vswitch_vdd)",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {SWEEP_FILE} {' '.join(vectors)}",
            "let points = length(v(vssa))", "print points", ".endc"]


def read_sweep(path):
    """Rows of SWEEP_COLUMNS and the header's off current from the sweep's data file; a missing, short or garbled
    file, or a current of the wrong sign, fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"the sleep sweep wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ModelBenchError(f"{path.name} is empty")
    names = [name.lower() for name in lines[0]]
    wanted = ["v-sweep", *SWEEP_COLUMNS[1:], "header"]
    if names != wanted:
        raise ModelBenchError(f"{path.name} has the columns {' '.join(names)}, not {' '.join(wanted)}")
    rows, headers = [], []
    for number, words in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelBenchError(f"{path.name} line {number}: {' '.join(words)} is not numbers") from None
        if len(values) != len(wanted):
            raise ModelBenchError(f"{path.name} line {number}: {len(values)} numbers, not {len(wanted)}")
        for index, value in enumerate(values[1:-1], 1):
            if SWEEP_COLUMNS[index] != "paths_vssa" and value < 0:
                if value < -ROUNDING:
                    raise ModelBenchError(f"{path.name} line {number}: {SWEEP_COLUMNS[index]} is {value:.3g} A, "
                                          f"into its supply")
                values[index] = 0.0
        rows.append(values[:-1])
        headers.append(values[-1])
    points = round(SWEEP_END / SWEEP_STEP) + 1
    if len(rows) != points:
        raise ModelBenchError(f"{path.name} holds {len(rows)} points, not {points}")
    rows[0][0] = 0.0
    if min(headers) <= 0:
        raise ModelBenchError(f"{path.name}: the header's off current is not above zero")
    return rows, sum(headers) / len(headers)


def write_sleep_table(path, rows, corner):
    lines = [f"# sleep sweeps at corner {corner}, measured by model/access_bench.py (deck sleep_sweep)",
             "# " + " ".join(SWEEP_COLUMNS) + ": V, then A"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# charge on VSSA and VDDP

def ramp(node, start, end):
    return (f"v{node} {node} 0 pwl(0 {start} {ns(RAMP_START)} {start} {ns(RAMP_START + RAMP_TIME)} {end}"
            f" {ns(CHARGE_END)} {end})")


def vssa_charge_deck(vssa_sleep):
    """One extracted column, VSSA taken from the sleep VSSA to 0 as the footer takes it at wake, VDDP still off and
    ISO high: the charge that leaves VSSA, the cells' low sides with it. The run starts from an operating point at
    the sleep VSSA, the cells in a checkerboard."""
    return ["* model block: one extracted column, VSSA from the sleep VSSA to 0",
            "vvdd vdd 0 {vdd}", "vvddc vddc 0 {vdd}", "vvddp vddp 0 0",
            ramp("vssa", f"{vssa_sleep:.6g}", 0),
            column("xcol", {"VDD": "vdd", "VDDP": "vddp", "VSSA": "vssa"}),
            *checkerboard_state("xcol"),
            ".control", "set num_threads=1", f"tran 10p {ns(CHARGE_END)}",
            f"meas tran charge integ i(vvssa) from=0 to={ns(CHARGE_END)}",
            "let vssa_charge_fc = charge * 1e15", "print vssa_charge_fc", ".endc"]


def vddp_charge_deck():
    """The periphery on VDDP taken from 0 to VDD as the header takes it at wake, ISO high and VSSA at 0: the clock
    buffer, the timing block, the decoder and the write clock's gate once, and one extracted column and one
    write-data delay cell, which the macro has sixteen of, on a supply of their own. The power switch's own
    decoupling is not here: the header deck instances the switch."""
    write_clock = model_decks.macro_gates(("WCLK",))
    return ["* model block: the periphery on VDDP, from 0 to VDD",
            "vvdd vdd 0 {vdd}", "vvddc vddc 0 {vdd}",
            ramp("vddp", 0, "{vdd}"), ramp("vddp_each", 0, "{vdd}"),
            *model_decks.timing(),
            *model_decks.decoder(), *write_clock,
            "xdata_delay dd d vddp_each 0 sg13g2_dlygate4sd1_1",
            column("xcol", {"VDD": "vdd", "VDDP": "vddp_each", "VSSA": "0", "D": "dd", "CLK": "wclk"}),
            *checkerboard_state("xcol"),
            *[f"vtie_{net} {net} 0 0" for net in ("clk", "ce", "we", "a3", "a2", "a1", "a0", "ready", "d", "wlen_i",
                                                   "wen_i")],
            "vtie_iso iso vddc 0", "vtie_iso_b iso_b 0 0",
            ".control", "set num_threads=1", f"tran 10p {ns(CHARGE_END)}",
            f"meas tran once integ i(vvddp) from=0 to={ns(CHARGE_END)}",
            f"meas tran each integ i(vvddp_each) from=0 to={ns(CHARGE_END)}",
            "let vddp_once_fc = -once * 1e15", "let vddp_each_fc = -each * 1e15",
            "print vddp_once_fc vddp_each_fc", ".endc"]


# the switches' settling

def switch_drivers():
    """The macro's drivers of FTR and HDR_B, copied from the top level, their inputs from the sequencer's side."""
    return model_decks.macro_gates(("FTR", "HDR_B"))


def footer_deck(vssa_sleep, c_vssa, source):
    """The power switch and the macro's footer driver, VSSA from the sleep VSSA into the array's charge, FTR's
    input rising through a buf_1 on VDDC as the sequencer's output: FTR 50 % to VSSA below 20 mV."""
    return ["* model block: the footer turning on into the array's VSSA charge",
            "vvdd vdd 0 {vdd}", "vvddc vddc 0 {vdd}", "vbench vbench 0 {vdd}",
            "xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch", *switch_drivers(),
            *drive("ftr_s", [(EDGE_AT, 1)], cell="sg13g2_buf_1", supply="vddc"),
            *model_decks.tie("hdr_s", True, supply="vddc", cell="sg13g2_buf_1"),
            *model_decks.tie("iso_s", True, supply="vddc", cell="sg13g2_buf_1"),
            f"* {source}",
            f"cvssa vssa 0 {c_vssa:.6g}",
            f".ic v(vssa)={vssa_sleep:.6g} v(vddp)=0",
            ".control", "set num_threads=1", "save v(vssa) v(ftr) v(vdd)",
            f"tran 2p {ns(EDGE_AT + FOOTER_WINDOW)} 0 20p",
            "meas tran vddsample find v(vdd) at=1n", "let vhalf = vddsample / 2",
            f"meas tran footer_settle trig v(ftr) val=$&vhalf rise=1 targ v(vssa) val={FOOTER_SETTLED} fall=1",
            "let footer_on_ns = footer_settle * 1e9", "print footer_on_ns", ".endc"]


def header_deck(c_vddp, source):
    """The power switch with its decoupling and the macro's header driver, VDDP from 0 into the periphery's
    charge, the footer on, HDR_B's input falling through a buf_1 on VDDC: HDR_B 50 % to VDDP within 1 % of its
    value two cycles later."""
    final_at = EDGE_AT + HEADER_WINDOW
    return ["* model block: the header turning on into VDDP's decoupling and the periphery's charge",
            "vvdd vdd 0 {vdd}", "vvddc vddc 0 {vdd}", "vbench vbench 0 {vdd}",
            "xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch", *switch_drivers(),
            *drive("hdr_s", [(EDGE_AT, 0)], cell="sg13g2_buf_1", supply="vddc", start=1),
            *model_decks.tie("ftr_s", True, supply="vddc", cell="sg13g2_buf_1"),
            *model_decks.tie("iso_s", True, supply="vddc", cell="sg13g2_buf_1"),
            f"* {source}",
            f"cvddp vddp 0 {c_vddp:.6g}",
            ".ic v(vddp)=0 v(vssa)=0",
            ".control", "set num_threads=1", "save v(vddp) v(hdr_b) v(vdd)",
            f"tran 10p {ns(final_at + 1e-9)} 0 0.2n",
            "meas tran vddsample find v(vdd) at=1n", "let vhalf = vddsample / 2",
            f"meas tran vddp_final find v(vddp) at={ns(final_at)}",
            f"let vddp_target = {HEADER_SETTLED} * vddp_final",
            "meas tran header_settle trig v(hdr_b) val=$&vhalf fall=1 targ v(vddp) val=$&vddp_target rise=1",
            "let header_on_ns = header_settle * 1e9", "let vddp_final_mv = vddp_final * 1000",
            "print header_on_ns vddp_final_mv", ".endc"]


# the always-on cells

def always_on_deck(vssa_sleep):
    """The VDDC domain in sleep: the sequencer in state 0 (reset released with PD high and CLK stopped low), the
    switch driver, the isolation's gates and clamps, the decoder's wordline clamps, the timing block on ISO_B,
    and the ISO input of one extracted column, whose ISO current the other fifteen columns draw too. VDDP is held
    at 0 and VSSA at the sleep VSSA."""
    return ["* model block: the always-on cells in sleep",
            "vvdd vdd 0 {vdd}", "vvddc vddc 0 {vdd}", "vbench vbench 0 {vdd}", "vvddp vddp 0 0",
            f"vvssa vssa 0 {vssa_sleep:.6g}",
            *drive("rst_n", [(RELEASE, 1)]), *model_decks.tie("pd", True), *model_decks.tie("clk", False),
            "xsequencer clk rst_n pd hdr_s ftr_s iso_s ready vddc 0 dubhe_sequencer",
            *model_decks.macro_gates(("ISO", "ISO_B", "HDR_B", "FTR")),
            "xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch",
            *model_decks.isolation(), *model_decks.decoder(),
            "xtiming clkp ce we a3 a2 a1 a0 ready iso_b al3 al2 al1 al0 wlen pchr sae wen vddp 0 dubhe_timing",
            *[f"vtie_{net} {net} 0 0" for net in ("clkp", "ce", "we", "a3", "a2", "a1", "a0")],
            "vcolumn_iso iso column_iso 0",
            column("xcol", {"VDD": "vdd", "VDDP": "vddp", "VSSA": "vssa", "ISO": "column_iso", "ISO_B": "iso_b",
                            "Q": "qp0"}),
            *checkerboard_state("xcol"),
            *[f"xload_qp{bit} qp{bit} 0 vddp 0 sg13g2_inv_1" for bit in range(1, model_decks.BITS)],
            ".control", "set num_threads=1", "save v(vdd) i(vvddc) i(vcolumn_iso) v(iso) v(hdr_b) v(ftr)",
            f"tran 20p {ns(ALWAYS_ON_END)} 0 0.5n",
            f"meas tran vddc_current avg i(vvddc) from={ns(ALWAYS_ON_END - SETTLE)} to={ns(ALWAYS_ON_END)}",
            f"meas tran iso_current avg i(vcolumn_iso) from={ns(ALWAYS_ON_END - SETTLE)} to={ns(ALWAYS_ON_END)}",
            f"meas tran iso_level find v(iso) at={ns(ALWAYS_ON_END)}",
            f"meas tran footer_level find v(ftr) at={ns(ALWAYS_ON_END)}",
            "let vddc_na = -vddc_current * 1e9", "let column_iso_na = iso_current * 1e9",
            "let iso_mv = iso_level * 1000", "let ftr_mv = footer_level * 1000",
            "print vddc_na column_iso_na iso_mv ftr_mv", ".endc"]


def always_on_current(vddc_na, column_iso_na, iso_mv, ftr_mv, vdd):
    """VDDC's sleep current (A): the deck's, with fifteen more columns' ISO current; the sequencer must have put
    ISO high and FTR low."""
    if not iso_mv > 0.9 * vdd * 1000 or not ftr_mv < 0.1 * vdd * 1000:
        raise ModelBenchError(f"always_on: the sequencer is not asleep (ISO {iso_mv:.0f} mV, FTR {ftr_mv:.0f} mV)")
    total = vddc_na + (model_decks.BITS - 1) * column_iso_na
    if not total > 0:
        raise ModelBenchError(f"always_on: VDDC's sleep current is {total:.3g} nA, not above zero")
    return total * 1e-9


def footer_settling(footer_on_ns):
    """t_footer_on (s): a footer that takes VSSA below 20 mV before FTR reaches half the supply, from a sleep VSSA
    already near 20 mV, has settled by then."""
    return max(footer_on_ns, 0.0) * 1e-9


def sleep_vssa(figures):
    value = float(figures.get("vssa_sleep_mv", "nan"))
    if not value == value or not value > 0:
        raise ModelBenchError(f"the model found no sleep VSSA (vssa_sleep_mv {figures.get('vssa_sleep_mv')})")
    return value * 1e-3


def sleep_parameters(folder, header, netlist, levels, vdd, corner, switch, first_pass):
    """The sleep parameters and the model's figures from them. first_pass(table) runs the model on the sleep sweep
    alone and returns its figures, from which the charge and switch decks take the sleep VSSA."""
    sweep = run_deck(folder, "sleep_sweep", "* model: sleep currents against VSSA", sweep_deck(switch), header,
                     netlist)
    need(sweep, ["points"], "sleep_sweep")
    rows, header_off = read_sweep(Path(folder) / SWEEP_FILE)
    table = write_sleep_table(Path(folder) / "model.sleep", rows, corner)
    vssa = sleep_vssa(first_pass(table))

    charge = run_deck(folder, "vssa_charge", "* model: charge on VSSA", vssa_charge_deck(vssa), header, netlist,
                      levels)
    column_fc, = need(charge, ["vssa_charge_fc"], "vssa_charge")
    c_vssa = model_decks.BITS * column_fc * 1e-15 / vssa
    periphery = run_deck(folder, "vddp_charge", "* model: charge on VDDP", vddp_charge_deck(), header, netlist,
                         levels)
    once_fc, each_fc = need(periphery, ["vddp_once_fc", "vddp_each_fc"], "vddp_charge")
    c_vddp = (once_fc + model_decks.BITS * each_fc) * 1e-15 / vdd
    if not c_vssa > 0 or not c_vddp > 0:
        raise ModelBenchError(f"the charge decks gave {c_vssa:.3g} F on VSSA and {c_vddp:.3g} F on VDDP")

    footer = run_deck(folder, "footer_on", "* model: footer settling", footer_deck(
        vssa, c_vssa, f"16 columns of {column_fc:.4g} fC from {vssa * 1e3:.1f} mV (deck vssa_charge)"),
        header, netlist, levels)
    header_on = run_deck(folder, "header_on", "* model: header settling", header_deck(
        c_vddp, f"{once_fc:.4g} fC of periphery and 16 columns of {each_fc:.4g} fC at {vdd:g} V (deck vddp_charge)"),
        header, netlist, levels)
    always_on = run_deck(folder, "always_on", "* model: always-on cells in sleep", always_on_deck(vssa), header,
                         netlist, levels)

    values = {"t_footer_on": footer_settling(need(footer, ["footer_on_ns"], "footer_on")[0]),
              "t_header_on": need(header_on, ["header_on_ns"], "header_on")[0] * 1e-9,
              "i_header_off": header_off,
              "i_always_on_leak": always_on_current(*need(always_on, ["vddc_na", "column_iso_na", "iso_mv", "ftr_mv"],
                                                          "always_on"), vdd)}
    figures = {"c_vssa_pf": c_vssa * 1e12, "c_vddp_pf": c_vddp * 1e12,
               "sleep_decks_s": sum(deck["run_s"] for deck in (sweep, charge, periphery, footer, header_on, always_on))}
    return values, table, figures
