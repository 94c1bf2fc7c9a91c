"""dBm conversion helpers (R defaults to the 50 ohm load)."""
import math

from .errors import MeasurementError

R_LOAD = 50.0


def watts_to_dbm(p_w):
    """Power in watts to dBm. Raises on zero, negative or non-finite power."""
    p = float(p_w)
    if not math.isfinite(p) or p <= 0.0:
        raise MeasurementError(f"power {p!r} W has no dBm value")
    return 10.0 * math.log10(p / 1e-3)


def dbm_to_watts(p_dbm):
    return 1e-3 * 10.0 ** (float(p_dbm) / 10.0)


def vpeak_to_watts(vpeak, r=R_LOAD):
    """Average power of a sine of peak amplitude vpeak into r: Vpk^2 / (2 r)."""
    return float(vpeak) ** 2 / (2.0 * r)


def vpeak_to_dbm(vpeak, r=R_LOAD):
    return watts_to_dbm(vpeak_to_watts(vpeak, r))


def dbm_to_vpeak(p_dbm, r=R_LOAD):
    return math.sqrt(2.0 * r * dbm_to_watts(p_dbm))
