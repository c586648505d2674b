"""Bode plot of the OTA's amplify-phase loop gain from the ota_ac bench."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    folder, target, title = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    raw = np.loadtxt(folder / "ota_loop.txt", ndmin=2)
    if raw.shape[1] != 4:
        raise ValueError(f"{folder / 'ota_loop.txt'}: expected 4 columns, found {raw.shape[1]}")
    frequency, gain, phase = raw[:, 0], raw[:, 1], raw[:, 3]
    crossing = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), dpi=90, sharex=True)
    top.semilogx(frequency, gain)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title(title, fontsize=9)
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    if crossing.size:
        at = frequency[crossing[0]]
        for axis in (top, bottom):
            axis.axvline(at, color="grey", linestyle="--", linewidth=0.8)
        bottom.annotate(f"phase margin {180 + phase[crossing[0]]:.1f} deg", (at, phase[crossing[0]]),
                        textcoords="offset points", xytext=(8, 8), fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
