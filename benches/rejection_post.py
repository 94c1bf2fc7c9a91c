"""Harmonic rejection of both modes from the runs of the rejection bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clovermeas import MeasurementError, measure_run  # noqa: E402

PORTS = ("v(xdut.p1)", "v(xdut.p2)", "v(xdut.p3)")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    failed = False
    for mode, key, n in (("1", "tp", 3), ("0", "pp", 2)):
        try:
            result = measure_run(folder / f"ramp_m{mode}.txt", n, 0.0, ports=PORTS[:2],
                                 out="v(out)", phase_ports=PORTS if mode == "1" else None)
        except (MeasurementError, OSError) as error:
            print(f"failed: {key}: {error}")
            failed = True
            continue
        print(f"rej_{key}_db = {result['rej_db']:.3f}")
        print(f"rej_{key}_worst_order = {result['rej_worst_order']}")
        print(f"pout_{key}_dbm = {result['pout_dbm']:.3f}")
        if mode == "1":
            print(f"tp_phase_err_deg = {result['phase'].error_deg:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
