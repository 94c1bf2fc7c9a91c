"""Figures of the vco bench from the runs it wrote in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clovermeas import MeasurementError, band_figures, band_range_pct, clover, worst  # noqa: E402

TUNINGS = ("0", "0.25", "0.5")
RAMPS = {f"ramp_m{mode}_v{tune}": mode for mode in ("1", "0") for tune in TUNINGS}
STEPS = {"step_01": "1", "step_10": "0"}   # run: mode after the step
STEP_TUNE = "0.25"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    failures = []

    # RUN TABLE AND FILES
    try:
        table = clover.run_table(folder)
    except MeasurementError as error:
        print(f"failed: {error}")
        return 0
    waves, stresses = {}, {}
    for name in (*RAMPS, *STEPS):
        try:
            waves[name] = clover.load(folder, name, table)
            stresses[name] = clover.stress(waves[name])
        except MeasurementError as error:
            failures.append(f"{name}: {error}")
            waves.pop(name, None)

    # RAMP RUNS
    found, measured = {}, {}
    for name, mode in RAMPS.items():
        if name not in waves:
            continue
        try:
            measured[name] = clover.measure(waves[name], mode, table[name].event, table[name].stop)
            found[name] = measured[name]
        except MeasurementError as error:
            failures.append(f"{name}: {error}")
            found[name] = error.found

    # STEP RUNS
    # start-up after a step is judged against the ramp-started run of the new mode
    for name, mode in STEPS.items():
        if name not in waves:
            continue
        reference = measured.get(f"ramp_m{mode}_v{STEP_TUNE}")
        if reference is None:
            failures.append(f"{name}: no settled ramp-started run in {clover.MODE_NAME[mode]} "
                            f"at VTUNE {STEP_TUNE} V to judge the start-up against")
        level = reference["level_v"] if reference else None
        try:
            measured[name] = clover.measure(waves[name], mode, table[name].event, table[name].stop, level)
            found[name] = measured[name]
        except MeasurementError as error:
            failures.append(f"{name}: {error}")
            found[name] = error.found

    # PER RUN
    for name in (*RAMPS, *STEPS):
        if name in waves:
            mode = RAMPS.get(name) or STEPS[name]
            for line in clover.report(name, {**found.get(name, {}), **stresses[name]}, mode):
                print(line)

    # BANDS AND OUTPUT POWER
    bands = {}
    for key, mode in (("tp", "1"), ("pp", "0")):
        names = [f"ramp_m{mode}_v{tune}" for tune in TUNINGS]
        if all(name in measured for name in names):
            freqs = [measured[name]["fout_hz"] for name in names]
            bands[key] = (min(freqs), max(freqs))
            _, low_power = worst({name: measured[name]["pout_dbm"] for name in names}, "min")
            print(f"pout_{key}_min_dbm = {low_power:.3f}")
            print(f"range_{key}_pct = {band_range_pct(bands[key]):.4f}")
        else:
            failures.append(f"{clover.MODE_NAME[mode]} band: not every ramp run is measured")
    if len(bands) == 2:
        try:
            figures = band_figures(bands)
            print(f"overlap_pct = {figures['overlap_pct']:.4f}")
            print(f"combined_pct = {figures['combined_pct']:.4f}")
            print(f"fout_min_ghz = {figures['fout_min'] / 1e9:.4f}")
            print(f"fout_max_ghz = {figures['fout_max'] / 1e9:.4f}")
        except MeasurementError as error:
            failures.append(f"bands: {error}")

    # START-UP
    if all(name in measured for name in RAMPS):
        _, slowest = worst({name: measured[name]["startup_s"] for name in RAMPS}, "max")
        print(f"ramp_start_ns = {1e9 * slowest:.4f}")
    else:
        failures.append("ramp_start_ns: not every ramp run is measured")
    if all(name in measured and "startup_s" in measured[name] for name in STEPS):
        _, slowest = worst({name: measured[name]["startup_s"] for name in STEPS}, "max")
        print(f"step_start_ns = {1e9 * slowest:.4f}")
    else:
        failures.append("step_start_ns: not both step runs are measured")

    # STRESS AND POWER
    if len(stresses) == len(RAMPS) + len(STEPS):
        print(f"vce_peak_v = {max(s['vce_peak_v'] for s in stresses.values()):.4f}")
        print(f"vbc_peak_v = {max(s['vbc_peak_v'] for s in stresses.values()):.4f}")
    else:
        failures.append("vce_peak_v: not every run is complete")
    name = f"ramp_m1_v{STEP_TUNE}"
    if name in measured:
        print(f"pdc_tp_mw = {1e3 * measured[name]['pdc_w']:.3f}")
    else:
        failures.append(f"pdc_tp_mw: {name} is not measured")

    for failure in failures:
        print(f"failed: {failure}")
    # missing figures fail their rows, the others still count
    return 0


if __name__ == "__main__":
    sys.exit(main())
