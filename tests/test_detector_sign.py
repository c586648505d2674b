import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import detector_sign  # noqa: E402
import wrdata_files  # noqa: E402

PERIOD = 100e-9
VDD = 1.2


def synthetic(bits, steps=16, window=None, reset=True):
    """A window reset in the first cycle, then one decision per cycle, latched while dlat is high."""
    bits = np.asarray(bits, dtype=bool)
    cycles = bits.size + 2
    time = np.arange(0.0, PERIOD * cycles, 0.5e-9)
    phase = time % PERIOD
    cycle = (time // PERIOD).astype(int)
    dlat = np.where(phase < 50e-9, VDD, 0.0)
    # decision k is latched at the end of cycle k's p2, so it is valid from cycle k + 1 on
    index = np.clip(cycle - 1, 0, bits.size - 1)
    det_bit = np.where((cycle >= 1) & bits[index], VDD, 0.0)
    wrst = np.where(reset & (time > 1.5e-9) & (time < 50.9e-9), VDD, 0.0)
    integrator = np.where(bits[index], 0.02, -0.03)
    return {"time": time, "det_bit": det_bit, "dlat": dlat, "wrst": wrst, "integrator": integrator,
            "steps": np.full_like(time, float(steps)),
            "window": np.full_like(time, float(window if window is not None else bits.size)),
            "held": np.zeros_like(time), "dac": np.zeros_like(time), "pn": np.zeros_like(time),
            "p2": np.zeros_like(time), "vref": np.full_like(time, 0.6), "offset": np.full_like(time, 10.0)}


def test_count_of_a_known_pattern():
    bits = [True] * 10 + [False] * 22
    count, window, steps, peak = detector_sign.window_count(synthetic(bits, steps=-32))
    assert (count, window, steps) == (1 + 10 - 22, 32, -32)
    assert peak == pytest.approx(0.03)


def test_window_takes_only_its_own_decisions():
    bits = [False] * 32 + [True] * 40
    count, window, _, _ = detector_sign.window_count(synthetic(bits, window=32))
    assert (count, window) == (-31, 32)


@pytest.mark.parametrize("ones, steps, expected", [(40, 16, 1), (40, -16, 0), (88, 16, 0), (88, -16, 1)])
def test_sign_rule(ones, steps, expected, tmp_path, monkeypatch, capsys):
    bits = [True] * ones + [False] * (128 - ones)
    write(tmp_path / "detector.txt", synthetic(bits, steps=steps))
    figures = run_main(monkeypatch, tmp_path, capsys)
    assert figures["sign_ok"] == expected
    assert figures["count"] == 1 + ones - (128 - ones)


def test_tie_broken_by_the_forced_feedback():
    bits = [True, False] * 16
    count, _, _, _ = detector_sign.window_count(synthetic(bits))
    assert count == 1


def test_short_run_fails():
    with pytest.raises(ValueError, match="decisions"):
        detector_sign.window_count(synthetic([True] * 20, window=32))


def test_zero_steps_fail():
    with pytest.raises(ValueError, match="0 steps"):
        detector_sign.window_count(synthetic([True] * 32, steps=0))


def test_missing_reset_fails():
    with pytest.raises(ValueError, match="reset"):
        detector_sign.window_count(synthetic([True] * 32, reset=False))


def write(path, data):
    wrdata_files.write(path, data, detector_sign.COLUMNS)


def run_main(monkeypatch, folder, capsys):
    return wrdata_files.figures(detector_sign.main, ["detector_sign.py"], folder, monkeypatch, capsys)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(OSError):
        run_main(monkeypatch, tmp_path, capsys)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "detector.txt", np.ones((10, 5)))
    with pytest.raises(ValueError):
        run_main(monkeypatch, tmp_path, capsys)
