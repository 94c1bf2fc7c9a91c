"""Reading ngspice wrdata files: a real one, and every defect that must raise."""
import os

import numpy as np
import pytest

import clovermeas as cm

CASES = os.path.join(os.path.dirname(__file__), "cases", "meas")


def case(name):
    return os.path.join(CASES, name)


def test_reads_real_ngspice_file():
    # made by ngspice-45 from ngspice_3ph.cir: p1..p3 = 0.9 + 0.8 sin(wt + 0/-120/-240), 30 GHz
    w = cm.read_wrdata(case("ngspice_3ph.txt"))
    assert w.names == ["time", "v(p1)", "v(p2)", "v(p3)", "v(out)"]
    t = w.time
    assert t[0] == 0.0 and t[-1] == pytest.approx(150e-12)
    assert np.all(np.diff(t) > 0) and np.ptp(np.diff(t)) > 0      # non-uniform steps
    assert np.array_equal(w["p2"], w["v(p2)"]) and np.array_equal(w["V(P2)"], w["v(p2)"])
    f0 = cm.frequency(t, w.diff("v(p1)", "v(p2)"))
    assert f0 == pytest.approx(30e9, rel=1e-4)
    ps = cm.phase_spacing(t, [w["p1"], w["p2"], w["p3"]], f0)
    assert ps.phases_deg == pytest.approx((-90.0, 150.0, 30.0), abs=0.1)   # sin = cos - 90
    assert ps.error_deg < 0.1 and ps.amp_ratio > 0.999
    assert ps.amplitudes == pytest.approx((0.8, 0.8, 0.8), rel=1e-3)
    out = cm.phasors(t, [w["out"]], f0, [3])[0][3]
    assert abs(out) == pytest.approx(0.1, rel=1e-3)
    assert np.degrees(np.angle(out)) == pytest.approx(-60.0, abs=0.2)     # 0.1 sin(3wt + 30)


@pytest.mark.parametrize("name, words", [
    ("empty.txt", "empty"),
    ("header_only.txt", "data rows"),
    ("truncated.txt", "values, header has"),
    ("truncated_mid_token.txt", "truncated"),
    ("garbled.txt", "non-numeric"),
    ("nan.txt", "NaN or inf"),
    ("inf.txt", "NaN or inf"),
    ("time_backwards.txt", "not increasing"),
    ("two_sets.txt", "not increasing"),
    ("no_time_first.txt", "time"),
    # the last value of row 7 cut short, then a newline: 5.38653151e-02 read as 5.3865 or 0.538
    ("cut_exponent_digits.txt", r":7: '5.38653151e-0' is not a number as ngspice writes it"),
    ("cut_after_e.txt", r":7: '5.38653151e' is not a number"),
    ("cut_exponent.txt", r":7: '5.3865' is not a number"),
    ("short_mantissa.txt", r":5: '2.0567e-01' is not a number .* 8 digits"),
])
def test_bad_files_raise(name, words):
    with pytest.raises(cm.MeasurementError, match=words):
        cm.read_wrdata(case(name))


def test_three_digit_exponent_and_sign_are_read():
    w = cm.read_wrdata(case("three_digit_exponent.txt"))
    assert w["v(out)"][2] == 1.23456789e-105
    assert w.data.shape == (11, 5)


@pytest.mark.parametrize("text", ["1.5e-3", "1.50000000E-03", "+1.50000000e-03", "1.50000000e-3",
                                  "1.50000000e+0003", "15.0000000e-04", ".150000000e-02", "1.50000000",
                                  "1.50000000e-03x", "0x1p-3"])
def test_only_the_wrdata_format_is_a_number(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(" time  v(out) \n 0.00000000e+00 -1.00000000e-03 \n"
                    f" 1.00000000e-12 {text} \n 2.00000000e-12  1.00000000e-03 \n")
    with pytest.raises(cm.MeasurementError, match="not a number as ngspice writes it"):
        cm.read_wrdata(path)
    path.write_text(path.read_text().replace(text, "-1.50000000e-03"))
    assert cm.read_wrdata(path)["v(out)"][1] == -1.5e-3


def test_missing_file_and_vector_raise():
    with pytest.raises(cm.MeasurementError, match="no waveform file"):
        cm.read_wrdata(case("does_not_exist.txt"))
    w = cm.read_wrdata(case("ngspice_3ph.txt"))
    with pytest.raises(cm.MeasurementError, match="not in"):
        w["v(p4)"]
    with pytest.raises(cm.MeasurementError):
        w.diff("v(p1)", "v(pn)")


def test_dbm_helpers():
    assert cm.vpeak_to_dbm(1.0) == pytest.approx(10.0)           # 1 V peak into 50 ohm = 10 mW
    assert cm.vpeak_to_watts(1.0) == pytest.approx(0.01)
    assert cm.watts_to_dbm(1e-3) == pytest.approx(0.0)
    assert cm.dbm_to_watts(-20.0) == pytest.approx(1e-5)
    assert cm.dbm_to_vpeak(cm.vpeak_to_dbm(0.123)) == pytest.approx(0.123)
    assert cm.vpeak_to_dbm(0.5) - cm.vpeak_to_dbm(0.25) == pytest.approx(6.0206, abs=1e-3)
    for bad in (0.0, -1e-3, float("nan"), float("inf")):
        with pytest.raises(cm.MeasurementError):
            cm.watts_to_dbm(bad)


def test_reads_wrdata_all_with_drawn_names():
    # made by ngspice-45 from wrdata_all.cir: save v(n) v(x1.b) v(x1_b) i(v1), where x1_b is
    # not in the netlist; the scale comes twice and the names lose v() and i()
    w = cm.read_wrdata(case("wrdata_all.txt"))
    assert w.names == ["time", "n", "v1#branch", "x1.b"]
    assert np.array_equal(w["v(n)"], w["n"]) and np.array_equal(w["i(v1)"], w["v1#branch"])
    assert np.allclose(w["v(x1.b)"], w["v(n)"] / 2)


def test_inner_net_under_its_flat_name():
    # the same file with x1.b renamed x1_b, as Magic names an inner net of a drawn block
    w = cm.read_wrdata(case("wrdata_all_flat.txt"))
    assert np.allclose(w["v(x1.b)"], w["v(n)"] / 2)
    with pytest.raises(cm.MeasurementError, match="not in"):
        w["v(x2.b)"]


def test_second_time_column_must_equal_the_first():
    with pytest.raises(cm.MeasurementError, match="second 'time' column"):
        cm.read_wrdata(case("wrdata_all_bad_time.txt"))
