import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sucra import measure


def wakeup(run_folder, picture):
    found = sorted(Path(run_folder).rglob("wakeup.npz"))
    if not found:
        raise SystemExit(f"no wakeup.npz under {run_folder}")
    data = np.load(found[0])
    t_enable = float(data["t_enable"])
    final = float(data["final"])

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot((data["t"] - t_enable) * 1e6, data["s"], color="0.7", linewidth=0.6, label="OUT - VREF")
    axis.plot((data["tg"] - t_enable) * 1e6, data["average"], color="C0", label="period average")
    for bound in (0.995, 1.005):
        axis.axhline(final * bound, color="C3", linewidth=0.6, linestyle="--")
    axis.axvline(200, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlim(-50, 400)
    axis.set_xlabel("time after EN (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Wake-up, 5 mV input ({found[0].parent.name})")
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture} from {found[0]}")


# The model bench's wake-ups, by the suffix of their records.
CASES = {"": "5 mV", "_negative": "-5 mV", "_rrl": "5 mV, RRL on"}


def model(run_folder, picture):
    found = sorted(Path(run_folder).rglob("model.npz"))
    if not found:
        raise SystemExit(f"no model.npz under {run_folder}")
    folder = found[0].parent
    records = {name: np.load(folder / f"model{case}.npz") for case, name in CASES.items()
               if (folder / f"model{case}.npz").is_file()}
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for index, (name, data) in enumerate(records.items()):
        _draw(axis, data, f"{name}, ", (f"C{2 * index}", f"C{2 * index + 1}"))
    _finish(figure, axis, picture, f"Wake-up of transistors and model ({folder.name})")
    print(f"wrote {picture} from {', '.join(records)} under {folder}")


def model_wakeups(data, picture, title):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    _draw(axis, data, "", ("C0", "C1"))
    _finish(figure, axis, picture, title)


def _draw(axis, data, prefix, colours):
    t_enable = float(data["t_enable"])
    for t, s, colour, name in ((data["t"], data["s"], colours[0], "transistors"),
                               (data["t_model"], data["s_model"], colours[1], "model")):
        grid, average = measure.period_average(t, s, period=50e-6)
        axis.plot((t - t_enable) * 1e6, s, color=colour, linewidth=0.5, alpha=0.4)
        axis.plot((grid - t_enable) * 1e6, average, color=colour, label=f"{prefix}{name}, period average")


def _finish(figure, axis, picture, title):
    axis.axvline(200, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlim(-50, 400)
    axis.set_xlabel("time after EN (us)")
    axis.set_ylabel("OUT - VREF (V)")
    axis.set_title(title)
    axis.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


PLOTS = {"wakeup": wakeup, "model": model}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise SystemExit(f"usage: python3 -m sucra.plot {{{','.join(PLOTS)}}} RUN_FOLDER PICTURE")
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
