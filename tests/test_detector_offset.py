import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import detector_offset  # noqa: E402
import wrdata_files  # noqa: E402

PERIOD = 100e-9
VDD = 1.2
PN = [1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 0, 1, 1, 1, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1, 1]


def synthetic(offset, gain=0.5, ahead=-9e-3, last=-0.7e-3, change=0.4e-3, leak=0.0, feedback=80e-3,
              calibration=4e-3, reset=True, cycles=36):
    """A first-order loop whose steps have known parts, reset in cycle 3 and read at the end of each p2."""
    pn = np.where(np.resize(PN, cycles) > 0, 1.0, -1.0)
    sequence = np.where((np.arange(cycles) // 16) % 2 == 0, calibration, -calibration)
    level = np.zeros(cycles)
    decision = np.ones(cycles)
    for k in range(4, cycles):
        decision[k] = 1.0 if level[k - 1] > -0.07 else -1.0
        level[k] = level[k - 1] + gain * (offset + ahead * pn[k] + last * pn[k - 1] + change * pn[k] * pn[k - 1]
                                          - feedback * decision[k] + sequence[k]) - leak * level[k - 1]
    time = np.arange(0.0, PERIOD * cycles + 20e-9, 0.5e-9)
    phase = np.where(time < PERIOD * cycles, time % PERIOD, 0.0)
    cycle = np.minimum(time // PERIOD, cycles - 1).astype(int)
    p2 = np.where((phase > 52.5e-9) & (phase < 100e-9 - 0.3e-9), VDD, 0.0)
    # each cycle's level appears during its p2 and holds until the next
    shown = np.where(phase > 60e-9, level[cycle], level[np.maximum(cycle - 1, 0)])
    wrst = np.where(reset & (cycle == 3) & (phase > 1.6e-9) & (phase < 51e-9), VDD, 0.0)
    # det_bit is valid only until p2 rises, so it reads the wrong way in p2 here
    valid = np.where(p2 > 0, -decision[cycle], decision[cycle])
    return {"time": time, "p2": p2, "det_bit": np.where(valid > 0, VDD, 0.0), "wrst": wrst,
            "pn": np.where(pn[cycle] > 0, VDD, 0.0), "calibration": sequence[cycle], "integrator": shown}, level


@pytest.mark.parametrize("offset", [30e-6, -30e-6, 2e-3])
def test_known_offset(offset):
    data, _ = synthetic(offset)
    result = detector_offset.fit_steps(detector_offset.cycle_readings(data))
    assert result["steps"] == 32
    assert result["gain"] == pytest.approx(0.5, rel=1e-6)
    assert result["feedback_step"] == pytest.approx(80e-3, rel=1e-6)
    assert result["ahead"] == pytest.approx(-9e-3, rel=1e-6)
    # the PN change term keeps its mean over the window, one change in two cycles here
    changes = np.mean(np.diff(np.array(PN[3:36])) == 0) * 2 - 1
    assert result["offset"] == pytest.approx(offset + 0.4e-3 * changes, abs=1e-9)


def test_leak_counts_at_the_loop_level():
    data, level = synthetic(50e-6, leak=0.02)
    result = detector_offset.fit_steps(detector_offset.cycle_readings(data))
    pn = np.where(np.array(PN) > 0, 1.0, -1.0)
    expected = 50e-6 + 0.4e-3 * np.mean(pn[4:36] * pn[3:35]) - 0.02 * np.mean(level[3:35]) / 0.5
    assert result["leak"] == pytest.approx(0.02, rel=1e-6)
    assert result["offset"] == pytest.approx(expected, abs=1e-9)


def test_main_prints_magnitude_and_sign(tmp_path, monkeypatch, capsys):
    data, _ = synthetic(-40e-6, change=0.0)
    write(tmp_path / "detector_offset.txt", data)
    figures = run_main(monkeypatch, tmp_path, capsys)
    assert figures["offset_signed_uv"] == pytest.approx(-40.0, abs=0.01)
    assert figures["offset_uv"] == pytest.approx(40.0, abs=0.01)
    assert figures["feedback_step_mv"] == pytest.approx(80.0, rel=1e-4)
    assert figures["residue_gain"] == pytest.approx(0.5, rel=1e-4)
    assert figures["fit_residual_uv"] < 0.01
    assert figures["constant_uv"] == pytest.approx(-40.0, abs=0.01)
    assert figures["threshold_mv"] == pytest.approx(-70.0, abs=10.0)


def test_no_calibration_input_fails():
    data, _ = synthetic(30e-6, calibration=0.0)
    with pytest.raises(ValueError, match="independent"):
        detector_offset.fit_steps(detector_offset.cycle_readings(data))


def test_missing_reset_fails():
    data, _ = synthetic(30e-6, reset=False)
    with pytest.raises(ValueError, match="reset"):
        detector_offset.cycle_readings(data)


def test_short_run_fails():
    data, _ = synthetic(30e-6, cycles=20)
    with pytest.raises(ValueError, match="steps"):
        detector_offset.fit_steps(detector_offset.cycle_readings(data))


def test_dead_integrator_fails():
    data, _ = synthetic(30e-6)
    data["integrator"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        detector_offset.fit_steps(detector_offset.cycle_readings(data))


def write(path, data):
    wrdata_files.write(path, data, detector_offset.COLUMNS)


def run_main(monkeypatch, folder, capsys):
    return wrdata_files.figures(detector_offset.main, ["detector_offset.py"], folder, monkeypatch, capsys)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(OSError):
        run_main(monkeypatch, tmp_path, capsys)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "detector_offset.txt", np.ones((10, 5)))
    with pytest.raises(ValueError):
        run_main(monkeypatch, tmp_path, capsys)


def test_threshold_and_constant_part():
    data, level = synthetic(50e-6, leak=0.02)
    result = detector_offset.fit_steps(detector_offset.cycle_readings(data))
    # the synthetic comparator flips at -70 mV; the nearest levels on either side bound the estimate
    levels = level[3:35]
    above, below = levels[levels > -0.07], levels[levels <= -0.07]
    assert below.max() < result["threshold"] < above.min()
    assert result["threshold"] == pytest.approx(-0.07, abs=0.01)
    pn = np.where(np.array(PN) > 0, 1.0, -1.0)
    assert result["constant"] == pytest.approx(50e-6 + 0.4e-3 * np.mean(pn[4:36] * pn[3:35]), abs=1e-9)
    assert result["level"] == pytest.approx(np.mean(levels), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_in_both_orders(order):
    levels = np.array([-0.2, -0.1, 0.05, 0.1, 0.3])[::order]
    decisions = np.where(levels > 0.0, 1.0, -1.0)
    assert detector_offset.comparator_threshold(levels, decisions) == pytest.approx(-0.025)


def test_threshold_keeps_to_the_majority():
    levels = np.array([-0.3, -0.2, -0.1, -0.05, 0.05, 0.1, 0.2])
    decisions = np.array([-1.0, -1.0, 1.0, -1.0, 1.0, 1.0, 1.0])
    # one decision against its neighbours costs one either way, so the middle of that range is taken
    assert -0.15 < detector_offset.comparator_threshold(levels, decisions) < 0.05


def test_threshold_needs_both_decisions():
    with pytest.raises(ValueError, match="one way"):
        detector_offset.comparator_threshold(np.array([0.1, 0.2]), np.array([1.0, 1.0]))


def test_threshold_against_the_level_fails():
    levels = np.array([-0.2, -0.1, 0.1, 0.2])
    with pytest.raises(ValueError, match="follow"):
        detector_offset.comparator_threshold(levels, np.where(levels > 0.0, -1.0, 1.0))
