import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frontend_skew  # noqa: E402
import wrdata_files  # noqa: E402

PERIOD = 100e-9
FIN = 4.9e6
VDD = 1.2


def synthetic(mdac_delay, detector_delay, cycles=12, amplitude=0.6, level=0.0, mdac_gain=-0.8,
              detector_gain=0.7, detector_holds=True):
    """Waveforms of ideal samplers that take the input at the release edge less their own delay."""
    time = np.arange(0.0, PERIOD * cycles, 0.05e-9)
    phase = time % PERIOD
    start = time - phase
    vin = level + amplitude * np.sin(2 * np.pi * FIN * time + 0.3)
    release = start + 50e-9
    rel = 1.7 * np.clip(np.minimum(phase - 1e-9, 50e-9 - phase) / 0.2e-9 + 0.5, 0.0, 1.0)
    p1 = np.where(phase < 50.6e-9, VDD, 0.0)
    holding = phase > 50.6e-9

    def held(delay, gain, offset):
        sampled = level + amplitude * np.sin(2 * np.pi * FIN * (release - delay) + 0.3)
        return np.where(holding, gain * sampled + offset, 0.0)

    mdac = held(mdac_delay, mdac_gain, 2e-3)
    detector = held(detector_delay, -detector_gain, -1e-3) if detector_holds else np.zeros_like(time)
    return {"time": time, "vin": vin, "rel": rel, "p1": p1, "mdac": mdac, "detector": detector}


def test_known_skew():
    result = frontend_skew.skew(synthetic(50e-12, 62e-12), FIN, skip_before=40e-9)
    assert result["skew"] == pytest.approx(12e-12, abs=0.3e-12)
    assert result["mdac_delay"] == pytest.approx(50e-12, abs=0.3e-12)
    assert result["detector_delay"] == pytest.approx(62e-12, abs=0.3e-12)
    assert result["mdac_gain"] == pytest.approx(-0.8, rel=1e-3)
    assert result["detector_gain"] == pytest.approx(-0.7, rel=1e-3)


def test_sign_follows_the_later_network():
    later = frontend_skew.skew(synthetic(50e-12, 62e-12), FIN, skip_before=40e-9)["skew"]
    earlier = frontend_skew.skew(synthetic(62e-12, 50e-12), FIN, skip_before=40e-9)["skew"]
    assert later == pytest.approx(-earlier, abs=0.3e-12)
    assert later > 0 > earlier


def test_small_sine_on_a_level():
    data = synthetic(40e-12, 45e-12, amplitude=0.05, level=-0.6)
    assert frontend_skew.skew(data, FIN, skip_before=40e-9)["skew"] == pytest.approx(5e-12, abs=0.3e-12)


def test_gains_of_either_sign():
    data = synthetic(50e-12, 62e-12, mdac_gain=2.0)
    result = frontend_skew.skew(data, FIN, skip_before=40e-9)
    assert result["mdac_gain"] == pytest.approx(2.0, rel=1e-3)
    assert result["skew"] == pytest.approx(12e-12, abs=0.3e-12)


def test_no_skew():
    data = synthetic(30e-12, 30e-12)
    assert abs(frontend_skew.skew(data, FIN, skip_before=40e-9)["skew"]) < 0.3e-12


def test_network_without_signal_fails():
    with pytest.raises(ValueError, match="does not sample"):
        frontend_skew.skew(synthetic(50e-12, 62e-12, detector_holds=False), FIN, skip_before=40e-9)


def test_too_few_cycles_fail():
    with pytest.raises(ValueError, match="held cycles"):
        frontend_skew.skew(synthetic(50e-12, 62e-12, cycles=4), FIN, skip_before=40e-9)


def write(path, data):
    wrdata_files.write(path, data, frontend_skew.COLUMNS)


def run_main(monkeypatch, folder, capsys):
    return wrdata_files.figures(frontend_skew.main, ["frontend_skew.py", "--fin", str(FIN), "--skip", "40e-9"], folder, monkeypatch, capsys)


def test_main_prints_the_skew(tmp_path, monkeypatch, capsys):
    write(tmp_path / "frontend_skew.txt", synthetic(62e-12, 50e-12))
    figures = run_main(monkeypatch, tmp_path, capsys)
    assert figures["frontend_skew_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["skew_signed_ps"] == pytest.approx(-12.0, abs=0.3)
    assert figures["cycles_fitted"] == 11


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(OSError):
        run_main(monkeypatch, tmp_path, capsys)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    data = synthetic(50e-12, 62e-12)
    data["mdac"][100] = np.nan
    write(tmp_path / "frontend_skew.txt", data)
    with pytest.raises(ValueError):
        run_main(monkeypatch, tmp_path, capsys)
    np.savetxt(tmp_path / "frontend_skew.txt", np.ones((10, 7)))
    with pytest.raises(ValueError):
        run_main(monkeypatch, tmp_path, capsys)
