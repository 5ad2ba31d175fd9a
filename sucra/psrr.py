import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TONES = ("psrr_tone_1k", "psrr_tone_20k1")
COMMAND = "signoff sim signoff/sucra.toml psrr_tone_1k psrr_tone_20k1 --corner tt --samples 0"


class RecordError(RuntimeError):
    pass


# READING THE RUN

def read_tone(run, bench):
    found = sorted((run / "spec" / bench).glob("tt/psrr_tone.npz"))
    if len(found) != 1:
        raise RecordError(f"no record of {bench} at tt under {run}; run make psrr-tone")
    data = np.load(found[0])
    names = ("tone_hz", "beat_hz", "out_tone_uv", "out_beat_uv", "rejection_tone_db", "rejection_beat_db")
    missing = [name for name in names if name not in data]
    if missing:
        raise RecordError(f"{found[0]} lacks {', '.join(missing)}")
    return {name: float(data[name]) for name in names}, found[0].parent


def netlist_of(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise RecordError(f"no {cells}")
    return "extracted core, other leaves schematics" if "extracted by Magic" in cells.read_text()[:2000] else "schematics"


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


# RECORD

def _frequency(hz):
    return f"{hz / 1e3:g} kHz" if hz >= 1e3 else f"{hz:g} Hz"


def write_record(run, output):
    rows = []
    sources = set()
    for bench in TONES:
        figures, folder = read_tone(run, bench)
        sources.add(netlist_of(folder))
        tone = _frequency(figures["tone_hz"])
        rows.append(f"| {tone} | {tone}, the tone | {figures['out_tone_uv']:.3g} uV | {figures['rejection_tone_db']:.1f} dB |")
        rows.append(f"| {tone} | {_frequency(figures['beat_hz'])}, the beat with the chop clock | "
                    f"{figures['out_beat_uv']:.3g} uV | {figures['rejection_beat_db']:.1f} dB |")
    if len(sources) != 1:
        raise RecordError(f"the tones ran on different netlists: {sorted(sources)}")

    lines = ["# Supply tone with the choppers running", "",
             f"This file is written by `make psrr-tone` (sucra/psrr.py) from `{COMMAND}` at commit "
             f"{commit()}, on the {sources.pop()}. Edit the generator, not this file.", "",
             "A tone of 10 mV rides on the macro's VDD pin alone, with the input shorted and the choppers running "
             "at 20 kHz. We read the amplitude of the output averaged over whole chop periods at the tone and at "
             "its beat with the chop clock, over 10 ms from 0.5 ms after EN. The rejection is input-referred, "
             "the tone's amplitude over the output amplitude divided by the gain of 100.", "",
             "| tone on VDD | read at | period-averaged output | rejection |", "|---|---|---|---|"]
    output.write_text("\n".join(lines + rows) + "\n")


def read_record(path):
    """The table of a written record, or None where no record has been written."""
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    table = [line for line in lines if line.startswith("|")]
    if len(table) != 2 + 2 * len(TONES):
        raise RecordError(f"{path} holds a table of {len(table)} lines, not {2 + 2 * len(TONES)}")
    note = next((line for line in lines if line.startswith("This file is written by")), None)
    if note is None:
        raise RecordError(f"{path} does not say which run wrote it")
    return note, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sucra.psrr")
    parser.add_argument("run", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        write_record(args.run, args.output)
    except (RecordError, OSError, KeyError, ValueError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
