"""Figures of the vco bench from the runs it wrote in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clovermeas import (MeasurementError, band_figures, dbm_to_vpeak, envelope,  # noqa: E402
                        measure_run, port_amplitude, read_wrdata, worst)

TUNINGS = ("0", "0.25", "0.5")
ORDER = {"1": 3, "0": 2}
STEP_NS = 6.0
PHASE_TOL_DEG = 10.0
GATE_TOL_V = 0.02

# collector, emitter and base of every HBT
DEVICES = {
    "a1": ("v(xdut.p1)", "v(xdut.xcore.xa.e1)", "v(xdut.xcore.xa.b1)"),
    "a2": ("v(xdut.p2)", "v(xdut.xcore.xa.e2)", "v(xdut.xcore.xa.b2)"),
    "b1": ("v(xdut.p2)", "v(xdut.xcore.xb.e1)", "v(xdut.xcore.xb.b1)"),
    "b2": ("v(xdut.p3)", "v(xdut.xcore.xb.e2)", "v(xdut.xcore.xb.b2)"),
    "c1": ("v(xdut.p3)", "v(xdut.xcore.xc.e1)", "v(xdut.xcore.xc.b1)"),
    "c2": ("v(xdut.p1)", "v(xdut.xcore.xc.e2)", "v(xdut.xcore.xc.b2)"),
    "buf": ("v(xdut.col)", "v(xdut.xbuf.e)", "v(xdut.xbuf.b)"),
}
PORTS = ("v(xdut.p1)", "v(xdut.p2)", "v(xdut.p3)")
GATES = ("v(xdut.xcore.xv1.g)", "v(xdut.xcore.xv2.g)", "v(xdut.xcore.xv3.g)")


def stress(wave):
    vce = max(float(np.max(wave[c] - wave[e])) for c, e, _ in DEVICES.values())
    vbc = max(float(np.max(wave[b] - wave[c])) for c, _, b in DEVICES.values())
    return vce, vbc


def check_gates(wave, t0):
    """Every varactor gate must sit within 20 mV of VTUNE when the window opens."""
    i = int(np.searchsorted(wave.time, t0))
    worst_error = max(abs(float(wave[g][i] - wave["v(vtune)"][i])) for g in GATES)
    if worst_error > GATE_TOL_V:
        raise MeasurementError(f"varactor gate {1e3 * worst_error:.0f} mV from VTUNE at the window start")
    return worst_error


def measure(path, mode, t_event, reference=None):
    wave = read_wrdata(path)
    n = ORDER[mode]
    result = measure_run(wave, n, t_event, ports=("v(xdut.p1)", "v(xdut.p2)"), out="v(out)",
                         phase_ports=PORTS if mode == "1" else None)
    t0, t1 = result["window"]
    result["gate_error_v"] = check_gates(wave, t0)
    result["vce"], result["vbc"] = stress(wave)
    result["amp"] = port_amplitude(wave.time, wave["v(xdut.p1)"], result["f0_hz"], result["window"])
    inside = (wave.time >= t0) & (wave.time <= t1)
    power = wave["v(vdd)"] * -wave["i(vs)"]
    result["pdc_w"] = float(np.trapezoid(power[inside], wave.time[inside]) / (wave.time[inside][-1] - wave.time[inside][0]))
    if mode == "1" and result["phase"].error_deg > PHASE_TOL_DEG:
        raise MeasurementError(f"triple-push ports {result['phase'].error_deg:.0f} degrees off 120-degree spacing")
    if reference is not None:
        # time from the edge until the wanted harmonic stays above 90% of the ramp-started level
        tc, env = envelope(wave.time, wave["v(out)"], result["f0_hz"], n, periods=4)
        after = tc >= t_event
        below = np.nonzero(after & (env < 0.9 * reference))[0]
        if below.size and below[-1] >= env.size - 1:
            raise MeasurementError("wanted harmonic never reaches 90% of the ramp-started level")
        result["step_s"] = 0.0 if below.size == 0 else float(tc[below[-1] + 1] - t_event)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    failures = []
    runs = {}
    for mode in ("1", "0"):
        for tune in TUNINGS:
            name = f"ramp_m{mode}_v{tune}"
            try:
                runs[name] = measure(folder / f"{name}.txt", mode, 0.0)
            except (MeasurementError, OSError) as error:
                failures.append(f"{name}: {error}")

    for name, result in runs.items():
        print(f"{name}_fout_ghz = {result['fout_hz'] / 1e9:.4f}")
        print(f"{name}_pout_dbm = {result['pout_dbm']:.3f}")
        print(f"{name}_rej_db = {result['rej_db']:.3f}")
        print(f"{name}_amp_v = {result['amp']:.4f}")
        print(f"{name}_vbc_peak_v = {result['vbc']:.4f}")
        print(f"{name}_start_ns = {1e9 * result['startup_s']:.4f}")
        if "phase" in result:
            print(f"{name}_phase_err_deg = {result['phase'].error_deg:.3f}")

    bands = {}
    for key, mode in (("tp", "1"), ("pp", "0")):
        names = [f"ramp_m{mode}_v{tune}" for tune in TUNINGS]
        if all(name in runs for name in names):
            freqs = [runs[name]["fout_hz"] for name in names]
            bands[key] = (min(freqs), max(freqs))
            _, low_power = worst({name: runs[name]["pout_dbm"] for name in names}, "min")
            print(f"pout_{key}_min_dbm = {low_power:.3f}")
    if len(bands) == 2:
        figures = band_figures(bands)
        for key in ("range_pp_pct", "range_tp_pct", "overlap_pct", "combined_pct"):
            print(f"{key} = {figures[key]:.4f}")
        print(f"fout_min_ghz = {figures['fout_min'] / 1e9:.4f}")
        print(f"fout_max_ghz = {figures['fout_max'] / 1e9:.4f}")
    else:
        for key in ("tp", "pp"):
            if key in bands:
                low, high = bands[key]
                print(f"range_{key}_pct = {100 * (high - low) / ((high + low) / 2):.4f}")

    if len(runs) == 6:
        _, slowest = worst({name: result["startup_s"] for name, result in runs.items()}, "max")
        print(f"ramp_start_ns = {1e9 * slowest:.4f}")
    if "ramp_m1_v0.25" in runs:
        print(f"pdc_tp_mw = {1e3 * runs['ramp_m1_v0.25']['pdc_w']:.3f}")

    steps = {}
    for direction, end_mode in (("01", "1"), ("10", "0")):
        reference_run = runs.get(f"ramp_m{end_mode}_v0.25")
        if reference_run is None:
            failures.append(f"step_{direction}: no ramp-started reference")
            continue
        level = dbm_to_vpeak(reference_run["pout_dbm"])
        try:
            steps[direction] = measure(folder / f"step_{direction}.txt", end_mode, STEP_NS * 1e-9, level)
        except (MeasurementError, OSError) as error:
            failures.append(f"step_{direction}: {error}")
    for direction, result in steps.items():
        print(f"step_{direction}_start_ns = {1e9 * result['step_s']:.4f}")
    if len(steps) == 2:
        _, slowest = worst({key: result["step_s"] for key, result in steps.items()}, "max")
        print(f"step_start_ns = {1e9 * slowest:.4f}")

    every = list(runs.values()) + list(steps.values())
    if len(every) == 8:
        print(f"vce_peak_v = {max(result['vce'] for result in every):.4f}")
        print(f"vbc_peak_v = {max(result['vbc'] for result in every):.4f}")
        phases = [r["phase"].error_deg for r in every if "phase" in r]
        print(f"tp_phase_err_deg = {max(phases):.3f}")

    for failure in failures:
        print(f"failed: {failure}")
    # missing figures fail their rows, the others still count
    return 0


if __name__ == "__main__":
    sys.exit(main())
