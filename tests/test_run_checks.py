"""Run table, stop time, gate settling, window, start-up against a reference,
port lags, stress and supply power."""
import numpy as np
import pytest

import clovermeas as cm
from synthetic_runs import grid
from clovermeas import MeasurementError, clover

F0 = 30e9
W = 2 * np.pi * F0


def write(path, names, cols):
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<17} " for n in names) + "\n")
        np.savetxt(fh, np.column_stack(cols), fmt="% .10e", delimiter=" ")
    return path


# ------------------------------------------------------------- run table
@pytest.mark.parametrize("text, value", [
    ("1.7E-08", 17e-9), ("17n", 17e-9), ("0.25p", 0.25e-12), ("13ns", 13e-9),
    ("0", 0.0), ("2.5e-9", 2.5e-9), ("1meg", 1e6), ("1m", 1e-3), ("-3u", -3e-6),
])
def test_spice_number(text, value):
    assert cm.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "n17", "1.7E-0x8", "nan", "1,5n"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasurementError):
        cm.spice_number(text)


def test_run_table(tmp_path):
    path = tmp_path / "runs.txt"
    path.write_text("run stop_s event_s\nramp_m1_v0 1.7E-08 0\nstep_01 25n 1.3E-08\n")
    assert cm.read_run_table(path) == {"ramp_m1_v0": (pytest.approx(17e-9), 0.0, "ramp_m1_v0"),
                                       "step_01": (pytest.approx(25e-9), pytest.approx(13e-9), "step_01")}


def test_run_held_by_another(tmp_path):
    # a run that another repeats up to its own stop is cut from that run's file
    t = grid(0.4e-9, seed=2)
    write(tmp_path / "step_01.txt", ["time", "v(out)"], [t, np.cos(W * t)])
    (tmp_path / "runs.txt").write_text("run stop_s event_s\nstep_01 0.4n 0.25n\nramp_m0_v0.25 0.25n 0 step_01\n")
    table = clover.run_table(tmp_path)
    assert table["ramp_m0_v0.25"] == (pytest.approx(0.25e-9), 0.0, "step_01")
    held = clover.load(tmp_path, "ramp_m0_v0.25", table)
    assert held.time[-2] < 0.25e-9 <= held.time[-1] < 0.26e-9
    assert len(clover.load(tmp_path, "step_01", table).time) == len(t)
    # the holder cut short before the held run's stop fails both
    lines = (tmp_path / "step_01.txt").read_text().splitlines(keepends=True)
    keep = 1 + int(np.sum(t < 0.2e-9))
    (tmp_path / "step_01.txt").write_text("".join(lines[:keep]))
    for name in ("ramp_m0_v0.25", "step_01"):
        with pytest.raises(MeasurementError, match="before its stop time"):
            clover.load(tmp_path, name, table)


@pytest.mark.parametrize("text, words", [
    ("", "header"),
    ("ramp_m1_v0 1.7E-08 0\n", "header"),
    ("run stop_s event_s\n", "no runs"),
    ("run stop_s event_s\nramp_m1_v0 1.7E-08\n", "2 words"),
    ("run stop_s event_s\nramp_m1_v0 1.7E-0x 0\n", "not a number"),
    ("run stop_s event_s\nstep_01 13n 25n\n", "not inside"),
    ("run stop_s event_s\nramp_m0_v0.25 16n 0 step_01\n", "not a run of its own"),
    ("run stop_s event_s\nstep_01 31n 16n\nramp_m0_v0.25 32n 0 step_01\n", "after step_01"),
    ("run stop_s event_s\nstep_01 31n 16n x\nramp_m0_v0.25 16n 0 step_01\n", "not a run of its own"),
    ("run stop_s event_s\nramp_m1_v0 1.7E-08 0 a b\n", "5 words"),
])
def test_run_table_garbled(tmp_path, text, words):
    path = tmp_path / "runs.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=words):
        cm.read_run_table(path)
    with pytest.raises(MeasurementError, match="no run table"):
        cm.read_run_table(tmp_path / "nothing.txt")


def test_file_cut_at_a_row_boundary_fails(tmp_path):
    t = grid(0.4e-9, seed=1)
    path = write(tmp_path / "run.txt", ["time", "v(out)"], [t, np.cos(W * t)])
    whole = cm.read_wrdata(path)
    assert cm.require_complete(whole, 0.4e-9) is whole
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))          # one time point short, still a clean file
    cut = cm.read_wrdata(path)
    with pytest.raises(MeasurementError, match="before its stop time"):
        cm.require_complete(cut, 0.4e-9)
    with pytest.raises(MeasurementError):
        cm.require_complete(whole, float("nan"))


# ---------------------------------------------------------- gate settling
def test_moving_mean():
    t = grid(1e-9, seed=2)
    x = 0.3 + 0.5 * np.cos(W * t + 1.0) + 0.2 * np.cos(3 * W * t) + 2e8 * t
    tm, mean = cm.moving_mean(t, x, 2 / F0)
    # whole periods null every tone; a ramp reads its value half a span back
    assert tm[0] >= 2 / F0
    assert mean == pytest.approx(0.3 + 2e8 * (tm - 1 / F0), abs=2e-4)
    with pytest.raises(MeasurementError):
        cm.moving_mean(t, x, 2e-9)


def gate(t, level, volts, tau, ride=0.25):
    return level + volts * np.exp(-t / tau) + ride * np.cos(W * t + 0.4)


def settle(volts, tau, span=2 / F0, tol=0.02):
    gain = (np.exp(span / tau) - 1) / (span / tau)
    return tau * np.log(abs(volts) * gain / tol)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_gate_settle_time(order):
    t = grid(6e-9, seed=3)
    vtune = 0.25 + 1e-4 * np.cos(W * t)
    gates = [gate(t, vtune, 0.6, 1.0e-9),       # tuning gate, from above
             gate(t, 0.0, -0.5, 1.3e-9),        # band gate, from below: the last one
             gate(t, vtune, 0.3, 0.8e-9)]
    levels = [vtune, 0.0, vtune]
    pick = [gates[k] for k in order], [levels[k] for k in order]
    assert cm.gate_settle_time(t, *pick, F0) == pytest.approx(settle(-0.5, 1.3e-9), abs=2e-12)
    # a wrong sign on the band gate's level would never settle
    with pytest.raises(MeasurementError, match="from its level"):
        cm.gate_settle_time(t, [gates[1]], [0.5], F0)


def test_gate_settle_raw_swing_ignored():
    t = grid(3e-9, seed=4)
    quiet = gate(t, 0.25, 0.0, 1e-9, ride=0.4)     # settled, swinging 0.8 V pp
    assert cm.gate_settle_time(t, [quiet], [0.25], F0) == pytest.approx(2 / F0, abs=1e-12)


def test_gate_settle_bad_input():
    t = grid(2e-9, seed=5)
    g = gate(t, 0.25, 0.6, 3e-9)
    with pytest.raises(MeasurementError, match="still"):
        cm.gate_settle_time(t, [g], [0.25], F0)                 # 3 ns tau: 0.3 V left at 2 ns
    with pytest.raises(MeasurementError):
        cm.gate_settle_time(t, [g, g], [0.25], F0)
    with pytest.raises(MeasurementError):
        cm.gate_settle_time(t, [], [], F0)
    with pytest.raises(MeasurementError):
        cm.gate_settle_time(t, [np.where(t > 1e-9, np.nan, g)], [0.25], F0)


def test_window_opens_at_the_later_of_wait_and_gates():
    t = grid(2e-9, seed=6, dmin=1e-12, dmax=2e-12)
    assert cm.settled_window(t, 0.1e-9, wait=1e-9) == pytest.approx((1.1e-9, 2e-9))
    assert cm.settled_window(t, 0.1e-9, wait=1e-9, t_open=1.4e-9) == pytest.approx((1.4e-9, 2e-9))
    assert cm.settled_window(t, 0.1e-9, wait=1e-9, t_open=0.5e-9) == pytest.approx((1.1e-9, 2e-9))
    with pytest.raises(MeasurementError):
        cm.settled_window(t, 0.1e-9, wait=1e-9, t_open=2.1e-9)


# --------------------------------------------------------------- start-up
def startup_wave(final, mid=1.5e-9, tau=0.1e-9):
    t = grid(4e-9, seed=7)
    env = final * 0.2 / (1 + np.exp(-(t - mid) / tau))
    return t, env * np.cos(3 * W * t + 0.4) + 0.3 * np.cos(W * t)


def test_startup_against_a_reference():
    win = (3e-9, 4e-9)
    t, out = startup_wave(1.0)
    own = cm.startup_time(t, out, F0, 3, 0.5e-9, win)
    assert own == pytest.approx(1.0e-9 + 0.1e-9 * np.log(9), abs=1 / F0)
    # a reference at half the level is met 0.1 ns ln(81/19) after the mid point
    half = cm.startup_time(t, out, F0, 3, 0.5e-9, win, level=0.1)
    assert half == pytest.approx(1.0e-9 - 0.1e-9 * np.log(1 / 0.45 - 1), abs=1 / F0)
    assert half < own
    level, spread = cm.settled_level(t, out, F0, 3, win)
    assert level == pytest.approx(0.2, rel=1e-3) and spread < 1e-3
    # settled at 85% of the reference: never
    t, out = startup_wave(0.85)
    with pytest.raises(MeasurementError, match="never"):
        cm.startup_time(t, out, F0, 3, 0.5e-9, win, level=0.2)
    with pytest.raises(MeasurementError):
        cm.startup_time(t, out, F0, 3, 0.5e-9, win, level=-0.2)


# ------------------------------------------------------------- port lags
@pytest.mark.parametrize("sense", [1, -1])
def test_port_lags_and_spread(sense):
    t = grid(1e-9, seed=8)
    shifts, amps = (0, 110, 245), (0.5, 0.45, 0.55)
    ports = [0.9 + a * np.cos(W * t - sense * np.radians(s)) for s, a in zip(shifts, amps)]
    ps = cm.phase_spacing(t, ports, F0)
    assert ps.lag_deg == pytest.approx((110, 135, 115), abs=0.2)
    assert ps.error_deg == pytest.approx(15, abs=0.2)
    assert ps.amp_spread == pytest.approx(0.1 / 0.5, abs=1e-3)


# ------------------------------------------------------- stress and power
def test_stress_picks_the_worst_device():
    t = grid(0.3e-9, seed=9)
    cols = {"time": t}
    for key, (collector, emitter, base) in clover.HBTS.items():
        cols[collector] = 1.2 + 0.3 * np.cos(W * t)
        cols[emitter] = np.full_like(t, 0.3)
        cols[base] = np.full_like(t, 0.95)
    cols["v(xdut.xcore.xb.e2)"] = np.full_like(t, 0.1)        # b2: Vce 1.4
    cols["v(xdut.xcore.xc.b1)"] = np.full_like(t, 1.05)       # c1: Vbc 0.15
    wave = cm.Wave(list(cols), np.column_stack(list(cols.values())))
    assert clover.stress(wave) == {"vce_peak_v": pytest.approx(1.4, abs=1e-3),
                                   "vbc_peak_v": pytest.approx(0.15, abs=1e-3)}
    cols["v(xdut.xbuf.e)"] = np.full_like(t, -0.1)            # now the buffer: 1.6
    wave = cm.Wave(list(cols), np.column_stack(list(cols.values())))
    assert clover.stress(wave)["vce_peak_v"] == pytest.approx(1.6, abs=1e-3)
    del cols["v(xdut.col)"]
    wave = cm.Wave(list(cols), np.column_stack(list(cols.values())))
    with pytest.raises(MeasurementError, match="xdut.col"):
        clover.stress(wave)


def test_mean_power():
    t = grid(1e-9, seed=10)
    volts = 1.2 + 0.01 * np.cos(W * t)
    amps = 0.04 + 0.005 * np.cos(W * t)
    assert cm.mean_power(t, volts, amps, (0.1e-9, 0.1e-9 + 20 / F0)) == pytest.approx(
        1.2 * 0.04 + 0.5 * 0.01 * 0.005, rel=1e-4)
    with pytest.raises(MeasurementError):
        cm.mean_power(t, volts, amps, (2e-9, 3e-9))
