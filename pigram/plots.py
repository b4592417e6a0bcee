"""Plots for the datasheet"""

import sys
from pathlib import Path

import numpy as np


def saved_run(folder, name, bench):
    """Pyplot without a display, and the arrays that a bench run saved."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(folder) / name
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the {bench} bench first")
    return plt, np.load(path)


def lock(folder, output):
    """Phase error per reference cycle and vctrl of a whole-loop run, both signs of the step."""
    plt, data = saved_run(folder, "loop_summary.npz", "loop")
    missing = [f"{kind}_{lead}" for lead in ("fb", "ref") for kind in ("errors", "model_errors", "time", "vctrl")
               if f"{kind}_{lead}" not in data]
    if missing:
        raise SystemExit(f"{Path(folder) / 'loop_summary.npz'} holds no {', '.join(missing)}: run the loop bench again")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=False)
    for lead, colour in (("fb", "tab:blue"), ("ref", "tab:red")):
        errors, model_errors = data[f"errors_{lead}"], data[f"model_errors_{lead}"]
        label = "fb leading" if lead == "fb" else "REF leading"
        upper.plot(np.arange(errors.size), errors * 1e12, "o-", markersize=3, color=colour, label=label)
        upper.plot(np.arange(model_errors.size), model_errors * 1e12, "--", linewidth=1, color=colour,
                   label=f"{label}, model")
        upper.axhspan(errors[-1] * 1e12 - 50, errors[-1] * 1e12 + 50, color="0.9")
        lower.plot(data[f"time_{lead}"] * 1e9, data[f"vctrl_{lead}"], linewidth=0.8, color=colour, label=label)
    upper.legend(fontsize=7)
    upper.set_xlabel("reference cycle")
    upper.set_ylabel("phase error (ps)")
    upper.grid(alpha=0.3)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctrl (V)")
    lower.grid(alpha=0.3)
    figure.suptitle(f"Whole-loop lock, loop bench at {Path(folder).name}, extracted ring core", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def phase_noise(folder, output):
    """Output phase noise of the locked loop by source, from a model bench run's jitter.npz."""
    from . import model

    plt, data = saved_run(folder, "jitter.npz", "model")
    hertz, centre = data["hertz"], float(data["centre"])
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(hertz, model.phase_noise_dbc(data["free"], centre), ":", color="0.5", label="ring, free running")
    for name, label in (("ring", "ring"), ("pump", "charge pump"), ("resistor", "filter resistor"),
                        ("total", "total")):
        style = {"color": "black", "linestyle": "--", "linewidth": 1.5} if name == "total" else {"linewidth": 1}
        axes.semilogx(hertz, model.phase_noise_dbc(data[name], centre), label=label, **style)
    axes.axvspan(100e3, 50e6, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz) at 800 MHz")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    axes.set_title(f"Output phase noise at {data['corner']}, estimate from ISF and .noise, extracted ring core",
                   fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    plots = {"lock": lock, "phase_noise": phase_noise}
    if len(sys.argv) != 4 or sys.argv[1] not in plots:
        raise SystemExit("usage: python -m pigram.plots lock|phase_noise RUN_FOLDER OUTPUT.png")
    plots[sys.argv[1]](sys.argv[2], sys.argv[3])
