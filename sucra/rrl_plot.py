import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sucra import measure

PERIOD = 50e-6
WINDOW = (300e-6, 400e-6)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class PlotError(ValueError):
    pass


def samples(spec):
    """Sample number and offset_rrl record of every mismatch sample at tt under a run's spec folder."""
    found = {}
    for folder in sorted((Path(spec) / "offset_rrl").glob("tt_sample_*")):
        match = SAMPLE.match(folder.name)
        record = folder / "offset_rrl.npz"
        if match and record.exists():
            found[int(match.group(1))] = record
    if not found:
        raise PlotError(f"no offset_rrl records of mismatch samples under {spec}")
    return found


def worst_period(t, s, start, stop):
    """Start of the period with the largest peak to peak within the window."""
    count = int(round((stop - start) / PERIOD))
    sizes = [measure.ripple(t, s, start + k * PERIOD, start + (k + 1) * PERIOD, period=PERIOD) for k in range(count)]
    k = int(np.argmax(sizes))
    return start + k * PERIOD, sizes[k]


def one_period(t, s, start):
    inside = (t >= start) & (t <= start + PERIOD)
    return (t[inside] - start) * 1e6, (s[inside] - np.mean(s[inside])) * 1e3


def plot(spec, picture):
    records = samples(spec)

    # WORST SAMPLE WITH THE LOOP OFF
    # The loop matters most where the plain amplifier ripples most.
    sizes = {}
    for number in records:
        record = Path(spec) / "offset" / f"tt_sample_{number}" / "offset.npz"
        if not record.exists():
            raise PlotError(f"no offset record of sample {number} ({record})")
        plain = np.load(record)
        sizes[number] = worst_period(plain["t"], plain["s"], *WINDOW)
    number = max(sizes, key=lambda key: sizes[key][1])
    plain = np.load(Path(spec) / "offset" / f"tt_sample_{number}" / "offset.npz")
    off = one_period(plain["t"], plain["s"], sizes[number][0])
    size_off = sizes[number][1]

    # THE SAME SAMPLE WITH THE LOOP ON
    data = np.load(records[number])
    second = float(data["t_enable"][1])
    start, size_on = worst_period(data["t"], data["s"], second + WINDOW[0], second + WINDOW[1])
    on = one_period(data["t"], data["s"], start)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(*off, color="0.6", label=f"loop off, {size_off * 1e3:.1f} mV")
    axis.plot(*on, color="C0", label=f"loop on, {size_on * 1e3:.1f} mV")
    axis.set_xlabel("time in the chop period (us)")
    axis.set_ylabel("OUT - VREF about its mean (mV)")
    axis.set_title(f"Chop ripple at tt, sample {number}, the largest of {len(records)} with the loop off")
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture} from sample {number} of {spec}")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sucra.rrl_plot SPEC_FOLDER PICTURE", file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2])
    except (PlotError, measure.MeasureError, KeyError) as error:
        print(f"rrl_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
