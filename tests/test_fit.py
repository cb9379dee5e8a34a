import numpy as np
import pytest

from measure import fit


def sine(count=64, cycles=3):
    angle = 2 * np.pi * cycles * np.arange(count) / count
    return 0.4 * np.sin(angle), 0.4 * np.cos(angle)


def test_exact_line():
    x, _ = sine()
    line = fit.line(0.9 * x + 0.01, x)
    assert line.gain == pytest.approx(0.9, abs=1e-12)
    assert line.offset == pytest.approx(0.01, abs=1e-12)
    assert line.error == pytest.approx(0.0, abs=1e-12)


def test_inverted_output_reads_negative_gain():
    x, _ = sine()
    assert fit.line(-0.9 * x, x).gain == pytest.approx(-0.9, abs=1e-12)


def test_error_is_the_largest_residual():
    x, slope = sine()
    bump = np.zeros_like(x)
    bump[[5, 40]] = [2e-3, -3e-3]
    columns = np.column_stack([x, slope, np.ones_like(x)])
    residual = bump - columns @ np.linalg.lstsq(columns, bump, rcond=None)[0]
    line = fit.line(0.9 * x + residual, x, slope)
    assert line.error == pytest.approx(np.max(np.abs(residual)), abs=1e-12)
    assert line.gain == pytest.approx(0.9, abs=1e-12)


def test_constant_delay_is_fitted_not_counted_as_error():
    count, cycles, delay = 64, 3, 30e-12
    frequency = cycles * 40e6 / count
    moments = np.arange(count) / 40e6
    inputs = 0.4 * np.sin(2 * np.pi * frequency * moments)
    slopes = 0.4 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * moments)
    held = 0.9 * 0.4 * np.sin(2 * np.pi * frequency * (moments + delay))
    assert fit.line(held, inputs).error > 50e-6
    line = fit.line(held, inputs, slopes)
    assert line.error < 1e-6
    assert line.delay == pytest.approx(delay, rel=1e-3)
    assert line.gain == pytest.approx(0.9, rel=1e-6)


def test_flat_input_fails():
    with pytest.raises(fit.FitError, match="does not vary"):
        fit.line(np.ones(10), np.ones(10))


def test_short_record_fails():
    with pytest.raises(fit.FitError):
        fit.line([1.0, 2.0], [1.0, 2.0])
