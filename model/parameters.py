"""Model parameters of each side, fitted from the block runs."""

import dataclasses

import numpy as np
from numpy.polynomial import Polynomial
from scipy import interpolate

COMMON_MODE = 0.45
RON_DEGREE = 2
PEDESTAL_DEGREE = 3
# the buffer curve is kept a little beyond the held range of the widest tone in the sweeps
BUFFER_SPAN = 0.3


class FitError(Exception):
    """Too few points, or a fit that leaves residuals far above the run's resolution."""


@dataclasses.dataclass
class Side:
    ron: Polynomial            # on-resistance against the input level, ohm
    pedestal: Polynomial       # held step at the sampling edge against the input level, V
    hold_farads: float         # hold node in the hold phase
    feedthrough: float         # hold-node step over input step in the hold phase
    buffer: object             # output against hold node, V: a polynomial or a spline through the sweep
    residuals: dict            # largest fit residual of each curve


@dataclasses.dataclass
class Parameters:
    sides: dict                # 'p' and 'n'
    source_ohms: float
    output_farads: float
    temp: float

    def ron_variation_pct(self, swing=0.2):
        """Largest spread of the fitted Ron over the common mode plus and minus the swing, over its smallest value."""
        levels = np.linspace(COMMON_MODE - swing, COMMON_MODE + swing, 81)
        return max(float(np.ptp(side.ron(levels)) / side.ron(levels).min() * 100) for side in self.sides.values())

    def table(self):
        """(name, value, unit) of every fitted size, for the bench's log."""
        rows = []
        for name, side in self.sides.items():
            levels = np.linspace(COMMON_MODE - 0.2, COMMON_MODE + 0.2, 81)
            ron = side.ron(levels)
            rows += [(f"ron_{name}_ohm", float(side.ron(COMMON_MODE)), "ohm"),
                     (f"ron_{name}_slope_ohm_per_v", float(side.ron.deriv()(COMMON_MODE)), "ohm/V"),
                     (f"ron_{name}_curvature_ohm_per_v2", float(side.ron.deriv(2)(COMMON_MODE) / 2), "ohm/V2"),
                     (f"ron_{name}_variation_pct", float(np.ptp(ron) / ron.min() * 100), "%"),
                     (f"pedestal_{name}_mv", float(side.pedestal(COMMON_MODE) * 1e3), "mV"),
                     (f"pedestal_{name}_slope_mv_per_v", float(side.pedestal.deriv()(COMMON_MODE) * 1e3), "mV/V"),
                     (f"pedestal_{name}_curvature_mv_per_v2", float(side.pedestal.deriv(2)(COMMON_MODE) / 2 * 1e3), "mV/V2"),
                     (f"hold_{name}_pf", side.hold_farads * 1e12, "pF"),
                     (f"feedthrough_{name}_pct", side.feedthrough * 100, "%"),
                     (f"buffer_{name}_gain", slope(side.buffer, COMMON_MODE), ""),
                     (f"buffer_{name}_hd3_dbc", buffer_hd3_dbc(side.buffer, 0.2), "dBc")]
        rows.append(("output_pf", self.output_farads * 1e12, "pF"))
        return rows


def fit(levels, values, degree, what, tolerance, least=1):
    """Least-squares polynomial in the input level, of the given degree or less.

    The highest term is dropped while it is smaller than twice its standard error from the scatter of the
    points, so that a run's scatter is never read as curvature. The fit fails where the curve leaves
    residuals above tolerance.
    """
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if levels.size < degree + 3 or not np.all(np.isfinite(values)) or np.ptp(levels) < 0.1:
        raise FitError(f"{what}: {levels.size} points over {np.ptp(levels):.3g} V do not carry a degree-{degree} fit")
    scaled = (levels - COMMON_MODE) / (np.ptp(levels) / 2)
    while True:
        basis = np.vander(scaled, degree + 1, increasing=True)
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        scatter = np.sum((values - basis @ coefficients) ** 2) / (levels.size - degree - 1)
        error = np.sqrt(scatter * np.linalg.inv(basis.T @ basis)[degree, degree])
        if degree <= least or abs(coefficients[degree]) >= 2 * error:
            break
        degree -= 1
    curve = Polynomial(coefficients)(Polynomial([-COMMON_MODE, 1]) / (np.ptp(levels) / 2))
    residual = float(np.max(np.abs(curve(levels) - values)))
    if residual > tolerance:
        raise FitError(f"{what}: the degree-{degree} fit leaves {residual:.3g}, above {tolerance:.3g}")
    return curve, residual


def buffer_hd3_dbc(curve, amplitude):
    """HD3 of a differential pair of static curves for a side's peak amplitude, from the Chebyshev terms."""
    angle = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    output = curve(COMMON_MODE + amplitude * np.sin(angle)) - curve(COMMON_MODE - amplitude * np.sin(angle))
    spectrum = np.abs(np.fft.rfft(output))
    return float(20 * np.log10(max(spectrum[3], spectrum[1] * 1e-15) / spectrum[1]))


def slope(curve, level):
    """Derivative of a polynomial or of a spline at the given level."""
    derivative = curve.derivative() if hasattr(curve, "derivative") else curve.deriv()
    return float(derivative(level))


def buffer_curve(holds, outputs, span=BUFFER_SPAN):
    """The buffer's static curve as a cubic spline through the DC sweep, which follows a knee that no
    low-order polynomial would. The follower must rise with its input everywhere in the span."""
    holds, outputs = np.asarray(holds, float), np.asarray(outputs, float)
    chosen = np.abs(holds - COMMON_MODE) <= span + 1e-9
    order = np.argsort(holds[chosen])
    holds, outputs = holds[chosen][order], outputs[chosen][order]
    if holds.size < 20 or holds[0] > COMMON_MODE - span + 0.01 or holds[-1] < COMMON_MODE + span - 0.01:
        raise FitError(f"buffer curve: the sweep does not cover {COMMON_MODE} V plus and minus {span} V")
    if not np.all(np.isfinite(outputs)) or np.any(np.diff(holds) <= 0) or np.any(np.diff(outputs) <= 0):
        raise FitError("buffer curve: the output does not rise with the hold node across the sweep")
    return interpolate.CubicSpline(holds, outputs, extrapolate=False)


def side(sampler, holds, outputs):
    """One side's parameters from its sampler readings and its buffer sweep."""
    ron, ron_residual = fit(sampler.levels, sampler.ron, RON_DEGREE, "Ron", 2.0)
    pedestal, pedestal_residual = fit(sampler.levels, sampler.pedestal, PEDESTAL_DEGREE, "pedestal", 0.5e-3)
    return Side(ron, pedestal, float(np.mean(sampler.hold_farads)), float(np.mean(sampler.feedthrough)),
                buffer_curve(holds, outputs), {"ron_ohm": ron_residual, "pedestal_v": pedestal_residual})
