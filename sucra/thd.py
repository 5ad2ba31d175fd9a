import argparse
import sys
from pathlib import Path

import numpy as np

from sucra.psrr import RecordError, commit, netlist_of

# Each run folder of `make thd`, its corner and the supply that the command sets there.
POINTS = (("tt", "tt", None), ("ff_hot_low", "ff_hot", 1.62))
FIGURES = ("gain", "h2_dbc", "h3_dbc", "thd_dbc", "vdd", "temp")


# READING THE RUNS

def read_point(run, folder, corner):
    found = sorted((run / folder / "spec" / "thd").glob(f"{corner}*/thd.npz"))
    if len(found) != 1:
        raise RecordError(f"expected one record of thd at {corner} under {run / folder}, found {len(found)}; "
                          "run make thd")
    data = np.load(found[0])
    missing = [name for name in FIGURES + ("process",) if name not in data]
    if missing:
        raise RecordError(f"{found[0]} lacks {', '.join(missing)}")
    figures = {name: float(data[name]) for name in FIGURES}
    figures["process"] = str(data["process"])
    return figures, found[0].parent


def _command(corner, vdd):
    supply = f" --at vdd={vdd:g}" if vdd is not None else ""
    return f"signoff sim signoff/sucra.toml thd --corner {corner}{supply} --samples 0"


# RECORD

def write_record(run, output):
    rows, commands, sources = [], [], set()
    for folder, corner, vdd in POINTS:
        figures, location = read_point(run, folder, corner)
        if vdd is not None and abs(figures["vdd"] - vdd) > 1e-9:
            raise RecordError(f"the run at {corner} ran at {figures['vdd']:g} V, not {vdd:g} V")
        sources.add(netlist_of(location))
        commands.append(f"`{_command(corner, vdd)}`")
        rows.append(f"| {corner} | {figures['process']} | {figures['vdd']:g} V | {figures['temp']:g} C | "
                    f"{figures['gain']:.2f} | {figures['h2_dbc']:.1f} dBc | {figures['h3_dbc']:.1f} dBc | "
                    f"{figures['thd_dbc']:.1f} dBc |")
    if len(sources) != 1:
        raise RecordError(f"the runs used different netlists: {sorted(sources)}")

    lines = ["# Distortion of the transistors", "",
             f"This file is written by `make thd` (sucra/thd.py) from {' and '.join(commands)} at commit "
             f"{commit()}, on the {sources.pop()}. Edit the generator, not this file.", "",
             "A sine of 5 mV amplitude at 100 Hz drives the bridge, with the choppers running at 20 kHz and the "
             "output loaded by 50 pF and 300 kOhm. We average the output over whole chop periods, as the ADC "
             "does, and take the spectrum of those averages over two whole signal periods from 0.5 ms after EN. "
             "The THD sums the harmonics up to the tenth against the fundamental. The gain is the fundamental "
             "at the output over the sine measured at the pins.", "",
             "| corner | process | VDD | temperature | gain | second harmonic | third harmonic | THD |",
             "|---|---|---|---|---|---|---|---|"]
    lines += rows
    lines += ["", "The model bench's THD comes from the closed-loop static curve, a cubic swept with the choppers "
              "held, so it is the static part of these figures and misses the choppers' dynamic harmonics."]
    output.write_text("\n".join(lines) + "\n")


def read_record(path):
    """The commit line and table rows of a written record, or None where none has been written."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    note = next((line for line in lines if line.startswith("This file is written by `make thd`")), None)
    if note is None:
        raise RecordError(f"{path} does not say which run wrote it")
    rows = [line for line in lines if line.startswith("|")][2:]
    if len(rows) != len(POINTS) or any(line.count("|") != 9 for line in rows):
        raise RecordError(f"{path} holds {len(rows)} table rows, not {len(POINTS)} of eight cells")
    return note, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sucra.thd")
    parser.add_argument("run", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        write_record(args.run, args.output)
    except (RecordError, OSError, KeyError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
