"""Whole-circuit trim window cases: over-range cycles, the code's move and the detector's per-cycle input."""

import argparse
import os

import numpy as np

import window_step
import wrdata

COLUMNS = tuple(f"code{bit}" for bit in range(window_step.CODE_BITS)) + (
    "start_code", "vdd", "ovr", "det_bit", "win_start", "integrator")
CYCLE = 100e-9
# Read the integrator at the end of the window's first p1, once reset, and then at the end of each p2, before
# the next window's reset in the p1 that follows
RESET_AT = 49e-9
INTEGRATOR_AT = 99e-9
# Read the latched decisions and sub-ADC flags in p2, well after they have resolved
FLAG_AT = 75e-9


def cycle_times(window_start, cycles, offset):
    return window_start + CYCLE * np.arange(cycles) + offset


def level_high(data, name, times):
    """Logic level of a line at the given times, against half the supply."""
    return np.interp(times, data["time"], data[name]) > 0.5 * np.interp(times, data["time"], data["vdd"])


def over_range_cycles(data, window_start, cycles):
    return int(np.count_nonzero(level_high(data, "ovr", cycle_times(window_start, cycles, FLAG_AT))))


def detector_inputs(data, window_start, cycles):
    """Per-cycle detector input and feedback step, both at the integrator output.

    Over cycle k the integrator moves by u_k - b fb_k, where fb_k is +1 in the window's first cycle (forced)
    and otherwise the decision latched at the start of cycle k. While every |u_k| is well under b, the mean
    of -fb_k times the move is b, and u_k follows from each move.
    """
    times = np.concatenate(([window_start + RESET_AT], cycle_times(window_start, cycles, INTEGRATOR_AT)))
    held = np.interp(times, data["time"], data["integrator"])
    move = np.diff(held)
    feedback = np.where(level_high(data, "det_bit", cycle_times(window_start, cycles, FLAG_AT)), 1.0, -1.0)
    feedback[0] = 1.0
    step = float(np.mean(-feedback * move))
    if not step > 0:
        raise ValueError(f"the integrator moves with its feedback, not against it (mean step {step:.4g} V)")
    return move + step * feedback, step


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("window_start", type=float)
    parser.add_argument("cycles", type=int)
    parser.add_argument("loaded_at", type=float)
    parser.add_argument("end_at", type=float)
    parser.add_argument("--inputs", action="store_true", help="print the detector's per-cycle input")
    args = parser.parse_args()
    if args.cycles < 2:
        raise ValueError("a window needs at least two cycles")
    data = wrdata.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data), COLUMNS)
    if data["time"][-1] < args.window_start + CYCLE * (args.cycles + 1):
        raise ValueError(f"{args.data} ends at {data['time'][-1]:.4g} s, before the window does")
    loaded, final, toward = window_step.window_step(data, args.loaded_at, args.end_at)
    print(f"code_loaded = {loaded}")
    print(f"code_end = {final}")
    print(f"step_toward = {toward}")
    print(f"code_held = {int(final == loaded)}")
    print(f"ovr_cycles = {over_range_cycles(data, args.window_start, args.cycles)}")
    if args.inputs:
        inputs, step = detector_inputs(data, args.window_start, args.cycles)
        for index, value in enumerate(inputs):
            print(f"cycle {index}: detector input {1e3 * value:+.3f} mV")
        print(f"feedback_step_mv = {1e3 * step:.5g}")
        print(f"input_peak_mv = {1e3 * np.max(np.abs(inputs)):.5g}")
        print(f"input_to_step = {np.max(np.abs(inputs)) / step:.4g}")


if __name__ == "__main__":
    main()
