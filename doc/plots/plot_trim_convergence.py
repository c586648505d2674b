"""Plot of the trim's convergence in the model, from the block figures that a model_trim run stored."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_trim  # noqa: E402
import titrim_model as model  # noqa: E402


def main():
    folder, target, title = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    with open(folder / "stage_figures.json") as handle:
        stage = model.Stage(**json.load(handle))
    logic = model.read_logic(ROOT / model_trim.RTL)
    _, _, _, run = model_trim.trim_residual(stage, logic)

    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    conversions = run.window_ends()
    for case in range(run.errors.shape[0]):
        colour = "tab:blue" if case < run.errors.shape[0] // 2 else "tab:orange"
        axis.semilogy(conversions, 100 * np.maximum(np.abs(run.errors[case]), 1e-5), color=colour, linewidth=0.8)
    axis.axhline(100 * model_trim.TARGET, color="grey", linestyle="--", label="0.02% row")
    axis.axvline(model_trim.SETTLED, color="grey", linestyle=":", label="conversion 400,000")
    axis.plot([], [], color="tab:blue", label="+0.5% start")
    axis.plot([], [], color="tab:orange", label="-0.5% start")
    axis.set_xlabel("conversions")
    axis.set_ylabel("ratio error (%)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
