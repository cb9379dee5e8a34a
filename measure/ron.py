"""Switch on-resistance from a test current at the end of track."""

import numpy as np


class RonError(Exception):
    """The samples can't give a resistance: one current only, or a level with no pair."""


def resistances(levels, currents, drops, resolution=1e-3):
    """{input level: Ron} from samples at the end of track.

    Each sample has the input level, the test current into the hold node and the drop from the hold node to
    the input pin. At each level Ron is the least-squares slope of drop against current, which cancels any
    offset that does not depend on the current (charge still settling, leakage).
    """
    levels, currents, drops = (np.asarray(values, float) for values in (levels, currents, drops))
    if not (levels.shape == currents.shape == drops.shape) or levels.size == 0:
        raise RonError("levels, currents and drops must be samples of the same length, one or more")
    found = {}
    for level in np.unique(np.round(levels / resolution) * resolution):
        chosen = np.abs(levels - level) <= resolution / 2
        spread = np.ptp(currents[chosen])
        if spread <= 0.1 * np.max(np.abs(currents[chosen])):
            raise RonError(f"at {level:.3f} V the test current takes one value only, so no slope can be found")
        slope = np.polyfit(currents[chosen], drops[chosen], 1)[0]
        if not slope > 0:
            raise RonError(f"at {level:.3f} V the drop falls as the current rises ({slope:.4g} ohm)")
        found[round(float(level), 6)] = float(slope)
    return found


def variation_pct(values):
    """Spread of the resistances over the smallest of them, in percent."""
    values = np.asarray(list(values), float)
    if values.size < 2:
        raise RonError("a spread needs two resistances or more")
    if not np.all(np.isfinite(values)) or values.min() <= 0:
        raise RonError("a resistance is not a positive finite number")
    return float((values.max() - values.min()) / values.min() * 100)
