"""Band figures of the two modes and the worst-case pick over runs.

A band is two output frequencies in either order; bands come as a dict
{'pp': (fa, fb), 'tp': (fc, fd)} in any key order.  The push-push band is
expected below the triple-push band (the overlap formula assumes it).
"""
import math

from .errors import MeasurementError


def _band(b):
    try:
        lo, hi = sorted(float(f) for f in b)
    except (TypeError, ValueError):
        raise MeasurementError(f"a band is two frequencies, got {b!r}") from None
    if not (math.isfinite(lo) and math.isfinite(hi) and 0 < lo < hi):
        raise MeasurementError(f"band {b!r} needs two distinct positive frequencies")
    return lo, hi


def band_range_pct(band):
    """(f_max - f_min) / ((f_max + f_min) / 2) in %."""
    lo, hi = _band(band)
    return 100.0 * (hi - lo) / (0.5 * (hi + lo))


def overlap_pct(pp, tp):
    """(f_pp,max - f_tp,min) / f_pp,max in %; negative when the bands are apart."""
    pp_lo, pp_hi = _band(pp)
    tp_lo, tp_hi = _band(tp)
    if pp_lo > tp_lo or pp_hi > tp_hi:
        raise MeasurementError(
            f"push-push band {pp_lo:g}..{pp_hi:g} is not below triple-push {tp_lo:g}..{tp_hi:g}")
    return 100.0 * (pp_hi - tp_lo) / pp_hi


def combined_pct(pp, tp):
    """Union of both bands over its centre when they overlap (>= 0), else the wider band's range."""
    if overlap_pct(pp, tp) >= 0:
        lo = min(_band(pp)[0], _band(tp)[0])
        hi = max(_band(pp)[1], _band(tp)[1])
        return band_range_pct((lo, hi))
    return max(band_range_pct(pp), band_range_pct(tp))


def band_figures(bands):
    """All band figures from {'pp': band, 'tp': band} (output frequencies).

    Returns range_pp_pct, range_tp_pct, overlap_pct, combined_pct,
    fout_min, fout_max (fout in the input's unit).
    """
    if set(bands) != {"pp", "tp"}:
        raise MeasurementError(f"bands must be keyed 'pp' and 'tp', got {sorted(bands)}")
    pp, tp = _band(bands["pp"]), _band(bands["tp"])
    return {
        "range_pp_pct": band_range_pct(pp),
        "range_tp_pct": band_range_pct(tp),
        "overlap_pct": overlap_pct(pp, tp),
        "combined_pct": combined_pct(pp, tp),
        "fout_min": min(pp[0], tp[0]),
        "fout_max": max(pp[1], tp[1]),
    }


def worst(values, mode="min"):
    """(label, value) of the smallest (mode='min') or largest ('max') value.

    Independent of the dict's order: ties go to the smallest label.
    Raises on an empty dict or a non-finite value.
    """
    if mode not in ("min", "max"):
        raise MeasurementError(f"mode must be 'min' or 'max', got {mode!r}")
    if not values:
        raise MeasurementError("no values to pick from")
    items = []
    for label, v in values.items():
        v = float(v)
        if not math.isfinite(v):
            raise MeasurementError(f"{label}: value {v!r}")
        items.append((v if mode == "min" else -v, str(label), label, v))
    _, _, label, v = min(items)
    return label, v
