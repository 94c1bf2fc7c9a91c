"""Figures of one VCO transient: frequency, harmonic power, rejection,
envelope and start-up, varactor gate settling, settled check, port phase
spacing.

Conventions
- t is the (non-uniform) time column in seconds, x one voltage (or a
  difference of two) sampled at t.  window = (t0, t1) in seconds.
- Harmonic k of the fundamental f0 is measured by an exact DFT over a
  whole number of fundamental periods, after cubic-spline resampling onto a
  uniform grid of at least 16 points per period of the highest harmonic.
- Amplitudes are peak volts; phases are degrees of cos(2 pi k f0 t + phi),
  referred to t = 0.
Anything doubtful raises MeasurementError.
"""
from typing import NamedTuple

import numpy as np
from scipy.integrate import cumulative_trapezoid, trapezoid
from scipy.interpolate import CubicSpline

from .errors import MeasurementError
from .units import R_LOAD, vpeak_to_dbm

SETTLE_WAIT = 12e-9       # event -> earliest start of the settled window (HBT thermal tau near 5 ns)
SETTLED_PERIODS = 30      # least fundamental periods in a settled window
SETTLED_TOL = 0.01        # 1 % movement allowed across the settled window
GATE_TOL = 0.02           # varactor gate within 20 mV of its level
GATE_PERIODS = 2          # gate level averaged over whole fundamental periods
ENVELOPE_PERIODS = 4      # envelope averaging for start-up (rejects a neighbouring mode)
PHASE_TOL_DEG = 10.0      # triple-push ports within 10 degrees of 120-degree spacing
MIN_PPP = 64              # least resampling points per fundamental period
SEGMENT_PERIODS = 8       # harmonic levels from segments this long, each at its own frequency


def default_others(n):
    """Unwanted harmonics compared with the wanted order n: 1 .. 2n except n.
    n=2 -> (1, 3, 4); n=3 -> (1, 2, 4, 5, 6)."""
    return tuple(k for k in range(1, 2 * n + 1) if k != n)


# ----------------------------------------------------------------- windows
def settled_window(t, t_event, wait=SETTLE_WAIT, t_open=None):
    """(start, end of run): the start is t_event + wait, or t_open (the
    varactor gates settled) when that is later.  Raises if the run ends first."""
    t = np.asarray(t, dtype=float)
    if not (t[0] <= t_event <= t[-1]):
        raise MeasurementError(f"t_event {t_event:g} s outside the run [{t[0]:g}, {t[-1]:g}]")
    t0 = float(t_event) + wait
    if t_open is not None:
        t0 = max(t0, float(t_open))
    if t0 >= t[-1]:
        raise MeasurementError(
            f"run ends at {1e9 * t[-1]:.3f} ns, before the settled window opens at {1e9 * t0:.3f} ns")
    return (t0, float(t[-1]))


def moving_mean(t, x, span):
    """Mean of x over [t - span, t] at every sample from t[0] + span on.

    Exact for the piecewise-linear waveform on a non-uniform grid.
    Returns (times, means).
    """
    t, x = _arrays(t, x)
    if not (np.isfinite(span) and span > 0):
        raise MeasurementError(f"averaging span {span!r} s")
    if t[-1] - t[0] <= span:
        raise MeasurementError(f"run of {t[-1] - t[0]:g} s is shorter than the averaging span {span:g} s")
    area = cumulative_trapezoid(x, t, initial=0.0)
    keep = t >= t[0] + span
    tk = t[keep]
    return tk, (area[keep] - np.interp(tk - span, t, area)) / span


def gate_settle_time(t, gates, levels, f0, tol=GATE_TOL, periods=GATE_PERIODS, names=None):
    """Time from which every gate, averaged over `periods` fundamental
    periods, stays within tol of its level.

    The gates carry nearly the whole port swing through the DC block, so
    only their mean is compared.  levels: one per gate, a waveform or a
    number in volts.  Raises if a gate is still off its level at the end.
    """
    if len(gates) == 0 or len(gates) != len(levels):
        raise MeasurementError(f"{len(gates)} gates and {len(levels)} levels")
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"fundamental {f0!r} Hz")
    names = list(names) if names is not None else [f"gate {k + 1}" for k in range(len(gates))]
    t = np.asarray(t, dtype=float)
    span = periods / f0
    worst = None
    for name, gate, level in zip(names, gates, levels):
        offset = np.asarray(gate, dtype=float) - (level if np.ndim(level) else float(level))
        tm, mean = moving_mean(t, offset, span)
        outside = np.nonzero(np.abs(mean) > tol)[0]
        if outside.size and outside[-1] == mean.size - 1:
            raise MeasurementError(
                f"{name} still {1e3 * mean[-1]:+.0f} mV from its level at the end of the run")
        settled = float(tm[outside[-1] + 1]) if outside.size else float(tm[0])
        worst = settled if worst is None else max(worst, settled)
    return worst


def _window(t, window):
    if window is None:
        return float(t[0]), float(t[-1])
    t0, t1 = float(window[0]), float(window[1])
    if not (t0 < t1):
        raise MeasurementError(f"empty window {window}")
    tol = 1e-9 * max(abs(t[-1]), 1e-30)
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasurementError(f"window {window} outside the run [{t[0]:g}, {t[-1]:g}]")
    return max(t0, float(t[0])), min(t1, float(t[-1]))


def _arrays(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 4:
        raise MeasurementError("t and x must be 1-D, of equal length, at least 4 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("NaN or inf in the waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time not strictly increasing")
    return t, x


# ---------------------------------------------------------- zero crossings
def zero_crossings(t, x, window=None, rising=True, hysteresis=0.1, mean=None):
    """Times where x less its mean crosses 0 (default mean: time-weighted over the window).

    rising=True: upward crossings.  Linear interpolation between samples.
    A crossing counts only after x went beyond -h (rising) / +h (falling),
    h = hysteresis * rms, so ripple near zero gives no extra crossings.
    """
    t, x = _arrays(t, x)
    t0, t1 = _window(t, window)
    sel = (t >= t0) & (t <= t1)
    tw, xw = t[sel], x[sel]
    if tw.size < 4:
        raise MeasurementError(f"window {t0:g}..{t1:g} s holds {tw.size} samples")
    y = xw - (trapezoid(xw, tw) / (tw[-1] - tw[0]) if mean is None else mean)
    if not rising:
        y = -y
    h = hysteresis * np.sqrt(trapezoid(y * y, tw) / (tw[-1] - tw[0]))
    cand = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    armed = np.nonzero(y < -h)[0]
    keep, last = [], -1
    for i in cand:
        k = np.searchsorted(armed, last, side="right")
        if k < armed.size and armed[k] <= i:
            keep.append(i)
            last = i
    i = np.asarray(keep, dtype=int)
    if i.size == 0:
        return np.empty(0)
    return tw[i] - y[i] * (tw[i + 1] - tw[i]) / (y[i + 1] - y[i])


def frequency(t, x, window=None, min_periods=3):
    """Fundamental frequency (Hz) from rising zero crossings of x in window.

    The mean is removed twice: over the window, then over the whole periods
    between the first and last crossing.  Raises if fewer than min_periods
    whole periods are found.
    """
    t, x = _arrays(t, x)
    tc = zero_crossings(t, x, window)
    if tc.size >= 2:   # second pass: mean over whole periods only
        lo, hi = np.searchsorted(t, [tc[0], tc[-1]])
        if hi - lo >= 4:
            m = trapezoid(x[lo:hi], t[lo:hi]) / (t[hi - 1] - t[lo])
            tc = zero_crossings(t, x, window, mean=m)
    periods = tc.size - 1
    if periods < min_periods:
        raise MeasurementError(
            f"{max(periods, 0)} whole periods in window, need at least {min_periods}")
    return float(periods / (tc[-1] - tc[0]))


# --------------------------------------------------------------- harmonics
def _resample(t, xs, f0, t_start, periods, ppp):
    """Cubic-spline the columns xs onto periods*ppp uniform points from t_start."""
    m = periods * ppp
    tg = t_start + np.arange(m) / (ppp * f0)
    lo = max(np.searchsorted(t, tg[0]) - 4, 0)
    hi = min(np.searchsorted(t, tg[-1]) + 4, t.size)
    return tg, [CubicSpline(t[lo:hi], x[lo:hi])(tg) for x in xs]


def _ppp(orders, ppp=None):
    need = max(MIN_PPP, 16 * max(orders))
    if ppp is not None and ppp < 16 * max(orders):
        raise MeasurementError(f"{ppp} points per period < 16 per period of harmonic {max(orders)}")
    return int(ppp or need)


def phasors(t, xs, f0, orders, window=None, min_periods=3, ppp=None):
    """Complex peak phasors {k: A e^(j phi)} of harmonic k*f0 for each column in xs.

    Exact DFT over the last whole number of fundamental periods in window.
    Returns a list (one dict per column).
    """
    orders = sorted({int(k) for k in orders})
    if not orders or orders[0] < 1:
        raise MeasurementError(f"harmonic orders must be >= 1, got {orders}")
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"fundamental {f0!r} Hz")
    cols = [_arrays(t, x)[1] for x in xs]
    t = np.asarray(t, dtype=float)
    t0, t1 = _window(t, window)
    n_per = int(np.floor((t1 - t0) * f0 * (1 + 1e-9)))
    if n_per < min_periods:
        raise MeasurementError(f"{n_per} whole periods in window, need at least {min_periods}")
    p = _ppp(orders, ppp)
    ta = t1 - n_per / f0
    ta = max(ta, t0)
    _, ys = _resample(t, cols, f0, ta, n_per, p)
    out = []
    for y in ys:
        spec = np.fft.rfft(y) / y.size
        out.append({k: 2.0 * spec[k * n_per] * np.exp(-2j * np.pi * k * f0 * ta)
                    for k in orders})
    return out


def harmonic_amplitudes(t, x, f0, orders, window=None, min_periods=3):
    """{k: peak volts of harmonic k} over whole periods in window."""
    return {k: abs(v) for k, v in phasors(t, [x], f0, orders, window, min_periods)[0].items()}


def segment_amplitudes(t, x_ref, x, orders, window, periods=SEGMENT_PERIODS, min_periods=3):
    """{k: peak volts of harmonic k} of x as the rms over segments of `periods` periods.

    Each segment is taken at its own zero-crossing frequency of x_ref, so a
    slow frequency drift across the window costs no coherence.  One DFT over
    a whole window of several hundred periods reads a harmonic low as soon
    as the frequency moves by a few parts in a thousand.
    """
    t = np.asarray(t, dtype=float)
    t0, t1 = _window(t, window)
    f0 = frequency(t, x_ref, (t0, t1), min_periods=min_periods)
    count = int(np.floor((t1 - t0) * f0 / periods))
    if count < 1:
        raise MeasurementError(f"window {t0:g}..{t1:g} s holds no segment of {periods} periods")
    edges = t0 + np.arange(count + 1) * periods / f0
    edges[-1] = t1
    power = {k: 0.0 for k in orders}
    for a, b in zip(edges[:-1], edges[1:]):
        local = frequency(t, x_ref, (a, b), min_periods=3)
        for k, amp in harmonic_amplitudes(t, x, local, orders, (a, b), min_periods=3).items():
            power[k] += amp * amp / count
    return {k: float(np.sqrt(p)) for k, p in power.items()}


def harmonic_powers_dbm(t, x, f0, orders, window=None, r=R_LOAD, min_periods=3, x_ref=None):
    """{k: dBm of harmonic k into r}, P = Vpk^2 / (2 r); by segments of x_ref when it is given."""
    if x_ref is None:
        amps = harmonic_amplitudes(t, x, f0, orders, window, min_periods)
    else:
        amps = segment_amplitudes(t, x_ref, x, orders, window, min_periods=min_periods)
    return {k: vpeak_to_dbm(a, r) for k, a in amps.items()}


class Rejection(NamedTuple):
    db: float            # wanted power less the largest other, dB
    wanted_dbm: float
    worst_order: int     # the largest unwanted harmonic
    worst_dbm: float


def rejection(t, x, f0, n, others=None, window=None, r=R_LOAD, min_periods=3, x_ref=None):
    """Wanted harmonic n power less the largest of `others` (default 1..2n except n).
    By segments of x_ref (see segment_amplitudes) when it is given."""
    others = tuple(others) if others is not None else default_others(n)
    if n in others or not others:
        raise MeasurementError(f"others {others} must be non-empty and exclude n={n}")
    if x_ref is None:
        amps = harmonic_amplitudes(t, x, f0, (n,) + others, window, min_periods)
    else:
        amps = segment_amplitudes(t, x_ref, x, (n,) + others, window, min_periods=min_periods)
    worst = max(sorted(others), key=lambda k: amps[k])
    wanted_dbm = vpeak_to_dbm(amps[n], r)
    worst_dbm = vpeak_to_dbm(amps[worst], r)
    return Rejection(wanted_dbm - worst_dbm, wanted_dbm, worst, worst_dbm)


# ---------------------------------------------------- envelope and start-up
def envelope(t, x, f0, order, periods=1, ppp=None):
    """Peak amplitude of harmonic order*f0 vs time over the whole run.

    Demodulates x by exp(-j 2 pi order f0 t) on a uniform grid and averages
    over sliding windows of `periods` whole fundamental periods (which nulls
    every other harmonic of f0).  Returns (tc, env): window centres, volts.
    """
    t, x = _arrays(t, x)
    p = _ppp([order], ppp)
    n_per = int(np.floor((t[-1] - t[0]) * f0))
    if n_per < periods + 1:
        raise MeasurementError(f"run of {n_per} periods too short for an envelope")
    tg, (y,) = _resample(t, [x], f0, t[0], n_per, p)
    z = y * np.exp(-2j * np.pi * order * f0 * tg)
    L = periods * p
    c = np.concatenate(([0.0], np.cumsum(z)))
    env = 2.0 * np.abs(c[L:] - c[:-L]) / L
    tc = tg[: env.size] + 0.5 * L / (p * f0)
    return tc, env


def _spread(values):
    v = np.asarray(values, dtype=float)
    return float((v.max() - v.min()) / abs(v.mean()))


def drift(times, values, window):
    """Movement of values across window, relative to their mean: a fitted straight line's
    rise from the window's start to its end (negative when falling)."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 3 or times.shape != values.shape:
        raise MeasurementError(f"{times.size} points to judge a movement, need at least 3")
    mean = float(values.mean())
    if not (np.isfinite(mean) and mean != 0):
        raise MeasurementError("no level to judge a movement against")
    slope = np.polyfit(times - times.mean(), values, 1)[0]
    return float(slope * (window[1] - window[0]) / abs(mean))


def movement(times, values, window, parts=3):
    """How far values move across window: the larger of the fitted drift (a ramp, read in
    full) and the spread of the means of `parts` pieces (a rise and fall, which a line misses)."""
    pieces = [piece.mean() for piece in np.array_split(np.asarray(values, dtype=float), parts)]
    return max(abs(drift(times, values, window)), _spread(pieces))


def settled_level(t, x, f0, n, window, periods=1, parts=3):
    """(mean, movement) of the harmonic-n envelope of x inside window (see movement)."""
    t0, t1 = _window(np.asarray(t, dtype=float), window)
    tc, env = envelope(t, x, f0, n, periods)
    half = 0.5 * periods / f0
    inside = (tc - half >= t0 - 1e-15) & (tc + half <= t1 + 1e-15)
    if inside.sum() < max(parts, 3):
        raise MeasurementError("settled window too short for the envelope")
    level = float(env[inside].mean())
    if not level > 0:
        raise MeasurementError("no harmonic-%d envelope in the settled window" % n)
    return level, movement(tc[inside], env[inside], (t0, t1), parts)


def startup_time(t, x, f0, n, t_event, window, frac=0.9, periods=1,
                 parts=3, tol=SETTLED_TOL, check_settled=True, level=None):
    """Seconds from t_event until the harmonic-n envelope of x stays above
    frac * level, for good.  level defaults to this run's settled value
    (mean envelope over window); a step run passes the settled value of
    the ramp-started run instead.

    Raises if the envelope in window moves more than tol (when
    check_settled), or if it never stays above the threshold.
    Returns 0.0 if it is above the threshold from t_event on.
    """
    own, sp = settled_level(t, x, f0, n, window, periods, parts)
    t0 = _window(np.asarray(t, dtype=float), window)[0]
    if check_settled and sp > tol:
        raise MeasurementError(
            f"envelope moves {100 * sp:.2f}% across the settled window (> {100 * tol:g}%)")
    kind = "settled" if level is None else "reference"
    if level is None:
        level = own
    elif not (np.isfinite(level) and level > 0):
        raise MeasurementError(f"reference level {level!r} V")
    tc, env = envelope(t, x, f0, n, periods)
    thr = frac * float(level)
    idx = np.nonzero(tc >= t_event)[0]
    if idx.size == 0:
        raise MeasurementError("no envelope after t_event")
    below = idx[env[idx] < thr]
    if below.size == 0:
        return 0.0
    i = below[-1]
    if i >= env.size - 1 or tc[i] >= t0:
        raise MeasurementError(
            f"harmonic-{n} envelope never stays above {100 * frac:g}% of the {kind} level")
    t_cross = tc[i] + (thr - env[i]) * (tc[i + 1] - tc[i]) / (env[i + 1] - env[i])
    return float(t_cross - t_event)


# ------------------------------------------------------------ settled check
class Settled(NamedTuple):
    ok: bool
    freq_spread: float   # movement of the frequency across the window, relative
    amp_spread: float    # same for the wanted-harmonic amplitude
    freqs: tuple         # of each part
    amps: tuple
    freq_drift: float    # fitted line's rise across the window, relative, signed
    amp_drift: float


def settled_check(t, x_diff, x_out, n, window, parts=3, tol=SETTLED_TOL,
                  min_periods=SETTLED_PERIODS):
    """Movement across window of the zero-crossing frequency of x_diff (period by
    period) and of the harmonic-n envelope of x_out (one period wide), judged
    against tol.  A movement is the larger of a fitted line's rise across the
    whole window and the spread of the means of `parts` pieces.

    Raises (not just ok=False) when the window has fewer than min_periods
    periods or a part cannot be measured.
    """
    t = np.asarray(t, dtype=float)
    t0, t1 = _window(t, window)
    f0 = frequency(t, x_diff, (t0, t1), min_periods=min_periods)
    crossings = zero_crossings(t, x_diff, (t0, t1))
    edges = np.linspace(t0, t1, parts + 1)
    freqs, amps = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        freqs.append(frequency(t, x_diff, (a, b)))
        amps.append(segment_amplitudes(t, x_diff, x_out, [n], (a, b))[n])

    # frequency of every period
    mids, periods = 0.5 * (crossings[1:] + crossings[:-1]), np.diff(crossings)
    freq_drift = drift(mids, 1.0 / periods, (t0, t1))
    fs = max(abs(freq_drift), _spread(freqs))

    # envelope of the wanted harmonic
    tc, env = envelope(t, x_out, f0, n)
    half = 0.5 / f0
    inside = (tc - half >= t0 - 1e-15) & (tc + half <= t1 + 1e-15)
    amp_drift = drift(tc[inside], env[inside], (t0, t1))
    as_ = max(abs(amp_drift), _spread(amps))
    return Settled(fs <= tol and as_ <= tol, fs, as_, tuple(map(float, freqs)),
                   tuple(map(float, amps)), freq_drift, amp_drift)


def require_settled(t, x_diff, x_out, n, window, parts=3, tol=SETTLED_TOL,
                    min_periods=SETTLED_PERIODS):
    """settled_check, raising MeasurementError when it fails."""
    s = settled_check(t, x_diff, x_out, n, window, parts, tol, min_periods)
    if not s.ok:
        raise MeasurementError(
            f"not settled: frequency moves {100 * s.freq_spread:.2f}%, "
            f"harmonic-{n} amplitude moves {100 * s.amp_spread:.2f}% across the window (limit {100 * tol:g}%)")
    return s


# ----------------------------------------------------------- port phases
class PhaseSpacing(NamedTuple):
    phases_deg: tuple    # fundamental phase of each port
    spacing_deg: tuple   # (phi[i+1] - phi[i]) mod 360, cyclic
    error_deg: float     # worst departure from an even 360/N spacing, either sense
    amplitudes: tuple    # fundamental peak volts of each port
    amp_ratio: float     # smallest / largest amplitude
    lag_deg: tuple       # phase lag from each port to the next, in the sense of rotation
    amp_spread: float    # (largest - smallest) / mean amplitude


def phase_spacing(t, ports, f0, window=None, min_periods=3):
    """Fundamental phase of each port voltage and how evenly they are spaced.

    For triple-push the three ports should be 120 degrees apart
    (error_deg ~ 0) with equal amplitudes (amp_ratio ~ 1).
    """
    if len(ports) < 2:
        raise MeasurementError("need at least two ports")
    ph = [d[1] for d in phasors(t, ports, f0, [1], window, min_periods)]
    phases = np.degrees(np.angle(ph))
    amps = np.abs(ph)
    sp = np.mod(np.roll(phases, -1) - phases, 360.0)
    even = 360.0 / len(ports)
    leading, lagging = np.max(np.abs(sp - even)), np.max(np.abs(sp - (360.0 - even)))
    err = min(leading, lagging)
    lag = 360.0 - sp if lagging <= leading else sp
    if amps.max() > 0:
        ratio, spread = float(amps.min() / amps.max()), float(np.ptp(amps) / amps.mean())
    else:
        ratio, spread = 0.0, float("inf")
    return PhaseSpacing(tuple(map(float, phases)), tuple(map(float, sp)), float(err),
                        tuple(map(float, amps)), ratio, tuple(map(float, lag)), spread)


def port_amplitude(t, x, f0, window=None, min_periods=3):
    """Peak volts of x at the fundamental."""
    return harmonic_amplitudes(t, x, f0, [1], window, min_periods)[1]
