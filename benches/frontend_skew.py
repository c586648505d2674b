"""Sampling skew between the MDAC's capacitors and the detector's input capacitors."""

import argparse
import os

import numpy as np

import wrdata
from residue_error import crossings

COLUMNS = ("vin", "rel", "p1", "mdac", "detector")


def read_wrdata(path):
    return wrdata.read_wrdata(path, COLUMNS)


def held_samples(data, skip_before=0.0, margin=2e-9):
    """Release instants and what each network holds of its sample, read margin before p1 rises again.

    The MDAC column is the residue that the stage amplifies from its sample, and the detector column
    is its top-plate difference once its bottom plates are at vcm. Each is the sampled input times a
    gain of either sign, plus an offset.
    """
    time = data["time"]
    late = time >= skip_before
    if np.count_nonzero(late) < 2:
        raise ValueError("no data after the start-up time")
    rel_level = 0.5 * (np.min(data["rel"][late]) + np.max(data["rel"][late]))
    p1_level = 0.5 * (np.min(data["p1"][late]) + np.max(data["p1"][late]))
    releases = crossings(time, data["rel"], rel_level, rising=False)
    p1_falls = crossings(time, data["p1"], p1_level, rising=False)
    p1_rises = crossings(time, data["p1"], p1_level, rising=True)
    edges, mdac, detector = [], [], []
    for release in releases[releases >= skip_before]:
        fall = p1_falls[p1_falls > release]
        if fall.size == 0:
            continue
        rise = p1_rises[p1_rises > fall[0]]
        if rise.size == 0:
            continue
        read = rise[0] - margin
        if read <= fall[0]:
            raise ValueError(f"no hold time between p1 falling at {fall[0]:.4g} s and rising at {rise[0]:.4g} s")
        edges.append(release)
        mdac.append(np.interp(read, time, data["mdac"]))
        detector.append(np.interp(read, time, data["detector"]))
    return np.array(edges), np.array(mdac), np.array(detector)


def sine_fit(times, values, frequency):
    """Amplitude, phase and residual rms of values = A sin(w t + phase) + offset at the given times."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise ValueError("the sampling instants do not resolve the sine: too few or aliased cycles")
    a, b, _ = coefficients
    residual = values - basis @ coefficients
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(np.sqrt(np.mean(residual ** 2)))


def delay_between(phase_early, phase_late, frequency):
    """Time by which the second sampled sine lags the first, wrapped to half a period."""
    lag = (phase_early - phase_late + np.pi) % (2 * np.pi) - np.pi
    return lag / (2 * np.pi * frequency)


def sampling_delay(phase_in, phase, frequency):
    """Delay of a sampled sine behind the input, and the sign of its gain.

    Both signs of gain are tried, and the one that leaves the delay within a quarter period is taken,
    which is unambiguous for any network that samples within 50 ns of its release.
    """
    delay = delay_between(phase_in, phase, frequency)
    if abs(delay) <= 0.25 / frequency:
        return delay, 1
    return delay_between(phase_in + np.pi, phase, frequency), -1


def skew(data, frequency, skip_before=0.0, least_cycles=6, least_gain=0.2):
    """Detector sampling delay against the MDAC's, with each network's delay and gain from the input."""
    edges, mdac, detector = held_samples(data, skip_before)
    if edges.size < least_cycles:
        raise ValueError(f"{edges.size} held cycles, at least {least_cycles} needed")
    source = np.interp(edges, data["time"], data["vin"])
    amplitude_in, phase_in, _ = sine_fit(edges, source, frequency)
    result = {"cycles": edges.size}
    for name, held in (("mdac", mdac), ("detector", detector)):
        amplitude, phase, residual = sine_fit(edges, held, frequency)
        gain = amplitude / amplitude_in
        if not least_gain < gain < 4.0:
            raise ValueError(f"{name} holds {gain:.3g} of the input swing: the network does not sample")
        delay, sign = sampling_delay(phase_in, phase, frequency)
        result[f"{name}_gain"] = sign * gain
        result[f"{name}_delay"] = delay
        result[f"{name}_fit_residual"] = residual / amplitude
    result["skew"] = result["detector_delay"] - result["mdac_delay"]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fin", type=float, required=True, help="frequency of the input sine in Hz")
    parser.add_argument("--skip", type=float, default=300e-9, help="leave out releases before this time")
    parser.add_argument("--data", default="frontend_skew.txt", help="wrdata file in the run folder")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    result = skew(read_wrdata(os.path.join(folder, args.data)), args.fin, args.skip)
    print(f"cycles_fitted = {result['cycles']}")
    for name in ("mdac", "detector"):
        print(f"{name}_gain = {result[f'{name}_gain']:.5g}")
        print(f"{name}_delay_ps = {1e12 * result[f'{name}_delay']:.5g}")
        print(f"{name}_fit_residual = {result[f'{name}_fit_residual']:.3g}")
    print(f"skew_signed_ps = {1e12 * result['skew']:.5g}")
    print(f"frontend_skew_ps = {1e12 * abs(result['skew']):.5g}")


if __name__ == "__main__":
    main()
