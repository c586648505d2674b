import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

VDD = 1.2
VREF = 0.6
INPUTS = [0.0, 0.0, 0.0, -0.6, 0.6, -0.6, 0.6, -0.6]
DECISIONS = [0, 0, 0, -1, 1, -1, 1, -1]


def synthetic(period, errors, cm_offset=0.0, gain=1.0):
    """Cycles of the settle bench whose residue misses its final value by the given share."""
    time = np.arange(0.0, period * len(INPUTS), 0.1e-9)
    phase = time % period
    cycle = np.minimum((time // period).astype(int), len(INPUTS) - 1)
    vin = np.asarray(INPUTS)[cycle]
    d = np.asarray(DECISIONS)[cycle]
    p1e = np.where(phase < 50.2e-9, VDD, 0.0)
    p2 = np.where((phase > 53e-9) & (phase < period - 2e-9), VDD, 0.0)
    errors = np.concatenate([np.zeros(3), errors, np.zeros(len(INPUTS) - 3 - len(errors))])
    vout = gain * (2 * vin - d * VREF) * (1 + errors[cycle])
    return {"time": time, "vin": vin, "p1e": p1e, "p2": p2, "vout": vout,
            "d_hi": np.where(d == 1, VDD, 0.0), "d_lo": np.where(d == -1, VDD, 0.0),
            "vref": np.full_like(time, VREF), "vdd": np.full_like(time, VDD),
            "out_cm": np.full_like(time, 0.6 + cm_offset), "vcm": np.full_like(time, 0.6)}


def judge(short, final):
    return settle.settling(short, final, 400e-9, 1000e-9, cycles=4)


def test_known_settling_error():
    error, static, common_mode, _, _ = judge(synthetic(100e-9, [0, 2e-4, -1e-4, 5e-5]),
                                             synthetic(250e-9, []))
    assert np.max(error) == pytest.approx(2e-4, rel=1e-6)
    assert np.max(static) < 1e-12
    assert np.max(np.abs(common_mode)) < 1e-12


@pytest.mark.parametrize("errors", [[0, 3e-4, 0, 1e-4], [0, 1e-4, 0, 3e-4]])
def test_worst_cycle_in_either_order(errors):
    error, _, _, _, _ = judge(synthetic(100e-9, errors), synthetic(250e-9, []))
    assert np.max(error) == pytest.approx(3e-4, rel=1e-6)


def test_common_mode_error():
    _, _, common_mode, _, _ = judge(synthetic(100e-9, [], cm_offset=-12e-3), synthetic(250e-9, []))
    assert np.max(np.abs(common_mode)) == pytest.approx(12e-3)


def test_dead_stage_fails():
    with pytest.raises(ValueError, match="not at 2 Vin"):
        judge(synthetic(100e-9, [], gain=0.0), synthetic(250e-9, [], gain=0.0))


def test_half_gain_fails():
    with pytest.raises(ValueError, match="not at 2 Vin"):
        judge(synthetic(100e-9, [], gain=0.5), synthetic(250e-9, [], gain=0.5))


def test_short_run_fails():
    short = synthetic(100e-9, [])
    cut = short["time"] < 600e-9
    short = {name: values[cut] for name, values in short.items()}
    with pytest.raises(ValueError, match="cycles judged"):
        judge(short, synthetic(250e-9, []))


def write(path, data):
    columns = []
    for name in settle.COLUMNS:
        columns += [data["time"], data[name]]
    np.savetxt(path, np.column_stack(columns))


def test_main(tmp_path, monkeypatch, capsys):
    write(tmp_path / "settle_short.txt", synthetic(100e-9, [0, -2e-4, 0, 0], cm_offset=5e-3))
    write(tmp_path / "settle_final.txt", synthetic(250e-9, []))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["settle.py", "400e-9", "1000e-9"])
    settle.main()
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["error_pct"] == pytest.approx(0.02, rel=1e-3)
    assert figures["out_cm_error_mv"] == pytest.approx(5.0, rel=1e-3)


def test_non_finite_value_fails(tmp_path, monkeypatch):
    data = synthetic(100e-9, [])
    data["vout"][5000] = np.inf
    write(tmp_path / "settle_short.txt", data)
    write(tmp_path / "settle_final.txt", synthetic(250e-9, []))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["settle.py", "400e-9", "1000e-9"])
    with pytest.raises(ValueError):
        settle.main()
