import math
from pathlib import Path

import numpy as np
import pytest

from theta_tank import centertap
from theta_tank.centertap import (CVError, Condition, Pair, SolveError, capacitor_scale, choose_tap,
                                  compression, fit_charge, main, monotonic_segments, pair_state,
                                  read_cv, scaled_pair, second_harmonic_transfer, small_signal_pair,
                                  tank_capacitance, worst_case)

CASES = Path(__file__).parent / "cases"


class Exponential:
    """C = floor + c0 exp(a v), with its charge, as a fit object."""

    def __init__(self, c0=100e-15, a=3.0, floor=0.0):
        self.c0, self.a, self.floor = c0, a, floor
        self.span = (-5.0, 5.0)

    def capacitance(self, v):
        return self.floor + self.c0 * np.exp(self.a * np.asarray(v))

    def charge(self, v):
        v = np.asarray(v)
        return self.floor * v + self.c0 / self.a * (np.exp(self.a * v) - 1)

    def taylor(self, v):
        c = self.c0 * math.exp(self.a * v)
        return self.floor + c, self.a * c, 0.5 * self.a ** 2 * c


def relative_change(fit, pair, amplitude, v_gate=0.0, v_tune=0.3):
    rest = pair_state(fit, pair, v_gate, v_tune, 0.0).capacitance
    return pair_state(fit, pair, v_gate, v_tune, amplitude).capacitance / rest - 1


def write_table(path, text):
    path.write_text(text)
    return path


def table_text(v, c, header="vgct cvar"):
    rows = "\n".join(f"{x:.8e} {y:.8e}" for x, y in zip(v, c))
    return f" {header}\n{rows}\n"


# cancellation

def test_exponential_cancels_third_order_at_full_transfer():
    fit = Exponential()
    c0, c1, c2 = fit.taylor(-0.3)
    assert compression(c0, c1, c2, 1.0, 0.1) == pytest.approx(0.0, abs=1e-15)

    # with the center tap open at 2w the change falls as A^4, not A^2
    pair = Pair(coupling=math.inf, tap=0.0)
    small = relative_change(fit, pair, 0.02)
    large = relative_change(fit, pair, 0.04)
    assert abs(small) < 1e-7
    assert large / small == pytest.approx(16, rel=0.02)


def test_exponential_with_held_tap_follows_the_formula():
    fit = Exponential()
    c0, c1, c2 = fit.taylor(-0.3)
    for tap in (100e-15, 1e-9):
        transfer = second_harmonic_transfer(c0, tap)
        expected = compression(c0, c1, c2, transfer, 0.02)
        assert expected > 0
        assert relative_change(fit, Pair(coupling=math.inf, tap=tap), 0.02) == pytest.approx(expected, rel=0.01)


def test_floor_leaves_compression_at_full_transfer():
    fit = Exponential(floor=100e-15)
    c0, c1, c2 = fit.taylor(0.0)
    expected = compression(c0, c1, c2, 1.0, 0.02)
    # where floor and exponential are equal, C2/C0 = a^2/4 and C1^2/(2 C0^2) = a^2/8
    assert expected == pytest.approx(0.02 ** 2 / 16 * 9.0 / 8, rel=1e-9)
    change = relative_change(fit, Pair(coupling=math.inf, tap=0.0), 0.02, v_gate=0.3, v_tune=0.3)
    assert change == pytest.approx(expected, rel=0.01)


def test_transfer_of_the_tap_capacitor():
    assert second_harmonic_transfer(1e-12, 0.0) == 1.0
    assert second_harmonic_transfer(1e-12, 2e-12) == pytest.approx(0.5)


def test_coupled_pair_at_small_amplitude_is_the_series_network():
    fit = Exponential()
    pair = Pair(coupling=1e-12, tap=0.1e-12, gate_load=5e-15, tank_load=10e-15)
    state = pair_state(fit, pair, 0.0, 0.3, 1e-3)
    assert state.capacitance == pytest.approx(small_signal_pair(pair, fit.capacitance(-0.3)), rel=1e-5)


def test_solver_refuses_a_swing_beyond_the_fit():
    fit = Exponential()
    fit.span = (-0.5, 0.0)
    with pytest.raises(SolveError, match="fitted span"):
        pair_state(fit, Pair(coupling=math.inf, tap=0.0), 0.0, 0.3, 0.8)


def test_tank_capacitance_of_two_nanohenry():
    assert tank_capacitance(2.4e9, 2e-9) == pytest.approx(2.199e-12, rel=1e-3)


# constrained fit

def known_cv(v):
    """A sharp step, a floor and a minimum at v = 0.1, like the MOS C-V."""
    return 1e-13 * (1 + 2 / (1 + np.exp((v + 0.4) / 0.03)) + 0.3 * (v - 0.1) ** 2)


def test_segments_find_the_minimum():
    v = np.linspace(-1.0, 0.7, 171)
    edges, signs = monotonic_segments(v, known_cv(v))
    assert list(signs) == [-1, 1]
    assert edges[1] == pytest.approx(0.1, abs=0.02)


def test_constrained_fit_is_monotonic_where_the_data_is():
    v = np.linspace(-1.0, 0.7, 171)
    c = known_cv(v)
    grid = np.linspace(-1.0, 0.7, 8001)
    falling = grid < 0.08
    rising = grid > 0.12

    # an unconstrained polynomial of the same degree ripples
    free = np.polynomial.Chebyshev.fit(v, c, 24).deriv()(grid)
    assert (free[falling] > 1e-3 * np.abs(free).max()).any() or (free[rising] < -1e-3 * np.abs(free).max()).any()

    fit = fit_charge(v, c, degree=24)
    slope = fit.derivative(grid)
    tolerance = 1e-3 * np.abs(slope).max()
    assert (slope[falling] < tolerance).all()
    assert (slope[rising] > -tolerance).all()
    assert 0 < fit.residual_rms < 0.02 * np.ptp(c)
    assert fit.residual_max >= fit.residual_rms
    assert fit.charge(fit.center) == pytest.approx(0.0, abs=1e-30)


def test_fit_recovers_a_polynomial_exactly():
    v = np.linspace(-1.0, 0.5, 61)
    c = 1e-13 * (2 + 0.5 * v - 0.3 * v ** 2 + 0.1 * v ** 3)
    fit = fit_charge(v, c, degree=5)
    assert fit.residual_max < 1e-9 * c.max()
    assert fit.capacitance(0.2) == pytest.approx(1e-13 * (2 + 0.1 - 0.012 + 0.0008), rel=1e-9)
    assert fit.taylor(0.0)[1] == pytest.approx(0.5e-13, rel=1e-9)


def test_bench_table_fit():
    v, c, columns = read_cv(CASES / "cv_tt.dat")
    fit = fit_charge(v, c)
    edges, signs = monotonic_segments(v, c)
    grid = np.linspace(v[0], v[-1], 4001)
    slope = fit.derivative(grid)
    step = v[1] - v[0]
    for left, right, sign in zip(edges[:-1], edges[1:], signs):
        inside = (grid > left + step) & (grid < right - step)
        assert (sign * slope[inside] > -1e-3 * np.abs(slope).max()).all()
    assert fit.residual_rms < 0.01 * c.max()


# pair model against the bench

def test_capacitor_scale_recovers_a_known_corner():
    pair = Pair(coupling=1.5e-12, tap=75e-15, gate_load=5e-15, tap_load=80e-15, tank_load=12e-15)
    cvar = np.linspace(0.3e-12, 0.65e-12, 20)
    cpair = small_signal_pair(scaled_pair(pair, 1.1), cvar)
    scale, error = capacitor_scale(pair, cvar, cpair)
    assert scale == pytest.approx(1.1, rel=1e-5)
    assert error < 1e-6


# worst cases

def test_worst_case_in_both_orders():
    assert worst_case([1.0, -3.0]) == 1
    assert worst_case([-3.0, 1.0]) == 0
    assert worst_case([2.0, -0.5, 1.0]) == 0
    with pytest.raises(ValueError):
        worst_case([])
    with pytest.raises(ValueError):
        worst_case([1.0, float("nan")])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_tap_takes_the_smallest_worst_case_within_the_limit(monkeypatch, order):
    shifts = {("a", 1.0): 3e6, ("b", 1.0): -1e6,
              ("a", 2.0): 1e6, ("b", 2.0): -2e6,
              ("a", 3.0): 0.1e6, ("b", 3.0): 0.2e6}
    settle = {1.0: 4e-9, 2.0: 5e-9, 3.0: 7e-9}
    monkeypatch.setattr(centertap, "frequency_shift",
                        lambda condition, pair, ratios, **kw: shifts[(condition.name, pair.tap)])
    monkeypatch.setattr(centertap, "settling", lambda condition, pair, r_tap, r_gate: (settle[pair.tap], 1e-8))
    conditions = [Condition(name, None, 1.2) for name in np.array(["a", "b"])[list(order)]]
    best, table = choose_tap(conditions, Pair(coupling=1e-12, tap=0.0), [0, 0.1, 0.2, 0.3],
                             [1.0, 2.0, 3.0], 800, 4700)
    assert best == 2.0
    worst = {row[0]: conditions[row[2]].name for row in table}
    assert worst == {1.0: "a", 2.0: "b", 3.0: "b"}


def test_choose_tap_fails_when_nothing_settles(monkeypatch):
    monkeypatch.setattr(centertap, "frequency_shift", lambda *args, **kw: 0.0)
    monkeypatch.setattr(centertap, "settling", lambda *args: (1e-8, 1e-8))
    with pytest.raises(ValueError, match="settles"):
        choose_tap([Condition("a", None, 1.2)], Pair(coupling=1e-12, tap=0.0), [0, 0, 0, 0], [1.0], 800, 4700)


# bad tables

def test_missing_table(tmp_path):
    with pytest.raises(CVError, match="not found"):
        read_cv(tmp_path / "cv.dat")


def test_missing_column(tmp_path):
    path = write_table(tmp_path / "cv.dat", table_text(np.linspace(0, 1, 20), np.ones(20), "vgct cpair"))
    with pytest.raises(CVError, match="column cvar missing"):
        read_cv(path)


def test_text_in_numbers(tmp_path):
    text = table_text(np.linspace(0, 1, 20), np.ones(20)).replace("1.00000000e+00", "1.0e+00x", 1)
    with pytest.raises(CVError, match="line .* is not a number"):
        read_cv(write_table(tmp_path / "cv.dat", text))


def test_short_row(tmp_path):
    text = table_text(np.linspace(0, 1, 20), np.ones(20)) + "2.0\n"
    with pytest.raises(CVError, match="1 fields, header has 2"):
        read_cv(write_table(tmp_path / "cv.dat", text))


def test_too_few_points(tmp_path):
    with pytest.raises(CVError, match="5 points"):
        read_cv(write_table(tmp_path / "cv.dat", table_text(np.linspace(0, 1, 5), np.ones(5))))


def test_voltage_must_increase(tmp_path):
    v = np.linspace(0, 1, 20)
    v[7] = v[6]
    with pytest.raises(CVError, match="does not increase"):
        read_cv(write_table(tmp_path / "cv.dat", table_text(v, np.ones(20))))


def test_empty_table(tmp_path):
    with pytest.raises(CVError, match="empty"):
        read_cv(write_table(tmp_path / "cv.dat", ""))


# command line

def test_command_line_on_a_bench_table(capsys):
    assert main([str(CASES / "cv_tt.dat"), "--tunes", "11"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["cct_ff"]) > 0
    assert float(lines["r_ct_ohm"]) == 800
    assert float(lines["fit_cv_tt_rms_ff"]) < 10
    assert float(lines["range_worst_pf"]) > 0.30
    assert float(lines["slope_min_worst_ff_per_v"]) > 0
    assert "fit_cv_tt_q25_c" in lines


def test_command_line_fails_on_a_garbled_table(tmp_path, capsys):
    path = write_table(tmp_path / "cv.dat", " vgct cvar cpair vdd\n0 1e-13 x 1.2\n")
    assert main([str(path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_line_needs_the_pair_column(tmp_path, capsys):
    path = write_table(tmp_path / "cv.dat", table_text(np.linspace(-1, 0.5, 40), np.full(40, 1e-13)))
    assert main([str(path)]) == 1
    assert "column cpair missing" in capsys.readouterr().err
