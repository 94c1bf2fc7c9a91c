"""The vco and rejection post scripts on synthetic benches with known figures."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic_runs as synth
from clovermeas import clover

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("range_pp_pct", "range_tp_pct", "overlap_pct", "combined_pct", "fout_min_ghz",
           "fout_max_ghz", "pout_pp_min_dbm", "pout_tp_min_dbm", "ramp_start_ns", "step_start_ns",
           "vce_peak_v", "pdc_tp_mw")
LN9 = math.log(9)


def dbm(vpk):
    return 10 * math.log10(vpk ** 2 / 100 / 1e-3)


def post(script, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    values, failed = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("failed: "):
            failed.append(line[8:])
            continue
        name, value = line.split(" = ")
        assert name not in values, f"{name} printed twice"
        values[name] = float(value)
    return values, failed


def bench(folder, runs=None, table=None):
    synth.write_bench(folder, runs or synth.vco_runs(), table)
    return folder


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return post("vco_post.py", bench(tmp_path_factory.mktemp("vco")))


# ------------------------------------------------------------------ vco bench
def test_every_locked_figure(nominal):
    values, failed = nominal
    assert failed == []
    assert set(FIGURES) <= set(values)
    # bands: triple-push 9.0 to 9.6 GHz, push-push 8.7 to 9.5 GHz
    assert values["range_tp_pct"] == pytest.approx(100 * 0.6 / 9.3, abs=0.01)
    assert values["range_pp_pct"] == pytest.approx(100 * 0.8 / 9.1, abs=0.01)
    assert values["overlap_pct"] == pytest.approx(100 * 0.5 / 9.5, abs=0.01)
    assert values["combined_pct"] == pytest.approx(100 * 0.9 / 9.15, abs=0.01)
    assert values["fout_min_ghz"] == pytest.approx(8.7, abs=1e-3)
    assert values["fout_max_ghz"] == pytest.approx(9.6, abs=1e-3)
    # lowest power: VTUNE 0.25 V in triple-push, 0.5 V in push-push
    assert values["pout_tp_min_dbm"] == pytest.approx(dbm(0.08), abs=0.05)
    assert values["pout_pp_min_dbm"] == pytest.approx(dbm(0.07), abs=0.05)
    # slowest ramp: push-push at 0.5 V; slowest step: 1 to 0
    assert values["ramp_start_ns"] == pytest.approx(2.2 + 0.8 * LN9, abs=0.1)
    assert values["step_start_ns"] == pytest.approx(1.5 + 0.6 * LN9, abs=0.15)
    # the buffer of step_10 swings 0.1 V further than any other run
    assert values["vce_peak_v"] == pytest.approx(1.2 + 0.5 - 0.35, abs=0.006)
    assert values["pdc_tp_mw"] == pytest.approx(1.2 * 40, abs=0.05)


def test_per_run_figures(nominal):
    values, _ = nominal
    for tune in synth.F_TP:
        run = clover.label(f"ramp_m1_v{tune}")
        assert values[f"{run}_fout_ghz"] == pytest.approx(3 * synth.F_TP[tune] / 1e9, abs=1e-3)
        assert values[f"{run}_pout_dbm"] == pytest.approx(dbm(synth.OUT_TP[tune]), abs=0.05)
        assert values[f"{run}_rej_db"] == pytest.approx(20.0, abs=0.05)          # 6f at -20 dB
        assert values[f"{run}_rej_order"] == 6
        assert values[f"{run}_start_ns"] == pytest.approx(synth.MID_TP[tune] * 1e9 + 0.8 * LN9, abs=0.1)
        assert values[f"{run}_amp_v"] == pytest.approx(synth.PORT_AMP, abs=1e-3)
        assert values[f"{run}_vbc_peak_v"] == pytest.approx(0.45, abs=0.005)
        assert values[f"{run}_phase_err_deg"] < 0.1
        for pair in ("p12", "p23", "p31"):
            assert values[f"{run}_{pair}_deg"] == pytest.approx(120, abs=0.1)
        # tuning gate 2 settles last (tau 3.8 ns from 0.6 V)
        assert values[f"{run}_gate_settle_ns"] == pytest.approx(
            1e9 * synth.gate_settled(0.6, synth.TUNING_TAU[2], synth.F_TP[tune]), abs=0.05)
    for tune in synth.F_PP:
        run = clover.label(f"ramp_m0_v{tune}")
        assert values[f"{run}_fout_ghz"] == pytest.approx(2 * synth.F_PP[tune] / 1e9, abs=1e-3)
        assert values[f"{run}_rej_db"] == pytest.approx(20 * math.log10(5), abs=0.05)   # 4f at -14 dB
        assert values[f"{run}_rej_order"] == 4
        assert values[f"{run}_p12_deg"] == pytest.approx(180, abs=0.1)
        assert values[f"{run}_pdc_mw"] == pytest.approx(1.2 * 25, abs=0.05)
        for key, level in synth.OFF_EMITTERS.items():
            assert values[f"{run}_{key}_emitter_min_v"] == pytest.approx(level - 0.002, abs=1e-4)
        assert f"{run}_p23_deg" not in values
    assert values["step_01_start_ns"] == pytest.approx(1.0 + 0.6 * LN9, abs=0.15)
    assert values["step_10_start_ns"] == pytest.approx(1.5 + 0.6 * LN9, abs=0.15)


def test_worst_runs_in_the_other_order(tmp_path):
    # slowest ramp now the first run, slowest step 0 to 1, highest Vce in the first run
    runs = synth.changed(synth.vco_runs(), "ramp_m1_v0", t_mid=2.6e-9, buffer_swing=0.55)
    runs = synth.changed(runs, "step_01", t_mid=2.5e-9)
    runs = synth.changed(runs, "step_10", t_mid=1.0e-9, buffer_swing=0.4)
    values, failed = post("vco_post.py", bench(tmp_path, runs))
    assert failed == []
    assert values["ramp_start_ns"] == pytest.approx(2.6 + 0.8 * LN9, abs=0.1)
    assert values["step_start_ns"] == pytest.approx(2.5 + 0.6 * LN9, abs=0.15)
    assert values["vce_peak_v"] == pytest.approx(1.2 + 0.55 - 0.35, abs=0.006)


def test_run_cut_short_fails(tmp_path):
    # a clean file that ends at a row boundary, as ngspice leaves it after 'timestep too small'
    bench(tmp_path)
    path = tmp_path / "ramp_m1_v0.5.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) - 200]))
    values, failed = post("vco_post.py", tmp_path)
    assert any(f.startswith("ramp_m1_v0.5:") and "before its stop time" in f for f in failed)
    for name in ("range_tp_pct", "pout_tp_min_dbm", "overlap_pct", "combined_pct",
                 "ramp_start_ns", "vce_peak_v"):
        assert name not in values
    assert "ramp_m1_v0p5_fout_ghz" not in values
    assert values["range_pp_pct"] == pytest.approx(100 * 0.8 / 9.1, abs=0.01)
    assert "step_start_ns" in values and "pdc_tp_mw" in values


def test_stop_time_comes_from_the_run_table(tmp_path):
    # the same files, but the deck asked for 26 ns: every run is short
    table = {name: (26e-9, run.event) for name, run in synth.vco_runs().items()}
    values, failed = post("vco_post.py", bench(tmp_path, table=table))
    assert len([f for f in failed if "before its stop time" in f]) == 8
    assert not set(FIGURES) & set(values)


def test_ramp_run_held_by_a_longer_run(tmp_path):
    # the deck writes the tt ramp run at VTUNE 0.25 V as the first part of a step run; here the
    # holder is the same run continued to 25 ns, and the held run stops at 20 ns
    bench(tmp_path)
    (tmp_path / "ramp_m0_v0.25.txt").rename(tmp_path / "hold.txt")
    table = (tmp_path / clover.RUN_TABLE).read_text().splitlines()
    table = [line for line in table if not line.startswith("ramp_m0_v0.25 ")]
    table += ["hold 25n 0", "ramp_m0_v0.25 20n 0 hold"]
    (tmp_path / clover.RUN_TABLE).write_text("\n".join(table) + "\n")
    values, failed = post("vco_post.py", tmp_path)
    assert failed == []
    assert values["ramp_m0_v0p25_fout_ghz"] == pytest.approx(2 * 4.55, abs=0.01)
    assert values["range_pp_pct"] == pytest.approx(100 * 0.8 / 9.1, abs=0.01)
    assert "step_start_ns" in values


def test_uneven_triple_push_fails(tmp_path):
    runs = synth.changed(synth.vco_runs(), "ramp_m1_v0", skew_deg=15.0)
    values, failed = post("vco_post.py", bench(tmp_path, runs))
    assert any(f.startswith("ramp_m1_v0:") and "120-degree" in f for f in failed)
    # the spacing is still printed, the run's figures are not
    assert values["ramp_m1_v0_phase_err_deg"] == pytest.approx(15, abs=0.2)
    # P3 lags P2 by 105 degrees, so P1 lags P3 by 135
    assert values["ramp_m1_v0_p12_deg"] == pytest.approx(120, abs=0.2)
    assert values["ramp_m1_v0_p23_deg"] == pytest.approx(105, abs=0.2)
    assert values["ramp_m1_v0_p31_deg"] == pytest.approx(135, abs=0.2)
    assert "ramp_m1_v0_fout_ghz" not in values and "range_tp_pct" not in values
    assert "ramp_start_ns" not in values
    assert "range_pp_pct" in values


def test_step_judged_against_ramp_reference(tmp_path):
    # settles at 85% of the ramp-started level: its own level would give a time, the reference none
    runs = synth.changed(synth.vco_runs(), "step_10", final=0.85)
    values, failed = post("vco_post.py", bench(tmp_path, runs))
    assert any(f.startswith("step_10:") and "never stays above" in f for f in failed)
    assert "step_start_ns" not in values and "step_01_start_ns" in values


def test_step_without_reference(tmp_path):
    runs = synth.vco_runs()
    del runs["ramp_m0_v0.25"]
    values, failed = post("vco_post.py", bench(tmp_path, runs))
    assert any(f.startswith("step_10:") and "ramp-started" in f for f in failed)
    assert "step_10_start_ns" not in values and "step_10_fout_ghz" in values
    assert "step_start_ns" not in values and "vce_peak_v" not in values
    assert "ramp_start_ns" not in values and "pdc_tp_mw" in values


def test_missing_band_gate_fails(tmp_path):
    runs = synth.changed(synth.vco_runs(), "ramp_m0_v0", drop_vector=clover.BAND_GATES[1])
    values, failed = post("vco_post.py", bench(tmp_path, runs))
    assert any(f.startswith("ramp_m0_v0:") and "xv2.gb" in f for f in failed)
    assert "range_pp_pct" not in values and "range_tp_pct" in values


def test_gate_never_settles_fails(tmp_path):
    kicks = {**synth.ramp_kicks(), clover.BAND_GATES[2]: (-0.5, 30e-9)}
    runs = synth.changed(synth.vco_runs(), "ramp_m1_v0.25", gate_kick=kicks)
    values, failed = post("vco_post.py", bench(tmp_path, runs))
    assert any(f.startswith("ramp_m1_v0.25:") and "xv3.gb" in f and "from its level" in f
               for f in failed)
    assert "pdc_tp_mw" not in values and "step_start_ns" not in values


def test_missing_run_table(tmp_path):
    bench(tmp_path)
    (tmp_path / clover.RUN_TABLE).unlink()
    values, failed = post("vco_post.py", tmp_path)
    assert values == {} and failed and "run table" in failed[0]


# ------------------------------------------------------------ rejection bench
def rejection_runs(**changes):
    runs = {name: run for name, run in synth.vco_runs().items() if name.endswith("_v0.25")}
    return synth.changed(runs, "ramp_m1_v0.25", **changes) if changes else runs


def test_rejection_figures(tmp_path):
    values, failed = post("rejection_post.py", bench(tmp_path, rejection_runs()))
    assert failed == []
    assert values["rej_tp_db"] == pytest.approx(20.0, abs=0.05)
    assert values["rej_pp_db"] == pytest.approx(20 * math.log10(5), abs=0.05)
    assert values["ramp_m1_v0p25_rej_order"] == 6 and values["ramp_m0_v0p25_rej_order"] == 4
    assert values["ramp_m1_v0p25_phase_err_deg"] < 0.1
    assert values["ramp_m1_v0p25_port_spread_pct"] < 0.1


def test_rejection_strong_second_harmonic(tmp_path):
    # the 2nd at -12 dB now beats the 6th at -20 dB
    unwanted = dict(synth.UNWANTED["1"])
    synth.UNWANTED["1"][2] = 0.25
    try:
        values, failed = post("rejection_post.py", bench(tmp_path, rejection_runs()))
    finally:
        synth.UNWANTED["1"].clear()
        synth.UNWANTED["1"].update(unwanted)
    assert values["rej_tp_db"] == pytest.approx(20 * math.log10(4), abs=0.05)
    assert values["ramp_m1_v0p25_rej_order"] == 2


def test_rejection_uneven_ports_fail(tmp_path):
    values, failed = post("rejection_post.py", bench(tmp_path, rejection_runs(skew_deg=-12.0)))
    assert "rej_tp_db" not in values and "rej_pp_db" in values
    assert any("rej_tp_db" in f and "120-degree" in f for f in failed)
    assert values["ramp_m1_v0p25_phase_err_deg"] == pytest.approx(12, abs=0.2)


def test_rejection_cut_run_fails(tmp_path):
    bench(tmp_path, rejection_runs())
    path = tmp_path / "ramp_m0_v0.25.txt"
    data = path.read_text().splitlines(keepends=True)
    path.write_text("".join(data[:-1]))
    values, failed = post("rejection_post.py", tmp_path)
    assert "rej_pp_db" not in values and "rej_tp_db" in values
    assert any("ramp_m0_v0.25" in f and "before its stop time" in f for f in failed)


def test_synthetic_gate_formula():
    # the helper the tests lean on: exp decay averaged over two periods
    f0, tau, volts = 3e9, 3e-9, 0.6
    t = np.linspace(0, 30e-9, 300001)
    span = 2 / f0
    settle = synth.gate_settled(volts, tau, f0)
    i = np.searchsorted(t, settle)
    inside = (t > t[i] - span) & (t <= t[i])
    assert np.mean(volts * np.exp(-t[inside] / tau)) == pytest.approx(0.02, rel=1e-3)
