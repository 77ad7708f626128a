import math
from typing import NamedTuple

import numpy as np

import measure


class CodeFit(NamedTuple):
    coefficients: tuple
    worst_error_pct: float

    def __call__(self, code):
        return float(np.polynomial.polynomial.polyval(code, self.coefficients))


class Cubic(NamedTuple):
    offset: float
    gm: float
    g3: float


def _finite(*arrays):
    return measure.checked_arrays(*(np.asarray(array, dtype=float) for array in arrays))


def fit_code(codes, values, degree=2):
    """Least-squares polynomial of a slice figure against the DAC code. The worst error is
    that of the fit against the value at any given code, in % of that value."""
    codes, values = _finite(codes, values)
    if len(codes) < degree + 2:
        raise ValueError(f"{len(codes)} codes, at least {degree + 2} needed for a degree {degree} fit")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must be increasing")
    if np.any(values == 0):
        raise ValueError("a value of zero has no relative error")
    coefficients = np.polynomial.polynomial.polyfit(codes, values, degree)
    fitted = np.polynomial.polynomial.polyval(codes, coefficients)
    worst = float(np.max(np.abs(fitted / values - 1)) * 100)
    return CodeFit(tuple(float(c) for c in coefficients), worst)


def fit_cubic(vin, current, span):
    """Fits current = offset + gm v + a2 v^2 - g3 v^3 to a DC sweep of the differential input,
    over |v| <= span. The even term takes up an offset's bend and is not returned."""
    vin, current = _finite(vin, current)
    if span <= 0:
        raise ValueError("span must be positive")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("the sweep must be increasing")
    inside = np.abs(vin) <= span * (1 + 1e-9)
    v = vin[inside]
    if len(v) < 7:
        raise ValueError(f"{len(v)} points within {span} V, at least 7 needed")
    if v.min() > -0.9 * span or v.max() < 0.9 * span:
        raise ValueError(f"the sweep does not reach both ends of +-{span} V")
    basis = np.column_stack([np.ones_like(v), v, v**2, v**3])
    (offset, gm, _, a3), *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    return Cubic(float(offset), float(gm), float(-a3))


def pole_tau(phase_deg, frequency):
    """Time constant of the one pole that lags by -phase_deg at frequency. A lead has no
    such pole."""
    if not math.isfinite(phase_deg) or phase_deg > 0 or phase_deg <= -90:
        raise ValueError(f"a phase of {phase_deg} deg is no lag of one pole")
    return math.tan(math.radians(-phase_deg)) / (2 * math.pi * frequency)


def node_admittance(column1, column2):
    """Per-side admittance matrix of node 1 and node 2 from two AC runs, each driving 0.5 A
    into the p side and out of the n side of one node. column1 and column2 hold the complex
    differential voltages (node 1, node 2) of the run that drives node 1 and of the one that
    drives node 2. A half circuit sees half the differential voltage for the 0.5 A, so the
    impedance matrix is the differential voltages themselves."""
    impedance = np.array([column1, column2], dtype=complex).T
    if impedance.shape != (2, 2) or not np.all(np.isfinite(impedance)):
        raise ValueError("two columns of two finite voltages are needed")
    if abs(np.linalg.det(impedance)) == 0:
        raise ValueError("the node voltages are singular")
    return np.linalg.inv(impedance)
