"""Synthetic runs of the vco and rejection benches, written as ngspice wrdata files.

The fundamentals are scaled down about ten times (3 to 5 GHz) so that a
whole bench fits in a few thousand rows; every figure scales with them
except the 10 ns wait, which is why the start-up constants are slower.
"""
from dataclasses import dataclass, field, replace

import numpy as np

from clovermeas import clover

PROBES = [*clover.PORTS, clover.OUT, "v(vdd)", "i(vs)", clover.VTUNE, "v(xdut.col)",
          *(e for _, e, _ in clover.HBTS.values()), *(b for _, _, b in clover.HBTS.values()),
          *clover.TUNING_GATES, *clover.BAND_GATES]

PORT_AMP = 0.4           # fundamental peak at each port
BASE_LEVEL = 0.95        # so Vbc peaks at 0.95 - (0.9 - 0.4) = 0.45 V
EMITTER_ON = 0.25
OFF_EMITTERS = {"b1": 0.40, "b2": 0.41, "c1": 0.42, "c2": 0.39}
SUPPLY_A = {"1": 0.040, "0": 0.025}
GATE_TOL = 0.02
# unwanted harmonics at OUT relative to the wanted one
UNWANTED = {"1": {1: 0.02, 2: 0.05, 4: 0.01, 5: 0.01, 6: 0.10},
            "0": {1: 0.10, 3: 0.05, 4: 0.20}}


@dataclass
class Run:
    mode: str
    f0: float
    out_amp: float
    t_mid: float              # start-up midpoint after the event
    tau: float = 0.8e-9
    stop: float = 25e-9
    event: float = 0.0
    vtune: float = 0.25
    old: tuple = None         # (mode, f0, out_amp) before a step
    gate_kick: dict = field(default_factory=dict)   # gate: (volts, tau) at the event
    skew_deg: float = 0.0     # P3 phase error in triple-push
    final: float = 1.0        # settled amplitude, share of the nominal one
    buffer_swing: float = 0.4
    drop_vector: str = None


TUNING_TAU = {1: 3.5e-9, 2: 3.8e-9, 3: 3.2e-9}
BAND_TAU = {1: 3.0e-9, 2: 2.8e-9, 3: 2.6e-9}


def grid(t_end, seed=0, dmin=0.05e-12, dmax=0.25e-12):
    """Random steps between dmin and dmax (ngspice-like TMAX 0.25 ps), ending at t_end."""
    steps = np.random.default_rng(seed).uniform(dmin, dmax, int(t_end / dmin) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end - dmin], t_end)


def ramp_kicks():
    kicks = {g: (0.6, TUNING_TAU[k]) for k, g in enumerate(clover.TUNING_GATES, start=1)}
    kicks.update({g: (-0.5, BAND_TAU[k]) for k, g in enumerate(clover.BAND_GATES, start=1)})
    return kicks


def gate_settled(volts, tau, f0, periods=2):
    """When the mean over `periods` periods of volts * exp(-t / tau) falls to GATE_TOL."""
    span = periods / f0
    gain = (np.exp(span / tau) - 1) / (span / tau)
    return tau * np.log(abs(volts) * gain / GATE_TOL)


def _logistic(t, mid, tau):
    return 1.0 / (1.0 + np.exp(-np.clip((t - mid) / tau, -60, 60)))


def _pattern(mode, amplitude, phase, skew_deg):
    if mode == "1":
        shifts = (0.0, -120.0, -240.0 + skew_deg)
        return [0.9 + PORT_AMP * amplitude * np.cos(phase + np.radians(s)) for s in shifts]
    return [0.9 + PORT_AMP * amplitude * np.cos(phase), 0.9 - PORT_AMP * amplitude * np.cos(phase),
            0.9 + 0.0 * phase]


def _out(mode, amplitude, out_amp, phase):
    n = clover.ORDER[mode]
    wave = out_amp * amplitude * np.cos(n * phase + 0.3)
    for k, share in UNWANTED[mode].items():
        wave = wave + share * out_amp * amplitude * np.cos(k * phase + 0.1 * k)
    return wave


def columns(run, seed=0):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, 5e-12, int(run.stop / 3e-12) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < run.stop - 1e-12], run.stop)
    after = t >= run.event
    phase = 2 * np.pi * run.f0 * (t - run.event)
    grow = run.final * _logistic(t, run.event + run.t_mid, run.tau) * after
    cols = {}
    ports = _pattern(run.mode, grow, phase, run.skew_deg)
    out = _out(run.mode, grow, run.out_amp, phase)
    swing = grow
    if run.old:
        old_mode, old_f0, old_amp = run.old
        decay = np.where(after, np.exp(-np.clip(t - run.event, 0, None) / 0.2e-9), 1.0)
        old_phase = 2 * np.pi * old_f0 * t
        old_ports = _pattern(old_mode, decay, old_phase, 0.0)
        ports = [p + q - 0.9 for p, q in zip(ports, old_ports)]
        out = out + _out(old_mode, decay, old_amp, old_phase)
        swing = np.maximum(grow, decay)
    for name, wave in zip(clover.PORTS, ports):
        cols[name] = wave
    cols[clover.OUT] = out
    cols["v(vdd)"] = np.full_like(t, 1.2)
    current = np.where(after, SUPPLY_A[run.mode], SUPPLY_A[run.old[0]] if run.old else 0.0)
    cols["i(vs)"] = -current
    cols[clover.VTUNE] = np.full_like(t, run.vtune) + 1e-4 * np.cos(phase)
    n = clover.ORDER[run.mode]
    cols["v(xdut.col)"] = 1.2 + run.buffer_swing * swing * np.cos(n * phase)
    for key, (_, emitter, base) in clover.HBTS.items():
        off = run.mode == "0" and key in OFF_EMITTERS
        level = OFF_EMITTERS[key] if off else (0.35 if key == "buf" else EMITTER_ON)
        cols[emitter] = level + (0.002 * np.cos(2 * phase) if off else 0.0 * phase)
        cols[base] = np.full_like(t, 0.9 if key == "buf" else BASE_LEVEL)
    for gate in (*clover.TUNING_GATES, *clover.BAND_GATES):
        level = run.vtune if gate in clover.TUNING_GATES else 0.0
        volts, tau = run.gate_kick.get(gate, (0.0, 1e-9))
        # the gates ride on nearly the whole port swing through the DC block
        ride = 0.3 * grow * np.cos(phase)
        cols[gate] = level + volts * np.exp(-np.clip(t - run.event, 0, None) / tau) * after + ride
    if run.drop_vector:
        cols.pop(run.drop_vector)
    return t, cols


def write(path, run, seed=0):
    t, cols = columns(run, seed)
    names = ["time", *(name for name in PROBES if name in cols)]
    data = np.column_stack([t, *(cols[name] for name in names[1:])])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{name:<17} " for name in names) + "\n")
        np.savetxt(fh, data, fmt="% .10e", delimiter=" ")


# THE BENCHES
F_TP = {"0": 3.2e9, "0.25": 3.1e9, "0.5": 3.0e9}
F_PP = {"0": 4.75e9, "0.25": 4.55e9, "0.5": 4.35e9}
OUT_TP = {"0": 0.10, "0.25": 0.08, "0.5": 0.09}
OUT_PP = {"0": 0.12, "0.25": 0.11, "0.5": 0.07}
MID_TP = {"0": 1.5e-9, "0.25": 2.0e-9, "0.5": 1.8e-9}
MID_PP = {"0": 1.2e-9, "0.25": 1.6e-9, "0.5": 2.2e-9}
STEP_AT = 3e-9


def vco_runs():
    runs = {}
    for tune in F_TP:
        runs[f"ramp_m1_v{tune}"] = Run("1", F_TP[tune], OUT_TP[tune], MID_TP[tune], vtune=float(tune),
                                       gate_kick=ramp_kicks())
        runs[f"ramp_m0_v{tune}"] = Run("0", F_PP[tune], OUT_PP[tune], MID_PP[tune], vtune=float(tune),
                                       gate_kick=ramp_kicks())
    step_kick = {g: (0.1, 0.5e-9) for g in clover.TUNING_GATES}
    runs["step_01"] = Run("1", F_TP["0.25"], OUT_TP["0.25"], 1.0e-9, tau=0.6e-9, event=STEP_AT,
                          old=("0", F_PP["0.25"], OUT_PP["0.25"]), gate_kick=step_kick)
    runs["step_10"] = Run("0", F_PP["0.25"], OUT_PP["0.25"], 1.5e-9, tau=0.6e-9, event=STEP_AT,
                          old=("1", F_TP["0.25"], OUT_TP["0.25"]), gate_kick=step_kick, buffer_swing=0.5)
    return runs


def write_bench(folder, runs, table=None):
    """Write every run and the run table (by default, each run's own stop and event)."""
    lines = ["run stop_s event_s"]
    for index, (name, run) in enumerate(runs.items()):
        write(folder / f"{name}.txt", run, seed=index)
        stop, event = (table or {}).get(name, (run.stop, run.event))
        lines.append(f"{name} {stop:.6E} {event:g}")
    (folder / clover.RUN_TABLE).write_text("\n".join(lines) + "\n")


def changed(runs, name, **changes):
    return {key: (replace(run, **changes) if key == name else run) for key, run in runs.items()}
