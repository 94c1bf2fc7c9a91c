"""All figures of one bench run in one call."""
from .errors import MeasurementError
from .units import R_LOAD
from .wave import (SETTLE_WAIT, default_others, frequency, harmonic_powers_dbm,
                   phase_spacing, rejection, require_settled, settled_window,
                   startup_time)
from .wrdata import Wave, read_wrdata


def _signal(wave, spec):
    if isinstance(spec, str):
        return wave[spec]
    if len(spec) == 2:
        return wave.diff(*spec)
    raise MeasurementError(f"a signal is a vector name or a (pos, neg) pair, got {spec!r}")


def measure_run(wave, n, t_event, ports=("v(p1)", "v(p2)"), out="v(out)",
                wait=SETTLE_WAIT, others=None, r=R_LOAD, phase_ports=None):
    """Figures of one run (wave: a Wave or a wrdata path).

    n: wanted harmonic (3 triple-push, 2 push-push); ports: the differential
    pair (or one name) whose zero crossings give the fundamental; out: the
    load voltage.  Raises MeasurementError if the run is not settled.
    Returns a dict: f0_hz, fout_hz, pout_dbm, rej_db, rej_worst_order,
    harmonics_dbm, startup_s, freq_spread, amp_spread, window, and
    phase (a PhaseSpacing) when phase_ports names the port voltages.
    """
    if not isinstance(wave, Wave):
        wave = read_wrdata(wave)
    t = wave.time
    xd, xo = _signal(wave, ports), _signal(wave, out)
    win = settled_window(t, t_event, wait)
    st = require_settled(t, xd, xo, n, win)
    f0 = frequency(t, xd, win)
    others = tuple(others) if others is not None else default_others(n)
    rej = rejection(t, xo, f0, n, others, win, r)
    res = {
        "f0_hz": f0,
        "fout_hz": n * f0,
        "pout_dbm": rej.wanted_dbm,
        "rej_db": rej.db,
        "rej_worst_order": rej.worst_order,
        "harmonics_dbm": harmonic_powers_dbm(t, xo, f0, (n,) + others, win, r),
        "startup_s": startup_time(t, xo, f0, n, t_event, win),
        "freq_spread": st.freq_spread,
        "amp_spread": st.amp_spread,
        "window": win,
    }
    if phase_ports:
        res["phase"] = phase_spacing(t, [_signal(wave, p) for p in phase_ports], f0, win)
    return res
