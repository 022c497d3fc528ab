"""Block decks, parameter file and Icarus run of the real-number model, shared by the access bench
(model/access_bench.py) and the floor check (model/model_bench.py)."""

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
from stimulus import EDGE, LAUNCH, PERIOD, format_pwl, ns  # noqa: E402

_spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer_bench.py")
sequencer_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sequencer_bench)

MODEL = ROOT / "rtl" / "dubhe_retain_model.sv"
TESTBENCH = ROOT / "model" / "model_bench_tb.sv"
TOP_LEVEL = ROOT / "spice" / "dubhe_retain.sp"

WORDS = 16
BITS = 16
# the far word, row 15, is the cell farthest from the sense amplifier in the drawn column; the block decks
# read the ones there, as the access deck does, and the zeros in its neighbour
WORD_ONES = 15
WORD_ZEROS = 14
MODEL_WORD = 0xA5C3

# longest time step of the transient decks, the read decks' end after their last edge, and how near the
# sense deck's SAE must land to the timing block's delay from the wordline
MAX_STEP = 0.5e-9
READ_WINDOW = 4e-9
SENSE_PLACEMENT = 0.02e-9

# sense-amplifier offset: sigmas of split that the model asks for, and the binary searches, each to 0.1 mV:
# the drawn offset within 100 mV of balance, then each shifted one within 10 mV of the drawn
SPLIT_SIGMAS = 5
SEARCH_STEPS = 11
SEARCH_SPAN = 0.1
SHIFT_STEPS = 8
SHIFT_SPAN = 0.01
# a latch still undecided after 2 ns decides by its sign if its input was this near the offset that the search
# found: at ss a split 0.04 mV from balance left it at 64 mV after 2 ns; farther, it fails the deck
UNDECIDED_NEAR = 0.5e-3

# deck parameters that the corner's header sets only for a row's `at` conditions
DECK_DEFAULTS = {"load_scale": "1"}

UNMEASURED = "unmeasured"

# the parameter file, in the order of doc/model.md, with the deck and measure behind each name
PARAMETERS = {
    "t_decode_wordline": "decode_wordline: clock_to_wordline",
    "t_sense_enable": "decode_wordline: wordline_to_sense",
    "t_sense_output": "sense_output: sense_to_output",
    "c_bitline": "extracted column: capacitors on BL or BLB, the larger",
    "i_cell_read": "cell_read: read_current",
    "v_split": "sense_offset_sensitivity: offset_drawn plus 5 sigma of the pairs' offsets",
    "t_footer_on": "footer_on: FTR 50 % to VSSA below 20 mV",
    "t_header_on": "header_on: HDR_B 50 % to VDDP within 1 % of its final value",
    "i_header_off": "sleep_sweep: header current with VDDP at 0",
    "i_always_on_leak": "always_on: VDDC current, with 15 more columns' ISO current",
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
    "vssa_read": "VSSA during a read",
}
SIGNED = {"margin_a1", "margin_a2", "margin_a3", "margin_a4", "margin_a5", "body_n"}
# the model refuses a read without the first six and composes no wake or sleep current without the next four;
# the read-failure flag needs the rest
ACCESS_PARAMETERS = tuple(PARAMETERS)[:6]
SLEEP_PARAMETERS = tuple(PARAMETERS)[6:10]
MAY_BE_UNMEASURED = set(ACCESS_PARAMETERS) | set(SLEEP_PARAMETERS)

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|no such vector|"
                   r"undefined parameter|unable to open|cannot open|too (few|many) parameters|unknown subckt|"
                   r"could not find|failed!?\s*$", re.I)
TRANSIENT_OP = re.compile(r"transient op", re.I)
PARAMETER_LINE = re.compile(r"(?i)^\s*\.param\s+(\w+)\s*=")


class ModelBenchError(RuntimeError):
    pass


# the run's setting

def environment(program):
    """Run folder, header, netlist, supply and corner that signoff sets for a command bench."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ModelBenchError(f"{name} is not set: {program} runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, MODEL, TESTBENCH):
        if not path.is_file():
            raise ModelBenchError(f"{path} is missing")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelBenchError(f"{name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# parameter file

def write_parameters(path, values, corner="", writer="model/access_bench.py", unmeasured_reason=""):
    """The model's parameter file: every name that the model reads, each from its deck, in SI units. A name
    whose deck the bench does not run is given as unmeasured, which the model reads as no number."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelBenchError(f"no figure for {', '.join(missing)}, so the parameter file is not written")
    unknown = [name for name in values if name not in PARAMETERS]
    if unknown:
        raise ModelBenchError(f"the model reads no parameter {', '.join(unknown)}")
    lines = [f"# block figures at corner {corner}, measured by {writer}" if corner else
             f"# block figures, measured by {writer}"]
    for name, source in PARAMETERS.items():
        value = values[name]
        if value == UNMEASURED:
            if name not in MAY_BE_UNMEASURED:
                raise ModelBenchError(f"{name} must be measured: the model's read-failure flag needs it")
            lines.append(f"{name} = {UNMEASURED}  # {source}; {unmeasured_reason or 'not run by this bench'}")
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelBenchError(f"{name} is {value!r}, not a number")
        if name not in SIGNED and value < 0:
            raise ModelBenchError(f"{name} is {value:.6g}, below zero ({source})")
        lines.append(f"{name} = {value:.9g}  # {source}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def margin_parameters(fit, devices):
    """The read-margin coefficients, thresholds, sigmas and body slope, as margin_bench.characterise fits them."""
    return {"margin_k": fit.k, "margin_a1": fit.a1, "margin_a2": fit.a2, "margin_a3": fit.a3, "margin_a4": fit.a4,
            "margin_a5": fit.a5, "vth_p": devices.vth_p, "vth_n": devices.vth_n, "vth_ax": devices.vth_ax,
            "sigma_p": devices.sigma_p, "sigma_n": devices.sigma_n, "sigma_ax": devices.sigma_ax,
            "body_n": devices.body_n}


# ngspice

def header_parameters(header):
    return {match[1].lower() for line in Path(header).read_text(errors="replace").splitlines()
            if (match := PARAMETER_LINE.match(line))}


def run_deck(folder, name, title, body, header, netlist, levels=None, operating_point=False):
    """Run one deck in folder; return its printed values, or raise if ngspice failed."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    if levels:
        includes.append(f'.include "{levels}"')
    given = header_parameters(header)
    includes += [f".param {parameter}={value}" for parameter, value in DECK_DEFAULTS.items() if parameter not in given]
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
    values["run_s"] = time.monotonic() - start
    print(f"deck {name} ran in {values['run_s']:.0f} s", file=sys.stderr)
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


def check_cells(decks, netlist, levels, bench):
    """Every subcircuit that the decks instance is defined, so that a missing one names the bench's cell list."""
    levels_text = Path(levels).read_text()
    defined = subcircuit_names(Path(netlist).read_text(errors="replace")) | subcircuit_names(levels_text)
    wanted = set()
    for body in [*decks, levels_text.replace("\n+", " ").splitlines()]:
        for line in body:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0].lower().startswith("x") and not line.startswith("*"):
                wanted.add(words[-1].lower())
    # the kit's MOS devices are subcircuits of its model libraries, which every deck's header loads
    wanted = {name for name in wanted if not re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", name)}
    if missing := sorted(wanted - defined):
        raise ModelBenchError(f"the netlist defines no {', '.join(missing)}: list it in the cell of bench {bench}")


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


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def subcircuit(path, name):
    """The ports and the body's logical lines of one .subckt of a hand-written level."""
    lines = logical_lines(Path(path).read_text())
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise ModelBenchError(f"{path} holds {len(starts)} definitions of {name}")
    ports = lines[starts[0]].split()[2:]
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\.ends", line):
            return ports, body
        body.append(line)
    raise ModelBenchError(f"{name} has no .ends in {path}")


def instance(name, cell, path, nets):
    """An instance of a hand-written level with its ports connected by name, so that a deck follows the level's
    port list. nets maps each port name, or a bus's name without its index, to a deck net; {} in a bus's net
    takes the bit's index, and a net without it is shared by every bit."""
    ports, _ = subcircuit(path, cell)
    connected = []
    for port in ports:
        bus = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        if port in nets:
            connected.append(nets[port])
        elif bus and bus[1] in nets:
            connected.append(nets[bus[1]].format(bus[2]))
        else:
            raise ModelBenchError(f"the deck has no net for port {port} of {cell}")
    return f"{name} {' '.join(connected)} {cell}"


def array(vdd="vdd"):
    return [instance("xarray", "dubhe_array", TOP_LEVEL.parent / "dubhe_array.sp", {
        "WL": "wl{}", "PCH_B": "pch_b", "D": "dd", "WEN": "wen_i", "CLK": "wclk", "SAE": "sae_i", "ISO": "iso",
        "ISO_B": "iso_b", "Q": "qp{}", "VDD": vdd, "VDDP": "vddp", "VSSA": "vssa", "VSS": "0"})]


def decoder():
    return [f"xdecoder al3 al2 al1 al0 wlen_i iso {pins('wl')} vddp vddc 0 dubhe_decoder"]


def isolation():
    return [f"xisolation iso iso_b wlen pchr sae wen {pins('qp', BITS)} wlen_i pch_b sae_i wen_i {pins('q', BITS)}"
            f" vddp 0 dubhe_isolation"]


def timing():
    return ["xclock clkp clk vddp 0 sg13g2_buf_4",
            "xtiming clkp ce we a3 a2 a1 a0 ready iso_b al3 al2 al1 al0 wlen pchr sae wen vddp 0 dubhe_timing"]


SWITCH_DRIVER = "dubhe_switch_driver"
SWITCH_DRIVER_OUTPUTS = slice(4, 8)


def macro_gates(targets=("WCLK", "ISO", "ISO_B"), top=TOP_LEVEL):
    """The kit gates of dubhe_retain that make the array's write-data clock and its isolation inputs, copied from
    the top level with every gate before them that is a kit cell too, and the switch driver where it drives a
    target, so that the decks follow the macro. A kit cell's output is its first port and its supplies its last
    two; the switch driver's outputs are its ports HDR_B, FTR, ISO and ISO_B. The decks drive the nets where the
    copy stops: CLK, WEN_I from the isolation gates, and HDR_S, FTR_S and ISO_S, which the sequencer drives in
    the macro."""
    _, body = subcircuit(top, "dubhe_retain")
    drivers = {}
    for line in body:
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].lower().startswith("sg13g2_"):
            drivers[words[1].upper()] = words
        elif words[0].lower().startswith("x") and words[-1].lower() == SWITCH_DRIVER:
            for net in words[SWITCH_DRIVER_OUTPUTS]:
                drivers[net.upper()] = words
    missing = [net for net in targets if net not in drivers]
    if missing:
        raise ModelBenchError(f"no kit gate drives {', '.join(missing)} in {top}")
    lines, wanted, seen = [], list(targets), set()
    while wanted:
        net = wanted.pop(0)
        if net in seen or net not in drivers:
            continue
        seen.add(net)
        words = drivers[net]
        if words[-1].lower() == SWITCH_DRIVER:
            line = " ".join(["0" if word.upper() == "VSS" else word.lower() for word in words])
            if line not in lines:
                lines.append(line)
            continue
        lines.append(" ".join([words[0].lower()] + ["0" if word.upper() == "VSS" else word.lower()
                                                     for word in words[1:-1]] + [words[-1].lower()]))
        wanted += [word.upper() for word in words[2:-3]]
    return lines


def write_gate():
    """The macro's gates before the array's write-data clock and isolation inputs, and one delay cell for the data
    of every column, held at 0."""
    return [*macro_gates(), "xdata_delay dd d vddp 0 sg13g2_dlygate4sd1_1"]


def output_loads():
    lines = []
    for bit in range(BITS):
        lines += [f"xload_q{bit} qload{bit} q{bit} vbench 0 sg13g2_inv_1", f"cload_q{bit} q{bit} 0 {{5e-15*load_scale}}"]
    return lines


def time_grid():
    """A source on its own resistor, not connected to the blocks, whose corners are breakpoints every 0.1 ns for
    the first 5 ns of a run from initial conditions. Without them ngspice stopped with too small a time step on
    VDDP 2 ns into a read deck."""
    corners = [f"{ns(k * 0.1e-9)} {'1u' if k % 2 else '0'}" for k in range(51)]
    lines = ["vtime_grid time_grid 0 pwl("]
    lines += ["+ " + " ".join(corners[i:i + 8]) for i in range(0, len(corners), 8)]
    return lines + ["+ )", "rtime_grid time_grid 0 1meg"]


def cell_node(column, row, node):
    return f"xarray.xcol{column}.xcell{row}_{node}"


def stored_words():
    """The far word holds ones and its neighbour zeros, the others a checkerboard."""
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


def latest(name, values, pick="gt"):
    """ngspice lines that set name to the latest (gt) or earliest (lt) of values."""
    lines = [f"let {name} = {values[0]}"]
    lines += [f"let {name} = {name} + ({value} - {name}) * ({value} {pick} {name})" for value in values[1:]]
    return lines


# decoder and wordline, SAE from the wordline

def decode_deck():
    first, second = 20e-9, 40e-9
    end = second + READ_WINDOW
    # reltol 1e-4: with the default, the hot light-load crossing at ss stopped at the second read's
    # sensing (design note Decode deck at the hot crossing)
    body = ["* model block: clock, timing, isolation and decoder with the array as their load", *supplies(),
            ".option reltol=1e-4",
            "xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch",
            *tie("hdr_s", False), *tie("ftr_s", True), *tie("iso_s", False), *tie("ready", True),
            *clock([first, second]),
            *drive("ce", [(LAUNCH, 1), (second + LAUNCH, 0)]), *tie("we", False), *tie("d", False),
            *address([(LAUNCH, WORD_ONES), (first + LAUNCH, WORD_ZEROS)]),
            *timing(), *isolation(), *decoder(), *write_gate(), *array(), *output_loads(), *time_grid(),
            ".ic v(vddp)={vdd} v(vssa)=0", *array_state(),
            ".control", "set num_threads=1",
            f"save v(clk) v(vdd) v(wl{WORD_ONES}) v(wl{WORD_ZEROS}) v(sae_i) v(wlen) v(sae)",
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
            *tie("hdr_s", False), *tie("ftr_s", True),
            *drive("iso_s", [(3e-9, 0)], start=1), *tie("d", False), *tie("clk", False),
            *drive("pchr", pchr), *drive("wlen", wlen), *drive("sae", sae), *tie("wen", False)]
    for bit in range(4):
        body += drive(f"al{bit}", [(reads[0][0] - 5e-9, (reads[0][1] >> bit) & 1),
                                   (reads[1][0] - 5e-9, (reads[1][1] >> bit) & 1)], supply="vddp")
    body += [*isolation(), *decoder(), *write_gate(), *array(), *output_loads(),
             *time_grid(), ".ic v(vddp)={vdd} v(vssa)=0", *array_state(),
             ".control", "set num_threads=1",
             f"save v(vdd) v(vssa) v(wl{WORD_ONES}) v(wl{WORD_ZEROS}) v(sae_i) "
             + " ".join(f"v(q{bit})" for bit in range(BITS))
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


# bitcell read current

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


# the extracted column: bitline capacitance and the sense amplifier's devices

def column_subcircuit(netlist, name="dubhe_column"):
    """Logical lines of the netlist's one definition of a subcircuit, the column by default."""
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
    role's threshold sigma, near the drawn offset. The shift is put on delvto, so it persists through the
    searches' runs. Each decision is a 2 ns transient at 5 ps steps: with 20 ps steps the decisions near
    balance moved by more than 0.1 mV. A latch still undecided then decides by its sign, and the deck counts the
    undecided runs whose input lay more than UNDECIDED_NEAR from the offset found."""
    body = ["* model block: the sense amplifier in the extracted column, bitlines from DC sources, SAE through a kit"
            " buffer",
            "vvdd vdd 0 {vdd}", "vvddp vddp 0 {vdd}", "vbench vbench 0 {vdd}",
            "vbl bl 0 {vdd}", "vblb blb 0 {vdd}",
            *drive("sae", [(0.2e-9, 1)], cell="sg13g2_buf_4"),
            *tie("wl", False), *tie("pch_b", True), *tie("wen", False), *tie("clk", False), *tie("d", False),
            *tie("iso", False), *tie("iso_b", True),
            instance("xcol", "dubhe_column", TOP_LEVEL.parent / "dubhe_column.sp", {
                "BL": "bl", "BLB": "blb", "WL": "wl", "PCH_B": "pch_b", "D": "d", "WEN": "wen", "CLK": "clk",
                "SAE": "sae", "ISO": "iso", "ISO_B": "iso_b", "Q": "q", "VDD": "vdd", "VDDP": "vddp", "VSSA": "0",
                "VSS": "0"}),
            "xload_q qload q vbench 0 sg13g2_inv_1", "cload_q q 0 {5e-15*load_scale}",
            ".control", "set num_threads=1",
            # every run ends in destroy all, so that the search's state stays in the const plot
            "op", "let level = v(vdd)", "set supply = \"$&level\"", "destroy all",
            "let vddsample = $supply", "let undecided = 0", "let undecided_far = 0"]
    for case in ["drawn", *SENSE_ROLES]:
        shift = [] if case == "drawn" else [(f"@n.xcol.{name}.n{SENSE_ROLES[case][0]}[delvto]", sigmas[case])
                                            for name, _, _ in devices[case]]
        for path, volts in shift:
            body += [f"let shifted = {path} + {volts:.6g}", f"alter {path} = $&shifted"]
        # the lowest and highest input that left the latch undecided
        body += ["let unsettled_low = 1", "let unsettled_high = -1"]
        if case == "drawn":
            body += [f"let low = -{SEARCH_SPAN}", f"let high = {SEARCH_SPAN}", f"repeat {SEARCH_STEPS}"]
        else:
            body += [f"let low = offset_drawn_mv / 1000 - {SHIFT_SPAN}", f"let high = offset_drawn_mv / 1000 + {SHIFT_SPAN}",
                     f"repeat {SHIFT_STEPS}"]
        body += [
                 "let middle = (low + high) / 2",
                 "let bl_level = vddsample + middle * (middle lt 0)",
                 "let blb_level = vddsample - middle * (middle gt 0)",
                 "alter @vbl[dc] = $&bl_level", "alter @vblb[dc] = $&blb_level",
                 "tran 5p 2n",
                 "let last = length(v(xcol.xsense_outr)) - 1",
                 "let split_decision = v(xcol.xsense_outr)[last] - v(xcol.xsense_outl)[last]",
                 "set decision = \"$&split_decision\"", "destroy all",
                 "let decision = $decision",
                 "let unsettled = abs(decision) lt 0.5 * vddsample",
                 "let undecided = undecided + unsettled",
                 "let unsettled_low = unsettled_low + (middle - unsettled_low) * unsettled * (middle lt unsettled_low)",
                 "let unsettled_high = unsettled_high + (middle - unsettled_high) * unsettled * (middle gt unsettled_high)",
                 # BL above BLB drives outr high, so a positive decision puts the offset below the split
                 "let high = high + (middle - high) * (decision gt 0)",
                 "let low = low + (middle - low) * (decision le 0)",
                 "end",
                 "let found = (low + high) / 2",
                 # each bound still at its start (1 V, -1 V) counts nothing; compared with each other they
                 # can differ by rounding after a single undecided run
                 f"let undecided_far = undecided_far + (unsettled_low lt 0.5) * (abs(unsettled_low - found) gt {UNDECIDED_NEAR})"
                 f" + (unsettled_high gt -0.5) * (abs(unsettled_high - found) gt {UNDECIDED_NEAR})",
                 f"let offset_{case}_mv = 1000 * found", f"print offset_{case}_mv"]
        for path, volts in shift:
            body += [f"let restored = {path} - {volts:.6g}", f"alter {path} = $&restored"]
    body += ["print undecided undecided_far", ".endc"]
    return body


# Icarus

def build_model(folder):
    return sequencer_bench.build(Path(folder) / "icarus", "model_bench_tb", [TESTBENCH, MODEL])


def run_model(folder, parameters, vdd, points=None, program=None, sleep=None):
    """The model in its testbench: with points, its read-failure flag at each supply; without, a wake, a write
    and a read at vdd. sleep is the file of sleep sweeps, if any. Returns the figures and the flags that it
    printed."""
    plusargs = [f"+params={parameters}", f"+vdd={vdd:.9f}"]
    if sleep is not None:
        plusargs.append(f"+sleep={sleep}")
    if points is not None:
        supplies_file = Path(folder) / "floor_points.txt"
        supplies_file.write_text("".join(f"{point:.9f}\n" for point in points))
        plusargs += [f"+points={supplies_file}", f"+count={len(points)}"]
    text = sequencer_bench.simulate(program or build_model(folder), *plusargs)
    (Path(folder) / "model_bench_tb.log").write_text(text)
    figures, flags = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            flags[round(float(words[1]), 9)] = words[2]
        elif len(words) == 3 and words[1] == "=":
            figures[words[0]] = words[2]
    return figures, flags
