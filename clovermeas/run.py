"""All figures of one bench run in one call."""
import numpy as np
from scipy.integrate import trapezoid

from .errors import MeasurementError
from .units import R_LOAD
from .wave import (ENVELOPE_PERIODS, GATE_TOL, PHASE_TOL_DEG, SETTLE_WAIT, SETTLED_PERIODS,
                   default_others, frequency, gate_settle_time, harmonic_amplitudes,
                   harmonic_powers_dbm, phase_spacing, rejection, settled_check,
                   settled_level, settled_window, startup_time)
from .wrdata import Wave, read_wrdata, require_complete

OWN = "own"


def _signal(wave, spec):
    if isinstance(spec, str):
        return wave[spec]
    if len(spec) == 2:
        return wave.diff(*spec)
    raise MeasurementError(f"a signal is a vector name or a (pos, neg) pair, got {spec!r}")


def _level(wave, spec):
    return wave[spec] if isinstance(spec, str) else float(spec)


def measure_run(wave, n, t_event, ports=("v(p1)", "v(p2)"), out="v(out)", t_stop=None,
                gates=(), wait=SETTLE_WAIT, others=None, r=R_LOAD, phase_ports=None,
                phase_tol=PHASE_TOL_DEG, startup_level=OWN, periods=ENVELOPE_PERIODS,
                gate_tol=GATE_TOL):
    """Figures of one run (wave: a Wave or a wrdata path).

    n: wanted harmonic (3 triple-push, 2 push-push); ports: the differential
    pair (or one name) whose zero crossings give the fundamental; out: the
    load voltage; t_stop: the run's stop time, which the file must reach.
    gates: (gate, level) pairs, the level a vector name or volts; the
    settled window opens wait after the event, or later once every gate
    has settled.  phase_ports: the port voltages, judged for an even
    spacing when n = 3.  startup_level: the envelope (peak volts) that
    start-up is judged against, OWN for this run's settled value, None
    for no start-up time.

    Returns a dict: f0_hz, fout_hz, pout_dbm, rej_db, rej_worst_order,
    harmonics_dbm, level_v, startup_s (unless startup_level is None),
    gates_settled_s (with gates), freq_spread, amp_spread, window,
    amp_v (fundamental at the first port), and phase (a PhaseSpacing)
    with phase_ports.  Raises MeasurementError when the run is short, a
    gate never settles, the run is not settled or its ports are uneven;
    the error's found holds what was measured until then.
    """
    if not isinstance(wave, Wave):
        wave = read_wrdata(wave)
    if t_stop is not None:
        require_complete(wave, t_stop)
    t = wave.time
    xd, xo = _signal(wave, ports), _signal(wave, out)
    found = {}

    def fail(message):
        raise MeasurementError(message, found)

    try:
        t_open = None
        if gates:
            rough = frequency(t, xd, settled_window(t, t_event, wait))
            t_open = gate_settle_time(t, [wave[g] for g, _ in gates], [_level(wave, v) for _, v in gates],
                                      rough, gate_tol, names=[g for g, _ in gates])
            found["gates_settled_s"] = t_open
        window = settled_window(t, t_event, wait, t_open)
        found["window"] = window
        f0 = frequency(t, xd, window)
        found["f0_hz"] = f0
        first = ports if isinstance(ports, str) else ports[0]
        found["amp_v"] = harmonic_amplitudes(t, wave[first], f0, [1], window)[1]
        if phase_ports:
            found["phase"] = phase_spacing(t, [_signal(wave, p) for p in phase_ports], f0, window)
        settled = settled_check(t, xd, xo, n, window, min_periods=SETTLED_PERIODS)
    except MeasurementError as error:
        fail(str(error))
    found["freq_spread"], found["amp_spread"] = settled.freq_spread, settled.amp_spread
    if not settled.ok:
        fail(f"not settled: frequency moves {100 * settled.freq_spread:.2f}%, "
             f"harmonic-{n} amplitude moves {100 * settled.amp_spread:.2f}% across the window (limit 1%)")
    if n == 3 and phase_ports and found["phase"].error_deg > phase_tol:
        fail(f"triple-push ports {found['phase'].error_deg:.1f} degrees off 120-degree spacing "
             f"(limit {phase_tol:g})")

    try:
        others = tuple(others) if others is not None else default_others(n)
        rej = rejection(t, xo, f0, n, others, window, r, x_ref=xd)
        level, _ = settled_level(t, xo, f0, n, window, periods)
        found.update({
            "fout_hz": n * f0,
            "pout_dbm": rej.wanted_dbm,
            "rej_db": rej.db,
            "rej_worst_order": rej.worst_order,
            "harmonics_dbm": harmonic_powers_dbm(t, xo, f0, (n,) + others, window, r, x_ref=xd),
            "level_v": level,
        })
        if startup_level is not None:
            reference = None if isinstance(startup_level, str) and startup_level == OWN else startup_level
            found["startup_s"] = startup_time(t, xo, f0, n, t_event, window, periods=periods,
                                              level=reference)
    except MeasurementError as error:
        fail(str(error))
    return found


def mean_power(t, volts, amps, window):
    """Mean of volts * amps over window (supply power: pass the current into the load)."""
    t = np.asarray(t, dtype=float)
    inside = (t >= window[0]) & (t <= window[1])
    if inside.sum() < 2:
        raise MeasurementError(f"window {window} holds {inside.sum()} samples")
    power = np.asarray(volts, dtype=float)[inside] * np.asarray(amps, dtype=float)[inside]
    tw = t[inside]
    return float(trapezoid(power, tw) / (tw[-1] - tw[0]))
