"""Worst residual of the trim against the step threshold of 4096-cycle windows, from a corner's block figures."""

import argparse
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model_trim  # noqa: E402
import titrim_model as model  # noqa: E402


def study(stage, logic, thresholds, seeds):
    rows = []
    for threshold in thresholds:
        worst, median, reached, _ = model_trim.trim_residual(stage, logic, threshold, seeds)
        rows.append((threshold, 100 * worst, 100 * median, reached))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="stage_figures.json that model_trim left in its run folder")
    parser.add_argument("--rtl", default=model_trim.RTL)
    parser.add_argument("--thresholds", default="4,8,16,32")
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--offset-after-uv", type=float,
                        help="replaces the figure's detector offset after the PN swap, in uV per cycle")
    parser.add_argument("--detector-loop-gain", type=float,
                        help="replaces the figure's loop gain of the detector integrator (linear), and with it "
                             "the measured leak")
    parser.add_argument("--comparator-threshold-mv", type=float,
                        help="replaces the figure's threshold of the detector's comparator, in mV")
    args = parser.parse_args(argv)
    with open(args.figures) as handle:
        values = json.load(handle)
    if args.offset_after_uv is not None:
        values["offset_after"] = 1e-6 * args.offset_after_uv
    if args.detector_loop_gain is not None:
        values["detector_loop_gain"] = args.detector_loop_gain
        values.pop("detector_leak", None)
    if args.comparator_threshold_mv is not None:
        values["comparator_threshold"] = 1e-3 * args.comparator_threshold_mv
    stage = model.Stage(**values)
    logic = model.read_logic(args.rtl)
    thresholds = [int(value) for value in args.thresholds.split(",")]
    print(f"offset after the swap {1e6 * stage.offset_after:.4g} uV, leak {100 * stage.integrator_leak:.4g}% "
          f"per cycle, comparator threshold {1e3 * stage.comparator_threshold:.4g} mV, skew "
          f"{1e12 * stage.skew:.3g} ps, {args.seeds} seeds, both starts")
    print("| Threshold | Worst residual (%) | Median residual (%) | Conversions to 0.02% |")
    print("|---|---|---|---|")
    for threshold, worst, median, reached in study(stage, logic, thresholds, tuple(range(1, args.seeds + 1))):
        print(f"| {threshold} | {worst:.4f} | {median:.4f} | {reached if reached is not None else 'not reached'} |")


if __name__ == "__main__":
    main()
