import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sucra import held_state, measure, model as behaviour, plot, psrr, rrl_plot, thd
from sucra.bench import LEAVES

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sucra.toml"
CORNERS = ("ss_cold", "tt", "ff_hot")
TONE_RECORD = ROOT / "doc" / "psrr_tone.md"
CURVE_RECORD = ROOT / "doc" / "wakeup_input.md"
HELD_RECORD = ROOT / "doc" / "held_state.md"
THD_RECORD = ROOT / "doc" / "thd.md"
RRL_FIGURES = ("offset_rrl.", "wakeup_rrl.", "rrl_factor.", "noise_rrl.")

# Own rows of the psrr bench, and the disturbance each names.
REJECTION_ROWS = (
    ("psrr_vdd_1k", "VDD alone", "1 kHz"), ("psrr_vdd_20k", "VDD alone", "20 kHz"),
    ("psrr_ratiometric_1k", "VDD, bridge supply and VREF", "1 kHz"),
    ("psrr_ratiometric_20k", "VDD, bridge supply and VREF", "20 kHz"),
    ("cmrr_1k", "input common mode", "1 kHz"), ("cmrr_20k", "input common mode", "20 kHz"),
)
REJECTION_CASES = (("psrr_vdd", "VDD alone"), ("psrr_ratiometric", "VDD, bridge supply and VREF"),
                   ("cmrr", "input common mode"))

PINS = (
    ("VDD, VSS", "supply", "1.62 to 1.98 V"),
    ("INP, INN", "input", "bridge outputs, common mode VDD/2"),
    ("VREF", "input", "VDD/2 from a low-impedance source; the divider returns here"),
    ("OUT", "output", "VREF + 100 (INP - INN) into 50 pF in parallel with 300 kOhm to VSS; released in power-down"),
    ("EN", "input", "1 runs, 0 powers down; driven by sucra_ctrl"),
    ("CK1, CK2", "input", "non-overlapping 20 kHz chop clock, CMOS levels, non-overlap 100 ns to 1 us"),
    ("TRIM[3:0]", "input", "bias trim code, static"),
    ("IBTEST", "output", "trimmed bias test current, sinks 1.00 uA at target when held at VDD/2"),
    ("RRL_EN", "input", "1 selects the ripple-reduction mode; from sucra_ctrl, changed only while EN is low"),
    ("RRL_RUN", "input", "1 closes the loop's chopper CHR; from sucra_ctrl, from the second CK1 edge after EN"),
)

RANGE = (
    ("supply VDD", "1.62 to 1.98 V"),
    ("temperature", "-40 to 105 C"),
    ("load", "50 pF in parallel with 300 kOhm to VSS"),
    ("input common mode", "VDD/2"),
    ("chop clock", "20 kHz, non-overlap 100 ns to 1 us"),
    ("gain", "100, fixed"),
)


PARAMETER_UNITS = {
    "vref": "V", "tau_bias": "s", "t_ready": "s", "t_recover": "s", "y_recover": "V", "tau_release": "s",
    "gain": "", "poly2": "1/V", "poly3": "1/V2", "f_slow": "Hz", "f_fast": "Hz", "t_zero": "s", "slew_rise": "V/s",
    "clamp_high": "V", "clamp_low": "V", "ripple": "V", "triangle": "V", "offset": "V", "a_rrl": "",
}


class DatasheetError(RuntimeError):
    pass


# SIGN-OFF RECORDS

def read_rows(config):
    """Name, figure and description of every row, from the configuration and its lock."""
    rows = []
    for path in (config.parent / "sucra.limits.toml", config):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return {row["about"]: row for row in rows}


def read_table(path):
    if not path.is_file():
        raise DatasheetError(f"no {path}; run signoff run signoff/sucra.toml first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, the header {len(header)}")
        table.append(dict(zip(header, cells)))
    return table


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"no {path}; run signoff run signoff/sucra.toml first")
    with path.open() as stream:
        values = list(csv.DictReader(stream))
    if not values or not {"row", "where", "value", "unit"} <= set(values[0]):
        raise DatasheetError(f"{path} holds no values")
    return values


def leaf_layouts(folder):
    """Area and extracted wiring of each leaf, from the report of its own sign-off run."""
    layouts = {}
    for leaf in LEAVES:
        report = folder / leaf / "report.json"
        if not report.is_file():
            raise DatasheetError(f"no {report}; run signoff run signoff/{leaf}.toml first")
        figures = json.loads(report.read_text()).get("figures", {})
        for figure in ("area_um2", "wiring_fF"):
            if f"{leaf}.{figure}" not in figures:
                raise DatasheetError(f"{report} gives no {figure} of {leaf}")
        layouts[leaf] = (figures[f"{leaf}.area_um2"], figures[f"{leaf}.wiring_fF"])
    return layouts


# SOURCE OF EACH FIGURE

def netlist_source(extracted):
    if set(extracted) == set(LEAVES):
        return "extracted layout of every leaf"
    if not extracted:
        return "schematics"
    return "extracted " + ", ".join(sorted(extracted)) + ", other leaves schematics"


def source(figure, extracted):
    bench = figure.split(".")[0]
    if figure == "model.thd_dbc":
        return "model"
    if bench == "model":
        return "model against " + netlist_source(extracted)
    if bench == "logic":
        return "RTL (Verilator, Icarus)"
    if bench == "flow":
        return "routed logic (OpenROAD)"
    return netlist_source(extracted)


def extracted_leaves(spec):
    """The leaves that the sign-off run simulated from their extracted layouts, read from the wakeup netlist."""
    netlists = sorted(spec.glob("wakeup/*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"no wakeup netlist under {spec}")
    text = netlists[0].read_text()
    found = set(re.findall(r"(?m)^\* (\w+), extracted by Magic$", text))
    for leaf in LEAVES:
        if f".subckt {leaf} " not in text:
            raise DatasheetError(f"{netlists[0]} holds no subcircuit {leaf}")
    return found


# PLOTS

def _load(spec, pattern):
    found = sorted(spec.glob(pattern))
    if not found:
        raise DatasheetError(f"no {pattern} under {spec}")
    return np.load(found[0])


def plot_wakeup(spec, picture):
    plot.model_wakeups(_load(spec, "model/tt/model.npz"), picture, "Wake-up with a 5 mV input at tt")


def plot_loop(spec, picture):
    follower = _load(spec, "follower/tt/follower_phase1.npz")
    closed = _load(spec, "model/tt/closed_loop_phase1.npz")
    loop = np.abs(follower["loop"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=90)

    # The gain-100 loop is the follower's loop with the divider's 1/100 in it.
    left.loglog(follower["frequency"], loop, label="follower")
    left.loglog(follower["frequency"], loop / 100.0, label="with the divider's 1/100")
    left.axhline(1.0, color="k", linewidth=0.6, linestyle=":")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("|loop gain|")
    left.set_title("Loop gain at tt")
    left.legend(loc="lower left")

    right.semilogx(closed["frequency"], 20.0 * np.log10(np.abs(closed["response"])))
    right.axhline(40.0 - 3.0, color="k", linewidth=0.6, linestyle=":")
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("OUT over input (dB)")
    right.set_title("Closed loop at gain 100, tt")
    _save(figure, picture)


def plot_noise(spec, picture):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    for corner in CORNERS:
        data = _load(spec, f"noise/{corner}/noise_phase1.npz")
        axis.loglog(data["frequency"], data["density"] * 1e9, label=corner)
    axis.axvline(20e3, color="k", linewidth=0.6, linestyle=":")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input-referred noise, choppers held in phase 1")
    axis.legend()
    _save(figure, picture)


def plot_offset(values, picture):
    samples = [float(entry["value"]) for entry in sorted(
        (entry for entry in values if entry["row"] == "offset_mc"), key=lambda entry: int(entry["where"].split()[-1]))]
    if not samples:
        raise DatasheetError("values.csv holds no offset_mc samples")
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    axis.bar(range(1, len(samples) + 1), samples, color="C0")
    axis.axhline(150, color="C3", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("residual offset (uV)")
    axis.set_title(f"Residual offset over the {len(samples)}-sample mismatch run at tt")
    axis.legend()
    _save(figure, picture)


def plot_trim(spec, picture):
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    for corner in CORNERS:
        data = _load(spec, f"trim/{corner}_*/trim.npz")
        axis.plot(data["codes"], data["currents"] * 1e6, marker="o", markersize=3,
                  label=f"{corner}, trimmed to {int(data['code'])}")
    axis.axhline(1.0, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("IBTEST at 27 C, 1.8 V (uA)")
    axis.set_title("Bias trim steps")
    axis.legend()
    _save(figure, picture)


def plot_rejection(spec, picture):
    data = _load(spec, "psrr/tt/psrr.npz")
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    for case, label in REJECTION_CASES:
        worse = np.maximum(np.abs(data[f"{case}_phase1"]), np.abs(data[f"{case}_phase2"]))
        axis.semilogx(data["frequency"], 20.0 * np.log10(100.0 / worse), label=label)
    axis.axvline(20e3, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred rejection (dB)")
    axis.set_title("Rejection at tt, choppers held, worse phase")
    axis.legend()
    _save(figure, picture)


def _save(figure, picture):
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


# DOCUMENT

def corner_values(values, row):
    """The row's figure at each corner, at the supply or temperature the row names, with no mismatch."""
    by_corner = {}
    for entry in values:
        words = entry["where"].split()
        if entry["row"] == row and words[0] in CORNERS and "sample" not in words:
            by_corner[words[0]] = _figure(entry["value"])
    return [by_corner.get(corner, "") for corner in CORNERS]


def _figure(text):
    try:
        number = float(text)
    except ValueError:
        raise DatasheetError(f"values.csv holds a figure that is not a number: '{text}'") from None
    return f"{number:.0f}" if abs(number) >= 1000 else f"{number:.4g}"


def worst_cell(entry):
    """The worst figure of a table.md row with its unit; a row that sign-off could not measure has none."""
    if entry["Worst"] == "" and entry["Status"].startswith("not measured"):
        return "no value"
    unit = f" {entry['Unit']}" if entry["Unit"] else ""
    return f"{_figure(entry['Worst'])}{unit}"


def _status(text):
    # Sign-off's status names the netlist, which the column before it gives in full.
    return text.replace(" on the schematic", "")


def rejection_lines(values, extracted, record):
    lines = ["", "## Supply and common-mode rejection", "",
             "The psrr bench moves one set of sources by 1 V of AC with the choppers held in each phase and "
             "gives the worse phase, referred to the input as the disturbance over the output divided by the "
             "gain of 100. The ratiometric case moves VDD, the bridge supply and VREF together, and the "
             "common-mode case moves both bridge outputs alike. The specification sets no rejection, so these "
             f"figures are own rows ({source('psrr.psrr_vdd_1k_db', extracted)}).", "",
             "| disturbance | at | ss_cold | tt | ff_hot |", "|---|---|---|---|---|"]
    for name, disturbance, at in REJECTION_ROWS:
        cells = corner_values(values, name)
        if not any(cells):
            raise DatasheetError(f"values.csv holds no figure of the row {name}")
        lines.append(f"| {disturbance} | {at} | " + " | ".join(f"{cell} dB" if cell else "" for cell in cells) + " |")
    lines += ["", "![Rejection against frequency](datasheet_psrr.png)", ""]

    # The tone transient is a recorded make target outside CI.
    if record is None:
        lines.append("The transient with a tone on VDD and the choppers running has not been recorded "
                     "(`make psrr-tone` writes doc/psrr_tone.md).")
    else:
        note, table = record
        written = note.replace("This file is written", "That file is written").replace(
            " Edit the generator, not this file.", "")
        lines += ["With the choppers running, a 10 mV tone on VDD alone gives these period-averaged figures "
                  f"at tt, from doc/psrr_tone.md. {written}", ""] + table
    return lines


def curve_lines(path):
    lines = ["", "## Wake-up against input", ""]

    # The curve is a recorded make target outside CI.
    if not path.is_file():
        return lines + ["The wake-up against input has not been recorded (`make wakeup-curve` writes "
                        "doc/wakeup_input.md)."]
    table = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(table) < 3:
        raise DatasheetError(f"{path} holds no curve")
    return lines + ["The specification's wake-up holds for a 5 mV input of either sign. The wakeup bench over "
                    "inputs from -8 to +8 mV at tt and at ss, 1.62 V, 105 C (the slowest crossing), on the "
                    "extracted core without mismatch, from doc/wakeup_input.md (`make wakeup-curve`). At 1.62 V an input "
                    "of 8 mV asks OUT for 0.8 V around VREF = 0.81 V, which is at the edge of the output's swing, "
                    "so the ends of the curve settle slower there.", ""] \
        + table + ["", "![Wake-up against input](datasheet_wakeup_input.png)"]


# WAKE-UP BEFORE THE LOOP TAKES OUT
# The early rise is read up to 1 us before READY, away from READY's own edge, and the jump at READY
# within 2 us of it, before the loop's own rise toward the final value.
READY_GUARD = 1e-6
AFTER_READY = 2e-6


def wakeup_start(t, s, ready, t_enable):
    """READY's delay after EN, the largest rise of OUT before it, and OUT's peak above VREF just after it."""
    t, s, ready = (np.asarray(x, dtype=float) for x in (t, s, ready))
    level = 0.5 * float(np.max(ready))
    if not level > 0.0:
        raise DatasheetError("READY never rises in the wake-up record")
    after = t >= t_enable
    t_ready = measure.rising_edge(t[after], ready[after], level)
    before = (t >= t_enable) & (t <= t_ready - READY_GUARD)
    if np.count_nonzero(before) < 2:
        raise DatasheetError("the record holds no samples between EN and READY")
    start = float(np.interp(t_enable, t, s))
    rise = s[before] - start
    k = int(np.argmax(rise))
    late = (t >= t_ready) & (t <= t_ready + AFTER_READY)
    j = int(np.argmax(s[late]))
    return {"t_ready": t_ready - t_enable, "rise": float(rise[k]), "t_rise": float(t[before][k] - t_enable),
            "peak": float(s[late][j]), "t_peak": float(t[late][j] - t_enable)}


def plot_wakeup_start(spec, picture):
    data = _load(spec, "wakeup/tt/wakeup.npz")
    t_enable = float(data["t_enable"])
    found = wakeup_start(data["t"], data["s"], data["ready"], t_enable)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    window = (data["t"] >= t_enable - 5e-6) & (data["t"] <= t_enable + found["t_ready"] + 30e-6)
    axis.plot((data["t"][window] - t_enable) * 1e6, data["s"][window], color="C0", label="OUT - VREF")
    axis.axvline(found["t_ready"] * 1e6, color="k", linewidth=0.6, linestyle=":", label="READY")
    axis.set_xlabel("time after EN (us)")
    axis.set_ylabel("V")
    axis.set_title("Start of the wake-up at tt, 5 mV input")
    axis.legend(loc="lower right")
    _save(figure, picture)
    return found


def wakeup_start_lines(found, netlist):
    return ["", "## Start of the wake-up", "",
            "Between EN and READY the output stage is off and OUT is released, and READY hands OUT to the loop. "
            "Two steps show there, which no row judges, because the ADC waits for VALID. "
            f"From the wakeup bench at tt in the sign-off run, on the {netlist}, READY rises "
            f"{found['t_ready'] * 1e6:.1f} us after EN.", "",
            f"- OUT rises by {found['rise']:.2f} V in the first {found['t_rise'] * 1e6:.1f} us after EN, "
            "as the divider pulls it before A3's sink is biased.",
            f"- At READY, OUT jumps to {found['peak']:.2f} V above VREF, {found['t_peak'] * 1e6:.1f} us after EN, "
            "falls back within a microsecond, and then rises to its final value as the loop settles.", "",
            "![Start of the wake-up](datasheet_wakeup_start.png)"]


def thd_lines(values, record):
    model = corner_values(values, "thd")
    lines = ["", "## Distortion", "",
             "The thd row above is the model's, from its closed-loop static curve swept with the choppers held, so "
             f"it is the static part of the distortion ({' / '.join(model)} dBc at ss_cold / tt / ff_hot). "
             "The transistors' distortion of a 100 Hz, 5 mV sine, period-averaged as the ADC sees it, includes "
             "the choppers' dynamic harmonics."]
    if record is None:
        return lines + ["", "The transistors' distortion has not been recorded (`make thd`)."]
    note, rows = record
    return lines + ["", "From `doc/thd.md`, written by `make thd` on the extracted core outside CI:", "",
                    "| corner | process | VDD | temperature | gain | second harmonic | third harmonic | THD |",
                    "|---|---|---|---|---|---|---|---|"] + rows


def rrl_lines(rows, table, record):
    lines = ["", "## Ripple-reduction mode", "",
             "With RRL_EN high, the loop senses the chop triangle at OUT through Cs from OUT and VREF, demodulates it "
             "with CHR on the CHO phases, integrates it on Ci and nulls the offset current with port C on the "
             "folding nodes, where it is still DC. sucra_ctrl raises RRL_RUN at the second CK1 edge after EN, and Ci "
             "keeps the correction through a power-down. With RRL_EN low every row above holds as the "
             "specification's amplifier.", "",
             "| row | limit | worst | where |", "|---|---|---|---|"]
    for entry in table:
        row = rows.get(entry["Row"])
        if row and row["figure"].startswith(RRL_FIGURES):
            unit = f" {entry['Unit']}" if entry["Unit"] else ""
            lines.append(f"| {row['about']} | {entry['Limit']}{unit} | {worst_cell(entry)} | "
                         f"{entry['Where']} |")
    lines += ["", "![Chop ripple with the loop off and on](datasheet_rrl_ripple.png)", "",
              "The plot takes the mismatch sample of the sign-off run with the most ripple without the loop, from "
              "the offset bench, and the same sample 300 to 400 us after the wake-up from the held state, from the "
              "offset_rrl bench."]
    if record is None:
        lines += ["", "The held state has not been recorded (`make held-state`)."]
    else:
        lines += ["", "The held correction through 10 ms of power-down at ff, 1.98 V, 105 C, from `make held-state` "
                  "with the extracted core and the loop's leaf as a schematic, and the hand calculation in `doc/held_state.md`:", "",
                  "| figure | value |", "|---|---|"]
        lines += [f"| {name} | {value} |" for name, value in record]
    return lines


def read_run_record(path):
    """Commit and date of the sign-off run, which make test writes before it starts."""
    if not path.is_file():
        raise DatasheetError(f"no {path}; run make test first")
    record = dict(line.split(" ", 1) for line in path.read_text().splitlines() if " " in line)
    if not {"commit", "date"} <= set(record):
        raise DatasheetError(f"{path} names no commit and date")
    return record["commit"].strip(), record["date"].strip()


def write(run, leaf_reports, output, pictures):
    spec = run / "spec"
    rows = read_rows(CONFIG)
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    extracted = extracted_leaves(spec)
    layouts = leaf_layouts(leaf_reports)
    params = {corner: (spec / "model" / corner / "model.params") for corner in CORNERS}

    plots = {"wakeup": plot_wakeup, "loop": plot_loop, "noise": plot_noise, "trim": plot_trim,
             "psrr": plot_rejection}
    for name, plot in plots.items():
        plot(spec, pictures / f"datasheet_{name}.png")
    plot_offset(values, pictures / "datasheet_offset.png")
    start = plot_wakeup_start(spec, pictures / "datasheet_wakeup_start.png")
    rrl_plot.plot(spec, pictures / "datasheet_rrl_ripple.png")

    commit, date = read_run_record(run.parent / "run.txt")
    lines = ["# sucra datasheet", "",
             "This file is generated by `make datasheet` (sucra/datasheet.py) from the last "
             "`signoff run signoff/sucra.toml` (its spec/table.md, spec/values.csv and the bench records) "
             "and from each leaf's own `signoff run signoff/LEAF.toml` for its area and wiring. "
             "Edit the generator, not this file.", "",
             f"The sign-off run that made it ran on commit {commit} on {date}.", "",
             "sucra is a chopper-stabilized instrumentation amplifier with a fixed gain of 100 and a trimmed bias, "
             "a SKY130 hard macro for duty-cycled bridge transmitters. From power-down its period-averaged output "
             "settles to 0.5% within 200 us.", "",
             "## Pins", "", "| pin | direction | function |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS]
    lines += ["", "## Operating range", "", "| quantity | range |", "|---|---|"]
    lines += [f"| {quantity} | {span} |" for quantity, span in RANGE]

    # ROWS
    lines += ["", "## Figures", "",
              "Each row gives its limit, the worst figure over the corners and mismatch samples that sign-off ran "
              "and where it fell, and the figure at each corner where the row runs there without mismatch, "
              "at the supply or temperature that the row names. "
              "Corners are ss_cold (ss, 1.62 V, -40 C), tt (1.8 V, 27 C) and ff_hot (ff, 1.98 V, 105 C).", "",
              "| row | limit | worst | where | ss_cold | tt | ff_hot | from | status |",
              "|---|---|---|---|---|---|---|---|---|"]
    for entry in table:
        row = rows.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"table.md row '{entry['Row']}' is in no configuration")
        unit = f" {entry['Unit']}" if entry["Unit"] else ""
        cells = corner_values(values, row["name"])
        lines.append(f"| {row['about']} | {entry['Limit']}{unit} | {worst_cell(entry)} | {entry['Where']} | "
                     + " | ".join(cells) + f" | {source(row['figure'], extracted)} | {_status(entry['Status'])} |")

    # WAKE-UP
    lines += wakeup_start_lines(start, netlist_source(extracted))
    lines += curve_lines(CURVE_RECORD)

    # RIPPLE-REDUCTION MODE
    lines += rrl_lines(rows, table, held_state.read_record(HELD_RECORD))

    # DISTORTION
    lines += thd_lines(values, thd.read_record(THD_RECORD))

    # REJECTION
    lines += rejection_lines(values, extracted, psrr.read_record(TONE_RECORD))

    # AREA
    lines += ["", "## Area", "",
              "Every leaf is drawn. Each leaf's area and the capacitance of its extracted wiring come from its own "
              "sign-off run, which also passes its DRC and LVS. The top cell is not drawn yet, so the macro's area "
              "will be the leaves' sum and the wiring between them.", "",
              "| leaf | area (um2) | wiring (fF) |", "|---|---|---|"]
    lines += [f"| {leaf} | {area:,.0f} | {wiring:,.0f} |" for leaf, (area, wiring) in layouts.items()]
    lines.append(f"| all leaves | {sum(area for area, _ in layouts.values()):,.0f} | "
                 f"{sum(wiring for _, wiring in layouts.values()):,.0f} |")

    # MODEL
    lines += ["", "## Model parameters", "",
              "The real-number model takes these from block benches at each corner in the model bench.", "",
              "| parameter | unit | ss_cold | tt | ff_hot |", "|---|---|---|---|---|"]
    read = {corner: behaviour.read_params(path) for corner, path in params.items()}
    for name in read["tt"]:
        lines.append(f"| {name} | {PARAMETER_UNITS[name]} | "
                     + " | ".join(f"{read[corner][name]:.4g}" for corner in CORNERS) + " |")

    # PLOTS
    lines += ["", "## Plots", "",
              "![Wake-up of transistors and model](datasheet_wakeup.png)", "",
              "![Loop gains](datasheet_loop.png)", "",
              "![Noise spectrum](datasheet_noise.png)", "",
              "![Offset over the mismatch run](datasheet_offset.png)", "",
              "![Trim steps](datasheet_trim.png)", ""]
    lines += [line for leaf in LEAVES for line in (f"![Layout of {leaf}]({leaf}_layout.png)", "")]
    output.write_text("\n".join(lines))



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sucra.datasheet")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "sucra")
    parser.add_argument("--leaves", type=Path, default=ROOT / "build" / "signoff",
                        help="folder of the leaves' sign-off runs")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.leaves, args.output, args.output.parent)
    except (DatasheetError, psrr.RecordError, thd.RecordError, held_state.HeldStateError, rrl_plot.PlotError,
            measure.MeasureError,
            behaviour.ModelError, KeyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
