"""Harmonic rejection of both modes from the runs of the rejection bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clovermeas import MeasurementError, clover  # noqa: E402

RUNS = {"ramp_m1_v0.25": ("1", "tp"), "ramp_m0_v0.25": ("0", "pp")}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = clover.run_table(folder)
    except MeasurementError as error:
        print(f"failed: {error}")
        return 0
    failures = []
    for name, (mode, key) in RUNS.items():
        try:
            wave = clover.load(folder, name, table)
        except MeasurementError as error:
            failures.append(f"{name}: {error}")
            continue
        try:
            found = clover.measure(wave, mode, table[name].event, table[name].stop)
        except MeasurementError as error:
            failures.append(f"rej_{key}_db: {name}: {error}")
            found = error.found
        for line in clover.report(name, found, mode):
            print(line)
        if "rej_db" in found:
            print(f"rej_{key}_db = {found['rej_db']:.3f}")
    for failure in failures:
        print(f"failed: {failure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
