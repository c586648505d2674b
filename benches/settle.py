"""Residue settling after full-scale steps: a 45 ns amplify phase against a long one."""

import argparse
import os

import numpy as np

import wrdata
from residue_error import COLUMNS as RESIDUE_COLUMNS, residue_samples

COLUMNS = RESIDUE_COLUMNS + ("out_cm", "vcm")


def read_wrdata(path):
    return wrdata.read_wrdata(path, COLUMNS)


def settling(short, final, skip_short, skip_final, cycles, static_limit=0.01):
    """Worst settling error (share of the final value), worst static error and worst output common mode.

    Both runs convert the same inputs. Each final value must also lie within static_limit of
    2 Vin - D Vref, so a dead or wrongly wired stage cannot pass by agreeing with itself.
    """
    residue_short, ideal_short, reads = residue_samples(short, skip_short)
    residue_final, ideal_final, _ = residue_samples(final, skip_final)
    if residue_short.size < cycles or residue_final.size < cycles:
        raise ValueError(f"{residue_short.size} and {residue_final.size} cycles judged, {cycles} needed")
    residue_short, ideal_short, reads = residue_short[:cycles], ideal_short[:cycles], reads[:cycles]
    residue_final, ideal_final = residue_final[:cycles], ideal_final[:cycles]
    if np.max(np.abs(ideal_short - ideal_final)) > 1e-3:
        raise ValueError("the two runs did not convert the same inputs")
    if np.min(np.abs(ideal_final)) < 0.1:
        raise ValueError("a judged cycle has no full-scale residue")
    static = np.abs(residue_final - ideal_final) / np.abs(ideal_final)
    if np.max(static) > static_limit:
        worst = int(np.argmax(static))
        raise ValueError(f"cycle {worst + 1} settles at {residue_final[worst]:.4g} V, "
                         f"not at 2 Vin - D Vref = {ideal_final[worst]:.4g} V")
    error = np.abs(residue_short - residue_final) / np.abs(residue_final)
    common_mode = np.interp(reads, short["time"], short["out_cm"] - short["vcm"])
    return error, static, common_mode, residue_short, residue_final


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("skip_short", type=float, help="first sampling instant judged in the 45 ns run")
    parser.add_argument("skip_final", type=float, help="first sampling instant judged in the long run")
    parser.add_argument("--cycles", type=int, default=4, help="full-scale cycles judged")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    short = read_wrdata(os.path.join(folder, "settle_short.txt"))
    final = read_wrdata(os.path.join(folder, "settle_final.txt"))
    error, static, common_mode, residue_short, residue_final = settling(
        short, final, args.skip_short, args.skip_final, args.cycles)
    for cycle in range(args.cycles):
        print(f"cycle {cycle + 1}: residue {residue_short[cycle]:.6f} V, final {residue_final[cycle]:.6f} V")
    print(f"static_error_pct = {100 * np.max(static):.4g}")
    print(f"out_cm_error_mv = {1e3 * np.max(np.abs(common_mode)):.4g}")
    print(f"error_pct = {100 * np.max(error):.4g}")


if __name__ == "__main__":
    main()
