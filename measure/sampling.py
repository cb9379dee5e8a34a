"""Clock edges and the values that a waveform holds at them."""

import numpy as np


class SamplingError(Exception):
    """The record does not hold the edges or the span that a measurement needs."""


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise SamplingError("a crossing needs a time and a value of the same length, two points or more")
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    left, right = value[index], value[index + 1]
    return time[index] + (level - left) * (time[index + 1] - time[index]) / (right - left)


def at(time, value, moments):
    """value at each moment, by linear interpolation; every moment must lie inside the record."""
    time, value, moments = np.asarray(time, float), np.asarray(value), np.asarray(moments, float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise SamplingError(f"a moment lies outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    if np.iscomplexobj(value):
        return np.interp(moments, time, value.real) + 1j * np.interp(moments, time, value.imag)
    return np.interp(moments, time, value)


def end_of_hold(time, clock, vdd, after=0.0):
    """The ends of hold: clk (high is track) crossing vdd/2 upwards, after a given time.

    The switch closes a clock-driver delay after this edge, so the output still holds the sample here.
    """
    return [moment for moment in crossings(time, clock, vdd / 2, rising=True) if moment > after]


def end_of_track(time, clock, vdd, after=0.0):
    """The ends of track: clk crossing vdd/2 downwards; the switch opens a driver delay later."""
    return [moment for moment in crossings(time, clock, vdd / 2, rising=False) if moment > after]


def last(moments, count, what):
    """The last count moments, or an error naming what was short."""
    if len(moments) < count:
        raise SamplingError(f"the record holds {len(moments)} {what}, and {count} are needed")
    return np.asarray(moments[-count:], float)
