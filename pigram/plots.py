"""Plots for the datasheet"""

import sys
from pathlib import Path

import numpy as np


def lock(folder, output):
    """Phase error per reference cycle and vctrl of a whole-loop run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(folder) / "loop_summary.npz"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the loop bench first")
    data = np.load(path)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=False)
    upper.plot(np.arange(data["errors"].size), data["errors"] * 1e12, "o-", markersize=3, label="transistors")
    if "model_errors" in data:
        upper.plot(np.arange(data["model_errors"].size), data["model_errors"] * 1e12, "--", linewidth=1, label="model")
        upper.legend(fontsize=8)
    upper.axhspan(data["errors"][-1] * 1e12 - 50, data["errors"][-1] * 1e12 + 50, color="0.85")
    upper.set_xlabel("reference cycle")
    upper.set_ylabel("phase error (ps)")
    upper.grid(alpha=0.3)
    lower.plot(data["time"] * 1e9, data["vctrl"], linewidth=0.8)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctrl (V)")
    lower.grid(alpha=0.3)
    figure.suptitle(f"Whole-loop lock, loop bench at {Path(folder).name}, schematic", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "lock":
        raise SystemExit("usage: python -m pigram.plots lock RUN_FOLDER OUTPUT.png")
    lock(sys.argv[2], sys.argv[3])
