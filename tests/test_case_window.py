import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import case_window  # noqa: E402
import wrdata_files  # noqa: E402

VDD = 1.2
START = 0.5e-6
CYCLES = 32


def synthetic(inputs, step, flagged=(), loaded=32, final=33, sign=1.0):
    """A window with a first-order loop: the integrator moves by u_k - b fb_k in each p2."""
    time = np.arange(0.0, 4.2e-6, 1e-9)
    integrator = np.zeros_like(time)
    decision = np.zeros_like(time)
    ovr = np.zeros_like(time)
    held, feedback = 0.0, 1.0
    for k, value in enumerate(inputs):
        begin = START + k * case_window.CYCLE
        inside = (time >= begin + 60e-9) & (time < begin + 100e-9 + 60e-9)
        held = held + value - sign * step * feedback
        integrator[inside] = held
        integrator[time >= begin + 160e-9] = held
        feedback = 1.0 if held > 0 else -1.0
        decision[(time >= begin + 100e-9) & (time < begin + 200e-9)] = VDD * (feedback > 0)
        if k in flagged:
            ovr[(time >= begin + 50e-9) & (time < begin + 100e-9)] = VDD
    # next window's reset in the p1 after the last p2
    integrator[time >= START + len(inputs) * case_window.CYCLE + 20e-9] = 0.0
    code = np.where(time < 3.8e-6, loaded, final)
    data = {"time": time, "start_code": np.full_like(time, 32.0), "vdd": np.full_like(time, VDD),
            "ovr": ovr, "det_bit": decision, "win_start": np.zeros_like(time), "integrator": integrator}
    for bit in range(7):
        data[f"code{bit}"] = VDD * ((code >> bit) & 1)
    return data


def run(tmp_path, monkeypatch, capsys, data, extra=()):
    wrdata_files.write(tmp_path / "case.txt", data, case_window.COLUMNS)
    argv = ["case_window.py", "case.txt", str(START), str(CYCLES), "3.7e-6", "3.93e-6", *extra]
    return wrdata_files.figures(case_window.main, argv, tmp_path, monkeypatch, capsys)


def test_inputs_and_step(tmp_path, monkeypatch, capsys):
    rng = np.random.default_rng(3)
    inputs = rng.uniform(-4e-3, 4e-3, CYCLES)
    inputs[17] = 9e-3
    figures = run(tmp_path, monkeypatch, capsys, synthetic(inputs, 36e-3), ["--inputs"])
    assert figures["feedback_step_mv"] == pytest.approx(36.0, abs=1.0)
    assert figures["input_peak_mv"] == pytest.approx(9.0, abs=1.0)
    assert figures["input_to_step"] == pytest.approx(0.25, abs=0.03)


def test_integrator_moving_with_its_feedback_fails(tmp_path, monkeypatch, capsys):
    inputs = np.full(CYCLES, 1e-3)
    with pytest.raises(ValueError, match="with its feedback"):
        run(tmp_path, monkeypatch, capsys, synthetic(inputs, 36e-3, sign=-1.0), ["--inputs"])


def test_over_range_cycles_inside_the_window(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, synthetic(np.zeros(CYCLES), 36e-3, flagged=(3, 4, 20, 35)))
    assert figures["ovr_cycles"] == 3


def test_code_held_and_step(tmp_path, monkeypatch, capsys):
    held = run(tmp_path, monkeypatch, capsys, synthetic(np.zeros(CYCLES), 36e-3, loaded=32, final=32))
    assert (held["code_held"], held["step_toward"]) == (1, 0)
    moved = run(tmp_path, monkeypatch, capsys, synthetic(np.zeros(CYCLES), 36e-3, loaded=32, final=33))
    assert (moved["code_held"], moved["step_toward"]) == (0, 1)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(OSError):
        wrdata_files.figures(case_window.main, ["case_window.py", "none.txt", str(START), "32", "3.7e-6",
                                                "3.93e-6"], tmp_path, monkeypatch, capsys)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "case.txt").write_text("0 1 2\n3 4 5\n")
    with pytest.raises(ValueError):
        wrdata_files.figures(case_window.main, ["case_window.py", "case.txt", str(START), "32", "3.7e-6",
                                                "3.93e-6"], tmp_path, monkeypatch, capsys)


def test_run_shorter_than_the_window_fails(tmp_path, monkeypatch, capsys):
    data = synthetic(np.zeros(CYCLES), 36e-3)
    short = {name: values[data["time"] < 3.0e-6] for name, values in data.items()}
    with pytest.raises(ValueError, match="before the window"):
        run(tmp_path, monkeypatch, capsys, short)
