import importlib.util
import sys
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "cpu_report", Path(__file__).resolve().parents[1] / ".ci" / "cpu_report.py")
cpu_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_report)


def run(folder, bench, corner, lines):
    (folder / "report.json").write_text("{}")
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text("")
    if lines is not None:
        (path / "cpu_seconds").write_text(lines)


def test_sums_each_bench(tmp_path):
    run(tmp_path, "settle", "tt", "10.5 0.5\n")
    run(tmp_path, "settle", "ss", "20.0 1.0\n")
    run(tmp_path, "whole_run", "tt", "600 6\n30 3\n")
    table = cpu_report.bench_times(tmp_path)
    assert table["settle"] == [2, 2, pytest.approx(32.0)]
    assert table["whole_run"] == [1, 1, pytest.approx(639.0)]


def test_untimed_run_fails(tmp_path, monkeypatch, capsys):
    run(tmp_path, "settle", "tt", "10 1\n")
    run(tmp_path, "settle", "ss", None)
    assert cpu_report.bench_times(tmp_path)["settle"][:2] == [2, 1]
    monkeypatch.setattr(sys, "argv", ["cpu_report.py", str(tmp_path)])
    with pytest.raises(SystemExit):
        cpu_report.main()


def test_garbled_line_fails(tmp_path):
    run(tmp_path, "settle", "tt", "Command terminated by signal 9\n")
    with pytest.raises(ValueError):
        cpu_report.bench_times(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_report.bench_times(tmp_path / "nothing")
    with pytest.raises(ValueError):
        cpu_report.bench_times(tmp_path)


def test_configuration_without_benches(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    assert cpu_report.bench_times(tmp_path) == {}
