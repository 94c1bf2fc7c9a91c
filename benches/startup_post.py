"""Start-up of the drawn tri_core in both modes from the runs of the startup bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clovermeas import MeasurementError, clover  # noqa: E402
from clovermeas.run import measure_run  # noqa: E402

RUNS = {"ramp_m1": "1", "ramp_m0": "0"}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = clover.run_table(folder)
    except MeasurementError as error:
        print(f"failed: {error}")
        return 0

    starts = {}
    for name, mode in RUNS.items():
        try:
            wave = clover.load(folder, name, table)
            found = measure_run(wave, clover.ORDER[mode], table[name].event, ports=clover.PORTS[:2],
                                out=clover.OUT, t_stop=table[name].stop)
        except MeasurementError as error:
            print(f"failed: {name}: {error}")
            continue
        starts[name] = found["startup_s"]
        for line in clover.report(name, found, mode):
            print(line)

    # the row takes the slower mode, so it is printed only once both are measured
    if len(starts) == len(RUNS):
        print(f"start_ns = {1e9 * max(starts.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
