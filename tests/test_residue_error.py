import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import residue_error  # noqa: E402

PERIOD = 100e-9
VREF = 0.6


def synthetic(errors, swap_bits=False):
    """Clocked waveforms whose residue misses 2 Vin - D Vref by the given error in each cycle."""
    time = np.arange(0.0, PERIOD * len(errors), 0.05e-9)
    phase = (time % PERIOD) / PERIOD
    cycle = (time // PERIOD).astype(int)
    vin = 0.6 * np.sin(2 * np.pi * 1.3e6 * time + 0.4)
    edge = 0.1e-9 / PERIOD
    p1e = 1.2 * np.clip((0.5 - phase) / edge + 0.5, 0.0, 1.0)
    p2 = 1.2 * np.clip(np.minimum(phase - 0.52, 0.98 - phase) / edge + 0.5, 0.0, 1.0)
    sample_time = cycle * PERIOD + 0.5 * PERIOD
    held = 0.6 * np.sin(2 * np.pi * 1.3e6 * sample_time + 0.4)
    d = np.where(held > 0.15, 1, np.where(held < -0.15, -1, 0))
    residue = 2 * held - d * VREF + np.asarray(errors)[cycle]
    vout = np.where(p2 > 0.6, residue, -0.5)
    d_hi = np.where(d == 1, 1.2, 0.0)
    d_lo = np.where(d == -1, 1.2, 0.0)
    if swap_bits:
        d_hi, d_lo = d_lo, d_hi
    return {"time": time, "vin": vin, "p1e": p1e, "p2": p2, "vout": vout, "d_hi": d_hi,
            "d_lo": d_lo, "vref": np.full_like(time, VREF), "vdd": np.full_like(time, 1.2)}


def write(path, data):
    columns = []
    for name in residue_error.COLUMNS:
        columns += [data["time"], data[name]]
    np.savetxt(path, np.column_stack(columns))


def test_known_error():
    errors = residue_error.residue_errors(synthetic([0.5e-3] * 8))
    assert errors.size == 8
    assert np.allclose(errors, 0.5e-3, atol=2e-6)


def test_worst_in_both_orders():
    values = [0.1e-3, -0.7e-3, 0.3e-3, 0.2e-3]
    for order in (values, values[::-1]):
        errors = residue_error.residue_errors(synthetic(order))
        assert np.max(np.abs(errors)) == pytest.approx(0.7e-3, abs=2e-6)


def test_swapped_bits_show_as_error():
    errors = residue_error.residue_errors(synthetic([0.0] * 10, swap_bits=True))
    assert np.max(np.abs(errors)) == pytest.approx(2 * VREF, abs=1e-3)


def test_skip_before_start_up():
    errors = residue_error.residue_errors(synthetic([5e-3, 5e-3, 0.1e-3, 0.1e-3]), skip_before=2 * PERIOD)
    assert errors.size == 2
    assert np.max(np.abs(errors)) == pytest.approx(0.1e-3, abs=2e-6)


def test_file_round_trip(tmp_path):
    path = tmp_path / "whole_run.txt"
    write(path, synthetic([0.2e-3] * 4))
    errors = residue_error.residue_errors(residue_error.read_wrdata(path))
    assert np.allclose(errors, 0.2e-3, atol=2e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        residue_error.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "whole_run.txt"
    path.write_text("0 1 2\n3 4 5\n")
    with pytest.raises(ValueError):
        residue_error.read_wrdata(path)
    path.write_text("time value\nnot numbers\n")
    with pytest.raises(ValueError):
        residue_error.read_wrdata(path)


def test_no_cycle_fails():
    data = synthetic([0.0] * 3)
    with pytest.raises(ValueError):
        residue_error.residue_errors(data, skip_before=1.0)


def test_start_up_cycle():
    errors = residue_error.residue_errors(synthetic([40e-3, 3e-3, 0.2e-3, 1.5e-3, 0.1e-3, 0.3e-3, 0.2e-3]))
    assert residue_error.start_up(errors) == 4


def test_start_up_never_reached():
    errors = residue_error.residue_errors(synthetic([0.1e-3, 0.1e-3, 2e-3]))
    assert residue_error.start_up(errors) is None


def test_fit_delay_recovers_a_known_delay():
    # the synthetic stage holds vin sampled at the p1e edge; shifting the input by -0.5 ns is the same as a
    # stage that samples 0.5 ns late
    data = synthetic([0.0] * 8)
    data["vin"] = 0.6 * np.sin(2 * np.pi * 1.3e6 * (data["time"] - 0.5e-9) + 0.4)
    assert np.max(np.abs(residue_error.residue_errors(data))) > 2e-3
    delay = residue_error.fit_delay(data)
    assert delay == pytest.approx(0.5e-9, abs=20e-12)
    assert np.max(np.abs(residue_error.residue_errors(data, delay=delay))) < 0.1e-3


def test_fit_delay_finds_an_early_sample():
    data = synthetic([0.0] * 8)
    data["vin"] = 0.6 * np.sin(2 * np.pi * 1.3e6 * (data["time"] + 0.45e-9) + 0.4)
    assert residue_error.fit_delay(data) == pytest.approx(-0.45e-9, abs=20e-12)


def test_fit_delay_keeps_an_offset():
    data = synthetic([0.8e-3] * 8)
    delay = residue_error.fit_delay(data)
    assert np.max(np.abs(residue_error.residue_errors(data, delay=delay))) == pytest.approx(0.8e-3, abs=0.1e-3)


def test_fit_delay_is_bounded():
    data = synthetic([0.0] * 8)
    data["vin"] = 0.6 * np.sin(2 * np.pi * 1.3e6 * (data["time"] - 5e-9) + 0.4)
    delay = residue_error.fit_delay(data)
    assert abs(delay) <= 2e-9
    assert np.max(np.abs(residue_error.residue_errors(data, delay=delay))) > 5e-3


def test_start_up_limit_is_the_residue_row():
    errors = residue_error.residue_errors(synthetic([5e-3, 1.1e-3, 0.2e-3, 1.3e-3, 0.1e-3, 1.1e-3]))
    assert residue_error.start_up(errors) == 4
