# ==============================================================================
# waveform.py          reading and checking simulated waveforms
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or spectrum that cannot give the figure asked of it."""


@dataclass
class Waveform:
    time: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.value = np.asarray(self.value, dtype=float)
        if self.time.ndim != 1 or self.time.shape != self.value.shape:
            raise MeasurementError("time and value must be 1-D and of equal length")
        if self.time.size < 4:
            raise MeasurementError(f"waveform has {self.time.size} points")
        if not (np.all(np.isfinite(self.time)) and np.all(np.isfinite(self.value))):
            raise MeasurementError("waveform holds NaN or infinite samples")
        if np.any(np.diff(self.time) <= 0):
            raise MeasurementError("time is not strictly increasing")

    def require_span(self, start, stop):
        if start < self.time[0] - 1e-12 or stop > self.time[-1] + 1e-12:
            raise MeasurementError(
                f"window {start:.6g} to {stop:.6g} s lies outside the waveform "
                f"({self.time[0]:.6g} to {self.time[-1]:.6g} s); is it truncated?")

    def uniform(self, start, stop, points):
        """Linear resampling on `points` equal steps of [start, stop)."""
        self.require_span(start, stop)
        grid = start + (stop - start) * np.arange(points) / points
        return grid, np.interp(grid, self.time, self.value)


# ngspice wrdata with wr_singlescale and wr_vecnames
def read_wrdata(path, columns):
    """Read an ngspice wrdata file and return {name: Waveform} for `columns`."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = lines[0].split()
    if not header or header[0].lower() not in ("time", "frequency"):
        raise MeasurementError(f"{path}: first line is not a vector-name header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    data = np.array(rows)
    names = [name.lower() for name in header]
    result = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasurementError(f"{path}: no column {column!r} (has {', '.join(header)})")
        result[column] = Waveform(data[:, 0], data[:, names.index(column.lower())])
    return result
