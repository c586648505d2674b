"""Model against the extracted detector: integrator output cycle by cycle over one window."""

import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import detector_sign  # noqa: E402
import model_trim  # noqa: E402
import spice_run  # noqa: E402
import titrim_model as model  # noqa: E402
import wrdata  # noqa: E402
from residue_error import crossings  # noqa: E402

DECK = "benches/detector.sp"
COLUMNS = detector_sign.COLUMNS


def read_wrdata(path):
    return wrdata.read_wrdata(path, COLUMNS)


def cycles(data, margin=1e-9, before_end=5e-9):
    """Per window cycle: the integrator and the detector's inputs at the end of its p2, and its decision.

    The integrator is read margin before p2 falls, while the amplifier still drives it, and the inputs
    before_end ahead of that. In p1 the integrator's plates float and the PN switches kick them. The
    comparator decides as dlat rises after p2 and holds through p1, so its bit is read margin before dlat
    falls.
    """
    time = data["time"]
    level = 0.5 * np.max(data["dlat"])
    if level <= 0.0:
        raise ValueError("the comparator clock never rises")
    resets = detector_sign.window_resets(data, level)
    falls = crossings(time, data["dlat"], level, rising=False)
    p2_ends = crossings(time, data["p2"], 0.5 * np.max(data["p2"]), rising=False)
    rows = []
    for end in p2_ends[p2_ends > resets[0]]:
        fall = falls[falls > end]
        if fall.size == 0:
            break
        rows.append([np.interp(fall[0] - margin, time, data["det_bit"]) > level,
                     np.interp(end - margin, time, data["integrator"])]
                    + [np.interp(end - before_end, time, data[name]) for name in ("held", "dac", "pn", "vref")])
    if not rows:
        raise ValueError("no decision after the window reset")
    table = np.array(rows, dtype=float)
    return {"bits": table[:, 0] > 0.5, "integrator": table[:, 1], "held": table[:, 2],
            "d": np.rint(table[:, 3]).astype(int), "pn": np.where(table[:, 4] > level, 1, -1),
            "vref": table[:, 5]}


def compare(stage, data):
    """Model integrator with the run's feedback, its gap to the run, and the model's own first differing decision."""
    window = int(round(float(np.median(data["window"]))))
    steps = float(np.median(data["steps"]))
    # the offset that the bench adds ahead of the swap comes on top of the detector's own
    stage.offset_before = stage.offset_before + 1e-3 * float(np.median(data["offset"]))
    run = cycles(data)
    if run["bits"].size < window:
        raise ValueError(f"{run['bits'].size} cycles after the reset, {window} needed")
    run = {name: values[:window] for name, values in run.items()}
    if np.any(np.abs(run["d"]) > 1):
        raise ValueError("a DAC level outside -1, 0 and +1")

    ratio = 1.0 + 1e-4 * steps
    s = model.swap(run["pn"], run["d"])
    stage.vref = float(np.mean(run["vref"]))
    vres = model.residue(stage, run["held"], run["d"], s, ratio)
    inputs = model.detector_input(stage, run["held"][None, :], vres[None, :], run["d"], run["pn"])
    feedback = np.concatenate([[1.0], np.where(run["bits"][:-1], 1.0, -1.0)])[None, :]
    trace, own = model.integrate(stage, inputs, np.zeros_like(inputs), feedback)
    trace, own = trace[0], own[0]

    peak = float(np.max(np.abs(run["integrator"])))
    if peak <= 0.0:
        raise ValueError("the extracted integrator never moves")
    gap = np.abs(trace - run["integrator"])
    differing = np.nonzero(own != run["bits"])[0]
    return {"window": window, "model": trace, "run": run["integrator"], "peak": peak,
            "error_pct": 100.0 * float(gap.max()) / peak, "worst_cycle": int(gap.argmax()),
            "first_own_difference": int(differing[0]) if differing.size else -1,
            "count_run": 1 + int(np.sum(np.where(run["bits"], 1, -1)))}


def ideal_stage(values):
    """The bench's residue is ideal, so the model's amplifier and clipping are left out here."""
    return model.Stage(ota_gain=1e15, beta_gbw=1e15, swing=10.0, skew=0.0, **values)


def write_curves(path, result):
    cycle = np.arange(result["window"])
    np.savetxt(path, np.column_stack([cycle, result["run"], result["model"]]), fmt=["%d", "%.6e", "%.6e"],
               header="cycle extracted_v model_v", comments="")


def block_runs(root, environment):
    """The window run beside the detector's block runs; the window run is started first, as the longest."""
    model_trim.require_detector_offset(root)
    folder, header, netlist = (environment[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    with open(netlist) as handle:
        geometry = model_trim.detector_geometry(handle.read())
    deck = spice_run.compose(os.path.join(root, DECK), header, netlist, os.path.join(folder, "block_model_agree.sp"))
    window_run = spice_run.start(deck, folder, "block_model_agree")
    try:
        values = model_trim.detector_runs(root, header, netlist, folder, geometry)
    except BaseException:
        window_run.kill()
        window_run.wait()
        raise
    spice_run.finish(window_run, [])
    with open(os.path.join(folder, "detector_figures.json"), "w") as handle:
        json.dump(values, handle, indent=1)
    return values, os.path.join(folder, "detector.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="wrdata file of an earlier run, with --values, instead of a new run")
    parser.add_argument("--values", help="detector_figures.json of that run, with --data")
    args = parser.parse_args(argv)
    if args.data:
        if not args.values:
            raise ValueError("--data needs --values")
        with open(args.values) as handle:
            values = json.load(handle)
        folder = os.path.dirname(os.path.abspath(args.data))
        data_path = args.data
    else:
        environment = spice_run.environment()
        folder = environment["SIGNOFF_DIR"]
        values, data_path = block_runs(os.getcwd(), environment)
    result = compare(ideal_stage(values), read_wrdata(data_path))
    write_curves(os.path.join(folder, "model_agree_curves.txt"), result)
    print(f"integ_peak_mv = {1e3 * result['peak']:.5g}")
    print(f"count_extracted = {result['count_run']}")
    print(f"worst_cycle = {result['worst_cycle']}")
    print(f"first_own_difference_cycle = {result['first_own_difference']}")
    print(f"error_pct = {result['error_pct']:.4g}")


if __name__ == "__main__":
    main()
