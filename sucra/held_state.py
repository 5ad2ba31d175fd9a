import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from sucra import rrl_sizing

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "sucra_rrl.spice"
RUN = ROOT / "build" / "runs" / "held_state" / "spec" / "held_state" / "ff_hot"
REPORT = ROOT / "doc" / "held_state.md"

# The hold of the loop's budget, at ff, 1.98 V, 105 C.
TEMPERATURE = 105.0
POWER_DOWN = 10e-3
BUDGET = 0.7e-9
BOLTZMANN_OVER_Q = 8.617333e-5

# Each Ci node of one side, the other side's by the same names with N.
NODES = ("CORRP", "XP")
BULKS = {"VSS": "n", "VDD": "p"}
MODELS = {"n": "nshort_model", "p": "pshort_model"}
DEVICES = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
DIFFUSION = 0.29


class HeldStateError(ValueError):
    pass


# KIT JUNCTIONS
def model_bins(text, base):
    """lmin, lmax, wmin, wmax and the junction parameters of every bin of one kit model."""
    bins = []
    for block in re.split(r"(?im)^\s*\.model\s+", text):
        if not re.match(rf"{re.escape(base)}\.\d+\s", block):
            continue
        values = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", block)}
        try:
            bins.append({name: float(values[name]) for name in
                         ("lmin", "lmax", "wmin", "wmax", "jss", "jsws", "njs", "xtis", "tnom")})
        except KeyError as missing:
            raise HeldStateError(f"{base} bin has no {missing}") from None
    if not bins:
        raise HeldStateError(f"no bins of {base} in the kit's models")
    return bins


def model_bin(bins, width, length):
    """The bin that holds W and L in um, compared on a 1 pm grid."""
    def grid(value):
        return round(value * 1e6)

    for entry in bins:
        if (grid(entry["lmin"] * 1e6) <= grid(length) < grid(entry["lmax"] * 1e6)
                and grid(entry["wmin"] * 1e6) <= grid(width) < grid(entry["wmax"] * 1e6)):
            return entry
    raise HeldStateError(f"no bin holds W = {width:g} um, L = {length:g} um")


def band_gap(kelvin):
    return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108.0)


def saturation_current(entry, area, perimeter, celsius):
    """BSIM4 reverse saturation current of a source or drain junction (area in um2, perimeter in um)."""
    nominal = entry["tnom"] + 273.15
    kelvin = celsius + 273.15
    exponent = (band_gap(nominal) / (BOLTZMANN_OVER_Q * nominal) - band_gap(kelvin) / (BOLTZMANN_OVER_Q * kelvin)
                + entry["xtis"] * math.log(kelvin / nominal)) / entry["njs"]
    return (entry["jss"] * area * 1e-12 + entry["jsws"] * perimeter * 1e-6) * math.exp(exponent)


# SWITCH JUNCTIONS ON THE CI NODES
def junctions(netlist_text, node):
    """(instance, kind, W, L) of every switch diffusion on node, from the leaf's netlist."""
    found = []
    text = re.sub(r"\n\+", " ", netlist_text)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in DEVICES:
            continue
        drain, _, source, bulk = fields[1:5]
        sizes = dict(re.findall(r"\b([WL])=([0-9.]+)", line))
        if "W" not in sizes or "L" not in sizes:
            raise HeldStateError(f"no W or L on {fields[0]}")
        kind = DEVICES[fields[5]]
        if BULKS.get(bulk) != kind:
            raise HeldStateError(f"{fields[0]} has its bulk on {bulk}")
        for terminal in (drain, source):
            if terminal == node:
                found.append((fields[0], kind, float(sizes["W"]), float(sizes["L"])))
    return found


def node_leakage(netlist_text, kit_text, node, celsius=TEMPERATURE):
    """Leakage out of the node through its n diffusions and into it through its p diffusions."""
    bins = {kind: model_bins(kit_text, base) for kind, base in MODELS.items()}
    totals = {"n": 0.0, "p": 0.0}
    rows = []
    for name, kind, width, length in junctions(netlist_text, node):
        current = saturation_current(model_bin(bins[kind], width, length), width * DIFFUSION,
                                     2.0 * (width + DIFFUSION), celsius)
        totals[kind] += current
        rows.append((name, kind, width, length, current))
    if not rows:
        raise HeldStateError(f"no switch diffusion on {node}")
    return rows, totals


# REPORT
def report(netlist_text, kit_text, figures):
    lines = []
    worst = 0.0
    for node in NODES:
        rows, totals = node_leakage(netlist_text, kit_text, node)
        for name, kind, width, length, current in rows:
            lines.append(f"| {node} | {name} | {kind} | {width:g}/{length:g} | {current * 1e12:.3g} |")
        worst = max(worst, totals["n"], totals["p"])

    # Without cancelling n against p, the charge on one Ci moves by at most the larger leakage.
    transconductance = figures["gc_us"] * 1e-6
    capacitance = figures["ci_pf"] * 1e-12
    side = transconductance * worst * POWER_DOWN / capacitance
    mismatch = BUDGET / side
    return lines, worst, side, mismatch


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held state of the ripple-reduction loop: hand calculation and bench")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--output", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"
        if not kit.exists():
            raise HeldStateError(f"no kit models at {kit}")
        if not NETLIST.exists():
            raise HeldStateError(f"no netlist {NETLIST}; run make netlist")
        record = Path(args.run) / "held_state.npz"
        if not record.exists():
            raise HeldStateError(f"no bench record {record}")
        data = np.load(record)
        figures = {name: float(data[name]) for name in
                   ("gc_us", "vdiff_before_mv", "vdiff_after_mv", "drift_na", "corrp_change_mv", "corrn_change_mv")}
        figures["ci_pf"] = rrl_sizing.mim(NETLIST.read_text(), "XCIP") * 1e12
        lines, worst, side, mismatch = report(NETLIST.read_text(), kit.read_text(), figures)
    except (HeldStateError, rrl_sizing.SizingError, OSError, KeyError) as error:
        print(f"held_state: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(document(lines, worst, side, mismatch, figures))
    print(f"wrote {args.output}")
    return 0


def document(lines, worst, side, mismatch, figures):
    return f"""# Held state of the ripple-reduction loop

Generated by `make held-state` (sucra/held_state.py) from the kit's junction parameters and the
held_state bench at ff, 1.98 V, 105 C on the schematic leaf. Do not edit.

## Design

Each Ci node keeps its charge through a power-down behind minimum switches. The kit models no mismatch
of junction leakage, so the drift of the correction current is shown by hand from the kit's junction
parameters, beside a bench of the drift.

## Hand calculation

Reverse saturation current of every switch diffusion on the Ci nodes of one side at {TEMPERATURE:g} C,
from the BSIM4 junction parameters of the kit's bin for its W and L:

| node | device | kind | W/L (um) | leakage (pA) |
|---|---|---|---|---|
{chr(10).join(lines)}

We assume no cancellation of n against p diffusions, so the charge on one Ci moves by at most
{worst * 1e12:.3g} pA over {POWER_DOWN * 1e3:g} ms. Through Ci of {figures['ci_pf']:.3g} pF and Gc of
{figures['gc_us']:.3g} uS that is {side * 1e9:.3g} nA of correction on one side. The two sides are matched,
so only their difference moves the correction. It stays within {BUDGET * 1e9:g} nA while the leakage of
the two sides differs by less than {100 * min(mismatch, 1.0):.0f}%{' of one side' if mismatch < 1.0 else ', which holds even with one side not leaking at all'}.

## Bench

| figure | value |
|---|---|
| Gc from the held correction of 20 nA | {figures['gc_us']:.3g} uS |
| gate difference before the power-down | {figures['vdiff_before_mv']:.4g} mV |
| gate difference after it, integrators restored | {figures['vdiff_after_mv']:.4g} mV |
| drift of the correction current | {figures['drift_na']:.3g} nA |
| change of CORRP, CORRN | {figures['corrp_change_mv']:.3g}, {figures['corrn_change_mv']:.3g} mV |
"""


if __name__ == "__main__":
    sys.exit(main())
