"""Analytical read margin of the 6T cell under threshold mismatch.

Follows "Analytical Modeling of Read Margin Probability Distribution Function of SRAM Cells in
Presence of Process Variations and NBTI Effect", section II (read and trip voltage, equations 8
and 10) and section III (Gaussian margin of each side, minimum of the two sides, equations 47 to 50).
Thresholds are magnitudes in volts. VSSA is the array source, which the footer and clamp raise.

Two extensions hold the model down to the supply floor, where the reference's square law leaves
the cells of the population's tail below threshold:

- Smooth overdrive. Each overdrive V of equation 8 becomes u(V) = knee ln(1 + exp(V / knee)), the
  interpolation of the EKV model with knee = 2 n kT/q: u(V) is V in strong inversion and falls
  exponentially below threshold. knee = 0 gives equation 8 itself.
- Coefficients at several supplies. k of equation 8 and a1 to a5 of equation 10 are fitted again at
  a ladder of supplies that reaches down to the end of the model's range, and interpolated linearly
  in VDD between rungs; outside the ladder the end rung holds. An empty ladder gives the reference's
  single set.
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize, stats

ROLES = ("p", "n", "ax")


@dataclass(frozen=True)
class Rung:
    """k and a1 to a5 fitted at one supply."""
    vdd: float
    k: float
    a1: float
    a2: float
    a3: float
    a4: float
    a5: float


@dataclass(frozen=True)
class Fit:
    """k of equation 8, a1 to a4 of equation 10 and a5 for a raised VSSA, the reference's single set;
    the overdrive knee (V) and the ladder of rungs fitted with it, lowest supply first. Where there is a
    ladder, predict uses its rungs in place of the single set."""
    k: float
    a1: float
    a2: float
    a3: float
    a4: float
    a5: float = 0.0
    knee: float = 0.0
    ladder: tuple = ()

    def at(self, vdd):
        """The coefficients at vdd: linear between rungs, the end rung outside the ladder."""
        if not self.ladder:
            return self
        supplies = [rung.vdd for rung in self.ladder]
        values = {name: float(np.interp(vdd, supplies, [getattr(rung, name) for rung in self.ladder]))
                  for name in ("k", "a1", "a2", "a3", "a4", "a5")}
        return replace(self, ladder=(), **values)


@dataclass(frozen=True)
class Devices:
    """Nominal thresholds at the corner, their mismatch sigmas, and the pull-down's body-effect slope."""
    vth_p: float
    vth_n: float
    vth_ax: float
    sigma_p: float
    sigma_n: float
    sigma_ax: float
    body_n: float = 0.0

    def vth(self, role):
        return getattr(self, f"vth_{role}")

    def sigma(self, role):
        return getattr(self, f"sigma_{role}")


@dataclass(frozen=True)
class Side:
    mean: float
    sigma: float


@dataclass(frozen=True)
class Prediction:
    """Both sides and their per-cell minimum; side_q is the margin while q holds 0."""
    side_q: Side
    side_qb: Side
    correlation: float
    mean: float
    sigma: float

    @property
    def mean_minus_4sigma(self):
        return self.mean - 4 * self.sigma


def overdrive(volts, knee=0.0):
    """Smooth overdrive u(V) = knee ln(1 + exp(V / knee)), its first and its second derivative; V itself for knee 0."""
    if knee <= 0:
        return volts, np.ones_like(volts), np.zeros_like(volts)
    ratio = np.asarray(volts) / knee
    slope = stats.logistic.cdf(ratio)
    return knee * np.logaddexp(0, ratio), slope, slope * (1 - slope) / knee


def read_voltage(k, vdd, vth_ax, vth_n, vssa=0.0, body_n=0.0, knee=0.0):
    """Voltage of the node that holds 0 during a read (equation 8), with the cell's supply VDD - VSSA
    and each overdrive made smooth by knee."""
    supply = vdd - vssa
    overdrive_ax = overdrive(supply - vth_ax, knee)[0]
    overdrive_n = overdrive(supply - (vth_n + body_n * vssa), knee)[0]
    return vssa + k * overdrive_ax ** 2 / (2 * overdrive_n)


def trip_voltage(fit, vdd, vth_p, vth_n, vth_ax, vssa=0.0):
    """Trip voltage of the inverter that the read node drives, with its access device on (equation 10)."""
    return fit.a1 * vdd - fit.a2 * vth_p + fit.a3 * vth_n + fit.a4 * vth_ax + fit.a5 * vssa


def _read_rows(points, least):
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6 or len(rows) < least:
        raise ValueError(f"read fit needs at least {least} rows of (vdd, vssa, vth_ax, vth_n, body_n, v_read)")
    return rows.T


def fit_read(points, knee=0.0):
    """Least-squares k from rows (vdd, vssa, vth_ax, vth_n, body_n, v_read), for a given knee."""
    vdd, vssa, vth_ax, vth_n, body_n, v_read = _read_rows(points, 2)
    term = read_voltage(1.0, vdd, vth_ax, vth_n, vssa, body_n, knee) - vssa
    return float(np.dot(term, v_read - vssa) / np.dot(term, term))


def fit_knee(points):
    """Least-squares knee (V), with k fitted for each trial knee, from read rows that vary both thresholds.

    The knee is searched between 1 mV and 0.5 V; a best knee at either end raises, since the rows then
    do not show the bend of the current below threshold.
    """
    vdd, vssa, vth_ax, vth_n, body_n, v_read = _read_rows(points, 3)
    if np.ptp(vth_ax) == 0 or np.ptp(vth_n) == 0:
        raise ValueError("knee fit rows do not vary both thresholds")

    def error(log_knee):
        knee = math.exp(log_knee)
        k = fit_read(points, knee)
        return float(np.sum((read_voltage(k, vdd, vth_ax, vth_n, vssa, body_n, knee) - v_read) ** 2))

    low, high = math.log(1e-3), math.log(0.5)
    found = optimize.minimize_scalar(error, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    if not low + 0.01 < found.x < high - 0.01:
        raise ValueError(f"knee fit ends at its bound, {1000 * math.exp(found.x):.3g} mV")
    return math.exp(found.x)


def fit_ladder(reads, trips, knee):
    """One rung per supply in the rows: k for the knee (fit_read) and a1 to a5 (fit_trip) from that supply's rows."""
    reads = np.asarray(reads, dtype=float)
    trips = np.asarray(trips, dtype=float)
    rungs = []
    for vdd in sorted(set(reads[:, 0])):
        trip = fit_trip(trips[trips[:, 0] == vdd])
        rungs.append(Rung(float(vdd), fit_read(reads[reads[:, 0] == vdd], knee),
                          trip.a1, trip.a2, trip.a3, trip.a4, trip.a5))
    if len(rungs) < 2:
        raise ValueError("a ladder needs rows at two supplies at least")
    return tuple(rungs)


def fit_trip(points):
    """Least-squares a1 to a4 from rows at VSSA = 0, then a5 from rows with VSSA raised.

    Rows are (vdd, vssa, vth_p, vth_n, vth_ax, v_trip). Equation 10 has no constant term, so the
    coefficients share the supply slope, the threshold slopes and the offset between them.
    """
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6:
        raise ValueError("trip fit needs rows of (vdd, vssa, vth_p, vth_n, vth_ax, v_trip)")
    grounded = rows[rows[:, 1] == 0]
    if len(grounded) < 4:
        raise ValueError("trip fit needs at least four rows at VSSA = 0")
    vdd, _, vth_p, vth_n, vth_ax, v_trip = grounded.T
    matrix = np.column_stack([vdd, -vth_p, vth_n, vth_ax])
    if np.linalg.matrix_rank(matrix) < 4:
        raise ValueError("trip fit rows do not vary the supply and each threshold")
    a1, a2, a3, a4 = np.linalg.lstsq(matrix, v_trip, rcond=None)[0]
    fit = Fit(0.0, float(a1), float(a2), float(a3), float(a4))
    raised = rows[rows[:, 1] != 0]
    if len(raised):
        vdd, vssa, vth_p, vth_n, vth_ax, v_trip = raised.T
        rest = v_trip - trip_voltage(fit, vdd, vth_p, vth_n, vth_ax)
        fit = replace(fit, a5=float(np.dot(rest, vssa) / np.dot(vssa, vssa)))
    return fit


def _side(fit, devices, vdd, vssa, weak_pull_up):
    """Mean and coefficients of one side's margin against the six threshold deviations.

    The order of the deviations is (p, n, ax) of the inverter that trips, then (p, n, ax) of
    the read node's own inverter. The second-order term of the read voltage shifts its mean
    (section III, equations 29 and 31 in the unequal-device form). With the smooth overdrive,
    X = u(x) and Y = u(y) replace x and y, and the chain rule brings in u' and u'':
    dV/dx = k X X' / Y, dV/dy = -k X^2 Y' / (2 Y^2), d2V/dx2 = k (X'^2 + X X'') / Y and
    d2V/dy2 = k X^2 Y'^2 / Y^3 - k X^2 Y'' / (2 Y^2); knee 0 gives X' = 1 and X'' = 0.
    """
    supply = vdd - vssa
    vth_n_read = devices.vth_n + devices.body_n * vssa
    x = supply - devices.vth_ax
    y = supply - vth_n_read
    if x <= 0 or y <= 0:
        raise ValueError(f"VDD {vdd:.3f} V leaves no overdrive above the thresholds")
    k = fit.k
    big_x, slope_x, bend_x = (float(value) for value in overdrive(x, fit.knee))
    big_y, slope_y, bend_y = (float(value) for value in overdrive(y, fit.knee))
    on_x = k * big_x * slope_x / big_y
    on_y = -k * big_x ** 2 * slope_y / (2 * big_y ** 2)
    curve_x = k * (slope_x ** 2 + big_x * bend_x) / big_y
    curve_y = k * big_x ** 2 * slope_y ** 2 / big_y ** 3 - k * big_x ** 2 * bend_y / (2 * big_y ** 2)
    read = vssa + k * big_x ** 2 / (2 * big_y)
    read += 0.5 * (curve_x * devices.sigma_ax ** 2 + curve_y * devices.sigma_n ** 2)
    trip = trip_voltage(fit, vdd, devices.vth_p + weak_pull_up, devices.vth_n, devices.vth_ax, vssa)
    # a threshold rise lowers the overdrive, so the margin moves by dV/dx and dV/dy
    coefficients = np.array([-fit.a2, fit.a3, fit.a4, 0.0, on_y, on_x])
    return trip - read, coefficients


def min_of_two(mean_1, sigma_1, mean_2, sigma_2, correlation):
    """Mean and sigma of min(X1, X2) for jointly Gaussian sides (section III, equations 47 to 50).

    The density of the minimum is P1 + P2: one side equals m while the other lies above it.
    """
    correlation = float(np.clip(correlation, -0.999999, 0.999999))
    spread = 10 * max(sigma_1, sigma_2)
    grid = np.linspace(min(mean_1, mean_2) - spread, max(mean_1, mean_2) + spread, 20001)

    def part(mean_a, sigma_a, mean_b, sigma_b):
        conditional_mean = mean_b + correlation * sigma_b / sigma_a * (grid - mean_a)
        conditional_sigma = sigma_b * math.sqrt(1 - correlation ** 2)
        return stats.norm.pdf(grid, mean_a, sigma_a) * stats.norm.sf(grid, conditional_mean, conditional_sigma)

    density = part(mean_1, sigma_1, mean_2, sigma_2) + part(mean_2, sigma_2, mean_1, sigma_1)
    total = np.trapezoid(density, grid)
    mean = np.trapezoid(grid * density, grid) / total
    variance = np.trapezoid((grid - mean) ** 2 * density, grid) / total
    return float(mean), float(math.sqrt(variance))


def predict(fit, devices, vdd, vssa=0.0, weak_pull_up=0.0):
    """Gaussian margin of each side and of the per-cell minimum.

    weak_pull_up raises the threshold of the pull-up on q (the device that drives q high),
    the ageing stand-in of section III (V_nbtii); it lowers the margin while qb holds 0.
    A fit with a ladder is evaluated with its coefficients at vdd.
    """
    fit = fit.at(vdd)
    sigmas = np.array([devices.sigma_p, devices.sigma_n, devices.sigma_ax] * 2)
    # margin while q holds 0: qb's inverter trips, q is read
    mean_q, on_q = _side(fit, devices, vdd, vssa, 0.0)
    # margin while qb holds 0: q's inverter (with the weak pull-up) trips, qb is read
    mean_qb, on_qb = _side(fit, devices, vdd, vssa, weak_pull_up)
    # align both to the order (q's p, n, ax, qb's p, n, ax)
    on_q = np.concatenate([on_q[3:], on_q[:3]])
    sigma_q = float(np.sqrt(np.sum((on_q * sigmas) ** 2)))
    sigma_qb = float(np.sqrt(np.sum((on_qb * sigmas) ** 2)))
    correlation = float(np.sum(on_q * on_qb * sigmas ** 2) / (sigma_q * sigma_qb))
    mean, sigma = min_of_two(mean_q, sigma_q, mean_qb, sigma_qb, correlation)
    return Prediction(Side(mean_q, sigma_q), Side(mean_qb, sigma_qb), correlation, mean, sigma)


def range_end(devices, vssa=0.0):
    """Lowest VDD of the model's range: 20 mV of overdrive on both NMOS of the read."""
    return max(devices.vth_ax, devices.vth_n + devices.body_n * vssa) + vssa + 0.02


def supply_floor(fit, devices, vssa=0.0, weak_pull_up=0.0, high=2.0):
    """Lowest VDD at which mean minus 4 sigma of the per-cell minimum is zero, and whether the model's range
    ended first. The model holds only while both NMOS keep some overdrive, so where the margin is still
    positive at that end, the end is returned as the floor and flagged."""
    low = range_end(devices, vssa)

    def margin(vdd):
        return predict(fit, devices, vdd, vssa, weak_pull_up).mean_minus_4sigma

    if margin(high) <= 0:
        raise ValueError(f"mean minus 4 sigma is below zero even at {high} V")
    if margin(low) > 0:
        return low, True
    return float(optimize.brentq(margin, low, high, xtol=1e-5)), False
