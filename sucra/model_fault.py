import argparse
import re
import sys
from pathlib import Path

from sucra.psrr import RecordError, commit, netlist_of

CORNERS = ("ss_cold", "tt", "ff_hot")
PATCH = "tests/faults/cm1_twice_area.patch"
COMMAND = "signoff sim signoff/sucra.toml model --corner ss_cold,tt,ff_hot --samples 0 -j 2"
FIGURES = ("t_wake_transistor_us", "t_wake_model_us", "wake_error_pct", "rms_error_mv",
           "t_wake_negative_transistor_us", "t_wake_negative_model_us", "wake_error_negative_pct", "f_slow_khz",
           "t_zero_us")

# The locked limit of the model row.
WAKE_ERROR_PCT = 15.0

_FIGURE = re.compile(r"([a-z_0-9]+) = (\S+)")


# READING THE RUNS

def read_figures(run, corner):
    """Every figure that the model bench printed at a corner, from its command log."""
    log = run / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise RecordError(f"no {log}; run make model-fault")
    figures = {}
    for line in log.read_text().splitlines():
        match = _FIGURE.fullmatch(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{log}: '{line.strip()}' is not a figure") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{log} lacks {', '.join(missing)}, so the model bench did not finish at {corner}")
    return figures, log.parent


# RECORD

def write_record(clean_run, fault_run, output):
    rows, sources = [], set()
    for corner in CORNERS:
        clean, folder = read_figures(clean_run, corner)
        fault, fault_folder = read_figures(fault_run, corner)
        sources |= {netlist_of(folder), netlist_of(fault_folder)}

        # The model must follow the transistors under the fault as well as without it.
        for name in ("wake_error_pct", "wake_error_negative_pct"):
            if fault[name] > WAKE_ERROR_PCT:
                raise RecordError(f"under the fault at {corner} the model misses the transistors by "
                                  f"{fault[name]:.3g}% ({name}), more than {WAKE_ERROR_PCT:g}%")
        moved = fault["t_wake_transistor_us"] - clean["t_wake_transistor_us"]
        followed = fault["t_wake_model_us"] - clean["t_wake_model_us"]
        rows.append(f"| {corner} | {clean['f_slow_khz']:.2f} / {fault['f_slow_khz']:.2f} kHz | "
                    f"{clean['t_zero_us']:.2f} / {fault['t_zero_us']:.2f} us | "
                    f"{clean['t_wake_transistor_us']:.1f} / {clean['t_wake_model_us']:.1f} us | "
                    f"{fault['t_wake_transistor_us']:.1f} / {fault['t_wake_model_us']:.1f} us | "
                    f"{moved:+.1f} / {followed:+.1f} us | {fault['wake_error_pct']:.2f}% | "
                    f"{fault['t_wake_negative_transistor_us']:.1f} / {fault['t_wake_negative_model_us']:.1f} us | "
                    f"{fault['rms_error_mv']:.1f} mV |")
    if len(sources) != 1:
        raise RecordError(f"the runs used different netlists: {sorted(sources)}")

    lines = ["# Model bench under the Cm1 fault", "",
             f"This file is written by `make model-fault` (sucra/model_fault.py) from `{COMMAND}`, run once on "
             f"the tree and once on a copy with {PATCH} applied, at commit {commit()}, on the {sources.pop()}. "
             "Edit the generator, not this file.", "",
             "The planted fault draws Cm1 at twice its area, so the gain-100 loop slows and is shaped by a zero. "
             "We run the whole model bench on the faulted copy at every corner, block benches included, and "
             "compare its wake-up with the transistors' and with the same runs on the tree. Each pair of "
             "figures gives the transistors first and the model second, except the loop's figures, which give "
             "the tree first and the fault second.", "",
             "| corner | slow pole | zero's time constant | wake-up, tree | wake-up, fault | "
             "moved by the fault | model error, fault | wake-up at -5 mV, fault | RMS of the traces, fault |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += rows
    output.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sucra.model_fault")
    parser.add_argument("clean_run", type=Path)
    parser.add_argument("fault_run", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        write_record(args.clean_run, args.fault_run, args.output)
    except (RecordError, OSError) as error:
        print(f"model_fault: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
