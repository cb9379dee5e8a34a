"""Least-squares fits of held samples against the input."""

import dataclasses

import numpy as np


class FitError(Exception):
    """Too few or degenerate points for the fit."""


@dataclasses.dataclass
class Line:
    gain: float
    offset: float
    delay: float
    residuals: np.ndarray

    @property
    def error(self):
        """Largest distance of a sample from the fitted line."""
        return float(np.max(np.abs(self.residuals)))


def line(held, inputs, slopes=None):
    """Fit held = gain * (input + delay * slope) + offset.

    inputs are the input at the nominal sampling moments and slopes its time derivative there. With slopes
    the fit also finds a constant sampling delay, to first order, so that the few tens of ps between the
    clock edge and the switch opening do not show up as error. Without them the delay is zero.
    """
    held, inputs = np.asarray(held, float), np.asarray(inputs, float)
    columns = [inputs, np.ones_like(inputs)]
    if slopes is not None:
        columns.insert(1, np.asarray(slopes, float))
    if held.shape != inputs.shape or held.ndim != 1 or held.size < len(columns) + 2:
        raise FitError(f"a line fit needs matching held and input samples, {len(columns) + 2} or more")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(inputs))):
        raise FitError("the samples hold values that are not finite")
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("the input does not vary enough for a line fit")
    solution, *_ = np.linalg.lstsq(matrix, held, rcond=None)
    gain = float(solution[0])
    delay = float(solution[1] / gain) if slopes is not None and gain else 0.0
    return Line(gain, float(solution[-1]), delay, held - matrix @ solution)
