"""Plot of a whole_run result: input, residue and the residue's error per cycle."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import residue_error  # noqa: E402


def main():
    source, target, label = sys.argv[1], sys.argv[2], sys.argv[3]
    data = residue_error.read_wrdata(source)
    delay = residue_error.fit_delay(data, 300e-9)
    errors = residue_error.residue_errors(data, 300e-9, delay=delay)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), dpi=90)
    top.plot(1e9 * data["time"], data["vin"], label="input (differential)")
    top.plot(1e9 * data["time"], data["vout"], label="residue (differential)")
    top.set_ylabel("V")
    top.set_xlabel("time (ns)")
    top.legend(loc="lower left", fontsize=8)
    top.set_title(label, fontsize=9)
    bottom.bar(np.arange(4, 4 + errors.size), 1e3 * errors)
    bottom.axhline(1.2, color="grey", linestyle="--")
    bottom.axhline(-1.2, color="grey", linestyle="--")
    bottom.set_xlabel("cycle")
    bottom.set_ylabel("residue error (mV)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
