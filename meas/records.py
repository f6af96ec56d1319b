# ==============================================================================
# records.py   Reading and checking simulation records
# ==============================================================================
"""Simulation records written by ngspice wrdata, checked before any figure is taken."""

import math
import pathlib

import numpy as np


class RecordError(ValueError):
    """A record that cannot give a trustworthy figure."""


class Record:
    """Named columns on a uniform time grid."""

    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}

    def __getitem__(self, name):
        if name not in self.columns:
            raise RecordError(f"record has no column {name!r} (has {sorted(self.columns)})")
        return self.columns[name]

    @property
    def step(self):
        return float(self.time[1] - self.time[0])

    def window(self, start, stop):
        """Samples with start <= t < stop, refusing a window the record does not cover."""
        tolerance = 0.5 * self.step
        if start < self.time[0] - tolerance or stop > self.time[-1] + self.step + tolerance:
            raise RecordError(
                f"window {start:.6g}..{stop:.6g} s lies outside the record "
                f"{self.time[0]:.6g}..{self.time[-1]:.6g} s (truncated run?)")
        first = int(round((start - self.time[0]) / self.step))
        count = int(round((stop - start) / self.step))
        if first + count > len(self.time):
            raise RecordError("window runs past the end of the record (truncated run?)")
        picked = slice(first, first + count)
        return Record(self.time[picked], {k: v[picked] for k, v in self.columns.items()})


def parse_wrdata(text, names, uniform=True):
    """Parse wrdata output written with wr_singlescale and wr_vecnames set.

    The first line holds the vector names; each further line holds the time and
    one value per vector. Every line must parse, and every name must be there.
    A record of the simulator's own time steps is read with uniform=False.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError("record is empty or has fewer than two samples")

    header = lines[0].split()
    for name in names:
        if name not in header:
            raise RecordError(f"record header has no vector {name!r}: {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"line {number} does not parse: {line.strip()[:80]}") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"line {number} holds a value that is not finite")
        rows.append(values)

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)

    # ngspice's own time grid can hold one time point twice at a breakpoint,
    # so a raw-grid record keeps the later of two equal points.
    if np.any(steps < 0) or (uniform and np.any(steps == 0)):
        raise RecordError("time does not increase monotonically")
    if np.any(steps == 0):
        keep = np.append(steps > 0, True)
        data, time = data[keep], time[keep]
        steps = np.diff(time)
    if uniform and np.max(np.abs(steps - steps[0])) > 1e-3 * steps[0]:
        raise RecordError("time grid is not uniform (linearize the vectors before wrdata)")

    return Record(time, {name: data[:, header.index(name)] for name in names})


def load(path, names, stop=None, uniform=True):
    """Load a record, refusing one that ends before `stop` seconds."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} is missing")
    record = parse_wrdata(path.read_text(), names, uniform)
    slack = 2 * record.step if uniform else 1e-9
    if stop is not None and record.time[-1] < stop - slack:
        raise RecordError(
            f"record {path.name} ends at {record.time[-1]:.6g} s, before {stop:.6g} s (truncated run)")
    return record
