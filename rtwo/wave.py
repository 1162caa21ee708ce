"""Waveform tables written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waveforms:
    """Columns of one transient, sampled on ngspice's own time points."""

    def __init__(self, time, columns, source="waveforms"):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        self.source = source
        if self.time.size < 16:
            raise WaveformError(f"{source}: only {self.time.size} time points")
        if np.any(np.diff(self.time) <= 0):
            raise WaveformError(f"{source}: time does not increase")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise WaveformError(f"{source}: {name} has {values.size} points, time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise WaveformError(f"{source}: {name} is not finite")

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"{self.source}: no column {name}") from None

    def __contains__(self, name):
        return name in self.columns

    def window(self, start, stop):
        """The columns between two times, as a new set."""
        keep = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(keep) < 16:
            raise WaveformError(f"{self.source}: too few points between {start:.3g} s and {stop:.3g} s")
        return Waveforms(self.time[keep], {name: values[keep] for name, values in self.columns.items()}, self.source)


def short_name(vector):
    """A vector's name without v(), its bench instance and the path down to the ring.

    Segment 0's amplifier nodes are pins of the ring, so ngspice names them one level up.
    """
    name = vector[2:-1] if vector.startswith("v(") and vector.endswith(")") else vector
    if "." in name:
        name = name.split(".", 1)[1]
    for path in ("xtop.xring.", "xtop."):
        if name.startswith(path):
            return name[len(path):]
    return name


def load(path, scale="time"):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    The scale column (time, or frequency for an AC table) becomes the set's time axis.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: empty")
    header = [short_name(word) for word in lines[0].split()]
    names = [name for name in header[1:] if name != scale]
    if header[0] != scale or not names or len(set(names)) != len(names):
        raise WaveformError(f"{path}: header is not {scale} followed by unique vector names")
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(row)} columns, the header {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a row is not numeric") from None
    for index, name in enumerate(header):
        if name == scale and not np.array_equal(table[:, index], table[:, 0]):
            raise WaveformError(f"{path}: two different {scale} columns")
    columns = {name: table[:, index] for index, name in enumerate(header) if name != scale}
    return Waveforms(table[:, 0], columns, str(path))
