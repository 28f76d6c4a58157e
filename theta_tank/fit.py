import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import chebyshev
from scipy.optimize import least_squares

from theta_tank.centertap import CVError, fit_charge

# The Verilog-A charge takes 26 Chebyshev terms, so the capacitance takes degree 24 at most.
MAX_DEGREE = 24
MIN_DEGREE = 6
# A capacitance error of 3% of the largest varactor capacitance moves the tank by
# under 0.1% in frequency through the coupling capacitor, a tenth of the agreement row.
RESIDUAL_SHARE = 0.03
GM_MIN_POINTS = 21


class FitError(ValueError):
    """A table that the model cannot be fitted to."""


@dataclass
class ChargeSeries:
    """Varactor charge as a Chebyshev series in u = (v - center) / scale."""
    center: float
    scale: float
    coefficients: np.ndarray
    degree: int
    residual_rms: float
    residual_max: float

    def _u(self, v):
        return (np.asarray(v, dtype=float) - self.center) / self.scale

    def charge(self, v):
        return chebyshev.chebval(np.clip(self._u(v), -1.0, 1.0), self.coefficients)

    def capacitance(self, v):
        slope = chebyshev.chebder(self.coefficients) / self.scale
        return chebyshev.chebval(np.clip(self._u(v), -1.0, 1.0), slope)

    def end_capacitances(self):
        return float(self.capacitance(self.center - self.scale)), float(self.capacitance(self.center + self.scale))


def charge_series(v, c, residual_share=RESIDUAL_SHARE, max_degree=MAX_DEGREE):
    """Lowest even degree whose monotonic-constrained fit stays within residual_share of the largest C.

    The capacitance fit holds the slope sign of every monotonic piece of the data, so the
    charge is its integral in the same basis, zero at the center of the span.
    """
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v.size < MIN_DEGREE + 2:
        raise FitError(f"{v.size} C-V points, at least {MIN_DEGREE + 2} needed")
    limit = residual_share * c.max()
    for degree in range(MIN_DEGREE, max_degree + 1, 2):
        try:
            fit = fit_charge(v, c, degree=degree)
        except CVError as error:
            raise FitError(str(error)) from None
        if fit.residual_max <= limit or degree + 2 > max_degree:
            break
    if fit.residual_max > limit:
        raise FitError(f"C-V residual {fit.residual_max * 1e15:.2f} fF at degree {degree} "
                       f"exceeds {limit * 1e15:.2f} fF")

    # power series in u to Chebyshev, then the integral
    capacitance = chebyshev.poly2cheb(fit.coefficients)
    charge = chebyshev.chebint(capacitance, lbnd=0.0) * fit.scale
    charge -= chebyshev.chebval(0.0, charge) * np.eye(charge.size)[0]
    return ChargeSeries(center=fit.center, scale=fit.scale, coefficients=charge, degree=degree,
                        residual_rms=fit.residual_rms, residual_max=fit.residual_max)


def read_table(path, columns, min_points):
    """Named columns of an ngspice wrdata table, the first of them strictly increasing."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except FileNotFoundError:
        raise FitError(f"{path}: table not found") from None
    except (IsADirectoryError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: not a readable table ({error})") from None
    if not lines:
        raise FitError(f"{path}: empty table")
    header = lines[0][1]
    missing = [name for name in columns if name not in header]
    if missing:
        raise FitError(f"{path}: column {', '.join(missing)} missing (header has {' '.join(header)})")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise FitError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(text) for text in fields])
        except ValueError:
            raise FitError(f"{path} line {number}: not a number in {' '.join(fields)!r}") from None
    if len(rows) < min_points:
        raise FitError(f"{path}: {len(rows)} points, at least {min_points} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: table holds a value that is not finite")
    result = [table[:, header.index(name)] for name in columns]
    if np.any(np.diff(result[0]) <= 0):
        raise FitError(f"{path}: {columns[0]} does not increase")
    return result


@dataclass
class Steering:
    """Cross-coupled pair as i = itail / 2 * tanh(v / vsteer), half the difference of the drain currents."""
    itail: float
    vsteer: float
    residual_max: float

    def current(self, v):
        return 0.5 * self.itail * np.tanh(np.asarray(v) / self.vsteer)


def fit_steering(v, current):
    """Least-squares tanh through the pair's differential current against differential voltage."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.size < GM_MIN_POINTS:
        raise FitError(f"{v.size} gm points, at least {GM_MIN_POINTS} needed")
    if not (v.min() < 0 < v.max()):
        raise FitError("the gm sweep must span both signs of the differential voltage")
    peak = np.abs(current).max()
    if peak <= 0:
        raise FitError("the pair carries no differential current")

    # start from the plateau and the slope at zero
    slope = np.polyfit(v[np.abs(v) <= 0.1 * np.abs(v).max()], current[np.abs(v) <= 0.1 * np.abs(v).max()], 1)[0]
    if slope <= 0:
        raise FitError("the pair's differential current does not rise with the differential voltage")
    start = [2 * peak, peak / slope]
    result = least_squares(lambda x: (0.5 * x[0] * np.tanh(v / x[1]) - current) / peak, start,
                           bounds=([0, 1e-3], [np.inf, 10.0]))
    if not result.success:
        raise FitError(f"tanh fit did not converge ({result.message})")
    itail, vsteer = result.x
    residual = np.abs(0.5 * itail * np.tanh(v / vsteer) - current).max()
    return Steering(itail=float(itail), vsteer=float(vsteer), residual_max=float(residual))
