import numpy as np
import pytest

from measure import loop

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


def probed_runs(frequency, sign=1.0):
    """Both runs of a double injection on a two-pole loop, solved from its node equations.

    The returned node has a 1 kOhm output conductance and the driven node a capacitance that sets the second
    pole with it, so the break is loaded on both sides and neither run alone gives the loop gain.
    """
    s = 1j * frequency
    output, gm = 1e-3, sign * GAIN * 1e-3 / (1 + s / POLE1)
    load = s * output / POLE2
    runs = []
    for series, shunt in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns: returned voltage, driven voltage, current on through the series source into the driven side
        matrix = np.zeros((frequency.size, 3, 3), complex)
        matrix[:, 0] = np.stack([np.full(frequency.size, output), gm, np.ones(frequency.size)], axis=1)
        matrix[:, 1] = np.stack([np.zeros(frequency.size), load, -np.ones(frequency.size)], axis=1)
        matrix[:, 2] = np.stack([-np.ones(frequency.size), np.ones(frequency.size), np.zeros(frequency.size)], axis=1)
        right = np.stack([np.full(frequency.size, shunt), np.zeros(frequency.size), np.full(frequency.size, series)], axis=1)
        runs.append(np.linalg.solve(matrix, right[..., None])[..., 0])
    return runs


def test_double_injection_recovers_a_loaded_loop():
    frequency = sweep()
    voltage, current = probed_runs(frequency)
    gain = loop.double_injection(voltage[:, 1], voltage[:, 0], current[:, 2], np.ones(frequency.size))
    found = loop.margin(frequency, gain)
    margin, unity = expected_margin()
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.2)
    assert found.unity_hz == pytest.approx(unity, rel=0.01)
    assert found.loop_gain_db == pytest.approx(60.0, abs=0.01)


def test_voltage_run_alone_misreads_the_loaded_loop():
    frequency = sweep()
    voltage, _ = probed_runs(frequency)
    alone = loop.margin(frequency, loop.loop_gain(voltage[:, 1], voltage[:, 0]))
    assert abs(alone.phase_margin_deg - expected_margin()[0]) > 5


def test_double_injection_reads_positive_feedback_as_no_margin():
    frequency = sweep()
    voltage, current = probed_runs(frequency, sign=-1.0)
    gain = loop.double_injection(voltage[:, 1], voltage[:, 0], current[:, 2], np.ones(frequency.size))
    assert loop.margin(frequency, gain).phase_margin_deg <= 0


def test_double_injection_rejects_unequal_runs():
    with pytest.raises(loop.LoopError, match="match in length"):
        loop.double_injection(np.ones(5), np.ones(5), np.ones(4), np.ones(5))
