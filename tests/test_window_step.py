import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import window_step  # noqa: E402

VDD = 1.2


def synthetic(start, loaded, final, change_at=3.8e-6, currents=None):
    """Code lines that hold the loaded code, then the final one after change_at."""
    time = np.linspace(0.0, 4e-6, 4001)
    code = np.where(time < change_at, loaded, final)
    data = {"time": time, "start_code": np.full_like(time, float(start)), "vdd": np.full_like(time, VDD)}
    for bit in range(7):
        data[f"code{bit}"] = VDD * ((code >> bit) & 1)
    currents = currents or {}
    for name, level in (("vrefp", 0.9), ("vrefn", 0.3), ("vcm", 0.6)):
        data[name] = np.full_like(time, level)
        data[f"i_{name}"] = np.full_like(time, currents.get(name, 0.0))
    data["i_vdd"] = np.full_like(time, currents.get("vdd", 0.0))
    data["i_bias"] = np.full_like(time, currents.get("bias", 0.0))
    return data


@pytest.mark.parametrize("start, final, expected", [
    (32, 33, 1), (96, 95, 1), (32, 31, 0), (96, 97, 0), (32, 34, 0), (32, 32, 0), (96, 96, 0)])
def test_step_toward(start, final, expected):
    data = synthetic(start, start, final)
    assert window_step.window_step(data, 3.7e-6, 3.93e-6) == (start, final, expected)


def test_failed_load_is_no_step():
    data = synthetic(32, 64, 65)
    assert window_step.window_step(data, 3.7e-6, 3.93e-6)[2] == 0


def test_bit_weights():
    data = synthetic(96, 96, 95)
    assert window_step.code_at(data, 1e-6) == 96
    assert window_step.code_at(data, 3.9e-6) == 95


def test_power_known_currents():
    # 1 mA from vdd, 20 uA of bias, 0.1 mA out of vrefp and 0.1 mA into vrefn
    data = synthetic(32, 32, 33, currents={"vdd": -1e-3, "bias": -20e-6, "vrefp": -1e-4, "vrefn": 1e-4})
    expected = 1.02e-3 * VDD + 1e-4 * 0.9 - 1e-4 * 0.3
    assert window_step.power(data, 0.6e-6, 3.8e-6) == pytest.approx(expected, rel=1e-9)


def test_power_needs_samples():
    with pytest.raises(ValueError):
        window_step.power(synthetic(32, 32, 33), 5e-6, 6e-6)


def test_file_round_trip(tmp_path):
    data = synthetic(96, 96, 95, currents={"vdd": -1e-3})
    columns = []
    for name in window_step.COLUMNS:
        columns += [data["time"], data[name]]
    path = tmp_path / "whole_window.txt"
    np.savetxt(path, np.column_stack(columns))
    read = window_step.read_wrdata(path)
    assert window_step.window_step(read, 3.7e-6, 3.93e-6) == (96, 95, 1)
    assert window_step.power(read, 0.6e-6, 3.8e-6) == pytest.approx(1.2e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        window_step.read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "whole_window.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(ValueError):
        window_step.read_wrdata(path)
