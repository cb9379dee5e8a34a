"""Spectrum of a coherently sampled tone."""

import dataclasses

import numpy as np
from scipy import optimize

# A tone this far off a bin leaks about 60 dB below itself into the bins two away, so a record that
# passes can only read its SFDR low, never high.
COHERENCE_BINS = 1e-3


class SpectrumError(Exception):
    """The record can't give a spectrum: too short, not finite, not coherent, or no tone in it."""


@dataclasses.dataclass
class Spurs:
    sfdr_db: float
    signal_bin: int
    spur_bin: int
    signal: float
    spur: float


def _record(samples):
    try:
        samples = np.asarray(samples, float)
    except (TypeError, ValueError):
        raise SpectrumError("the samples are not numbers") from None
    if samples.ndim != 1 or samples.size < 8:
        raise SpectrumError(f"a spectrum needs 8 samples or more in one dimension, not {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the samples hold values that are not finite")
    return samples


def power_bins(samples):
    """One-sided power of each bin of a rectangular-window FFT, DC at bin 0."""
    samples = _record(samples)
    spectrum = np.fft.rfft(samples) / samples.size
    power = np.abs(spectrum) ** 2
    power[1:(samples.size + 1) // 2] *= 2
    return power


def tone_offset(samples, tone_bin, orders=5):
    """How far the tone near tone_bin lies off that bin, in bins, from a sine fit with its frequency free.

    The fit carries the tone's harmonics up to the given order, which would otherwise pull the fitted
    frequency off the bin in a strongly distorted record.
    """
    samples = _record(samples)
    count = samples.size
    index = np.arange(count)

    def residual(cycles):
        angle = 2 * np.pi * cycles * index / count
        columns = [np.ones(count)]
        for order in range(1, orders + 1):
            columns += [np.cos(order * angle), np.sin(order * angle)]
        basis = np.column_stack(columns)
        fitted, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return float(np.sum((samples - basis @ fitted) ** 2))

    # coarse grid first, since the residual has side minima within half a bin near Nyquist
    grid = tone_bin + np.linspace(-0.5, 0.5, 101)
    best = grid[int(np.argmin([residual(cycles) for cycles in grid]))]
    found = optimize.minimize_scalar(residual, bounds=(best - 0.01, best + 0.01), method="bounded",
                                     options={"xatol": 1e-7})
    return float(found.x - tone_bin)


def check_coherent(samples):
    """The largest tone must fall on a bin, or its leakage would read as spurs."""
    power = power_bins(samples)
    largest = int(np.argmax(power[1:]) + 1)
    if largest == power.size - 1 and len(samples) % 2 == 0:
        raise SpectrumError("the largest tone sits at Nyquist, where its phase decides its level")
    offset = tone_offset(samples, largest)
    if abs(offset) > COHERENCE_BINS:
        raise SpectrumError(f"the record is not coherent: its tone lies {offset:+.4f} bins off bin {largest}")
    return largest


def sfdr(samples, signal_bin=None):
    """Spurious-free dynamic range of a coherent record, carrier over the largest other bin, DC excluded.

    The tone must fall on one bin (coherent sampling), so no window is used. With no signal_bin given,
    the largest bin is taken as the carrier.
    """
    power = power_bins(samples)
    largest = check_coherent(samples)
    tone = largest if signal_bin is None else int(signal_bin)
    if not 0 < tone < power.size:
        raise SpectrumError(f"bin {tone} is outside the spectrum of {len(samples)} samples")
    others = power.copy()
    others[[0, tone]] = 0.0
    spur_bin = int(np.argmax(others))
    if power[tone] <= 0:
        raise SpectrumError(f"bin {tone} holds no tone")
    floor = max(others[spur_bin], power[tone] * 1e-30)
    return Spurs(float(10 * np.log10(power[tone] / floor)), tone, spur_bin, float(power[tone]), float(others[spur_bin]))


def harmonic_bin(tone_bin, order, count):
    """The bin into which the harmonic of the given order folds."""
    folded = (order * tone_bin) % count
    return min(folded, count - folded)


def harmonics(samples, tone_bin, orders=(2, 3)):
    """{order: level in dBc} of each harmonic, folded into the first Nyquist band."""
    power = power_bins(samples)
    check_coherent(samples)
    count = len(samples)
    if power[tone_bin] <= 0:
        raise SpectrumError(f"bin {tone_bin} holds no tone")
    levels = {}
    for order in orders:
        place = harmonic_bin(tone_bin, order, count)
        if place in (0, tone_bin):
            raise SpectrumError(f"harmonic {order} of bin {tone_bin} folds onto bin {place}, where it can't be told apart")
        levels[order] = float(10 * np.log10(max(power[place], power[tone_bin] * 1e-30) / power[tone_bin]))
    return levels


def coherent_bin(tone_hz, sample_hz, count):
    """The bin on which a coherent tone falls; the tone must be a whole number of cycles of the record."""
    cycles = tone_hz * count / sample_hz
    if abs(cycles - round(cycles)) > 1e-6:
        raise SpectrumError(f"{tone_hz:g} Hz is not coherent with {count} samples at {sample_hz:g} Hz ({cycles:.6f} cycles)")
    folded = int(round(cycles)) % count
    return min(folded, count - folded)
