import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import titrim_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ideal_stage(**changes):
    values = dict(ota_gain=1e15, beta_gbw=1e15, comparator_noise=0.0)
    values.update(changes)
    return model.Stage(**values)


# Logic parameters

def test_logic_parameters_from_the_rtl():
    logic = model.read_logic(CASES / "titrim_ctrl_thresholds.sv")
    assert logic.guard == 128
    assert logic.thresholds == {32: 1, 128: 3, 1024: 5, 4096: 16}
    assert logic.interval(32) == 32 and logic.interval(4096) == 128


def test_missing_guard_fails():
    with pytest.raises(ValueError, match="GuardCycles"):
        model.read_logic(CASES / "titrim_ctrl_no_guard.sv")


def test_missing_threshold_fails(tmp_path):
    text = (CASES / "titrim_ctrl_thresholds.sv").read_text().replace("Threshold4096", "Limit4096")
    (tmp_path / "ctrl.sv").write_text(text)
    with pytest.raises(ValueError, match="Threshold4096"):
        model.read_logic(tmp_path / "ctrl.sv")


def test_guard_that_is_not_a_power_of_two_fails(tmp_path):
    text = (CASES / "titrim_ctrl_thresholds.sv").read_text().replace("GuardCycles = 128", "GuardCycles = 100")
    (tmp_path / "ctrl.sv").write_text(text)
    with pytest.raises(ValueError, match="power of two"):
        model.read_logic(tmp_path / "ctrl.sv")


# PN sequence

def register_pn(cycles):
    """titrim_ctrl's PN registers, clocked one cycle at a time from reset, with a 4096-cycle window."""
    lfsr, half, pn, cycle = 0x2AD3, [1] + [0] * 15, 1, 0
    chips = [pn]
    for _ in range(cycles - 1):
        cycle_next = 0 if cycle >= 4095 else cycle + 1
        bit = ((lfsr >> 14) ^ (lfsr >> 13)) & 1
        if not (cycle_next >> 4) & 1:
            lfsr = ((lfsr << 1) | bit) & 0x7FFF
            half[cycle_next & 15] = bit
            pn = bit
        else:
            pn = 1 - half[cycle_next & 15]
        cycle = cycle_next
        chips.append(pn)
    return 2 * np.array(chips) - 1


def test_pn_follows_the_registers():
    assert np.array_equal(model.pn_sequence(9000), register_pn(9000))


def test_every_block_is_balanced_from_reset():
    pn = model.pn_sequence(32 * 300)
    assert pn[0] == 1 and pn[16] == -1
    assert np.all(pn.reshape(-1, 32).sum(axis=1) == 0)


# Trim array and residue

def test_trim_step_known_answer():
    stage = ideal_stage(c1=1e-12, c2=1e-12, bridge=7e-15, trim_unit=2.35e-15, bridge_wiring=20e-15)
    moved = 7e-15 * 2.35e-15 / (7e-15 + 127 * 2.35e-15 + 20e-15)
    assert model.trim_step(stage) == pytest.approx(2 * moved / 1e-12, rel=0.01)


def test_trim_range_is_half_the_span():
    stage = ideal_stage()
    assert model.trim_range(stage) == pytest.approx(127 * model.trim_step(stage) / 2)
    assert 0.005 < model.trim_range(stage) < 0.008


def test_code_up_raises_the_ratio():
    stage = ideal_stage()
    ratio = model.trim_ratio(stage)[0]
    assert np.all(np.diff(ratio) > 0)
    # 64 units on the C1 side against 63 on the C2 side
    assert ratio[64] - 1.0 == pytest.approx(0.5 * model.trim_step(stage), rel=0.01)


def test_residue_with_the_ratio_error_and_the_swap():
    stage = ideal_stage()
    vin, d, ratio = np.array([0.4]), np.array([1]), 1.01
    assert model.residue(stage, vin, d, np.array([1]), ratio)[0] == pytest.approx(0.8 - 0.6 + 0.01 * (0.4 - 0.6))
    assert model.residue(stage, vin, d, np.array([-1]), ratio)[0] == pytest.approx(0.4 + (0.4 - 0.6) / 1.01)


def test_finite_gain_shrinks_the_residue():
    stage = model.Stage(ota_gain=1000.0, beta=0.5, beta_gbw=1e15)
    vres = model.residue(stage, np.array([0.1]), np.array([0]), np.array([1]), 1.0)[0]
    assert vres == pytest.approx(0.2 * (1 - 1 / 501), rel=1e-9)


def test_sub_adc_levels():
    stage = ideal_stage(threshold_hi=0.16)
    d, over = model.sub_adc(stage, np.array([-0.7, -0.2, 0.155, 0.17, 0.7]), 0.0)
    assert d.tolist() == [-1, -1, 0, 1, 1]
    assert over.tolist() == [True, False, False, False, True]


# Detector

def test_count_follows_a_constant_input():
    stage = ideal_stage(detector_loop_gain=1e12)
    step = stage.feedback_step
    for sign in (1, -1):
        inputs = np.full((1, 128), sign * 0.25 * step)
        _, decisions = model.integrate(stage, inputs, np.zeros_like(inputs))
        count = 1 + int(np.sum(2 * decisions.astype(int) - 1))
        assert abs(count - sign * 32) <= 2


def test_offset_before_the_swap_cancels_over_a_block():
    stage = ideal_stage(offset_before=10e-3, offset_after=5e-6)
    pn = model.pn_sequence(128)
    zero = np.zeros((1, 128))
    inputs = model.detector_input(stage, zero, zero, np.zeros(128, dtype=int), pn)
    assert inputs.sum() == pytest.approx(128 * 5e-6)


def test_feedback_step_with_the_plate_capacitance():
    stage = ideal_stage(detector_feedback=9e-15, detector_feedback_parasitic=40e-15, detector_unit=300e-15)
    assert stage.feedback_step == pytest.approx((2 * 9e-15 * 0.6 + 0.5 * 40e-15 * 0.6) / 300e-15)


def test_leak_follows_the_loop_gain():
    stage = ideal_stage(detector_loop_gain=49.0)
    inputs = np.zeros((1, 3))
    trace, _ = model.integrate(stage, inputs, np.zeros_like(inputs), np.array([[1.0, 0.0, 0.0]]))
    first = -stage.integrator_gain * stage.feedback_step
    assert trace[0] == pytest.approx(first * np.array([1.0, 0.98, 0.98 ** 2]))


def test_simulated_sample_noise_takes_the_place_of_kt_over_c():
    assert model.Stage().stage_noise == pytest.approx(np.sqrt(2 * model.BOLTZMANN * 300.15 / 2.2e-12))
    assert model.Stage(sampled_noise=70e-6).stage_noise == pytest.approx(70e-6)


def test_measured_leak_takes_the_place_of_the_loop_gain():
    stage = ideal_stage(detector_loop_gain=49.0, detector_leak=0.005)
    inputs = np.zeros((1, 2))
    trace, _ = model.integrate(stage, inputs, np.zeros_like(inputs), np.array([[1.0, 0.0]]))
    assert trace[0, 1] == pytest.approx(0.995 * trace[0, 0])


@pytest.mark.parametrize("threshold", [-0.05, 0.05])
def test_comparator_decides_at_its_threshold(threshold):
    stage = ideal_stage(detector_loop_gain=1e12, comparator_threshold=threshold)
    inputs = np.zeros((1, 256))
    trace, decisions = model.integrate(stage, inputs, np.zeros_like(inputs))
    assert np.all(decisions == (trace > threshold))
    # a loop with no input holds its integrator about its comparator's threshold
    assert np.mean(trace[0, 16:]) == pytest.approx(threshold, abs=0.5 * stage.feedback_step)
    assert abs(np.mean(trace[0, 16:]) - threshold) < abs(np.mean(trace[0, 16:]) + threshold)


def test_given_feedback_is_followed():
    stage = ideal_stage(detector_loop_gain=1e12)
    inputs = np.zeros((1, 4))
    trace, _ = model.integrate(stage, inputs, np.zeros_like(inputs), np.array([[1.0, 1.0, -1.0, 1.0]]))
    assert trace[0] == pytest.approx(-stage.feedback_step * np.array([1, 2, 1, 2]))


# Trim loop

def short_run(signal, starts, windows=40, **options):
    stage = model.Stage(offset_before=10e-3)
    logic = model.Logic(128, {32: 1, 128: 1, 1024: 2, 4096: 4})
    return model.simulate(stage, logic, signal, starts, [1] * len(starts), windows * 4096, **options)


def test_loop_steps_toward_the_match():
    run = short_run(model.Sine(0.6, [1.07e6, 1.07e6], [0.3, 0.3]), [0.003, -0.003])
    assert run.codes[0, -1] < 64 - 20
    assert run.codes[1, -1] > 64 + 20


def test_idle_input_leaves_the_code():
    run = short_run(model.Idle(2), [0.003, -0.003], windows=10)
    assert np.all(run.codes == 64)


def test_one_overrange_cycle_skips_only_its_interval():
    sine = model.Sine(0.6, [1.07e6], [0.3])
    every_interval = short_run(model.Bursts(sine, 0.8, 1, 128, offset=5), [0.003], windows=10)
    assert np.all(every_interval.codes == 64)
    once_a_window = short_run(model.Bursts(sine, 0.8, 1, 4096, offset=5), [0.003], windows=10)
    assert once_a_window.codes[0, -1] < 64 - 5


def test_cal_enable_low_freezes_the_code():
    run = short_run(model.Sine(0.6, [1.07e6], [0.3]), [0.003], windows=10, cal_enable=False)
    assert np.all(run.codes == 64)


def test_worst_and_median_in_both_orders():
    errors = np.array([[5e-4, 1e-4, -3e-4], [0.0, 2e-4, 1e-4]])
    for table in (errors, errors[::-1], errors[:, ::-1]):
        run = model.Run(np.zeros(table.shape, dtype=int), table, 4096)
        assert model.worst_after(run, 0) == pytest.approx((5e-4, 1.5e-4))
    run = model.Run(np.zeros(errors.shape, dtype=int), errors, 4096)
    assert model.worst_after(run, 4096) == pytest.approx((3e-4, 1.5e-4))
    with pytest.raises(ValueError):
        model.worst_after(model.Run(np.zeros((1, 2), dtype=int), errors[:1, :2], 4096), 10000)


def test_conversions_to_the_target():
    errors = np.array([[5e-3, 1e-3, 1e-4], [5e-3, 1e-4, 1e-4]])
    run = model.Run(np.zeros(errors.shape, dtype=int), errors, 4096)
    assert model.conversions_to(run, 2e-4) == 2 * 4096
    assert model.conversions_to(model.Run(run.codes, errors[:, :2], 4096), 2e-4) is None


def test_amplify_noise_reaches_the_detector():
    logic = model.Logic(128, {32: 1, 128: 1, 1024: 2, 4096: 4})
    signal = model.Sine(0.6, [1.07e6], [0.3])
    quiet = model.simulate(model.Stage(offset_before=10e-3), logic, signal, [0.003], [1], 10 * 4096)
    noisy = model.simulate(model.Stage(offset_before=10e-3, amplify_noise=20e-3), logic, signal, [0.003], [1],
                           10 * 4096)
    assert quiet.codes[0, -1] < 64 - 5
    assert not np.array_equal(quiet.codes, noisy.codes)
