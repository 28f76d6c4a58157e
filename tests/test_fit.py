import numpy as np
import pytest
from numpy.polynomial import chebyshev

from theta_tank import fit, model

CASE = "tests/cases/cv_tt.dat"


def sigmoid_cv(points=231):
    """A varactor-like C-V with a known charge: C = 0.4 + 0.25 (1 - tanh(4 (v + 0.4))) pF."""
    v = np.linspace(-1.45, 0.85, points)
    c = (0.4 + 0.25 * (1 - np.tanh(4 * (v + 0.4)))) * 1e-12
    charge = (0.65 * v - 0.25 / 4 * np.log(np.cosh(4 * (v + 0.4)))) * 1e-12
    return v, c, charge


def test_charge_of_known_cv():
    v, c, charge = sigmoid_cv()
    series = fit.charge_series(v, c)
    assert series.residual_max <= fit.RESIDUAL_SHARE * c.max()

    # the series is the charge: its slope is the capacitance, up to a constant
    known = charge - np.interp(series.center, v, charge)
    assert np.abs(series.charge(v) - known).max() < 0.02 * np.ptp(known)
    grid = np.linspace(v[0], v[-1], 2001)
    assert np.abs(np.gradient(series.charge(grid), grid) - series.capacitance(grid)).max() < 1e-3 * c.max()


def test_lowest_degree_chosen():
    v, c, _ = sigmoid_cv()
    series = fit.charge_series(v, c)
    assert series.degree > fit.MIN_DEGREE
    with pytest.raises(fit.FitError, match="residual"):
        fit.charge_series(v, c, max_degree=series.degree - 2)


def test_capacitance_monotonic_where_data_is():
    v, c, _ = sigmoid_cv()
    series = fit.charge_series(v, c)
    grid = np.linspace(v[0], v[-1], 4001)
    assert np.all(np.diff(series.capacitance(grid)) <= 1e-18)


def test_transistor_table():
    v, c = np.loadtxt(CASE, skiprows=1, usecols=(0, 1), unpack=True)
    series = fit.charge_series(v, c)
    assert series.residual_max <= fit.RESIDUAL_SHARE * c.max()
    assert series.coefficients.size == series.degree + 2


def test_ends_continue_the_series():
    v, c, _ = sigmoid_cv()
    series = fit.charge_series(v, c)
    low, high = series.end_capacitances()
    assert low == pytest.approx(float(series.capacitance(v[0])))
    assert high == pytest.approx(float(series.capacitance(v[-1])))
    assert chebyshev.chebval(0.0, series.coefficients) == pytest.approx(0.0, abs=1e-20)


def test_unreachable_residual():
    v, c, _ = sigmoid_cv()
    with pytest.raises(fit.FitError, match="residual"):
        fit.charge_series(v, c, residual_share=1e-6)


def test_steering_of_known_pair():
    v = np.linspace(-1, 1, 201)
    current = 0.5 * 3e-3 * np.tanh(v / 0.15)
    steering = fit.fit_steering(v, current)
    assert steering.itail == pytest.approx(3e-3, rel=1e-6)
    assert steering.vsteer == pytest.approx(0.15, rel=1e-6)


def test_steering_rejects_a_dead_pair():
    v = np.linspace(-1, 1, 201)
    with pytest.raises(fit.FitError, match="no differential current"):
        fit.fit_steering(v, 0 * v)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_steering(v, -np.tanh(v))


def test_table_errors(tmp_path):
    path = tmp_path / "gm.dat"
    with pytest.raises(fit.FitError, match="not found"):
        fit.read_table(path, ["v-sweep", "current"], 3)
    path.write_text("v-sweep other\n0 1\n1 2\n2 3\n")
    with pytest.raises(fit.FitError, match="column current missing"):
        fit.read_table(path, ["v-sweep", "current"], 3)
    path.write_text("v-sweep current\n0 1\n1 x\n2 3\n")
    with pytest.raises(fit.FitError, match="line 3"):
        fit.read_table(path, ["v-sweep", "current"], 3)
    path.write_text("v-sweep current\n0 1\n1\n2 3\n")
    with pytest.raises(fit.FitError, match="line 3"):
        fit.read_table(path, ["v-sweep", "current"], 3)
    path.write_text("v-sweep current\n0 1\n")
    with pytest.raises(fit.FitError, match="at least 3"):
        fit.read_table(path, ["v-sweep", "current"], 3)
    path.write_text("v-sweep current\n0 1\n0 2\n1 3\n")
    with pytest.raises(fit.FitError, match="does not increase"):
        fit.read_table(path, ["v-sweep", "current"], 3)


@pytest.mark.parametrize("curve, count", [
    ([5, 4, 3, 2, 1], 0),
    ([5, 4, 3, 4.5, 2], 2),
    ([5, 4, 4.1, 3], 0),
    ([1, 2, 3, 1.5], 1),
])
def test_reversals(curve, count):
    assert model.reversals(np.array(curve) * 1e6, threshold=0.2e6) == count


def test_gain_ratio():
    tunes = np.linspace(0.1, 1.1, 201)
    frequencies = 2.6e9 - 200e6 * tunes - 50e6 * tunes ** 2
    ratio, gains = model.gain_ratio(tunes, frequencies)
    inside = (frequencies >= 2.4e9) & (frequencies <= 2.4835e9)
    slopes = 200e6 + 100e6 * tunes[inside]
    assert ratio == pytest.approx(slopes.max() / slopes.min(), rel=1e-3)
    assert model.gain_ratio(tunes, frequencies + 1e9) == (None, None)


def test_extracted_core_required(tmp_path):
    schematic = tmp_path / "cells.spice"
    schematic.write_text(".subckt core p n tune g0 g1 g2 g3 b0 b1 en nbias vdd vss\n"
                         "xpair0 p n tune g0 vss varactor_pair\n.ends core\n")
    with pytest.raises(model.ModelError, match="not the extracted core"):
        model.extracted_core(schematic)
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt core p n tune g0 g1 g2 g3 b0 b1 en nbias vdd vss\n"
                    + "".join(f"X{k} xpair{k}_ct xpair{k}_gp xpair{k}_ct xpair{k}_ct sg13_lv_pmos w=1u l=1u\n"
                              for k in range(4)) + ".ends core\n")
    model.extracted_core(flat)
    flat.write_text(".subckt core p n\nX0 a b c d sg13_lv_pmos\n.ends core\n")
    with pytest.raises(model.ModelError, match="extracted nets"):
        model.extracted_core(flat)
