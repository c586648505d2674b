"""Sign of one detector window: the majority of its forced first feedback and its decisions."""

import argparse
import os

import numpy as np

import wrdata
from residue_error import crossings

COLUMNS = ("det_bit", "dlat", "wrst", "integrator", "held", "dac", "pn", "p2", "vref", "steps", "window",
           "offset")


def read_wrdata(path):
    return wrdata.read_wrdata(path, COLUMNS)


def window_resets(data, level):
    """Times where the window reset falls, read at a logic level."""
    resets = crossings(data["time"], data["wrst"], level, rising=False)
    if resets.size == 0:
        raise ValueError("the window reset never falls")
    return resets


def decisions(data, margin=1e-9):
    """Decisions of the window that starts when the reset falls, each read margin before its clock falls."""
    time = data["time"]
    level = 0.5 * np.max(data["dlat"])
    if level <= 0.0:
        raise ValueError("the comparator clock never rises")
    start = window_resets(data, level)[0]
    rises = crossings(time, data["dlat"], level, rising=True)
    falls = crossings(time, data["dlat"], level, rising=False)
    bits, integrator = [], []
    for rise in rises[rises > start]:
        fall = falls[falls > rise]
        if fall.size == 0:
            break
        read = fall[0] - margin
        bits.append(np.interp(read, time, data["det_bit"]) > level)
        integrator.append(np.interp(read, time, data["integrator"]))
    return np.array(bits, dtype=bool), np.array(integrator)


def window_count(data):
    """Signed count over the window, its length, and the ratio steps the bench applied."""
    window = int(round(float(np.median(data["window"]))))
    steps = int(round(float(np.median(data["steps"]))))
    if window < 1:
        raise ValueError(f"window of {window} cycles")
    if steps == 0:
        raise ValueError("a ratio error of 0 steps has no sign to detect")
    bits, integrator = decisions(data)
    if bits.size < window:
        raise ValueError(f"{bits.size} decisions after the reset, {window} needed")
    count = 1 + int(np.sum(np.where(bits[:window], 1, -1)))
    return count, window, steps, float(np.max(np.abs(integrator[:window])))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="detector.txt", help="wrdata file in the run folder")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    count, window, steps, peak = window_count(read_wrdata(os.path.join(folder, args.data)))
    print(f"window_cycles = {window}")
    print(f"count = {count}")
    print(f"integ_peak_mv = {1e3 * peak:.5g}")
    # A positive ratio error must give a negative count, which steps the code down
    print(f"sign_ok = {int(count * steps < 0)}")


if __name__ == "__main__":
    main()
