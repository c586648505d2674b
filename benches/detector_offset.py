"""Detector offset after the PN swap, per cycle at the residue scale, from the integrator's steps."""

import argparse
import os

import numpy as np

import detector_sign
import wrdata
from residue_error import crossings

COLUMNS = ("p2", "det_bit", "wrst", "pn", "calibration", "integrator")


def read_wrdata(path):
    return wrdata.read_wrdata(path, COLUMNS)


def cycle_readings(data, margin=1e-9):
    """Integrator, PN, calibration input and decision of each cycle from the window reset on.

    The integrator is read at the end of p2. The first reading is its state after the reset cycle, so
    every later reading closes one step of the window. The decision that set a step's feedback is read
    just before that step's p2 rises, after the feedback capacitor has been charged from it.
    """
    time = data["time"]
    level = 0.5 * np.max(data["p2"])
    if level <= 0.0:
        raise ValueError("p2 never rises")
    resets = detector_sign.window_resets(data, level)
    rises = crossings(time, data["p2"], level, rising=True)
    ends = crossings(time, data["p2"], level, rising=False)
    reads, decisions = [], []
    for end in ends[ends > resets[-1]]:
        rise = rises[rises < end]
        if rise.size == 0:
            continue
        reads.append(end - margin)
        decisions.append(rise[-1] - margin)
    columns = {}
    for name in ("integrator", "pn", "calibration"):
        columns[name] = np.interp(reads, time, data[name])
    columns["pn"] = np.where(columns["pn"] > level, 1.0, -1.0)
    columns["det_bit"] = np.where(np.interp(decisions, time, data["det_bit"]) > level, 1.0, -1.0)
    return columns


def fit_steps(readings, least_steps=24):
    """Least-squares split of the integrator's steps into their causes, and the offset after the PN swap.

    A step holds the charge ahead of the swap, which arrives with this cycle's PN and, through the
    amplifier's chopped offset and the charge left on the swap's nodes, with the last cycle's PN and with
    a change of PN. It also holds the feedback of this cycle's decision, the calibration input times the
    residue-to-integrator gain, a leak in proportion to the integrator's level, and the offset. The offset
    is the mean step less its PN, feedback and calibration terms, so it keeps the mean effect of a PN
    change and of the leak at the level where the loop holds the integrator, since both move the loop's
    balance point as a constant does.
    """
    steps = np.diff(readings["integrator"])
    if steps.size < least_steps:
        raise ValueError(f"{steps.size} integrator steps after the reset, at least {least_steps} needed")
    pn, last_pn = readings["pn"][1:], readings["pn"][:-1]
    decision, calibration = readings["det_bit"][1:], readings["calibration"][1:]
    basis = np.column_stack([
        np.ones_like(steps),
        pn,
        last_pn,
        pn * last_pn,
        decision,
        calibration,
        readings["integrator"][:-1],
    ])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, steps, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the steps cannot be split: PN, decisions and calibration input are not independent")
    _, ahead, last, _, feedback, gain, leak = coefficients
    if not 0.05 < abs(gain) < 20.0:
        raise ValueError(f"residue-to-integrator gain of {gain:.3g}: the integrator does not follow the residue")
    residual = steps - basis @ coefficients
    drift = steps - ahead * pn - last * last_pn - feedback * decision - gain * calibration
    levels = readings["integrator"][:-1]
    return {
        "steps": steps.size,
        "gain": float(gain),
        "offset": float(np.mean(drift) / gain),
        "constant": float(np.mean(drift - leak * levels) / gain),
        "level": float(np.mean(levels)),
        "threshold": comparator_threshold(levels, decision),
        "ahead": float(ahead / gain),
        "feedback_step": float(abs(feedback / gain)),
        "leak": float(-leak),
        "residual": float(np.sqrt(np.mean(residual ** 2)) / abs(gain)),
    }


def comparator_threshold(levels, decisions):
    """Integrator level at which the comparator's decisions change sign, from the levels it decided on.

    The threshold is the middle of the range that misclassifies the fewest decisions, so a decision that
    noise turned the other way moves it little.
    """
    above, below = levels[decisions > 0], levels[decisions < 0]
    if above.size == 0 or below.size == 0:
        raise ValueError("the comparator decided one way only, so its threshold is not seen")
    edges = np.unique(levels)
    candidates = np.concatenate([[edges[0] - 1.0], 0.5 * (edges[1:] + edges[:-1]), [edges[-1] + 1.0]])
    wrong = np.array([np.sum(below > t) + np.sum(above < t) for t in candidates])
    best = candidates[wrong == wrong.min()]
    if best[0] < edges[0] or best[-1] > edges[-1]:
        raise ValueError("the comparator's decisions do not follow the integrator's level")
    return float(0.5 * (best[0] + best[-1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="detector_offset.txt", help="wrdata file in the run folder")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    result = fit_steps(cycle_readings(read_wrdata(os.path.join(folder, args.data))))
    print(f"steps_fitted = {result['steps']}")
    print(f"residue_gain = {result['gain']:.5g}")
    print(f"feedback_step_mv = {1e3 * result['feedback_step']:.5g}")
    print(f"fit_residual_uv = {1e6 * result['residual']:.4g}")
    print(f"ahead_of_swap_uv = {1e6 * result['ahead']:.4g}")
    print(f"leak_percent = {1e2 * result['leak']:.4g}")
    print(f"constant_uv = {1e6 * result['constant']:.4g}")
    print(f"mean_level_mv = {1e3 * result['level']:.4g}")
    print(f"threshold_mv = {1e3 * result['threshold']:.4g}")
    print(f"offset_signed_uv = {1e6 * result['offset']:.4g}")
    print(f"offset_uv = {1e6 * abs(result['offset']):.4g}")


if __name__ == "__main__":
    main()
