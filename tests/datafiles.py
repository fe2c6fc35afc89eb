# ==============================================================================
# datafiles.py  Test inputs in ngspice's wrdata form, and printed figures
# ==============================================================================

import numpy as np


def write_data(path, t, columns):
    """Write a file as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + list(columns.values()))
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(output):
    """The 'name = number' lines of a command's output as a dict."""
    pairs = [line.split(" = ") for line in output.splitlines()]
    return {name: float(value) for name, value in pairs}
