"""Residue error of the whole stage against 2 Vin - D Vref, cycle by cycle."""

import os
import sys

import numpy as np

COLUMNS = ("vin", "p1e", "p2", "vout", "d_hi", "d_lo", "vref", "vdd")


def read_wrdata(path):
    """Read ngspice wrdata output (time, value pairs per vector) into named columns."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns, found {raw.shape[1]}")
    if not np.all(np.isfinite(raw)):
        raise ValueError(f"{path}: values that are not numbers")
    data = {"time": raw[:, 0]}
    for index, name in enumerate(COLUMNS):
        data[name] = raw[:, 2 * index + 1]
    return data


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def residue_errors(data, skip_before=0.0, hold_margin=0.3e-9):
    """Error of each cycle's residue at the end of p2 against 2 Vin - D Vref.

    Vin is taken where p1e falls (the sampling instant), the residue just before p2 falls, and D from
    the sub-ADC bits at that time. Cycles sampled before skip_before are left out.
    """
    time = data["time"]
    half = 0.5 * data["vdd"]
    samples = crossings(time, data["p1e"] - half, 0.0, rising=False)
    ends = crossings(time, data["p2"] - half, 0.0, rising=False)
    errors = []
    for sample in samples:
        if sample < skip_before:
            continue
        later = ends[ends > sample]
        if later.size == 0:
            continue
        end = later[0] - hold_margin
        vin = np.interp(sample, time, data["vin"])
        vout = np.interp(end, time, data["vout"])
        level = np.interp(end, time, half)
        d = int(np.interp(end, time, data["d_hi"]) > level) - int(np.interp(end, time, data["d_lo"]) > level)
        vref = np.interp(end, time, data["vref"])
        errors.append(vout - (2.0 * vin - d * vref))
    if not errors:
        raise ValueError("no complete cycle after the start-up time")
    return np.array(errors)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    skip = float(sys.argv[1]) if len(sys.argv) > 1 else 0.0
    errors = residue_errors(read_wrdata(os.path.join(folder, "whole_run.txt")), skip_before=skip)
    print(f"cycles_judged = {errors.size}")
    print(f"residue_error_mv = {1e3 * np.max(np.abs(errors)):.6g}")


if __name__ == "__main__":
    main()
