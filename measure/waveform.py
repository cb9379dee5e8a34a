"""ngspice raw files, binary or ASCII, read into numpy arrays."""

import pathlib

import numpy as np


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
    blob = path.read_bytes()
    if not blob.strip():
        raise WaveformError(f"{path}: the waveform file is empty")
    plots, offset = [], 0
    while offset < len(blob):
        if not blob[offset:].strip():
            break
        plot, offset = _plot(path, blob, offset)
        plots.append(plot)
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


def _plot(path, blob, offset):
    fields, variables, listing = {}, [], False
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise WaveformError(f"{path}: the header ends before its data")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.startswith(("Binary:", "Values:")):
            break
        if listing and line[:1].isspace():
            words = line.split()
            if len(words) < 3 or words[0] != str(len(variables)):
                raise WaveformError(f"{path}: garbled variable line {line!r}")
            variables.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise WaveformError(f"{path}: garbled header line {line!r}")
        key = key.strip().lower()
        listing = key == "variables"
        fields[key] = value.strip()
    name, flags = fields.get("plotname", ""), fields.get("flags", "").lower()
    count, points = (_integer(path, fields[key]) if key in fields else None for key in ("no. variables", "no. points"))
    if count is None or points is None or not name:
        raise WaveformError(f"{path}: the header lacks its plot name, variable count or point count")
    if len(variables) != count or count < 1:
        raise WaveformError(f"{path}: the header names {len(variables)} variables and promises {count}")
    if points < 1:
        raise WaveformError(f"{path}: the {name} has no points")
    complex_values = "complex" in flags
    if line.startswith("Binary:"):
        width = 16 if complex_values else 8
        size = points * count * width
        if offset + size > len(blob):
            raise WaveformError(f"{path}: the {name} is cut short ({len(blob) - offset} of {size} bytes)")
        raw = np.frombuffer(blob, dtype="<f8", count=points * count * (width // 8), offset=offset)
        offset += size
        if complex_values:
            table = (raw[0::2] + 1j * raw[1::2]).reshape(points, count)
        else:
            table = raw.reshape(points, count)
    else:
        table, offset = _ascii_values(path, blob, offset, points, count, complex_values)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: the {name} holds values that are not finite")
    data = {variable: table[:, column] for column, variable in enumerate(variables)}
    if not complex_values and points > 1 and np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: the {name}'s {variables[0]} runs backwards")
    if complex_values:
        data[variables[0]] = data[variables[0]].real
    return Plot(name, complex_values, variables, data), offset


def _ascii_values(path, blob, offset, points, count, complex_values):
    lines = blob[offset:].decode("latin-1").split("\n")
    words, used = [], 0
    for used, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            if len(words) >= points * (count + 1):
                break
            continue
        if text.startswith("Title:"):
            used -= 1
            break
        words.extend(text.split())
    needed = points * (count + 1)
    if len(words) < needed:
        raise WaveformError(f"{path}: the ASCII values are cut short ({len(words)} of {needed} fields)")
    table = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise WaveformError(f"{path}: point {point} is numbered {row[0]!r}")
        for column, field in enumerate(row[1:]):
            try:
                if complex_values:
                    real, _, imaginary = field.partition(",")
                    table[point, column] = complex(float(real), float(imaginary or 0.0))
                else:
                    table[point, column] = float(field)
            except ValueError:
                raise WaveformError(f"{path}: garbled value {field!r} at point {point}") from None
    consumed = len("\n".join(lines[:used]).encode("latin-1")) + (1 if used < len(lines) else 0)
    return table, offset + consumed


def _integer(path, text):
    try:
        return int(text.strip())
    except ValueError:
        raise WaveformError(f"{path}: {text.strip()!r} is not a count") from None
