import math
from pathlib import Path

import numpy as np


def _plain_name(name):
    """Vector name as ngspice writes it, without a v(...) around a node."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wave(path, columns):
    """Read a wrdata file (wr_singlescale, wr_vecnames) and return time and the named columns.

    Raises ValueError on any file that cannot be trusted, so a bad run never yields a figure.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")

    with path.open() as handle:
        header = handle.readline().split()
        names = [_plain_name(n) for n in header]
        if not names or names[0] != "time":
            raise ValueError(f"{path}: header must start with time, found {header[:1]}")
        if len(set(names)) != len(names):
            raise ValueError(f"{path}: repeated column names in {header}")
        missing = [c for c in columns if c not in names]
        if missing:
            raise ValueError(f"{path}: missing columns {', '.join(missing)}")

        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
            try:
                row = [float(f) for f in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
            if not all(math.isfinite(v) for v in row):
                raise ValueError(f"{path}:{number}: non-finite value")
            rows.append(row)

    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise ValueError(f"{path}:{bad}: time does not increase")

    wave = {"time": time}
    for column in columns:
        wave[column] = data[:, names.index(column)]
    return wave


def crossings(time, value, threshold):
    """Times and directions (+1 rising, -1 falling) where value passes threshold.

    A sample exactly at the threshold counts as low, so touching it from below is no crossing.
    """
    high = value > threshold
    index = np.nonzero(high[1:] != high[:-1])[0] + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    direction = np.where(high[index], 1, -1)
    return at, direction


def rising_crossings(time, value, threshold):
    at, direction = crossings(time, value, threshold)
    return at[direction > 0]


def within(times, start, end):
    """The sorted times that fall in [start, end)."""
    return times[np.searchsorted(times, start):np.searchsorted(times, end)]
