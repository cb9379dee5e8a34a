import numpy as np
import pytest

from model import loop

GAIN, POLE1, POLE2 = 1000.0, 1e4, 3e7


def two_poles(frequency):
    s = 1j * frequency
    return GAIN / ((1 + s / POLE1) * (1 + s / POLE2))


def expected_margin():
    low, high = POLE1, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_poles(middle)) > 1 else (low, middle)
    return 180 - np.degrees(np.arctan(low / POLE1) + np.arctan(low / POLE2)), low


def sweep():
    return np.logspace(1, 10, 2000)


def test_two_pole_margin_matches_the_formula():
    frequency = sweep()
    injected = np.full(frequency.size, 1.0 + 0j)
    found = loop.margin(frequency, loop.loop_gain(injected, -two_poles(frequency) * injected))
    margin, unity = expected_margin()
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.2)
    assert found.unity_hz == pytest.approx(unity, rel=0.01)
    assert found.loop_gain_db == pytest.approx(60.0, abs=0.01)


def test_positive_feedback_reads_no_margin():
    frequency = sweep()
    injected = np.full(frequency.size, 1.0 + 0j)
    found = loop.margin(frequency, loop.loop_gain(injected, two_poles(frequency) * injected))
    assert found.phase_margin_deg <= 0


def test_injection_scale_cancels():
    frequency = sweep()
    injected = np.full(frequency.size, 0.5 - 0.5j)
    found = loop.margin(frequency, loop.loop_gain(injected, -two_poles(frequency) * injected))
    assert found.phase_margin_deg == pytest.approx(expected_margin()[0], abs=0.2)


def test_gain_below_unity_fails():
    frequency = sweep()
    with pytest.raises(loop.LoopError, match="never crosses unity"):
        loop.margin(frequency, two_poles(frequency) / 1e4)


def test_falling_frequencies_fail():
    with pytest.raises(loop.LoopError):
        loop.margin([3.0, 2.0, 1.0], [10.0, 1.0, 0.1])
