"""Plot of a model_agree result: the extracted detector's integrator and the model's, cycle by cycle."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    source, target, label = sys.argv[1], sys.argv[2], sys.argv[3]
    table = np.loadtxt(source, skiprows=1, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise ValueError(f"{source}: expected cycle, extracted and model columns")
    cycle, extracted, modelled = table.T
    peak = np.max(np.abs(extracted))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=90, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(cycle, 1e3 * extracted, ".-", label="extracted detector")
    top.plot(cycle, 1e3 * modelled, ".-", label="model, feedback from the run")
    top.set_ylabel("integrator (mV)")
    top.legend(loc="lower left", fontsize=8)
    top.set_title(label, fontsize=8)
    bottom.plot(cycle, 100 * (modelled - extracted) / peak)
    bottom.axhline(10, color="grey", linestyle="--")
    bottom.axhline(-10, color="grey", linestyle="--")
    bottom.set_xlabel("cycle of the window")
    bottom.set_ylabel("gap (% of peak)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
