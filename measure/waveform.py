"""ngspice raw files, binary or ASCII, read through spicelib into numpy arrays."""

import logging
import pathlib

import numpy as np
from spicelib import RawRead

logging.getLogger("spicelib").setLevel(logging.ERROR)


class WaveformError(Exception):
    """The file is missing, empty, cut short or not a raw file that ngspice wrote."""


class Plot:
    """One analysis of a raw file: its name, flags and one array for each variable."""

    def __init__(self, name, complex_values, variables, data):
        self.name = name
        self.complex = complex_values
        self.variables = variables
        self.data = data

    def __contains__(self, name):
        return self._key(name) is not None

    def _key(self, name):
        name = name.lower()
        for key in (name, f"v({name})"):
            if key in self.data:
                return key
        return None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise WaveformError(f"the {self.name} has no variable {name}; it has {', '.join(self.variables[:12])}")
        return self.data[key]

    @property
    def scale(self):
        return self.data[self.variables[0]]


def read(path):
    """Every plot in the file, in the order written."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    size = path.stat().st_size
    if size == 0 or (size < 4096 and not path.read_bytes().strip()):
        raise WaveformError(f"{path}: the waveform file is empty")

    # spicelib raises many kinds of error on a bad file, and some of them are plain ValueError or IndexError
    try:
        raw = RawRead(path, "*", dialect="ngspice", verbose=False)
        plots = [_plot(path, entry) for entry in raw.plots]
    except WaveformError:
        raise
    except Exception as error:
        raise WaveformError(f"{path}: garbled or cut short, not a raw file that ngspice wrote in full ({error})") from None
    if not plots:
        raise WaveformError(f"{path}: garbled or cut short, no plot with data in the file")
    return plots


def read_plots(path, kind):
    """Every plot whose name starts with kind (for example 'Transient', 'AC', 'Noise'), in the order written."""
    found = [plot for plot in read(path) if plot.name.lower().startswith(kind.lower())]
    if not found:
        raise WaveformError(f"{path}: no {kind} analysis in the file")
    return found


def read_plot(path, kind):
    """The last plot whose name starts with kind."""
    return read_plots(path, kind)[-1]


def _plot(path, entry):
    name = entry.get_plot_name()
    complex_values = "complex" in [flag.lower() for flag in entry.flags]
    variables = [variable.lower() for variable in entry.get_trace_names()]
    if not name or not variables:
        raise WaveformError(f"{path}: a plot lacks its name or its variables")
    if len(set(variables)) != len(variables):
        raise WaveformError(f"{path}: the {name} names a variable twice")
    data = {}
    for variable, original in zip(variables, entry.get_trace_names()):
        values = np.asarray(entry.get_wave(original))
        if values.size != entry.nPoints:
            raise WaveformError(f"{path}: the {name}'s {variable} holds {values.size} of {entry.nPoints} points")
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{path}: the {name} holds values that are not finite")
        # no copy where the reader's array is already of the type, which matters for the stress deck's record
        data[variable] = np.asarray(values, dtype=complex if complex_values else float)

    # the scale of a complex plot is written with a zero imaginary part
    scale = data[variables[0]]
    if np.iscomplexobj(scale):
        if np.any(scale.imag != 0):
            raise WaveformError(f"{path}: the {name}'s {variables[0]} is not real")
        data[variables[0]] = scale = scale.real
    if not complex_values and scale.size > 1 and np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path}: the {name}'s {variables[0]} runs backwards")
    return Plot(name, complex_values, variables, data)
