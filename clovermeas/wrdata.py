"""Reader for ngspice 'wrdata' files written with wr_singlescale and wr_vecnames,
and for the run table a deck writes beside them.

Line 1: vector names separated by blanks, the first one 'time'.
Then one row per time point, as many numbers as names, each exactly in the
format wrdata prints. Anything doubtful raises MeasurementError: no zeros,
no NaN passed on.
"""
import math
import os
import re

from typing import NamedTuple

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
        """A vector by name, in any of the forms ngspice writes it.

        Exact, then case-insensitive; 'x' as 'v(x)' and 'v(x)' as 'x' (wrdata all drops the v());
        'i(x)' as 'x#branch'; and an inner net of a drawn block under its flat name, where the
        last '.' of the path is '_' (v(xdut.xcore.xa.e1) as xdut.xcore.xa_e1).
        """
        lowered = [n.lower() for n in self.names]
        key = name.lower()
        bare = key[2:-1] if key[:2] in ("v(", "i(") and key.endswith(")") else key
        forms = [name, key, f"v({key})", bare]
        if key.startswith("i("):
            forms.append(f"{bare}#branch")
        if "." in bare:
            flat = "_".join(bare.rsplit(".", 1))
            forms += [f"v({flat})", flat]
        for cand in forms:
            if cand in self.names:
                return self.data[:, self.names.index(cand)]
            if cand in lowered:
                return self.data[:, lowered.index(cand)]
        raise MeasurementError(
            f"vector {name!r} not in {self.path or 'wave'} ({len(self.names) - 1} vectors)")

    __getitem__ = column

    def diff(self, pos, neg):
        return self.column(pos) - self.column(neg)


# sign, one digit, the point, a fixed count of digits (numdgt), 'e', sign and two or three
# exponent digits, as wrdata prints every value with '% .*e'.  A value cut inside, such as
# 1.2345e-0, 1.2345e or 1.23, reads 10 or more times off, so it must not parse.
WRDATA_NUMBER = re.compile(r"-?\d\.(\d+)e[-+]\d{2,3}")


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
    # 'wrdata FILE all' writes the time scale once more as a vector
    repeats = [k for k, name in enumerate(names) if k and name.lower() == "time"]
    rest = [name for k, name in enumerate(names) if k not in repeats]
    if len(set(rest)) != len(rest) or len(repeats) > 1:
        raise MeasurementError(f"{path}: repeated vector names {names}")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {len(lines) - 1} data rows, need at least 2")
    ncol = len(names)
    first = lines[1].split()[0] if lines[1].split() else ""
    digits = len(first.split("e")[0].split(".")[-1]) if WRDATA_NUMBER.fullmatch(first) else None
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        tok = line.split()
        if len(tok) != ncol:
            raise MeasurementError(
                f"{path}:{lineno}: {len(tok)} values, header has {ncol} (truncated or garbled row)")
        if any(x.lower().lstrip("+-") in ("nan", "inf", "infinity") for x in tok):
            raise MeasurementError(f"{path}:{lineno}: NaN or inf in {line.strip()[:80]!r}")
        for x in tok:
            match = WRDATA_NUMBER.fullmatch(x)
            if not match or len(match[1]) != digits:
                raise MeasurementError(
                    f"{path}:{lineno}: {x!r} is not a number as ngspice writes it, with {digits} digits "
                    f"after the point (non-numeric, or cut short)")
        rows.append([float(x) for x in tok])
    data = np.asarray(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value beyond the range of a float")
    for k in repeats:
        if not np.array_equal(data[:, k], data[:, 0]):
            raise MeasurementError(f"{path}: a second 'time' column that differs from the first")
    if repeats:
        keep = [k for k in range(ncol) if k not in repeats]
        names, data = [names[k] for k in keep], data[:, keep]
    dt = np.diff(data[:, 0])
    if np.any(dt <= 0):
        i = int(np.argmax(dt <= 0)) + 1
        raise MeasurementError(
            f"{path}:{i + 2}: time not increasing ({data[i - 1, 0]!r} then {data[i, 0]!r})")
    return Wave(names, data, path)


# ------------------------------------------------------------- run table
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?s?", re.I)


def spice_number(text):
    """A number as ngspice writes it, or with a scale and a unit of seconds: 1.7E-08, 17n, 13ns."""
    match = _NUMBER.fullmatch(str(text).strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasurementError(f"{text!r} is not a finite number")
    return value


class Run(NamedTuple):
    """One line of the run table: stop and event time, and the file that holds the run."""
    stop: float
    event: float
    source: str


def read_run_table(path):
    """{run: Run(stop_s, event_s, source)} from the table a deck writes before each transient.

    Line 1 is a header; then one line a run: name, stop time, event time, and
    optionally the run whose file holds this one as its first part (a run
    that another run repeats up to its stop time is not run twice).
    A later line for the same run replaces an earlier one.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"no run table {path}")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [line.split() for line in fh.read().splitlines() if line.strip()]
    if not lines or lines[0][0].lower() != "run":
        raise MeasurementError(f"{path}: no header line 'run stop_s event_s'")
    runs = {}
    for lineno, words in enumerate(lines[1:], start=2):
        if len(words) not in (3, 4):
            raise MeasurementError(f"{path}:{lineno}: {len(words)} words, need run, stop and event "
                                   f"(and the run that holds it)")
        stop, event = spice_number(words[1]), spice_number(words[2])
        if not 0 <= event < stop:
            raise MeasurementError(f"{path}:{lineno}: event {event:g} s is not inside the run (stop {stop:g} s)")
        runs[words[0]] = Run(stop, event, words[3] if len(words) == 4 else words[0])
    if not runs:
        raise MeasurementError(f"{path}: no runs")
    for name, run in runs.items():
        if run.source != name:
            holder = runs.get(run.source)
            if holder is None or holder.source != run.source:
                raise MeasurementError(f"{path}: {name} is held by {run.source}, which is not a run of its own")
            if holder.stop < run.stop:
                raise MeasurementError(f"{path}: {name} stops at {run.stop:g} s, after {run.source} "
                                       f"that holds it ({holder.stop:g} s)")
    return runs


def first_part(wave, t_stop):
    """The rows of wave up to the first at or after t_stop, as a run of its own that stops there."""
    end = int(np.searchsorted(wave.time, float(t_stop) * (1.0 - 1e-9))) + 1
    if end < 2:
        raise MeasurementError(f"{wave.path or 'run'}: fewer than 2 rows up to {t_stop:g} s")
    return Wave(wave.names, wave.data[:end], wave.path)


def require_complete(wave, t_stop, rel=1e-6):
    """Raise unless the run reaches its stop time.

    ngspice still writes a clean file when a transient gives up early, so
    the last time point is the only sign of it.
    """
    t_stop = float(t_stop)
    if not (math.isfinite(t_stop) and t_stop > 0):
        raise MeasurementError(f"stop time {t_stop!r}")
    t_end = float(wave.time[-1])
    if t_end < t_stop * (1.0 - rel):
        raise MeasurementError(
            f"{wave.path or 'run'} ends at {t_end * 1e9:.4f} ns, before its stop time {t_stop * 1e9:.4f} ns")
    return wave
