"""Plot of the residue's settling over each full-scale amplify phase of the settle bench."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import residue_error  # noqa: E402
import settle  # noqa: E402

SKIP_SHORT, SKIP_FINAL = 400e-9, 1000e-9


def main():
    folder, target, title = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    short = settle.read_wrdata(folder / "settle_short.txt")
    final = settle.read_wrdata(folder / "settle_final.txt")
    _, _, _, _, residue_final = settle.settling(short, final, SKIP_SHORT, SKIP_FINAL, 4)
    _, _, reads = residue_error.residue_samples(short, SKIP_SHORT)
    time, half = short["time"], 0.5 * short["vdd"]
    rises = residue_error.crossings(time, short["p2"] - half, 0.0, rising=True)

    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    for cycle, (end, target_value) in enumerate(zip(reads, residue_final)):
        start = rises[rises < end][-1]
        inside = (time >= start) & (time <= end)
        error = np.abs(short["vout"][inside] - target_value) / abs(target_value)
        axis.semilogy(1e9 * (time[inside] - start), 100 * np.maximum(error, 1e-7), label=f"step {cycle + 1}")
    axis.axhline(0.01, color="grey", linestyle="--", label="0.01% row")
    axis.set_xlabel("time in the amplify phase (ns)")
    axis.set_ylabel("residue error (% of final)")
    axis.set_ylim(1e-5, 200)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
