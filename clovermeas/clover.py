"""The Clover VCO's probes and the figures of one run of its transient benches.

The vector names are those of the probe list in benches/clover_bench.inc.
"""
import math
import os

import numpy as np

from .errors import MeasurementError
from .run import OWN, mean_power, measure_run
from .wrdata import first_part, read_run_table, read_wrdata, require_complete

PORTS = ("v(xdut.p1)", "v(xdut.p2)", "v(xdut.p3)")
OUT = "v(out)"
VTUNE = "v(vtune)"
TUNING_GATES = ("v(xdut.xcore.xv1.g)", "v(xdut.xcore.xv2.g)", "v(xdut.xcore.xv3.g)")
BAND_GATES = ("v(xdut.xcore.xv1.gb)", "v(xdut.xcore.xv2.gb)", "v(xdut.xcore.xv3.gb)")
GATES = tuple((gate, VTUNE) for gate in TUNING_GATES) + tuple((gate, 0.0) for gate in BAND_GATES)

# collector, emitter and base of every HBT
HBTS = {
    "a1": ("v(xdut.p1)", "v(xdut.xcore.xa.e1)", "v(xdut.xcore.xa.b1)"),
    "a2": ("v(xdut.p2)", "v(xdut.xcore.xa.e2)", "v(xdut.xcore.xa.b2)"),
    "b1": ("v(xdut.p2)", "v(xdut.xcore.xb.e1)", "v(xdut.xcore.xb.b1)"),
    "b2": ("v(xdut.p3)", "v(xdut.xcore.xb.e2)", "v(xdut.xcore.xb.b2)"),
    "c1": ("v(xdut.p3)", "v(xdut.xcore.xc.e1)", "v(xdut.xcore.xc.b1)"),
    "c2": ("v(xdut.p1)", "v(xdut.xcore.xc.e2)", "v(xdut.xcore.xc.b2)"),
    "buf": ("v(xdut.col)", "v(xdut.xbuf.e)", "v(xdut.xbuf.b)"),
}
OFF_HBTS = ("b1", "b2", "c1", "c2")

ORDER = {"1": 3, "0": 2}
MODE_NAME = {"1": "triple-push", "0": "push-push"}
RUN_TABLE = "runs.txt"


def run_table(folder):
    return read_run_table(os.path.join(folder, RUN_TABLE))


def load(folder, name, table):
    """The waveforms of one run, which must reach the stop time in the run table.

    A run held as the first part of another is cut from that run's file.
    """
    if name not in table:
        raise MeasurementError(f"no line for {name} in the run table")
    run = table[name]
    wave = require_complete(read_wrdata(os.path.join(folder, f"{run.source}.txt")), run.stop)
    return wave if run.source == name else first_part(wave, run.stop)


def stress(wave):
    """Largest Vce and Vbc of any HBT, on or off, over the whole run."""
    vce = max(float(np.max(wave[c] - wave[e])) for c, e, _ in HBTS.values())
    vbc = max(float(np.max(wave[b] - wave[c])) for c, _, b in HBTS.values())
    return {"vce_peak_v": vce, "vbc_peak_v": vbc}


def _extras(wave, mode, found):
    """Supply power and, in push-push, the off emitters over the settled window."""
    window = found.get("window")
    if window is None:
        return
    inside = (wave.time >= window[0]) & (wave.time <= window[1])
    if mode == "0":
        found["off_emitter_min_v"] = {key: float(np.min(wave[HBTS[key][1]][inside])) for key in OFF_HBTS}
    found["pdc_w"] = mean_power(wave.time, wave["v(vdd)"], -wave["i(vs)"], window)


def measure(wave, mode, t_event, t_stop, startup_level=OWN, gates=GATES):
    """Figures of one run in mode '1' (triple-push) or '0' (push-push).

    A triple-push run is judged for its port spacing; a push-push run
    reports the spacing of P1 and P2 (180 degrees) for information.
    """
    phase_ports = PORTS if mode == "1" else PORTS[:2]
    try:
        found = measure_run(wave, ORDER[mode], t_event, ports=PORTS[:2], out=OUT, t_stop=t_stop,
                            gates=gates, phase_ports=phase_ports, startup_level=startup_level)
    except MeasurementError as error:
        _extras(wave, mode, error.found)
        raise
    _extras(wave, mode, found)
    return found


def label(name):
    """A run's name as a figure prefix (ramp_m1_v0.25 -> ramp_m1_v0p25)."""
    return name.replace(".", "p")


def report(name, found, mode):
    """The lines 'name_figure = value' of one run, for what was measured."""
    lines = []
    name = label(name)

    def put(key, value, digits):
        if value is not None and math.isfinite(value):
            lines.append(f"{name}_{key} = {value:.{digits}f}")

    put("fout_ghz", found.get("fout_hz", math.nan) / 1e9, 4)
    put("pout_dbm", found.get("pout_dbm"), 3)
    put("rej_db", found.get("rej_db"), 3)
    if "rej_worst_order" in found:
        lines.append(f"{name}_rej_order = {found['rej_worst_order']}")
    put("amp_v", found.get("amp_v"), 4)
    put("start_ns", 1e9 * found["startup_s"] if "startup_s" in found else None, 4)
    put("gate_settle_ns", 1e9 * found["gates_settled_s"] if "gates_settled_s" in found else None, 3)
    put("vce_peak_v", found.get("vce_peak_v"), 4)
    put("vbc_peak_v", found.get("vbc_peak_v"), 4)
    put("pdc_mw", 1e3 * found["pdc_w"] if "pdc_w" in found else None, 3)
    if "phase" in found:
        phase = found["phase"]
        pairs = ("p12", "p23", "p31") if mode == "1" else ("p12",)
        put("phase_err_deg", phase.error_deg, 2)
        for pair, lag in zip(pairs, phase.lag_deg):
            put(f"{pair}_deg", lag, 2)
        put("port_spread_pct", 100 * phase.amp_spread, 2)
    for key, value in found.get("off_emitter_min_v", {}).items():
        put(f"{key}_emitter_min_v", value, 4)
    return lines
