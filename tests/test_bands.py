"""Band figures and the worst-case pick: independent of input order."""
import itertools

import pytest

import clovermeas as cm
from clovermeas import MeasurementError

# output frequencies in GHz; unequal ranges so a swapped band shows
PP, TP = (76.0, 88.0), (86.0, 104.0)


def orders(pp, tp):
    """Both dict orders x both edge orders of each band."""
    for a, b in itertools.product([pp, pp[::-1]], [tp, tp[::-1]]):
        yield {"pp": a, "tp": b}
        yield {"tp": b, "pp": a}


@pytest.mark.parametrize("bands", list(orders(PP, TP)))
def test_overlapping_bands(bands):
    f = cm.band_figures(bands)
    assert f["range_pp_pct"] == pytest.approx(100 * 12 / 82)     # 14.63 %
    assert f["range_tp_pct"] == pytest.approx(100 * 18 / 95)     # 18.95 %
    assert f["overlap_pct"] == pytest.approx(100 * 2 / 88)       # 2.27 %
    assert f["combined_pct"] == pytest.approx(100 * 28 / 90)     # union 76..104
    assert (f["fout_min"], f["fout_max"]) == (76.0, 104.0)


@pytest.mark.parametrize("bands", list(orders((76.0, 84.0), (86.0, 104.0))))
def test_bands_apart(bands):
    f = cm.band_figures(bands)
    assert f["overlap_pct"] == pytest.approx(-100 * 2 / 84)      # negative when apart
    assert f["combined_pct"] == pytest.approx(100 * 18 / 95)     # the wider band: tp
    assert (f["fout_min"], f["fout_max"]) == (76.0, 104.0)


def test_bands_apart_wider_pp():
    f = cm.band_figures({"tp": (100.0, 90.0), "pp": (88.0, 75.0)})
    assert f["combined_pct"] == pytest.approx(100 * 13 / 81.5)   # pp is the wider
    assert f["combined_pct"] == pytest.approx(f["range_pp_pct"])


def test_touching_bands_are_continuous():
    f = cm.band_figures({"pp": (76.0, 86.0), "tp": (86.0, 104.0)})
    assert f["overlap_pct"] == 0.0
    assert f["combined_pct"] == pytest.approx(100 * 28 / 90)


@pytest.mark.parametrize("bad", [
    {"pp": (76.0, 88.0)},                                  # missing tp
    {"pp": (76.0, 88.0), "tp": (86.0,)},                   # one edge
    {"pp": (76.0, 76.0), "tp": (86.0, 104.0)},             # zero width
    {"pp": (76.0, float("nan")), "tp": (86.0, 104.0)},
    {"pp": (90.0, 106.0), "tp": (76.0, 88.0)},             # pp above tp
])
def test_bad_bands_raise(bad):
    with pytest.raises(MeasurementError):
        cm.band_figures(bad)


POUT = {"tt": -12.0, "slow_cold": -15.5, "fast_hot": -13.2}


@pytest.mark.parametrize("perm", list(itertools.permutations(POUT)))
def test_worst_pick_any_order(perm):
    values = {k: POUT[k] for k in perm}
    assert cm.worst(values, "min") == ("slow_cold", -15.5)
    assert cm.worst(values, "max") == ("tt", -12.0)
    assert cm.worst({k: 1.0 for k in perm}) == ("fast_hot", 1.0)   # tie: first label


def test_worst_rejects_bad_input():
    for bad in ({}, {"tt": float("nan"), "ss": 1.0}, {"tt": float("inf")}):
        with pytest.raises(MeasurementError):
            cm.worst(bad)
    with pytest.raises(MeasurementError):
        cm.worst(POUT, "median")
