import numpy as np
import pytest

from measure import ron


def samples(resistance_by_level, offset=2e-3):
    levels, currents, drops = [], [], []
    for level, resistance in resistance_by_level.items():
        for current in (100e-6, -100e-6, 100e-6):
            levels.append(level)
            currents.append(current)
            drops.append(current * resistance + offset)
    return levels, currents, drops


def test_resistance_cancels_a_fixed_offset():
    found = ron.resistances(*samples({0.25: 50.0, 0.45: 52.0, 0.65: 55.0}))
    assert found == {0.25: pytest.approx(50.0), 0.45: pytest.approx(52.0), 0.65: pytest.approx(55.0)}


@pytest.mark.parametrize("values", [[50.0, 55.0], [55.0, 50.0]])
def test_variation_over_the_smallest_in_either_order(values):
    assert ron.variation_pct(values) == pytest.approx(10.0)


def test_one_current_only_fails():
    with pytest.raises(ron.RonError, match="one value only"):
        ron.resistances([0.25, 0.25], [1e-4, 1e-4], [5e-3, 5e-3])


def test_falling_drop_fails():
    with pytest.raises(ron.RonError, match="falls"):
        ron.resistances([0.25, 0.25], [1e-4, -1e-4], [-5e-3, 5e-3])


@pytest.mark.parametrize("values", [[50.0], [50.0, np.nan], [0.0, 50.0]])
def test_unusable_resistances_fail(values):
    with pytest.raises(ron.RonError):
        ron.variation_pct(values)
