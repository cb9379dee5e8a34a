"""Held output of the track-and-hold for a coherent input tone, side by side.

In track each hold node charges through the source resistance and the switch, so
C_H dv/dt = (v_source - v) / (R_source + Ron(v)). The switch opens at the falling clock edge, and the
held value takes the pedestal q(v)/C_H of the sampled level. Through the hold phase the hold node follows
the input by the feedthrough ratio, and the output at the end of hold is the buffer's static curve of the
hold node.
"""

import dataclasses

import numpy as np
from scipy import integrate

from measure import spectrum

from .parameters import COMMON_MODE, slope

SAMPLE_HZ = 40e6
FIRST_FALL = 17.55e-9
TRACK_SECONDS = 12.5e-9
HOLD_SECONDS = 12.5e-9
BOLTZMANN = 1.380649e-23


@dataclasses.dataclass(frozen=True)
class Mechanisms:
    """Which effects keep their fitted curve; an effect that is off keeps only its value at the common mode."""
    ron: bool = True
    pedestal: bool = True
    feedthrough: bool = True
    buffer: bool = True


ALL = Mechanisms()
ALONE = {"ron": Mechanisms(True, False, False, False), "pedestal": Mechanisms(False, True, False, False),
         "feedthrough": Mechanisms(False, False, True, False), "buffer": Mechanisms(False, False, False, True)}


def _linear(curve):
    gain = slope(curve, COMMON_MODE)
    return np.polynomial.Polynomial([float(curve(COMMON_MODE)) - gain * COMMON_MODE, gain])


def tracked(side, source, instants, source_ohms, mechanisms):
    """Hold-node level at each sampling instant, from the track-phase charging through the switch."""
    if mechanisms.ron:
        ron = side.ron
    else:
        ron = np.polynomial.Polynomial([side.ron(COMMON_MODE)])
    farads = side.hold_farads
    start = -TRACK_SECONDS

    ron_slope = ron.deriv()

    def slope(offset, level):
        drive = source(instants + offset)
        return (drive - level) / ((source_ohms + ron(level)) * farads)

    # each sample is independent, so the Jacobian is diagonal; an implicit method copes with a tiny Ron
    def jacobian(offset, level):
        resistance = source_ohms + ron(level)
        drive = source(instants + offset)
        return np.diag((-resistance - (drive - level) * ron_slope(level)) / (resistance ** 2 * farads))

    solution = integrate.solve_ivp(slope, (start, 0.0), source(instants + start), method="Radau", jac=jacobian,
                                   rtol=1e-10, atol=1e-13)
    if not solution.success:
        raise RuntimeError(f"the track-phase integration failed: {solution.message}")
    return solution.y[:, -1]


def held(side, source, instants, source_ohms, mechanisms=ALL):
    """Output of one side at the end of each hold phase."""
    sampled = tracked(side, source, instants, source_ohms, mechanisms)
    pedestal = side.pedestal if mechanisms.pedestal else np.polynomial.Polynomial([side.pedestal(COMMON_MODE)])
    hold = sampled + pedestal(sampled)
    if mechanisms.feedthrough:
        hold = hold + side.feedthrough * (source(instants + HOLD_SECONDS) - source(instants))
    buffer = side.buffer if mechanisms.buffer else _linear(side.buffer)
    output = buffer(hold)
    if not np.all(np.isfinite(output)):
        raise RuntimeError("a held value lies outside the buffer sweep")
    return output


def tone_record(parameters, tone_hz, amplitude, count=64, mechanisms=ALL, phase_deg=30.0):
    """Differential held output for a tone of the given peak amplitude a side, count samples."""
    instants = FIRST_FALL + np.arange(count) / SAMPLE_HZ
    angle = np.deg2rad(phase_deg)
    sources = {"p": lambda time: COMMON_MODE + amplitude * np.sin(2 * np.pi * tone_hz * time + angle),
               "n": lambda time: COMMON_MODE - amplitude * np.sin(2 * np.pi * tone_hz * time + angle)}
    outputs = {name: held(side, sources[name], instants, parameters.source_ohms, mechanisms)
               for name, side in parameters.sides.items()}
    return outputs["p"] - outputs["n"]


def sfdr(parameters, tone_hz, amplitude, count=64, mechanisms=ALL):
    record = tone_record(parameters, tone_hz, amplitude, count, mechanisms)
    return spectrum.sfdr(record, spectrum.coherent_bin(tone_hz, SAMPLE_HZ, count))


def noise_uv(parameters):
    """Differential kT/C noise at the output: each hold node's, through the buffer's gain, and each output
    node's. It leaves out the devices' excess noise factors, so it sits below the .noise estimate."""
    kelvin = parameters.temp + 273.15
    power = 0.0
    for side in parameters.sides.values():
        gain = slope(side.buffer, COMMON_MODE)
        power += BOLTZMANN * kelvin * (gain ** 2 / side.hold_farads + 1 / parameters.output_farads)
    return float(np.sqrt(power) * 1e6)
