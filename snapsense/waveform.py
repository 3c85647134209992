# ----------------------------------------------------------------------------
# waveform.py
# Reading ngspice wrdata files and finding edges
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass
class Waveform:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        return self.signals[name]

    def at(self, name, when):
        return float(np.interp(when, self.time, self.signals[name]))


def plain_name(column):
    column = column.lower()
    if column.startswith("v(") and column.endswith(")"):
        return column[2:-1]
    return column


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Every name must be a column and every row complete, numeric and finite.
    Returns the plain column names and the rows as an array.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from error
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data")

    header = [plain_name(column) for column in lines[0].split()]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value is not finite")
    return header, data


def load(path, names, t_end=None):
    """A transient from read_table: time must lead and rise strictly and, when
    t_end is given, the last row be no earlier than t_end."""
    header, data = read_table(path, names)
    if header[0] != "time":
        raise WaveformError(f"{path}: header does not start with time")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    if t_end is not None and time[-1] < t_end * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {time[-1]:.4g} s, expected {t_end:.4g} s")

    signals = {name: data[:, header.index(name.lower())] for name in names}
    return Waveform(time, signals)


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, rising, after, before=np.inf):
    times = crossings(time, value, level, rising)
    times = times[(times > after) & (times < before)]
    return float(times[0]) if len(times) else None
