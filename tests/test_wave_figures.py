"""Frequency, harmonic power, rejection, settled check, start-up and phase
spacing on synthetic tones sampled on non-uniform time grids."""
import numpy as np
import pytest

import clovermeas as cm
from synthetic_runs import grid
from clovermeas import MeasurementError

F0 = 30e9
W = 2 * np.pi * F0


def tones(t, levels, phases_deg=None, f0=F0, dc=0.0):
    phases_deg = phases_deg or {}
    return dc + sum(a * np.cos(2 * np.pi * k * f0 * t + np.radians(phases_deg.get(k, 0.0)))
                    for k, a in levels.items())


def dbm(vpk):
    return 10 * np.log10(vpk ** 2 / 100 / 1e-3)


# ------------------------------------------------------------------ multi-tone
LEVELS = {1: 0.8, 2: 0.25, 3: 0.12, 4: 0.05}
PHASES = {1: 10.0, 2: -40.0, 3: 75.0, 4: 160.0}
WIN = (1.0e-9, 2.5e-9)            # 45 periods at 30 GHz


@pytest.fixture(scope="module")
def multitone():
    t = grid(2.5e-9, seed=1)
    return t, tones(t, LEVELS, PHASES, dc=0.35)


def test_frequency_and_harmonic_powers(multitone):
    t, x = multitone
    f0 = cm.frequency(t, x, WIN)
    assert f0 == pytest.approx(F0, rel=1e-3)
    p = cm.harmonic_powers_dbm(t, x, f0, [1, 2, 3, 4, 5], WIN)
    for k, a in LEVELS.items():
        assert p[k] == pytest.approx(dbm(a), abs=0.2), k
    assert p[5] < -100                        # nothing there
    # window ends off the period grid, so phases must be referred back to t = 0
    ph = cm.phasors(t, [x], f0, [1, 2, 3, 4], (0.95e-9, 2.49e-9))[0]
    for k, deg in PHASES.items():            # a swapped sign would show here
        assert np.degrees(np.angle(ph[k])) == pytest.approx(deg, abs=1.0), k


def test_crossings_are_rising_edges(multitone):
    t = grid(1e-9, seed=2)
    x = 0.5 + np.sin(W * t)                    # rising zero crossings at k / F0
    up = cm.zero_crossings(t, x, rising=True)
    down = cm.zero_crossings(t, x, rising=False)
    assert np.allclose(up * F0, np.round(up * F0), atol=1e-3)
    assert np.allclose(down * F0 - 0.5, np.round(down * F0 - 0.5), atol=1e-3)
    assert cm.frequency(t, -x) == pytest.approx(F0, rel=1e-4)
    # sample noise makes extra crossings near zero; the hysteresis keeps one per period
    noisy = x + np.random.default_rng(9).normal(0.0, 0.01, t.size)
    assert cm.zero_crossings(t, noisy).size == up.size
    assert cm.frequency(t, noisy) == pytest.approx(F0, rel=1e-3)


def test_differential_frequency_ignores_common_mode():
    t = grid(1.5e-9, seed=3)
    cm_part = 0.9 + 0.3 * np.cos(2 * W * t)   # push-push common mode at 2f
    p1 = cm_part + 0.4 * np.cos(W * t)
    p2 = cm_part - 0.4 * np.cos(W * t)
    assert cm.frequency(t, p1 - p2, (0.2e-9, 1.5e-9)) == pytest.approx(F0, rel=1e-4)


def test_too_few_periods_raise(multitone):
    t, x = multitone
    short = (2.0e-9, 2.0e-9 + 2.5 / F0)
    with pytest.raises(MeasurementError, match="periods"):
        cm.frequency(t, x, short)
    with pytest.raises(MeasurementError, match="periods"):
        cm.harmonic_amplitudes(t, x, F0, [3], short)
    with pytest.raises(MeasurementError, match="periods"):     # 20 < 30 periods
        cm.settled_check(t, x, x, 3, (2.5e-9 - 20 / F0, 2.5e-9))
    with pytest.raises(MeasurementError):
        cm.frequency(t, np.zeros_like(t) + 1.0, WIN)            # a flat line
    with pytest.raises(MeasurementError):
        cm.frequency(t, np.where(t > 2e-9, np.nan, x), WIN)
    with pytest.raises(MeasurementError):
        cm.settled_window(t, 0.5e-9)                            # 10 ns wait > run


# ------------------------------------------------------------------- rejection
def test_default_others():
    assert cm.default_others(2) == (1, 3, 4)
    assert cm.default_others(3) == (1, 2, 4, 5, 6)


@pytest.mark.parametrize("n, levels, worst, rej_db", [
    # push-push: 4f is the largest unwanted tone (a check on f and 3f only would say 20 dB)
    (2, {1: 0.02, 2: 0.5, 3: 0.05, 4: 0.1}, 4, 20 * np.log10(0.5 / 0.1)),
    (2, {1: 0.15, 2: 0.5, 3: 0.05, 4: 0.02}, 1, 20 * np.log10(0.5 / 0.15)),
    # triple-push: 6f is the largest (f and 3f... would miss it)
    (3, {1: 0.01, 2: 0.02, 3: 0.4, 4: 0.03, 5: 0.02, 6: 0.08}, 6, 20 * np.log10(0.4 / 0.08)),
    (3, {1: 0.01, 2: 0.09, 3: 0.4, 4: 0.03, 5: 0.02, 6: 0.05}, 2, 20 * np.log10(0.4 / 0.09)),
])
def test_rejection(n, levels, worst, rej_db):
    t = grid(2.5e-9, seed=4)
    port = np.cos(W * t + 0.3)                 # fundamental from the ports
    out = tones(t, levels, {k: 17.0 * k for k in levels})
    f0 = cm.frequency(t, port, WIN)
    r = cm.rejection(t, out, f0, n, window=WIN)
    assert r.worst_order == worst
    assert r.db == pytest.approx(rej_db, abs=0.1)
    assert r.wanted_dbm == pytest.approx(dbm(levels[n]), abs=0.1)
    # the list is a parameter: leaving out the worst one raises the figure
    r2 = cm.rejection(t, out, f0, n, others=[k for k in cm.default_others(n) if k != worst],
                      window=WIN)
    assert r2.db > r.db + 1
    with pytest.raises(MeasurementError):
        cm.rejection(t, out, f0, n, others=[n, 1], window=WIN)


# -------------------------------------------------------------- settled check
def _run(grow=0.0, drift=0.0, ripple=0.0, t_end=2.5e-9, win=WIN, seed=5):
    """Ports (differential) and OUT (3rd harmonic) whose amplitude and frequency ramp by
    grow and drift across win; ripple puts 3.3 cycles of that relative size on the amplitude."""
    t = grid(t_end, seed=seed)
    t0, t1 = win
    u = np.clip((t - t0) / (t1 - t0), 0.0, 1.0)
    amp = (1.0 + grow * u) * (1.0 + ripple * np.sin(2 * np.pi * 3.3 * u))
    # phase of a frequency rising linearly by `drift` across the window
    phase = W * (t + drift * (t1 - t0) * u ** 2 / 2 + drift * np.clip(t - t1, 0, None))
    return t, np.cos(phase), 0.3 * amp * np.cos(3 * phase)


def test_settled_passes():
    t, xd, xo = _run()
    s = cm.require_settled(t, xd, xo, 3, WIN)
    assert s.ok and s.freq_spread < 1e-3 and s.amp_spread < 1e-3
    assert len(s.freqs) == 3 and s.freqs[0] == pytest.approx(F0, rel=1e-3)


@pytest.mark.parametrize("grow, ok", [(0.012, False), (0.008, True), (-0.012, False), (-0.008, True)])
def test_amplitude_ramp_is_read_in_full(grow, ok):
    # a ramp reads its whole rise across the window, with its sign, not two thirds of it
    t, xd, xo = _run(grow=grow)
    s = cm.settled_check(t, xd, xo, 3, WIN)
    assert s.amp_drift == pytest.approx(grow / (1 + grow / 2), abs=5e-4)
    assert s.amp_spread == pytest.approx(abs(s.amp_drift), abs=1e-6)
    assert s.ok is ok and abs(s.freq_drift) < 2e-4
    if not ok:
        with pytest.raises(MeasurementError, match="not settled"):
            cm.require_settled(t, xd, xo, 3, WIN)


@pytest.mark.parametrize("drift, ok", [(0.012, False), (0.008, True), (-0.012, False), (-0.008, True)])
def test_frequency_ramp_is_read_in_full(drift, ok):
    t, xd, xo = _run(drift=drift)
    s = cm.settled_check(t, xd, xo, 3, WIN)
    assert s.freq_drift == pytest.approx(drift / (1 + drift / 2), abs=5e-4)
    assert s.freq_spread == pytest.approx(abs(s.freq_drift), abs=1e-6)
    assert s.ok is ok and abs(s.amp_drift) < 1e-3


def test_ripple_on_a_flat_envelope_passes():
    t, xd, xo = _run(ripple=0.01)            # +-1 % of ripple, no trend
    s = cm.require_settled(t, xd, xo, 3, WIN)
    assert abs(s.amp_drift) < 3e-3 and s.amp_spread < 5e-3


def test_rise_and_fall_fails_though_the_line_is_flat():
    t, xd, xo = _run()
    u = (t - WIN[0]) / (WIN[1] - WIN[0])
    bump = 1.0 + 0.03 * np.clip(1 - np.abs(2 * u - 1), 0, None)   # up 3 % mid window, back down
    s = cm.settled_check(t, xd, bump * xo, 3, WIN)
    assert abs(s.amp_drift) < 1e-3
    # thirds average 1 %, 2.5 % and 1 % over the flat level
    assert not s.ok and s.amp_spread == pytest.approx(0.015 / 1.015, abs=1.5e-3)


@pytest.mark.parametrize("grow, drift", [(0.015, 0.0), (0.0, 0.015)])
def test_either_movement_fails_the_run(grow, drift):
    t, xd, xo = _run(grow=grow, drift=drift)
    s = cm.settled_check(t, xd, xo, 3, WIN)
    assert not s.ok
    assert max(s.freq_spread, s.amp_spread) == pytest.approx(0.015 / 1.0075, abs=5e-4)
    assert min(s.freq_spread, s.amp_spread) < 1e-3


def test_drift_of_a_known_line():
    times = np.linspace(0.0, 2e-9, 41)
    assert cm.drift(times, 2.0 + 0.01 * times / 2e-9, (0.0, 2e-9)) == pytest.approx(0.01 / 2.005, rel=1e-9)
    assert cm.drift(times, 2.0 - 0.01 * times / 2e-9, (0.0, 2e-9)) == pytest.approx(-0.01 / 1.995, rel=1e-9)
    with pytest.raises(MeasurementError):
        cm.drift(times[:2], [1.0, 1.0], (0.0, 2e-9))
    with pytest.raises(MeasurementError):
        cm.drift(times, np.zeros_like(times), (0.0, 2e-9))


# ---------------------------------------------------------------- start-up
T_EV, T_MID, TAU = 0.5e-9, 1.5e-9, 0.1e-9


def _startup_wave(env):
    t = grid(4e-9, seed=6)
    # OUT: growing 3rd harmonic plus steady 1st and 2nd that the envelope must ignore
    out = env(t) * np.cos(3 * W * t + 0.4) + 0.5 * np.cos(W * t) + 0.3 * np.cos(2 * W * t + 1)
    return t, out


def test_startup_time_logistic():
    # exponential growth saturating at 0.2 V: 90 % at T_MID + TAU ln 9
    t, out = _startup_wave(lambda t: 0.2 / (1 + np.exp(-(t - T_MID) / TAU)))
    win = (3e-9, 4e-9)                        # 30 periods
    ts = cm.startup_time(t, out, F0, 3, T_EV, win)
    expect = T_MID + TAU * np.log(9) - T_EV
    assert ts == pytest.approx(expect, abs=1 / F0)
    tc, env = cm.envelope(t, out, F0, 3)
    assert env[tc > 3e-9].mean() == pytest.approx(0.2, rel=1e-3)
    assert env[tc < 0.8e-9].max() < 0.01 * 0.2     # 1st/2nd do not leak in


def test_startup_never_reaches_raises():
    # envelope falls through the window: ends at 70 % of its window mean
    win = (3e-9, 4e-9)
    t, out = _startup_wave(lambda t: 0.2 * (1.3 - 0.6 * np.clip((t - 3e-9) / 1e-9, 0, 1)))
    with pytest.raises(MeasurementError, match="never"):
        cm.startup_time(t, out, F0, 3, T_EV, win, check_settled=False)
    with pytest.raises(MeasurementError):     # and the settled check catches it anyway
        cm.startup_time(t, out, F0, 3, T_EV, win)
    # still growing when the run ends: not settled, no number
    t, out = _startup_wave(lambda t: 0.2 / (1 + np.exp(-(t - 3.3e-9) / TAU)))
    with pytest.raises(MeasurementError):
        cm.startup_time(t, out, F0, 3, T_EV, win)


# ------------------------------------------------------------- phase spacing
def test_phase_spacing_three_phase():
    t = grid(1.5e-9, seed=7)
    ports = [0.9 + 0.6 * np.cos(W * t - np.radians(120 * i)) + 0.1 * np.cos(3 * W * t)
             for i in range(3)]
    ps = cm.phase_spacing(t, ports, F0, (0.3e-9, 1.5e-9))
    assert ps.phases_deg == pytest.approx((0.0, -120.0, 120.0), abs=0.5)
    assert ps.spacing_deg == pytest.approx((240.0, 240.0, 240.0), abs=0.5)
    assert ps.error_deg < 0.5 and ps.amp_ratio > 0.999
    assert cm.port_amplitude(t, ports[1], F0) == pytest.approx(0.6, rel=1e-3)
    # the other sense of rotation is as good
    assert cm.phase_spacing(t, ports[::-1], F0).error_deg < 0.5


def test_phase_spacing_standing_pattern_is_not_three_phase():
    t = grid(1.5e-9, seed=8)
    ports = [0.9 + 0.6 * np.cos(W * t), 0.9 - 0.6 * np.cos(W * t),
             0.9 + 1e-4 * np.cos(W * t + 0.7)]       # 0 / 180 / idle
    ps = cm.phase_spacing(t, ports, F0)
    assert ps.error_deg > 30
    assert ps.amp_ratio < 0.01
    # a 0 / -150 / -240 skew reads 30 degrees off
    ports[1] = 0.9 + 0.6 * np.cos(W * t - np.radians(150))
    ports[2] = 0.9 + 0.6 * np.cos(W * t - np.radians(240))
    assert cm.phase_spacing(t, ports, F0).error_deg == pytest.approx(30, abs=0.5)


def test_segment_amplitudes_hold_through_a_slow_drift():
    # 0.4% linear chirp over 4 ns: one DFT over the window loses the 3rd harmonic, segments do not
    t = np.linspace(0, 4e-9, 160001)
    f0 = 32e9 * (1 + 0.001 * t / 1e-9)
    phase = 2 * np.pi * np.cumsum(f0) * (t[1] - t[0])
    ref = np.cos(phase)
    out = 0.05 * np.cos(3 * phase) + 0.002 * np.cos(6 * phase)
    whole = cm.harmonic_amplitudes(t, out, cm.frequency(t, ref), [3, 6])
    parts = cm.segment_amplitudes(t, ref, out, [3, 6], (0, 4e-9))
    assert parts[3] == pytest.approx(0.05, rel=0.01)
    assert parts[6] == pytest.approx(0.002, rel=0.03)
    assert whole[3] < 0.97 * 0.05


def test_segment_amplitudes_need_a_whole_segment():
    t = np.linspace(0, 0.1e-9, 4001)
    x = np.cos(2 * np.pi * 32e9 * t)
    with pytest.raises(cm.MeasurementError):
        cm.segment_amplitudes(t, x, x, [1], (0, 0.1e-9))
