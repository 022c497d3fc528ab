"""ngspice deck bodies for the read-margin population, the model's fit sweeps and its thresholds.

Each storage node is forced through a 1 S behavioural conductance whose control voltage switches it
on or off, so that one deck can force q in one DC sweep and qb in the next. Sweeping the forced node
from VDD down to 0 gives, on the other node, the read voltage at the first point (the forced node at
VDD) and the trip voltage where the two nodes cross.
"""

from dataclasses import dataclass, field

from cell_netlist import CELL

STEP = 0.004
AGEING_SHIFT = 0.05
# array source during a read: the worst row-read VSSA peak of access over the five corners, rounded up
READ_VSSA = 0.025
DEVICE_MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


@dataclass
class Condition:
    """One cell of the fit deck: its supply, its VSSA and the threshold shifts of some of its devices."""
    vdd: float
    vssa: float = 0.0
    shifts: dict = field(default_factory=dict)


def device_path(cell_name, device):
    return f"@n.{cell_name}.{device.name}.n{DEVICE_MODEL[device.kind]}[delvto]"


def shift_lines(cell_name, devices, volts):
    """Raise the threshold magnitude of devices by volts on top of their own mismatch draw."""
    lines = []
    for device in devices:
        path = device_path(cell_name, device)
        lines += [f"let shifted = {path} + {volts:.6g}", f"alter {path} = $&shifted"]
    return lines


def _force_lines(index, supply_expression):
    cell = f"xcell{index}"
    return [f"bforce_q{index} {cell}.q 0 i='v(enable_q)*(v({cell}.q)-v(sweep)*{supply_expression})'",
            f"bforce_qb{index} {cell}.qb 0 i='v(enable_qb)*(v({cell}.qb)-v(sweep)*{supply_expression})'"]


def crossing(name, forced, free):
    """Trip voltage by linear interpolation where the free node crosses the forced one; the difference
    rises along the sweep, so the points below zero come first. A sweep with no crossing indexes out of
    range and stops the run."""
    return [f"let difference = v({free}) - v({forced})",
            "let after = mean(difference lt 0) * length(difference)",
            "let before = after - 1",
            f"let {name} = v({forced})[before] + (v({forced})[after] - v({forced})[before])"
            " * difference[before] / (difference[before] - difference[after])"]


def _sweeps(count, step=STEP):
    """Both DC sweeps with the per-cell results: trip_X is the trip voltage of the inverter that drives X,
    read_X the voltage of X while it holds 0 and the other node sits at VDD."""
    lines = ["save " + " ".join(f"xcell{i}.q xcell{i}.qb" for i in range(1, count + 1)),
             f"dc vsweep 1 0 -{step}"]
    for i in range(1, count + 1):
        lines += crossing(f"trip_qb{i}", f"xcell{i}.q", f"xcell{i}.qb") + [f"let read_qb{i} = v(xcell{i}.qb)[0]"]
    lines += ["alter venable_q dc=0", "alter venable_qb dc=1", f"dc vsweep 1 0 -{step}"]
    for i in range(1, count + 1):
        lines += crossing(f"trip_q{i}", f"xcell{i}.qb", f"xcell{i}.q") + [f"let read_q{i} = v(xcell{i}.q)[0]"]
    return lines


def worse(name, first, second):
    """Element-wise minimum of two vectors, since ngspice has no such function."""
    return f"let {name} = {first} - ({first} - {second}) * ({first} gt {second})"


def _switches():
    return ["vsweep sweep 0 1", "venable_q enable_q 0 1", "venable_qb enable_qb 0 0"]


def population(bitcell, count, weak_pull_up=0.0):
    """Deck body for count cells read at once: WL, BL and BLB at VDD, VSSA at the parameter vssa.

    Prints rm_mean_mv, rm_sigma_mv and rm_m4s_mv of the per-cell minimum margin and the mean and
    sigma of each side. weak_pull_up (V) raises the threshold of the pull-up on q in every cell.
    """
    lines = ["* each storage node is forced through a 1 S conductance that enable_q or enable_qb switches on;",
             "* the forced node sweeps from VDD to 0, the other node gives the read voltage at VDD and the trip",
             "* voltage where both cross; margin_q is the margin while q holds 0",
             "vdd vdd 0 {vdd}", "vssa vssa 0 {vssa}", *_switches()]
    for i in range(1, count + 1):
        lines.append(f"xcell{i} vdd vdd vdd vdd vssa 0 {CELL}")
        lines += _force_lines(i, "v(vdd)")
    lines += [".control", "set num_threads=1"]
    if weak_pull_up:
        pull_up = bitcell.sides["Q"].pull_up
        lines.append(f"* ageing stand-in: the pull-up on q gets {weak_pull_up * 1000:.0f} mV more threshold through its delvto, "
                     "on top of its own mismatch draw")
        for i in range(1, count + 1):
            lines += shift_lines(f"xcell{i}", pull_up, weak_pull_up)
    lines += _sweeps(count)
    lines += [f"let margin = vector({count})", f"let margin_q = vector({count})", f"let margin_qb = vector({count})"]
    for i in range(1, count + 1):
        lines += [f"let margin_q[{i - 1}] = dc1.trip_qb{i} - read_q{i}",
                  f"let margin_qb[{i - 1}] = trip_q{i} - dc1.read_qb{i}"]
    lines += [worse("margin", "margin_q", "margin_qb"),
              f"let correction = {count} / {count - 1}",
              "let rm_mean_mv = 1000 * mean(margin)",
              "let rm_sigma_mv = 1000 * sqrt(mean((margin - mean(margin)) ^ 2) * correction)",
              "let rm_m4s_mv = rm_mean_mv - 4 * rm_sigma_mv",
              "let side_q_mean_mv = 1000 * mean(margin_q)",
              "let side_q_sigma_mv = 1000 * sqrt(mean((margin_q - mean(margin_q)) ^ 2) * correction)",
              "let side_qb_mean_mv = 1000 * mean(margin_qb)",
              "let side_qb_sigma_mv = 1000 * sqrt(mean((margin_qb - mean(margin_qb)) ^ 2) * correction)",
              "print rm_m4s_mv rm_mean_mv rm_sigma_mv",
              "print side_q_mean_mv side_q_sigma_mv side_qb_mean_mv side_qb_sigma_mv"]
    lines += [".endc"]
    return lines


def fit_sweeps(bitcell, conditions):
    """Deck body with one nominal cell per condition; prints trip_X{i} and read_X{i} for each."""
    lines = _switches()
    for i, condition in enumerate(conditions, 1):
        lines += [f"vsupply{i} supply{i} 0 {condition.vdd:.6g}", f"vsource{i} source{i} 0 {condition.vssa:.6g}",
                  f"xcell{i} supply{i} supply{i} supply{i} supply{i} source{i} 0 {CELL}"]
        lines += _force_lines(i, f"{condition.vdd:.6g}")
    lines += [".control", "set num_threads=1"]
    for i, condition in enumerate(conditions, 1):
        for (node, role), volts in condition.shifts.items():
            side = bitcell.sides[node]
            devices = {"p": side.pull_up, "n": side.pull_down, "ax": side.access}[role]
            lines += shift_lines(f"xcell{i}", devices, volts)
    lines += _sweeps(len(conditions))
    for i in range(1, len(conditions) + 1):
        lines += [f"print read_q{i}", f"print trip_q{i}", f"print dc1.read_qb{i}", f"print dc1.trip_qb{i}"]
    lines += [".endc"]
    return lines


def thresholds(bitcell, vdd, vsb):
    """Deck body that prints the model threshold (PSP vth) of each role at |VDS| 50 mV, and of the
    pull-down with its source raised by vsb, for the body-effect slope."""
    side = bitcell.sides["Q"]
    roles = {"p": side.pull_up[0], "n": side.pull_down[0], "ax": side.access[0], "nb": side.pull_down[0]}
    lines = [f"vhigh high 0 {vdd:.6g}", "vdrain_n drain_n 0 0.05", f"vdrain_p drain_p 0 {vdd - 0.05:.6g}",
             f"vbody body 0 {vsb:.6g}", f"vbodydrain bodydrain 0 {vsb + 0.05:.6g}"]
    for role, device in roles.items():
        size = f"w={device.width:.6g} l={device.length:.6g} ng={device.fingers}"
        if role == "p":
            lines.append(f"xdevice_p drain_p 0 high high {DEVICE_MODEL['p']} {size}")
        elif role == "nb":
            lines.append(f"xdevice_nb bodydrain high body 0 {DEVICE_MODEL['n']} {size}")
        else:
            lines.append(f"xdevice_{role} drain_n high 0 0 {DEVICE_MODEL['n']} {size}")
    lines += [".control", "set num_threads=1", "op"]
    for role, device in roles.items():
        lines.append(f"let vth_{role} = abs(@n.xdevice_{role}.n{DEVICE_MODEL[device.kind]}[vth])")
        lines.append(f"print vth_{role}")
    lines += [".endc"]
    return lines
