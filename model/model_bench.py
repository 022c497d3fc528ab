"""Measures the real-number model's parameters at one corner, runs the model in Icarus and compares it with
the transistors.

Run by signoff once per corner (bench model); prints name = number figures.
"""

import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import cell_netlist  # noqa: E402
import margin  # noqa: E402
import margin_bench  # noqa: E402
from stimulus import EDGE, GRID_SPAN, GRID_STEP, LAUNCH, PERIOD, format_pwl, ns  # noqa: E402

_spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer_bench.py")
sequencer_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sequencer_bench)

MODEL = ROOT / "rtl" / "dubhe_retain_model.sv"
TESTBENCH = ROOT / "model" / "model_bench_tb.sv"
ACCESS_DECK = ROOT / "benches" / "access.sp"
TOP_LEVEL = ROOT / "spice" / "dubhe_retain.sp"

WORDS = 16
BITS = 16
WORD_ONES = 5
WORD_ZEROS = 10
MODEL_WORD = 0xA5C3

# longest time step of the transient decks, the read decks' end after their last edge, and how near the
# sense deck's SAE must land to the timing block's delay from the wordline
MAX_STEP = 0.5e-9
READ_WINDOW = 4e-9
SENSE_PLACEMENT = 0.02e-9

# sleep before the wake, in which the held nodes are released and the currents averaged
SLEEP_RELEASE = 10e-9

# settling thresholds of the wake switches, as the model's parameters define them
FOOTER_SETTLED = 0.020
HEADER_SETTLED = 0.95

# sense-amplifier offset: sigmas of split that the model asks for, and the binary search
SPLIT_SIGMAS = 5
SEARCH_STEPS = 12
SEARCH_SPAN = 0.1

# supply points around the read-margin floor (V from the floor)
FLOOR_OFFSETS = (-0.1, -0.01, -0.005, -0.002, -0.001, 0.001, 0.002, 0.005, 0.01, 0.1)

# the parameter file, in the order of doc/model.md, with the deck and measure behind each name
PARAMETERS = {
    "t_decode_wordline": "decode_wordline: clock_to_wordline",
    "t_sense_enable": "decode_wordline: wordline_to_sense",
    "t_sense_output": "sense_output: sense_to_output",
    "c_bitline": "extracted column: capacitors on BL or BLB, the larger",
    "i_cell_read": "cell_read: read_current",
    "v_split": "sense_offset_sensitivity: offset_drawn plus 5 sigma of the pairs' offsets",
    "t_footer_on": "sleep_wake: clock_to_footer_settled",
    "t_header_on": "sleep_wake: clock_to_header_settled",
    "i_cell_leak": "cell_leak: cell_leakage at sleep_wake's vssa_sleep",
    "i_column_leak": "sleep_wake: array_current, less 256 cell_leakage, over 16",
    "i_header_off": "sleep_wake: header_current",
    "i_always_on_leak": "sleep_wake: always_on_current",
    "margin_k": "margin_bench.characterise: k",
    "margin_a1": "margin_bench.characterise: a1",
    "margin_a2": "margin_bench.characterise: a2",
    "margin_a3": "margin_bench.characterise: a3",
    "margin_a4": "margin_bench.characterise: a4",
    "margin_a5": "margin_bench.characterise: a5",
    "vth_p": "margin_bench.characterise: vth_p",
    "vth_n": "margin_bench.characterise: vth_n",
    "vth_ax": "margin_bench.characterise: vth_ax",
    "sigma_p": "margin_bench.characterise: sigma_p",
    "sigma_n": "margin_bench.characterise: sigma_n",
    "sigma_ax": "margin_bench.characterise: sigma_ax",
    "body_n": "margin_bench.characterise: body_n",
    "vssa_read": "sense_output: vssa_read_peak",
}
SIGNED = {"margin_a1", "margin_a2", "margin_a3", "margin_a4", "margin_a5", "body_n"}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|no such vector|"
                   r"undefined parameter|unable to open|cannot open|too (few|many) parameters|unknown subckt|"
                   r"could not find|failed!?\s*$", re.I)
TRANSIENT_OP = re.compile(r"transient op", re.I)


class ModelBenchError(RuntimeError):
    pass


# parameter file and floor points

def write_parameters(path, values, corner=""):
    """The model's parameter file: every name that the model reads, each from its deck, in SI units."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelBenchError(f"no figure for {', '.join(missing)}, so the parameter file is not written")
    unknown = [name for name in values if name not in PARAMETERS]
    if unknown:
        raise ModelBenchError(f"the model reads no parameter {', '.join(unknown)}")
    lines = [f"# block figures at corner {corner}, measured by model/model_bench.py" if corner else
             "# block figures, measured by model/model_bench.py"]
    for name, source in PARAMETERS.items():
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelBenchError(f"{name} is {value!r}, not a number")
        if name not in SIGNED and value < 0:
            raise ModelBenchError(f"{name} is {value:.6g}, below zero ({source})")
        lines.append(f"{name} = {value:.9g}  # {source}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def floor_points(floor):
    """Supplies on both sides of the floor: four within 10 mV on each side, and one at 100 mV on each side."""
    if not math.isfinite(floor) or floor + min(FLOOR_OFFSETS) <= 0:
        raise ModelBenchError(f"a floor of {floor!r} V leaves no supply points below it")
    return [round(floor + offset, 9) for offset in FLOOR_OFFSETS]


def python_fails(fit, devices, vssa, supply, floor, at_model_limit):
    """The margin model's verdict at a supply: below the end of its range it holds no margin (supply_floor's rule),
    elsewhere a read fails where mean minus 4 sigma is at or below zero."""
    if at_model_limit and supply < floor:
        return True
    try:
        return not margin.predict(fit, devices, supply, vssa).mean_minus_4sigma > 0
    except ValueError:
        return True


# ngspice

def run_deck(folder, name, title, body, header, netlist, levels=None, operating_point=False):
    """Run one deck in folder; return its printed values, or raise if ngspice failed."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    if levels:
        includes.append(f'.include "{levels}"')
    deck.write_text("\n".join([f"{title}", *includes, *body, ".end", ""]))
    start = time.monotonic()
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if operating_point and TRANSIENT_OP.search(text):
        bad.append("the operating point converged only by the transient fallback")
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit status {done.returncode}"
        raise ModelBenchError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    values = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    print(f"model_bench: deck {name} ran in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelBenchError(f"the deck {deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def write_levels(folder, netlist):
    """The hand-written levels above the leaves, less any file whose subcircuits the netlist already holds
    (the drawn column is simulated extracted, and ngspice keeps a subcircuit's first definition)."""
    supplied = subcircuit_names(Path(netlist).read_text(errors="replace"))
    parts = []
    for line in TOP_LEVEL.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if not match:
            parts.append(line)
            continue
        included = TOP_LEVEL.parent / match[1]
        text = included.read_text()
        if not subcircuit_names(text) <= supplied:
            parts.append(text)
    path = Path(folder) / "levels.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def check_cells(decks, netlist, levels):
    """Every subcircuit that the decks instance is defined, so that a missing one names the bench's cell list."""
    levels_text = Path(levels).read_text()
    defined = subcircuit_names(Path(netlist).read_text(errors="replace")) | subcircuit_names(levels_text)
    wanted = set()
    for body in [*decks, levels_text.replace("\n+", " ").splitlines()]:
        for line in body:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0].lower().startswith("x") and not line.startswith("*"):
                wanted.add(words[-1].lower())
    if missing := sorted(wanted - defined):
        raise ModelBenchError(f"the netlist defines no {', '.join(missing)}: list it in the cell of bench model")


# deck parts

def pins(prefix, count=WORDS):
    return " ".join(f"{prefix}{i}" for i in range(count - 1, -1, -1))


def drive(node, changes, cell="sg13g2_buf_2", supply="vbench", start=0):
    """A PWL source with 100 ps edges through a kit buffer; changes are (time, level) pairs."""
    points, level = [(0.0, start)], start
    for when, value in sorted(changes):
        if value != level:
            points += [(when, level), (when + EDGE, value)]
            level = value
    return [format_pwl(node, points), f"xdrive_{node} {node} {node}_src {supply} 0 {cell}"]


def tie(node, high, supply="vbench", cell="sg13g2_buf_2"):
    return [f"xtie_{node} {node} {supply if high else 0} {supply} 0 {cell}"]


def clock(edges):
    changes = []
    for edge in edges:
        changes += [(edge, 1), (edge + PERIOD / 2, 0)]
    return drive("clk", changes)


def address(changes):
    """Changes of the address pins a3..a0, from (time, word) pairs."""
    lines = []
    for bit in range(3, -1, -1):
        lines += drive(f"a{bit}", [(when, (word >> bit) & 1) for when, word in changes])
    return lines


def supplies():
    return ["vvdd vdd 0 {vdd}", "vvddc vddc 0 {vdd}", "vbench vbench 0 {vdd}"]


def array(vdd="vdd"):
    return [f"xarray {pins('wl')} pch_b {' '.join(['dd'] * BITS)} wen_i wclk sae_i iso {pins('qp', BITS)}"
            f" {vdd} vddp vssa 0 dubhe_array"]


def decoder():
    return [f"xdecoder al3 al2 al1 al0 wlen_i iso {pins('wl')} vddp vddc 0 dubhe_decoder"]


def isolation():
    return [f"xisolation iso wlen pchr sae wen {pins('qp', BITS)} wlen_i pch_b sae_i wen_i {pins('q', BITS)}"
            f" vddc 0 dubhe_isolation"]


def timing():
    return ["xclock clkp clk vddp 0 sg13g2_buf_4",
            "xtiming clkp ce we a3 a2 a1 a0 ready iso al3 al2 al1 al0 wlen pchr sae wen vddp 0 dubhe_timing"]


def write_gate():
    """The write-data latches' clock gate, and one delay cell for the data of every column, held at 0."""
    return ["xwrite_clock wclk clk wen_i vddp 0 sg13g2_or2_2", "xdata_delay dd d vddp 0 sg13g2_dlygate4sd1_1"]


def output_loads():
    lines = []
    for bit in range(BITS):
        lines += [f"xload_q{bit} qload{bit} q{bit} vbench 0 sg13g2_inv_1", f"cload_q{bit} q{bit} 0 5e-15"]
    return lines


def time_grid(steps, start=True):
    """A source on its own resistor, not connected to the blocks, whose corners are breakpoints: every 0.1 ns for
    the first 5 ns of a run from initial conditions, and every 50 ps for 4 ns after each sequencer step. Without
    them ngspice stopped with too small a time step, on VDDP 2 ns into a read deck and on HDR_B 5 ns after the
    header turned on."""
    times = {round(k * 0.1e-9, 13) for k in range(51)} if start else {0.0}
    for step in steps:
        times |= {round(step + k * GRID_STEP, 13) for k in range(round(GRID_SPAN / GRID_STEP) + 1)}
    corners = [f"{ns(when)} {'1u' if k % 2 else '0'}" for k, when in enumerate(sorted(times))]
    lines = ["vtime_grid time_grid 0 pwl("]
    lines += ["+ " + " ".join(corners[i:i + 8]) for i in range(0, len(corners), 8)]
    return lines + ["+ )", "rtime_grid time_grid 0 1meg"]


def cell_node(column, row, node):
    return f"xarray.xcol{column}.xcell{row}_{node}"


def stored_words():
    """Word 5 holds ones and word 10 zeros, the others a checkerboard."""
    words = {}
    for row in range(WORDS):
        if row == WORD_ONES:
            words[row] = (1 << BITS) - 1
        elif row == WORD_ZEROS:
            words[row] = 0
        else:
            words[row] = 0x5555 if row % 2 else 0xAAAA
    return words


def array_state():
    """Every cell's state, and the bitlines precharged, for a run from initial conditions."""
    lines = []
    for row, word in stored_words().items():
        for column in range(BITS):
            high, low = ("q", "qb") if (word >> column) & 1 else ("qb", "q")
            lines.append(f".ic v({cell_node(column, row, high)})={{vdd}} v({cell_node(column, row, low)})=0")
    for column in range(BITS):
        lines.append(f".ic v(xarray.bl{column})={{vdd}} v(xarray.blb{column})={{vdd}}")
    return lines


def array_high_nodes():
    """The high node of every cell held at VDD while the operating point is found."""
    lines = []
    for row, word in stored_words().items():
        for column in range(BITS):
            node = "q" if (word >> column) & 1 else "qb"
            lines.append(f".ic v({cell_node(column, row, node)})={{vdd}}")
    return lines


def latest(name, values, pick="gt"):
    """ngspice lines that set name to the latest (gt) or earliest (lt) of values."""
    lines = [f"let {name} = {values[0]}"]
    lines += [f"let {name} = {name} + ({value} - {name}) * ({value} {pick} {name})" for value in values[1:]]
    return lines


# decoder and wordline, SAE from the wordline

def decode_deck():
    first, second = 20e-9, 40e-9
    end = second + READ_WINDOW
    body = ["* model block: clock, timing, isolation and decoder with the array as their load", *supplies(),
            "xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch",
            *tie("hdr_b", False), *tie("ftr", True), *tie("iso", False), *tie("ready", True),
            *clock([first, second]),
            *drive("ce", [(LAUNCH, 1), (second + LAUNCH, 0)]), *tie("we", False), *tie("d", False),
            *address([(LAUNCH, WORD_ONES), (first + LAUNCH, WORD_ZEROS)]),
            *timing(), *isolation(), *decoder(), *write_gate(), *array(), *output_loads(), *time_grid([]),
            ".ic v(vddp)={vdd} v(vssa)=0", *array_state(),
            ".control", "set num_threads=1",
            "save v(clk) v(vdd) v(wl5) v(wl10) v(sae_i) v(wlen) v(sae)",
            f"tran 10p {ns(end)} 0 {ns(MAX_STEP)} uic",
            "meas tran vddsample find v(vdd) at=1n", "let vhalf = vddsample / 2"]
    for tag, edge, row in (("one", first, WORD_ONES), ("zero", second, WORD_ZEROS)):
        window = f"from={ns(edge - 1e-9)} to={ns(edge + READ_WINDOW)}"
        body += [f"meas tran clk_{tag} when v(clk)=$&vhalf rise=1 {window}",
                 f"meas tran wl_{tag} when v(wl{row})=$&vhalf rise=1 {window}",
                 f"meas tran sae_{tag} when v(sae_i)=$&vhalf rise=1 {window}",
                 f"meas tran timing_wlen_{tag} when v(wlen)=$&vhalf rise=1 {window}",
                 f"meas tran timing_sae_{tag} when v(sae)=$&vhalf rise=1 {window}",
                 f"let decode_{tag} = wl_{tag} - clk_{tag}", f"let enable_{tag} = sae_{tag} - wl_{tag}",
                 f"let lead_{tag} = timing_sae_{tag} - timing_wlen_{tag}"]
    body += [*latest("decode", ["decode_one", "decode_zero"]), *latest("enable", ["enable_one", "enable_zero"]),
             *latest("lead", ["lead_one", "lead_zero"]),
             "let clock_to_wordline_ns = 1e9 * decode", "let wordline_to_sense_ns = 1e9 * enable",
             "let timing_sense_lead_ns = 1e9 * lead",
             "print clock_to_wordline_ns wordline_to_sense_ns timing_sense_lead_ns", ".endc"]
    return body


# sense amplifier and output, VSSA during the read

def sense_deck(sense_delay):
    """The array read through its own controls: AL and WLEN into the decoder, PCHR and SAE into the isolation
    gates from kit buffers, with SAE's source sense_delay after WLEN's."""
    reads = [(20e-9, WORD_ONES, "one", "rise"), (40e-9, WORD_ZEROS, "zero", "fall")]
    end = reads[-1][0] + READ_WINDOW
    wordline_lead = 0.5e-9
    wlen, pchr, sae = [], [], []
    for start, _, _, _ in reads:
        pchr += [(start, 1), (start + PERIOD / 2, 0)]
        wlen += [(start + wordline_lead, 1), (start + wordline_lead + sense_delay + 0.5e-9, 0)]
        sae += [(start + wordline_lead + sense_delay, 1), (start + PERIOD / 2, 0)]
    body = ["* model block: the array read through the decoder and isolation gates, SAE placed by the timing "
            "block's measured delay", *supplies(),
            "xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch",
            *tie("hdr_b", False), *tie("ftr", True),
            *drive("iso", [(3e-9, 0)], start=1), *tie("d", False), *tie("clk", False),
            *drive("pchr", pchr), *drive("wlen", wlen), *drive("sae", sae), *tie("wen", False)]
    for bit in range(4):
        body += drive(f"al{bit}", [(reads[0][0] - 5e-9, (reads[0][1] >> bit) & 1),
                                   (reads[1][0] - 5e-9, (reads[1][1] >> bit) & 1)], supply="vddp")
    body += [*isolation(), *decoder(), *write_gate(), *array(), *output_loads(),
             *time_grid([]), ".ic v(vddp)={vdd} v(vssa)=0", *array_state(),
             ".control", "set num_threads=1",
             "save v(vdd) v(vssa) v(wl5) v(wl10) v(sae_i) " + " ".join(f"v(q{bit})" for bit in range(BITS))
             + " " + " ".join(f"v(xarray.bl{bit}) v(xarray.blb{bit})" for bit in range(BITS)),
             f"tran 10p {ns(end)} 0 {ns(MAX_STEP)} uic",
             "meas tran vddsample find v(vdd) at=1n", "let vhalf = vddsample / 2"]
    body += [f"let split{bit} = v(xarray.bl{bit}) - v(xarray.blb{bit})" for bit in range(BITS)]
    for start, row, tag, edge in reads:
        window = f"from={ns(start)} to={ns(start + READ_WINDOW)}"
        body += [f"meas tran wl_{tag} when v(wl{row})=$&vhalf rise=1 {window}",
                 f"meas tran sae_{tag} when v(sae_i)=$&vhalf rise=1 {window}"]
        sign = "" if tag == "one" else "-"
        for bit in range(BITS):
            body += [f"meas tran q{bit}_{tag} when v(q{bit})=$&vhalf {edge}=1 {window}",
                     f"meas tran split{bit}_{tag} find split{bit} at=sae_{tag}",
                     f"let split{bit}_{tag} = {sign}split{bit}_{tag}"]
        body += latest(f"last_{tag}", [f"q{bit}_{tag}" for bit in range(BITS)])
        body += latest(f"split_{tag}", [f"split{bit}_{tag}" for bit in range(BITS)], "lt")
        body += [f"let output_{tag} = last_{tag} - sae_{tag}", f"let gap_{tag} = sae_{tag} - wl_{tag}"]
    body += [*latest("output", ["output_one", "output_zero"]), *latest("gap", ["gap_one", "gap_zero"]),
             *latest("split", ["split_one", "split_zero"], "lt"),
             f"meas tran vssa_peak max v(vssa) from={ns(reads[0][0])} to={ns(end)}",
             "let sense_to_output_ns = 1e9 * output", "let wordline_to_sense_ns = 1e9 * gap",
             "let split_mv = 1000 * split", "let vssa_read_peak_mv = 1000 * vssa_peak",
             "print sense_to_output_ns wordline_to_sense_ns split_mv vssa_read_peak_mv", ".endc"]
    return body


# bitcell read current, and its leakage at the sleep VSSA

def cell_read_deck():
    return ["* model block: one bitcell read, WL from a kit buffer, BL and BLB held at VDD, q at 0",
            "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vbl bl 0 {vdd}", "vblb blb 0 {vdd}",
            *tie("wl", True, cell="sg13g2_buf_4"),
            "xcell bl blb wl vdd 0 0 dubhe_bitcell",
            ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
            ".control", "set num_threads=1", "op",
            "let read_current_ua = -1e6 * i(vbl)", "let read_node_mv = 1000 * v(xcell.q)",
            "let other_node_mv = 1000 * v(xcell.qb)",
            "print read_current_ua read_node_mv other_node_mv", ".endc"]


def cell_leak_deck(vssa):
    return ["* model block: one bitcell in sleep, VSSA at the settled clamp voltage, bitlines precharged, WL low",
            "vvdd vdd 0 {vdd}", f"vvssa vssa 0 {vssa:.6g}", "vbench vbench 0 {vdd}", "vbl bl 0 {vdd}",
            "vblb blb 0 {vdd}",
            *tie("wl", False),
            "xcell bl blb wl vdd vssa 0 dubhe_bitcell",
            ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
            ".control", "set num_threads=1", "op",
            "let cell_leakage_pa = -1e12 * i(vvdd)", "let held_split_mv = 1000 * (v(xcell.qb) - v(xcell.q))",
            "print cell_leakage_pa held_split_mv", ".endc"]


# sleep: VSSA on the clamp and the currents of the array, the header and the always-on blocks; then the wake

def sleep_wake_deck():
    """The sleeping blocks, then woken by the sequencer.

    Sleep is held with RST_N low, which forces the sequencer into state 0, so that the operating point has one
    solution. Without held nodes that operating point put every cell at its metastable point, so the high node
    of each cell is held at VDD while it is found and released at time 0, and VSSA, on its large capacitance,
    stays where the operating point balanced it; the currents are averaged over the next 10 ns. PD then falls:
    the footer turns on at the next edge and the header at the one after."""
    release, footer_edge = SLEEP_RELEASE + 1e-9, SLEEP_RELEASE + PERIOD
    header_edge = footer_edge + PERIOD
    edges = [footer_edge, header_edge]
    end = header_edge + 1.5 * PERIOD
    body = ["* model block: array, power switch, isolation, periphery and sequencer in sleep, then woken",
            *supplies(), "vvdd_array vdd_array 0 {vdd}", "vvdd_header vdd_header 0 {vdd}",
            "xsequencer clk rst_n pd hdr_b ftr iso ready vddc 0 dubhe_sequencer",
            "xswitch vdd_header vddp vssa 0 hdr_b ftr dubhe_power_switch",
            *clock(edges), *drive("rst_n", [(release, 1)]), *drive("pd", [(release, 0)], start=1),
            *tie("ce", False), *tie("we", False), *tie("d", False), *address([]),
            *timing(), *isolation(), *decoder(), *write_gate(), *array("vdd_array"), *output_loads(),
            *time_grid(edges, start=False), *array_high_nodes(),
            ".control", "set num_threads=1",
            "save v(clk) v(vdd) v(vssa) v(vddp) i(vvdd_array) i(vvdd_header) i(vvddc) "
            + " ".join(f"v({cell_node(0, row, node)})" for row in (WORD_ONES, WORD_ZEROS) for node in ("q", "qb")),
            f"tran 10p {ns(end)} 0 {ns(MAX_STEP)}",
            "meas tran vddsample find v(vdd) at=1n", "let vhalf = vddsample / 2",
            f"meas tran vssa_released find v(vssa) at={ns(SLEEP_RELEASE)}",
            "meas tran vssa_held find v(vssa) at=0",
            f"meas tran vddp_released find v(vddp) at={ns(SLEEP_RELEASE)}",
            f"meas tran array_current avg i(vvdd_array) from={ns(SLEEP_RELEASE / 2)} to={ns(SLEEP_RELEASE)}",
            f"meas tran header_current avg i(vvdd_header) from={ns(SLEEP_RELEASE / 2)} to={ns(SLEEP_RELEASE)}",
            f"meas tran always_on_current avg i(vvddc) from={ns(SLEEP_RELEASE / 2)} to={ns(SLEEP_RELEASE)}",
            f"let one_held = v({cell_node(0, WORD_ONES, 'q')}) - v({cell_node(0, WORD_ONES, 'qb')})",
            f"let zero_held = v({cell_node(0, WORD_ZEROS, 'qb')}) - v({cell_node(0, WORD_ZEROS, 'q')})",
            f"meas tran one_split find one_held at={ns(SLEEP_RELEASE)}",
            f"meas tran zero_split find zero_held at={ns(SLEEP_RELEASE)}",
            f"let header_level = {HEADER_SETTLED} * vddsample",
            f"meas tran clk_footer when v(clk)=$&vhalf rise=1"
            f" from={ns(footer_edge - 1e-9)} to={ns(footer_edge + 1e-9)}",
            f"meas tran clk_header when v(clk)=$&vhalf rise=1"
            f" from={ns(header_edge - 1e-9)} to={ns(header_edge + 1e-9)}",
            f"meas tran footer_settled when v(vssa)={FOOTER_SETTLED} fall=1"
            f" from={ns(footer_edge - 1e-9)} to={ns(end)}",
            f"meas tran header_settled when v(vddp)=$&header_level rise=1 from={ns(header_edge - 1e-9)} to={ns(end)}",
            "let vssa_sleep_mv = 1000 * vssa_released", "let vssa_drift_mv = 1000 * (vssa_released - vssa_held)",
            "let vddp_sleep_mv = 1000 * vddp_released",
            "let held_split_mv = 1000 * (one_split + (zero_split - one_split) * (zero_split lt one_split))",
            "let array_current_na = -1e9 * array_current", "let header_current_na = -1e9 * header_current",
            "let always_on_current_na = -1e9 * always_on_current",
            "let clock_to_footer_settled_ns = 1e9 * (footer_settled - clk_footer)",
            "let clock_to_header_settled_ns = 1e9 * (header_settled - clk_header)",
            "print vssa_sleep_mv vssa_drift_mv vddp_sleep_mv held_split_mv",
            "print array_current_na header_current_na always_on_current_na",
            "print clock_to_footer_settled_ns clock_to_header_settled_ns", ".endc"]
    return body


# sense-amplifier offset from its devices' threshold sensitivities

def column_subcircuit(netlist, name="dubhe_column"):
    """Logical lines of the netlist's one definition of the column."""
    lines = []
    for raw in Path(netlist).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise ModelBenchError(f"the netlist holds {len(starts)} definitions of {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\.ends", line):
            return body
        body.append(line)
    raise ModelBenchError(f"{name} has no .ends in the netlist")


def bitline_capacitance(netlist):
    """The larger of BL's and BLB's total capacitance in the extracted column's capacitors, in farads."""
    totals = {"bl": 0.0, "blb": 0.0}
    count = 0
    for line in column_subcircuit(netlist):
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        count += 1
        for node in totals:
            if node in (words[1].lower(), words[2].lower()):
                totals[node] += cell_netlist.number(words[3])
    if count == 0:
        raise ModelBenchError("the column in the netlist has no capacitors: it is not the extracted column")
    if min(totals.values()) <= 0:
        raise ModelBenchError("no capacitor touches BL or BLB in the extracted column")
    return max(totals.values())


# one side of each differential pair of the sense amplifier: (model, gate, the two channel nets)
SENSE_ROLES = {
    "input": ("sg13_lv_nmos", "xsense_inl", {"xsense_x1", "xsense_tail"}),
    "latch_n": ("sg13_lv_nmos", "xsense_outr", {"xsense_outl", "xsense_x1"}),
    "latch_p": ("sg13_lv_pmos", "xsense_outr", {"xsense_outl", "vddp"}),
}


def sense_devices(netlist):
    """Each role's devices in the extracted column (name, width, length), found by their nets."""
    found = {role: [] for role in SENSE_ROLES}
    for line in column_subcircuit(netlist):
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source, model = words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower()
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        for role, (kind, role_gate, channel) in SENSE_ROLES.items():
            if model == kind and gate == role_gate and {drain, source} == channel:
                found[role].append((words[0].lower(), cell_netlist.number(values["w"]), cell_netlist.number(values["l"])))
    if empty := [role for role, devices in found.items() if not devices]:
        raise ModelBenchError(f"no sense-amplifier device of role {', '.join(empty)} in the extracted column")
    return found


def role_sigma(devices, kind, coefficients):
    area = sum(width * length for _, width, length in devices) * 1e12
    return coefficients["n" if kind == "sg13_lv_nmos" else "p"] / math.sqrt(area)


def split_deck(devices, sigmas):
    """Input offset of the sense amplifier in one extracted column: a binary search of the DC bitline split at
    which the latch changes its decision, first as drawn, then with one device of each pair shifted by its
    role's threshold sigma. The shift is put on delvto, so it persists through the searches' runs."""
    body = ["* model block: the sense amplifier in the extracted column, bitlines from DC sources, SAE through a kit"
            " buffer",
            "vvdd vdd 0 {vdd}", "vvddp vddp 0 {vdd}", "vbench vbench 0 {vdd}",
            "vbl bl 0 {vdd}", "vblb blb 0 {vdd}",
            *drive("sae", [(0.2e-9, 1)], cell="sg13g2_buf_4"),
            *tie("wl", False), *tie("pch_b", True), *tie("wen", False), *tie("clk", False), *tie("d", False),
            *tie("iso", False),
            f"xcol bl blb {' '.join(['wl'] * WORDS)} pch_b d wen clk sae iso q vdd vddp 0 0 dubhe_column",
            "xload_q qload q vbench 0 sg13g2_inv_1", "cload_q q 0 5e-15",
            ".control", "set num_threads=1",
            # every run ends in destroy all, so that the search's state stays in the const plot
            "op", "let level = v(vdd)", "set supply = \"$&level\"", "destroy all",
            "let vddsample = $supply", "let undecided = 0"]
    for case in ["drawn", *SENSE_ROLES]:
        shift = [] if case == "drawn" else [(f"@n.xcol.{name}.n{SENSE_ROLES[case][0]}[delvto]", sigmas[case])
                                            for name, _, _ in devices[case]]
        for path, volts in shift:
            body += [f"let shifted = {path} + {volts:.6g}", f"alter {path} = $&shifted"]
        body += [f"let low = -{SEARCH_SPAN}", f"let high = {SEARCH_SPAN}",
                 f"repeat {SEARCH_STEPS}",
                 "let middle = (low + high) / 2",
                 "let bl_level = vddsample + middle * (middle lt 0)",
                 "let blb_level = vddsample - middle * (middle gt 0)",
                 "alter @vbl[dc] = $&bl_level", "alter @vblb[dc] = $&blb_level",
                 "tran 5p 2n",
                 "let last = length(v(xcol.xsense_outr)) - 1",
                 "let split_decision = v(xcol.xsense_outr)[last] - v(xcol.xsense_outl)[last]",
                 "set decision = \"$&split_decision\"", "destroy all",
                 "let decision = $decision",
                 "let undecided = undecided + (abs(decision) lt 0.5 * vddsample)",
                 # BL above BLB drives outr high, so a positive decision puts the offset below the split
                 "let high = high + (middle - high) * (decision gt 0)",
                 "let low = low + (middle - low) * (decision le 0)",
                 "end",
                 f"let offset_{case}_mv = 1000 * (low + high) / 2", f"print offset_{case}_mv"]
        for path, volts in shift:
            body += [f"let restored = {path} - {volts:.6g}", f"alter {path} = $&restored"]
    body += ["print undecided", ".endc"]
    return body


# Icarus

def run_model(folder, parameters, vdd, points):
    supplies_file = Path(folder) / "floor_points.txt"
    supplies_file.write_text("".join(f"{point:.9f}\n" for point in points))
    program = sequencer_bench.build(Path(folder) / "icarus", "model_bench_tb", [TESTBENCH, MODEL])
    text = sequencer_bench.simulate(program, f"+params={parameters}", f"+vdd={vdd:.9f}", f"+points={supplies_file}",
                                    f"+count={len(points)}")
    (Path(folder) / "model_bench_tb.log").write_text(text)
    figures, flags = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            flags[round(float(words[1]), 9)] = words[2]
        elif len(words) == 3 and words[1] == "=":
            figures[words[0]] = words[2]
    return figures, flags


def model_access(figures, word=MODEL_WORD):
    """The model's access time from the wordline (s), from a read that it returned correctly."""
    names = ("access_clock_ns", "t_decode_wordline_ns", "t_access_wordline_ns", "q_read", "read_fail", "sense_fail",
             "i_retention_na")
    for name in names:
        if name not in figures:
            raise ModelBenchError(f"the model's testbench printed no {name}")
    if figures["q_read"].lower() != f"{word:04x}":
        raise ModelBenchError(f"the model read {figures['q_read']} where {word:04x} was written "
                              f"(read_fail {figures['read_fail']}, sense_fail {figures['sense_fail']})")
    from_q = float(figures["access_clock_ns"]) - float(figures["t_decode_wordline_ns"])
    composed = float(figures["t_access_wordline_ns"])
    if abs(from_q - composed) > 1e-6:
        raise ModelBenchError(f"the model's read took {from_q:.6f} ns from the wordline, not its own "
                              f"t_access_wordline {composed:.6f} ns: the switches had not settled")
    return from_q * 1e-9


def floor_misses(fit, devices, vssa, floor, at_model_limit, points, flags):
    misses = 0
    for point in points:
        key = round(point, 9)
        if flags.get(key) not in ("0", "1"):
            raise ModelBenchError(f"the model's testbench gave no read_fail flag at {point:.6f} V")
        if (flags[key] == "1") != python_fails(fit, devices, vssa, point, floor, at_model_limit):
            print(f"model_bench: read_fail {flags[key]} at {point:.6f} V disagrees with margin.py", file=sys.stderr)
            misses += 1
    return misses


# transistors

def access_body():
    """benches/access.sp less its title and its include of the top level, which levels.spice replaces."""
    lines = ACCESS_DECK.read_text().splitlines()
    include = [i for i, line in enumerate(lines) if re.match(r"(?i)^\.include\s+spice/dubhe_retain\.sp\s*$", line)]
    if len(include) != 1:
        raise ModelBenchError(f"{ACCESS_DECK} does not include spice/dubhe_retain.sp once")
    return [line for i, line in enumerate(lines[1:], 1) if i not in include and line.strip() != ".end"]


# measurement

def measure(folder, header, netlist, levels, vdd):
    values, figures = {}, {}

    decode = run_deck(folder, "decode_wordline", "* model: decoder and wordline", decode_deck(), header, netlist,
                      levels)
    decode_ns, enable_ns, lead_ns = need(
        decode, ["clock_to_wordline_ns", "wordline_to_sense_ns", "timing_sense_lead_ns"], "decode_wordline")
    values["t_decode_wordline"] = decode_ns * 1e-9
    values["t_sense_enable"] = enable_ns * 1e-9

    # SAE's source leads WLEN's as the timing block's outputs do; a second run corrects what remains
    delay = lead_ns * 1e-9
    for _ in range(2):
        sense = run_deck(folder, "sense_output", "* model: sense amplifier and output", sense_deck(delay), header,
                         netlist, levels)
        output_ns, gap_ns, split_mv, vssa_mv = need(
            sense, ["sense_to_output_ns", "wordline_to_sense_ns", "split_mv", "vssa_read_peak_mv"], "sense_output")
        if abs(gap_ns - enable_ns) * 1e-9 <= SENSE_PLACEMENT:
            break
        delay += (enable_ns - gap_ns) * 1e-9
    else:
        raise ModelBenchError(f"sense_output fired SAE {gap_ns:.3f} ns after the wordline, not {enable_ns:.3f} ns")
    values["t_sense_output"] = output_ns * 1e-9
    values["vssa_read"] = vssa_mv * 1e-3
    figures["sense_split_mv"] = split_mv

    values["c_bitline"] = bitline_capacitance(netlist)

    read = run_deck(folder, "cell_read", "* model: bitcell read current", cell_read_deck(), header, netlist,
                    operating_point=True)
    current_ua, read_node_mv, other_mv = need(read, ["read_current_ua", "read_node_mv", "other_node_mv"], "cell_read")
    if not read_node_mv < other_mv / 2:
        raise ModelBenchError(f"cell_read: the cell flipped (q {read_node_mv:.1f} mV, qb {other_mv:.1f} mV)")
    values["i_cell_read"] = current_ua * 1e-6

    sleep = run_deck(folder, "sleep_wake", "* model: sleep and wake", sleep_wake_deck(), header, netlist, levels,
                     operating_point=True)
    (vssa_sleep_mv, drift_mv, vddp_sleep_mv, held_mv, array_na, header_na, always_on_na, footer_ns, header_ns) = need(
        sleep, ["vssa_sleep_mv", "vssa_drift_mv", "vddp_sleep_mv", "held_split_mv", "array_current_na",
                "header_current_na", "always_on_current_na", "clock_to_footer_settled_ns",
                "clock_to_header_settled_ns"], "sleep_wake")
    if abs(drift_mv) > 1 or held_mv < 0.5 * (vdd * 1e3 - vssa_sleep_mv):
        raise ModelBenchError(f"sleep_wake: VSSA moved {drift_mv:.2f} mV after the release, or a cell holds only "
                              f"{held_mv:.1f} mV")
    values["t_footer_on"] = footer_ns * 1e-9
    values["t_header_on"] = header_ns * 1e-9

    leak = run_deck(folder, "cell_leak", "* model: bitcell leakage in sleep", cell_leak_deck(vssa_sleep_mv * 1e-3),
                    header, netlist, operating_point=True)
    cell_pa, cell_held_mv = need(leak, ["cell_leakage_pa", "held_split_mv"], "cell_leak")
    if cell_held_mv < 0.5 * (vdd * 1e3 - vssa_sleep_mv):
        raise ModelBenchError(f"cell_leak: the cell holds only {cell_held_mv:.1f} mV at VSSA {vssa_sleep_mv:.1f} mV")
    values["i_cell_leak"] = cell_pa * 1e-12
    values["i_column_leak"] = (array_na * 1e-9 - WORDS * BITS * values["i_cell_leak"]) / BITS
    values["i_header_off"] = header_na * 1e-9
    values["i_always_on_leak"] = always_on_na * 1e-9
    figures |= {"vssa_sleep_mv": vssa_sleep_mv, "vddp_sleep_mv": vddp_sleep_mv}

    devices = sense_devices(netlist)
    coefficients = cell_netlist.kit_mismatch(os.environ["PDK_ROOT"])
    sigmas = {role: role_sigma(devices[role], SENSE_ROLES[role][0], coefficients) for role in SENSE_ROLES}
    offsets = run_deck(folder, "sense_offset_sensitivity", "* model: sense-amplifier offset",
                       split_deck(devices, sigmas), header, netlist)
    undecided, drawn, *shifted = need(offsets, ["undecided", "offset_drawn_mv"] +
                                      [f"offset_{role}_mv" for role in SENSE_ROLES], "sense_offset_sensitivity")
    if undecided or max(abs(value) for value in [drawn, *shifted]) >= SEARCH_SPAN * 1e3 * 0.99:
        raise ModelBenchError(f"sense_offset_sensitivity: the latch left {undecided:.0f} runs undecided, "
                              "or a search ended at its span")
    # each pair has two devices of independent mismatch
    sigma_mv = math.sqrt(sum(2 * (value - drawn) ** 2 for value in shifted))
    values["v_split"] = (abs(drawn) + SPLIT_SIGMAS * sigma_mv) * 1e-3
    figures |= {"sense_offset_sigma_mv": sigma_mv, "sense_offset_drawn_mv": drawn}

    _, cell_devices, fit = margin_bench.characterise(folder, header, netlist, vdd)
    values |= {"margin_k": fit.k, "margin_a1": fit.a1, "margin_a2": fit.a2, "margin_a3": fit.a3, "margin_a4": fit.a4,
               "margin_a5": fit.a5, "vth_p": cell_devices.vth_p, "vth_n": cell_devices.vth_n,
               "vth_ax": cell_devices.vth_ax, "sigma_p": cell_devices.sigma_p, "sigma_n": cell_devices.sigma_n,
               "sigma_ax": cell_devices.sigma_ax, "body_n": cell_devices.body_n}
    return values, figures, fit, cell_devices


def main():
    start = time.monotonic()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ModelBenchError(f"{name} is not set: the bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    for path in (header, netlist, MODEL, TESTBENCH, ACCESS_DECK):
        if not path.is_file():
            raise ModelBenchError(f"{path} is missing")

    levels = write_levels(folder, netlist)
    decks = [decode_deck(), sense_deck(1e-9), cell_read_deck(), sleep_wake_deck(), cell_leak_deck(0.3), access_body()]
    check_cells(decks, netlist, levels)

    values, figures, fit, devices = measure(folder, header, netlist, levels, vdd)
    parameters = write_parameters(folder / "model.params", values, corner)

    floor, at_model_limit = margin.supply_floor(fit, devices, values["vssa_read"])
    points = floor_points(floor)
    model_figures, flags = run_model(folder, parameters, vdd, points)
    model_time = model_access(model_figures)
    misses = floor_misses(fit, devices, values["vssa_read"], floor, at_model_limit, points, flags)

    access = run_deck(folder, "access", "* model: transistors' access time, benches/access.sp", access_body(), header,
                      netlist, levels)
    (transistor_ns,) = need(access, ["t_access_ns"], "access")
    transistor_time = transistor_ns * 1e-9

    printed = {
        "access_error_pct": abs(model_time - transistor_time) / transistor_time * 100,
        "model_access_ns": model_time * 1e9,
        "transistor_access_ns": transistor_ns,
        "floor_misses": misses,
        "floor_points": len(points),
        "floor_mv": floor * 1e3,
        "floor_at_model_limit": int(at_model_limit),
        "t_decode_wordline_ns": values["t_decode_wordline"] * 1e9,
        "t_sense_enable_ns": values["t_sense_enable"] * 1e9,
        "t_sense_output_ns": values["t_sense_output"] * 1e9,
        "c_bitline_ff": values["c_bitline"] * 1e15,
        "i_cell_read_ua": values["i_cell_read"] * 1e6,
        "v_split_mv": values["v_split"] * 1e3,
        "t_footer_on_ns": values["t_footer_on"] * 1e9,
        "t_header_on_ns": values["t_header_on"] * 1e9,
        "i_cell_leak_na": values["i_cell_leak"] * 1e9,
        "i_column_leak_na": values["i_column_leak"] * 1e9,
        "i_header_off_na": values["i_header_off"] * 1e9,
        "i_always_on_leak_na": values["i_always_on_leak"] * 1e9,
        "vssa_read_mv": values["vssa_read"] * 1e3,
        "model_retention_na": float(model_figures["i_retention_na"]),
        **figures,
        "run_s": time.monotonic() - start,
    }
    for name, value in printed.items():
        if not math.isfinite(value):
            raise ModelBenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, margin_bench.SimulationError, sequencer_bench.BenchError, cell_netlist.NetlistError,
            FileNotFoundError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
