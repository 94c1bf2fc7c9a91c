"""measure_run end to end on a synthetic ngspice-format file: event, 10 ns wait, settled window."""
import numpy as np
import pytest

import clovermeas as cm

F0, T_EV = 31e9, 0.5e-9


def write_wrdata(path, names, cols):
    # the layout ngspice writes with wr_singlescale + wr_vecnames
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        np.savetxt(fh, np.column_stack(cols), fmt="% .8e", delimiter=" ")


def make_run(tmp_path, grow_to_end=False):
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.15e-12, 0.25e-12, 80000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= 12e-9]
    w = 2 * np.pi * F0
    t_mid = 10.8e-9 if grow_to_end else 2e-9
    a = 1 / (1 + np.exp(-(t - t_mid) / 0.15e-9))          # start-up after the event
    ports = [0.9 + 0.5 * a * np.cos(w * t - np.radians(120 * i)) for i in range(3)]
    out = a ** 3 * (0.1 * np.cos(3 * w * t) + 0.004 * np.cos(w * t) + 0.012 * np.cos(6 * w * t))
    path = tmp_path / "run.txt"
    write_wrdata(path, ["time", "v(p1)", "v(p2)", "v(p3)", "v(out)"], [t] + ports + [out])
    return str(path)


def test_measure_run_triple_push(tmp_path):
    r = cm.measure_run(make_run(tmp_path), n=3, t_event=T_EV, wait=10e-9,
                       phase_ports=["v(p1)", "v(p2)", "v(p3)"])
    assert r["f0_hz"] == pytest.approx(F0, rel=1e-4)
    assert r["fout_hz"] == pytest.approx(3 * F0, rel=1e-4)
    assert r["pout_dbm"] == pytest.approx(10 * np.log10(0.1 ** 2 / 100 / 1e-3), abs=0.05)
    assert r["rej_worst_order"] == 6
    assert r["rej_db"] == pytest.approx(20 * np.log10(0.1 / 0.012), abs=0.05)
    assert r["harmonics_dbm"][1] == pytest.approx(10 * np.log10(0.004 ** 2 / 0.1), abs=0.1)
    # 90 % of a^3: a = 0.9^(1/3); t = t_mid + tau ln(a / (1 - a))
    a90 = 0.9 ** (1 / 3)
    assert r["startup_s"] == pytest.approx(2e-9 + 0.15e-9 * np.log(a90 / (1 - a90)) - T_EV,
                                           abs=1 / F0)
    assert r["phase"].error_deg < 0.5
    assert r["window"] == pytest.approx((10.5e-9, 12e-9))


def test_measure_run_unsettled_raises(tmp_path):
    with pytest.raises(cm.MeasurementError, match="not settled"):
        cm.measure_run(make_run(tmp_path, grow_to_end=True), n=3, t_event=T_EV, wait=10e-9)


def test_measure_run_stop_time_and_diagnostics(tmp_path):
    path = make_run(tmp_path, grow_to_end=True)
    with pytest.raises(cm.MeasurementError, match="before its stop time"):
        cm.measure_run(path, n=3, t_event=T_EV, wait=10e-9, t_stop=12.5e-9)
    # an unsettled run still hands back what it measured on the way
    with pytest.raises(cm.MeasurementError, match="not settled") as caught:
        cm.measure_run(path, n=3, t_event=T_EV, wait=10e-9, t_stop=11.99e-9,
                       phase_ports=["v(p1)", "v(p2)", "v(p3)"])
    found = caught.value.found
    assert found["window"] == pytest.approx((10.5e-9, 12e-9))
    assert found["f0_hz"] == pytest.approx(F0, rel=1e-3)
    assert found["phase"].error_deg < 0.5
    assert "pout_dbm" not in found and "startup_s" not in found
