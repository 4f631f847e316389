import os
from pathlib import Path

import numpy as np


class Waveforms(dict):
    """Vectors of one wrdata file by name, the scale included.

    A name that is not found is retried in lower case and as v(name), and
    tank_p then finds the column that ngspice wrote as v(tank_p).
    """

    def __init__(self, columns, scale, path):
        super().__init__(columns)
        self.scale = scale
        self.path = str(path)

    def __missing__(self, name):
        for alias in (name.lower(), f"v({name.lower()})"):
            if dict.__contains__(self, alias):
                return dict.__getitem__(self, alias)
        names = ", ".join(self.keys())
        raise KeyError(f"{self.path}: no column {name!r} (has {names})")

    def has(self, name):
        try:
            self[name]
        except KeyError:
            return False
        return True


def run_path(path):
    """Relative paths name files in the run folder when SIGNOFF_DIR is set."""
    path = Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def read_waveforms(path, required=(), min_rows=2):
    path = Path(path)
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line of names (set wr_vecnames)")

    # group columns, a repeated neighbour being the imaginary part
    scale = header[0]
    groups = []
    position = 1
    while position < len(header):
        name = header[position]
        if name == scale:
            raise ValueError(f"{path}: scale written more than once (set wr_singlescale)")
        if any(name == known for known, _ in groups):
            raise ValueError(f"{path}: column {name!r} written twice")
        width = 2 if position + 1 < len(header) and header[position + 1] == name else 1
        groups.append((name, width))
        position += width

    # parse rows
    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} rows of data, needs at least {min_rows}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row:
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path}: line {number}: {field!r} is not a number") from None
        raise
    if not np.all(np.isfinite(table)):
        number = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0]) + 2
        raise ValueError(f"{path}: line {number} holds NaN or infinity")

    # equal neighbours are allowed, because wrdata prints nine digits and
    # ngspice can step below that near a breakpoint
    axis = table[:, 0]
    if np.any(np.diff(axis) < 0) or axis[-1] <= axis[0]:
        raise ValueError(f"{path}: {scale} is not increasing")

    columns = {scale: axis}
    position = 1
    for name, width in groups:
        if width == 2:
            columns[name] = table[:, position] + 1j * table[:, position + 1]
        else:
            columns[name] = table[:, position]
        position += width
    data = Waveforms(columns, scale, path)
    missing = [name for name in required if not data.has(name)]
    if missing:
        raise KeyError(f"{path}: no column {', '.join(missing)} (has {', '.join(columns)})")
    return data


def voltage(data, node):
    """Node voltage by name, with 0 as ground."""
    if node == "0":
        return np.zeros_like(data[data.scale], dtype=float)
    return np.asarray(data[node])


def signal_of(data, plus=None, minus=None, signal=None):
    """One vector, or the difference of two node voltages."""
    if signal is not None:
        return np.asarray(data[signal])
    return voltage(data, plus) - voltage(data, minus)


def write_table(stream, columns):
    """Write columns in the layout that read_waveforms takes."""
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    stream.write(" ".join(f"{name:<16}" for name in names).rstrip() + "\n")
    for row in values:
        stream.write(" ".join(f"{value: .9e}" for value in row) + "\n")
