"""Writes ngspice raw files for the tests, in the layout that ngspice 45 uses."""

import numpy as np


def write(path, plotname, columns, binary=True):
    """columns: {name: array}, the first being the scale (time or frequency)."""
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name]) for name in names])
    complex_values = np.iscomplexobj(values)
    kinds = {"time": "time", "frequency": "frequency"}
    lines = ["Title: * test record", "Date: today", f"Plotname: {plotname}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'current' if name.startswith('i(') else 'voltage')}" for index, name in enumerate(names)]
    if binary:
        head = ("\n".join(lines) + "\nBinary:\n").encode()
        if complex_values:
            body = np.column_stack([values.real, values.imag]).reshape(len(values), 2, len(names)).transpose(0, 2, 1)
            data = np.ascontiguousarray(body, dtype="<f8").tobytes()
        else:
            data = np.ascontiguousarray(values, dtype="<f8").tobytes()
        path.write_bytes(head + data)
        return path
    text = lines + ["Values:"]
    for index, row in enumerate(values):
        fields = [f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}" for value in row]
        text.append(f" {index}\t{fields[0]}")
        text += [f"\t{field}" for field in fields[1:]]
        text.append("")
    path.write_text("\n".join(text) + "\n")
    return path
