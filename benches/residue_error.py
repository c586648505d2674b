"""Residue error of the whole stage against 2 Vin - D Vref, cycle by cycle."""

import argparse
import os
import sys

import numpy as np

import wrdata

COLUMNS = ("vin", "p1e", "p2", "vout", "d_hi", "d_lo", "vref", "vdd")


def read_wrdata(path):
    return wrdata.read_wrdata(path, COLUMNS)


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


def residue_samples(data, skip_before=0.0, hold_margin=0.3e-9, delay=0.0):
    """Each cycle's residue at the end of p2 and its ideal value 2 Vin - D Vref.

    Vin is taken where p1e falls (the sampling instant), the residue just before p2 falls, and D from
    the sub-ADC bits at that time. Cycles sampled before skip_before are left out.
    """
    time = data["time"]
    half = 0.5 * data["vdd"]
    samples = crossings(time, data["p1e"] - half, 0.0, rising=False)
    ends = crossings(time, data["p2"] - half, 0.0, rising=False)
    residues, ideals, reads = [], [], []
    for sample in samples:
        if sample < skip_before:
            continue
        later = ends[ends > sample]
        if later.size == 0:
            continue
        end = later[0] - hold_margin
        vin = np.interp(sample + delay, time, data["vin"])
        level = np.interp(end, time, half)
        d = int(np.interp(end, time, data["d_hi"]) > level) - int(np.interp(end, time, data["d_lo"]) > level)
        vref = np.interp(end, time, data["vref"])
        residues.append(np.interp(end, time, data["vout"]))
        ideals.append(2.0 * vin - d * vref)
        reads.append(end)
    if not residues:
        raise ValueError("no complete cycle after the start-up time")
    return np.array(residues), np.array(ideals), np.array(reads)


def residue_errors(data, skip_before=0.0, hold_margin=0.3e-9, delay=0.0):
    """Error of each cycle's residue at the end of p2 against 2 Vin - D Vref."""
    residues, ideals, _ = residue_samples(data, skip_before, hold_margin, delay)
    return residues - ideals


def fit_delay(data, skip_before=0.0, longest=2e-9, step=5e-12):
    """Aperture delay of the stage: the one delay from the p1e edge that best fits every judged cycle.

    A delay common to all samples is a shift of the sampling clock, not a residue error, so the input is
    taken at the p1e edge's midpoint plus this delay. The delay is negative when the top-plate switches
    open early in the p1e edge. It is bounded to 2 ns either way, so a gain or offset error cannot hide in it.
    """
    delays = np.arange(-longest, longest + step / 2, step)
    costs = [np.sum(residue_errors(data, skip_before, delay=delay) ** 2) for delay in delays]
    return float(delays[int(np.argmin(costs))])


def start_up(errors, limit=1.2e-3):
    """Index of the first cycle from which every error stays within limit, or None."""
    outside = np.nonzero(np.abs(errors) >= limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return first if first < errors.size else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("skip", nargs="?", type=float, default=0.0, help="leave out cycles sampled before this time")
    parser.add_argument("--data", default="whole_run.txt", help="wrdata file in the run folder")
    parser.add_argument("--startup", action="store_true",
                        help="also print the first cycle from which the error stays within 1.2 mV, and judge after it")
    parser.add_argument("--fit-delay", action="store_true",
                        help="take the input at the stage's aperture delay after the sampling edge")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = read_wrdata(os.path.join(folder, args.data))
    delay = fit_delay(data, args.skip) if args.fit_delay else 0.0
    if args.fit_delay:
        print(f"aperture_delay_ns = {1e9 * delay:.4g}")
    errors = residue_errors(data, skip_before=args.skip, delay=delay)
    for cycle, error in enumerate(errors, start=1):
        print(f"cycle {cycle}: residue error {1e3 * error:.4f} mV")
    if args.startup:
        first = start_up(errors)
        if first is None:
            raise SystemExit("the residue error never stays within 1.2 mV")
        print(f"startup_cycles = {first + 1}")
        errors = errors[first:]
    print(f"cycles_judged = {errors.size}")
    print(f"residue_error_mv = {1e3 * np.max(np.abs(errors)):.6g}")


if __name__ == "__main__":
    main()
