import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_total  # noqa: E402
import wrdata_files  # noqa: E402


def run_log(folder, sampled, zero, high, extra=""):
    (folder / "run.log").write_text(f"cunit_ff = 9.997e+02\nsampled_uv = {sampled}\namplify_zero_uv = {zero}\n"
                                    f"amplify_high_uv = {high}\n{extra}")


@pytest.mark.parametrize("zero, high", [(80.0, 60.0), (60.0, 80.0)])
def test_worse_case_in_either_order(tmp_path, monkeypatch, capsys, zero, high):
    run_log(tmp_path, 60.0, zero, high)
    figures = wrdata_files.figures(noise_total.main, ["noise_total.py"], tmp_path, monkeypatch, capsys)
    assert figures["amplify_uv"] == pytest.approx(80.0)
    assert figures["vin_rms_uv"] == pytest.approx(100.0)


def test_missing_part_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("sampled_uv = 7.0e+01\namplify_zero_uv = 9.0e+01\n")
    with pytest.raises(ValueError, match="amplify_high_uv"):
        wrdata_files.figures(noise_total.main, ["noise_total.py"], tmp_path, monkeypatch, capsys)


def test_garbled_part_fails(tmp_path, monkeypatch, capsys):
    run_log(tmp_path, 70.0, "nan", 90.0)
    with pytest.raises(ValueError, match="no noise figure"):
        wrdata_files.figures(noise_total.main, ["noise_total.py"], tmp_path, monkeypatch, capsys)


def test_part_printed_twice_fails(tmp_path, monkeypatch, capsys):
    run_log(tmp_path, 70.0, 90.0, 91.0, extra="sampled_uv = 7.1e+01\n")
    with pytest.raises(ValueError, match="twice"):
        wrdata_files.figures(noise_total.main, ["noise_total.py"], tmp_path, monkeypatch, capsys)


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(OSError):
        wrdata_files.figures(noise_total.main, ["noise_total.py"], tmp_path, monkeypatch, capsys)
