import argparse
import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np
from numpy.polynomial import chebyshev
from scipy.optimize import minimize_scalar, nnls

VOLTAGE_COLUMN = "vgct"
CAPACITANCE_COLUMN = "cvar"
PAIR_COLUMN = "cpair"
SUPPLY_COLUMN = "vdd"
MIN_POINTS = 16

# tank
TANK_INDUCTANCE = 2.0e-9
CENTER_FREQUENCY = 2.44e9
AMPLITUDE_FULL = 0.46
AMPLITUDE_REDUCED = 0.28
MID_TUNE = 0.6
TUNE_RANGE = (0.1, 1.1)

# settling limits at the slow corner
TAP_TIME_LIMIT = 6e-9
GATE_TIME_LIMIT = 15e-9
TUNE_SOURCE = 1e3
PAIRS = 4

# The time constants take rppd at wcs and 85 C for every table, because a
# C-V table does not say its resistor corner.
RPPD_WCS = 286.0 / 260.0 * (1 + 170e-6 * 58)

# varactor_pair and gate_divider as drawn, capacitors at typical
COUPLING = 31.5e-6 ** 2 * 1.5e-3 + 4 * 31.5e-6 * 40e-12
TAP_CANDIDATES = tuple(side ** 2 * 1.5e-3 + 4 * side * 40e-12
                       for side in (5e-6, 6e-6, 7e-6, 8e-6, 10e-6, 12e-6, 16e-6, 20e-6))
DESIGN = dict(coupling=COUPLING, tap=TAP_CANDIDATES[2], gate_load=5e-15, tap_load=80e-15,
              tank_load=12e-15)
R_TAP = 800.0
R_GATE = 4.7e3
RATIOS = (0.0, 0.045, 0.179, 0.269)

# fit
FIT_DEGREE = 24
GRID_FACTOR = 8
# A slope reversal of the data smaller than this share of its span is noise.
TURN_TOLERANCE = 2e-3


class CVError(ValueError):
    """A C-V table that cannot be used."""


class SolveError(RuntimeError):
    """The periodic center-tap solution did not converge."""


# C-V table

def read_cv(path, voltage=VOLTAGE_COLUMN, capacitance=CAPACITANCE_COLUMN, min_points=MIN_POINTS):
    """Voltage, capacitance and the named extra columns of a wrdata table.

    Returns (voltage, capacitance, columns) where columns maps every header
    name to its values.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except FileNotFoundError:
        raise CVError(f"{path}: C-V table not found") from None
    except (IsADirectoryError, UnicodeDecodeError) as error:
        raise CVError(f"{path}: not a readable C-V table ({error})") from None

    # header
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise CVError(f"{path}: empty C-V table")
    header = lines[0][1]
    for name in (voltage, capacitance):
        if name not in header:
            raise CVError(f"{path}: column {name} missing (header has {' '.join(header)})")
    if len(set(header)) != len(header):
        raise CVError(f"{path}: repeated column name in header {' '.join(header)}")

    # numbers
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise CVError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(text) for text in fields])
        except ValueError:
            bad = next(text for text in fields if not _is_number(text))
            raise CVError(f"{path} line {number}: '{bad}' is not a number") from None
    table = np.array(rows, dtype=float).reshape(-1, len(header))
    if not np.all(np.isfinite(table)):
        raise CVError(f"{path}: table holds a value that is not finite")
    if table.shape[0] < min_points:
        raise CVError(f"{path}: {table.shape[0]} points, at least {min_points} needed")

    columns = {name: table[:, k] for k, name in enumerate(header)}
    v = columns[voltage]
    c = columns[capacitance]
    step = np.diff(v)
    if np.any(step <= 0):
        k = int(np.argmax(step <= 0))
        raise CVError(f"{path}: {voltage} does not increase at line {lines[k + 2][0]} "
                      f"({v[k]:g} then {v[k + 1]:g})")
    if np.any(c <= 0):
        raise CVError(f"{path}: {capacitance} is not positive everywhere")
    return v, c, columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# constrained charge fit

@dataclass
class ChargeFit:
    """Polynomial varactor charge Q(V) with C = dQ/dV.

    The capacitance is sum(coefficients[k] * u**k) with u = (V - center) / scale,
    and the charge is its integral, zero at V = center.
    """
    center: float
    scale: float
    coefficients: np.ndarray
    residual_rms: float = 0.0
    residual_max: float = 0.0
    span: tuple = (-math.inf, math.inf)

    def _u(self, v):
        return (np.asarray(v, dtype=float) - self.center) / self.scale

    def capacitance(self, v):
        return np.polynomial.polynomial.polyval(self._u(v), self.coefficients)

    def charge(self, v):
        integral = np.polynomial.polynomial.polyint(self.coefficients)
        return self.scale * np.polynomial.polynomial.polyval(self._u(v), integral)

    def derivative(self, v, order=1):
        series = np.polynomial.polynomial.polyder(self.coefficients, order)
        return np.polynomial.polynomial.polyval(self._u(v), series) / self.scale ** order

    def taylor(self, v):
        """Capacitance Taylor coefficients C0, C1, C2 at v (C = C0 + C1 x + C2 x^2)."""
        return float(self.capacitance(v)), float(self.derivative(v)), 0.5 * float(self.derivative(v, 2))

    def charge_coefficients(self):
        """Power-series coefficients of Q in u, in coulomb."""
        return self.scale * np.polynomial.polynomial.polyint(self.coefficients)


def monotonic_segments(v, c, tolerance=TURN_TOLERANCE):
    """Turning points of the data and the slope sign of each piece between them.

    Returns (edges, signs): edges are voltages from v[0] to v[-1] with every
    turning point between, and signs[k] is +1, -1 or 0 (flat) for the piece
    from edges[k] to edges[k + 1]. A reversal smaller than tolerance times
    the span of c is ignored.
    """
    threshold = tolerance * (c.max() - c.min())
    turns = []
    direction = 0
    high = low = extreme = 0
    for k in range(1, c.size):
        if direction == 0:
            high = k if c[k] > c[high] else high
            low = k if c[k] < c[low] else low
            if c[high] - c[low] > threshold:
                direction = 1 if high > low else -1
                extreme = high if direction > 0 else low
        elif direction * (c[k] - c[extreme]) >= 0:
            extreme = k
        elif direction * (c[extreme] - c[k]) > threshold:
            turns.append(extreme)
            direction = -direction
            extreme = k
    signs = [direction * (-1) ** (len(turns) - k) for k in range(len(turns) + 1)]
    edges = [v[0]] + [v[k] for k in turns] + [v[-1]]
    return np.array(edges), np.array(signs, dtype=int)


def fit_charge(v, c, degree=FIT_DEGREE, grid_factor=GRID_FACTOR, tolerance=TURN_TOLERANCE):
    """Least-squares polynomial capacitance, monotonic wherever the data is.

    The capacitance is fitted as a Chebyshev series and then held to the slope
    sign of each monotonic piece of the data on a grid grid_factor times
    denser than the data. One data step either side of a turning point is
    left free, because the data does not place the extremum more closely.
    """
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v.size < degree + 2:
        raise CVError(f"{v.size} points cannot fit degree {degree}")
    center = 0.5 * (v[0] + v[-1])
    scale = 0.5 * (v[-1] - v[0])
    unit = np.abs(c).max()
    u = (v - center) / scale
    basis = chebyshev.chebvander(u, degree)
    target = c / unit

    # slope constraints on the dense grid
    edges, signs = monotonic_segments(v, c, tolerance)
    margin = (v[-1] - v[0]) / (v.size - 1)
    grid = np.linspace(v[0], v[-1], grid_factor * (v.size - 1) + 1)
    sign = np.zeros(grid.size)
    for left, right, piece in zip(edges[:-1], edges[1:], signs):
        inside = (grid >= left + (margin if left > v[0] else 0.0)) & \
                 (grid <= right - (margin if right < v[-1] else 0.0))
        sign[inside] = piece
    held = sign != 0
    grid_u = (grid[held] - center) / scale
    slope = np.stack([chebyshev.chebval(grid_u, chebyshev.chebder(np.eye(degree + 1)[k]))
                      for k in range(degree + 1)], axis=1) * sign[held][:, None]

    # least squares under slope constraints, as a least-distance program
    # solved by nonnegative least squares (Lawson and Hanson, chapter 23)
    q, r = np.linalg.qr(basis)
    projected = q.T @ target
    solution = np.linalg.solve(r, projected)
    if held.any() and (slope @ solution).min() < 0:
        inverse = np.linalg.inv(r)
        e = slope @ inverse
        f = -e @ projected
        system = np.vstack([e.T, f[None, :]])
        goal = np.zeros(degree + 2)
        goal[-1] = 1.0
        weights = nnls(system, goal, maxiter=50 * system.shape[1])[0]
        residual = system @ weights - goal
        if abs(residual[-1]) < 1e-12:
            raise CVError("slope constraints of the fit cannot be met")
        z = -residual[:-1] / residual[-1]
        solution = inverse @ (z + projected)
    coefficients = chebyshev.cheb2poly(solution) * unit
    residual = basis @ solution * unit - c
    return ChargeFit(center=center, scale=scale, coefficients=coefficients,
                     residual_rms=float(np.sqrt(np.mean(residual ** 2))),
                     residual_max=float(np.abs(residual).max()), span=(float(v[0]), float(v[-1])))


# pair network

@dataclass
class Pair:
    """One varactor pair as the tank sees it, all capacitances in farad.

    coupling is Cc from p (n) to the gate node, math.inf for a gate driven
    directly. gate_load, tap_load and tank_load are the fixed capacitances
    from gp (gn), ct and p (n) to ground, and tap is Cct.
    """
    coupling: float
    tap: float
    gate_load: float = 0.0
    tap_load: float = 0.0
    tank_load: float = 0.0


def scaled_pair(pair, scale):
    """The pair with every capacitor scaled, as a capacitor corner does."""
    return Pair(coupling=pair.coupling * scale, tap=pair.tap * scale, gate_load=pair.gate_load * scale,
                tap_load=pair.tap_load * scale, tank_load=pair.tank_load * scale)


def small_signal_pair(pair, cvar):
    """Differential capacitance of the pair at small amplitude, ct held by symmetry."""
    gate = np.asarray(cvar) + pair.gate_load
    if math.isinf(pair.coupling):
        return 0.5 * gate + 0.5 * pair.tank_load
    return 0.5 * pair.coupling * gate / (pair.coupling + gate) + 0.5 * pair.tank_load


def capacitor_scale(pair, cvar, cpair):
    """Scale of the pair's capacitors that best reproduces the bench's pair column.

    cap_cmim and the wire loads move together at a capacitor corner, and the
    C-V table does not say which corner it was made at. Returns the scale and
    the largest relative error of the scaled model over the table.
    """
    cpair = np.asarray(cpair)

    def error(scale):
        return small_signal_pair(scaled_pair(pair, scale), cvar) / cpair - 1

    result = minimize_scalar(lambda scale: np.sum(error(scale) ** 2), bounds=(0.5, 2.0),
                             method="bounded", options={"xatol": 1e-7})
    return float(result.x), float(np.abs(error(result.x)).max())


# small-signal compression

def second_harmonic_transfer(c0, tap_capacitance):
    """H(2w) of the center tap, Cct against both varactors (2 C0)."""
    return 2 * c0 / (2 * c0 + tap_capacitance)


def compression(c0, c1, c2, transfer, amplitude):
    """Relative change of the pair's fundamental capacitance at small amplitude.

    dC/C = (A^2 / 16) (C2 / C0 - H(2w) C1^2 / (2 C0^2)) for a differential
    peak A across an antiseries pair whose varactors have the capacitance
    Taylor coefficients C0, C1, C2 and whose center tap is held at DC. This is
    the third-order compression term of "On the Compression and Blocking
    Distortion of Semiconductor-Based Varactors", Section IV, which vanishes
    for every exponential C-V (its equation 8) when H(2w) = 1.
    """
    return amplitude ** 2 / 16 * (c2 / c0 - transfer * c1 ** 2 / (2 * c0 ** 2))


# large-signal pair

@dataclass
class PairState:
    capacitance: float
    gate_charge: float
    tap_charge: float
    varactor_low: float
    varactor_high: float
    gate_wave: np.ndarray = field(repr=False, default=None)
    tap_wave: np.ndarray = field(repr=False, default=None)


def pair_state(fit, pair, v_gate, v_tune, amplitude, samples=64, tolerance=1e-10, iterations=60):
    """Periodic steady state of one pair driven by p - n = A cos(wt).

    Between harmonics every element at gp, gn and ct is a capacitor, because
    the gate and center-tap resistors only hold the DC levels. The charge on
    each node is then constant over the cycle, and the DC levels fix the three
    constants: the mean of gp and gn is v_gate and the mean of ct is v_tune.
    This is the termination of "On the Compression and Blocking Distortion of
    Semiconductor-Based Varactors" (Section V, Table III) with a low baseband
    impedance and Cct at the second harmonic, solved without expansion.
    The capacitance returned is the cosine part of the charge into p over A,
    the pair's large-signal differential capacitance with its wire loads.
    gate_charge and tap_charge are the charges that the gate and tune
    resistors deliver per gate node and to ct as the swing grows from zero.
    """
    phase = 2 * np.pi * np.arange(samples) / samples
    drive = 0.5 * amplitude * np.cos(phase)
    direct = math.isinf(pair.coupling)
    gp, gn, ct, constants = _solve(fit, pair, v_gate, v_tune, drive, direct, tolerance, iterations)
    if amplitude > 0:
        if direct:
            charge = fit.charge(gp - ct) + pair.tank_load * drive
        else:
            charge = pair.coupling * (drive - gp) + pair.tank_load * drive
        capacitance = 2 * np.mean(charge * np.cos(phase)) / amplitude
        rest = _solve(fit, pair, v_gate, v_tune, 0 * drive, direct, tolerance, iterations)[3]
    else:
        capacitance = small_signal_pair(pair, fit.capacitance(v_gate - v_tune))
        rest = constants
    swing = np.concatenate([gp - ct, gn - ct])
    return PairState(capacitance=float(capacitance),
                     gate_charge=float(constants[0] - rest[0]),
                     tap_charge=float(constants[2] - rest[2]),
                     varactor_low=float(swing.min()), varactor_high=float(swing.max()),
                     gate_wave=gp, tap_wave=ct)


def _solve(fit, pair, v_gate, v_tune, drive, direct, tolerance, iterations):
    """Node waves gp, gn, ct and the node charge constants (Kg, Kn, Kct).

    Node equations, one set per sample:
      Cc (gp - p) + Cg gp + q(gp - ct) = Kg
      Cc (gn - n) + Cg gn + q(gn - ct) = Kn
      Ct ct - q(gp - ct) - q(gn - ct) = Kct
    with p = drive, n = -drive, and the means of gp, gn and ct held. A gate
    driven directly replaces the first two by gp = v_gate + p, gn = v_gate + n.
    Newton steps eliminate the samples' 3x3 blocks and solve for the constants.
    """
    samples = drive.size
    tap_total = pair.tap + pair.tap_load
    gp = v_gate + drive
    gn = v_gate - drive
    ct = np.full(samples, float(v_tune))
    if not direct:
        share = pair.coupling / (pair.coupling + pair.gate_load + fit.capacitance(v_gate - v_tune))
        gp = v_gate + share * drive
        gn = v_gate - share * drive
    constants = np.zeros(3)
    scale = max(pair.coupling if not direct else 0.0, tap_total, float(np.abs(fit.capacitance(gp - ct)).max()))
    outside = ""
    for _ in range(iterations):
        outside = _outside(fit, gp - ct, gn - ct)
        a = fit.capacitance(gp - ct)
        b = fit.capacitance(gn - ct)
        qa = fit.charge(gp - ct)
        qb = fit.charge(gn - ct)
        if direct:
            residual_tap = tap_total * ct - qa - qb - constants[2]
            step_ct, step_k = _solve_direct_step(a, b, tap_total, residual_tap, ct, v_tune)
            ct = ct + step_ct
            constants[2] += step_k
            size = np.abs(step_ct).max()
            error = np.abs(residual_tap).max() / scale
        else:
            gate_total = pair.coupling + pair.gate_load
            residual = np.stack([
                gate_total * gp - pair.coupling * drive + qa - constants[0],
                gate_total * gn + pair.coupling * drive + qb - constants[1],
                tap_total * ct - qa - qb - constants[2]], axis=1)
            jacobian = np.zeros((samples, 3, 3))
            jacobian[:, 0, 0] = gate_total + a
            jacobian[:, 0, 2] = -a
            jacobian[:, 1, 1] = gate_total + b
            jacobian[:, 1, 2] = -b
            jacobian[:, 2, 0] = -a
            jacobian[:, 2, 1] = -b
            jacobian[:, 2, 2] = tap_total + a + b
            inverse = np.linalg.inv(jacobian)
            # step = inverse (-residual + dK), with the means of the step
            # chosen to restore the held DC levels
            free = -np.einsum("sij,sj->si", inverse, residual)
            mean_error = np.array([gp.mean() - v_gate, gn.mean() - v_gate, ct.mean() - v_tune])
            step_k = np.linalg.solve(inverse.mean(axis=0), -mean_error - free.mean(axis=0))
            step = free + np.einsum("sij,j->si", inverse, step_k)
            gp, gn, ct = gp + step[:, 0], gn + step[:, 1], ct + step[:, 2]
            constants += step_k
            size = np.abs(step).max()
            error = np.abs(residual).max() / scale
        if size < tolerance and error < tolerance:
            outside = _outside(fit, gp - ct, gn - ct)
            if outside:
                raise SolveError(outside)
            return gp, gn, ct, constants
    raise SolveError(f"center-tap solution did not converge in {iterations} steps "
                     f"(last step {size:.2e} V) {outside}".strip())


def _outside(fit, *waves):
    low, high = fit.span
    least = min(wave.min() for wave in waves)
    most = max(wave.max() for wave in waves)
    if least < low - 1e-9 or most > high + 1e-9:
        return (f"varactor voltage {least:.3f} to {most:.3f} V leaves the fitted span "
                f"{low:.3f} to {high:.3f} V")
    return ""


def _solve_direct_step(a, b, tap_total, residual, ct, v_tune):
    diagonal = tap_total + a + b
    free = -residual / diagonal
    step_k = (-(ct.mean() - v_tune) - free.mean()) / np.mean(1 / diagonal)
    return free + step_k / diagonal, step_k


# four pairs in the tank

@dataclass
class Condition:
    """One C-V table: its fit, the supply it was made at and its capacitor scale."""
    name: str
    fit: ChargeFit
    vdd: float
    scale: float = 1.0

    def pair(self, base):
        return scaled_pair(base, self.scale)


def tap_voltages(ratios, vdd):
    return [ratio * vdd for ratio in ratios]


def tuning_curve(condition, base, ratios, tunes, amplitude, samples=48):
    """Large-signal capacitance of all pairs against tune, one pair per ratio."""
    pair = condition.pair(base)
    return np.array([sum(pair_state(condition.fit, pair, gate, tune, amplitude, samples).capacitance
                         for gate in tap_voltages(ratios, condition.vdd)) for tune in tunes])


def tuning_report(condition, base, ratios, amplitude, tunes=None):
    """Range, end values and slopes of the combined C-V over the tune window."""
    tunes = np.linspace(*TUNE_RANGE, 101) if tunes is None else np.asarray(tunes)
    curve = tuning_curve(condition, base, ratios, tunes, amplitude)
    slope = np.diff(curve) / np.diff(tunes)
    return {"low": curve[0], "high": curve[-1], "range": curve[-1] - curve[0],
            "slope_min": slope.min(), "slope_max": slope.max(), "falling": int(np.sum(slope < 0))}


def tank_capacitance(frequency=CENTER_FREQUENCY, inductance=TANK_INDUCTANCE):
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def frequency_shift(condition, base, ratios, tune=MID_TUNE, low=AMPLITUDE_REDUCED,
                    high=AMPLITUDE_FULL, frequency=CENTER_FREQUENCY):
    """Frequency step of the tank from amplitude low to high, all pairs at one tune.

    The tank holds 1 / (w^2 L) at frequency, so the step is that of the
    pairs' capacitance against the whole tank.
    """
    change = tuning_curve(condition, base, ratios, [tune], high)[0] - \
        tuning_curve(condition, base, ratios, [tune], low)[0]
    return frequency * (1 / math.sqrt(1 + change / tank_capacitance(frequency)) - 1)


def worst_case(values):
    """Index of the value of largest magnitude, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst case of an empty or non-finite set")
    return int(np.argmax(np.abs(values)))


def tap_charge(condition, base, ratios, tunes=None, amplitude=AMPLITUDE_FULL):
    """Largest charge that each divider tap delivers to its pair's two gate nodes."""
    tunes = np.linspace(*TUNE_RANGE, 21) if tunes is None else tunes
    pair = condition.pair(base)
    return [max(abs(2 * pair_state(condition.fit, pair, gate, tune, amplitude).gate_charge)
                for tune in tunes) for gate in tap_voltages(ratios, condition.vdd)]


# settling

def settling(condition, base, r_tap, r_gate, source=TUNE_SOURCE, pairs=PAIRS,
             resistor_scale=RPPD_WCS):
    """Center-tap 1/e time and the slowest time constant of one pair's bias network.

    Two nodes, ct and the gate nodes moving together, are coupled by both
    varactors at their largest capacitance. ct returns to tune through R_ct
    and the tune source, which carries the charge of every pair, so each pair
    sees pairs times the source. The gate nodes return through R_g. The
    center-tap figure is the time for ct to come within 1/e of a step at
    tune, the gate figure the slowest mode, which sets the gate nodes'
    recovery.
    """
    pair = condition.pair(base)
    varactor = 2 * _largest_varactor(condition.fit)
    tap = pair.tap + pair.tap_load
    gate = 2 * (pair.coupling + pair.gate_load)
    capacitance = np.array([[tap + varactor, -varactor], [-varactor, gate + varactor]])
    conductance = np.diag([1 / (resistor_scale * r_tap + pairs * source), 2 / (resistor_scale * r_gate)])
    rates, modes = np.linalg.eig(np.linalg.solve(capacitance, conductance))
    rates = rates.real
    weights = np.linalg.solve(modes.real, [1.0, 0.0])
    time = np.linspace(0, 10 / rates.min(), 20001)
    error = (modes.real[0] * weights) @ np.exp(-np.outer(rates, time))
    return float(time[np.argmax(error < math.exp(-1))]), float(1 / rates.min())


def _largest_varactor(fit):
    grid = np.linspace(*fit.span, 401)
    return float(fit.capacitance(grid).max())


def choose_tap(conditions, base, ratios, candidates, r_tap, r_gate, limit=TAP_TIME_LIMIT, **shift):
    """Cct with the smallest worst-case frequency step over the conditions.

    A candidate whose center-tap time constant, the largest over the
    conditions, exceeds limit is not taken. Returns the best Cct and a table
    of (Cct, time constant, index of the worst condition, shifts) rows.
    """
    table = []
    for tap in candidates:
        trial = replace(base, tap=tap)
        shifts = [frequency_shift(condition, trial, ratios, **shift) for condition in conditions]
        settle = max(settling(condition, trial, r_tap, r_gate)[0] for condition in conditions)
        table.append((tap, settle, worst_case(shifts), shifts))
    allowed = [row for row in table if row[1] <= limit]
    if not allowed:
        raise ValueError(f"no Cct candidate settles within {limit * 1e9:.1f} ns")
    best = min(allowed, key=lambda row: abs(row[3][row[2]]))
    return best[0], table


# command line

def load_condition(path, base, degree=FIT_DEGREE):
    """Condition from a cv bench table, with the fit and the pair model's error."""
    v, c, columns = read_cv(path)
    for name in (PAIR_COLUMN, SUPPLY_COLUMN):
        if name not in columns:
            raise CVError(f"{path}: column {name} missing (header has {' '.join(columns)})")
    supply = columns[SUPPLY_COLUMN]
    if np.ptp(supply) > 1e-6 or not 0.5 < supply[0] < 2.0:
        raise CVError(f"{path}: column {SUPPLY_COLUMN} is not one supply voltage")
    fit = fit_charge(v, c, degree=degree)
    scale, error = capacitor_scale(base, c, columns[PAIR_COLUMN])
    return Condition(_label(path), fit, float(supply[0]), scale), error, v[np.argmin(c)]


def _label(path):
    parts = str(path).replace("\\", "/").split("/")
    stem = parts[-1].rsplit(".", 1)[0]
    name = parts[-2] if stem == "cv" and len(parts) > 1 else stem
    return "".join(ch if ch.isalnum() else "_" for ch in name.lower()) or "table"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m theta_tank.centertap",
        description="Fit cv bench tables and choose the center-tap capacitor of the varactor pairs.")
    parser.add_argument("tables", nargs="+", metavar="FILE", help="cv.dat of the cv bench, one per corner")
    parser.add_argument("--ratios", default=",".join(f"{r:g}" for r in RATIOS),
                        help="gate tap voltages over vdd, one per pair")
    parser.add_argument("--r-tap", type=float, default=R_TAP, help="R_ct in ohm")
    parser.add_argument("--r-gate", type=float, default=R_GATE, help="R_g in ohm")
    parser.add_argument("--degree", type=int, default=FIT_DEGREE, help="degree of the capacitance polynomial")
    parser.add_argument("--tunes", type=int, default=51, help="tune points for the range and slope")
    args = parser.parse_args(argv)

    try:
        ratios = [float(text) for text in args.ratios.split(",")]
    except ValueError:
        parser.error(f"--ratios '{args.ratios}' is not a list of numbers")
    if len(ratios) != PAIRS:
        parser.error(f"--ratios needs {PAIRS} values")

    base = Pair(**DESIGN)
    conditions = []
    try:
        for path in args.tables:
            condition, error, v_min = load_condition(path, base, args.degree)
            if condition.name in (known.name for known in conditions):
                condition.name = f"{condition.name}_{len(conditions)}"
            conditions.append(condition)
            name = condition.name
            fit = condition.fit
            print(f"fit_{name}_center_v = {fit.center:.6g}")
            print(f"fit_{name}_scale_v = {fit.scale:.6g}")
            for k, value in enumerate(fit.charge_coefficients()):
                print(f"fit_{name}_q{k}_c = {value:.10g}")
            print(f"fit_{name}_rms_ff = {fit.residual_rms * 1e15:.4g}")
            print(f"fit_{name}_max_ff = {fit.residual_max * 1e15:.4g}")
            print(f"v_min_{name}_v = {v_min:.4g}")
            print(f"capacitor_scale_{name} = {condition.scale:.4g}")
            print(f"pair_model_error_{name}_pct = {error * 100:.3g}")

        best, table = choose_tap(conditions, base, ratios, TAP_CANDIDATES, args.r_tap, args.r_gate)
        chosen = replace(base, tap=best)
        row = next(row for row in table if row[0] == best)
        tunes = np.linspace(*TUNE_RANGE, args.tunes)
        worst = {"range": math.inf, "slope": math.inf, "low": 0.0, "tap": 0.0, "gate": 0.0, "charge": 0.0}
        for condition, shift in zip(conditions, row[3]):
            name = condition.name
            for label, amplitude in (("full", AMPLITUDE_FULL), ("reduced", AMPLITUDE_REDUCED)):
                report = tuning_report(condition, chosen, ratios, amplitude, tunes)
                print(f"range_{label}_{name}_pf = {report['range'] * 1e12:.4g}")
                print(f"low_{label}_{name}_pf = {report['low'] * 1e12:.4g}")
                print(f"slope_min_{label}_{name}_ff_per_v = {report['slope_min'] * 1e15:.4g}")
                print(f"slope_max_{label}_{name}_ff_per_v = {report['slope_max'] * 1e15:.4g}")
                worst["range"] = min(worst["range"], report["range"])
                worst["slope"] = min(worst["slope"], report["slope_min"])
                worst["low"] = max(worst["low"], report["low"])
            tap_time, gate_time = settling(condition, chosen, args.r_tap, args.r_gate)
            charge = max(tap_charge(condition, chosen, ratios))
            print(f"shift_{name}_mhz = {shift / 1e6:.4g}")
            print(f"tau_ct_{name}_ns = {tap_time * 1e9:.4g}")
            print(f"tau_g_{name}_ns = {gate_time * 1e9:.4g}")
            print(f"tap_charge_{name}_fc = {charge * 1e15:.4g}")
            worst["tap"] = max(worst["tap"], tap_time)
            worst["gate"] = max(worst["gate"], gate_time)
            worst["charge"] = max(worst["charge"], charge)
    except (CVError, SolveError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"cct_ff = {best * 1e15:.4g}")
    print(f"cc_ff = {base.coupling * 1e15:.4g}")
    print(f"r_ct_ohm = {args.r_tap:.4g}")
    print(f"r_g_ohm = {args.r_gate:.4g}")
    print(f"shift_worst_mhz = {abs(row[3][row[2]]) / 1e6:.4g}")
    print(f"range_worst_pf = {worst['range'] * 1e12:.4g}")
    print(f"low_worst_pf = {worst['low'] * 1e12:.4g}")
    print(f"slope_min_worst_ff_per_v = {worst['slope'] * 1e15:.4g}")
    print(f"tau_ct_worst_ns = {worst['tap'] * 1e9:.4g}")
    print(f"tau_g_worst_ns = {worst['gate'] * 1e9:.4g}")
    print(f"tap_charge_worst_fc = {worst['charge'] * 1e15:.4g}")
    if worst["gate"] > GATE_TIME_LIMIT:
        print(f"error: gate nodes settle in {worst['gate'] * 1e9:.3g} ns, limit "
              f"{GATE_TIME_LIMIT * 1e9:.3g} ns", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
