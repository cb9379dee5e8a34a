"""Loop gain and phase margin from AC runs of a loop opened or probed at one point."""

import dataclasses

import numpy as np


class LoopError(Exception):
    """The sweep can't give a margin: too short, not finite, or never crossing unity gain."""


@dataclasses.dataclass
class Margin:
    phase_margin_deg: float
    loop_gain_db: float
    unity_hz: float


def loop_gain(injected, returned):
    """T = -returned / injected, so that negative feedback reads positive at low frequency."""
    injected, returned = _matched(injected, returned)
    return -returned / injected


def double_injection(driven, returned, forward, injected):
    """Loop gain by Middlebrook's double injection at one break, with the loop closed at DC.

    The voltage run drives a series source at the break: driven is the voltage on the side that feeds the
    loop onward, returned the voltage on the side the loop comes back to. The current run injects a current
    into the returned side with the series source at zero: forward is the part that flows on through the
    series source into the driven side, injected the whole. Both loads stay in place, so the result holds
    however the impedances at the break compare.
    """
    driven, returned, forward, injected = _matched(driven, returned, forward, injected)
    voltage_ratio = -returned / driven
    current_ratio = (injected - forward) / forward
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _matched(*signals):
    signals = [np.asarray(signal, complex) for signal in signals]
    if len({signal.shape for signal in signals}) != 1 or signals[0].size < 3:
        raise LoopError("the probe signals must match in length, with three points or more")
    if any(np.any(signal == 0) for signal in signals):
        raise LoopError("a probe signal is zero, so no ratio can be taken")
    return signals


def margin(frequency, gain):
    """Phase margin at the first unity-gain crossing, and the gain at the lowest frequency.

    The phase is unwrapped from its value at the lowest frequency, taken in (-270, 90] degrees. A loop that
    is positive feedback at low frequency therefore starts near -180 degrees and reads a margin near zero or
    below, never the 180 degrees that a plain unwrap from +180 would give.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the sweep needs three or more rising frequencies, one gain each")
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain holds values that are not finite")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = (phase[0] + 270) % 360 - 270
    if start <= -270:
        start += 360
    phase += start - phase[0]
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if magnitude[0] < 0 or not below.size:
        raise LoopError(f"the loop gain never crosses unity in the sweep (from {magnitude[0]:.1f} dB to {magnitude[-1]:.1f} dB)")
    index = below[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log10(frequency[index:index + 2])
    unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return Margin(float(180 + crossing_phase), float(magnitude[0]), float(unity))
