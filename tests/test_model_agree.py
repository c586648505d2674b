import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_agree  # noqa: E402
import titrim_model as model  # noqa: E402
import wrdata_files  # noqa: E402

PERIOD = 100e-9
VDD = 1.2
VALUES = {"detector_unit": 300e-15, "detector_integrating": 300e-15, "detector_feedback": 13e-15,
          "detector_feedback_parasitic": 20e-15, "detector_top_parasitic": 90e-15, "detector_loop_gain": 50.0,
          "offset_after": -20e-6}


def window_inputs(window, seed=3):
    generator = np.random.default_rng(seed)
    held = 0.6 * np.sin(2 * np.pi * 1.07e6 * PERIOD * np.arange(window) + 0.4)
    d = np.where(held > 0.15, 1, np.where(held < -0.15, -1, 0))
    pn = model.pn_sequence(window)
    return held, d, pn, generator


def model_integrator(held, d, pn, steps=16, offset_mv=10.0):
    """The integrator that the model gives for these inputs, with its own decisions as feedback."""
    stage = model_agree.ideal_stage(dict(VALUES))
    stage.offset_before = 1e-3 * offset_mv
    vres = model.residue(stage, held, d, model.swap(pn, d), 1.0 + 1e-4 * steps)
    inputs = model.detector_input(stage, held[None, :], vres[None, :], d, pn)
    trace, bits = model.integrate(stage, inputs, np.zeros_like(inputs))
    return trace[0], bits[0]


def synthetic(integrator, bits, held, d, pn, steps=16, offset_mv=10.0, reset=True, cycles=None):
    """Waveforms of a window that starts with the reset in cycle 0.

    Cycle k integrates in its p2 (52.5 to 99.5 ns) and its decision is valid from the next cycle on.
    """
    window = integrator.size
    cycles = window + 2 if cycles is None else cycles
    time = np.arange(0.0, PERIOD * cycles, 0.5e-9)
    phase = time % PERIOD
    cycle = np.minimum((time // PERIOD).astype(int), window - 1)
    previous = np.clip((time // PERIOD).astype(int) - 1, 0, window - 1)
    p2 = np.where((phase > 52.5e-9) & (phase < 99.5e-9), VDD, 0.0)
    dlat = np.where((phase > 0.5e-9) & (phase < 50e-9), VDD, 0.0)
    started = time >= PERIOD
    in_p2 = phase > 52.5e-9
    value = np.where(in_p2, integrator[cycle], np.where(started, integrator[previous], 0.0))
    det_bit = np.where(started & bits[previous], VDD, 0.0)
    wrst = np.where(reset & (time > 1.5e-9) & (time < 50.9e-9), VDD, 0.0)
    return {"time": time, "det_bit": det_bit, "dlat": dlat, "wrst": wrst, "integrator": value,
            "held": held[cycle], "dac": d[cycle].astype(float), "pn": np.where(pn[cycle] > 0, VDD, 0.0),
            "p2": p2, "vref": np.full_like(time, 0.6), "steps": np.full_like(time, float(steps)),
            "window": np.full_like(time, float(window)), "offset": np.full_like(time, offset_mv)}


def compare(data):
    return model_agree.compare(model_agree.ideal_stage(dict(VALUES)), data)


def test_the_model_agrees_with_itself():
    held, d, pn, _ = window_inputs(128)
    integrator, bits = model_integrator(held, d, pn)
    result = compare(synthetic(integrator, bits, held, d, pn))
    assert result["error_pct"] < 0.01
    assert result["first_own_difference"] == -1
    assert result["count_run"] == 1 + int(np.sum(np.where(bits, 1, -1)))


def test_an_integrator_twice_as_large_is_half_off():
    held, d, pn, _ = window_inputs(128)
    integrator, bits = model_integrator(held, d, pn)
    result = compare(synthetic(2 * integrator, bits, held, d, pn))
    assert result["error_pct"] == pytest.approx(50.0, abs=0.5)


def test_an_inverted_integrator_is_twice_off():
    held, d, pn, _ = window_inputs(128)
    integrator, bits = model_integrator(held, d, pn)
    result = compare(synthetic(-integrator, bits, held, d, pn))
    assert result["error_pct"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("where", [5, 120])
def test_worst_gap_early_or_late(where):
    held, d, pn, _ = window_inputs(128)
    integrator, bits = model_integrator(held, d, pn)
    disturbed = integrator.copy()
    disturbed[where] += 0.2 * np.max(np.abs(integrator))
    result = compare(synthetic(disturbed, bits, held, d, pn))
    assert result["worst_cycle"] == where
    assert result["error_pct"] == pytest.approx(100 * 0.2 * np.max(np.abs(integrator)) / np.max(np.abs(disturbed)),
                                                rel=1e-3)


def test_a_flipped_decision_is_reported_apart():
    held, d, pn, _ = window_inputs(128)
    integrator, bits = model_integrator(held, d, pn)
    flipped = bits.copy()
    flipped[40] = not flipped[40]
    result = compare(synthetic(integrator, flipped, held, d, pn))
    assert result["first_own_difference"] == 40


def test_the_detector_offset_adds_to_the_bench_offset():
    held, d, pn, _ = window_inputs(128)
    integrator, bits = model_integrator(held, d, pn, offset_mv=12.0)
    data = synthetic(integrator, bits, held, d, pn, offset_mv=10.0)
    stage = model_agree.ideal_stage(dict(VALUES, offset_before=2e-3))
    assert model_agree.compare(stage, data)["error_pct"] < 0.01
    assert compare(data)["error_pct"] > 1.0


def test_missing_reset_fails():
    held, d, pn, _ = window_inputs(32)
    integrator, bits = model_integrator(held, d, pn)
    with pytest.raises(ValueError, match="reset"):
        compare(synthetic(integrator, bits, held, d, pn, reset=False))


def test_short_run_fails():
    held, d, pn, _ = window_inputs(128)
    integrator, bits = model_integrator(held, d, pn)
    data = synthetic(integrator, bits, held, d, pn, cycles=100)
    with pytest.raises(ValueError, match="cycles after the reset"):
        compare(data)


def test_main_on_a_run(tmp_path, monkeypatch, capsys):
    held, d, pn, _ = window_inputs(128)
    integrator, bits = model_integrator(held, d, pn)
    wrdata_files.write(tmp_path / "model_agree.txt", synthetic(1.1 * integrator, bits, held, d, pn),
                       model_agree.COLUMNS)
    (tmp_path / "values.json").write_text(json.dumps(VALUES))
    model_agree.main(["--data", str(tmp_path / "model_agree.txt"), "--values", str(tmp_path / "values.json")])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["error_pct"]) == pytest.approx(100 * 0.1 / 1.1, rel=1e-3)
    assert (tmp_path / "model_agree_curves.txt").exists()


def test_garbled_run_file_fails(tmp_path):
    (tmp_path / "model_agree.txt").write_text("0 1 2\n3 4 5\n")
    (tmp_path / "values.json").write_text(json.dumps(VALUES))
    with pytest.raises(ValueError, match="columns"):
        model_agree.main(["--data", str(tmp_path / "model_agree.txt"), "--values", str(tmp_path / "values.json")])


def test_data_without_values_fails(tmp_path):
    with pytest.raises(ValueError, match="--values"):
        model_agree.main(["--data", str(tmp_path / "model_agree.txt")])


def test_main_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        model_agree.main([])
