"""Reading ngspice output"""
import pathlib

import numpy as np


class WaveformError(ValueError):
    """A waveform file that can't be trusted."""


def _parse_header(tokens):
    """Column names of a header line, or None for a data line."""
    for token in tokens:
        try:
            float(token)
        except ValueError:
            return [token.lower() for token in tokens]
    return None


def read_wrdata(path, names, min_rows=2, single_scale=False):
    """Vectors written by ngspice's wrdata, as numpy arrays keyed "time" and by name.

    ngspice writes a time column ahead of every vector unless wr_singlescale
    is set, and a header line of names only when wr_vecnames is set.
    """
    path = pathlib.Path(path)
    names = list(names)
    if not names:
        raise WaveformError("no vector names given")
    text = path.read_text()
    lines = text.splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")

    # Check the header against the names asked for
    expected = ["time"] + [name.lower() for name in names]
    if not single_scale:
        expected = [item for name in names for item in ("time", name.lower())]
    header = _parse_header(lines[0].split())
    if header is not None:
        if header != expected:
            raise WaveformError(f"{path} has columns {header}, expected {expected}")
        lines = lines[1:]

    # Parse every row
    columns = len(expected)
    rows = []
    for number, line in enumerate(lines, start=2 if header is not None else 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise WaveformError(f"{path} line {number}: {len(tokens)} columns, expected {columns}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number: {line.strip()!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, columns)
    if len(data) < min_rows:
        raise WaveformError(f"{path} has {len(data)} rows, at least {min_rows} needed")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")

    # Split time from values
    time = data[:, 0]
    if single_scale:
        values = data[:, 1:]
    else:
        if np.any(data[:, 0::2] != time[:, None]):
            raise WaveformError(f"{path}: the time columns disagree")
        values = data[:, 1::2]

    # Refuse time that goes back but keep repeated instants, which ngspice prints
    # when a step is shorter than its eight significant digits can show
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise WaveformError(f"{path}: time goes back after row {step + 1}")
    if time[-1] <= time[0]:
        raise WaveformError(f"{path}: time does not advance")

    vectors = {"time": time}
    for index, name in enumerate(names):
        vectors[name] = values[:, index].copy()
    return vectors
