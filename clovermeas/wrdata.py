"""Reader for ngspice 'wrdata' files written with wr_singlescale and wr_vecnames.

Line 1: vector names separated by blanks, the first one 'time'.
Then one row per time point, as many floats as names. Anything doubtful
raises MeasurementError: no zeros, no NaN passed on.
"""
import math
import os

import numpy as np

from .errors import MeasurementError


class Wave:
    """Columns of one transient: wave.time, wave['v(p1)'], wave.diff('v(p1)', 'v(p2)')."""

    def __init__(self, names, data, path=None):
        self.names = list(names)
        self.data = data          # shape (rows, len(names))
        self.path = path

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        """A vector by name: exact, then case-insensitive, then 'x' as 'v(x)'."""
        lowered = [n.lower() for n in self.names]
        for cand in (name, name.lower(), f"v({name.lower()})"):
            if cand in self.names:
                return self.data[:, self.names.index(cand)]
            if cand in lowered:
                return self.data[:, lowered.index(cand)]
        raise MeasurementError(
            f"vector {name!r} not in {self.path or 'wave'}; it has {self.names}")

    __getitem__ = column

    def diff(self, pos, neg):
        return self.column(pos) - self.column(neg)


def read_wrdata(path):
    """Read one wrdata file into a Wave; raise MeasurementError on any defect."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        text = fh.read()
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    if not text.endswith("\n"):
        # ngspice ends every row with a newline; without it the last number may be cut short
        raise MeasurementError(f"{path}: no newline at the end (truncated last row?)")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasurementError(f"{path}: first line must name 'time' first, got {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector names {names}")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {len(lines) - 1} data rows, need at least 2")
    ncol = len(names)
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        tok = line.split()
        if len(tok) != ncol:
            raise MeasurementError(
                f"{path}:{lineno}: {len(tok)} values, header has {ncol} (truncated or garbled row)")
        try:
            vals = [float(x) for x in tok]
        except ValueError:
            raise MeasurementError(f"{path}:{lineno}: non-numeric token in {line.strip()[:80]!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasurementError(f"{path}:{lineno}: NaN or inf in {line.strip()[:80]!r}")
        rows.append(vals)
    data = np.asarray(rows, dtype=float)
    dt = np.diff(data[:, 0])
    if np.any(dt <= 0):
        i = int(np.argmax(dt <= 0)) + 1
        raise MeasurementError(
            f"{path}:{i + 2}: time not increasing ({data[i - 1, 0]!r} then {data[i, 0]!r})")
    return Wave(names, data, path)
