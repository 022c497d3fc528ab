import math

import numpy as np
import pytest

import margin

FIT = margin.Fit(k=0.42, a1=0.47, a2=0.08, a3=0.46, a4=-0.37, a5=0.54)
DEVICES = margin.Devices(vth_p=0.39, vth_n=0.456, vth_ax=0.442, sigma_p=0.008, sigma_n=0.0197, sigma_ax=0.0279, body_n=0.12)


def test_read_voltage_by_hand():
    # 0.5 * (1.2 - 0.4)^2 / (2 * (1.2 - 0.4)) = 0.2
    assert margin.read_voltage(0.5, 1.2, 0.4, 0.4) == pytest.approx(0.2, abs=1e-12)
    # raised VSSA: 0.05 + 0.5 * 0.75^2 / (2 * (1.15 - 0.4 - 0.1 * 0.05)) = 0.238758...
    assert margin.read_voltage(0.5, 1.2, 0.4, 0.4, vssa=0.05, body_n=0.1) == pytest.approx(
        0.05 + 0.5 * 0.75 ** 2 / (2 * 0.745), abs=1e-12)


def test_trip_voltage_by_hand():
    # 0.47 * 1.2 - 0.08 * 0.39 + 0.46 * 0.456 - 0.37 * 0.442 + 0.54 * 0.02
    expected = 0.564 - 0.0312 + 0.20976 - 0.16354 + 0.0108
    assert margin.trip_voltage(FIT, 1.2, 0.39, 0.456, 0.442, 0.02) == pytest.approx(expected, abs=1e-12)


def synthetic_rows():
    reads, trips = [], []
    for vdd in (0.9, 1.0, 1.1, 1.2, 1.3):
        for shift_p, shift_n, shift_ax, vssa in ((0, 0, 0, 0), (0.05, 0, 0, 0), (0, -0.04, 0, 0), (0, 0, 0.03, 0),
                                                 (0.02, 0.02, -0.02, 0), (0, 0, 0, 0.05), (0, 0, 0, 0.1)):
            vth_p, vth_n, vth_ax = DEVICES.vth_p + shift_p, DEVICES.vth_n + shift_n, DEVICES.vth_ax + shift_ax
            reads.append((vdd, vssa, vth_ax, vth_n, DEVICES.body_n,
                          margin.read_voltage(FIT.k, vdd, vth_ax, vth_n, vssa, DEVICES.body_n)))
            trips.append((vdd, vssa, vth_p, vth_n, vth_ax, margin.trip_voltage(FIT, vdd, vth_p, vth_n, vth_ax, vssa)))
    return reads, trips


def test_fit_returns_known_coefficients():
    reads, trips = synthetic_rows()
    assert margin.fit_read(reads) == pytest.approx(FIT.k, rel=1e-9)
    fitted = margin.fit_trip(trips)
    for name in ("a1", "a2", "a3", "a4", "a5"):
        assert getattr(fitted, name) == pytest.approx(getattr(FIT, name), rel=1e-9), name


def test_fit_refuses_too_little_data():
    reads, trips = synthetic_rows()
    with pytest.raises(ValueError):
        margin.fit_read(reads[:1])
    with pytest.raises(ValueError):
        margin.fit_trip(trips[:3])
    flat = [(1.2, 0.0, 0.39, 0.456, 0.442, 0.6)] * 6
    with pytest.raises(ValueError):
        margin.fit_trip(flat)


def test_min_of_two_equal_sides():
    # independent equal Gaussians: mean - sigma / sqrt(pi), sigma * sqrt(1 - 1 / pi)
    mean, sigma = margin.min_of_two(0.4, 0.02, 0.4, 0.02, 0.0)
    assert mean == pytest.approx(0.4 - 0.02 / math.sqrt(math.pi), abs=1e-6)
    assert sigma == pytest.approx(0.02 * math.sqrt(1 - 1 / math.pi), rel=1e-4)


@pytest.mark.parametrize("correlation", [-0.9, 0.0, 0.6])
def test_min_of_two_unequal_sides_in_both_orders(correlation):
    first = margin.min_of_two(0.30, 0.01, 0.33, 0.025, correlation)
    second = margin.min_of_two(0.33, 0.025, 0.30, 0.01, correlation)
    assert first == pytest.approx(second, rel=1e-9)
    generator = np.random.default_rng(5)
    a, b = generator.standard_normal((2, 400000))
    x = 0.30 + 0.01 * a
    y = 0.33 + 0.025 * (correlation * a + math.sqrt(1 - correlation ** 2) * b)
    lower = np.minimum(x, y)
    assert first[0] == pytest.approx(lower.mean(), abs=2e-4)
    assert first[1] == pytest.approx(lower.std(), rel=0.01)
    assert first[0] < 0.30


def test_predict_without_mismatch_is_trip_minus_read():
    quiet = margin.Devices(0.39, 0.456, 0.442, 1e-6, 1e-6, 1e-6)
    vdd = 1.2
    expected = margin.trip_voltage(FIT, vdd, 0.39, 0.456, 0.442) - margin.read_voltage(FIT.k, vdd, 0.442, 0.456)
    found = margin.predict(FIT, quiet, vdd)
    assert found.side_q.mean == pytest.approx(expected, abs=1e-9)
    assert found.mean == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("weak", [0.05, -0.05])
def test_weak_pull_up_picks_the_worse_side(weak):
    found = margin.predict(FIT, DEVICES, 1.2, weak_pull_up=weak)
    plain = margin.predict(FIT, DEVICES, 1.2)
    assert found.side_qb.mean - plain.side_qb.mean == pytest.approx(-FIT.a2 * weak, abs=1e-9)
    assert found.side_q.mean == pytest.approx(plain.side_q.mean, abs=1e-12)
    worse = min(found.side_q.mean, found.side_qb.mean)
    assert found.mean < worse


def test_predict_against_monte_carlo_of_the_same_equations():
    vdd, vssa = 1.1, 0.03
    generator = np.random.default_rng(11)
    count = 200000
    shifts = generator.standard_normal((6, count)) * np.array(
        [DEVICES.sigma_p, DEVICES.sigma_n, DEVICES.sigma_ax] * 2)[:, None]
    vth = {role: getattr(DEVICES, f"vth_{role}") for role in ("p", "n", "ax")}
    p_q, n_q, ax_q, p_qb, n_qb, ax_qb = (vth[role] + shift for role, shift in zip(("p", "n", "ax") * 2, shifts))

    def read(vth_ax, vth_n):
        return margin.read_voltage(FIT.k, vdd, vth_ax, vth_n, vssa, DEVICES.body_n)

    def trip(vth_p, vth_n, vth_ax):
        return margin.trip_voltage(FIT, vdd, vth_p, vth_n, vth_ax, vssa)

    side_q = trip(p_qb, n_qb, ax_qb) - read(ax_q, n_q)
    side_qb = trip(p_q, n_q, ax_q) - read(ax_qb, n_qb)
    lower = np.minimum(side_q, side_qb)
    found = margin.predict(FIT, DEVICES, vdd, vssa)
    assert found.side_q.mean == pytest.approx(side_q.mean(), abs=2e-4)
    assert found.side_q.sigma == pytest.approx(side_q.std(), rel=0.02)
    assert found.correlation == pytest.approx(np.corrcoef(side_q, side_qb)[0, 1], abs=0.01)
    assert found.mean == pytest.approx(lower.mean(), abs=3e-4)
    # the read voltage's curvature, which section III linearises, widens the minimum by about 2 percent here
    assert found.sigma == pytest.approx(lower.std(), rel=0.03)


def test_supply_floor_where_mean_minus_4_sigma_is_zero():
    # a trip voltage of VDD - 0.655 V puts the floor inside the model's range
    steep = margin.Fit(k=0.42, a1=1.0, a2=1.0, a3=0.0, a4=-0.6)
    floor, limited = margin.supply_floor(steep, DEVICES)
    assert not limited
    assert margin.predict(steep, DEVICES, floor).mean_minus_4sigma == pytest.approx(0, abs=1e-4)
    assert margin.predict(steep, DEVICES, floor + 0.01).mean_minus_4sigma > 0


def test_supply_floor_flags_the_end_of_the_model():
    floor, limited = margin.supply_floor(FIT, DEVICES)
    assert limited
    assert floor == pytest.approx(DEVICES.vth_n + 0.02, abs=1e-12)


def test_no_overdrive_raises():
    with pytest.raises(ValueError):
        margin.predict(FIT, DEVICES, 0.4)


# smooth overdrive and coefficients at several supplies

def test_overdrive_by_hand():
    # u(0) = knee ln 2; far above threshold u(V) = V; knee 0 leaves V unchanged
    assert margin.overdrive(0.0, 0.09)[0] == pytest.approx(0.09 * math.log(2), abs=1e-12)
    assert margin.overdrive(0.0, 0.09)[1] == pytest.approx(0.5, abs=1e-12)
    assert margin.overdrive(0.8, 0.05)[0] == pytest.approx(0.8, abs=1e-7)
    assert margin.overdrive(0.3)[0] == 0.3
    assert margin.overdrive(0.3)[1] == 1.0
    assert margin.overdrive(0.3)[2] == 0.0


@pytest.mark.parametrize("volts", [-0.05, 0.02, 0.3])
def test_overdrive_derivatives_against_differences(volts):
    knee, step = 0.09, 1e-5
    value, slope, bend = margin.overdrive(volts, knee)
    above, below = margin.overdrive(volts + step, knee)[0], margin.overdrive(volts - step, knee)[0]
    assert slope == pytest.approx((above - below) / (2 * step), rel=1e-6)
    assert bend == pytest.approx((above - 2 * value + below) / step ** 2, rel=1e-4)


def test_read_voltage_with_knee_by_hand():
    # both overdrives 0.8 V: u = 0.8 + 0.1 ln(1 + exp(-8)), and V_read = k u / 2
    u = 0.8 + 0.1 * math.log1p(math.exp(-8))
    assert margin.read_voltage(0.5, 1.2, 0.4, 0.4, knee=0.1) == pytest.approx(0.25 * u, abs=1e-12)
    # below threshold the read voltage stays positive where equation 8 has no meaning
    assert margin.read_voltage(0.5, 0.38, 0.4, 0.4, knee=0.1) > 0


def test_range_end_by_hand():
    # max(0.442, 0.456 + 0.12 * 0.025) + 0.025 + 0.02
    assert margin.range_end(DEVICES, 0.025) == pytest.approx(0.459 + 0.045, abs=1e-12)
    assert margin.supply_floor(FIT, DEVICES, 0.025)[0] == pytest.approx(0.504, abs=1e-12)


LADDER = (margin.Rung(0.5, 0.8, 0.48, 0.31, 0.45, -0.17, 0.53),
          margin.Rung(0.8, 0.5, 0.44, 0.22, 0.49, -0.22, 0.57),
          margin.Rung(1.2, 0.42, 0.47, 0.08, 0.46, -0.37, 0.54))
LADDER_FIT = margin.Fit(0.42, 0.47, 0.08, 0.46, -0.37, 0.54, knee=0.09, ladder=LADDER)


def test_ladder_interpolates_and_holds_its_ends():
    # 0.65 V is halfway between the first two rungs
    middle = LADDER_FIT.at(0.65)
    assert middle.k == pytest.approx(0.65, abs=1e-12)
    assert middle.a2 == pytest.approx(0.265, abs=1e-12)
    assert middle.a4 == pytest.approx(-0.195, abs=1e-12)
    assert middle.knee == 0.09
    assert middle.ladder == ()
    assert LADDER_FIT.at(0.4).a2 == pytest.approx(0.31, abs=1e-12)
    assert LADDER_FIT.at(1.4).k == pytest.approx(0.42, abs=1e-12)
    assert FIT.at(0.7) is FIT


def test_predict_with_a_ladder_uses_the_rung_at_its_supply():
    for vdd in (0.55, 0.8, 1.0):
        found = margin.predict(LADDER_FIT, DEVICES, vdd, 0.025)
        single = margin.predict(LADDER_FIT.at(vdd), DEVICES, vdd, 0.025)
        assert (found.mean, found.sigma) == pytest.approx((single.mean, single.sigma), abs=1e-12)


def knee_rows(knee, k, supplies):
    reads, trips = [], []
    for vdd in supplies:
        fit = LADDER_FIT.at(vdd)
        for shift_p, shift_n, shift_ax, vssa in ((0, 0, 0, 0), (0.05, 0, 0, 0), (0, -0.05, 0, 0), (0, 0.05, 0, 0),
                                                 (0, 0, -0.05, 0), (0, 0, 0.05, 0), (0, 0, 0, 0.025), (0, 0, 0, 0.05)):
            vth_p, vth_n, vth_ax = DEVICES.vth_p + shift_p, DEVICES.vth_n + shift_n, DEVICES.vth_ax + shift_ax
            reads.append((vdd, vssa, vth_ax, vth_n, DEVICES.body_n,
                          margin.read_voltage(k(vdd), vdd, vth_ax, vth_n, vssa, DEVICES.body_n, knee)))
            trips.append((vdd, vssa, vth_p, vth_n, vth_ax, margin.trip_voltage(fit, vdd, vth_p, vth_n, vth_ax, vssa)))
    return reads, trips


def test_fit_knee_and_ladder_return_known_coefficients():
    def k(vdd):
        return 0.9 - 0.4 * vdd

    reads, trips = knee_rows(0.09, k, (0.5, 0.8, 1.2))
    knee = margin.fit_knee([row for row in reads if row[0] == 0.5])
    assert knee == pytest.approx(0.09, rel=1e-3)
    ladder = margin.fit_ladder(reads, trips, 0.09)
    assert [rung.vdd for rung in ladder] == [0.5, 0.8, 1.2]
    for rung, known in zip(ladder, LADDER):
        assert rung.k == pytest.approx(k(rung.vdd), rel=1e-9)
        for name in ("a1", "a2", "a3", "a4", "a5"):
            assert getattr(rung, name) == pytest.approx(getattr(known, name), rel=1e-9), name


def test_fit_knee_on_square_law_rows_finds_no_bend():
    # every knee far below the overdrives fits square-law rows, so the knee found is one of them
    reads, _ = knee_rows(0.0, lambda vdd: 0.42, (1.2,))
    knee = margin.fit_knee(reads)
    assert knee < 0.01
    assert margin.fit_read(reads, knee) == pytest.approx(0.42, rel=1e-3)


def test_fit_refuses_a_ladder_of_one_rung_and_rows_that_vary_one_threshold():
    with pytest.raises(ValueError):
        margin.fit_ladder(*knee_rows(0.09, lambda vdd: 0.42, (1.2,)), 0.09)
    reads, _ = knee_rows(0.09, lambda vdd: 0.42, (1.2,))
    with pytest.raises(ValueError):
        margin.fit_knee([row for row in reads if row[2] == DEVICES.vth_ax])


def test_predict_with_knee_against_monte_carlo_of_the_same_equations():
    fit = margin.Fit(0.8, 0.48, 0.31, 0.45, -0.17, 0.53, knee=0.09)
    vdd, vssa = 0.504, 0.025
    generator = np.random.default_rng(13)
    count = 400000
    shifts = generator.standard_normal((6, count)) * np.array(
        [DEVICES.sigma_p, DEVICES.sigma_n, DEVICES.sigma_ax] * 2)[:, None]
    vth = {role: getattr(DEVICES, f"vth_{role}") for role in ("p", "n", "ax")}
    p_q, n_q, ax_q, p_qb, n_qb, ax_qb = (vth[role] + shift for role, shift in zip(("p", "n", "ax") * 2, shifts))

    def read(vth_ax, vth_n):
        return margin.read_voltage(fit.k, vdd, vth_ax, vth_n, vssa, DEVICES.body_n, fit.knee)

    def trip(vth_p, vth_n, vth_ax):
        return margin.trip_voltage(fit, vdd, vth_p, vth_n, vth_ax, vssa)

    side_q = trip(p_qb, n_qb, ax_qb) - read(ax_q, n_q)
    side_qb = trip(p_q, n_q, ax_q) - read(ax_qb, n_qb)
    lower = np.minimum(side_q, side_qb)
    found = margin.predict(fit, DEVICES, vdd, vssa)
    # the second-order term carries the read voltage's curvature into the mean
    assert found.side_q.mean == pytest.approx(side_q.mean(), abs=3e-4)
    # at the end of the range, 20 mV above threshold, section III's linearisation leaves each side's
    # sigma about 6 percent below that of its own equations
    assert found.side_q.sigma == pytest.approx(side_q.std(), rel=0.08)
    assert found.side_q.sigma < side_q.std()
    assert found.mean == pytest.approx(lower.mean(), abs=1e-3)
    # the read voltage's bend skews each side (skewness about -0.7 here), and the Gaussian sides of
    # section III then put the minimum's sigma about 22 percent below that of its own equations
    assert found.sigma == pytest.approx(lower.std(), rel=0.25)
    assert found.sigma < lower.std()
