#!/usr/bin/env python3
"""Types out the whole-macro benches (func, access, read_power and its copy with the largest time step
halved, wake, retention, startup).

Each deck is plain ngspice; this script only writes the long PWL vectors and the
per-bit checks that nobody should type by hand. Run `make benches` after editing it.
"""
import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import cell_netlist  # noqa: E402

PERIOD = 20e-9
EDGE = 100e-12
GRID_STEP = 50e-12
GRID_SPAN = 4e-9
SETTLE_STEP = 0.5e-9
SETTLE_SPAN = 40e-9
TAIL_STEP = 4e-9
TAIL_SPAN = 800e-9
LAUNCH = 0.3e-9
RAMP_POINTS = 160
RAMP_STEP = 0.25e-9
# read_power: a step bound of one clock period read the current 18 % low
READ_POWER_STEP = 0.5e-9
# read_power_fine_step, the check on read_power's step
READ_POWER_FINE_STEP = READ_POWER_STEP / 2
WORDS = 16
BITS = 16


def column_drawn(config=Path(__file__).resolve().parent.parent / "signoff" / "dubhe.toml"):
    """True once signoff/dubhe.toml gives dubhe_column a layout, so that it is simulated extracted."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    return any(cell.get("name") == "dubhe_column" and cell.get("layout") for cell in cells)


COLUMN_DRAWN = column_drawn()


def column_node(column, path):
    """A node inside column `column` of the array. The extracted column is one flat subcircuit,
    so xcell3.q there is the net xcell3_q, and the sign-off renames nothing two levels down."""
    inner = path.replace(".", "_") if COLUMN_DRAWN else path
    return f"xdut.xarray.xcol{column}.{inner}"


def checkerboard(word, inverse=False):
    value = 0
    for bit in range(BITS):
        if (word + bit + int(inverse)) % 2:
            value |= 1 << bit
    return value


class Stimulus:
    """Cycle-based stimulus: each cycle's inputs launch 0.3 ns after the previous edge."""

    def __init__(self, period=PERIOD, start=40e-9):
        self.period = period
        self.time = start
        self.edges = []
        self.clock_stops = []
        self.levels = {"rst_n": [(0.0, 0)], "pd": [(0.0, 0)], "ce": [(0.0, 0)], "we": [(0.0, 0)]}
        for i in range(4):
            self.levels[f"a{i}"] = [(0.0, 0)]
        for j in range(BITS):
            self.levels[f"d{j}"] = [(0.0, 0)]
        self.reads = []
        self.marks = {}
        self.last_edge = None

    def _set(self, name, value, when):
        history = self.levels[name]
        if history[-1][1] != value:
            history.append((when, value))

    def cycle(self, ce=0, we=0, address=0, data=None, pd=None, rst_n=None, expect=None, mark=None):
        launch = (self.last_edge if self.last_edge is not None else self.time - self.period) + LAUNCH
        self._set("ce", ce, launch)
        self._set("we", we, launch)
        for i in range(4):
            self._set(f"a{i}", (address >> i) & 1, launch)
        if data is not None:
            for j in range(BITS):
                self._set(f"d{j}", (data >> j) & 1, launch)
        if pd is not None:
            self._set("pd", pd, launch)
        if rst_n is not None:
            self._set("rst_n", rst_n, launch)
        edge = self.time
        self.edges.append(edge)
        if expect is not None:
            self.reads.append((edge, address, expect))
        if mark:
            self.marks[mark] = edge
        self.last_edge = edge
        self.time += self.period
        return edge

    def launch_only(self, **signals):
        """Changes signals 0.3 ns after the last edge without adding a cycle."""
        launch = self.last_edge + LAUNCH
        for name, value in signals.items():
            self._set(name, value, launch)
        return launch

    def stop_clock(self, duration, mark=None):
        stop = self.last_edge + self.period
        self.clock_stops.append((stop, stop + duration))
        if mark:
            self.marks[mark] = stop
        self.time = stop + duration
        return stop

    def clock_pwl(self):
        points = [(0.0, 0)]
        for edge in self.edges:
            points += [(edge, 0), (edge + EDGE, 1), (edge + self.period / 2, 1), (edge + self.period / 2 + EDGE, 0)]
        return points

    def pwl(self, name):
        points = [(0.0, self.levels[name][0][1])]
        for when, value in self.levels[name][1:]:
            points += [(when, 1 - value), (when + EDGE, value)]
        return points

    def level_at(self, name, when):
        value = self.levels[name][0][1]
        for change, level in self.levels[name][1:]:
            if change < when:
                value = level
        return value

    def sequencer_steps(self):
        """Edges at which the power-down ladder changes state, from PD and RST_N at each edge."""
        state, steps = 0, []
        for edge in self.edges:
            if not self.level_at("rst_n", edge):
                state = 0
                continue
            after = max(state - 1, 0) if self.level_at("pd", edge) else min(state + 1, 3)
            if after != state:
                steps.append(edge)
            state = after
        return steps

    @property
    def end(self):
        return self.time


def ns(t):
    """Times in ns with 0.1 ps resolution: e-notation loses the edges after a long hold."""
    return f"{t * 1e9:.4f}n"


def format_pwl(node, points, scale="vdd"):
    body = " ".join(f"{ns(t)} {{{v}*{scale}}}" if v else f"{ns(t)} 0" for t, v in points)
    lines = []
    words = body.split(" ")
    chunk = []
    for k in range(0, len(words), 2):
        chunk.append(words[k] + " " + words[k + 1])
        if len(chunk) == 6:
            lines.append("+ " + " ".join(chunk))
            chunk = []
    if chunk:
        lines.append("+ " + " ".join(chunk))
    return f"v{node}_src {node}_src 0 pwl(\n" + "\n".join(lines) + "\n+ )"


PINS = (["clk", "rst_n", "pd", "ce", "we"] + [f"a{i}" for i in (3, 2, 1, 0)]
        + [f"d{j}" for j in range(BITS - 1, -1, -1)])


# ngspice's default trtol of 7 stopped func and wake at ss with 'timestep too small' where 16
# write-data latches switch together (failure note Wake at ss stops with the flow's sequencer netlist)
TIGHT_STEPS = ["* truncation error held tighter than the sign-off's default",
               ".option trtol=3", ""]


def netlist(stimulus, title, generator_note, pin_network=False, tight_steps=False, grid=True,
            top="dubhe_retain", tail=False):
    out = [title, f"* generated by benches/stimulus.py ({generator_note}); edit the script, not this deck",
           ".include spice/dubhe_retain.sp", ""]
    if tight_steps:
        out += TIGHT_STEPS
    if pin_network:
        out += ["* supplies through 1 ohm with the chip's decoupling at the pins; the bench's own",
                "* drivers have a supply of their own",
                "vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 1", "cdecouple_vdd vdd 0 100p",
                "vvddc vddc_src 0 {vdd}", "rvddc vddc_src vddc 1", "cdecouple_vddc vddc 0 100p"]
    else:
        out += ["* ideal supplies: through 1 ohm and 100 pF, ngspice stopped at the next edge after",
                "* long steps (failure note Long steps on the extracted macro); the bench's own",
                "* drivers have a supply of their own",
                "vvdd vdd 0 {vdd}", "vvddc vddc 0 {vdd}"]
    out += ["vbench vbench 0 {vdd}", ""]
    out.append("* inputs: PWL with 100 ps edges through kit buffers")
    levels = dict(stimulus.levels)
    levels["clk"] = None
    for pin in PINS:
        points = stimulus.clock_pwl() if pin == "clk" else stimulus.pwl(pin)
        out.append(format_pwl(pin, points))
        out.append(f"xdrive_{pin} {pin} {pin}_src vbench 0 sg13g2_buf_2")
    out.append("")
    if grid:
        out += step_grid(stimulus, tail)
    q_pins = " ".join(f"q{j}" for j in range(BITS - 1, -1, -1))
    d_pins = " ".join(f"d{j}" for j in range(BITS - 1, -1, -1))
    out.append(f"xdut vdd vddc 0 clk rst_n pd ce we a3 a2 a1 a0 {d_pins} {q_pins} ready {top}")
    out.append("")
    out.append("* each output drives a kit inverter and 5 fF of wire; load_scale moves the wire for the crossings")
    out.append(".param load_scale=1")
    for j in range(BITS):
        out.append(f"xload_q{j} qload{j} q{j} vbench 0 sg13g2_inv_1")
        out.append(f"cload_q{j} q{j} 0 {{5e-15*load_scale}}")
    out.append("xload_ready readyload ready vbench 0 sg13g2_inv_1")
    out.append("cload_ready ready 0 {5e-15*load_scale}")
    out.append("")
    out += power_up_state()
    return out


def step_grid(stimulus, tail=False):
    """Breakpoints every 50 ps for 4 ns after each sequencer step, then every 0.5 ns to 40 ns,
    and with `tail` every 4 ns to 800 ns: VDDP falls for hundreds of nanoseconds after the
    header turns off and rises for tens after it turns on, and a long step taken while it moves
    stopped func and wake (failure note Non-convergence with the thick-oxide isolation).
    Left to itself ngspice crosses the ISO and header edges in 0.2 ns steps and then cannot
    converge (failure note Non-convergence when ISO falls). While VDDP charges its 15 pF
    after the header turns on, longer steps stop the run a few nanoseconds after the fine
    grid ends; at each breakpoint ngspice restarts at first order with a tenth of the
    spacing, which carries it through (failure note Long steps on the extracted macro)."""
    times = set()
    for step in stimulus.sequencer_steps():
        times.update(round(step + k * GRID_STEP, 13) for k in range(int(round(GRID_SPAN / GRID_STEP))))
        settle = range(int(round(GRID_SPAN / SETTLE_STEP)), int(round(SETTLE_SPAN / SETTLE_STEP)))
        times.update(round(step + k * SETTLE_STEP, 13) for k in settle)
        if tail:
            times.update(round(step + k * TAIL_STEP, 13)
                         for k in range(int(round(SETTLE_SPAN / TAIL_STEP)), int(round(TAIL_SPAN / TAIL_STEP))))
    points = ["0 0"] + [f"{ns(when)} {'1u' if k % 2 else '0'}" for k, when in enumerate(sorted(times))]
    lines = ["* time-step grid after each sequencer step, not connected to the macro"]
    lines.append("vstep_grid step_grid 0 pwl(")
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    lines += ["+ )", "rstep_grid step_grid 0 1meg", ""]
    return lines


def power_up_state(seed=2026, high=1):
    """Cells power up in a fixed pseudo-random pattern. Without it the symmetric cells
    sit at their metastable point and draw crowbar current until they resolve together.
    Both nodes are set, because the transient starts from these values (uic). A bench
    whose supplies start at 0 sets the high node to a small imbalance instead."""
    out = ["* cells power up in a fixed scattered pattern, not at their metastable point"]
    state = seed
    for column in range(BITS):
        for row in range(WORDS):
            state = (1103515245 * state + 12345) % (1 << 31)
            low, high_node = ("q", "qb") if (state >> 16) & 1 else ("qb", "q")
            out.append(f".ic v({column_node(column, f'xcell{row}.{low}')})=0 "
                       f"v({column_node(column, f'xcell{row}.{high_node}')})={high:g}")
    return out


def settle_check(tag, sample_end, spacing):
    """Aitken extrapolation of VSSA and VDDP over three samples spaced by `spacing`.

    It estimates how far each node still is from its settled value, and fails safe:
    a node that still moves linearly gives a near-zero curvature and so a huge
    distance. The bench gives no figure unless both nodes are within 5 mV."""
    lines = []
    for node, name in (("xdut.vssa", "vssa"), ("xdut.vddp", "vddp")):
        for k, when in enumerate((sample_end - 2 * spacing, sample_end - spacing, sample_end)):
            lines.append(f"meas tran {name}_{tag}_s{k} find v({node}) at={ns(when)}")
        v0, v1, v2 = (f"{name}_{tag}_s{k}" for k in range(3))
        lines += [
            f"let {name}_{tag}_step = {v2} - {v1}",
            f"let {name}_{tag}_curve = ({v2} - {v1}) - ({v1} - {v0})",
            f"let {name}_{tag}_still = abs({name}_{tag}_step) lt 0.02e-3",
            f"let {name}_{tag}_toward = ({v2} - {v1}) * ({v1} - {v0}) ge 0",
            f"let {name}_{tag}_left = abs({name}_{tag}_step * {name}_{tag}_step / (abs({name}_{tag}_curve) + 1e-15))",
            f"let {name}_{tag}_near = {name}_{tag}_still + (1 - {name}_{tag}_still) * {name}_{tag}_toward * ({name}_{tag}_left lt 5e-3)",
            f"let {name}_{tag}_mv = {v2} * 1000",
            f"let {name}_{tag}_left_mv = {name}_{tag}_left * 1000",
        ]
    lines += [
        f"let settled_{tag} = vssa_{tag}_near * vddp_{tag}_near",
        f"print vssa_{tag}_mv vddp_{tag}_mv vssa_{tag}_left_mv vddp_{tag}_left_mv settled_{tag}",
    ]
    return lines


def chain(result, names, pick):
    """ngspice has no two-argument max or min, so the worst is picked pairwise."""
    lines = [f"let {result} = {names[0]}"]
    for name in names[1:]:
        lines.append(f"let {result} = {result} + ({name} - {result}) * ({name} {pick} {result})")
    return lines


def read_checks(s, offset=15e-9):
    lines = ["let bits_correct = 0", "let half = vddsample / 2"]
    n = 0
    for edge, address, expect in s.reads:
        for j in range(BITS):
            bit = (expect >> j) & 1
            lines.append(f"meas tran qs{n} find v(q{j}) at={ns(edge + offset)}")
            lines.append(f"let bits_correct = bits_correct + (qs{n} {'gt' if bit else 'lt'} half)")
            n += 1
    return lines


def gated(figures, condition="settled"):
    """Figures print only when the sleep settled, so an unsettled run gives no value."""
    out = [f"if {condition} gt 0.5"]
    out += [f"  echo \"{name} = ${expression}\"" for name, expression in figures]
    out += ["else", "  echo \"sleep did not settle within the hold: no figure\"", "end"]
    return out


SAVE_Q = " ".join(f"v(q{j})" for j in range(BITS))


def control(s, hold, body, save="", step=None):
    step = step or max(hold / 20, s.period)
    vectors = f"{SAVE_Q} v(xdut.vssa) v(xdut.vddp) v(vdd) v(ready) {save}".split()
    # vectors written for the plots are saved too: wrdata stops the run on an unsaved one
    written = [v for line in body if line.startswith("wrdata ") for v in line.split()[2:]]
    vectors += [v for v in dict.fromkeys(written) if v not in vectors]
    return (["", ".control", "set num_threads=1",
             "save " + " ".join(vectors),
             f"tran 100p {ns(s.end)} 0 {ns(step)} uic",
             "rusage all",
             f"meas tran vddsample find v(vdd) at={ns(s.edges[-1])}"]
            + body + [".endc", ".end"])


def wake_up(s, cycles_before=2, pd_launch=None):
    """Restarts CLK two cycles before PD falls, then climbs the ladder."""
    for _ in range(cycles_before):
        s.cycle(pd=1)
    fall = s.cycle(pd=0, mark="pd_fall_edge")
    s.cycle()
    s.cycle()
    return fall


def power_down(s, first=None):
    """PD rises with an access offered in the same cycle, then three steps down."""
    s.cycle(pd=1, **(first or {}))
    s.cycle(pd=1)
    s.cycle(pd=1)
    s.cycle(pd=1)


def start(s):
    s.cycle(rst_n=0)
    s.cycle(rst_n=0)
    s.cycle(rst_n=1)
    s.cycle()
    s.cycle()
    s.cycle()


def func_bench(hold, order_seed=7):
    s = Stimulus()
    start(s)
    scramble = [(5 * k + order_seed) % WORDS for k in range(WORDS)]
    hold_ends = []
    for phase, inverse in enumerate((False, True)):
        for word in range(WORDS):
            s.cycle(ce=1, we=1, address=word, data=checkerboard(word, inverse))
        # R2: a write (first pass) or a read (second pass) offered where PD rises
        offered = dict(ce=1, we=1, address=3, data=0xFFFF) if phase == 0 else dict(ce=1, we=0, address=3)
        power_down(s, offered)
        s.stop_clock(hold)
        hold_ends.append(s.time)
        wake_up(s)
        for word in scramble:
            s.cycle(ce=1, we=0, address=word, expect=checkerboard(word, inverse))
    s.cycle()
    return s, hold_ends


def write_func(path, hold):
    s, hold_ends = func_bench(hold)
    # the time-step grid is back: without it func stopped just after ISO rose (failure note
    # Non-convergence with the thick-oxide isolation)
    out = netlist(s, "dubhe-retain func: checkerboard and inverse through settled sleep", "func",
                  tight_steps=True, grid=True, tail=True)
    # the always-on nets start in the reset state, as the supplies do: from 0 the first time
    # point did not converge at ff (failure note Non-convergence with the thick-oxide isolation)
    out += ["* always-on nets start in the sequencer's reset state",
            ".ic v(xdut.iso_s)={vdd} v(xdut.hdr_s)={vdd} v(xdut.ftr_s)=0"
            " v(xdut.iso)={vdd} v(xdut.hdr_b)={vdd} v(xdut.ftr)=0 v(xdut.iso_b)=0", ""]
    body = []
    for k, end in enumerate(hold_ends):
        body += settle_check(f"hold{k}", end, hold / 10)
    body += read_checks(s)
    body += ["let settled = " + " * ".join(f"settled_hold{k}" for k in range(len(hold_ends)))]
    body += gated([("bits_correct", "&bits_correct")])
    out += control(s, hold, body)
    Path(path).write_text("\n".join(out) + "\n")


def preload(pattern):
    """Cells start holding `pattern(word)` instead of the scattered power-up state."""
    out = ["* cells start with a known pattern"]
    for column in range(BITS):
        for row in range(WORDS):
            bit = (pattern(row) >> column) & 1
            low, high = ("qb", "q") if bit else ("q", "qb")
            out.append(f".ic v({column_node(column, f'xcell{row}.{low}')})=0 "
                       f"v({column_node(column, f'xcell{row}.{high}')})=1")
    return out


def with_preload(lines, pattern):
    keep = [line for line in lines if not line.startswith(".ic v(xdut.xarray")
            and not line.startswith("* cells power up")]
    return keep + preload(pattern)


def access_bench(far=WORDS - 1):
    """The shortest read of a 1 and then a 0 at the far word, row 15, the cell farthest from the
    sense amplifier in the drawn column. The cells start preloaded, so the only write is the 0;
    RST_N rises before the first edge, which starts the climb to READY."""
    s = Stimulus()
    s.cycle(rst_n=1)
    s.cycle()
    s.cycle()
    s.cycle(ce=1, we=0, address=far, expect=0xFFFF, mark="read_one")
    s.cycle(ce=1, we=1, address=far, data=0x0000, mark="write_zero")
    s.cycle(ce=1, we=0, address=far, expect=0x0000, mark="read_zero")
    return s


def write_access(path, far=WORDS - 1):
    s = access_bench(far)
    # the far word holds ones and every other word zeros, so the other 15 cells of each column
    # leak against the read of the 1
    out = with_preload(netlist(s, f"dubhe-retain access: read of the far word {far}, all ones, then all zeros "
                                  "after a write", "access"),
                       lambda row: 0xFFFF if row == far else 0x0000)
    wordline = f"v(xdut.wl{far})"
    body = ["let vhalf = vddsample / 2"]
    for j in range(BITS):
        body.append(f"let split{j} = v(xdut.xarray.bl{j}) - v(xdut.xarray.blb{j})")
    for tag, edge_kind in (("one", "rise"), ("zero", "fall")):
        edge = s.marks[f"read_{tag}"]
        window = f"from={ns(edge)} to={ns(edge + s.period)}"
        sign = "" if tag == "one" else "-"
        body.append(f"meas tran wl_{tag} when {wordline}=$&vhalf rise=1 {window}")
        body.append(f"meas tran sae_{tag} when v(xdut.sae_i)=$&vhalf rise=1 {window}")
        for j in range(BITS):
            body.append(f"meas tran q{j}_{tag} when v(q{j})=$&vhalf {edge_kind}=1 {window}")
            body.append(f"meas tran split{j}_{tag} find split{j} when v(xdut.sae_i)=$&vhalf rise=1 {window}")
            body.append(f"let split{j}_{tag} = {sign}split{j}_{tag}")
        body += chain(f"last_{tag}", [f"q{j}_{tag}" for j in range(BITS)], "gt")
        body += chain(f"split_{tag}", [f"split{j}_{tag}" for j in range(BITS)], "lt")
        body.append(f"let access_{tag} = last_{tag} - wl_{tag}")
        body.append(f"let wl_to_sae_{tag} = sae_{tag} - wl_{tag}")
        # supplies over the read's whole cycle, precharge included; the write's cycle is not a read
        body.append(f"meas tran vssa_{tag} max v(xdut.vssa) {window}")
        body.append(f"meas tran vddp_{tag} min v(xdut.vddp) {window}")
    body += chain("access", ["access_one", "access_zero"], "gt")
    body += chain("split", ["split_one", "split_zero"], "lt")
    body += chain("wl_to_sae", ["wl_to_sae_one", "wl_to_sae_zero"], "gt")
    body += chain("vssa_read", ["vssa_one", "vssa_zero"], "gt")
    body += chain("vddp_read", ["vddp_one", "vddp_zero"], "lt")
    body += ["let vddp_min_mv = 1000 * vddp_read",
             "let vddp_droop_pct = 100 * (vddsample - vddp_read) / vddsample",
             "let t_access_ns = 1e9 * access",
             "let split_mv = 1000 * split",
             "let wl_to_sae_ns = 1e9 * wl_to_sae",
             "let vssa_read_mv = 1000 * vssa_read",
             "print t_access_ns split_mv wl_to_sae_ns vssa_read_mv vddp_min_mv vddp_droop_pct"]
    body += waveforms("access_waveforms.txt", f"v(clk) {wordline} v(xdut.sae_i) "
                                              "v(xdut.xarray.bl0) v(xdut.xarray.blb0) v(q0)")
    save = " ".join([f"{wordline} v(xdut.sae_i)"]
                    + [f"v(xdut.xarray.bl{j}) v(xdut.xarray.blb{j})" for j in range(BITS)])
    out += control(s, 0, body, save)
    Path(path).write_text("\n".join(out) + "\n")



def read_power_bench():
    s = Stimulus(period=100e-9, start=200e-9)
    start(s)
    rows = [0, 1] * 4
    for row in rows:
        s.cycle(ce=1, we=0, address=row, expect=checkerboard(row), mark=None)
    s.cycle()
    return s


def write_read_power(path, fine=False):
    """With `fine`, the same deck with its largest time step halved, for the goal that holds the
    two read currents within 1 %. A bound above the steps that ngspice takes anyway halves to the
    same run: 100 ns and 50 ns printed the same figure."""
    s = read_power_bench()
    if fine:
        title, note = ("dubhe-retain read_power_fine_step: continuous reads at 10 MHz, the largest time step"
                       " of read_power halved"), "read_power_fine_step"
    else:
        title, note = "dubhe-retain read_power: continuous reads at 10 MHz", "read_power"
    out = with_preload(netlist(s, title, note), checkerboard)
    first = s.reads[2][0]
    last = s.reads[-2][0]
    body = read_checks(s, offset=50e-9)
    body += [f"meas tran ivdd avg i(vvdd) from={ns(first)} to={ns(last)}",
             f"meas tran ivddc avg i(vvddc) from={ns(first)} to={ns(last)}",
             "let i_vdd_ua = abs(ivdd + ivddc) * 1e6",
             "let i_vdd_array_ua = abs(ivdd) * 1e6",
             "let i_vddc_ua = abs(ivddc) * 1e6",
             "print i_vdd_ua i_vdd_array_ua i_vddc_ua bits_correct"]
    step = READ_POWER_FINE_STEP if fine else READ_POWER_STEP
    out += control(s, 0, body, "i(vvdd) i(vvddc)", step=step)
    Path(path).write_text("\n".join(out) + "\n")


def sleep_bench(hold, wake=True):
    """Enters sleep by the real sequence from the active state, holds with CLK stopped,
    and (optionally) wakes with PD falling 100 ps after an edge and reads every word."""
    s = Stimulus()
    start(s)
    s.marks["power_down_edge"] = s.time
    power_down(s)
    s.stop_clock(hold)
    hold_end = s.time
    if wake:
        wake_up(s)
        # the all-ones word first, so every Q rises at the first valid read
        for word in (7, 2, 13, 8):
            s.cycle(ce=1, we=0, address=word, expect=wake_pattern(word), mark="first_read" if word == 7 else None)
        s.cycle()
    else:
        s.time += s.period
    return s, hold_end


def waveforms(name, vectors):
    """Waveforms for the datasheet's plots, written into the run folder."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {vectors}"]


def wake_pattern(word):
    return 0xFFFF if word == 7 else checkerboard(word)


def periphery_worst_state():
    """R3: latches that could fire an access on wake start in their worst state."""
    out = ["* periphery latches start as a pending write to every column"]
    for node in ("cel", "wel", "accl"):
        out.append(f".ic v(xdut.xtiming.{node})=1")
    for column in range(BITS):
        out.append(f".ic v({column_node(column, 'xwrite.dl')})=1")
    return out


def write_wake(path, hold):
    s, hold_end = sleep_bench(hold)
    out = with_preload(netlist(s, "dubhe-retain wake: from settled sleep to the first valid read", "wake",
                               tight_steps=True, grid=True, tail=True), wake_pattern)
    out += periphery_worst_state()
    # PD falls 100 ps after the edge instead of the usual 0.3 ns (R8)
    text = "\n".join(out)
    fall_edge = s.marks["pd_fall_edge"]
    last_high = fall_edge - s.period
    old = f"{ns(last_high + LAUNCH)} {{1*vdd}} {ns(last_high + LAUNCH + EDGE)} 0"
    if old not in text:
        raise SystemExit("wake: PD fall not found in the stimulus")
    text = text.replace(old, f"{{{last_high:.10e}+pd_offset}} {{1*vdd}} {{{last_high + EDGE:.10e}+pd_offset}} 0")
    text = text.replace(".include spice/dubhe_retain.sp",
                        ".include spice/dubhe_retain.sp\n\n* PD falls this long after the edge (R8); sweep it with --at pd_offset=...\n.param pd_offset=100p")
    out = text.split("\n")
    first = s.marks["first_read"]
    body = settle_check("hold", hold_end, hold / 10)
    # delays by trig and targ: measured times near 0.1 s keep too few digits to subtract
    body += ["let settled = settled_hold", "let vhalf = vddsample / 2"]
    for j in range(BITS):
        body.append(f"meas tran q{j}_delay trig v(pd) val=$&vhalf fall=1 td={ns(last_high)}"
                    f" targ v(q{j}) val=$&vhalf rise=1 td={ns(first)}")
    body += chain("q_delay", [f"q{j}_delay" for j in range(BITS)], "gt")
    # the switches' settling, for the real-number model's footer and header terms
    body += [f"meas tran vddp_final find v(xdut.vddp) at={ns(first)}",
             "let vddp_target = 0.99 * vddp_final",
             f"meas tran footer_settle trig v(xdut.ftr) val=$&vhalf rise=1 td={ns(last_high)}"
             f" targ v(xdut.vssa) val=20m fall=1 td={ns(last_high)}",
             f"meas tran header_settle trig v(xdut.hdr_b) val=$&vhalf fall=1 td={ns(last_high)}"
             f" targ v(xdut.vddp) val=$&vddp_target rise=1 td={ns(last_high)}",
             "let t_footer_settle_ns = footer_settle * 1e9",
             "let t_header_settle_ns = header_settle * 1e9"]
    # crowbar through the discharge device while HDR_B falls and the header turns on
    discharge = device("xswitch.xmdischarge", switch_model("Mdischarge"))
    header_on = fall_edge + s.period
    body += [f"meas tran vssa_peak max v(xdut.vssa) from={ns(last_high)} to={ns(first + s.period)}",
             f"meas tran crowbar_peak max {discharge}[ids] from={ns(header_on)} to={ns(header_on + s.period / 2)}",
             f"meas tran crowbar_charge integ {discharge}[ids] from={ns(header_on)} to={ns(header_on + s.period / 2)}",
             "let t_wake_ns = q_delay * 1e9",
             "let vssa_peak_mv = vssa_peak * 1000",
             "let crowbar_peak_ua = abs(crowbar_peak) * 1e6",
             "let crowbar_charge_fc = abs(crowbar_charge) * 1e15"]
    clamp_lines, clamp_figures, clamp_saves = isolation_watch(s, hold_end)
    body += clamp_lines
    body += read_checks(s)
    body += ["print t_wake_ns vssa_peak_mv bits_correct"]
    body += gated([("t_wake_ns", "&t_wake_ns"), ("vssa_peak_mv", "&vssa_peak_mv"), ("wake_bits_correct", "&bits_correct"),
                   ("crowbar_peak_ua", "&crowbar_peak_ua"), ("crowbar_charge_fc", "&crowbar_charge_fc"),
                   ("t_footer_settle_ns", "&t_footer_settle_ns"), ("t_header_settle_ns", "&t_header_settle_ns")]
                  + clamp_figures)
    body = [line for line in body if not line.startswith("print t_wake_ns")]
    body += waveforms("wake_waveforms.txt", "v(pd) v(ready) v(xdut.vssa) v(xdut.vddp) v(q0) v(q1)")
    out += control(s, hold, body, f"v(xdut.ftr) v(xdut.hdr_b) v(xdut.iso) {discharge}[ids] {clamp_saves}")
    Path(path).write_text("\n".join(out) + "\n")


ISOLATION = Path(__file__).resolve().parent.parent / "spice" / "dubhe_isolation.sp"


def isolation_clamps(source=ISOLATION):
    """(device, net, model) of each always-on clamp of the isolation, from its netlist."""
    clamps = []
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xmclamp_"):
            clamps.append((words[0].lower(), words[1].lower(), words[5]))
    if not clamps:
        raise SystemExit(f"no clamp in {source}")
    return clamps


def isolation_watch(s, hold_end):
    """Isolation by clamps: the highest voltage on any isolated net while ISO is high, from the power-down's
    first edge (ISO rises) through the hold to the wake's edge that lets ISO fall, and the largest current
    into any clamp from the end of the hold until a cycle after ISO has fallen. A clamp that fights its gate
    carries current; a net that glitches while VDDP ramps rises."""
    iso_up = s.marks["power_down_edge"] + s.period / 2
    iso_down = s.marks["pd_fall_edge"] + 2 * s.period
    lines, saves, peaks, currents = [], [], [], []
    for device_name, net, model in isolation_clamps():
        node = f"v(q{net[2:-1]})" if net.startswith("q[") else f"v(xdut.{net})"
        tag = net.replace("[", "").replace("]", "")
        probe = device(f"xisolation.{device_name}", model)
        saves += [node, f"{probe}[ids]"]
        lines += [f"meas tran held_{tag} max {node} from={ns(iso_up)} to={ns(iso_down)}",
                  f"meas tran clamp_{tag} max {probe}[ids] from={ns(hold_end)} to={ns(iso_down + s.period)}"]
        peaks.append(f"held_{tag}")
        currents.append(f"clamp_{tag}")
    lines += chain("held_peak", peaks, "gt") + chain("clamp_peak", currents, "gt")
    lines += ["let isolated_peak_mv = held_peak * 1000", "let clamp_peak_ua = clamp_peak * 1e6"]
    return lines, [("isolated_peak_mv", "&isolated_peak_mv"), ("clamp_peak_ua", "&clamp_peak_ua")], " ".join(saves)


PATH_FIGURES = ("i_header_na", "i_array_na", "i_discharge_na", "i_footer_na", "i_clamp_na", "footer_share_pct")


def device(path, model):
    return f"@n.xdut.{path}.n{model}"


SWITCH = Path(__file__).resolve().parent.parent / "xschem" / "dubhe_power_switch.sch"


def switch_model(name, source=SWITCH):
    """The model of one device of the power switch's schematic, so that the probes follow its oxide."""
    text = Path(source).read_text()
    start = text.find("{name=" + name + "\n")
    if start < 0:
        raise SystemExit(f"no device {name} in {source}")
    block = text[start:text.index("}", start)]
    for line in block.splitlines():
        if line.startswith("model="):
            return line.split("=", 1)[1].strip()
    raise SystemExit(f"device {name} in {source} has no model")


def path_currents(at):
    """Each path of the retention budget at the end of the hold, from the pins and the power switch.

    VDD feeds the header and the array (cells, precharge devices and sense-amplifier isolation
    devices), which takes the rest. The header's current leaves VDDP through the discharge device.
    The array's current returns to VSS through the footer's off current and the clamp. Nothing
    inside the column is probed, because the extracted column renumbers its devices."""
    header = device("xswitch.xmheader", switch_model("Mheader"))
    discharge = device("xswitch.xmdischarge", switch_model("Mdischarge"))
    footer = device("xswitch.xmfooter", switch_model("Mfooter"))
    clamp = device("xswitch.xmclamp_top", switch_model("Mclamp_top"))
    saves = [f"{header}[ids]", f"{header}[igs]", f"{discharge}[ids]", f"{footer}[ids]", f"{clamp}[ids]"]
    out = [f"meas tran header_ids find {header}[ids] at={ns(at)}",
           f"meas tran header_igs find {header}[igs] at={ns(at)}",
           f"meas tran discharge_ids find {discharge}[ids] at={ns(at)}",
           f"meas tran footer_ids find {footer}[ids] at={ns(at)}",
           f"meas tran clamp_ids find {clamp}[ids] at={ns(at)}",
           "let i_header_na = (abs(header_ids) + abs(header_igs)) * 1e9",
           "let i_array_na = i_retention_na - i_header_na",
           "let i_discharge_na = abs(discharge_ids) * 1e9",
           "let i_footer_na = abs(footer_ids) * 1e9",
           "let i_clamp_na = abs(clamp_ids) * 1e9",
           # 1e-12 nA keeps the share defined when nothing leaves VSSA, as with VSSA tied to VSS
           "let footer_share_pct = 100 * i_footer_na / (i_footer_na + i_clamp_na + 1e-12)"]
    return out, " ".join(saves)


TOP = Path(__file__).resolve().parent.parent / "spice" / "dubhe_retain.sp"
METERED = ("VDDC", "ISO")


def metered_top(source=TOP):
    """The top level with a 1 milliohm meter on each instance's VDDC and ISO pin, so the bench reads each
    always-on group's current from its pins. It is a copy of the subcircuit in `source` with those
    two nets renamed per instance; its instance names are the same, so every probe still holds.
    The meters are resistors: a 0 V source in each VDDC branch made the run several times slower
    (design note Retention bench meters)."""
    try:
        ports, instances = cell_netlist.subcircuit(Path(source).read_text(), "dubhe_retain")
    except cell_netlist.NetlistError as error:
        raise SystemExit(f"{source}: {error}")
    lines = []
    meters = {net: [] for net in METERED}
    lines.append(" ".join(["*", "top level of spice/dubhe_retain.sp with a 1 milliohm meter on each VDDC and ISO pin"]))
    lines.append(" ".join([".subckt", "dubhe_retain_metered", *ports]))
    for instance in instances:
        tokens = instance.split()
        if not tokens[0].lower().startswith("x"):
            raise SystemExit(f"the metered top expects instances only: {instance}")
        name = tokens[0]
        for k in range(1, len(tokens) - 1):
            if tokens[k] in METERED:
                meters[tokens[k]].append(name)
                tokens[k] = f"{tokens[k]}_{name}"
        lines.append(" ".join(tokens))
    for net in METERED:
        lines += [f"rmeter_{net.lower()}_{name} {net} {net}_{name} 1m" for name in meters[net]]
    lines += [".ends dubhe_retain_metered", ""]
    return lines, meters


def meter(net, instance):
    return f"@r.xdut.rmeter_{net.lower()}_{instance}[i]"


def group_currents(meters, window):
    """Each always-on group's current, averaged over the end of the hold: every VDDC pin of the
    top level, and the current into every ISO pin, positive into the instance. The ISO driver's
    output current is the current out of the pin that drives ISO."""
    out, figures, saves = [], [], []
    for net in METERED:
        for name in meters[net]:
            tag = f"{net.lower()}_{name[1:]}"
            saves.append(meter(net, name))
            out.append(f"meas tran meter_{tag} avg {meter(net, name)} {window}")
            out.append(f"let i_{tag}_na = meter_{tag} * 1e9")
            figures.append(f"i_{tag}_na")
    # the ISO pins' currents sum to zero, so half their summed magnitude is the driver's output
    magnitudes = " + ".join(f"abs(i_iso_{name[1:]}_na)" for name in meters["ISO"])
    out.append(f"let i_iso_output_na = ({magnitudes}) / 2")
    figures.append("i_iso_output_na")
    return out, figures, " ".join(saves)


def write_retention(path, hold):
    s, hold_end = sleep_bench(hold, wake=False)
    out = with_preload(netlist(s, "dubhe-retain retention: settled sleep current", "retention",
                               top="dubhe_retain_metered"), checkerboard)
    top, meters = metered_top()
    out[3:3] = top
    # each VDDC meter's far side starts at VDD, as the pin does: from 0 the first step stopped
    out += ["* the VDDC meters' far sides start at the supply",
            ".ic " + " ".join(f"v(xdut.vddc_{name.lower()})={{vdd}}" for name in meters["VDDC"]), ""]
    window = f"from={ns(hold_end - hold / 10)} to={ns(hold_end)}"
    body = settle_check("hold", hold_end, hold / 10)
    body += ["let settled = settled_hold",
             f"meas tran ivdd avg i(vvdd) {window}",
             f"meas tran ivddc avg i(vvddc) {window}",
             "let i_retention_na = abs(ivdd) * 1e9",
             "let i_vddc_na = abs(ivddc) * 1e9",
             "let i_sleep_na = i_retention_na + i_vddc_na",
             f"meas tran meter_sequencer avg {meter('VDDC', 'xsequencer')} {window}",
             "let i_sequencer_na = meter_sequencer * 1e9",
             "let vssa_mv = vssa_hold_mv",
             "let vddp_mv = vddp_hold_mv"]
    paths, saves = path_currents(hold_end)
    body += paths
    groups, group_figures, group_saves = group_currents(meters, window)
    body += groups
    figures = [("i_retention_na", "&i_retention_na"), ("i_vddc_na", "&i_vddc_na"),
               ("i_sleep_na", "&i_sleep_na"), ("i_sequencer_na", "&i_sequencer_na"),
               ("vssa_mv", "&vssa_mv"), ("vddp_mv", "&vddp_mv")]
    figures += [(name, f"&{name}") for name in PATH_FIGURES + tuple(group_figures)]
    body += gated(figures)
    body += waveforms("retention_waveforms.txt", "v(pd) v(xdut.vssa) v(xdut.vddp) i(vvdd)")
    out += control(s, hold, body, f"i(vvdd) i(vvddc) {saves} {group_saves}")
    Path(path).write_text("\n".join(out) + "\n")


def startup_bench():
    s = Stimulus()
    s.cycle(rst_n=0)
    s.cycle(rst_n=0)
    s.cycle(rst_n=0)
    s.cycle(rst_n=0, mark="release_edge")
    for _ in range(6):
        s.cycle(rst_n=1)
    return s


def write_startup(path):
    s = startup_bench()
    # startup keeps the pin network: its 0.2 ns longest step already rules out long steps
    out = netlist(s, "dubhe-retain startup: supply ramp, reset released just after an edge", "startup",
                  pin_network=True)
    text = "\n".join(out)
    # supplies ramp from 0 over 40 ns with a point every 0.25 ns; each point is a
    # breakpoint, which keeps ngspice's step short while the cells resolve
    points = [f"{RAMP_STEP * i * 1e9:.2f}n {{{i / RAMP_POINTS:.6g}*vdd}}" for i in range(RAMP_POINTS + 1)]
    ramp = "\n".join("+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8))
    for name in ("vvdd vdd_src 0 {vdd}", "vvddc vddc_src 0 {vdd}", "vbench vbench 0 {vdd}"):
        head = name.rsplit(" ", 1)[0]
        if name not in text:
            raise SystemExit(f"startup: supply line {name} not found")
        text = text.replace(name, f"{head} pwl(\n{ramp}\n+ )")
    release = s.marks["release_edge"]
    old = f"{ns(release + LAUNCH)} 0 {ns(release + LAUNCH + EDGE)} {{1*vdd}}"
    if old not in text:
        raise SystemExit("startup: RST_N release not found in the stimulus")
    text = text.replace(old, f"{{{release:.10e}+release_offset}} 0 {{{release + EDGE:.10e}+release_offset}} {{1*vdd}}")
    text = text.replace(".include spice/dubhe_retain.sp",
                        ".include spice/dubhe_retain.sp\n\n* RST_N releases this long after the edge (R6); sweep it with --at release_offset=...\n.param release_offset=100p")
    out = text.split("\n")
    # cells start 50 mV apart in a scattered pattern, standing in for their mismatch;
    # at their metastable point they hold VSSA near 0.7 V until the footer turns on
    out = [line for line in out if not line.startswith(".ic ")]
    out += power_up_state(high=0.05)
    body = ["let vhalf = vddsample / 2",
            f"meas tran released when v(rst_n)=$&vhalf rise=1 from={ns(release)}",
            f"meas tran ready_at when v(ready)=$&vhalf rise=1 from={ns(release)}",
            "let t_ready_ns = (ready_at - released) * 1e9",
            "print t_ready_ns"]
    # 0.2 ns longest step: with the extracted column, a 4 ns step taken once the ramp ends
    # leaves Newton unable to converge at the next point (failure note Startup on the extracted column)
    out += control(s, 0, body, "v(rst_n)", step=0.2e-9)
    Path(path).write_text("\n".join(out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["func", "access", "read_power", "read_power_fine_step", "wake",
                                          "retention", "startup"])
    parser.add_argument("--hold", type=float, default=20e-3)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.bench == "func":
        write_func(args.out, args.hold)
    elif args.bench == "access":
        write_access(args.out)
    elif args.bench == "read_power":
        write_read_power(args.out)
    elif args.bench == "read_power_fine_step":
        write_read_power(args.out, fine=True)
    elif args.bench == "wake":
        write_wake(args.out, args.hold)
    elif args.bench == "retention":
        write_retention(args.out, args.hold)
    elif args.bench == "startup":
        write_startup(args.out)


if __name__ == "__main__":
    sys.exit(main())
