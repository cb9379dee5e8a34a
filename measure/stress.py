"""Terminal voltages of every transistor in a transient, from the netlist and the waveforms."""

import dataclasses
import pathlib
import re

import numpy as np

MOS = re.compile(r"sky130_fd_pr__(n|p)fet_\w+$")
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_\w+$")
GROUND = {"0", "gnd"}
PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2), ("vgb", 1, 3))


class NetlistError(Exception):
    """The netlist can't be read or names a node that the waveforms lack."""


class StateError(Exception):
    """A node that the deck sets at the operating point did not start there."""


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def polarity(self):
        match = MOS.match(self.model)
        return match[1] if match else ""


@dataclasses.dataclass
class Worst:
    device: str
    pair: str
    volts: float
    time: float


def logical_lines(path, seen=()):
    """The netlist's lines in lower case, with continuations joined, comments dropped and relative includes read."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").split("\n"):
        text = re.split(r"\s\$\s|;", raw)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: a continuation line with nothing to continue")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line.lower())
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if include:
            target = pathlib.Path(include[1])
            if not target.is_absolute():
                target = path.parent / target
                if target.resolve() not in seen:
                    yield from logical_lines(target, (*seen, path.resolve()))
            continue
        yield line


def devices(path):
    """Every kit transistor and well diode below the top level, flattened, with ngspice's hierarchical names."""
    subcircuits, top, stack, control = {}, [], [], False
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            stack.append(words[1])
            subcircuits[words[1]] = (ports, [])
        elif words[0] == ".ends":
            if not stack:
                raise NetlistError(f"{path}: .ends without .subckt")
            stack.pop()
        elif words[0].startswith("x"):
            (subcircuits[stack[-1]][1] if stack else top).append(words)
    if stack:
        raise NetlistError(f"{path}: .subckt {stack[-1]} has no .ends")
    found = []
    _expand(top, {}, "", subcircuits, found, ())
    return found


def _expand(instances, mapping, prefix, subcircuits, found, path):
    for words in instances:
        plain = [word for word in words if "=" not in word and word != "params:"]
        name, nodes, model = plain[0], plain[1:-1], plain[-1]
        nodes = tuple(mapping.get(node, node if node in GROUND else prefix + node) for node in nodes)
        if MOS.match(model) or DIODE.match(model):
            expected = 4 if MOS.match(model) else 2
            if len(nodes) != expected:
                raise NetlistError(f"{prefix}{name}: {model} takes {expected} nodes, not {len(nodes)}")
            found.append(Device(prefix + name, model, nodes))
        elif model in subcircuits:
            if model in path:
                raise NetlistError(f"{model} instantiates itself")
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix}{name}: {model} has {len(ports)} ports, and the instance gives {len(nodes)}")
            _expand(body, dict(zip(ports, nodes)), f"{prefix}{name}.", subcircuits, found, (*path, model))


def _voltage(plot, node, cache):
    if node in GROUND:
        return 0.0
    if node not in cache:
        if node not in plot:
            raise NetlistError(f"the waveforms lack the node {node}, so the terminals of a device on it can't be checked")
        cache[node] = plot[node]
    return cache[node]


def terminal_extremes(plot, found):
    """For each transistor and terminal pair, the largest magnitude over the record and when it occurred."""
    if not any(device.polarity for device in found):
        raise NetlistError("the netlist holds no kit transistor")
    time, cache, extremes = plot.scale, {}, []
    for device in found:
        if not device.polarity:
            continue
        volts = [_voltage(plot, node, cache) for node in device.nodes]
        for pair, first, second in PAIRS:
            difference = np.abs(np.broadcast_to(np.asarray(volts[first]) - np.asarray(volts[second]), time.shape))
            index = int(np.argmax(difference))
            extremes.append(Worst(device.name, pair, float(difference[index]), float(time[index])))
    return extremes


def worst(extremes):
    """The largest terminal voltage of all; the first found wins a tie."""
    if not extremes:
        raise NetlistError("no terminal voltage to judge")
    return max(extremes, key=lambda item: item.volts)


def starts_low(plot, nodes, vdd):
    """Each node that the deck sets low at the operating point must be in the record and start below vdd / 10."""
    for node in nodes:
        if node not in plot:
            raise NetlistError(f"the waveforms lack the node {node}, which the deck sets low at the operating point")
        first = float(np.asarray(plot[node])[0])
        if first > vdd / 10:
            raise StateError(f"{node} starts at {first:.3f} V, where the deck sets it low")


def margin_mv(extremes, vdd):
    """The supply plus 100 mV less the largest terminal voltage, in mV."""
    return (vdd + 0.1 - worst(extremes).volts) * 1000


def forward_bias(plot, found, substrate=GROUND):
    """The largest forward bias of any junction of a switched p-well, in V, and where.

    A switched p-well is the body of an NMOS that is not the substrate. Its junctions are the n+ source and drain
    of each device in it, and any diode whose anode is such a well (its junction to the deep n-well).
    """
    time, cache, best = plot.scale, {}, None
    for device in found:
        drain, gate, source, body = (device.nodes + (None, None))[:4]
        if device.polarity == "n" and body not in substrate:
            well, diffusions = body, (drain, source)
        elif DIODE.match(device.model) and device.nodes[0] not in substrate:
            well, diffusions = device.nodes[0], (device.nodes[1],)
        else:
            continue
        for diffusion in diffusions:
            bias = np.broadcast_to(np.asarray(_voltage(plot, well, cache)) - np.asarray(_voltage(plot, diffusion, cache)), time.shape)
            index = int(np.argmax(bias))
            if best is None or bias[index] > best.volts:
                best = Worst(device.name, f"{well} over {diffusion}", float(bias[index]), float(time[index]))
    if best is None:
        raise NetlistError("the netlist has no transistor in a switched p-well")
    return best
