"""Spectrum of a coherently sampled tone."""

import dataclasses

import numpy as np


class SpectrumError(Exception):
    """The record can't give a spectrum: too short, not finite, or no tone in it."""


@dataclasses.dataclass
class Spurs:
    sfdr_db: float
    signal_bin: int
    spur_bin: int
    signal: float
    spur: float


def power_bins(samples):
    """One-sided power of each bin of a rectangular-window FFT, DC at bin 0."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 8:
        raise SpectrumError(f"a spectrum needs 8 samples or more in one dimension, not {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the samples hold values that are not finite")
    spectrum = np.fft.rfft(samples) / samples.size
    power = np.abs(spectrum) ** 2
    power[1:(samples.size + 1) // 2] *= 2
    return power


def sfdr(samples, signal_bin=None):
    """Spurious-free dynamic range of a coherent record, carrier over the largest other bin, DC excluded.

    The tone must fall on one bin (coherent sampling), so no window is used. With no signal_bin given,
    the largest bin is taken as the carrier.
    """
    power = power_bins(samples)
    tone = int(np.argmax(power[1:]) + 1) if signal_bin is None else int(signal_bin)
    if not 0 < tone < power.size:
        raise SpectrumError(f"bin {tone} is outside the spectrum of {len(samples)} samples")
    others = power.copy()
    others[[0, tone]] = 0.0
    spur_bin = int(np.argmax(others))
    if power[tone] <= 0:
        raise SpectrumError(f"bin {tone} holds no tone")
    floor = max(others[spur_bin], power[tone] * 1e-30)
    return Spurs(float(10 * np.log10(power[tone] / floor)), tone, spur_bin, float(power[tone]), float(others[spur_bin]))


def coherent_bin(tone_hz, sample_hz, count):
    """The bin on which a coherent tone falls; the tone must be a whole number of cycles of the record."""
    cycles = tone_hz * count / sample_hz
    if abs(cycles - round(cycles)) > 1e-6:
        raise SpectrumError(f"{tone_hz:g} Hz is not coherent with {count} samples at {sample_hz:g} Hz ({cycles:.6f} cycles)")
    folded = int(round(cycles)) % count
    return min(folded, count - folded)
