"""Return ratio and phase margin of the loops bench on loops with known answers."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loops", ROOT / "benches" / "loops.py")
loops = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loops)


def injections(gain, z_driver, z_load):
    """What the two probe runs read on a controlled source behind z_driver into z_load."""
    t_voltage = gain + z_driver / z_load
    v_load = -1.0 / (1.0 + t_voltage)  # v_driver = v_load + 1 and v_driver = -t_voltage v_load
    forward_per_load = (gain + 1.0) * z_load / z_driver
    i_load = 1.0 / (1.0 + forward_per_load)  # 1 A in, split between the load and the driver
    i_forward = -forward_per_load * i_load
    return v_load + 1.0, v_load, i_forward


def test_return_ratio_of_a_loaded_driver():
    freq = np.logspace(3, 10, 50)
    z_driver = 2e3 + 0j
    z_load = 1.0 / (1j * 2 * np.pi * freq * 1e-12) + 50.0
    gain = 40.0
    expected = gain * z_load / (z_driver + z_load)
    found = loops.return_ratio(*injections(gain, z_driver, z_load))
    assert np.allclose(found, expected, rtol=1e-9)
    # voltage injection alone reads the driver's own impedance ratio too
    t_voltage = -(injections(gain, z_driver, z_load)[0]) / injections(gain, z_driver, z_load)[1]
    assert not np.allclose(t_voltage, expected, rtol=0.05)


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


@pytest.mark.parametrize("pole2, margin", [(1e8, 51.8), (1e9, 84.3)])
def test_phase_margin_of_a_two_pole_loop(pole2, margin):
    freq = np.logspace(3, 11, 161)
    found = loops.margins(freq, two_pole(freq, 1e3, 1e5, pole2))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(margin, abs=0.5)


def test_worst_crossing_comes_first():
    freq = np.logspace(3, 11, 321)
    ratio = two_pole(freq, 1e3, 1e5, 1e9) * (1 + 3 * (freq / 3e9) ** 2 / (1 + 1j * freq / 3e9) ** 2)
    found = loops.margins(freq, ratio)
    margins = [margin for margin, _ in found]
    assert margins == sorted(margins)


def test_positive_feedback_fails():
    freq = np.logspace(3, 11, 161)
    with pytest.raises(loops.LoopError):
        loops.margins(freq, -two_pole(freq, 1e3, 1e5, 1e8))


def test_garbled_and_short_files_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("frequency v(x)\n1e3 0.5 0.1\n")
    with pytest.raises(loops.LoopError):
        loops.read_complex(short, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency v(x)\n" + "1e3 0.5 abc\n" * 20)
    with pytest.raises((loops.LoopError, ValueError)):
        loops.read_complex(garbled, 1)


def test_missing_instance_fails():
    with pytest.raises(loops.LoopError):
        loops.patch(".subckt bias A B\nX1 A B VSS VSS sg13_lv_nmos\n.ends bias\n", "XNONE", 2, "B")
    with pytest.raises(loops.LoopError):
        loops.patch(".subckt bias A B\nX1 A B VSS VSS sg13_lv_nmos\n.ends bias\n", "X1", 2, "A")
