"""Trim code step and power of the whole stage over one trim window."""

import os
import sys

import numpy as np

import wrdata

CODE_BITS = 7
COLUMNS = tuple(f"code{bit}" for bit in range(CODE_BITS)) + (
    "start_code", "vdd", "i_vdd", "i_bias", "vrefp", "i_vrefp", "vrefn", "i_vrefn", "vcm", "i_vcm")


def read_wrdata(path):
    return wrdata.read_wrdata(path, COLUMNS)


def code_at(data, when):
    """Trim code read from its seven output lines at a time."""
    level = 0.5 * np.interp(when, data["time"], data["vdd"])
    return sum(int(np.interp(when, data["time"], data[f"code{bit}"]) > level) << bit for bit in range(CODE_BITS))


def window_step(data, loaded_at, end_at):
    """Loaded code, final code, and 1 when the code moved exactly one step toward mid-scale (64)."""
    start = int(round(np.interp(end_at, data["time"], data["start_code"])))
    loaded = code_at(data, loaded_at)
    final = code_at(data, end_at)
    target = start + 1 if start < 64 else start - 1
    return loaded, final, int(loaded == start and final == target)


def mean_between(data, name, begin, end):
    time = data["time"]
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples of {name} between {begin} and {end}")
    t, y = time[inside], data[name][inside]
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0])


def power(data, begin, end):
    """Mean power delivered by the supply, the bias source and the three references."""
    total = -(mean_between(data, "i_vdd", begin, end) + mean_between(data, "i_bias", begin, end)) * \
        mean_between(data, "vdd", begin, end)
    for name in ("vrefp", "vrefn", "vcm"):
        total -= mean_between(data, f"i_{name}", begin, end) * mean_between(data, name, begin, end)
    return total


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    loaded_at, end_at, begin, end = (float(value) for value in sys.argv[1:5])
    data = read_wrdata(os.path.join(folder, "whole_window.txt"))
    loaded, final, toward = window_step(data, loaded_at, end_at)
    print(f"code_loaded = {loaded}")
    print(f"code_end = {final}")
    print(f"step_toward = {toward}")
    print(f"power_mw = {1e3 * power(data, begin, end):.6g}")


if __name__ == "__main__":
    main()
