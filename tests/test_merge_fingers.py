"""Merging Magic's MOS fingers back into multi-finger devices."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "extract", "fingers.spice")


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_fingers_merge_by_model_length_and_terminals():
    merged = devices(merge_fingers.merge(open(CASE).read().splitlines()))
    assert sorted(merged) == ["X0", "X20", "X3", "X4"]
    nmos = params(merged["X0"])
    assert nmos["ng"] == "3" and nmos["w"] == "3u" and nmos["l"] == "0.13u"
    assert float(nmos["ad"][:-1]) + float(nmos["as"][:-1]) == pytest.approx(0.19 * 2 + 0.34 * 2 + 0.19 + 0.34)
    assert params(merged["X3"])["ng"] == "1"


def test_rf_fingers_become_cells_of_eight():
    varactor = params(devices(merge_fingers.merge(open(CASE).read().splitlines()))["X4"])
    assert varactor["ng"] == "8" and varactor["m"] == "2" and varactor["w"] == "8u"
    assert varactor["rfmode"] == "1"


def test_wiring_and_other_devices_kept():
    merged = merge_fingers.merge(open(CASE).read().splitlines())
    assert "Cw0 D G 3.956e-17" in merged and "Cw1 N VSS 2.1e-16" in merged
    assert "X20 D S VSS rppd l=1.6u w=1u" in merged


def test_rf_fingers_short_of_a_cell_fail():
    lines = [line for line in open(CASE).read().splitlines() if line.split()[:1] != ["X19"]]
    with pytest.raises(ValueError, match="not whole cells"):
        merge_fingers.merge(lines)


def test_unreadable_value_fails():
    lines = [line.replace("w=2u", "w=2x") for line in open(CASE).read().splitlines()]
    with pytest.raises(ValueError, match="cannot read"):
        merge_fingers.merge(lines)
