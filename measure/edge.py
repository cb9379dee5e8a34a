"""Order of the sampling edge: each main switch opens before its p-well is grounded."""

import dataclasses

import numpy as np

from . import sampling


@dataclasses.dataclass
class Edge:
    side: str
    clock: float
    level: float
    lead: float
    offset: float


def sampling_edges(time, clock, vdd, side, gate, source, well, ground_gate, threshold=0.5, window=8e-9, step=10e-12):
    """Every falling clk edge at which the switch was on, with the gate's opening and the well ground's turn-on.

    The switch opens as its gate falls through source + threshold; the well is grounded as ground_gate
    rises through threshold. lead is the second less the first, so it is negative when the well is
    grounded first, and offset is the well's distance from the source at the opening. level is the input at
    the clk edge, because the opening kicks the input pin by tens of mV. Both crossings must lie between
    time points no more than step apart.
    """
    time = np.asarray(time, float)
    overdrive = np.asarray(gate) - np.asarray(source)
    openings = sampling.crossings(time, overdrive, threshold, rising=False)
    groundings = sampling.crossings(time, ground_gate, threshold, rising=True)
    found = []
    for edge in sampling.crossings(time, clock, vdd / 2, rising=False):
        if sampling.at(time, overdrive, [edge])[0] <= threshold:
            continue
        opening = openings[(openings > edge) & (openings <= edge + window)]
        grounding = groundings[(groundings > edge) & (groundings <= edge + window)]
        if not opening.size or not grounding.size:
            what = "the gate does not fall through the input + " if not opening.size else "the well ground's gate does not rise through "
            raise sampling.SamplingError(f"side {side}: {what}{threshold:g} V within {window * 1e9:g} ns of the sampling edge at {edge * 1e9:.3f} ns")
        for moment in (opening[0], grounding[0]):
            index = np.searchsorted(time, moment)
            if time[index] - time[index - 1] > step:
                raise sampling.SamplingError(f"side {side}: the record steps {(time[index] - time[index - 1]) * 1e12:.1f} ps at "
                                             f"{moment * 1e9:.3f} ns, coarser than the {step * 1e12:g} ps that the edge needs")
        level = float(sampling.at(time, source, [edge])[0])
        distance = float(sampling.at(time, np.asarray(well) - np.asarray(source), opening[:1])[0])
        found.append(Edge(side, float(edge), level, float(grounding[0] - opening[0]), abs(distance)))
    return found


def check_levels(edges, sides, levels, count, tolerance=0.02):
    """Fails unless each side has at least count edges at each input level."""
    for side in sides:
        for level in levels:
            near = [edge for edge in edges if edge.side == side and abs(edge.level - level) <= tolerance]
            if len(near) < count:
                raise sampling.SamplingError(f"side {side} has {len(near)} sampling edges with its input at {level:g} V, and {count} are needed")
